import csv
import io
import re
import statistics
import sys
from dataclasses import dataclass, field

from . import cell as cell_module
from . import family, files, kit, prove, table
from .cell import ROOT

REPORTS = ROOT / "build" / "report"
# the supply of the PDK's own library, on every rail
KIT_VOLTS = 1.80
# a PDK sum this near zero, in fJ, gives no meaningful ratio
NEAR_ZERO_FJ = 0.5
# the named point is the PDK's 4th slew and 4th load
NAMED_INDEX = 3
# the PDK prints its indices to more digits than knoll, so its last load can lie a few ppm past
# knoll's last load; a point that near an end is read at the end
END_SLACK = 1e-5
EDGES = ("rise", "fall")
FIELDS = ("family", "cell", "pin", "related_pin", "when", "rails", "slew_ns", "load_pf", "knoll_fj",
          "kit_fj", "ratio", "note")
NEAR_ZERO_NOTE = f"PDK sum within {NEAR_ZERO_FJ:g} fJ of zero, left out"
OUTSIDE_NOTE = "outside knoll's table, left out"


class KitPowerError(kit.KitError):
    pass


@dataclass
class Point:
    slew: float  # ns
    load: float | None  # pF, None on an input pin
    knoll: float | None  # fJ, None outside knoll's table
    kit: float  # fJ


@dataclass
class Comparison:
    family: str
    cell: str
    pin: str = ""
    related: str = ""  # empty on an input pin
    when: str = ""
    rails: tuple = ()
    points: list = field(default_factory=list)
    named: Point | None = None
    note: str = ""  # why nothing was compared


# reading groups

def _plain(group, name):
    value = group.get_attribute(name)
    return "" if value is None else str(kit.plain(value))


def _when(group):
    return "".join(_plain(group, "when").split())


def _name(group):
    return ",".join(str(kit.plain(arg)) for arg in group.args)


def _one(path, group, name, what):
    found = group.get_groups(name)
    if len(found) != 1:
        raise KitPowerError(f"{path}: {what} has {len(found) or 'no'} {name}")
    return found[0]


def read_table(path, group, what, dimensions):
    """(index_1, index_2, values) of a table, index_2 None and values one row in slew alone."""
    index_1 = kit.vector(path, group, "index_1", what)
    values = kit.table(path, group, what)
    if dimensions == 1:
        if group.get_attributes("index_2"):
            raise KitPowerError(f"{path}: {what} has an index_2 on an input pin")
        if len(values) != 1 or len(values[0]) != len(index_1):
            raise KitPowerError(f"{path}: {what} values are not one row of {len(index_1)}")
        return index_1, None, values[0]
    index_2 = kit.vector(path, group, "index_2", what)
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise KitPowerError(f"{path}: {what} values are not {len(index_1)} by {len(index_2)}")
    return index_1, index_2, values


def edge_tables(path, group, what, dimensions):
    return [read_table(path, _one(path, group, f"{edge}_power", what), f"{what} {edge}_power", dimensions)
            for edge in EDGES]


def knoll_library(name, corner, header, libraries=None):
    path = prove.library_path(name, corner, libraries)
    try:
        library = prove.read_library(path, header, f"knoll lib --family {name} writes it")
        prove.check_voltage_unit(path, library, header)
    except prove.ProofError as error:
        raise KitPowerError(str(error)) from None
    return path, library


def kit_cell(path, text, name):
    """The PDK's cell group, or None when the PDK has no such cell."""
    if not re.search(rf'^[ \t]*cell\s*\(\s*"?{re.escape(name)}"?\s*\)', text, re.M):
        return None
    wrapper = "library (x) {\n" + kit.cell_text(path, text, name) + "\n}\n"
    return kit.parse(path, wrapper, f"cell {name}").get_group("cell")


# lookup and ratios

def _within(axis, value):
    """value, or the end of axis that it passes by less than END_SLACK; None further out."""
    if value < axis[0]:
        return axis[0] if value >= axis[0] * (1 - END_SLACK) else None
    if value > axis[-1]:
        return axis[-1] if value <= axis[-1] * (1 + END_SLACK) else None
    return value


def lookup(entry, slew, load=None):
    index_1, index_2, values = entry
    x = _within(index_1, slew)
    if index_2 is None:
        return None if x is None else table.linear(index_1, values, x)
    y = _within(index_2, load)
    if x is None or y is None:
        return None
    return table.bilinear(index_1, index_2, values, x, y)


def near_zero(kit_fj):
    return abs(kit_fj) <= NEAR_ZERO_FJ


def usable(point):
    return point.knoll is not None and not near_zero(point.kit)


