Attempts on the model slope row
===============================

The row model_slope compares the model's tuning slope from 0.725 to 0.775 V at the trimmed
code with the slope of two transients at the same code and voltages. All runs below are
signoff sim of the model bench at one corner, with the core, varactor and band array
extracted and the other blocks as schematics. In the CI run of commit fae9624 the model read
24.0% off at ss_cold (2.054 against 1.656 GHz/V at code 3), 14.6% at tt (code 7), 8.3% at
ss_hot (code 3) and 1.2% at ff_cold (code 12). The same tree gave 24.03%, 14.60% and 8.35%
at ss_cold, tt and ss_hot (build/ms_base_sscold, build/ms_base_tt and build/ms_base_sshot).

The varactor term was a tanh with a width of its own, fitted to the transients at code 8 at
0.3, 0.5, 0.75, 1.0 and 1.2 V. Those points lie 0.25 V apart and leave the slope at 0.75 V
free. The tank's swing sweeps the narrow AC step of the varactor (0.095 V wide at ss_cold),
so the large-signal curve is flatter at its centre than a tanh through the same points, and
its slope falls as the swing grows. Two transients at code 8, 0.725 and 0.775 V, run by hand
from the ss_cold decks, read 1.539 GHz/V, where the tanh gave 1.78 GHz/V. From code 8 to
code 3 at ss_cold the swing grows by 7% (0.541 to 0.580 V) and the transistors' slope rises by
8%, not by the 16% that the smaller tank capacitance alone gives. At ff_cold the swing at code
12 is 12.5% below that of code 8. The slope error of the old fit therefore depended on both the
corner's AC width and the distance of the trimmed code from code 8.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result
   * - 1
     - The varactor term is the AC tanh step averaged over one cycle of the swing, each
       phase weighted as the fundamental of the charge weighs it, with the AC width. Its
       swing, centre and the peak of the sweep are fitted to the same five code-8
       transients. The peak follows the model's swing, which is quadratic in code through
       codes 0, 8 and 15 at ITRIM 4, scales with ITRIM, and follows code 8's swing over
       temperature from the transients that the bench already runs there. No transient
       was added.
     - model_slope 1.77% at tt (1.508 against 1.535 GHz/V, code 7), 4.59% at ss_hot
       (1.488 against 1.559, code 3), 4.10% at ss_cold (1.588 against 1.656, code 3) and
       3.02% at ff_cold (1.641 against 1.692, code 12). model_tuning 0.220%, 0.263%,
       0.215% and 0.208%. Runs build/ms_run1_tt, build/ms_run1_sshot,
       build/ms_run1_sscold and build/ms_run1_ffcold, which took 3 min 39 s, 6 min 10 s,
       3 min 26 s and 8 min 22 s on the shared machine (3 min 20 s, 5 min 58 s and
       2 min 54 s for the runs before the change at tt, ss_hot and ss_cold).

The curves bench was then given the tester's ITRIM of each code, and tt run again gave the
same figures (build/ms_run1b_tt). The row is met at every corner with the first attempt. The
model's slope lies 2 to 5% below the transistors'. At code 8 at ss_cold it reads 1.480 GHz/V
against the 1.539 GHz/V of the hand-run transients, so most of what remains comes from the
shape of the step at code 8 and not from its scaling to the trimmed code.
