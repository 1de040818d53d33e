Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding is kept here with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding stays "not covered yet" until that test or run exists, and each such finding also stands as a row of signoff/pending. The figures in the failing cases are those the reviewers worked out for the plan, and the project has not run them again unless the last column names a test or run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - high
     - The SLEEP to X cell_fall of lpflow_isobufsrc_8 is about -81 ps at 1.5 ns slew, 0.5 fF and VPWR 1.80 V. A logarithmic fit of that training corner is undefined, and a relative test near zero never stops.
     - Delays are fitted as ln(delay + half the 0 to 100% input ramp). Every relative test has the absolute floor of the bound (the midpoint rule of the direct grid has its 0.4 ps floor).
     - Covered. tests/test_negative_delay.py simulates lpflow_isobufsrc_8's SLEEP to X at 1.5 ns and 0.5 fF at the held-out pairs on either side of the sign change and finds +18.05 ps at 1.57 V and -53.34 ps at 1.72 V, and the written tables hold +18.10 and -53.38 ps there. ``knoll prove`` holds the arc to the same bound at every default corner, and signoff's liberty check reads the negative values with OpenSTA. tests/test_surrogate.py keeps the synthetic cases: a delay that falls to -0.45 of the half ramp is fitted, and one at or below minus half the ramp is refused.
   * - DR-2
     - high
     - Nine slew and load points per pair missed the bound on 29 of 35 kit tables, up to 36 times the bound.
     - The design grows by count until the leave-one-pair-out error is under half the bound, and rows are simulated with a converged step (DR-15).
     - ``knoll fit`` writes the leave-one-row-out and leave-one-pair-out error of every training row to build/report/fit_F.csv, ``knoll refine`` grows the design from them, and ``knoll prove`` runs in CI at the seven held-out pairs of both families. The document Fit, libraries and proof gives the figures.
   * - DR-3
     - high
     - With VDDL and VDDH swapped, or the isolation enable inverted, a transition target is never crossed and the deck crashes, which is no catch.
     - Every arc deck measures the settled output level before each edge and at the end. A level more than 10% of the output rail away from the expected one fails the arc with the level in the message, before any delay of it is used.
     - Planted faults swapped_shifter_rails and inverted_isolation_enable, each an own test that must print the measured level. tests/test_levels.py.
   * - DR-4
     - high
     - ngspice 45 prints an Error line and then a failed! line for one failed measurement, so a parser that stops at the Error line never reaches the code a stale-value fault would change.
     - The parser reads the pair as one FAILED record of that measurement and step.
     - tests/test_parse.py on a real log with four such pairs. Planted fault stale_parser_value with tests/test_parse_fault.py, which runs a real arc deck with one step that cannot cross. The same deck is the never-crossed bench of ``knoll selftest``, which must find one FAILED record per crossing in that step.
   * - DR-5
     - high
     - A header copied from the kit names tt_025C_1v80 as its default condition, and OpenSTA warns at every other corner.
     - Only thresholds, slew derate, units and driver waveform come from the kit. Nominal values, operating conditions and voltage maps come from the corner.
     - signoff liberty at all four corners. tests/test_liberty.py at tt_025C_1v20_1v80 and tt_025C_1v20.
   * - DR-6
     - high
     - Leakage from KAPWR of lpflow_clkinvkapwr_4 is negative at KAPWR 1.20 V, VPWR 1.95 V, so a logarithmic fit fails.
     - Leakage and every quantity that can change sign is fitted on a linear scale.
     - Covered in part. Leakage is measured, fitted, written and proven signed: tests/test_surrogate.py fits a synthetic current that changes sign over the rail and predicts a negative one, tests/test_liberty_leakage.py writes a negative current negative, and tests/test_leakage.py keeps a negative rail current negative. The real KAPWR current comes with lpflow_clkinvkapwr_4 (signoff/pending row knoll:review:DR-6).
   * - DR-7
     - medium
     - signoff ties VPB to the corner's vdd, which is KAPWR for the kapwr cell, while knoll ties VPB to VPWR. cell_rise differed by 10% at 1.72/1.42.
     - signoff/kapwr.toml sets bias of VPWR and VPB to the VPWR parameter.
     - Not covered yet. The kapwr family is not built.
   * - DR-8
     - medium
     - A timed chain at 1.42/1.80 needs an isolation library at 1.42 V that no build writes.
     - The chain runs at 1.57/1.88, held-out in both families.
     - Not covered yet. The chain is not built.
   * - DR-9
     - medium
     - The cache key hashed sky130.lib.spice, which holds only include lines, so a changed model kept every key.
     - The key hashes every file that the tt section reads, followed recursively. The digest is taken afresh for every batch of decks, and every row's key holds it.
     - tests/test_cache.py edits a nested include of a model tree and sees the key of a deck and the key of a row change.
   * - DR-10
     - medium
     - ABC refuses to map with one family's library alone.
     - Yosys maps with each written library beside the kit's tt library less the six cells.
     - Not covered yet. Yosys mapping is not built.
   * - DR-11
     - medium
     - lpflow_lsbuf_lh_isowell_4 from its CDL schematic is faster than the kit tables, with a median error near 20% at 1.80/1.80.
     - The gate is signoff's median over the corner (25% for plain netlists). The median per table is to be reported.
     - signoff reference at tt_025C_1v80_1v80. The per-table medians are not reported yet.
   * - DR-12
     - medium
     - Faults that rebuild a whole family would take CI past 60 minutes on two cores.
     - Each planted fault rebuilds only its cell at the one corner that shows it (make fault-build).
     - The fault entries of both configurations. CI time is recorded in each closing note.
   * - DR-13
     - medium
     - At 0.42 pF a 0.1% error in the supply charge is about 1.7 fJ, near the 2 fJ floor.
     - Energy decks integrate with reltol 1e-4 (the arc decks already run with it), and the RC self-test holds the energy measurement to 0.1%.
     - The RC bench of ``knoll selftest`` in CI measures C V^2 from the source and its half in R with the energy cards of knoll/templates/bench.j2 at reltol 1e-4, each within 0.1%, and a 1 uW standing load on a DC rail whose quiet power those cards must cancel to 0.1% of C V^2. tests/test_selftest.py holds each figure to its limit, and tests/test_energy.py finds reltol=1e-4 and the energy cards of every supplying rail in the rendered arc and toggle decks. ``knoll prove`` in CI holds every arc energy and input-pin energy at the held-out pairs to the larger of 5% and 2 fJ, and tests/test_energy_method.py compares the level shifter's energies at 1.80/1.80 and 1.20/1.95, 0.549 pF, with an integration of its own deck's rail currents in numpy (document Internal energy).
   * - DR-14
     - low
     - ngspice runs at 27 C unless told, while signoff runs the corner's 25 C.
     - Every deck sets .temp from the corner.
     - tests/test_decks.py renders decks at 25 C and 100 C.
   * - DR-15
     - high
     - With ngspice choosing its own steps, rise_transition scattered by 1 ps between neighbouring rows and cell_rise was 50 ps short at 1.5 ns slew.
     - Each row sets its maximum step from its expected output edge, capped at a third of the cell's fastest edge because internal nodes switch that fast at any load. Halving the step must move no value by more than a tenth of the bound.
     - ``knoll selftest`` in CI runs three rows of every arc class at the PDK's own pair and the 1.20 V low rail with the row's own step and with half of it (document Measurement, section Time step). tests/test_converge.py holds the check to its limit and to the worst of unequal moves.

