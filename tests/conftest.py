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


# smooth synthetic energies (pJ) for training results that test other quantities

def energy(quantity, slew, load, volts):
    rail = volts[-1]
    base = 0.004 + 0.002 * slew + 0.01 * load
    return (1.0 if quantity.startswith("rise") else 1.3) * base * rail ** 2


def toggles(cell, pairs):
    """Input-pin energy rows as train.save writes them, at the kit's slews at every pair."""
    from knoll import toggle
    entries = []
    for pin, state in cell.toggles():
        for index, volts in enumerate(pairs):
            for slew in toggle.training_slews(cell):
                entry = {"pin": pin, "when": toggle.when_string(state), "pair": index,
                         "supply": dict(zip(cell.axes, volts)), "slew": slew}
                entry.update({quantity: 0.5 * energy(quantity, slew, 0.0, volts)
                              for quantity in toggle.quantities(cell)})
                entry["cpu_s"] = 0.5
                entries.append(entry)
    return entries


def leakage(cell, pairs):
    """Leakage rows as train.save writes them, every state at every pair, signed currents in A."""
    from knoll import leakage as leakage_module, toggle
    entries = []
    for index, volts in enumerate(pairs):
        for number, state in enumerate(leakage_module.states(cell)):
            entry = {"pair": index, "supply": dict(zip(cell.axes, volts)), "when": toggle.when_string(state)}
            for offset, rail in enumerate(cell.power_rails()):
                entry[rail] = (1.0 + number + 0.5 * offset) * 1e-12 * volts[-1] ** 3
            entries.append(entry)
    return entries
