import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_DIR = ROOT / "cells"
PREFIX = "sky130_fd_sc_hd__"

PG_TYPES = {"primary_power", "primary_ground", "backup_power", "nwell", "pwell"}
SENSES = {"positive_unate", "negative_unate"}
ROLES = {None, "level_shifter_data", "isolation_data", "isolation_enable"}
POWER_TYPES = ("primary_power", "backup_power")
GROUND_TYPES = ("primary_ground", "pwell")
TERM = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|()]))")


class CellError(Exception):
    pass


@dataclass
class Rail:
    name: str
    pg_type: str
    bias: str | None = None
    tie: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    power: str
    ground: str
    function: str | None = None
    role: str | None = None
    asserted: int | None = None


@dataclass
class Arc:
    related: str
    output: str
    sense: str
    when: dict[str, int] = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.related}_{self.output}"

    @property
    def when_string(self):
        terms = [pin if level else f"!{pin}" for pin, level in sorted(self.when.items())]
        return "&".join(terms)


@dataclass
class Cell:
    name: str
    family: str
    netlist: str
    axes: dict[str, str]
    rails: dict[str, Rail]
    pins: dict[str, Pin]
    arcs: list[Arc]
    estimate: dict[str, float]
    level_shifter: dict | None = None

    @property
    def short(self):
        return self.name.removeprefix(PREFIX)

    @property
    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]

    def pin_with_role(self, role):
        found = [pin for pin in self.pins.values() if pin.role == role]
        return found[0] if found else None

    def axis_of(self, rail):
        for axis, name in self.axes.items():
            if name == rail:
                return axis
        return None

    def power_rails(self):
        """Rails that a written internal_power names as its related_pg_pin."""
        return [rail.name for rail in self.rails.values() if rail.pg_type in POWER_TYPES]

    def root_rail(self, rail):
        """The rail that a tied rail follows, or the rail itself."""
        record = self.rails[rail]
        return self.root_rail(record.tie) if record.tie else rail

    def supplying_rails(self):
        """(rail, power rail) of every rail whose source can deliver energy: the power rails and
        the wells tied to them."""
        found = []
        for rail in self.rails.values():
            root = self.root_rail(rail.name)
            if self.rails[root].pg_type in POWER_TYPES:
                found.append((rail.name, root))
        return found

    def evaluate(self, output, levels):
        """An output's function at input levels given as {pin: 0 or 1}."""
        return evaluate(self.pins[output].function, levels, f"{self.name} pin {output}")

    def toggles(self):
        """(pin, side state) of each input with a state of the others in which its toggling
        leaves every output where it is; the first such state in sorted order."""
        found = []
        names = sorted(pin.name for pin in self.inputs)
        for pin in names:
            others = [name for name in names if name != pin]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                if all(self.evaluate(out.name, {**side, pin: 0}) == self.evaluate(out.name, {**side, pin: 1})
                       for out in self.outputs):
                    found.append((pin, side))
                    break
        return found

    def rail_voltage(self, rail, supply):
        """Voltage of a rail at a supply point given as {axis: volts}."""
        record = self.rails[rail]
        if record.tie:
            return self.rail_voltage(record.tie, supply)
        if record.pg_type in ("primary_ground", "pwell"):
            return 0.0
        axis = self.axis_of(rail)
        if axis is None:
            raise CellError(f"{self.name}: rail {rail} is on no supply axis")
        if axis not in supply:
            raise CellError(f"{self.name}: supply point {supply} gives no {axis}")
        return float(supply[axis])