Second review
-------------

These cases were found by reading the plan and the specification. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 7 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - SR-1
     - medium
     - Leaving one supply pair out widens the rail gap to 0.30 V, so extra slew and load rows cannot lower the leave-one-pair-out error, and refinement runs to the full grid (about 1,764 rows for the isolation family).
     - Refinement adds supply pairs, never held-out ones, where the error comes from rail spacing, adds slew and load rows only for slew or load error, and judges end pairs on their own.
     - tests/test_refine.py: a synthetic rail error adds a pair between lattice pairs, a local slew error adds six rows in its interval and no pair, and no plan comes nearer a held-out pair than a quarter of the local interval. The isolation design was grown by ``knoll refine`` (document Fit, libraries and proof).
   * - SR-2
     - high
     - A pin capacitance doubled by the template would pass the proof, which runs the same template, and signoff compares capacitance only within a factor of 1.35.
     - One point of each such figure is compared with a separately written bench.
     - tests/test_pincap_bench.py charges the pins of lpflow_inputiso0p_1 at 1.80 V from a constant current source and compares within 15%. tests/test_energy_method.py integrates the rail currents of its own decks in numpy and compares each energy within 0.1 fJ, for lpflow_lsbuf_lh_isowell_4 at 1.80/1.80 and 1.20/1.95 (0.549 pF), where a factor of 2, a missing or doubled C V^2, swapped edges and swapped rails each miss by more, and for the input-pin energies of lpflow_inputiso0p_1 at 1.95 V. Leakage is not measured yet.
   * - SR-3
     - medium
     - The plan does not say which rail drives input A of lpflow_clkinvkapwr_4. A driven from VPWR while the cell runs on KAPWR gives an optimistic cell_fall.
     - Every signal pin names its driving rail in the cell description, and that rail sets the deck's input swing, related_power_pin and input_signal_level. For this cell it must be KAPWR.
     - Not built yet. tests/cases/review/kapwr_input_rail.py (one deck, run on 2026-12-19) gives cell_fall 51.5 ps with A swinging to 1.95 V and 126.7 ps with A swinging to KAPWR at 1.20 V (slew 0.1225 ns, 16.6 fF), so the VPWR-driven table would be 59% optimistic. cell_rise moves by 3.6%.
   * - SR-4
     - medium
     - Equal rails near 1.60 V are inside the stated range but outside the region the training pairs enclose, and no held-out pair tests it.
     - Add 1.60/1.60 to the shifters and kapwr lattices, add a held-out pair near the equal-rail edge, and refuse requests outside the trained region.
     - tests/test_design.py (test_equal_rail_pair_holds_the_edge) shows that 1.68/1.70 lies inside the trained region with 1.60/1.60 in the shifters lattice and outside it without, and that the design is then refused. test_every_family_design_holds checks every held-out pair of the four families against its lattice. tests/test_surrogate.py refuses pairs outside the isolation pairs 1.35 to 1.80 V and outside a polygon of shifter pairs, with the region named, through the check that ``knoll lib`` calls before any table is predicted. ``knoll prove`` runs at 1.68/1.70 in CI.

Review of the second turn's changes
-----------------------------------

