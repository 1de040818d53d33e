Internal energy
===============

Each written library holds the internal energy of every arc per power rail and output edge, and the energy of every input that can toggle while the output holds. Both are measured in the decks that knoll already runs, fitted on a linear scale and written as internal_power groups with related_pg_pin. No shipped library splits a level shifter's energy between its two rails.

Definition
----------

An arc row switches its related pin up at t1 and down at t2 (document Measurement). The first edge's window runs from 1 ps before t1 to 1 ps before t2, and the second's from 1 ps before t2 to 1 ps before the row's end, so each window takes in its input ramp and the settling time that the row sets from its own slew and load.

For each window and power rail, the energy is

    E = sum over the rail's sources of (INTEG of v * i over the window - p(start) * window) - C_load * V_rail * (v_out(end) - v_out(start))

where the sources of a rail are its own voltage source and those of the wells tied to it (VPB adds into VPWR), p(start) is that source's power at the start of the window, and the last term is taken on the rail of the output pin, on a rising output edge only. Once the output has settled the last term is C_load V^2, the charge that the load takes from the rail. The output's levels at the window bounds are the settled levels that every arc deck already measures, so an output that has not finished its edge is charged for what it took. Ground rails sit at 0 V and deliver no energy. The energy that the input driver delivers into the pin is not counted, because it belongs to the driving cell.

The power at the start of a window is the rail's leakage in the state before the edge, and it is held for the whole window although the state after the edge leaks differently. The review of this change measured a quiet power of 0.047 nW for the level shifter at 1.80/1.80 with A low, which over the longest window (57.6 ns, the isolation cell at 1.5 ns and 0.169 pF) is below 0.003 fJ.

Only the output's level is checked at a window's end, not that the supply current has stopped. In lpflow_inputiso0p_1 an internal node that floats while SLEEP is asserted is pulled to -0.36 V when A falls at VPWR 1.95 V, and its supply power is still 25.7 nW at the window's end. The review integrated another 0.15 fJ after the window within 1 us, and 0.07 fJ after an A to X edge. Both are under a tenth of the 2 fJ floor and are not counted.

An energy is written as measured, with its sign. The input rail of the level shifter returns charge on the rising output edge (rise_power_LOWLVPWR is -1.5 fJ at 0.01 ns, -2.1 fJ at 0.12 ns and -0.3 fJ at 1.5 ns, at 1.80/1.80 and 0.549 pF), and the input-pin energy of a data pin whose output is clamped is negative on its rising edge.

Energies are in the library's own unit, capacitive_load_unit times voltage_unit squared (1 pJ with the PDK's header). Names follow Liberty: rise_power_R is the energy from rail R on a rising output edge of the arc, fall_power_R on a falling one.

The decks integrate with reltol 1e-4 (design review DR-13). At 0.55 pF and 1.80 V the load takes 1.78 pJ on a rising edge against an internal energy of about 59 fJ, so a relative error in the supply's integral is multiplied about thirtyfold in the internal energy.

Input-pin energy
----------------

For each input, the other inputs are held in the first state, in sorted order of the cell's function, in which toggling that input moves no output. For lpflow_inputiso0p_1 (X = A & !SLEEP) A toggles with SLEEP asserted and SLEEP toggles with A low. The level shifter's one input always moves its output, so it has none.

The toggle deck (knoll/templates/toggle.sp.j2) drives the pin as an arc deck drives its related pin, holds the output unloaded, and measures the same energy cards. An output that moves by more than 1% of its rail at any window bound fails the row. The rise_power and fall_power of an input pin are the energies on the pin's own rising and falling edge. They are trained at every training pair, at the PDK's seven slews and the midpoint of its last interval, because the energy changes with slew alone and gently. The rows of one pin at every pair share their decks, and each row is cached under the key of its deck alone, as an arc row is.

Fit and tables
--------------

One regression is fitted per cell, arc, edge and rail, and one per input pin, edge and rail over ln slew and the rails, with the method of the timing quantities (document Fit, libraries and proof). Energies are fitted as they are, with no logarithm, because they change sign. Leave-out errors are shares of the proof's bound, the larger of 5% and 2 fJ, and refinement acts on the arc energies by the same rules as on timing. An input-pin energy's leave-out errors are reported with the pin in the place of the arc and a load of 0. A supply pair that refinement adds gains input-pin rows as well, but no rule adds input-pin slews, so an input pin whose row left out misses half the bound is listed by ``knoll refine`` and adds no arc rows.

