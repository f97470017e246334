import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dubtank import cli
from dubtank.inductor import geometry
from dubtank.inductor.geometry import Spiral
from dubtank.inductor.optimize import Range, Sweep, Target, load_process, optimize
from dubtank.inductor.resonance import self_resonance
from dubtank.inductor.yue import load_substrate, spiral_model
from dubtank.layout.measure import measure
from dubtank.stack import load_stack

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = Spiral("square", n=3.25, w=10, s=5, d_in=100)
MODEL_KEYS = {"ls_h": "ls", "rs_ohm": "rs", "cs_f": "cs", "cox_f": "cox", "csi_f": "csi", "rsi_ohm": "rsi"}


def spiral_argv(**options):
    """The spiral command for the typical spiral, with options changed, added, or left out when None."""
    values = {"n": "3.25", "w": "10", "s": "5", "din": "100"}
    values.update(options)
    return ["spiral"] + [f"--{name}={value}" for name, value in values.items() if value is not None]


def run(capsys, argv):
    code = cli.main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def expected_report(spiral, **corner):
    stack = load_stack()
    model = spiral_model(spiral, stack, load_substrate(stack), **corner)
    report = {"d_out_um": geometry.d_out_um(spiral), "l_um": geometry.length_um(spiral)}
    report.update({key: getattr(model, name) for key, name in MODEL_KEYS.items()})
    return report


# JSON

CORNERS = {
    "nominal": ({}, {}),
    "hot_1ghz": ({"temp": "85", "f": "1e9"}, {"temp_c": 85.0, "f": 1e9}),
}


@pytest.mark.parametrize("options, corner", CORNERS.values(), ids=CORNERS.keys())
def test_json_matches_model(capsys, options, corner):
    code, out, err = run(capsys, spiral_argv(**options) + ["--json"])
    assert (code, err) == (0, "")

    report = json.loads(out)
    expected = expected_report(TYPICAL, **corner)
    assert {key: report[key] for key in expected} == expected
    assert (report["n"], report["w_um"], report["s_um"], report["d_in_um"]) == (3.25, 10, 5, 100)
    if corner:
        assert (report["temp_c"], report["f_hz"]) == (85.0, 1e9)


def test_octagon_json_matches_model(capsys, stack, substrate, tmp_path):
    octagon = Spiral("octagon", n=3.25, w=10, s=5, d_in=100)
    code, out, err = run(capsys, spiral_argv(shape="octagon", gds=tmp_path / "octagon.gds") + ["--json"])
    assert (code, err) == (0, "")

    report = json.loads(out)
    expected = expected_report(octagon)
    assert {key: report[key] for key in expected} == expected
    assert report["shape"] == "octagon"
    assert report["q"] == spiral_model(octagon, stack, substrate).q()
    assert report["f_srf_hz"] == self_resonance(octagon, stack, substrate)
    assert measure(tmp_path / "octagon.gds").spiral() == octagon


def test_octagon_below_its_smallest_hole_is_refused(capsys):
    code, out, err = run(capsys, spiral_argv(shape="octagon", n="1", w="2", s="2", din="3.3"))
    assert (code, out) == (2, "")
    assert "hole is 1.9940 um across a cut corner, below s = 2 um" in err


CORNERS_SRF = {
    "nominal": ({}, {}),
    "hot_slow": ({"temp": "85", "rtm2": "1.318"}, {"temp_c": 85.0, "rtm2": 1.318}),
    "cold_fast": ({"temp": "-40", "rtm2": "0.682"}, {"temp_c": -40.0, "rtm2": 0.682}),
}


@pytest.mark.parametrize("options, corner", CORNERS_SRF.values(), ids=CORNERS_SRF.keys())
def test_json_self_resonance(capsys, stack, substrate, options, corner):
    code, out, err = run(capsys, spiral_argv(**options) + ["--json"])
    assert (code, err) == (0, "")
    assert json.loads(out)["f_srf_hz"] == self_resonance(TYPICAL, stack, substrate, **corner)


def test_self_resonance_ignores_f(capsys):
    cli.main(spiral_argv() + ["--json"])
    nominal = json.loads(capsys.readouterr().out)
    cli.main(spiral_argv(f="1e9") + ["--json"])
    low = json.loads(capsys.readouterr().out)

    assert low["q"] != nominal["q"]
    assert low["f_srf_hz"] == nominal["f_srf_hz"]


def test_self_resonance_above_the_search_is_null(capsys):
    # Ls = 4.3 pH and well under 1 fF resonate in the THz range
    code, out, err = run(capsys, spiral_argv(n="1", w="2", s="2", din="2") + ["--json"])
    assert (code, err) == (0, "")
    assert json.loads(out)["f_srf_hz"] is None

    code, out, err = run(capsys, spiral_argv(n="1", w="2", s="2", din="2"))
    assert (code, err) == (0, "")
    assert "f_srf           -  GHz, above the 200 GHz search" in out.splitlines()


