import math
from dataclasses import replace

import pytest

from dubtank.inductor.geometry import Spiral
from dubtank.inductor.jenei import ModelError
from dubtank.inductor.yue import SUBSTRATE_FILE, load_substrate, skin_resistance, spiral_model
from dubtank.stack import EPSILON_0

TYPICAL = Spiral("square", n=3.25, w=10, s=5, d_in=100)
CORNERS = [(27, 1.0), (85, 1.318), (-40, 0.682)]


# SUBSTRATE

def test_substrate_values(substrate):
    # 11.9 eps_0 / 100 um and 1 / (50 ohm cm * 100 um)
    assert substrate.c_sub == pytest.approx(11.9 * EPSILON_0 / 100e-6, rel=1e-4)
    assert substrate.g_sub == pytest.approx(2e4)


def substrate_text(**changes):
    lines = []
    for line in SUBSTRATE_FILE.read_text().splitlines():
        key = line.split("=", 1)[0].strip()
        if key in changes:
            if changes[key] is not None:
                lines.append(f"{key} = {changes[key]}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("changes, message", [
    ({"depth_um": None}, "depth_um must be a positive number, reads None"),
    ({"g_sub_s_per_um2": "-2.0e-8"}, "g_sub_s_per_um2 must be a positive number"),
    ({"permittivity": '"11.9"'}, "permittivity must be a positive number"),
    ({"c_sub_f_per_um2": "1.0548e-18"}, "c_sub_f_per_um2 = 1.0548e-18 does not follow"),
    ({"g_sub_s_per_um2": "1.997e-8"}, "g_sub_s_per_um2 = 1.997e-08 does not follow"),
    ({"resistivity_ohm_m": "0.51", "g_sub_s_per_um2": "1.96078e-8"}, "differs from the kit's RSBLK"),
])
def test_substrate_file_errors(tmp_path, stack, changes, message):
    path = tmp_path / "substrate.toml"
    path.write_text(substrate_text(**changes))
    with pytest.raises(ModelError, match=message):
        load_substrate(stack, path)


def test_substrate_within_tolerance_passes(tmp_path, stack):
    path = tmp_path / "substrate.toml"
    path.write_text(substrate_text(g_sub_s_per_um2="1.999e-8"))
    assert load_substrate(stack, path).g_sub == pytest.approx(1.999e4)


def test_garbled_or_missing_substrate_file_fails(tmp_path, stack):
    path = tmp_path / "substrate.toml"
    path.write_text("depth_um = = 100\n")
    with pytest.raises(ModelError, match="cannot read"):
        load_substrate(stack, path)
    with pytest.raises(ModelError, match="cannot read"):
        load_substrate(stack, tmp_path / "absent.toml")


# SERIES BRANCH

def test_rs_against_hand_calculation(stack, substrate):
    # rho = 11 mohm/sq * 3 um = 3.3e-8 ohm m, delta = sqrt(rho / (pi mu_0 2.45 GHz)) = 1.8471 um
    # t_eff = delta (1 - exp(-3 / 1.8471)) = 1.4831 um
    # TopMetal2: 1970 um of turns and 17 um of lead, 3.3e-8 * 1987e-6 / (10e-6 * 1.4831e-6) = 4.4212 ohm
    model = spiral_model(TYPICAL, stack, substrate)
    assert model.length_coil == pytest.approx(1987e-6)
    assert model.rs_coil == pytest.approx(4.4212, rel=1e-4)


def test_rs_reaches_the_dc_value_at_low_frequency():
    # t = 3 um against a skin depth of 3.6 mm at 1 kHz
    assert skin_resistance(3.3e-8, 3e-6, 1e-3, 10e-6, 1e3) == pytest.approx(3.3e-8 * 1e-3 / (10e-6 * 3e-6), rel=1e-3)


