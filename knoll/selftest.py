import csv
import io
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import cell as cell_module
from . import batch, converge, decks, family, files, kit, netlist, run
from .cell import ROOT

REPORT = ROOT / "build" / "report"

# RC bench
RESISTANCE = 1e3
CAPACITANCE = 1e-9
TAU = RESISTANCE * CAPACITANCE
VOLTS = 1.0
RAMP = 100e-12
T1 = 20e-6
# each window lasts 50 time constants, so e^-50 of the step is left at its end
SETTLE = 50 * TAU
MAX_STEP = TAU / 200
LIMIT_PCT = 0.1
# a 1 uW standing load on a DC rail, 5% of C V^2 over the window, which the quiet card must cancel
LEAK = 1e6

# 2 mA for 0.5 us lifts the output to about 0.79 V, 17.5 us before the input edge
GLITCH = {"current": "2m", "start": "2u", "width": "0.5u"}

# an arc deck whose middle row carries a 1 F load, so X never crosses there
NEVER_CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
NEVER_ARC = "A_X"
NEVER_ROWS = 3
NEVER_STEP = 1

RC_MEASUREMENTS = ("delay", "rise", "e_source", "e_source_quiet", "e_resistor",
                   "e_resistor_quiet", "e_standing", "e_standing_quiet", decks.CPU)
GLITCH_MEASUREMENTS = ("first", "named", "glitch_peak", decks.CPU)


class SelfTestError(Exception):
    pass


@dataclass
class Check:
    bench: str
    name: str
    measured: float | None
    expected: float | None
    unit: str
    ok: bool
    note: str = ""
    wanted: str = ""  # what is asked where no number is expected

    @property
    def error_pct(self):
        if self.measured is None or not self.expected:
            return None
        return 100.0 * (self.measured - self.expected) / self.expected


def within(measured, expected):
    return abs(measured - expected) <= LIMIT_PCT / 100.0 * abs(expected)


def windows():
    """Second edge and stop time of the RC benches."""
    t2 = T1 + RAMP + SETTLE
    return t2, t2 + RAMP + SETTLE


def energy_window():
    """From just before the rising ramp to just before the falling one."""
    t2, _ = windows()
    return T1 - 1e-12, t2 - 1e-12


def _render(template, cards, **extra):
    t2, tend = windows()
    start, stop = energy_window()
    rows = [{"params": [], "tmax": f"{MAX_STEP:.4e}", "tend": f"{tend:.6e}"}]
    return decks.environment().get_template(template).render(
        resistance=f"{RESISTANCE:g}", capacitance=f"{CAPACITANCE:g}", volts=f"{VOLTS:g}",
        ramp=f"{RAMP:.6e}", t1=f"{T1:.6e}", t2=f"{t2:.6e}", tend=f"{tend:.6e}",
        start=f"{start:.9e}", stop=f"{stop:.9e}", leak=f"{LEAK:g}",
        cards=cards, rows=rows, options=decks.ARC_OPTIONS, **extra)


def rc_job():
    half = f"0.5*{VOLTS:g}"
    cards = [decks.crossing("delay", ("in", "rise", half), ("out", "rise", half), "t1-1p"),
             decks.crossing("rise", ("out", "rise", f"0.1*{VOLTS:g}"),
                            ("out", "rise", f"0.9*{VOLTS:g}"), "t1-1p")]
    return run.Job("selftest_rc", _render("selftest_rc.sp.j2", cards), RC_MEASUREMENTS, 1)


def glitch_job():
    half = f"0.5*{VOLTS:g}"
    cards = [decks.crossing("first", ("in", "rise", half), ("out", "rise", half), None),
             decks.crossing("named", ("in", "rise", half), ("out", "rise", half), "t1-1p")]
    return run.Job("glitch", _render("glitch.sp.j2", cards, glitch=GLITCH), GLITCH_MEASUREMENTS, 1)


def never_crossed_job():
    """A real arc deck of three rows whose middle row cannot cross."""
    header = kit.read_header()
    cell = cell_module.load(NEVER_CELL)
    arc = next(arc for arc in cell.arcs if arc.name == NEVER_ARC)
    corner = family.corner(cell.family, (1.8,))
    slews, loads = kit.read_indices(NEVER_CELL)
    points = [decks.Point(slews[index], loads[index], corner.supply) for index in range(NEVER_ROWS)]
    text, _ = decks.render_arc(cell, arc, points, header, netlist.text(cell), corner)
    start = text.index(f"echo step {NEVER_STEP}\n")
    end = text.index(f"echo end {NEVER_STEP}\n", start)
    block, count = re.subn(r"^alterparam cl=.*$", "alterparam cl=1", text[start:end], flags=re.M)
    if count != 1:
        raise SelfTestError(f"step {NEVER_STEP} of the rendered arc deck has {count} "
                            "'alterparam cl' lines, where one is needed")
    return run.Job("never_crossed", text[:start] + block + text[end:], decks.arc_measurements(cell),
                   NEVER_ROWS, str(decks.models_path()), corner.process, meant_to_fail=True)


def rc_checks(record):
    start, stop = energy_window()
    energy = CAPACITANCE * VOLTS ** 2
    figures = [
        ("50% delay, ln2 tau", record["delay"], math.log(2) * TAU, "s"),
        ("10 to 90% rise, ln9 tau", record["rise"], math.log(9) * TAU, "s"),
        ("energy from the source, C V^2", decks.window_energy(record, "e_source", start, stop),
         energy, "J"),
        ("energy in R, C V^2 / 2", decks.window_energy(record, "e_resistor", start, stop),
         energy / 2, "J"),
    ]
    checks = [Check("rc", name, measured, expected, unit, within(measured, expected))
              for name, measured, expected, unit in figures]

    # zero is the answer here, so the limit is 0.1% of C V^2
    standing = decks.window_energy(record, "e_standing", start, stop)
    checks.append(Check("rc", "standing load less its quiet power, 0", standing, 0.0, "J",
                        abs(standing) <= LIMIT_PCT / 100.0 * energy,
                        f"{record['e_standing']:.6e} J before the quiet power comes off",
                        f"0 within {LIMIT_PCT / 100.0 * energy:.0e} J"))
    return checks


