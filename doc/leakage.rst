Leakage
=======

Each written library holds the leakage of every state of the cell's inputs on every power rail, as a leakage_power group with when and related_pg_pin, and cell_leakage_power as the mean over the states of their sum over the rails. The currents come from the project's own operating points at every training pair, are fitted on a linear scale over the rails, and are proven at the held-out pairs.

Measurement
-----------

The leakage deck (knoll/templates/leakage.sp.j2) holds the inputs at one state per row, leaves the output unloaded, and solves the operating point of every state at every training pair of the cell in one ``.control`` loop. Each row prints the current that every supplying source delivers, and a rail's leakage is the sum over its own source and the wells tied to it (VPB adds into VPWR). A current is kept with its sign. The power written for a state and rail is that current times the rail's voltage, in the library's leakage_power_unit (1 nW with the PDK's header).

The deck sets gmin to 1e-18 S. ngspice's default of 1e-12 S puts a picoampere per volt on every node, as much as the leakage itself, and 1e-15 still reads the smallest currents 6 to 8% high.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - lpflow_lsbuf_lh_isowell_4 at 1.80/1.80
     - gmin (S)
     - LOWLVPWR (pA)
     - VPWR (pA)
   * - A low
     - 1e-12
     - 1.8241
     - 26.0545
   * - A low
     - 1e-15
     - 0.0259
     - 8.0726
   * - A low
     - 1e-18
     - 0.0241
     - 8.0547
   * - A low
     - 1e-21
     - 0.0241
     - 8.0546
   * - A high
     - 1e-12
     - 3.3648
     - 21.4829
   * - A high
     - 1e-15
     - 1.5666
     - 3.5010
   * - A high
     - 1e-18
     - 1.5647
     - 3.4830
   * - A high
     - 1e-21
     - 1.5647
     - 3.4830

These figures come from the product's deck rendered at each gmin and run on this machine with the working tree of 2026-12-20.

A deck that lacks a state's step or one source's value, or prints a line that does not parse, fails as every deck does.

Fit and proof
-------------

One regression is fitted per cell, state and power rail over the rail voltages, with the method of the other quantities (document Fit, libraries and proof), on asinh(I / 1 pA). That scale keeps the sign of a current that changes sign (design review DR-6) and follows the logarithm of a current of a few pA or more, which grows about exponentially with its rail. On a linear scale the level shifter's VPWR current with A low (2.25, 8.07 and 19.48 pA at VDDH 1.60, 1.80 and 1.95 V) read 8% low between those levels. Leave-one-pair-out errors are shares of the proof's bound, the larger of 5% and 50 pA, and ``knoll fit`` prints the worst. ``knoll prove`` solves the operating point of every state at every held-out pair, converts each written leakage_power back to a current with its rail's voltage, and holds it within the larger of 5% and 50 pA of the direct current, compared with its sign.

Every leakage current of the two cells lies below the 50 pA floor (the largest value of ``knoll train`` on this machine with the working tree of 2026-12-20 is 19.5 pA, the level shifter's VPWR with A low at 1.50/1.95), so the bound is that floor everywhere, and the proof alone would pass a table ten times too large. The scale is held by signoff, which solves at most three states again at every corner and compares within a factor of 1.35, and by the second method below, which takes all four states of the isolation cell at 1.20 and 1.80 V. In the CI run of commit 59388ba, ``signoff run signoff/shifters.toml`` judged both states of the level shifter at every corner. At 1.80/1.80 it solved 9.122 pW with A high and 14.58 pW with A low at its own gmin of 1e-15, against 9.086 pW and 14.54 pW written. ``signoff run signoff/isolation.toml`` on the tree of 071e4b0 judged three of the isolation cell's four states at 1.80, 1.57 and 1.72 V and two at 1.20 and 1.28 V.

In the same CI run, ``knoll prove`` held all 28 leakage values of the held-out pairs within 0.002 of the bound. The largest relative error was 2.9%, the level shifter's VPWR with A high at 1.68/1.70 (1.982 pA direct, 2.041 pA written).

Second method
-------------

tests/test_leakage_method.py writes its own bench of lpflow_inputiso0p_1 with one instance of the cell per input state, each on its own VPWR source with its well, steps the inputs into the state at 1 ns and reads the supply current after 10 ms and 20 ms of transient. The bench sets its own gmin of 1e-21. The two readings must agree within 0.1% (one state at 1.20 V takes about 3 ms to settle), and the settled current must match the product's operating point within 1%. In its run on this machine with the tree of 2026-12-20:

.. list-table::
   :header-rows: 1
   :widths: 15 25 20 20 20

   * - VPWR (V)
     - state
     - product (pA)
     - bench (pA)
     - difference
   * - 1.20
     - !A&!SLEEP
     - 0.08595
     - 0.08597
     - -0.013%
   * - 1.20
     - !A&SLEEP
     - 0.05550
     - 0.05547
     - +0.057%
   * - 1.20
     - A&!SLEEP
     - 0.13720
     - 0.13710
     - +0.076%
   * - 1.20
     - A&SLEEP
     - 0.06303
     - 0.06298
     - +0.076%
   * - 1.80
     - !A&!SLEEP
     - 1.60589
     - 1.60621
     - -0.020%
   * - 1.80
     - !A&SLEEP
     - 3.79651
     - 3.79673
     - -0.006%
   * - 1.80
     - A&!SLEEP
     - 4.68526
     - 4.68536
     - -0.002%
   * - 1.80
     - A&SLEEP
     - 3.81466
     - 3.81486
     - -0.005%

A doubled value misses by 100%, the states A low and A high with SLEEP low swapped miss by 60% at 1.20 V and 192% at 1.80 V, and the product's deck at ngspice's default gmin misses by 507% at 1.80 V with A and SLEEP low. With gmin 1e-15 the product read the 1.20 V states 3.6 to 6.6% high and failed this comparison.

Beside the PDK
--------------

``knoll kit-energy`` sets each state's leakage at the PDK's own pair, summed over the rails, beside the PDK's leakage_power of that state. The figures are for information. The PDK's libraries are characterised from extracted netlists, while knoll simulates the plain netlists, and the level shifter's dependence on A runs the other way in the PDK's table. signoff solves the PDK's SPICE netlist as shipped at every corner and agrees with the written states (section Fit and proof). knoll simulates the same circuit, with the parallel fingers of a wide cell joined into one instance (document Measurement, section Netlists).

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - cell and state
     - knoll (nW)
     - PDK (nW)
     - knoll / PDK
   * - lpflow_lsbuf_lh_isowell_4, A low
     - 0.01454
     - 0.00798
     - 1.822
   * - lpflow_lsbuf_lh_isowell_4, A high
     - 0.00909
     - 0.01449
     - 0.627
   * - lpflow_inputiso0p_1, !A&!SLEEP
     - 0.00289
     - 0.00642
     - 0.450
   * - lpflow_inputiso0p_1, !A&SLEEP
     - 0.00683
     - 0.00665
     - 1.028
   * - lpflow_inputiso0p_1, A&!SLEEP
     - 0.00843
     - 0.00117
     - 7.193
   * - lpflow_inputiso0p_1, A&SLEEP
     - 0.00687
     - 0.00696
     - 0.987

These figures come from ``knoll kit-energy`` in the CI run of commit 59388ba.
