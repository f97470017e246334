import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from dubtank.kit import KIT, kit_root
from dubtank.stack import NUMBER

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# ngspice drops a line it cannot read with only a warning and goes on, so that counts as an error too
ERROR = re.compile(r"^\s*(?:Error|ERROR)\b|\berror:|\bignored!", re.IGNORECASE)
RUN_LIMIT_S = 600  # hung runs only; every bench ends by its step count


class SimError(RuntimeError):
    pass


def read_figures(text, names, source):
    """The values printed as 'name = number' for each of names; a missing, garbled or repeated one is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, token = match.groups()
        if not NUMBER.fullmatch(token) or not math.isfinite(float(token)):
            raise SimError(f"{source}: {name} reads {token!r}, which is not a finite number")
        if name in found:
            raise SimError(f"{source}: {name} is printed more than once")
        found[name] = float(token)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"{source}: no value for {', '.join(missing)}")
    return found


def run_deck(deck, folder):
    """Run one ngspice deck in its own folder with the kit's .spiceinit and one thread; returns its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not installed")
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=RUN_LIMIT_S, check=False)
    except subprocess.TimeoutExpired as error:
        raise SimError(f"{folder / 'run.sp'}: ngspice did not end within {RUN_LIMIT_S} s") from error

    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SimError(f"{folder / 'run.sp'}: ngspice exited with code {result.returncode}; see run.log")
    errors = [line for line in output.splitlines() if ERROR.search(line)]
    if errors:
        raise SimError(f"{folder / 'run.sp'}: {errors[0].strip()}")
    return output
