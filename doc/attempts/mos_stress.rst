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

Attempts on the circuit with the compensation segment
-----------------------------------------------------

The circuit with the varactor's compensation segment read -5.6 mV at tt, -4.0 mV at
ss_hot, -5.8 mV at ss_cold and -6.2 mV at ff_cold in the CI run of commit fae9624. A run
of ``signoff sim signoff/vco24.toml osc --corner tt`` on it (build/st_base_tt) gave
-5.63 mV. Every figure below comes from such an osc run, with the core, varactor and
array extracted and every other block as its schematic. The worst pairs of that run, read
from its raw file, were these:

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Node
     - Excess
     - When
   * - G3 above VCC (bit-3 gate line)
     - 5.6 mV
     - Steady, from 11 ns. The line sits 1.5 mV above VCC while the switch channels
       still settle towards LOW, and carries 7.8 mV peak to peak of 2 f0 ripple.
   * - tail_base below VSS
     - 4.6 mV
     - 5.0 ns, as the tail reference clamp lets go.
   * - enable_int above VCC
     - 4.1 mV
     - 19.7 ns, the DIVEN edge.
   * - NBUF below VSS
     - 4.0 mV
     - 5.0 ns, the master gate's fall through the mirror PMOS while the clamp is half
       off (5.7 mV at 6.4 ns at ss_cold).
   * - HTOP below VSS
     - 3.4 mV
     - 2.5 ns, ENB's fall through XMHS (4.6 mV at ss_cold).
   * - BITB of bit 3 below VSS
     - 1.8 mV
     - Steady, the gate line's ripple through XMP2 and XMN2.

Three attempts were made in the band bank and in the rail part of the bias block. The
core tail and the control logic were left as they were.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result
   * - 1
     - The bit drivers' output stage runs between GATELOW and GATEHIGH, rails about 1%
       of VCC inside the supplies from a 100 kOhm rppd chain (1 kOhm at each end, 1 pF
       on each rail, 15 uA). The chain opens while EN is low through a PMOS and an NMOS
       in series, so that neither switch has a side at a rail when its gate moves. An
       NMOS clamp on ENB holds HTOP at VSS until XMHS has taken over. The switch loses
       about 13 mV (1.6%) of its gate overdrive, and its capacitors are unchanged.
     - tt -4.57 mV (build/st_a1_tt), ff_cold -5.11 mV (build/st_a1_ff_cold), both at
       xbias.xmtfix, tail_base 4.6 and 5.1 mV below VSS at 5.1 and 3.9 ns. G3 now
       peaks 6.6 mV below VCC at tt. The bank's worst pair is BITB of bit 3, 1.8 mV
       below VSS at tt and 2.1 mV at ff_cold. ss_hot and ss_cold were not run.
   * - 2
     - On the circuit of attempt 1, the rail clamps on NBUF, NDIVIN and NDIV 30 um
       instead of 10 um, and the hold caps 0.22 pF instead of 0.11 pF, so that the
       clamps stay fully on while the master gate falls.
     - tt -4.56 mV (build/st_a2_tt), worst xbias.xmtfix as before. NBUF fell to 1.1 mV
       below VSS. The clamp gates added to the hold caps, so the rails let go only
       at about 11 ns. NDIVIN reached 0.86 V at 13.5 ns, power read 71.5 mW against
       82.8 mW and drift 22.7 MHz against 3.1 MHz in the 13 to 18 ns window. The rows
       held, but the rails start later, so the change was dropped. ss_cold was not run.
   * - 3
     - On the circuit of attempt 1, the bit drivers' input inverters also run between
       GATELOW and GATEHIGH. ENB carries 0.4 pF instead of 0.1 pF with XMEN 2 um, and
       the HTOP clamp is 2 um. The rail clamps on NBUF, NDIVIN and NDIV are 20 um, with
       hold caps of 54 fF and 85 fF, so that the release time stays that of the
       circuit before.
     - tt -4.57 mV (build/st_a3_tt) and ss_cold -4.52 mV (build/st_a3_ss_cold), both at
       xbias.xmtfix, tail_base below VSS at 5.1 and 6.5 ns. NBUF falls 2.4 mV below
       VSS at tt and 4.0 mV at ss_cold, ENB rises 1.3 and 1.5 mV above VCC, and the
       bank has no other pair past a rail. ss_hot and ff_cold were not run.

Every other osc row stayed met in each run (function, startup, vce_peak, power,
collector_current, core_vbc_margin_osc, core_vce_osc and tail_vce_osc). Attempt 3, with
the bank of attempt 1, is kept. Its gate rails take the 2 f0 ripple of the switch gates
off the row, and the rail clamps halve the NBUF kick without a later release.

The row stays missed at each corner that was run. Its worst device moved from the bank to
the tail reference mirror, whose node tail_base is kicked below VSS when its clamp lets go,
and the DIVEN edge kicks enable_int 4 mV above VCC. Both lie outside the bank and the rails.
Past them, the ENB inverter's input edge, the master gate's fall onto NBUF and the edge of
the standard-cell buffer on ENS each leave a millivolt or more past a rail. A clamp or a
capacitor divides such a kick but never removes it, so a node held at a rail and touched by
an edge keeps a device a little above VCC. Only a node held inside the rails, as the gate
lines now are, clears the row. The best figures are -4.57 mV at tt, -4.52 mV at ss_cold
and -5.11 mV at ff_cold (attempt 1), with ss_hot not run on the present circuit.