def compare_tables(knoll_tables, kit_rise, kit_fall, scale, time_ns=1.0, load_pf=1.0):
    """knoll's sum of every table given against the PDK's rise plus fall, at each PDK index point.

    Energies are multiplied by scale into fJ, slews by time_ns into ns and loads by load_pf into pF.
    The named point is returned apart, or None when the PDK's table is too small to have it."""
    index_1, index_2, rise = kit_rise
    if (kit_fall[0], kit_fall[1]) != (index_1, index_2):
        raise KitPowerError("the PDK's rise_power and fall_power indices differ")
    fall = kit_fall[2]

    points = []
    named = None
    for i, slew in enumerate(index_1):
        for j, load in enumerate([None] if index_2 is None else index_2):
            kit_value = rise[i] + fall[i] if index_2 is None else rise[i][j] + fall[i][j]
            found = [lookup(entry, slew, load) for entry in knoll_tables]
            knoll_value = None if None in found else sum(found) * scale
            point = Point(slew * time_ns, None if load is None else load * load_pf, knoll_value,
                          kit_value * scale)
            points.append(point)
            if i == NAMED_INDEX and j == (0 if index_2 is None else NAMED_INDEX):
                named = point
    return points, named


def ratios(points):
    """(median, least, greatest, count) of knoll over the PDK at the usable points, or None."""
    found = [point.knoll / point.kit for point in points if usable(point)]
    if not found:
        return None
    return statistics.median(found), min(found), max(found), len(found)


# pairing groups

def _rail_tables(path, groups, rails, what, dimensions):
    """knoll's tables over every power rail of one arc or pin, or a note of what is wrong."""
    by_rail = {}
    for group in groups:
        by_rail.setdefault(_plain(group, "related_pg_pin"), []).append(group)
    twice = [rail for rail, found in by_rail.items() if len(found) > 1]
    if twice:
        return None, f"knoll has several groups of rail {', '.join(twice)}, not compared"
    if sorted(by_rail) != sorted(rails):
        shown = ", ".join(sorted(by_rail)) or "none"
        return None, f"knoll's rails are {shown} where the cell has {', '.join(rails)}, not compared"
    tables = []
    for rail in rails:
        tables += edge_tables(path, by_rail[rail][0], f"{what} related_pg_pin {rail}", dimensions)
    return tables, ""


def _compare(entry, path, kit_path, knoll_groups, kit_group, rails, what, dimensions, units):
    tables, note = _rail_tables(path, knoll_groups, rails, what, dimensions)
    if tables is None:
        entry.note = note
        return entry
    kit_rise, kit_fall = edge_tables(kit_path, kit_group, what, dimensions)
    try:
        entry.points, entry.named = compare_tables(tables, kit_rise, kit_fall, *units)
    except KitPowerError as error:
        raise KitPowerError(f"{kit_path}: {what}: {error}") from None
    return entry


def _output_pin(base, path, kit_path, knoll_pin, kit_pin, rails, units):
    knoll_arcs = {}
    for group in knoll_pin.get_groups("internal_power"):
        knoll_arcs.setdefault((_plain(group, "related_pin"), _when(group)), []).append(group)
    kit_arcs = {}
    for group in kit_pin.get_groups("internal_power"):
        kit_arcs.setdefault((_plain(group, "related_pin"), _when(group)), []).append(group)

    entries = []
    taken = set()
    for (related, when), groups in kit_arcs.items():
        entry = Comparison(base.family, base.cell, base.pin, related, when)
        # the PDK's groups carry no when, and one matches knoll's arc from the same pin in any state
        matches = [key for key in knoll_arcs if key[0] == related and when in ("", key[1])]
        if len(groups) > 1:
            entry.note = f"the PDK has {len(groups)} internal_power groups of this arc, not compared"
        elif not matches:
            entry.note = "internal_power in the PDK only"
        elif len(matches) > 1:
            shown = ", ".join(key[1] or "none" for key in matches)
            entry.note = f"the PDK's group matches {len(matches)} knoll arcs (when {shown}), not compared"
        if entry.note:
            taken.update(matches)
            entries.append(entry)
            continue
        taken.add(matches[0])
        entry.when = matches[0][1]
        entry.rails = tuple(rails)
        what = f"cell {base.cell} pin {base.pin} internal_power from {related}"
        entries.append(_compare(entry, path, kit_path, knoll_arcs[matches[0]], groups[0], rails, what,
                                2, units))
    for related, when in knoll_arcs:
        if (related, when) not in taken:
            entries.append(Comparison(base.family, base.cell, base.pin, related, when,
                                      note="internal_power in knoll only"))
    return entries


