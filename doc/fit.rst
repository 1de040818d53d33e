Fit, libraries and proof
========================

Every written table comes from a regression fitted to the training rows of its cell (document Training design). ``knoll fit --family F`` fits one model per cell, with one regression per arc and timing quantity, one per arc, edge and power rail for internal energy, one per input pin, edge and rail for input-pin energy, one per input state and rail for leakage, and one per input pin and edge for pin capacitance, and saves it to build/models/F/CELL.json. ``knoll lib --family F`` predicts the tables of every cell at the default corners, or at one pair with ``--pair``, and writes the fragments and the merged library with no ngspice run. ``knoll prove`` runs ngspice at every corner of the default build and compares each direct value with the written table.

Regression
----------

Each regression is a least-squares linear trend in the standardised inputs plus a Gaussian process on its residuals (scikit-learn). The inputs are ln slew, ln load and the family's rail voltages, each standardised to zero mean and unit deviation over the training rows. A rail that holds one value is left unscaled.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Fitted as
   * - cell_rise, cell_fall
     - ln(delay + half the 0 to 100% input ramp)
   * - rise_transition, fall_transition
     - ln(transition)
   * - rise and fall pin capacitance
     - ln(capacitance), over the rail voltages alone
   * - rise_power and fall_power per power rail
     - energy as it is, signed; an input pin's over ln slew and the rails alone (document Internal energy)
   * - leakage current per input state and power rail
     - current in pA as it is, signed, over the rail voltages alone (document Leakage)

