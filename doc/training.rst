Training design
===============

The surrogate of each arc is trained on a sparse set of direct runs over input slew, output load and the supply pair. The rows of a family are written once by ``knoll design --family F`` to design/F.csv, which is committed, and ``knoll train --family F`` simulates exactly the rows of that file through the arc deck, the runner and the parser that the direct grid uses. Results go to build/train/F/CELL.json, one record per arc and row with cell_rise, cell_fall, rise_transition and fall_transition in library units, and the rise and fall capacitance of every input pin at every pair of the cell, from one pin capacitance deck per cell. The document Fit, libraries and proof describes the models fitted to them.

Supply lattices
---------------

Each family trains on the product of its axis values that lies inside its range and order, plus the extra pairs below. The pairs are numbered in that order, and the number selects the pair's Sobol segment. Pairs added by refinement are numbered after the lattice (see Added pairs and rows).

.. list-table::
   :header-rows: 1

   * - Family
     - Axis values (V)
     - Extra pairs
     - Pairs
   * - shifters
     - VDDL 1.20, 1.35, 1.50, 1.65, 1.80 and VDDH 1.60, 1.80, 1.95, VDDL at most VDDH
     - 1.60/1.60
     - 14
   * - shifters_hl
     - VPWRIN and VPWR 1.20, 1.35, 1.55, 1.75, 1.95, VPWR at most VPWRIN
     - none
     - 15
   * - isolation
     - VPWR 1.20, 1.35, 1.50, 1.65, 1.80, 1.95
     - none
     - 6
   * - kapwr
     - VPWR 1.60, 1.80, 1.95 and KAPWR 1.20, 1.35, 1.50, 1.65, 1.80, 1.95, KAPWR at most VPWR
     - 1.60/1.60
     - 15

Without 1.60/1.60, the shifters lattice's lowest equal-rail pair would be 1.80/1.80, and the region that the training pairs enclose would stop at the line from 1.50/1.60 to 1.80/1.80, outside the held-out 1.68/1.70. Only the shifters and isolation designs are written in this release, because the cells of shifters_hl and kapwr are not built. Their lattices and held-out pairs are checked all the same.

Held-out pairs
--------------

The held-out pairs are fixed in design/held_out.toml before any fit, and no fit ever trains on them. They are shifters 1.28/1.72, 1.42/1.80, 1.57/1.88 and 1.68/1.70, shifters_hl 1.72/1.30 and 1.88/1.52, isolation 1.28, 1.57 and 1.72, and kapwr (VPWR/KAPWR) 1.72/1.42, 1.88/1.57 and 1.70/1.68. Two rules hold for every held-out pair. It must lie at least a quarter of the local lattice interval from every training pair, measured as a distance in volts over both rails. The local interval is the shortest gap between the lattice values that bracket the pair on an axis, taken over the axes where the pair lies between two lattice values (150 mV for every held-out pair here, so 37.5 mV). A lattice, an added pair or a design CSV row that comes nearer is refused with both pairs and the distance in the message. A training pair 10 mV from a held-out pair would leave the proof testing about a third of the worst interpolation error.

It must also lie inside the region that the training pairs enclose. ``knoll design`` checks the region of the family's lattice and added pairs before it writes the CSV. Reading a CSV back, as ``knoll design`` does after writing and ``knoll train`` does before any simulation, checks the region again per cell on the CSV's own pairs, because the surrogate of a cell is fitted to that cell's rows alone. The region is the convex hull of the pairs. Fewer than three pairs, or pairs on one line, span only the segment between the outermost two, and a single pair spans only itself. The number of directions the pairs span is the rank of the pairs about their mean, counting singular values above 1 nV, which is also the slack allowed at every edge. A held-out pair outside is refused in one line that names the CSV, the cell, the pair and the region in words (an interval, a polygon, a segment or a single pair).

Rows per pair
-------------

Every cell of a family takes 16 rows at every pair, in its own slew and load box: slew from 0.01 to 1.5 ns and load from 0.0005 pF to the PDK's largest load index of the cell (0.549326 pF for lpflow_lsbuf_lh_isowell_4, 0.169383 pF for lpflow_inputiso0p_1 and lpflow_inputiso1n_1, 0.420237 pF for lpflow_isobufsrc_8). Every arc of the cell is run at the same rows.

