vco24 datasheet
===============

1 Description
-------------

vco24 is a 24 GHz LC VCO hard macro on IHP SG13G2 for industrial and automotive radar in the
24.00 to 24.25 GHz band. A cross-coupled npn13G2 pair drives each base from the opposite
collector through a capacitive divider (C1 from collector to base and C2 from base to VSS, with
n = 1 + C2/C1 = 1.5), so the base bias is set apart from the collectors. The tank is a
centre-tapped 103 pH inductor with a Q of 12, an AC-coupled inversion-mode PMOS varactor tuned
by VTUNE, and a 4-bit binary MIM band bank switched by BAND[3:0]. An rppd-degenerated npn13G2
mirror fed from the 100 uA IREF sets the tail current, which ITRIM[2:0] trims in binary slices.
An emitter-follower buffer with a cascoded pair drives OUTP and OUTN into 100 Ohm differential.
A static CML divide-by-16 drives DIVP and DIVN, which a production tester counts to set the band.

The core, the tank and the bias run from VCC (1.5 V). The buffer and the divider run from VDDO
(2.5 V) and are AC-coupled from the tank. The block diagram below shows the tank cells in the
order in which they are stacked, with the length of tank wire between them.

::

   VCC 1.5 V --+-- ind_tank    103 pH, Q 12, centre tap on VCC
               |      |            15 um of tank wire a side
               |   varactor    PMOS pair on VTUNE and compensation segment on VCOMP, diffusions AC-coupled and biased from VVAR
               |      |            25 um a side
               |   vco_core    Q1, Q2 npn13G2, base dividers C1 and C2          TP, TN
               |      |            58 um (TP) and 54 um (TN)
               |   band_array  15 units and 20 dummies, switched by band_bank from BAND[3:0]
               |
               |   buffer      TP, TN -> followers -> cascoded pair -------------> OUTP, OUTN   (VDDO)
               |   div_in      TP, TN -> followers -> div16, 4 CML toggle stages -> DIVP, DIVN   (VDDO)
   IREF 100 uA --> bias        tail mirror (ITRIM[2:0], EN), VB, VVAR, VCOMP, buffer and divider tails (DIVEN)

The macro holds no synthesised logic. EN, DIVEN, BAND and ITRIM are decoded by transistor
inverters inside the bias block and the band bank, and the band trim runs on the tester
(section 8). There is therefore no OpenROAD flow and no slack row. The real-number model
``model/vco24_model.sv`` and the trim task ``model/trim_band.sv`` are checked by the ``model``
bench, which is the self-checking testbench around the model.

2 Ports
-------

Table 1 lists the pins of the ``vco24`` subcircuit in the order of ``circuits/vco24.sp``.
Control inputs take CMOS levels of the VCC domain. EN and DIVEN enter the bias block through
20 kOhm and 54 fF, which slows their edges to about 1 ns.

*Table 1. Pins*

================  =========  ======  ==============================================================
Pin               Direction  Domain  Function
================  =========  ======  ==============================================================
VCC               supply     VCC     Core, tank centre tap, varactor well, band bank, bias, and the clock bias of div_in and div16
VDDO              supply     VDDO    Buffer, divider input followers and div16
VSS               ground             Common ground
IREF              input      analog  100 uA reference current sunk by the macro, steered to VSS while EN is low
EN                input      VCC     Macro on when high. When low, every current is off and VVAR and VCOMP are held at VCC
VTUNE             input      analog  Varactor gates, 0.3 to 1.2 V from the PLL loop filter. The frequency rises with VTUNE
BAND0 to BAND3    input      VCC     Band code, BAND3 the most significant bit. Bit k switches 2^k bank units. A higher code lowers the frequency
ITRIM0 to ITRIM2  input      VCC     Core tail current in binary slices, set with BAND (table 8b)
DIVEN             input      VCC     Divide-by-16 on when high, with EN high. The divider's input followers stay biased whenever EN is high
OUTP, OUTN        output     VDDO    Buffered tank output into 100 Ohm differential
DIVP, DIVN        output     VDDO    Tank frequency divided by 16, into 100 Ohm differential
================  =========  ======  ==============================================================

3 Operating conditions
----------------------

Table 2 gives the conditions under which the characteristics of section 4 hold.

*Table 2. Operating conditions*

