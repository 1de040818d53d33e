import math
import sys

from . import cache, decks, run

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LEVEL_SHARE = 0.10
SETTLED_SHARE = 0.01
RETRY_STEP = 0.9


class CharacterisationError(Exception):
    pass


class LevelError(CharacterisationError):
    pass


LABELS = ("before the first edge", "before the second edge", "at the end")


def _levels(cell, arc, rows, records, deck, partial):
    """(step, row, label, measured, expected, rail voltage) of every settled level."""
    if not partial and len(records) != len(rows):
        raise LevelError(f"{deck}: {len(records)} records for {len(rows)} rows")
    rail = cell.pins[arc.output].power
    for step, (row, record) in enumerate(zip(rows, records)):
        expected = decks.expected_levels(cell, arc, row.supply)
        full = cell.rail_voltage(rail, dict(row.supply))
        for index, (label, want) in enumerate(zip(LABELS, expected), start=1):
            name = f"settle_{index}"
            if name not in record:
                if partial:
                    continue
                raise LevelError(f"{deck}, step {step}: no settled level {name} of {arc.output}")
            yield step, row, label, record[name], want, full


def check_levels(cell, arc, rows, records, deck, partial=False):
    """Every settled output level within a tenth of the output rail of its expected value.

    With partial records of a deck that failed, a level that was not measured is passed over,
    because the deck's own error reports it."""
    rail = cell.pins[arc.output].power
    for step, row, label, level, want, full in _levels(cell, arc, rows, records, deck, partial):
        if not math.isfinite(level) or abs(level - want) > LEVEL_SHARE * full:
            raise LevelError(
                f"{deck}, step {step} (slew {row.slew:g}, load {row.load:g}): settled level of "
                f"{arc.output} {label} is {level:.2f} V where {rail} is {full:.2f} V "
                f"and {want:.2f} V is expected")


def check_settled(cell, arc, rows, records, deck):
    """Every edge starts from, and the run ends at, a level within 1% of the rail.

    A level inside the tenth of check_levels but outside this share means the window
    before the next edge was too short for the row, and its second edge is not trusted."""
    for step, row, label, level, want, full in _levels(cell, arc, rows, records, deck, False):
        if not math.isfinite(level) or abs(level - want) > SETTLED_SHARE * full:
            raise LevelError(
                f"{deck}, step {step} (slew {row.slew:g}, load {row.load:g}): {arc.output} "
                f"has not settled {label} ({level:.4f} V where {want:.2f} V is expected), "
                f"so the settling window is too short")


def _values(cell, arc, point, record, header):
    """The four quantities and the energies in library units, and the CPU seconds of the row."""
    values = {decks.CPU: record[decks.CPU]}
    for name in QUANTITIES:
        seconds = record[name]
        if name.endswith("transition"):
            seconds /= header.slew_derate
        values[name] = seconds / header.time_scale
    values.update(decks.arc_energies(cell, arc, point, record, header))
    return values


def quantities(cell):
    """Every quantity of an arc row of the cell: timing, then energy per edge and power rail."""
    return QUANTITIES + decks.energy_quantities(cell)