One reviewer read the changed parts of the plan: the per-row cache, the ramp-window pin capacitance, the refinement rule, the new lattice and held-out pairs, the input rail of the keep-alive inverter and the extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 7 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - TR-1
     - high
     - Below 40 ps the bound is the 2 ps floor, so a uniform 3% rail error is 0.36 of the bound at 23.7 ps but 0.6 at 96 ps. It never spans the whole slew and load plane, a rule that looks at the plane calls it local, and rows are added up to the full grid.
     - The cause is told point by point. A leave-one-pair-out error much larger than the leave-one-row-out error at the same rows adds a supply pair, and a leave-one-row-out error over half the bound adds rows.
     - tests/test_refine.py: a rail error confined to small delays adds a pair (test_rail_error_at_small_delays_adds_a_pair_between_lattice_pairs), and a slew bump on the delays adds six rows in its interval and no pair. The same rail error also adds six rows at the box corner 1.80 V, 0.01 ns, 0.5 fF, whose row left out misses by 0.507 of the bound. test_rail_error_at_small_delays_adds_no_rows lists that as a miss.
   * - TR-2
     - high
     - The ramp-window pin capacitance moves with slew (7.92/7.39 fF rise/fall at 0.01 ns against 8.99/8.98 fF at 1.5 ns on the keep-alive inverter's input), so a settled-charge second bench misses it by 12 to 18%, and where the two agree rise equals fall.
     - The capacitance is taken at one named slew (0.1225 ns). Its second method reproduces the same ramp window, at a point where rise and fall differ by more than its tolerance.
     - tests/test_pincap_window.py drives A of lpflow_lsbuf_lh_isowell_4 at 1.20/1.80 through a 1 ohm sense resistor with knoll's ramp at 0.1225 ns and integrates the resistor's current over each ramp in numpy. Rise (5.049 fF) and fall (4.066 fF) differ by 24% there, the testbench agrees with knoll within 0.007% against a 1% tolerance, and the test finds that a swapped edge and a factor of 2 both miss. tests/test_pincap_check.py checks that the deck integrates each pin's source current over its two ramps.
   * - TR-3
     - high
     - With ``parasitics = "c"`` signoff keeps each label apart, so the shifter's second VGND rail stays a separate net and its output never falls, while an extraction that joins rails by label simulates another circuit.
     - ``joined = ["VGND"]`` for that cell, and a test compares knoll's extracted netlist with signoff's.
     - Not covered yet. Extracted layouts belong to a later release (signoff/pending row knoll:review:TR-3).
   * - TR-4
     - medium
     - A refinement that splits an interval lands 5 to 7 mV from held-out pairs (1.425/1.80, 1.575/1.875), and a shifters_hl lattice with 1.40 sat 20 mV from the held-out 1.42/1.80, where the proof tests about a third of the worst interpolation error. The equal-rail pairs are end pairs on both axes, so leaving one pair out never tests the edge where 1.68/1.70 sits.
     - Every held-out pair stays at least a quarter of the local lattice interval from every training pair, and knoll/design.py refuses a design or a design CSV that comes closer. The shifters_hl lattice is 1.20, 1.35, 1.55, 1.75 and 1.95 V. Leaving the diagonal pairs out along the diagonal comes with the fit.
     - tests/test_design.py: 37 mV refused and 38 mV accepted at a 150 mV step on one rail and in four directions on two rails, 1.40/1.80 refused by 1.42/1.80, a design CSV row 30 mV from 1.42/1.80 refused, and every family's held-out pairs checked against its lattice. The shifters lattice's equal-rail pairs 1.60/1.60 and 1.80/1.80 are both corners of the trained region, so leaving one out along the diagonal would extrapolate. They are judged by their own rows, and the proof at 1.68/1.70 tests that edge. tests/test_refine.py places the split between 1.35/1.80 and 1.50/1.80 at 1.46/1.80, off the held-out 1.42/1.80.
   * - TR-5
     - medium
     - If a row's window or step depended on the slowest row of its deck, or on a fitted model, the same row would get a new key in every deck or after every refit, or its cached value would come from a deck that was never hashed.
     - A row's edge times, window, stop time and maximum step come from the row and the cell description alone, and its cache key is the hash of the deck rendered for that row alone.
     - tests/test_rowcache.py renders one row alone and inside two different decks and finds the same text and key, and counts the ngspice runs when a row is added to a trained arc.

Review of the third turn's changes
----------------------------------

One reviewer read the plan's new rows (the Batch module, training, atomic writes, damaged files and SIGTERM) and the work that follows from them, the repairs of the third review and the other two isolation cells. The reviewer ran the design generator in memory with the two new cells and with a refinement pair, and called the region check on degenerate inputs.

.. list-table::
   :header-rows: 1
   :widths: 6 7 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - UR-1
     - high
     - Each pair's Sobol segment was numbered by its place in the lattice, and ``knoll design`` rewrote the CSV from the lattice alone. A refinement pair inserted at VPWR 1.53 would move 24 of lpflow_inputiso0p_1's 96 rows and lose their cache entries, and a later ``knoll design`` would drop refinement rows.
     - Added pairs are numbered after the lattice, never inserted, and take the Sobol segment of their own number. Added pairs and rows are kept in design/refinement.toml, which ``knoll design`` reads, so the CSV is reproduced whole.
     - tests/test_design.py: test_added_pair_is_appended adds VPWR 1.53 and finds every earlier row unchanged and the new pair numbered 6, test_added_row_is_placed_at_every_pair does the same for an added row, test_committed_refinement_only_appends finds every lattice row of the committed isolation design unchanged after three refinement pairs and their rows, and test_same_seed_same_csv holds the committed CSVs byte for byte.
   * - UR-2
     - high
     - If lpflow_isobufsrc_8 is characterised from its CDL (its netlists differ by up to 80 ps on SLEEP to X), signoff still simulates the SPICE netlist and misses at every corner while the proof passes.
     - A CDL choice gives the cell its own ``schematic`` in signoff/isolation.toml, as for lpflow_lsbuf_lh_isowell_4.
     - Covered. The SPICE netlist was chosen (document Measurement, section Netlists), and knoll joins its parallel fingers, which tests/test_netlist_fingers.py shows to be the same circuit. ``signoff run signoff/isolation.toml`` judges lpflow_isobufsrc_8's arcs from the SPICE netlist as shipped at every corner that writes it, and every delay and slew item of the cell passed in the run of 2026-12-21 on this branch.
   * - UR-3
     - high
     - The region check used scipy's ConvexHull, so a design whose pairs are collinear (VDDH 1.80 only) raised QhullError QH6154 and two pairs QH6214, both as tracebacks. ``knoll train`` checked the lattice instead of the CSV's own pairs, so a CSV without VPWR 1.20 or without 1.60/1.60 trained with exit 0.
     - The region is taken per cell from the CSV's own pairs. Pairs that span fewer axes than the family has form a segment or a point, found from the rank of the centred pairs, and only a full span goes to ConvexHull.
     - tests/test_design.py: test_design_pairs_enclose_held_out refuses the CSVs without VPWR 1.20, without 1.60/1.60, with VDDH 1.80 alone, with two pairs and with one pair, each naming the held-out pair and the region. test_segment_and_point_edges takes a pair on a segment's end as inside and 10 mV past it as outside, and test_region_is_checked_per_cell refuses a family whose second cell's pairs leave a held-out pair out.
   * - UR-4
     - medium
     - The Ctrl-C test characterised the whole isolation family in a copy, a SIGTERM test would train it, and convergence ran every default corner. With three cells and five corners these would add about 1,260 s on two cores.
     - Both interrupt tests train one cell from a design of eight rows (tests/cases/design/interrupt_isolation.csv). Convergence runs at the PDK's own pair and the 1.20 V low rail only, whatever the default build holds.
     - tests/test_interrupt.py (test_interrupt_then_resume, test_terminate_then_resume) and tests/test_family.py (test_convergence_stays_at_two_corners). CI time per part is given in the closing note of the change.

Review of the fit, the libraries and the proof
----------------------------------------------

One reviewer read the regression, refinement, library and proof sections of the plan and the code and documents that build them, ran the refinement plan and the leave-out errors in memory on the committed training data, and worked the other cases from the code.

.. list-table::
   :header-rows: 1
   :widths: 6 7 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - VR-1
     - medium
     - Refinement limited slew and load regions per round but not pairs. With every judged shifters pair missing, one round added 20 pairs, and repeating the plan on its output gave 82, 234 and 717 (run in memory). At 16 rows a pair and 0.72 CPU-s a row, three rounds would cost about 2,700 CPU-s for one arc.
     - At most two pairs a round, the worst first, as for regions. No limit in seconds is set, because every limit of refinement is a count. The CI time of each part is recorded with every change.
     - tests/test_refine.py: test_a_round_adds_at_most_two_pairs_the_worst_first (four missing pairs, two split, three waiting in order of their error).
   * - VR-2
     - medium
     - ``knoll refine`` wrote design/refinement.toml before it read the new text back and before it wrote the CSV. A file that already held pairs the trained model lacked (after a kill between the two writes, or a hand edit) led the plan to propose them again, and the file then failed every later ``knoll design`` with "given twice" (run on a copy).
     - ``knoll refine`` refuses to start when the design CSV is not what the refinement file gives, and it reads the new file back and writes the design from it in memory before it stores either.
     - tests/test_refine.py: test_refine_refuses_a_design_that_is_not_its_refinement and test_refused_plan_writes_nothing (both files byte for byte unchanged).
   * - VR-3
     - medium
     - ``knoll lib --pair 1.575`` took the corner name tt_025C_1v57 of the held-out pair, overwrote its fragment with tables at 1.575 V, and wrote 1.57 V into the library's conditions (reasoned from the code; the names were checked in memory).
     - A pair off the 10 mV step of corner names is refused.
     - tests/test_cli.py: ``lib --pair 1.575`` and ``lib --pair 1.284/1.716`` refused in one line with build/ unchanged.
   * - VR-4
     - medium
     - A proof miss ends CI but does not leave the arc or corner out of the written library or add its row to signoff/pending, which the plan's Proof section asks for (reasoned).
     - ``knoll prove`` leaves a cell that misses out of its corner's library whole, and every library that ``knoll lib --pair`` writes from the same model leaves it out too. Each part left out must stand in signoff/pending under signoff's key, and a part left out at the PDK's own pair fails CI.
     - tests/test_left_out_copy.py: a copy whose isolation model is made to miss, at VPWR 1.57 V and at 1.80 V. tests/test_left_out.py: missing, stale and shipped-pair rows.
   * - VR-5
     - low
     - The training result hashed its design CSV after the runs, so a design rewritten during a ``make libs`` was stamped as trained (reasoned).
     - The hash is taken of the file before it is read for the runs.
     - tests/test_train.py: test_design_rewritten_during_the_runs_is_not_taken_as_trained.
   * - VR-6
     - low
     - The document gave kernel bounds that the code no longer used, listed 1.50/1.60 as a corner of the shifters region, and said two regions per round where the code takes two per cell. Three isolation fits stopped at the constant's bound of 1e4 behind a silenced warning (run).
     - The document is corrected, and the ``knoll fit`` summary names every hyperparameter on a bound. Raising the bound to 1e6 and 1e8 moved the predictions at the held-out pairs by at most 0.004 of the bound (run by the reviewer).
     - tests/test_surrogate.py: test_hyperparameters_on_a_bound_are_named. The summary line in the CI log.
   * - VR-7
     - low
     - ``knoll train`` reports the full grid as the PDK's 7 by 7 on a fresh clone, while ``knoll lib`` then writes tables up to 11 by 10 (reasoned).
     - ``knoll train`` says that the written size comes from ``knoll lib``, and the documents take the written size from it.
     - The CI log of ``make libs``.

The reviewer found no fault in the leave-out formula (within 8.8e-8 of a brute-force refit in fit units), in holding the hyperparameters for the leave-out errors (searching them again without each judged pair raised no error past half the bound, worst 0.37 of the bound), in the placement of split pairs on two rails, in the trained region that ``knoll lib`` checks, or in the proof points, which never coincide with training rows.

Review of internal energy
-------------------------

One reviewer read the energy measurement, the toggle deck, the fit, the writer and the proof with their tests, worked the level shifter and the isolation cell at their corner pairs through them, and ran decks of its own in ngspice (multi-row against single-row, two reltols, raw files integrated in numpy, tails extended to 1 us, and a planted reversed ramp on a copy).

.. list-table::
   :header-rows: 1
   :widths: 6 7 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - ER-1
     - medium
     - A toggle deck whose pin ramp ran from the rail down swapped every input-pin energy's edges (SLEEP at 1.80 V and 0.053 ns went from 0.821/2.865 to 3.126/0.818 fJ), and every test, the proof (which runs the same template) and signoff's rise plus fall comparison passed (run on a copy).
     - A second method for the input-pin energies.
     - tests/test_energy_method.py: test_input_pin_energy_matches_second_method (A and SLEEP of lpflow_inputiso0p_1 at 1.95 V within 0.1 fJ, swapped edges miss by 3.3 and 2.4 fJ).
   * - ER-2
     - medium
     - The second method ran only at 1.80/1.80, where both rails are equal, so C V dv taken at the input rail's voltage moved nothing there, while at 1.20/1.95 and 0.549 pF it would move rise_power_VPWR by about 800 fJ. signoff compares energy at 0.5 fF only, where the move is 0.73 fJ (reasoned and run).
     - The second method also runs at 1.20/1.95, and a unit test calls the product's arc energy at unequal rails.
     - tests/test_energy_method.py at 1.20/1.95 (the wrong rail misses by 803 fJ); tests/test_energy.py: test_arc_energies_take_the_load_charge_at_the_output_rail.
   * - ER-3
     - low
     - An input-pin energy whose row left out missed half the bound led refinement to add six arc rows per pair in the first load interval (run in memory with one error of 0.6), which cannot lower it, because input-pin rows sit at fixed slews. The worst such share of the committed design is 0.15.
     - Such a miss is listed by ``knoll refine`` and adds no rows.
     - tests/test_refine.py: test_input_pin_miss_adds_no_arc_rows (unequal misses in both orders) and test_input_pin_within_half_the_bound_is_not_listed.
   * - ER-4
     - low
     - Only the output's level is checked at a window's end. An internal node of lpflow_inputiso0p_1 that floats while SLEEP is asserted is pulled to -0.36 V when A falls at 1.95 V, and 0.15 fJ more arrives within 1 us after the window (0.07 fJ after an A to X edge).
     - None. Both are under a tenth of the 2 fJ floor, and the document Internal energy gives them.
     - The reviewer's runs, with the windows extended to 1 us.
   * - ER-5
     - low
     - The document gave the longest window as 19.5 ns and the quiet power as at most 0.015 nW, where the isolation cell's window at 1.5 ns and 0.169 pF is 57.6 ns and the level shifter's quiet power is 0.047 nW (run).
     - Corrected. The leakage held over the window stays below 0.003 fJ.
     - The document Internal energy.
   * - ER-6
     - low
     - Toggle decks were cached whole, under a key that follows the chunking, so a change of core count or one more pair reran all 144 input-pin rows (reasoned).
     - Input-pin rows are cached row by row under the key of the deck of that row alone, as arc rows are.
     - tests/test_rowcache.py: test_toggle_rows_come_back_from_the_cache (a second call runs no ngspice, one more slew runs only that row).
   * - ER-7
     - low
     - The second method's tolerance, 0.1% of C V^2 (1.78 fJ), was about a thousand times its agreement with the product and would pass a dropped VPB term (-0.45/+0.43 fJ at that row).
     - The numpy result is compared within 0.1 fJ. 0.1% of C V^2 is kept for the hand figure alone.
     - tests/test_energy_method.py (largest difference 0.046 fJ).

The reviewer found no fault in the windows of a multi-row deck (three rows together matched each row alone), in the settling at the level shifter's corner pairs, in the rail, edge and sign of each term, in the units, in the written tables against direct runs at 1.80/1.80, in the toggle states, or in the proof points. Going from reltol 1e-4 to 1e-6 moved no energy by more than 0.247 fJ (1.20/1.95, 0.01 ns, 0.549 pF), inside a tenth of the bound, and CI does not measure it.

Review of leakage and the pin capacitance window
------------------------------------------------

One reviewer read the leakage deck, its fit, writer and proof, and the pin capacitance taken over the input ramp, with their tests, and ran benches of its own: transients into every state from two directions at four level shifter pairs and three isolation voltages, operating points at gmin from 1e-12 to 1e-21, the test bench at a wrong gmin, and OpenSTA's report_power on the built libraries.

.. list-table::
   :header-rows: 1
   :widths: 6 7 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - LR-1
     - medium
     - The second method took its gmin from the product, so both read 9.74 pA at gmin 1e-12 for the isolation cell's state A low, SLEEP low at 1.80 V, where the current is 1.606 pA, and the test passed (run).
     - The bench sets its own gmin of 1e-21, and a product deck at 1e-12 must miss it.
     - tests/test_leakage_method.py (the deck at 1e-12 misses by 507%).
   * - LR-2
     - low
     - At gmin 1e-15 the smallest currents read 5.7 to 7.6% high against 1e-18 and 1e-21, which agree (isolation cell at 1.20 V, level shifter's LOWLVPWR with A low at 1.80/1.80).
     - gmin 1e-18.
     - The gmin table of the document Leakage; tests/test_leakage_method.py at 1.20 V, which the product at 1e-15 failed.
   * - LR-3
     - low
     - A linear fit of the level shifter's VPWR current with A low, which grows about exponentially with VDDH, read 8.3% low at 1.20/1.675, and 7.8% and 6.8% low at the held-out pairs 1.68/1.70 and 1.28/1.72, passing only under the 50 pA floor.
     - Leakage is fitted on asinh(I / 1 pA), which keeps the sign (DR-6) and follows the logarithm of a current of a few pA.
     - ``knoll prove`` on the tree of 2026-12-20: worst relative leakage error 2.9% (1.68/1.70, VPWR with A high). tests/test_leakage.py holds a synthetic exponential current to 1% at 1.70 V as a listed miss (1.2% measured).
   * - LR-4
     - medium
     - The document said that signoff solves every state again at every corner. It judges three of the isolation cell's four states at 1.80, 1.57 and 1.72 V and two at 1.20 and 1.28 V, so a factor of 2 in A&SLEEP below 1.80 V had no check (read from signoff's report).
     - The document names the states signoff judges, and the second method takes all four states at 1.20 and 1.80 V.
     - tests/test_leakage_method.py (eight states within 0.08%).
   * - LR-5
     - low
     - The window of the pin capacitance also leaves out charge on the rising edge (8.1% of the edge for A at 1.20/1.95, 0.8% at 1.80/1.80), which the document did not say, and signoff's whole-edge figure is 5.406 fF against the written 4.557 fF at 1.20/1.80 (run).
     - The document gives both shares and signoff's figure. The window itself stays, as TR-2 fixed it.
     - The document Measurement, section Pin capacitance.
   * - LR-6
     - low
     - A test of a negative leakage fit allowed 5 pA on a -3.96 pA prediction, and nothing tested that the written tables reproduce the training currents. Several leakage tests compared currents with pytest's default absolute slack of 1 pA (found while repairing LR-1).
     - The tables test was added, and the currents are compared with no absolute slack. With the asinh scale the negative fit reads -3.872 pA against -3.960 pA, so its 5 pA limit was kept.
     - tests/test_surrogate.py: the tables of table_result at every training pair within 1e-3; tests/test_leakage.py and tests/test_prove_leakage.py with abs=0.
   * - LR-7
     - low
     - ``knoll kit-energy`` printed per-state ratios to the PDK's leakage from 0.45 to 7.2, with the level shifter's dependence on A opposite to the PDK's, and no document gave them.
     - The document Leakage gives them with the reason.
     - The document Leakage, section Beside the PDK.

The reviewer found no fault in the uniqueness of each state's operating point (every transient settled to it within 0.01%), in the sign and unit of leakage_power and cell_leakage_power (OpenSTA's report_power gave the written values), in the when strings, in the proof's conversion back to current, or in dividing the level shifter's A charge by VDDL.

