import numpy
import pytest
from threadpoolctl import threadpool_limits

from knoll import decks, family, leakage, netlist, parse, surrogate
from knoll import cell as cell_module

SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
# ngspice's own lines around each operating point of a leakage deck
BANNER = ["", "Note: Compatibility modes selected: hs a", "", "",
          f"Circuit: * knoll leakage {ISOLATION}, 4 rows", ""]
OPERATING_POINT = [f"Reset re-loads circuit * knoll leakage {ISOLATION}, 4 rows", "",
                   f"Circuit: * knoll leakage {ISOLATION}, 4 rows", "",
                   "option SCALE: Scale is set to 1e-06 for instance and model parameters",
                   "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "",
                   "Using SPARSE 1.3 as Direct Linear Solver", "", "No. of Data Rows : 1"]


@pytest.fixture(scope="module")
def shifter():
    return cell_module.load(SHIFTER)


# input states

def test_states(isolation, shifter):
    assert leakage.states(isolation) == [{"A": 0, "SLEEP": 0}, {"A": 0, "SLEEP": 1},
                                         {"A": 1, "SLEEP": 0}, {"A": 1, "SLEEP": 1}]
    assert leakage.states(shifter) == [{"A": 0}, {"A": 1}]


def test_measurements(isolation, shifter):
    assert leakage.measurements(isolation) == ("leak_vpwr", "leak_vpb")
    assert leakage.measurements(shifter) == ("leak_lowlvpwr", "leak_vpwr", "leak_vpb")


# rows

def test_shifter_input_at_its_own_rail(shifter):
    # at 1.20/1.80 a high A sits at VDDL, not at the output rail
    supply = family.corner("shifters", (1.2, 1.8)).supply
    high = leakage.row(shifter, supply, {"A": 1})
    assert high["levels"] == {"A": 1.2}
    assert high["supply"] == {"VDDL": 1.2, "VDDH": 1.8}
    assert high["params"] == [("VDDL", 1.2), ("VDDH", 1.8), ("in_A", 1.2)]
    assert leakage.row(shifter, supply, {"A": 0})["levels"] == {"A": 0.0}


def test_isolation_levels(isolation):
    supply = family.corner("isolation", (1.57,)).supply
    found = leakage.row(isolation, supply, {"A": 1, "SLEEP": 0})
    assert found["levels"] == {"A": 1.57, "SLEEP": 0.0}
    assert found["params"] == [("VPWR", 1.57), ("in_A", 1.57), ("in_SLEEP", 0.0)]


# currents per power rail

def test_well_adds_into_its_rail(shifter):
    record = {"leak_lowlvpwr": 2.6e-14, "leak_vpwr": 5.6e-13, "leak_vpb": 7.5e-12}
    found = leakage.currents(shifter, record)
    assert found == pytest.approx({"LOWLVPWR": 2.6e-14, "VPWR": 8.06e-12}, rel=1e-12, abs=0)


def test_negative_current_stays_negative(shifter, isolation):
    record = {"leak_lowlvpwr": -3e-13, "leak_vpwr": 4e-13, "leak_vpb": -1e-12}
    found = leakage.currents(shifter, record)
    assert found == pytest.approx({"LOWLVPWR": -3e-13, "VPWR": -6e-13}, rel=1e-12, abs=0)
    assert leakage.currents(isolation, {"leak_vpwr": -2e-13, "leak_vpb": 5e-14}) == pytest.approx(
        {"VPWR": -1.5e-13}, rel=1e-12, abs=0)


# leakage logs

def log_lines(records):
    lines = list(BANNER)
    for step, record in enumerate(records):
        lines += [f"step {step}", *OPERATING_POINT]
        lines += [f"{name} = {value:e}" for name, value in record.items()]
        lines.append(f"end {step}")
    return lines + ["ngspice-45 done"]


def log_text(lines):
    return "\n".join(lines) + "\n"


def clean_records(cell):
    names = leakage.measurements(cell)
    return [{name: (step + 1) * (index + 1) * 1e-13 for index, name in enumerate(names)}
            for step in range(len(leakage.states(cell)))]


def parse_failure(cell, lines):
    with pytest.raises(parse.ParseError) as caught:
        parse.parse(log_text(lines), leakage.measurements(cell), len(leakage.states(cell)),
                    deck="leakage.sp")
    return [(problem.step, problem.reason) for problem in caught.value.problems]


def test_clean_log(isolation):
    records = clean_records(isolation)
    found = parse.parse(log_text(log_lines(records)), leakage.measurements(isolation), 4)
    assert found == [pytest.approx(record, rel=1e-6, abs=0) for record in records]


