import re

import pytest

from conftest import main_prove_on, narrow, other_isolation_lines
from knoll import cell as cell_module
from knoll import batch, family, leakage, liberty, netlist, prove, run, toggle
from knoll.prove import ProofError

ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
PAIRS = {ISOLATION: ("isolation", (1.57,)), SHIFTER: ("shifters", (1.28, 1.72))}
BOX_SLEWS = [0.1, 0.15]
BOX_LOADS = [0.01, 0.015]


def line(share, quantity="leakage_VPWR", **fields):
    found = {"family": "isolation", "cell": "lpflow_inputiso0p_1", "arc": "A&!SLEEP",
             "class": "isolation states", "corner": "tt_025C_1v57", "quantity": quantity,
             "kind": "state", "slew_ns": 0.0, "load_pf": 0.0, "direct": 0.97, "table": 1.5,
             "error": 0.53, "bound": 50.0, "share": share, "verdict": "ok"}
    found.update(fields)
    return found


def states(cell):
    return [toggle.when_string(state) for state in leakage.states(cell)]


def synthetic(cell):
    """Currents in A that differ by state and rail, one rail of one state negative."""
    found = {}
    for number, when in enumerate(states(cell)):
        found[when] = {rail: (3.0 + 7.0 * number + 2.0 * offset) * 1e-12
                       for offset, rail in enumerate(cell.power_rails())}
    found[states(cell)[-1]][cell.power_rails()[0]] *= -1
    return found


def write_library(folder, cell, currents):
    """A merged library of one cell at its held-out pair, placeholders but for its leakage."""
    name, volts = PAIRS[cell.name]
    corner = family.corner(name, volts)
    arcs = {}
    for arc in cell.arcs:
        arcs[arc.name] = {"related": arc.related, "output": arc.output, "sense": arc.sense,
                          "when": arc.when_string, "index_1": BOX_SLEWS, "index_2": BOX_LOADS, "rows": 4,
                          **{quantity: [[0.1, 0.2], [0.3, 0.4]] for quantity in batch.quantities(cell)}}
    toggles = {pin: {"when": toggle.when_string(state), "index_1": BOX_SLEWS,
                     **{quantity: [0.1, 0.2] for quantity in toggle.quantities(cell)}}
               for pin, state in cell.toggles()}
    result = {"cell": cell.name, "corner": corner.name, "supply": dict(corner.supply), "arcs": arcs,
              "pincap": {pin.name: {"rise": 0.001, "fall": 0.001} for pin in cell.inputs},
              "toggles": toggles, "leakage": currents}
    liberty.write_fragment(cell, result, folder / "fragments")
    path = prove.library_path(name, corner, folder / "lib")
    liberty.merge(name, corner.name, [cell], folder / "fragments", path)
    return path


def plan_leakage(folder, cell, header):
    name, volts = PAIRS[cell.name]
    # the placeholder tables span the box alone, which stands in for the kit's index, and the
    # family is taken as the one cell that the library holds
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(prove.kit, "read_indices", lambda name: (BOX_SLEWS, BOX_LOADS))
        narrow(patch, name, cell.name)
        *_, leaks = prove.plan([name], {name: [volts]}, header, folder / "lib")
    return [proof for proof in leaks if proof.cell.name == cell.name]


def edit(path, pattern, replacement):
    text, count = re.subn(pattern, replacement, path.read_text(), count=1, flags=re.S)
    assert count == 1, pattern
    path.write_text(text)


# verdicts, bound max(5%, 50 pA), signed

@pytest.mark.parametrize("direct_pa, table_pa, ok", [
    (2000.0, 2100.2, False), (2000.0, 2099.8, True), (2000.0, 1899.8, False), (2000.0, 1900.2, True),
    (-2000.0, -2100.2, False), (-2000.0, -2099.8, True), (-2000.0, -1899.8, False), (-2000.0, -1900.2, True),
    (100.0, 150.1, False), (100.0, 149.9, True), (100.0, 49.9, False), (100.0, 50.1, True),
    (-100.0, -150.1, False), (-100.0, -149.9, True), (-100.0, -49.9, False), (-100.0, -50.1, True),
    (3.0, 53.1, False), (3.0, 52.9, True), (3.0, -47.1, False), (3.0, -46.9, True),
    (-3.0, -53.1, False), (-3.0, -52.9, True), (-3.0, 47.1, False), (-3.0, 46.9, True),
])
def test_judge_leakage(direct_pa, table_pa, ok):
    error, bound, share, within = prove.judge_leakage(direct_pa, table_pa)
    assert within is ok
    assert error == pytest.approx(abs(table_pa - direct_pa))
    assert bound == pytest.approx(max(0.05 * abs(direct_pa), 50.0))
    assert share == pytest.approx(error / bound)


def test_sign_counts():
    # 40 pA against -40 pA is 80 pA off, although the magnitudes agree
    error, bound, _, within = prove.judge_leakage(-40.0, 40.0)
    assert (error, bound, within) == (80.0, 50.0, False)


# lines and reports

