import math

import numpy as np
import pytest
from scipy.optimize import brentq

from dubtank.inductor.geometry import SHAPES, formula_length_um
from dubtank.inductor.jenei import ModelError, jenei_ls, jenei_ls_array
from dubtank.inductor.search import (ACCUR_UM, DMAX_UM, DMIN_UM, bsa_search, bsa_search_grid, sequential_search)

T_TM2 = 3e-6
SIZES = ((1, 2, 2), (1, 30, 5), (1.25, 10, 5), (2, 2, 2), (3.5, 10, 5), (6, 5, 5), (6, 30, 10))
# Where the root lies, in um: at and near both ends, and inside
ROOTS = (0.0, 0.2, 0.999, 1.0, 1.7, 123.456, 250.0, 498.6, 499.3, 499.999, 500.0)


def formula(shape, n, w, s):
    def inductance(d_in):
        return jenei_ls(n, w, s, formula_length_um(shape, n, w, s, d_in), T_TM2)
    return inductance


def cases():
    for shape in SHAPES:
        for n, w, s in SIZES:
            for root in ROOTS:
                yield shape, n, w, s, root


def case_id(case):
    shape, n, w, s, root = case
    return f"{shape}_n{n:g}_w{w:g}_s{s:g}_root{root:g}"


CASES = list(cases())


# INVARIANT: BSA MATCHES THE SEQUENTIAL SEARCH

@pytest.mark.parametrize("case", CASES, ids=[case_id(case) for case in CASES])
def test_bsa_within_accur_of_sequential(case):
    shape, n, w, s, root = case
    inductance = formula(shape, n, w, s)
    l0 = inductance(root)

    binary = bsa_search(l0, inductance)
    sequential = sequential_search(l0, inductance)
    assert abs(binary.d_in - sequential.d_in) < ACCUR_UM

    # Both lie in [root, root + ACCUR) of the formula's own root
    if DMIN_UM < root < DMAX_UM:
        exact = brentq(lambda d: inductance(d) - l0, DMIN_UM, DMAX_UM, xtol=1e-12, rtol=1e-15)
    else:
        exact = root
    for answer in (binary.d_in, sequential.d_in):
        assert exact - 1e-9 <= answer < exact + ACCUR_UM
    assert inductance(binary.d_in) >= l0
    assert binary.evaluations <= 11


def test_ls_rises_with_inner_diameter_from_zero():
    d_in = np.linspace(DMIN_UM, DMAX_UM, 2001)
    for shape, n, w, s, _ in CASES:
        ls = jenei_ls_array(n, w, s, formula_length_um(shape, n, w, s, d_in), T_TM2)
        assert np.all(np.diff(ls) > 0), (shape, n, w, s)


def test_bsa_returns_upper_end_of_final_bracket():
    # A line L = d_in nH puts the root of 100.3 nH inside the bracket (99.609375, 100.5859375]
    result = bsa_search(100.3e-9, lambda d_in: d_in * 1e-9)
    assert result.d_in == pytest.approx(100.5859375)
    assert result.evaluations == 11


def test_exact_hit_on_a_midpoint_returns_it():
    result = bsa_search(250.0, lambda d_in: d_in)
    assert (result.d_in, result.evaluations) == (250.0, 3)
    found, evaluations = bsa_search_grid(250.0, lambda index, d_in: d_in, np.zeros(1), np.full(1, DMAX_UM))
    assert (found[0], evaluations[0]) == (250.0, 3)


# INVARIANT: NO SOLUTION OUTSIDE THE RANGE

@pytest.mark.parametrize("search", [bsa_search, sequential_search])
@pytest.mark.parametrize("shape", SHAPES)
def test_no_solution_outside_range(search, shape):
    inductance = formula(shape, 2.5, 10, 5)
    low, high = inductance(DMIN_UM), inductance(DMAX_UM)
    assert search(low * (1 - 1e-12), inductance).d_in is None
    assert search(high * (1 + 1e-12), inductance).d_in is None
    assert search(low, inductance).d_in == DMIN_UM
    assert search(high, inductance).d_in == DMAX_UM
    assert search(low * (1 + 1e-12), inductance).d_in <= ACCUR_UM
    assert search(high * (1 - 1e-12), inductance).d_in > DMAX_UM - ACCUR_UM


@pytest.mark.parametrize("search", [bsa_search, sequential_search])
def test_range_shorter_than_accur_has_no_solution(search):
    inductance = formula("square", 2, 10, 5)
    l0 = inductance(0.5)
    short = search(l0, inductance, dmax=DMIN_UM + ACCUR_UM - 1e-9)
    assert (short.d_in, short.evaluations) == (None, 0)
    assert search(l0, inductance, dmax=DMIN_UM + ACCUR_UM).d_in == DMIN_UM + ACCUR_UM
    assert search(l0, inductance, dmax=-3).d_in is None