def test_missing_step_fails(isolation):
    lines = log_lines(clean_records(isolation))
    start, stop = lines.index("step 2"), lines.index("end 2")
    problems = parse_failure(isolation, lines[:start] + lines[stop + 1:])
    assert problems == [(None, "step 3 follows step 1"), (None, "log holds 3 of 4 steps")]


def test_missing_last_step_fails(isolation):
    lines = log_lines(clean_records(isolation))
    start, stop = lines.index("step 3"), lines.index("end 3")
    problems = parse_failure(isolation, lines[:start] + lines[stop + 1:])
    assert problems == [(None, "log holds 3 of 4 steps")]


@pytest.mark.parametrize("name", ["leak_lowlvpwr", "leak_vpwr", "leak_vpb"])
def test_missing_value_fails(shifter, name):
    records = clean_records(shifter)
    del records[1][name]
    assert parse_failure(shifter, log_lines(records)) == [(1, f"no value for {name}")]


@pytest.mark.parametrize("value", ["abc", "1.2e-12 pA", "nan", ""])
def test_garbled_value_fails(isolation, value):
    lines = log_lines(clean_records(isolation))
    first = lines.index("step 2")
    number = next(index for index in range(first, len(lines)) if lines[index].startswith("leak_vpwr"))
    lines[number] = f"leak_vpwr = {value}"
    problems = parse_failure(isolation, lines)
    assert problems == [(2, "unparsed line"), (2, "no value for leak_vpwr")]


# rendered decks

def test_no_rows_refused(isolation):
    corner = family.corner("isolation", (1.8,))
    with pytest.raises(decks.DeckError, match="at least one row"):
        leakage.render(isolation, [], netlist.text(isolation), corner)


def options(text):
    return [line.split()[1:] for line in text.splitlines() if line.lower().startswith(".option")]


def test_deck_gmin(shifter):
    assert leakage.GMIN == 1e-18
    corner = family.corner("shifters", (1.8, 1.8))
    rows = [leakage.row(shifter, corner.supply, state) for state in leakage.states(shifter)]
    text = leakage.render(shifter, rows, netlist.text(shifter), corner)
    (words,) = options(text)
    assert "gmin=1e-18" in words

    # ngspice's default, which GMIN replaces
    (words,) = options(leakage.render(shifter, rows, netlist.text(shifter), corner, gmin=1e-12))
    assert "gmin=1e-12" in words


def test_deck_rows(shifter):
    corner = family.corner("shifters", (1.2, 1.8))
    rows = [leakage.row(shifter, corner.supply, state) for state in leakage.states(shifter)]
    text = leakage.render(shifter, rows, netlist.text(shifter), corner)
    lines = [line.rstrip() for line in text.splitlines()]

    assert lines[0] == f"* knoll leakage {SHIFTER}, 2 rows"
    assert [line for line in lines if line.startswith("echo ")] == ["echo step 0", "echo end 0",
                                                                      "echo step 1", "echo end 1"]
    assert [line for line in lines if line.startswith("op")] == ["op", "op"]
    assert "alterparam in_A=1.2" in lines
    for source, _ in shifter.supplying_rails():
        assert lines.count(f"let leak_{source.lower()} = -i(V{source})") == 2
    assert lines.count("print leak_lowlvpwr leak_vpwr leak_vpb") == 2


# fit scale (review finding LR-3)

@pytest.mark.xfail(strict=True, reason="asinh(I / 1 pA) is not yet the logarithm at 4 pA: the fit reads "
                                       "4.312 pA at 1.70 V against 4.261 pA, 1.2% high")
def test_current_that_grows_exponentially_interpolates_within_one_percent():
    # VPWR of the level shifter with A low: about 2.25, 8.07 and 19.48 pA at VDDH 1.60, 1.80, 1.95
    volts = numpy.array([[1.60], [1.65], [1.80], [1.95]])
    current = lambda v: 2.25e-12 * numpy.exp((v - 1.60) * numpy.log(8.07 / 2.25) / 0.20)
    values = current(volts[:, 0])
    with threadpool_limits(limits=1):
        fitted = surrogate.fit("leakage", volts, surrogate.forward("leakage", values))
    for v in (1.70, 1.88):
        predicted = surrogate.backward("leakage", fitted.target([[v]]))[0]
        assert predicted == pytest.approx(current(v), rel=0.01, abs=0), v


def test_leakage_scale_keeps_the_sign():
    values = numpy.array([-4.6e-12, -1e-15, 0.0, 3e-13, 19.5e-12])
    assert list(surrogate.backward("leakage", surrogate.forward("leakage", values))) == pytest.approx(
        list(values), rel=1e-12, abs=1e-27)
    assert list(numpy.sign(surrogate.forward("leakage", values))) == [-1, -1, 0, 1, 1]
