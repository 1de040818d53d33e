import csv
import io
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from liberty.parser import ParserError, parse_liberty

from . import batch, converge, decks, design, direct, family, files, kit, leakage, left_out, liberty
from . import netlist, table, toggle
from . import cell as cell_module
from .cell import ROOT

REPORT = ROOT / "build" / "report" / "proof.csv"
# the edge points lie this share of the first interval in from the first index value
EDGE_SHARE = 0.1
# a point this near an index value, relative to it, counts as on the grid
ON_GRID = 1e-6
CAPACITANCE_PCT = 5.0
CAPACITANCE_FF = 0.1
LEAKAGE_PCT = 5.0
LEAKAGE_PA = 50.0
# cell_leakage_power and the leakage_power values are written to ten decimals
LEAKAGE_ROUNDING = 1e-9
PS = 1e-12
FF = 1e-15
PA = 1e-12
EDGES = ("rise", "fall")
CAPACITANCES = ("rise_capacitance", "fall_capacitance")
FIELDS = ("family", "cell", "arc", "class", "corner", "quantity", "kind", "slew_ns", "load_pf",
          "direct", "table", "error", "bound", "share", "verdict")
NUMBERS = ("slew_ns", "load_pf", "direct", "table", "error", "bound", "share")
VERDICTS = ("ok", "MISS")
UNITS = {"timing": "ps", "capacitance": "fF", "energy": "fJ", "leakage": "pA"}
LEAKAGE_KIND = "state"


class ProofError(Exception):
    pass


@dataclass
class ArcProof:
    family: str
    corner: family.Corner
    cell: cell_module.Cell
    arc: cell_module.Arc
    tables: dict  # quantity: (index_1, index_2, values), in library units, timing and energy
    points: list  # (kind, slew, load), in library units


@dataclass
class PinProof:
    family: str
    corner: family.Corner
    cell: cell_module.Cell
    written: dict  # pin: {"rise": capacitance, "fall": capacitance}, in library units


@dataclass
class ToggleProof:
    family: str
    corner: family.Corner
    cell: cell_module.Cell
    pin: str
    state: dict = field(default_factory=dict)  # other inputs: level
    tables: dict = field(default_factory=dict)  # quantity: (index_1, values), in library units
    points: list = field(default_factory=list)  # (kind, slew), in library units


@dataclass
class LeakageProof:
    family: str
    corner: family.Corner
    cell: cell_module.Cell
    currents: dict  # when: {power rail: current in A}, from the written leakage_power


# proof points

def _on_grid(value, axis):
    return any(abs(value - index) <= ON_GRID * abs(index) for index in axis)


def _check_axis(axis, name):
    if len(axis) < 2:
        raise ProofError(f"{name} {axis} needs two values")
    if axis[0] <= 0 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise ProofError(f"{name} {axis} is not positive and strictly increasing")


def inset(axis):
    """A tenth of the first interval in from the first index value, on a log scale."""
    return math.exp(math.log(axis[0]) + EDGE_SHARE * (math.log(axis[1]) - math.log(axis[0])))


def _middle(axis, last):
    pair = axis[-2:] if last else axis[:2]
    return 0.5 * (pair[0] + pair[1])


def points(kit_1, kit_2, index_1, index_2):
    """(kind, slew, load) of one arc at one corner: the centre of every cell of the kit's index,
    a tenth in from the first slew and from the first load at every centre of the other axis, and
    the last slew interval, last load interval and last cell of the written index (index_1, index_2)."""
    for axis, name in ((kit_1, "kit index_1"), (kit_2, "kit index_2"), (index_1, "index_1"),
                       (index_2, "index_2")):
        _check_axis(axis, name)
    found = [("centre", slew, load) for slew in table.centres(kit_1)
             for load in table.centres(kit_2)]
    found += [("first_slew", inset(kit_1), load) for load in table.centres(kit_2)]
    found += [("first_load", slew, inset(kit_2)) for slew in table.centres(kit_1)]
    found += [("last_slew", _middle(index_1, True), _middle(index_2, False)),
              ("last_load", _middle(index_1, False), _middle(index_2, True)),
              ("last_cell", _middle(index_1, True), _middle(index_2, True))]

    for kind, slew, load in found:
        if _on_grid(slew, index_1) or _on_grid(load, index_2):
            raise ProofError(f"{kind} point at slew {slew:g}, load {load:g} lies on the written grid")
        if not (index_1[0] < slew < index_1[-1] and index_2[0] < load < index_2[-1]):
            raise ProofError(f"{kind} point at slew {slew:g}, load {load:g} lies outside the written grid")
    return found