===============  ======  =======  ======  =================
Parameter        Min     Typical  Max     Unit
===============  ======  =======  ======  =================
VCC              1.425   1.5      1.575   V
VDDO             2.375   2.5      2.625   V
Temperature      -40     27       125     C
IREF                     100              uA
VTUNE            0.3     0.75     1.2     V
OUTP, OUTN load          100              Ohm differential
DIVP, DIVN load          100              Ohm differential
===============  ======  =======  ======  =================

VCC is applied before or together with VDDO and removed after or together with it, because
VDDO alone puts more than 1.6 V across the buffer pair.

Every row is judged at the four corners of table 3. The resistor, MIM and HBT models take the
corner's own case.

*Table 3. Corners*

=======  =======  =======  ========  ==========  ====================
Corner   Process  VCC (V)  VDDO (V)  Temp. (C)   Resistors, MIM, HBT
=======  =======  =======  ========  ==========  ====================
tt       tt       1.5      2.5       27          typical
ss_hot   ss       1.425    2.375     125         wcs
ss_cold  ss       1.425    2.375     -40         wcs
ff_cold  ff       1.575    2.625     -40         bcs
=======  =======  =======  ========  ==========  ====================

The testbenches drive EN and DIVEN through sg13g2_buf_1 cells from a VCC-level source, hold
BAND and ITRIM at their levels through 1 kOhm (they do not move inside a run), drive VTUNE through a 1 kOhm loop-filter resistor, and IREF from an ideal 100 uA source
outside the macro. The crossings of these ranges (slow and cold, fast and hot at low supply,
passives against transistors) were run once outside CI, and section 10 gives what they showed.

4 Electrical characteristics
----------------------------

The tables below are generated by ``make datasheet`` (``doc/datasheet.py``) from the
clean-clone CI run of commit 7318fe2 on 2026-12-25, which ran ``signoff run
signoff/vco24.toml`` at the four corners of table 3, with mismatch at tt where a row has samples.
In that run the core, the varactor and the band array are their extracted layouts (capacitance
only) and every other block is its schematic, as the Source column states. The model rows come
from the ``model`` bench of the same run. signoff's own table labels every row as schematic,
because it takes the figures of command benches as printed. Each corner column gives the row's
figure at that corner, and the mismatch column the worst sample, the one nearest to or furthest
beyond a limit. The run ended SIGNOFF OPEN, with mos_stress open (section 10).

.. include:: datasheet_characteristics.rst

5 Phase-noise budget
--------------------

The phase noise is an estimate, because ngspice has no periodic noise analysis. The ``pnoise``
bench places the oscillator within 0.1% of 24.125 GHz by transients, between 0.3 and 1.2 V, at
the code that the scaled AC resonances give at 0.75 V. Where that code falls short at 0.3 or
1.2 V, the search moves on to the next code. The bench fails if no code is placed within ten
transients. It then sums three terms at 1 MHz offset:

- the Leeson term, with the noise factor F from .noise at the operating point, the loaded Q from
  the tank admittance with the core off, the load resistance and the simulated amplitude,
- the FM term, from one .noise run whose output is the tank's frequency deviation. Noiseless
  sources outside the macro weight VTUNE by the large-signal tuning slope (the placed transient
  and one 25 mV away at the same code), VCOMP by the compensation segment's slope and each
  diffusion by half the slope against VVAR. The last two come from transients at the placed
  point with VCOMP or VVAR held 25 mV above its operating point. The term holds the noise of
  the VVAR and VCOMP filters, the diffusion resistors and the 1 kOhm VTUNE source,
- the tail term, from the tail noise near 2 f0, which the switching pair mixes down to the
  carrier.

F is the tank noise over the .noise of every element outside the core and the bias block,
loads included, and not over 4kT/R_p. The Leeson term therefore leaves out the noise that the
buffer and divider inputs, the band switches and the varactor add beyond the thermal noise of
R_p.

Flicker noise of the HBTs and MOS devices is left out. Table 4 gives the terms at each corner
from the CI run of commit 7318fe2 (``spec/pnoise/<corner>/command.log``). K VCOMP is the
slope against VCOMP, from the held transient.

*Table 4. Phase-noise terms at 1 MHz offset*

