import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from conftest import load_bench

from dubtank import gallery
from dubtank.layout import mos
from dubtank.layout.mos import mirror_schematic
from dubtank.pending import read_pending
from dubtank.sim import SimError, read_figures, run_deck

MIRRORS = [name for name, (kind, _) in gallery.CELLS.items() if kind == "mirror"]
PINS = ["VB", "TAIL", "VTANK", "VSS"]
HEADER = " v-sweep           v_tail            ratio            "
LIMIT = 0.10
IREF = 100e-6
VTANK = 1.5

# Tail current of 80 IREF per volt up to 0.2 V, then 16 IREF rising by 5 IREF per volt
STEPS = [round(index * 0.01, 10) for index in range(81)]
RATIOS = [80 * volt if volt <= 0.2 else 16 + 5 * (volt - 0.2) for volt in STEPS]
TAIL_VDS = 0.36

# Step response of a second-order loop: zeta 0.5 and 100 MHz, so 16.3% overshoot; 1.6 mA stepping to 1.76 mA at 20 ns
ZETA = 0.5
OMEGA = 2 * math.pi * 100e6
STEP_TIMES = [index * 0.1e-9 for index in range(1501)]
STEP_HEADER = " time              i_tail           "


def second_order(time, before=1.6e-3, step=0.16e-3, at=20e-9):
    if time <= at:
        return before
    damped = OMEGA * math.sqrt(1 - ZETA ** 2)
    phase = math.acos(ZETA)
    decay = math.exp(-ZETA * OMEGA * (time - at)) / math.sqrt(1 - ZETA ** 2)
    return before + step * (1 - decay * math.sin(damped * (time - at) + phase))


def write_step(path, times, currents, header=STEP_HEADER):
    rows = [f" {time:.10e}  {current:.10e} " for time, current in zip(times, currents)]
    path.write_text("\n".join([header] + rows) + "\n")


@pytest.fixture(scope="module")
def bench():
    return load_bench("mirror")


def write_sweep(path, volts, ratios, header=HEADER):
    rows = [f" {volt:.10e}  {volt:.10e}  {ratio:.10e} " for volt, ratio in zip(volts, ratios)]
    path.write_text("\n".join([header] + rows) + "\n")


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder with the sweep above and an operating point at TAIL_VDS, and mirror_typ's schematic."""
    folder = tmp_path / "tt"
    folder.mkdir()
    write_sweep(folder / "mirror_sweep.txt", STEPS, RATIOS)
    write_step(folder / "mirror_step.txt", STEP_TIMES, [second_order(time) for time in STEP_TIMES])
    (folder / "run.log").write_text(f"No. of Data Rows : 1\nvb_v = 1.2457e+00\ntail_vds_v = {TAIL_VDS:.10e}\n")
    schematic = tmp_path / "mirror_typ.spice"
    schematic.write_text(mirror_schematic("mirror_typ", 16, 2, 10.0, 2.0, "test", PINS))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder, schematic


def near(value, hand):
    return abs(value / hand - 1) <= LIMIT


# MAIN

def test_figures_of_a_known_sweep(bench, run, capsys):
    _, schematic = run
    assert bench.main([str(schematic)]) == 0

    names = ("ratio_n", "ratio_0v2", "ratio_0v6", "ratio_err_pct", "knee_v", "headroom_v", "headroom_2pct_v",
             "step_overshoot_pct", "step_settle_ns")
    figures = read_figures(capsys.readouterr().out, names, "stdout")
    assert figures["ratio_n"] == 16
    assert figures["ratio_0v2"] == pytest.approx(16)
    assert figures["ratio_0v6"] == pytest.approx(18)
    assert figures["ratio_err_pct"] == pytest.approx(12.5)
    assert figures["knee_v"] == pytest.approx(0.9 * 16.8 / 80)
    assert figures["headroom_v"] == pytest.approx(TAIL_VDS - 0.9 * 16.8 / 80)
    # 2% down lies on the sweep's slope above 0.2 V, not on its steep part as 10% does
    assert figures["headroom_2pct_v"] == pytest.approx(TAIL_VDS - (0.2 + (0.98 * 16.8 - 16) / 5))

    # overshoot exp(-pi zeta / sqrt(1 - zeta^2)); the envelope exp(-zeta omega t) / sqrt(1 - zeta^2) reaches 2% at
    # 13.0 ns, and the last excursion beyond 2% ends a little before that
    assert figures["step_overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * ZETA / math.sqrt(1 - ZETA ** 2)),
                                                          abs=0.05)
    envelope = math.log(1 / (0.02 * math.sqrt(1 - ZETA ** 2))) / (ZETA * OMEGA) * 1e9
    assert envelope - 5 < figures["step_settle_ns"] <= envelope