def glitch_checks(record):
    first, named, peak = record["first"], record["named"], record["glitch_peak"]
    return [
        Check("glitch", "first crossing, RISE=1 without TD", first, None, "s", first < 0,
              f"the glitch peaks at {peak:.3f} V against the 0.5 V threshold", "negative"),
        Check("glitch", "crossing named by TD, ln2 tau", named, math.log(2) * TAU, "s",
              within(named, math.log(2) * TAU)),
    ]


def never_crossed_checks(outcome):
    """The deck fails on FAILED records alone, one per crossing in its middle row, and every
    other row holds all of its values."""
    expected = sorted((NEVER_STEP, name) for name in batch.QUANTITIES)
    found = sorted(outcome.failed, key=str)
    others = sorted({(step, reason) for step, reason, _ in outcome.problems if reason != "FAILED"},
                    key=str)
    records = outcome.partial or []
    cell = cell_module.load(NEVER_CELL)
    short = [step for step in range(NEVER_ROWS) if step != NEVER_STEP
             and (step >= len(records) or set(decks.arc_measurements(cell)) - set(records[step]))]
    crossed = [name for name in batch.QUANTITIES
               if len(records) > NEVER_STEP and name in records[NEVER_STEP]]
    if outcome.error is None:
        note = "the deck came back without an error"
    elif others:
        note = f"problems other than FAILED records: {others}"
    elif found != expected:
        note = (f"FAILED records {found} where step {NEVER_STEP} of "
                f"{', '.join(batch.QUANTITIES)} is expected")
    elif short:
        note = f"step {', '.join(map(str, short))} lacks values"
    elif crossed:
        note = f"step {NEVER_STEP} holds values for {', '.join(crossed)}"
    else:
        note = ""
    return [Check("never crossed", "FAILED record per measurement and step", None, None, "",
                  not note, note or f"the deck failed, with FAILED records for step {NEVER_STEP} "
                  "of each crossing and no other problem",
                  f"the deck fails, FAILED in step {NEVER_STEP} for each crossing")]


def judge(outcome, checks):
    """The checks of a bench, or one failed check naming the error of its deck."""
    if outcome.error is not None:
        return [Check(outcome.name, "deck", None, None, "", False, outcome.error)]
    return checks(outcome.records[0])


def benches():
    jobs = [rc_job(), glitch_job(), never_crossed_job()]
    rc, glitch, never = run.run(jobs, use_cache=False)
    return judge(rc, rc_checks) + judge(glitch, glitch_checks) + never_crossed_checks(never)


def write_reports(checks, lines, folder=REPORT):
    folder = Path(folder)
    table_text = io.StringIO()
    writer = csv.writer(table_text)
    writer.writerow(["bench", "check", "measured", "expected", "unit", "error_pct", "verdict",
                     "note"])
    for check in checks:
        writer.writerow([check.bench, check.name, _number(check.measured),
                         _number(check.expected), check.unit, _number(check.error_pct, ".4f"),
                         "ok" if check.ok else "FAILED", check.note])
    files.write_text(folder / "selftest.csv", table_text.getvalue())
    files.write_text(folder / "selftest.rst", rst(checks, lines))


def _number(value, form=".6e"):
    return "" if value is None else format(value, form)


def rst(checks, lines):
    """The self-test's tables as reStructuredText, for the document Measurement."""
    out = ["Written by knoll selftest.", ""]
    out += _table(["Bench", "Figure", "Unit", "Expected", "Measured", "Error (%)", "Verdict"],
                  [[check.bench, check.name, check.unit, check.wanted or _number(check.expected, ".5e"),
                    _number(check.measured, ".6e") or check.note, _number(check.error_pct, "+.4f"),
                    "ok" if check.ok else "FAILED"] for check in checks])
    rows = {}
    for line in lines:
        key = (line["class"], line["corner"], line["slew_ns"], line["load_pf"])
        rows.setdefault(key, {})[line["quantity"]] = line
    body = []
    for (name, corner, slew, load), found in rows.items():
        top = converge.worst(list(found.values()))
        any_line = next(iter(found.values()))
        body.append([name, corner, f"{slew:g}", f"{load:g}"]
                    + [f"{found[quantity]['step']} / {found[quantity]['half_step']}"
                       for quantity in batch.QUANTITIES]
                    + [f"{converge.share(top):.3f} ({top['quantity']})",
                       f"{any_line['step_cpu_s']} / {any_line['half_step_cpu_s']}"])
    out += [""] + _table(["Arc class", "Corner", "Slew (ns)", "Load (pF)"]
                         + [f"{quantity} (ps), step / half" for quantity in batch.QUANTITIES]
                         + ["Largest move / limit", "CPU-s per row, step / half"], body)
    return "\n".join(out) + "\n"


def _table(header, rows):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out


def selftest(cells, corners_of, folder=REPORT):
    """Every bench with a known answer, then step convergence of every arc class."""
    checks = benches()
    lines, failures = converge.converge(cells, corners_of, Path(folder) / "convergence.csv")
    write_reports(checks, lines, folder)
    return checks, lines, failures
