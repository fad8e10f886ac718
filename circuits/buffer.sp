* ------------------------------------------------------------------------------
* buffer.sp   AC-coupled followers into a cascoded 100 Ohm CML driver
* ------------------------------------------------------------------------------

.subckt buffer TP TN OUTP OUTN NBUF NCAS VDDO VSS

* ------------------------------------------------------------------------------
* Input followers
* ------------------------------------------------------------------------------

* The base bias node is switched to VDDO only while NBUF is on. With NBUF off
* it rests at NCAS, which keeps the followers, the pair and the tail below
* 1.5 V of Vce instead of floating the whole stack up towards VDDO.
xqgt      switch_gate   NCAS          switch_mid    VSS  npn13G2  Nx=1
xqgb      switch_mid    NBUF          switch_e      VSS  npn13G2  Nx=1         $ 1 unit, 0.5 mA
xrge      switch_e      VSS           VSS  rppd  w=4u     l=1.27u              $ 100 Ohm
xrmu      NCAS          switch_mid    VSS  rppd  w=0.5u   l=1946u              $ 1 MOhm, holds the stack midpoint when off
xrmd      switch_mid    VSS           VSS  rppd  w=0.5u   l=5838u              $ 3 MOhm
xrgu      VDDO          switch_gate   VSS  rppd  w=1u     l=7.4u               $ 2 kOhm, gate 1.0 V below VDDO
xmbias    base_bias     switch_gate   VDDO          VDDO sg13_lv_pmos  w=4u     l=0.13u
xrbrest   base_bias     NCAS          VSS  rppd  w=0.5u   l=1946u              $ 1 MOhm

* coupling and base bias
xccp      TP            base_p        cap_cmim  w=4.5u  l=4.5u                 $ 30 fF, about 80% of the tank swing at the base
xccn      TN            base_n        cap_cmim  w=4.5u  l=4.5u
xrbp      base_bias     base_p        VSS  rppd  w=0.5u   l=19.2u              $ 10 kOhm, carries base current only
xrbn      base_bias     base_n        VSS  rppd  w=0.5u   l=19.2u

* followers
xqfp      VDDO          base_p        follow_p      VSS  npn13G2  Nx=2         $ 1 mA per emitter
xqfn      VDDO          base_n        follow_n      VSS  npn13G2  Nx=2

* Follower sinks are cascoded from NCAS, because the emitters sit up to 2.1 V
* and rise towards VDDO when the current is off.
xqcsp     follow_p      NCAS          sink_p        VSS  npn13G2  Nx=2
xqcsn     follow_n      NCAS          sink_n        VSS  npn13G2  Nx=2
xqssp     sink_p        NBUF          sink_ep       VSS  npn13G2  Nx=4         $ 4 units, 2 mA
xqssn     sink_n        NBUF          sink_en       VSS  npn13G2  Nx=4
xrssp     sink_ep       VSS           VSS  rppd  w=8u     l=0.5u               $ 25 Ohm, unit 100 Ohm / 4
xrssn     sink_en       VSS           VSS  rppd  w=8u     l=0.5u

* ------------------------------------------------------------------------------
* Cascoded pair
* ------------------------------------------------------------------------------

xqpp      collect_n     follow_p      pair_tail     VSS  npn13G2  Nx=10        $ 1.2 mA per emitter when fully switched
xqpn      collect_p     follow_n      pair_tail     VSS  npn13G2  Nx=10
xqkp      OUTP          cascode_base  collect_p     VSS  npn13G2  Nx=10
xqkn      OUTN          cascode_base  collect_n     VSS  npn13G2  Nx=10

* The base current drop lowers the cascode base most when hot, where the
* cascode has the least Vce. No current flows here with NBUF off.
xrkb      VDDO          cascode_base  VSS  rppd  w=0.5u   l=7.5u               $ 4 kOhm
xckb      cascode_base  VDDO          cap_cmim  w=26u   l=26u                  $ 1 pF

* tail, 24 units
xqt1      pair_tail     NBUF          tail_e1       VSS  npn13G2  Nx=8
xqt2      pair_tail     NBUF          tail_e2       VSS  npn13G2  Nx=8
xqt3      pair_tail     NBUF          tail_e3       VSS  npn13G2  Nx=8
xrt1      tail_e1       VSS           VSS  rppd  w=20u    l=0.69u              $ 12.5 Ohm, unit 100 Ohm / 8
xrt2      tail_e2       VSS           VSS  rppd  w=20u    l=0.69u
xrt3      tail_e3       VSS           VSS  rppd  w=20u    l=0.69u

* pull-ups
xrlp      VDDO          OUTP          VSS  rppd  w=10u    l=1.65u              $ 50 Ohm, back-terminates the 100 Ohm load
xrln      VDDO          OUTN          VSS  rppd  w=10u    l=1.65u

.ends buffer