=======  ====  =====  ======  =========  =====  =====  =====  =======  =======  ========  ========  ========  ========
Corner   Code  VTUNE  f       Amplitude  Q_L    R_p    F      Kvco     K VCOMP  Leeson    FM        Tail      Sum
               (V)    (GHz)   diff. (V)         (Ohm)  (dB)   (MHz/V)  (MHz/V)  (dBc/Hz)  (dBc/Hz)  (dBc/Hz)  (dBc/Hz)
=======  ====  =====  ======  =========  =====  =====  =====  =======  =======  ========  ========  ========  ========
tt       7     0.705  24.111  0.619      10.10  200.1  8.53   1553     912      -100.6    -99.2     -101.7    -95.6
ss_hot   4     0.905  24.144  0.537      10.21  207.2  7.14   842      856      -99.4     -99.7     -100.7    -95.2
ss_cold  3     0.684  24.103  0.571      10.81  215.4  9.12   1709     859      -100.6    -100.2    -101.4    -95.9
ff_cold  11    0.661  24.117  0.605      9.88   193.8  9.70   1499     925      -100.2    -101.0    -101.9    -96.2
=======  ====  =====  ======  =========  =====  =====  =====  =======  =======  ========  ========  ========  ========

ss_hot is placed at code 4, one code above the code that the trim sets there (table 5), where
table 6a gives about twice the slope.

The worst sum is -95.2 dBc/Hz at ss_hot, 5.2 dB inside the specification's -90 dBc/Hz. The
stretch goal of -95 dBc/Hz is not shown to be met. The FM term now holds VCOMP and the
diffusions as well as VTUNE. VCOMP's own noise through the segment gives -111.4 to -114.6 dBc/Hz
of it. The larger varactor raised the slope at the placed point from about 1.25 GHz/V to 1.5 to
1.7 GHz/V at tt, ss_cold and ff_cold, and the FM term at tt rose from -102.7 to -99.2 dBc/Hz.
That costs about 1.1 dB of the sum at tt, which moved from -96.7 dBc/Hz in the run of commit
b85a127 (AC placement, VTUNE alone in the FM term) to -95.6 dBc/Hz.

.. figure:: datasheet_phase_noise.png

   Figure 1. Phase-noise terms and their sum at each corner, Leeson estimate from .noise with
   flicker noise left out (``pnoise`` bench, extracted core, varactor and array with every other
   block as its schematic, CI run of commit 7318fe2).

6 Band plan and tuning
----------------------

BAND[3:0] is a binary code. Bit k switches 2^k of the 15 MIM units of the band array across the
tank, and the frequency falls as the code rises. The units sit in a 3 x 5 common-centroid array
with bit 0 in the centre, inside a ring of 20 dummies.

Table 5 gives the band at each corner from the CI run of commit 7318fe2. The code-0 and
code-15 frequencies and the mean step are the small-signal resonance of the ``steps`` bench at
0.75 V, which lies below the oscillation frequency, each code at its ITRIM (table 8b). At tt,
code 7 resonates at 23.379 GHz in AC and oscillates at 24.125 GHz at 0.714 V. The local step
and the tuning on each side of 0.75 V, in local steps, come from the ``cv`` bench at the centre
code. The trimmed code, its VTUNE and the spare codes come from the ``tune`` bench, which
searches the code by transients and then tunes to 24.125 GHz. Spare codes are the smaller count
of codes left below and above the trimmed code.

*Table 5. Band plan*

=======  ======  =======  =========  ==========  =======  =======  =====  ======  ======
Corner   Code 0  Code 15  Mean step  Local step  Trimmed  VTUNE    Spare  Below   Above
         (GHz)   (GHz)    (%)        (%)         code     (V)      codes  0.75 V  0.75 V
=======  ======  =======  =========  ==========  =======  =======  =====  ======  ======
tt       24.946  21.964   0.857      0.810       7        0.714    7      1.41    1.93
ss_hot   24.406  21.318   0.912      0.862       3        0.717    3      1.60    1.30
ss_cold  24.043  21.036   0.900      0.851       3        0.697    3      1.50    1.39
ff_cold  25.560  22.734   0.788      0.744       12       0.785    3      1.11    2.83
=======  ======  =======  =========  ==========  =======  =======  =====  ======  ======

The band is trimmed once, at 27 C. Table 6 gives the tuning range from 0.3 to 1.2 V at the code
trimmed at 27 C, with the part at -40 C and at 125 C (``tune``, divider on, same run). The
margin is the amount by which that range spans 24.00 to 24.25 GHz at the worse temperature.
Because ss_hot and ss_cold share their process and supplies and trim the same code at 27 C,
their hold runs are the same.

