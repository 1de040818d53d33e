import os
import shutil
import subprocess
from pathlib import Path

import jinja2
import numpy
import pytest

from knoll import cell as cell_module
from knoll import direct, family, kit, netlist

CASES = Path(__file__).parent / "cases" / "pincap"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
VDDL = 1.2
VDDH = 1.8
EDGES = ("rise", "fall")
NETS = {"A": "pin", "LOWLVPWR": "vddl", "VPWR": "vddh", "VPB": "vddh", "VGND": "0", "VNB": "0",
        "X": "out"}

T1 = 50e-12
# the edges sit further apart than in knoll's deck, well past the shifter's 1.5 ns delay
T2 = 3e-9
SETTLE = 2e-9
STEP = 0.25e-12
SENSE = 1.0

# both testbenches integrate the same pin current over the same ramp, and the 55 uV sense drop, the
# step and the numpy integration moved the figure by less than 0.01% when tried, so 1% is ample
# and still far below the 24% between rise and fall at this pair
TOLERANCE = 0.01


def models():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"{path} not found"
    return path


def ramp(header):
    slews, _ = kit.read_indices(SHIFTER)
    slew = slews[direct.PINCAP_SLEW_INDEX]
    assert slew == pytest.approx(0.1225, rel=1e-3)
    lower = header.thresholds["slew_lower_threshold_pct_rise"]
    upper = header.thresholds["slew_upper_threshold_pct_rise"]
    return slew * header.time_scale * header.slew_derate * 100.0 / (upper - lower)


def charge(time, current, start, stop):
    inside = (time > start) & (time < stop)
    times = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, time, current)], current[inside],
                                [numpy.interp(stop, time, current)]))
    return numpy.trapezoid(values, times)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """The bench's figures and knoll's, each rise and fall in F, run side by side."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    cell = cell_module.load(SHIFTER)
    text = netlist.text(cell)
    ports = next(line.split() for line in text.splitlines()
                 if line.split()[:1] and line.split()[0].lower() == ".subckt")[2:]
    assert sorted(ports) == sorted(NETS)

    header = kit.read_header()
    duration = ramp(header)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    deck = environment.get_template("window.sp.j2").render(
        cell=cell.name, models=models(), netlist=text, t1=T1, ramp=duration, t2=T2,
        rails={"vddl": VDDL, "vddh": VDDH}, swing=VDDL, sense=SENSE,
        nets=[NETS[port] for port in ports], step=STEP, tend=T2 + duration + SETTLE,
        output="window.txt")

    folder = tmp_path_factory.mktemp("pincap_window")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "window.sp").write_text(deck)
    spice = subprocess.Popen(["ngspice", "-b", "-o", "window.log", "window.sp"], cwd=folder,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))

    # knoll's own deck while the bench runs
    try:
        corner = family.corner("shifters", (VDDL, VDDH))
        found = direct.pin_capacitances([cell], lambda _: [corner], header, use_cache=False)
    finally:
        _, errors = spice.communicate()
    assert spice.returncode == 0, f"ngspice exited with {spice.returncode}: {errors}"
    knoll = {edge: found[(cell.name, corner.name)]["A"][edge] * header.capacitance_scale
             for edge in EDGES}

    data = numpy.loadtxt(folder / "window.txt", skiprows=1)
    time, current, pin = data[:, 0], data[:, 1], data[:, 2]
    assert time[-1] == pytest.approx(T2 + duration + SETTLE, rel=1e-6)
    assert pin.max() == pytest.approx(VDDL, abs=1e-3) and abs(pin[-1]) < 1e-3
    assert numpy.abs(current).max() * SENSE < 1e-4 * VDDL

    # the source delivers charge on the rising edge and takes it back on the falling edge
    bench = {"rise": charge(time, current, T1, T1 + duration) / VDDL,
             "fall": -charge(time, current, T2, T2 + duration) / VDDL}
    return bench, knoll


@pytest.fixture(scope="module")
def bench(figures):
    return figures[0]


@pytest.fixture(scope="module")
def knoll_figures(figures):
    return figures[1]


def miss(measured, expected):
    return abs(measured - expected) / expected


@pytest.mark.parametrize("edge", EDGES)
def test_window_agrees(bench, knoll_figures, edge):
    ours, theirs = bench[edge], knoll_figures[edge]
    assert miss(ours, theirs) <= TOLERANCE, (
        f"A {edge}: bench {ours * 1e15:.4f} fF, knoll {theirs * 1e15:.4f} fF")


def test_edges_differ(bench):
    assert miss(bench["fall"], bench["rise"]) > 2 * TOLERANCE, (
        f"rise {bench['rise'] * 1e15:.4f} fF and fall {bench['fall'] * 1e15:.4f} fF are too close "
        "to tell a swapped edge")


@pytest.mark.parametrize("edge", EDGES)
def test_wrong_figures_fail(bench, knoll_figures, edge):
    other = "fall" if edge == "rise" else "rise"
    wrong = {"swapped edge": knoll_figures[other], "twice": 2 * knoll_figures[edge],
             "half": 0.5 * knoll_figures[edge]}
    for name, value in wrong.items():
        assert miss(bench[edge], value) > TOLERANCE, (
            f"A {edge}: a {name} figure {value * 1e15:.4f} fF would pass against the bench's "
            f"{bench[edge] * 1e15:.4f} fF")