def slew_points(kit_1, index_1):
    """(kind, slew) of one toggled input at one corner: the centre of every interval of the kit's
    slew index and a tenth in from its first slew, each off the written index."""
    _check_axis(kit_1, "kit index_1")
    _check_axis(index_1, "index_1")
    found = [("centre", slew) for slew in table.centres(kit_1)] + [("first_slew", inset(kit_1))]
    for kind, slew in found:
        if _on_grid(slew, index_1) or not index_1[0] < slew < index_1[-1]:
            raise ProofError(f"{kind} point at slew {slew:g} lies on or outside the written index")
    return found


# verdicts

def judge(direct_ps, table_ps):
    """(error, bound, share of the bound, within) of a delay or transition, in ps."""
    error = abs(table_ps - direct_ps)
    limit = table.bound(direct_ps)
    return error, limit, error / limit, error <= limit


def judge_capacitance(direct_ff, table_ff):
    """(error, bound, share of the bound, within) of a pin capacitance, in fF."""
    error = abs(table_ff - direct_ff)
    limit = max(CAPACITANCE_PCT / 100.0 * abs(direct_ff), CAPACITANCE_FF)
    return error, limit, error / limit, error <= limit


def judge_energy(direct_fj, table_fj):
    """(error, bound, share of the bound, within) of an internal energy, in fJ.

    Energies are compared with their sign, because a rail can return charge on an edge."""
    error = abs(table_fj - direct_fj)
    limit = table.energy_bound(direct_fj)
    return error, limit, error / limit, error <= limit


def judge_leakage(direct_pa, table_pa):
    """(error, bound, share of the bound, within) of a state's leakage current on one rail, in pA.

    Currents are compared with their sign, because a rail can take current in as well as deliver it."""
    error = abs(table_pa - direct_pa)
    limit = max(LEAKAGE_PCT / 100.0 * abs(direct_pa), LEAKAGE_PA)
    return error, limit, error / limit, error <= limit


def worst(lines):
    """The line that takes the largest share of its bound."""
    if not lines:
        raise ProofError("no proof lines to compare")
    return max(lines, key=lambda line: float(line["share"]))


# written libraries

def read_library(path, header, remedy=""):
    """The parsed library, once its time and load units are the kit's."""
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"library {path} not found" + (f"; {remedy}" if remedy else ""))
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ProofError(f"library {path} cannot be read ({error})") from None
    try:
        library = parse_liberty(text)
    except (ParserError, AssertionError, ValueError) as error:
        reason = " ".join(str(error).split())
        raise ProofError(f"library {path} does not parse ({reason})") from None
    if library.group_name != "library":
        raise ProofError(f"library {path}: top group is {library.group_name}, not library")

    try:
        _, value, suffix = kit.unit(path, library, "time_unit", tuple(kit.TIME_SCALES))
    except kit.KitError as error:
        raise ProofError(f"library {error}") from None
    load = library.get_attribute("capacitive_load_unit")
    load = [kit.plain(item) for item in load] if isinstance(load, list) else [load]
    try:
        capacitance_scale = float(load[0]) * kit.CAPACITANCE_SCALES[str(load[1]).lower()]
    except (IndexError, KeyError, TypeError, ValueError):
        raise ProofError(f"library {path}: capacitive_load_unit {load!r} is not (number, ff|pf)") from None
    if not (math.isclose(value * kit.TIME_SCALES[suffix], header.time_scale)
            and math.isclose(capacitance_scale, header.capacitance_scale)):
        raise ProofError(f"library {path}: units {value:g}{suffix} and {float(load[0]):g} {load[1]} "
                         f"are not the kit's {header.time_unit} and "
                         f"{header.capacitive_load_unit[0]:g} {header.capacitive_load_unit[1]}, "
                         f"in which the direct runs are made")
    return library


def check_voltage_unit(path, library, header):
    """A library's energies are in capacitive_load_unit times voltage_unit squared, so its voltage
    unit must be the kit's, in which the direct energies are made."""
    try:
        _, value, suffix = kit.unit(path, library, "voltage_unit", kit.UNIT_SUFFIXES["voltage_unit"])
    except kit.KitError as error:
        raise ProofError(f"library {error}") from None
    volts = value * (1e-3 if suffix == "mV" else 1.0)
    if not math.isclose(volts, kit.voltage_scale(header)):
        raise ProofError(f"library {path}: voltage_unit {value:g}{suffix} is not the kit's "
                         f"{header.voltage_unit}, in which the direct energies are made")


def _named(groups, name):
    return [group for group in groups if [str(kit.plain(arg)) for arg in group.args] == [name]]


def cell_group(path, library, name):
    found = _named(library.get_groups("cell"), name)
    if len(found) != 1:
        raise ProofError(f"library {path}: {'no cell' if not found else f'{len(found)} cells'} {name}")
    return found[0]