*Table 6. Tuning range at the code trimmed at 27 C*

=======  ====  =================  =================  ===========
Corner   Code  -40 C (GHz)        125 C (GHz)        Margin
                                                     (MHz)
=======  ====  =================  =================  ===========
tt       7     23.801 to 24.516   23.828 to 24.523   +172.4
ss_hot   3     23.818 to 24.532   23.781 to 24.474   +182.0
ss_cold  3     23.818 to 24.532   23.781 to 24.474   +182.0
ff_cold  12    23.774 to 24.484   23.848 to 24.548   +151.8
=======  ====  =================  =================  ===========

The compensation segment holds the range within about 75 MHz over temperature at every corner.
Table 6 keeps VCC at the supply used for the trim. A change of VCC after the trim moves VCOMP,
which is VCC less a Vbe, and takes part of the margin. That case is not in the table. The band
ends carry the 0.15% offset of section 10, so the margin at the lower band edge is about 36 MHz
smaller than listed. At ss, 24.125 GHz lies near the midpoint of codes 3 and 4 at 0.75 V, so
without that offset the trim keeps code 4. Its margin is set by the upper band edge at 125 C,
is much smaller than the ss rows show, and is not in the table.

The tuning is steep near 0.75 V and flat towards both ends, because the PMOS varactors are
biased below VCC and their C-V step cannot be spread over 0.3 to 1.2 V. Table 6a gives the
large-signal slope at the trimmed code from two transients 50 mV apart at each voltage
(``tune``, same run). No row bounds it, and a PLL that locks near either end of the range
sees a loop gain several times lower than near the centre.

*Table 6a. Large-signal tuning slope at the trimmed code*

=======  ====  =========  =========  =========
Corner   Code  0.4 V      0.75 V     1.1 V
               (MHz/V)    (MHz/V)    (MHz/V)
=======  ====  =========  =========  =========
tt       7     232        1541       189
ss_hot   3     318        1570       115
ss_cold  3     204        1666       73
ff_cold  12    129        1693       202
=======  ====  =========  =========  =========

Figure 2 plots the tank frequency against VTUNE from the model, which the ``model`` bench fits
to the transistors at every corner, and not from the transistors themselves. It is drawn from
the bench's curves (``spec/model/<corner>/model_curves.txt``) of the same run, whose varactor
term is the large-signal C-V fitted to five transients at code 8 (section 8). Figure 3 plots the
model at tt at the code that the trim task finds on it at 27 C, at -40, 27 and 125 C
(``spec/model/tt/model_held.txt``).

.. figure:: datasheet_tuning.png

   Figure 2. Tank frequency against VTUNE on the model, every band code at tt and codes 0 and 15
   at every corner, with the 24.00 to 24.25 GHz band shaded.

.. figure:: datasheet_temperature.png

   Figure 3. Tank frequency against VTUNE on the model at tt at code 7, trimmed at 27 C, at -40,
   27 and 125 C, with the band shaded and the range outside 0.3 to 1.2 V greyed.

7 Start-up and settling
-----------------------

The ``osc`` bench starts the whole circuit with EN low, raises EN at 1 ns through a standard-cell
buffer, and lets the core start from seeded tank noise at code 8 and 0.75 V. Its t90 is the time
from the EN edge until the differential tank amplitude reaches 90% of its final value. VVAR then
settles through its 800 kOhm and 8 pF filter, which keeps the VVAR noise low at 1 MHz. The
``vvar`` bench gives the time from EN until VVAR holds the tank within 1 MHz of its final
frequency, taken with the AC tuning slope, and the tank frequency moved by turning the divider
off at the settled operating point. The ``divrange`` bench gives the divider's free-running
frequency with no input, referred to its input (16 times the DIVP frequency).

Table 7 gives these figures at each corner from the CI run of commit 7318fe2. The settling
time holds VVAR and VCOMP together.

*Table 7. Start-up, VVAR settling, DIVEN pull and free-running divider*

=======  ======  ========  =====  =====  =================  ===========  ===============
Corner   t90     VVAR      VVAR   VCOMP  DIVEN pull,        DIVEN pull   Free-running
         (ns)    settling  (V)    (V)    off less on (MHz)  (local       divider (GHz)
                 (us)                                       steps)
