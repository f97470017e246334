import json
from types import SimpleNamespace

import pytest
from conftest import load_bench

from dubtank.inductor.geometry import Spiral
from dubtank.inductor.yue import load_substrate, spiral_model
from dubtank.sim import SimError, read_figures
from dubtank.stack import load_stack

DRAWN = {"shape": "square", "n": 3.25, "w_um": 10, "s_um": 5, "d_in_um": 100}
TEMP_C = 85.0
RTM2 = 1.1


@pytest.fixture(scope="module")
def bench():
    return load_bench("spiral_ac")


def closed_form(bench, temp_c=TEMP_C, rtm2=RTM2):
    spiral = Spiral(DRAWN["shape"], n=DRAWN["n"], w=DRAWN["w_um"], s=DRAWN["s_um"], d_in=DRAWN["d_in_um"])
    stack = load_stack()
    return spiral_model(spiral, stack, load_substrate(stack), f=bench.F_BENCH, temp_c=temp_c, rtm2=rtm2)


@pytest.fixture
def corner(tmp_path, monkeypatch, bench):
    """A run folder, extracted geometry and corner in tmp_path; run.log holds the closed-form L and Q."""
    monkeypatch.chdir(tmp_path)
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    (extracted / f"{bench.CELL}.json").write_text(json.dumps(DRAWN))

    folder = tmp_path / "spiral_ac"
    folder.mkdir()
    model = closed_form(bench)
    (folder / "run.log").write_text(
        f"Circuit: spiral_ac\nl_nh = {model.l_effective() * 1e9!r}\nq = {model.q()!r}\n")

    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", str(TEMP_C))
    monkeypatch.setenv("SIGNOFF_RTM2", str(RTM2))
    return folder


# MAIN

def test_closed_form_run_reads_zero(bench, corner, capsys):
    assert bench.main() == 0
    captured = capsys.readouterr()

    lines = captured.out.splitlines()
    assert "l_err_pct = 0.0000" in lines
    assert "q_err_pct = 0.0000" in lines
    model = closed_form(bench)
    figures = read_figures(captured.out, ("l_cf_nh", "q_cf", "ls_nh"), "stdout")
    assert figures["l_cf_nh"] == pytest.approx(model.l_effective() * 1e9, rel=1e-5)
    assert figures["q_cf"] == pytest.approx(model.q(), rel=1e-5)
    assert figures["ls_nh"] == pytest.approx(model.ls * 1e9, rel=1e-5)


def test_corner_reaches_model(bench, corner, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RTM2", "1.0")
    assert bench.main() == 0

    figures = read_figures(capsys.readouterr().out, ("q_err_pct",), "stdout")
    assert figures["q_err_pct"] > 1


# COMPARE

@pytest.mark.parametrize("scale", [1.01, 0.99], ids=["above", "below"])
def test_inductance_error_is_unsigned(bench, scale):
    model = closed_form(bench)
    simulated = {"l_nh": model.l_effective() * 1e9 * scale, "q": model.q()}

    figures = bench.compare(simulated, model)
    assert round(figures["l_err_pct"], 4) == 1.0
    assert figures["q_err_pct"] == 0


def test_zero_closed_form_q_fails(bench):
    # At self-resonance Q is zero and no relative difference exists
    model = SimpleNamespace(ls=2.4e-9, l_effective=lambda: 2.4e-9, q=lambda: 0.0)
    with pytest.raises(SimError, match="no difference is defined"):
        bench.compare({"l_nh": 1.0, "q": 1.0}, model)


@pytest.mark.parametrize("scale", [1.01, 0.99], ids=["above", "below"])
def test_q_error_is_unsigned(bench, scale):
    model = closed_form(bench)
    simulated = {"l_nh": model.l_effective() * 1e9, "q": model.q() * scale}

    figures = bench.compare(simulated, model)
    assert round(figures["q_err_pct"], 4) == 1.0
    assert figures["l_err_pct"] == 0


# BAD INPUTS

def test_missing_run_log_fails(bench, corner, capsys):
    (corner / "run.log").unlink()
    assert bench.main() != 0
    assert "run.log" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_RTM2"])
def test_missing_corner_fails(bench, corner, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    assert bench.main() != 0
    assert name in capsys.readouterr().err


def test_garbled_temperature_fails(bench, corner, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    assert bench.main() != 0


def test_missing_geometry_fails(bench, corner, tmp_path, capsys):
    (tmp_path / "build" / "extracted" / f"{bench.CELL}.json").unlink()
    assert bench.main() != 0
    assert "no drawn geometry" in capsys.readouterr().err


GARBLED = {
    "not_json": '{"shape": "square", "n": 3.25,',
    "missing_key": json.dumps({key: value for key, value in DRAWN.items() if key != "s_um"}),
    "not_a_table": json.dumps([3.25, 10, 5, 100]),
    "off_grid": json.dumps(dict(DRAWN, w_um=10.001)),
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_geometry_fails(bench, corner, tmp_path, capsys, text):
    (tmp_path / "build" / "extracted" / f"{bench.CELL}.json").write_text(text)
    assert bench.main() != 0
    assert capsys.readouterr().out == ""


def test_named_octagon_is_read(bench, corner, tmp_path, capsys):
    octagon = dict(DRAWN, shape="octagon")
    (tmp_path / "build" / "extracted" / "spiral_oct_typ.json").write_text(json.dumps(octagon))
    assert bench.main(["spiral_oct_typ"]) == 0

    # run.log holds the square's closed form, so the octagon reads as a difference
    figures = read_figures(capsys.readouterr().out, ("q_err_pct", "ls_nh"), "stdout")
    spiral = Spiral("octagon", n=3.25, w=10, s=5, d_in=100)
    stack = load_stack()
    model = spiral_model(spiral, stack, load_substrate(stack), f=bench.F_BENCH, temp_c=TEMP_C, rtm2=RTM2)
    assert figures["ls_nh"] == pytest.approx(model.ls * 1e9, rel=1e-5)
    assert figures["q_err_pct"] > 1


def test_unknown_cell_fails(bench, corner, capsys):
    assert bench.main(["spiral_nothing"]) != 0
    assert "spiral_nothing.json" in capsys.readouterr().err


def test_two_cells_fail(bench, corner, capsys):
    assert bench.main(["spiral_sq_typ", "spiral_oct_typ"]) != 0
    assert "at most one cell" in capsys.readouterr().err


def test_run_log_without_q_fails(bench, corner, capsys):
    log = corner / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True) if not line.startswith("q ")))
    assert bench.main() != 0
    assert "no value for q" in capsys.readouterr().err
