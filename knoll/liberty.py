import re
from pathlib import Path

from liberty.parser import ParserError, parse_liberty

from . import family as family_module
from . import files, kit, leakage, toggle
from .cell import ROOT

FRAGMENTS = ROOT / "build" / "lib" / "fragments"
LIBRARIES = ROOT / "build" / "lib"
# libraries and fragments of knoll lib at pairs apart from the default build
PAIRS = LIBRARIES / "pairs"
PAIR_FRAGMENTS = PAIRS / "fragments"
# the first line of a fragment says what made it
SIMULATED = "/* simulated by knoll characterise in its own ngspice runs */"
PREDICTED = "/* predicted by knoll lib from its fitted model, data sha256 {} */"
PREDICTED_LINE = re.compile(re.escape(PREDICTED).replace(re.escape("{}"), "([0-9a-f]{64})"))
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


class LibertyError(Exception):
    pass


def number(value):
    text = f"{value:.10f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def vector(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def template_name(index_1, index_2):
    return f"knoll_delay_{len(index_1)}x{len(index_2)}"


def power_template_name(*indices):
    return "knoll_power_" + "x".join(str(len(index)) for index in indices)


def library_name(family, corner):
    return f"knoll_{family}_{corner}"


def _function(expression):
    return expression.replace(" ", "")


def _table(name, index_1, index_2, values, indent, template=None):
    pad = " " * indent
    rows = (",\n" + pad + "    ").join(vector(row) for row in values)
    return (f"{pad}{name} (\"{template or template_name(index_1, index_2)}\") {{\n"
            f"{pad}  index_1 ({vector(index_1)});\n"
            f"{pad}  index_2 ({vector(index_2)});\n"
            f"{pad}  values ({rows});\n"
            f"{pad}}}\n")


def _vector_table(name, index_1, values, indent):
    pad = " " * indent
    return (f"{pad}{name} (\"{power_template_name(index_1)}\") {{\n"
            f"{pad}  index_1 ({vector(index_1)});\n"
            f"{pad}  values ({vector(values)});\n"
            f"{pad}}}\n")


def _energy(entry, quantity, where):
    """One energy table of a result entry, once it is there and has the entry's own indices."""
    if quantity not in entry:
        raise LibertyError(f"{where}: no {quantity} in the result")
    values = entry[quantity]
    if "index_2" in entry:
        rows, columns = len(entry["index_1"]), len(entry["index_2"])
        fits = len(values) == rows and all(len(row) == columns for row in values)
        size = f"{rows} by {columns}"
    else:
        fits = len(values) == len(entry["index_1"])
        size = f"{len(entry['index_1'])} long"
    if not fits:
        raise LibertyError(f"{where}: {quantity} is not {size} as its indices are")
    return values


def _arc_power(cell, arc_name, arc):
    """internal_power groups of one arc, one per power rail."""
    index_1, index_2 = arc["index_1"], arc["index_2"]
    template = power_template_name(index_1, index_2)
    where = f"{cell.name} arc {arc_name}"
    lines = []
    for rail in cell.power_rails():
        lines.append("    internal_power () {")
        lines.append(f'      related_pin : "{arc["related"]}";')
        lines.append(f'      related_pg_pin : "{rail}";')
        if arc["when"]:
            lines.append(f'      when : "{arc["when"]}";')
        for edge in POWER_TABLES:
            values = _energy(arc, f"{edge}_{rail}", where)
            lines.append(_table(edge, index_1, index_2, values, 6, template).rstrip("\n"))
        lines.append("    }")
    return lines


def _toggle_power(cell, pin_name, toggle):
    """internal_power groups of an input that toggles with the outputs held, one per power rail."""
    index_1 = toggle["index_1"]
    where = f"{cell.name} pin {pin_name} toggle"
    lines = []
    for rail in cell.power_rails():
        lines.append("    internal_power () {")
        lines.append(f'      related_pg_pin : "{rail}";')
        if toggle.get("when"):
            lines.append(f'      when : "{toggle["when"]}";')
        for edge in POWER_TABLES:
            values = _energy(toggle, f"{edge}_{rail}", where)
            lines.append(_vector_table(edge, index_1, values, 6).rstrip("\n"))
        lines.append("    }")
    return lines


