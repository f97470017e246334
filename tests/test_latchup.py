import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import load_case
from dubtank import gallery
from dubtank.kit import kit_root
from dubtank.rules import latchup
from dubtank.rules.latchup import LatchUpError, check, main, worst

ROOT = Path(__file__).resolve().parents[1]
cells = load_case("latchup_cells")
CASES = cells.cases()
TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def found(violations):
    return [(violation.box_um, violation.distance_um) for violation in violations]


# DRAWN CASES

@pytest.mark.parametrize("name", list(CASES))
def test_case(tmp_path, name):
    path = cells.write(tmp_path / f"{name}.gds", CASES[name].cell)
    violations = check(path)
    assert [box for box, _ in found(violations)] == [box for box, _ in CASES[name].expected]
    assert [distance for _, distance in found(violations)] == pytest.approx(
        [distance for _, distance in CASES[name].expected], abs=1e-4)


@pytest.mark.parametrize("name", [name for name, case in CASES.items() if not case.expected])
def test_worst_of_a_passing_case(tmp_path, name):
    distance = worst(cells.write(tmp_path / f"{name}.gds", CASES[name].cell))
    if CASES[name].worst is None:
        assert distance is None
    else:
        assert distance == pytest.approx(CASES[name].worst, abs=1e-4)


def test_worst_without_a_tie_is_infinite(tmp_path):
    assert worst(cells.write(tmp_path / "no_tie.gds", CASES["no_tie"].cell)) == float("inf")


@pytest.mark.parametrize("name", list(cells.nested_cases()))
def test_nested_case(tmp_path, name):
    top, child, expected = cells.nested_cases()[name]
    assert found(check(cells.write(tmp_path / f"{name}.gds", top, child))) == list(expected)


def test_farthest_point_is_named(tmp_path):
    [violation] = check(cells.write(tmp_path / "ridge.gds", CASES["ridge_20005"].cell))
    assert violation.point_um == pytest.approx((0, 16.004), abs=1e-4)
    [violation] = check(cells.write(tmp_path / "centre.gds", CASES["centre_20005"].cell))
    assert violation.point_um == pytest.approx((0, 0), abs=1e-4)


# FILES THAT CANNOT BE CHECKED

@pytest.mark.parametrize("draw, reason", [
    (cells.garbled, "not a GDS stream"),
    (cells.truncated, "cannot be read as GDS"),
    (cells.no_cell, "expected exactly one top cell, found 0"),
    (cells.two_tops, "expected exactly one top cell, found 2"),
])
def test_unreadable_file_fails(tmp_path, draw, reason):
    with pytest.raises(LatchUpError, match=reason):
        check(draw(tmp_path / "bad.gds"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(LatchUpError, match="missing.gds: cannot be opened"):
        check(tmp_path / "missing.gds")


def test_missing_rule_fails(tmp_path, monkeypatch):
    rules = json.loads((kit_root() / TABLE).read_text())
    del rules["drc_rules"]["LU_b"]
    table = tmp_path / "ihp-sg13g2" / TABLE
    table.parent.mkdir(parents=True)
    table.write_text(json.dumps(rules))
    path = cells.write(tmp_path / "edge.gds", CASES["edge_19995"].cell)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LatchUpError, match="rule LU.b is not in the kit's rule table"):
        check(path)


def test_undecided_region_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(latchup, "MAX_CELLS", 2)
    with pytest.raises(LatchUpError, match=r"N\+ at \(-11.997, 0.5; 11.997, 15.996\) is undecided after 2 cells"):
        check(cells.write(tmp_path / "ridge.gds", CASES["ridge_19995"].cell))


# GALLERY

@pytest.mark.parametrize("name", list(gallery.CELLS))
def test_gallery_cell_passes(built, name):
    assert check(built / "gds" / f"{name}.gds") == []


# COMMAND LINE

def test_command_line_fails_a_far_region(tmp_path):
    path = cells.write(tmp_path / "corner_20005.gds", CASES["corner_20005"].cell)
    environment = dict(os.environ, PYTHONPATH="src", PDK="ihp-sg13g2")
    result = subprocess.run([sys.executable, "-m", "dubtank.rules.latchup", str(path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60, check=False)
    assert (result.returncode, result.stderr) == (1, "")
    assert result.stdout.splitlines() == [
        "FAIL corner_20005: LU.b N+ at (0.5, 0.5; 12.003, 16.004): (12.003, 16.004) is 20.0050 um from the "
        "nearest substrate tie",
        "latchup: 0 passed, 1 failed, 0 not checked",
    ]


def test_command_line_names_each_file(tmp_path, capsys):
    good = cells.write(tmp_path / "edge_19995.gds", CASES["edge_19995"].cell)
    bare = cells.write(tmp_path / "tie_only.gds", CASES["tie_only"].cell)
    lonely = cells.write(tmp_path / "no_tie.gds", CASES["no_tie"].cell)
    bad = cells.garbled(tmp_path / "cells.garbled.gds")
    missing = tmp_path / "missing.gds"
    assert main([str(good), str(bare)]) == 0
    assert main([str(good), str(lonely), str(bad), str(missing)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        f"PASS edge_19995: {good} (worst 19.9950 um over 1 N+ region)",
        f"PASS tie_only: {bare} (no N+ Activ in PWell)",
        "latchup: 2 passed, 0 failed, 0 not checked",
        f"PASS edge_19995: {good} (worst 19.9950 um over 1 N+ region)",
        "FAIL no_tie: LU.b N+ at (2.5, 0; 10, 10) has no substrate tie in the cell",
        f"FAIL {bad}: not a GDS stream (no HEADER record at the start)",
        f"FAIL {missing}: cannot be opened (No such file or directory)",
        "latchup: 1 passed, 1 failed, 2 not checked",
    ]


# An N+ box inside a square tie ring with one small tie above it: the farthest point lies inside the box, where two
# ring sides and the small tie are equally far, so no pair of ties bounds it exactly
def ring_and_tie(scale, inner=44000):
    import klayout.db as kdb

    def box(*values):
        return kdb.Box(*[round(value * scale) for value in values])
    ring = kdb.Region(box(-inner - 1000, -inner - 1000, inner + 1000, inner + 1000)) - kdb.Region(
        box(-inner, -inner, inner, inner))
    ties = (ring + kdb.Region(box(1595, 19750, 2807, 22098))).merged()
    return next(kdb.Region(box(-9392, -23438, -2089, -1572)).each()), latchup.Ties.of(ties)


@pytest.mark.parametrize("scale, passes", [(1.0, False), (0.6, True)])
def test_three_way_worst_point_is_decided(monkeypatch, scale, passes):
    monkeypatch.setattr(latchup, "MAX_CELLS", 20_000)
    polygon, ties = ring_and_tie(scale)
    found = latchup.reach(polygon, ties, 20000)
    assert (found.distance_nm <= 20000) == passes
