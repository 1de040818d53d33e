import csv
import io
import math
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import ParserError, parse_liberty
from scipy.stats import qmc

from . import batch, converge, decks, design, direct, family, files, kit, liberty, netlist, table
from . import cell as cell_module
from .cell import ROOT

REPORT = ROOT / "build" / "report" / "proof.csv"
PROOF_SEED = 20261220
SOBOL_POINTS = 12
# a point this near an index value, relative to it, counts as on the grid
ON_GRID = 1e-6
CAPACITANCE_PCT = 5.0
CAPACITANCE_FF = 0.1
PS = 1e-12
FF = 1e-15
CAPACITANCES = ("rise_capacitance", "fall_capacitance")
FIELDS = ("family", "cell", "arc", "class", "corner", "quantity", "kind", "slew_ns", "load_pf",
          "direct", "table", "error", "bound", "share", "verdict")
NUMBERS = ("slew_ns", "load_pf", "direct", "table", "error", "bound", "share")
VERDICTS = ("ok", "MISS")


class ProofError(Exception):
    pass


@dataclass
class ArcProof:
    family: str
    corner: family.Corner
    cell: cell_module.Cell
    arc: cell_module.Arc
    tables: dict  # quantity: (index_1, index_2, values), in library units
    points: list  # (kind, slew, load), in library units


@dataclass
class PinProof:
    family: str
    corner: family.Corner
    cell: cell_module.Cell
    written: dict  # pin: {"rise": capacitance, "fall": capacitance}, in library units


# proof points

def _check_axis(axis, name):
    if len(axis) < 2:
        raise ProofError(f"{name} {axis} needs two values")
    if axis[0] <= 0 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise ProofError(f"{name} {axis} is not positive and strictly increasing")


def sobol(segment, count=SOBOL_POINTS):
    """The segment-th run of count points of the proof's scrambled Sobol sequence."""
    sampler = qmc.Sobol(d=2, scramble=True, seed=PROOF_SEED)
    if segment:
        sampler.fast_forward(segment * count)
    # twelve points break the power-of-two balance that scipy warns of on a first draw,
    # and the proof needs only a spread, so the warning is silenced
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", message="The balance properties of Sobol")
        return sampler.random(count)


def _on_grid(value, axis):
    return any(abs(value - index) <= ON_GRID * abs(index) for index in axis)


def points(index_1, index_2, segment):
    """(kind, slew, load) of one arc at one pair: the last intervals, the last cell and the Sobol points."""
    _check_axis(index_1, "index_1")
    _check_axis(index_2, "index_2")
    first_slew = 0.5 * (index_1[0] + index_1[1])
    last_slew = 0.5 * (index_1[-2] + index_1[-1])
    first_load = 0.5 * (index_2[0] + index_2[1])
    last_load = 0.5 * (index_2[-2] + index_2[-1])
    found = [("last_slew", last_slew, first_load), ("last_load", first_slew, last_load),
             ("last_cell", last_slew, last_load)]

    low_slew, high_slew = math.log(index_1[0]), math.log(index_1[-1])
    low_load, high_load = math.log(index_2[0]), math.log(index_2[-1])
    for u, v in sobol(segment):
        found.append(("sobol", math.exp(low_slew + u * (high_slew - low_slew)),
                      math.exp(low_load + v * (high_load - low_load))))

    for kind, slew, load in found:
        if _on_grid(slew, index_1) or _on_grid(load, index_2):
            raise ProofError(f"{kind} point of segment {segment} at slew {slew:g}, load {load:g} "
                             f"lies on the table grid")
    return found


def segments(held):
    """The Sobol segment of each (family, volts, cell, arc), numbered over every built family.

    The numbering does not depend on the families asked for, so a proof of one family draws
    the same points as a proof of all."""
    numbers = {}
    for name, entry in family.FAMILIES.items():
        cells = [cell_module.load(cell_name) for cell_name in entry["cells"]]
        for volts in held.get(name, []):
            for cell in cells:
                for arc in cell.arcs:
                    numbers[(name, tuple(volts), cell.name, arc.name)] = len(numbers)
    return numbers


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


def _when(timing):
    value = timing.get_attribute("when")
    return "" if value is None else "".join(str(kit.plain(value)).split())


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
        groups = found[0].get_groups(quantity)
        if len(groups) != 1:
            raise ProofError(f"library {path}: {what} has {len(groups) or 'no'} {quantity}")
        where = f"{what} {quantity}"
        try:
            index_1 = kit.vector(path, groups[0], "index_1", where)
            index_2 = kit.vector(path, groups[0], "index_2", where)
            values = kit.table(path, groups[0], where)
        except kit.KitError as error:
            raise ProofError(f"library {error}") from None
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise ProofError(f"library {path}: {where} values are not {len(index_1)} by {len(index_2)}")
        tables[quantity] = (index_1, index_2, values)

    # the proof points are drawn once per arc, so every table must share the first one's grid
    first = batch.QUANTITIES[0]
    for quantity, (index_1, index_2, _) in tables.items():
        if (index_1, index_2) != tables[first][:2]:
            raise ProofError(f"library {path}: {what} {quantity} indices differ from its {first}")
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


def library_path(name, corner, libraries=None):
    return Path(libraries or liberty.LIBRARIES) / name / f"{liberty.library_name(name, corner.name)}.lib"