def _leakage(cell, result, unit):
    """cell_leakage_power and a leakage_power group of every input state and power rail, in
    leakage units of unit watts. cell_leakage_power is the mean over the states of the sum over
    the rails."""
    currents = result["leakage"]
    states = [toggle.when_string(state) for state in leakage.states(cell)]
    strays = sorted(set(currents) - set(states))
    if strays:
        raise LibertyError(f"{cell.name}: leakage of state {', '.join(strays)}, which is no state of "
                           f"the cell's inputs")
    lines = []
    totals = []
    for when in states:
        total = 0.0
        for rail in cell.power_rails():
            if rail not in currents.get(when, {}):
                raise LibertyError(f"{cell.name}: no leakage of state {when or 'none'} on {rail} "
                                   f"in the result")
            value = cell.rail_voltage(rail, result["supply"]) * currents[when][rail] / unit
            total += value
            lines.append("  leakage_power () {")
            if when:
                lines.append(f'    when : "{when}";')
            lines.append(f'    related_pg_pin : "{rail}";')
            lines.append(f"    value : {number(value)};")
            lines.append("  }")
        totals.append(total)
    return [f"  cell_leakage_power : {number(sum(totals) / len(totals))};"] + lines


def cell_group(cell, result, area, leakage_unit=None):
    """The cell group of one cell at one corner, from its characterisation result.

    leakage_unit is the watts of the library's leakage_power_unit, by default the kit's."""
    if result["cell"] != cell.name:
        raise LibertyError(f"result of {result['cell']} given for {cell.name}")
    toggles = result.get("toggles", {})
    inputs = {pin.name for pin in cell.inputs}
    strays = sorted(set(toggles) - inputs)
    if strays:
        raise LibertyError(f"{cell.name}: toggles of {', '.join(strays)}, which is no input of the cell")
    lines = [f'cell ("{cell.name}") {{', f"  area : {number(area)};"]

    if cell.level_shifter:
        data = cell.pin_with_role("level_shifter_data")
        if data is None or len(cell.outputs) != 1:
            raise LibertyError(f"{cell.name}: a level shifter needs one data pin and one output")
        ranges = family_module.get(cell.family)["ranges"]
        low_in, high_in = ranges[cell.axis_of(data.power)]
        low_out, high_out = ranges[cell.axis_of(cell.outputs[0].power)]
        lines += ["  is_level_shifter : true;",
                  f'  level_shifter_type : {cell.level_shifter["type"]};',
                  f"  input_voltage_range ({number(low_in)}, {number(high_in)});",
                  f"  output_voltage_range ({number(low_out)}, {number(high_out)});"]
    if cell.pin_with_role("isolation_enable"):
        lines.append("  is_isolation_cell : true;")

    # rails
    for rail in cell.rails.values():
        lines.append(f'  pg_pin ("{rail.name}") {{')
        lines.append(f'    voltage_name : "{rail.name}";')
        lines.append(f"    pg_type : {rail.pg_type};")
        if rail.bias:
            lines.append(f'    related_bias_pin : "{rail.bias}";')
        if rail.pg_type in ("nwell", "pwell"):
            lines.append("    physical_connection : device_layer;")
        lines.append("  }")

    # state leakage, which the direct route does not measure
    if "leakage" in result:
        lines += _leakage(cell, result, leakage_unit or kit.leakage_scale(kit.read_header()))

    powers = [rail.name for rail in cell.rails.values() if rail.pg_type == "primary_power"]
    grounds = [rail.name for rail in cell.rails.values() if rail.pg_type == "primary_ground"]
    power_down = "+".join([f"!{name}" for name in powers] + grounds)

    for pin in cell.pins.values():
        lines.append(f'  pin ("{pin.name}") {{')
        lines.append(f"    direction : {pin.direction};")
        lines.append(f'    related_power_pin : "{pin.power}";')
        lines.append(f'    related_ground_pin : "{pin.ground}";')
        if pin.direction == "input":
            capacitance = result["pincap"].get(pin.name)
            if capacitance is None:
                raise LibertyError(f"{cell.name}: no capacitance of pin {pin.name} in the result")
            rise, fall = capacitance["rise"], capacitance["fall"]
            lines.append(f"    capacitance : {number(0.5 * (rise + fall))};")
            lines.append(f"    rise_capacitance : {number(rise)};")
            lines.append(f"    fall_capacitance : {number(fall)};")
            slews = [max(arc["index_1"]) for arc in result["arcs"].values() if arc["related"] == pin.name]
            lines.append(f"    max_transition : {number(max(slews))};")
            if cell.level_shifter:
                lines.append(f'    input_signal_level : "{pin.power}";')
            if pin.role == "level_shifter_data":
                lines.append("    level_shifter_data_pin : true;")
            if pin.role == "isolation_data":
                lines.append("    isolation_cell_data_pin : true;")
            if pin.role == "isolation_enable":
                lines.append("    isolation_cell_enable_pin : true;")
            if pin.name in toggles:
                lines += _toggle_power(cell, pin.name, toggles[pin.name])
        else:
            named = {name: arc for name, arc in result["arcs"].items() if arc["output"] == pin.name}
            arcs = list(named.values())
            if not arcs:
                raise LibertyError(f"{cell.name}: output {pin.name} has no arc in the result")
            lines.append(f'    function : "{_function(pin.function)}";')
            lines.append(f'    power_down_function : "{power_down}";')
            if cell.level_shifter:
                lines.append(f'    output_signal_level : "{pin.power}";')
            lines.append(f"    max_capacitance : {number(min(max(arc['index_2']) for arc in arcs))};")
            transitions = [value for arc in arcs for name in ("rise_transition", "fall_transition")
                           for row in arc[name] for value in row]
            lines.append(f"    max_transition : {number(max(transitions))};")
            for arc in arcs:
                lines.append("    timing () {")
                lines.append(f'      related_pin : "{arc["related"]}";')
                lines.append(f"      timing_sense : {arc['sense']};")
                lines.append("      timing_type : combinational;")
                if arc["when"]:
                    lines.append(f'      when : "{arc["when"]}";')
                    lines.append(f'      sdf_cond : "{arc["when"]}";')
                for name in TABLES:
                    lines.append(_table(name, arc["index_1"], arc["index_2"], arc[name], 6).rstrip("\n"))
                lines.append("    }")
            for name, arc in named.items():
                lines += _arc_power(cell, name, arc)
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def fragment_path(cell_name, corner_name, directory=None):
    return Path(directory or FRAGMENTS) / cell_name / f"{corner_name}.lib"


