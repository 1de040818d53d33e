import csv
import io
import math
import multiprocessing
import os
import signal
import tempfile
import tomllib
import warnings
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy.stats import qmc
from threadpoolctl import threadpool_limits

from . import design, family, files, kit, prove, run, surrogate, table, train
from .cell import ROOT

REPORT = ROOT / "build" / "report"
HALF = 0.5
# a left-out pair's error this many times its rows' own error comes from the rail spacing
RAIL_RATIO = 2.0
ADDED_ROWS = 6
# rows that refinement may add per pair to one cell, over every round; the first 24 were added
# before the spread and load-step criteria existed, and these criteria may add 24 more
ADDED_LIMIT = 48
# rows added in one region also lower the errors of its neighbours, so a round takes the worst
# regions only and the next fit judges the rest again
REGIONS_PER_ROUND = 2
PAIRS_PER_ROUND = 2
MAX_ROUNDS = 8
# gaps within a millivolt are taken as equal
TIE = 0.001
# value is in ns for timing and in pJ for energy; arc holds the pin of an input-pin energy
LOG_FIELDS = ("cell", "arc", "quantity", "pair", "volts", "role", "slew_ns", "load_pf", "value",
              "row_share", "pair_share", "pair_judged")


class RefineError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    """A figure of one arc and quantity at one training pair and point that asks for rows there."""
    criterion: str  # row (left out), spread or step
    arc: str
    quantity: str
    volts: tuple
    slew: float
    load: float
    share: float  # of the bound

    @property
    def ratio(self):
        """The figure over the limit that asks for rows, which orders regions of every criterion."""
        return self.share / LIMITS[self.criterion]

    def describe(self):
        return f"{LABELS[self.criterion]} {self.share:.2f} of the bound"


LIMITS = {"row": HALF, "spread": HALF, "step": table.STEP_SHARE}
LABELS = {"row": "row left out", "spread": "spread", "step": "step down with load"}


@dataclass
class Cell:
    cell: object
    result: dict
    model: object
    errors: list
    capacitance: list
    refitted: bool
    leakage: list = field(default_factory=list)
    findings: list = field(default_factory=list)


def _fit_worker():
    # a terminal's Ctrl-C reaches knoll alone, and the pool's SIGTERM ends a fit at once
    os.setpgrp()
    signal.signal(signal.SIGTERM, signal.SIG_DFL)


def fit_cell(name, cell, header):
    """One cell's model, loaded or fitted, with the leave-one-out errors of its training rows."""
    # matrices of a few hundred rows gain nothing from BLAS threads, which only contend for cores
    with threadpool_limits(limits=1):
        result = train.load(name, cell.name)
        train.check_current(result)
        model, refitted = surrogate.fitted(name, cell, result, header)
        return Cell(cell, result, model, surrogate.errors(model, cell, result, header),
                    surrogate.capacitance_errors(model, cell, result, header), refitted,
                    surrogate.leakage_errors(model, cell, result, header),
                    model_findings(model, cell, header))


def fit_family(name, only=None, header=None):
    """Each cell's model, one cell a process up to KNOLL_JOBS, in the family's cell order."""
    header = header or kit.read_header()
    cells = train.cells_of(name, only)
    workers = min(run.jobs_count(), len(cells))
    if workers < 2:
        return [fit_cell(name, cell, header) for cell in cells]
    with multiprocessing.get_context("fork").Pool(workers, initializer=_fit_worker) as pool:
        return pool.starmap(fit_cell, [(name, cell, header) for cell in cells], chunksize=1)


def model_findings(model, cell, header):
    """What the model says of itself at every training pair, on the grid it writes there.

    The Gaussian process's spread at the centre of every cell of the written grid, and at every
    point that the proof takes, sees a region that holds no row, which neither leave-out error can. A delay or transition that steps down
    with load by more than a tenth of the bound is a fault of the fit there."""
    slews, loads = kit.read_indices(cell.name)
    found = []
    for volts in model.pairs:
        for arc in cell.arcs:
            index_1, index_2, tables = surrogate.written_tables(model, arc.name, slews, loads, volts,
                                                                header)
            # the centres of the written grid, and every point that the proof takes there, whose
            # edge points lie where the spread peaks
            points = [(slew, load) for slew in table.centres(index_1) for load in table.centres(index_2)]
            points += [(slew, load) for _, slew, load in prove.points(slews, loads, index_1, index_2)]
            point_slews = [slew for slew, _ in points]
            point_loads = [load for _, load in points]
            for quantity in surrogate.quantities_of(model, arc.name):
                shares = surrogate.spread_shares(model, arc.name, quantity, point_slews, point_loads,
                                                 volts, header)
                found += [Finding("spread", arc.name, quantity, volts, slew, load, float(share))
                          for (slew, load), share in zip(points, shares) if share > HALF]
            for step in surrogate.steps_of(arc.name, tables, index_1, index_2, header):
                found.append(Finding("step", arc.name, step.quantity, volts, step.slew,
                                     math.sqrt(step.low * step.high), step.share))
    return found


