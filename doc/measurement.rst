Measurement
===========

Every table of a written library is a direct ngspice run of the arc deck. A row drives the related pin with a straight ramp that rises at t1 and falls at t2, holds every side input at the level that the arc's ``when`` names, and loads the output with a capacitor. Delays are taken from the input's threshold crossing to the output's, and transitions between the slew thresholds of the output, with the thresholds and the slew derate of the PDK's tt_025C_1v80 header. The 0 to 100% time of the ramp is the slew times the derate over the threshold span (slew / 0.6 for the PDK's 20% and 80%). Every figure below comes from the CI run of commit 45a89d1 on a fresh clone with two cores, 2026-12-19, unless a row names another run.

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

Time step
---------

The maximum time step of a row is a 25th of the fastest output edge expected at its load, and never more than a third of the cell's fastest edge (4 ps for the level shifter, 3.3 ps for the isolation cell), because internal nodes switch that fast at any load. Without that cap, in a ``knoll converge`` run on 2026-12-19 before it was added, the level shifter's cell_rise at VDDL 1.20 V, 1.5 ns and 0.549 pF moved by 8.4 ps when the step was halved, against a limit of 9.4 ps, and a 2 ps step gave a value 9 ps above the uncapped one. ``knoll converge`` runs three rows of every arc class at every corner (smallest load at the smallest and the largest slew, and the largest slew at the largest load) with the row's own step and with half of it. No value may move by more than the larger of 0.5% and 0.2 ps.

.. list-table::
   :header-rows: 1

   * - Arc class
     - Corner
     - Largest move against its limit
     - At
   * - level shifter A to X
     - tt_025C_1v80_1v80
     - 0.013 of 0.200 ps
     - rise_transition, 1.5 ns, 0.5 fF
   * - level shifter A to X
     - tt_025C_1v20_1v80
     - 0.014 of 0.200 ps
     - rise_transition, 0.01 ns, 0.5 fF
   * - isolation data A to X
     - tt_025C_1v80
     - 0.011 of 0.200 ps
     - rise_transition, 0.01 ns, 0.5 fF
   * - isolation enable SLEEP to X
     - tt_025C_1v80
     - 0.014 of 0.200 ps
     - rise_transition, 0.01 ns, 0.5 fF
   * - isolation data A to X
     - tt_025C_1v20
     - 0.021 of 0.849 ps
     - cell_rise, 0.01 ns, 0.5 fF
   * - isolation enable SLEEP to X
     - tt_025C_1v20
     - 0.020 of 1.413 ps
     - cell_fall, 0.01 ns, 0.5 fF

A deck of six rows took 17 to 23 CPU-s with the row's own step and 25 to 45 CPU-s with half of it, model load included. ngspice 45 can stop a row with "Timestep too small" at the end of an input ramp for one particular step (the isolation cell at 1.5 ns and 0.5 fF with a 0.32 ps step). Such a row, and only when that is every problem of its deck, is run once more at 0.9 of its step. In the run above this happened to four rows of the halved-step decks, and the retried rows passed.

Pin capacitance
---------------

The pincap deck ramps one input at a time with the slew 0.1225 ns of the PDK index, output unloaded and the other inputs at the side state of the pin's arc. The charge delivered by the pin's source over the rising edge, and returned over the falling edge, over the swing of the pin's rail, gives rise_capacitance and fall_capacitance. capacitance is their mean.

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
     - 5.622
     - 5.622
   * - lpflow_lsbuf_lh_isowell_4
     - tt_025C_1v20_1v80
     - A
     - 5.408
     - 5.409
   * - lpflow_inputiso0p_1
     - tt_025C_1v80
     - A
     - 1.065
     - 1.051
   * - lpflow_inputiso0p_1
     - tt_025C_1v80
     - SLEEP
     - 1.090
     - 1.090
   * - lpflow_inputiso0p_1
     - tt_025C_1v20
     - A
     - 0.941
     - 0.917
   * - lpflow_inputiso0p_1
     - tt_025C_1v20
     - SLEEP
     - 0.972
     - 0.972

tests/test_pincap_bench.py compares the 1.80 V figures of the isolation cell with a separately written bench that charges the pin from a constant current source and times its ramp. In its run on 2026-12-19 the two methods agreed within 0.3% (A rise), 10.6% (A fall), 4.7% (SLEEP rise) and 8.4% (SLEEP fall), against the test's 15%. Both methods are about 35% below the PDK's own library, whose figures include wiring that the PDK's transistor netlist does not carry.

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
