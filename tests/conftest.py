from pathlib import Path

import pytest

from ensub.cli import load_config
from ensub.kit import Kit, read_kit_liberty

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def config():
    return load_config(ROOT / "configs" / "ci.toml")


@pytest.fixture(scope="session")
def kit(config):
    return Kit.from_config(config)


@pytest.fixture(scope="session")
def kit_cells(kit, config):
    header, cells = read_kit_liberty(kit.liberty, config["cells"])
    return header, {cell.name: cell for cell in cells}
