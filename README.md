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
of commit b85a127, which ended SIGNOFF OPEN with band_hold and mos_stress open.

| Row | Figure | Limit | Worst (corner) |
|---|---|---|---|
| function_tt | osc.div_ratio | 15.98 to 16.02 | 16.000 (tt) |
| function | osc.div_ratio | 15.98 to 16.02 | 15.9978 (ss_cold) |
| band_cover | tune.vtune_v | 0.3 to 1.2 V | 0.759 (tt) to 0.817 V (ss_hot) |
| band_step_min | steps.ratio_min | 0.5 min, 30 samples | 0.813 (tt) |
| band_step_max | steps.ratio_max | 1.6 max, 30 samples | 1.323 (tt) |
| phase_noise | pnoise.pn_dbc | -90 dBc/Hz max | -96.7 dBc/Hz (tt), Leeson estimate |
| phase_noise_stretch | pnoise.pn_dbc | -95 dBc/Hz max | -96.7 dBc/Hz (tt), Leeson estimate |
| startup | osc.t90_ns | 20 ns max | 11.9 ns (ss_hot) |
| vce_peak | osc.vce_peak_v | 1.6 V max | 1.488 V (tt) |
| output_power | out.pout_dbm | -6 dBm min | -4.38 dBm (ss_hot) |
| hd2_rejection | out.hd2_rej_db | 25 dB min, 20 samples | 35.9 dB (tt) |
| power | osc.power_mw | 140 mW max | 82.8 mW (tt) |
| model_frequency | model.freq_err_pct | 0.5% max | 0.216% (ss_hot), model against transistors |
| trim_landing | model.trim_err_steps | 0.5 step max | 0.381 step (ss_hot), on the model |

The project's own rows follow from the design review (`doc/design_review.rst`).

| Row | Figure | Limit | Worst (corner) |
|---|---|---|---|
| tuning_below_centre | cv.tune_low_steps | 0.7 step min | 0.764 (ff_cold) |
| tuning_above_centre | cv.tune_high_steps | 0.7 step min | 0.949 (ss_hot) |
| spare_codes | tune.spare_codes | 2 min | 2 (ss_hot) |
| bank_bit_weight | steps.bit_weight_err_pct | 10% max | 1.62% (ff_cold), with ITRIM changing between codes |
| band_hold | tune.hold_margin_mhz | 0 MHz min | -9.5 MHz (ss_hot and ss_cold), open |
| vvar_settling | vvar.settle_us | 100 us max | 53.4 us (ss_hot) |
| divider_pull | vvar.pull_steps | 0.2 step max | 0.006 (ss_hot) |
| divider_range_low | divrange.ratio_min | 15.98 min | 15.997 (tt) |
| divider_range_high | divrange.ratio_max | 16.02 max | 16.004 (ss_hot) |
| collector_current | osc.ic_peak_ma | 1.2 mA max | 1.03 mA (ff_cold) |
| core_vbc_margin | tune.core_vbc_margin_v | 0 V min | 0.016 V (ss_hot) |
| core_vce | tune.core_vce_min_v | 0.3 V min | 0.587 V (ss_hot) |
| tail_vce | tune.tail_vce_min_v | 0.3 V min | 0.401 V (ss_cold) |
| core_vbc_margin_osc | osc.core_vbc_margin_v | 0 V min | 0.038 V (ff_cold) |
| core_vce_osc | osc.core_vce_min_v | 0.3 V min | 0.625 V (ff_cold) |
| tail_vce_osc | osc.tail_vce_min_v | 0.3 V min | 0.335 V (ss_cold) |
| loop_gain | steps.loop_gain | 2 to 5 | 2.11 (ss_hot) to 4.91 (ff_cold) |
| itrim_step_min | itrim.step_min_pct | 6% min | 7.44% (ff_cold) |
| itrim_step_max | itrim.step_max_pct | 10% max | 8.25% (ff_cold) |
| mos_stress | osc.mos_stress_margin_v | 0 V min | -7.4 mV (ff_cold), open |
| model_tuning | model.tuning_err_pct | 0.5% max | 0.225% (ss_hot), model against transistors |
| model_slope | model.slope_err_pct | 15% max | 10.1% (ss_hot), model against transistors |

The rows model_tuning and model_slope came after that run. Their figures are from `signoff sim`
of the model bench alone at tt, ss_hot and ff_cold, and ss_cold has not been run for them.

The drawn cells pass DRC and LVS in their own configurations (`signoff/band_array.toml`,
`signoff/varactor.toml` and `signoff/vco_core.toml` SIGNOFF PASS in the same run). The
planted faults were caught: the VVAR reference wired to VCC fails tuning_below_centre, a
bank unit wired to the neighbouring bit fails LVS of the band array, bit 2 built from three
units fails bank_bit_weight, and the trim's comparison reversed fails its own test. The
phase-noise figure is a Leeson estimate from .noise at the operating point, the loaded tank
Q and the simulated amplitude, with the FM and tail terms added. Flicker noise is left out.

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
| `make all` | draws the core, varactor and band array, extracts them and writes the probe list |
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
The clean-clone run of commit b85a127 with an empty HOME took 61 min 43 s of wall time on a
machine with 8 cores at 2.0 GHz, against 71 min 7 s for commit c1bbe5c. The tank runs now
start from their operating point and settle within a nanosecond, so they are shorter
(`doc/design_notes.rst`); the time that this saved went to the ff_cold runs, where a first
KLU run that needed ngspice's transient operating point ran to its end before the bench
turned to nodesets. Later commits deselect that transient, which changes run times only; the
figures of section 2 are those of the b85a127 run. The 30-minute aim is not met on this machine: the model bench, with a
transient of the whole circuit at each of the 16 codes, takes about 25 minutes of CPU time a
corner. The varactor fit and the slope check add six transients of 1.5 ns, which raised the
bench's CPU time at tt by 21% (560 s to 680 s) and its wall time by 19% (191 s to 228 s), in
`signoff sim` of the bench alone with at most three ngspice runs at once, beside other runs. The
large-signal ratio's temperature term adds two more, at code 8 at the two fit temperatures other
than the corner's. With them the bench took 721 s of CPU time and 245 s of wall time at tt,
against 698 s and 242 s without, in `signoff sim` of the bench alone on three cores (`taskset`),
beside other runs. The command benches run
ngspice with KLU and fall back to Sparse 1.3 where KLU loses the operating point
(`benches/ngspice.py`).

## 5 Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of
the specification (`signoff/vco24.limits.toml`, a copy of the locked limits) at the tt,
ss_hot, ss_cold and ff_cold corners. Only a last line of SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`. It also needs ngspice
45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with
numpy, pytest and matplotlib (`requirements.txt`), and Icarus Verilog (`iverilog`, `vvp`) for the
model and the trim task.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, and the top level `vco24.sp` |
| `benches/` | ngspice decks and the scripts that read their results |
| `meas/` | measurement code: raw files, crossings, harmonics, resonance, searches, phase noise |
| `layout/` | the script that draws the core, varactor and band array, and their pictures |
| `model/` | the real-number SystemVerilog model, the tester's trim task and their benches |
| `sweeps/` | the n sweep, the crossing corners and the recorded runs |
| `signoff/` | sign-off configurations (vco24 and one for each drawn cell), locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, their cases and the planted faults |
| `doc/` | design review, design notes, attempts, the n sweep, mismatch and crossing records, layout pictures |