def write_fragment(cell, result, directory=None, model=None):
    """The cell group of a result with a first line that says what made it: the digest of the
    model that predicted it, or without one, the direct route's ngspice runs."""
    path = fragment_path(cell.name, result["corner"], directory)
    made = PREDICTED.format(model) if model else SIMULATED
    return files.write_text(path, made + "\n" + cell_group(cell, result, kit.cell_area(cell.name)))


def fragment_origin(path, text, remedy):
    """The digest of the model that predicted a fragment, or None for one of ngspice runs."""
    first = text.split("\n", 1)[0]
    if first == SIMULATED:
        return None
    match = PREDICTED_LINE.fullmatch(first)
    if not match:
        raise LibertyError(f"fragment {path} does not say whether ngspice or the model made it; {remedy}")
    return match.group(1)


def read_fragment(cell, path, remedy):
    """A fragment's text, once it parses as exactly one cell group of the cell."""
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise LibertyError(f"fragment {path} is not text ({error}); {remedy}") from None
    # the wrapper opens on the fragment's first line, so the parser's line numbers are the file's
    try:
        library = parse_liberty("library (fragment) { " + text + "\n}\n")
    except (ParserError, AssertionError, ValueError) as error:
        reason = " ".join(str(error).split())
        raise LibertyError(f"fragment {path} does not parse ({reason}); {remedy}") from None
    groups = [(group.group_name, [kit.plain(arg) for arg in group.args]) for group in library.groups]
    if groups != [("cell", [cell.name])] or library.attributes:
        found = ", ".join(f"{kind} ({', '.join(map(str, args))})" for kind, args in groups)
        raise LibertyError(f"fragment {path} holds {found or 'no group'} where only the cell group "
                           f"of {cell.name} belongs; {remedy}")
    return text


def provenance(made):
    """The opening comment of a library, with a line for each cell: the digest of the model that
    predicted it, or the direct route's ngspice runs."""
    if not made:
        return ["/* generated by knoll, with no cell; do not edit */"]
    lines = ["/* generated by knoll; do not edit"]
    for cell_name, model in made:
        if model:
            lines.append(f"   {cell_name}: predicted by knoll lib from its fitted model, data sha256 {model}")
        else:
            lines.append(f"   {cell_name}: simulated by knoll characterise in its own ngspice runs")
    lines[-1] += " */"
    return lines


