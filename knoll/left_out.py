import json
import math
import tomllib
from pathlib import Path

from . import design, family, files, liberty
from .cell import ROOT

RECORD = liberty.LIBRARIES / "left_out.json"
PENDING = ROOT / "signoff" / "pending"
CONFIGS = ROOT / "signoff"
# the writer refuses a table, or the proof finds a miss
REASONS = ("refused", "proof")
FIGURE_FIELDS = ("share", "where")
REMEDY = "delete it, then knoll lib and knoll prove write it again"


class LeftOutError(Exception):
    pass


# record

def _figure_fault(value, where):
    if not isinstance(value, dict):
        return f"{where} is not a JSON object"
    absent = [name for name in FIGURE_FIELDS if name not in value]
    if absent:
        return f"{where} has no {', '.join(absent)}"
    share = value["share"]
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not math.isfinite(share):
        return f"{where} has the share {share!r}, which is not a finite number"
    if not isinstance(value["where"], str):
        return f"{where} has a where that is not text"
    return None


def _fault(value):
    """What keeps a parsed record from use, or None."""
    if not isinstance(value, dict):
        return "not a JSON object"
    for name, cells in value.items():
        if name not in family.FAMILIES:
            return f"it names the unknown family {name}"
        if not isinstance(cells, dict):
            return f"family {name} is not a JSON object"
        for cell_name, entry in cells.items():
            where = f"cell {cell_name} of {name}"
            if not isinstance(entry, dict) or set(entry) != {"model", "corners", "proven"}:
                return f"{where} is not an object of model, corners and proven"
            if not isinstance(entry["model"], str) or not isinstance(entry["corners"], dict):
                return f"{where} has a model that is not text or corners that are not an object"
            if (not isinstance(entry["proven"], list)
                    or not all(isinstance(corner_name, str) for corner_name in entry["proven"])):
                return f"{where} has proven corners that are not a list of names"
            for corner_name, figure in entry["corners"].items():
                at = f"{where} at {corner_name}"
                fault = _figure_fault(figure, at)
                if fault:
                    return fault
                if figure.get("reason") not in REASONS:
                    return f"{at} has the reason {figure.get('reason')!r}, not {' or '.join(REASONS)}"
                if "proof" in figure:
                    fault = _figure_fault(figure["proof"], f"the proof figure of {at}")
                    if fault:
                        return fault
    return None


def read(path=None, required=False):
    """The left-out record: per family and cell, the model's digest and the corners left out.

    A missing record is empty, unless it is required."""
    path = Path(path or RECORD)
    if not path.is_file():
        if required:
            raise LeftOutError(f"no left-out record {path}; knoll lib writes it")
        return {}
    value, reason = files.read_json(path, _fault)
    if reason:
        raise LeftOutError(f"left-out record {path} cannot be used ({reason}); {REMEDY}")
    return value


def write(record, path=None):
    return files.write_text(Path(path or RECORD), json.dumps(record, indent=1, sort_keys=True) + "\n")


def renew(record, name, digests, corners):
    """Keep the family's entries that hold against the current models at default corners.

    digests gives the current model's digest per cell. Returns the cells whose entries were
    dropped because their model changed."""
    kept = {corner.name for corner in corners}
    cells = record.setdefault(name, {})
    dropped = []
    for cell_name in list(cells):
        if cell_name not in digests:
            del cells[cell_name]
    for cell_name, digest in digests.items():
        entry = cells.get(cell_name)
        if entry is not None and entry["model"] != digest:
            if entry["corners"]:
                dropped.append(cell_name)
            entry = None
        if entry is None:
            entry = cells[cell_name] = {"model": digest, "corners": {}, "proven": []}
        entry["corners"] = {corner: figure for corner, figure in entry["corners"].items()
                            if corner in kept}
        entry["proven"] = [corner for corner in entry["proven"] if corner in kept]
    return dropped


def entry_of(record, name, cell_name):
    entry = record.get(name, {}).get(cell_name)
    if entry is None:
        raise LeftOutError(f"the left-out record holds no entry of {cell_name} in {name}; "
                           f"knoll lib --family {name} writes it")
    return entry


def cells_at(record, name, corner_name):
    """Cells of a family left out at a default corner."""
    return sorted(cell_name for cell_name, entry in record.get(name, {}).items()
                  if corner_name in entry["corners"])