def test_missing_run_log_fails(bench, run, capsys):
    folder, schematic = run
    (folder / "run.log").unlink()
    assert bench.main([str(schematic)]) == 1
    assert "run.log" in capsys.readouterr().err


def test_missing_operating_point_fails(bench, run, capsys):
    folder, schematic = run
    (folder / "run.log").write_text("vb_v = 1.2457e+00\n")
    assert bench.main([str(schematic)]) == 1
    assert "no value for tail_vds_v" in capsys.readouterr().err


def test_garbled_operating_point_fails(bench, run, capsys):
    folder, schematic = run
    (folder / "run.log").write_text("tail_vds_v = 4.36.1e-01\n")
    assert bench.main([str(schematic)]) == 1
    assert "tail_vds_v reads" in capsys.readouterr().err


def test_missing_sweep_fails(bench, run, capsys):
    folder, schematic = run
    (folder / "mirror_sweep.txt").unlink()
    assert bench.main([str(schematic)]) == 1
    assert "mirror_sweep.txt" in capsys.readouterr().err


def test_garbled_sweep_fails(bench, run, capsys):
    folder, schematic = run
    text = (folder / "mirror_sweep.txt").read_text().replace("3.0000000000e-01", "3.00000.0000e-01", 1)
    (folder / "mirror_sweep.txt").write_text(text)
    assert bench.main([str(schematic)]) == 1
    assert "expected 3 numbers" in capsys.readouterr().err


def test_missing_schematic_fails(bench, run, capsys, tmp_path):
    assert bench.main([str(tmp_path / "nosuch.spice")]) == 1
    assert "nosuch.spice" in capsys.readouterr().err