def _pin_group(path, group, cell_name, pin_name):
    found = _named(group.get_groups("pin"), pin_name)
    if len(found) != 1:
        raise ProofError(f"library {path}: cell {cell_name} has "
                         f"{'no pin' if not found else f'{len(found)} pins'} {pin_name}")
    return found[0]


def _when(group):
    value = group.get_attribute("when")
    return "" if value is None else "".join(str(kit.plain(value)).split())


def _text(group, name):
    value = group.get_attribute(name)
    return "" if value is None else str(kit.plain(value))


def _one(path, group, name, what):
    groups = group.get_groups(name)
    if len(groups) != 1:
        raise ProofError(f"library {path}: {what} has {len(groups) or 'no'} {name}")
    return groups[0]


def _grid_table(path, group, where):
    """(index_1, index_2, values) of a slew by load table."""
    try:
        index_1 = kit.vector(path, group, "index_1", where)
        index_2 = kit.vector(path, group, "index_2", where)
        values = kit.table(path, group, where)
    except kit.KitError as error:
        raise ProofError(f"library {error}") from None
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ProofError(f"library {path}: {where} values are not {len(index_1)} by {len(index_2)}")
    return index_1, index_2, values


def _slew_table(path, group, where):
    """(index_1, values) of a table in slew alone."""
    if group.get_attributes("index_2"):
        raise ProofError(f"library {path}: {where} has an index_2, where a table in slew alone belongs")
    try:
        index_1 = kit.vector(path, group, "index_1", where)
        values = kit.table(path, group, where)
    except kit.KitError as error:
        raise ProofError(f"library {error}") from None
    if len(values) != 1 or len(values[0]) != len(index_1):
        raise ProofError(f"library {path}: {where} values are not one row of {len(index_1)}")
    return index_1, values[0]


def arc_tables(path, group, cell_name, arc):
    """The four tables of an arc, found by output pin, related_pin and when."""
    pin = _pin_group(path, group, cell_name, arc.output)
    what = (f"cell {cell_name} arc {arc.name} (related_pin {arc.related}, "
            f"when {arc.when_string or 'none'})")
    found = [timing for timing in pin.get_groups("timing")
             if str(kit.plain(timing.get_attribute("related_pin"))) == arc.related
             and _when(timing) == arc.when_string]
    if len(found) != 1:
        count = "no timing group" if not found else f"{len(found)} timing groups"
        raise ProofError(f"library {path}: {count} of {what}")

    tables = {}
    for quantity in batch.QUANTITIES:
        tables[quantity] = _grid_table(path, _one(path, found[0], quantity, what), f"{what} {quantity}")

    # the proof points are drawn once per arc, so every table must share the first one's grid
    first = batch.QUANTITIES[0]
    for quantity, (index_1, index_2, _) in tables.items():
        if (index_1, index_2) != tables[first][:2]:
            raise ProofError(f"library {path}: {what} {quantity} indices differ from its {first}")
    return tables


def arc_energy_tables(path, group, cell, arc, grid):
    """rise_power and fall_power of an arc per power rail, found by output pin, related_pin,
    related_pg_pin and when, each on the grid (index_1, index_2) of the arc's timing tables."""
    pin = _pin_group(path, group, cell.name, arc.output)
    tables = {}
    for rail in cell.power_rails():
        what = (f"cell {cell.name} arc {arc.name} (related_pin {arc.related}, related_pg_pin {rail}, "
                f"when {arc.when_string or 'none'})")
        found = [power for power in pin.get_groups("internal_power")
                 if _text(power, "related_pin") == arc.related
                 and _text(power, "related_pg_pin") == rail and _when(power) == arc.when_string]
        if len(found) != 1:
            count = "no internal_power group" if not found else f"{len(found)} internal_power groups"
            raise ProofError(f"library {path}: {count} of {what}")
        for edge in EDGES:
            name = f"{edge}_power"
            table_found = _grid_table(path, _one(path, found[0], name, what), f"{what} {name}")
            # the proof points are drawn once per arc, from its timing grid
            if tuple(table_found[:2]) != tuple(grid):
                raise ProofError(f"library {path}: {what} {name} indices differ from its timing tables")
            tables[f"{name}_{rail}"] = table_found
    return tables