def test_worst_leakage_either_order():
    small, large = line(0.2), line(0.9, "leakage_LOWLVPWR", arc="!A")
    assert prove.worst([small, large]) is large
    assert prove.worst([large, small]) is large


def test_quantity_class():
    assert prove.quantity_class(line(0.1)) == "leakage"
    assert prove.quantity_class(line(0.1, "leakage_LOWLVPWR")) == "leakage"
    assert prove.quantity_class(line(0.1, "rise_power_VPWR")) == "energy"


def test_summary_and_miss_line_in_pa(monkeypatch, tmp_path):
    missed = line(1.2, direct=-3.0, table=57.0, error=60.0, bound=50.0, verdict="MISS", arc="!A&SLEEP")
    assert prove.summary([line(0.1), missed]) == [
        "lpflow_inputiso0p_1 isolation states, leakage_VPWR at tt_025C_1v57: 2 values, worst error "
        "60.000 of 50.000 pA (1.200 of the bound), leakage_VPWR in state !A&SLEEP"]
    assert prove.miss_line(missed) == ("MISS isolation lpflow_inputiso0p_1 !A&SLEEP tt_025C_1v57 "
                                       "leakage_VPWR state: direct -3.000, table 57.000, error 60.000 "
                                       "of 50.000 pA")

    lines = [line(0.1), missed] + other_isolation_lines()
    status, printed = main_prove_on(monkeypatch, tmp_path, lines)
    assert status == 1 and prove.miss_line(missed) in printed


def test_leakage_lines_round_trip(tmp_path):
    written = [line(0.0106), line(0.3, "leakage_LOWLVPWR", arc="!A", direct=-2.5, table=12.5, error=15.0)]
    path = prove.write_proof(written, tmp_path / "proof.csv")
    assert prove.read_proof(path) == written


def test_leakage_lines_from_direct_currents():
    cell = cell_module.load(SHIFTER)
    corner = family.corner(*PAIRS[SHIFTER])
    written = synthetic(cell)
    direct = {(cell.name, corner.supply, when): dict(rails) for when, rails in written.items()}
    direct[(cell.name, corner.supply, "A")]["VPWR"] += 60e-12
    lines = prove.leakage_lines(prove.LeakageProof("shifters", corner, cell, written), direct)

    assert [(line["arc"], line["quantity"]) for line in lines] == [
        ("!A", "leakage_LOWLVPWR"), ("!A", "leakage_VPWR"), ("A", "leakage_LOWLVPWR"), ("A", "leakage_VPWR")]
    assert all(line["class"] == "level shifter states" and line["kind"] == "state"
               and line["slew_ns"] == 0.0 and line["load_pf"] == 0.0 for line in lines)
    assert lines[0]["direct"] == pytest.approx(3.0) and lines[0]["table"] == pytest.approx(3.0)
    assert lines[2]["direct"] == pytest.approx(-10.0) and lines[2]["verdict"] == "ok"
    assert lines[3]["direct"] == pytest.approx(72.0) and lines[3]["table"] == pytest.approx(12.0)
    assert lines[3]["bound"] == pytest.approx(50.0) and lines[3]["verdict"] == "MISS"

    del direct[(cell.name, corner.supply, "A")]
    with pytest.raises(ProofError, match="no direct leakage of lpflow_lsbuf_lh_isowell_4 in state A at "
                                         "tt_025C_1v28_1v72"):
        prove.leakage_lines(prove.LeakageProof("shifters", corner, cell, written), direct)


def test_one_leakage_call_for_every_cell_and_pair(monkeypatch):
    calls = []
    monkeypatch.setattr(leakage, "run_leakage", lambda requests, use_cache=True: calls.append(requests) or {})
    isolation, shifter = cell_module.load(ISOLATION), cell_module.load(SHIFTER)
    low, high = family.corner("isolation", (1.28,)), family.corner("isolation", (1.57,))
    pair = family.corner(*PAIRS[SHIFTER])
    leaks = [prove.LeakageProof("isolation", low, isolation, {}),
             prove.LeakageProof("isolation", high, isolation, {}),
             prove.LeakageProof("shifters", pair, shifter, {}),
             prove.LeakageProof("isolation", low, isolation, {})]
    prove.simulate_leakage(leaks, use_cache=False)
    assert calls == [[(isolation, low), (isolation, high), (shifter, pair)]]
    assert prove.simulate_leakage([]) == {} and len(calls) == 1


# written leakage_power

@pytest.mark.parametrize("name", [ISOLATION, SHIFTER])
def test_plan_reads_the_written_currents(tmp_path, header, name):
    cell = cell_module.load(name)
    currents = synthetic(cell)
    write_library(tmp_path, cell, currents)
    (proof,) = plan_leakage(tmp_path, cell, header)
    assert proof.corner == family.corner(*PAIRS[name])
    assert list(proof.currents) == states(cell)
    for when, rails in currents.items():
        assert list(proof.currents[when]) == cell.power_rails()
        for rail, current in rails.items():
            assert proof.currents[when][rail] == pytest.approx(current, rel=1e-6, abs=0)


