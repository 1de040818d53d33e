import argparse
import math
import signal
import sys

import time

from . import cache, converge, decks, design, direct, family, kit, liberty, netlist, parse, prove
from . import kitpower, left_out, refine, run, selftest, surrogate, table, train
from . import cell as cell_module

ERRORS = (cell_module.CellError, cache.CacheError, decks.DeckError, design.DesignError,
          direct.CharacterisationError, family.FamilyError, kit.KitError, left_out.LeftOutError,
          liberty.LibertyError, netlist.NetlistError, parse.ParseError, prove.ProofError,
          refine.RefineError, run.RunError, selftest.SelfTestError, surrogate.SurrogateError,
          table.TableError, train.TrainError)
INTERRUPTED = 128 + signal.SIGINT
TERMINATED = 128 + signal.SIGTERM
CONVERGENCE = "the PDK's own pair and the 1.20 V low rail (1.80/1.80 and 1.20/1.80, VPWR 1.80 and 1.20)"


def _families(arguments):
    if arguments.family:
        family.get(arguments.family)
        return [arguments.family]
    if arguments.corner:
        return family.families_of(arguments.corner)
    return list(family.FAMILIES)


def _selection(arguments, defaults=family.corners):
    """Cells and corners asked for, each corner checked against its family before any run."""
    names = _families(arguments)
    chosen = []
    for name in names:
        corners = [family.by_name(name, arguments.corner)] if arguments.corner else defaults(name)
        for cell_name in family.FAMILIES[name]["cells"]:
            if arguments.cell and cell_module.PREFIX + arguments.cell.removeprefix(cell_module.PREFIX) != cell_name:
                continue
            chosen.append((cell_module.load(cell_name), corners))
    if not chosen:
        cells = [cell.removeprefix(cell_module.PREFIX) for name in names for cell in family.FAMILIES[name]["cells"]]
        raise family.FamilyError(f"no cell {arguments.cell} in {', '.join(names)}; "
                                 f"the cells are {', '.join(cells)}")
    return chosen


def characterise(arguments):
    chosen = _selection(arguments)
    corners_of = {cell.name: corners for cell, corners in chosen}
    results = direct.characterise([cell for cell, _ in chosen], lambda cell: corners_of[cell.name],
                                  use_cache=not arguments.no_cache)
    cells = {cell.name: cell for cell, _ in chosen}
    for result in results:
        direct.save(result)
        path = liberty.write_fragment(cells[result["cell"]], result)
        rows = ", ".join(f"{name} {arc['rows']} rows, {len(arc['index_1'])}x{len(arc['index_2'])}"
                         for name, arc in result["arcs"].items())
        print(f"{result['cell']} {result['corner']}: {rows} -> {path}")


def merge(arguments):
    corners = ([family.by_name(arguments.family, arguments.corner)] if arguments.corner
               else family.corners(arguments.family))
    cells = train.cells_of(arguments.family, arguments.cell)
    for corner in corners:
        print(liberty.merge(arguments.family, corner.name, cells, direct=True))


def convergence(arguments):
    chosen = _selection(arguments, family.convergence_corners)
    corners_of = {cell.name: corners for cell, corners in chosen}
    lines, failures = converge.converge([cell for cell, _ in chosen],
                                        lambda cell: corners_of[cell.name])
    return _report_convergence(lines, failures)


def _report_convergence(lines, failures):
    for line in converge.summary(lines):
        print(line)
    print(f"{len(lines)} values, {len(failures)} moved by more than a tenth of the bound; "
          f"table: {converge.REPORT}")
    for line in failures:
        print("MOVED " + " ".join(str(line[name]) for name in converge.FIELDS), file=sys.stderr)
    return 1 if failures else 0


