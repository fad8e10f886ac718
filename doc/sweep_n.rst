Divider ratio of the core
=========================

1 Design
--------

The cross-coupled npn13G2 pair of ``vco_core`` drives each base from the opposite
collector through C1, with C2 from base to ground. The base swing is the collector swing
divided by n = 1 + C2/C1. The HBT input capacitance adds to C2, which makes the ratio seen
at 24 GHz larger than the drawn n.

The ratio is set to n = 1.5, with cser = 130 fF (C1 = 390 fF, C2 = 195 fF), and the tail
is 4.8 mA at ITRIM code 4. The earlier record chose n = 2 from a sweep on a stand-in bias
(an ideal 8 mA tail and a VB diode). This record replaces it: every point below is vco24
as a whole with its own bias block.

The record was made on the schematic, before the core, the varactor and the band array
were drawn. With the drawn cells, their measured wires and the 103 pH coil, the tail was
set to 4.4 mA to keep the loop gain between 2 (ss_hot) and 5 (ff_cold) at n = 1.5. The
sweep was not run again on the drawn tank.

2 What was run
--------------

``python3 sweeps/sweep_n.py`` (``make sweep-n``) simulates vco24 in the benches' fixture
(``benches/fixture.inc``): the tank inductor and wires, ``varactor``, ``band_bank``, the
buffer and ``div_in`` and ``div16`` with their loads, and the macro's own ``bias`` block
from the 100 uA IREF, with EN and DIVEN high and VTUNE at 0.75 V. n is the subcircuit
parameter of ``vco_core``; cser stays at 130 fF. Each corner runs at the band code that the
``tune`` bench finds for 24.125 GHz at n = 1.5: 9 at tt, 4 at ss_hot, 5 at ss_cold and 14
at ff_cold. The
points are n = 1.5, 1.75, 2 and 2.5, each at ITRIM code 4 (the nominal 4.8 mA) and code 7
(124% of it), at tt, ss_hot, ss_cold and ff_cold: 32 points, at most three ngspice
processes at once, about 12 minutes.

Per point:

- Two AC sweeps of the tank port at the band code, one with the core on and one with VB
  shorted to VSS (core off). The loop gain is -Re(Y_core)/G_L at the core-on resonance,
  with Y_core the difference of the two and G_L the real part of the core-off admittance.
  Q_L = f0 (dB/df) / (2 G_L) comes from the core-off sweep. This loop gain is at the
  corner's own code; the ``steps`` bench takes it at code 8.
- One .noise at the resonance for F, with the core and the whole bias block as the active
  devices and every other element as tank loss (the list of the ``pnoise`` bench).
- One 5 ns transient from a 100 mV kick, 0.5 ps steps. The last nanosecond gives the
  frequency, the fundamental of the differential voltage, the conduction angle (share of
  the period in which a collector current exceeds 10% of its peak), and the core-stress
  figures of ``meas/core_stress.py``, the same code as the ``tune`` and ``osc`` benches.
