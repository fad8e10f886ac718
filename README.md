# vco24

vco24 is a 24 GHz LC VCO hard macro on IHP SG13G2 for industrial and automotive radar in
the 24.00 to 24.25 GHz band. A cross-coupled npn13G2 pair drives each base from the
opposite collector through a capacitive divider (n = 1 + C2/C1), so the base bias is set
apart from the collectors. The tank is a lumped inductor with a Q of 12, an inversion-mode
PMOS varactor and a 4-bit binary MIM band bank. A compensation segment on the varactor's
diffusions has its gates on VCOMP, VCC less the Vbe of a diode, which rises with temperature
and cancels the tank's drift, so that a part trimmed at 27 C keeps its band from -40 to 125 C. An rppd-degenerated npn13G2 mirror with a
3-bit trim sets the tail current from a 100 uA reference. An emitter-follower buffer drives
100 Ohm differential, and a static CML divide-by-16 gives the test output that a production
tester counts to set the band. The tester sets the tail trim ITRIM with the band code, one
step lower every two or three codes down from code 7 (datasheet, table 8b), which holds the
swing at the low codes near its value at the centre code.

## 1 Block diagram

```
 VCC 1.5 V --+-- ind_tank (103 pH, Q 12, centre tap on VCC)
             |      |tank_wire 15 um          tank_wire 15 um|
             |   varactor   PMOS pair on VTUNE, segment on VCOMP, diffusions -Cc- tank, biased from VVAR
             |      |tank_wire 25 um          tank_wire 25 um|
             |     TP o-------------------------------------o TN             VDDO 2.5 V
             |   vco_core   Q1, Q2 npn13G2 (two halves each), C1 TP->B2, TN->B1, C2 to VSS
             |      |tank_wire 58 um          tank_wire 54 um|                   |
             |   band_array 15 units and 20 dummies   band_bank  drivers, BAND[3:0] |
             |   buffer     TP, TN -Cc-> followers -> cascoded pair -> OUTP/OUTN ------+
             |   div_in     TP, TN -Cc-> followers -> div16 (4 CML T flip-flops) ------+-> DIVP/DIVN
 IREF 100 uA -> bias  tail mirror (ITRIM[2:0], EN), VB, VVAR, VCOMP, NBUF, NCAS, NDIVIN, NDIV (DIVEN)
```

The core, the varactor and the band's unit array are drawn by `layout/draw_core.py` and
stacked as inductor, varactor, core and array. The tank wires are the runs of that stack
that the capacitance-only extraction leaves without inductance, at 0.5 pH/um a side.

## 2 Results

The tables give each row against its limit, with the worst value over the tt, ss_hot,
ss_cold and ff_cold corners, from `.ci/run` (`signoff run signoff/vco24.toml`) in a clean
clone with an empty HOME (mismatch at tt where the row has samples). The core, the varactor
and the band array are their extracted layouts (capacitance only) and every other block is
its schematic. The model rows come from the model bench, which fits the real-number model to
those transistors at each corner. signoff's own table labels each row "on the schematic",
because it takes the figures of command benches as printed. The figures are those of the run
of commit 7318fe2, which ended SIGNOFF OPEN with mos_stress open.

| Row | Figure | Limit | Worst (corner) |
|---|---|---|---|
| function_tt | osc.div_ratio | 15.98 to 16.02 | 16.000 (tt) |
| function | osc.div_ratio | 15.98 to 16.02 | 15.9990 (ss_cold) |
| band_cover | tune.vtune_v | 0.3 to 1.2 V | 0.697 (ss_cold) to 0.785 V (ff_cold) |
| band_step_min | steps.ratio_min | 0.5 min, 30 samples | 0.824 (tt sample 5) |
| band_step_max | steps.ratio_max | 1.6 max, 30 samples | 1.328 (tt sample 2) |
| phase_noise | pnoise.pn_dbc | -90 dBc/Hz max | -95.2 dBc/Hz (ss_hot), Leeson estimate |
| phase_noise_stretch | pnoise.pn_dbc | -95 dBc/Hz max | -95.2 dBc/Hz (ss_hot), Leeson estimate; not shown to be met, section 5 of the datasheet |
| startup | osc.t90_ns | 20 ns max | 11.9 ns (ss_hot) |
| vce_peak | osc.vce_peak_v | 1.6 V max | 1.484 V (tt) |
| output_power | out.pout_dbm | -6 dBm min | -4.49 dBm (ss_hot) |
| hd2_rejection | out.hd2_rej_db | 25 dB min, 20 samples | 33.8 dB (tt sample 14) |
| power | osc.power_mw | 140 mW max | 82.7 mW (tt) |
| model_frequency | model.freq_err_pct | 0.5% max | 0.253% (ss_hot), model against transistors |
| trim_landing | model.trim_err_steps | 0.5 step max | 0.395 step (ff_cold), on the model |

