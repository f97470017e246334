import os
import re
from pathlib import Path

import pytest

from dubtank.stack import (
    EPSILON_0,
    ITF_FILE,
    KIT_NAME,
    SPEC_FILE,
    StackError,
    build_stack,
    load_stack,
    parse_itf,
    read_itf_text,
    read_spec_text,
)

KIT = Path(os.environ.get("PDK_ROOT", "")) / KIT_NAME


@pytest.fixture(scope="module")
def itf():
    path = KIT / ITF_FILE
    return str(path), read_itf_text(path)


@pytest.fixture(scope="module")
def spec():
    path = KIT / SPEC_FILE
    return str(path), read_spec_text(path)


def edit(text, pattern, replacement):
    edited, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, f"pattern {pattern!r} matched {count} times"
    return edited


# KIT VALUES

def test_kit_values():
    stack = load_stack()

    assert stack.t_tm2 == pytest.approx(3.0e-6)
    assert stack.rs_tm2 == pytest.approx(0.011)
    assert stack.t_tm1 == pytest.approx(2.0e-6)
    assert stack.rs_tm1 == pytest.approx(0.018)
    assert stack.t_ox12 == pytest.approx(2.8e-6)
    assert stack.t_ox == pytest.approx(11.63e-6)
    assert stack.er_ox12 == pytest.approx(4.1)
    assert stack.eps_ox12 == pytest.approx(4.1 * EPSILON_0)
    assert stack.tc1_tm2 == pytest.approx(3800e-6)
    assert stack.tc1_tm1 == pytest.approx(3700e-6)
    assert (stack.rs_tm2_min, stack.rs_tm2_typ, stack.rs_tm2_max) == pytest.approx(
        (7.5e-3, 11e-3, 14.5e-3)
    )
    assert (stack.rs_tm1_min, stack.rs_tm1_typ, stack.rs_tm1_max) == pytest.approx(
        (15e-3, 18e-3, 21e-3)
    )
    # RSBLK 37.5, 50 and 62.5 ohm cm
    assert (stack.rho_sub_min, stack.rho_sub_typ, stack.rho_sub_max) == pytest.approx((0.375, 0.5, 0.625))


def test_series_permittivity():
    # 10.79 um at 4.1, nitride 0.04 um at 6.5, fox 0.4 um at 3.95, Trench 0.4 um at 8.85
    series = 10.79 / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 + 0.4 / 8.85
    stack = load_stack()
    assert stack.er_ox == pytest.approx(11.63 / series)
    assert stack.er_ox == pytest.approx(4.177, abs=1e-3)


def test_oxide_below_topmetal1():
    # ox5 to ox1 5.35 um and dummyOx 0.64 um at 4.1, nitride, fox and Trench as above
    stack = load_stack()
    assert stack.t_ox1 == pytest.approx(6.83e-6)
    series = 5.99 / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 + 0.4 / 8.85
    assert stack.er_ox1 == pytest.approx(6.83 / series)


def test_load_is_cached():
    assert load_stack() is load_stack(os.environ["PDK_ROOT"])


def test_rs_tm2_at_85c():
    stack = load_stack()
    # 11 mohm/sq * (1 + 0.0038 * 58) = 11 * 1.2204
    assert stack.rs_tm2_at(85.0) == pytest.approx(0.0134244)
    assert stack.rs_tm2_at(27.0, rtm2=1.318) == pytest.approx(0.0144980)


# KIT ERRORS

def test_empty_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(StackError, match="kit folder not found"):
        load_stack()


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StackError, match="PDK_ROOT"):
        load_stack()


def test_unknown_kit():
    with pytest.raises(StackError, match="nokit"):
        load_stack(pdk="nokit")


# ITF ERRORS

def test_itf_without_topmetal1(itf):
    source, text = itf
    text = edit(text, r"^CONDUCTOR\s+TopMetal1\b.*\n", "")
    with pytest.raises(StackError, match="TopMetal1") as error:
        parse_itf(text, source)
    assert source in str(error.value)


def test_itf_garbled_thickness(itf):
    source, text = itf
    text = edit(text, r"(TopMetal2\s+\{THICKNESS=)3\.0", r"\g<1>3.O")
    with pytest.raises(StackError, match=r"TopMetal2 THICKNESS reads '3\.O'"):
        parse_itf(text, source)


# PROCESS SPECIFICATION ERRORS

def test_spec_without_tc1rstm2(itf, spec):
    source, text = spec
    text = edit(text, r"^.*\sTC1RSTM2\s.*\n", "")
    with pytest.raises(StackError, match="row TC1RSTM2 not found"):
        build_stack(itf[1], text, itf[0], source)


def test_spec_rstm2_below_itf(itf, spec):
    source, text = spec
    text = edit(text, r"(\sRSTM2\s+\S+\s+)7\.5\s+11\s+14\.5", r"\g<1>5.0    8.0   10.0")
    with pytest.raises(StackError, match=r"TopMetal2 RPSQ 11 mohm/sq .* RSTM2 5\.\.10 mohm/sq"):
        build_stack(itf[1], text, itf[0], source)


def test_spec_rsblk_in_wrong_unit(itf, spec):
    source, text = spec
    text = edit(text, r"(\sRSBLK\s+)\S+", r"\g<1>mm")
    with pytest.raises(StackError, match="row RSBLK has unit 'mm', expected ohm cm"):
        build_stack(itf[1], text, itf[0], source)


def test_spec_tiltm2_mismatch(itf, spec):
    source, text = spec
    text = edit(text, r"(\sTILTM2\s+nm\s+)2800", r"\g<1>2500")
    with pytest.raises(StackError, match="2800 nm .* TILTM2 2500 nm"):
        build_stack(itf[1], text, itf[0], source)