def test_missing_folder_fails(bench, run, monkeypatch, capsys):
    _, schematic = run
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bench.main([str(schematic)]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_two_schematics_are_refused(bench, run):
    _, schematic = run
    assert bench.main([str(schematic), str(schematic)]) == 1


def test_operating_point_beyond_the_sweep_fails(bench, run, capsys):
    folder, schematic = run
    (folder / "run.log").write_text("tail_vds_v = 8.01e-01\n")
    assert bench.main([str(schematic)]) == 1
    assert "outside the sweep" in capsys.readouterr().err


# SWEEP FILE

@pytest.mark.parametrize("text", [
    "",
    " v-sweep v_tail\n 0 0\n 1 1\n",
    " v-sweep v_tail ratio\n 0 0 0\n 0.1 0.1\n",
    " v-sweep v_tail ratio\n 0 0 0\n 0.1 0.1 mA\n",
    " v-sweep v_tail ratio\n 0 0 0\n 0.1 0.1 nan\n",
    " v-sweep v_tail ratio\n 0 0 0\n 0.1 0.1 1e999\n",
    " v-sweep v_tail ratio\n 0 0 0\n 0.1 0.1 1.2.3\n",
    " v-sweep v_tail ratio\n 0 0 0\n 0.1 0.1 1\n 0.2 0.1 2\n",
    " v-sweep v_tail ratio\n 0 0 0\n",
], ids=["empty", "two_columns", "short_row", "unit", "nan", "overflow", "two_dots", "not_rising", "one_point"])
def test_garbled_sweep_is_refused(bench, tmp_path, text):
    path = tmp_path / "mirror_sweep.txt"
    path.write_text(text)
    with pytest.raises(SimError, match="mirror_sweep.txt"):
        bench.read_sweep(path)


def test_missing_sweep_is_refused(bench, tmp_path):
    with pytest.raises(SimError, match="mirror_sweep.txt"):
        bench.read_sweep(tmp_path / "mirror_sweep.txt")


def test_sweep_in_ngspice_layout_is_read(bench, tmp_path):
    path = tmp_path / "mirror_sweep.txt"
    write_sweep(path, [0.0, 0.001, 0.002], [-8.7e-6, 0.14, 0.28])
    assert bench.read_sweep(path) == ([0.0, 0.001, 0.002], [-8.7e-6, 0.14, 0.28])


# RATIO ERROR

@pytest.mark.parametrize("low, high", [(14, 17), (17, 14), (15, 18), (18, 15)])
def test_worst_end_is_taken_in_either_order(bench, low, high):
    volts = [0.1, 0.2, 0.4, 0.6, 0.7]
    assert bench.ratio_error(volts, [16, low, 16, high, 16], 16) == pytest.approx(12.5)


def test_points_just_outside_the_range_are_left_out(bench):
    volts = [0.1, 0.199, 0.2, 0.4, 0.6, 0.601, 0.8]
    ratios = [0, 0, 16, 16, 16, 40, 40]
    assert bench.ratio_error(volts, ratios, 16) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("volt", [0.201, 0.599])
def test_points_just_inside_the_range_count(bench, volt):
    volts = sorted([0.1, 0.2, 0.4, 0.6, 0.8, volt])
    ratios = [12 if each == volt else 16 for each in volts]
    assert bench.ratio_error(volts, ratios, 16) == pytest.approx(25)


def test_range_beyond_the_sweep_fails(bench):
    with pytest.raises(SimError, match="outside the sweep"):
        bench.ratio_error([0.25, 0.4, 0.8], [16, 16, 16], 16)


# KNEE

@pytest.mark.parametrize("ratio, above", [(14.39, True), (14.41, False)])
def test_knee_starts_at_a_tenth_below(bench, ratio, above):
    knee = bench.knee([0.0, 0.1, 0.2, 0.3, 0.4], [0, ratio, 16, 16, 16], 0.4)
    assert (knee > 0.1) == above


@pytest.mark.parametrize("first, second", [(5, 14), (14, 5)])
def test_knee_is_the_highest_crossing(bench, first, second):
    volts = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]
    knee = bench.knee(volts, [0, first, 16, second, 16, 16], 0.45)
    assert knee == pytest.approx(0.3 + 0.1 * (14.4 - second) / (16 - second))


def test_knee_reads_between_sweep_points(bench):
    assert bench.knee(STEPS, RATIOS, TAIL_VDS) == pytest.approx(0.189)


def test_knee_below_the_sweep_fails(bench):
    with pytest.raises(SimError, match="knee lies outside the sweep"):
        bench.knee([0.0, 0.2, 0.4], [15, 16, 16], 0.4)


def test_knee_without_current_fails(bench):
    with pytest.raises(SimError, match="no knee is defined"):
        bench.knee([0.0, 0.2, 0.4], [0, 0, 0], 0.3)


# UNITS

@pytest.mark.parametrize("ratio", [12, 16, 20])
def test_units_are_counted(bench, tmp_path, ratio):
    path = tmp_path / "mirror.spice"
    path.write_text(mirror_schematic("mirror_typ", ratio, 1, 10.0, 1.0, "test", PINS))
    assert bench.tail_units(path) == ratio


def test_unit_of_another_size_is_refused(bench, tmp_path):
    text = mirror_schematic("mirror_typ", 12, 1, 10.0, 1.0, "test", PINS)
    path = tmp_path / "mirror.spice"
    path.write_text(text.replace("XT3 TAIL X VSS VSS sg13_lv_nmos w=10u", "XT3 TAIL X VSS VSS sg13_lv_nmos w=11u"))
    with pytest.raises(SimError, match="differ in size"):
        bench.tail_units(path)


