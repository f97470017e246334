import importlib.util
from pathlib import Path

import pytest

from dubtank.inductor.yue import load_substrate
from dubtank.stack import load_stack


@pytest.fixture(scope="session")
def stack():
    return load_stack()


@pytest.fixture(scope="session")
def substrate(stack):
    return load_substrate(stack)


def load_bench(name):
    """A script of benches/ as a module, since benches/ is not a package."""
    path = Path(__file__).resolve().parents[1] / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
