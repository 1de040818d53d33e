import csv
import io

from . import batch, decks, files, kit, netlist, table
from .cell import ROOT

REPORT = ROOT / "build" / "report" / "convergence.csv"
CLASSES = {"level_shifter_data": "level shifter", "isolation_data": "isolation data",
           "isolation_enable": "isolation enable"}
# values are in ps for timing and in fJ for energy, as the unit column says
FIELDS = ("class", "cell", "arc", "corner", "slew_ns", "load_pf", "quantity", "unit", "step",
          "half_step", "move", "limit", "verdict", "step_cpu_s", "half_step_cpu_s")


def arc_class(cell, arc):
    """The arc class named by the role of its related pin, or by the cell's family."""
    kind = CLASSES.get(cell.pins[arc.related].role, cell.family)
    return f"{kind} {arc.related} to {arc.output}"


def corner_rows(slews, loads):
    """Smallest load at the fastest and slowest slew, and the slowest slew at the largest load."""
    return [(slews[0], loads[0]), (slews[-1], loads[0]), (slews[-1], loads[-1])]


def compare(coarse, fine, names=batch.QUANTITIES, femtojoules=None):
    """Every quantity of every row: (row, quantity, coarse, fine, move, limit, within), timing in ps
    from ns and energy in fJ from femtojoules per library unit."""
    if len(coarse) != len(fine):
        raise table.TableError(f"{len(coarse)} coarse rows against {len(fine)} fine rows")
    lines = []
    for row, (first, second) in enumerate(zip(coarse, fine)):
        for name in names:
            if name not in first or name not in second:
                raise table.TableError(f"row {row} has no {name} in both runs")
            if "_power_" in name:
                if femtojoules is None:
                    raise table.TableError(f"{name} is an energy, and no energy unit was given")
                before, after = femtojoules * first[name], femtojoules * second[name]
                move = abs(after - before)
                limit = table.energy_bound(after, table.STEP_SHARE)
            else:
                before, after = 1000 * first[name], 1000 * second[name]
                move, _ = table.step_move(before, after)
                limit = table.bound(after, table.STEP_SHARE)
            lines.append((row, name, before, after, move, limit, move <= limit))
    return lines


def share(line):
    """A line's move as a share of its limit."""
    return float(line["move"]) / float(line["limit"])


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
        found = compare(coarse, fine, batch.quantities(cell), kit.femtojoules(header))
        for row, name, before, after, move, limit, within in found:
            point = points[row]
            lines.append({
                "class": arc_class(cell, arc), "cell": cell.short, "arc": arc.name,
                "corner": corner.name, "slew_ns": point.slew, "load_pf": point.load,
                "quantity": name, "unit": "fJ" if "_power_" in name else "ps",
                "step": f"{before:.3f}", "half_step": f"{after:.3f}",
                "move": f"{move:.4f}", "limit": f"{limit:.4f}",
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
        out.append(f"{name} at {corner}: largest move {float(top['move']):.4f} of "
                   f"{float(top['limit']):.4f} {top['unit']} ({share(top):.3f} of the limit), "
                   f"{top['quantity']} at {top['slew_ns']} ns, {top['load_pf']} pF")
    return out