class Batch:
    """Arc decks of several cells and corners, run together so that every worker stays busy.

    Each row is cached under the key of the deck of that row alone, so only the rows not
    found in the cache are chunked into decks and run."""

    def __init__(self, header, step_scale=1.0, use_cache=True):
        self.header = header
        self.step_scale = step_scale
        self.use_cache = use_cache
        self.jobs = []
        self.rows = {}
        self.cached = []
        # ngspice version and models digest by library and section, taken afresh for every run
        self.contexts = {}

    @staticmethod
    def _cached_record(row_key, cell):
        """The row's record, or None; an entry without every measurement of the row is a miss."""
        records = cache.load(row_key, steps=1, fields=decks.arc_measurements(cell))
        return None if records is None else records[0]

    @staticmethod
    def _sound(cell, arc, row, record, deck):
        """A row of a failed deck that holds every measurement and settles as a clean row must."""
        if set(decks.arc_measurements(cell)) - set(record):
            return False
        try:
            check_levels(cell, arc, [row], [record], deck)
            check_settled(cell, arc, [row], [record], deck)
        except LevelError:
            return False
        return True

    def row_key(self, cell, arc, corner, point, netlist_text, step_scale):
        library = str(decks.models_path())
        shared = (library, corner.process)
        if shared not in self.contexts:
            self.contexts[shared] = cache.context(library, corner.process)
        text, _ = decks.render_arc(cell, arc, [point], self.header, netlist_text, corner,
                                   step_scale)
        return cache.text_key(text, self.contexts[shared])

    def add_arc(self, cell, arc, corner, points, netlist_text, label, scope=None, whole=False):
        """Queue an arc's rows; scope names them in the deck names, by default the corner.

        whole keeps the rows in as few decks as the row limit allows, so that the model library
        loads once for them, instead of spreading them over every worker."""
        # a row that stalled once is cached at its retry step, so it is looked up there as well
        # and is not run at its own step to stall again
        self._queue(cell, arc, corner, points, netlist_text, label,
                    (self.step_scale, self.step_scale * RETRY_STEP), scope or corner.name, whole)

    def _queue(self, cell, arc, corner, points, netlist_text, label, scales, scope, whole=False):
        """Take the rows found at any of the step scales, and chunk the rest at the first."""
        meta = {"cell": cell, "arc": arc, "corner": corner, "netlist": netlist_text, "scope": scope}
        name = f"{cell.short}.{scope}.{arc.name}.{label}"
        found = []
        todo = []
        for point in points:
            row_key = record = None
            if self.use_cache:
                for scale in scales:
                    candidate = self.row_key(cell, arc, corner, point, netlist_text, scale)
                    row_key = row_key or candidate
                    record = self._cached_record(candidate, cell)
                    if record is not None:
                        break
            if record is None:
                todo.append((point, row_key))
            else:
                found.append((point, record))
        if found:
            self.cached.append((meta, f"{name} from the cache", found))
        if not todo:
            return

        # a second call for the same arc, scope and label takes the next numbers, so that no
        # deck's rows are overwritten
        first = sum(1 for job in self.jobs if job.name.startswith(name)
                    and job.name[len(name):].isdigit())
        workers = 1 if whole else run.jobs_count()
        for number, part in enumerate(run.chunks(todo, workers), start=first):
            rows = [point for point, _ in part]
            text, _ = decks.render_arc(cell, arc, rows, self.header, netlist_text, corner,
                                       self.step_scale)
            job_name = f"{name}{number}"
            row_keys = [row_key for _, row_key in part] if self.use_cache else None
            self.jobs.append(run.Job(job_name, text, decks.arc_measurements(cell), len(rows),
                                     str(decks.models_path()), corner.process, meta, row_keys))
            self.rows[job_name] = rows

    def run(self, retry=True):
        try:
            return self._run(retry)
        finally:
            self.contexts = {}

    def _run(self, retry):
        outcomes = run.run(self.jobs, use_cache=self.use_cache)
        finished = list(zip(self.jobs, outcomes))
        cached = self.cached
        self.jobs = []
        self.cached = []
        values = {}
        errors = []
        stalled = []

        # rows from the cache are checked as a fresh deck would be
        for meta, deck, found in cached:
            cell, arc = meta["cell"], meta["arc"]
            rows = [row for row, _ in found]
            records = [record for _, record in found]
            try:
                check_levels(cell, arc, rows, records, deck)
                check_settled(cell, arc, rows, records, deck)
            except LevelError as error:
                errors.append(str(error))
                continue
            for row, record in found:
                values[(cell.name, arc.name, row)] = _values(cell, arc, row, record, self.header)

        for job, outcome in finished:
            cell, arc = job.meta["cell"], job.meta["arc"]
            rows = self.rows[job.name]
            deck = outcome.log or job.name
            try:
                if outcome.error:
                    check_levels(cell, arc, rows, outcome.partial or [], deck, partial=True)
                else:
                    check_levels(cell, arc, rows, outcome.records, deck)
                    check_settled(cell, arc, rows, outcome.records, deck)
            except LevelError as error:
                errors.append(f"{error}\n{outcome.error}" if outcome.error else str(error))
                continue
            if outcome.error and outcome.stalled and retry:
                # ngspice can stall on an input breakpoint at one particular step, so only
                # those rows run once more at a slightly smaller step
                for step, (row, record) in enumerate(zip(rows, outcome.partial)):
                    if step in outcome.stalled:
                        continue
                    values[(cell.name, arc.name, row)] = _values(cell, arc, row, record, self.header)
                    if job.row_keys is not None and self._sound(cell, arc, row, record, deck):
                        cache.store(job.row_keys[step], f"{job.name} step {step}", [record])
                stalled.append((job, [rows[step] for step in sorted(outcome.stalled)]))
                continue
            if outcome.error:
                errors.append(outcome.error)
                continue
            for row, record in zip(rows, outcome.records):
                values[(cell.name, arc.name, row)] = _values(cell, arc, row, record, self.header)
        if errors:
            raise CharacterisationError("\n".join(errors))

        if stalled:
            scale = self.step_scale
            self.step_scale = scale * RETRY_STEP
            try:
                for job, rows in stalled:
                    meta = job.meta
                    self._queue(meta["cell"], meta["arc"], meta["corner"], rows, meta["netlist"],
                                job.name.rsplit(".", 1)[1] + "retry", (self.step_scale,),
                                meta["scope"])
                for job, rows in stalled:
                    shown = "; ".join(f"slew {row.slew:g}, load {row.load:g} at "
                                      + " ".join(f"{axis} {volts:.2f}" for axis, volts in row.supply)
                                      for row in rows)
                    print(f"{job.name}: {len(rows)} stalled row(s) run again at {RETRY_STEP} of "
                          f"their step ({shown})", file=sys.stderr)
                values.update(self.run(retry=False))
            finally:
                self.step_scale = scale
        return values
