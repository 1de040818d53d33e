import shutil
from pathlib import Path

import numpy as np
import pytest

import conftest
from knoll import batch, decks, family, kit, netlist, toggle
from knoll import cell as cell_module

CASES = Path(__file__).parent / "cases" / "energy"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
# the PDK pair, and a pair whose rails differ so that a load charge taken at the wrong rail shows
SHIFTER_SUPPLIES = ((1.80, 1.80), (1.20, 1.95))
SHIFTER_SLEW_INDEX = 3
ISOLATION_SUPPLY = (1.95,)
ISOLATION_SLEW_INDEX = 2
# pin under test, and the other input with the level it holds so that X stays low
HELD = {"A": ("SLEEP", 1), "SLEEP": ("A", 0)}
EDGE_MARGIN = 1e-12
PICOJOULE = 1e-12
EDGES = ("rise", "fall")
# product against numpy, in pJ; ngspice's INTEG and numpy's trapezoids on the same saved points
# have been seen to differ by up to 0.05 fJ
TOLERANCE = 1e-4
# 0.1% of C V^2, the limit that the RC self-test holds the energy cards to, only for the hand figure
SHARE_OF_SWING = 1e-3
# power rail, then its sources as (node vector, current vector) in the raw file
RAILS = {"LOWLVPWR": [("v(lowlvpwr)", "i(vlow)")],
         "VPWR": [("v(vpwr)", "i(vhigh)"), ("v(vpb)", "i(vnwell)")]}


def read_raw(path):
    """Vectors of a binary ngspice raw file of real data, by lower-case name."""
    data = path.read_bytes()
    head, body = data.split(b"Binary:\n", 1)
    lines = head.decode().splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    assert fields["Flags"].startswith("real"), fields["Flags"]
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    first = lines.index("Variables:") + 1
    names = [line.split()[1].lower() for line in lines[first:first + count]]
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    return dict(zip(names, values.T))


def integral(time, power, start, stop):
    """Trapezoids over the saved points, with the power interpolated at both window ends."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside],
                             [np.interp(stop, time, power)]))
    return float(np.trapezoid(values, times))


def rail_energy(vectors, sources, start, stop):
    """Energy that a rail's sources deliver over a window, less their power at its start held for
    the window, and the bare integral, in J."""
    time = vectors["time"]
    net = bare = 0.0
    for node, current in sources:
        power = vectors[node] * -vectors[current]
        whole = integral(time, power, start, stop)
        bare += whole
        net += whole - np.interp(start, time, power) * (stop - start)
    return net, bare


def windows_of(row):
    t2, tend = float(row["t2"]), float(row["tend"])
    return ((decks.T1 - EDGE_MARGIN, t2 - EDGE_MARGIN), (t2 - EDGE_MARGIN, tend - EDGE_MARGIN))


def edge_of(vectors, node, start, stop, full):
    """The edge that a node makes over a window, read off its saved waveform."""
    before, after = np.interp((start, stop), vectors["time"], vectors[node])
    assert abs(after - before) > 0.99 * full, (node, before, after)
    return "rise" if after > before else "fall"


def start_deck(folder, template, **values):
    return conftest.start_bench(folder, CASES, template, "energy", raw="energy.raw", **values)


def finish_deck(folder, spice):
    conftest.finish_bench(folder, "energy", spice)
    return read_raw(folder / "energy.raw")


def require_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the second energy method cannot run")


def report(product, energies):
    return "\n".join(f"{name}: product {1e3 * product[name]:+.4f} fJ, numpy {1e3 * value:+.4f} fJ, "
                     f"difference {1e3 * (product[name] - value):+.4f} fJ"
                     for name, value in energies.items())


def check_alternatives(alternatives, energies, shown):
    for label, values in alternatives.items():
        distance = max(abs(values[name] - energies[name]) for name in energies)
        print(f"{label}: {1e3 * distance:.3f} fJ from the second method")
        assert distance > TOLERANCE, f"{label} is {1e3 * distance:.3f} fJ away\n{shown}"


# arc energies of the level shifter

@pytest.fixture(scope="module", params=SHIFTER_SUPPLIES, ids=lambda volts: "_".join(map(str, volts)))
def point(request, header):
    cell = cell_module.load(SHIFTER)
    corner = family.corner("shifters", request.param)
    slews, loads = kit.read_indices(cell.name)
    spot = decks.Point(slews[SHIFTER_SLEW_INDEX], loads[-1], corner.supply)
    return cell, corner, spot, decks.arc_row(cell, spot, header)


@pytest.fixture(scope="module")
def measured(point, header, tmp_path_factory):
    """The product's energies of the row and the saved waveforms of the same circuit, run side by side."""
    require_ngspice()
    cell, corner, spot, row = point
    netlist.write(cell)
    text = netlist.text(cell)
    supply = dict(corner.supply)
    t1, ramp, t2 = decks.T1, float(row["ramp"]), float(row["t2"])

    # second method, own deck
    folder = tmp_path_factory.mktemp("energy_method")
    spice = start_deck(
        folder, "shifter.sp.j2", cell=cell.name, models=decks.models_path(), process=corner.process,
        temperature=corner.temperature, netlist=text, low=supply["VDDL"], high=supply["VDDH"],
        t1=f"{t1:.6e}", t1_end=f"{t1 + ramp:.6e}", t2=f"{t2:.6e}", t2_end=f"{t2 + ramp:.6e}",
        ports=conftest.subcircuit_ports(text, cell.name), load=row["load"], tmax=row["tmax"],
        tend=row["tend"])

    # the product, for the same row
    try:
        work = batch.Batch(header, use_cache=False)
        work.add_arc(cell, cell.arcs[0], corner, [spot], text, "energy")
        product = work.run()[(cell.name, cell.arcs[0].name, spot)]
    finally:
        vectors = finish_deck(folder, spice)
    return product, vectors


