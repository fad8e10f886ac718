Attempt on the diffusion bias ceiling
=====================================

Every diffusion of the varactor sits at VVAR, which the replica in the bias block sets
to the replica gate reference plus the source-gate voltage of a varactor half at its C-V
centre. The plan holds every diffusion bias between 0.35 V and VCC - 0.2 V at every
corner. In the CI run of commit fae9624 the vvar bench read VVAR at 1.216 V (tt),
1.165 V (ss_hot), 1.259 V (ss_cold) and 1.243 V (ff_cold). At ss_cold that is 34 mV above
the 1.225 V ceiling, and the same run read tuning_above_centre at 1.38 local band steps
there (limit 0.7).

The attempt below lowered VVAR at every corner and judged it with vvar at tt and
ss_cold and with cv at ss_hot and ss_cold (signoff sim, one bench at one corner, drawn
cells extracted).

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result
   * - 1
     - Replica gate reference 0.74 V at tt instead of 0.80 V (xrreft 11.5 kOhm, xrrefb
       8.6 kOhm). VCOMP lowered by about as much, so that the compensation segment keeps
       its overdrive (comp diode Nx = 1 instead of 4, its sink's emitter resistor
       4 kOhm instead of 10 kOhm).
     - vvar: VVAR 1.165 V and VCOMP 0.740 V at tt, VVAR 1.212 V and VCOMP 0.590 V at
       ss_cold, so the ceiling is met with 13 mV to spare. cv: tuning_above_centre
       0.494 at ss_cold and 0.698 at ss_hot, both below the 0.7 limit, and
       tuning_below_centre 2.30 and 2.12. tune was not run.

The C-V step moves along VTUNE with VVAR, and at ss_cold tuning_above_centre falls by
about 0.019 local band steps for every millivolt. It keeps 0.7 only while VVAR drops by
35 mV or less, which leaves VVAR at 1.224 V or more against the 1.225 V ceiling. The
sg13_lv PMOS needs about 0.49 V of source-gate voltage at its C-V centre at ss_cold, so a
step centred near 0.75 V asks for a diffusion bias near 1.24 V at the 1.425 V supply. The
circuit keeps the 0.80 V reference, and the ceiling stays open at ss_cold.
