import argparse
import sys

from . import cache, converge, decks, direct, family, kit, liberty, netlist, parse, run, selftest
from . import table
from . import cell as cell_module

ERRORS = (cell_module.CellError, cache.CacheError, decks.DeckError, direct.CharacterisationError,
          kit.KitError, liberty.LibertyError, netlist.NetlistError, parse.ParseError,
          run.RunError, selftest.SelfTestError, table.TableError)


def _selection(arguments):
    families = [arguments.family] if arguments.family else list(family.FAMILIES)
    chosen = []
    for name in families:
        if name not in family.FAMILIES:
            raise SystemExit(f"knoll: unknown family {name}")
        for cell_name in family.FAMILIES[name]["cells"]:
            if arguments.cell and cell_module.PREFIX + arguments.cell.removeprefix(cell_module.PREFIX) != cell_name:
                continue
            corners = family.corners(name)
            if arguments.corner:
                corners = [family.by_name(name, arguments.corner)]
            chosen.append((cell_module.load(cell_name), corners))
    if not chosen:
        raise SystemExit("knoll: the selection holds no cell")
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
    names = family.FAMILIES[arguments.family]["cells"]
    corners = [arguments.corner] if arguments.corner else [c.name for c in family.corners(arguments.family)]
    for corner in corners:
        path = liberty.merge(arguments.family, corner, [cell_module.load(name) for name in names])
        print(path)


def convergence(arguments):
    chosen = _selection(arguments)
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
    chosen = _selection(arguments)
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


def corners(arguments):
    print(" ".join(corner.name for corner in family.corners(arguments.family)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="knoll")
    commands = parser.add_subparsers(dest="command", required=True)

    run_parser = commands.add_parser("characterise", help="direct runs and Liberty fragments")
    run_parser.add_argument("--family")
    run_parser.add_argument("--cell")
    run_parser.add_argument("--corner")
    run_parser.add_argument("--no-cache", action="store_true")
    run_parser.set_defaults(handler=characterise)

    merge_parser = commands.add_parser("merge", help="one library per family and corner")
    merge_parser.add_argument("--family", required=True)
    merge_parser.add_argument("--corner")
    merge_parser.set_defaults(handler=merge)

    converge_parser = commands.add_parser("converge", help="maximum step against its half")
    converge_parser.add_argument("--family")
    converge_parser.add_argument("--cell")
    converge_parser.add_argument("--corner")
    converge_parser.set_defaults(handler=convergence)

    selftest_parser = commands.add_parser(
        "selftest", help="RC, glitch and never-crossed benches, and step convergence of every arc class")
    selftest_parser.add_argument("--family", help="only this family's arc classes in the convergence run")
    selftest_parser.add_argument("--cell", help="only this cell's arc classes in the convergence run")
    selftest_parser.add_argument("--corner", help="only this corner in the convergence run")
    selftest_parser.set_defaults(handler=self_test)

    corners_parser = commands.add_parser("corners", help="corners of the default build")
    corners_parser.add_argument("family", choices=sorted(family.FAMILIES))
    corners_parser.set_defaults(handler=corners)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments) or 0
    except ERRORS as error:
        print(f"knoll: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
