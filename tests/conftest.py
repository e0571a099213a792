import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"


@pytest.fixture(scope="session")
def kit_stack():
    from elltank import stack
    return stack.read()


@pytest.fixture(scope="session")
def tank_geometry():
    from elltank import tank
    geometry, _ = tank.read_params(ROOT / "design" / "tank" / "params.toml")
    return geometry


def built(path):
    """A view that `make` writes; the tests need it and never build it themselves."""
    path = BUILD / path
    if not path.exists():
        pytest.fail(f"{path} is missing: run `make` first")
    return path


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)
