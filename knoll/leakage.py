import itertools

from . import decks, netlist, run
from .batch import CharacterisationError
from .toggle import when_string

# ngspice's default gmin of 1e-12 S puts a picoampere per volt on every node, as much as the
# leakage of some states; at 1e-15 the smallest currents still read 6 to 8% high, and 1e-18
# agrees with 1e-21 to four digits
GMIN = 1e-18


def states(cell):
    """Every state of the cell's inputs, as {pin: 0 or 1}, in sorted order."""
    names = sorted(pin.name for pin in cell.inputs)
    return [dict(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))]


def measurements(cell):
    return tuple(f"leak_{source.lower()}" for source, _ in cell.supplying_rails())


def row(cell, supply, state):
    """One operating point: the supply axes and the input levels in volts."""
    supply = dict(supply)
    levels = {pin: cell.rail_voltage(cell.pins[pin].power, supply) if level else 0.0
              for pin, level in sorted(state.items())}
    return {"supply": supply, "levels": levels,
            "params": list(supply.items()) + [(f"in_{pin}", volts) for pin, volts in levels.items()]}


def render(cell, rows, netlist_text, corner, gmin=GMIN):
    if not rows:
        raise decks.DeckError("a leakage deck needs at least one row")
    rails = [{"name": rail, "value": decks.rail_expression(cell, rail)} for rail in cell.rails]
    return decks.environment().get_template("leakage.sp.j2").render(
        cell=cell.name, rows=rows, models=decks.models_path(), netlist=netlist_text,
        process=corner.process, temperature=corner.temperature, gmin=f"{gmin:g}",
        inputs=sorted(pin.name for pin in cell.inputs), rails=rails,
        sources=[source for source, _ in cell.supplying_rails()], ports=decks.ports(netlist_text, cell))


def currents(cell, record):
    """Current that each power rail delivers, in A, signed: its own source and its tied wells."""
    found = {rail: 0.0 for rail in cell.power_rails()}
    for source, rail in cell.supplying_rails():
        found[rail] += record[f"leak_{source.lower()}"]
    return found


def run_leakage(requests, use_cache=True):
    """Current per power rail of every state of each (cell, corner) request, one deck per cell.

    Returns {(cell name, supply, when): {rail: current in A}}."""
    groups = {}
    for cell, corner in requests:
        entry = groups.setdefault(cell.name, {"cell": cell, "corner": corner, "rows": []})
        if (corner.process, corner.temperature) != (entry["corner"].process, entry["corner"].temperature):
            raise CharacterisationError(f"{cell.name}: leakage corners differ in process or temperature")
        entry["rows"] += [(corner, state, row(cell, corner.supply, state)) for state in states(cell)]

    jobs = []
    for entry in groups.values():
        cell = entry["cell"]
        text = render(cell, [rendered for _, _, rendered in entry["rows"]], netlist.text(cell),
                      entry["corner"])
        jobs.append(run.Job(f"{cell.short}.leakage", text, measurements(cell), len(entry["rows"]),
                            str(decks.models_path()), entry["corner"].process, entry))
    outcomes = run.run(jobs, use_cache=use_cache)

    found = {}
    errors = []
    for job, outcome in zip(jobs, outcomes):
        if outcome.error:
            errors.append(outcome.error)
            continue
        cell = job.meta["cell"]
        for (corner, state, _), record in zip(job.meta["rows"], outcome.records):
            found[(cell.name, tuple(corner.supply), when_string(state))] = currents(cell, record)
    if errors:
        raise CharacterisationError("\n".join(errors))
    return found