def self_test(arguments):
    chosen = _selection(arguments, family.convergence_corners)
    corners_of = {cell.name: corners for cell, corners in chosen}
    checks, lines, failures = selftest.selftest([cell for cell, _ in chosen],
                                                lambda cell: corners_of[cell.name])
    for check in checks:
        shown = "" if check.measured is None else f" {check.measured:.6e} {check.unit}"
        error = "" if check.error_pct is None else f", {check.error_pct:+.4f}%"
        note = f" ({check.note})" if check.note else ""
        print(f"{'ok' if check.ok else 'FAILED'} {check.bench}: {check.name}{shown}{error}{note}")
    status = _report_convergence(lines, failures)
    print(f"report: {selftest.REPORT / 'selftest.rst'}")
    return 1 if status or not all(check.ok for check in checks) else 0


def write_design(arguments):
    path = design.write(arguments.family, arguments.output)
    rows = design.read(arguments.family, path)
    pairs = len({row.supply for row in rows})
    print(f"{arguments.family}: {len(rows)} rows at {pairs} pairs -> {path}")


def training(arguments):
    plans, paths = train.train(arguments.family, arguments.cell, use_cache=not arguments.no_cache,
                               design_path=arguments.design)
    table, summaries = train.count(arguments.family, plans)
    print(f"{'cell':<28} {'arc':<10} {'pair':<10} {'trained':>7} {'full grid':>9}")
    for cell, arc, pair, trained, grid in table:
        print(f"{cell:<28} {arc:<10} {pair:<10} {trained:>7} {grid:>9}")
    for line in summaries + [f"results: {path}" for path in paths]:
        print(line)
    if arguments.design and not train.committed(arguments.family, arguments.design):
        own = design.path_of(arguments.family).relative_to(cell_module.ROOT)
        print(f"{arguments.design} is a side design, so its results stand apart, and knoll fit and "
              f"knoll lib read only those of {own}")


def fitting(arguments):
    fitted = refine.fit_family(arguments.family, arguments.cell)
    for entry in fitted:
        state = "fitted" if entry.refitted else "loaded, its training data unchanged"
        print(f"{entry.cell.short}: model {state} ({surrogate.model_path(arguments.family, entry.cell.name)})")
    for line in refine.summary(fitted):
        print(line)
    print(f"log: {refine.write_log(arguments.family, fitted)}")


def refining(arguments):
    if arguments.rounds < 1:
        raise refine.RefineError(f"--rounds must be a count of at least 1, not {arguments.rounds}")
    # a stale design is refused before its rows are run
    refine.check_design(arguments.family)

    # every round starts from the design as it stands, trained; cached rows are not run again
    for _ in range(arguments.rounds):
        train.train(arguments.family)
        _, added = refine.refine(arguments.family)
        if not added:
            return
    train.train(arguments.family)
    print(f"{arguments.family}: {arguments.rounds} round(s) run; the design is trained, and "
          f"`knoll fit --family {arguments.family}` gives the errors of its fit")


def pair_of(name, text):
    axes = family.get(name)["axes"]
    try:
        volts = [float(part) for part in text.split("/")]
    except ValueError:
        volts = None
    # float() also reads nan and inf, which no rail can be
    if volts is None or not all(math.isfinite(value) for value in volts):
        shown = text or '""'
        raise family.FamilyError(f"pair {shown} is not {'/'.join(axes)} in volts, like "
                                 f"{'/'.join(['1.33', '1.75'][:len(axes)])}")
    # a corner is named to 10 mV, so a finer pair would take the name, fragment and conditions of
    # its neighbour on that step
    if any(abs(100 * v - round(100 * v)) > 1e-6 for v in volts):
        raise family.FamilyError(f"pair {text} is not on the 10 mV step that corner names keep")
    return family.corner(name, volts)