.. list-table::
   :header-rows: 1

   * - Role
     - Rows
     - Where
   * - corner
     - 4
     - the four corners of the box
   * - last_slew
     - 2
     - the midpoint of the last slew interval of the PDK's index (1.075372 ns), at the smallest and the largest load
   * - last_load
     - 2
     - the midpoint of the last load interval, at the smallest and the largest slew
   * - sobol
     - 8
     - points of one scrambled Sobol sequence (scipy.stats.qmc, seed 20261219) in (ln slew, ln load), pair n taking points 8n to 8n+7
   * - added
     - one per added row
     - the cell's rows from design/refinement.toml, after the pair's own 16

The midpoints of the last intervals are there because the proof tests that interval at every held-out pair. Values are written with seven significant digits, which is the precision of the deck's ramp and load parameters, and rail voltages with two decimals. The first line of the CSV names the generator, the seed and the rows per pair, and the refinement file too when it adds a pair or a row to the family.

Added pairs and rows
--------------------

Supply pairs and rows added by refinement are kept in design/refinement.toml, which ``knoll design`` reads together with the lattice, so the design CSV is always written whole from committed files. Every built family has a table there.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - axes
     - the family's axes, in order
   * - rounds
     - the count of ``knoll refine`` rounds that added to the family
   * - pairs
     - added supply pairs, each a list of voltages in axis order
   * - rows
     - added rows, each an inline table of cell (the full cell name), slew_ns and load_pf

Added pairs and rows are appended, never inserted. The k-th added pair (counting from zero) is numbered after the lattice, as the lattice's count of pairs plus k, and takes the Sobol segment of that number and the same 16 rows per cell as a lattice pair. An added row is placed at every pair of the family, lattice and added pairs alike, for its cell only. No earlier row changes its cell, pair number, voltages, role, slew or load, so every earlier row keeps its cached result.

An added pair must lie inside the family's range, on a 10 mV step, off every lattice pair and as far from every held-out pair as a lattice pair must. Pairs are compared on that step, so 1.430000001 beside 1.43 is refused as given twice, and a pair within the step's tolerance is read as its value on the step. An added row must lie inside its cell's box. A missing file, a file that is not readable TOML, an unknown family or cell, a pair of the wrong length and a pair or row that breaks these rules are each refused in one line that names the file. As released, the file adds nine pairs (VPWR 1.43, 1.24, 1.32, 1.39, 1.87, 1.76, 1.61, 1.46 and 1.53 V) to isolation in eight rounds, with 48 rows per pair for lpflow_inputiso0p_1 and 36 each for lpflow_inputiso1n_1 and lpflow_isobufsrc_8, and 30 rows per pair to shifters in three. The rows of lpflow_inputiso0p_1 that stood before the other two cells were added are unchanged, which tests/test_design.py checks against the design as it stood. The document Fit, libraries and proof gives the reason for each.

Per-row cache
-------------

Each row is keyed by the SHA-256 of the arc deck rendered for that row alone, with the ngspice version line and the contents of every model file that the tt section reads, so adding rows, changing the design of other pairs or changing the number of workers never reruns a row. Decks still sweep many rows per model load. A row's edge times, settling window, stop time and maximum step come from the row and the cell description alone, so a row renders the same text alone and inside any deck. A row whose deck failed to parse is never cached. In a deck that failed only because ngspice stalled on a collapsed time step, each other row that holds every measurement and settles is cached, and the stalled rows run again at 0.9 of their step and are cached under the key of that smaller step, where a later run also looks for them. Pin capacitance and self-test decks are still cached whole.

Simulations
-----------

``knoll train`` also runs eight input-pin energy rows per toggled pin and pair (document Internal energy) and one leakage operating point per input state and pair (document Leakage), each cached under its own key as an arc row is, except that a cell's leakage deck is cached whole. It prints the rows trained per arc and pair. It compares them with a full grid of the written size where the direct route has left results in build/results, and with the PDK's 7 by 7 otherwise, which is the case in the default build. ``knoll lib`` prints each written table's size with the rows its model was fitted on and the rows a full grid of that size would take at the same pairs. The document Fit, libraries and proof gives those figures for the committed design (644 rows of the level shifter against 1,120 in the CI run of commit f0b7eb9, and 960 rows per arc of lpflow_inputiso0p_1 and 780 of each other isolation cell, against 1,050 to 2,160, in the build of the three isolation cells). The first design of sixteen rows per pair took 416 rows against 2,200 in the CI run of commit f4ec318, when the direct route wrote the tables.
