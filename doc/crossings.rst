vco24 crossings of the operating ranges
=======================================

1 Runs
------

``make crossings`` runs each block's shortest bench at four crossings of the
specification's ranges, defined in ``sweeps/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Passives
     - VCC, VDDO
     - Temperature
   * - x_slow_cold
     - ss
     - wcs
     - 1.425 V, 2.375 V
     - -40 C
   * - x_fast_hot_low
     - ff
     - bcs
     - 1.425 V, 2.375 V
     - 125 C
   * - x_slow_bcs
     - ss
     - bcs
     - 1.5 V, 2.5 V
     - 27 C
   * - x_fast_wcs
     - ff
     - wcs
     - 1.5 V, 2.5 V
     - 27 C

2 Results
---------

The record was started on the drawn circuit of this tree at low priority beside a CI run
and stopped before it finished, so ``sweeps/record.py`` wrote no table. The rows below
were read from the sign-off tables of the runs that had ended (``build/record/``), on the
extracted core, varactor and band array. Six of those runs printed no figure ("not
measured"), and their cause was not looked into. divrange at three crossings, vvar and out
at every crossing, and osc were not run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Row
     - Figure
   * - cv
     - x_slow_cold
     - tuning_below_centre, tuning_above_centre
     - 1.096 and 1.064 local steps, met
   * - steps
     - x_fast_wcs
     - loop_gain
     - 2.95, met
   * - cv
     - x_fast_hot_low, x_slow_bcs, x_fast_wcs
     - tuning rows
     - not measured
   * - steps
     - x_fast_hot_low, x_slow_bcs, x_slow_cold
     - loop_gain
     - not measured
   * - divrange
     - x_slow_bcs
     - divider range rows
     - not measured

The crossings are open, and listed in ``signoff/pending``.