def toggle_tables(path, group, cell, pin_name, state):
    """rise_power and fall_power of a toggled input per power rail, found by related_pg_pin and when."""
    pin = _pin_group(path, group, cell.name, pin_name)
    when = toggle.when_string(state)
    tables = {}
    for rail in cell.power_rails():
        what = f"cell {cell.name} pin {pin_name} (related_pg_pin {rail}, when {when or 'none'})"
        found = [power for power in pin.get_groups("internal_power")
                 if _text(power, "related_pg_pin") == rail and _when(power) == when]
        if len(found) != 1:
            count = "no internal_power group" if not found else f"{len(found)} internal_power groups"
            raise ProofError(f"library {path}: {count} of {what}")
        for edge in EDGES:
            name = f"{edge}_power"
            tables[f"{name}_{rail}"] = _slew_table(path, _one(path, found[0], name, what),
                                                   f"{what} {name}")

    # the proof slews are drawn once per pin
    first, (index_1, _) = next(iter(tables.items()))
    for quantity, (other, _) in tables.items():
        if other != index_1:
            raise ProofError(f"library {path}: cell {cell.name} pin {pin_name} {quantity} indices "
                             f"differ from its {first}")
    return tables


def pin_capacitance(path, group, cell_name, pin_name):
    """Written rise and fall capacitance of an input pin, in library units."""
    pin = _pin_group(path, group, cell_name, pin_name)
    found = {}
    for edge in ("rise", "fall"):
        value = kit.plain(pin.get_attribute(f"{edge}_capacitance"))
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ProofError(f"library {path}: cell {cell_name} pin {pin_name} has no numeric "
                             f"{edge}_capacitance")
        found[edge] = float(value)
    return found


def leakage_unit(path, library, header):
    """Watts in the library's own leakage_power_unit, which need not be the kit's."""
    try:
        text, _, _ = kit.unit(path, library, "leakage_power_unit", kit.UNIT_SUFFIXES["leakage_power_unit"])
    except kit.KitError as error:
        raise ProofError(f"library {error}") from None
    return kit.leakage_scale(replace(header, leakage_power_unit=text))


def _value(path, group, name, what):
    value = kit.plain(group.get_attribute(name))
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ProofError(f"library {path}: {what} has no numeric {name}")
    return float(value)


def leakage_currents(path, group, cell, volts, watts):
    """Current of every input state on every power rail, in A, from the written leakage_power
    groups, once cell_leakage_power is their mean over the states of the sum over the rails."""
    states = [toggle.when_string(state) for state in leakage.states(cell)]
    rails = cell.power_rails()
    groups = group.get_groups("leakage_power")
    strays = sorted({(_when(power), _text(power, "related_pg_pin")) for power in groups}
                    - {(when, rail) for when in states for rail in rails})
    if strays:
        when, rail = strays[0]
        raise ProofError(f"library {path}: cell {cell.name} has a leakage_power group of when "
                         f"{when or 'none'} and related_pg_pin {rail or 'none'}, which is no state "
                         f"and power rail of the cell")

    written = {}
    currents = {}
    for when in states:
        currents[when] = {}
        for rail in rails:
            what = f"cell {cell.name} (when {when or 'none'}, related_pg_pin {rail})"
            found = [power for power in groups
                     if _when(power) == when and _text(power, "related_pg_pin") == rail]
            if len(found) != 1:
                count = "no leakage_power group" if not found else f"{len(found)} leakage_power groups"
                raise ProofError(f"library {path}: {count} of {what}")
            written[(when, rail)] = _value(path, found[0], "value", f"leakage_power of {what}")
            currents[when][rail] = written[(when, rail)] * watts / cell.rail_voltage(rail, volts)

    mean = sum(written.values()) / len(states)
    total = _value(path, group, "cell_leakage_power", f"cell {cell.name}")
    if not math.isclose(total, mean, rel_tol=0.0, abs_tol=LEAKAGE_ROUNDING):
        raise ProofError(f"library {path}: cell {cell.name} cell_leakage_power {total:g} is not "
                         f"{mean:g}, the mean over its states of the leakage_power of its rails")
    return currents


def library_path(name, corner, libraries=None):
    return Path(libraries or liberty.LIBRARIES) / name / f"{liberty.library_name(name, corner.name)}.lib"


def _open(path, header, name):
    library = read_library(path, header, f"knoll lib --family {name} writes it")
    check_voltage_unit(path, library, header)
    return path, library, leakage_unit(path, library, header)