=======  ======  ========  =====  =====  =================  ===========  ===============
tt       9.60    61.2      1.216  0.798  +0.13              0.0007       28.75
ss_hot   11.93   71.2      1.165  0.842  +1.33              0.0068       21.84
ss_cold  11.74   65.6      1.259  0.635  -0.02              0.0001       25.96
ff_cold  7.96    49.3      1.243  0.795  -0.17              0.0009       37.27
=======  ======  ========  =====  =====  =================  ===========  ===============

Start-up takes 11.93 ns at the worst corner (ss_hot), against the specification's 20 ns. VVAR
and VCOMP take up to 71.2 us (ss_hot), and the trim waits 100 us because a frequency counted
earlier is not the settled one. DIVEN moves the tank by 0.0068 local step at most, and a code
trimmed with the divider on holds with it off. The free-running divider lies between 21.84 GHz
(ss_hot) and 37.27 GHz (ff_cold) referred to its input, which overlaps the tank's range. A part
whose tank does not oscillate therefore still gives a plausible DIVP count, which the trim must
detect (section 8).

.. figure:: datasheet_startup.png

   Figure 4. Differential tank voltage after EN at tt, with the EN edge and t90 marked (``osc``
   bench, ``spec/osc/tt/osc.raw``, extracted core, varactor and array with every other block as
   its schematic, CI run of commit 7318fe2).

8 Trim procedure
----------------

The band is set once, at 27 C, by a production tester that counts DIVP. The procedure below is
the SystemVerilog task ``model/trim_band.sv``. It runs on the model ``model/vco24_model.sv``,
which the ``model`` bench fits to the transistors at every corner, and the trim_landing row of
section 4 judges where it lands.

1. Apply the supplies and IREF (100 uA), set VTUNE to 0.75 V, BAND to code 0 and ITRIM to that
   code's value in table 8b, and drive DIVEN and then EN high.
2. Wait at least 100 us. This is the limit of the vvar_settling row, which VVAR and VCOMP
   together meet with 71.2 us at ss_hot in the CI run of commit 7318fe2.
3. Search BAND from the most significant bit down. For each bit, set it and ITRIM to the new
   code's value in table 8b, wait 100 ns and count
   the rising edges of DIVP over a 10 us gate. One count is 16 tank cycles in 10 us, or 1.6 MHz
   of tank frequency, and 24.125 GHz gives 15 078.125 counts. Keep the bit when the count is
   above 15 078, because the frequency is then still above 24.125 GHz, and clear it otherwise.
4. Count at the landed code and at the next code up (the next code down when the search lands
   on code 15), and keep whichever of the two lies nearer to 15 078.125 counts.
5. Refuse the part when the count falls by less than 60 MHz or by more than 600 MHz (37.5 to
   375 counts) from the lower code to the higher one, or when 24.125 GHz lies more than half
   that step from both codes.

Table 8b gives the ITRIM that goes with each band code, in the trim and in use; the part keeps
the pair found by the trim. The swing of the tank grows towards the low codes, where the fewest
bank switches are on. At ITRIM 4 the swing at the slow corners' trimmed codes takes the core's
forward Vbc past Vbe(T) - 0.45 V, and one ITRIM step (8% of the tail current) less every two or
three codes down holds the swing, the forward Vbc and the loop gain near their values at code 8.
Every bench runs each code at its ITRIM (``ITRIM_OF_CODE`` in ``benches/tank.py``).

*Table 8b. ITRIM with the band code*

==========  =====
BAND        ITRIM
==========  =====
0 and 1     1
2 and 3     2
4 to 6      3
7 to 15     4
==========  =====

One local step is 0.74 to 0.86% of the frequency (table 5), about 112 to 130 counts, which lies
well inside the window of step 5. The check is needed because a tank that does not oscillate
leaves the divider free-running (table 7), and that count does not follow BAND. The spare_codes
row keeps the trimmed code at least 2 codes from either end in the same run. The part then runs
at the trimmed code over the whole temperature range, and table 6 shows where the range at
125 C falls short.

