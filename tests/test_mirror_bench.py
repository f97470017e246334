import re

import pytest
from conftest import load_bench

from dubtank import gallery
from dubtank.layout.mos import mirror_schematic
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

    names = ("ratio_n", "ratio_0v2", "ratio_0v6", "ratio_err_pct", "knee_v", "headroom_v")
    figures = read_figures(capsys.readouterr().out, names, "stdout")
    assert figures["ratio_n"] == 16
    assert figures["ratio_0v2"] == pytest.approx(16)
    assert figures["ratio_0v6"] == pytest.approx(18)
    assert figures["ratio_err_pct"] == pytest.approx(12.5)
    assert figures["knee_v"] == pytest.approx(0.9 * 16.8 / 80)
    assert figures["headroom_v"] == pytest.approx(TAIL_VDS - 0.9 * 16.8 / 80)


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
    path.write_text(mirror_schematic("mirror_typ", ratio, 1, 10.0, 2.0, "test", PINS))
    assert bench.tail_units(path) == ratio


def test_unit_of_another_size_is_refused(bench, tmp_path):
    text = mirror_schematic("mirror_typ", 12, 1, 10.0, 2.0, "test", PINS)
    path = tmp_path / "mirror.spice"
    path.write_text(text.replace("XT3 TAIL X VSS VSS sg13_lv_nmos w=10u", "XT3 TAIL X VSS VSS sg13_lv_nmos w=11u"))
    with pytest.raises(SimError, match="differ in size"):
        bench.tail_units(path)


def test_cell_without_reference_is_refused(bench, tmp_path):
    text = mirror_schematic("mirror_typ", 12, 1, 10.0, 2.0, "test", PINS)
    path = tmp_path / "mirror.spice"
    path.write_text(re.sub(r"^XM0 .*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(SimError, match="found 0 and 12"):
        bench.tail_units(path)


def test_other_cell_is_refused(bench, tmp_path):
    path = tmp_path / "mirror.spice"
    path.write_text(mirror_schematic("mirror_min", 12, 1, 10.0, 2.0, "test", PINS))
    with pytest.raises(SimError, match="found 0"):
        bench.tail_units(path)


@pytest.mark.parametrize("ratio, inside", [(0.899, False), (0.901, True), (1.099, True), (1.101, False)])
def test_limit_of_ten_percent(ratio, inside):
    assert near(ratio * 16, 16) == inside


# SIMULATION
# Both decks run the schematic at the typical corner and 27 C with IREF at 100 uA and VTANK at 1.5 V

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
        "XQ c b e 0 npn13G2 Nx=1",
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