The shifted logarithm keeps a delay that is negative at a slow ramp (lpflow_isobufsrc_8's SLEEP to X cell_fall, design review DR-1) inside the fit, because the output cannot cross before the input ramp starts. A value that is still not positive after its shift is refused with an error, never fitted.

The kernel is a constant times an anisotropic Matern kernel with nu 2.5, plus a white-noise term.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Start
     - Bounds
   * - constant
     - 1
     - 1e-3 to 1e4
   * - length scale per input (standardised units)
     - 1
     - 1e-2 to 1e4
   * - white noise (of the standardised residual)
     - 1e-6
     - 1e-6 to 1e-2

The noise floor of 1e-6 keeps the covariance of close rows well conditioned. With a floor of 1e-10 and a constant of up to 1e6, the covariance of the isolation cell's 608 rows of an earlier design could not be factored. The hyperparameters are taken by maximum likelihood with the optimiser started once from the values above, random_state 0 and no random restarts. On the isolation cell's A to X cell_rise and fall_transition (368 rows), two restarts found the same hyperparameters at three times the cost. Fits run with one BLAS thread, because a few hundred rows gain nothing from more and the threads only contend for cores, and the cells of a family are fitted side by side, one process a cell up to ``KNOLL_JOBS``. The three isolation cells took 12 minutes one after another on this machine (``make libs`` of the first build of the three cells, 2026-12-21). The ``knoll fit`` summary names every hyperparameter that the optimiser left on a bound. In a fit of the committed design on this machine (``knoll fit``, the rows and settings of commit 97190bc) the constant of three isolation fits (SLEEP to X cell_fall, rise_transition and fall_transition) stopped at 1e4 and the noise of 16 of 18 fits at its floor. A review run with the constant's bound raised to 1e6 and 1e8 moved the predictions at the held-out pairs by at most 0.004 of the bound.

A model file holds, per regression, the standardisation, the trend, the hyperparameters, the training inputs and the weights of the Gaussian process, so loading it needs no solve. It also holds the SHA-256 of its training rows and pin capacitances, the method's version and settings (bounds, starts, random_state, noise and jitter) and the versions of scikit-learn and numpy. ``knoll fit`` loads the model while that hash is unchanged and fits again otherwise. The file also holds the SHA-256 of its own content, every field but that digest, so a file edited after its fit is refused, whatever field was changed. Before the digest is compared, the file must hold together for its cell description: a fit of every arc and quantity, pin and edge, toggled pin and quantity, and state and rail, none twice, each of the kind that its quantity takes, with a trend, hyperparameters, centre and scale that match its count of inputs and one weight per training input, and pairs of the family's axes inside its range. ``knoll lib`` never fits, and refuses a missing model, one fitted on other training data, a file that does not read and a file that breaks any of these rules, in one line that names it.

Leave-out errors
----------------

``knoll fit`` computes two errors at every training row and writes them to build/report/fit_F.csv, one line per arc, quantity and row. Each is the prediction error at the row as a share of the proof's bound at the row's own value (the larger of 5% and 2 ps).

.. list-table::
   :header-rows: 1

   * - Error
     - Rows left out
   * - leave-one-row-out
     - the row alone
   * - leave-one-pair-out
     - every row of the row's supply pair

Both refit the trend and the weights of the Gaussian process without the rows left out, with the kernel's hyperparameters held at those of the full fit. Searching the hyperparameters again would cost a full fit per row or pair.

A pair's leave-one-pair-out error counts only where the pair lies inside the region that the other pairs enclose, so that leaving it out interpolates. A corner of the shifters region (1.20/1.60, 1.60/1.60, 1.80/1.80, 1.80/1.95, 1.20/1.95) and the isolation ends 1.20 and 1.95 V are judged by their own leave-one-row-out error, and the summary names them. A pair that lies on an edge between two others, such as 1.20/1.80 between 1.20/1.60 and 1.20/1.95, or 1.50/1.60 between 1.35/1.60 and 1.60/1.60, is left out along that edge. The shifters lattice holds two equal-rail pairs, 1.60/1.60 and 1.80/1.80, and both are corners of the region, so neither can be left out along the diagonal without extrapolation. The held-out pair 1.68/1.70 tests that edge in the proof.

Refinement
----------

``knoll refine --family F`` fits the family, reads the two leave-out errors point by point and what the model says of itself at every training pair, and appends what it adds to design/refinement.toml and the design CSV (document Training design). ``--rounds N`` trains the grown design and repeats.

.. list-table::
   :header-rows: 1

   * - Condition
     - Cause
     - Added
   * - leave-one-row-out error above half the bound at a training row
     - slew and load
     - six rows in the PDK index interval of slew and of load that holds the row, at every pair of the family, from their own scrambled Sobol draw (seed 20261220, eight points a draw, the first six taken)
   * - the Gaussian process's predictive standard deviation above half the bound, at the geometric centre of a cell of the grid written at a training pair
     - a region without rows
     - six rows in the PDK index interval that holds the centre, as for a row left out
   * - a delay or transition table written at a training pair that steps down with load by more than a tenth of the bound
     - a fault of the fit
     - six rows in the PDK index interval that holds the slew and the geometric centre of the two loads, as for a row left out
   * - leave-one-pair-out error above half the bound and above twice the leave-one-row-out error, at a pair judged by leaving it out
     - rail spacing
     - a supply pair in the wider of the two gaps beside the pair along each axis (and along the equal-rail diagonal on two rails)

The 2 ps floor hides a rail error at small delays, so the cause is told at each row and never from the share of the plane that misses. An added pair lies on the 10 mV step nearest the midpoint of its interval that keeps at least a quarter of the local lattice interval from every held-out pair. 1.275 V, for example, becomes 1.24 V, because 1.28 V is held out. Pairs are compared on that step, so a pair within its tolerance of another (1.430000001 V beside 1.43 V) is the same pair. Where the two gaps beside a pair are equal within 1 mV, both are split, and an interval that two missing pairs share is split once.

Both leave-out errors are blind where the design holds no row, because there is nothing to leave out. The spread sees such a region from the training rows alone. It is the standard deviation of the fitted target (ln(delay + half ramp), ln(transition) or energy), from the Matern part of the kernel without its white noise, carried to ps or fJ by the value (for a logarithm, the value times the deviation) and divided by the bound at the predicted value. It is read on the grid that the writer puts out at the pair, not on the PDK's, because the written grid holds the midpoints that interpolation needs. The spread never uses a direct run, so no row is placed from a miss of the proof. The load steps are found by the same rule that the writer applies (section Libraries).

Regions of every criterion are ranked together by their worst figure over its own limit (half the bound for the two errors and the spread, a tenth for a step). A round adds rows in the two worst regions of each cell and at most two pairs, the worst first, and the next fit judges the others again, because rows in one region also lower the errors of its neighbours. The first fit of the isolation cell flagged fifteen regions. Taken at once, the worst twelve would have given 88 of the 90 rows per pair that its largest written table holds, and the limit would have stopped the other three. The limits are counts: at most 8 rounds per family, two regions per cell and two pairs per round, never more rows per pair than the cell's full written grid (the largest table that the model writes at the default corners), and at most 48 rows per pair and cell added by refinement over all its rounds. The last limit is the 24 rows that the isolation cell held before the spread and step criteria existed plus 24 for them, so that refinement cannot spend CI's time on slow rows where a small spread of ln(delay + half ramp) becomes picoseconds. ``knoll refine`` refuses to start when the design CSV is not the one that design/refinement.toml gives, and it writes neither file until the new pairs and rows have been read back and the design written from them in memory.

Libraries
---------

``knoll lib`` predicts each arc on the PDK's 7 by 7 index of that cell and adds the midpoint of an interval of either axis where linear interpolation between the two neighbours departs from the model's own midpoint value by more than a fifth of the bound (the larger of 1% and 0.4 ps), for any quantity at any index value of the other axis. An axis therefore holds at most 13 points. The midpoint rule controls interpolation error only. Model error is measured by the leave-out errors and by the proof.

A pair outside the family's range is refused as by every other command, and so is a pair off the 10 mV step of corner names, which would take the name and fragment of its neighbour on that step. A pair outside the region that the cell's training pairs enclose is refused with that region in the message (design review SR-4), and never extrapolated. With the lattices as built, each family's training pairs span its whole range, so no pair inside the range is refused. Libraries of the default corners are written to build/lib/F/, and a library at any other pair to build/lib/pairs/F/ with its fragments in build/lib/pairs/fragments/, so that signoff's rebuilt check compares the default build alone and ``knoll merge`` never finds them. Every fragment written from a model opens with the model's digest, and ``knoll merge`` refuses such a fragment, because the direct route merges only its own ngspice runs.

No delay or transition table may decrease with load at any slew, because a smaller load never slows a CMOS output and OpenSTA would read a negative load sensitivity from it. ``knoll lib`` refuses a table that steps down with load by more than a tenth of the bound at the value stepped from, and names every such step by cell, arc, quantity, slew and the two loads, with the drop and the bound in ps. A smaller step lies within the rows' own precision (the self-test's convergence limit) and is written as predicted. No value is reordered or clamped, because the cure is in the fit or the design.

