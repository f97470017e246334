import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cases.wide_line_cases import cases, garbled, half_nm_unit, truncated, two_tops, write
from dubtank.kit import kit_root
from dubtank.rules.wide_line import WideLineError, check, main

ROOT = Path(__file__).resolve().parents[1]
CASES = cases()
TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def found(tmp_path, name):
    return check(write(tmp_path / f"{name}.gds", CASES[name].cell))


# DRAWN CASES

@pytest.mark.parametrize("name", list(CASES))
def test_case(tmp_path, name):
    violations = found(tmp_path, name)
    assert [(violation.rule, violation.layer) for violation in violations] == [
        (rule, layer) for rule, layer, _ in CASES[name].expected]
    assert [violation.space_um for violation in violations] == pytest.approx(
        [space for _, _, space in CASES[name].expected], abs=1e-4)


@pytest.mark.parametrize("prefix", ["tm2", "m1", "m2", "m5"])
def test_wide_line_on_either_side_fails_alike(tmp_path, prefix):
    left = found(tmp_path, f"{prefix}_wide_left")
    right = found(tmp_path, f"{prefix}_wide_right")
    assert len(left) == len(right) == 1
    assert left[0].space_um == right[0].space_um


def test_violation_is_located(tmp_path):
    [violation] = found(tmp_path, "tm2_space_4995")
    assert violation.box_um == (10, 0, 14.995, 100)


# FILES THAT CANNOT BE CHECKED

@pytest.mark.parametrize("draw, reason", [
    (garbled, "not a GDS stream"),
    (truncated, "cannot be read as GDS"),
    (two_tops, "expected exactly one top cell, found 2"),
    (half_nm_unit, "database unit 0.0005 um"),
])
def test_unreadable_file_fails(tmp_path, draw, reason):
    path = draw(tmp_path / "bad.gds")
    with pytest.raises(WideLineError, match=reason):
        check(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WideLineError, match="missing.gds: cannot be opened"):
        check(tmp_path / "missing.gds")


def test_missing_rule_fails(tmp_path, monkeypatch):
    rules = json.loads((kit_root() / TABLE).read_text())
    del rules["drc_rules"]["TM2_bR_cr"]
    table = tmp_path / "ihp-sg13g2" / TABLE
    table.parent.mkdir(parents=True)
    table.write_text(json.dumps(rules))
    path = write(tmp_path / "tm2.gds", CASES["tm2_space_5000"].cell)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(WideLineError, match="TM2.bR_cr"):
        check(path)


def test_error_is_a_value_error():
    assert issubclass(WideLineError, ValueError)


# COMMAND LINE

def test_command_line_fails_drawn_turns(tmp_path):
    path = write(tmp_path / "tm2_turns.gds", CASES["tm2_turns"].cell)
    environment = dict(os.environ, PYTHONPATH="src", PDK="ihp-sg13g2")
    result = subprocess.run([sys.executable, "-m", "dubtank.rules.wide_line", str(path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60, check=False)
    assert (result.returncode, result.stderr) == (1, "")
    assert result.stdout.splitlines() == [
        "FAIL tm2_turns: TM2.bR TopMetal2 space 4.000 um at (10, 10; 14, 70)",
        "wideline: 0 passed, 1 failed, 0 not checked",
    ]


def test_command_line_passes(tmp_path, capsys):
    path = write(tmp_path / "tm2_space_5000.gds", CASES["tm2_space_5000"].cell)
    assert main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"PASS tm2_space_5000: {path} (TopMetal2)",
        "wideline: 1 passed, 0 failed, 0 not checked",
    ]


def test_command_line_passes_empty_layers(tmp_path, capsys):
    path = write(tmp_path / "empty.gds", CASES["empty"].cell)
    assert main([str(path)]) == 0
    assert f"PASS empty: {path} (no metal of these rules drawn)" in capsys.readouterr().out


def test_command_line_names_unreadable_files(tmp_path, capsys):
    good = write(tmp_path / "tm2_space_5000.gds", CASES["tm2_space_5000"].cell)
    bad = garbled(tmp_path / "garbled.gds")
    missing = tmp_path / "missing.gds"
    assert main([str(bad), str(good), str(missing)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"FAIL {bad}: not a GDS stream")
    assert lines[1].startswith("PASS tm2_space_5000:")
    assert lines[2].startswith(f"FAIL {missing}: cannot be opened")
    assert lines[3] == "wideline: 1 passed, 0 failed, 2 not checked"
