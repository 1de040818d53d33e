import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import ParserError, parse_liberty
from liberty.types import EscapedString

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

TIME_SCALES = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAPACITANCE_SCALES = {"ff": 1e-15, "pf": 1e-12}
UNIT_SUFFIXES = {
    "voltage_unit": ("mV", "V"),
    "current_unit": ("uA", "mA", "A"),
    "leakage_power_unit": ("pW", "nW", "uW", "mW", "W"),
    "pulling_resistance_unit": ("ohm", "kohm"),
}

NUMBER = r"[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"

# strings and comments are matched whole so their braces are never counted
TOKENS = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]|\bcell\s*\(', re.S)

texts = {}
indices = {}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Header:
    time_unit: str
    time_scale: float
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple
    capacitance_scale: float
    thresholds: dict
    slew_derate: float
    driver_waveform: dict
    driver_model: str | None


def voltage_scale(header):
    """Volts in one voltage_unit."""
    match = re.fullmatch(rf"\s*({NUMBER})\s*(mV|V)\s*", header.voltage_unit)
    if not match:
        raise KitError(f"voltage_unit {header.voltage_unit!r} is not a number followed by mV or V")
    return float(match.group(1)) * (1e-3 if match.group(2) == "mV" else 1.0)


def leakage_scale(header):
    """Watts in one leakage_power_unit."""
    match = re.fullmatch(rf"\s*({NUMBER})\s*(pW|nW|uW|mW|W)\s*", header.leakage_power_unit)
    if not match:
        raise KitError(f"leakage_power_unit {header.leakage_power_unit!r} is not a number followed by "
                       f"pW, nW, uW, mW or W")
    prefixes = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}
    return float(match.group(1)) * prefixes[match.group(2)]


def femtojoules(header):
    """fJ in one library energy unit, capacitive_load_unit times voltage_unit squared."""
    return header.capacitance_scale * voltage_scale(header) ** 2 / 1e-15


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise KitError(f"{kit}: PDK folder not found (check PDK_ROOT)")
    return kit


def liberty_path(corner="tt_025C_1v80"):
    path = pdk_root() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner}.lib"
    if not path.is_file():
        raise KitError(f"{path}: no {LIBRARY} library for corner {corner}")
    return path


def lef_path():
    path = pdk_root() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    if not path.is_file():
        raise KitError(f"{path}: cell LEF not found")
    return path


def read_text(path):
    path = Path(path)
    if path not in texts:
        try:
            texts[path] = path.read_text(encoding="utf-8", errors="replace")
        except OSError as error:
            raise KitError(f"{path}: cannot be read ({error.strerror or error})") from error
    return texts[path]


def parse(path, text, what):
    try:
        return parse_liberty(text)
    except (ParserError, AssertionError, ValueError) as error:
        raise KitError(f"{path}: {what} cannot be parsed ({error})") from error


def plain(value):
    if isinstance(value, EscapedString):
        return value.value
    return value


def header_text(path, text):
    depth = 0
    for match in TOKENS.finditer(text):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return text[:match.end()]
        elif token.startswith("cell"):
            if depth != 1:
                raise KitError(f"{path}: first cell group sits at brace depth {depth}, "
                               "so the library header braces are unbalanced")
            return text[:match.start()] + "}\n"
    return text


def required(path, group, name, what="library header"):
    values = group.get_attributes(name)
    if not values:
        raise KitError(f"{path}: {what} has no {name}")
    if len(values) > 1:
        raise KitError(f"{path}: {what} has {len(values)} {name} attributes")
    return plain(values[0])


