* ------------------------------------------------------------------------------
* vco24.sp   24 GHz LC VCO macro, top level
* ------------------------------------------------------------------------------

.subckt vco24 VCC VDDO VSS IREF EN VTUNE BAND0 BAND1 BAND2 BAND3 ITRIM0 ITRIM1 ITRIM2
+ DIVEN OUTP OUTN DIVP DIVN

* tank and core, stacked: inductor, core, varactor, band array. Each wire is
* the run that the capacitance-only extraction leaves without inductance.
XIND    COILP   COILN   VCC                       ind_tank
XWCP    COILP   TP                                tank_wire  len=24   $ core top edge to the pair's centre
XWCN    COILN   TN                                tank_wire  len=24   $ as XWCP
XCORE   TP      TN      TAIL    VB      VSS       vco_core
XWVP    TP      VARP                              tank_wire  len=46   $ core centre to bottom edge 31.5 um, varactor top edge to its caps 14.5 um
XWVN    TN      VARN                              tank_wire  len=46   $ as XWVP
XVAR    VARP    VARN    VTUNE   VVAR    VCC     VSS       varactor
XWBP    VARP    BANKP                             tank_wire  len=59   $ varactor caps to bottom edge 20, pad 4, feed 19.7, bar 6.4, columns 9.1 um
XWBN    VARN    BANKN                             tank_wire  len=57   $ as XWBP with feed 15.7 and columns 10.6 um
XBANK   BANKP   BANKN   BAND0 BAND1 BAND2 BAND3 EN G0 G1 G2 G3 S0 S1 S2 S3 VCC VSS  band_bank
XARRAY  BANKP   BANKN   G0 G1 G2 G3 S0 S1 S2 S3 VSS     band_array

* bias
XBIAS   IREF EN DIVEN ITRIM0 ITRIM1 ITRIM2 TAIL VB VVAR NBUF NCAS NDIVIN NDIV VCC VDDO VSS  bias

* output buffer and test divider
XBUF    TP      TN      OUTP    OUTN    NBUF    NCAS    VDDO    VSS   buffer
XDIVIN  TP      TN      CLOCKP  CLOCKN  NDIVIN  VCC     VDDO    VSS   div_in
XDIV    CLOCKP  CLOCKN  DIVP    DIVN    NDIV    VCC     VDDO    VSS   div16

* wire loads between blocks, estimates
XWTP    TP      VSS     cparasitic  c=6f
XWTN    TN      VSS     cparasitic  c=6f
XWCKP   CLOCKP  VSS     cparasitic  c=4f
XWCKN   CLOCKN  VSS     cparasitic  c=4f
XWTAIL  TAIL    VSS     cparasitic  c=8f
XWVB    VB      VSS     cparasitic  c=10f
XWVVAR  VVAR    VSS     cparasitic  c=10f
XWNBUF  NBUF    VSS     cparasitic  c=20f
XWNCAS  NCAS    VSS     cparasitic  c=10f
XWNDI   NDIVIN  VSS     cparasitic  c=20f
XWNDIV  NDIV    VSS     cparasitic  c=40f
.ends vco24
