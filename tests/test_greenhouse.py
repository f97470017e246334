import math

import numpy as np
import pytest
from scipy import integrate

from dubtank.inductor import geometry
from dubtank.inductor.geometry import Spiral
from dubtank.inductor.greenhouse import (geometric_mean_distance, inclined_mutual, inductance, parallel_mutual,
                                         segment_mutual, self_inductance)
from dubtank.inductor.jenei import ModelError

T_TM2 = 3e-6
UM = 1e-6


def near(value, rel):
    # pytest.approx by default also accepts an absolute error of 1e-12, several percent of the values in H here
    return pytest.approx(value, rel=rel, abs=0)


def metres(points_um):
    return [(x * UM, y * UM) for x, y in points_um]


def neumann(first, second, tolerance):
    """Mutual inductance in H of two filaments from a numerical double integral of (u . v) / r."""
    p1, p2 = np.asarray(first, dtype=float)
    q1, q2 = np.asarray(second, dtype=float)
    length_p, length_q = np.linalg.norm(p2 - p1), np.linalg.norm(q2 - q1)
    u, v = (p2 - p1) / length_p, (q2 - q1) / length_q

    def integrand(b, a):
        return np.dot(u, v) / np.linalg.norm(p1 + a * u - q1 - b * v)

    value, _ = integrate.dblquad(integrand, 0, length_p, 0, length_q, epsabs=0, epsrel=tolerance)
    return 1e-7 * value


# HAND CALCULATION

def test_aligned_filaments_against_hand_calculation():
    # l = 100 um, d = 10 um: M = mu0 l / (2 pi) [asinh(l / d) - sqrt(1 + d^2 / l^2) + d / l]
    # = 2e-7 * 1e-4 * (2.99822 - 1.004988 + 0.1) = 4.1865e-11 H
    assert parallel_mutual(0, 100 * UM, 0, 100 * UM, 10 * UM) == near(4.1865e-11, 1e-4)
    first, second = metres([(0, 0), (100, 0)]), metres([(0, 10), (100, 10)])
    assert segment_mutual(first, second) == near(4.1865e-11, 1e-4)


def test_self_inductance_against_hand_calculation():
    # l = 100 um, w = 10 um, t = 3 um: L = mu0 l / (2 pi) [ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)]
    # = 2e-7 * 1e-4 * (2.733368 + 0.50049 + 0.043333) = 6.5544e-11 H
    assert self_inductance(100 * UM, 10 * UM, T_TM2) == near(6.5544e-11, 1e-4)


def test_touching_collinear_filaments():
    # The integral of 1 / (y - x) over x in 0..l and y in l..2l is 2 l ln 2
    expected = 1e-7 * 2 * 100 * UM * math.log(2)
    assert parallel_mutual(0, 100 * UM, 100 * UM, 200 * UM, 0) == near(expected, 1e-12)
    assert parallel_mutual(100 * UM, 200 * UM, 0, 100 * UM, 0) == near(expected, 1e-12)


# NUMERICAL INTEGRAL

@pytest.mark.parametrize("a1, a2, b1, b2, distance", [
    (0, 100, 60, 200, 15),
    (60, 200, 0, 100, 15),
    (0, 100, 150, 230, 15),
    (150, 230, 0, 100, 15),
    (0, 300, 100, 150, 40),
    (0, 100, 130, 250, 0),
    (130, 250, 0, 100, 0),
])
def test_parallel_filaments_against_integral(a1, a2, b1, b2, distance):
    expected = neumann(metres([(a1, 0), (a2, 0)]), metres([(b1, distance), (b2, distance)]), 1e-10)
    result = parallel_mutual(a1 * UM, a2 * UM, b1 * UM, b2 * UM, distance * UM)
    assert result > 0
    assert result == near(expected, 1e-6)


