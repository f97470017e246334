import math

import pytest

from dubtank.inductor.geometry import Spiral
from dubtank.inductor.jenei import ModelError
from dubtank.inductor.resonance import F_SCAN_LOW, F_SEARCH_LIMIT, SRF_RTOL, SearchLimitError, q_at, self_resonance
from dubtank.inductor.yue import spiral_model

TYPICAL = Spiral("square", n=3.25, w=10, s=5, d_in=100)
SMALLEST = Spiral("square", n=1, w=2, s=2, d_in=2)


@pytest.fixture(scope="module")
def typical_srf(stack, substrate):
    return self_resonance(TYPICAL, stack, substrate)


# Q AT A FREQUENCY

def test_q_follows_the_skin_depth(stack, substrate):
    # Rs is retaken at each f, so Q differs from that of the 2.45 GHz model moved to 10 GHz
    at_design = spiral_model(TYPICAL, stack, substrate)
    assert q_at(TYPICAL, stack, substrate, 2.45e9) == at_design.q()
    assert q_at(TYPICAL, stack, substrate, 10e9) == spiral_model(TYPICAL, stack, substrate, f=10e9).q()
    assert q_at(TYPICAL, stack, substrate, 10e9) < at_design.q_from_impedance(10e9)


def test_q_falls_with_temperature(stack, substrate):
    assert q_at(TYPICAL, stack, substrate, 2.45e9, temp_c=85) < q_at(TYPICAL, stack, substrate, 2.45e9, temp_c=27)


# SELF-RESONANCE

def test_self_resonance_against_hand_calculation(typical_srf):
    # Near 29 GHz 1/(omega CSi) = 522 ohm, far below RSi = 5076 ohm, so each shunt branch is Cox in series with CSi:
    # 31.32 * 10.38 / 41.70 = 7.80 fF, and with the outer lead's 0.54 fF Cp = 8.34 fF. With Cs = 3.89 fF and
    # Ls = 2.396 nH the lossless f_srf = 1 / (2 pi sqrt(2.396e-9 * 12.23e-15)) = 29.41 GHz. Rs and RSi pull it down.
    assert typical_srf == pytest.approx(29.41e9, rel=0.02)
    assert typical_srf < 29.41e9


def test_q_changes_sign_at_self_resonance(stack, substrate, typical_srf):
    assert q_at(TYPICAL, stack, substrate, typical_srf * (1 - 1e-6)) > 0
    assert q_at(TYPICAL, stack, substrate, typical_srf * (1 + 1e-6)) < 0
    assert abs(q_at(TYPICAL, stack, substrate, typical_srf)) < 1e-6


def test_self_resonance_at_85_c_is_close(stack, substrate, typical_srf):
    hot = self_resonance(TYPICAL, stack, substrate, temp_c=85)
    assert hot != typical_srf
    assert hot == pytest.approx(typical_srf, rel=1e-3)


# SEARCH LIMIT

def test_limit_just_above_the_resonance_finds_it(stack, substrate, typical_srf):
    found = self_resonance(TYPICAL, stack, substrate, f_limit=typical_srf * 1.001)
    assert found == pytest.approx(typical_srf, rel=10 * SRF_RTOL)


def test_limit_just_below_the_resonance_fails(stack, substrate, typical_srf):
    with pytest.raises(SearchLimitError, match="above the search") as raised:
        self_resonance(TYPICAL, stack, substrate, f_limit=typical_srf * 0.999)
    assert raised.value.limit == typical_srf * 0.999


def test_smallest_spiral_resonates_above_the_search(stack, substrate):
    # Ls = 4.3 pH and well under 1 fF put it in the THz range
    with pytest.raises(SearchLimitError, match="above the search") as raised:
        self_resonance(SMALLEST, stack, substrate)
    assert raised.value.limit == F_SEARCH_LIMIT


# BAD INPUTS

@pytest.mark.parametrize("f", [math.nan, math.inf, -1e9, 0])
def test_bad_frequency_fails(stack, substrate, f):
    with pytest.raises(ModelError, match="must be positive"):
        q_at(TYPICAL, stack, substrate, f)


@pytest.mark.parametrize("temp_c", [-300, math.nan])
def test_bad_temperature_fails(stack, substrate, temp_c):
    with pytest.raises(ModelError, match="not physical"):
        q_at(TYPICAL, stack, substrate, 2.45e9, temp_c=temp_c)
    with pytest.raises(ModelError, match="not physical"):
        self_resonance(TYPICAL, stack, substrate, temp_c=temp_c)


@pytest.mark.parametrize("f_limit", [math.nan, math.inf, -1e9, F_SCAN_LOW])
def test_bad_search_limit_fails(stack, substrate, f_limit):
    with pytest.raises(ModelError, match="search limit"):
        self_resonance(TYPICAL, stack, substrate, f_limit=f_limit)


def test_non_finite_q_fails(stack, substrate, monkeypatch):
    monkeypatch.setattr("dubtank.inductor.yue.SpiralModel.q", lambda model: math.nan)
    with pytest.raises(ModelError, match="reads nan"):
        q_at(TYPICAL, stack, substrate, 2.45e9)
    with pytest.raises(ModelError, match="reads nan"):
        self_resonance(TYPICAL, stack, substrate)


def test_q_negative_from_the_start_fails(stack, substrate, monkeypatch):
    monkeypatch.setattr("dubtank.inductor.yue.SpiralModel.q", lambda model: -1.0)
    with pytest.raises(ModelError, match="no self-resonance above"):
        self_resonance(TYPICAL, stack, substrate)