def test_library_unit_is_used(tmp_path, header, isolation):
    # the same values read in pW are a thousandth of the current
    currents = synthetic(isolation)
    path = write_library(tmp_path, isolation, currents)
    edit(path, r'leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";')
    (proof,) = plan_leakage(tmp_path, isolation, header)
    assert proof.currents["A&SLEEP"]["VPWR"] == pytest.approx(1e-3 * currents["A&SLEEP"]["VPWR"], rel=1e-6, abs=0)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r'leakage_power \(\) \{\s*when : "!A&SLEEP";[^}]*\}', "",
     r"no leakage_power group of cell \S+ \(when !A&SLEEP, related_pg_pin VPWR\)"),
    (r'(leakage_power \(\) \{\s*when : "A&!SLEEP";[^}]*\})', r"\1\n\1",
     r"2 leakage_power groups of cell \S+ \(when A&!SLEEP, related_pg_pin VPWR\)"),
    (r'when : "!A&!SLEEP";', 'when : "!A&!SLEEP&!B";',
     r"leakage_power group of when !A&!SLEEP&!B and related_pg_pin VPWR, which is no state"),
    (r'(when : "A&SLEEP";\s*)related_pg_pin : "VPWR";', r'\1related_pg_pin : "VGND";',
     r"related_pg_pin VGND, which is no state and power rail"),
    (r'(when : "A&SLEEP";\s*related_pg_pin : "VPWR";\s*)value : [-0-9.]+;', r'\1value : "watts";',
     r"leakage_power of cell \S+ \(when A&SLEEP, related_pg_pin VPWR\) has no numeric value"),
    (r'cell_leakage_power : [-0-9.]+;', "", r"cell \S+ has no numeric cell_leakage_power"),
    (r'leakage_power_unit : "1nW";', "", r"has no leakage_power_unit"),
])
def test_garbled_leakage_fails(tmp_path, header, isolation, pattern, replacement, message):
    path = write_library(tmp_path, isolation, synthetic(isolation))
    edit(path, pattern, replacement)
    with pytest.raises(ProofError, match=message):
        plan_leakage(tmp_path, isolation, header)


@pytest.mark.parametrize("name", [ISOLATION, SHIFTER])
def test_cell_leakage_power_must_be_the_mean(tmp_path, header, name):
    cell = cell_module.load(name)
    path = write_library(tmp_path, cell, synthetic(cell))
    written = float(re.search(r"cell_leakage_power : ([-0-9.]+);", path.read_text()).group(1))
    plan_leakage(tmp_path, cell, header)

    # a sum over the states instead of their mean
    edit(path, r"cell_leakage_power : [-0-9.]+;", f"cell_leakage_power : {written * len(states(cell))};")
    with pytest.raises(ProofError, match=r"cell_leakage_power \S+ is not \S+, the mean over its states"):
        plan_leakage(tmp_path, cell, header)
    edit(path, r"cell_leakage_power : [-0-9.]+;", f"cell_leakage_power : {written + 1e-6:.10f};")
    with pytest.raises(ProofError, match="is not .*, the mean"):
        plan_leakage(tmp_path, cell, header)


# end to end with ngspice: the isolation cell at VPWR 1.57 V

def test_direct_leakage_end_to_end(tmp_path, header, isolation):
    corner = family.corner(*PAIRS[ISOLATION])
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(run, "RUN_DIR", tmp_path / "run")
        patch.setattr(netlist, "BUILD", tmp_path / "netlists")
        direct = prove.simulate_leakage([prove.LeakageProof("isolation", corner, isolation, {})],
                                        use_cache=False)
    assert set(direct) == {(isolation.name, corner.supply, when) for when in states(isolation)}

    # a library written from the direct currents proves within rounding
    currents = {when: direct[(isolation.name, corner.supply, when)] for when in states(isolation)}
    write_library(tmp_path / "exact", isolation, currents)
    leaks = plan_leakage(tmp_path / "exact", isolation, header)
    lines = prove.compare([], [], [], {}, {}, {}, header, leaks, direct)
    assert [(line["arc"], line["quantity"]) for line in lines] == [(when, "leakage_VPWR")
                                                                   for when in states(isolation)]
    for found in lines:
        # pA of a minimum-size cell at rest
        assert 0.01 < abs(found["direct"]) < 50.0, found
        assert found["error"] == pytest.approx(0.0, abs=1e-3) and found["verdict"] == "ok", found

    # 60 pA more in one state misses there alone
    shifted = {when: dict(rails) for when, rails in currents.items()}
    shifted["A&!SLEEP"]["VPWR"] += 60e-12
    write_library(tmp_path / "shifted", isolation, shifted)
    leaks = plan_leakage(tmp_path / "shifted", isolation, header)
    lines = prove.compare([], [], [], {}, {}, {}, header, leaks, direct)
    assert [line["arc"] for line in lines if line["verdict"] == "MISS"] == ["A&!SLEEP"]
