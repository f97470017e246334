import math
from dataclasses import dataclass

import numpy as np

from dubtank.inductor.jenei import ModelError

DMIN_UM = 0.0
DMAX_UM = 500.0
ACCUR_UM = 1.0


@dataclass(frozen=True)
class SearchResult:
    d_in: float | None  # um, None where no d_in reaches L0
    evaluations: int


class _Counted:
    def __init__(self, inductance):
        self.inductance = inductance
        self.evaluations = 0

    def __call__(self, d_in):
        self.evaluations += 1
        ls = self.inductance(d_in)
        if not math.isfinite(ls):
            raise ModelError(f"L is {ls} at d_in = {d_in:g} um")
        return ls


def _check(l0, dmin, dmax, accur):
    if not (math.isfinite(l0) and l0 > 0):
        raise ModelError(f"L0 = {l0} H must be positive")
    if not (math.isfinite(accur) and accur > 0):
        raise ModelError(f"ACCUR = {accur} um must be positive")
    if not (np.all(np.isfinite(dmin)) and not np.any(np.isnan(dmax))):
        raise ModelError("DMIN must be finite and DMAX a number")


def _bounds(l0, ls, dmin, dmax, accur):
    """L at both ends, or None where the range is too short or L0 lies outside L(dmin) .. L(dmax)."""
    _check(l0, dmin, dmax, accur)
    if dmax < dmin + accur:
        return None
    low, high = ls(dmin), ls(dmax)
    if l0 < low or l0 > high:
        return None
    return low, high


def bsa_search(l0, inductance, dmin=DMIN_UM, dmax=DMAX_UM, accur=ACCUR_UM):
    """d_in in um where inductance(d_in) reaches l0, by the binary search of the binary-search paper, Section 4.

    inductance must rise with d_in. The answer is the upper end of the final bracket, so it lies in
    [root, root + accur). The paper returns the last midpoint instead, which sits up to a full accur below the root
    whenever the last step moved the lower end.
    """
    ls = _Counted(inductance)
    bounds = _bounds(l0, ls, dmin, dmax, accur)
    if bounds is None:
        return SearchResult(None, ls.evaluations)
    if bounds[0] == l0:
        return SearchResult(dmin, ls.evaluations)
    if bounds[1] == l0:
        return SearchResult(dmax, ls.evaluations)

    # Invariant: L(dmin) < L0 <= L(dmax)
    while dmax - dmin > accur:
        middle = (dmin + dmax) / 2
        value = ls(middle)
        if value == l0:
            return SearchResult(middle, ls.evaluations)
        if value > l0:
            dmax = middle
        else:
            dmin = middle
    return SearchResult(dmax, ls.evaluations)


def sequential_search(l0, inductance, dmin=DMIN_UM, dmax=DMAX_UM, accur=ACCUR_UM):
    """The first of dmin, dmin + accur, ... (and dmax last) where inductance reaches l0, in um.

    Both ends are looked at first, so the search has a solution exactly where bsa_search has one.
    """
    ls = _Counted(inductance)
    bounds = _bounds(l0, ls, dmin, dmax, accur)
    if bounds is None:
        return SearchResult(None, ls.evaluations)
    if bounds[0] >= l0:
        return SearchResult(dmin, ls.evaluations)

    step = 1
    while dmin + step * accur < dmax:
        d_in = dmin + step * accur
        if ls(d_in) >= l0:
            return SearchResult(d_in, ls.evaluations)
        step += 1
    return SearchResult(dmax, ls.evaluations)


def bsa_search_grid(l0, inductance, dmin, dmax, accur=ACCUR_UM):
    """bsa_search at every point of a grid at once.

    inductance(index, d_in) gives L in H at the grid points of the index array for the d_in array. dmin and dmax are
    arrays over the grid. A point leaves the search as soon as its bracket is closed or its bounds show no solution.
    Returns the d_in array (NaN where there is no solution) and the evaluations of L per point.
    """
    low = np.array(dmin, dtype=float)
    high = np.array(dmax, dtype=float)
    _check(l0, low, high, accur)
    if low.shape != high.shape or low.ndim != 1:
        raise ValueError("dmin and dmax must be one-dimensional arrays of the same length")
    result = np.full(low.shape, np.nan)
    evaluations = np.zeros(low.shape, dtype=int)

    def values(index, d_in):
        evaluations[index] += 1
        ls = np.asarray(inductance(index, d_in), dtype=float)
        bad = ~np.isfinite(ls)
        if bad.any():
            where = np.flatnonzero(bad)[0]
            raise ModelError(f"L is {ls[where]} at d_in = {d_in[where]:g} um (grid point {index[where]})")
        return ls

    # BOUNDS
    active = np.flatnonzero(high >= low + accur)
    at_low = values(active, low[active])
    at_high = values(active, high[active])
    inside = (at_low <= l0) & (at_high >= l0)
    active, at_low, at_high = active[inside], at_low[inside], at_high[inside]
    exact = at_low == l0
    result[active[exact]] = low[active[exact]]
    top = (at_high == l0) & ~exact
    result[active[top]] = high[active[top]]
    active = active[~exact & ~top]

    # BISECTION
    while active.size:
        closed = high[active] - low[active] <= accur
        result[active[closed]] = high[active[closed]]
        active = active[~closed]
        if not active.size:
            break
        middle = (low[active] + high[active]) / 2
        value = values(active, middle)
        exact = value == l0
        result[active[exact]] = middle[exact]
        above = value > l0
        high[active[above]] = middle[above]
        below = value < l0
        low[active[below]] = middle[below]
        active = active[~exact]
    return result, evaluations