def header(family, corner, header, rails, templates, power_templates=(), made=()):
    """Library header: how its cells were made, units, thresholds and driver waveform from the kit,
    conditions from the corner."""
    name = library_name(family, corner.name)
    thresholds = "\n".join(f"  {key} : {number(value)};" for key, value in sorted(header.thresholds.items()))
    wave = header.driver_waveform
    template = wave["template"]
    variables = wave["template_group"]
    waveform_rows = ",\n      ".join(vector(row) for row in wave["values"])
    load_value, load_unit = header.capacitive_load_unit
    lines = provenance(made) + [
        f'library ("{name}") {{',
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
        f'  time_unit : "{header.time_unit}";',
        f'  voltage_unit : "{header.voltage_unit}";',
        f'  current_unit : "{header.current_unit}";',
        f'  leakage_power_unit : "{header.leakage_power_unit}";',
        f'  pulling_resistance_unit : "{header.pulling_resistance_unit}";',
        f"  capacitive_load_unit ({number(load_value)}, {load_unit});",
        thresholds,
        f"  slew_derate_from_library : {number(header.slew_derate)};",
        f"  nom_process : {number(1.0)};",
        f"  nom_temperature : {number(corner.temperature)};",
        f"  nom_voltage : {number(corner.nominal_voltage)};",
        f'  operating_conditions ("{corner.name}") {{',
        f"    process : {number(1.0)};",
        f"    temperature : {number(corner.temperature)};",
        f"    voltage : {number(corner.nominal_voltage)};",
        "  }",
        f'  default_operating_conditions : "{corner.name}";',
    ]
    for rail, volts in sorted(rails.items()):
        lines.append(f'  voltage_map ("{rail}", {number(volts)});')
    lines.append(f'  lu_table_template ("{template}") {{')
    lines.append(f'    variable_1 : {variables["variable_1"]};')
    lines.append(f'    variable_2 : {variables["variable_2"]};')
    lines.append(f"    index_1 ({vector(wave['index_1'])});")
    lines.append(f"    index_2 ({vector(wave['index_2'])});")
    lines.append("  }")
    lines.append(f'  normalized_driver_waveform ("{template}") {{')
    if wave.get("name"):
        lines.append(f'    driver_waveform_name : "{wave["name"]}";')
    lines.append(f"    index_1 ({vector(wave['index_1'])});")
    lines.append(f"    index_2 ({vector(wave['index_2'])});")
    lines.append(f"    values ({waveform_rows});")
    lines.append("  }")
    for rows, columns in sorted(templates):
        lines.append(f'  lu_table_template ("knoll_delay_{rows}x{columns}") {{')
        lines.append("    variable_1 : input_net_transition;")
        lines.append("    variable_2 : total_output_net_capacitance;")
        lines.append(f"    index_1 ({vector(range(1, rows + 1))});")
        lines.append(f"    index_2 ({vector(range(1, columns + 1))});")
        lines.append("  }")
    for size in sorted(power_templates):
        lines.append(f'  power_lut_template ("knoll_power_{"x".join(map(str, size))}") {{')
        lines.append("    variable_1 : input_transition_time;")
        if len(size) == 2:
            lines.append("    variable_2 : total_output_net_capacitance;")
        for axis, count in enumerate(size, start=1):
            lines.append(f"    index_{axis} ({vector(range(1, count + 1))});")
        lines.append("  }")
    return "\n".join(lines) + "\n"


def merge(family, corner_name, cells, directory=None, output=None, left_out=(), direct=False):
    """One library per family and corner: the kit's header facts and the fragment of every cell
    that is not left out. The voltage map holds the rails of every cell, left out or not.

    direct merges for the direct route, which takes no fragment that the model predicted."""
    corner = family_module.by_name(family, corner_name)
    kit_header = kit.read_header()
    rails = {}
    bodies = []
    made = []
    templates = set()
    power_templates = set()
    pair = "/".join(f"{volts:.2f}" for _, volts in corner.supply)
    if direct:
        command = f"knoll characterise --family {family} --corner {corner_name}"
    else:
        command = f"knoll lib --family {family} --pair {pair}"
    remedy = f"{command} writes it"
    for cell in cells:
        for rail in cell.rails:
            rails[rail] = cell.rail_voltage(rail, corner.volts)
        if cell.name in left_out:
            continue
        path = fragment_path(cell.name, corner_name, directory)
        if not path.is_file():
            raise LibertyError(f"no fragment of {cell.short} at {corner_name} ({path}); {remedy}")
        text = read_fragment(cell, path, remedy + " again")
        model = fragment_origin(path, text, remedy + " again")
        if direct and model:
            raise LibertyError(f"fragment {path} was predicted from the model by knoll lib, and the "
                               f"direct route merges only its own ngspice runs; {command} writes one")
        made.append((cell.name, model))
        body = text.split("\n", 1)[1]
        bodies.append(body)
        for line in body.splitlines():
            stripped = line.strip()
            if stripped.startswith(TABLES):
                size = stripped.split('"')[1].removeprefix("knoll_delay_")
                rows, columns = size.split("x")
                templates.add((int(rows), int(columns)))
            elif stripped.startswith(POWER_TABLES):
                size = stripped.split('"')[1].removeprefix("knoll_power_")
                power_templates.add(tuple(int(count) for count in size.split("x")))
    text = header(family, corner, kit_header, rails, templates, power_templates, made)
    text += "".join("\n" + "\n".join("  " + line if line else line for line in body.splitlines()) + "\n"
                    for body in bodies)
    text += "}\n"
    output = Path(output) if output else LIBRARIES / family / f"{library_name(family, corner_name)}.lib"
    return files.write_text(output, text)