@pytest.fixture(scope="module")
def second(point, measured):
    """Energy per edge and power rail from the saved waveforms, in pJ, with the raw VPWR figure
    of the rising edge."""
    cell, corner, spot, row = point
    _, vectors = measured
    high = dict(corner.supply)["VDDH"]
    swing = float(row["load"]) * high ** 2

    energies = {}
    raw = None
    for start, stop in windows_of(row):
        # the saved output, not the arc's sense, says which window holds the rising edge
        edge = edge_of(vectors, "v(x)", start, stop, high)
        for rail, sources in RAILS.items():
            net, bare = rail_energy(vectors, sources, start, stop)
            if edge == "rise" and rail == "VPWR":
                raw = bare / PICOJOULE
                net -= swing
            energies[f"{edge}_power_{rail}"] = net / PICOJOULE
    return energies, raw, swing / PICOJOULE


def test_product_energy_matches_second_method(header, point, measured, second):
    """Each internal energy of the shifter's row at the kit's largest load and its fourth slew
    matches an integration of the saved supply waveforms in numpy, with the hand figure C V^2 on
    VPWR.

    The row discriminates: a factor of 2 on the energies, a missing or doubled C V^2 term, rise
    and fall swapped, LOWLVPWR and VPWR swapped, and where the rails differ, the load's charge
    taken at LOWLVPWR's voltage, each move some energy further from the second method than the
    tolerance."""
    assert header.capacitance_scale == pytest.approx(1e-12)
    assert kit.voltage_scale(header) == pytest.approx(1.0)
    _, corner, _, row = point
    product, _ = measured
    energies, _, swing = second
    shown = report(product, energies)
    print(f"\n{corner.name}, tolerance {1e3 * TOLERANCE:.3f} fJ\n{shown}")

    for name, value in energies.items():
        assert product[name] == pytest.approx(value, abs=TOLERANCE), shown

    # alternatives that a broken measurement would report
    rails_swapped = {f"{edge}_power_{rail}": product[f"{edge}_power_{other}"]
                     for edge in EDGES for rail, other in (("LOWLVPWR", "VPWR"), ("VPWR", "LOWLVPWR"))}
    edges_swapped = {f"{edge}_power_{rail}": product[f"{other}_power_{rail}"]
                     for rail in RAILS for edge, other in (("rise", "fall"), ("fall", "rise"))}
    alternatives = {
        "factor of 2": {name: 2 * product[name] for name in energies},
        "C V^2 missing": dict(product, rise_power_VPWR=product["rise_power_VPWR"] + swing),
        "C V^2 doubled": dict(product, rise_power_VPWR=product["rise_power_VPWR"] - swing),
        "rise and fall swapped": edges_swapped,
        "LOWLVPWR and VPWR swapped": rails_swapped,
    }
    # at equal rails this alternative is the product itself
    low, high = (dict(corner.supply)[axis] for axis in ("VDDL", "VDDH"))
    if low != high:
        wrong_rail = float(row["load"]) * (high - low) * high / PICOJOULE
        alternatives["C V dv at LOWLVPWR"] = dict(
            product, rise_power_VPWR=product["rise_power_VPWR"] + wrong_rail)
    check_alternatives(alternatives, energies, shown)


