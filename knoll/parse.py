import re
from dataclasses import dataclass, field

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MARKER = re.compile(r"^(step|end) (\d+)$")
RESULT = re.compile(rf"^([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})"
                    rf"(?:\s+(?:targ|trig|at|from|to)=\s*{NUMBER})*\s*$")
MEASURE_ERROR = re.compile(r"^Error: measure\s+([a-z_][a-z0-9_]*)\s")
FAILED = re.compile(r"^\.meas(?:ure)?\s+\w+\s+([a-z_][a-z0-9_]*)\s.*failed!$")
DONE = re.compile(r"^ngspice-\d+ done$")
TIMESTEP = re.compile(r"^doAnalyses: TRAN:\s+Timestep too small;.*$")
ABORTED = re.compile(r"^tran simulation\(s\) aborted$")
# 'rusage trantime' after each transient; its value is kept under CPU like a measurement
TRANTIME = re.compile(rf"^Transient analysis time = ({NUMBER})$")
CPU = "tran_seconds"

# ngspice's own banner and progress text in a clean batch run
KNOWN = [re.compile(pattern) for pattern in (
    r"^$",
    r"^Note: Compatibility modes selected: [a-z ]+$",
    r"^Circuit: .*$",
    r"^Reset re-loads circuit .*$",
    r"^option SCALE: Scale is set to \S+ for instance and model parameters$",
    rf"^Doing analysis at TEMP = {NUMBER} and TNOM = {NUMBER}$",
    r"^Using (SPARSE 1\.3|KLU) as Direct Linear Solver$",
    r"^No\. of Data Rows : \d+$",
    r"^Measurements for Transient Analysis$",
)]


STALL_REASONS = ("timestep too small", "analysis aborted", "no value")


@dataclass
class Problem:
    line: int
    step: int | None
    text: str
    reason: str
    measurement: str | None = None

    def __str__(self):
        where = f"step {self.step}" if self.step is not None else "outside any step"
        return f"line {self.line}, {where}: {self.reason}: {self.text!r}"


class ParseError(Exception):
    """Every problem of a deck's log; records holds what each opened step gave, failed steps too."""

    def __init__(self, deck, problems, records):
        self.deck = deck
        self.problems = problems
        self.records = records
        shown = "\n  ".join(str(problem) for problem in problems[:8])
        more = f"\n  and {len(problems) - 8} more" if len(problems) > 8 else ""
        super().__init__(f"{deck}: {len(problems)} problem(s)\n  {shown}{more}")

    @property
    def failed(self):
        return [problem for problem in self.problems if problem.reason == "FAILED"]

    def stalled_steps(self):
        """Steps whose transient stopped on a collapsed time step, if that is every problem."""
        stalled = {problem.step for problem in self.problems if problem.reason == "timestep too small"}
        for problem in self.problems:
            if problem.step not in stalled or not problem.reason.startswith(STALL_REASONS):
                return set()
        return stalled


def _value(line):
    """(name, value) of a measurement line or of a row's transient time, else None."""
    match = RESULT.match(line)
    if match:
        return match.group(1), float(match.group(2))
    match = TRANTIME.match(line)
    if match:
        return CPU, float(match.group(1))
    return None


@dataclass
class _State:
    step: int | None = None
    last: int = -1
    records: list = field(default_factory=list)
    failed: set = field(default_factory=set)


def parse(text, expected, steps, deck="deck"):
    """One dict of values per step, or ParseError naming every problem with deck, step and line."""
    expected = tuple(name.lower() for name in expected)
    problems = []
    state = _State()
    pending_error = None
    done = False
    lines = text.splitlines()
    cut = bool(text) and not text.endswith("\n")

    def problem(number, line, reason, measurement=None):
        problems.append(Problem(number, state.step, line, reason, measurement))

    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        if cut and number == len(lines):
            problem(number, line, "log cut inside a line")
            break

        # an Error line and its failed! line are one FAILED record
        if pending_error is not None:
            name, error_number, error_line = pending_error
            pending_error = None
            match = FAILED.match(line)
            if match and match.group(1) == name:
                if state.step is None:
                    problem(error_number, error_line, "measurement outside a step")
                else:
                    state.failed.add(name)
                    problem(error_number, f"{error_line} / {line}", "FAILED", name)
                continue
            problem(error_number, error_line, "ngspice error")

        if done and line:
            problem(number, line, "text after the end of the run")
            continue

        marker = MARKER.match(line)
        if marker:
            kind, index = marker.group(1), int(marker.group(2))
            if kind == "step":
                if state.step is not None:
                    problem(number, line, f"step {state.step} has no end marker")
                if index != state.last + 1:
                    problem(number, line, f"step {index} follows step {state.last}")
                state.step = index
                state.last = index
                state.records.append({})
                state.failed = set()
            else:
                if state.step != index:
                    problem(number, line, "end marker of a step that is not open")
                else:
                    missing = [name for name in expected
                               if name not in state.records[-1] and name not in state.failed]
                    if missing:
                        problem(number, line, f"no value for {', '.join(missing)}")
                state.step = None
            continue

        error = MEASURE_ERROR.match(line)
        if error:
            pending_error = (error.group(1), number, line)
            continue

        failed = FAILED.match(line)
        if failed:
            if state.step is None:
                problem(number, line, "measurement outside a step")
            else:
                state.failed.add(failed.group(1))
                problem(number, line, "FAILED", failed.group(1))
            continue

        result = _value(line)
        if result:
            name, value = result
            if state.step is None:
                problem(number, line, f"value outside a step, after step {state.last}")
            elif name not in expected:
                problem(number, line, "measurement the deck does not expect")
            elif name in state.records[-1]:
                problem(number, line, "value given twice in a step")
            else:
                state.records[-1][name] = value
            continue

        if DONE.match(line):
            if state.step is not None:
                problem(number, line, f"run ended inside step {state.step}")
            done = True
            continue

        if any(pattern.match(line) for pattern in KNOWN):
            continue
        if TIMESTEP.match(line):
            problem(number, line, "timestep too small")
            continue
        if ABORTED.match(line):
            problem(number, line, "analysis aborted")
            continue
        if line.lower().startswith(("error", "warning")):
            problem(number, line, "ngspice error")
        else:
            problem(number, line, "unparsed line")

    if pending_error is not None:
        name, error_number, error_line = pending_error
        problem(error_number, error_line, "ngspice error")
    if state.step is not None:
        problem(len(lines), lines[-1] if lines else "", f"log ends inside step {state.step}")
    if len(state.records) != steps:
        problem(len(lines), lines[-1] if lines else "", f"log holds {len(state.records)} of {steps} steps")
    if not done:
        problem(len(lines), lines[-1] if lines else "", "log ends before ngspice finished")
    if problems:
        raise ParseError(deck, problems, state.records)
    return state.records
