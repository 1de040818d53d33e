Fit, libraries and proof
========================

Every written table comes from a regression fitted to the training rows of its cell (document Training design). ``knoll fit --family F`` fits one model per cell, with one regression per arc and timing quantity and one per input pin and edge for pin capacitance, and saves it to build/models/F/CELL.json. ``knoll lib --family F`` predicts the tables of every cell at the default corners, or at one pair with ``--pair``, and writes the fragments and the merged library with no ngspice run. ``knoll prove`` runs ngspice at the held-out pairs and compares each direct value with the written table.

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

The shifted logarithm keeps a delay that is negative at a slow ramp (lpflow_isobufsrc_8's SLEEP to X cell_fall, design review DR-1) inside the fit, because the output cannot cross before the input ramp starts. A value that is still not positive after its shift is refused with an error, never fitted.

The kernel is a constant times an anisotropic Matern kernel with nu 2.5, plus a white-noise term.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Start
     - Bounds
   * - constant
     - 1
     - 1e-3 to 1e6
   * - length scale per input (standardised units)
     - 1
     - 1e-2 to 1e4
   * - white noise (of the standardised residual)
     - 1e-6
     - 1e-10 to 1e-2

The hyperparameters are taken by maximum likelihood with the optimiser started once from the values above, random_state 0 and no random restarts. On the isolation cell's A to X cell_rise and fall_transition (368 rows), two restarts found the same hyperparameters at three times the cost. Fits run with one BLAS thread, because a few hundred rows gain nothing from more and the threads only contend for cores.

A model file holds, per regression, the standardisation, the trend, the hyperparameters, the training inputs and the weights of the Gaussian process, so loading it needs no solve. It also holds the SHA-256 of its training rows and pin capacitances, the method's version and the versions of scikit-learn and numpy. ``knoll fit`` loads the model while that hash is unchanged and fits again otherwise. ``knoll lib`` never fits, and refuses a missing model, one fitted on other training data and a file that does not read, in one line that names it.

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

A pair's leave-one-pair-out error counts only where the pair lies inside the region that the other pairs enclose, so that leaving it out interpolates. An end pair of an axis, a corner of the shifters region (1.20/1.60, 1.50/1.60, 1.60/1.60, 1.80/1.80, 1.80/1.95, 1.20/1.95) or the isolation ends 1.20 and 1.95 V are judged by their own leave-one-row-out error, and the summary names them. A pair that lies on an edge between two others, such as 1.20/1.80 between 1.20/1.60 and 1.20/1.95, is left out along that edge. The shifters lattice holds two equal-rail pairs, 1.60/1.60 and 1.80/1.80, and both are corners of the region, so neither can be left out along the diagonal without extrapolation. The held-out pair 1.68/1.70 tests that edge in the proof.

Refinement
----------

``knoll refine --family F`` fits the family, reads the two errors point by point, and appends what it adds to design/refinement.toml and the design CSV (document Training design). ``--rounds N`` trains the grown design and repeats.

.. list-table::
   :header-rows: 1

   * - Condition at a training row
     - Cause
     - Added
   * - leave-one-row-out error above half the bound
     - slew and load
     - six rows in the PDK index interval of slew and of load that holds the row, at every pair of the family, from their own scrambled Sobol draw (seed 20261220, eight points a draw, the first six taken)
   * - leave-one-pair-out error above half the bound and above twice the leave-one-row-out error, at a pair judged by leaving it out
     - rail spacing
     - a supply pair in the wider of the two gaps beside the pair along each axis (and along the equal-rail diagonal on two rails)

The 2 ps floor hides a rail error at small delays, so the cause is told at each row and never from the share of the plane that misses. An added pair lies on the 10 mV step nearest the midpoint of its interval that keeps at least a quarter of the local lattice interval from every held-out pair. 1.275 V, for example, becomes 1.24 V, because 1.28 V is held out. Where the two gaps beside a pair are equal within 1 mV, both are split, and an interval that two missing pairs share is split once.

A round adds rows in the two worst regions only, and the next fit judges the others again, because rows in one region also lower the errors of its neighbours. The first fit of the isolation cell flagged twelve regions, which taken at once would have given 88 of the 90 rows per pair that its largest written table holds. The limits are counts: at most 8 rounds per family, two regions per round, and never more rows per pair than the cell's full written grid, the largest table that the model writes at the default corners.

Libraries
---------

``knoll lib`` predicts each arc on the PDK's 7 by 7 index of that cell and adds the midpoint of an interval of either axis where linear interpolation between the two neighbours departs from the model's own midpoint value by more than a fifth of the bound (the larger of 1% and 0.4 ps), for any quantity at any index value of the other axis. An axis therefore holds at most 13 points. The midpoint rule controls interpolation error only. Model error is measured by the leave-out errors and by the proof.

A pair outside the family's range is refused as by every other command. A pair outside the region that the cell's training pairs enclose is refused with that region in the message (design review SR-4), and never extrapolated. With the lattices as built, each family's training pairs span its whole range, so no pair inside the range is refused. Libraries of the default corners are written to build/lib/F/, and a library at any other pair to build/lib/pairs/F/, so that signoff's rebuilt check compares the default build alone.