@pytest.mark.parametrize("second, rel", [
    ([(120, 20), (170, 70)], 1e-6),  # 45 degrees, apart
    ([(100, 0), (150, 50)], 1e-4),  # 45 degrees, meeting at the end as at an octagon's bend
    ([(150, 30), (100, 80)], 1e-6),  # 135 degrees, apart
    ([(100, 0), (50, 50)], 1e-4),  # 135 degrees, meeting at the end
    ([(0, 0), (-40, 40)], 1e-4),  # 135 degrees, meeting at the start
])
def test_inclined_filaments_against_integral(second, rel):
    first, second = metres([(0, 0), (100, 0)]), metres(second)
    expected = neumann(first, second, rel * 1e-3)
    assert inclined_mutual(*first, *second) == near(expected, rel)
    assert segment_mutual(first, second, 10 * UM) == near(expected, rel)


# SIGN

def test_antiparallel_is_negative_of_parallel():
    first = metres([(0, 0), (100, 0)])
    forward, backward = metres([(40, 15), (180, 15)]), metres([(180, 15), (40, 15)])
    parallel = segment_mutual(first, forward, 10 * UM)
    assert parallel > 0
    assert segment_mutual(first, backward, 10 * UM) == -parallel


@pytest.mark.parametrize("first, second", [
    ([(0, 0), (100, 0)], [(40, 15), (180, 15)]),
    ([(0, 0), (100, 0)], [(120, 20), (170, 70)]),
    ([(0, 0), (100, 0)], [(100, 0), (50, 50)]),
])
def test_swapped_ends_and_order(first, second):
    first, second = metres(first), metres(second)
    mutual = segment_mutual(first, second, 10 * UM)
    assert segment_mutual(first[::-1], second, 10 * UM) == near(-mutual, 1e-12)
    assert segment_mutual(first, second[::-1], 10 * UM) == near(-mutual, 1e-12)
    assert segment_mutual(second, first, 10 * UM) == near(mutual, 1e-12)


@pytest.mark.parametrize("first, second", [
    ([(0, 0), (100, 0)], [(150, 10), (150, 80)]),
    ([(0, 0), (100, 0)], [(100, 0), (100, 100)]),
    ([(0, 0), (50, 50)], [(100, 0), (60, 40)]),
])
def test_perpendicular_is_exactly_zero(first, second):
    first, second = metres(first), metres(second)
    assert inclined_mutual(*first, *second) == 0
    assert segment_mutual(first, second, 10 * UM) == 0


def test_perpendicular_diagonals_of_octagon():
    # Their unit directions give u . v = -2e-16 after rounding
    segments = np.array(geometry.segments_nm(Spiral("octagon", n=1, w=2, s=2, d_in=10))) * 1e-9
    assert inclined_mutual(*segments[1], *segments[3]) == 0
    assert segment_mutual(segments[1], segments[3], 2 * UM) == 0


# GEOMETRIC MEAN DISTANCE

@pytest.mark.parametrize("ratio", [1, 1.2, 2, 10])
def test_mean_distance_against_integral(ratio):
    width = 10 * UM
    distance = ratio * width
    half = width / 2
    integral, _ = integrate.dblquad(lambda y, x: math.log(abs(distance + x - y)), -half, half, -half, half,
                                    epsabs=0, epsrel=1e-12)
    assert math.log(geometric_mean_distance(distance, width)) == near(integral / width ** 2, 1e-9)


def test_touching_strips():
    # ln g = -3/2 + 2 ln 2 + ln w at d = w
    assert geometric_mean_distance(10 * UM, 10 * UM) == near(4 * math.exp(-1.5) * 10 * UM, 1e-12)


@pytest.mark.parametrize("ratio", [0.2, 0.1, 0.0101, 0.0099, 0])
def test_mean_distance_against_series(ratio):
    distance = 100 * UM
    series = math.log(distance) - ratio ** 2 / 12 - ratio ** 4 / 60 - ratio ** 6 / 168
    assert math.log(geometric_mean_distance(distance, ratio * distance)) == pytest.approx(series, rel=0, abs=1e-8)


# SPIRAL

