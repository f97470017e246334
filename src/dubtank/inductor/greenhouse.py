import math

import numpy as np

from dubtank.inductor import geometry
from dubtank.inductor.jenei import MU_0, ModelError

NEUMANN = MU_0 / (4 * math.pi)  # H/m
PARALLEL_SINE = 1e-9  # |sin| of the angle below which two segments count as parallel
SERIES_RATIO = 1e-2  # width over distance below which the mean distance is taken from its series


# INPUTS

def _checked(name, value, positive=False):
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)):
        raise ModelError(f"{name} = {value} is not finite")
    if positive and np.any(value <= 0):
        raise ModelError(f"{name} = {value} must be positive")
    return value


def _cross(first, second):
    return first[..., 0] * second[..., 1] - first[..., 1] * second[..., 0]


def _dot(first, second):
    return first[..., 0] * second[..., 0] + first[..., 1] * second[..., 1]


def _unit(vector, name):
    length = np.hypot(vector[..., 0], vector[..., 1])
    if np.any(length <= 0):
        raise ModelError(f"segment {name} has no length")
    return vector / length[..., None], length


# SELF INDUCTANCE

def self_inductance(length, width, thickness):
    """Greenhouse's self inductance in H of a straight bar, every size in m."""
    length = _checked("length", length, positive=True)
    half_perimeter = _checked("width", width, positive=True) + _checked("thickness", thickness, positive=True)
    return MU_0 * length / (2 * math.pi) * (
        np.log(2 * length / half_perimeter) + 0.50049 + half_perimeter / (3 * length))


# PARALLEL FILAMENTS

def _parallel_primitive(x, distance):
    """H(x), whose second derivative is 1 / sqrt(x^2 + d^2), or its limit at d = 0 less the terms that cancel."""
    magnitude = np.abs(x)
    with np.errstate(divide="ignore", invalid="ignore"):
        apart = x * np.arcsinh(x / distance) - np.hypot(x, distance)
        collinear = np.where(magnitude > 0, magnitude * np.log(2 * magnitude), 0.0) - magnitude
    return np.where(distance > 0, apart, collinear)


def parallel_mutual(a1, a2, b1, b2, distance):
    """Mutual inductance in H of the filaments a1..a2 and b1..b2 along one axis, distance apart, all in m."""
    a1, a2, b1, b2 = (_checked(name, value) for name, value in (("a1", a1), ("a2", a2), ("b1", b1), ("b2", b2)))
    distance = _checked("distance", distance)
    if np.any(a2 <= a1) or np.any(b2 <= b1):
        raise ModelError("a filament must run from its lower to its higher coordinate (a1 < a2, b1 < b2)")
    if np.any(distance < 0):
        raise ModelError(f"distance = {distance} m is negative")
    if np.any((distance == 0) & (np.minimum(a2, b2) > np.maximum(a1, b1))):
        raise ModelError("collinear filaments overlap, where their mutual inductance is infinite")

    return NEUMANN * (_parallel_primitive(a2 - b1, distance) - _parallel_primitive(a1 - b1, distance)
                      - _parallel_primitive(a2 - b2, distance) + _parallel_primitive(a1 - b2, distance))


def geometric_mean_distance(distance, width):
    """Geometric mean distance in m of two coplanar thin strips of one width whose centres are distance apart."""
    distance = _checked("distance", distance)
    width = _checked("width", width)
    if np.any(width < 0):
        raise ModelError(f"width = {width} m is negative")
    if np.any(distance < width):
        raise ModelError(f"strips {width} m wide cannot lie {distance} m apart, closer than their width")

    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(distance > 0, width / distance, 0.0)
        upper = (1 + ratio) ** 2 * np.log1p(ratio)
        # Touching strips have (d - w)^2 ln(d - w) = 0
        lower = np.where(ratio < 1, (1 - ratio) ** 2 * np.log1p(-ratio), 0.0)
        closed = -1.5 + (upper + lower) / (2 * ratio ** 2)

    # The closed form cancels for narrow strips, so its series is used there
    square = ratio ** 2
    series = -square * (1 / 12 + square * (1 / 60 + square * (1 / 168 + square / 360)))
    return distance * np.exp(np.where(ratio < SERIES_RATIO, series, closed))


# INCLINED FILAMENTS

def _log_argument(s, t, c, r):
    """t - s c + r, taken from s^2 (1 - c^2) / (r - (t - s c)) where the sum would cancel."""
    along = t - s * c
    with np.errstate(divide="ignore", invalid="ignore"):
        folded = s * s * (1 - c * c) / (r - along)
    return np.where(along < 0, folded, along + r)


