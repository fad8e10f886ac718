* ------------------------------------------------------------------------------
* divider.inc   div_in and div16 alone, driven as the tank drives them
* ------------------------------------------------------------------------------
.include ../circuits/div16.sp

.param vdd=1.5 vddo=2.5
.param drive_hz=24e9 drive_v=0.8 kick_v=0.1

* supplies and reference
VCC      vcc      0  {vdd}
VDDO     vddo     0  {vddo}
VDRIVE   vdrive   0  {vdd}
IREF     0        iref  100u

* control inputs through standard-cell buffers, EN and DIVEN high, IQEN low,
* ITRIM 4
VENIN    en_in    0  {vdd}
VDIVIN   diven_in 0  {vdd}
VIQIN    iqen_in  0  0
VT0      trim0_in 0  0
VT1      trim1_in 0  0
VT2      trim2_in 0  {vdd}
XBEN     en       en_in     vdrive 0  sg13g2_buf_1
XBDIV    diven    diven_in  vdrive 0  sg13g2_buf_1
XBIQ     iqen     iqen_in   vdrive 0  sg13g2_buf_1
XBT0     itrim0   trim0_in  vdrive 0  sg13g2_buf_1
XBT1     itrim1   trim1_in  vdrive 0  sg13g2_buf_1
XBT2     itrim2   trim2_in  vdrive 0  sg13g2_buf_1

* bias block
XBIAS    iref en diven iqen itrim0 itrim1 itrim2 tail vb vvar vcomp nbuf npair ncas ndivin ndiv niqin niq vcc vddo 0  bias

* The core stands in as a resistor that draws the 8 mA tail at 0.38 V.
RTAIL    vcc      tail  140

* ------------------------------------------------------------------------------
* Tank stand-in
* ------------------------------------------------------------------------------

* Each side swings about VCC behind half of the 150 Ohm loaded tank resistance.
* The 20 ps kick at 0.1 ns moves the latches off their balanced operating point.
VSRCP    sinep    0      sin({vdd} {drive_v/2} {drive_hz} 0 0 0)
VSRCN    sinen    0      sin({vdd} {drive_v/2} {drive_hz} 0 0 180)
VKICK    kick     sinep  pulse(0 {kick_v} 100p 10p 10p 20p 1)
RSRCP    kick     tp     75
RSRCN    sinen    tn     75

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
XDIVIN   tp      tn      clockp  clockn  ndivin  vcc  vddo  0  div_in
XDIV     clockp  clockn  divp    divn    ndiv    vcc  vddo  0  div16

* clock wire loads, estimates as in vco24
XWCKP    clockp  0  cparasitic  c=4f
XWCKN    clockn  0  cparasitic  c=4f

* output load
RDIV     divp    divn    100
