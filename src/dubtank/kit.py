import json
import os
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(ValueError):
    pass


def kit_root(pdk=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    if pdk != KIT:
        raise KitError(f"kit {pdk!r} is not supported; only {KIT} is")
    path = Path(root) / pdk
    if not path.is_dir():
        raise KitError(f"kit {pdk} is not installed under {root}")
    return path


def drc_rules(pdk=KIT):
    return _read_rules(kit_root(pdk) / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")


@lru_cache(maxsize=None)
def _read_rules(path):
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"{path}: no readable drc_rules ({error})") from error
    return rules


def drc_rule(name, pdk=KIT):
    """A rule value in um, by its name in the kit's manual (TM2.a, TV2.b)."""
    key = name.replace(".", "_")
    rules = drc_rules(pdk)
    if key not in rules:
        raise KitError(f"rule {name} is not in the kit's rule table")
    value = rules[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"rule {name} reads {value!r} in the kit's rule table, not a number")
    return float(value)
