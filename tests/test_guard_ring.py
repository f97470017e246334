import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import load_case
from dubtank import gallery
from dubtank.layout.hbt import pair_cell
from dubtank.layout.layers import LAYERS
from dubtank.rules.guard_ring import TIE_REACH_NM, Device, Group, GuardRingError, _flaw, check, main

ROOT = Path(__file__).resolve().parents[1]
cells = load_case("guard_ring_cells")


def judged(tmp_path, drawn, groups):
    cell, dev, _ = drawn
    return check(cells.write(tmp_path / f"{cell.name}.gds", cell, dev), groups)


def verdicts(tmp_path, drawn, groups):
    return [(verdict.passed, verdict.reason) for verdict in judged(tmp_path, drawn, groups)]


def one(tmp_path, count=3, **options):
    drawn = cells.row("top", count, **options)
    [verdict] = verdicts(tmp_path, drawn, [drawn[-1]])
    return verdict


def run(*args):
    environment = dict(os.environ, PYTHONPATH="src", PDK="ihp-sg13g2")
    return subprocess.run([sys.executable, "-m", "dubtank.rules.guard_ring", *map(str, args)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60, check=False)


# RINGS

def test_closed_ring_passes(tmp_path):
    assert one(tmp_path) == (True, "group all: 3 devices inside one closed tie ring")


def test_devices_of_an_array_reference_pass(tmp_path):
    assert one(tmp_path, array=True)[0]


@pytest.mark.parametrize("quarter_turns", [0, 1, 3])
def test_devices_below_the_top_cell_are_found(tmp_path, quarter_turns):
    top, block, dev, group = cells.nested("top", quarter_turns, (50000, -20000))
    path = cells.write(tmp_path / "top.gds", top, block, dev)
    assert [verdict.passed for verdict in check(path, [group])] == [True]


def test_slit_of_one_grid_step_fails(tmp_path):
    assert one(tmp_path, slit=5) == (False, "group all: dev at (0, 0) lies in no closed ring of Activ and Metal1")


def test_ring_closed_only_at_a_corner_fails(tmp_path):
    assert not one(tmp_path, open_side="corner")[0]


def test_ring_without_cont_fails(tmp_path):
    # the devices' own Cont keeps the layer in the file
    assert one(tmp_path, skip=("Cont",), substrate_ring=True) == (
        False, "group all: dev at (0, 0) lies in a closed ring that carries no Cont")


def test_ring_in_nwell_fails(tmp_path):
    assert one(tmp_path, nwell=True) == (False,
                                         "group all: dev at (0, 0) lies in no closed ring of Activ and Metal1")


def test_device_left_out_fails(tmp_path):
    assert one(tmp_path, ringed=(0, 1)) == (False,
                                            "group all: dev at (8, 0) lies outside the ring around 2 of its 3 devices")


def test_absent_device_fails(tmp_path):
    drawn = cells.row("top", 2)
    group = Group("all", drawn[-1].devices + cells.group("all", [2]).devices)
    assert verdicts(tmp_path, drawn, [group]) == [(False, "group all: dev at (8, 0) is not placed in the layout")]


@pytest.mark.parametrize("ringed", [(0, 1, 2), (3,)])
@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_groups_in_either_order(tmp_path, ringed, reverse):
    drawn = cells.row("top", 4, ringed=ringed)
    three, single = cells.group("three", range(3)), cells.group("single", [3])
    groups = [single, three] if reverse else [three, single]
    found = [(verdict.group, verdict.passed) for verdict in judged(tmp_path, drawn, groups)]
    expected = {"three": ringed == (0, 1, 2), "single": ringed == (3,)}
    assert found == [(group.name, expected[group.name]) for group in groups]


@pytest.mark.parametrize("reverse", [False, True])
def test_groups_sharing_one_ring_fail(tmp_path, reverse):
    drawn = cells.row("top", 3)
    pair, single = cells.group("pair", [0, 1]), cells.group("single", [2])
    groups = [single, pair] if reverse else [pair, single]
    assert {verdict.group: verdict.reason for verdict in judged(tmp_path, drawn, groups)} == {
        "pair": "group pair: its ring also holds dev at (8, 0) of group single",
        "single": "group single: its ring also holds dev at (0, 0) of group pair"}


@pytest.mark.parametrize("reverse", [False, True])
def test_outer_ring_does_not_stand_in_for_a_groups_own(tmp_path, reverse):
    # device 0 has a ring of its own inside the ring around all three; devices 1 and 2 have only the outer one
    cell, dev, _ = cells.row("top", 3)
    cell.add(*cells.ring((-300, -300, cells.DEVICE_NM + 300, cells.DEVICE_NM + 300)))
    inner, outer = cells.group("inner", [0]), cells.group("outer", [1, 2])
    groups = [outer, inner] if reverse else [inner, outer]
    found = {verdict.group: verdict.passed for verdict in judged(tmp_path, (cell, dev, None), groups)}
    assert found == {"inner": True, "outer": False}


@pytest.mark.parametrize("layer", ["nSD", "nBuLay"])
def test_ring_under_an_n_layer_fails(tmp_path, layer):
    cell, dev, group = cells.row("top", 3)
    x0, y0, x1, y1 = cells.around(range(3))
    cell.add(cells.rect(layer, x0 - 2000, y0 - 2000, x1 + 2000, y1 + 2000))
    [verdict] = judged(tmp_path, (cell, dev, group), [group])
    assert (verdict.passed, verdict.reason) == (False, "group all: dev at (0, 0) lies in no closed ring of Activ "
                                                       "and Metal1")


@pytest.mark.parametrize("into, passed", [(0, True), (5, False)])
def test_device_reaching_into_the_ring_fails(tmp_path, into, passed):
    cell, dev, group = cells.row("top", 3, ringed=())
    x0, y0, x1, y1 = cells.around(range(3))
    cell.add(*cells.ring((into, y0, x1, y1)))
    [verdict] = judged(tmp_path, (cell, dev, group), [group])
    assert verdict.passed == passed


@pytest.mark.parametrize("offset_nm, passed", [(2, True), (3, False)])
def test_device_is_matched_within_half_a_grid_step(tmp_path, offset_nm, passed):
    cell, dev, _ = cells.row("top", 1)
    group = Group("all", (Device("dev", offset_nm / 1000, 0.0),))
    [verdict] = judged(tmp_path, (cell, dev, group), [group])
    assert verdict.passed == passed


# THE DEVICE'S OWN SUBSTRATE RING

def test_substrate_ring_of_a_device_is_not_a_guard_ring(tmp_path):
    assert one(tmp_path, ringed=(), substrate_ring=True) == (
        False, "group all: dev at (0, 0) lies in no closed ring of Activ and Metal1")


def test_npn13G2_without_its_guard_ring_fails(tmp_path):
    drawn, group = pair_cell("hbt_pair_min", 2, 1)
    ring_layers = {LAYERS[name] for name in ("Activ", "pSD", "Metal1", "Cont")}
    drawn.cell.remove(*[shape for shape in drawn.cell.polygons if (shape.layer, shape.datatype) in ring_layers])
    [device] = {reference.cell for reference in drawn.cell.references}
    path = cells.write(tmp_path / "hbt_pair_min.gds", drawn.cell, device)
    [verdict] = check(path, [group])
    assert str(verdict) == "FAIL group pair: npn13G2_nx1 at (0, 0) lies in no closed ring of Activ and Metal1"


def _grouped():
    return [name for name in gallery.CELLS if hasattr(gallery.cell(name), "groups") and gallery.cell(name).groups()]


def test_gallery_groups_pass(tmp_path, capsys):
    gallery.build(tmp_path)
    assert gallery.ringcheck(tmp_path) == 0
    out = capsys.readouterr().out
    assert "PASS hbt_pair_max: group pair: 16 devices inside one closed tie ring" in out
    assert "PASS mirror_max: group tail: 21 devices inside one closed tie ring" in out
    assert {"hbt_pair_min", "mirror_min"} <= set(_grouped())
    assert f"ringcheck: {len(_grouped())} passed, 0 failed" in out


def test_gallery_ringcheck_fails_without_a_group_or_a_file(tmp_path, capsys, monkeypatch):
    gallery.build(tmp_path)
    (tmp_path / "gds" / "hbt_pair_typ.gds").unlink()
    assert gallery.ringcheck(tmp_path) == 1
    out = capsys.readouterr().out
    assert "FAIL hbt_pair_typ: " in out and f"ringcheck: {len(_grouped()) - 1} passed, 1 failed" in out

    monkeypatch.setattr(gallery, "CELLS", {"spiral_sq_min": gallery.CELLS["spiral_sq_min"]})
    assert gallery.ringcheck(tmp_path) == 1
    assert "ringcheck: no gallery cell names a device group" in capsys.readouterr().out


# INPUTS THAT CANNOT BE JUDGED

def test_missing_gds_fails(tmp_path):
    with pytest.raises(GuardRingError, match="missing.gds: cannot be opened"):
        check(tmp_path / "missing.gds", [cells.group("all", [0])])


@pytest.mark.parametrize("draw, reason", [
    (cells.garbled, "not a GDS stream"),
    (cells.truncated, "cannot be read as GDS"),
])
def test_garbled_gds_fails(tmp_path, draw, reason):
    with pytest.raises(GuardRingError, match=reason):
        check(draw(tmp_path / "bad.gds"), [cells.group("all", [0])])


@pytest.mark.parametrize("layer, reason", [
    ("pSD", "no pSD \\(14/0\\) shapes"),
    ("Cont", "no Cont \\(6/0\\) shapes"),
    ("Metal1", "no Metal1 \\(8/0\\) shapes"),
])
def test_missing_layer_fails(tmp_path, layer, reason):
    with pytest.raises(GuardRingError, match=reason):
        one(tmp_path, skip=(layer,))


def test_group_without_devices_fails(tmp_path):
    with pytest.raises(GuardRingError, match="group empty names no devices"):
        verdicts(tmp_path, cells.row("top", 1), [Group("empty", ())])


def test_error_is_a_value_error():
    assert issubclass(GuardRingError, ValueError)


# COMMAND LINE

def test_command_line_passes_and_fails(tmp_path, capsys):
    cell, dev, _ = cells.row("top", 4, ringed=(0, 1, 2))
    path = cells.write(tmp_path / "top.gds", cell, dev)
    assert main([str(path), "three=dev@0,0;dev@4,0;dev@8,0", "single=dev@12,0"]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "PASS group three: 3 devices inside one closed tie ring",
        "FAIL group single: dev at (12, 0) lies in no closed ring of Activ and Metal1",
        "guard_ring: 1 passed, 1 failed",
    ]
    assert main([str(path), "three=dev@0,0;dev@4.002,0;dev@8,0"]) == 0


def test_command_line_errors_take_one_line(tmp_path):
    cell, dev, _ = cells.row("top", 1, skip=("pSD",))
    no_psd = cells.write(tmp_path / "no_psd.gds", cell, dev)
    garbled = cells.garbled(tmp_path / "garbled.gds")
    for path, message in [
        (tmp_path / "missing.gds", "missing.gds: cannot be opened"),
        (no_psd, "no pSD (14/0) shapes"),
        (garbled, "not a GDS stream"),
    ]:
        result = run(path, "all=dev@0,0")
        assert result.returncode == 1 and result.stdout == ""
        assert len(result.stderr.splitlines()) == 1 and message in result.stderr


@pytest.mark.parametrize("text", ["all", "all=dev@0", "all=dev@x,0", "all="])
def test_command_line_refuses_a_bad_group(tmp_path, capsys, text):
    cell, dev, _ = cells.row("top", 1)
    assert main([str(cells.write(tmp_path / "top.gds", cell, dev)), text]) == 1
    assert len(capsys.readouterr().err.splitlines()) == 1


# TIES

def test_ring_with_cont_on_one_side_fails(tmp_path):
    passed, reason = one(tmp_path, cont_sides=1)
    assert not passed
    assert "lies in a closed ring that has Metal1 more than 2 um from any Cont at" in reason


def test_ring_with_pSD_over_part_of_its_activ_fails(tmp_path):
    assert one(tmp_path, band=200) == (False, "group all: dev at (0, 0) lies in a closed ring that is not wholly in pSD")


@pytest.mark.parametrize("length, flawed", [(2160, False), (2165, True)])
def test_reach_from_the_last_cont_ends_at_its_limit(length, flawed):
    # a strip of ring with one Cont at its left end
    strip = kdb.Region(kdb.Box(0, 0, length, 600))
    cont = kdb.Region(kdb.Box(0, 220, 160, 380))
    assert TIE_REACH_NM == 2000
    assert (_flaw(strip, strip.sized(100), cont) is not None) == flawed