A transition that is not positive, or a delay at or below minus half the input ramp, can come from no output and so only from a broken model. The writer refuses such a value at every pair, and the command ends in one line that names the cell, arc, quantity, value, slew and load, rather than leave the cell out.

A cell is left out of a default corner's library whole, never one arc, when the writer refuses one of its tables there or when ``knoll prove`` finds a miss of it there. A library with a pin and no arc from it would let STA drop every path through that pin without a word. The left-out record build/lib/left_out.json holds, per family and cell, the digest of the model and, per corner left out, the reason, the worst share of the bound and where it lies. An entry made with another model is dropped when ``knoll lib`` runs. The tables of the cells left out at a corner are merged into a second library under build/lib/left_out/F/, which the proof reads and signoff does not. The record also lists the default corners at which each model has been proven. A library written by ``knoll lib --pair`` has no proof of its own, so it leaves out every cell that the record holds against the same model at any corner, every cell whose current model is not yet proven at every default corner, and any cell refused at that pair, and the command names each one. Where every cell of a family is left out, no library is written at all, because signoff fails a library from which OpenSTA reads no cell, and the corner's ``lib`` must then be dropped from the family's signoff configuration.

Before the load-step criterion of refinement, the shifters model stepped down by more than a tenth of the bound at 242 of the 1,986 pairs of its range on the 10 mV step (VDDL 1.20 to 1.27 V at every VDDH), worst 0.226 of the bound at 1.20/1.95, where A to X cell_fall at a slew of 0.467 ns fell 6.60 ps between 0.5 and 1.61 fF. With the rows that the criterion added, no table of the level shifter, lpflow_inputiso0p_1 or lpflow_inputiso1n_1 steps down at any default corner or any pair on the 10 mV step (tests/test_monotone.py). lpflow_isobufsrc_8's SLEEP to X fall_transition steps down by up to 0.53 ps (0.265 of the bound) between 0.5 and 1.02 fF at 0.0231 ns from 1.20 to 1.24 V (tests/test_monotone.py in the CI run of commit bf86ff3), where ngspice rises by 0.58 ps (four direct rows at 1.20 V run on this machine, 2026-12-21), because the isolation family had used its eight rounds when the fit of the three cells flagged that region. The cell is left out at 1.20 V and stands in signoff/pending, and the test holds it as a listed miss.