def test_corner_changes_model(capsys):
    cli.main(spiral_argv() + ["--json"])
    nominal = json.loads(capsys.readouterr().out)
    cli.main(spiral_argv(temp="85") + ["--json"])
    hot = json.loads(capsys.readouterr().out)

    assert hot["rs_ohm"] > nominal["rs_ohm"]
    assert hot["ls_h"] == nominal["ls_h"]


# TABLE

def test_table_names_every_figure(capsys):
    code, out, err = run(capsys, spiral_argv())
    assert (code, err) == (0, "")

    names = {line.split()[0] for line in out.splitlines() if line.strip()}
    assert {"Ls", "Rs", "Cs", "Cox", "CSi", "RSi", "d_out", "l", "Q", "f_srf"} <= names
    assert "f_srf       29.38  GHz at 27 C, rtm2 1" in out.splitlines()


# LAYOUT

def test_gds_reads_back_as_request(capsys, tmp_path):
    path = tmp_path / "typical.gds"
    code, _, err = run(capsys, spiral_argv(gds=path))
    assert (code, err) == (0, "")

    assert measure(path).spiral() == TYPICAL


def test_refused_request_writes_no_gds(capsys, tmp_path):
    path = tmp_path / "narrow.gds"
    code, _, _ = run(capsys, spiral_argv(w="1.995", gds=path))
    assert code != 0
    assert not path.exists()


# BAD INPUTS

BAD = [
    ("n_off_quarter", spiral_argv(n="3.1"), r"\bn = 3\.1\b"),
    ("n_below_one", spiral_argv(n="0.75"), r"\bn = 0\.75\b"),
    ("w_below_tm2a", spiral_argv(w="1.995"), r"\bw = 1\.995\b"),
    ("s_below_tm2b", spiral_argv(w="5", s="1.995"), r"\bs = 1\.995\b"),
    ("s_below_tm2br", spiral_argv(w="10", s="4.995"), r"\bs = 4\.995\b"),
    ("w_negative", spiral_argv(w="-10"), r"\bw = -10\b"),
    ("s_negative", spiral_argv(s="-5"), r"\bs = -5\b"),
    ("din_negative", spiral_argv(din="-100"), r"\bd_?in = -100\b"),
    ("din_missing", spiral_argv(din=None), r"--din\b"),
    ("n_not_number", ["spiral", "--n", "x", "--w", "10", "--s", "5", "--din", "100"], r"\bn reads 'x'"),
    ("w_nan", spiral_argv(w="nan"), r"\bw reads 'nan'"),
    ("f_zero", spiral_argv(f="0"), r"\bf = 0\b"),
    ("f_negative", spiral_argv(f="-1e9"), r"\bf = -\d"),
    ("f_negative_spaced", spiral_argv() + ["--f", "-1e9"], r"--f\b"),
    ("temp_below_absolute_zero", spiral_argv(temp="-300"), r"\btemperature -300\b"),
    ("rtm2_zero", spiral_argv(rtm2="0"), r"\brtm2 = 0\b"),
]


@pytest.mark.parametrize("argv, names", [case[1:] for case in BAD], ids=[case[0] for case in BAD])
def test_bad_input_fails(capsys, argv, names):
    code, out, err = run(capsys, argv)

    assert code != 0
    assert out == ""
    lines = err.splitlines()
    assert len(lines) == 1, err
    assert re.search(names, lines[0]), lines[0]


GOOD = [
    ("n_one", {"n": "1"}),
    ("w_at_tm2a", {"w": "2"}),
    ("s_at_tm2b", {"w": "5", "s": "2"}),
    ("s_at_tm2br", {"w": "10", "s": "5"}),
]


@pytest.mark.parametrize("options", [case[1] for case in GOOD], ids=[case[0] for case in GOOD])
def test_edge_input_passes(capsys, options):
    code, out, err = run(capsys, spiral_argv(**options) + ["--json"])
    assert (code, err) == (0, "")

    report = json.loads(out)
    keys = {"n": "n", "w": "w_um", "s": "s_um"}
    assert {keys[name]: float(value) for name, value in options.items()} == {
        keys[name]: report[keys[name]] for name in options}


# MODULE ENTRY

