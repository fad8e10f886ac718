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
 VCC 1.5 V --+-- ind_tank (120 pH, Q 12, centre tap on VCC)
             |      |tank_wire 15 um         tank_wire 15 um|
             |     TP o------------------------------------o TN            VDDO 2.5 V
             |   vco_core   Q1, Q2 npn13G2, C1 TP->B2, TN->B1, C2 to VSS       |
             |   varactor   TP, TN -Cc- gates (rppd from VVAR), S/D on VTUNE   |
             |   band_bank  (tank_wire 20 um) 15 units, BAND[3:0]              |
             |   buffer     TP, TN -Cc-> followers -> cascoded pair -> OUTP/OUTN --+
             |   div_in     TP, TN -Cc-> followers -> div16 (4 CML T flip-flops) --+-> DIVP/DIVN
 IREF 100 uA -> bias  tail mirror (ITRIM[2:0], EN) -> TAIL, VB, VVAR, NBUF, NCAS, NDIVIN, NDIV (DIVEN)
```

## 2 Results

The table gives each figure of the specification against its limit. RESULTS-TABLE

## 3 Use

Two commands do everything on a fresh machine with the tools of section 4:

| Command | What it does |
|---|---|
| `make sim` | simulates the whole circuit at tt (the osc bench) and prints its figures |
| `make check` | what CI runs: the measurement tests (`pytest`), then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Python packages into `build/venv`, then runs `make check` and prints
`signoff/pending`, the list of what is not met or not built yet. `make sweep-n` runs the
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