def plan(families, pairs, header, libraries=None, record=None):
    """Arc, pin capacitance, input-pin energy and leakage proofs of every family asked for at its
    pairs ({family: [volts, ...]}), every library read first. A cell that the left-out record
    leaves out at a corner is read from the library of the cells left out there."""
    arcs = []
    pins = []
    toggles = []
    leaks = []
    for name in families:
        cells = [cell_module.load(cell_name) for cell_name in family.get(name)["cells"]]
        if not pairs.get(name):
            raise ProofError(f"no pairs of {name} to prove")
        for volts in pairs[name]:
            corner = family.corner(name, volts)
            omitted = left_out.cells_at(record or {}, name, corner.name)
            main = library_path(name, corner, libraries)
            stale = f"at {corner.name}; knoll lib --family {name} writes both again"
            written = None
            if len(omitted) < len(cells):
                written = _open(main, header, name)
            elif main.is_file():
                raise ProofError(f"library {main} is written, but the left-out record leaves out every "
                                 f"cell {stale}")
            if omitted:
                apart = _open(left_out.library_path(name, corner.name, libraries), header, name)
            for cell in cells:
                if cell.name not in omitted:
                    path, library, watts = written
                elif written and _named(written[1].get_groups("cell"), cell.name):
                    raise ProofError(f"library {main} holds {cell.name}, which the left-out record "
                                     f"leaves out {stale}")
                else:
                    path, library, watts = apart
                group = cell_group(path, library, cell.name)
                kit_slews, kit_loads = kit.read_indices(cell.name)
                for arc in cell.arcs:
                    tables = arc_tables(path, group, cell.name, arc)
                    index_1, index_2, _ = tables[batch.QUANTITIES[0]]
                    tables.update(arc_energy_tables(path, group, cell, arc, (index_1, index_2)))
                    try:
                        found = points(kit_slews, kit_loads, index_1, index_2)
                    except ProofError as error:
                        raise ProofError(f"library {path}: cell {cell.name} arc {arc.name}: "
                                         f"{error}") from None
                    arcs.append(ArcProof(name, corner, cell, arc, tables, found))
                capacitances = {pin.name: pin_capacitance(path, group, cell.name, pin.name)
                                for pin in cell.inputs}
                pins.append(PinProof(name, corner, cell, capacitances))

                for pin, state in cell.toggles():
                    tables = toggle_tables(path, group, cell, pin, state)
                    index_1, _ = next(iter(tables.values()))
                    try:
                        found = slew_points(kit_slews, index_1)
                    except ProofError as error:
                        raise ProofError(f"library {path}: cell {cell.name} pin {pin}: {error}") from None
                    toggles.append(ToggleProof(name, corner, cell, pin, state, tables, found))

                currents = leakage_currents(path, group, cell, corner.volts, watts)
                leaks.append(LeakageProof(name, corner, cell, currents))
    return arcs, pins, toggles, leaks


def build_pairs(families):
    """The pairs of every corner that the default build writes, per family."""
    return {name: [tuple(corner.volts[axis] for axis in family.get(name)["axes"])
                   for corner in design.build_corners(name)] for name in families}


# direct runs

def simulate(arcs, pins, toggles, header, use_cache=True):
    """Every proof point of every arc in one batch, the pin capacitances of every cell, and
    every toggled input's proof slews in one more call.

    The arc values hold the energies of each point, as well as its timing."""
    cells = {}
    for proof in arcs + pins + toggles:
        cells.setdefault(proof.cell.name, proof.cell)
    texts = {}
    for name, cell in cells.items():
        netlist.write(cell)
        texts[name] = netlist.text(cell)

    # rows of one arc and corner go in one call, because the batch names its decks by cell,
    # corner, arc and label, and a second call would take the first one's deck names
    queued = {}
    for proof in arcs:
        entry = queued.setdefault((proof.cell.name, proof.arc.name, proof.corner), (proof, {}))
        for _, slew, load in proof.points:
            entry[1][decks.Point(slew, load, proof.corner.supply)] = None
    work = batch.Batch(header, use_cache=use_cache)
    for proof, rows in queued.values():
        work.add_arc(proof.cell, proof.arc, proof.corner, list(rows), texts[proof.cell.name], "proof",
                     scope=proof.corner.name, whole=True)
    values = work.run()

    corners = {}
    for proof in pins:
        known = corners.setdefault(proof.cell.name, [])
        if proof.corner not in known:
            known.append(proof.corner)
    capacitances = {}
    if corners:
        capacitances = direct.pin_capacitances([cells[name] for name in corners],
                                               lambda cell: corners[cell.name], header, use_cache)

    # slews of one pin and corner are merged, so that no row runs twice
    requests = {}
    for proof in toggles:
        entry = requests.setdefault((proof.cell.name, proof.pin, proof.corner), (proof, {}))
        for _, slew in proof.points:
            entry[1][slew] = None
    energies = {}
    if requests:
        energies = toggle.run_toggles([(proof.cell, proof.pin, proof.state, proof.corner, list(slews))
                                       for proof, slews in requests.values()], header, use_cache)
    return values, capacitances, energies


