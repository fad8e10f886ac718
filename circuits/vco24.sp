* ------------------------------------------------------------------------------
* vco24.sp   24 GHz LC VCO macro, top level
* ------------------------------------------------------------------------------

.subckt vco24 VCC VDDO VSS IREF EN VTUNE BAND0 BAND1 BAND2 BAND3 ITRIM0 ITRIM1 ITRIM2
+ DIVEN OUTP OUTN DIVP DIVN IQEN OUTIP OUTIN OUTQP OUTQN

* tank and core, stacked: inductor, varactor (flipped, caps towards the core),
* core, band array. Each wire is the run that the capacitance-only extraction
* leaves without inductance. The varactor sits between the coil and the core
* because 46 um of bar between the core and the varactor let the tank ring at
* about 3 f0 beside the carrier.
XIND    COILP   COILN   VCC                       ind_tank
XWCP    COILP   VARP                              tank_wire  len=15   $ varactor top edge to its caps, 14 um since its bias resistors lie along the well
XWCN    COILN   VARN                              tank_wire  len=15   $ as XWCP
XWVP    VARP    TP                                tank_wire  len=25   $ varactor caps to its bottom edge 14.5 um, core top edge to the middle of C1 10 um
XWVN    VARN    TN                                tank_wire  len=25   $ as XWVP
XVAR    VARP    VARN    VTUNE   VVAR    VCOMP   VCC     VSS       varactor
XCORE   TP      TN      TAIL    VB      VSS       vco_core
XWBP    TP      BANKP                             tank_wire  len=58   $ core lower pair rows to bottom edge 18.5, pad 4, feed 19.7, bar 6.4, columns 9.1 um
XWBN    TN      BANKN                             tank_wire  len=54   $ as XWBP with feed 15.7 um
XBANK   BANKP   BANKN   BAND0 BAND1 BAND2 BAND3 EN G0 G1 G2 G3 S0 S1 S2 S3 VCC VSS  band_bank
XARRAY  BANKP   BANKN   G0 G1 G2 G3 S0 S1 S2 S3 VSS     band_array

* bias
XBIAS   IREF EN DIVEN IQEN ITRIM0 ITRIM1 ITRIM2 TAIL VB VVAR VCOMP NBUF NPAIR NCAS NDIVIN NDIV
+       NIQIN NIQ VCC VDDO VSS  bias

* output buffer and test divider
XBUF    TP      TN      OUTP    OUTN    NBUF    NPAIR   NCAS    VDDO    VSS   buffer
XDIVIN  TP      TN      CLOCKP  CLOCKN  NDIVIN  VCC     VDDO    VSS   div_in
XDIV    CLOCKP  CLOCKN  DIVP    DIVN    NDIV    VCC     VDDO    VSS   div16

* quadrature outputs
XIQIN   TP      TN      IQINP   IQINN   NIQIN   VCC     VDDO    VSS   iq_in
XIQPPF  IQINP   IQINN   IP      IN      QP      QN      VSS           iq_ppf
XIQOUTI IP      IN      OUTIP   OUTIN   NIQ     VCC     VDDO    VSS   iq_out
XIQOUTQ QP      QN      OUTQP   OUTQN   NIQ     VCC     VDDO    VSS   iq_out

* wire loads between blocks, estimates
XWTP    TP      VSS     cparasitic  c=6f
XWTN    TN      VSS     cparasitic  c=6f
XWCKP   CLOCKP  VSS     cparasitic  c=4f
XWCKN   CLOCKN  VSS     cparasitic  c=4f
XWTAIL  TAIL    VSS     cparasitic  c=8f
XWVB    VB      VSS     cparasitic  c=10f
XWVVAR  VVAR    VSS     cparasitic  c=10f
XWVCOMP VCOMP   VSS     cparasitic  c=10f
XWNBUF  NBUF    VSS     cparasitic  c=20f
XWNCAS  NCAS    VSS     cparasitic  c=10f
XWNDI   NDIVIN  VSS     cparasitic  c=20f
XWNDIV  NDIV    VSS     cparasitic  c=40f
XWITP   TP      VSS     cparasitic  c=3f
XWITN   TN      VSS     cparasitic  c=3f
XWIQP   IQINP   VSS     cparasitic  c=6f
XWIQN   IQINN   VSS     cparasitic  c=6f
XWIP    IP      VSS     cparasitic  c=4f
XWIN    IN      VSS     cparasitic  c=4f
XWQP    QP      VSS     cparasitic  c=4f
XWQN    QN      VSS     cparasitic  c=4f
XWNPAIR NPAIR   VSS     cparasitic  c=20f
XWNIQIN NIQIN   VSS     cparasitic  c=20f
XWNIQ   NIQ     VSS     cparasitic  c=40f
.ends vco24