Table 8a gives the model's agreement with the transistors and the trim on it at each corner,
from the ``model`` bench of the CI run of commit 7318fe2. The frequency error is the largest
over the 16 codes at 0.75 V against transients of 1.5 ns, each kicked from its operating point
and run at its code's ITRIM (table 8b). The bit errors are the
fitted bank weights against 2^k times bit 0's; they take in the change of ITRIM between the codes
that the fit uses, which puts them near +1.5% in place of about -0.25% at one ITRIM. The t90 estimate is the bias start time from a
run of the bias block with the core, plus the growth from thermal noise at the AC net
conductance, and reads 3 to 5 ns below the osc bench's t90 of table 7.

*Table 8a. Model fit and trim*

=======  =========  =======  ======  ==================  ================  ========  =========
Corner   Frequency  Trimmed  Trim    Bit 1 to 3 error    Ratio, code 0     t90       Loop gain
         error (%)  code     error   (%)                 to code 15        estimate
                             (step)                                        (ns)
=======  =========  =======  ======  ==================  ================  ========  =========
tt       0.231      7        0.008   1.17, 1.58, 1.19    1.0346 to 1.0270  6.04      3.30
ss_hot   0.253      3        0.079   1.08, 1.44, 1.12    1.0212 to 1.0141  8.62      2.07
ss_cold  0.232      3        0.243   1.19, 1.56, 1.17    1.0386 to 1.0286  7.27      3.39
ff_cold  0.222      12       0.395   1.22, 1.67, 1.23    1.0433 to 1.0344  4.59      4.74
=======  =========  =======  ======  ==================  ================  ========  =========

The error is taken against the transients of section 10, so the model shares their 0.15%
offset against a converged time step.

The varactor term of the model is the AC C-V step, a tanh of the AC width, averaged over one
cycle of the tank's swing, each phase weighted as the fundamental of the charge weighs it. Its
swing, its centre and the peak of the sweep are fitted to transients at code 8 at 0.3, 0.5,
0.75, 1.0 and 1.2 V at the corner's temperature. Each transient frequency is taken back to the
capacitance that resonates at it over the large-signal ratio of code 8. The peak follows the
model's amplitude, which is quadratic in code through codes 0, 8 and 15 at ITRIM 4, scales with
ITRIM and follows code 8's amplitude over temperature. Away from the corner's temperature the
swing scales and the centre moves as those of the AC fits at -40, 27 and 125 C do. The
large-signal ratio is a line in code through codes 0 and 15 at the corner's temperature, and
away from it the line scales as the ratio at code 8 does, from a transient at 0.75 V against
the AC fit at each of -40, 27 and 125 C. The model_tuning row judges the model at code 8 at
0.45 and 0.9 V, two transients that the fit does not take. The model_slope row compares the
slope from 0.725 to 0.775 V at the code that the trim finds on the model with that of two
transients at the same code and voltages.

Table 8c gives these figures from the ``model`` bench of the CI run of commit 7318fe2.

*Table 8c. Model tuning against the transistors*

=======  ==========  =======  ==================  ======  ======  =======
Corner   Tuning      Code     Slope at 0.75 V,    Slope   Fitted  Fitted
         error (%)            transistors and     error   centre  peak
                              model (GHz/V)       (%)     (V)     (V)
=======  ==========  =======  ==================  ======  ======  =======
tt       0.222       7        1.538, 1.510        1.85    0.742   0.251
ss_hot   0.265       3        1.563, 1.488        4.80    0.714   0.202
ss_cold  0.216       3        1.658, 1.587        4.26    0.724   0.241
ff_cold  0.210       12       1.697, 1.644        3.11    0.776   0.288
=======  ==========  =======  ==================  ======  ======  =======

The tuning error at 0.45 and 0.9 V is close to the model's error at 0.75 V at code 8, which
comes from the large-signal ratio taken linear in code. The model's slope lies 2 to 5% below
the transistors' at every corner, within the 15% of the model_slope row.

Table 8d gives the model's tuning range from 0.3 to 1.2 V at the code that the trim task finds
on it at 27 C, with the model at -40 C and at 125 C, the margin as table 6 defines it, and the
drift of f(0.75 V) at that code from 27 C, from the same run.

*Table 8d. Tuning range on the model at the code trimmed on it at 27 C*

=======  ====  =================  =================  ===========  ===============
Corner   Code  -40 C (GHz)        125 C (GHz)        Margin       Drift at 0.75 V,
                                                     (MHz)        -40 and 125 C
                                                                  (MHz)
