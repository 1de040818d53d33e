import json
from pathlib import Path

from . import decks, files, kit, netlist, run
from .batch import QUANTITIES, Batch, CharacterisationError, quantities
from .cell import ROOT
from .table import midpoint_needed, midpoints

RESULTS = ROOT / "build" / "results"
PINCAP_SLEW_INDEX = 3
RESULT_FIELDS = ("cell", "corner", "supply", "arcs", "pincap")
ARC_FIELDS = ("related", "output", "sense", "when", "index_1", "index_2", "rows") + QUANTITIES


class DamagedResult(CharacterisationError):
    pass


def grid_points(slews, loads, supply):
    return [decks.Point(slew, load, supply) for slew in slews for load in loads]


def characterise(cells, corners_of, use_cache=True):
    """Direct runs on the kit grid plus the midpoints that interpolation needs; one result per cell and corner."""
    header = kit.read_header()
    setups = []
    for cell in cells:
        text = netlist.text(cell)
        netlist.write(cell)
        slews, loads = kit.read_indices(cell.name)
        for corner in corners_of(cell):
            setups.append((cell, corner, text, slews, loads))

    # base grid and every candidate midpoint
    batch = Batch(header, use_cache=use_cache)
    for cell, corner, text, slews, loads in setups:
        for arc in cell.arcs:
            points = (grid_points(slews, loads, corner.supply)
                      + grid_points(midpoints(slews), loads, corner.supply)
                      + grid_points(slews, midpoints(loads), corner.supply))
            batch.add_arc(cell, arc, corner, points, text, "grid")
    values = batch.run()

    # keep the midpoints that interpolation misses, then fill their crossings
    chosen = {}
    for cell, corner, text, slews, loads in setups:
        for arc in cell.arcs:
            def at(slew, load):
                return values[(cell.name, arc.name, decks.Point(slew, load, corner.supply))]
            extra_slews = []
            for low, high, middle in zip(slews, slews[1:], midpoints(slews)):
                if any(midpoint_needed(name, at(low, load)[name], at(high, load)[name],
                                       at(middle, load)[name], header)
                       for load in loads for name in quantities(cell)):
                    extra_slews.append(middle)
            extra_loads = []
            for low, high, middle in zip(loads, loads[1:], midpoints(loads)):
                if any(midpoint_needed(name, at(slew, low)[name], at(slew, high)[name],
                                       at(slew, middle)[name], header)
                       for slew in slews for name in quantities(cell)):
                    extra_loads.append(middle)
            crossings = grid_points(extra_slews, extra_loads, corner.supply)
            if crossings:
                batch.add_arc(cell, arc, corner, crossings, text, "cross")
            simulated = (len(slews) * len(loads) + len(midpoints(slews)) * len(loads)
                         + len(slews) * len(midpoints(loads)) + len(crossings))
            chosen[(cell.name, corner, arc.name)] = (sorted(slews + extra_slews),
                                                    sorted(loads + extra_loads), simulated)
    values.update(batch.run())

    # pin capacitance, one deck per cell
    pincaps = pin_capacitances(cells, corners_of, header, use_cache)

    results = []
    for cell, corner, text, slews, loads in setups:
        arcs = {}
        for arc in cell.arcs:
            index_1, index_2, simulated = chosen[(cell.name, corner, arc.name)]
            arcs[arc.name] = {"related": arc.related, "output": arc.output, "sense": arc.sense,
                              "when": arc.when_string, "index_1": index_1, "index_2": index_2,
                              "rows": simulated}
            for name in quantities(cell):
                arcs[arc.name][name] = [[values[(cell.name, arc.name,
                                                 decks.Point(slew, load, corner.supply))][name]
                                         for load in index_2] for slew in index_1]
        results.append({"cell": cell.name, "corner": corner.name, "supply": dict(corner.supply),
                        "arcs": arcs, "pincap": pincaps[(cell.name, corner.name)]})
    return results


def pin_capacitances(cells, corners_of, header, use_cache=True):
    jobs = []
    for cell in cells:
        slews, _ = kit.read_indices(cell.name)
        corners = corners_of(cell)
        # one deck carries every corner, so they must share the process and temperature it sets
        if len({(corner.process, corner.temperature) for corner in corners}) != 1:
            raise CharacterisationError(f"{cell.name}: pin capacitance corners differ in process "
                                        "or temperature")
        rows = decks.pincap_rows(cell, cell.inputs, [corner.supply for corner in corners])
        text = decks.render_pincap(cell, rows, header, netlist.text(cell), corners[0],
                                   slews[PINCAP_SLEW_INDEX])
        jobs.append(run.Job(f"{cell.short}.pincap", text, decks.pincap_measurements(cell),
                            len(rows), str(decks.models_path()), corners[0].process,
                            {"cell": cell, "corners": corners, "rows": rows}))
    outcomes = run.run(jobs, use_cache=use_cache)
    found = {}
    errors = []
    for job, outcome in zip(jobs, outcomes):
        if outcome.error:
            errors.append(outcome.error)
            continue
        cell = job.meta["cell"]
        for row, record in zip(job.meta["rows"], outcome.records):
            corner = next(c for c in job.meta["corners"] if dict(c.supply) == row["supply"])
            swing = row["levels"][row["pin"]][1]
            pin = row["pin"].lower()
            # the source delivers charge on the rising edge, so its current is negative there
            rise = -record[f"q_{pin}_rise"] / swing / header.capacitance_scale
            fall = record[f"q_{pin}_fall"] / swing / header.capacitance_scale
            if not (rise > 0 and fall > 0):
                errors.append(f"{outcome.log}: pin {row['pin']} at {corner.name} gives "
                              f"rise {rise:g} and fall {fall:g}, and both must be positive")
                continue
            found.setdefault((cell.name, corner.name), {})[row["pin"]] = {"rise": rise, "fall": fall}
    if errors:
        raise CharacterisationError("\n".join(errors))
    return found


def save(result, directory=None):
    path = Path(directory or RESULTS) / result["cell"] / f"{result['corner']}.json"
    return files.write_text(path, json.dumps(result, indent=1))


def load(cell, corner, directory=None):
    path = Path(directory or RESULTS) / cell / f"{corner}.json"
    if not path.is_file():
        raise CharacterisationError(f"no characterisation result {path}")
    result, reason = files.read_json(path, lambda value: _fault(value, cell, corner))
    if reason:
        raise DamagedResult(f"characterisation result {path} cannot be used ({reason}); "
                            f"knoll characterise --cell {cell} --corner {corner} writes it again")
    return result


def _fault(result, cell, corner):
    """What keeps a loaded result from use, or None."""
    if not isinstance(result, dict):
        return "not a JSON object"
    missing = [name for name in RESULT_FIELDS if name not in result]
    if missing:
        return f"no {', '.join(missing)}"
    if (result["cell"], result["corner"]) != (cell, corner):
        return f"it holds {result['cell']} at {result['corner']}"
    if not isinstance(result["arcs"], dict) or not isinstance(result["pincap"], dict):
        return "arcs or pin capacitances are not JSON objects"
    for name, arc in result["arcs"].items():
        if not isinstance(arc, dict):
            return f"arc {name} is not a JSON object"
        missing = [field for field in ARC_FIELDS if field not in arc]
        if missing:
            return f"arc {name} has no {', '.join(missing)}"
    return None
