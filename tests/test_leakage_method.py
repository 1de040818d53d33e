import re
import shutil
from pathlib import Path

import pytest

import conftest
from knoll import decks, family, leakage, netlist, run
from knoll import cell as cell_module
from knoll.toggle import when_string

CASES = Path(__file__).parent / "cases" / "leakage"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
VOLTAGES = (1.20, 1.80)
STATES = ({"A": 0, "SLEEP": 0}, {"A": 0, "SLEEP": 1}, {"A": 1, "SLEEP": 0}, {"A": 1, "SLEEP": 1})
# X low and X high, at least 1.6 times apart in current at both voltages
SWAPPED = ("!A&!SLEEP", "A&!SLEEP")
# the bench keeps its own gmin, a thousandth of the product's or less, so that a gmin error in
# the product cannot cancel in the comparison
BENCH_GMIN = 1e-21
# ngspice's default
DEFAULT_GMIN = 1e-12
SWITCH = 1e-9
RAMP = 100e-12
# the stack node of !A&SLEEP floats between two off transistors once SLEEP rises and needs about
# 3 ms at 1.20 V to settle within 0.1%, so the run lasts 20 ms and its reading at 10 ms is held
# against its end
TEND = 20e-3
TMAX = 1e-6
# the step that lands on the end of a run moved a 1.20 V current by 0.12%, so the run
# goes on past its last reading
TAIL = 10 * TMAX
SETTLED = 1e-3
# the operating point and the settled transient solve the same circuit and agreed within 0.08% in
# trial runs, so 1% leaves room for the integrator's residual displacement current while a doubled
# value misses by 100% and the swapped states by 60% or more
TOLERANCE = 0.01
PICOAMPERE = 1e-12
MEASURED = re.compile(r"^(s\d)_(current_half|current_end|x_end)\s*=\s*(\S+)")
# wells share their rails' sources
TIED = {"VPB": "VPWR", "VNB": "VGND"}
CASE_IDS = [f"{volts:.2f}V-{when_string(state)}" for volts in VOLTAGES for state in STATES]
CASE_PARAMS = [(volts, when_string(state)) for volts in VOLTAGES for state in STATES]


def require_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the second leakage method cannot run")


def benches(cell, high, text):
    """One instance per state, each with its own supply, inputs and output; ground is shared."""
    found = []
    for number, state in enumerate(STATES):
        name = f"s{number}"
        nodes = []
        for port in conftest.subcircuit_ports(text, cell.name):
            port = TIED.get(port, port)
            nodes.append(port if port == "VGND" else f"{name}_{port}")
        found.append({"name": name, "state": when_string(state), "nodes": nodes,
                      "inputs": {pin: ((1 - level) * high, level * high) for pin, level in state.items()}})
    return found


def start_bench(folder, cell, corner, text):
    high = dict(corner.supply)["VPWR"]
    return conftest.start_bench(
        folder, CASES, "inputiso.sp.j2", "leakage", cell=cell.name, models=decks.models_path(), process=corner.process,
        temperature=corner.temperature, netlist=text, gmin=f"{BENCH_GMIN:g}", high=high,
        benches=benches(cell, high, text), switch=f"{SWITCH:.6e}", switch_end=f"{SWITCH + RAMP:.6e}",
        tstep=f"{TMAX / 1000:.6e}", tmax=f"{TMAX:.6e}", half=f"{TEND / 2:.6e}", tend=f"{TEND:.6e}",
        tstop=f"{TEND + TAIL:.6e}")


def finish_bench(folder, spice):
    """{when: {current_half, current_end, x_end}} of one voltage's deck."""
    text = conftest.finish_bench(folder, "leakage", spice)
    found = {}
    for line in text.splitlines():
        match = MEASURED.match(line.strip())
        if match:
            found.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
    names = {f"s{number}": when_string(state) for number, state in enumerate(STATES)}
    assert set(found) == set(names), text
    for figures in found.values():
        assert set(figures) == {"current_half", "current_end", "x_end"}, text
    return {names[name]: figures for name, figures in found.items()}