def evaluate(function, levels, where):
    """A Liberty function of ! & | and parentheses at levels given as {pin: 0 or 1}."""
    tokens = []
    position = 0
    text = function.rstrip()
    while position < len(text):
        match = TERM.match(text, position)
        if not match:
            raise CellError(f"{where}: function {function!r} does not read at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()

    def expression(index):
        value, index = term(index)
        while index < len(tokens) and tokens[index] == "|":
            right, index = term(index + 1)
            value = value | right
        return value, index

    def term(index):
        value, index = factor(index)
        while index < len(tokens) and tokens[index] == "&":
            right, index = factor(index + 1)
            value = value & right
        return value, index

    def factor(index):
        if index >= len(tokens):
            raise CellError(f"{where}: function {function!r} ends early")
        token = tokens[index]
        if token == "!":
            value, index = factor(index + 1)
            return 1 - value, index
        if token == "(":
            value, index = expression(index + 1)
            if index >= len(tokens) or tokens[index] != ")":
                raise CellError(f"{where}: function {function!r} has an unclosed parenthesis")
            return value, index + 1
        if token in "&|)":
            raise CellError(f"{where}: function {function!r} has {token!r} where a pin belongs")
        if token not in levels:
            raise CellError(f"{where}: function {function!r} names {token}, which has no level")
        return int(bool(levels[token])), index + 1

    value, index = expression(0)
    if index != len(tokens):
        raise CellError(f"{where}: function {function!r} has {tokens[index]!r} left over")
    return value


def _need(table, key, where):
    if key not in table:
        raise CellError(f"{where}: missing '{key}'")
    return table[key]


def load(name, directory=None):
    directory = Path(directory) if directory else CELL_DIR
    full = name if name.startswith(PREFIX) else PREFIX + name
    path = directory / f"{full}.toml"
    if not path.is_file():
        raise CellError(f"no cell description {path}")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}")

    rails = {}
    for rail, entry in _need(data, "rails", path).items():
        pg_type = _need(entry, "pg_type", f"{path} rail {rail}")
        if pg_type not in PG_TYPES:
            raise CellError(f"{path}: rail {rail} has unknown pg_type {pg_type}")
        rails[rail] = Rail(rail, pg_type, entry.get("bias"), entry.get("tie"))

    pins = {}
    for pin, entry in _need(data, "pins", path).items():
        where = f"{path} pin {pin}"
        record = Pin(pin, _need(entry, "direction", where), _need(entry, "power", where),
                     _need(entry, "ground", where), entry.get("function"), entry.get("role"),
                     entry.get("asserted"))
        if record.role not in ROLES:
            raise CellError(f"{where}: unknown role {record.role}")
        for rail in (record.power, record.ground):
            if rail not in rails:
                raise CellError(f"{where}: rail {rail} is not a rail of the cell")
        pins[pin] = record

    cell = Cell(full, _need(data, "family", path), _need(data, "netlist", path),
                _need(data, "axes", path), rails, pins, [], _need(data, "estimate", path),
                data.get("level_shifter"))
    if cell.netlist not in ("spice", "cdl"):
        raise CellError(f"{path}: netlist must be spice or cdl")

    enable = cell.pin_with_role("isolation_enable")
    for entry in _need(data, "arcs", path):
        arc = Arc(_need(entry, "related", path), _need(entry, "output", path),
                  _need(entry, "sense", path), dict(entry.get("when", {})))
        if arc.sense not in SENSES:
            raise CellError(f"{path}: arc {arc.name} has unknown sense {arc.sense}")
        if arc.related not in pins or arc.output not in pins:
            raise CellError(f"{path}: arc {arc.name} names an unknown pin")
        # a data arc of an isolation cell is measured with the clamp released
        if enable and pins[arc.related].role == "isolation_data" and enable.name not in arc.when:
            arc.when[enable.name] = 1 - int(enable.asserted)
        side = set(p.name for p in cell.inputs) - {arc.related}
        if set(arc.when) != side:
            raise CellError(f"{path}: arc {arc.name} must hold every side input {sorted(side)}")
        cell.arcs.append(arc)
    return cell


def all_cells(directory=None):
    directory = Path(directory) if directory else CELL_DIR
    return sorted(path.stem for path in directory.glob(f"{PREFIX}*.toml"))