def shown(volts):
    return "/".join(f"{value:.2f}" for value in volts)


def write_log(name, fitted, folder=REPORT):
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(LOG_FIELDS)
    for entry in fitted:
        for error in entry.errors:
            writer.writerow([entry.cell.short, error.arc, error.quantity, error.pair, shown(error.volts),
                             error.role, f"{error.slew:.7g}", f"{error.load:.7g}",
                             f"{error.value:.7g}", f"{error.by_row:.4f}", f"{error.by_pair:.4f}",
                             "yes" if error.pair_judged else "no"])
    return files.write_text(folder / f"fit_{name}.csv", out.getvalue())


def summary(fitted):
    """Per arc (or input pin) and quantity: rows trained, worst leave-one-row-out share, and per pair the worst
    leave-one-pair-out share, where leaving the pair out interpolates."""
    lines = []
    for entry in fitted:
        groups = {}
        for error in entry.errors:
            groups.setdefault((error.arc, error.quantity), []).append(error)
        for (arc, quantity), mine in groups.items():
            rows = entry.model.rows.get(arc, len(mine))
            row = surrogate.worst(mine, key=lambda error: error.by_row)
            pairs = {}
            for error in mine:
                if error.pair_judged:
                    pairs[error.volts] = max(pairs.get(error.volts, 0.0), error.by_pair)
            ends = sorted({error.volts for error in mine if not error.pair_judged})
            by_pair = ", ".join(f"{shown(volts)} {value:.2f}" for volts, value in sorted(pairs.items()))
            lines.append(f"{entry.cell.short} {arc} {quantity}: {rows} rows; "
                         f"row left out worst {row.by_row:.2f} of the bound (slew {row.slew:.4g}, "
                         f"load {row.load:.4g}, {shown(row.volts)}); pair left out {by_pair or 'none'}; "
                         f"end pairs judged by their rows {', '.join(shown(v) for v in ends) or 'none'}")
        bounded = [f"{arc} {quantity} ({', '.join(names)})"
                   for (arc, quantity), fit_ in entry.model.fits.items()
                   if (names := [name for name in surrogate.at_bounds(fit_) if not name.startswith("noise")])]
        every = (list(entry.model.fits.values()) + list(entry.model.pincap.values())
                 + list(entry.model.toggles.values()) + list(entry.model.leakage.values()))
        floor = sum(1 for fit_ in every
                    if any(name.startswith("noise") for name in surrogate.at_bounds(fit_)))
        lines.append(f"{entry.cell.short} hyperparameters on a bound: {'; '.join(bounded) or 'none'}; "
                     f"noise on a bound in {floor} of {len(every)} fits")
        for criterion in ("spread", "step"):
            found = [finding for finding in entry.findings if finding.criterion == criterion]
            if not found:
                lines.append(f"{entry.cell.short} {LABELS[criterion]}: none past its limit at the training pairs")
                continue
            top = max(found, key=lambda finding: finding.share)
            lines.append(f"{entry.cell.short} {LABELS[criterion]}: {len(found)} point(s) past its limit, "
                         f"worst {top.share:.2f} of the bound ({top.arc} {top.quantity}, slew {top.slew:.4g}, "
                         f"load {top.load:.4g}, {shown(top.volts)})")
        worst = surrogate.worst(entry.capacitance, key=lambda item: item[3] if item[4] else 0.0)
        lines.append(f"{entry.cell.short} pin capacitance: pair left out worst {worst[3]:.2f} of the bound "
                     f"({worst[0]} {worst[1]} at {shown(worst[2])})")
        if entry.leakage:
            worst = surrogate.worst(entry.leakage, key=lambda item: item[3] if item[4] else 0.0)
            lines.append(f"{entry.cell.short} leakage: pair left out worst {worst[3]:.2f} of the bound "
                         f"(state {worst[0] or 'none'}, {worst[1]} at {shown(worst[2])})")
    return lines


