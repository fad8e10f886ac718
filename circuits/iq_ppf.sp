* ------------------------------------------------------------------------------
* iq_ppf.sp   Two-stage RC polyphase filter, I and Q from the tank
* ------------------------------------------------------------------------------

* Phase k of a stage takes its resistor from input k and its capacitor from
* input k-1, so the sequence whose phase advances with k passes and the other
* is nulled at the stage pole. The differential input drives phases 0 and 1
* from INP and phases 2 and 3 from INN. Phase 3 lags phase 0, so it is QP.
* The poles sit about 10% either side of 24.125 GHz, wide enough for the
* +24% to -20% spread of rppd with MIM and for the whole band.
.subckt iq_ppf INP INN IP IN QP QN VSS

* ------------------------------------------------------------------------------
* Stage 1, pole near 22.1 GHz
* ------------------------------------------------------------------------------

XR10  INP     MID0    VSS     rppd      w=1u      l=0.5u      $ 200 Ohm, about 70 Ohm at each input for the followers
XR11  INP     MID1    VSS     rppd      w=1u      l=0.5u
XR12  INN     MID2    VSS     rppd      w=1u      l=0.5u
XR13  INN     MID3    VSS     rppd      w=1u      l=0.5u
XC10  INN     MID0    cap_cmim        w=4.9u    l=4.9u      $ 36 fF, RC for 22.1 GHz
XC11  INP     MID1    cap_cmim        w=4.9u    l=4.9u
XC12  INP     MID2    cap_cmim        w=4.9u    l=4.9u
XC13  INN     MID3    cap_cmim        w=4.9u    l=4.9u

* ------------------------------------------------------------------------------
* Stage 2, pole near 26.5 GHz
* ------------------------------------------------------------------------------

XR20  MID0    IP      VSS     rppd      w=0.5u    l=0.51u      $ 400 Ohm, so stage 2 loads stage 1 lightly
XR21  MID1    QN      VSS     rppd      w=0.5u    l=0.51u
XR22  MID2    IN      VSS     rppd      w=0.5u    l=0.51u
XR23  MID3    QP      VSS     rppd      w=0.5u    l=0.51u
XC20  MID3    IP      cap_cmim        w=3.16u   l=3.16u      $ 15 fF, RC for 26.5 GHz
XC21  MID0    QN      cap_cmim        w=3.16u   l=3.16u
XC22  MID1    IN      cap_cmim        w=3.16u   l=3.16u
XC23  MID2    QP      cap_cmim        w=3.16u   l=3.16u

* wire loads, estimates
XWM0  MID0    VSS     cparasitic      c=2f
XWM1  MID1    VSS     cparasitic      c=2f
XWM2  MID2    VSS     cparasitic      c=2f
XWM3  MID3    VSS     cparasitic      c=2f
.ends iq_ppf
