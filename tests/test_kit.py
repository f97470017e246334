import pytest

from dubtank.kit import KitError, drc_rule, drc_rules


def test_rule_by_manual_name():
    assert drc_rule("TM2.a") == 2.0
    assert drc_rule("TM2.bR_w") == 5.0


def test_unknown_rule_fails():
    with pytest.raises(KitError, match="TM9.z"):
        drc_rule("TM9.z")


def test_wrong_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        drc_rule("TM2.a", pdk="nokit")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        drc_rules()


def test_garbled_rule_table_fails(tmp_path, monkeypatch):
    table = tmp_path / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    table.parent.mkdir(parents=True)
    table.write_text('{"drc_rules": {"TM2_a": 2.0,')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no readable drc_rules"):
        drc_rules()


@pytest.mark.parametrize("value", ['"2.0"', "null", "true", "[2.0]"])
def test_rule_that_is_not_a_number_fails(tmp_path, monkeypatch, value):
    table = tmp_path / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    table.parent.mkdir(parents=True)
    table.write_text(f'{{"drc_rules": {{"TM2_a": {value}}}}}')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="rule TM2.a reads .* not a number"):
        drc_rule("TM2.a")
