import pytest

from dubtank.sim import SimError, read_figures, run_deck

LOG = """
Circuit: spiral_ac
No. of Data Rows : 1
l_nh = 1.234500e+00
q = -1.25e1
Note: Simulation executed from .control section
"""

DIVIDER = """divider with a load capacitor
V1 in 0 dc 1.8
R1 in out 1k
R2 out 0 3k
C1 out 0 1p
.control
op
let vout = v(out)
print vout
.endc
.end
"""


# READ FIGURES

def test_figures_are_read():
    assert read_figures(LOG, ("l_nh", "q"), "run.log") == {"l_nh": 1.2345, "q": -12.5}


def test_order_of_names_does_not_matter():
    assert read_figures(LOG, ("q", "l_nh"), "run.log") == read_figures(LOG, ("l_nh", "q"), "run.log")


def test_other_lines_are_ignored():
    text = LOG + "\n".join([
        "r_ohm = abc",
        "l_nh is 5",
        "  l_nh_max = 9",
        "Warning: q = 3 was not saved",
        "vout = 1.2.3",
    ])
    assert read_figures(text, ("l_nh", "q"), "run.log") == {"l_nh": 1.2345, "q": -12.5}


def test_missing_figure_fails():
    with pytest.raises(SimError, match=r"run\.log: no value for r_ohm"):
        read_figures(LOG, ("l_nh", "r_ohm"), "run.log")


@pytest.mark.parametrize("token", ["1.2.3", "nan", "abc", "inf", "1e"])
def test_garbled_figure_fails(token):
    with pytest.raises(SimError, match=f"q reads '{token}'"):
        read_figures(f"l_nh = 1\nq = {token}\n", ("l_nh", "q"), "run.log")


def test_repeated_figure_fails():
    with pytest.raises(SimError, match="q is printed more than once"):
        read_figures(LOG + "q = -12.5\n", ("l_nh", "q"), "run.log")


# RUN DECK

def test_divider_deck_runs(tmp_path):
    output = run_deck(DIVIDER, tmp_path)

    # No current flows into C1 at the operating point
    expected = 1.8 * 3e3 / (1e3 + 3e3)
    assert read_figures(output, ("vout",), "divider")["vout"] == pytest.approx(expected, rel=1e-6)
    assert (tmp_path / "run.sp").read_text() == DIVIDER
    assert (tmp_path / "run.log").read_text() == output


BROKEN = {
    "open_expression": DIVIDER.replace("C1 out 0 1p", ".param x = (1k"),
    "unknown_subcircuit": DIVIDER.replace("C1 out 0 1p", "X1 out 0 nosuch"),
    "resistor_without_value": DIVIDER.replace("R1 in out 1k", "R1 in out"),
}


@pytest.mark.parametrize("deck", BROKEN.values(), ids=BROKEN.keys())
def test_broken_deck_fails(tmp_path, deck):
    with pytest.raises(SimError, match=r"run\.sp"):
        run_deck(deck, tmp_path)
    assert (tmp_path / "run.log").exists()