def library(arguments):
    name = arguments.family
    defaults = design.build_corners(name)
    corners = [pair_of(name, arguments.pair)] if arguments.pair is not None else defaults
    header = kit.read_header()
    started = time.perf_counter()
    cells = train.cells_of(name)
    models = []
    for cell in cells:
        result = train.load(name, cell.name)
        train.check_current(result)
        models.append(surrogate.load(name, cell.name, result))

    # leave-outs of another model are stale
    record = left_out.read()
    digests = {model.cell: model.data for model in models}
    for cell_name in left_out.renew(record, name, digests, defaults):
        print(f"{cell_name}: the leave-outs of its earlier model are dropped")
    held = left_out.held(record, name, digests)
    unproven = left_out.unproven(record, name, digests, defaults)

    written = 0
    for corner in corners:
        default = corner in defaults
        # a pair apart from the default build keeps its fragments apart too, so that neither
        # signoff's rebuilt check nor the direct route's merge ever reads them
        fragments = None if default else liberty.PAIR_FRAGMENTS
        sizes = {}
        omitted = {}
        for cell, model in zip(cells, models):
            # a pair apart from the default build has no proof of its own, so a cell left out at
            # any default corner, or not yet proven at every one, stays out there too
            if not default and cell.name in held:
                omitted[cell.name] = "the left-out record holds it at " + ", ".join(
                    sorted(record[name][cell.name]["corners"]))
                continue
            if not default and cell.name in unproven:
                omitted[cell.name] = ("its model is not proven yet at " + ", ".join(unproven[cell.name])
                                      + f"; knoll prove --family {name} proves it")
                continue
            try:
                result = surrogate.table_result(model, cell, corner, header)
                if default:
                    left_out.accept(record, name, cell.name, corner.name)
            except surrogate.RefusedTable as refusal:
                omitted[cell.name] = f"the writer refuses {refusal.reason}"
                if not default:
                    continue
                # the proof still reads the refused tables, from the left-out library
                left_out.refuse(record, name, cell.name, corner.name, refusal.share, refusal.where)
                liberty.write_fragment(cell, refusal.result, model=model.data)
                continue
            liberty.write_fragment(cell, result, fragments, model=model.data)
            pairs = len(model.pairs)
            sizes[cell.name] = [
                f"{cell.short} {arc} {len(entry['index_1'])}x{len(entry['index_2'])}, fitted on "
                f"{entry['rows']} rows at {pairs} pairs where a full grid of this size takes "
                f"{len(entry['index_1']) * len(entry['index_2']) * pairs}"
                for arc, entry in result["arcs"].items()]

        if default:
            path, left = left_out.merge(name, corner.name, cells, record)
            for cell_name in left:
                figure = record[name][cell_name]["corners"][corner.name]
                omitted.setdefault(cell_name, left_out.describe(figure))
        else:
            path = liberty.PAIRS / name / f"{liberty.library_name(name, corner.name)}.lib"
            if len(omitted) < len(cells):
                liberty.merge(name, corner.name, cells, fragments, path, left_out=omitted)
            else:
                path.unlink(missing_ok=True)
                path = None
        shown = [size for cell_name, found in sizes.items() if cell_name not in omitted for size in found]
        if path:
            written += 1
            print(f"{corner.name}: {path} ({'; '.join(shown)})")
        else:
            print(f"{corner.name}: no library, because every cell of {name} is left out")
        for cell_name, reason in omitted.items():
            print(f"{corner.name}: {cell_name} is left out, because {reason}")
        if default and omitted:
            print(f"{corner.name}: the proof reads the cells left out from "
                  f"{left_out.library_path(name, corner.name)}")
    left_out.write(record)
    print(f"{written} librar{'y' if written == 1 else 'ies'} of {name} written from the model in "
          f"{time.perf_counter() - started:.2f} s, with no ngspice run")


def proving(arguments):
    names = _families(arguments)
    pairs = None
    if arguments.corner:
        pairs = {}
        for name in names:
            corner = family.by_name(name, arguments.corner)
            built = design.build_corners(name)
            if corner not in built:
                raise family.FamilyError(f"corner {corner.name} is not written by the default build of "
                                         f"{name}, whose corners are "
                                         f"{', '.join(known.name for known in built)}")
            pairs[name] = [tuple(volts for _, volts in corner.supply)]
    return prove.main_prove(names, pairs=pairs)


def kit_energy(arguments):
    names = [arguments.family] if arguments.family else list(family.FAMILIES)
    return kitpower.main_kit_energy(names)


