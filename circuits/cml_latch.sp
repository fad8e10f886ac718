* ------------------------------------------------------------------------------
* cml_latch.sp   Clocked CML latch on an npn13G2 tail mirror
* ------------------------------------------------------------------------------

* The tail is units mirror units of 0.5 mA on NT. The clock inputs must stay
* near the VCC level while NT is off as well, because the idle emitters float
* up towards VDDO and only the clock bases then hold the tail collector below
* 1.5 V.
.subckt cml_latch DP DN CKP CKN QP QN NT VDDO VSS units=1 nxclock=units swing=0.25
.param rload  = 'swing/(units*0.5m)'
.param lload  = '(2*rload-70)/257*1u'
.param lsplit = '(4000/units-70)/257*1u'
.param wtail  = '2u*units'

* loads
XRLP  VDDO    QP      VSS     rppd      w=2u      l='lload'   ; swing over the tail current
XRLN  VDDO    QN      VSS     rppd      w=2u      l='lload'   ; swing over the tail current

* sample pair
XQ1   QN      DP      DATA    VSS     npn13G2   Nx='units'  ; 0.5 mA per emitter
XQ2   QP      DN      DATA    VSS     npn13G2   Nx='units'  ; 0.5 mA per emitter

* hold pair
XQ3   QN      QP      HOLD    VSS     npn13G2   Nx='units'  ; 0.5 mA per emitter
XQ4   QP      QN      HOLD    VSS     npn13G2   Nx='units'  ; 0.5 mA per emitter

* clock pair
XQ5   DATA    CKP     TAIL    VSS     npn13G2   Nx='nxclock' ; larger in slow stages for tail headroom
XQ6   HOLD    CKN     TAIL    VSS     npn13G2   Nx='nxclock' ; larger in slow stages for tail headroom

* The resistor keeps the idle pair emitters within about 0.13 V of the active
* ones, so the idle clock transistor never spans VDDO to the tail.
XRX   DATA    HOLD    VSS     rppd      w=2u      l='lsplit'  ; 2 kOhm for one unit

* When NT rises the tail node drops at once while the idle emitters still sit
* near VDDO. These capacitors pull the emitters down with it, to avoid a clock
* transistor Vce above 1.5 V at turn-on.
XCBD  DATA    TAIL    cap_cmim        w=2.6u    l=2.6u      ; smallest unit, 10 fF
XCBH  HOLD    TAIL    cap_cmim        w=2.6u    l=2.6u      ; smallest unit, 10 fF

* tail mirror
XQ7   TAIL    NT      SINK    VSS     npn13G2   Nx='units'  ; one emitter per unit
XRE   SINK    VSS     VSS     rppd      w='wtail' l=0.5u      ; 100 Ohm per unit

* wire loads, estimates
XWQP  QP      VSS     cparasitic      c=3f
XWQN  QN      VSS     cparasitic      c=3f
XWDA  DATA    VSS     cparasitic      c=1f
XWHO  HOLD    VSS     cparasitic      c=1f
XWTA  TAIL    VSS     cparasitic      c=1f
.ends cml_latch