def test_hand_figure(point, measured, second):
    """The VPWR supply energy of the rising output edge, with nothing taken off, is C V^2 plus
    the product's internal energy of that edge."""
    product, _ = measured
    _, raw, swing = second
    tolerance = SHARE_OF_SWING * swing
    shown = (f"raw {1e3 * raw:.3f} fJ, C V^2 {1e3 * swing:.3f} fJ, "
             f"rise_power_VPWR {1e3 * product['rise_power_VPWR']:.3f} fJ")
    print(f"\n{point[1].name}: {shown}")
    assert raw == pytest.approx(swing + product["rise_power_VPWR"], abs=tolerance), shown


# input-pin energies of the isolation cell

@pytest.fixture(scope="module")
def toggled(header, tmp_path_factory):
    """The product's input-pin energies of both pins at one slew, and the saved waveforms of the
    same circuits, run side by side."""
    require_ngspice()
    cell = cell_module.load(ISOLATION)
    corner = family.corner("isolation", ISOLATION_SUPPLY)
    slews, _ = kit.read_indices(cell.name)
    slew = slews[ISOLATION_SLEW_INDEX]
    row = toggle.row(cell, slew, corner.supply, header)
    netlist.write(cell)
    text = netlist.text(cell)
    high = dict(corner.supply)["VPWR"]
    t1, ramp, t2 = decks.T1, float(row["ramp"]), float(row["t2"])

    # second method, own decks
    running = {}
    for pin, (held, level) in HELD.items():
        folder = tmp_path_factory.mktemp(f"toggle_{pin.lower()}")
        running[pin] = folder, start_deck(
            folder, "inputiso.sp.j2", cell=cell.name, models=decks.models_path(),
            process=corner.process, temperature=corner.temperature, netlist=text, high=high,
            pin=pin, held=held, level=level * high, t1=f"{t1:.6e}", t1_end=f"{t1 + ramp:.6e}",
            t2=f"{t2:.6e}", t2_end=f"{t2 + ramp:.6e}", ports=conftest.subcircuit_ports(text, cell.name),
            tmax=row["tmax"], tend=row["tend"])

    # the product, for the same rows
    try:
        requests = [(cell, pin, {held: level}, corner, [slew]) for pin, (held, level) in HELD.items()]
        found = toggle.run_toggles(requests, header, use_cache=False)
    finally:
        vectors = {pin: finish_deck(folder, spice) for pin, (folder, spice) in running.items()}
    product = {pin: found[(cell.name, pin, corner.supply, slew)] for pin in HELD}
    return product, vectors, row, high


@pytest.mark.parametrize("pin", HELD)
def test_input_pin_energy_matches_second_method(toggled, pin):
    """The VPWR energy of each edge of a toggling input, X held low and unloaded, matches an
    integration of the saved supply waveforms in numpy.

    Rise and fall swapped miss by more than the tolerance: SLEEP's two edges differ by about
    2.4 fJ, and A's differ in sign, its rising edge returning charge to VPWR."""
    products, vectors, row, high = toggled
    product, saved = products[pin], vectors[pin]

    energies = {}
    for start, stop in windows_of(row):
        # the saved pin, not the deck's order, says which window holds its rising edge
        edge = edge_of(saved, f"v({pin.lower()})", start, stop, high)
        for bound in (start, stop):
            assert abs(np.interp(bound, saved["time"], saved["v(x)"])) < 0.01 * high, bound
        net, _ = rail_energy(saved, RAILS["VPWR"], start, stop)
        energies[f"{edge}_power_VPWR"] = net / PICOJOULE
    assert set(energies) == {"rise_power_VPWR", "fall_power_VPWR"}
    shown = report(product, energies)
    print(f"\n{pin} at VPWR {high:.2f} V, tolerance {1e3 * TOLERANCE:.3f} fJ\n{shown}")

    for name, value in energies.items():
        assert product[name] == pytest.approx(value, abs=TOLERANCE), shown
    if pin == "A":
        assert energies["rise_power_VPWR"] < 0 and product["rise_power_VPWR"] < 0, shown

    swapped = {"rise_power_VPWR": product["fall_power_VPWR"],
               "fall_power_VPWR": product["rise_power_VPWR"]}
    check_alternatives({"rise and fall swapped": swapped}, energies, shown)