def test_rs_follows_temperature_and_rtm2(stack, substrate):
    cold, room, hot = (spiral_model(TYPICAL, stack, substrate, temp_c=temp).rs for temp in (-40, 27, 85))
    assert cold < room < hot
    low, high = (spiral_model(TYPICAL, stack, substrate, rtm2=rtm2).rs for rtm2 in (0.682, 1.318))
    assert low < room < high

    # At 85 C the resistivity is 1.2204 times higher; the skin depth grows with it, so Rs rises less
    assert 1.1 * room < hot < 1.2204 * room


def test_underpass_is_topmetal1(stack, substrate):
    # 62 um of TopMetal1: rho = 18 mohm/sq * 2 um, t_eff from its own skin depth
    rho = 0.018 * 2e-6
    delta = math.sqrt(rho / (math.pi * 4e-7 * math.pi * 2.45e9))
    expected = rho * 62e-6 / (10e-6 * delta * (1 - math.exp(-2e-6 / delta)))
    assert spiral_model(TYPICAL, stack, substrate).rs_underpass == pytest.approx(expected, rel=1e-6)


# SHUNT AND COUPLING

def test_capacitances_against_hand_calculation(stack, substrate):
    # Turns 1970 um by 10 um. Oxide 11.63 um at 4.177, so Cox = 19700 um2 / 2 * 3.1801 aF/um2
    # CSi = 19700 / 2 * 1.05365e-3 fF, RSi = 2 / (19700 um2 * 2e-8 S/um2)
    # Cs = 3 crossings * 100 um2 * 4.1 eps_0 / 2.8 um
    model = spiral_model(TYPICAL, stack, substrate)
    assert model.cox == pytest.approx(31.32e-15, rel=1e-3)
    assert model.csi == pytest.approx(10.378e-15, rel=1e-3)
    assert model.rsi == pytest.approx(5076.1, rel=1e-4)
    assert model.cs == pytest.approx(3 * 100e-12 * 4.1 * EPSILON_0 / 2.8e-6, rel=1e-6)


def test_lead_capacitances(stack, substrate):
    # 17 um of TopMetal2 lead at 3.1801 aF/um2 and 62 um of TopMetal1 underpass over 6.83 um of oxide
    model = spiral_model(TYPICAL, stack, substrate)
    assert model.c_lead_outer == pytest.approx(170 * 3.1801e-18, rel=1e-3)
    assert model.c_lead_underpass == pytest.approx(620e-12 * stack.eps_ox1 / 6.83e-6, rel=1e-6)


def test_no_crossing_at_one_turn(stack, substrate):
    assert spiral_model(replace(TYPICAL, n=1), stack, substrate).cs == 0
    assert spiral_model(replace(TYPICAL, n=1.25), stack, substrate).cs > 0


# Q

@pytest.mark.parametrize("spiral", [TYPICAL, Spiral("square", n=4, w=30, s=5, d_in=75),
                                    Spiral("square", n=1, w=2, s=2, d_in=2)], ids=["typical", "largest", "smallest"])
@pytest.mark.parametrize("temp_c, rtm2", CORNERS)
def test_paper_q_equals_q_of_the_impedance(stack, substrate, spiral, temp_c, rtm2):
    model = spiral_model(spiral, stack, substrate, temp_c=temp_c, rtm2=rtm2)
    assert model.q() == pytest.approx(model.q_from_impedance(), rel=1e-9)


def test_q_at_low_frequency_is_omega_ls_over_rs(stack, substrate):
    model = spiral_model(TYPICAL, stack, substrate, f=1e6)
    assert model.q() == pytest.approx(2 * math.pi * 1e6 * model.ls / model.rs, rel=1e-3)


def test_effective_inductance_rises_towards_resonance(stack, substrate):
    model = spiral_model(TYPICAL, stack, substrate)
    assert model.ls < model.l_effective(2.45e9) < model.l_effective(5e9)


# ERRORS

@pytest.mark.parametrize("keyword, value", [("f", 0), ("f", -1e9), ("f", math.nan), ("rtm2", 0), ("temp_c", -300)])
def test_bad_conditions_fail(stack, substrate, keyword, value):
    with pytest.raises(ModelError, match="must be positive|not physical"):
        spiral_model(TYPICAL, stack, substrate, **{keyword: value})
