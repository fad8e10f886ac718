* ------------------------------------------------------------------------------
* iq_in.sp   AC-coupled tank followers driving the polyphase filter
* ------------------------------------------------------------------------------

* The sinks run from NIQIN whenever EN is high, so the tank sees the same load
* with IQEN high or low. The cascode bases sit on VCC, as in div_in, so the
* idle emitters can float up towards VDDO with every npn13G2 below 1.5 V.
.subckt iq_in TP TN INP INN NIQIN VCC VDDO VSS

* input coupling
XCIP  TP      INPUTP  cap_cmim        w=3.6u    l=3.6u      ; 20 fF, tank load within 10 fF a side
XCIN  TN      INPUTN  cap_cmim        w=3.6u    l=3.6u      ; 20 fF, tank load within 10 fF a side
XRBP  VDDO    BASEP   VSS     rppd      w=0.5u    l=39u       ; 20 kOhm, small base current drop
XRBN  VDDO    BASEN   VSS     rppd      w=0.5u    l=39u       ; 20 kOhm, small base current drop

* The filter is a capacitive load, so the follower shows a negative input
* resistance. The series base resistor cancels it to 20 kOhm or more, of
* either sign, at the tank.
XRSP  INPUTP  BASEP   VSS     rppd      w=2u      l=0.25u     ; 67 Ohm
XRSN  INPUTN  BASEN   VSS     rppd      w=2u      l=0.25u     ; 67 Ohm

* followers
XQFP  VDDO    BASEP   INP     VSS     npn13G2   Nx=5        ; 0.6 mA per emitter at rest
XQFN  VDDO    BASEN   INN     VSS     npn13G2   Nx=5        ; 0.6 mA per emitter at rest

* cascoded sinks, six units each
XQCP  INP     VCC     CASCP   VSS     npn13G2   Nx=6
XQCN  INN     VCC     CASCN   VSS     npn13G2   Nx=6
XQSP  CASCP   NIQIN   SINKP   VSS     npn13G2   Nx=6        ; six mirror units, 3 mA, above the filter's peak current
XQSN  CASCN   NIQIN   SINKN   VSS     npn13G2   Nx=6        ; six mirror units, 3 mA, above the filter's peak current
XRSKP SINKP   VSS     VSS     rppd      w=12u     l=0.5u      ; 100/6 Ohm
XRSKN SINKN   VSS     VSS     rppd      w=12u     l=0.5u      ; 100/6 Ohm

* At EN turn-on the cascode emitter falls before the idle follower emitter
* does. The capacitor couples the two to keep the cascode below 1.5 V.
XCTP  INP     CASCP   cap_cmim        w=5u      l=5u        ; 38 fF
XCTN  INN     CASCN   cap_cmim        w=5u      l=5u        ; 38 fF

* wire loads, estimates
XWBP  BASEP   VSS     cparasitic      c=2f
XWBN  BASEN   VSS     cparasitic      c=2f
XWEP  INP     VSS     cparasitic      c=4f
XWEN  INN     VSS     cparasitic      c=4f
.ends iq_in
