Measurement
===========

Every training row, proof point and direct-grid table entry is a direct ngspice run of the arc deck, and every table of the default build is predicted from a fit to such rows (document Fit, libraries and proof). A row drives the related pin with a straight ramp that rises at t1 and falls at t2, holds every side input at the level that the arc's ``when`` names, and loads the output with a capacitor. Delays are taken from the input's threshold crossing to the output's, and transitions between the slew thresholds of the output, with the thresholds and the slew derate of the PDK's tt_025C_1v80 header. The 0 to 100% time of the ramp is the slew times the derate over the threshold span (slew / 0.6 for the PDK's 20% and 80%). Every figure below comes from the CI run of commit 45a89d1 on a fresh clone with two cores, 2026-12-19, unless its section names another run.

Netlists
--------

Each cell description names the PDK netlist that its decks include, and signoff simulates the same circuit.

.. list-table::
   :header-rows: 1

   * - Cell
     - Netlist
     - Reason
   * - lpflow_lsbuf_lh_isowell_4
     - CDL schematic, converted
     - The SPICE netlist leaves the ground of the isolated p-well as an internal net, and the output never falls. signoff/shifters.toml gives the cell the same CDL as its ``schematic``.
   * - lpflow_inputiso0p_1, lpflow_inputiso1n_1
     - SPICE netlist, as shipped
     - The PDK's SPICE netlist switches as its function says.
   * - lpflow_isobufsrc_8
     - SPICE netlist, parallel fingers joined
     - See below.

The two netlists of lpflow_isobufsrc_8 differ on the enable arc. Direct 7 by 7 grids at VPWR 1.80 V with each netlist (knoll's direct route, run on this machine on 2026-12-21) gave these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - SPICE netlist
     - CDL schematic
     - PDK table
   * - median error of both arcs' delays and transitions against the PDK's tables
     - 24.65%
     - 29.55%
     -
   * - SLEEP to X cell_fall at 1.5 ns and 0.5 fF
     - -80.8 ps
     - -16.3 ps
     - -71.3 ps
   * - largest difference between the netlists (SLEEP to X cell_rise, 1.5 ns, 420 fF)
     - 153 ps
     -
     -

The SPICE netlist is used, because it is nearer the PDK's tables and keeps the negative delay that design review DR-1 is about. signoff's default for a cell is that same netlist, so signoff/isolation.toml needs no ``schematic``.

The SPICE netlist draws each of the cell's eight output fingers as its own device, 36 devices in all. ``knoll/netlist.py`` joins parallel fingers into one instance with ``m``: the same model, gate, body, width and length between the same two nets in either order. lpflow_isobufsrc_8 becomes six instances. Only devices that give w and l alone are joined, because a one-sided parameter such as ``ad`` or ``sa`` would move to the other net when drain and source are swapped, and the command refuses to join under a model section that draws mismatch (tt_mm, mc), where the shipped circuit draws each finger apart. The joined circuit solves the same equations with a sixth of the device evaluations. On a 37-row SLEEP to X training deck at 1.43 V, run with each netlist on one core of this machine (2026-12-21), it took 72 s of CPU time against 275 s, and every delay and transition agreed to the seven printed digits. tests/test_netlist_fingers.py simulates both netlists at 1.80 V and holds delays and transitions to 1e-5, energies to 0.1 fJ (the step control, which sees other device counts, moves an energy by up to 0.05 fJ at 0.42 pF) and the leakage of every state to 5 fA. The other cells built so far have no parallel fingers in the netlist they use, so their decks include the netlist as shipped.

Grid and midpoints
------------------

Each arc at each corner runs the PDK's 7 by 7 grid of the cell, every midpoint of a slew interval at every grid load, and every midpoint of a load interval at every grid slew (84 rows). A midpoint is kept in the table when linear interpolation between its two neighbours misses its direct value by more than the larger of 1% and 0.4 ps in any of the four quantities. The crossings of kept slew and load midpoints are then run, so that every table entry is a direct value.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Arc
     - Rows run
     - Table (slews by loads)
     - Slew midpoints kept (ns)
   * - lpflow_lsbuf_lh_isowell_4
     - tt_025C_1v80_1v80
     - A to X
     - 136
     - 10 by 8
     - 0.2024, 0.4665, 1.0754
   * - lpflow_lsbuf_lh_isowell_4
     - tt_025C_1v20_1v80
     - A to X
     - 134
     - 8 by 8
     - 1.0754
   * - lpflow_inputiso0p_1
     - tt_025C_1v80
     - A to X
     - 145
     - 10 by 11
     - 0.2024, 0.4665, 1.0754
   * - lpflow_inputiso0p_1
     - tt_025C_1v80
     - SLEEP to X
     - 133
     - 10 by 7
     - 0.2024, 0.4665, 1.0754
   * - lpflow_inputiso0p_1
     - tt_025C_1v20
     - A to X
     - 133
     - 8 by 7
     - 1.0754
   * - lpflow_inputiso0p_1
     - tt_025C_1v20
     - SLEEP to X
     - 133
     - 8 by 7
     - 1.0754

The kept load midpoints are 0.0109 pF for the level shifter at both corners, and 0.0024, 0.0063, 0.0168 and 0.0442 pF for the A to X arc of the isolation cell at 1.80 V. The arc decks took 693 CPU-s in all, model loads included.

Settling
--------

Every row measures the output level just before each edge and at the end of the run. A level more than 10% of the output rail away from the expected rail stops the arc, and the message gives the measured level, the rail and its voltage. This is how the swapped supply rails and the inverted isolation enable are caught. A level inside 10% but more than 1% away means the window before the next edge was too short, and it also stops the arc. The window after each ramp is the cell's expected delay plus eight times its slowest expected output edge at that load, from the estimates in the cell description, which size the step and the window only.

Self-test
---------

Before any table is used, the measurement path must return known answers. ``knoll selftest`` renders its benches from the same macros as the arc deck, runs them through the runner and reads their logs with the same parser. knoll/templates/bench.j2 holds those macros: the input ramp, the TRIG/TARG card, the energy card pair and the swept control loop, which also prints the CPU time of every row's transient (``rusage trantime``). A figure more than 0.1% from its answer fails the self-test, and CI with it.

The RC bench (knoll/templates/selftest_rc.sp.j2) drives a 1 kohm resistor into 1 nF (tau = 1 us) with a ramp from 0 to 1 V that starts at 20 us and lasts 100 ps. The ramp falls again 50 tau later, and the run stops 50 tau after that. The maximum step is tau / 200 (5 ns), with reltol 1e-4 and gear integration as in the arc decks. The energy card pair integrates the power that a source delivers across a branch, (v(node) - v(back)) times the current out of the source, from 1 ps before the rising ramp to 1 ps before the falling one, and a second card reads that power at the start of the window. knoll takes the power at the start, held for the whole window, off the integral, so that a standing current on a DC rail cancels. The bench applies this to the ramp source itself (C V^2), to R1 (half of it), and to a separate 1 V rail loaded by 1 Mohm, whose 50 pJ over the window must cancel to within 0.1% of C V^2 (1 pJ). Internal energy in the arc and toggle decks uses the same card pair (document Internal energy).

The glitch bench (knoll/templates/glitch.sp.j2) adds a 2 mA current pulse into the output for 0.5 us at 2 us. In the run named below it lifted the output to 0.788 V, well above the 0.5 V threshold, 17.5 us before the input edge. A card with RISE=1 and no TD must come out negative, and the same card named by TD must give ln2 tau. A glitch that no longer reaches the threshold leaves both cards on the edge, and the first check fails.

The never-crossed bench is the arc deck that the planted parser fault is tested on: lpflow_inputiso0p_1 A to X at 1.80 V on the first three PDK grid points, with a 1 F load in the middle row. The deck must fail on FAILED records alone, one in the middle row for each of cell_rise, rise_transition, cell_fall and fall_transition, while the other two rows hold every value.

The figures below come from ``knoll selftest`` in the CI run of commit 6f354d5 on a fresh clone with two cores, 2026-12-20 (knoll writes the same tables to build/report/selftest.rst). The never-crossed row gives the check's own message in place of a measured value.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Unit
     - Expected
     - Measured
     - Error (%)
     - Verdict
   * - rc
     - 50% delay, ln2 tau
     - s
     - 6.93147e-07
     - 6.931429e-07
     - -0.0006
     - ok
   * - rc
     - 10 to 90% rise, ln9 tau
     - s
     - 2.19722e-06
     - 2.197205e-06
     - -0.0009
     - ok
   * - rc
     - energy from the source, C V^2
     - J
     - 1.00000e-09
     - 9.999750e-10
     - -0.0025
     - ok
   * - rc
     - energy in R, C V^2 / 2
     - J
     - 5.00000e-10
     - 4.999660e-10
     - -0.0068
     - ok
   * - rc
     - standing load less its quiet power, 0
     - J
     - 0 within 1e-12 J
     - -1.292470e-26
     - 
     - ok
   * - glitch
     - first crossing, RISE=1 without TD
     - s
     - negative
     - -1.771187e-05
     - 
     - ok
   * - glitch
     - crossing named by TD, ln2 tau
     - s
     - 6.93147e-07
     - 6.931427e-07
     - -0.0006
     - ok
   * - never crossed
     - FAILED record per measurement and step
     - 
     - the deck fails, FAILED in step 1 for each crossing
     - the deck failed, with FAILED records for step 1 of each crossing and no other problem
     - 
     - ok

Time step
---------

The maximum time step of a row is a 25th of the fastest output edge expected at its load, and never more than a third of the cell's fastest edge (4 ps for the level shifter, 3.3 ps for the isolation cell), because internal nodes switch that fast at any load. Without that cap, in a ``knoll converge`` run on 2026-12-19 before it was added, the level shifter's cell_rise at VDDL 1.20 V, 1.5 ns and 0.549 pF moved by 8.4 ps when the step was halved, against a limit of 9.4 ps, and a 2 ps step gave a value 9 ps above the uncapped one.

``knoll selftest`` (and ``knoll converge`` alone) runs three rows of every arc class at the PDK's own pair and at the 1.20 V low rail (1.80/1.80 and 1.20/1.80 for the shifters, VPWR 1.80 and 1.20 for isolation), with the row's own step and with half of it: the smallest load at the smallest and at the largest slew, and the largest slew at the largest load. No value may move by more than a tenth of its bound, the larger of 0.5% and 0.2 ps. An arc class is named by the role of its related pin, so every class of a new cell joins the run. The table gives each row's four values at its own step and at half of it, the largest move as a share of its limit, and the CPU seconds of the row's transient at each step, model load excluded. It comes from the same run as the table above, in which each deck of the row's own step took 5.5 to 6.2 CPU-s more than its three transients, mostly to load the models.

.. list-table::
   :header-rows: 1

   * - Arc class
     - Corner
     - Slew (ns)
     - Load (pF)
     - cell_rise (ps), step / half
     - cell_fall (ps), step / half
     - rise_transition (ps), step / half
     - fall_transition (ps), step / half
     - Largest move / limit
     - CPU-s per row, step / half
   * - level shifter A to X
     - tt_025C_1v80_1v80
     - 0.01
     - 0.0005
     - 144.740 / 144.742
     - 154.036 / 154.041
     - 13.448 / 13.437
     - 18.712 / 18.710
     - 0.058 (rise_transition)
     - 0.416 / 0.810
   * - level shifter A to X
     - tt_025C_1v80_1v80
     - 1.5
     - 0.0005
     - 304.721 / 304.719
     - 422.564 / 422.563
     - 13.758 / 13.745
     - 18.796 / 18.793
     - 0.067 (rise_transition)
     - 1.170 / 2.346
   * - level shifter A to X
     - tt_025C_1v80_1v80
     - 1.5
     - 0.549326
     - 1187.385 / 1187.300
     - 926.556 / 926.570
     - 1264.445 / 1264.441
     - 624.946 / 624.939
     - 0.014 (cell_rise)
     - 0.608 / 1.217
   * - level shifter A to X
     - tt_025C_1v20_1v80
     - 0.01
     - 0.0005
     - 152.791 / 152.801
     - 316.733 / 316.745
     - 13.596 / 13.583
     - 18.756 / 18.754
     - 0.068 (rise_transition)
     - 0.427 / 0.869
   * - level shifter A to X
     - tt_025C_1v20_1v80
     - 1.5
     - 0.0005
     - 994.099 / 994.099
     - 1129.484 / 1129.485
     - 13.488 / 13.478
     - 18.768 / 18.766
     - 0.051 (rise_transition)
     - 1.194 / 2.349
   * - level shifter A to X
     - tt_025C_1v20_1v80
     - 1.5
     - 0.549326
     - 1876.325 / 1876.414
     - 1633.352 / 1633.420
     - 1264.445 / 1264.441
     - 624.949 / 624.940
     - 0.009 (cell_rise)
     - 0.608 / 1.231
   * - isolation data A to X
     - tt_025C_1v80
     - 0.01
     - 0.0005
     - 60.620 / 60.625
     - 87.256 / 87.270
     - 16.453 / 16.442
     - 15.554 / 15.547
     - 0.056 (rise_transition)
     - 0.173 / 0.350
   * - isolation data A to X
     - tt_025C_1v80
     - 1.5
     - 0.0005
     - 137.630 / 137.630
     - 525.324 / 525.325
     - 39.467 / 39.462
     - 42.012 / 42.009
     - 0.026 (rise_transition)
     - 0.700 / 1.428
   * - isolation data A to X
     - tt_025C_1v80
     - 1.5
     - 0.169383
     - 1411.400 / 1411.394
     - 1127.207 / 1127.198
     - 1785.006 / 1785.004
     - 723.561 / 723.555
     - 0.002 (fall_transition)
     - 1.742 / 3.517
   * - isolation enable SLEEP to X
     - tt_025C_1v80
     - 0.01
     - 0.0005
     - 98.016 / 98.022
     - 89.752 / 89.757
     - 16.544 / 16.531
     - 14.351 / 14.341
     - 0.069 (rise_transition)
     - 0.186 / 0.387
   * - isolation enable SLEEP to X
     - tt_025C_1v80
     - 1.5
     - 0.0005
     - 456.004 / 456.002
     - 105.077 / 105.075
     - 18.803 / 18.790
     - 15.083 / 15.073
     - 0.062 (rise_transition)
     - 0.727 / 1.369
   * - isolation enable SLEEP to X
     - tt_025C_1v80
     - 1.5
     - 0.169383
     - 1709.074 / 1709.050
     - 666.158 / 666.123
     - 1784.330 / 1784.328
     - 721.053 / 721.047
     - 0.011 (cell_fall)
     - 1.761 / 3.527
   * - isolation data A to X
     - tt_025C_1v20
     - 0.01
     - 0.0005
     - 169.717 / 169.738
     - 282.762 / 282.780
     - 48.701 / 48.699
     - 40.972 / 40.970
     - 0.025 (cell_rise)
     - 0.196 / 0.347
   * - isolation data A to X
     - tt_025C_1v20
     - 1.5
     - 0.0005
     - 778.842 / 778.842
     - 1199.900 / 1199.899
     - 59.648 / 59.646
     - 47.684 / 47.682
     - 0.008 (fall_transition)
     - 0.755 / 1.669
   * - isolation data A to X
     - tt_025C_1v20
     - 1.5
     - 0.169383
     - 5120.579 / 5120.574
     - 2378.917 / 2378.914
     - 6072.097 / 6072.096
     - 1527.448 / 1527.447
     - 0.000 (cell_fall)
     - 2.015 / 3.464
   * - isolation enable SLEEP to X
     - tt_025C_1v20
     - 0.01
     - 0.0005
     - 305.354 / 305.363
     - 282.618 / 282.638
     - 48.791 / 48.789
     - 39.930 / 39.928
     - 0.014 (cell_fall)
     - 0.204 / 0.416
   * - isolation enable SLEEP to X
     - tt_025C_1v20
     - 1.5
     - 0.0005
     - 1170.588 / 1170.586
     - 790.527 / 790.526
     - 49.470 / 49.468
     - 40.368 / 40.366
     - 0.012 (fall_transition)
     - 0.786 / 1.404
   * - isolation enable SLEEP to X
     - tt_025C_1v20
     - 1.5
     - 0.169383
     - 5505.442 / 5505.425
     - 1961.779 / 1961.763
     - 6072.097 / 6072.096
     - 1525.897 / 1525.895
     - 0.002 (cell_fall)
     - 1.932 / 3.566

ngspice 45 can stop a row with "Timestep too small" at the end of an input ramp for one particular step. Such a row, and only when that is every problem of its deck, is run once more at 0.9 of its step. In the run above this happened at half the step (0.32 ps) to the row at 1.5 ns and 0.5 fF of both isolation arcs at both corners, and those four rows were run again at 0.288 ps, which passed. Their half-step values and CPU seconds come from that second run.

Pin capacitance
---------------

The pincap deck ramps one input at a time, with the output unloaded and the other inputs at the side state of the pin's arc. Every pair uses the fourth slew of the PDK index (0.1225 ns, a ramp of 0.204 ns from 0 to 100%), because the figure moves with the slew. rise_capacitance is the charge that the pin's source delivers while its ramp rises (t1 to t1 + ramp), over the voltage of the pin's related power rail. fall_capacitance is the charge that the source takes back while the ramp falls (t2 to t2 + ramp), over the same voltage. capacitance is their mean.

Charge that flows after the ramp has ended is not counted. Over the whole edge the pin's charge is the same on both edges, and rise and fall then differ by less than 0.1% on the level shifter (5.622 fF at 1.80/1.80). During the ramp they differ where the Miller charge of the stage that the pin drives differs between the edges. In the level shifter, A pulls net72 low through a wide n-channel device. On a falling ramp net72 rises only after the latch has flipped, about 0.2 ns after the ramp has ended at 1.20/1.80, and the charge that it couples back to A reaches the source outside the window. Some charge arrives after the rising ramp too. A review of this change measured the share of each edge's whole charge that falls outside the window of A at 1.20/1.95 as 8.1% on the rising edge and 25.9% on the falling edge, and at 1.80/1.80 as 0.8% and 17%. signoff's own charge over swing, which takes the whole edge, gave 5.406 fF at 1.20/1.80 against the written 4.557 fF (its comparison allows a factor of 1.35).

The figures below were run on this machine with the working tree of 2026-12-20 (``direct.pin_capacitances`` with the cache off).

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Pin
     - Rise (fF)
     - Fall (fF)
   * - lpflow_lsbuf_lh_isowell_4
     - tt_025C_1v80_1v80
     - A
     - 5.578
     - 4.656
   * - lpflow_lsbuf_lh_isowell_4
     - tt_025C_1v20_1v80
     - A
     - 5.049
     - 4.066
   * - lpflow_lsbuf_lh_isowell_4
     - tt_025C_1v20_1v95
     - A
     - 5.047
     - 4.066
   * - lpflow_inputiso0p_1
     - tt_025C_1v80
     - A
     - 1.050
     - 0.948
   * - lpflow_inputiso0p_1
     - tt_025C_1v80
     - SLEEP
     - 1.088
     - 1.020
   * - lpflow_inputiso0p_1
     - tt_025C_1v20
     - A
     - 0.887
     - 0.805
   * - lpflow_inputiso0p_1
     - tt_025C_1v20
     - SLEEP
     - 0.956
     - 0.809

tests/test_pincap_window.py checks the figure with a separately written testbench. It drives A of the level shifter at 1.20/1.80, where rise and fall differ most, through a 1 ohm sense resistor with the same ramp, writes the resistor's current with ``wrdata`` and integrates it in numpy over each ramp. In the same run it agreed with knoll within 0.007% (rise 5.0488 fF, fall 4.0656 fF) against the test's 1%, and a swapped edge or a figure off by a factor of 2 misses by more than 19%.

tests/test_pincap_bench.py compares the 1.80 V figures of the isolation cell with a testbench that charges the pin from a constant current source and times its ramp between 10% and 90% of the rail, which also counts only the charge that flows while the pin moves. In the same run the two methods agreed within 1.8% (A rise), 0.8% (A fall), 4.9% (SLEEP rise) and 2.1% (SLEEP fall), against the test's 15%. Both methods are 32% to 40% below the PDK's own library (A 1.710/1.572 fF and SLEEP 1.620/1.496 fF rise/fall), whose figures include wiring that the PDK's transistor netlist does not carry. Its rise figures exceed its fall figures as knoll's do.

Sign-off
--------

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - Median error against the PDK tables at 1.80 V (limit 25%)
   * - shifters
     - SIGNOFF PASS
     - 19.336% at tt_025C_1v80_1v80
   * - isolation
     - SIGNOFF PASS
     - 15.977% at tt_025C_1v80

The 1.20 V corners are not compared with the PDK, which ships these cells only at 1.80 V. signoff's arcs check re-simulated one grid point and one point between grid points of every table at every corner, and all were within 5% or 2 ps.
