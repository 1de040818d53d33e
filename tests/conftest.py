import shutil
import sys
from pathlib import Path

import pytest

# a copy of the project, as a planted fault makes, must import its own knoll
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from knoll import cell as cell_module, kit


# copies of the project with a planted patch

# the trained build that a copy takes; its cache is one folder that every copy of the session
# shares, so that a row run by one copy is not run again by the next
BUILT = ("build/train", "build/models")


@pytest.fixture(scope="session")
def shared_cache(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cache") / "cache"
    source = Path(__file__).resolve().parent.parent / "build" / "cache"
    if source.is_dir():
        shutil.copytree(source, folder)
    else:
        folder.mkdir()
    return folder


def project_copy(target, cache, patch=None):
    """The project's tracked files and its trained build in target, with a planted patch applied."""
    import subprocess
    root = Path(__file__).resolve().parent.parent
    for folder in BUILT:
        assert (root / folder).is_dir(), f"{root / folder} is missing; make libs builds it"
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, check=True)
    for name in listed.stdout.decode().split("\0"):
        if name and (root / name).is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(root / name, target / name)
    for folder in BUILT:
        shutil.copytree(root / folder, target / folder)
    (target / "build" / "cache").symlink_to(cache, target_is_directory=True)
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=target, capture_output=True,
                                 text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return target


def proven_in(copy, name):
    """A left-out record in a copy that holds every cell of the family proven at every default
    corner under its current model, as knoll prove leaves it when nothing misses."""
    import json
    from knoll import design, family
    corners = sorted(corner.name for corner in design.build_corners(name))
    record = {name: {}}
    for cell_name in family.get(name)["cells"]:
        model = json.loads((copy / "build" / "models" / name / f"{cell_name}.json").read_text())
        record[name][cell_name] = {"model": model["data"], "corners": {}, "proven": corners}
    path = copy / "build" / "lib" / "left_out.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))


def main_prove_on(monkeypatch, tmp_path, lines, pairs=None):
    """(status, printed lines) of main_prove on the given proof lines of the isolation cells, with
    their record, pending list and merges kept in tmp_path."""
    import io
    from knoll import family, left_out, prove
    monkeypatch.setattr(left_out, "RECORD", tmp_path / "left_out.json")
    monkeypatch.setattr(left_out, "PENDING", tmp_path / "pending")
    monkeypatch.setattr(left_out, "merge", lambda *arguments: None)
    left_out.write({"isolation": {cell_name: {"model": "digest", "corners": {}, "proven": []}
                                  for cell_name in family.get("isolation")["cells"]}})
    (tmp_path / "pending").write_text("")
    monkeypatch.setattr(prove, "prove", lambda families, pairs, record=None: lines)
    out = io.StringIO()
    status = prove.main_prove(["isolation"], out, pairs or {"isolation": [(1.57,)]})
    return status, out.getvalue().splitlines()


def other_isolation_lines(corner="tt_025C_1v57"):
    """One passing A_X cell_rise line of every isolation cell but lpflow_inputiso0p_1, so that
    main_prove has proof lines of each cell of the family."""
    from knoll import family
    from knoll.cell import PREFIX
    return [{"family": "isolation", "cell": cell_name.removeprefix(PREFIX), "arc": "A_X",
             "class": "isolation data A to X", "corner": corner, "quantity": "cell_rise",
             "kind": "centre", "slew_ns": 0.2513342, "load_pf": 0.01221087, "direct": 80.0,
             "table": 81.0, "error": 1.0, "bound": 4.0, "share": 0.25, "verdict": "ok"}
            for cell_name in family.get("isolation")["cells"]
            if cell_name != "sky130_fd_sc_hd__lpflow_inputiso0p_1"]


def narrow(patch, name, cell_name):
    """Take a family as one of its cells alone, for a test that writes a library of that cell."""
    from knoll import family
    patch.setitem(family.FAMILIES, name, dict(family.FAMILIES[name], cells=[cell_name]))