Proof
-----

``knoll prove`` reads every library of the default build and runs ngspice at every corner it writes, for every cell written there: the PDK's own pair, the 1.20 V low rail and the held-out pairs, whether or not a corner is a training pair, because a user takes those libraries as they are. Each arc is simulated at 51 points per corner, every one off the written grid in both axes.

.. list-table::
   :header-rows: 1

   * - Kind
     - Slew
     - Load
     - Points
   * - centre
     - geometric centre of an interval of the PDK's slew index
     - geometric centre of an interval of the PDK's load index
     - 36
   * - first_slew
     - a tenth of the first slew interval in from 0.01 ns, on a log scale (0.0109 ns)
     - each load centre
     - 6
   * - first_load
     - each slew centre
     - a tenth of the first load interval in from the first load, on a log scale
     - 6
   * - last_slew
     - midpoint of the last slew interval of the written table
     - midpoint of the first load interval of the written table
     - 1
   * - last_load
     - midpoint of the first slew interval of the written table
     - midpoint of the last load interval of the written table
     - 1
   * - last_cell
     - midpoint of the last slew interval of the written table
     - midpoint of the last load interval of the written table
     - 1

A geometric centre never falls on an arithmetic midpoint that the writer adds, and the command refuses a point that lies on the written grid. The edge points are there because a region on the edge of the table can miss while its centre passes: before the spread criterion, the isolation cell's A to X fall_transition was flat in slew below about 0.02 ns while the fit kept its slope, and it missed by 1.09 of the bound at 0.0109 ns, 5.66 fF at VPWR 1.80 V, where the centre of the same interval passed. The points of an arc at one corner run in one deck, so that the model library loads once for them. An input pin that toggles with the output held is simulated at the geometric centre of every slew interval and a tenth in from the first slew (7 slews).

Each direct value is compared with the bilinear value of the written table in the index values, which is how OpenSTA reads a table inside its range. Every point must lie within the larger of 5% and 2 ps of the direct value, and every arc energy measured at it within the larger of 5% and 2 fJ. Input-pin energies are proven at their seven slews (document Internal energy), and the leakage of every state and rail within the larger of 5% and 50 pA of its operating point (document Leakage). The rise and fall capacitance of every input pin, simulated at the pair, must lie within the larger of 5% and 0.1 fF of the written value. Every value goes to build/report/proof.csv with its error, bound, share of the bound and verdict, and for every cell, arc class, quantity and corner the command prints the count of values, the worst share and where it lies. CI runs it in ``make check``, and ``--corner`` proves one default corner.

A cell that misses at a corner is left out of that corner's library (section Libraries), which ``knoll prove`` merges again from the fragments already written. The proof still reads every cell left out, from build/lib/left_out/F/, so its worst share is measured and printed on every run. A cell left out for a miss alone is put back once it passes. Every part left out must stand in signoff/pending under signoff's key, where F is the family and the name of its signoff configuration:

.. list-table::
   :header-rows: 1

   * - Part left out
     - Key
     - Signoff configuration
   * - a cell, where other cells of the family stay
     - F:liberty:CELL/CORNER/present, with the cell's full name
     - unchanged
   * - every cell of the family, so no library is written
     - F:liberty:CORNER/present
     - the corner holds no ``lib``

.. list-table::
   :header-rows: 1

   * - Condition at the end of ``knoll prove``
     - Status
   * - a part left out with its row in signoff/pending, and no other miss
     - 0
   * - a part left out with no row (the line gives the row to add, with its worst share)
     - 1
   * - a row whose text is not the row of this run, so its figure is not the measured one (the line gives the row to stand instead)
     - 1
   * - a row of a family proven that names no part left out (the line gives the row to remove)
     - 1
   * - a corner of the family's signoff configuration whose ``lib`` is not the one the default build writes there, or that names a lib where every cell is left out
     - 1
   * - a part left out at the PDK's own pair (tt_025C_1v80 for isolation, tt_025C_1v80_1v80 for the shifters), listed or not
     - 1

