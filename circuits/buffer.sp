* ------------------------------------------------------------------------------
* buffer.sp   AC-coupled followers into a cascoded 100 Ohm CML driver
* ------------------------------------------------------------------------------

.subckt buffer TP TN OUTP OUTN NBUF NPAIR NCAS VDDO VSS

* NBUF biases the follower sinks whenever EN is high and NPAIR the pair's
* tail only while IQEN is low, so the tank sees the followers in both modes.

* ------------------------------------------------------------------------------
* Input followers
* ------------------------------------------------------------------------------

* The follower bases sit at VDDO in every mode.
xccp      TP            input_p       cap_cmim  w=4.5u  l=4.5u                 $ 30 fF, about 80% of the tank swing at the base
xccn      TN            input_n       cap_cmim  w=4.5u  l=4.5u
xrbp      VDDO          base_p        VSS  rppd  w=0.5u   l=19.2u              $ 10 kOhm, carries base current only
xrbn      VDDO          base_n        VSS  rppd  w=0.5u   l=19.2u

* A follower driving a capacitive load shows a negative input resistance
* (about -2.6 kOhm at the tank at tt). The series base resistor cancels most
* of it, so the tank sees 9 to 14.5 fF and 10 kOhm or more, of either sign,
* per side at every corner.
xrsp      input_p       base_p        VSS  rppd  w=2u     l=0.62u              $ 115 Ohm
xrsn      input_n       base_n        VSS  rppd  w=2u     l=0.62u

* followers
xqfp      VDDO          base_p        follow_p      VSS  npn13G2  Nx=6         $ 1.15 mA per emitter at the ff_cold slew peak
xqfn      VDDO          base_n        follow_n      VSS  npn13G2  Nx=6

* Follower sinks are cascoded from NCAS, because the emitters sit up to 2.1 V
* and rise towards VDDO when the current is off.
xqcsp     follow_p      NCAS          sink_p        VSS  npn13G2  Nx=2
xqcsn     follow_n      NCAS          sink_n        VSS  npn13G2  Nx=2
xqssp     sink_p        sink_rail     sink_ep       VSS  npn13G2  Nx=4         $ 4 units, 2 mA
xqssn     sink_n        sink_rail     sink_en       VSS  npn13G2  Nx=4
xrssp     sink_ep       VSS           VSS  rppd  w=8u     l=0.5u               $ 25 Ohm, unit 100 Ohm / 4
xrssn     sink_en       VSS           VSS  rppd  w=8u     l=0.5u
xcspp     sink_p        VSS           cap_cmim  w=12u   l=12u                  $ 0.2 pF, damps the sink rail kick through Cbc
xcspn     sink_n        VSS           cap_cmim  w=12u   l=12u

* The sinks turn on about 2 ns after the tail, so the follower emitters
* fall slowly from their idle level and the step through the pair coupling
* caps stays small.
xrsink    NBUF          sink_rail     VSS  rppd  w=1u     l=3.6u               $ 1 kOhm, about 5 mV of base-current drop
xcsink    sink_rail     VSS           cap_cmim  w=32u   l=32u                  $ 1.5 pF

* The pair is AC-coupled and biased from NCAS, so the tail node stays near
* VCC - Vbe however far the follower emitters have settled. DC-coupled, the
* tail pulls its own collector to VSS whenever NBUF leads the follower bias.
xcpp      follow_p      drive_p       cap_cmim  w=14u   l=14u                  $ 0.3 pF, 84% of the follower swing
xcpn      follow_n      drive_n       cap_cmim  w=14u   l=14u
xrdp      NCAS          drive_p       VSS  rppd  w=1u     l=3.6u               $ 1 kOhm, pair bases at VCC in every mode
xrdn      NCAS          drive_n       VSS  rppd  w=1u     l=3.6u

* ------------------------------------------------------------------------------
* Cascoded pair
* ------------------------------------------------------------------------------

xqpp      collect_n     drive_p       pair_tail     VSS  npn13G2  Nx=14        $ 0.75 mA per emitter switched, 1.1 mA at the ff_cold peak
xqpn      collect_p     drive_n       pair_tail     VSS  npn13G2  Nx=14
xqkp      OUTP          cascode_base  collect_p     VSS  npn13G2  Nx=14        $ matches the pair
xqkn      OUTN          cascode_base  collect_n     VSS  npn13G2  Nx=14

* The base current drop lowers the cascode base most when hot, where the
* cascode has the least Vce. No current flows here with NPAIR off.
xrkb      VDDO          cascode_base  VSS  rppd  w=0.5u   l=7.5u               $ 4 kOhm
xckb      cascode_base  VDDO          cap_cmim  w=26u   l=26u                  $ 1 pF

* tail, 21 units
xqt1      pair_tail     NPAIR         tail_e1       VSS  npn13G2  Nx=7         $ 10.5 mA in all, -2 dBm with cascode Vbc below 0.5 V
xqt2      pair_tail     NPAIR         tail_e2       VSS  npn13G2  Nx=7
xqt3      pair_tail     NPAIR         tail_e3       VSS  npn13G2  Nx=7
xrt1      tail_e1       VSS           VSS  rppd  w=20u    l=0.79u              $ 14.3 Ohm, unit 100 Ohm / 7
xrt2      tail_e2       VSS           VSS  rppd  w=20u    l=0.79u
xrt3      tail_e3       VSS           VSS  rppd  w=20u    l=0.79u

* The snubber holds the tail node down while NPAIR rises through the tail
* Cbc. Its resistor keeps the 2f0 current of the tail node out of the cap,
* where pair mismatch would turn it into second harmonic.
xrpt      pair_tail     snubber       VSS  rppd  w=2u     l=3.6u               $ 500 Ohm
xcpt      snubber       VSS           cap_cmim  w=18u   l=18u                  $ 0.5 pF

* pull-ups
xrlp      VDDO          OUTP          VSS  rppd  w=10u    l=1.65u              $ 50 Ohm, back-terminates the 100 Ohm load
xrln      VDDO          OUTN          VSS  rppd  w=10u    l=1.65u

.ends buffer