=======  ====  =================  =================  ===========  ===============
tt       7     23.772 to 24.465   23.783 to 24.505   +215.1       -4.6, +31.0
ss_hot   3     23.808 to 24.470   23.761 to 24.441   +191.1       -2.6, -48.8
ss_cold  3     23.801 to 24.502   23.782 to 24.506   +198.9       -38.6, -15.2
ff_cold  12    23.742 to 24.460   23.755 to 24.507   +209.5       -31.9, +9.8
=======  ====  =================  =================  ===========  ===============

Against the transistors of table 6 the model's band ends lie within 93 MHz (ff_cold, 125 C,
0.3 V) and its margin within 58 MHz at every corner (ff_cold), so the margin on the model is
a rough guide and does not stand in for band_hold. At tt the model's f(0.75 V) moves by -4.6
and +31.0 MHz from 27 C to -40 and 125 C, inside the plan's 40 MHz.

The trim lands on the same code as the transistor search of ``tune`` at every corner (table 5).
A part built with bit 2 of three units (the planted fault bank_bit_short_unit) moves the bit-2
error by about -25%; the bank_bit_weight row then reads 22.8 to 23.1% at the four corners and
catches it.

9 Layout
--------

Three cells are drawn by ``layout/draw_core.py`` with the PDK's PCells: ``vco_core``,
``varactor`` and ``band_array``. They are stacked as inductor, varactor (placed flipped, its
coupling MIMs towards the core), core and band array, with the TP and TN buses running through
each cell to the next. The inductor is not drawn. The bit drivers and hold divider of band_bank,
the bias block, the buffer and the divider are schematics only, and there is no layout of the
macro as a whole.

Table 8 gives each drawn cell from its own configuration (``signoff/vco_core.toml``,
``signoff/varactor.toml`` and ``signoff/band_array.toml``) in the CI run of commit 7318fe2,
with the size of the cell's bounding box in the GDS of that run and the sum of the extracted
wiring capacitances. Each cell passed the kit's KLayout DRC deck with no violation and LVS with
every device and port matched, and was extracted for capacitance only. ``make layout`` finds
every via cut of each cell inside both its metals (``layout/check_cuts.py``), which the deck's
enclosure rules do not judge for a cut that lies wholly outside a metal.
The planted fault that wires a bank unit to the neighbouring bit was caught by LVS of
band_array.

*Table 8. Drawn cells*

==========  ================  ==========  ========  ===================  ========================================
Cell        Size (um)         Area (um2)  Wiring    LVS                  Own row
                                          C (fF)
==========  ================  ==========  ========  ===================  ========================================
vco_core    62.06 x 55.50     3444        76.7      10 devices, 5 ports  negative_conductance 18.38 mS at ss_hot (min 12 mS)
varactor    98.38 x 28.50     2804        85.5      12 devices, 7 ports  c_ratio 1.383 at ss_cold (min 1.37)
band_array  123.06 x 139.53   17171       1482      155 devices,         step_ratio_min 0.973 at ff_cold (min 0.9)
                                                    11 ports
==========  ================  ==========  ========  ===================  ========================================

Table 9 gives the pins as ``layout/draw_core.py`` labels them, in um from each cell's origin,
read from the GDS of the same run.
B1 and B2 in the core and SP and SN in the varactor are labelled too, as inner nets for probing.

*Table 9. Pin labels*

==========  ============  =========  ===============================  ======
Cell        Pin           Layer      x (um)                           y (um)
==========  ============  =========  ===============================  ======
vco_core    TP            TopMetal2  -11.75                           23.50
vco_core    TN            TopMetal2  11.75                            23.50
vco_core    TAIL          Metal3     0.00                             -31.00
vco_core    VB            Metal2     4.50                             -31.00
vco_core    VSS           Metal1     -30.50                           -30.00
varactor    TP            TopMetal2  -29.76                           14.00
varactor    TN            TopMetal2  29.76                            14.00
varactor    VTUNE         Metal3     0.00                             -13.50
varactor    VVAR          Metal2     2.00                             -13.50
varactor    VCOMP         Metal2     -2.00                            -13.50
varactor    VCC           Metal1     0.00                             8.00
varactor    VSS           Metal1     -48.66                           -12.50
band_array  TP            TopMetal2  48.00                            133.50
band_array  TN            TopMetal2  64.00                            133.50
band_array  G0 to G3      Metal3     -1.00 to -2.80, 0.60 apart       -1.50
band_array  S0 to S3      Metal3     -3.40 to -5.20, 0.60 apart       -1.50
band_array  VSS           Metal1     -8.50                            -4.50
==========  ============  =========  ===============================  ======

