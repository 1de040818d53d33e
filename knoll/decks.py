import hashlib
import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import jinja2

from . import kit, parse


TEMPLATES = Path(__file__).resolve().parent / "templates"
T1 = 50e-12
STEPS_PER_EDGE = 25
# internal nodes switch at the cell's fastest edge whatever the load, so the step never exceeds a share of it
STEPS_PER_INTERNAL_EDGE = 3
SETTLE_EDGES = 8

CPU = parse.CPU
ARC_MEASUREMENTS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                    "settle_1", "settle_2", "settle_3", CPU)
# each edge's window runs from just before its input ramp to the end of its settling time
WINDOWS = (("t1-1p", "t2-1p"), ("t2-1p", "tend-1p"))
EDGE_MARGIN = 1e-12
# tighter than the ngspice default, because a 0.1% error in the supply charge is fJ at large loads
ARC_OPTIONS = "reltol=1e-4 method=gear"


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    slew: float   # library time units
    load: float   # library capacitance units
    supply: tuple  # ((axis, volts), ...)


# one environment, so each template is compiled once however many rows are keyed
@lru_cache(maxsize=None)
def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def models_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise DeckError(f"model library {path} not found")
    return path


def ports(netlist_text, cell):
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell.name:
            return words[2:]
    raise DeckError(f"netlist has no subcircuit {cell.name}")


def rail_expression(cell, rail):
    record = cell.rails[rail]
    if record.tie:
        return rail_expression(cell, record.tie)
    if record.pg_type in ("primary_ground", "pwell"):
        return "0"
    axis = cell.axis_of(rail)
    if axis is None:
        raise DeckError(f"{cell.name}: rail {rail} is on no supply axis")
    return axis


def ramp_seconds(slew, header):
    """0 to 100% time of the driver ramp for a library slew."""
    lower = header.thresholds["slew_lower_threshold_pct_rise"]
    upper = header.thresholds["slew_upper_threshold_pct_rise"]
    if (lower, upper) != (header.thresholds["slew_lower_threshold_pct_fall"],
                          header.thresholds["slew_upper_threshold_pct_fall"]):
        raise DeckError("rise and fall slew thresholds differ; one ramp cannot serve both edges")
    return slew * header.time_scale * header.slew_derate / ((upper - lower) / 100.0)


def check_waveform(header):
    """knoll drives a straight ramp, so the kit's driver waveform must be one."""
    wave = header.driver_waveform
    levels = wave["index_2"]
    for slew, times in zip(wave["index_1"], wave["values"]):
        full = ramp_seconds(slew, header) / header.time_scale
        for level, time in zip(levels, times):
            if abs(time - level * full) > 1e-6 * max(full, 1e-9) + 1e-9:
                raise DeckError(f"driver waveform {wave['name']} is not a straight ramp at slew {slew}")


def edge_estimate(cell, load, header):
    """Fastest and slowest expected output edge in seconds, for step and window sizing only."""
    femto = load * header.capacitance_scale / 1e-15
    estimate = cell.estimate
    steep = min(estimate["rise_ps_per_ff"], estimate["fall_ps_per_ff"])
    slow = max(estimate["rise_ps_per_ff"], estimate["fall_ps_per_ff"])
    fastest = (estimate["edge_ps"] + steep * femto) * 1e-12
    slowest = (estimate["edge_ps"] + slow * femto) * 1e-12
    return fastest, slowest


def step_seconds(cell, fastest):
    return min(fastest / STEPS_PER_EDGE, cell.estimate["edge_ps"] * 1e-12 / STEPS_PER_INTERNAL_EDGE)


def arc_row(cell, point, header, step_scale=1.0):
    ramp = ramp_seconds(point.slew, header)
    fastest, slowest = edge_estimate(cell, point.load, header)
    window = ramp + cell.estimate["delay_ps"] * 1e-12 + SETTLE_EDGES * slowest
    t2 = T1 + window
    row = {
        "supply": dict(point.supply),
        "ramp": f"{ramp:.6e}",
        "load": f"{point.load * header.capacitance_scale:.6e}",
        "t2": f"{t2:.6e}",
        "tend": f"{t2 + window:.6e}",
        "tmax": f"{step_seconds(cell, fastest) * step_scale:.4e}",
    }
    row["params"] = list(row["supply"].items()) + [
        ("ramp", row["ramp"]), ("cl", row["load"]), ("t2", row["t2"]), ("tend", row["tend"])]
    return row


