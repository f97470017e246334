import math

import numpy as np
import pytest

from dubtank.inductor.geometry import Spiral, length_um
from dubtank.inductor.jenei import ModelError, d_plus_um, inductance, jenei_ls, jenei_ls_array
from dubtank.layout.spiral import SpiralRuleError, check_request

T_TM2 = 3e-6


# HAND CALCULATION

def test_two_turns_against_hand_calculation():
    # n = 2, w = 10 um, s = 5 um, d_in = 100 um, t = 3 um
    # l = 8 * 110 + 15 * (0 + 0 + 1 + 1 + 2 + 2 + 3 + 3) = 1060 um, d+ = 15 * 1 * 3 / (3 * 1) = 15 um
    # L_self = 2e-7 * 1.06e-3 * (ln(1060 / 26) - 0.2) = 7.4368e-10
    # M- = -0.47 * 2e-7 * 2 * 1.06e-3 = -1.9928e-10
    # x = 1060 / (8 * 15) = 8.8333, M+ = 2e-7 * 1.06e-3 * (asinh(x) - sqrt(1 + 1 / x^2) + 1 / x) = 4.2012e-10
    spiral = Spiral("square", n=2, w=10, s=5, d_in=100)
    assert length_um(spiral) == 1060
    assert d_plus_um(2, 10, 5) == pytest.approx(15)
    assert inductance(spiral, T_TM2) == pytest.approx(7.4368e-10 - 1.9928e-10 + 4.2012e-10, rel=1e-4, abs=0)


def test_one_turn_has_no_positive_mutual():
    # d+ is 0/0 at n = 1 and its factor n - 1 is zero
    # l = 2 * 110 + 2 * 125 = 470 um, L_self - M- = 2e-7 * 4.7e-4 * (ln(470 / 13) - 0.2 - 0.47)
    assert d_plus_um(1, 10, 5) is None
    spiral = Spiral("square", n=1, w=10, s=5, d_in=100)
    expected = 2e-7 * 4.7e-4 * (math.log(470 / 13) - 0.2 - 0.47)
    assert inductance(spiral, T_TM2) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("n, pitches", [(1.25, 1), (1.5, 1), (2, 1), (3, 4 / 3), (4.5, 4.5 * 5 / 12)])
def test_mean_distance_of_coupled_segments(n, pitches):
    # d+ = (w + s) (3n - 2N - 1)(N + 1) / (3 (2n - N - 1)), with N the whole turns
    assert d_plus_um(n, 10, 5) == pytest.approx(15 * pitches)


def test_thicker_metal_lowers_ls():
    spiral = Spiral("square", n=3, w=10, s=5, d_in=80)
    assert inductance(spiral, 2e-6) > inductance(spiral, T_TM2) > inductance(spiral, 4e-6)


# ARRAYS

def test_array_form_equals_scalar_form():
    # Quarter turns from n = 1, where M+ drops out, with unequal sizes and lengths
    rng = np.random.default_rng(7)
    n = rng.integers(4, 81, 400) / 4
    n[:10] = 1
    w, s, length = rng.uniform(1, 30, 400), rng.uniform(1, 10, 400), rng.uniform(20, 9000, 400)
    expected = [jenei_ls(*values, T_TM2) for values in zip(n, w, s, length)]
    assert jenei_ls_array(n, w, s, length, T_TM2) == pytest.approx(expected, rel=1e-12, abs=0)


def test_array_form_non_finite_fails():
    with pytest.raises(ModelError, match="Jenei's Ls is"):
        jenei_ls_array([2, 2], [10, 10], [5, 5], [1000, np.inf], T_TM2)


# ERRORS

@pytest.mark.parametrize("length_um, thickness", [(math.inf, T_TM2), (1000, math.nan), (math.nan, T_TM2)])
def test_non_finite_result_fails(length_um, thickness):
    with pytest.raises(ModelError, match="Jenei's Ls is"):
        jenei_ls(2, 10, 5, length_um, thickness)


# INVARIANT

def test_ls_rises_with_inner_diameter():
    steps = 0
    for quarters in range(4, 41):
        for w, s in ((2, 2), (5, 2), (10, 5), (20, 5), (30, 10)):
            previous = None
            for d_in in range(s, 300, 3):
                spiral = Spiral("square", n=quarters / 4, w=w, s=s, d_in=d_in)
                try:
                    check_request(spiral)
                except SpiralRuleError:
                    break
                ls = inductance(spiral, T_TM2)
                if previous is not None:
                    assert ls > previous, f"Ls falls from d_in = {d_in - 3} to {d_in} um at {spiral}"
                    steps += 1
                previous = ls
    assert steps > 5000
