import hashlib
import json
from pathlib import Path

from . import batch, decks, design, direct, family, files, kit, leakage, netlist, toggle
from . import cell as cell_module
from .cell import ROOT

RESULTS = ROOT / "build" / "train"
KIT_GRID = 49
RESULT_FIELDS = ("family", "cell", "design", "design_sha256", "rows", "pincap", "toggles", "leakage")
ROW_FIELDS = ("arc", "pair", "supply", "role", "slew", "load") + batch.QUANTITIES + ("cpu_s",)
PINCAP_FIELDS = ("pair", "supply", "pin", "rise", "fall")
TOGGLE_FIELDS = ("pin", "when", "pair", "supply", "slew", "cpu_s")
LEAKAGE_FIELDS = ("pair", "supply", "when")


class TrainError(Exception):
    pass


def cells_of(name, only=None):
    cells = family.get(name)["cells"]
    if only:
        wanted = cell_module.PREFIX + only.removeprefix(cell_module.PREFIX)
        if wanted not in cells:
            raise TrainError(f"no cell {only} in {name}; the cells are "
                             f"{', '.join(c.removeprefix(cell_module.PREFIX) for c in cells)}")
        cells = [wanted]
    return [cell_module.load(c) for c in cells]


def committed(name, design_path):
    """Whether a design CSV is the family's committed one."""
    return Path(design_path).resolve() == design.path_of(name).resolve()


def result_path(name, cell_name, directory=None, design_path=None):
    """A cell's training result. A side design, any CSV but the committed one, trains into a
    folder of its own that is named by its file, so that it never replaces the family's."""
    folder = Path(directory or RESULTS) / name
    if design_path is not None and not committed(name, design_path):
        source = Path(design_path).resolve()
        key = hashlib.sha256(str(source).encode()).hexdigest()[:8]
        folder = folder / "side" / f"{source.stem}-{key}"
    return folder / f"{cell_name}.json"


def train(name, only=None, use_cache=True, design_path=None):
    """Every row of the family's design through the arc decks; one result file per cell."""
    design_path = Path(design_path or design.path_of(name))
    # the digest of the file as read, so a design rewritten during the runs is not taken as trained
    digest = design_digest(design_path) if design_path.is_file() else None
    rows = design.read(name, design_path)
    cells = cells_of(name, only)
    header = kit.read_header()
    work = batch.Batch(header, use_cache=use_cache)
    plans = []
    for cell in cells:
        mine = [row for row in rows if row.cell == cell.name]
        if not mine:
            raise TrainError(f"design of {name} holds no row of {cell.name}")
        netlist.write(cell)
        text = netlist.text(cell)
        points = [decks.Point(row.slew, row.load, row.supply) for row in mine]
        corner = family.corner(name, [volts for _, volts in mine[0].supply])
        for arc in cell.arcs:
            # one deck sweeps every pair, so the first pair's corner gives only process and temperature
            work.add_arc(cell, arc, corner, points, text, "train", scope=name)
        plans.append((cell, mine, points))
    values = work.run()

    # pin capacitance at every pair of each cell, one deck per cell
    corners_of = {cell.name: _pair_corners(name, [row for row in rows if row.cell == cell.name])
                  for cell in cells}
    pincaps = direct.pin_capacitances(cells, lambda cell: [corner for _, corner in
                                                           corners_of[cell.name]], header,
                                      use_cache)

    # input-pin energy at every pair
    requests = [(cell, pin, state, corner, toggle.training_slews(cell))
                for cell in cells for pin, state in cell.toggles()
                for _, corner in corners_of[cell.name]]
    toggled = toggle.run_toggles(requests, header, use_cache)

    # leakage of every state at every pair, one deck per cell
    leaked = leakage.run_leakage([(cell, corner) for cell in cells for _, corner in corners_of[cell.name]],
                                 use_cache)

    paths = []
    for cell, mine, points in plans:
        records = []
        for arc in cell.arcs:
            for row, point in zip(mine, points):
                found = values[(cell.name, arc.name, point)]
                record = {"arc": arc.name, "pair": row.pair, "supply": dict(row.supply),
                          "role": row.role, "slew": row.slew, "load": row.load}
                record.update({quantity: found[quantity] for quantity in batch.quantities(cell)})
                record["cpu_s"] = found[decks.CPU]
                records.append(record)
        toggles = []
        for toggled_cell, pin, state, corner, slews in requests:
            if toggled_cell is not cell:
                continue
            pair = next(number for number, known in corners_of[cell.name] if known is corner)
            for slew in slews:
                found = toggled[(cell.name, pin, tuple(corner.supply), slew)]
                entry = {"pin": pin, "when": toggle.when_string(state), "pair": pair,
                         "supply": dict(corner.supply), "slew": slew}
                entry.update({quantity: found[quantity] for quantity in toggle.quantities(cell)})
                entry["cpu_s"] = found[decks.CPU]
                toggles.append(entry)
        capacitances = []
        for pair, corner in corners_of[cell.name]:
            for pin, edges in sorted(pincaps[(cell.name, corner.name)].items()):
                capacitances.append({"pair": pair, "supply": dict(corner.supply), "pin": pin,
                                     "rise": edges["rise"], "fall": edges["fall"]})
        currents = []
        for pair, corner in corners_of[cell.name]:
            for state in leakage.states(cell):
                when = toggle.when_string(state)
                currents.append({"pair": pair, "supply": dict(corner.supply), "when": when,
                                 **leaked[(cell.name, tuple(corner.supply), when)]})
        paths.append(save(name, cell.name, records, design_path, capacitances, toggles, currents,
                          digest=digest))
    return plans, paths