A part can never stand on the list at the PDK's own pair, because the kit-median gate would then have nothing to judge.

Figures
-------

The figures below come from the CI run of commit f0b7eb9 (2026-12-21, a fresh clone pinned to two cores, empty HOME), unless a row names another run. The CI run of commit ab24b7a on all eight cores gave the same proof, fit and design. Shares are of the proof's bound at the row's or point's own value.

Refinement of the committed design, by ``knoll refine --family F --rounds 8`` on this machine (eight cores). Rounds 1 and 2 of both families were run before commit 59388ba from an empty refinement file, and the later rounds before commit f23d186, with the spread and load-step criteria:

.. list-table::
   :header-rows: 1

   * - Family
     - Round
     - Added
     - Why (worst figure that asked for it)
   * - isolation
     - 1
     - rows in slew 0.122 to 0.282 ns, load 1.32 to 3.49 fF, and in slew 0.651 to 1.5 ns, load 1.32 to 3.49 fF; pairs VPWR 1.43 and 1.24 V
     - rows left out 2.28 (A to X fall_transition at 1.20 V) and 2.09 (A to X cell_rise at 1.95 V); pair 1.35 V left out 0.73 where its row left out gave 0.27
   * - isolation
     - 2
     - rows in slew 0.0531 to 0.122 ns, load 64.2 to 169 fF, and in slew 0.651 to 1.5 ns, load 9.20 to 24.3 fF; pair VPWR 1.32 V
     - rows left out 1.01 (SLEEP to X cell_rise) and 1.00 (SLEEP to X cell_fall); pair 1.24 V left out 0.51 where its row left out gave 0.22
   * - isolation
     - 3
     - rows in slew 0.01 to 0.0231 ns, load 3.49 to 9.20 fF, and in slew 0.01 to 0.0231 ns, load 9.20 to 24.3 fF
     - spread 0.92 and 0.77 (A to X fall_transition at 1.95 V), the region of the fourth review's miss
   * - isolation
     - 4
     - rows in slew 0.651 to 1.5 ns, load 0.5 to 1.32 fF
     - spread 0.57 (SLEEP to X cell_fall at 1.95 V)
   * - isolation
     - 5
     - rows in slew 0.0531 to 0.122 ns, load 0.5 to 1.32 fF
     - spread 0.52 at a first-load edge point (A to X fall_transition at 1.20 V, design review RV-4)
   * - shifters
     - 1
     - rows in slew 0.01 to 0.0231 ns and in slew 0.0231 to 0.0531 ns, both at load 0.5 to 1.61 fF
     - rows left out 0.65 (rise_power_VPWR at 1.20/1.60) and 0.59 (rise_power_VPWR at 1.60/1.60)
   * - shifters
     - 2
     - rows in slew 0.651 to 1.5 ns, load 53.2 to 171 fF
     - row left out 0.50 (cell_fall at 1.50/1.95)
   * - shifters
     - 3
     - rows in slew 0.282 to 0.651 ns and in slew 0.651 to 1.5 ns, both at load 0.5 to 1.61 fF
     - steps down with load of 0.23 and 0.16 of the bound (A to X cell_fall at 1.20/1.95)

After the last round neither family has a region to add. The isolation cell has reached its limit of 48 added rows per pair, and its A to X fall_transition left out at pair 1.24 V misses 0.56 of the bound while its rows left out give 0.31. No pair on the 10 mV step between 1.24 and 1.32 V keeps a quarter of the lattice interval (37.5 mV) from the held-out 1.28 V, so refinement can add none there, and the proof at 1.28 V measures that interval instead (0.394 of the bound).

Rows trained per arc, against a full grid of the written size at the same pairs (``knoll train`` and ``knoll lib`` in CI):

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Pairs
     - Rows per pair
     - Rows trained
     - Largest written table
     - Full grid of that size at the same pairs
   * - lpflow_lsbuf_lh_isowell_4
     - A to X
     - 14
     - 46
     - 644
     - 10 by 8
     - 1,120
   * - lpflow_inputiso0p_1
     - A to X
     - 9
     - 64
     - 576
     - 10 by 8
     - 720
   * - lpflow_inputiso0p_1
     - SLEEP to X
     - 9
     - 64
     - 576
     - 10 by 7
     - 630

