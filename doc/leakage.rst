Leakage
=======

Each written library holds the leakage of every state of the cell's inputs on every power rail, as a leakage_power group with when and related_pg_pin, and cell_leakage_power as the mean over the states of their sum over the rails. The currents come from the project's own operating points at every training pair, are fitted on a linear scale over the rails, and are proven at the held-out pairs.

Measurement
-----------

The leakage deck (knoll/templates/leakage.sp.j2) holds the inputs at one state per row, leaves the output unloaded, and solves the operating point of every state at every training pair of the cell in one ``.control`` loop. Each row prints the current that every supplying source delivers, and a rail's leakage is the sum over its own source and the wells tied to it (VPB adds into VPWR). A current is kept with its sign. The power written for a state and rail is that current times the rail's voltage, in the library's leakage_power_unit (1 nW with the PDK's header).

The deck sets gmin to 1e-15 S. ngspice's default of 1e-12 S puts a picoampere per volt on every node, as much as the leakage itself.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - lpflow_lsbuf_lh_isowell_4 at 1.80/1.80
     - gmin (S)
     - LOWLVPWR (pA)
     - VPWR (pA)
   * - A low
     - 1e-12
     - 1.824
     - 26.05
   * - A low
     - 1e-15
     - 0.026
     - 8.073
   * - A high
     - 1e-12
     - 3.365
     - 21.48
   * - A high
     - 1e-15
     - 1.567
     - 3.501

These figures come from the product's deck rendered at each gmin and run on this machine with the working tree of 2026-12-20.

A deck that lacks a state's step or one source's value, or prints a line that does not parse, fails as every deck does.

Fit and proof
-------------

One regression is fitted per cell, state and power rail over the rail voltages, with the method of the other quantities (document Fit, libraries and proof), in pA and on a linear scale. Leave-one-pair-out errors are shares of the proof's bound, the larger of 5% and 50 pA, and ``knoll fit`` prints the worst. ``knoll prove`` solves the operating point of every state at every held-out pair, converts each written leakage_power back to a current with its rail's voltage, and holds it within the larger of 5% and 50 pA of the direct current, compared with its sign.

Every leakage current of the two cells lies below the 50 pA floor (the largest value of ``knoll train`` on this machine with the working tree of 2026-12-20 is 19.5 pA, the level shifter's VPWR with A low at 1.50/1.95), so the bound is that floor everywhere, and the proof alone would pass a table ten times too large. The scale is held by signoff, which solves every state again at every corner and compares within a factor of 1.35 (``signoff run signoff/shifters.toml`` on the same tree gave the level shifter 9.122 pW with A high and 14.58 pW with A low at 1.80/1.80, the library's values to four digits), and by the second method below.

Second method
-------------

tests/test_leakage_method.py writes its own bench of lpflow_inputiso0p_1 at VPWR 1.80 V, with the wells on their rails' sources, steps the inputs into a state at 1 ns, and reads the supply current after 1 ms and 2 ms of transient. The two readings must agree within 0.1%, and the settled current must match the product's operating point within 1% at the states A low, SLEEP low (1.6145 pA) and A high, SLEEP low (4.6925 pA). In its run on this machine (2026-12-20) the two methods differed by 0.00004 and 0.0001 pA. A doubled value misses by 100% and the two states swapped by 191%. One internal node of the first state is held only by leakage and settles with a time constant of about 100 us, so the bench runs for 2 ms.
