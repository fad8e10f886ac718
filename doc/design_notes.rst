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
   * - The buffer's pair reached 1.98 V Vce and its tail saturated about 2 ns after EN
       rose (osc at tt).
     - NBUF turned on the tail and the follower sinks before the switched follower bias
       arrived, so the tail pulled the pair emitters to VSS.
     - The pair is AC-coupled from the followers with its bases biased from NCAS, the
       follower bases are tied to VDDO, and the sinks turn on about 2 ns later through an
       RC from NBUF. vce_peak_v fell to 1.445 V.
   * - NBUF, NDIVIN and NDIV went to about -0.1 V at the EN edge.
     - The rail clamps let go before the master gate fell, which then coupled the rails down
       through the PMOS gate-drain capacitance.
     - The clamps let go through a 1 ns RC after EN.
   * - vb_top in the bias block went to -0.09 V at the EN edge.
     - The gate edge of its own PMOS switch coupled into the node.
     - 0.1 pF on vb_top.
   * - A capacitor on the buffer's tail node cut the HD2 rejection under mismatch to
       23.9 dB.
     - The 2 f0 current through it turned into a differential output through the pair's
       mismatch.
     - A 500 Ohm resistor in series with it, giving 30.5 dB.
   * - The buffer left its tail at 1.4 to 1.96 V Vce with EN low (first cut).
     - The follower bases sat at VDDO with every current off, so the stack floated up.
     - The stack is held from NCAS (VCC) through the pair's base bias when EN is low.
   * - An rppd on NCAS stalled the operating point at ss_hot.
     - Convergence of the r3_cmc model at that node.
     - NCAS is fed through rsil.
   * - The idle clock transistor of a CML latch exceeded 1.5 V Vce.
     - With its side of the pair off, its emitter followed the conducting side.
     - A 2 kOhm/units rppd joins the two pair emitters, with 10 fF to the tail node.
   * - The osc bench showed a 152 MHz step in the tank frequency at the DIVEN edge
       (pull_mhz = -152 at tt).
     - The DIVEN toggle moves the tank by only 0.1 MHz (osc with DIVEN held high). VVAR was
       still rising through the varactor's C-V step for 20 ns after EN, and the two
       windows sat on different parts of that ramp.
     - See the VVAR settling entry.
   * - VVAR took more than 20 ns to settle after EN, so the tank frequency in the osc
       bench drifts by up to 45 MHz within a window and by 150 to 220 MHz between the
       two windows.
     - The 800 kOhm and 8 pF filter that keeps the VVAR noise low at 1 MHz is charged by a
       30 ns pre-charge path, whose PMOS-only switch passes low voltages poorly and whose
       100x replica settles as a 4 ns RC from 0.3 V. At the corners the fast replica also
       sits 56 mV below the slow one.
     - Not fixed. A transmission gate brought VVAR to 0.61 V at 8 ns (tt), which is not
       enough. Listed in signoff/pending.
   * - The collector currents of the osc bench's npn13G2 devices were missing from its
       raw file.
     - A save command names the current @q...[ic], but the raw file names it
       i(@q...[ic]).
     - The probe list gives both names.
   * - "The temperature limiting function received NaN" at the start of every operating
       point, and at ss_hot the enabled operating point of the osc bench once failed.
     - The npn13G2 thermal node at zero power in the first Newton iteration, in any
       circuit. Dynamic gmin stepping recovers from it in the present circuit at every
       corner and in the mismatch samples run.
     - No change. A bench whose operating point fails stops with an error.
   * - The varactor gate reached 1.57 V to its bulk at tt (block run of the tank cells),
       above the corner's VCC.
     - The NMOS varactor had its gate on the tank side, biased at VVAR = 1.26 V, so the
       tank swing added to a gate voltage near VCC.
     - The varactor is a PMOS pair with the gates on VTUNE and the diffusions AC-coupled
       to the tank and biased from VVAR, with the NWell on VCC. The frequency still rises
       with VTUNE.
   * - With the PMOS varactor, tune_high_steps fell to 0.56 at ff_cold and tune_low_steps
       to 0.97 at ss_hot (cv, schematic).
     - The replica's gate reference was 20 uA through an rppd, so the sheet spread of the
       corner moved the C-V centre.
     - The reference is a VCC ratio of two rppd, switched off with EN. Both sides are
       0.81 or more at every corner (cv, schematic).
   * - VCC drew 97 uA with EN low (osc at tt).
     - The replica's source was pulled to VCC while EN was low, so the replica conducted
       into the reference divider.
     - The pull-up is gone. VVAR is held at VCC, and the replica draws about 1.3 uA
       through the 800 kOhm filter resistor with EN low.
   * - MOS terminal pairs reached up to 80 mV above VCC at the EN and DIVEN edges (a
       4 ns transient of the whole circuit at tt and ff_cold).
     - Standard-cell edges on bare gates, and switch gates swinging rail to rail, kicked
       the inverter outputs and the switched nodes past the rails through Cgd.
     - EN and DIVEN enter the bias block and the bank through 20 kOhm and 54 fF, the
       control nets carry 0.1 to 0.5 pF, the rail clamps are stronger and release about
       2 ns after EN, and NBUF, NDIVIN and NDIV carry 0.43 pF.
   * - An on bank switch saw 1.54 V from gate to drain at tt (osc).
     - Its source and drain sat at VSS, and the tank's common-mode ripple at 2 f0 took
       them below it.
     - An on switch is biased at LOW (about 0.12 V), a tap of the hold divider, and each
       gate line carries 0.2 pF against the ripple it picks up from the switches.
   * - The bit-3 gate line of the bank rose 5.6 mV above VCC at tt and 6.2 mV at ff_cold
       (osc, build/st_base_tt and the CI run of fae9624).
     - The line was held at VCC by a 2 um PMOS. The switch gates pick up 2 f0 ripple
       from the tank, and the channels, still settling towards LOW, pull the line up
       through their gate capacitance.
     - The bit drivers run between two gate rails held about 1% of VCC inside the
       supplies by an rppd chain that is open while EN is low. Ripple and offset now
       stay inside the rails (osc, build/st_a3_tt).
   * - The osc bench's post script stopped with "no vector v(xdut.xvar.sp)".
     - The probe list was generated before a circuit change and named nets that the run
       no longer had.
     - ``make all`` writes the probe list after every change, and a missing vector is an
       error of the post script.
   * - The collector currents of the drawn core could not be probed.
     - Extraction renames devices that share their nets (Q1A and Q1B become X6 and X7).
     - The probe list reads the extracted netlist and sums the currents of every
       extracted device on the nets of a drawn npn13G2.
   * - With the drawn cells stacked as inductor, core, varactor and band array, the tank
       rang at 72.7 GHz beside the carrier at ss_cold, code 1 (tune, extracted cells), and
       the third harmonic reached half the fundamental at tt, code 3.
     - 46 um of TP/TN bar between the core's base-divider capacitors and the varactor
       formed a second resonance near 3 f0, which the core's negative conductance kept
       going.
     - The varactor sits between the inductor and the core, 25 um of bar from the core's
       C1 plates. The third harmonic fell to about a tenth of the fundamental in the same
       runs. The varactor then tunes less, because the bar separates it from the bank,
       and its C-V centre was moved to 0.80 V to balance the two sides.
   * - tune stopped with "the tank does not oscillate" at ss_cold while the tank swung
       0.9 V.
     - Ripple of the distorted tank waveform near zero gave extra rising crossings, so
       the fundamental read twice too high and its amplitude near zero.
     - Crossings count only after the waveform has been a quarter of its half swing on
       the other side (meas/waveform.py, with tests on a wave with a strong third
       harmonic).
   * - Each whole-circuit transient took about 3 minutes with the extracted band array.
     - The extraction lists every switch finger as a device, and the 20 dummy units
       carried 200 idle fingers.
     - The dummy units keep their MIMs and resistors but no switch. The tank transients
       of tune and out start from a 0.5 V differential kick and run 3.5 and 4 ns.
   * - The pair still saturated with VB referred to VSS at n = 2: no tail current met
       both the loop-gain window and the forward-Vbc limit (tune at the four corners,
       schematic).
     - At equal loop gain a larger n needs more tail current and so more amplitude.
     - n = 1.5 from the n sweep on the macro's own bias (doc/sweep_n.rst).
   * - VB took so long to rise that osc read a tail Vce of 0.21 V at ss_hot.
     - The first VB leg ran 0.4 mA into 1 pF.
     - 0.8 mA into 0.2 pF.
   * - The loop gain of the steps bench spread from 2.59 to 6.54 over 30 mismatch samples.
     - It subtracted a separate copy of the core and bias, which drew its own mismatch.
     - The centre code is swept a second time with VB on VSS, so the loop gain comes from
       the macro's own core (tests/test_steps_post.py).
   * - div_in's clock bias sagged to 1.26 V at ss_hot.
     - It came from TP and TN through 6 kOhm.
     - div_in and div16 have a VCC port (1.42 V at ss_hot).
   * - The buffer followers carried 2.96 mA per emitter, the pair and cascodes 1.46 mA.
     - Too few emitters for the slew current into the pair's input.
     - Followers of Nx = 6, pair and cascodes of Nx = 14: 1.08 mA per emitter or less at
       ff_cold.
   * - The larger followers showed -2.6 kOhm to the tank.
     - An emitter follower driving a capacitive load has a negative input resistance.
     - A 115 Ohm rppd in series with each follower base keeps each side at 10 kOhm or more
       of either sign and 14.4 fF or less at every corner.
   * - The divider-alone deck failed its operating point with an .ic on the latch nodes.
     - The constraint fought the IREF diode at the operating point.
     - A 20 ps, 0.1 V pulse on one source at 0.1 ns kicks the latches instead.
   * - The first drawn core shorted TP, TN and TAIL.
     - The npn13G2 PCell lists its emitter pads among its Metal1 shapes, so the last one
       of the list was not the collector bar.
     - Bars are picked by position.
   * - LVS of the band array failed on the bias resistors.
     - The LVS deck counts 1.18 um a bend of a bent rppd, the model 0.73 um.
     - The schematic states the bent device as drawn (l = 9.36 um, b = 7).
   * - DRC of the drawn cells failed LU.b, TM1.b, TM2.b, M1.b and the Metal2 to Metal4
       minimum area.
     - No substrate tie near the array's switches, a dummy's via stack near its MIMs,
       notches beside wider strips, single-row via stacks.
     - A ptap and a VSS stub in every unit, MIMs moved clear, strips widened, 2 x 2 via
       stacks.
   * - With the measured wires the band sat at 19.3 GHz at tt (steps, extracted).
     - About 130 um of bar from the inductor to the band array, and the array's bus
       fringe of about 28 fF a side.
     - The centring capacitors removed, the unit MIM 3.3 um, the coil 103 pH after the
       stack was changed.
   * - CI took 56 min. A tank transient on the extracted array took 2 to 3 min.
     - Sparse 1.3 spent about half of each run factoring the matrix of the extracted
       cells, whose MOSFETs come back finger by finger.
     - The command benches run with KLU, which gives the same waveforms (tank frequency
       equal to 1e-8 at tt) in about half the time. Independent runs of one bench run
       side by side, one thread each, and the AC sweeps have 401 points.
   * - KLU lost the operating point at ff_cold, and it has no noise analysis.
     - Its pivoting does not carry the gmin and source stepping that Sparse 1.3 gets
       through at -40 C on ff devices.
     - A run whose KLU operating point fails takes nodesets from a one-step Sparse
       transient of the same deck, and falls back to Sparse if that fails too
       (benches/ngspice.py). Noise runs use Sparse, so osc became a command bench that
       runs its .noise apart from its transient.
   * - 1 nS from every node to ground (KLU's rshunt, tried as a convergence aid) moved the
       tank by 12 MHz at tt.
     - VVAR is fed through the 800 kOhm of its filter, so the 1 nS at each node on VVAR
       (about 12 nA in all) moved it by 8.7 mV.
     - rshunt is not used. A DC load on VVAR, such as varactor junction leakage at 125 C,
       moves the tank by about 1 MHz per nA.
   * - With the drawn tank, ff_cold trimmed code 14, one code short of the two spare codes
       at each end.
     - The tank spreads about 5% over the corners, and nothing centred the band after the
       drawn wires were measured.
     - A centring pair of 2 x 5.3 fF across the tank in band_bank moves every corner two
       codes down (code 7 at tt, 3 at ss_hot).
   * - cv and steps did not finish at the x_slow_bcs crossing (ss devices, bcs passives
       and HBTs).
     - Sparse 1.3 loses the operating point there on a NaN in the HBT's self-heating, and
       each sweep of the deck tried again.
     - cv and steps became command benches with the solver fallback. KLU finds that
       operating point, and nodesets from it carry the codes where KLU alone fails.
   * - After a KLU run failed part-way, steps read 34 sweeps instead of 17.
     - The sweeps written before the failure stayed in the appended raw file.
     - Each attempt deletes the files that the run appends to.
   * - The tune bench trimmed tt to 23.99 GHz at 0.75 V, about half a step off.
     - Its code search scaled the AC resonances by the transient-to-AC ratio of the
       first code tried, and that ratio drifts by 0.4% over five codes.
     - The search takes the ratio again at each code that it lands on and uses the
       transient frequency wherever one was run.
   * - The model bench's start-up estimate stopped with the tail node "still +0.151 V
       from the final value" 7 ns after EN.
     - With the tank held at VCC, VB overshoots its operating point after EN, so the
       tail node passes its final level and has not come back 7 ns later.
     - The bias start time is the first rise through 90% of the way to the operating
       point, over a 12 ns run.
   * - The model bench's core-off sweep found no operating point with either solver.
     - VB was shorted to VSS from the start, and that operating point is not reached
       from the usual starting guess.
     - The core-on and core-off sweeps run in one deck, the short switched in by
       alterparam after the core-on sweep, as in steps.
   * - The model bench's AC fit at 125 C took 13 minutes at tt.
     - Every sweep resets the operating point, and at 125 C KLU loses it and each of the
       32 points needs gmin stepping.
     - Away from the corner's own temperature the fit sweeps six codes (0, 1, 2, 4, 8
       and 15, which set every bit apart) and VTUNE in 0.2 V steps.
   * - The clean-clone CI run of commit f6f4b29 ended SIGNOFF FAIL: pnoise at ff_cold
       passed its 30-minute time-out, and the trim fault was caught without the text
       that its entry expected.
     - With the model bench added, up to 24 simulations shared the 8 cores, and pnoise at
       ff_cold, which needs the nodeset fallback for every run, took longer than 30
       minutes. pytest prints the failed assertion's text, "FAIL the trim refused the
       part", not the bench's line "model: FAIL".
     - pnoise has a 60-minute time-out, and the fault expects "the trim refused the
       part".
   * - The model's tuning curves fall above about 1.0 V.
     - The large-signal share of the varactor's swing is a line through the transients
       at 0.3 and 1.2 V, and it keeps falling where the small-signal C-V has saturated.
     - Not mended. The model is exact at the fitted points and is judged at 0.75 V; the
       datasheet says where its curve is a property of the fit.
   * - The clean-clone CI run of commit 61f1d76 took 94 min and ended SIGNOFF FAIL,
       because steps at ff_cold passed its 20-minute time-out.
     - At ff_cold a bench's first KLU run spends about 2.5 min in gmin and source
       stepping before it falls back to nodesets, and each of the 17 sweeps of 401
       points took about 20 s. The model bench's runs at 125 C switched KLU off for
       its runs at the corner's own temperature too. Every whole-circuit transient
       carried 150 extracted switch fingers.
     - The sweeps have 101 points (every resonance of the model bench's 27 C fit within
       0.0006% of the 401-point value). KLU's fallback is kept apart for each
       temperature. The unit switch is drawn as two 5 um fingers, which cuts a 2.5 ns
       transient at tt from 113 s to 83 s (the model bench's code-8 deck run alone in
       ngspice, extracted cells) and raises the unit's on-state Q from 13.3 to 14.7 (a
       deck of the unit alone at tt, drawn sizes).
   * - With the trapezoidal rule in place of gear, osc at ff_cold (signoff sim, extracted
       core, varactor and array) read a core Vbc margin of -0.045 V against +0.046 V.
     - A mode near 171 GHz, the seventh harmonic, rings at the core's bases with about
       100 mV under trap and 5 mV under gear. The lumped wire and coil models give that
       mode almost no loss, and gear damps it.
     - Gear is kept, because the loss of that mode is not modelled. Note that gear at
       0.5 ps reads the tank about 0.15% below gear at 0.25 ps, which trap at 0.5 ps
       matches within 0.002% in half the time (the model bench's code-8 deck at tt run
       alone in ngspice, extracted cells).
   * - In the clean-clone CI run of commit a7f5ff6, steps at tt sample 26 found no
       operating point with either solver.
     - Under both solvers the first Newton steps from zero met a NaN in the
       self-heating of that sample's devices.
     - A third attempt runs a 3 ns power-up transient from zero (uic) with KLU, whose last
       point gives the nodesets (benches/ngspice.py). The sample then runs as the others.
   * - The tank transients of tune, model, vvar, divrange, pnoise and out, started from
       an .ic imbalance of 0.5 V, read the tank frequency 0.2% (3.5 ns runs) to 0.36%
       (2.5 ns runs) above the settled value, and read the core's stress in a state the
       circuit does not hold: at code 8 (tt) the frequency fell from 23.88 to 23.72 GHz
       over 11 ns while the pair's bases rose from 1.02 to 1.23 V and the tail node from
       0.28 to 0.51 V (one 12 ns deck of the model bench's code-8 run, ngspice alone,
       extracted cells).
     - ngspice holds an .ic node with a large conductance through the operating point.
       The coil is a short at DC, so the held imbalance drives a large current through
       it, which swings the tank to 4 V differential in the first cycle. That swing
       pumps the base coupling capacitors down, and they recover through the base
       resistors with about 2.2 ns, longer than the runs.
     - The tank starts from its own operating point and a current pulse of 40 mA for
       about 6 ps between TP and TN (benches/tank.py, KICK), which rings it to about
       0.9 V. At code 8 (tt) the frequency then lies within 0.02% of its value at 7.5 ns
       from 0.25 ns on, and the bias nodes start where they sit. The runs are 2 ns with
       the figures from the last nanosecond (the model bench's judge and fit runs 1.5 ns,
       figures from 0.5 to 1.5 ns; out 2.5 ns, figures from 1 to 2.5 ns). With the
       settled state, tune reads the tail Vce 0.40 to 0.44 V at the trimmed codes, and
       the forward-Vbc margin -0.079 V at ss_hot (code 2) and -0.078 V at ss_cold (code
       3); signoff sim of tune at each corner, extracted cells.
   * - The forward-Vbc margin at ss_hot and ss_cold stays negative after the kick repair.
     - The swing is largest at the low codes, where the fewest bank switches are on:
       0.93 V differential at code 0 against 0.48 V at code 15 (model bench at tt), and
       0.68 V at ss_hot's trimmed code 2. Lowering VB moves the margin and the tail Vce
       against each other: with the VB resistor 7.6 um in place of 9.17 um the margin at
       ss_cold rose by 32 mV and tune's tail Vce fell by 31 mV. The osc run at code 8,
       with 0.335 V of tail Vce at ss_cold, is expected to lose about the same (not run).
     - Less tail current at the low codes closes it: at ss_hot, code 2, ITRIM 3 gave
       -0.033 V and ITRIM 2 +0.018 V (tune's final deck rerun in ngspice with ITRIM
       changed). The tester now sets ITRIM with the band code, 1 at codes 0 and 1, 2 at
       2 and 3, 3 at 4 to 6 and 4 above (model/trim_band.sv, ITRIM_OF_CODE in
       benches/tank.py), and every bench runs each code at its ITRIM. The margin is then
       +0.016 V at ss_hot (code 2) and +0.022 V at ss_cold (code 3), with the tail Vce
       at 0.449 and 0.401 V (signoff sim of tune at each corner, extracted cells). The
       centre code keeps ITRIM 4, so the loop-gain row and the code-8 benches are as
       before.
   * - With BAND and ITRIM held through resistors, cv at ff_cold (CI run of commit
       17e2560) read 0.14 local step above 0.75 V against 2.06 before, and osc there a
       peak Vce of 1.76 V.
     - When gmin and source stepping fail, ngspice runs a transient from zero and goes on
       from its last point as if it were the operating point. With the buffers that
       transient had failed too, so the run fell back to nodesets; without them it
       ended, and left the circuit in a state it does not rest in.
     - Every run deselects that transient (``optran 1 1 1 0 1u 0`` at the head of its
       control section, benches/ngspice.py), so a lost operating point fails at once and
       the run goes on to the nodesets, as it did with the buffers; a log that still shows
       the transient counts as lost. Commit b85a127 only caught it in the log, so the
       first KLU run of each bench at ff_cold ran to its end first: in its clean-clone CI
       run osc at ff_cold spent the first 17 of its 45 minutes so. With the transient
       deselected the ff_cold code-0 deck of tune fails its operating point in 17 s (ngspice
       alone), and cv at tt gives the same figures.
   * - Ten standard-cell buffers drove the fixture's control pins in every run.
     - Seven of them (BAND and ITRIM) never switch inside a run, yet their 28 transistors
       were evaluated at every step.
     - BAND and ITRIM are held by their levels through 1 kOhm (benches/fixture.inc); EN
       and DIVEN keep their buffers. A 1.5 ns transient at code 8 (tt) took 50 s in place
       of 56 s, with the frequency the same to 1e-8 (ngspice alone, extracted cells).
   * - Each AC point of a sweep parsed the whole deck again.
     - alterparam takes effect only through reset, which rebuilds the circuit (about 2 s).
     - The sweeps set the BAND and VTUNE sources in place with alter
       (benches/tank.py, set_point); the steps bench at tt gives the same figures and a
       mismatch sample the same resonance to every printed digit.
   * - A coarser step of 1 ps for osc and out was tried to halve their cost.
     - Under gear, 1 ps damps the harmonics of the pair's switching waveform: at tt osc
       read the mean tail node 0.443 V against 0.494 V at 0.5 ps, the forward-Vbc margin
       0.115 V against 0.053 V and the tank 0.26% lower (signoff sim of osc at tt).
     - Rejected: every bench keeps 0.5 ps.
   * - pnoise at ss_hot stopped at code 3, 1.176 V and 24.021 GHz, with a Kvco of
       441 MHz/V from two transients 0.38 V apart.
     - The scaled AC curve put 24.125 GHz at 0.79 V on code 3, where the transient read
       23.85 GHz, and the bench kept the nearer of its two transients however far off it
       was. A first search by transients alone then failed at code 2: a secant across the
       varactor's step landed at 0.58 V, below the point already found under the target,
       and the search ran out of its eight transients.
     - pnoise searches by transients to within 0.1% of 24.125 GHz between 0.3 and 1.2 V,
       moves to the next code where an end falls short, keeps each step between the
       nearest points on either side of the target, and takes Kvco from the placed
       transient and one 25 mV above it (meas/search.py, placement; at most ten
       transients). At ss_hot it places code 2 at 0.834 V and 24.145 GHz in eight
       transients, with a Kvco of 949 MHz/V and -96.6 dBc/Hz (signoff sim of pnoise at
       ss_hot, extracted cells).
   * - A transient of the whole circuit at tt code 6 read 26.65 GHz with the schematic
       varactor, core and band array, against 24.125 GHz in tune on their layouts, so a
       code search on the schematic lands about nine codes away from the drawn part's.
     - The schematic cells leave out the drawn diffusion area of the varactor (about
       27 um^2 a side to the NWell), the wiring of every drawn cell and the array's bars.
     - The varactor's sizes were set on its drawn and extracted cell, which
       ``layout/draw_core.py`` draws from the same sizes as ``circuits/varactor.sp``.
       The core and the band array stay as drawn.
   * - tune at tt stopped in its first transient with "Timestep too small" at 7.5 ps, at
       the end of the tank kick, on the VCOMP diode (npn13G2, Nx = 20, 100 uA).
     - The 20-emitter diode on VCC stalls the step control at the kick's edge. The same
       deck runs through with Nx = 4, and so does every later tune run with Nx = 4 at
       about 4 uA per emitter, so the emitter count and not the density is at fault.
     - The diode has Nx = 4, and a 10 kOhm emitter resistor on its IREF sink cuts its
       current to about 15 uA, which gives the low density and 1.3 mV/C.
   * - The first cut of the compensation (8 fingers of 0.5 um on the 48-finger pair,
       21 um coupling caps, VCOMP 0.75 V at tt) held f(0.75 V) within -6 and -23 MHz of
       its 27 C value at tt, but moved the tt trim from code 6 to code 3; ss would trim
       below code 2.
     - A segment in inversion adds most of its own capacitance at 27 C, and the
       larger coupling caps add to it, about 2.7 band codes in all.
     - The bias resistors lie along the bottom of the well, so the varactor cell is 6 um
       shorter on the coil side (tank wire 21 to 15 um). The band bank's 2 x 5.3 fF
       centring pair is removed, the segment is 4 fingers of 0.9 um and VCOMP sits
       about 50 mV higher. tt trims code 8, ss codes 4 and ff_cold code 12.
   * - The varactor's c_ratio fell to 1.341 at ss_hot with VCOMP stood in by VCC - 0.7 V,
       then to 1.362 at ff_cold with a stand-in that follows temperature.
     - The segment's capacitance does not move with VTUNE, so it lowers the ratio of the
       differential capacitance between 0.3 and 1.2 V.
     - The coupling caps are 34 x 21 um and the segment channels 0.9 um. The bench's
       VCOMP stand-in is VCC less the Vbe of the bias block's diode at its current, so
       that it follows temperature as VCOMP does. c_ratio reads 1.383 at ss_cold, its
       worst corner (signoff run of signoff/varactor.toml).
   * - pnoise's FM term took the noise of VTUNE against the SP diffusion, times Kvco, and
       left out the 1 MHz noise of VCOMP on the compensation segment.
     - The term was set up before the segment, whose gates sit on VCOMP and whose
       diffusions are the tuning pair's. The diffusions also tune the tank through their
       junctions to the NWell. In transients at tt (code 7, 0.734 V) the tank moves by
       -3104 MHz/V with VVAR against 1541 MHz/V with VTUNE and 912 MHz/V with VCOMP.
     - Four noiseless sources outside the macro sum VTUNE, VCOMP, SP and SN, weighted by
       these large-signal slopes with half the VVAR slope on each diffusion, and one .noise
       run gives the frequency deviation. The slopes against VCOMP and VVAR come from two
       transients with the node held 25 mV above its operating point, which run beside the
       noise runs and add about 25 s to the bench at tt. At tt the FM term is -99.2 dBc/Hz
       against -101.3 dBc/Hz from the former output at the same point, and VCOMP alone
       gives -111.8 dBc/Hz. The sums are -95.6 dBc/Hz at tt, -96.0 at ss_cold and
       -96.2 at ff_cold (signoff sim of pnoise at each, extracted core, varactor and
       array). ss_hot was not run again.
   * - AC slopes against VCOMP and VVAR, scaled by the transient over the AC Kvco at the
       placed point, gave a VCOMP slope of 255 MHz/V at ss_cold and 2023 MHz/V at ff_cold,
       where held transients read 864 and 924 MHz/V.
     - The swing smooths each C-V curve by its own amount. At ss_cold the segment sits in
       inversion, where its AC slope is small and the swing reaches its step. At ff_cold
       the placed point lies off the tuning pair's AC step, so the ratio read 1.8.
     - The slopes are taken from held transients, as above.
   * - VVAR read 1.259 V at ss_cold, above the VCC - 0.2 V ceiling for a diffusion bias
       (1.225 V at the 1.425 V supply).
     - The replica puts the diffusions a source-gate voltage above the 0.76 V gate
       reference, and the sg13_lv PMOS needs about 0.49 V at its C-V centre when slow
       and cold.
     - Not mended. A reference of 0.74 V at tt met the ceiling (1.212 V) but moved the
       C-V step down, and tuning_above_centre fell to 0.494 at ss_cold and 0.698 at
       ss_hot (cv). The reference stays at 0.80 V and the item stays open
       (doc/attempts/diffusion_bias.rst).
   * - The model's tuning slope from 0.725 to 0.775 V at the trimmed code read 24.0% above
       the transistors at ss_cold and 14.6% at tt (model_slope, CI run of commit fae9624).
     - The varactor term was a tanh with a width of its own, fitted to five code-8
       transients 0.25 V apart, which leave the slope at 0.75 V free. The tank's swing
       sweeps the varactor's narrow AC step, so the large-signal curve is flatter at its
       centre than that tanh, and its slope falls as the swing grows from code to code.
     - The varactor term is the AC step averaged over one cycle of the swing
       (``swept_fit`` in meas/model_fit.py), and the peak of that sweep follows the model's
       swing at each code and ITRIM, quadratic in code through codes 0, 8 and 15.
       model_slope reads 1.8% at tt, 4.6% at ss_hot, 4.1% at ss_cold and 3.0% at
       ff_cold (signoff sim of the model bench at each corner, extracted cells). The
       attempt is recorded in doc/attempts/model_slope.rst.
   * - make mismatch on the present circuit lost the operating point in 17 of 30 steps
       samples at ff_cold, under KLU, with nodesets and under Sparse alike.
     - KLU alone finds no operating point for ff devices at -40 C, so the bench's one run of
       17 sweeps took nodesets from code 0. From them KLU lost a later code's operating
       point (a NaN in the HBT self-heating at the first step), at no fixed code: in the 17
       samples it failed at codes 10 to 15, and with the codes split in two runs of eight,
       samples 12 and 13 failed at code 6. A run of the core-off sweep on its own changed
       nothing (17 of 30 again).
     - A run of several codes that loses its operating point under KLU with nodesets is
       run again in two halves, each from its own first code, down to single codes under
       Sparse, and the core-off sweep runs on its own (benches/steps.py; tank.resonances
       does the same for the AC guides). Samples 3, 12 and 13 at ff_cold, run alone with
       the header and cells of make mismatch and the codes run one at a time once lost,
       then gave every figure.
   * - The clean-clone CI run of commit b53dcbd took 40 min 36 s, against an aim of 30.
     - At ff_cold a run of several points in each command bench (the AC guide of tune,
       pnoise and model, a group of steps codes) lost its operating point under KLU with
       nodesets, and every later run of that bench then went to Sparse alone. Under the
       load of CI that took tune and pnoise at ff_cold to 25 minutes and model to 21.
     - A run that loses the point with nodesets falls back to Sparse by itself, and later
       runs still take nodesets (benches/ngspice.py). Run four at a time beside a mismatch
       run, tune, pnoise and model at ff_cold then took 14.3, 14.1 and 13.2 minutes and
       steps 6.3, and the clean-clone CI run of commit 36ab6b3 took 39 min 28 s. In that
       run the AC guides of several codes still went to Sparse alone at ff_cold (six
       minutes in pnoise), and each ff_cold bench lost up to two minutes to KLU alone
       first. A run of several points now goes on in halves where it loses the point
       (tank.resonances, benches/steps.py), and a run with nodesets to fall back on
       skips KLU alone for ff devices below 0 C.
   * - In band_array, two TopVia2 cuts on the TN bar, at (32, 117.8) and (96, 117.8) um,
       had no TopMetal2 above them, against the kit's rule that a TopVia2 lies wholly
       inside TopMetal2 (TV2.d). The kit's KLayout deck, which signoff runs, passed them.
     - Each TN column drew a TopVia2 at the TN bar, but only the TN feed column has
       TopMetal2 there. The deck takes TV2.d as an enclosure check, which flags a cut
       that crosses the metal's edge but not one wholly outside it.
     - The bar rises to TopMetal2 under the TN feed alone. ``layout/check_cuts.py`` runs
       in ``make layout`` and fails where any part of a via cut of a drawn cell lies
       outside either of its metals.
