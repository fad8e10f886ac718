* ------------------------------------------------------------------------------
* div_in.sp   AC-coupled tank followers driving the first divider stage
* ------------------------------------------------------------------------------

* The cascode bases and the CKP/CKN common mode sit on VCC, so with EN low the
* follower emitters can float up towards VDDO while every npn13G2 below them
* stays under 1.5 V.
.subckt div_in TP TN CKP CKN NDIVIN VCC VDDO VSS

* input coupling
XCIP  TP      BASEP   cap_cmim        w=3u      l=3u        ; 14 fF, 3 fF differential at the tank
XCIN  TN      BASEN   cap_cmim        w=3u      l=3u        ; 14 fF, 3 fF differential at the tank
XRBP  VDDO    BASEP   VSS     rppd      w=0.5u    l=39u       ; 20 kOhm, small base current drop
XRBN  VDDO    BASEN   VSS     rppd      w=0.5u    l=39u       ; 20 kOhm, small base current drop

* followers
XQFP  VDDO    BASEP   EMITP   VSS     npn13G2   Nx=3        ; 1.1 mA per emitter at the ff_cold slew peak
XQFN  VDDO    BASEN   EMITN   VSS     npn13G2   Nx=3        ; 1.1 mA per emitter at the ff_cold slew peak

* cascoded sinks, three units each
XQCP  EMITP   VCC     CASCP   VSS     npn13G2   Nx=3
XQCN  EMITN   VCC     CASCN   VSS     npn13G2   Nx=3
XQSP  CASCP   NDIVIN  SINKP   VSS     npn13G2   Nx=3        ; three mirror units, 1.5 mA
XQSN  CASCN   NDIVIN  SINKN   VSS     npn13G2   Nx=3        ; three mirror units, 1.5 mA
XRSP  SINKP   VSS     VSS     rppd      w=6u      l=0.5u      ; 100/3 Ohm
XRSN  SINKN   VSS     VSS     rppd      w=6u      l=0.5u      ; 100/3 Ohm

* At EN turn-on the cascode emitter falls before the idle follower emitter
* does. The capacitor couples the two to keep the cascode below 1.5 V.
XCTP  EMITP   CASCP   cap_cmim        w=3.6u    l=3.6u      ; 20 fF
XCTN  EMITN   CASCN   cap_cmim        w=3.6u    l=3.6u      ; 20 fF

* output coupling and clock bias
XCOP  EMITP   CKP     cap_cmim        w=5.5u    l=5.5u      ; 46 fF, 0.25 V differential clock at tt
XCON  EMITN   CKN     cap_cmim        w=5.5u    l=5.5u      ; 46 fF, 0.25 V differential clock at tt
XRKP  VCC     CKP     VSS     rppd      w=1u      l=3.6u      ; 1 kOhm, carries the div16 base currents
XRKN  VCC     CKN     VSS     rppd      w=1u      l=3.6u      ; 1 kOhm, carries the div16 base currents

* wire loads, estimates
XWBP  BASEP   VSS     cparasitic      c=2f
XWBN  BASEN   VSS     cparasitic      c=2f
XWEP  EMITP   VSS     cparasitic      c=3f
XWEN  EMITN   VSS     cparasitic      c=3f
XWKP  CKP     VSS     cparasitic      c=4f
XWKN  CKN     VSS     cparasitic      c=4f
.ends div_in