def simulate_leakage(leaks, use_cache=True):
    """Leakage of every state of every cell and pair of the proof, in one call."""
    requests = {}
    for proof in leaks:
        requests.setdefault((proof.cell.name, proof.corner), (proof.cell, proof.corner))
    if not requests:
        return {}
    return leakage.run_leakage(list(requests.values()), use_cache)


# comparison

def _line(proof, arc, class_name, quantity, kind, slew_ns, load_pf, direct_value, table_value,
          verdict):
    error, limit, share, within = verdict
    return {"family": proof.family, "cell": proof.cell.short, "arc": arc, "class": class_name,
            "corner": proof.corner.name, "quantity": quantity, "kind": kind, "slew_ns": slew_ns,
            "load_pf": load_pf, "direct": direct_value, "table": table_value, "error": error,
            "bound": limit, "share": share, "verdict": VERDICTS[0] if within else VERDICTS[1]}


def timing_lines(proof, values, header):
    """Every quantity of an arc at every proof point, direct against the written table, in ps."""
    class_name = converge.arc_class(proof.cell, proof.arc)
    lines = []
    for kind, slew, load in proof.points:
        point = decks.Point(slew, load, proof.corner.supply)
        found = values.get((proof.cell.name, proof.arc.name, point))
        if found is None:
            raise ProofError(f"no direct run of {proof.cell.short} {proof.arc.name} at "
                             f"{proof.corner.name}, slew {slew:g}, load {load:g}")
        for quantity in batch.QUANTITIES:
            index_1, index_2, written = proof.tables[quantity]
            direct_ps = found[quantity] * header.time_scale / PS
            table_ps = table.bilinear(index_1, index_2, written, slew, load) * header.time_scale / PS
            lines.append(_line(proof, proof.arc.name, class_name, quantity, kind,
                               slew * header.time_scale / 1e-9, load * header.capacitance_scale / 1e-12,
                               direct_ps, table_ps, judge(direct_ps, table_ps)))
    return lines


def energy_lines(proof, values, header):
    """Every energy of an arc at every proof point, direct against the written table, in fJ."""
    class_name = converge.arc_class(proof.cell, proof.arc)
    scale = kit.femtojoules(header)
    lines = []
    for kind, slew, load in proof.points:
        found = values.get((proof.cell.name, proof.arc.name, decks.Point(slew, load, proof.corner.supply)))
        if found is None:
            raise ProofError(f"no direct run of {proof.cell.short} {proof.arc.name} at "
                             f"{proof.corner.name}, slew {slew:g}, load {load:g}")
        for quantity in decks.energy_quantities(proof.cell):
            index_1, index_2, written = proof.tables[quantity]
            direct_fj = found[quantity] * scale
            table_fj = table.bilinear(index_1, index_2, written, slew, load) * scale
            lines.append(_line(proof, proof.arc.name, class_name, quantity, kind,
                               slew * header.time_scale / 1e-9, load * header.capacitance_scale / 1e-12,
                               direct_fj, table_fj, judge_energy(direct_fj, table_fj)))
    return lines


def pin_class(cell, pin):
    """A pin's lines take the class of the first arc that it starts."""
    arc = next((arc for arc in cell.arcs if arc.related == pin), None)
    if arc is None:
        raise ProofError(f"{cell.short} pin {pin} starts no arc, so its proof lines have no class")
    return converge.arc_class(cell, arc)


def capacitance_lines(proof, capacitances, header):
    """Rise and fall capacitance of every input pin, direct against the written value, in fF."""
    found = capacitances.get((proof.cell.name, proof.corner.name), {})
    slew = kit.read_indices(proof.cell.name)[0][direct.PINCAP_SLEW_INDEX]
    lines = []
    for pin, written in proof.written.items():
        if pin not in found:
            raise ProofError(f"no direct pin capacitance of {proof.cell.short} {pin} at "
                             f"{proof.corner.name}")
        for edge, quantity in zip(EDGES, CAPACITANCES):
            direct_ff = found[pin][edge] * header.capacitance_scale / FF
            table_ff = written[edge] * header.capacitance_scale / FF
            lines.append(_line(proof, pin, pin_class(proof.cell, pin), quantity, "pin",
                               slew * header.time_scale / 1e-9, 0.0, direct_ff, table_ff,
                               judge_capacitance(direct_ff, table_ff)))
    return lines