def _pair_corners(name, rows):
    """(pair number, corner) of each pair of a cell's rows, in design order."""
    found = {}
    for row in rows:
        if row.pair not in found:
            found[row.pair] = family.corner(name, [volts for _, volts in row.supply])
    return list(found.items())


def save(name, cell_name, records, design_path, capacitances, toggles, currents, directory=None,
         digest=None):
    path = result_path(name, cell_name, directory, design_path)
    source = Path(design_path).resolve()
    shown = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    return files.write_text(path, json.dumps({"family": name, "cell": cell_name, "design": str(shown),
                                              "design_sha256": digest or design_digest(design_path),
                                              "rows": records, "pincap": capacitances,
                                              "toggles": toggles, "leakage": currents}, indent=1))


def design_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _command(name, design_path=None):
    if design_path is None or committed(name, design_path):
        return f"`knoll train --family {name}`"
    return f"`knoll train --family {name} --design {design_path}`"


def check_current(result, design_path=None):
    """Refuse a training result that was not made from the design given, by default the
    family's committed one, or whose design CSV has changed since it was trained."""
    name = result["family"]
    path = Path(result["design"])
    path = path if path.is_absolute() else ROOT / path
    expected = Path(design_path) if design_path is not None else design.path_of(name)
    command = _command(name, design_path)
    if path.resolve() != expected.resolve():
        shown = expected.resolve()
        shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
        which = "the committed " if committed(name, expected) else ""
        raise TrainError(f"the training result of {result['cell']} was made from {result['design']}, "
                         f"not {which}{shown}; {command} trains it")
    if not path.is_file() or design_digest(path) != result["design_sha256"]:
        raise TrainError(f"the training result of {result['cell']} was made from another version of "
                         f"{result['design']}; {command} trains it")


def load(name, cell_name, directory=None, design_path=None):
    path = result_path(name, cell_name, directory, design_path)
    command = _command(name, design_path)
    if not path.is_file():
        raise TrainError(f"no training result {path}; {command} writes it")
    result, reason = files.read_json(path, lambda value: _fault(value, name, cell_name))
    if reason:
        raise TrainError(f"training result {path} cannot be used ({reason}); {command} writes it again")
    return result


def _fault(result, name, cell_name):
    """What keeps a loaded training result from use, or None."""
    if not isinstance(result, dict):
        return "not a JSON object"
    missing = [field for field in RESULT_FIELDS if field not in result]
    if missing:
        return f"no {', '.join(missing)}"
    if (result["family"], result["cell"]) != (name, cell_name):
        return f"it holds {result['cell']} of {result['family']}"
    try:
        cell = cell_module.load(cell_name)
    except cell_module.CellError as error:
        return f"its cell does not load ({error})"
    energies = decks.energy_quantities(cell)
    return (_records_fault(result["rows"], ROW_FIELDS + energies, "row")
            or _records_fault(result["pincap"], PINCAP_FIELDS, "pin capacitance")
            or _records_fault(result["toggles"], TOGGLE_FIELDS + energies, "input-pin energy")
            or _records_fault(result["leakage"], LEAKAGE_FIELDS + tuple(cell.power_rails()), "leakage"))


def _records_fault(records, fields, what):
    if not isinstance(records, list):
        return f"its {what}s are not a list"
    for number, record in enumerate(records):
        if not isinstance(record, dict):
            return f"{what} {number} is not a JSON object"
        missing = [field for field in fields if field not in record]
        if missing:
            return f"{what} {number} has no {', '.join(missing)}"
    return None


def written_size(name, cell, arc_name):
    """Largest table of the arc among the family's built corners, and that corner, or None."""
    found = None
    for corner in family.corners(name):
        # a corner not built yet is passed over, and a damaged result ends the command
        try:
            result = direct.load(cell.name, corner.name)
        except direct.DamagedResult:
            raise
        except direct.CharacterisationError:
            continue
        if arc_name not in result["arcs"]:
            raise TrainError(f"the result of {cell.name} at {corner.name} has no arc {arc_name}")
        arc = result["arcs"][arc_name]
        size = (len(arc["index_1"]), len(arc["index_2"]))
        if found is None or size[0] * size[1] > found[0][0] * found[0][1]:
            found = (size, corner.name, arc["rows"])
    return found


def count(name, plans):
    """Rows trained per arc and pair against a full grid of the written size, and a line per arc."""
    table = []
    summaries = []
    for cell, mine, _ in plans:
        pairs = {}
        for row in mine:
            pairs.setdefault(row.supply, []).append(row)
        for arc in cell.arcs:
            size = written_size(name, cell, arc.name)
            if size:
                (slews, loads), corner, direct_rows = size
                grid = slews * loads
                basis = (f"{slews} by {loads}, the largest table written at the built corners, "
                         f"at {corner}")
            else:
                grid, direct_rows = KIT_GRID, None
                basis = "the PDK's 7 by 7, because no direct table has been written; knoll lib prints the written size"
            for supply, group in pairs.items():
                table.append((cell.short, arc.name, "/".join(f"{volts:.2f}" for _, volts in supply),
                              len(group), grid))
            trained = sum(len(group) for group in pairs.values())
            line = (f"{cell.short} {arc.name}: {trained} rows trained at {len(pairs)} pairs; a full "
                    f"grid of the written size ({basis}) takes {grid * len(pairs)}")
            if direct_rows:
                line += f", and the direct route ran {direct_rows} rows at that corner alone"
            summaries.append(line)
    return table, summaries