The project's own rows follow from the design review (`doc/design_review.rst`).

| Row | Figure | Limit | Worst (corner) |
|---|---|---|---|
| tuning_below_centre | cv.tune_low_steps | 0.7 step min | 1.107 (ff_cold) |
| tuning_above_centre | cv.tune_high_steps | 0.7 step min | 1.301 (ss_hot) |
| spare_codes | tune.spare_codes | 2 min | 3 (ss_hot, ss_cold and ff_cold) |
| bank_bit_weight | steps.bit_weight_err_pct | 10% max | 1.67% (ff_cold), with ITRIM changing between codes |
| band_hold | tune.hold_margin_mhz | 0 MHz min | 151.8 MHz (ff_cold), at the supply of the trim; much less at ss where the trim keeps code 4 (datasheet, section 6) |
| vvar_settling | vvar.settle_us | 100 us max | 71.2 us (ss_hot), VVAR and VCOMP together |
| divider_pull | vvar.pull_steps | 0.2 step max | 0.007 (ss_hot) |
| divider_range_low | divrange.ratio_min | 15.98 min | 15.997 (tt) |
| divider_range_high | divrange.ratio_max | 16.02 max | 16.004 (ss_hot) |
| collector_current | osc.ic_peak_ma | 1.2 mA max | 1.03 mA (ff_cold) |
| core_vbc_margin | tune.core_vbc_margin_v | 0 V min | 0.048 V (ss_cold) |
| core_vce | tune.core_vce_min_v | 0.3 V min | 0.615 V (ss_cold) |
| tail_vce | tune.tail_vce_min_v | 0.3 V min | 0.398 V (ss_cold) |
| core_vbc_margin_osc | osc.core_vbc_margin_v | 0 V min | 0.062 V (ff_cold) |
| core_vce_osc | osc.core_vce_min_v | 0.3 V min | 0.639 V (tt) |
| tail_vce_osc | osc.tail_vce_min_v | 0.3 V min | 0.338 V (ss_cold) |
| loop_gain | steps.loop_gain | 2 to 5 | 2.07 (ss_hot) to 4.74 (ff_cold) |
| itrim_step_min | itrim.step_min_pct | 6% min | 7.44% (ff_cold) |
| itrim_step_max | itrim.step_max_pct | 10% max | 8.25% (ff_cold) |
| mos_stress | osc.mos_stress_margin_v | 0 V min | -5.1 mV (ff_cold), open after three attempts |
| model_tuning | model.tuning_err_pct | 0.5% max | 0.265% (ss_hot), model against transistors |
| model_slope | model.slope_err_pct | 15% max | 4.80% (ss_hot), model against transistors |

At the code trimmed at 27 C, 0.3 to 1.2 V spans 23.801 to 24.516 GHz at -40 C and 23.828 to
24.523 GHz at 125 C at tt (code 7). tune also prints the large-signal tuning slope at that
code, which no row bounds: 232, 1541 and 189 MHz/V at 0.4, 0.75 and 1.1 V at tt, and 73 to
318 MHz/V at 0.4 and 1.1 V and 1541 to 1693 MHz/V at 0.75 V over the corners. The model bench
trims the model at 27 C and prints the band-hold margin that it predicts: 191 to 215 MHz over
the corners, against 152 to 182 MHz in the transistors.

The drawn cells pass the kit's KLayout DRC deck and LVS in their own configurations
(`signoff/band_array.toml`, `signoff/varactor.toml` and `signoff/vco_core.toml` SIGNOFF PASS
in the same run), and `make all` finds every via cut of them inside both its metals
(`layout/check_cuts.py`), which the deck does not judge for a cut wholly outside a metal. The
planted faults were caught: the VVAR reference wired to VCC fails tuning_below_centre, a
bank unit wired to the neighbouring bit fails LVS of the band array, bit 2 built from three
units fails bank_bit_weight, and the trim's comparison reversed fails its own test. The
phase-noise figure is a Leeson estimate from .noise at the operating point, the loaded tank
Q and the simulated amplitude, with the FM and tail terms added. Flicker noise is left out.

The mismatch record at the outer corners (`doc/mismatch.rst`) and the crossing record
(`doc/crossings.rst`) were made on 2026-12-23 on the circuits as committed then. Every crossing row was met but
core_vbc_margin_osc and mos_stress at the fast, hot, low-supply crossing, and every mismatch
row at ss_hot and ss_cold and out at ff_cold. steps at ff_cold lost the operating point in 17 of
30 samples, which were not judged. The steps bench now goes on in halves where it loses the
point, and a rerun stopped after 6 samples gave every figure (band steps 0.833 to 1.322,
samples 3 and 4 among them, which the record lost). Both items are on the pending list.