def _input_pin(base, path, kit_path, knoll_pin, kit_pin, rails, units):
    knoll_groups = knoll_pin.get_groups("internal_power")
    kit_groups = kit_pin.get_groups("internal_power")
    if not knoll_groups and not kit_groups:
        return []
    whens = sorted({_when(group) for group in knoll_groups})
    entry = Comparison(base.family, base.cell, base.pin, when=",".join(whens))
    if not kit_groups:
        entry.note = "internal_power in knoll only"
    elif not knoll_groups:
        entry.note = "internal_power in the PDK only"
    elif len(kit_groups) > 1:
        entry.note = f"the PDK has {len(kit_groups)} internal_power groups on this pin, not compared"
    elif len(whens) > 1:
        entry.note = f"knoll writes {len(whens)} states on this pin, not compared"
    if entry.note:
        return [entry]
    entry.rails = tuple(rails)
    what = f"cell {base.cell} pin {base.pin} internal_power"
    return [_compare(entry, path, kit_path, knoll_groups, kit_groups[0], rails, what, 1, units)]


def compare_cell(name, cell, path, knoll_group, kit_path, kit_group, units):
    """Every arc and input pin of one cell that holds internal power on either side."""
    base = Comparison(name, cell.short)
    if knoll_group is None or kit_group is None:
        base.note = "cell in the PDK only" if knoll_group is None else "cell in knoll only"
        return [base]

    knoll_pins = {_name(pin): pin for pin in knoll_group.get_groups("pin")}
    kit_pins = {_name(pin): pin for pin in kit_group.get_groups("pin")}
    entries = []
    for pin_name in list(knoll_pins) + [pin for pin in kit_pins if pin not in knoll_pins]:
        pin = Comparison(name, cell.short, pin_name)
        if pin_name not in kit_pins or pin_name not in knoll_pins:
            pin.note = "pin in knoll only" if pin_name in knoll_pins else "pin in the PDK only"
            entries.append(pin)
            continue
        direction = _plain(knoll_pins[pin_name], "direction")
        compare_pin = _output_pin if direction == "output" else _input_pin
        entries += compare_pin(pin, path, kit_path, knoll_pins[pin_name], kit_pins[pin_name],
                               cell.power_rails(), units)
    return entries


def _sources(name, header, libraries, kit_path):
    """The family, the header, knoll's library at the PDK's own pair, and the PDK's library text."""
    entry = family.get(name)
    header = header or kit.read_header()
    kit_path = kit_path or kit.liberty_path()
    corner = family.corner(name, [KIT_VOLTS] * len(entry["axes"]))
    path, library = knoll_library(name, corner, header, libraries)
    return entry, header, kit_path, path, library, kit.read_text(kit_path)


def kit_energy(name, header=None, libraries=None, kit_path=None):
    """knoll's energies at the PDK's own pair against the PDK's internal_power, per arc and input pin."""
    entry, header, kit_path, path, library, text = _sources(name, header, libraries, kit_path)
    units = (kit.femtojoules(header), header.time_scale / 1e-9, header.capacitance_scale / 1e-12)

    comparisons = []
    for cell_name in entry["cells"]:
        cell = cell_module.load(cell_name)
        found = [group for group in library.get_groups("cell") if _name(group) == cell_name]
        if len(found) > 1:
            raise KitPowerError(f"library {path}: {len(found)} cells {cell_name}")
        comparisons += compare_cell(name, cell, path, found[0] if found else None, kit_path,
                                    kit_cell(kit_path, text, cell_name), units)
    return comparisons


# report

def _number(value, digits="{:.6g}"):
    return "" if value is None else digits.format(value)


def rows(comparisons):
    out = []
    for entry in comparisons:
        common = [entry.family, entry.cell, entry.pin, entry.related, entry.when, "+".join(entry.rails)]
        if not entry.points:
            out.append(common + ["", "", "", "", "", entry.note])
            continue
        for point in entry.points:
            note = (OUTSIDE_NOTE if point.knoll is None else NEAR_ZERO_NOTE if near_zero(point.kit)
                    else "")
            ratio = point.knoll / point.kit if usable(point) else None
            out.append(common + [_number(point.slew), _number(point.load), _number(point.knoll, "{:.4f}"),
                                 _number(point.kit, "{:.4f}"), _number(ratio, "{:.4f}"), note])
    return out


def write_report(name, comparisons, reports=REPORTS):
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(FIELDS)
    writer.writerows(rows(comparisons))
    return files.write_text(reports / f"kit_energy_{name}.csv", out.getvalue())


def _label(entry):
    if not entry.pin:
        return f"{entry.family} {entry.cell}"
    if entry.related:
        return f"{entry.family} {entry.cell} {entry.pin} from {entry.related}"
    return f"{entry.family} {entry.cell} pin {entry.pin}"