def corners(arguments):
    print(" ".join(corner.name for corner in family.corners(arguments.family)))


class Parser(argparse.ArgumentParser):
    """Usage errors in one line, like every other refusal."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message} (see {self.prog} --help)\n")


def _selection_options(command, scope="", defaults="the family's built corners"):
    families = ", ".join(sorted(family.FAMILIES))
    command.add_argument("--family", help=f"only this family ({families}){scope}")
    command.add_argument("--cell", help=f"only this cell, with or without the sky130_fd_sc_hd__ prefix{scope}")
    command.add_argument("--corner", help=f"only this corner{scope}, named like {family.NAME_FORMAT} "
                                          f"(VDDL 1.20 V, VDDH 1.80 V) or tt_025C_1v80 (VPWR 1.80 V); "
                                          f"default {defaults}")


def parser():
    top = Parser(prog="knoll", description="Liberty of the sky130_fd_sc_hd lpflow cells at new supply pairs")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)
    ranges = "; ".join(f"{name}: {family.ranges(name)}" for name in sorted(family.FAMILIES))

    command = commands.add_parser("characterise", help="direct runs and Liberty fragments",
                                  description=f"Corner ranges: {ranges}.")
    _selection_options(command)
    command.add_argument("--no-cache", action="store_true",
                         help="simulate every deck again, even one whose records are cached")
    command.set_defaults(handler=characterise)

    command = commands.add_parser("merge", help="one library per family and corner, from the fragments "
                                                "of knoll characterise",
                                  description=f"Corner ranges: {ranges}.")
    command.add_argument("--family", required=True,
                         help=f"the family to merge ({', '.join(sorted(family.FAMILIES))})")
    command.add_argument("--corner", help=f"only this corner, named like {family.NAME_FORMAT}; "
                                          f"default the family's built corners")
    command.add_argument("--cell", help="a library of this cell alone, with or without the "
                                        "sky130_fd_sc_hd__ prefix")
    command.set_defaults(handler=merge)

    command = commands.add_parser("converge", help="maximum step against its half")
    _selection_options(command, defaults=CONVERGENCE)
    command.set_defaults(handler=convergence)

    command = commands.add_parser(
        "selftest", help="RC, glitch and never-crossed benches, and step convergence of every arc class")
    _selection_options(command, ", in the convergence run", CONVERGENCE)
    command.set_defaults(handler=self_test)

    command = commands.add_parser("design", help="write a family's training rows to its design CSV",
                                  description="The rows come from the lattice, the seed and the pairs "
                                              "and rows of design/refinement.toml, and training pairs are "
                                              "kept off the held-out pairs of design/held_out.toml.")
    command.add_argument("--family", required=True, choices=sorted(family.FAMILIES),
                         help="the family whose rows are written")
    command.add_argument("--output", help="the CSV to write; default design/FAMILY.csv")
    command.set_defaults(handler=write_design)

    command = commands.add_parser("train", help="simulate every row of a family's design CSV",
                                  description="The design is checked against the held-out pairs of "
                                              "design/held_out.toml before any run.")
    command.add_argument("--family", required=True, choices=sorted(family.FAMILIES),
                         help="the family whose design is trained")
    command.add_argument("--cell", help="only this cell, with or without the sky130_fd_sc_hd__ prefix")
    command.add_argument("--design", help="the design CSV to train; default design/FAMILY.csv, and "
                                          "another CSV trains into a result of its own")
    command.add_argument("--no-cache", action="store_true",
                         help="simulate every row again, even one whose record is cached")
    command.set_defaults(handler=training)

    command = commands.add_parser("fit", help="fit or load each cell's model, and report its "
                                               "leave-one-out errors",
                                  description="A model is fitted again only when its training data, "
                                              "its method or the fitting packages change.")
    command.add_argument("--family", required=True, choices=sorted(family.FAMILIES),
                         help="the family whose training result is fitted")
    command.add_argument("--cell", help="only this cell, with or without the sky130_fd_sc_hd__ prefix")
    command.set_defaults(handler=fitting)

    command = commands.add_parser("refine", help="add supply pairs and rows where the fit misses, "
                                                  "and train them",
                                  description=f"Each round fits the family, adds rows where a row left "
                                              f"out misses half the bound and pairs where a pair left "
                                              f"out misses it and its rows do not, writes them to "
                                              f"design/refinement.toml and the design CSV, and trains "
                                              f"the design. At most {refine.MAX_ROUNDS} rounds are kept "
                                              f"per family.")
    command.add_argument("--family", required=True, choices=sorted(family.FAMILIES),
                         help="the family to refine")
    command.add_argument("--rounds", type=int, default=1, help="rounds to run now (default 1)")
    command.set_defaults(handler=refining)

    command = commands.add_parser("lib", help="libraries written from the model, with no ngspice run",
                                  description=f"Corner ranges: {ranges}. A pair outside the region "
                                              f"that the training pairs enclose is refused.")
    command.add_argument("--family", required=True, choices=sorted(family.FAMILIES),
                         help="the family whose library is written")
    command.add_argument("--pair", help="the rail voltages in the family's axis order, like 1.33/1.75 "
                                        "(VDDL/VDDH) or 1.50 (VPWR); default the PDK's own pair, the "
                                        "1.20 V low rail and every held-out pair")
    command.set_defaults(handler=library)

    command = commands.add_parser("prove", help="direct runs at every default corner against the "
                                                "written libraries",
                                  description="Every point must lie within the larger of 5% and 2 ps "
                                              "(delay and transition) or 5% and 0.1 fF (pin "
                                              "capacitance). A cell that misses is left out of its "
                                              "corner's library. A part left out with no row in "
                                              "signoff/pending, a row with no part left out, and a "
                                              "part left out at the PDK's own pair exit 1.")
    command.add_argument("--family", choices=sorted(family.FAMILIES), help="only this family")
    command.add_argument("--corner", help="only this corner of the default build, named like "
                                          "tt_025C_1v57 (VPWR 1.57 V) or tt_025C_1v28_1v72")
    command.set_defaults(handler=proving)

    command = commands.add_parser("kit-energy", help="internal energy at the PDK's own pair against the "
                                                     "PDK's tables",
                                  description="knoll's rise plus fall energy, summed over its power rails, "
                                              "against the PDK's rise plus fall at the PDK's index points, "
                                              "per arc and input pin. Points where the PDK's sum lies within "
                                              f"{kitpower.NEAR_ZERO_FJ:g} fJ of zero give no ratio. The report "
                                              "is for information and never fails a run.")
    command.add_argument("--family", choices=sorted(family.FAMILIES), help="only this family")
    command.set_defaults(handler=kit_energy)

    command = commands.add_parser("corners", help="corners of the default build")
    command.add_argument("family", choices=sorted(family.FAMILIES), help="the family whose corners are listed")
    command.set_defaults(handler=corners)
    return top


def main(argv=None):
    # a job scheduler or a CI time-out ends knoll with SIGTERM, which is taken as Ctrl-C is
    previous = signal.signal(signal.SIGTERM, run.terminate)
    try:
        run.jobs_count()
        arguments = parser().parse_args(argv)
        return arguments.handler(arguments) or 0
    except ERRORS as error:
        print(f"knoll: {error}", file=sys.stderr)
        return 1
    except run.Interrupted as error:
        stopped = "terminated" if error.signal_number == signal.SIGTERM else "interrupted"
        print(f"knoll: {stopped}; {error}", file=sys.stderr)
        return 128 + error.signal_number
    except KeyboardInterrupt:
        print("knoll: interrupted", file=sys.stderr)
        return INTERRUPTED
    except run.Terminated:
        print("knoll: terminated", file=sys.stderr)
        return TERMINATED
    finally:
        signal.signal(signal.SIGTERM, previous)


if __name__ == "__main__":
    sys.exit(main())
