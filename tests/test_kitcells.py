import os
import subprocess
import sys
from pathlib import Path

import pytest

from dubtank.kit import KitError
from dubtank.layout.kitcells import kit_device
from dubtank.layout.layers import LAYERS

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("nx", [1, 3])
def test_device_is_the_kits_pcell_under_our_name(nx):
    cell = kit_device("npn13G2", f"q{nx}", Nx=nx)
    assert cell.name == f"q{nx}"
    windows = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == LAYERS["EmWind"]]
    assert len(windows) == nx
    assert not cell.references


def test_unknown_pcell_fails():
    with pytest.raises(KitError, match="has no nosuch"):
        kit_device("nosuch", "x")


def test_missing_kit_fails(tmp_path):
    script = "from dubtank.layout.kitcells import kit_device\nkit_device('npn13G2', 'q', Nx=1)\n"
    environment = dict(os.environ, PYTHONPATH="src", PDK_ROOT=str(tmp_path))
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=60, check=False)
    assert result.returncode != 0
    assert "KitError: kit ihp-sg13g2 is not installed under" in result.stderr


def test_library_loads_beside_a_stale_preprocessor_file(tmp_path):
    # the kit writes SVaricap_code_pre.py into the temporary folder; a folder of that name there blocks a shared one
    (tmp_path / "SVaricap_code_pre.py").mkdir()
    script = "from dubtank.layout.kitcells import kit_device\nprint(kit_device('npn13G2', 'q', Nx=1).name)\n"
    environment = dict(os.environ, PYTHONPATH="src", TMPDIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=60, check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "q\n"


def test_pcell_that_draws_nothing_fails():
    with pytest.raises(KitError, match="drew nothing"):
        kit_device("npn13G2", "qx", Nx="x")
