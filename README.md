# knoll

knoll characterises cells of the sky130_fd_sc_hd lpflow set at supply pairs that the PDK does not ship, and writes Liberty with complete pg_pin data for OpenSTA and Yosys. Every table comes from the project's own ngspice runs on the PDK's transistor netlists. No table is copied from the PDK's libraries, and a failed run never becomes a number.

This release builds four cells. Each is simulated at a sparse set of training rows over slew, load and the supply pair, a regression is fitted per arc and quantity, and every written table is predicted from that fit:

| cell | family | netlist | corners written |
|---|---|---|---|
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | shifters | PDK CDL schematic, converted | VDDL/VDDH 1.80/1.80 and 1.20/1.80, and the held-out pairs 1.28/1.72, 1.42/1.80, 1.57/1.88 and 1.68/1.70 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | isolation | PDK SPICE netlist | VPWR 1.80 and 1.20, and the held-out pairs 1.28, 1.57 and 1.72 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | isolation | PDK SPICE netlist | VPWR 1.80 and 1.20, and the held-out pairs 1.28, 1.57 and 1.72 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | isolation | PDK SPICE netlist, parallel fingers joined | VPWR 1.80 and the held-out pairs 1.28, 1.57 and 1.72 (left out at 1.20) |

The held-out pairs are never trained on. `make check` proves the library of every corner, held-out or not, against direct ngspice runs at points off the written grid, and signoff judges every corner. The other two cells of the set are not built yet: the level shifter lpflow_lsbuf_lh_hl_isowell_tap_1 and the keep-alive inverter lpflow_clkinvkapwr_4. They stand in signoff/pending with everything else not built yet.

A cell whose table steps down with load, or that misses the proof at a corner, is left out of that corner's library whole and stands in signoff/pending by name with its worst share of the bound. In this release lpflow_isobufsrc_8 is left out at VPWR 1.20 V, where its model's SLEEP to X fall_transition steps down by 0.53 ps between 0.5 and 1.02 fF at 0.023 ns (`knoll lib` in the CI run of commit bf86ff3) while ngspice rises by 0.58 ps (four direct rows at 1.20 V run on this machine, 2026-12-21). Its proof there passes (worst 0.767 of the bound, `knoll prove` in the same CI run).

Each library holds cell_rise, cell_fall, rise_transition and fall_transition of every arc, its internal energy per power rail and output edge (internal_power with related_pg_pin), the energy of every input that can toggle while the output holds, the leakage of every input state per power rail (leakage_power with when and related_pg_pin, and cell_leakage_power), and the rise and fall capacitance of every input pin. The level shifter is simulated from the CDL schematic because the PDK's SPICE netlist of that cell leaves the ground of its isolated p-well floating, so its output never falls. lpflow_isobufsrc_8 is simulated from the SPICE netlist with its 36 finger devices joined into six instances with m, the same circuit at a quarter of the time per row, and its SLEEP to X cell_fall at slow ramps changes sign between the held-out pairs (at 1.5 ns and 0.5 fF, +18.05 ps at VPWR 1.57 V and -53.34 ps at 1.72 V in the direct runs of tests/test_negative_delay.py, written as +18.10 and -53.38 ps). The document Measurement gives the netlist of each cell and the figures that chose it.

## Commands

Two commands serve a fresh clone, from the project root. Each creates .venv from pyproject.toml when it is missing, so no other setup step and no activated shell are needed. The knoll commands below run as `.venv/bin/knoll` once either has set up .venv.

Build the libraries of the default corners (build/lib/FAMILY/knoll_FAMILY_CORNER.lib): train both families, fit their models and write the libraries from them.

    make libs

Run the self-test, the proof at every corner of the default build, the tests and sign-off on what was built, and print the pending list (.ci/run calls this after `make libs`):

    make check