def test_outer_limit_caps_the_search():
    inductance = formula("square", 3, 10, 5)
    l0 = inductance(300)
    assert bsa_search(l0, inductance, dmax=299.5).d_in is None
    assert 300 <= bsa_search(l0, inductance, dmax=300.5).d_in <= 300.5


@pytest.mark.parametrize("search", [bsa_search, sequential_search])
@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_non_finite_inductance_is_an_error(search, bad):
    def inductance(d_in):
        return bad if d_in > 200 else d_in * 1e-9
    with pytest.raises(ModelError, match="L is"):
        search(100e-9, inductance)


@pytest.mark.parametrize("l0", [0.0, -1e-9, math.nan])
def test_target_must_be_positive(l0):
    with pytest.raises(ModelError, match="L0"):
        bsa_search(l0, lambda d_in: d_in * 1e-9)


def test_sequential_returns_first_point_at_or_above():
    assert sequential_search(100e-9, lambda d_in: d_in * 1e-9).d_in == 100
    assert sequential_search(100.2e-9, lambda d_in: d_in * 1e-9).d_in == 101
    assert sequential_search(100.2e-9, lambda d_in: d_in * 1e-9).evaluations == 2 + 101


# GRID SEARCH

def grid_inductance(shapes, ns, ws, ss):
    def inductance(index, d_in):
        values = []
        for k, d in zip(index, d_in):
            values.append(formula(shapes[k], ns[k], ws[k], ss[k])(d))
        return np.array(values)
    return inductance


def test_grid_search_equals_scalar_search():
    shapes, ns, ws, ss, l0s, dmaxs = [], [], [], [], [], []
    for shape, n, w, s, root in CASES:
        for dmax in (DMAX_UM, 250.0, 0.5):
            shapes.append(shape), ns.append(n), ws.append(w), ss.append(s), dmaxs.append(dmax)
            l0s.append(formula(shape, n, w, s)(root))

    # One L0 for the whole grid, as in the sweep, so each case's own L0 is reached through its d_in range
    l0 = float(np.median(l0s))
    found, evaluations = bsa_search_grid(l0, grid_inductance(shapes, ns, ws, ss), np.zeros(len(ns)), np.array(dmaxs))
    solved = 0
    for k in range(len(ns)):
        scalar = bsa_search(l0, formula(shapes[k], ns[k], ws[k], ss[k]), DMIN_UM, dmaxs[k])
        if scalar.d_in is None:
            assert math.isnan(found[k])
        else:
            assert found[k] == scalar.d_in
            solved += 1
        assert evaluations[k] == scalar.evaluations <= 11
    assert solved > 20


def test_grid_search_drops_points_by_their_bounds():
    line = grid_inductance(["square"] * 4, [2] * 4, [10] * 4, [5] * 4)
    l0 = formula("square", 2, 10, 5)(100)
    found, evaluations = bsa_search_grid(l0, line, np.zeros(4), np.array([500, 99, 0.999, 1e-9 + 100]))
    assert math.isnan(found[1]) and math.isnan(found[2])
    assert list(evaluations[1:3]) == [2, 0]
    assert 100 <= found[0] < 101 and found[3] == 1e-9 + 100


def test_grid_search_non_finite_is_an_error():
    def inductance(index, d_in):
        return np.where(index == 1, np.nan, d_in * 1e-9)
    with pytest.raises(ModelError, match="grid point 1"):
        bsa_search_grid(100e-9, inductance, np.zeros(3), np.full(3, 500.0))


@pytest.mark.parametrize("range_, message", [
    ({"accur": 0.0}, "ACCUR"), ({"accur": -1.0}, "ACCUR"), ({"accur": math.nan}, "ACCUR"),
    ({"dmin": math.nan}, "DMIN"), ({"dmin": -math.inf}, "DMIN"), ({"dmax": math.nan}, "DMAX"),
])
@pytest.mark.parametrize("search", [bsa_search, sequential_search])
def test_bad_range_is_an_error(search, range_, message):
    with pytest.raises(ModelError, match=message):
        search(100.3, lambda d_in: d_in, **range_)


def test_grid_search_bad_accur_is_an_error():
    with pytest.raises(ModelError, match="ACCUR"):
        bsa_search_grid(100.3, lambda index, d_in: d_in, np.zeros(1), np.full(1, DMAX_UM), accur=0.0)
