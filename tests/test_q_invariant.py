import math
from dataclasses import replace
from pathlib import Path

import pytest
from conftest import load_bench

from dubtank.inductor import geometry, subckt
from dubtank.inductor.geometry import Spiral
from dubtank.inductor.yue import spiral_model
from dubtank.pending import PendingError, read_pending
from dubtank.sim import SimError

TYPICAL = Spiral("square", n=3.25, w=10, s=5, d_in=100)


@pytest.fixture(scope="module")
def bench():
    return load_bench("q_invariant")


@pytest.fixture(scope="module")
def results(bench, tmp_path_factory, stack, substrate):
    return bench.simulate(tmp_path_factory.mktemp("q_invariant"), stack, substrate)


def q_point(bench, q_closed, q_ac):
    return bench.QPoint("typical_t27_f0p5", TYPICAL, 27.0, 0.5, 15e9, q_closed, q_ac)


def resonance(bench, f_closed, f_ac):
    return bench.Resonance("typical_t27", TYPICAL, 27.0, f_closed, f_ac)


# INVARIANT

def test_grid_holds_every_shape(bench):
    spirals = bench.spirals()
    assert len(spirals) == len(bench.GEOMETRIES) * len(geometry.SHAPES)
    assert {spiral.shape for spiral in spirals} == set(geometry.SHAPES)
    assert max(bench.FRACTIONS) < 0.8


def test_every_point_is_simulated(bench, results):
    resonances, points, _ = results
    spirals = len(bench.spirals()) * len(bench.TEMPERATURES)
    assert len(resonances) == spirals
    assert len(points) == spirals * len(bench.FRACTIONS)
    assert len({item.name for item in list(resonances) + list(points)}) == spirals * (1 + len(bench.FRACTIONS))


def test_every_miss_is_listed(bench, results):
    resonances, points, _ = results
    problems = bench.judge(resonances, points, read_pending())
    assert not problems, "\n".join(problems)


def test_planted_series_capacitance_is_missed(bench, tmp_path, stack, substrate, monkeypatch):
    # Doubling Cs in the subcircuit leaves the closed form alone
    library = subckt.model_library(stack)
    assert "C1 LA LB {cs}" in library
    monkeypatch.setattr(bench.subckt, "model_library", lambda stack: library.replace("{cs}", "{2*cs}"))
    monkeypatch.setattr(bench, "GEOMETRIES", ((2.5, 10, 5, 40),))
    monkeypatch.setattr(bench, "TEMPERATURES", (27.0,))

    resonances, points, _ = bench.simulate(tmp_path, stack, substrate)
    missed = bench.misses(resonances, points)
    assert {item.key for item in resonances} <= set(missed)
    assert any(item.key in missed for item in points)


def test_cell_retakes_the_instance_only(bench, stack, substrate):
    extracted = subckt.extracted("dut", TYPICAL, stack, substrate, "test", "none").splitlines()
    text = bench.cell("dut", TYPICAL, 10e9, 85.0, stack, substrate).splitlines()
    model = spiral_model(TYPICAL, stack, substrate, f=10e9, temp_c=85.0)

    assert text[0] == "* Extracted netlist of the request, inductor2 taken at 1e+10 Hz"
    assert [line for line in text if line.startswith("XL1 ")] == [
        subckt.instance("XL1", ("LA", "LB", "VSS"), TYPICAL, model)]
    assert [line for line in text[1:] if not line.startswith("XL1 ")] == [
        line for line in extracted[1:] if not line.startswith("XL1 ")]


# LIMITS

@pytest.mark.parametrize("q_ac, missed", [(10.50001, True), (10.49999, False), (9.49999, True), (9.50001, False)],
                         ids=["above_past", "above_within", "below_past", "below_within"])
def test_q_limit(bench, q_ac, missed):
    point = q_point(bench, 10.0, q_ac)
    assert (point.key in bench.misses([], [point])) is missed


@pytest.mark.parametrize("f_ac, missed", [(10.50001e9, True), (10.49999e9, False), (9.49999e9, True),
                                          (9.50001e9, False)],
                         ids=["above_past", "above_within", "below_past", "below_within"])
def test_self_resonance_limit(bench, f_ac, missed):
    item = resonance(bench, 10e9, f_ac)
    assert (item.key in bench.misses([item], [])) is missed


def test_zero_closed_form_q_is_a_miss(bench):
    point = q_point(bench, 0.0, 0.0)
    assert point.error == math.inf
    assert point.key in bench.misses([], [point])


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_worst_is_the_largest_error(bench, order):
    points = [q_point(bench, 10.0, 10.1), q_point(bench, 10.0, 9.7)][::order]
    assert bench.worst(points).q_ac == 9.7
    items = [resonance(bench, 10e9, 10.2e9), resonance(bench, 10e9, math.nan)][::order]
    assert math.isnan(bench.worst(items).f_ac)


# ZERO CROSSING