# refinement

@dataclass
class Plan:
    pairs: list = field(default_factory=list)
    rows: list = field(default_factory=list)  # (cell, slew, load)
    reasons: list = field(default_factory=list)
    limits: list = field(default_factory=list)
    waiting: list = field(default_factory=list)


def kit_cell(axis, value):
    """Index of the kit interval that holds a value; the last index belongs to the last interval."""
    return min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)


def region_rows(slews, loads, slew_cell, load_cell, segment):
    """Six rows inside one interval of each kit index, spread by their own Sobol draw."""
    sampler = qmc.Sobol(d=2, scramble=True, seed=design.SEED + 1)
    if segment:
        sampler.fast_forward(8 * segment)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        unit = sampler.random(8)[:ADDED_ROWS]
    low_slew, high_slew = math.log(slews[slew_cell]), math.log(slews[slew_cell + 1])
    low_load, high_load = math.log(loads[load_cell]), math.log(loads[load_cell + 1])
    return [(float(f"{math.exp(low_slew + u * (high_slew - low_slew)):.7g}"),
             float(f"{math.exp(low_load + v * (high_load - low_load)):.7g}")) for u, v in unit]


def neighbours(volts, pairs):
    """The nearest pair on each side along each axis, and along the equal-rail diagonal."""
    found = []
    directions = [tuple(1.0 if k == axis else 0.0 for k in range(len(volts))) for axis in range(len(volts))]
    if len(volts) == 2:
        directions.append((1.0, 1.0))
    for direction in directions:
        for sign in (1.0, -1.0):
            best = None
            for other in pairs:
                offset = [b - a for a, b in zip(volts, other)]
                steps = [o / d for o, d in zip(offset, direction) if d]
                if any(abs(o) > design.TOLERANCE for o, d in zip(offset, direction) if not d):
                    continue
                if max(steps) - min(steps) > design.TOLERANCE or sign * steps[0] <= design.TOLERANCE:
                    continue
                if best is None or abs(steps[0]) < abs(best[0]):
                    best = (steps[0], other)
            if best:
                found.append(best[1])
    return found


def wider_sides(volts, found):
    """Of the neighbours on the two sides of a line through the pair, the farther one, because
    the pair's own interval is split where the gap is widest; both where the gaps are equal."""
    lines = {}
    for other in found:
        offset = numpy.subtract(other, volts)
        direction = tuple(numpy.round(numpy.abs(offset) / numpy.abs(offset).max(), 6))
        lines.setdefault(direction, []).append((round(float(numpy.linalg.norm(offset)), 6), other))
    chosen = []
    for sides in lines.values():
        widest = max(gap for gap, _ in sides)
        chosen += [other for gap, other in sides if gap >= widest - TIE]
    return chosen


def split_pair(name, volts, other, pairs, held_out):
    """A 10 mV point between two pairs, nearest their midpoint, kept off every held-out pair."""
    count = round(max(abs(b - a) for a, b in zip(volts, other)) / design.STEP)
    candidates = []
    for k in range(1, count):
        point = tuple(round(a + k / count * (b - a), 2) for a, b in zip(volts, other))
        middle = tuple(0.5 * (a + b) for a, b in zip(volts, other))
        candidates.append((design.distance(point, middle), point))
    for _, point in sorted(candidates):
        if any(design.on_step(point) == design.on_step(pair) for pair in pairs):
            continue
        try:
            family.check(name, tuple(zip(family.supply(name)["axes"], point)))
            design.check_distance(name, [point], held_out)
        except (family.FamilyError, design.DesignError):
            continue
        return point
    return None


