import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dubtank.inductor import geometry
from dubtank.inductor.geometry import SHAPES, Spiral
from dubtank.inductor.jenei import inductance
from dubtank.inductor.optimize import (OptimizeError, Points, Range, Sweep, Target, figures, kit_process,
                                       load_process, optimize, rank, read_stack_file, sweep_grid, sweep_scalar)
from dubtank.inductor.resonance import self_resonance
from dubtank.inductor.yue import spiral_model
from dubtank.layout.spiral import (SpiralRuleError, check_request, formula_lead_lengths_um, lead_lengths_um,
                                   underpass_crossings)

CASES = Path(__file__).parent / "cases"
TANK = Target(l0=2.5e-9, f=2.45e9, d_out_max=250)
KIT_SWEEP = Sweep(Range(1, 6, 0.25), Range(2, 30, 1), Range(2, 10, 1))
PAPER_SWEEP = Sweep(Range(1, 20, 0.25), Range(1, 20, 1), Range(1, 20, 1))  # the paper's 30,800 points
PAPER_TARGET = Target(l0=8e-9, f=1.6e9, d_out_max=400, srf_ratio=1)


@pytest.fixture(scope="module")
def kit():
    return kit_process()


@pytest.fixture(scope="module")
def paper():
    return load_process("paper_example")


def drawable(shape):
    for quarters in range(4, 25):
        for w, s in ((2, 2), (5, 2), (10, 5), (20, 5), (30, 5), (7.5, 6.5)):
            for d_in in (3.305, 10, 30.045, 50, 100.005, 200, 300):
                spiral = Spiral(shape, n=quarters / 4, w=w, s=s, d_in=d_in)
                try:
                    check_request(spiral)
                except SpiralRuleError:
                    continue
                yield spiral
    if shape == "octagon":
        yield Spiral(shape, n=6, w=2, s=5, d_in=8.335)  # the largest length error found, 2.3e-4


# FORMULA AGAINST THE DRAWING

@pytest.mark.parametrize("shape", SHAPES)
def test_formula_follows_the_drawing(shape):
    count = 0
    for spiral in drawable(shape):
        n, w, s, d_in = spiral.n, spiral.w, spiral.s, spiral.d_in
        drawn = geometry.length_um(spiral)
        formula = geometry.formula_length_um(shape, n, w, s, d_in)
        if shape == "square":
            assert formula == pytest.approx(drawn, rel=1e-12)
        else:
            # The cuts are snapped to the grid, one diagonal pitch at a time
            assert formula == pytest.approx(drawn, rel=3e-4)
        assert d_in + geometry.formula_outer_um(n, w, s) == pytest.approx(geometry.d_out_um(spiral), abs=1e-9)
        assert geometry.formula_crossings(n) == underpass_crossings(spiral)
        assert formula_lead_lengths_um(n, w, s) == pytest.approx(lead_lengths_um(spiral), abs=1e-9)
        count += 1
    assert count > 500
    largest = Spiral("octagon", n=6, w=2, s=5, d_in=8.335)
    assert abs(geometry.formula_length_um("octagon", 6, 2, 5, 8.335) / geometry.length_um(largest) - 1) > 2e-4


def test_figures_equal_the_model_of_a_drawn_square(kit, stack, substrate):
    for spiral in (Spiral("square", 1, 2, 2, 2), Spiral("square", 3.25, 10, 5, 100), Spiral("square", 4, 30, 5, 75)):
        model = spiral_model(spiral, stack, substrate)
        ls = inductance(spiral, stack.t_tm2)
        rs, cs, q = figures(kit, "square", spiral.n, spiral.w, spiral.s, spiral.d_in, model.f, ls)
        assert (ls, rs, cs, q) == pytest.approx((model.ls, model.rs, model.cs, model.q()), rel=1e-12)


# SWEEP

@pytest.mark.parametrize("shape", SHAPES)
def test_vectorised_equals_scalar_on_kit_grid(kit, shape):
    compare_sweeps(sweep_grid(TANK, KIT_SWEEP, kit, shape), sweep_scalar(TANK, KIT_SWEEP, kit, shape))


def test_vectorised_equals_scalar_on_paper_grid(paper):
    grid = sweep_grid(PAPER_TARGET, PAPER_SWEEP, paper, "square")
    assert grid.n.size == 30800
    compare_sweeps(grid, sweep_scalar(PAPER_TARGET, PAPER_SWEEP, paper, "square"))


