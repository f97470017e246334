import importlib.util
from pathlib import Path

import pytest

from dubtank import gallery
from dubtank.inductor.yue import load_substrate
from dubtank.stack import load_stack


@pytest.fixture(scope="session")
def stack():
    return load_stack()


@pytest.fixture(scope="session")
def substrate(stack):
    return load_substrate(stack)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every gallery cell's GDS and schematic, built once for the tests that only read them."""
    out = tmp_path_factory.mktemp("gallery")
    gallery.build(out)
    return out


def load_bench(name):
    """A script of benches/ as a module, since benches/ is not a package."""
    return _load_script(Path(__file__).resolve().parents[1] / "benches" / f"{name}.py", f"bench_{name}")


def load_case(name):
    """A generator script of tests/cases/ as a module."""
    return _load_script(Path(__file__).resolve().parent / "cases" / f"{name}.py", f"case_{name}")


def _load_script(path, module_name):
    spec = importlib.util.spec_from_file_location(module_name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
