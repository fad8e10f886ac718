vco24 design notes
==================

1 Design failures and their fixes
---------------------------------

Each failure met while the first circuit was built is listed below with its cause and
the fix that was made. The runs are schematic runs at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The osc bench's .noise run stopped with "no data saved for Noise analysis".
     - The .save cards of the transient also applied to .noise, which then had no vector
       of its own to keep.
     - The save list is given as control-section save commands after the .noise run.
   * - The noise size of the seeded start read no value.
     - A one-point noise analysis gives inoise_spectrum as a scalar, and indexing it is an
       error.
     - The scalar is used as it is.
   * - .noise of the varactor gate aborted with "ac input not found".
     - The VTUNE source has no AC value, so it can't be the noise input.
     - The tank probe current source is the noise input of every noise run.
   * - The pnoise bench found twice the expected number of AC sweeps.
     - ``set appendwrite`` added to the raw file of an earlier run of the same name.
     - The raw file is deleted before each run.
   * - Command benches failed with "unknown subckt sg13g2_buf_1".
     - A command bench is handed only the cells that its ``cell`` list names.
     - The standard-cell buffer is listed in the ``cell`` list of tune and pnoise.
   * - The tuning search of the tune bench ended 8 MHz off after four transients.
     - The AC slope of the varactor is about 2.5 times the large-signal slope, because the
       tank swing smooths the C-V step, so every Newton step fell short.
     - The first step takes the AC slope and later steps the secant of the transients.
       pnoise takes Kvco from two transients at one code.
   * - The code found from AC alone was three codes off.
     - The AC resonance lies about 3.3% below the transient frequency at tt.
     - The code search scales the AC resonances by the ratio that one transient gives.
   * - The per-emitter collector current read three times too high in the latches.
     - Their Nx is a subcircuit parameter (units), which the probe list took as 1.
     - The probe list evaluates subcircuit parameters.
   * - Forward Vbc of the core reached 0.59 V at tt in the whole circuit (limit about
       0.40 V).
     - VB is set about VCC + Vbe - 1.0 V, so the tail node sits near 0.5 V, and the
       differential amplitude is 1.0 V, not 0.8 V. The n sweep used VB = Vbe + 0.375 V.
     - Not fixed in this circuit. Listed in signoff/pending.
