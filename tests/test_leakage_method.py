import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2
import pytest

from knoll import decks, family, leakage, netlist
from knoll import cell as cell_module
from knoll.toggle import when_string

CASES = Path(__file__).parent / "cases" / "leakage"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
SUPPLY = (1.80,)
# X low and X high, about a factor of 3 apart in current
STATES = ({"A": 0, "SLEEP": 0}, {"A": 1, "SLEEP": 0})
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
SWITCH = 1e-9
RAMP = 100e-12
# an internal node of the X-low state is held only by leakage and settles with a time constant
# near 100 us, so the run lasts 2 ms and the current at its half is checked against its end
TEND = 2e-3
TMAX = 1e-6
SETTLED = 1e-3
# the operating point and the settled transient solve the same circuit and agreed within 0.01% in
# trial runs, so 1% leaves room for the integrator's residual displacement current while a doubled
# value misses by 100% and the swapped states by a factor near 3
TOLERANCE = 0.01
PICOAMPERE = 1e-12
MEASURED = re.compile(r"^(current_half|current_end|x_end)\s*=\s*(\S+)")
# wells share their rails' sources
TIED = {"VPB": "VPWR", "VNB": "VGND"}


def require_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the second leakage method cannot run")


def subcircuit_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"netlist has no subcircuit {name}")


def start_bench(folder, cell, corner, state, text):
    high = dict(corner.supply)["VPWR"]
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)),
                              undefined=jinja2.StrictUndefined).get_template("inputiso.sp.j2").render(
        cell=cell.name, state=when_string(state), models=decks.models_path(), process=corner.process,
        temperature=corner.temperature, netlist=text, gmin=f"{leakage.GMIN:g}", high=high,
        inputs={pin: ((1 - level) * high, level * high) for pin, level in state.items()},
        switch=f"{SWITCH:.6e}", switch_end=f"{SWITCH + RAMP:.6e}",
        nodes=[TIED.get(port, port) for port in subcircuit_ports(text, cell.name)],
        tstep=f"{TMAX / 1000:.6e}", tmax=f"{TMAX:.6e}", half=f"{TEND / 2:.6e}", tend=f"{TEND:.6e}")
    (folder / "leakage.sp").write_text(deck)
    return subprocess.Popen(["ngspice", "-b", "-o", "leakage.log", "leakage.sp"], cwd=folder,
                            env=dict(os.environ, OMP_NUM_THREADS="1"),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish_bench(folder, spice):
    output, _ = spice.communicate()
    log = folder / "leakage.log"
    text = log.read_text() if log.is_file() else ""
    assert spice.returncode == 0, f"{output}\n{text}"
    found = {}
    for line in text.splitlines():
        match = MEASURED.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    assert set(found) == {"current_half", "current_end", "x_end"}, text
    return found


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The product's VPWR leakage of both states and the bench's settled figures, run side by side."""
    require_ngspice()
    cell = cell_module.load(ISOLATION)
    corner = family.corner("isolation", SUPPLY)
    netlist.write(cell)
    text = netlist.text(cell)

    # second method, own decks
    running = {}
    for state in STATES:
        folder = tmp_path_factory.mktemp("leakage")
        running[when_string(state)] = folder, start_bench(folder, cell, corner, state, text)

    # the product
    try:
        found = leakage.run_leakage([(cell, corner)], use_cache=False)
    finally:
        bench = {when: finish_bench(folder, spice) for when, (folder, spice) in running.items()}
    product = {when: found[(cell.name, corner.supply, when)] for when in bench}
    return cell, corner, product, bench


def test_bench_holds_its_states(measured):
    cell, corner, _, bench = measured
    high = dict(corner.supply)["VPWR"]
    for state in STATES:
        figures = bench[when_string(state)]
        want = cell.evaluate("X", state) * high
        assert figures["x_end"] == pytest.approx(want, abs=0.01 * high), figures
        # the source's current is negative while it delivers
        half, end = -figures["current_half"], -figures["current_end"]
        assert end > 0 and abs(half - end) < SETTLED * end, figures


def test_product_leakage_matches_second_method(measured):
    """The VPWR current of each state, its well included, is the settled current of a 2 ms transient
    with the inputs held, within 1%.

    The states differ by more than a factor of 2, so a doubled value and the two states swapped
    each miss by more than the tolerance."""
    _, corner, product, bench = measured
    second = {when: -figures["current_end"] for when, figures in bench.items()}
    shown = "\n".join(f"{when}: product {product[when]['VPWR'] / PICOAMPERE:.4f} pA, "
                      f"transient {value / PICOAMPERE:.4f} pA, "
                      f"difference {(product[when]['VPWR'] - value) / PICOAMPERE:+.5f} pA"
                      for when, value in second.items())
    print(f"\n{corner.name}, tolerance {100 * TOLERANCE:.0f}%\n{shown}")

    assert set(product[when_string(STATES[0])]) == {"VPWR"}
    low, high = sorted(second.values())
    assert high > 2 * low, shown
    for when, value in second.items():
        assert product[when]["VPWR"] == pytest.approx(value, rel=TOLERANCE), shown

    # alternatives that a broken measurement would report
    first, other = (when_string(state) for state in STATES)
    alternatives = {
        "doubled": {when: 2 * product[when]["VPWR"] for when in second},
        "states swapped": {first: product[other]["VPWR"], other: product[first]["VPWR"]},
    }
    for label, values in alternatives.items():
        miss = max(abs(values[when] - value) / value for when, value in second.items())
        print(f"{label}: misses by {100 * miss:.0f}%")
        assert miss > TOLERANCE, f"{label} misses by only {100 * miss:.2f}%\n{shown}"