def test_crossing_is_interpolated(bench):
    assert bench.crossing([1.0, 2.0, 3.0, 4.0], [5.0, 3.0, -1.0, -4.0]) == pytest.approx(2.75)
    assert bench.crossing([1.0, 2.0, 3.0], [-5.0, 3.0, 0.0]) == 3.0


@pytest.mark.parametrize("values", [[3.0, 2.0, 1.0], [-1.0, -2.0, -3.0]], ids=["above", "below"])
def test_no_crossing_is_a_miss(bench, values):
    item = resonance(bench, 10e9, bench.crossing([9e9, 10e9, 11e9], values))
    missed = bench.misses([item], [])
    assert "does not fall through zero" in missed[item.key]


# AC OUTPUT

def synthetic_run(bench, q, zi):
    point = q_point(bench, 10.0, math.nan)
    item = resonance(bench, 10e9, math.nan)
    lines = [f"q_{point.name} = {q}"]
    lines += [f"zi_{item.name}_{index} = {zi(index)}" for index in range(bench.SWEEP[2])]
    return "\n".join(lines) + "\n", [item], [point]


def test_run_output_is_read(bench):
    # Im(Z) falls through zero at index 40 of 0.8 to 1.25 in 90 steps, so at exactly 1 times f_closed
    text, resonances, points = synthetic_run(bench, "1.0e+01", lambda index: f"{40 - index}.0")
    (item,), (point,) = bench.read_run(text, resonances, points, "run.log")
    assert point.q_ac == 10.0
    assert item.f_ac == pytest.approx(10e9, rel=1e-12)


@pytest.mark.parametrize("drop", ["q_", "zi_typical_t27_90 "])
def test_missing_figure_fails(bench, drop):
    text, resonances, points = synthetic_run(bench, "1.0e+01", lambda index: "1.0")
    text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith(drop))
    with pytest.raises(SimError, match="no value for"):
        bench.read_run(text, resonances, points, "run.log")


def test_garbled_figure_fails(bench):
    text, resonances, points = synthetic_run(bench, "nan", lambda index: "1.0")
    with pytest.raises(SimError, match="not a finite number"):
        bench.read_run(text, resonances, points, "run.log")


def test_missing_version_fails(bench):
    assert bench.ngspice_version("** ngspice-45 : Circuit level simulation program", "run.log") == "45"
    with pytest.raises(SimError, match="no version"):
        bench.ngspice_version("Circuit: q_invariant", "run.log")


# PENDING LIST

def judged(bench, pending):
    passing = q_point(bench, 10.0, 10.0)
    failing = replace(passing, name="typical_t85_f0p5", temp_c=85.0, q_ac=12.0)
    missing = resonance(bench, 10e9, math.nan)
    return bench.judge([missing], [passing, failing], pending), passing, failing, missing


def test_listed_misses_pass(bench):
    _, passing, failing, missing = judged(bench, {})
    pending = {failing.key: "20%", missing.key: "none", "invariant:q_within_5pct_of_ac": "not tested yet"}
    assert judged(bench, pending)[0] == []


def test_unlisted_miss_fails(bench):
    _, passing, failing, missing = judged(bench, {})
    problems = judged(bench, {failing.key: "20%"})[0]
    assert problems == [f"{missing.key} is not listed in signoff/pending: {missing.figure()}"]


def test_listed_pass_fails(bench):
    _, passing, failing, missing = judged(bench, {})
    problems = judged(bench, {failing.key: "20%", missing.key: "none", passing.key: "old"})[0]
    assert problems == [f"{passing.key} is listed in signoff/pending but now passes"]


def test_listed_unknown_item_fails(bench):
    _, passing, failing, missing = judged(bench, {})
    key = "invariant:srf_where_q_crosses_zero:square_n9_w10_s5_d40_t27"
    problems = judged(bench, {failing.key: "20%", missing.key: "none", key: "gone"})[0]
    assert problems == [f"{key} is listed in signoff/pending but is not in the grid"]


def test_pending_file_is_read(bench):
    rows = read_pending()
    assert rows["vco_core:drc"] == "the core is not drawn yet"


@pytest.mark.parametrize("text, message", [
    ("# header\ninvariant:q_within_5pct_of_ac\n", "needs a key at the start and a reason"),
    ("   invariant:q_within_5pct_of_ac  indented\n", "needs a key at the start and a reason"),
    ("vco_core:drc  one\nvco_core:drc  two\n", "listed twice"),
])
def test_garbled_pending_file_fails(bench, tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(PendingError, match=message):
        read_pending(path)


def test_missing_pending_file_fails(bench, tmp_path):
    with pytest.raises(PendingError, match="cannot read"):
        read_pending(tmp_path / "absent")


# REPORT

def test_report_lists_every_item(bench, results):
    resonances, points, version = results
    text = bench.report(resonances, points, version, Path("build/q_invariant"))
    lines = text.splitlines()
    assert lines[0] == f"<!-- Generated by {bench.COMMAND}; do not edit. -->"
    assert f"with ngspice-{version}" in text
    assert len([line for line in lines if line.startswith(tuple(f"| {shape} |" for shape in geometry.SHAPES))]) == (
        len(resonances) + len(points))