def compare_sweeps(grid, scalar, kept=100):
    for name in ("n", "w", "s"):
        assert np.array_equal(getattr(grid, name), getattr(scalar, name))
    assert np.array_equal(grid.d_in, scalar.d_in, equal_nan=True)
    assert np.array_equal(grid.evaluations, scalar.evaluations)
    for name in ("ls", "q"):
        a, b = getattr(grid, name), getattr(scalar, name)
        assert np.array_equal(np.isnan(a), np.isnan(b))
        assert np.allclose(a[~np.isnan(a)], b[~np.isnan(b)], rtol=1e-12, atol=0)
    assert np.isfinite(grid.q).sum() > kept


def test_evaluations_per_search(paper):
    points = sweep_grid(PAPER_TARGET, PAPER_SWEEP, paper, "square")
    solved = np.isfinite(points.d_in)
    # At most 2 ends and 9 midpoints per search, and one more at the drawn d_in of a solved point
    assert points.evaluations.max() <= 12
    assert (points.evaluations - solved).max() <= 11
    assert (points.evaluations[~solved] <= 11).all()


def test_wide_lines_keep_their_spacing(kit):
    points = sweep_grid(TANK, KIT_SWEEP, kit, "square")
    kept = np.isfinite(points.q)
    wide = points.w > 5
    assert not (kept & wide & (points.s < 5)).any()
    assert (kept & wide & (points.s == 5)).any()
    assert (kept & (points.w == 5) & (points.s == 2)).any()
    assert (points.evaluations[wide & (points.s < 5)] == 0).all()


def test_inner_diameter_below_space_is_dropped(kit):
    # 1 nH in 60 um of d_out leaves some points only a d_in below s
    target = Target(l0=1e-9, f=2.45e9, d_out_max=120)
    points = sweep_grid(target, Sweep(Range(1, 6, 0.25), Range(2, 5, 1), Range(2, 10, 1)), kit, "square")
    found = np.isfinite(points.d_in)
    below = found & (points.d_in < points.s)
    assert below.any()
    assert np.isnan(points.q[below]).all()
    assert np.isfinite(points.q[found & ~below]).any()


def test_turns_above_nofill_limit_are_dropped(kit):
    # GFil.i leaves d_out at most 380 um, so an outer limit of 400 um searches as one of 380 um
    sweep = Sweep(Range(1, 8, 0.25), Range(2, 30, 1), Range(2, 10, 1))
    wide = sweep_grid(Target(l0=8e-9, f=1e9, d_out_max=400), sweep, kit, "square")
    tight = sweep_grid(Target(l0=8e-9, f=1e9, d_out_max=380), sweep, kit, "square")
    compare_sweeps(wide, tight, kept=20)
    d_out = wide.d_in + geometry.formula_outer_um(wide.n, wide.w, wide.s)
    assert np.nanmax(d_out) <= 380
    assert np.nanmax(d_out) > 379


def test_outer_limit_off_the_grid_is_floored(kit):
    target = replace(TANK, d_out_max=250.003)
    points = sweep_grid(target, KIT_SWEEP, kit, "square")
    d_out = points.d_in + geometry.formula_outer_um(points.n, points.w, points.s)
    assert np.nanmax(d_out) <= 250
    assert np.nanmax(d_out[np.isfinite(points.q)]) == pytest.approx(250)


def test_solved_points_reach_l0(kit):
    for shape in SHAPES:
        points = sweep_grid(TANK, KIT_SWEEP, kit, shape)
        solved = np.isfinite(points.d_in)
        assert solved.sum() > 500
        assert (points.ls[solved] >= TANK.l0).all()


def test_dmax_is_capped_at_500(paper):
    points = sweep_grid(replace(PAPER_TARGET, d_out_max=1000), PAPER_SWEEP, paper, "square")
    assert (points.evaluations - np.isfinite(points.d_in)).max() == 11


def test_wide_line_rule_at_its_edge(kit):
    sweep = Sweep(Range(2, 2, 0.25), Range(4.995, 5.01, 0.005), Range(4.99, 5.005, 0.005))
    points = sweep_grid(Target(l0=1e-9, f=2.45e9, d_out_max=380), sweep, kit, "square")
    searched = {(round(w, 3), round(s, 3)): e > 0 for w, s, e in zip(points.w, points.s, points.evaluations)}
    assert searched[(5.0, 4.99)] and searched[(4.995, 4.995)]
    assert not searched[(5.005, 4.995)] and not searched[(5.01, 4.99)]
    assert searched[(5.005, 5.0)] and searched[(5.01, 5.005)]