def number(path, group, name):
    value = required(path, group, name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{path}: {name} is not a number ({value!r})")
    return float(value)


def unit(path, group, name, suffixes):
    value = required(path, group, name)
    match = re.fullmatch(rf"\s*({NUMBER})\s*([A-Za-z]+)\s*", str(value))
    if not match or match.group(2) not in suffixes:
        raise KitError(f"{path}: {name} {value!r} is not a number followed by "
                       f"{'/'.join(suffixes)}")
    return str(value).strip(), float(match.group(1)), match.group(2)


def vector(path, group, name, what):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise KitError(f"{path}: {what} has {len(values) or 'no'} {name}")
    text = ",".join(str(plain(item)) for item in values[0])
    try:
        return [float(item) for item in text.replace("\\", " ").split(",")]
    except ValueError as error:
        raise KitError(f"{path}: {what} {name} is not a list of numbers") from error


def table(path, group, what):
    rows = group.get_attributes("values")
    if len(rows) != 1:
        raise KitError(f"{path}: {what} has {len(rows) or 'no'} values")
    try:
        return [[float(item) for item in str(plain(row)).split(",")] for row in rows[0]]
    except ValueError as error:
        raise KitError(f"{path}: {what} values are not numbers") from error


def driver_waveform(path, library):
    groups = library.get_groups("normalized_driver_waveform")
    if len(groups) != 1:
        raise KitError(f"{path}: library header has {len(groups) or 'no'} "
                       "normalized_driver_waveform groups, expected one")
    group = groups[0]
    if len(group.args) != 1:
        raise KitError(f"{path}: normalized_driver_waveform names no template")
    template = str(plain(group.args[0]))
    what = f"normalized_driver_waveform ({template})"

    # a waveform without driver_waveform_name is the library default
    name = group.get_attribute("driver_waveform_name")
    index_1 = vector(path, group, "index_1", what)
    index_2 = vector(path, group, "index_2", what)
    values = table(path, group, what)
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise KitError(f"{path}: {what} values are not {len(index_1)} by {len(index_2)}")

    templates = [g for g in library.get_groups("lu_table_template")
                 if [str(plain(arg)) for arg in g.args] == [template]]
    if len(templates) != 1:
        raise KitError(f"{path}: library header has {len(templates) or 'no'} "
                       f"lu_table_template ({template})")
    template_group = {}
    for attribute in templates[0].attributes:
        if attribute.name.startswith("index_"):
            template_group[attribute.name] = vector(
                path, templates[0], attribute.name, f"lu_table_template ({template})")
        else:
            template_group[attribute.name] = plain(attribute.value)
    for variable in ("variable_1", "variable_2"):
        if variable not in template_group:
            raise KitError(f"{path}: lu_table_template ({template}) has no {variable}")

    return {
        "template": template,
        "name": None if name is None else str(plain(name)),
        "index_1": index_1,
        "index_2": index_2,
        "values": values,
        "template_group": template_group,
    }


def read_header(path=None):
    path = Path(path) if path is not None else liberty_path()
    text = read_text(path)
    library = parse(path, header_text(path, text), "library header")
    if library.group_name != "library":
        raise KitError(f"{path}: top group is {library.group_name}, not library")

    time_unit, time_value, time_suffix = unit(path, library, "time_unit", tuple(TIME_SCALES))
    units = {name: unit(path, library, name, suffixes)[0]
             for name, suffixes in UNIT_SUFFIXES.items()}

    load = required(path, library, "capacitive_load_unit")
    load = [plain(item) for item in load] if isinstance(load, list) else [load]
    if (len(load) != 2 or isinstance(load[0], bool) or not isinstance(load[0], (int, float))
            or str(load[1]).lower() not in CAPACITANCE_SCALES):
        raise KitError(f"{path}: capacitive_load_unit {load!r} is not (number, ff|pf)")
    load_value, load_suffix = float(load[0]), str(load[1]).lower()

    thresholds = {name: number(path, library, name) for name in THRESHOLDS}
    for name, value in thresholds.items():
        if not 0.0 < value < 100.0:
            raise KitError(f"{path}: {name} {value} is outside 0 to 100 percent")

    model = library.get_attribute("driver_model")

    return Header(
        time_unit=time_unit,
        time_scale=time_value * TIME_SCALES[time_suffix],
        capacitive_load_unit=(load_value, load_suffix),
        capacitance_scale=load_value * CAPACITANCE_SCALES[load_suffix],
        thresholds=thresholds,
        slew_derate=number(path, library, "slew_derate_from_library"),
        driver_waveform=driver_waveform(path, library),
        driver_model=None if model is None else str(plain(model)),
        **units,
    )


def cell_text(path, text, cell):
    pattern = rf'^[ \t]*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{'
    matches = list(re.finditer(pattern, text, re.M))
    if not matches:
        raise KitError(f"{path}: no cell {cell}")
    if len(matches) > 1:
        raise KitError(f"{path}: cell {cell} is defined {len(matches)} times")

    start = matches[0].start()
    depth = 0
    for match in TOKENS.finditer(text, matches[0].end() - 1):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return text[start:match.end()]
    raise KitError(f"{path}: cell {cell} group is not closed")


def read_indices(cell, path=None):
    """Slew and load indices of a cell's delay tables, read once per library and cell."""
    path = Path(path) if path is not None else liberty_path()
    if (path, cell) not in indices:
        indices[(path, cell)] = _read_indices(cell, path)
    # fresh lists each time, so that a caller's edit never reaches the next caller
    slews, loads = indices[(path, cell)]
    return list(slews), list(loads)


def _read_indices(cell, path):
    text = read_text(path)
    wrapper = "library (x) {\n" + cell_text(path, text, cell) + "\n}\n"
    group = parse(path, wrapper, f"cell {cell}").get_group("cell")

    found = None
    for pin in group.get_groups("pin"):
        if plain(pin.get_attribute("direction")) != "output":
            continue
        pin_name = ",".join(str(plain(arg)) for arg in pin.args)
        for timing in pin.get_groups("timing"):
            related = plain(timing.get_attribute("related_pin"))
            for kind in DELAY_TABLES:
                for delay in timing.get_groups(kind):
                    what = f"cell {cell} pin {pin_name} {kind} from {related}"
                    indices = (vector(path, delay, "index_1", what),
                               vector(path, delay, "index_2", what))
                    if found is None:
                        found = indices
                        continue
                    for ours, first in zip(indices, found):
                        if len(ours) != len(first) or not np.allclose(ours, first, rtol=1e-6, atol=0.0):
                            raise KitError(f"{path}: {what} indices differ from the cell's "
                                           "other delay tables")

    if found is None:
        raise KitError(f"{path}: cell {cell} has no delay table")
    return found


def cell_area(cell, path=None):
    path = Path(path) if path is not None else lef_path()
    text = read_text(path)
    begin = re.search(rf"^[ \t]*MACRO[ \t]+{re.escape(cell)}[ \t]*$", text, re.M)
    if not begin:
        raise KitError(f"{path}: no MACRO {cell}")
    end = re.compile(rf"^[ \t]*END[ \t]+{re.escape(cell)}[ \t]*$", re.M).search(text, begin.end())
    if not end:
        raise KitError(f"{path}: MACRO {cell} has no END")

    size = re.search(rf"^[ \t]*SIZE[ \t]+({NUMBER})[ \t]+BY[ \t]+({NUMBER})[ \t]*;",
                     text[begin.end():end.start()], re.M)
    if not size:
        raise KitError(f"{path}: MACRO {cell} has no readable SIZE")

    # lef sizes are on a 1 nm grid, so rounding drops only float noise
    return round(float(size.group(1)) * float(size.group(2)), 6)