def toggle_lines(proof, energies, header):
    """Every energy of a toggled input at every proof slew, direct against the written table, in fJ.

    The load column holds 0, as no output moves."""
    class_name = pin_class(proof.cell, proof.pin)
    scale = kit.femtojoules(header)
    lines = []
    for kind, slew in proof.points:
        found = energies.get((proof.cell.name, proof.pin, tuple(proof.corner.supply), slew))
        if found is None:
            raise ProofError(f"no direct toggle of {proof.cell.short} {proof.pin} at "
                             f"{proof.corner.name}, slew {slew:g}")
        for quantity in toggle.quantities(proof.cell):
            index_1, written = proof.tables[quantity]
            direct_fj = found[quantity] * scale
            table_fj = table.linear(index_1, written, slew) * scale
            lines.append(_line(proof, proof.pin, class_name, quantity, kind,
                               slew * header.time_scale / 1e-9, 0.0, direct_fj, table_fj,
                               judge_energy(direct_fj, table_fj)))
    return lines


def leakage_class(cell):
    """Leakage lines are classed by the kind of cell, as arc lines are by the kind of arc."""
    if cell.level_shifter:
        kind = "level shifter"
    elif cell.pin_with_role("isolation_enable"):
        kind = "isolation"
    else:
        kind = cell.family
    return f"{kind} states"


def leakage_lines(proof, currents):
    """Current of every state on every power rail, direct against the written leakage_power, in pA.

    The slew and load columns hold 0, as nothing moves."""
    class_name = leakage_class(proof.cell)
    lines = []
    for when, written in proof.currents.items():
        found = currents.get((proof.cell.name, tuple(proof.corner.supply), when))
        if found is None:
            raise ProofError(f"no direct leakage of {proof.cell.short} in state {when or 'none'} at "
                             f"{proof.corner.name}")
        for rail, current in written.items():
            if rail not in found:
                raise ProofError(f"no direct leakage of {proof.cell.short} in state {when or 'none'} "
                                 f"on {rail} at {proof.corner.name}")
            direct_pa = found[rail] / PA
            table_pa = current / PA
            lines.append(_line(proof, when, class_name, f"leakage_{rail}", LEAKAGE_KIND, 0.0, 0.0,
                               direct_pa, table_pa, judge_leakage(direct_pa, table_pa)))
    return lines


def compare(arcs, pins, toggles, values, capacitances, energies, header, leaks=(), currents=None):
    lines = []
    for proof in arcs:
        lines += timing_lines(proof, values, header)
        lines += energy_lines(proof, values, header)
    for proof in pins:
        lines += capacitance_lines(proof, capacitances, header)
    for proof in toggles:
        lines += toggle_lines(proof, energies, header)
    for proof in leaks:
        lines += leakage_lines(proof, currents or {})
    return lines


# proof table

def _shown(name, value):
    if name in ("slew_ns", "load_pf"):
        return f"{value:.7g}"
    return f"{value:.4f}" if name in NUMBERS else value


def write_proof(lines, output=REPORT):
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(FIELDS)
    for line in lines:
        writer.writerow([_shown(name, line[name]) for name in FIELDS])
    return files.write_text(output, out.getvalue())


def read_proof(path):
    """The lines of a proof table, with its numbers as floats."""
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"proof table {path} not found; knoll prove writes it")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ProofError(f"proof table {path} cannot be read ({error})") from None
    reader = csv.reader(text.splitlines())
    if next(reader, None) != list(FIELDS):
        raise ProofError(f"{path}, line 1: the columns must be {','.join(FIELDS)}")
    lines = []
    for number, record in enumerate(reader, start=2):
        where = f"{path}, line {number}"
        if len(record) != len(FIELDS):
            raise ProofError(f"{where}: {len(record)} fields where {len(FIELDS)} are expected")
        line = dict(zip(FIELDS, record))
        for name in NUMBERS:
            try:
                line[name] = float(line[name])
            except ValueError:
                raise ProofError(f"{where}: {name} {line[name]!r} is not a number") from None
            if not math.isfinite(line[name]):
                raise ProofError(f"{where}: {name} {line[name]!r} is not finite")
        if line["verdict"] not in VERDICTS:
            raise ProofError(f"{where}: verdict {line['verdict']!r} is neither ok nor MISS")
        lines.append(line)
    return lines


# command

def quantity_class(line):
    if line["quantity"] in CAPACITANCES:
        return "capacitance"
    if line["quantity"].startswith(tuple(f"{edge}_power_" for edge in EDGES)):
        return "energy"
    if line["quantity"].startswith("leakage_"):
        return "leakage"
    return "timing"


def _where(line):
    """Where a line's value was taken: a pin, a state, a slew of a toggled pin, or a slew and load."""
    if quantity_class(line) == "capacitance":
        return f"{line['quantity']} of pin {line['arc']}"
    if quantity_class(line) == "leakage":
        return f"{line['quantity']} in state {line['arc']}"
    if quantity_class(line) == "energy" and line["load_pf"] == 0.0:
        return f"{line['quantity']} of pin {line['arc']} at {line['kind']} {line['slew_ns']:.4g} ns"
    return f"{line['quantity']} at {line['kind']} {line['slew_ns']:.4g} ns, {line['load_pf']:.4g} pF"