The arc's energy tables share its timing tables' index, and the writer adds an interval's midpoint where linear interpolation departs from the model's own midpoint value by more than a fifth of the energy bound, as for timing. An input pin's tables are over slew alone, on the PDK's slew index and any midpoint that its energies need.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - group
     - contents
   * - internal_power in an output pin
     - one per arc and power rail, with related_pin, related_pg_pin and the arc's when, and rise_power and fall_power over input_transition_time and total_output_net_capacitance (template knoll_power_RxC)
   * - internal_power in an input pin
     - one per power rail for each input with a toggle state, with related_pg_pin and when, and rise_power and fall_power over input_transition_time (template knoll_power_N)

The direct grid (``knoll characterise``) writes the arc energies of its own rows and no input-pin energy.

Proof
-----

``knoll prove`` reads every energy table of the written library at every corner of the default build. Arc energies are compared at the arc's own proof points, which the same arc decks measure, by bilinear interpolation. Each input pin with a toggle state is simulated at seven slews off the written index, the geometric centre of every interval of the PDK's slew index and a tenth of the first interval in from 0.01 ns on a log scale, and compared by linear interpolation. Every value must lie within the larger of 5% and 2 fJ of the direct one, compared with its sign.

Second method
-------------

tests/test_energy_method.py writes its own decks, saves the rail currents, the rail voltages and the pins to raw files, and integrates them in numpy over the two windows, taking the quiet power and the load's C V^2 off itself. It compares each energy with the product's value for the same row within 0.1 fJ.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - cell and pair
     - point
     - what a wrong product would miss by
   * - lpflow_lsbuf_lh_isowell_4 at 1.80/1.80 and 1.20/1.95
     - 0.549 pF (the PDK's largest load), 0.1225 ns (its fourth slew), all four energies
     - a factor of 2, a missing or doubled C V^2, swapped edges or swapped rails by at least 10.9 fJ, and C V dv taken at the input rail's voltage by 803 fJ at 1.20/1.95
   * - lpflow_inputiso0p_1 at VPWR 1.95 V
     - 0.0531 ns (the PDK's third slew), A toggled with SLEEP asserted and SLEEP toggled with A low
     - swapped edges by 3.3 fJ (A) and 2.4 fJ (SLEEP); A's rising-edge energy must be negative

The same test checks the hand figure: the raw VPWR energy on the level shifter's rising output edge is C V^2 plus rise_power_VPWR within 0.1% of C V^2.

Figures
-------

The figures below come from the CI run of commit 59388ba (2026-12-20, a fresh clone pinned to two cores), unless a row names another run. Shares are of the proof's bound, the larger of 5% and 2 fJ of the direct value.

Proof at the held-out pairs (``knoll prove``), the worst share per arc or input pin, edge and rail at each pair:

.. list-table::
   :header-rows: 1
   :widths: 22 12 20 46

   * - Cell and arc or pin
     - Edge
     - Rail
     - Worst share at each pair
   * - lpflow_lsbuf_lh_isowell_4 A to X
     - rise
     - LOWLVPWR
     - 1.28/1.72 0.048, 1.42/1.80 0.082, 1.57/1.88 0.159, 1.68/1.70 0.197 (-1.867 fJ direct, -1.472 fJ written, 0.373 ns, 4.76 fF)
   * - lpflow_lsbuf_lh_isowell_4 A to X
     - rise
     - VPWR
     - 1.28/1.72 0.206, 1.42/1.80 0.309 (53.35 fJ direct, 52.53 fJ written, 0.210 ns, 0.64 fF), 1.57/1.88 0.088, 1.68/1.70 0.131
   * - lpflow_lsbuf_lh_isowell_4 A to X
     - fall
     - LOWLVPWR
     - 1.28/1.72 0.011, 1.42/1.80 0.014, 1.57/1.88 0.124, 1.68/1.70 0.035
   * - lpflow_lsbuf_lh_isowell_4 A to X
     - fall
     - VPWR
     - 1.28/1.72 0.196 (47.89 fJ direct, 48.36 fJ written, 0.306 ns, 280 fF), 1.42/1.80 0.181, 1.57/1.88 0.115, 1.68/1.70 0.104
   * - lpflow_inputiso0p_1 A to X
     - rise
     - VPWR
     - 1.28 0.004, 1.57 0.029, 1.72 0.012
   * - lpflow_inputiso0p_1 A to X
     - fall
     - VPWR
     - 1.28 0.005, 1.57 0.040, 1.72 0.012
   * - lpflow_inputiso0p_1 SLEEP to X
     - rise
     - VPWR
     - 1.28 0.005, 1.57 0.023, 1.72 0.016
   * - lpflow_inputiso0p_1 SLEEP to X
     - fall
     - VPWR
     - 1.28 0.007, 1.57 0.024, 1.72 0.028
   * - lpflow_inputiso0p_1 input A
     - rise
     - VPWR
     - 1.28 0.000, 1.57 0.000, 1.72 0.000
   * - lpflow_inputiso0p_1 input A
     - fall
     - VPWR
     - 1.28 0.001, 1.57 0.002, 1.72 0.003
   * - lpflow_inputiso0p_1 input SLEEP
     - rise
     - VPWR
     - 1.28 0.002, 1.57 0.004, 1.72 0.005
   * - lpflow_inputiso0p_1 input SLEEP
     - fall
     - VPWR
     - 1.28 0.002, 1.57 0.005, 1.72 0.007

Leave-out errors of the energy fits (``knoll fit``): the level shifter's worst row left out is 0.37 (fall_power_VPWR, 1.20/1.95, 0.289 ns, 199 fF) and 0.35 (rise_power_VPWR), and its worst pair left out 0.30 (rise_power_VPWR at 1.20/1.80). The isolation cell's arc energies stay within 0.08 and its input-pin energies within 0.15 (SLEEP at 1.95 V and 1.5 ns). ``knoll selftest`` moved no energy by more than 0.132 of a tenth of the bound when the step was halved (fall_power_VPWR of the level shifter at 1.20/1.80, 1.5 ns, 549 fF).

Second methods (tests/test_energy_method.py, run on this machine with the tree of 2026-12-20), product against numpy in fJ:

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Point
     - Energy
     - Product
     - Difference
   * - level shifter, 1.80/1.80, 0.1225 ns, 549 fF
     - rise_power_LOWLVPWR, rise_power_VPWR, fall_power_LOWLVPWR, fall_power_VPWR
     - -2.060, 58.657, 16.919, 45.274
     - -0.0002, -0.0013, +0.0004, -0.0458
   * - level shifter, 1.20/1.95, 0.1225 ns, 549 fF
     - the same four
     - see the test
     - -0.0002, -0.0269, +0.0007, +0.0032
   * - isolation cell, 1.95 V, 0.0531 ns, input A
     - rise_power_VPWR, fall_power_VPWR
     - -1.6687, +1.6672
     - 0.0000, -0.0001
   * - isolation cell, 1.95 V, 0.0531 ns, input SLEEP
     - rise_power_VPWR, fall_power_VPWR
     - +0.9788, +3.3805
     - -0.0004, -0.0001

The hand figure held as well: the raw VPWR energy on the level shifter's rising edge at 1.80/1.80 was 1,838.475 fJ against C V^2 plus rise_power_VPWR, 1,779.816 + 58.657 = 1,838.473 fJ.

Beside the PDK's internal_power at 1.80/1.80 (``knoll kit-energy``), knoll's rise plus fall energy summed over its rails against the PDK's rise plus fall at the PDK's 49 points. The PDK takes half of C V^2 off each edge where knoll takes C V^2 off the rising edge, so only the sum over both edges compares, and the PDK characterises extracted netlists where knoll simulates the plain ones. The figures are for information.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Cell and arc or pin
     - knoll / PDK, median
     - Range, and the point 0.1225 ns at the PDK's fourth load
   * - lpflow_lsbuf_lh_isowell_4 A to X (both rails)
     - 0.738
     - 0.669 to 0.837; 113.7 fJ against 152.9 fJ at 16.6 fF
   * - lpflow_inputiso0p_1 A to X
     - 0.694
     - 0.666 to 0.850; 13.56 fJ against 19.54 fJ at 9.2 fF
   * - lpflow_inputiso0p_1 SLEEP to X
     - 0.915
     - 0.882 to 1.124; 17.27 fJ against 19.43 fJ at 9.2 fF
   * - lpflow_inputiso0p_1 input SLEEP
     - 0.451
     - 0.438 to 0.600; 3.61 fJ against 8.23 fJ
   * - lpflow_inputiso0p_1 input A
     - none
     - the PDK's sum lies within 0.5 fJ of zero at all 7 points (knoll -0.002 fJ, PDK 0.010 fJ at 0.1225 ns)

signoff's rough comparison of each pin's rise plus fall energy at 10 ps and 0.5 fF passed at every corner of both families; at 1.80/1.80 it gave the level shifter 104.6 fJ written against 104.5 fJ in its own run.
