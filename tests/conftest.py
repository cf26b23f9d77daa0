import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from drystac.cli import config_cells  # noqa: E402

CONFIG = ROOT / "signoff" / "drystac.toml"
BUILD = ROOT / "build"


def listed_cells():
    return config_cells(CONFIG)


def pair_cells():
    return [name for name in listed_cells() if name.startswith("diffpair_")]


def device_cells():
    return [name for name in listed_cells() if name.startswith(("diffpair_", "mos_"))]


def ring_cells():
    return [name for name in listed_cells() if name.startswith("guard_ring_")]


@pytest.fixture(scope="session")
def built():
    """The listed cells as make wrote them; a missing file fails the test that needs it."""
    missing = [name for name in listed_cells() if not (BUILD / "gds" / f"{name}.gds").is_file()]
    if missing:
        pytest.fail(f"build/gds lacks {', '.join(missing[:3])}: run make cells first")
    return BUILD