A library at any other pair inside the trained region is written from the models alone, with no ngspice run, to build/lib/pairs/FAMILY/ (the pair is given in the family's axis order):

    .venv/bin/knoll lib --family shifters --pair 1.33/1.75

Such a library has no proof of its own, so it leaves out every cell that a library of the default build leaves out under the same model and every cell whose model `knoll prove` (run by `make check`) has not yet proven at every corner of the default build, and the command names each one. No library is written where every cell of the family is left out. Its fragments are kept under build/lib/pairs/fragments/, apart from those of the default build and of the direct route.

The direct grid remains as two commands for comparisons. The first simulates the PDK's 7 by 7 grid and its midpoints at one corner, and the second merges the family's fragments of that corner into build/lib/FAMILY/. Neither is part of the default build, and a library merged that way replaces the default build's at its corner until the next `make libs`. `knoll merge` takes only fragments that `knoll characterise` simulated, and refuses one that `knoll lib` predicted from a model. With `--cell` it writes a library of that cell alone, which is how a planted fault of signoff characterises one cell of a family:

    .venv/bin/knoll characterise --family shifters --corner tt_025C_1v50_1v80
    .venv/bin/knoll merge --family shifters --corner tt_025C_1v50_1v80

A corner is named by process, temperature and then each rail in volts with v for the point, in the family's axis order (tt_025C_1v50_1v80 is VDDL 1.50 V and VDDH 1.80 V, tt_025C_1v57 is VPWR 1.57 V). This release characterises tt at 25 C only. Every command refuses a corner outside its family's range before any run:

| family | axes | range |
|---|---|---|
| shifters | VDDL (LOWLVPWR), VDDH (VPWR) | VDDL 1.20 to 1.80 V, VDDH 1.60 to 1.95 V, VDDL at most VDDH |
| isolation | VPWR | 1.20 to 1.95 V |

These ranges are kept in knoll/family.py, and the Liberty writer takes input_voltage_range and output_voltage_range from there. `.venv/bin/knoll COMMAND --help` lists every option.

The training rows of a family are written by `.venv/bin/knoll design --family F` (also `make design` for both families) to the committed design/F.csv, and `.venv/bin/knoll train --family F` runs them and stores the results in build/train/F/. `--design PATH` trains another CSV into a result of its own under build/train/F/side/, which `knoll fit` and `knoll lib` never read, because they take only the result of the committed design. Pairs and rows that refinement adds are kept in the committed design/refinement.toml, which `knoll design` reads, and are appended after the lattice so that no earlier row moves. The document Training design gives the lattices, the held-out pairs of design/held_out.toml and the rules that keep them apart. Both commands refuse a design that puts a training pair nearer to a held-out pair than a quarter of the local lattice interval, and `knoll train` refuses a design CSV whose own pairs for a cell leave a held-out pair outside the region they enclose. `.venv/bin/knoll fit --family F` fits or loads the family's models and prints the leave-out errors per arc, quantity and pair, and `.venv/bin/knoll refine --family F --rounds 2` runs two rounds of refinement, each of which appends what it adds to design/refinement.toml and design/F.csv and trains them. It refuses a design/F.csv that is not what design/refinement.toml gives before it runs anything. A model is fitted again only when its training rows, the method's settings or the fitting packages change. `.venv/bin/knoll prove --family F` proves one family and `--corner NAME` one corner of the default build, and `.venv/bin/knoll kit-energy` sets the internal energy at the PDK's own pair beside the PDK's internal_power, summed over rails and edges because the PDK splits neither the same way (for information, `make prove` runs it).

The self-test (`.venv/bin/knoll selftest`, also `make selftest`) runs an RC bench and a glitch bench with known answers and an arc deck with a row that cannot cross through the same templates, runner and parser as every arc, then runs the step convergence of every arc class at the PDK's own pair and the 1.20 V low rail (1.80/1.80 and 1.20/1.80, VPWR 1.80 and 1.20). It fails on any figure more than 0.1% from its answer and on any value that moves by more than a tenth of its bound when the step is halved. Its tables are written to build/report/selftest.rst.

`KNOLL_JOBS` sets the number of ngspice workers (default: one per core), and a value that is not a positive count is refused before anything else. Ctrl-C and SIGTERM cancel the queued decks, end the workers and ngspice runs that knoll started and exit with one line, with status 130 and 143. That line says how many decks a new run takes from the cache, or, with `--no-cache`, that it simulates every deck again. Every run reuses the worker folders build/run/worker-1 to worker-N, so the log that a failed deck's message names stays there until a deck of the same name runs in that folder again. Every file that knoll writes is written to a uniquely named temporary file beside it and then renamed, so a kill never leaves half a file. A cache entry that does not parse is run again, and any other file of build/ that does not parse, a fragment included, ends the command with one line that names it. Arc results are cached row by row, and only rows of decks that finished, so the next run picks up from there and a change of `KNOLL_JOBS` reruns nothing. The libraries in samples/ are copies of a build, made by `make samples`, and signoff's rebuilt check holds every new build to them within 1% or 0.5 ps, so a change that moves a table must renew them.

## How a library is made

The header of sky130_fd_sc_hd__tt_025C_1v80.lib under `$PDK_ROOT` gives the thresholds, slew derate, units and driver waveform, and the cell's own tables give the index grid (7 slews by 7 loads). The header is read with liberty-parser from PyPI. `knoll train` simulates the rows of the committed design CSV of each family, 16 per supply pair from the lattice and the rows and pairs that refinement added, the pin capacitance at every pair, the energy of every input that toggles with the output held, at the PDK's slews and every pair, and the leakage of every input state at every pair. Each arc row also integrates every rail's supply power over each edge's window, with reltol 1e-4. Each row sets its own maximum time step, and `knoll selftest` shows for every arc class that halving it moves no delay or transition by more than the larger of 0.5% and 0.2 ps, and no energy by more than the larger of 0.5% and 0.2 fJ. Every arc deck also measures the settled output level before each edge, and an arc whose output does not settle within 10% of its rail fails with that level in the message.

`knoll fit` fits one regression per cell, arc and quantity: a least-squares trend in ln slew, ln load and the rail voltages with a Gaussian process on its residuals, delays as ln(delay + half the input ramp), transitions and pin capacitances as logarithms, and energies as they are, signed. It reports every row's error with the row left out and with its supply pair left out. `knoll refine` adds rows where a row left out misses half the proof's bound, where the regression's own predictive spread at the centre of a written table cell exceeds half the bound, and where a written table steps down with load, adds supply pairs where a pair left out misses while its rows do not, and keeps them in design/refinement.toml. `knoll lib` predicts each table on the PDK's index and adds the midpoint of an interval where linear interpolation departs from the model by more than a fifth of the bound. It refuses a pair outside the region that the training pairs enclose, and a delay or transition table that steps down with load by more than a tenth of the bound, which leaves that cell out of the corner's library. The comment that opens every library names how each of its cells was made: predicted by `knoll lib` from its model, with the model's digest (the data field of build/models/F/CELL.json, a SHA-256 of its training rows, the method's settings and the fitting packages), or simulated by `knoll characterise` in its own ngspice runs. `knoll prove` simulates 51 points off the written grid per arc (the centre of every cell of the PDK's index, points a tenth in from its first slew and first load, and the last intervals of the written table) at every corner of the default build and leaves out a cell with any value outside the larger of 5% and 2 ps of the table's bilinear value, any energy outside the larger of 5% and 2 fJ, any leakage current outside the larger of 5% and 50 pA, or any pin capacitance outside the larger of 5% and 0.1 fF. It fails when a part left out has no row in signoff/pending, when a row there names no part left out, and when a part is left out at the PDK's own pair. The document Fit, libraries and proof gives the method and its figures, the document Internal energy the definition and figures of the energies, and the document Leakage those of the leakage.

| stage | module |
|---|---|
| cell descriptions | cells/CELL.toml, knoll/cell.py |
| PDK header and grids | knoll/kit.py |
| netlists | knoll/netlist.py, build/netlists/ |
| decks | knoll/decks.py, knoll/templates/arc.sp.j2, pincap.sp.j2, and bench.j2 (input ramp, crossing and energy cards, swept control loop) |
| input-pin energy | knoll/toggle.py, knoll/templates/toggle.sp.j2 |
| leakage | knoll/leakage.py, knoll/templates/leakage.sp.j2 |
| corners and their ranges | knoll/family.py |
| training design and held-out pairs | knoll/design.py, design/held_out.toml, design/refinement.toml, design/FAMILY.csv |
| training runs | knoll/train.py, build/train/ |
| runs and cache | knoll/run.py, knoll/cache.py, build/run/, build/cache/ |
| deck queue, row cache and stall retry | knoll/batch.py |
| file writes | knoll/files.py |
| log parser | knoll/parse.py |
| regression and leave-out errors | knoll/surrogate.py, build/models/, build/report/fit_FAMILY.csv |
| refinement | knoll/refine.py, design/refinement.toml |
| Liberty | knoll/liberty.py, Makefile, build/lib/ |
| cells left out and their pending rows | knoll/left_out.py, build/lib/left_out.json, build/lib/left_out/ |
| proof at the corners of the default build | knoll/prove.py, build/report/proof.csv |
| direct grid and bilinear lookup | knoll/direct.py, knoll/table.py, build/results/ |
| self-test | knoll/selftest.py, knoll/converge.py, knoll/templates/selftest_rc.sp.j2, glitch.sp.j2, build/report/ |

## Tools

knoll needs ngspice 45, OpenSTA (`sta`), Yosys, GNU make and patch, Python 3.11 with its venv module (make installs the packages of pyproject.toml into .venv), the sky130A PDK under `$PDK_ROOT`, and `signoff`. Python packages come from PyPI as pyproject.toml names them, scikit-learn and scipy for the fit among them. signoff is the project's sign-off tool: it reads every library with OpenSTA and Yosys, compares the tables with fresh ngspice runs on and between grid points and with the PDK's own tables, and plants the faults of signoff/*.toml. Only a run whose last line is SIGNOFF PASS is signed off.

## Figures

| figure | value | run |
|---|---|---|
| median error against the PDK tables, shifters at 1.80/1.80 (limit 25%) | 19.355% | `signoff run signoff/shifters.toml` in the CI run of commit bf86ff3 on six cores, 2026-12-21 |
| median error against the PDK tables, isolation at 1.80 (limit 25%) | 17.809% over the three cells (lpflow_inputiso0p_1 17.03%, lpflow_inputiso1n_1 13.80%, lpflow_isobufsrc_8 23.39%, from signoff's reference table) | `signoff run signoff/isolation.toml` in the same run |
| worst proof error at the corners of the default build, as a share of the bound | timing 0.767 (lpflow_isobufsrc_8 SLEEP to X fall_transition at VPWR 1.20 V, where the cell is left out), 0.670 at the PDK's own pair and 0.615 at the held-out 1.72 V (its cell_fall), level shifter 0.278 at 1.68/1.70; energy 0.273 (level shifter rise_power_VPWR at 1.42/1.80); pin capacitance 0.066; leakage 0.002 | `knoll prove` in the same run, 12,204 values at 11 corners, none outside the bound |
| worst leave-one-pair-out error of the fit, as a share of the bound | 0.85 (lpflow_isobufsrc_8 SLEEP to X rise_transition, 1.80 V); lpflow_inputiso0p_1 0.54 (A to X fall_transition, 1.24 V, where no pair can be added); level shifter 0.36 (cell_fall, 1.20/1.80) | `knoll fit` in the same run |
| training rows per arc, against a full grid of the largest written table at the same pairs | level shifter 644 against 1,120; lpflow_inputiso0p_1 960 against 1,485 (A to X) and 1,050 (SLEEP to X); lpflow_inputiso1n_1 780 against 1,650 and 1,050; lpflow_isobufsrc_8 780 against 1,500 and 2,160; and 120 input-pin energy rows per toggled isolation pin | `knoll train` and `knoll lib` in the same run |
| `knoll lib` at a new pair, whole process on one core (target under 5 s) | 3.4 s (shifters 1.33/1.75), 2.9 s (isolation 1.33) | median of five timed runs after a warm-up on this machine, with the models of commit 97190bc |
| `make libs` on a fresh clone, creating .venv and training from an empty cache | 3,823 s on two cores, 1,680 s on six | the CI runs of commits c78d308 (two cores) and bf86ff3 (six cores), 2026-12-21 |
| self-test figures, largest error against the answer (limit 0.1%) | 0.0068% | `knoll selftest` in the CI run of commit bf86ff3 |
| CI on a fresh clone, pinned to two cores of an 8-core host (limit 7,200 s) | 7,093 s (make libs 3,823 s, self-test 286 s, proof and PDK energy comparison 1,139 s, tests 1,161 s, signoff 300 s and 384 s) | the CI run of commit c78d308, while another CI run used the other six cores |
| CI on a fresh clone, pinned to six cores of an 8-core host | 3,523 s (make libs 1,680 s, self-test 79 s, proof and PDK energy comparison 350 s, tests 975 s, signoff 195 s and 244 s) | the CI run of commit bf86ff3, while the two-core run used the other two |

In doc/, the document Fit, libraries and proof gives the model, the refinement and every figure of the proof, the document Training design gives the design and its simulation count, the document Measurement gives the rows per arc of the direct grid, the self-test's figures and the convergence table, and the document Design review gives each finding with the test or run that covers it.