def test_cell_without_reference_is_refused(bench, tmp_path):
    text = mirror_schematic("mirror_typ", 12, 1, 10.0, 1.0, "test", PINS)
    path = tmp_path / "mirror.spice"
    path.write_text(re.sub(r"^XM0 .*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(SimError, match="found 0 and 12"):
        bench.tail_units(path)


def test_other_cell_is_refused(bench, tmp_path):
    path = tmp_path / "mirror.spice"
    path.write_text(mirror_schematic("mirror_min", 12, 1, 10.0, 1.0, "test", PINS))
    with pytest.raises(SimError, match="found 0"):
        bench.tail_units(path)


@pytest.mark.parametrize("ratio, inside", [(0.899, False), (0.901, True), (1.099, True), (1.101, False)])
def test_limit_of_ten_percent(ratio, inside):
    assert near(ratio * 16, 16) == inside


# STEP RESPONSE
def test_missing_step_fails(bench, run, capsys):
    folder, schematic = run
    (folder / "mirror_step.txt").unlink()
    assert bench.main([str(schematic)]) == 1
    assert "mirror_step.txt" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", " time  v_tail \n 0 1\n", STEP_HEADER + "\n 0.0 1e-3\n 1e-9\n",
                                  STEP_HEADER + "\n 0.0 1e-3\n 0.0 1e-3\n", STEP_HEADER + "\n 0.0 nan\n"])
def test_garbled_step_is_refused(bench, tmp_path, text):
    (tmp_path / "step.txt").write_text(text)
    with pytest.raises(SimError):
        bench.read_step(tmp_path / "step.txt")


@pytest.mark.parametrize("sense", [1, -1])
def test_overshoot_is_taken_in_the_step_sense(bench, sense):
    times = [0, 10e-9, 20e-9, 25e-9, 30e-9, 100e-9, 150e-9]
    currents = [1.0, 1.0, 1.0, 1.0 + sense * 0.13, 1.0 + sense * 0.095, 1.0 + sense * 0.1, 1.0 + sense * 0.1]
    overshoot, settling, rise = bench.step_response(times, currents)
    assert overshoot == pytest.approx(30)
    assert settling == pytest.approx(10e-9)
    assert rise == pytest.approx(sense * 0.1)


@pytest.mark.parametrize("beyond, settling", [(0.1019, 0.0), (0.1021, 5e-9)])
def test_settling_band_is_two_percent_of_the_step(bench, beyond, settling):
    times = [0, 20e-9, 25e-9, 100e-9, 150e-9]
    currents = [1.0, 1.0, 1.0 + beyond, 1.1, 1.1]
    assert bench.step_response(times, currents)[1] == pytest.approx(settling)


def test_monotonic_step_has_no_overshoot(bench):
    assert bench.step_response([0, 20e-9, 40e-9, 100e-9, 150e-9], [1.0, 1.0, 1.05, 1.1, 1.1])[0] == 0


def test_run_that_ends_early_fails(bench):
    cut = [time for time in STEP_TIMES if time <= 26.1e-9]
    with pytest.raises(SimError, match="before 1.5e-07 s"):
        bench.step_response(cut, [second_order(time) for time in cut])


@pytest.mark.parametrize("rise, passes", [(0.049, False), (0.051, True), (0.199, True), (0.201, False), (-0.1, False)])
def test_step_must_rise_by_about_a_tenth(bench, run, capsys, rise, passes):
    folder, schematic = run
    write_step(folder / "mirror_step.txt", STEP_TIMES, [second_order(time, step=1.6e-3 * rise) for time in STEP_TIMES])
    assert bench.main([str(schematic)]) == (0 if passes else 1)
    if not passes:
        assert "at the step, not a rise of 5% to 20%" in capsys.readouterr().err


@pytest.mark.parametrize("times, currents, message", [
    ([0, 20e-9, 100e-9, 150e-9], [1.0, 1.0, 1.0, 1.0], "does not step"),
    ([0, 20e-9, 100e-9, 140e-9, 150e-9], [1.0, 1.0, 1.1, 1.1, 1.13], "still moves"),
    ([0, 10e-9, 19e-9], [1.0, 1.0, 1.0], "outside the run"),
    ([25e-9, 100e-9], [1.0, 1.1], "outside the run"),
])
def test_undecided_step_fails(bench, times, currents, message):
    with pytest.raises(SimError, match=message):
        bench.step_response(times, currents)


