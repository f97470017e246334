import math
import os
from collections import defaultdict
from pathlib import Path

import pytest

from dubtank import gallery
from dubtank.kit import drc_rule, kit_root
from dubtank.layout.draw import DrawError
from dubtank.layout.mim import (UNIT_SIDE_UM, UNIT_TARGET_F, MimArrayDesign, core_shape, kit_densities, mim_cell,
                                mim_schematic, parse_weights, placement, read_densities, side_limits_nm, tile,
                                unit_capacitance)
from dubtank.rules.guard_ring import check
from dubtank.sim import SimError, read_figures, run_deck
from dubtank.stack import SPEC_FILE, StackError, read_spec_text

ARRAYS = [name for name, (kind, _) in gallery.CELLS.items() if kind == "mim_array"]
SPREAD = [(1,), (5,), (1, 1), (1, 3), (3, 1), (3, 5), (2, 2, 2), (1, 2, 4), (2, 4, 8), (1, 2, 4, 8),
          (8, 16, 32, 64), (1, 2, 4, 8, 16, 32, 64)]
AC_HZ = 1e6
MATCH = 0.10


def test_gallery_holds_the_least_unit_the_fine_bank_and_the_coarse_bank():
    requests = [(gallery.CELLS[name][1]["weights"], gallery.CELLS[name][1]["side"]) for name in ARRAYS]
    assert requests == [((1,), side_limits_nm()[0] / 1000), ((1, 2, 4), UNIT_SIDE_UM), ((8, 16, 32, 64), UNIT_SIDE_UM)]


# REQUESTS
@pytest.mark.parametrize("weights, side", [
    ((1,), 1.14), ((1,), 1.9175), ((1,), 1.917), ((1,), 75.005), ((1,), math.nan), ((1,), "1.915"),
    ((), 1.915), ((0,), 1.915), ((1, -1), 1.915), ((1, 1.5), 1.915), ((True,), 1.915), ((64, 64), 1.915),
])
def test_request_past_a_limit_is_refused(weights, side):
    with pytest.raises(DrawError):
        MimArrayDesign("mim", weights, side)


def test_request_at_the_limits_is_taken():
    assert MimArrayDesign("mim", (1,), 1.145).draw()
    assert MimArrayDesign("mim", (1,), 75.0)
    assert MimArrayDesign("mim", (1, 2, 4, 8, 16, 32, 64), UNIT_SIDE_UM)


def test_least_side_meets_the_least_width_and_area():
    least, greatest = side_limits_nm()
    assert (least, greatest) == (1145, 75000)
    area = drc_rule("Mim.f") * 1e6
    assert (least - 5) ** 2 < area <= least ** 2 and least >= drc_rule("Mim.a") * 1000


@pytest.mark.parametrize("text, weights", [("1,2,4", (1, 2, 4)), (" 8, 16 ", (8, 16)), (4, (4,)), ([1, 2], (1, 2))])
def test_weights_read_from_text_a_number_or_a_list(text, weights):
    assert parse_weights(text) == weights


@pytest.mark.parametrize("text", ["1,two", "1;2", "", "1,,2", 1.5, None])
def test_garbled_weights_are_refused(text):
    with pytest.raises(DrawError):
        MimArrayDesign("mim", parse_weights(text))


def test_schematic_refuses_what_the_drawing_refuses():
    with pytest.raises(DrawError):
        mim_schematic("mim", (0,), UNIT_SIDE_UM, "test", ["T0", "B0", "VSS"])


# PLACEMENT
def _centroids(weights, side=UNIT_SIDE_UM):
    units = MimArrayDesign("mim", weights, side).units()
    centre = (sum(x for _, x, _ in units) / len(units), sum(y for _, _, y in units) / len(units))
    placed = defaultdict(list)
    for weight, x, y in units:
        if weight is not None:
            placed[weight].append((x, y))
    offsets = {weight: (sum(x for x, _ in spots) / len(spots) - centre[0],
                        sum(y for _, y in spots) / len(spots) - centre[1], len(spots))
               for weight, spots in placed.items()}
    return offsets


@pytest.mark.parametrize("weights", SPREAD)
def test_every_weight_is_centred_within_one_step(weights):
    frame = tile(round(UNIT_SIDE_UM * 1000), len(weights))
    offsets = _centroids(weights)
    assert sorted(offsets) == list(range(len(weights)))
    for index, (dx, dy, count) in offsets.items():
        assert count == weights[index]
        assert abs(dx) <= frame.pitch_x / 1000 + 1e-9 and abs(dy) <= frame.pitch_y / 1000 + 1e-9


@pytest.mark.parametrize("name", ARRAYS)
def test_gallery_weights_share_the_centre_exactly(name):
    item = gallery.cell(name)
    for dx, dy, _ in _centroids(item.weights, item.side).values():
        assert abs(dx) < 0.0025 and abs(dy) < 0.0025


@pytest.mark.parametrize("weights", [(1,), (1, 2, 4), (1, 3), (3, 1), (1, 2, 4, 8), (1, 2, 4, 8, 16, 32, 64)])
def test_a_weight_of_one_takes_the_centre(weights):
    dx, dy, _ = _centroids(weights)[weights.index(1)]
    assert abs(dx) < 0.0025 and abs(dy) < 0.0025


@pytest.mark.parametrize("count, centred, shape", [(1, True, (1, 1)), (7, True, (3, 3)), (15, True, (3, 5)),
                                                   (120, False, (10, 12)), (14, False, (3, 5)), (4, True, (1, 5))])
def test_array_takes_the_fewest_cells_with_its_ring(count, centred, shape):
    assert core_shape(count, centred) == shape