Leave-out errors of the fit (``knoll fit`` in CI), the worst over the four timing quantities (the energies are in the document Internal energy):

.. list-table::
   :header-rows: 1

   * - Arc class
     - Row left out, worst
     - Pair left out, worst per pair
   * - level shifter A to X
     - 0.35 (cell_fall, 1.20/1.80, 0.131 ns, 517 fF)
     - 1.20/1.80 0.36, 1.35/1.60 0.10, 1.35/1.80 0.06, 1.35/1.95 0.11, 1.50/1.60 0.13, 1.50/1.80 0.10, 1.50/1.95 0.14, 1.65/1.80 0.17, 1.65/1.95 0.11
   * - isolation data A to X
     - 0.31 (fall_transition, 1.50 V, 0.0157 ns, 131 fF)
     - 1.24 0.56, 1.32 0.20, 1.35 0.12, 1.43 0.08, 1.50 0.29, 1.65 0.22, 1.80 0.24
   * - isolation enable SLEEP to X
     - 0.20 (cell_rise, 1.95 V, 0.529 ns, 66.8 fF)
     - 1.24 0.05, 1.32 0.08, 1.35 0.04, 1.43 0.04, 1.50 0.06, 1.65 0.13, 1.80 0.20

Proof at every corner of the default build (``knoll prove`` in CI, 5,724 values at 11 corners, none outside the bound), the worst timing share per arc class and corner:

.. list-table::
   :header-rows: 1

   * - Arc class
     - Corner
     - Worst share
     - Where
   * - level shifter A to X
     - 1.80/1.80
     - 0.253
     - cell_fall, centre 0.0807 ns, 29.7 fF
   * - level shifter A to X
     - 1.20/1.80
     - 0.203
     - cell_fall, first slew 0.0109 ns, 95.4 fF
   * - level shifter A to X
     - 1.28/1.72
     - 0.232
     - cell_fall, centre 0.429 ns, 29.7 fF
   * - level shifter A to X
     - 1.42/1.80
     - 0.227
     - cell_fall, centre 0.429 ns, 29.7 fF
   * - level shifter A to X
     - 1.57/1.88
     - 0.198
     - cell_fall, first slew 0.0109 ns, 29.7 fF
   * - level shifter A to X
     - 1.68/1.70
     - 0.278
     - cell_fall, centre 0.186 ns, 29.7 fF
   * - isolation data A to X
     - 1.80
     - 0.318
     - fall_transition, first load 0.186 ns, 0.551 fF
   * - isolation data A to X
     - 1.20
     - 0.307
     - fall_transition, last slew 1.29 ns, 0.91 fF
   * - isolation data A to X
     - 1.28
     - 0.394
     - fall_transition, centre 0.429 ns, 2.15 fF
   * - isolation data A to X
     - 1.57
     - 0.188
     - rise_transition, centre 0.988 ns, 5.66 fF
   * - isolation data A to X
     - 1.72
     - 0.240
     - cell_rise, centre 0.988 ns, 2.15 fF
   * - isolation enable SLEEP to X
     - 1.80
     - 0.244
     - cell_fall, centre 0.0807 ns, 5.66 fF
   * - isolation enable SLEEP to X
     - 1.20
     - 0.194
     - cell_fall, centre 0.429 ns, 5.66 fF
   * - isolation enable SLEEP to X
     - 1.28
     - 0.230
     - cell_fall, centre 0.429 ns, 5.66 fF
   * - isolation enable SLEEP to X
     - 1.57
     - 0.254
     - cell_fall, centre 0.186 ns, 5.66 fF
   * - isolation enable SLEEP to X
     - 1.72
     - 0.233
     - cell_fall, centre 0.0807 ns, 5.66 fF

Every pin capacitance of the proof lay within 0.066 of its bound (the level shifter's A, rising, at 1.28/1.72), every internal energy within 0.273 (the level shifter's rise_power_VPWR at 1.42/1.80), and every leakage current within 0.002. Before the rows of the spread criterion, the same proof on the models of commit 8d5e080 missed at the PDK's own pair by 1.086 of the bound (isolation A to X fall_transition, 0.0109 ns, 5.66 fF, run on this machine). ``knoll lib --pair 1.95`` on the refined models, proven by the same points through knoll's own decks, gave at worst 0.455 of the bound (run on this machine before commit f23d186), where the dense check of the fourth review had found 2.01.