Review of the fourth turn's changes
-----------------------------------

An independent dense check (13 by 13 slew and load points at every index value and interval midpoint, with decks written apart from knoll's) found the isolation cell's A to X fall_transition outside the bound at VPWR 1.80 V, the PDK's own pair, while ``make check`` passed. One reviewer then read the changed refinement, library, proof and budget sections of the plan, recomputed the Gaussian process's spread from the models of that time, ran about 200 rows through knoll's own decks, scanned the models for tables that fall with load and ran Yosys on one mapping.

.. list-table::
   :header-rows: 1
   :widths: 6 7 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - QR-1
     - high
     - A proof of interval centres passes at 0.31 (VPWR 1.80 V) and 0.56 (1.95 V) of the bound, because the true transition is flat in slew below about 0.02 ns while the fit keeps its slope. The error is 1.31 and 1.94 of the bound at 0.01 ns. Of the 36 arithmetic centres at 1.80 V, 12 are written index points and 18 more lie on the written grid in one axis.
     - The proof takes the geometric centre of every cell of the PDK's index and, in every cell along the first slew and the first load edge, a point a tenth of the interval in from the first index value on a log scale, and the last intervals of the written index. It refuses a point on the written grid. Refinement reads the Gaussian process's spread at the centres of the written grid at every training pair.
     - ``knoll prove`` on the models of commit 8d5e080 failed at 1.086 of the bound (fall_transition, 0.0109 ns, 5.66 fF, 1.80 V), and passed at every corner after ``knoll refine`` added three regions (document Fit, libraries and proof). tests/test_prove.py: every point off the written grid in both axes. tests/test_prove_copy.py: a planted cell raised by three bounds misses at its centre, and a planted error on the first slew row misses at the edge points while every centre passes. tests/test_refine.py: a synthetic feature where no row lies is missed by both leave-out errors and found by the spread.
   * - QR-2
     - high
     - A writer that refuses any table falling with load refuses 4 of the 6 default shifters corners and 641 of 1,986 pairs on the 10 mV step (141 for dips under 0.5 ps), with no criterion adding rows there, so ``make libs`` could never pass. The shifters library at 1.20/1.80 held A to X cell_fall falling 5.7 ps with load at slews of 0.28 to 0.65 ns.
     - Steps down within a tenth of the bound, the rows' own precision, are written as predicted. A larger step at a training pair is a refinement region, and a table that still holds one is refused and its cell left out.
     - ``knoll refine --family shifters`` added two regions for the step at 1.20/1.80 and 1.20/1.95. tests/test_monotone.py: no table of either built model steps down at any default corner or any of the 2,062 pairs on the 10 mV step, and a synthetic step just past and just inside a tenth of the bound. tests/test_refine.py: a step adds rows in its interval.
   * - QR-3
     - high
     - The spread criterion flags 924 more arc rows in one round, and with six cells and the denser proof CI forecasts about 7,500 s on two cores, past CI's 7,200 s.
     - CI must end within 60 minutes on the project's machine and within 7,200 s on two cores. Refinement adds at most 48 rows per pair and cell over all its rounds: the 24 that the isolation cell held before the spread criterion and 24 for it, because the 24 of the plan counted from zero would have stopped every new row of that cell. The proof runs one deck per arc and corner, not per cell, because one deck for every arc of a cell needs the arc deck to change its stimulus per row, and it would save about 45 CPU-s at the isolation cell's five corners. Tests that make copies of the project share one cache, and ``make check`` runs the proof before the tests, so that the copies find its rows.
     - CI's time per part on eight cores and on two, in the closing note of this change.
   * - QR-4
     - high
     - Leaving lpflow_inputiso0p_1's A to X out at tt_025C_1v80 leaves the kit median nothing to judge while CI is green, a cell whose function reads A with no arc from A lets STA drop every path through A, and ``knoll lib --pair 1.83`` still writes the arc that missed.
     - A cell is left out whole at the corner where it misses, every library that ``knoll lib --pair`` writes from the same model leaves it out, each part left out must stand in signoff/pending under signoff's key, and a part left out at the PDK's own pair fails CI.
     - tests/test_left_out_copy.py on a copy whose isolation model is made to miss: left out and listed at VPWR 1.57 V, failing at 1.80 V with its row listed, and left out of a library at 1.63 V. tests/test_left_out.py: missing, stale and shipped-pair rows.
   * - QR-5
     - medium
     - The proof covered only the held-out pairs, so the 1.20 V rail and other default corners that are not held out would be written and never proven.
     - ``knoll prove`` runs at every corner of the default build, for every cell written there.
     - tests/test_prove.py: the proof's pairs are the default build's corners of each family. ``knoll prove`` in CI at 11 corners.
   * - QR-6
     - medium
     - ABC mapped y = a & ~s to sky130_fd_sc_hd__nor2b_1 beside the isolation library and maps a buffer-function shifter to a wire, so a mapping can never use a knoll cell.
     - dont_use on the competing kit cells for the isolation mapping, and an instantiated shifter and keep-alive inverter kept through synthesis with their area counted.
     - Not covered yet: the Yosys mapping comes with the timed path (signoff/pending row knoll:review:QR-6).

Review of the proof and refinement repairs
------------------------------------------

One reviewer read the change that answers the fourth review (the proof at every default corner, the spread and load-step criteria, the leave-out of cells and its pending rows), compared the spread with scikit-learn's own predictive deviation, ran about 1,176 dense rows through knoll's own decks at four corners, and planted a model miss in a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 6 7 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - RV-1
     - high
     - Both families hold one cell, so a leave-out removes a whole corner and its library, while signoff/isolation.toml still names it. With the planted miss at VPWR 1.57 V and its pending row added, ``knoll prove`` passed and signoff failed on the missing file, which no pending row covers (run on a copy).
     - ``knoll prove`` checks every default corner of the family's signoff configuration against the record: the library's path where a cell stays, and no ``lib`` where every cell is left out.
     - tests/test_left_out.py: a corner left out whole that still names its lib, and a kept corner without its library, each fail in one line, and the committed configurations pass. tests/test_left_out_copy.py drops the lib in the copy before the proof passes.
   * - RV-2
     - medium
     - A library written by ``knoll lib --pair`` before the proof kept a cell that the proof then left out, because the record held leave-outs alone and could not tell a model that passed from one never proven (run on a copy).
     - The record lists the default corners at which each model has been proven, and ``knoll lib --pair`` leaves out a cell whose model is not proven at every one.
     - tests/test_left_out.py: a model waits for every default corner, and a proof of an earlier model counts for nothing. tests/test_left_out_copy.py: a pair library written before the proof holds no cell of the unproven model.
   * - RV-3
     - low
     - The pending check compared keys alone, so a row could keep a measured share of 9.999 while the run measured 1.250 (run in memory).
     - A row must read exactly as the run writes it, figure included, and the check gives the row to stand instead.
     - tests/test_left_out.py: a row with another figure is replaced.
   * - RV-4
     - low
     - The spread was read at the centres of the written grid alone, while it peaks on the edges of the slew and load box: 0.631 of the bound at SLEEP to X cell_fall, 1.5 ns, 3.49 fF, VPWR 1.95 V, where no centre reached half (run). The measured errors there were 0.13 to 0.57 of the bound.
     - The spread is also read at every point the proof takes at the training pair, edge points included.
     - ``knoll refine --family isolation`` then added six rows in slew 0.053 to 0.122 ns, load 0.5 to 1.3 fF (spread 0.52 at the first-load edge point, 1.20 V), which took the cell to the limit of 48 added rows per pair.
   * - RV-5
     - medium
     - The document Fit, libraries and proof said that the models were refused at 242 pairs and the level shifter left out at 1.20/1.80, which held for the models before refinement only, and its figures were those of an earlier run. The Makefile named the held-out pairs alone.
     - The paragraph names the models it held for, and the figures are those of this change's runs.
     - The document Fit, libraries and proof.

The reviewer found no fault in the spread itself, which agrees with scikit-learn's predictive deviation within 5e-5 once its white noise is taken out. Taking the trend's own uncertainty into account raised no variance by more than 1%. Every proof point at the 11 default corners lies at least 8.1% from every written index value and inside the grid. The dense runs missed nowhere after refinement: 14 by 14 points per arc (every index value, interval midpoint and edge point) gave at worst 0.515 of the bound at VPWR 1.80 V, 0.757 at the training pair 1.95 V through ``knoll lib --pair`` (A to X fall_transition, 0.467 ns, 169 fF), 0.460 at 1.28 V and 0.220 for the level shifter at 1.20/1.80. Those runs were made on the models before the RV-4 rows.

Review of the joined fingers
----------------------------

One reviewer read the change that joins the parallel fingers of a PDK SPICE netlist, checked the sky130 device subcircuits for parameters that tell drain from source or depend on the count of instances, and ran single devices, operating points, pin-charge, toggle and arc decks of lpflow_isobufsrc_8 with both netlists, and copies of one device under the tt_mm section.

.. list-table::
   :header-rows: 1
   :widths: 6 7 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - NR-1
     - medium
     - Two fingers with one-sided parameters (``ad=1 as=2``) between the same nets in the other order became one instance, which puts the second finger's ``ad`` on the other net. No PDK line carries such a parameter today.
     - Only a device that gives w and l alone is joined. Every other device passes through as it stands.
     - tests/test_netlist.py: fingers with ``ad``, with ``mult`` and with ``m`` of their own stay apart, as do fingers that differ in model, width, length, gate, body or one channel net.
   * - NR-2
     - medium
     - Under tt_mm, ``m=8`` takes one mismatch draw for eight fingers. Thirty copies gave a spread (deviation over mean) of 0.486 against 0.244 for eight devices as shipped, and ``m=8 mult=8`` gave 0.171 with its mean 20% low.
     - The command refuses to join fingers under a model section that draws mismatch (names ending in _mm, and mc). knoll characterises tt alone today.
     - tests/test_netlist.py: the sections, and lpflow_isobufsrc_8 refused under tt_mm while lpflow_inputiso0p_1, which has no fingers to join, is written as shipped.
   * - NR-3
     - medium
     - The document Leakage said that signoff solves the same netlist as knoll, which no longer holds as text, and no document named the join.
     - The document Measurement, section Netlists, gives the join, its reason and its figures, and the document Leakage says which netlist each side solves.
     - The documents Measurement and Leakage.
   * - NR-4
     - medium
     - The second simulation compared the four times alone, on one arc, and showed no case that it would catch.
     - It compares every energy and the leakage of every input state as well, and a factor of 2 in a delay or an energy, swapped edges and a missing row must each be found in both orders.
     - tests/test_netlist_fingers.py.
   * - NR-5
     - low
     - Valid PDK subcircuits were refused: lpflow_isobufsrckapwr_16 and three others whose ``.subckt`` line continues on a ``+`` line, and macro_sparecell, whose instances are other cells.
     - Lines that are not a device of the sky130 models, and a device card that continues, pass through unjoined. A device of those models with fewer than four nets, or a parameter without a value, is refused.
     - tests/test_netlist.py: a continued ``.subckt`` line, a continued device, instances of another cell, and the damaged cards.
   * - NR-6
     - low
     - Both decks of the second simulation ran in one run folder, because the worker of a plain process pool takes no folder of its own.
     - Each deck of the test is given its own folder.
     - tests/test_netlist_fingers.py.

The reviewer found no fault in joining fingers whose drain and source are swapped, because no bin of the tt models gives a drain-side parameter that differs from its source side. A single device read the same terminal currents in both orientations, and ``m=2`` the same as two instances. The leakage operating points at 1.80 V agreed within 1e-6 on VGND and within 1.9e-15 A on VPWR, which is each netlist's own gap between its rail and ground currents. Pin charges and input-pin energies agreed to six digits, and the A to X arc at 1.43 V to seven.
