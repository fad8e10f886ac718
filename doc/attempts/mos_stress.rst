Attempts on the thin-oxide stress row
=====================================

The row mos_stress holds the largest voltage between any two terminals of any sg13_lv
device, over the whole osc run, to the corner's VCC. The first circuit reached 1.584 V at
tt and 1.660 V at ff_cold. Three attempts were made, each judged by a 4 ns transient of the
whole circuit over the EN and DIVEN edges (schematic, a deck outside the project's
benches) and by osc.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result
   * - 1
     - VVAR fast path removed, PMOS varactor with its gates on VTUNE, EN and DIVEN into
       the bias block and the bank through 20 kOhm and 54 fF, 0.1 pF on the control nets,
       0.43 pF on NBUF, NDIVIN and NDIV.
     - Edge transient: 1.536 V at tt, down from 1.589 V (bank HOLD switch, then rail
       mirrors).
   * - 2
     - On bank switches biased at LOW (0.12 V) instead of VSS, 0.2 pF on each bank gate
       line, rail clamps of 10 um released 2 ns after EN, 0.5 pF on enable_bar and
       enable_int, 0.1 pF on the VVAR reference.
     - Edge transient: 1.504 V at tt and 1.581 V at ff_cold (6 mV over VCC, the tail
       reference node pulled below VSS as the master gate falls).
   * - 3
     - The same circuit with the tail node raised and the drawn cells extracted (osc at
       tt).
     - osc: mos_stress_v 1.5063 V at tt, margin -6.3 mV, at the bit-3 driver NMOS of the
       bank, whose gate line at VCC carries the 2 f0 ripple that the eight switch gates
       pick up from the tank.

A node that sits at a rail through a small driver carries a few millivolts of ripple or
edge kick, and a device from it to the other rail then sees VCC plus that ripple. More
capacitance divides the ripple but never removes it. The row stays open with its best
figure, -6.3 mV at tt.