def plan(name, fitted, held_out, added, rows_limit=None):
    """Pairs and rows to add, told point by point from the two leave-out errors, the model's
    spread and its steps down with load."""
    result = Plan()
    pairs = sorted({pair for entry in fitted for pair in entry.model.pairs})
    local = {}
    rail = {}
    toggled = {}
    for entry in fitted:
        slews, loads = kit.read_indices(entry.cell.name)
        for error in entry.errors:
            # input-pin rows sit at fixed slews, so arc rows cannot lower their error
            if error.by_row > HALF and error.role == surrogate.TOGGLE_ROLE:
                key = (entry.cell.short, error.arc, error.quantity)
                if key not in toggled or error.by_row > toggled[key].by_row:
                    toggled[key] = error
            elif error.by_row > HALF:
                key = (entry.cell.name, kit_cell(slews, error.slew), kit_cell(loads, error.load))
                local.setdefault(key, []).append(Finding("row", error.arc, error.quantity, error.volts,
                                                         error.slew, error.load, error.by_row))
            if error.pair_judged and error.by_pair > HALF and error.by_pair > RAIL_RATIO * error.by_row:
                rail.setdefault(error.volts, []).append(error)
        for finding in entry.findings:
            if finding.ratio <= 1.0:
                continue
            key = (entry.cell.name, kit_cell(slews, finding.slew), kit_cell(loads, finding.load))
            local.setdefault(key, []).append(finding)

    for (short, pin, quantity), worst in sorted(toggled.items()):
        result.limits.append(f"{short}: input {pin} {quantity} with a row left out misses "
                             f"{worst.by_row:.2f} of the bound (slew {worst.slew:g} ns at "
                             f"{shown(worst.volts)}); refinement adds no input-pin slews")

    # rows where a criterion asks for them, the worst region first, so that a limit drops the least
    limits = {}
    for (cell_name, slew_cell, load_cell), found in sorted(
            local.items(), key=lambda item: (-max(finding.ratio for finding in item[1]), item[0])):
        slews, loads = kit.read_indices(cell_name)
        mine = next(entry for entry in fitted if entry.cell.name == cell_name)
        if cell_name not in limits:
            limits[cell_name] = rows_limit or written_size(mine.model, mine.cell)
        limit = limits[cell_name]
        per_pair = _rows_per_pair(mine.result)
        taken = len([row for row in result.rows if row[0] == cell_name])
        before = len([row for row in added["rows"] if row[0] == cell_name])
        worst = max(found, key=lambda finding: finding.ratio)
        where = (f"slew {slews[slew_cell]:g} to {slews[slew_cell + 1]:g} ns, load "
                 f"{loads[load_cell]:g} to {loads[load_cell + 1]:g} pF")
        cause = f"{worst.describe()}, {worst.arc} {worst.quantity} at {shown(worst.volts)}"
        if per_pair + taken + ADDED_ROWS > limit:
            result.limits.append(f"{mine.cell.short}: no rows in {where} (worst {cause}), because "
                                 f"six more would take its {per_pair + taken} rows per pair past "
                                 f"the {limit} of the full written grid")
            continue
        if before + taken + ADDED_ROWS > ADDED_LIMIT:
            result.limits.append(f"{mine.cell.short}: no rows in {where} (worst {cause}), because "
                                 f"six more would take the {before + taken} rows per pair that "
                                 f"refinement added past its limit of {ADDED_LIMIT}")
            continue
        if taken >= REGIONS_PER_ROUND * ADDED_ROWS:
            result.waiting.append(f"{mine.cell.short}: {where} (worst {worst.describe()})")
            continue
        segment = before // ADDED_ROWS + taken // ADDED_ROWS
        for slew, load in region_rows(slews, loads, slew_cell, load_cell, segment):
            result.rows.append((cell_name, slew, load))
        counts = ", ".join(f"{sum(1 for finding in found if finding.criterion == criterion)} "
                           f"{LABELS[criterion]}" for criterion in LIMITS
                           if any(finding.criterion == criterion for finding in found))
        result.reasons.append(f"{mine.cell.short}: six rows at every pair in {where}, where "
                              f"{counts} reach their limit (worst {cause})")

    # pairs where a pair left out misses and its rows do not
    split = set()
    for volts, found in sorted(rail.items(),
                               key=lambda item: (-max(error.by_pair for error in item[1]), item[0])):
        worst = max(found, key=lambda error: error.by_pair)
        if len(result.pairs) >= PAIRS_PER_ROUND:
            result.waiting.append(f"a pair beside {shown(volts)} (worst pair left out "
                                  f"{worst.by_pair:.2f} of the bound)")
            continue
        for other in wider_sides(volts, neighbours(volts, pairs)):
            # two neighbouring pairs that both miss split the interval between them once
            interval = tuple(sorted([volts, other]))
            if interval in split:
                continue
            split.add(interval)
            point = split_pair(name, volts, other, pairs + result.pairs, held_out)
            if point is None:
                result.limits.append(f"no 10 mV pair between {shown(volts)} and {shown(other)} keeps "
                                     f"off the held-out pairs")
                continue
            result.pairs.append(point)
            result.reasons.append(
                f"pair {shown(point)} between {shown(volts)} and {shown(other)}, where {len(found)} "
                f"row(s) of {shown(volts)} left out miss half the bound and their rows left out do "
                f"not (worst {worst.by_pair:.2f} against {worst.by_row:.2f}, {worst.arc} "
                f"{worst.quantity}, slew {worst.slew:.4g}, load {worst.load:.4g})")
    return result


