import os

import pytest
from conftest import load_bench

from dubtank.pending import judge, read_pending
from dubtank.sim import SimError, read_figures

CELL = "hbt_pair_typ"
PAIRS = ("hbt_pair_min", "hbt_pair_typ", "hbt_pair_max")
PLAIN = "invariant:pair_gm_within_15pct_of_gm_over_2"
LIMIT = 0.15
VT_27C = 1.380649e-23 * 300.15 / 1.602176634e-19
RE_SIDE_OHM = 7.13 * (4 / 2) / 2  # re = 7.13 (4/Nx) ohm per device in sg13g2_hbt_mod.lib, two devices per side

# Zero-bias junctions at Nx = 2 give 2 (cje + cbeo) + 8 (cjc + cjep + cbco) + 2 cjcp = 44 fF per node, the B-C ones
# counted four times for the antiphase swing. Forward-biased cje and gm tf add about 7 fF.
C_NODE_FF = (40, 80)


@pytest.fixture(scope="module")
def bench():
    return load_bench("pair_gm")


@pytest.fixture(scope="module")
def runs(bench, tmp_path_factory):
    found = {}
    for cell in PAIRS:
        folder = tmp_path_factory.mktemp(cell)
        found[cell] = bench.run(cell, folder), (folder / "run.log").read_text()
    return found


@pytest.fixture(scope="module")
def run(runs):
    return runs[CELL]


def near(value, hand):
    return abs(value / hand - 1) <= LIMIT


# OPERATING POINT

def test_each_side_takes_half_the_tail(run):
    figures, _ = run
    assert figures["ic_p_ma"] == pytest.approx(0.6, rel=0.01)
    assert figures["ic_n_ma"] == pytest.approx(figures["ic_p_ma"], rel=1e-6)


def test_hand_values_follow_the_collector_current(run):
    figures, _ = run
    gm = figures["ic_p_ma"] * 1e-3 / VT_27C
    assert figures["g_hand_ms"] == pytest.approx(-gm / 2 * 1e3, rel=1e-4)
    assert figures["g_hand_re_ms"] == pytest.approx(-gm / (1 + gm * RE_SIDE_OHM) / 2 * 1e3, rel=1e-4)


# CONDUCTANCE

@pytest.mark.parametrize("cell", PAIRS)
def test_conductance_matches_degenerated_hand_value(runs, cell):
    figures, _ = runs[cell]
    g_diff, hand = figures["g_diff_ms"], figures["g_hand_re_ms"]
    assert near(g_diff, hand), f"g_diff {g_diff:.4g} mS against {hand:.4g} mS"
    assert not near(g_diff, 2 * hand)
    assert not near(g_diff, -hand)


def test_largest_pair_matches_plain_hand_value(runs):
    figures, _ = runs["hbt_pair_max"]
    g_diff, hand = figures["g_diff_ms"], figures["g_hand_ms"]
    assert near(g_diff, hand), f"g_diff {g_diff:.4g} mS against {hand:.4g} mS"
    assert not near(g_diff, 2 * hand)
    assert not near(g_diff, -hand)


def test_every_miss_of_the_plain_hand_value_is_listed(runs):
    missed, known = {}, set()
    for cell in PAIRS:
        key = f"{PLAIN}:{cell}"
        known.add(key)
        figures, _ = runs[cell]
        if not near(figures["g_diff_ms"], figures["g_hand_ms"]):
            missed[key] = f"g_diff {figures['g_diff_ms']:.4g} mS against {figures['g_hand_ms']:.4g} mS"
    assert judge(missed, known, read_pending(), [PLAIN]) == []


def test_printed_differences_agree(run):
    figures, _ = run
    assert figures["g_err_pct"] == pytest.approx((figures["g_diff_ms"] / figures["g_hand_ms"] - 1) * 100, abs=1e-3)
    assert figures["g_re_err_pct"] == pytest.approx((figures["g_diff_ms"] / figures["g_hand_re_ms"] - 1) * 100,
                                                    abs=1e-3)


# CAPACITANCE

def test_node_capacitance_is_plausible(run):
    figures, _ = run
    assert C_NODE_FF[0] < figures["c_node_ff"] < C_NODE_FF[1]


# FIGURES

def test_missing_figure_fails(bench, run):
    _, log = run
    text = "\n".join(line for line in log.splitlines() if not line.startswith("g_diff_ms"))
    with pytest.raises(SimError, match="no value for g_diff_ms"):
        read_figures(text, bench.FIGURES, "run.log")


@pytest.mark.parametrize("token", ["-9.2.3", "nan", "mS"])
def test_garbled_figure_fails(bench, run, token):
    _, log = run
    text = "\n".join(f"c_node_ff = {token}" if line.startswith("c_node_ff") else line for line in log.splitlines())
    with pytest.raises(SimError, match="c_node_ff reads"):
        read_figures(text, bench.FIGURES, "run.log")


# DECK

def test_deck_names_the_cell_and_its_path(bench, tmp_path):
    folder = tmp_path / "deep" / "run"
    text = bench.deck("hbt_pair_max", folder)
    include = os.path.relpath(bench.CELLS / "hbt_pair_max.spice", folder)
    assert f".include {include}\n" in text
    assert "let per_side = 8\n" in text
    assert "Xpair cp cn bp bn e 0 hbt_pair_max\n" in text
    assert "hbt_pair_typ" not in text


def test_unknown_cell_fails(bench, tmp_path):
    with pytest.raises(SimError, match="hbt_pair_nosuch"):
        bench.deck("hbt_pair_nosuch", tmp_path)


def test_unequal_sides_are_refused(bench, tmp_path, monkeypatch):
    lines = [".subckt hbt_pair_odd CP CN BP BN E VSS"]
    lines += [f"XQ{index} CP BP E VSS npn13G2 Nx=2" for index in range(3)]
    lines += [f"XQ{index} CN BN E VSS npn13G2 Nx=2" for index in range(3, 5)]
    (tmp_path / "hbt_pair_odd.spice").write_text("\n".join(lines + [".ends"]) + "\n")
    monkeypatch.setattr(bench, "CELLS", tmp_path)
    with pytest.raises(SimError, match="found 3 and 2 devices"):
        bench.layout("hbt_pair_odd")


@pytest.mark.parametrize("ratio, inside", [(0.851, True), (0.849, False), (1.149, True), (1.151, False)])
def test_limit_of_fifteen_percent(ratio, inside):
    assert near(ratio * -10.0, -10.0) == inside


# CORE COUPLING

@pytest.mark.parametrize("cell", PAIRS)
def test_core_coupling_takes_from_both_figures(runs, cell):
    # 0.18 pF in series with the base's own capacitance divides the drive and the load
    figures, _ = runs[cell]
    assert abs(figures["g_core_ms"]) < abs(figures["g_diff_ms"])
    assert 0 < figures["c_node_core_ff"] < figures["c_node_ff"]