def _at(point):
    where = f"{point.slew:.4g} ns" + ("" if point.load is None else f", {point.load:.4g} pF")
    if point.knoll is None:
        return f"at {where}: outside knoll's table"
    shown = f"at {where}: knoll {point.knoll:.3f} fJ, PDK {point.kit:.3f} fJ"
    if near_zero(point.kit):
        return f"{shown}, no ratio (PDK sum within {NEAR_ZERO_FJ:g} fJ of zero)"
    return f"{shown}, ratio {point.knoll / point.kit:.3f}"


def line(entry):
    if not entry.points:
        return f"{_label(entry)}: {entry.note}"
    state = f"when {entry.when}" if entry.when else "no when"
    head = f"{_label(entry)} ({state}, rails {'+'.join(entry.rails)})"
    zero = sum(1 for point in entry.points if point.knoll is not None and near_zero(point.kit))
    outside = sum(1 for point in entry.points if point.knoll is None)
    left = []
    if zero:
        left.append(f"{zero} with the PDK's sum within {NEAR_ZERO_FJ:g} fJ of zero")
    if outside:
        left.append(f"{outside} outside knoll's table")
    left_out = f", left out: {' and '.join(left)}" if left else ""

    found = ratios(entry.points)
    if found is None:
        summary = f"no ratio at any of {len(entry.points)} points{left_out}"
    else:
        median, least, greatest, count = found
        summary = (f"knoll/PDK median {median:.3f}, least {least:.3f}, greatest {greatest:.3f} "
                   f"over {count} of {len(entry.points)} points{left_out}")
    named = "the PDK's table has no 4th point" if entry.named is None else _at(entry.named)
    return f"{head}: {summary}; {named}"


def literals(when):
    """The literals of a when string, in any order, so that !SLEEP&A and A&!SLEEP are one state."""
    return frozenset(term for term in "".join(when.split()).split("&") if term)


def kit_leakage(name, header=None, libraries=None, kit_path=None):
    """knoll's leakage per state, summed over its power rails, against the PDK's leakage_power of
    the same state at the PDK's own pair, as (cell, when, knoll, PDK) in the library's unit; a
    state that one side lacks has None on that side."""
    entry, header, kit_path, path, library, text = _sources(name, header, libraries, kit_path)
    found = []
    for cell_name in entry["cells"]:
        mine = [group for group in library.get_groups("cell") if _name(group) == cell_name]
        if len(mine) != 1:
            raise KitPowerError(f"library {path}: {len(mine) or 'no'} cell {cell_name}")
        theirs = kit_cell(kit_path, text, cell_name)
        knoll_states = {}
        for group in mine[0].get_groups("leakage_power"):
            state = literals(_when(group))
            knoll_states[state] = knoll_states.get(state, 0.0) + _value(path, group, cell_name)
        kit_states = {}
        for group in theirs.get_groups("leakage_power") if theirs is not None else []:
            kit_states[literals(_when(group))] = _value(kit_path, group, cell_name)
        for state in sorted(set(knoll_states) | set(kit_states), key=sorted):
            found.append((cell_name, "&".join(sorted(state, key=lambda term: term.lstrip("!"))),
                          knoll_states.get(state), kit_states.get(state)))
    return found


def _value(path, group, cell_name):
    value = kit.plain(group.get_attribute("value"))
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitPowerError(f"{path}: cell {cell_name} has a leakage_power without a numeric value")
    return float(value)


def leakage_line(name, cell_name, when, knoll_value, kit_value, unit):
    short = cell_name.removeprefix(cell_module.PREFIX)
    if knoll_value is None or kit_value is None:
        side = "knoll" if knoll_value is None else "the PDK"
        return f"{name} {short} leakage when {when}: {side} has no such state"
    ratio = f"{knoll_value / kit_value:.3f}" if kit_value else "no ratio (PDK value 0)"
    return (f"{name} {short} leakage when {when}: knoll {knoll_value:.6g} {unit} over its rails, "
            f"PDK {kit_value:.6g} {unit}, ratio {ratio}")


def main_kit_energy(names, out=sys.stdout):
    header = kit.read_header()
    for name in names:
        comparisons = kit_energy(name, header)
        for entry in comparisons:
            print(line(entry), file=out)
        count = len(comparisons)
        print(f"{name}: {count} line{'' if count == 1 else 's'}, for information only; table: "
              f"{write_report(name, comparisons)}", file=out)
        for state in kit_leakage(name, header):
            print(leakage_line(name, *state, header.leakage_power_unit), file=out)
    return 0