# SIMULATION
# The decks run the schematic at the typical corner and 27 C with IREF at 100 uA and VTANK at 1.5 V, unless they
# name a corner of signoff/gallery.toml

@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    paths = {}
    for name in MIRRORS:
        paths[name] = folder / f"{name}.spice"
        paths[name].write_text(gallery.cell(name).schematic(gallery.GENERATOR))
    return paths


def mirror_deck(cell, schematic, control):
    return f"""mirror {cell} at the typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ
.include {schematic}

Vtank vtank 0 dc {VTANK}
Iref 0 vb dc {IREF}
Xdut vb tail vtank 0 {cell}
Vdrain tail 0 dc 0.4

.control
{control}
.endc
.end
"""


# The reference's drain D0 hangs on the cascode alone, so the tail's drain does not move it
EQUAL_DRAINS = f"""op
let d0_v = v(xdut.d0)
print d0_v
alter vdrain dc = $&d0_v
op
let tail_v = v(tail)
let ratio = -i(vdrain) / {IREF}
print tail_v ratio"""

REPLICA = """op
let vb_v = v(vb)
let replica_a = -@q.xdut.xqr.qnpn13g2[ie]
print vb_v replica_a"""


@pytest.mark.parametrize("cell", MIRRORS)
def test_ratio_at_equal_drains(bench, schematics, tmp_path, cell):
    output = run_deck(mirror_deck(cell, schematics[cell], EQUAL_DRAINS), tmp_path)
    figures = read_figures(output, ("d0_v", "tail_v", "ratio"), tmp_path / "run.log")
    units = bench.tail_units(schematics[cell], cell)

    assert units == gallery.CELLS[cell][1]["ratio"]
    assert figures["tail_v"] == pytest.approx(figures["d0_v"], rel=1e-5)
    assert near(figures["ratio"], units), f"{cell}: ratio {figures['ratio']:.4g} against {units}"


@pytest.mark.parametrize("cell", MIRRORS)
def test_base_bias_is_vbe_on_the_replica_drop(schematics, tmp_path, cell):
    output = run_deck(mirror_deck(cell, schematics[cell], REPLICA), tmp_path / "mirror")
    figures = read_figures(output, ("vb_v", "replica_a"), tmp_path / "mirror" / "run.log")

    # The bare devices take the replica's current, with the npn13G2's base and collector where the cell holds them
    text = schematics[cell].read_text()
    replicas = re.findall(r"^XR\d+ X X VSS VSS (sg13_lv_nmos .+)$", text, re.MULTILINE)
    assert len(replicas) == 2
    lines = [
        "bare npn13G2 and diode-connected replica",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerHBT.lib hbt_typ",
        f"Vtank c 0 dc {VTANK}",
        f"Vbase b 0 dc {figures['vb_v']!r}",
        f"XQ c b e 0 npn13G2 Nx={mos.REPLICA_NX}",
        f"Iemitter e 0 dc {figures['replica_a']!r}",
        f"Idiode 0 g dc {figures['replica_a']!r}",
    ]
    lines += [f"XR{index} g g 0 0 {each}" for index, each in enumerate(replicas, start=1)]
    lines += [".control", "op", "let vbe_v = v(b) - v(e)", "let vgs_v = v(g)", "print vbe_v vgs_v", ".endc", ".end"]
    output = run_deck("\n".join(lines) + "\n", tmp_path / "bare")
    bare = read_figures(output, ("vbe_v", "vgs_v"), tmp_path / "bare" / "run.log")

    hand = bare["vbe_v"] + bare["vgs_v"]
    assert near(figures["vb_v"], hand), f"{cell}: VB {figures['vb_v']:.4g} V against {hand:.4g} V"
    assert not near(figures["vb_v"], bare["vbe_v"])
    assert not near(figures["vb_v"], bare["vgs_v"])
    assert near(figures["replica_a"], 2 * IREF)