def product_at_gmin(cell, corners, text, gmin):
    """The product's deck of every state at every corner rendered at another gmin and run as
    run_leakage runs it, as {(volts, when): {rail: current in A}}."""
    rows = [(corner, state, leakage.row(cell, corner.supply, state))
            for corner in corners for state in leakage.states(cell)]
    deck = leakage.render(cell, [rendered for _, _, rendered in rows], text, corners[0], gmin=gmin)
    assert f"gmin={gmin:g}" in deck
    job = run.Job(f"{cell.short}.leakage_gmin", deck, leakage.measurements(cell), len(rows),
                  str(decks.models_path()), corners[0].process)
    outcome, = run.run([job], use_cache=False)
    assert outcome.error is None, outcome.error
    return {(dict(corner.supply)["VPWR"], when_string(state)): leakage.currents(cell, record)
            for (corner, state, _), record in zip(rows, outcome.records)}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The product's VPWR leakage of every state at both voltages, at its own gmin and at ngspice's
    default, and the bench's settled figures, run side by side."""
    require_ngspice()
    cell = cell_module.load(ISOLATION)
    corners = [family.corner("isolation", (volts,)) for volts in VOLTAGES]
    netlist.write(cell)
    text = netlist.text(cell)

    # second method, one deck per voltage
    running = {}
    for corner in corners:
        folder = tmp_path_factory.mktemp("leakage")
        running[dict(corner.supply)["VPWR"]] = folder, start_bench(folder, cell, corner, text)

    # the product, then its deck at the default gmin
    try:
        found = leakage.run_leakage([(cell, corner) for corner in corners], use_cache=False)
        coarse = product_at_gmin(cell, corners, text, DEFAULT_GMIN)
    finally:
        bench = {volts: finish_bench(folder, spice) for volts, (folder, spice) in running.items()}
    product = {(dict(corner.supply)["VPWR"], when_string(state)):
               found[(cell.name, corner.supply, when_string(state))]
               for corner in corners for state in STATES}
    second = {(volts, when): -figures["current_end"]
              for volts, states in bench.items() for when, figures in states.items()}
    return cell, product, coarse, bench, second


def shown(product, second, keys):
    return "\n".join(f"VPWR {volts:.2f} V {when}: product {product[(volts, when)]['VPWR'] / PICOAMPERE:.5f} pA, "
                     f"transient {second[(volts, when)] / PICOAMPERE:.5f} pA, difference "
                     f"{100 * (product[(volts, when)]['VPWR'] / second[(volts, when)] - 1):+.3f}%"
                     for volts, when in keys)


def test_bench_gmin_is_its_own():
    assert BENCH_GMIN <= leakage.GMIN / 1000, f"the product's gmin {leakage.GMIN:g} S is near the bench's"


def test_bench_holds_its_states(measured):
    cell, _, _, bench, _ = measured
    for volts, states in bench.items():
        for state in STATES:
            figures = states[when_string(state)]
            want = cell.evaluate("X", state) * volts
            assert figures["x_end"] == pytest.approx(want, abs=0.01 * volts), (volts, figures)
            # the source's current is negative while it delivers
            half, end = -figures["current_half"], -figures["current_end"]
            assert end > 0 and abs(half - end) < SETTLED * end, (volts, figures)


@pytest.mark.parametrize("volts, when", CASE_PARAMS, ids=CASE_IDS)
def test_product_leakage_matches_second_method(measured, volts, when):
    """The VPWR current of the state, its well included, is the settled current of a 20 ms
    transient with the inputs held, within 1%."""
    _, product, _, _, second = measured
    figures = shown(product, second, [(volts, when)])
    print(f"\n{figures}, tolerance {100 * TOLERANCE:.0f}%")
    assert set(product[(volts, when)]) == {"VPWR"}
    # approx adds 1e-12 to any tolerance unless abs is given, which is a picoampere here
    assert product[(volts, when)]["VPWR"] == pytest.approx(second[(volts, when)], rel=TOLERANCE, abs=0), \
        figures


@pytest.mark.parametrize("volts", VOLTAGES)
def test_broken_measurements_miss_the_second_method(measured, volts):
    """A doubled value and the two states swapped each miss by more than the tolerance."""
    _, product, _, _, second = measured
    keys = [(volts, when_string(state)) for state in STATES]
    figures = shown(product, second, keys)
    values = [second[key] for key in keys]
    assert max(values) > 2 * min(values), figures

    first, other = SWAPPED
    alternatives = {
        "doubled": {when: 2 * product[(volts, when)]["VPWR"] for _, when in keys},
        "states swapped": {first: product[(volts, other)]["VPWR"],
                           other: product[(volts, first)]["VPWR"]},
    }
    for label, found in alternatives.items():
        miss = max(abs(value - second[(volts, when)]) / second[(volts, when)]
                   for when, value in found.items())
        print(f"VPWR {volts:.2f} V, {label}: misses by {100 * miss:.0f}%")
        assert miss > TOLERANCE, f"{label} misses by only {100 * miss:.2f}%\n{figures}"


def test_default_gmin_misses_the_second_method(measured):
    """At ngspice's default gmin the product's deck reads the X-low state at 1.80 V several times
    too high, which the bench must see."""
    _, _, coarse, _, second = measured
    print(f"\ngmin {DEFAULT_GMIN:g} S\n{shown(coarse, second, CASE_PARAMS)}")
    key = (1.80, "!A&!SLEEP")
    miss = abs(coarse[key]["VPWR"] - second[key]) / second[key]
    assert miss > TOLERANCE, shown(coarse, second, [key])
