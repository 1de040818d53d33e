import csv
import io

from . import batch, decks, files, kit, netlist, table
from .cell import ROOT

REPORT = ROOT / "build" / "report" / "convergence.csv"
CLASSES = {"level_shifter_data": "level shifter", "isolation_data": "isolation data",
           "isolation_enable": "isolation enable"}
FIELDS = ("class", "cell", "arc", "corner", "slew_ns", "load_pf", "quantity", "step_ps",
          "half_step_ps", "move_ps", "limit_ps", "verdict", "step_cpu_s", "half_step_cpu_s")


def arc_class(cell, arc):
    """The arc class named by the role of its related pin, or by the cell's family."""
    kind = CLASSES.get(cell.pins[arc.related].role, cell.family)
    return f"{kind} {arc.related} to {arc.output}"


def corner_rows(slews, loads):
    """Smallest load at the fastest and slowest slew, and the slowest slew at the largest load."""
    return [(slews[0], loads[0]), (slews[-1], loads[0]), (slews[-1], loads[-1])]


def compare(coarse, fine):
    """Every quantity of every row: (row, quantity, coarse ps, fine ps, move ps, within)."""
    if len(coarse) != len(fine):
        raise table.TableError(f"{len(coarse)} coarse rows against {len(fine)} fine rows")
    lines = []
    for row, (first, second) in enumerate(zip(coarse, fine)):
        for name in batch.QUANTITIES:
            if name not in first or name not in second:
                raise table.TableError(f"row {row} has no {name} in both runs")
            coarse_ps, fine_ps = 1000 * first[name], 1000 * second[name]
            move, within = table.step_move(coarse_ps, fine_ps)
            lines.append((row, name, coarse_ps, fine_ps, move, within))
    return lines


def share(line):
    """A line's move as a share of its limit."""
    return float(line["move_ps"]) / float(line["limit_ps"])


def worst(lines):
    """The line whose move takes the largest share of its limit."""
    if not lines:
        raise table.TableError("no convergence lines to compare")
    return max(lines, key=share)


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
    for scale, label in ((1.0, "step"), (0.5, "half")):
        work = batch.Batch(header, step_scale=scale, use_cache=False)
        for cell, arc, corner, points, text in plans:
            work.add_arc(cell, arc, corner, points, text, label)
        results[label] = work.run()

    lines = []
    for cell, arc, corner, points, text in plans:
        coarse = [results["step"][(cell.name, arc.name, point)] for point in points]
        fine = [results["half"][(cell.name, arc.name, point)] for point in points]
        for row, name, coarse_ps, fine_ps, move, within in compare(coarse, fine):
            point = points[row]
            lines.append({
                "class": arc_class(cell, arc), "cell": cell.short, "arc": arc.name,
                "corner": corner.name, "slew_ns": point.slew, "load_pf": point.load,
                "quantity": name, "step_ps": f"{coarse_ps:.3f}", "half_step_ps": f"{fine_ps:.3f}",
                "move_ps": f"{move:.4f}", "limit_ps": f"{table.bound(fine_ps, table.STEP_SHARE):.4f}",
                "verdict": "ok" if within else "MOVED",
                "step_cpu_s": f"{coarse[row][decks.CPU]:.3f}",
                "half_step_cpu_s": f"{fine[row][decks.CPU]:.3f}"})
    failures = [line for line in lines if line["verdict"] != "ok"]

    table_text = io.StringIO()
    writer = csv.DictWriter(table_text, fieldnames=FIELDS)
    writer.writeheader()
    writer.writerows(lines)
    files.write_text(output, table_text.getvalue())
    return lines, failures


def summary(lines):
    """One line per arc class and corner: its largest share of the limit and where."""
    groups = {}
    for line in lines:
        groups.setdefault((line["class"], line["corner"]), []).append(line)
    out = []
    for (name, corner), group in groups.items():
        top = worst(group)
        out.append(f"{name} at {corner}: largest move {float(top['move_ps']):.4f} of "
                   f"{float(top['limit_ps']):.4f} ps ({share(top):.3f} of the limit), "
                   f"{top['quantity']} at {top['slew_ns']} ns, {top['load_pf']} pF")
    return out
