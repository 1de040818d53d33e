import math

from . import cache, decks, kit, netlist, run
from .batch import SETTLED_SHARE, CharacterisationError

SETTLES = ("settle_1", "settle_2", "settle_3")
EDGES = ("rise", "fall")


def measurements(cell):
    return SETTLES + decks.energy_measurements(cell) + (decks.CPU,)


def quantities(cell):
    """Energy per edge of the toggled input and power rail."""
    return decks.energy_quantities(cell, EDGES)


def when_string(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in sorted(state.items()))


def _output(cell):
    if len(cell.outputs) != 1:
        raise decks.DeckError(f"{cell.name}: a toggle deck watches one output, not {len(cell.outputs)}")
    return cell.outputs[0]


def row(cell, slew, supply, header, step_scale=1.0):
    """Times and step of one row: an arc row's at no load, without its load parameter."""
    rendered = decks.arc_row(cell, decks.Point(slew, 0.0, tuple(supply)), header, step_scale)
    rendered["params"] = [(name, value) for name, value in rendered["params"] if name != "cl"]
    return rendered


def render(cell, pin, state, rows, header, netlist_text, corner):
    if not rows:
        raise decks.DeckError("a toggle deck needs at least one row")
    decks.check_waveform(header)
    output = _output(cell)
    rails = [{"name": rail, "value": decks.rail_expression(cell, rail)} for rail in cell.rails]
    side = [{"name": name, "value": decks.rail_expression(cell, cell.pins[name].power) if level else "0"}
            for name, level in sorted(state.items())]
    return decks.environment().get_template("toggle.sp.j2").render(
        cell=cell.name, pin=pin, when=when_string(state) or "no other input", rows=rows,
        models=decks.models_path(), netlist=netlist_text, process=corner.process,
        temperature=corner.temperature, supply=rows[0]["supply"], t1=f"{decks.T1:.6e}",
        rails=rails, side=side, vin=decks.rail_expression(cell, cell.pins[pin].power),
        ports=decks.ports(netlist_text, cell), output=output.name,
        energy=decks.energy_cards(cell), options=decks.ARC_OPTIONS)


def expected_level(cell, pin, state, supply):
    output = _output(cell)
    level = cell.evaluate(output.name, {**state, pin: 0})
    return cell.rail_voltage(output.power if level else output.ground, dict(supply))


def check_still(cell, pin, state, supply, record, where):
    """The output sits within 1% of its rail before each edge and at the end."""
    output = _output(cell)
    want = expected_level(cell, pin, state, supply)
    full = cell.rail_voltage(output.power, dict(supply))
    for name in SETTLES:
        level = record[name]
        if not math.isfinite(level) or abs(level - want) > SETTLED_SHARE * full:
            raise CharacterisationError(f"{where}: {output.name} reads {level:.4f} V at {name} where "
                                        f"{want:.2f} V is expected while {pin} toggles")


def energies(cell, rendered, record, header):
    """Energy per input edge and power rail of one row, in library units; no output moves."""
    levels = [record[name] for name in SETTLES]
    return decks.rail_energies(cell, record, decks.window_times(rendered), EDGES, levels, header)


def training_slews(cell):
    """Slews of the input-pin energy rows at every training pair: the kit's index and the midpoint
    of its last interval, because the energy changes with slew alone and gently."""
    slews, _ = kit.read_indices(cell.name)
    return sorted(slews + [round(0.5 * (slews[-2] + slews[-1]), 10)])


def run_toggles(requests, header, use_cache=True):
    """Input-pin energy of each (cell, pin, state, corner, slews) request.

    The rows of one pin at every corner share its decks, so that a few model loads serve them.
    Each row is cached under the key of the deck of that row alone, as arc rows are, so only
    rows not found run. Returns {(cell name, pin, supply, slew): {quantity: value, cpu: seconds}}."""
    groups = {}
    for cell, pin, state, corner, slews in requests:
        key = (cell.name, pin)
        entry = groups.setdefault(key, {"cell": cell, "pin": pin, "state": state, "corner": corner,
                                        "rows": []})
        if (corner.process, corner.temperature) != (entry["corner"].process, entry["corner"].temperature):
            raise CharacterisationError(f"{cell.name} {pin}: toggle corners differ in process or "
                                        "temperature")
        entry["rows"] += [(corner, slew, row(cell, slew, corner.supply, header)) for slew in slews]

    found = {}
    errors = []
    jobs = []
    contexts = {}
    for entry in groups.values():
        cell, pin, state, corner = entry["cell"], entry["pin"], entry["state"], entry["corner"]
        text = netlist.text(cell)
        todo = []
        for row_entry in entry["rows"]:
            row_key = record = None
            if use_cache:
                shared = (str(decks.models_path()), corner.process)
                if shared not in contexts:
                    contexts[shared] = cache.context(*shared)
                alone = render(cell, pin, state, [row_entry[2]], header, text, corner)
                row_key = cache.text_key(alone, contexts[shared])
                records = cache.load(row_key, steps=1, fields=measurements(cell))
                record = None if records is None else records[0]
            if record is None:
                todo.append((row_entry, row_key))
            else:
                _take(found, errors, cell, pin, state, row_entry, record, f"{cell.short}.{pin} from the cache",
                      header)
        if not todo:
            continue
        for number, part in enumerate(run.chunks(todo, run.jobs_count())):
            rows = [row_entry for row_entry, _ in part]
            deck = render(cell, pin, state, [rendered for _, _, rendered in rows], header, text, corner)
            jobs.append(run.Job(f"{cell.short}.{pin}.toggle{number}", deck, measurements(cell),
                                len(part), str(decks.models_path()), corner.process,
                                {"cell": cell, "pin": pin, "state": state, "rows": rows},
                                [row_key for _, row_key in part] if use_cache else None))
    outcomes = run.run(jobs, use_cache=use_cache) if jobs else []

    for job, outcome in zip(jobs, outcomes):
        if outcome.error:
            errors.append(outcome.error)
            continue
        cell, pin, state = job.meta["cell"], job.meta["pin"], job.meta["state"]
        for step, (row_entry, record) in enumerate(zip(job.meta["rows"], outcome.records)):
            _take(found, errors, cell, pin, state, row_entry, record,
                  f"{outcome.log or job.name}, step {step}", header)
    if errors:
        raise CharacterisationError("\n".join(errors))
    return found


def _take(found, errors, cell, pin, state, row_entry, record, where, header):
    """A row's energies, once its output is found still."""
    corner, slew, rendered = row_entry
    try:
        check_still(cell, pin, state, corner.supply, record, f"{where} (slew {slew:g} at {corner.name})")
    except CharacterisationError as error:
        errors.append(str(error))
        return
    values = energies(cell, rendered, record, header)
    values[decks.CPU] = record[decks.CPU]
    found[(cell.name, pin, tuple(corner.supply), slew)] = values
