"""SLEEP of lpflow_isobufsrc_8 toggled with A low at 1.80 V and 10 ps, with each level held 1 ns and
100 ns. Each edge moves about 10 fJ through the VPB wells, returned on the other edge, and the
written rise_power and fall_power must match the long hold as well as the short one, so that no
energy arrives after the toggle deck's window."""
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import jinja2
import pytest

from knoll import cell as cell_module
from knoll import decks, family, kit, netlist, prove, run, table

CASES = Path(__file__).parent / "cases" / "toggle"
NAME = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
VPWR = 1.80
SLEW_NS = 0.01
HOLDS = (1e-9, 100e-9)
FJ = 1e-15


def bench(hold, header):
    cell = cell_module.load(NAME)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("hold.sp.j2").render(
        cell=NAME, models=decks.models_path(), netlist=netlist.text(cell), vpwr=VPWR,
        ramp=decks.ramp_seconds(SLEW_NS, header), hold=hold, step=min(hold / 200, 1e-9))


@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    """Energy of the rising and the falling edge per hold, less the standing power before each."""
    header = kit.read_header()
    jobs = [run.Job(f"hold_{number}", bench(hold, header), ("e1", "q1", "e2", "q2"), 1)
            for number, hold in enumerate(HOLDS)]
    bases = [tmp_path_factory.mktemp(job.name) for job in jobs]
    with ProcessPoolExecutor(max_workers=2) as pool:
        outcomes = list(pool.map(run.simulate, jobs, bases))
    found = {}
    for hold, outcome in zip(HOLDS, outcomes):
        assert outcome.error is None, outcome.error
        record = outcome.records[0]
        found[hold] = {"rise": record["e1"] - record["q1"] * hold,
                       "fall": record["e2"] - record["q2"] * hold}
    return found


def written():
    """rise_power and fall_power of SLEEP at 10 ps in the library at 1.80 V, summed over the rails."""
    header = kit.read_header()
    cell = cell_module.load(NAME)
    corner = family.corner("isolation", (VPWR,))
    path = prove.library_path("isolation", corner)
    library = prove.read_library(path, header)
    group = prove.cell_group(path, library, NAME)
    state = dict(cell.toggles())["SLEEP"]
    tables = prove.toggle_tables(path, group, cell, "SLEEP", state)
    scale = kit.femtojoules(header) * FJ
    return {edge: sum(table.linear(index_1, values, SLEW_NS) * scale
                      for quantity, (index_1, values) in tables.items()
                      if quantity.startswith(f"{edge}_power"))
            for edge in ("rise", "fall")}


def test_each_edge_moves_charge_through_the_wells(edges):
    long = edges[HOLDS[1]]
    assert long["rise"] < -5 * FJ and long["fall"] > 5 * FJ, long


def test_nothing_arrives_after_the_short_hold(edges):
    for edge in ("rise", "fall"):
        short, long = edges[HOLDS[0]][edge], edges[HOLDS[1]][edge]
        assert abs(short - long) < 0.5 * FJ, (edge, short / FJ, long / FJ)


def test_written_energies_match_the_long_hold(edges):
    long = edges[HOLDS[1]]
    found = written()
    for edge in ("rise", "fall"):
        assert abs(found[edge] - long[edge]) <= max(0.05 * abs(long[edge]), 2 * FJ), (
            edge, found[edge] / FJ, long[edge] / FJ)
    assert abs(sum(found.values()) - sum(long.values())) <= 2 * FJ