def knoll_in(copy, *arguments):
    """(status, standard output, error lines) of knoll run in a copy; the batch's progress lines,
    which start with a bracket, are left out of the error lines."""
    import os
    import subprocess
    result = subprocess.run([sys.executable, "-m", "knoll.cli", *arguments], cwd=copy,
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    errors = [line for line in result.stderr.splitlines() if not line.startswith("[")]
    return result.returncode, result.stdout, errors


TWO_ROWS = Path(__file__).resolve().parent / "cases" / "design" / "isolation_two_rows.csv"


@pytest.fixture(scope="session")
def two_rows(tmp_path_factory):
    """The two-row isolation design trained once from an empty cache: its folder, plans and paths.

    The folder holds the cache, run and train folders of that training. Tests copy the cache
    before they train against it, so that what they store never reaches another test."""
    from knoll import cache, run, train
    folder = tmp_path_factory.mktemp("two_rows")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cache, "BUILD", folder / "cache")
        patch.setattr(run, "RUN_DIR", folder / "run")
        patch.setattr(train, "RESULTS", folder / "train")
        # the two-row design holds rows of the first isolation cell alone
        plans, paths = train.train("isolation", "lpflow_inputiso0p_1", design_path=TWO_ROWS)
    return folder, plans, paths


@pytest.fixture(scope="module")
def header():
    return kit.read_header()


@pytest.fixture(scope="module")
def isolation():
    return cell_module.load("sky130_fd_sc_hd__lpflow_inputiso0p_1")


# smooth synthetic energies (pJ) for training results that test other quantities

def energy(quantity, slew, load, volts):
    rail = volts[-1]
    base = 0.004 + 0.002 * slew + 0.01 * load
    return (1.0 if quantity.startswith("rise") else 1.3) * base * rail ** 2


def toggles(cell, pairs):
    """Input-pin energy rows as train.save writes them, at the kit's slews at every pair."""
    from knoll import toggle
    entries = []
    for pin, state in cell.toggles():
        for index, volts in enumerate(pairs):
            for slew in toggle.training_slews(cell):
                entry = {"pin": pin, "when": toggle.when_string(state), "pair": index,
                         "supply": dict(zip(cell.axes, volts)), "slew": slew}
                entry.update({quantity: 0.5 * energy(quantity, slew, 0.0, volts)
                              for quantity in toggle.quantities(cell)})
                entry["cpu_s"] = 0.5
                entries.append(entry)
    return entries


def leakage(cell, pairs):
    """Leakage rows as train.save writes them, every state at every pair, signed currents in A."""
    from knoll import leakage as leakage_module, toggle
    entries = []
    for index, volts in enumerate(pairs):
        for number, state in enumerate(leakage_module.states(cell)):
            entry = {"pair": index, "supply": dict(zip(cell.axes, volts)), "when": toggle.when_string(state)}
            for offset, rail in enumerate(cell.power_rails()):
                entry[rail] = (1.0 + number + 0.5 * offset) * 1e-12 * volts[-1] ** 3
            entries.append(entry)
    return entries


# Liberty read by the tools

def tool(name):
    import shutil
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def read_in_opensta(paths, folder):
    """OpenSTA reads every library with no warning or error; sta exits 0 even when it warns."""
    import subprocess
    script = folder / "read.tcl"
    script.write_text("".join(f"read_liberty {path}\n" for path in paths))
    run = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output


def read_in_yosys(path):
    import subprocess
    run = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {path}"],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "ERROR" not in run.stdout + run.stderr


# second-method benches, written apart from the product's runner

BENCH_SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def start_bench(folder, cases, template, name, **values):
    """Render a test's own deck from its cases folder and start one single-threaded ngspice run."""
    import os
    import subprocess
    import jinja2
    (folder / ".spiceinit").write_text(BENCH_SPICEINIT)
    deck = jinja2.Environment(loader=jinja2.FileSystemLoader(str(cases)),
                              undefined=jinja2.StrictUndefined).get_template(template).render(**values)
    (folder / f"{name}.sp").write_text(deck)
    return subprocess.Popen(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=folder,
                            env=dict(os.environ, OMP_NUM_THREADS="1"),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish_bench(folder, name, spice):
    """The log of a bench run, which must have ended cleanly."""
    output, _ = spice.communicate()
    log = folder / f"{name}.log"
    text = log.read_text() if log.is_file() else ""
    assert spice.returncode == 0, f"{output}\n{text}"
    return text


def subcircuit_ports(text, name):
    """Ports of a subcircuit, read by the benches apart from the product's own reader."""
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"netlist has no subcircuit {name}")
