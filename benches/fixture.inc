* ------------------------------------------------------------------------------
* fixture.inc   Supplies, drivers and loads around the vco24 macro
* ------------------------------------------------------------------------------
.include ../circuits/div16.sp
.include ../circuits/vco24.sp

.param vdd=1.5 vddo=2.5
.param band=8 itrim=4 vtune=0.75
.param en_start=1 en_time=1n diven_on=1 diven_stop=1
.param iqen_start=0 iqen_end=0 iqen_time=1

* supplies and reference
VCC      vcc      0  {vdd}
VDDO     vddo     0  {vddo}
VDRIVE   vdrive   0  {vdd}
IREF     0        iref  100u

* EN, DIVEN and IQEN, whose edges the benches time, come through standard-cell
* buffers. BAND and ITRIM stay put through every run, so each is held by its
* level through 1 kOhm, about the output resistance of a sg13g2_buf_1; the 28
* transistors of seven idle buffers made each whole-circuit transient 9% longer
* and moved the tank frequency by less than 1e-8 (code 8 at tt).
VENIN    en_in    0  pwl(0 {vdd*en_start} {en_time} {vdd*en_start} {en_time+0.1n} {vdd})
VDIVIN   diven_in 0  pwl(0 {vdd*diven_on} {diven_stop} {vdd*diven_on} {diven_stop+0.1n} 0)
XBEN     en       en_in     vdrive 0  sg13g2_buf_1
XBDIV    diven    diven_in  vdrive 0  sg13g2_buf_1
VIQIN    iqen_in  0  pwl(0 {vdd*iqen_start} {iqen_time} {vdd*iqen_start} {iqen_time+0.1n} {vdd*iqen_end})
XBIQ     iqen     iqen_in   vdrive 0  sg13g2_buf_1
VB0      band0_in 0  {vdd*(band-2*floor(band/2))}
VB1      band1_in 0  {vdd*(floor(band/2)-2*floor(band/4))}
VB2      band2_in 0  {vdd*(floor(band/4)-2*floor(band/8))}
VB3      band3_in 0  {vdd*floor(band/8)}
RBB0     band0    band0_in  1k
RBB1     band1    band1_in  1k
RBB2     band2    band2_in  1k
RBB3     band3    band3_in  1k
VT0      trim0_in 0  {vdd*(itrim-2*floor(itrim/2))}
VT1      trim1_in 0  {vdd*(floor(itrim/2)-2*floor(itrim/4))}
VT2      trim2_in 0  {vdd*floor(itrim/4)}
RBT0     itrim0   trim0_in  1k
RBT1     itrim1   trim1_in  1k
RBT2     itrim2   trim2_in  1k

* tuning voltage through the loop-filter resistor
VTUNE    vtune_src 0  {vtune}
RLOOP    vtune_src vtune  1k

* macro
XDUT vcc vddo 0 iref en vtune band0 band1 band2 band3 itrim0 itrim1 itrim2 diven
+    outp outn divp divn iqen outip outin outqp outqn vco24

* output loads
ROUT     outp  outn  100
RDIV     divp  divn  100
ROUTI    outip outin 100
ROUTQ    outqp outqn 100