def test_module_prints_json():
    environment = dict(os.environ, PYTHONPATH="src", PDK="ihp-sg13g2")
    result = subprocess.run([sys.executable, "-m", "dubtank"] + spiral_argv() + ["--json"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120, check=False)
    assert (result.returncode, result.stderr) == (0, "")

    report = json.loads(result.stdout)
    expected = expected_report(TYPICAL)
    assert {key: report[key] for key in expected} == expected


# OPTIMIZE

DESIGN_KEYS = {"n", "w_um", "s_um", "d_in_um", "d_out_um", "ls_h", "q"}


def optimize_argv(**options):
    values = {"l0": "2.5e-9", "f": "2.45e9", "dout-max": "250", "n": "1:6:0.25", "w": "2:30:1", "s": "2:10:1"}
    values.update(options)
    return ["optimize"] + [f"--{name}={value}" for name, value in values.items() if value is not None]


@pytest.mark.parametrize("shape", geometry.SHAPES)
def test_optimize_json_is_the_optimiser(capsys, shape):
    code, out, err = run(capsys, optimize_argv(shape=shape) + ["--json"])
    assert (code, err) == (0, "")

    report = json.loads(out)
    assert set(report) == {"best", "runners_up", "evaluations"}
    expected = optimize(Target(2.5e-9, 2.45e9, 250), Sweep(Range(1, 6, 0.25), Range(2, 30, 1), Range(2, 10, 1)),
                        load_process(), shape)
    assert report["best"] == expected.best.as_dict()
    assert report["runners_up"] == [design.as_dict() for design in expected.runners_up]
    assert report["evaluations"] == expected.evaluations
    for design in [report["best"]] + report["runners_up"]:
        assert set(design) == DESIGN_KEYS


def test_optimize_conditions_reach_the_optimiser(capsys):
    options = {"srf-ratio": "8", "rs-max": "3.5", "cs-max": "30e-15", "dout-max": "300"}
    code, out, err = run(capsys, optimize_argv(**options) + ["--json"])
    assert (code, err) == (0, "")
    target = Target(2.5e-9, 2.45e9, 300, srf_ratio=8, rs_max=3.5, cs_max=30e-15)
    expected = optimize(target, Sweep(Range(1, 6, 0.25), Range(2, 30, 1), Range(2, 10, 1)), load_process())
    assert json.loads(out)["best"] == expected.best.as_dict()
    free = optimize(Target(2.5e-9, 2.45e9, 300), Sweep(Range(1, 6, 0.25), Range(2, 30, 1), Range(2, 10, 1)),
                    load_process())
    assert expected.best != free.best


def test_optimize_table(capsys):
    code, out, err = run(capsys, optimize_argv(stack="paper_example", **{"l0": "8e-9", "f": "1.6e9",
                                                                         "dout-max": "400", "n": "1:20:0.25",
                                                                         "w": "15:15:1", "s": "5:5:1",
                                                                         "srf-ratio": "1"}))
    assert (code, err) == (0, "")
    lines = out.splitlines()
    assert lines[2].split()[0] == "best" and len(lines) == 8
    assert re.fullmatch(r"\d+ evaluations of Ls over 77 grid points", lines[-1])


BAD_SEARCHES = [
    ("n_off_quarter", optimize_argv(n="1:6:0.3"), r"\bn range has step 0\.3, which is not a multiple of 0\.25"),
    ("n_below_one", optimize_argv(n="0.5:6:0.25"), r"\bn = 0\.5\b"),
    ("range_empty", optimize_argv(w="30:2:1"), r"\bw range 30:2 is empty"),
    ("range_step_zero", optimize_argv(s="2:10:0"), r"\bs range has step 0"),
    ("range_garbled", optimize_argv(s="2:10"), r"\bs reads '2:10', expected LO:HI:STEP"),
    ("w_negative", optimize_argv(w="-2:30:1"), r"\bw range starts at -2"),
    ("w_below_tm2a", optimize_argv(w="1:30:1"), r"\bw = 1 um is below TM2\.a"),
    ("l0_negative", optimize_argv(l0="-1e-9"), r"\bL0 = -1e-09\b"),
    ("dout_zero", optimize_argv(**{"dout-max": "0"}), r"\bd_out_max = 0\b"),
    ("l0_unreachable", optimize_argv(l0="1e-7"), r"no design of the grid reaches L0 = 100 nH"),
    ("stack_unknown", optimize_argv(stack="nokit"), r"stack 'nokit' is not known"),
    ("l0_missing", optimize_argv(l0=None), r"--l0\b"),
    ("f_huge", optimize_argv(f="1e160"), r"\bf = 1e\+160 Hz times the self-resonance ratio 3 must lie"),
    ("srf_ratio_huge", optimize_argv(**{"srf-ratio": "1e300"}), r"must lie from 1e\+08 to 2e\+11 Hz"),
    ("rs_max_zero", optimize_argv(**{"rs-max": "0"}), r"\brs_max = 0 must be positive"),
    ("cs_max_negative", optimize_argv(**{"cs-max": "-1e-15"}), r"\bcs_max = -1e-15 must be positive"),
    ("step_too_fine", optimize_argv(w="2:30:0.005", s="2:10:0.005", n="1:20:0.25"), r"above 1000000"),
    ("only_wide_lines", optimize_argv(w="6:30:1", s="2:4:1"), r"of 1575 points, 1575 break the wide-line rule, 0 have no d_in"),
]


@pytest.mark.parametrize("argv, names", [case[1:] for case in BAD_SEARCHES], ids=[case[0] for case in BAD_SEARCHES])
def test_bad_search_fails(capsys, argv, names):
    code, out, err = run(capsys, argv)

    assert code == 2
    assert out == ""
    lines = err.splitlines()
    assert len(lines) == 1, err
    assert re.search(names, lines[0]), lines[0]
