Attempts on the band hold row
=============================

The row band_hold trims a part once at 27 C, to the band code that gives 24.125 GHz at
VTUNE = 0.75 V, and asks that the same code span 24.00 to 24.25 GHz with VTUNE from 0.3
to 1.2 V at -40 C and at 125 C (tune, transient frequencies, divider on). The three
attempts below were run on the circuit with a centring pair of 2 x 7.6 fF in the band
bank, which gave -177 MHz at tt (code_27c 6, 23.744 / 24.265 GHz at -40 C, 23.580 /
24.073 GHz at 125 C) and -118 MHz at ss_hot (code_27c 2, 23.839 / 24.375 GHz at -40 C,
23.637 / 24.132 GHz at 125 C). The ss_hot and ss_cold corners share one 27 C trim and one
set of hold transients, so ss_hot stands for both. In every run the binding end is 1.2 V
at 125 C. Each attempt is judged against these figures.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result
   * - 1
     - VVAR reference ratio turned over (xrreft 9.4 kOhm, xrrefb 10.7 kOhm), gate
       reference 0.80 V at tt instead of 0.70 V, to move the transient C-V up by 0.1 V.
     - cv ff_cold: tune_low_steps 0.308, tune_high_steps 2.49. tune tt gave no figures.
       It took code 5, and the voltage search stopped after 5 transients at 24.006 GHz
       (0.655 V). Those code 5 transients at 27 C read 23.876 GHz at 0.25 V,
       24.280 GHz at 0.91 V and 24.422 GHz at 1.5 V, a range of about 500 MHz that is
       centred on 0.75 V. ss_hot, ss_cold and ff_cold tune were not run.
   * - 2
     - Coupling capacitors XCCP and XCCN 21 um square (666 fF) instead of 17 um
       (436 fF), drawn, with the varactor's substrate ring widened to stay 1.4 um from
       the MIMs. Varactor sign-off passed, c_ratio 1.472 (tt), 1.427 (ss_hot), 1.453
       (ss_cold).
     - cv: tune_low_steps 0.926 and tune_high_steps 2.41 (ff_cold), 1.336 and 1.088
       (ss_hot). tune tt: code_27c 5, 23.779 / 24.404 GHz at -40 C, 23.627 /
       24.210 GHz at 125 C, margin -40 MHz. tune ss_hot: code 1, so spare_codes is 1
       and core_vbc_margin -0.009 V. code_27c 2, 23.666 / 24.278 GHz at -40 C,
       23.480 / 24.038 GHz at 125 C, margin -212 MHz. With this capacitor and the
       reference 0.10 V lower, cv ss_hot gave tune_high_steps 0.338. ss_cold and
       ff_cold tune were not run.
   * - 3
     - Coupling capacitors 19 um square (545 fF), drawn, with the gate reference
       lowered to 0.66 V (xrreft 11.2 kOhm, xrrefb 8.9 kOhm) to give back the added
       mean capacitance at the ss_hot code search. At 0.67 V that search still took
       code 1 and the run was stopped. Varactor sign-off passed, c_ratio 1.456 (tt),
       1.414 (ss_hot), 1.439 (ss_cold), 1.489 (ff_cold).
     - cv: tune_low_steps 1.523 and tune_high_steps 0.706 (ss_hot), 1.292 and 1.755
       (ff_cold). tune ss_hot gave no figures. It kept code 2, which reaches only
       24.100 GHz at 1.5 V, so band_cover has no voltage. tune tt: code_27c 6,
       23.653 / 24.219 GHz at -40 C, 23.499 / 24.028 GHz at 125 C, margin -222 MHz.
       ss_cold and ff_cold tune were not run.

The best figure is -40 MHz at tt with attempt 2, which breaks spare_codes and
core_vbc_margin at ss_hot. None of the three attempts keeps the other rows met, so the
varactor and its bias stay as they were.

Part of the shortfall in those runs came from the trim residual. The code search then
scaled AC resonances by the transient-to-AC ratio of its first code (code 1 at tt). That
ratio is 0.4% lower at code 6, so the trimmed tt part sat at 23.99 GHz at 0.75 V. The
search now takes the ratio again at each code that it lands on. With that search and the
centring pair cut to 2 x 5.3 fF, tune gives -143.6 MHz at tt (code 7), -88.0 MHz at
ss_hot and ss_cold (code 3) and +37.8 MHz at ff_cold (code 11), each from
``signoff sim signoff/vco24.toml tune --corner CORNER`` on the extracted core, varactor and
array. The row stays open with -143.6 MHz at tt as its figure.

Attempt 2 widened the large-signal range by 14 to 20%, to 610 to 625 MHz from 0.3 to
1.2 V at -40 C, while the drift from -40 C to 125 C stayed at 150 to 240 MHz. The slow
corners trim within three codes of the low end, so any varactor change that adds mean
capacitance costs a spare code there, and the AC rows leave the VVAR reference only a few
tens of millivolts either way. Meeting the row needs a finer band step together with a
larger varactor whose added capacitance comes out of the fixed part of the tank.

A 12 ns transient of the circuit with the 7.6 fF pair (tt, code 6, 1.2 V, 125 C, a deck outside the
project's benches) reads 24.046 GHz over its last 1.5 ns against 24.073 GHz in the 2.0
to 3.5 ns window of tune. The mean of the varactor diffusions starts 47 mV below VVAR
and settles through the 3.2 kOhm bias with a time constant of about 1.5 ns, and the hold
figure at that point reads 27 MHz high.

Every tank transient of tune then began with an .ic imbalance, whose first swing of about
4 V moves such bias nodes away from their settled values (doc/design_notes.rst). With the tank kicked from its operating point, tune at the four
corners reads -29.3 MHz at ss_hot and ss_cold (the -40 C range bottoms out at 24.03 GHz),
-4.5 MHz at ff_cold (the 125 C range tops out at 24.245 GHz) and +18.9 MHz at tt; signoff
sim of tune at each corner, extracted cells. With ITRIM set with the band code (datasheet,
table 8b) the same runs read -9.5 MHz at ss_hot and ss_cold (24.009 GHz at -40 C), -4.5 MHz
at ff_cold, whose code 11 keeps ITRIM 4, and +4.8 MHz at tt. The row stays open with those
figures.

The change that holds the band is a larger varactor with a compensation segment. The
coupling caps are 34 x 21 um, the tuning pair has 52 fingers a side, and four 0.9 um
fingers a side with their gates on VCOMP (VCC less the Vbe of a diode on an IREF sink,
about 1.3 mV/C) sit on the same diffusions. The bias resistors lie along the well, which
shortens the coil-side tank wire from 21 to 15 um, and the band bank's centring pair is
removed. tune then reads a margin of 180.3 MHz at tt (code 7), 189.0 MHz at ss_hot and
ss_cold (code 3) and 160.1 MHz at ff_cold (code 12), with 0.3 to 1.2 V spanning 705 to
707 MHz at 27 C at those codes. At tt, f(0.75 V) at code 7 moves by -28 MHz at -40 C and
+0.5 MHz at 125 C against 27 C. The tune figures come from ``signoff sim`` of tune at each
corner on the extracted core, varactor and array; the 27 C ranges and the f(0.75 V) drift
come from transients of the same decks at 27 C, -40 C and 125 C outside the benches.
