import sys
from pathlib import Path

import pytest

# a copy of the project, as a planted fault makes, must import its own knoll
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from knoll import cell as cell_module, kit


@pytest.fixture(scope="module")
def header():
    return kit.read_header()


@pytest.fixture(scope="module")
def isolation():
    return cell_module.load("sky130_fd_sc_hd__lpflow_inputiso0p_1")
