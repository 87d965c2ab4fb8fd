import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

SIZING = ROOT / "designs" / "adc10" / "sizing.toml"
NETLIST = ROOT / "build" / "cells" / "ota.spice"
MDAC_NETLIST = ROOT / "build" / "cells" / "mdac.spice"
HDL_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"


@pytest.fixture(scope="session")
def netlist_path():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make views first")
    return NETLIST


@pytest.fixture(scope="session")
def mdac_netlist_path():
    if not MDAC_NETLIST.is_file():
        pytest.fail(f"{MDAC_NETLIST} is missing: run make views first")
    return MDAC_NETLIST


@pytest.fixture(scope="session")
def hdl_python():
    if not HDL_PYTHON.is_file():
        pytest.fail(f"{HDL_PYTHON} is missing: run make views first")
    return HDL_PYTHON