def summary(lines):
    """One line per cell, arc class, quantity and corner: its count of values, its largest share
    of the bound and where."""
    groups = {}
    for line in lines:
        name = line["class"]
        if quantity_class(line) == "energy" and line["load_pf"] == 0.0:
            name = f"input {line['arc']}"
        groups.setdefault((line["cell"], name, line["quantity"], line["corner"]), []).append(line)
    out = []
    for (cell, name, quantity, corner), group in groups.items():
        top = worst(group)
        unit = UNITS[quantity_class(top)]
        out.append(f"{cell} {name}, {quantity} at {corner}: {len(group)} values, worst error "
                   f"{top['error']:.3f} of {top['bound']:.3f} {unit} ({top['share']:.3f} of the "
                   f"bound), {_where(top)}")
    return out


def misses(lines):
    return [line for line in lines if line["verdict"] != VERDICTS[0]]


def miss_line(line):
    unit = UNITS[quantity_class(line)]
    where = f"{line['kind']} at {line['slew_ns']:.4g} ns, {line['load_pf']:.4g} pF"
    if quantity_class(line) == "leakage":
        where = line["kind"]
    return (f"MISS {line['family']} {line['cell']} {line['arc']} {line['corner']} {line['quantity']} "
            f"{where}: direct {line['direct']:.3f}, table {line['table']:.3f}, error "
            f"{line['error']:.3f} of {line['bound']:.3f} {unit}")


def prove(families, pairs=None, libraries=None, output=REPORT, use_cache=True, record=None):
    """Each library of the default build (or at the pairs given) against direct runs; the proof
    table's lines."""
    for name in families:
        family.get(name)
    header = kit.read_header()
    pairs = build_pairs(families) if pairs is None else pairs
    arcs, pins, toggles, leaks = plan(families, pairs, header, libraries, record)
    values, capacitances, energies = simulate(arcs, pins, toggles, header, use_cache)
    currents = simulate_leakage(leaks, use_cache)
    lines = compare(arcs, pins, toggles, values, capacitances, energies, header, leaks, currents)
    write_proof(lines, output)
    return lines


def settle(record, families, pairs, lines):
    """Leave out each cell that misses at a corner, and bring back one left out for a miss alone
    once it passes. Returns the (family, corner) of every library to merge again."""
    changed = set()
    for name in families:
        for volts in pairs[name]:
            corner = family.corner(name, volts)
            for cell_name in family.get(name)["cells"]:
                short = cell_name.removeprefix(cell_module.PREFIX)
                mine = [line for line in lines if (line["family"], line["corner"], line["cell"])
                        == (name, corner.name, short)]
                if not mine:
                    raise ProofError(f"no proof lines of {short} at {corner.name}")
                top = worst(mine)
                # a line of a pin or a state has no load, and _where names the pin or state
                where = _where(top) if top["load_pf"] == 0.0 else f"{top['arc']} {_where(top)}"
                if left_out.proven(record, name, cell_name, corner.name, top["share"], where,
                                   bool(misses(mine))):
                    changed.add((name, corner.name))
    return changed


def main_prove(families, out=sys.stdout, pairs=None):
    record = left_out.read(required=True)
    for name in families:
        for cell_name in family.get(name)["cells"]:
            left_out.entry_of(record, name, cell_name)
    pairs = build_pairs(families) if pairs is None else pairs
    lines = prove(families, pairs, record=record)

    # leave-outs, and the libraries they change
    for name, corner_name in sorted(settle(record, families, pairs, lines)):
        cells = [cell_module.load(cell_name) for cell_name in family.get(name)["cells"]]
        left_out.merge(name, corner_name, cells, record)
    left_out.write(record)

    for line in summary(lines):
        print(line, file=out)
    missed = misses(lines)
    count = len({(line["family"], line["corner"]) for line in lines})
    print(f"{len(lines)} values at {count} pairs, {len(missed)} outside the bound; table: {REPORT}",
          file=out)
    for line in missed:
        print(miss_line(line), file=out)
    for row in left_out.rows(record, families).values():
        print(f"LEFT OUT {row}", file=out)

    # a miss of a part still written fails as it stands
    held = {(name, corner_name, cell_name.removeprefix(cell_module.PREFIX))
            for name in families for cell_name in family.get(name)["cells"]
            for corner_name in record[name][cell_name]["corners"]}
    kept = [line for line in missed if (line["family"], line["corner"], line["cell"]) not in held]
    problems = left_out.problems(record, families)
    for problem in problems:
        print(problem, file=out)
    return 1 if kept or problems else 0