- vbc_margin_v is Vbe(T) - 0.45 V - peak forward Vbc with Vbe(T) the pair's mean Vbe in
  the window, the figure that the ``core_vbc_margin`` rows judge. vbc_margin_rest_v takes
  Vbe(T) from the VB diode instead (the pair's Vbe at rest), for comparison.
- The Leeson term uses the transient frequency and amplitude, R_p = 1/G_L, Q_L and F at a
  1 MHz offset. The FM and tail terms and HBT flicker noise are left out.

3 Choice of n
-------------

The loop gain that the ``steps`` bench reads at code 8 must stay between 2 at ss_hot and
5 at ff_cold. Its ratio between those corners is about 2.35 whatever n is, so the window
fixes the tail current for each n. What differs between values of n is the amplitude that
this current gives. The pair switches fully in every case, so the amplitude follows the
tail current, while the small-signal loop gain rises as n falls (larger base swing). A
smaller n therefore reaches the same loop gain with less current and less amplitude, and
the amplitude sets the forward Vbc.

The record shows this at equal loop gain. At tt, n = 1.5 at code 4 has a loop gain of
3.274 and a Vbc margin of 0.1225 V, while n = 1.75 at code 7 has 3.225 and
0.05545 V. At ss_cold, the binding corner, n = 1.5 at code 4 gives 3.826 and
0.02283 V, while n = 2 needs code 7 to come near that loop gain (3.255) and its margin is
then -0.001455 V. At n = 2 the steps loop
gain at ss_hot is 1.57 at code 4 of the present bias and about 1.8 at code 7; it would
need about 1.45 times the current, where the ss_cold margin is already below zero at code
7. No current meets both the loop-gain window and the Vbc limit at n = 2. At n = 1.5 and
4.8 mA the steps bench reads 2.12 at ss_hot and 4.95 at ff_cold, and ``tune`` reads a Vbc
margin of 0 or more at every corner's trimmed code.

The price is amplitude: 0.55 to 0.63 V differential at the trimmed codes, against about
0.9 V with the first cut's 8 mA. The Leeson term loses about 2 dB against that design,
and the ``pnoise`` bench reads -95.7 dBc/Hz at ss_hot and tt (bound -90, stretch -95).
"20 GHz High Performance VCO Design Methodology" (Section IV, Fig. 7) reports that phase
noise improves as n rises above 2; the estimate here cannot show that effect, because F
comes from .noise at the operating point. Within the record the Leeson term is best at
n = 1.5 at every corner and current, by 0.3 to 1.4 dB over n = 2.5, because the larger loop
gain keeps the amplitude up.

With n = 1.5 the pair's input capacitance loads the tank through the larger C1, which
lowers the AC resonance of every band code by about 1.9%. The smaller amplitude raises
the transient frequency over the AC resonance by about as much, so ``tune`` trims tt to
code 9 and ss_cold to code 5 as at n = 2 and cser stays at 130 fF. A smaller cser (108 fF,
95 fF) put the AC codes back but moved the trimmed codes one or two up, and left ff_cold
no code to spare.

4 Trimmed codes
---------------

The ``tune`` bench (final transient at the tuning voltage found, code 4 of ITRIM, n = 1.5,
cser = 130 fF) reads the following.

========  ====  =====  ========  =========  ========  ========
Corner    Code  VTUNE  Vbc pk    Vbc        Core Vce  Tail Vce
                (V)    (V)       margin(V)  min (V)   min (V)
========  ====  =====  ========  =========  ========  ========
tt        9     0.845  0.163     0.120      0.687     0.369
ss_hot    4     0.717  0.141     0.064      0.636     0.358
ss_cold   5     0.760  0.316     0.022      0.598     0.340
ff_cold   14    0.794  0.123     0.208      0.770     0.356
========  ====  =====  ========  =========  ========  ========

5 Record
--------

The following table gives the chosen n at code 4 for every corner.

=======  ===  =====  ====  =====  =====  ======  =====  ======  ========  ========  =======  ========  ========
Corner   n    ITRIM  Code  f_osc  Loop   V_d     Cond.  Vbc pk  Margin    Margin    Vce min  Tail Vce  Leeson
                           (GHz)  gain   (V)     (deg)  (V)     mean (V)  rest (V)  (V)      min (V)   (dBc/Hz)
=======  ===  =====  ====  =====  =====  ======  =====  ======  ========  ========  =======  ========  ========
tt       1.5  4      9     23.97  3.274  0.578   195.9  0.1613  0.1225    0.2202    0.6885   0.3692    -98.59
ss_hot   1.5  4      4     24.18  2.5    0.5914  200.8  0.1429  0.06123   0.1595    0.6342   0.3587    -98.85
ss_cold  1.5  4      5     24.11  3.826  0.626   189.7  0.3159  0.02283   0.126     0.5989   0.3399    -99.05
ff_cold  1.5  4      14    24.05  4.233  0.5702  192.6  0.1234  0.208     0.3073    0.7701   0.3563    -98.38
=======  ===  =====  ====  =====  =====  ======  =====  ======  ========  ========  =======  ========  ========

The following table gives every point. ``doc/sweep_n.csv`` holds all columns and
``doc/sweep_n.png`` plots loop gain, amplitude, both Vbc margins, tail Vce and the Leeson
term against n, solid at code 4 and dashed at code 7.

=======  ====  =====  ====  =====  =====  ======  =====  ========  =========  ========  =======  ========  ========
Corner   n     ITRIM  Code  f_osc  Loop   V_d     Cond.  Vbc pk    Margin     Margin    Vce min  Tail Vce  Leeson
                            (GHz)  gain   (V)     (deg)  (V)       mean (V)   rest (V)  (V)      min (V)   (dBc/Hz)
=======  ====  =====  ====  =====  =====  ======  =====  ========  =========  ========  =======  ========  ========
tt       1.5   7      9     23.99  3.789  0.7193  192.4  0.2777    -0.01077   0.1037    0.5823   0.3605    -99.54
tt       1.75  7      9     24.08  3.225  0.7117  198.7  0.2345    0.05545    0.1469    0.6246   0.3533    -99.46
tt       2     7      9     24.13  2.818  0.7031  201.9  0.2017    0.1045     0.1797    0.6565   0.3488    -99.35
tt       2.5   7      9     24.18  2.261  0.6835  213.6  0.1522    0.175      0.2292    0.7049   0.3437    -99.09
tt       1.5   4      9     23.97  3.274  0.578   195.9  0.1613    0.1225     0.2202    0.6885   0.3692    -98.59
tt       1.75  4      9     24.06  2.786  0.5701  202.3  0.1249    0.1774     0.2566    0.724    0.3633    -98.48
tt       2     4      9     24.11  2.433  0.5608  210.1  0.09662   0.2191     0.2849    0.7515   0.3596    -98.34
tt       2.5   4      9     24.16  1.951  0.5382  223.2  0.05221   0.2806     0.3293    0.7948   0.3553    -97.96
ss_hot   1.5   7      4     24.21  2.913  0.7409  195.1  0.2563    -0.06727   0.04576   0.534    0.3416    -99.86
ss_hot   1.75  7      4     24.32  2.493  0.7269  202.8  0.2115    0.002251   0.09069   0.5776   0.3357    -99.71
ss_hot   2     7      4     24.38  2.185  0.7105  210.5  0.1742    0.05635    0.128     0.6137   0.3313    -99.51
ss_hot   2.5   7      4     24.45  1.76   0.6701  227.4  0.1133    0.1404     0.1889    0.6733   0.326     -98.98
ss_hot   1.5   4      4     24.18  2.5    0.5914  200.8  0.1429    0.06123    0.1595    0.6342   0.3587    -98.85
ss_hot   1.75  4      4     24.29  2.138  0.5758  210.3  0.1039    0.1205     0.1986    0.6723   0.354     -98.64
ss_hot   2     4      4     24.35  1.873  0.5568  220.4  0.07037   0.1685     0.2321    0.7049   0.3506    -98.34
ss_hot   2.5   4      4     24.41  1.508  0.5059  244    0.009264  0.2485     0.2932    0.7637   0.3463    -97.5
ss_cold  1.5   7      5     24.12  4.336  0.7755  187.7  0.4393    -0.1193    0.002604  0.4857   0.3325    -100
ss_cold  1.75  7      5     24.21  3.712  0.7686  191.8  0.3965    -0.05146   0.04551   0.5275   0.3265    -99.97
ss_cold  2     7      5     24.27  3.255  0.7606  195.7  0.363     -0.001455  0.07894   0.56     0.3229    -99.87
ss_cold  2.5   7      5     24.33  2.624  0.7436  204.8  0.3131    0.07209    0.1289    0.6087   0.318     -99.66
ss_cold  1.5   4      5     24.11  3.826  0.626   189.7  0.3159    0.02283    0.126     0.5989   0.3399    -99.05
ss_cold  1.75  4      5     24.2   3.274  0.6192  195.4  0.2805    0.07846    0.1615    0.6333   0.3358    -98.97
ss_cold  2     4      5     24.26  2.87   0.6115  199.5  0.2526    0.12       0.1895    0.6605   0.3329    -98.86
ss_cold  2.5   4      5     24.32  2.311  0.5944  211.3  0.2098    0.182      0.2323    0.7021   0.3291    -98.59
ff_cold  1.5   7      14    24.06  4.884  0.7078  189.5  0.2393    0.07356    0.1913    0.6617   0.3519    -99.32
ff_cold  1.75  7      14    24.13  4.146  0.7032  193.9  0.1977    0.1379     0.2329    0.7027   0.344     -99.27
ff_cold  2     7      14    24.17  3.616  0.6981  197.3  0.1675    0.1831     0.2631    0.7325   0.3391    -99.2
ff_cold  2.5   7      14    24.22  2.895  0.687   204.9  0.1243    0.2474     0.3063    0.7751   0.3339    -99.04
ff_cold  1.5   4      14    24.05  4.233  0.5702  192.6  0.1234    0.208      0.3073    0.7701   0.3563    -98.38
ff_cold  1.75  4      14    24.13  3.593  0.5657  196.9  0.08857   0.2612     0.3421    0.8043   0.3495    -98.32
ff_cold  2     4      14    24.17  3.132  0.5606  201.4  0.06315   0.2988     0.3675    0.8293   0.3454    -98.24
ff_cold  2.5   4      14    24.21  2.507  0.5486  211.1  0.02587   0.3531     0.4047    0.8661   0.341     -98.03
=======  ====  =====  ====  =====  =====  ======  =====  ========  =========  ========  =======  ========  ========
