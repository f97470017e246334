from dataclasses import replace

import gdstk
import pytest

from dubtank.inductor.geometry import Spiral
from dubtank.layout.spiral import spiral_cell, write_spiral_gds
from dubtank.layout.xor import XorError, main, xor

TYPICAL = Spiral("square", n=3.25, w=10, s=5, d_in=100)


def test_same_drawing_twice_is_equal(tmp_path):
    first = write_spiral_gds(TYPICAL, tmp_path / "first.gds", "L1")
    second = write_spiral_gds(TYPICAL, tmp_path / "second.gds", "L1")
    assert xor(first, second) == []


def test_quarter_turn_less_differs_in_both_orders(tmp_path):
    first = write_spiral_gds(TYPICAL, tmp_path / "first.gds", "L1")
    second = write_spiral_gds(replace(TYPICAL, n=3), tmp_path / "second.gds", "L1")
    for pair in ((first, second), (second, first)):
        problems = xor(*pair)
        assert any(problem.startswith("TopMetal2 (134/0): ") for problem in problems)
        assert any(problem.startswith("IND (27/0): ") for problem in problems)


def test_moved_label_and_other_name_differ(tmp_path):
    first = write_spiral_gds(TYPICAL, tmp_path / "first.gds", "L1")
    lib = gdstk.Library(unit=1e-9, precision=1e-9)
    cell = spiral_cell(TYPICAL, "L2", lib).cell
    for label in cell.labels:
        if label.text == "VSS":
            label.origin = (label.origin[0], label.origin[1] + 5)
    lib.write_gds(str(tmp_path / "second.gds"))
    assert xor(first, tmp_path / "second.gds") == ["top cell L1 against L2", "Metal1.text (8/25): labels differ (VSS, VSS)"]


def test_missing_or_garbled_file_fails(tmp_path):
    good = write_spiral_gds(TYPICAL, tmp_path / "good.gds")
    with pytest.raises(XorError, match="cannot be opened"):
        xor(good, tmp_path / "none.gds")
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(XorError, match="cannot be read"):
        xor(tmp_path / "garbled.gds", good)


def test_command_counts_pairs(tmp_path, capsys):
    first = str(write_spiral_gds(TYPICAL, tmp_path / "first.gds"))
    second = str(write_spiral_gds(replace(TYPICAL, w=12), tmp_path / "second.gds"))
    assert main([first, first]) == 0
    assert main([first, first, first, second]) == 1
    assert "xor: 1 equal, 1 differ" in capsys.readouterr().out
    assert main([first, str(tmp_path / "none.gds")]) == 1
    with pytest.raises(SystemExit):
        main([first])