``knoll lib`` at a new pair (shifters 1.33/1.75, isolation VPWR 1.33 V) took a median of 3.4 s and 2.9 s of wall time (fastest 2.7 s and 2.8 s) as a whole process, five runs after one warm-up, pinned to one core of this machine at a load average of about 1, with the models of commit 97190bc. Most of it is the start of Python and the import of scikit-learn and scipy, because ``knoll --help`` alone took a median of 2.8 s in the same session. The command itself reports 0.2 to 0.3 s for predicting and writing the tables. The target is under 5 s.

Isolation family of three cells
-------------------------------

lpflow_inputiso1n_1 and lpflow_isobufsrc_8 joined the isolation family after the figures above, which hold for lpflow_inputiso0p_1 alone. The figures below come from ``make libs`` and ``knoll prove`` on this machine (eight cores) with the committed design of three cells, 2026-12-21, and the CI run of commit bf86ff3 (six cores) gave the same fit log and proof table. The three cells share the family's supply pairs, so the pairs that refinement added for one cell are trained for all three, and the rows of lpflow_inputiso0p_1 that stood before the new cells are unchanged (tests/test_design.py).

Refinement rounds 6 to 8 of the isolation family, by ``knoll refine --family isolation --rounds 8`` on this machine:

.. list-table::
   :header-rows: 1

   * - Round
     - Added
     - Why (worst figure that asked for it)
   * - 6
     - lpflow_isobufsrc_8 rows in slew 0.651 to 1.5 ns at loads 1.54 to 4.72 fF and 14.5 to 44.5 fF, lpflow_inputiso1n_1 rows in slew 0.651 to 1.5 ns at loads 0.5 to 1.32 fF and 3.49 to 9.20 fF; pairs VPWR 1.39 and 1.87 V, and 1.76 V beside 1.80 V
     - spread 6.99 and 6.79 (lpflow_isobufsrc_8 SLEEP to X cell_fall, the negative delays of DR-1), spread 3.58 and 2.80 (lpflow_inputiso1n_1 A to X cell_rise); pair 1.35 V left out 1.45 where its row left out gave 0.23, and pair 1.80 V left out 1.02 against 0.37
   * - 7
     - lpflow_isobufsrc_8 rows in slew 0.0531 to 0.282 ns at load 0.5 to 1.54 fF, lpflow_inputiso1n_1 rows in slew 0.0531 to 0.282 ns at load 0.5 to 1.32 fF; pairs 1.61 and 1.46 V
     - spread 1.69 (lpflow_isobufsrc_8 SLEEP to X rise_transition) and a step down with load of 0.33; spread 0.74 and 0.68 (lpflow_inputiso1n_1); pairs 1.50 and 1.43 V left out 0.72 and 0.71
   * - 8
     - lpflow_isobufsrc_8 rows in slew 0.282 to 0.651 ns and 0.0231 to 0.0531 ns at load 137 to 420 fF, lpflow_inputiso1n_1 rows in slew 0.01 to 0.0531 ns at load 64.2 to 169 fF; pair 1.53 V
     - row left out 2.31 (lpflow_isobufsrc_8 SLEEP to X rise_transition at 1.39 V) and spread 1.56; spread 0.72 and 0.66 (lpflow_inputiso1n_1 A to X fall_transition); pair 1.50 V left out 0.56

Round 8 was the family's last. After it, lpflow_inputiso0p_1 holds its limit of 48 added rows per pair, and the fit of lpflow_isobufsrc_8 still flags 216 points of spread (worst 1.18 of the bound, SLEEP to X rise_transition at 1.95 V) and four steps down with load at 1.20 V (worst 0.27). The proof, which runs ngspice, passes at every corner. The step makes the writer leave the cell out at 1.20 V (section Libraries).