.. figure:: layout_vco_core.png
   :width: 45%

   Figure 5. vco_core (``make layout-png``).

.. figure:: layout_varactor.png
   :width: 45%

   Figure 6. varactor (``make layout-png``).

.. figure:: layout_band_array.png
   :width: 45%

   Figure 7. band_array (``make layout-png``).

10 What is not covered
----------------------

The following parts of the behaviour are not simulated or not met.

- Flicker noise is left out of the phase-noise estimate, which is a Leeson estimate from .noise
  at the operating point and not a simulated spectrum.
- The inductor is the lumped ``ind_tank`` model (103 pH, Q 12 at 24.125 GHz) with no layout, and
  the tank wires between the drawn cells are estimates of 0.5 pH/um and 5 mOhm/um. The drawn
  cells are extracted for capacitance only, and no inductance or resistance of their wiring
  enters the benches.
- Every block other than the three drawn cells is its schematic, with estimated wire loads.
- ITRIM runs with the band code as table 8b gives it. Other pairs of BAND and ITRIM are
  simulated only by the ``itrim`` bench (DC tail current).
- CI runs mismatch at tt only. The outer corners were run outside CI on 2026-12-23 on the
  circuits as committed then (``make mismatch``, ``doc/mismatch.rst``). band_step_min and band_step_max
  were met over 30 steps samples at ss_hot (ratios 0.820 to 1.326), hd2_rejection over 20 out
  samples at ss_hot and at ff_cold (31.4 dB at the worst, ff_cold), and the divider rows over
  20 divrange samples at ss_cold (ratio 15.995 to 16.005). steps at ff_cold lost the operating point in
  17 of 30 samples, which were not judged. The bench now goes on in halves where it loses the
  point, and a rerun stopped after 6 samples gave every figure (band steps 0.833 to 1.322).
  The other 24 samples have not been run again, and the item is listed in ``signoff/pending``.
- The crossing record (``make crossings``, ``doc/crossings.rst``, 2026-12-23, circuits
  as committed then) met every row but two. core_vbc_margin_osc reads -0.013 V at x_fast_hot_low (ff
  devices, 1.425 V, 125 C, bcs passives, osc at code 8 and ITRIM 4), and mos_stress misses
  there (-4.2 mV) as at every corner.
- The model's drift with temperature comes from the AC fits and from transients at code 8 at
  -40, 27 and 125 C, which scale the large-signal ratio's line in code. Its hold margin (table
  8d) lies within 58 MHz of the transistors' at every corner, and does not stand in
  for band_hold.
- VVAR sits at 1.259 V at ss_cold, 34 mV above the VCC - 0.2 V ceiling that the plan sets for
  a diffusion bias. A gate reference low enough for the ceiling took tuning_above_centre below
  its 0.7 step at ss_cold and ss_hot (``doc/attempts/diffusion_bias.rst``), so the circuit
  keeps the higher VVAR and the item is listed in ``signoff/pending``.
- The transients use gear at a 0.5 ps step, which reads the tank about 0.15% below a 0.25 ps
  step (the model bench's code-8 deck at tt run alone in ngspice, extracted cells). Every
  transient frequency of sections 4 to 8 carries that offset.

Table 10 gives the row that stays open in ``signoff/pending``, with its figures from the CI run
of commit 7318fe2. band_hold is met at the supply of the trim (table 6), with 151 MHz or more
at the codes listed there and much less at ss where the trim keeps code 4 (section 6), and
model_slope with 4.8% at the worst (table 8c). The three recorded attempts on mos_stress are in
``doc/attempts/mos_stress.rst``.

*Table 10. Open rows*

===============  =================================================  ==========================================================
Row              Figure (limit)                                     Reason
===============  =================================================  ==========================================================
mos_stress       -4.6 mV at tt, -3.6 mV at ss_hot, -4.5 mV at       the tail reference mirror's node tail_base is kicked below VSS when its clamp lets go, and the EN, DIVEN and master-gate edges leave a millivolt or more past a rail on other rail-held nodes
                 ss_cold, -5.1 mV at ff_cold (min 0 V)
===============  =================================================  ==========================================================