def whole(record, name, corner_name):
    """Whether every cell of the family is left out at the corner, which leaves the corner out."""
    return set(cells_at(record, name, corner_name)) == set(family.get(name)["cells"])


def held(record, name, digests):
    """Cells that the record leaves out at any corner against the current model's digest."""
    return sorted(cell_name for cell_name, entry in record.get(name, {}).items()
                  if entry["corners"] and entry["model"] == digests.get(cell_name))


def unproven(record, name, digests, corners):
    """Cells whose current model has no proof at some default corner, with those corners."""
    found = {}
    for cell_name, digest in digests.items():
        entry = record.get(name, {}).get(cell_name)
        done = entry["proven"] if entry and entry["model"] == digest else []
        missing = [corner.name for corner in corners if corner.name not in done]
        if missing:
            found[cell_name] = missing
    return found


def refuse(record, name, cell_name, corner_name, share, where):
    figure = record[name][cell_name]["corners"].get(corner_name, {})
    record[name][cell_name]["corners"][corner_name] = dict(figure, reason="refused", share=share,
                                                           where=where)


def accept(record, name, cell_name, corner_name):
    """The writer takes the cell's tables at the corner; a leave-out for a refusal ends there."""
    corners = record[name][cell_name]["corners"]
    if corners.get(corner_name, {}).get("reason") == "refused":
        del corners[corner_name]


def proven(record, name, cell_name, corner_name, share, where, missed):
    """Take a proof's worst figure of a cell at a corner. A miss leaves the cell out, and a cell
    left out for a miss alone comes back once it passes. Returns whether the cell's place changed."""
    entry = entry_of(record, name, cell_name)
    if corner_name not in entry["proven"]:
        entry["proven"] = sorted(entry["proven"] + [corner_name])
    corners = entry["corners"]
    figure = corners.get(corner_name)
    if figure is None:
        if missed:
            corners[corner_name] = {"reason": "proof", "share": share, "where": where}
        return missed
    if figure["reason"] == "refused":
        figure["proof"] = {"share": share, "where": where}
        return False
    if not missed:
        del corners[corner_name]
        return True
    figure.update(share=share, where=where)
    return False


# libraries

def library_path(name, corner_name, libraries=None):
    """The library of the cells left out at a corner, which the proof reads and signoff does not."""
    return (Path(libraries or liberty.LIBRARIES) / "left_out" / name
            / f"{liberty.library_name(name, corner_name)}.lib")


def main_path(name, corner_name, libraries=None):
    return Path(libraries or liberty.LIBRARIES) / name / f"{liberty.library_name(name, corner_name)}.lib"


def merge(name, corner_name, cells, record, libraries=None, fragments=None):
    """The corner's library without the cells left out there, and theirs apart from it. A library
    of no cell is not written, because signoff fails one that it reads no cell from; the path
    written, or None."""
    omitted = cells_at(record, name, corner_name)
    output = main_path(name, corner_name, libraries)
    written = None
    if len(omitted) < len(cells):
        written = liberty.merge(name, corner_name, cells, fragments, output, left_out=omitted)
    else:
        output.unlink(missing_ok=True)
    apart = library_path(name, corner_name, libraries)
    if omitted:
        others = [cell.name for cell in cells if cell.name not in omitted]
        liberty.merge(name, corner_name, cells, fragments, apart, left_out=others)
    else:
        apart.unlink(missing_ok=True)
    return written, omitted


# pending rows

def key(name, cell_name, corner_name):
    """signoff's key of a cell left out of a library, whose NAME is the family's configuration."""
    return f"{name}:liberty:{cell_name}/{corner_name}/present"


def corner_key(name, corner_name):
    """signoff's key of a corner left out, whose lib its configuration drops."""
    return f"{name}:liberty:{corner_name}/present"


def describe(figure):
    """Why a part is left out, with its worst share of the bound and where."""
    text = f"{figure['share']:.3f} of the bound ({figure['where']})"
    if figure["reason"] == "proof":
        return f"it misses the proof, worst {text}"
    said = f"the writer refuses a step down with load of {text}"
    if "proof" in figure:
        said += (f"; the proof's worst is {figure['proof']['share']:.3f} of the bound "
                 f"({figure['proof']['where']})")
    return said


