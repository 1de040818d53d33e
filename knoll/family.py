from dataclasses import dataclass

PROCESS = "tt"
TEMPERATURE = 25.0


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
FAMILIES = {
    "shifters": {
        "axes": ("VDDL", "VDDH"),
        "output_axis": "VDDH",
        "cells": ["sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"],
        "corners": [(1.80, 1.80), (1.20, 1.80)],
    },
    "isolation": {
        "axes": ("VPWR",),
        "output_axis": "VPWR",
        "cells": ["sky130_fd_sc_hd__lpflow_inputiso0p_1"],
        "corners": [(1.80,), (1.20,)],
    },
}


def corner(family, volts):
    axes = FAMILIES[family]["axes"]
    if len(volts) != len(axes):
        raise ValueError(f"{family} takes {len(axes)} rail voltages, got {volts}")
    return Corner(family, tuple(zip(axes, (float(v) for v in volts))))


def corners(family):
    return [corner(family, volts) for volts in FAMILIES[family]["corners"]]


def by_name(family, name):
    for candidate in corners(family):
        if candidate.name == name:
            return candidate
    # any pair may be asked for, not only the default build's
    parts = name.split("_")
    volts = [float(part.replace("v", ".")) for part in parts[2:]]
    found = corner(family, volts)
    if found.name != name:
        raise ValueError(f"corner name {name} is not of the form tt_025C_1v20_1v80")
    return found