@pytest.mark.parametrize("weights", SPREAD)
def test_dummy_ring_is_complete(weights):
    grid = placement(weights)
    rows, columns = len(grid), len(grid[0])
    ring = [grid[row][column] for row in range(rows) for column in range(columns)
            if row in (0, rows - 1) or column in (0, columns - 1)]
    assert len(ring) == 2 * (rows + columns) - 4 and set(ring) == {None}
    inner = [cell for cells in grid[1:-1] for cell in cells[1:-1]]
    assert all(inner.count(index) == weight for index, weight in enumerate(weights))


@pytest.mark.parametrize("name", ARRAYS)
def test_drawing_places_a_unit_at_every_cell(name):
    item = gallery.cell(name)
    drawn, group = mim_cell(name, item.weights, item.side)
    grid = placement(item.weights)
    placed = {(round(reference.origin[0]), round(reference.origin[1])) for reference in drawn.cell.references}
    expected = {(round(x * 1000 - item.side * 500), round(y * 1000 - item.side * 500)) for _, x, y in item.units()}
    assert placed == expected and len(placed) == len(grid) * len(grid[0]) == len(group.devices)


# SCHEMATIC AND PORTS
@pytest.mark.parametrize("name", ARRAYS)
def test_ports_are_named_as_the_schematic(name):
    item = gallery.cell(name)
    ports = [port.name for port in item.draw().ports]
    count = len(item.weights)
    assert ports == [f"T{index}" for index in range(count)] + [f"B{index}" for index in range(count)] + ["VSS"]
    header = next(line for line in item.schematic("test").splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == [name] + ports


@pytest.mark.parametrize("name", ARRAYS)
def test_schematic_holds_each_drawn_unit(name):
    item = gallery.cell(name)
    lines = [line.split() for line in item.schematic("test").splitlines() if line.startswith("X")]
    assert {tuple(line[3:]) for line in lines} == {("cap_cmim", f"w={item.side:g}u", f"l={item.side:g}u")}
    for index, weight in enumerate(item.weights):
        assert sum(line[1:3] == [f"T{index}", f"B{index}"] for line in lines) == weight
    grid = placement(item.weights)
    dummies = sum(cell is None for cells in grid for cell in cells)
    assert sum(line[1:3] == ["VSS", "VSS"] for line in lines) == dummies
    assert len(lines) == len(grid) * len(grid[0])


@pytest.mark.parametrize("name", ARRAYS)
def test_tie_ring_surrounds_every_unit(tmp_path, name):
    item = gallery.cell(name)
    verdicts = check(gallery.write(item, tmp_path), item.groups())
    assert [verdict.passed for verdict in verdicts] == [True]


# CAPACITANCE
def test_kit_densities_are_the_specified_targets():
    densities = kit_densities()
    assert densities.area == pytest.approx(1.5e-3) and densities.perimeter == pytest.approx(40e-12)


def test_default_unit_is_the_grid_side_nearest_the_fine_unit():
    densities = kit_densities()
    sides = [UNIT_SIDE_UM - 0.005, UNIT_SIDE_UM, UNIT_SIDE_UM + 0.005]
    errors = [abs(unit_capacitance(side, densities) - UNIT_TARGET_F) for side in sides]
    assert errors[1] < errors[0] and errors[1] < errors[2]


@pytest.fixture(scope="module")
def spec_text():
    return read_spec_text(kit_root() / SPEC_FILE)


@pytest.mark.parametrize("old, new", [
    ("CMIMP", "CMIMX"),
    ("fF/µm²    1.35     1.5        1.65", "fF/µm²    1.35     1,5        1.65"),
    ("aF/µm              40 ", "aF/µm              -40 "),
    ("fF/µm²    1.35     1.5        1.65", "fF/µm²    1.65     1.5        1.35"),
    ("fF/µm²    1.35     1.5        1.65", "fF/µm²    1.35     1.5"),
    ("CMIMA      fF/µm²", "CMIMA      pF/µm²"),
    ("2.12 MIM Capacitor", "2.21 MIM Capacitor"),
])
def test_missing_or_garbled_density_fails(spec_text, old, new):
    assert spec_text.count(old) == 1
    with pytest.raises(StackError):
        read_densities(spec_text.replace(old, new), "spec")


def _deck(name, pins, schematic, weights):
    lines = [f"* capacitance of each weight of {name}", ".lib cornerCAP.lib cap_typ", f".include {schematic}"]
    for index in range(len(weights)):
        nodes = [f"t{index}" if pin == f"T{index}" else "0" for pin in pins]
        lines += [f"X{index} {' '.join(nodes)} {name}", f"V{index} t{index} 0 dc 0 ac 1"]
    lines += [".control", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for index in range(len(weights)):
        lines += [f"let c{index} = -imag(i(v{index})) / (2 * pi * {AC_HZ:g})", f"print c{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", ARRAYS)
def test_each_weight_simulates_as_the_specified_densities(tmp_path, name):
    item = gallery.cell(name)
    pins = [port.name for port in item.draw().ports]
    gallery.write(item, tmp_path)
    schematic = os.path.relpath(tmp_path / "cells" / f"{name}.spice", tmp_path / "run")
    output = run_deck(_deck(name, pins, schematic, item.weights), tmp_path / "run")
    simulated = read_figures(output, [f"c{index}" for index in range(len(item.weights))], name)
    unit = unit_capacitance(item.side, kit_densities())
    for index, weight in enumerate(item.weights):
        assert simulated[f"c{index}"] == pytest.approx(weight * unit, rel=MATCH)


def test_capacitance_bench_fails_on_a_missing_cell(tmp_path):
    with pytest.raises(SimError):
        run_deck(_deck("mim", ["T0", "B0", "VSS"], Path("none.spice"), (1,)), tmp_path)
