import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import jinja2
import pytest

from knoll import cell as cell_module
from knoll import direct, family, kit, netlist, run

CASES = Path(__file__).parent / "cases"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
PINS = ("A", "SLEEP")
EDGES = ("rise", "fall")

VDD = 1.8

# about 0.2 ns from 0 to VDD on 1.1 fF
CURRENT = 10e-6
LOW = 0.1
HIGH = 0.9
T1 = 0.1e-9
WINDOW = 0.25e-9
T2 = 1.5e-9
TEND = 2.2e-9
STEP = 0.5e-12

# each side input sits at its arc's side state
SIDES = {"A": ("SLEEP", 0.0), "SLEEP": ("A", VDD)}

# the bench averages C over 10-90% of a current ramp, knoll over a full voltage swing
TOLERANCE = 0.15


def models():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"{path} not found"
    return path


def nets(ports, pin, name):
    side, _ = SIDES[pin]
    mapping = {pin: f"pin_{name}", side: f"side_{name}", "X": f"out_{name}",
               "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    return [mapping[port] for port in ports]


def bench_deck(cell):
    text = netlist.text(cell)
    subckt = next(line.split() for line in text.splitlines()
                  if line.split()[:1] and line.split()[0].lower() == ".subckt")
    assert subckt[1] == cell.name
    ports = subckt[2:]
    assert sorted(ports) == sorted(["A", "SLEEP", "X", "VPWR", "VGND", "VPB", "VNB"])

    benches = [{"name": pin.lower(), "pin": pin, "side": SIDES[pin][0], "side_volts": SIDES[pin][1],
                "nets": nets(ports, pin, pin.lower())} for pin in PINS]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("pincap_current.sp.j2").render(
        cell=cell.name, models=models(), netlist=text, benches=benches, vdd=VDD,
        current=CURRENT, low=LOW, high=HIGH, t1=T1, t2=T2, window=WINDOW, tend=TEND, step=STEP)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """The bench's record and knoll's figures, run side by side."""
    cell = cell_module.load(ISOLATION)
    names = tuple(f"{kind}_{pin.lower()}_{edge}" for pin in PINS for edge in EDGES
                  for kind in ("t", "v"))
    job = run.Job("pincap_current", bench_deck(cell), names, 1)
    header = kit.read_header()
    corner = family.corner("isolation", (VDD,))

    # the bench runs in a process of its own, started before knoll's workers
    with ProcessPoolExecutor(max_workers=1) as pool:
        started = pool.submit(run.simulate, job, tmp_path_factory.mktemp("pincap_current"))
        found = direct.pin_capacitances([cell], lambda _: [corner], header, use_cache=False)
        outcome = started.result()
    figures = found[(cell.name, corner.name)]
    knoll = {pin: {edge: figures[pin][edge] * header.capacitance_scale for edge in EDGES}
             for pin in PINS}
    return outcome, knoll


@pytest.fixture(scope="module")
def bench(figures):
    outcome, _ = figures
    assert outcome.error is None, outcome.error
    record = outcome.records[0]

    # the ramp must pass the far level before the current stops, or the switch makes the crossing
    swing = (HIGH - LOW) * VDD
    found = {}
    for pin in PINS:
        key = pin.lower()
        assert record[f"v_{key}_rise"] > HIGH * VDD, f"{pin} stops at {record[f'v_{key}_rise']} V"
        assert record[f"v_{key}_fall"] < LOW * VDD, f"{pin} stops at {record[f'v_{key}_fall']} V"
        found[pin] = {edge: CURRENT * record[f"t_{key}_{edge}"] / swing for edge in EDGES}
    return found


@pytest.fixture(scope="module")
def knoll_figures(figures):
    return figures[1]


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("pin", PINS)
def test_pincap_agrees(bench, knoll_figures, pin, edge):
    ours, theirs = bench[pin][edge], knoll_figures[pin][edge]
    assert abs(ours - theirs) <= TOLERANCE * theirs, (
        f"{pin} {edge}: bench {ours * 1e15:.4f} fF, knoll {theirs * 1e15:.4f} fF")


@pytest.mark.parametrize("pin", PINS)
def test_pincap_edges(bench, knoll_figures, pin):
    rise, fall = knoll_figures[pin]["rise"], knoll_figures[pin]["fall"]

    # knoll's edges usually agree well inside the tolerance, and then nothing more is asserted
    if abs(rise - fall) > TOLERANCE * min(rise, fall):
        ours = bench[pin]["rise"]
        assert abs(ours - rise) < abs(ours - fall), (
            f"{pin}: bench rise {ours * 1e15:.4f} fF is nearer knoll fall {fall * 1e15:.4f} fF "
            f"than knoll rise {rise * 1e15:.4f} fF")