def test_conditions_agree_in_both_sweeps(kit):
    target = Target(l0=5e-9, f=2e9, d_out_max=400, srf_ratio=4, rs_max=6.0, cs_max=40e-15)
    sweep = Sweep(Range(1, 8, 0.25), Range(2, 30, 2), Range(2, 10, 2))
    for shape in SHAPES:
        grid = sweep_grid(target, sweep, kit, shape)
        compare_sweeps(grid, sweep_scalar(target, sweep, kit, shape), kept=20)
        found = np.isfinite(grid.d_in)
        assert (found & np.isnan(grid.q)).sum() > 50


def test_self_resonance_bound_matches_the_self_resonance(kit, stack, substrate):
    target = replace(TANK, srf_ratio=12)  # the self-resonances of this grid lie 6.8 to 34 times f
    sweep = Sweep(Range(2, 6, 0.25), Range(2, 30, 4), Range(5, 5, 1))
    points = sweep_grid(target, sweep, kit, "square")
    free = sweep_grid(replace(target, srf_ratio=1), sweep, kit, "square")
    checked = {True: 0, False: 0}
    for k in np.flatnonzero(np.isfinite(free.q)):
        spiral = Spiral("square", float(points.n[k]), float(points.w[k]), float(points.s[k]), float(points.d_in[k]))
        f_srf = self_resonance(spiral, stack, substrate)
        kept = bool(np.isfinite(points.q[k]))
        assert kept == (f_srf >= target.srf_ratio * target.f), (spiral, f_srf)
        checked[kept] += 1
    assert min(checked.values()) >= 10


@pytest.mark.parametrize("limit", ["rs_max", "cs_max"])
def test_rs_and_cs_limits_just_past_a_design(kit, stack, substrate, limit):
    points = sweep_grid(TANK, KIT_SWEEP, kit, "square")
    k = int(np.nanargmax(points.q))
    spiral = Spiral("square", float(points.n[k]), float(points.w[k]), float(points.s[k]), float(points.d_in[k]))
    model = spiral_model(spiral, stack, substrate, f=TANK.f)
    value = model.rs if limit == "rs_max" else model.cs
    assert np.isfinite(sweep_grid(replace(TANK, **{limit: value * (1 + 1e-9)}), KIT_SWEEP, kit, "square").q[k])
    assert np.isnan(sweep_grid(replace(TANK, **{limit: value * (1 - 1e-9)}), KIT_SWEEP, kit, "square").q[k])


# RANKING

def points_of(q, d_in=50.0):
    size = len(q)
    return Points(n=np.full(size, 2.0), w=np.arange(10, 10 + size, dtype=float), s=np.full(size, 5.0),
                  d_in=np.full(size, d_in), ls=np.full(size, 2e-9), q=np.array(q, dtype=float),
                  evaluations=np.ones(size, dtype=int))


@pytest.mark.parametrize("q, best", [([5.0, 6.0], 11), ([6.0, 5.0], 10), ([6.0, 6.0], 10), ([np.nan, 1.0], 11)])
def test_rank_picks_highest_q_first_point_among_equals(kit, q, best):
    designs, _ = rank(points_of(q), kit, "square", 1e-12)
    assert designs[0].w == best


def test_rank_skips_what_the_generator_refuses(kit):
    # An octagon with w = s = 2 um and d_in 3 um breaks its hole's space; the next point is drawable
    points = Points(n=np.array([1.0, 1.0]), w=np.array([2.0, 2.0]), s=np.array([2.0, 2.0]),
                    d_in=np.array([3.0, 3.305]), ls=np.full(2, 1e-10), q=np.array([9.0, 8.0]),
                    evaluations=np.ones(2, dtype=int))
    designs, refused = rank(points, kit, "octagon", 1e-12)
    assert [d.d_in for d in designs] == [3.305]
    assert refused[0][0].d_in == 3.0 and "octagon" in refused[0][1]


def test_best_designs_draw_and_reach_l0(kit):
    for shape in SHAPES:
        result = optimize(TANK, KIT_SWEEP, kit, shape)
        assert len(result.runners_up) == 4
        qs = [result.best.q] + [d.q for d in result.runners_up]
        assert qs == sorted(qs, reverse=True)
        for design in [result.best] + result.runners_up:
            check_request(design.spiral())
            assert design.d_out <= TANK.d_out_max
            drawn = inductance(design.spiral(), kit.thickness)
            assert TANK.l0 * (1 - 2e-4) <= drawn < TANK.l0 * 1.02


# REQUESTS

