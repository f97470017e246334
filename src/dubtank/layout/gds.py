from pathlib import Path

import klayout.db as kdb

HEADER = b"\x00\x06\x00\x02"
DBU_UM = 0.001


def load(path, error=ValueError):
    """A GDS with one top cell in 1 nm units, as a KLayout layout and its top cell; anything else raises error."""
    path = Path(path)
    try:
        with path.open("rb") as stream:
            header = stream.read(len(HEADER))
    except OSError as exc:
        raise error(f"{path}: cannot be opened ({exc.strerror or exc})") from exc
    if header != HEADER:
        raise error(f"{path}: not a GDS stream (no HEADER record at the start)")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        reason = " ".join(str(exc).split()).removesuffix(" in Layout.read")
        raise error(f"{path}: cannot be read as GDS ({reason})") from exc
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path}: expected exactly one top cell, found {len(tops)}")
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise error(f"{path}: database unit {layout.dbu:g} um, expected {DBU_UM:g} um")
    return layout, tops[0]