Rows trained per arc, against a full grid of the largest written table at the same 15 pairs:

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Rows per pair
     - Rows trained
     - Largest written table (1.80 V)
     - Full grid of that size at the same pairs
   * - lpflow_inputiso0p_1
     - A to X
     - 64
     - 960
     - 11 by 9
     - 1,485
   * - lpflow_inputiso0p_1
     - SLEEP to X
     - 64
     - 960
     - 10 by 7
     - 1,050
   * - lpflow_inputiso1n_1
     - A to X
     - 52
     - 780
     - 11 by 10
     - 1,650
   * - lpflow_inputiso1n_1
     - SLEEP_B to X
     - 52
     - 780
     - 10 by 7
     - 1,050
   * - lpflow_isobufsrc_8
     - A to X
     - 52
     - 780
     - 10 by 10
     - 1,500
   * - lpflow_isobufsrc_8
     - SLEEP to X
     - 52
     - 780
     - 12 by 12
     - 2,160

Leave-out errors of the fit, the worst over the four timing quantities:

.. list-table::
   :header-rows: 1

   * - Cell and arc
     - Row left out, worst
     - Pair left out, worst (pair)
   * - lpflow_inputiso0p_1 A to X
     - 0.33 (fall_transition, 1.95 V)
     - 0.54 (1.24)
   * - lpflow_inputiso0p_1 SLEEP to X
     - 0.11 (cell_rise, 1.95 V)
     - 0.07 (1.32)
   * - lpflow_inputiso1n_1 A to X
     - 0.39 (fall_transition, 1.95 V)
     - 0.43 (1.24)
   * - lpflow_inputiso1n_1 SLEEP_B to X
     - 0.19 (cell_rise, 1.95 V)
     - 0.19 (1.32)
   * - lpflow_isobufsrc_8 A to X
     - 0.73 (fall_transition, 1.20 V, 1.08 ns, 0.5 fF)
     - 0.58 (1.24)
   * - lpflow_isobufsrc_8 SLEEP to X
     - 0.96 (rise_transition, 1.95 V, 0.166 ns, 38.6 fF)
     - 0.85 (1.80)

The proof at the five default corners holds 9,720 values, none outside the bound. The worst timing share of the bound per cell, arc and corner (lpflow_isobufsrc_8 at 1.20 V is read from the library of the cells left out there):

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - 1.80
     - 1.20
     - 1.28
     - 1.57
     - 1.72
     - Worst, where
   * - lpflow_inputiso0p_1
     - A to X
     - 0.251
     - 0.301
     - 0.368
     - 0.198
     - 0.236
     - fall_transition, centre 0.429 ns, 2.15 fF, 1.28 V
   * - lpflow_inputiso0p_1
     - SLEEP to X
     - 0.239
     - 0.194
     - 0.230
     - 0.257
     - 0.230
     - cell_fall, centre 0.186 ns, 5.66 fF, 1.57 V
   * - lpflow_inputiso1n_1
     - A to X
     - 0.251
     - 0.275
     - 0.253
     - 0.227
     - 0.369
     - fall_transition, centre 0.429 ns, 2.15 fF, 1.72 V
   * - lpflow_inputiso1n_1
     - SLEEP_B to X
     - 0.218
     - 0.181
     - 0.175
     - 0.208
     - 0.207
     - cell_fall, centre 0.988 ns, 15 fF, 1.80 V
   * - lpflow_isobufsrc_8
     - A to X
     - 0.173
     - 0.313
     - 0.377
     - 0.216
     - 0.228
     - fall_transition, centre 0.988 ns, 2.69 fF, 1.28 V
   * - lpflow_isobufsrc_8
     - SLEEP to X
     - 0.670
     - 0.767
     - 0.533
     - 0.457
     - 0.615
     - fall_transition, centre 0.0807 ns, 78 fF, 1.20 V

The worst internal energy lay at 0.187 of its bound (lpflow_isobufsrc_8, 1.72 V), the worst pin capacitance at 0.005 and the worst leakage current under 0.001. lpflow_isobufsrc_8's SLEEP to X cell_fall at the held-out pairs, where it changes sign, is in the document Measurement and tests/test_negative_delay.py.

signoff's median error against the PDK's tables at 1.80 V, over the three cells, is 17.81% (limit 25%), and per cell, from its reference table: lpflow_inputiso0p_1 17.03%, lpflow_inputiso1n_1 13.80% and lpflow_isobufsrc_8 23.39% (``signoff run signoff/isolation.toml`` in the CI run of commit bf86ff3).