def reference_inductance(spiral, thickness):
    segments = [metres([(x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)])
                for (x0, y0), (x1, y1) in geometry.segments_nm(spiral)]
    width = spiral.w * UM
    total = 0.0
    for i, (p1, p2) in enumerate(segments):
        u = ((p2[0] - p1[0]) / math.dist(p1, p2), (p2[1] - p1[1]) / math.dist(p1, p2))
        for j, (q1, q2) in enumerate(segments):
            if i == j:
                total += self_inductance(math.dist(p1, p2), width, thickness)
                continue
            v = ((q2[0] - q1[0]) / math.dist(q1, q2), (q2[1] - q1[1]) / math.dist(q1, q2))
            if abs(u[0] * v[1] - u[1] * v[0]) > 1e-6:
                total += inclined_mutual(p1, p2, q1, q2)
                continue
            b1, b2 = sorted((q[0] - p1[0]) * u[0] + (q[1] - p1[1]) * u[1] for q in (q1, q2))
            distance = abs((q1[0] - p1[0]) * u[1] - (q1[1] - p1[1]) * u[0])
            sign = round(u[0] * v[0] + u[1] * v[1])
            total += sign * parallel_mutual(0, math.dist(p1, p2), b1, b2, geometric_mean_distance(distance, width))
    return total


@pytest.mark.parametrize("shape", ["square", "octagon"])
def test_spiral_equals_sum_over_segments(shape):
    spiral = Spiral(shape, n=3.25, w=10, s=5, d_in=100)
    assert inductance(spiral, T_TM2) == near(reference_inductance(spiral, T_TM2), 1e-12)


def test_thicker_metal_lowers_ls():
    spiral = Spiral("octagon", n=3, w=10, s=5, d_in=80)
    assert inductance(spiral, 2e-6) > inductance(spiral, T_TM2) > inductance(spiral, 4e-6)


# ERRORS

@pytest.mark.parametrize("a1, a2, b1, b2", [(0, 100, 99.995, 200), (99.995, 200, 0, 100), (0, 100, 20, 50)])
def test_overlapping_collinear_filaments_fail(a1, a2, b1, b2):
    with pytest.raises(ModelError, match="overlap"):
        parallel_mutual(a1 * UM, a2 * UM, b1 * UM, b2 * UM, 0)


def test_collinear_segments_fail():
    with pytest.raises(ModelError, match="overlap"):
        segment_mutual(metres([(0, 0), (100, 100)]), metres([(50, 50), (150, 150)]))


def test_strips_closer_than_width_fail():
    with pytest.raises(ModelError, match="closer than their width"):
        geometric_mean_distance(9.995 * UM, 10 * UM)
    with pytest.raises(ModelError, match="closer than their width"):
        segment_mutual(metres([(0, 0), (100, 0)]), metres([(0, 9.995), (100, 9.995)]), 10 * UM)


@pytest.mark.parametrize("call", [
    lambda: self_inductance(math.nan, 10 * UM, T_TM2),
    lambda: self_inductance(100 * UM, 10 * UM, 0),
    lambda: parallel_mutual(0, 100 * UM, 0, 100 * UM, math.nan),
    lambda: parallel_mutual(100 * UM, 0, 0, 100 * UM, 10 * UM),
    lambda: inclined_mutual((0, 0), (1e-4, 0), (math.nan, 0), (1e-4, 1e-4)),
    lambda: inclined_mutual((0, 0), (1e-4, 0), (0, 1e-5), (1e-4, 1e-5)),
    lambda: segment_mutual([(0, 0), (0, 0)], [(0, 1e-5), (1e-4, 1e-5)]),
    lambda: segment_mutual([(0, 0), (1e-4, None)], [(0, 1e-5), (1e-4, 1e-5)]),
    lambda: geometric_mean_distance(math.nan, 10 * UM),
])
def test_garbled_input_fails(call):
    with pytest.raises(ModelError):
        call()


@pytest.mark.parametrize("thickness, message", [(math.nan, "cannot be computed"), (1e308, "Ls is inf")])
def test_spiral_without_finite_result_fails(thickness, message):
    spiral = Spiral("square", n=2, w=10, s=5, d_in=100)
    with pytest.raises(ModelError, match=message) as error:
        inductance(spiral, thickness)
    assert repr(spiral) in str(error.value)