The macro holds no synthesised logic. EN, DIVEN, BAND and ITRIM are decoded by transistor
inverters inside the bias block and the band bank, and the band trim runs on the tester, so
there is no OpenROAD flow and no slack row. The real-number model (`model/vco24_model.sv`)
and the tester's trim task (`model/trim_band.sv`) run in Icarus: the model bench fits and
judges the model at each corner and runs the self-checking bench `model/tb_model.sv` around
it, which starts with a reset test, and `tests/test_model_sv.py` runs that bench, the
dead-part refusal and the planted trim fault in CI. The datasheet is `doc/datasheet.rst`.

## 3 Stability and start-up

The macro holds no feedback amplifier and no self-biased block. Every bias current is a
mirror of the IREF pin, VB is a diode on a resistor fed from that mirror, VVAR comes
from a replica fed from it and VCOMP from a diode on an IREF sink, so no stability row and
no self-bias start-up row applies.
The oscillator's own start-up is the specification's `startup` row (osc.t90_ns, from
seeded noise after EN).

## 4 Use

The commands below do everything on a fresh machine with the tools of section 5.

| Command | What it does |
|---|---|
| `make all` | draws the core, varactor and band array, checks that each via cut lies inside both its metals, extracts them and writes the probe list |
| `make sim` | simulates the whole circuit at tt (the osc bench) and prints its figures |
| `make check` | what CI runs: the measurement tests (`pytest`), then `signoff run` on every configuration in `signoff/` |
| `make sweep-n` | the recorded sweep of the divider ratio n (`doc/sweep_n.rst`) |
| `make mismatch` | steps and out with mismatch at ss_hot and ff_cold, divrange with mismatch at ss_cold (`doc/mismatch.rst`) |
| `make crossings` | each block's shortest bench at the crossings of the operating ranges (`doc/crossings.rst`) |
| `make layout-png` | the pictures of the drawn cells in `doc/` |
| `make model-params` | fits the model at tt and writes the test parameter files in `tests/cases/` |
| `make datasheet` | the datasheet's plots and characteristics table from the run in `build/signoff/vco24` |

`make sim`, `make mismatch` and `make crossings` end in make's `Error 1` whenever a row that
they judge is missed, because `signoff sim` then exits with 1 after printing every figure
and row. While `mos_stress` is open (section 2), `make sim` prints the osc figures and its
rows, one of them missed, and then stops so. The figures printed above the error are
complete.

`.ci/run` installs the Python packages into `build/venv`, then runs the same steps as
`make check` and prints `signoff/pending`, the list of what is not met or not built yet.
The clean-clone run of commit 36ab6b3 with an empty HOME took 39 min 28 s of wall time on a
machine with 8 cores at 2.4 GHz, over the 30-minute aim. Its ff_cold benches spent most of
that time finding operating points (tune, pnoise and model 16 to 20 minutes each). Commit
12c117b runs a lost AC run in halves and skips KLU alone for ff devices below 0 C, which took
tune and pnoise at ff_cold to 11.8 and 11.6 minutes and cv to 1.9 minutes when run by
themselves beside other jobs. A clean-clone run of commit 74c195a, which holds those benches,
on an otherwise idle machine ended green in 40 min 39 s, and one of commit 7318fe2, run the
same way, in 46 min 47 s, so the aim is not met yet. model starts about 12 minutes into that run and takes about 11 at each corner. `signoff run` of vco24 takes most of it, and the
model bench (16 judge transients, the varactor fit and the slope check) and pnoise (its
placement by transients) at ff_cold end last. The command benches run ngspice with KLU and
fall back to nodesets and then to Sparse 1.3 where KLU loses the operating point
(`benches/ngspice.py`). A run of several AC points that loses it goes on in halves, each from
its own operating point (`benches/tank.py`).

## 5 Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of
the specification (`signoff/vco24.limits.toml`, a copy of the locked limits) at the tt,
ss_hot, ss_cold and ff_cold corners. Only a last line of SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`. It also needs ngspice
45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with
numpy, pytest and matplotlib (`requirements.txt`) and KLayout's `klayout` module (the tests of
`layout/check_cuts.py`), and Icarus Verilog (`iverilog`, `vvp`) for the model and the trim task.
The layouts are drawn and checked with the Python of `$PYTHON_EXE`, which has the module.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, and the top level `vco24.sp` |
| `benches/` | ngspice decks and the scripts that read their results |
| `meas/` | measurement code: raw files, crossings, harmonics, resonance, searches, phase noise |
| `layout/` | the script that draws the core, varactor and band array, the check that every via cut lies inside both its metals, the layer table that both use, and their pictures |
| `model/` | the real-number SystemVerilog model, the tester's trim task and their benches |
| `sweeps/` | the n sweep, the crossing corners and the recorded runs |
| `signoff/` | sign-off configurations (vco24 and one for each drawn cell), locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, their cases and the planted faults |
| `doc/` | design review, design notes, attempts, the n sweep, mismatch and crossing records, layout pictures |