# CORNERS
# process, hbt, cap, temp, vtank and iref of each corner of signoff/gallery.toml; hbt and cap are typ unless named
def gallery_corners():
    with open(Path(__file__).resolve().parents[1] / "signoff" / "gallery.toml", "rb") as handle:
        table = tomllib.load(handle)
    return {each["name"]: (each["process"], each.get("hbt", "typ"), each.get("cap", "typ"), each["temp"],
                           each["params"]["vtank"], each["params"]["iref"]) for each in table["corner"]}


CORNERS = gallery_corners()
VBC_MARGIN_V = 0.05
PHASE_MARGIN_DEG = 60


def corner_deck(cell, schematic, corner, body, control):
    process, hbt, cap, temp, vtank, iref = CORNERS[corner]
    return f"""mirror {cell} at {corner} with the core's pair at rest, an npn13G2 of Nx = 8, hanging from VB
.lib cornerMOSlv.lib mos_{process}
.lib cornerHBT.lib hbt_{hbt}
.lib cornerCAP.lib cap_{cap}
.include {schematic}
.temp {temp}
Vtank vtank 0 dc {vtank}
Iref 0 vb dc {iref}
Xhang vtank vb tail 0 npn13G2 Nx=8
{body}
.control
{control}
.endc
.end
"""


# VB at rest must leave the pair's base-collector junctions reverse-biased, also with IREF steered to 1.4 times.
# A miss must be listed in signoff/pending, and a listed case must still miss.
@pytest.mark.parametrize("steered", [1.0, 1.4])
@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", MIRRORS)
def test_base_bias_lies_below_vtank(schematics, tmp_path, cell, corner, steered):
    body = f"Xdut vb tail vtank 0 {cell}\nIsteer 0 vb dc {(steered - 1) * CORNERS[corner][5]!r}"
    control = "op\nlet vbc_v = v(vb) - v(vtank)\nprint vbc_v"
    output = run_deck(corner_deck(cell, schematics[cell], corner, body, control), tmp_path)
    vbc = read_figures(output, ("vbc_v",), tmp_path / "run.log")["vbc_v"]
    key = f"invariant:vb_below_vtank:{cell}:{corner}:iref_x{steered:g}"
    listed = key in read_pending()
    assert (vbc > -VBC_MARGIN_V) == listed, (
        f"{key}: VB lies {vbc * 1000:+.1f} mV from VTANK, and the case is {'' if listed else 'not '}listed")


# The replica runs at the pair's density when the pair shares 16 IREF over 8 stripes, as mirror_typ's tail does
def test_replica_runs_at_the_pairs_density(schematics, tmp_path):
    body = "Xdut vb tail vtank 0 mirror_typ"
    control = "op\nlet vbe_v = v(vb) - v(xdut.x)\nlet hang_vbe_v = v(vb) - v(tail)\nprint vbe_v hang_vbe_v"
    output = run_deck(corner_deck("mirror_typ", schematics["mirror_typ"], "tt", body, control), tmp_path)
    figures = read_figures(output, ("vbe_v", "hang_vbe_v"), tmp_path / "run.log")
    assert abs(figures["vbe_v"] - figures["hang_vbe_v"]) <= 0.005


def broken_loop(cell, schematic):
    """The cell with XM0's gate on a port XB of its own, so that the loop can be opened there."""
    text = schematic.read_text()
    head = f".subckt {cell} VB TAIL VTANK VSS"
    assert text.count(head) == 1 and text.count("\nXM0 D0 X VSS VSS ") == 1
    return text.replace(head, head + " XB X").replace("\nXM0 D0 X VSS VSS ", "\nXM0 D0 XB VSS VSS ")


def phase_margin(frequencies, gains):
    """Phase margin in degrees at the first fall of |T| through 1, T the loop gain with the phase unwrapped from DC.

    T must start as negative feedback, near 0 degrees; no crossing, or another start, is an error.
    """
    magnitude = np.abs(gains)
    below = np.nonzero(magnitude < 1)[0]
    if not len(below) or below[0] == 0:
        raise SimError("the loop gain does not fall through 1 inside the sweep")
    phase = np.degrees(np.unwrap(np.angle(gains)))
    if abs(phase[0]) > 45:
        raise SimError(f"the loop gain starts at {phase[0]:.1f} degrees, not near 0")
    index = below[0]
    share = (0 - np.log(magnitude[index - 1])) / (np.log(magnitude[index]) - np.log(magnitude[index - 1]))
    return 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])


