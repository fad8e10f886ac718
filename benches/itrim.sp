vco24 itrim bench: core tail current at every ITRIM code
* ------------------------------------------------------------------------------
* itrim.sp   Tail current of the bias block against ITRIM[2:0]
* ------------------------------------------------------------------------------
* The bias block drives the core with TP and TN held at VCC (core_alone.inc),
* and ITRIM steps from 0 to 7 through the standard-cell buffers. The tail
* current is the core's collector current drawn from TP and TN. itrim_post.py
* gives each step as a share of the code-4 current.
.param vdd=1.5 vddo=2.5 itrim=4

VCC      vcc      0  {vdd}
VDDO     vddo     0  {vddo}
VDRIVE   vdrive   0  {vdd}
VENIN    en_in    0  {vdd}
VDIVIN   diven_in 0  {vdd}
VIQIN    iqen_in  0  0
XBEN     en       en_in     vdrive 0  sg13g2_buf_1
XBDIV    diven    diven_in  vdrive 0  sg13g2_buf_1
XBIQ     iqen     iqen_in   vdrive 0  sg13g2_buf_1
VT0      trim0_in 0  {vdd*(itrim-2*floor(itrim/2))}
VT1      trim1_in 0  {vdd*(floor(itrim/2)-2*floor(itrim/4))}
VT2      trim2_in 0  {vdd*floor(itrim/4)}
XBT0     itrim0   trim0_in  vdrive 0  sg13g2_buf_1
XBT1     itrim1   trim1_in  vdrive 0  sg13g2_buf_1
XBT2     itrim2   trim2_in  vdrive 0  sg13g2_buf_1

.include core_alone.inc

.control
let code = 0
while code < 8
  alterparam itrim = $&code
  reset
  op
  let tail_ma = -(i(vcore_p) + i(vcore_n)) * 1e3
  echo tail_ma_$&code = $&tail_ma
  let code = code + 1
end
.endc
.end
