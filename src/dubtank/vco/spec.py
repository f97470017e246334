import tomllib
from dataclasses import dataclass
from pathlib import Path

from dubtank.inductor.geometry import SHAPES
from dubtank.inductor.optimize import Range, Sweep, Target
from dubtank.inductor.yue import positive_number

SPEC_FILE = Path(__file__).resolve().parents[3] / "specs" / "vco_core.toml"
TANK_NUMBERS = {"l0_h": "l0", "f_hz": "f", "d_out_max_um": "d_out_max", "srf_ratio": "srf_ratio"}
TANK_RANGES = ("n", "w_um", "s_um")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class TankTarget:
    target: Target
    sweep: Sweep
    shape: str


def _positive(path, key, value):
    if not positive_number(value):
        raise SpecError(f"{path}: tank.{key} must be a positive number, reads {value!r}")
    return float(value)


def load_tank_target(path=SPEC_FILE):
    """The [tank] table of the VCO targets as the optimiser's target, sweep and shape."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{path}: cannot read the VCO targets ({error})") from error
    tank = table.get("tank")
    if not isinstance(tank, dict):
        raise SpecError(f"{path}: table [tank] is missing")

    numbers = {name: _positive(path, key, tank.get(key)) for key, name in TANK_NUMBERS.items()}
    ranges = []
    for key in TANK_RANGES:
        value = tank.get(key)
        if not isinstance(value, list) or len(value) != 3:
            raise SpecError(f"{path}: tank.{key} must be [low, high, step], reads {value!r}")
        ranges.append(Range(*(_positive(path, key, item) for item in value)))
    shape = tank.get("shape")
    if shape not in SHAPES:
        raise SpecError(f"{path}: tank.shape must be one of {', '.join(SHAPES)}, reads {shape!r}")
    return TankTarget(Target(**numbers), Sweep(*ranges), shape)
