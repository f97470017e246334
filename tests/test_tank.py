import json

import pytest

from dubtank.vco import tank
from dubtank.vco.spec import SPEC_FILE, SpecError, load_tank_target


def test_tank_target_of_the_spec():
    target = load_tank_target()
    assert (target.target.l0, target.target.f, target.target.d_out_max) == (2.5e-9, 2.45e9, 250)
    assert target.shape == "square"


@pytest.mark.parametrize("shape", ["square", "octagon"])
def test_tank_design_meets_its_target(shape):
    report = tank.design_tank(SPEC_FILE, shape)
    best = report["best"]
    assert best["shape"] == shape
    assert best["d_out_um"] <= 250
    assert best["f_srf_hz"] >= 3 * 2.45e9
    assert 2.5e-9 * (1 - 2e-4) <= best["ls_drawn_h"] < 2.5e-9 * 1.02
    assert best["q_drawn"] == pytest.approx(best["q"], rel=1e-3)
    # Greenhouse reads the drawn coil above Jenei (doc/jenei_greenhouse.md)
    assert best["ls_greenhouse_h"] > best["ls_drawn_h"]


def test_tank_command_writes_json(tmp_path):
    assert tank.main(["--out", str(tmp_path)]) == 0
    report = json.loads((tmp_path / "tank.json").read_text())
    assert set(report) == {"target", "best", "runners_up", "evaluations"}


def write(tmp_path, text):
    path = tmp_path / "vco_core.toml"
    path.write_text(text)
    return path


GOOD = SPEC_FILE.read_text()


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("[tank]", "[tanks]"), r"\[tank\] is missing"),
    (GOOD.replace("l0_h = 2.5e-9", "l0_h = -2.5e-9"), "tank.l0_h"),
    (GOOD.replace("f_hz = 2.45e9", "f_hz = \"2.45 GHz\""), "tank.f_hz"),
    (GOOD.replace("n = [1.0, 6.0, 0.25]", "n = [1.0, 6.0]"), r"tank.n must be \[low, high, step\]"),
    (GOOD.replace('shape = "square"', 'shape = "circle"'), "tank.shape"),
    (GOOD.replace("[tank]", "[tank"), "cannot read"),
])
def test_garbled_target_is_refused(tmp_path, text, message):
    assert text != GOOD
    with pytest.raises(SpecError, match=message):
        load_tank_target(write(tmp_path, text))


def test_missing_target_file_fails(tmp_path, capsys):
    assert tank.main(["--spec", str(tmp_path / "absent.toml"), "--out", str(tmp_path)]) == 1
    assert "cannot read the VCO targets" in capsys.readouterr().err
