# vco24

vco24 is a 24 GHz LC VCO hard macro on IHP SG13G2 for industrial and automotive radar in
the 24.00 to 24.25 GHz band. A cross-coupled npn13G2 pair drives each base from the
opposite collector through a capacitive divider (n = 1 + C2/C1), so the base bias is set
apart from the collectors. The tank is a lumped inductor with a Q of 12, an inversion-mode
MOS varactor and a 4-bit binary MIM band bank. An rppd-degenerated npn13G2 mirror with a
3-bit trim sets the tail current from a 100 uA reference. An emitter-follower buffer drives
100 Ohm differential, and a static CML divide-by-16 gives the test output that a production
tester counts to set the band.

## 1 Block diagram

```
 VCC 1.5 V --+-- ind_tank (108 pH, Q 12, centre tap on VCC)
             |      |tank_wire 20 um         tank_wire 20 um|
             |     TP o------------------------------------o TN            VDDO 2.5 V
             |   vco_core   Q1, Q2 npn13G2, C1 TP->B2, TN->B1, C2 to VSS       |
             |      |tank_wire 46 um         tank_wire 46 um|                  |
             |   varactor   TP, TN -Cc- gates (rppd from VVAR), S/D on VTUNE   |
             |      |tank_wire 59 um         tank_wire 57 um|                  |
             |   band_bank  15 units, BAND[3:0]                                |
             |   buffer     TP, TN -Cc-> followers -> cascoded pair -> OUTP/OUTN --+
             |   div_in     TP, TN -Cc-> followers -> div16 (4 CML T flip-flops) --+-> DIVP/DIVN
 IREF 100 uA -> bias  tail mirror (ITRIM[2:0], EN) -> TAIL, VB, VVAR, NBUF, NCAS, NDIVIN, NDIV (DIVEN)
```

## 2 Results

The table gives each row of the specification against its limit, with the worst value over
the tt, ss_hot, ss_cold and ff_cold corners. Every figure comes from the schematic (no layout
is drawn yet), from `signoff run signoff/vco24.toml` in a clean clone of this tree run by
`.ci/run`, with mismatch where the row has samples. That run ended SIGNOFF OPEN, and its
table is `build/signoff/vco24/spec/table.md`.

| Row | Figure | Limit | Worst (corner) | Source |
|---|---|---|---|---|
| function_tt | osc.div_ratio | 15.98 to 16.02 | 15.999 (tt) | schematic |
| function | osc.div_ratio | 15.98 to 16.02 | 15.996 (ff_cold) | schematic |
| startup | osc.t90_ns | 20 ns max | 6.24 ns (ss_hot) | schematic |
| vce_peak | osc.vce_peak_v | 1.6 V max | 1.508 V (ff_cold) | schematic |
| power | osc.power_mw | 140 mW max | 89.9 mW (tt) | schematic |
| output_power | out.pout_dbm | -6 dBm min | -2.96 dBm (ss_hot) | schematic |
| hd2_rejection | out.hd2_rej_db | 25 dB min, 20 samples | 30.5 dB (tt, sample 9) | schematic |
| band_cover | tune.vtune_v | 0.3 to 1.2 V | 0.735 to 0.893 V | schematic |
| band_step_min | steps.ratio_min | 0.5 min, 30 samples | 0.811 (tt) | schematic |
| band_step_max | steps.ratio_max | 1.6 max, 30 samples | 1.236 (tt) | schematic |
| phase_noise | pnoise.pn_dbc | -90 dBc/Hz max | -97.7 dBc/Hz (ss_hot) | schematic, Leeson estimate |
| phase_noise_stretch | pnoise.pn_dbc | -95 dBc/Hz max | -97.7 dBc/Hz (ss_hot) | schematic, Leeson estimate |
| model_frequency | model.freq_err_pct | 0.5% max | not built | |
| trim_landing | model.trim_err_steps | 0.5 step max | not built | |

The project adds three rows of its own. They follow from the design review
(`doc/design_review.rst`).

| Row | Figure | Limit | Worst (corner) | Source |
|---|---|---|---|---|
| tuning_below_centre | cv.tune_low_steps | 0.7 step min | 1.08 (ss_hot) | schematic, AC |
| tuning_above_centre | cv.tune_high_steps | 0.7 step min | 0.645 (ff_cold), unmet | schematic, AC |
| band_hold | tune.hold_margin_mhz | 0 MHz min | 58 MHz (ff_cold) | schematic |

The phase-noise figure is a Leeson estimate from .noise at the operating point, the loaded
tank Q and the simulated amplitude, with the FM and tail terms added. Flicker noise is left
out. Rows that the specification takes from extracted transistors are met on the schematic
only, and every open item is listed in `signoff/pending`.

## 3 Use

Two commands do everything on a fresh machine with the tools of section 4:

| Command | What it does |
|---|---|
| `make sim` | simulates the whole circuit at tt (the osc bench) and prints its figures |
| `make check` | what CI runs: the measurement tests (`pytest`), then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Python packages into `build/venv`, then runs the same steps as
`make check` and prints `signoff/pending`, the list of what is not met or not built yet. It took 12 min 3 s of wall
time on 8 cores in a clean clone with an empty HOME. `make sweep-n` runs the
recorded sweep of the divider ratio n (`doc/sweep_n.rst`).

## 4 Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of
the specification (`signoff/vco24.limits.toml`, a copy of the locked limits) at the tt,
ss_hot, ss_cold and ff_cold corners. Only a last line of SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`. It also needs ngspice
45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with
numpy, pytest and matplotlib (`requirements.txt`).

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, and the top level `vco24.sp` |
| `benches/` | ngspice decks and the scripts that read their results |
| `meas/` | measurement code: raw files, crossings, harmonics, resonance, searches, phase noise |
| `sweeps/` | the n sweep |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, their cases and the planted faults |
| `doc/` | design review, design notes, the n sweep and its plot |