def made_up_loop(degrees):
    """A loop of gain 10 at 1 Hz falling as 1/f, whose phase falls from 0 to -(180 - degrees) at its 10 Hz crossing."""
    frequencies = np.logspace(0, 3, 301)
    phase = -(180 - degrees) * np.log10(frequencies)
    return frequencies, 10 / frequencies * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("degrees", [-90.0, -10.0, 59.9, 60.1, 120.0])
def test_phase_margin_of_a_known_loop(degrees):
    margin = phase_margin(*made_up_loop(degrees))
    assert margin == pytest.approx(degrees, abs=0.01)
    assert (margin >= PHASE_MARGIN_DEG) == (degrees >= PHASE_MARGIN_DEG)


@pytest.mark.parametrize("gains", [np.full(5, 2.0 + 0j), np.full(5, 0.5 + 0j)])
def test_loop_gain_without_a_crossing_fails(gains):
    with pytest.raises(SimError, match="does not fall through 1"):
        phase_margin(np.arange(1.0, 6.0), gains)


def test_loop_gain_of_positive_feedback_fails():
    frequencies, gains = made_up_loop(60)
    with pytest.raises(SimError, match="not near 0"):
        phase_margin(frequencies, -gains)


# The bias loop VB, X, D0 and back through the cascode, opened at XM0's gate; a large L closes it at DC
@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", MIRRORS)
def test_bias_loop_has_its_phase_margin(schematics, tmp_path, cell, corner):
    broken = tmp_path / f"{cell}_open.spice"
    broken.write_text(broken_loop(cell, schematics[cell]))
    body = f"Xdut vb tail vtank 0 xb x {cell}\nLclose x xb 1e9\nCinject drive xb 1\nVac drive 0 dc 0 ac 1"
    control = ("ac dec 40 1e5 1e11\nlet loop_re = real(-v(x) / v(xb))\nlet loop_im = imag(-v(x) / v(xb))\n"
               "set wr_singlescale\nset wr_vecnames\nwrdata loop.txt loop_re loop_im")
    run_deck(corner_deck(cell, broken, corner, body, control), tmp_path)
    table = np.loadtxt(tmp_path / "loop.txt", skiprows=1)
    margin = phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2])
    assert margin >= PHASE_MARGIN_DEG, f"{cell} at {corner}: phase margin {margin:.1f} degrees"


# The model's own saturation voltage of one tail unit, beside the bench's knee
@pytest.mark.parametrize("corner", list(CORNERS))
def test_tail_is_saturated_with_the_pair_hanging(schematics, tmp_path, corner):
    body = "Xdut vb tail vtank 0 mirror_typ"
    control = "op\nlet vds_v = v(tail)\nlet vdss_v = @n.xdut.xt1.nsg13_lv_nmos[vdss]\nprint vds_v vdss_v"
    output = run_deck(corner_deck("mirror_typ", schematics["mirror_typ"], corner, body, control), tmp_path)
    figures = read_figures(output, ("vds_v", "vdss_v"), tmp_path / "run.log")
    assert 0.1 < figures["vdss_v"] < figures["vds_v"] - 0.1, f"mirror_typ at {corner}: {figures}"


def test_gallery_corners_are_the_five_of_the_specification():
    assert CORNERS == {
        "tt": ("tt", "typ", "typ", 27, 1.5, 100e-6),
        "slow": ("ss", "wcs", "wcs", 85, 1.425, 90e-6),
        "fast": ("ff", "bcs", "bcs", -40, 1.575, 110e-6),
        "sf_capbcs": ("sf", "wcs", "bcs", 85, 1.575, 110e-6),
        "fs_capwcs": ("fs", "bcs", "wcs", -40, 1.425, 90e-6),
    }