def written_size(model, cell, header=None):
    """Entries of the cell's largest table written from the model at its family's default corners."""
    header = header or kit.read_header()
    slews, loads = kit.read_indices(cell.name)
    largest = 0
    for corner in family.corners(model.family) + [family.corner(model.family, volts) for volts
                                                   in design.read_held_out()[model.family]]:
        volts = tuple(corner.volts[axis] for axis in model.axes)
        for arc in cell.arcs:
            index_1, index_2 = surrogate.index_grid(model, arc.name, slews, loads, volts, header)
            largest = max(largest, len(index_1) * len(index_2))
    return largest


def _rows_per_pair(result):
    counts = {}
    arc = result["rows"][0]["arc"]
    for row in result["rows"]:
        if row["arc"] == arc:
            counts[row["pair"]] = counts.get(row["pair"], 0) + 1
    return max(counts.values())


# the committed file of added pairs and rows

def read_rounds(path=design.REFINEMENT):
    data = tomllib.loads(path.read_text())
    return {name: entry.get("rounds", 0) for name, entry in data.items()}


def refinement_text(added, rounds, path=design.REFINEMENT):
    """The refinement file with its opening comment kept and every family's table written out."""
    lines = []
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            break
        lines.append(line)
    for name in sorted(added):
        axes = family.supply(name)["axes"]
        lines += ["", f"[{name}]", "axes = [" + ", ".join(f'"{axis}"' for axis in axes) + "]",
                  f"rounds = {rounds.get(name, 0)}",
                  "pairs = [" + ", ".join("[" + ", ".join(f"{v:.2f}" for v in pair) + "]"
                                          for pair in added[name]["pairs"]) + "]"]
        if added[name]["rows"]:
            lines.append("rows = [")
            lines += [f'    {{cell = "{cell}", slew_ns = {slew:.7g}, load_pf = {load:.7g}}},'
                      for cell, slew, load in added[name]["rows"]]
            lines.append("]")
        else:
            lines.append("rows = []")
    return "\n".join(lines) + "\n"


def check_design(name, path=design.REFINEMENT):
    """Refuse a design CSV that is not what the lattice and the refinement file give."""
    current = design.path_of(name)
    if not current.is_file() or current.read_text() != design.text(name, path):
        raise RefineError(f"{current} is not what {path} gives; `knoll design --family {name}` "
                          f"writes it, and `knoll train --family {name}` trains it")
    return current


def refine(name, path=design.REFINEMENT, header=None, log=print):
    """One round: fit, plan, and append what the plan adds to the refinement file and the design."""
    current = check_design(name, path)
    fitted = fit_family(name, header=header)
    added = design.read_refinement(path)
    rounds = read_rounds(path)
    held_out = design.read_held_out()[name]
    found = plan(name, fitted, held_out, added[name])
    for line in found.reasons:
        log(f"{name}: add {line}")
    for line in found.limits:
        log(f"{name}: limit: {line}")
    for line in found.waiting:
        log(f"{name}: next round: {line}")
    if not found.pairs and not found.rows:
        log(f"{name}: nothing to add after {rounds.get(name, 0)} round(s)")
        return fitted, False
    if rounds.get(name, 0) >= MAX_ROUNDS:
        log(f"{name}: the limit of {MAX_ROUNDS} rounds is reached, so nothing is added")
        return fitted, False
    added[name]["pairs"] += found.pairs
    added[name]["rows"] += found.rows
    rounds[name] = rounds.get(name, 0) + 1

    # the new file is read back and the design written from it in memory before either is stored
    text = refinement_text(added, rounds, path)
    with tempfile.TemporaryDirectory() as folder:
        trial = Path(folder) / path.name
        files.write_text(trial, text)
        try:
            design.read_refinement(trial)
            content = design.text(name, trial, named=path)
        except design.DesignError as error:
            raise RefineError(f"the pairs and rows planned for {name} are refused, and nothing is "
                              f"written ({error})") from None
    files.write_text(path, text)
    files.write_text(current, content)
    return fitted, True