def _x_log(x, argument):
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(x == 0, 0.0, x * np.log(argument))


def _inclined_primitive(s, t, c):
    """G(s, t), whose mixed derivative is 1 / r."""
    r = np.sqrt(np.maximum(s * s + t * t - 2 * s * t * c, 0.0))
    return _x_log(s, _log_argument(s, t, c, r)) + _x_log(t, _log_argument(t, s, c, r))


def inclined_mutual(p1, p2, q1, q2):
    """Mutual inductance in H of the coplanar filaments p1 -> p2 and q1 -> q2 that are not parallel, points in m."""
    p1, p2, q1, q2 = (_checked(name, value) for name, value in (("p1", p1), ("p2", p2), ("q1", q1), ("q2", q2)))
    u, length_p = _unit(p2 - p1, "p1 -> p2")
    v, length_q = _unit(q2 - q1, "q1 -> q2")
    sine = _cross(u, v)
    if np.any(np.abs(sine) < PARALLEL_SINE):
        raise ModelError("the filaments are parallel, so parallel_mutual applies")

    # Coordinates from the crossing of the two lines
    offset = q1 - p1
    s1 = -_cross(offset, v) / sine
    t1 = -_cross(offset, u) / sine
    s2, t2 = s1 + length_p, t1 + length_q

    c = _dot(u, v)
    mutual = NEUMANN * c * (_inclined_primitive(s2, t2, c) - _inclined_primitive(s1, t2, c)
                            - _inclined_primitive(s2, t1, c) + _inclined_primitive(s1, t1, c))
    return np.where(np.abs(c) < PARALLEL_SINE, 0.0, mutual)


# SEGMENT PAIRS

def segment_mutual(first, second, width=0.0):
    """Signed mutual inductance in H of two straight segments, each a pair of points in m in the direction of travel.

    Parallel segments are taken as strips of the given width at their geometric mean distance, and inclined ones
    as filaments on their centrelines. Arrays of segments of shape (..., 2, 2) give an array of results.
    """
    first, second = np.broadcast_arrays(_checked("first", first), _checked("second", second))
    if first.shape[-2:] != (2, 2):
        raise ModelError(f"a segment must be two points (x, y), not an array of shape {first.shape}")
    shape = first.shape[:-2]
    first, second = first.reshape(-1, 2, 2), second.reshape(-1, 2, 2)
    p1, p2, q1, q2 = first[:, 0], first[:, 1], second[:, 0], second[:, 1]
    u, length_p = _unit(p2 - p1, "first")
    v, _ = _unit(q2 - q1, "second")
    parallel = np.abs(_cross(u, v)) < PARALLEL_SINE
    mutual = np.empty(len(first))

    # PARALLEL
    direction, start = u[parallel], p1[parallel]
    ends = np.stack([_dot(q1[parallel] - start, direction), _dot(q2[parallel] - start, direction)])
    distance = np.abs(_cross(direction, q1[parallel] - start))
    # Collinear within rounding counts as collinear, so overlapping filaments fail rather than give a huge value
    distance = np.where(distance < PARALLEL_SINE * length_p[parallel], 0.0, distance)
    sign = np.sign(_dot(direction, v[parallel]))
    mutual[parallel] = sign * parallel_mutual(0.0, length_p[parallel], ends.min(axis=0), ends.max(axis=0),
                                              geometric_mean_distance(distance, width))

    # INCLINED
    inclined = ~parallel
    mutual[inclined] = inclined_mutual(p1[inclined], p2[inclined], q1[inclined], q2[inclined])

    mutual = mutual.reshape(shape)
    return float(mutual) if mutual.ndim == 0 else mutual


# SPIRAL

def inductance(spiral, thickness):
    """Ls in H of a drawn spiral from Greenhouse's sum over its centreline segments, with the metal thickness in m."""
    segments = np.array(geometry.segments_nm(spiral), dtype=float) * 1e-9
    # Every segment is taken as w wide. A diagonal is drawn on the grid, so its true width is within a grid step of w.
    width = spiral.w * 1e-6
    lengths = np.hypot(*(segments[:, 1] - segments[:, 0]).T)
    first, second = np.triu_indices(len(segments), k=1)

    try:
        with np.errstate(over="ignore", invalid="ignore"):
            ls = float(np.sum(self_inductance(lengths, width, thickness))
                       + 2 * np.sum(segment_mutual(segments[first], segments[second], width)))
    except ModelError as error:
        raise ModelError(f"Greenhouse's Ls of {spiral} cannot be computed: {error}") from None
    if not math.isfinite(ls):
        raise ModelError(f"Greenhouse's Ls is {ls} for {spiral}")
    return ls
