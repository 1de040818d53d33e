import os
from pathlib import Path

from . import family, files
from .cell import ROOT

BUILD = ROOT / "build" / "netlists"

# device parameters that ngspice's sky130 subcircuits accept
KEPT = ("w", "l", "m", "mult", "sa", "sb", "sd")
DEVICE_PREFIX = "sky130_fd_pr__"


class NetlistError(Exception):
    pass


def kit_file(kind):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    base = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    path = base / ("spice/sky130_fd_sc_hd.spice" if kind == "spice" else "cdl/sky130_fd_sc_hd.cdl")
    if not path.is_file():
        raise NetlistError(f"kit netlist {path} not found")
    return path


def _subckt(path, name):
    lines = path.read_text().splitlines()
    body = None
    for line in lines:
        words = line.split()
        if body is None:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
                body = [line]
            continue
        body.append(line)
        if words and words[0].lower() == ".ends":
            return body
    if body is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    raise NetlistError(f"{path}: subcircuit {name} has no .ends")


def _joined(lines):
    cards = []
    for line in lines:
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"continuation line with nothing to continue: {line}")
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())
    return cards


def from_cdl(name, path=None):
    path = path or kit_file("cdl")
    cards = _joined(_subckt(path, name))
    out = []
    for card in cards:
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            out.append(" ".join(words))
        elif head == ".ends":
            out.append(f".ends {name}")
        elif head.startswith("m"):
            nodes, model, rest = words[1:5], words[5], words[6:]
            params = {}
            for word in rest:
                if "=" not in word:
                    raise NetlistError(f"{path}: {name}: unreadable parameter '{word}' in {words[0]}")
                key, value = word.split("=", 1)
                params[key.lower()] = value
            for key in ("w", "l"):
                if key not in params:
                    raise NetlistError(f"{path}: {name}: device {words[0]} has no {key}")
            model = model if model.startswith("sky130_fd_pr__") else "sky130_fd_pr__" + model
            kept = " ".join(f"{key}={params[key]}" for key in KEPT if key in params)
            # the kit models are subcircuits, so every device becomes an instance
            out.append(f"X{words[0]} {' '.join(nodes)} {model} {kept}")
        else:
            raise NetlistError(f"{path}: {name}: card '{words[0]}' is not a MOSFET")
    return "\n".join(out) + "\n"


def join_fingers(lines):
    """Parallel fingers as one instance each: the same model, gate, body, width and length, between
    the same two nets in either order. The kit's SPICE netlist draws every finger of a wide cell as
    its own device, and the sky130 subcircuits take m. Only a device that gives w and l alone is
    joined, because a one-sided parameter (ad, as, sa, sb) would land on the wrong net once drain and
    source are swapped. Returns the lines and the count of fingers folded into another instance."""
    out, first, count, joined = [], {}, {}, 0
    for number, line in enumerate(lines):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            out.append(line)
            continue
        devices = [place for place, word in enumerate(words) if word.startswith(DEVICE_PREFIX)]
        if not devices:
            out.append(line)
            continue
        if devices[0] != 5:
            raise NetlistError(f"device {words[0]} has {devices[0] - 1} nets before its model, not four")
        params = words[6:]
        for word in params:
            if "=" not in word:
                raise NetlistError(f"device {words[0]}: unreadable parameter '{word}'")
        continued = number + 1 < len(lines) and lines[number + 1].startswith("+")
        if continued or sorted(word.split("=", 1)[0].lower() for word in params) != ["l", "w"]:
            out.append(line)
            continue

        drain, gate, source, body, model = words[1:6]
        key = (tuple(sorted((drain, source))), gate, body, model, tuple(sorted(word.lower() for word in params)))
        if key in first:
            count[key] += 1
            joined += 1
            continue
        first[key] = len(out)
        count[key] = 1
        out.append(line)
    for key, index in first.items():
        if count[key] > 1:
            out[index] = f"{out[index]} m={count[key]}"
    return out, joined


def mismatch(section):
    """Model sections of the sky130 library that draw device mismatch."""
    return section.endswith("_mm") or section.startswith("mc")


def from_spice(name, path=None):
    """The kit SPICE subcircuit with its parallel fingers joined, and the count joined."""
    path = path or kit_file("spice")
    lines, joined = join_fingers(_subckt(path, name))
    return "\n".join(lines) + "\n", joined


def text(cell):
    if cell.netlist == "cdl":
        body = from_cdl(cell.name)
        source = "kit CDL schematic, converted"
    else:
        body, joined = from_spice(cell.name)
        # m shares one mismatch draw among the fingers, where the netlist as shipped draws each
        if joined and mismatch(family.PROCESS):
            raise NetlistError(f"{cell.name}: joined fingers are not the shipped circuit in the "
                               f"model section {family.PROCESS}, which draws mismatch per device")
        source = (f"kit SPICE netlist, {joined} parallel fingers joined into the instance beside them"
                  if joined else "kit SPICE netlist, as shipped")
    return f"* {cell.name} from the {source}\n{body}"


def write(cell, directory=None):
    path = (Path(directory) if directory else BUILD) / f"{cell.name}.spice"
    content = text(cell)
    if not path.is_file() or path.read_text() != content:
        files.write_text(path, content)
    return path