@pytest.mark.parametrize("sweep, message", [
    (Sweep(Range(1, 6, 0.3), Range(2, 30, 1), Range(2, 10, 1)), "step 0.3, which is not a multiple of 0.25"),
    (Sweep(Range(0.75, 6, 0.25), Range(2, 30, 1), Range(2, 10, 1)), "at least 1"),
    (Sweep(Range(6, 1, 0.25), Range(2, 30, 1), Range(2, 10, 1)), "empty"),
    (Sweep(Range(1, 6, 0.25), Range(-2, 30, 1), Range(2, 10, 1)), "must be positive"),
    (Sweep(Range(1, 6, 0.25), Range(2, 30, 0), Range(2, 10, 1)), "step"),
    (Sweep(Range(1, 6, 0.25), Range(1.995, 30, 1), Range(2, 10, 1)), r"TM2\.a"),
    (Sweep(Range(1, 6, 0.25), Range(2, 30, 1), Range(1.995, 10, 1)), r"TM2\.b"),
    (Sweep(Range(1, 1, 0.25), Range(2, 30.005, 0.005), Range(2, 2, 1)), r"Slt\.c"),
    (Sweep(Range(1, 6, 0.25), Range(2, 3, 0.0025), Range(2, 10, 1)), "not a multiple of 0.005"),
    (Sweep(Range(1, 6, 0.25), Range(2.0025, 3, 0.005), Range(2, 10, 1)), "not a multiple of 0.005"),
    (Sweep(Range(1.1, 6, 0.25), Range(2, 3, 1), Range(2, 10, 1)), "not a multiple of 0.25"),
    (Sweep(Range(1, 20, 0.25), Range(2, 30, 0.005), Range(2, 10, 0.005)), "above 1000000"),
    (Sweep(Range(1, 6, 0.25), Range(2, 30, 1), Range(2, 10, 0.000005)), "not a multiple"),
    (Sweep(Range(1, 6, 0.25), Range(2, 3e9, 0.005), Range(2, 10, 1)), "above the grid's 1000000"),
])
def test_bad_sweep_is_refused(kit, sweep, message):
    with pytest.raises(OptimizeError, match=message):
        optimize(TANK, sweep, kit)


@pytest.mark.parametrize("change, message", [
    ({"l0": -1e-9}, "L0"), ({"f": 0.0}, "f"), ({"d_out_max": math.nan}, "d_out_max"), ({"srf_ratio": 0.5}, "ratio"),
    ({"l0": 1e-6}, "no design"), ({"d_out_max": 20}, "no design"), ({"f": 1e160}, "must lie from"),
    ({"f": 9.9e7}, "must lie from"), ({"srf_ratio": 1e300}, "must lie from"), ({"rs_max": 0.0}, "rs_max"),
    ({"cs_max": -1e-15}, "cs_max"), ({"rs_max": math.nan}, "rs_max"),
])
def test_bad_target_is_refused(kit, change, message):
    with pytest.raises(OptimizeError, match=message):
        optimize(replace(TANK, **change), KIT_SWEEP, kit)


def test_stack_of_its_own_brings_only_its_ranges(paper):
    assert (paper.w_min, paper.s_min, paper.wide_w, paper.w_max, paper.turns_max, paper.kit) == \
        (1, 1, None, None, None, False)
    # w = 10 um beside s = 1 um is allowed there, and d_out may reach 400 um
    result = optimize(PAPER_TARGET, PAPER_SWEEP, paper)
    assert result.best.s < 5 < result.best.w


def test_unknown_stack_is_refused():
    with pytest.raises(OptimizeError, match="nokit"):
        load_process("nokit")


@pytest.mark.parametrize("case, message", [
    ("stack_missing_section.toml", r"\[substrate\] is missing"),
    ("stack_garbled_value.toml", "metal.thickness_um"),
    ("stack_not_toml.toml", "cannot read"),
    ("stack_substrate_text_resistivity.toml", "resistivity_ohm_m must be a positive number"),
    ("stack_substrate_negative_depth.toml", "depth_um must be a positive number"),
    ("stack_substrate_c_sub_not_derived.toml", "c_sub_f_per_um2 = 1.05365e-15 does not follow"),
])
def test_garbled_stack_is_refused(case, message):
    with pytest.raises(OptimizeError, match=message):
        read_stack_file(CASES / case)


def test_missing_stack_file_is_refused(tmp_path):
    with pytest.raises(OptimizeError, match="cannot read"):
        read_stack_file(tmp_path / "absent.toml")