def energy_cards(cell):
    """INTEG and quiet-power cards of every supplying rail over each edge's window."""
    return [{"name": f"e{edge}_{rail.lower()}", "rail": rail, "start": start, "stop": stop}
            for edge, (start, stop) in enumerate(WINDOWS, start=1)
            for rail, _ in cell.supplying_rails()]


def energy_measurements(cell):
    names = []
    for card in energy_cards(cell):
        names += [card["name"], f"{card['name']}_quiet"]
    return tuple(names)


def arc_measurements(cell):
    return ARC_MEASUREMENTS + energy_measurements(cell)


def output_edges(arc):
    """Output edge after the related pin rises, and after it falls."""
    return ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")


def energy_quantities(cell, edges=("rise", "fall")):
    """Names of the energies per edge and power rail, as the writer's rise_power and fall_power."""
    return tuple(f"{edge}_power_{rail}" for edge in edges for rail in cell.power_rails())


def window_times(row):
    """(start, stop) in seconds of each edge's window of a rendered row."""
    t2, tend = float(row["t2"]), float(row["tend"])
    return ((T1 - EDGE_MARGIN, t2 - EDGE_MARGIN), (t2 - EDGE_MARGIN, tend - EDGE_MARGIN))


def rail_energies(cell, record, windows, edges, levels, header, output=None):
    """Energy per edge and power rail in library units: each rail's integral over the window,
    less its quiet power held for the window, and on the output's rail for a rising output,
    less the charge C (v_end - v_start) that the load took at the rail's voltage.

    levels are the output's settled levels at the window bounds; output is (pin, load in F, rail
    voltage) or None where no output moves."""
    scale = kit.femtojoules(header) * 1e-15
    found = {}
    for edge_index, ((start, stop), edge) in enumerate(zip(windows, edges), start=1):
        for rail in cell.power_rails():
            found[f"{edge}_power_{rail}"] = 0.0
        for source, rail in cell.supplying_rails():
            found[f"{edge}_power_{rail}"] += window_energy(record, f"e{edge_index}_{source.lower()}",
                                                           start, stop)
        if output is not None and edge == "rise":
            pin, load, volts = output
            rail = cell.root_rail(cell.pins[pin].power)
            found[f"{edge}_power_{rail}"] -= load * volts * (levels[edge_index] - levels[edge_index - 1])
    return {name: value / scale for name, value in found.items()}


def arc_energies(cell, arc, point, record, header):
    """Internal energy per output edge and power rail of one arc row, in library units."""
    row = arc_row(cell, point, header)
    volts = cell.rail_voltage(cell.pins[arc.output].power, dict(point.supply))
    levels = [record[f"settle_{index}"] for index in (1, 2, 3)]
    return rail_energies(cell, record, window_times(row), output_edges(arc), levels, header,
                         (arc.output, float(row["load"]), volts))


def threshold(header, kind, edge):
    return header.thresholds[f"{kind}_threshold_pct_{edge}"] / 100.0


def crossing(name, trig, targ, td):
    """A TRIG/TARG card; trig and targ are (node, edge, level expression), td names the edge or is None."""
    return {"name": name,
            "trig_node": trig[0], "trig_edge": trig[1].upper(), "trig_val": trig[2],
            "targ_node": targ[0], "targ_edge": targ[1].upper(), "targ_val": targ[2],
            "td": td}


def arc_cards(arc, header, vin, vout):
    """Delay and transition cards of one arc; the first edge follows t1, the second t2."""
    output_first, output_second = output_edges(arc)
    cards = []
    for index, (input_edge, output_edge) in enumerate((("rise", output_first),
                                                       ("fall", output_second))):
        td = "t1-1p" if index == 0 else "t2-1p"
        cards.append(crossing(
            f"cell_{output_edge}",
            (arc.related, input_edge, f"{threshold(header, 'input', input_edge)}*{vin}"),
            (arc.output, output_edge, f"{threshold(header, 'output', output_edge)}*{vout}"), td))
        lower = f"{header.thresholds[f'slew_lower_threshold_pct_{output_edge}'] / 100.0}*{vout}"
        upper = f"{header.thresholds[f'slew_upper_threshold_pct_{output_edge}'] / 100.0}*{vout}"
        first, last = (lower, upper) if output_edge == "rise" else (upper, lower)
        cards.append(crossing(f"{output_edge}_transition", (arc.output, output_edge, first),
                              (arc.output, output_edge, last), td))
    return cards


