import csv
from pathlib import Path

from . import decks, direct, kit, netlist, table
from .cell import ROOT

REPORT = ROOT / "build" / "report" / "convergence.csv"


def corner_rows(slews, loads):
    """Smallest load at the fastest and slowest slew, and the slowest slew at the largest load."""
    return [(slews[0], loads[0]), (slews[-1], loads[0]), (slews[-1], loads[-1])]


def compare(coarse, fine):
    """Every quantity of every row: (row, quantity, coarse ps, fine ps, move ps, within)."""
    if len(coarse) != len(fine):
        raise table.TableError(f"{len(coarse)} coarse rows against {len(fine)} fine rows")
    lines = []
    for row, (first, second) in enumerate(zip(coarse, fine)):
        for name in direct.QUANTITIES:
            if name not in first or name not in second:
                raise table.TableError(f"row {row} has no {name} in both runs")
            coarse_ps, fine_ps = 1000 * first[name], 1000 * second[name]
            move, within = table.step_move(coarse_ps, fine_ps)
            lines.append((row, name, coarse_ps, fine_ps, move, within))
    return lines


def converge(cells, corners_of, output=REPORT):
    """Each arc class at each corner, with the template's own maximum step and with it halved."""
    header = kit.read_header()
    plans = []
    for cell in cells:
        text = netlist.text(cell)
        slews, loads = kit.read_indices(cell.name)
        for corner in corners_of(cell):
            for arc in cell.arcs:
                points = [decks.Point(slew, load, corner.supply)
                          for slew, load in corner_rows(slews, loads)]
                plans.append((cell, arc, corner, points, text))

    results = {}
    cost = {}
    for scale, label in ((1.0, "step"), (0.5, "half")):
        batch = direct.Batch(header, step_scale=scale, use_cache=False)
        for cell, arc, corner, points, text in plans:
            batch.add_arc(cell, arc, corner, points, text, label)
        results[label] = batch.run()
        for job, outcome in batch.finished:
            key = (job.meta["cell"].short, job.meta["arc"].name, label)
            seconds, rows = cost.get(key, (0.0, 0))
            cost[key] = (seconds + outcome.seconds, rows + job.steps)

    lines = []
    failures = []
    for cell, arc, corner, points, text in plans:
        coarse = [results["step"][(cell.name, arc.name, point)] for point in points]
        fine = [results["half"][(cell.name, arc.name, point)] for point in points]
        for row, name, coarse_ps, fine_ps, move, within in compare(coarse, fine):
            point = points[row]
            limit = table.bound(fine_ps, table.STEP_SHARE)
            record = [cell.short, arc.name, corner.name, point.slew, point.load, name,
                      f"{coarse_ps:.3f}", f"{fine_ps:.3f}", f"{move:.4f}", f"{limit:.4f}",
                      "ok" if within else "MOVED"]
            lines.append(record)
            if not within:
                failures.append(record)

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "arc", "corner", "slew_ns", "load_pf", "quantity", "step_ps",
                         "half_step_ps", "move_ps", "limit_ps", "verdict"])
        writer.writerows(lines)
    return lines, failures, cost
