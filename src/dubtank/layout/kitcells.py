import json
import math
import os
import sys
import tempfile
from functools import lru_cache
from pathlib import Path

import gdstk
import klayout.db as kdb

from dubtank.kit import KitError, kit_root

LIBRARY = "SG13_dev"


@lru_cache(maxsize=None)
def _pcell_library():
    python = kit_root() / "libs.tech/klayout/python"
    api = python / "pycell4klayout-api/source/python"
    for folder in (python, api):
        if not folder.is_dir():
            raise KitError(f"the kit's PCell library is not installed ({folder} is missing)")
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # The library registers itself with KLayout on import. It writes and deletes fixed file names in the temporary
    # folder while it loads, so builds running at once (signoff's fault copies) need a folder each.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory() as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared
    library = kdb.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitError(f"the kit's PCell library did not register {LIBRARY}")
    return library


@lru_cache(maxsize=None)
def _device_gds(pcell, params):
    library = _pcell_library()
    if pcell not in library.layout().pcell_names():
        raise KitError(f"the kit's PCell library has no {pcell}")
    layout = kdb.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(pcell, LIBRARY, dict(params))
    # A PCell that raises leaves an empty variant behind, and KLayout goes on
    if variant is None or variant.bbox().empty():
        raise KitError(f"the kit's {pcell} PCell drew nothing for {dict(params)}")

    # Flat copy, so the device reaches gdstk as one cell with no library proxy
    flat = kdb.Layout()
    flat.dbu = layout.dbu
    target = flat.create_cell(pcell)
    target.copy_tree(variant)
    target.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "device.gds"
        flat.write(str(path))
        return path.read_bytes()


def kit_device(pcell, name, **params):
    """A kit PCell drawn with params, as a new gdstk cell called name (coordinates in nm)."""
    data = _device_gds(pcell, tuple(sorted(params.items())))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "device.gds")
        Path(path).write_bytes(data)
        cells = gdstk.read_gds(path, unit=1e-9).cells
    if len(cells) != 1:
        raise KitError(f"the kit's {pcell} PCell gave {len(cells)} cells, not one")
    cells[0].name = name
    return cells[0]


def held(lib, name):
    """The cell of that name that the library already holds, or None, so that a device cell's name stays unique."""
    return next((each for each in lib.cells if each.name == name), None) if lib is not None else None


def add_cell(lib, cell, devices):
    """Add a drawn cell to the library with each of its device cells that the library lacks."""
    lib.add(cell)
    names = {each.name for each in lib.cells}
    for device in devices:
        if device.name not in names:
            lib.add(device)
            names.add(device.name)


def tech_value(key, read):
    """One of the PCell library's technology parameters, read by read; a missing or garbled one is a KitError."""
    path = kit_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    params = _tech_params(path)
    try:
        return read(params[key])
    except (KeyError, ValueError, TypeError) as error:
        raise KitError(f"{path}: {key} is missing or unreadable ({error})") from error


@lru_cache(maxsize=None)
def _tech_params(path):
    try:
        params = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"{path}: no readable techParams ({error})") from error
    if not isinstance(params, dict):
        raise KitError(f"{path}: techParams is not a table")
    return params


def size_um(text):
    """A kit size such as '0.96u' or '1m' in um."""
    if not isinstance(text, str):
        raise TypeError(f"{text!r} is not a size with a unit")
    scale = {"m": 1e3, "u": 1.0, "n": 1e-3}
    text = text.strip()
    if text[-1:] in scale:
        value = float(text[:-1]) * scale[text[-1]]
    else:
        value = float(text) * 1e6
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


def whole(value):
    """A kit count such as '100' or 100."""
    if isinstance(value, str) and value.strip().isdigit():
        return int(value)
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{value!r} is not a whole number")
    return value