def rows(record, names):
    """The pending row of every part left out, by key: a corner where every cell of the family is
    left out, else each cell."""
    found = {}
    for name in names:
        corners = sorted({corner_name for entry in record.get(name, {}).values()
                          for corner_name in entry["corners"]})
        for corner_name in corners:
            figures = {cell_name: record[name][cell_name]["corners"][corner_name]
                       for cell_name in cells_at(record, name, corner_name)}
            if whole(record, name, corner_name):
                listed = corner_key(name, corner_name)
                said = "; ".join(f"{cell_name}, because {describe(figure)}"
                                 for cell_name, figure in figures.items())
                found[listed] = f"{listed}  every cell is left out: {said}"
                continue
            for cell_name, figure in figures.items():
                listed = key(name, cell_name, corner_name)
                found[listed] = f"{listed}  left out, because {describe(figure)}"
    return found


def read_pending(path=None):
    """Rows of the pending list by key, in order."""
    path = Path(path or PENDING)
    if not path.is_file():
        raise LeftOutError(f"pending list {path} not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LeftOutError(f"pending list {path} cannot be read ({error})") from None
    return {line.split()[0]: line.strip() for line in text.splitlines() if line.strip()}


def _left_out_key(name, listed):
    """Whether a pending key is signoff's for a part of the family left out of a library."""
    return listed.startswith(f"{name}:liberty:") and listed.endswith("/present")


def problems(record, names, pending=None, configs=None):
    """One line for each part left out that has no pending row, each such row with no part left
    out, and each part left out at the pair that the PDK ships."""
    listed = read_pending(pending)
    expected = rows(record, names)
    # a part left out at the PDK's own pair fails whatever the list says, so no row is asked for
    shipped = {corner_key(name, family.kit_corner(name).name) for name in names}
    shipped |= {key(name, cell_name, family.kit_corner(name).name) for name in names
                for cell_name in record.get(name, {})}
    found = []
    for listed_key, row in expected.items():
        if listed_key in shipped:
            continue
        if listed_key not in listed:
            found.append(f"signoff/pending has no row of a part left out; add: {row}")
        elif listed[listed_key] != row:
            # the row must carry the measured figure of this run, never an earlier one
            found.append(f"signoff/pending holds {listed_key} with another figure than this run's; "
                         f"replace it with: {row}")
    for name in names:
        for listed_key in listed:
            if _left_out_key(name, listed_key) and listed_key not in expected:
                found.append(f"signoff/pending lists {listed_key}, but no such part is left out; "
                             f"remove that row")
        found += config_problems(record, name, Path(configs or CONFIGS) / f"{name}.toml")
        corner_name = family.kit_corner(name).name
        for cell_name in cells_at(record, name, corner_name):
            figure = record[name][cell_name]["corners"][corner_name]
            found.append(f"{name}: {cell_name} is left out at {corner_name}, a pair that the PDK ships, "
                         f"so the kit-median gate would have nothing to judge there and no pending "
                         f"row can stand for it (left out, because {describe(figure)})")
    return found


# signoff configurations

def config_problems(record, name, path=None):
    """One line for each default corner whose lib in the family's signoff configuration does not
    follow the record: the corner's library where a cell stays, and no lib where every cell is
    left out, because signoff fails a lib that names no file."""
    path = Path(path or CONFIGS / f"{name}.toml")
    try:
        corners = {entry.get("name"): entry for entry in tomllib.loads(path.read_text()).get("corner", [])}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LeftOutError(f"signoff configuration {path} cannot be read ({error})") from None
    found = []
    for corner in design.build_corners(name):
        library = str(main_path(name, corner.name).relative_to(ROOT))
        entry = corners.get(corner.name)
        if entry is None:
            found.append(f"{path.name} has no corner {corner.name}, which the default build writes")
        elif whole(record, name, corner.name) and "lib" in entry:
            found.append(f"{path.name}: corner {corner.name} names a lib while every cell of {name} "
                         f"is left out there, and no library is written; drop its lib")
        elif not whole(record, name, corner.name) and entry.get("lib") != [library]:
            found.append(f"{path.name}: corner {corner.name} must name lib = [\"{library}\"], the "
                         f"library that the default build writes there")
    return found
