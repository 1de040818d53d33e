import re
from dataclasses import dataclass

PROCESS = "tt"
TEMPERATURE = 25.0
NAME_FORMAT = "tt_025C_1v20_1v80"
# slack on range ends, far below the 10 mV of a corner name
TOLERANCE = 1e-9


class FamilyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    family: str
    supply: tuple  # ((axis, volts), ...) in the family's axis order
    process: str = PROCESS
    temperature: float = TEMPERATURE

    @property
    def volts(self):
        return dict(self.supply)

    @property
    def name(self):
        rails = "_".join(f"{volts:.2f}".replace(".", "v") for _, volts in self.supply)
        return f"{self.process}_{int(round(self.temperature)):03d}C_{rails}"

    @property
    def output_axis(self):
        return FAMILIES[self.family]["output_axis"]

    @property
    def nominal_voltage(self):
        return self.volts[self.output_axis]


# the default build; held-out pairs and the remaining families stand in signoff/pending
# the first of "corners" is the pair that the PDK ships, where the kit-median gate judges
# ranges in volts; each pair of "order" holds its first axis at most its second
FAMILIES = {
    "shifters": {
        "axes": ("VDDL", "VDDH"),
        "ranges": {"VDDL": (1.20, 1.80), "VDDH": (1.60, 1.95)},
        "order": [("VDDL", "VDDH")],
        "output_axis": "VDDH",
        "cells": ["sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"],
        "corners": [(1.80, 1.80), (1.20, 1.80)],
        "convergence": [(1.80, 1.80), (1.20, 1.80)],
    },
    "isolation": {
        "axes": ("VPWR",),
        "ranges": {"VPWR": (1.20, 1.95)},
        "order": [],
        "output_axis": "VPWR",
        "cells": ["sky130_fd_sc_hd__lpflow_inputiso0p_1", "sky130_fd_sc_hd__lpflow_inputiso1n_1",
                  "sky130_fd_sc_hd__lpflow_isobufsrc_8"],
        "corners": [(1.80,), (1.20,)],
        "convergence": [(1.80,), (1.20,)],
    },
}


# families whose lattices and held-out pairs are checked, but whose cells are not built yet
PLANNED = {
    "shifters_hl": {
        "axes": ("VPWRIN", "VPWR"),
        "ranges": {"VPWRIN": (1.20, 1.95), "VPWR": (1.20, 1.95)},
        "order": [("VPWR", "VPWRIN")],
        "output_axis": "VPWR",
    },
    "kapwr": {
        "axes": ("VPWR", "KAPWR"),
        "ranges": {"VPWR": (1.60, 1.95), "KAPWR": (1.20, 1.95)},
        "order": [("KAPWR", "VPWR")],
        "output_axis": "VPWR",
    },
}


def get(family):
    if family not in FAMILIES:
        raise FamilyError(f"unknown family {family}; the families are {', '.join(sorted(FAMILIES))}")
    return FAMILIES[family]


def supply(family):
    """Axes, ranges and order of a built or planned family."""
    if family in FAMILIES:
        return FAMILIES[family]
    if family in PLANNED:
        return PLANNED[family]
    known = sorted(FAMILIES) + sorted(PLANNED)
    raise FamilyError(f"unknown family {family}; the families are {', '.join(known)}")


def ranges(family):
    """What a corner of the family may be, in words, for messages and documents."""
    entry = supply(family)
    parts = [f"{axis} {low:.2f} to {high:.2f} V" for axis, (low, high) in entry["ranges"].items()]
    parts += [f"{low} at most {high}" for low, high in entry["order"]]
    return ", ".join(parts)


def check(family, point):
    """Refuse a supply point outside the family's range or order."""
    entry = supply(family)
    volts = dict(point)
    for axis, (low, high) in entry["ranges"].items():
        if not low - TOLERANCE <= volts[axis] <= high + TOLERANCE:
            raise FamilyError(f"{family}: {axis} {volts[axis]:.2f} V lies outside {ranges(family)}")
    for low, high in entry["order"]:
        if volts[low] > volts[high] + TOLERANCE:
            raise FamilyError(f"{family}: {low} {volts[low]:.2f} V lies above {high} "
                              f"{volts[high]:.2f} V, where {ranges(family)}")


def corner(family, volts):
    axes = get(family)["axes"]
    if len(volts) != len(axes):
        raise FamilyError(f"{family} takes {len(axes)} rail voltage(s) ({', '.join(axes)}), "
                          f"not {len(volts)}")
    point = tuple(zip(axes, (float(v) for v in volts)))
    check(family, point)
    return Corner(family, point)


def corners(family):
    return [corner(family, volts) for volts in get(family)["corners"]]


def kit_corner(family):
    """The PDK's own pair, the first default corner of the family."""
    return corners(family)[0]


def convergence_corners(family):
    """The PDK's own pair and the 1.20 V low rail, where step convergence is run by default."""
    return [corner(family, volts) for volts in get(family)["convergence"]]


def rails_of(name):
    """Rail voltages of a corner name of the form tt_025C_1v20_1v80."""
    match = re.fullmatch(r"([a-z]+)_(\d{3})C((?:_\dv\d\d)+)", name)
    if not match:
        raise FamilyError(f"corner name {name} is not of the form {NAME_FORMAT} "
                          f"(process, temperature, then each rail in volts)")
    process, temperature, rails = match.groups()
    if process != PROCESS or int(temperature) != TEMPERATURE:
        raise FamilyError(f"corner {name}: only {PROCESS} at {TEMPERATURE:.0f} C is characterised "
                          f"in this release")
    return tuple(float(part.replace("v", ".")) for part in rails[1:].split("_"))


def by_name(family, name):
    """Any pair may be asked for, not only the default build's, within the family's range."""
    volts = rails_of(name)
    axes = get(family)["axes"]
    if len(volts) != len(axes):
        raise FamilyError(f"corner {name} gives {len(volts)} rail voltage(s) where {family} takes "
                          f"{len(axes)} ({', '.join(axes)})")
    return corner(family, volts)


def families_of(name):
    """Families whose corners a name can give: those with as many axes as it has rails."""
    count = len(rails_of(name))
    found = [family for family, entry in FAMILIES.items() if len(entry["axes"]) == count]
    if not found:
        raise FamilyError(f"corner {name} gives {count} rail voltages; "
                          + "; ".join(f"{family} takes {len(entry['axes'])}"
                                      for family, entry in FAMILIES.items()))
    return found