def expected_levels(cell, arc, supply):
    """Output level before the first edge, before the second, and at the end."""
    high = cell.rail_voltage(cell.pins[arc.output].power, dict(supply))
    low = cell.rail_voltage(cell.pins[arc.output].ground, dict(supply))
    if arc.sense == "positive_unate":
        return low, high, low
    return high, low, high


def render_arc(cell, arc, points, header, netlist_text, corner, step_scale=1.0):
    if not points:
        raise DeckError("an arc deck needs at least one row")
    check_waveform(header)
    rails = [{"name": rail, "value": rail_expression(cell, rail)} for rail in cell.rails]
    related = cell.pins[arc.related]
    side = []
    for pin, level in sorted(arc.when.items()):
        value = rail_expression(cell, cell.pins[pin].power) if level else "0"
        side.append({"name": pin, "value": value})
    rows = [arc_row(cell, point, header, step_scale) for point in points]
    text = environment().get_template("arc.sp.j2").render(
        cell=cell.name, arc=arc, rows=rows, models=models_path(), netlist=netlist_text,
        process=corner.process, temperature=corner.temperature,
        supply=dict(points[0].supply), t1=f"{T1:.6e}", rails=rails, side=side,
        vin=rail_expression(cell, related.power),
        ports=ports(netlist_text, cell),
        cards=arc_cards(arc, header, rail_expression(cell, related.power),
                        rail_expression(cell, cell.pins[arc.output].power)),
        energy=energy_cards(cell), options=ARC_OPTIONS)
    return text, rows


def pincap_rows(cell, pins, supplies):
    """One row per pin under test and supply point; the other inputs sit at their arc's side state."""
    rows = []
    for supply in supplies:
        for pin in pins:
            arcs = [arc for arc in cell.arcs if arc.related == pin.name]
            if not arcs:
                raise DeckError(f"{cell.name}: pin {pin.name} is related to no arc")
            levels = {}
            for other in cell.inputs:
                high = cell.rail_voltage(other.power, dict(supply))
                if other.name == pin.name:
                    levels[other.name] = (0.0, high)
                else:
                    held = high if arcs[0].when[other.name] else 0.0
                    levels[other.name] = (held, held)
            rows.append({"pin": pin.name, "supply": dict(supply), "levels": levels})
    return rows


def render_pincap(cell, rows, header, netlist_text, corner, slew, step=0.5e-12):
    check_waveform(header)
    ramp = ramp_seconds(slew, header)
    settle = cell.estimate["delay_ps"] * 1e-12 + SETTLE_EDGES * cell.estimate["edge_ps"] * 1e-12
    t2 = T1 + ramp + settle
    tend = f"{t2 + ramp + settle:.6e}"
    rails = [{"name": rail, "value": rail_expression(cell, rail)} for rail in cell.rails]
    sweep = []
    for row in rows:
        params = list(row["supply"].items())
        for pin in cell.inputs:
            low, high = row["levels"][pin.name]
            params += [(f"lo_{pin.name}", low), (f"hi_{pin.name}", high)]
        sweep.append({"params": params, "tmax": f"{step:.4e}", "tend": tend})
    return environment().get_template("pincap.sp.j2").render(
        cell=cell.name, rows=rows, sweep=sweep, models=models_path(), netlist=netlist_text,
        process=corner.process, temperature=corner.temperature, supply=rows[0]["supply"],
        inputs=cell.inputs, rails=rails, ports=ports(netlist_text, cell),
        ramp=f"{ramp:.6e}", t1=f"{T1:.6e}", t2=f"{t2:.6e}", tend=tend, options=ARC_OPTIONS)


def pincap_measurements(cell):
    names = []
    for pin in cell.inputs:
        names += [f"q_{pin.name.lower()}_rise", f"q_{pin.name.lower()}_fall"]
    return tuple(names) + (CPU,)


def window_energy(record, name, start, stop):
    """Energy of an energy card pair over its window, less the power at its start held for the window."""
    return record[name] - record[f"{name}_quiet"] * (stop - start)


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()
