import os
from pathlib import Path

# one thread for numpy, set before any test module imports it
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import pytest  # noqa: E402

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
