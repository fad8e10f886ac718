Attempts on the tail headroom row
=================================

The row tail_vce holds the smallest Vce of the core's tail devices, with the 2 f0 ripple
of the tail node, to 0.3 V at each corner's trimmed code (tune, final transient). The
ripple grows with the amplitude, which is largest at the low codes that the slow corners
trim to.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result
   * - 1
     - VB referred to VSS, a diode on 0.5 kOhm fed 0.8 mA, tail node 0.40 V at rest,
       4.8 mA tail (schematic).
     - tune: 0.369 V (tt), 0.358 V (ss_hot), 0.340 V (ss_cold), 0.356 V (ff_cold).
   * - 2
     - The same bias on the drawn core, varactor and array with their measured wires,
       4.4 mA tail.
     - tune: 0.255 V (tt), 0.225 V (ss_hot), 0.212 V (ss_cold). The drawn tank has a
       higher R_p, so the swing and the ripple at the trimmed codes grew.
   * - 3
     - VB's resistor raised to 0.62 kOhm, 0.095 V more on the tail node.
     - tune in the clean-clone CI run: 0.310 V (tt), 0.271 V (ss_hot), 0.247 V
       (ss_cold). The core's forward-Vbc margin is 0.094 V at ss_cold, so the tail node
       can rise by about 0.05 V more before that row binds.

A capacitor on the tail node would cut the 2 f0 ripple, but it changes the pair's
switching and its collector current peaks, and it was not tried. The row stays open with
its best figure, 0.247 V at ss_cold.

All three attempts above read the tail Vce from tank transients that began with an .ic
imbalance, which left the base bias several nanoseconds from its settled state
(doc/design_notes.rst). With the tank kicked from its operating point, tune at the four
corners on the attempt-3 circuit reads 0.434 V (tt, code 6), 0.439 V (ss_hot, code 2),
0.397 V (ss_cold, code 3) and 0.412 V (ff_cold, code 11), and the row is met; signoff
sim of tune at each corner, extracted cells. The same runs put the forward-Vbc margin at
-0.079 V (ss_hot) and -0.078 V (ss_cold); ITRIM set with the band code (datasheet, table 8b)
brought it to +0.016 and +0.022 V with the tail Vce at 0.449 and 0.401 V.