def plan(families, held, header, libraries=None):
    """Arc and pin proofs of every family asked for at its held-out pairs, every library read first."""
    numbers = segments(held)
    arcs = []
    pins = []
    for name in families:
        cells = [cell_module.load(cell_name) for cell_name in family.get(name)["cells"]]
        if not held.get(name):
            raise ProofError(f"no held-out pairs of {name}")
        for volts in held[name]:
            corner = family.corner(name, volts)
            path = library_path(name, corner, libraries)
            library = read_library(path, header, f"knoll lib --family {name} writes it")
            for cell in cells:
                group = cell_group(path, library, cell.name)
                for arc in cell.arcs:
                    tables = arc_tables(path, group, cell.name, arc)
                    index_1, index_2, _ = tables[batch.QUANTITIES[0]]
                    segment = numbers[(name, tuple(volts), cell.name, arc.name)]
                    try:
                        found = points(index_1, index_2, segment)
                    except ProofError as error:
                        raise ProofError(f"library {path}: cell {cell.name} arc {arc.name}: "
                                         f"{error}") from None
                    arcs.append(ArcProof(name, corner, cell, arc, tables, found))
                written = {pin.name: pin_capacitance(path, group, cell.name, pin.name)
                           for pin in cell.inputs}
                pins.append(PinProof(name, corner, cell, written))
    return arcs, pins


# direct runs

def simulate(arcs, pins, header, use_cache=True):
    """Every proof point of every arc in one batch, then the pin capacitances of every cell."""
    cells = {}
    for proof in arcs + pins:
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
                     scope=proof.corner.name)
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
    return values, capacitances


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


def capacitance_lines(proof, capacitances, header):
    """Rise and fall capacitance of every input pin, direct against the written value, in fF.

    A pin's lines take the class of the first arc that it starts."""
    found = capacitances.get((proof.cell.name, proof.corner.name), {})
    slew = kit.read_indices(proof.cell.name)[0][direct.PINCAP_SLEW_INDEX]
    lines = []
    for pin, written in proof.written.items():
        if pin not in found:
            raise ProofError(f"no direct pin capacitance of {proof.cell.short} {pin} at "
                             f"{proof.corner.name}")
        arc = next(arc for arc in proof.cell.arcs if arc.related == pin)
        for edge, quantity in zip(("rise", "fall"), CAPACITANCES):
            direct_ff = found[pin][edge] * header.capacitance_scale / FF
            table_ff = written[edge] * header.capacitance_scale / FF
            lines.append(_line(proof, pin, converge.arc_class(proof.cell, arc), quantity, "pin",
                               slew * header.time_scale / 1e-9, 0.0, direct_ff, table_ff,
                               judge_capacitance(direct_ff, table_ff)))
    return lines


def compare(arcs, pins, values, capacitances, header):
    lines = []
    for proof in arcs:
        lines += timing_lines(proof, values, header)
    for proof in pins:
        lines += capacitance_lines(proof, capacitances, header)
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
    return "capacitance" if line["quantity"] in CAPACITANCES else "timing"


def summary(lines):
    """One line per arc class, quantity class and pair: its largest share of the bound and where."""
    groups = {}
    for line in lines:
        groups.setdefault((line["class"], quantity_class(line), line["corner"]), []).append(line)
    out = []
    for (name, kind, corner), group in groups.items():
        top = worst(group)
        if kind == "timing":
            unit = "ps"
            where = (f"{top['quantity']} at {top['kind']} {top['slew_ns']:.4g} ns, "
                     f"{top['load_pf']:.4g} pF")
        else:
            unit = "fF"
            where = f"{top['quantity']} of pin {top['arc']}"
        out.append(f"{name}, {kind} at {corner}: worst error {top['error']:.3f} of "
                   f"{top['bound']:.3f} {unit} ({top['share']:.3f} of the bound), {where}")
    return out


def misses(lines):
    return [line for line in lines if line["verdict"] != VERDICTS[0]]


def miss_line(line):
    unit = "fF" if quantity_class(line) == "capacitance" else "ps"
    return (f"MISS {line['family']} {line['cell']} {line['arc']} {line['corner']} {line['quantity']} "
            f"{line['kind']} at {line['slew_ns']:.4g} ns, {line['load_pf']:.4g} pF: direct "
            f"{line['direct']:.3f}, table {line['table']:.3f}, error {line['error']:.3f} of "
            f"{line['bound']:.3f} {unit}")


def prove(families, held=None, libraries=None, output=REPORT, use_cache=True):
    """Each written library at its family's held-out pairs against direct runs; the proof table's lines."""
    for name in families:
        family.get(name)
    header = kit.read_header()
    held = design.read_held_out() if held is None else held
    arcs, pins = plan(families, held, header, libraries)
    values, capacitances = simulate(arcs, pins, header, use_cache)
    lines = compare(arcs, pins, values, capacitances, header)
    write_proof(lines, output)
    return lines


def main_prove(families, out=sys.stdout):
    lines = prove(families)
    for line in summary(lines):
        print(line, file=out)
    missed = misses(lines)
    pairs = len({(line["family"], line["corner"]) for line in lines})
    print(f"{len(lines)} values at {pairs} pairs, {len(missed)} outside the bound; table: {REPORT}",
          file=out)
    for line in missed:
        print(miss_line(line), file=out)
    return 1 if missed else 0
