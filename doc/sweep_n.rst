Divider ratio of the core
=========================

1 Design
--------

The cross-coupled npn13G2 pair of ``vco_core`` drives each base from the opposite
collector through C1, with C2 from base to ground. The base swing is the collector swing
divided by n = 1 + C2/C1. The series value of C1 and C2 is held at 130 fF while n changes,
so the tank load and the frequency move little across the sweep. The HBT input
capacitance adds to C2, which makes the ratio seen at 24 GHz larger than the drawn n.

The ratio is set to n = 2. At that value the loop gain stays between 2 at ss_hot and 5 at
ff_cold, and no other swept value does.

2 Choice of n
-------------

The sweep covers n from 1.5 to 4 at the four sign-off corners. The loop gain falls with n
at every corner. It falls below 2 at ss_hot near n = 2.3 and below 5 at ff_cold near
n = 1.9, so n = 2 is the only swept value inside both limits. The HBTs then conduct for
about 200 degrees of each period at tt, which is the slightly nonlinear mode.

"20 GHz High Performance VCO Design Methodology" (Section IV, Fig. 7) reports that phase
noise improves as n rises above 2, because the pair moves away from its nonlinearity, and
that it rises again for n below 2. That favours the largest n that still starts reliably.
The estimate here cannot show the nonlinear effect, because F comes from .noise at the
operating point and does not see the cyclostationary collector noise. At tt the Leeson
term changes by less than 0.3 dB from n = 1.5 to 3. Above that at tt, and above n = 2 at
ss_hot, it gets worse because the loop gain approaches 1 and the amplitude falls. The
ss_hot start-up limit therefore caps n, and n = 2 sits at the low edge of the region in
which the paper sees the phase noise improve.

The following table gives the tt results against n (band code 7, VTUNE = 0.75 V).

======  =========  =====  ==========  =========  =========  ======  =====  ===========
n       Loop gain  V_d    Conduction  Vbc peak   Vce peak   F       Q_L    Leeson term
                   (V)    (deg)       (V)        (V)        (dB)           (dBc/Hz)
======  =========  =====  ==========  =========  =========  ======  =====  ===========
1.5     4.52       0.897  197         0.441      1.359      11.7    8.50   -99.9
1.75    3.85       0.900  200         0.399      1.400      11.7    8.62   -99.9
2       3.37       0.900  204         0.368      1.429      11.7    8.70   -99.9
2.5     2.71       0.893  211         0.320      1.465      11.8    8.79   -99.7
3       2.27       0.881  219         0.284      1.485      11.8    8.85   -99.6
3.5     1.96       0.863  227         0.252      1.494      11.9    8.88   -99.4
4       1.73       0.839  237         0.222      1.496      11.9    8.91   -99.1
======  =========  =====  ==========  =========  =========  ======  =====  ===========

3 Corners at n = 2
------------------

The following table gives the results at n = 2 for every corner, all at band code 7. The
Vbc limit is the replica Vbe at the corner less 0.45 V.

========  =========  =========  =====  =========  =========  =========  ===========
Corner    f_osc      Loop gain  V_d    Vbc peak   Vbc limit  Vce peak   Leeson term
          (GHz)                 (V)    (V)        (V)        (V)        (dBc/Hz)
========  =========  =========  =====  =========  =========  =========  ===========
tt        24.25      3.37       0.900  0.368      0.385      1.429      -99.9
ss_hot    23.24      2.26       0.757  0.212      0.311      1.364      -98.8
ss_cold   23.33      3.34       0.839  0.463      0.449      1.337      -99.8
ff_cold   25.35      4.81       1.011  0.442      0.432      1.515      -100.4
========  =========  =========  =====  =========  =========  =========  ===========

Note that the forward Vbc exceeds its limit by 14 mV at ss_cold and by 10 mV at ff_cold,
and that the peak Vce at ff_cold is 15 mV above the 1.5 V design target (the
specification's bound is 1.6 V). Code 7 is not the code that the trim selects at the
slow and fast corners. At the selected code the amplitude changes with the tank
resistance, which moves these peaks.

4 Run
-----

The figures in ``doc/sweep_n.csv`` and ``doc/sweep_n.png`` come from
``python3 sweeps/sweep_n.py`` (``make sweep-n``) on the schematic at tt, ss_hot, ss_cold
and ff_cold. Each point runs ngspice twice with decks written to ``build/sweep_n/``. The
tank contains ``ind_tank``, one ``tank_wire`` of 15 um per side to the core, one of 20 um
per side to ``band_bank``, ``varactor`` and ``vco_core``. The buffer and div_in loads are
each 15 fF and 5 kOhm per side.

The bench conditions are listed below.

- The tail is an ideal 8 mA source. VB comes from a diode-connected npn13G2 (Nx = 10) at
  4 mA with its emitter at 0.375 V, so the tail node sits near 0.375 V at every corner.
- VVAR is 1.263 V (tt), 1.274 V (ss_hot), 1.333 V (ss_cold) and 1.230 V (ff_cold), which
  centres the varactor C-V curve at VTUNE = 0.75 V.
- The loop gain is -Re(Y_core)/G_L at the resonance of the tank with the tail on, where
  Y_core is the change in tank admittance when the tail is turned on. G_L and Q_L come
  from the admittance with the tail off, with Q_L = f0 (dB/df) / (2 G_L).
- F is taken from .noise at the resonance, with the HBTs and base resistors of the core
  as the active devices and every other element as a tank loss.
- The transient starts from a 60 mV differential imbalance and runs to 12 ns in steps of
  0.5 ps. The last 3 ns give the frequency, the fundamental of the differential voltage,
  the conduction angle (the share of the period in which a collector current exceeds
  10% of its peak) and the peak Vbc and Vce of Q1 and Q2.
- The Leeson term uses the transient frequency and amplitude, R_p = 1/G_L and Q_L at a
  1 MHz offset.

The Leeson term is an estimate from .noise, Q_L and the simulated amplitude. The FM term,
the tail term and HBT flicker noise are not included.
