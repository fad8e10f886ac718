band_array steps bench: differential capacitance of the unit array at every code
* ------------------------------------------------------------------------------
* array.sp   Band array capacitance steps at 24 GHz by AC
* ------------------------------------------------------------------------------
.param vdd=1.5
.param band=0

* tank nodes held at VCC, 1 V differential
VCM      cm    0     {vdd}
VTP      tp    cm    dc 0 ac 0.5
VTN      tn    cm    dc 0 ac 0.5 180

* bit lines through a driver's output resistance; bias at HOLD when off, at LOW when on
.param hold = '0.46*vdd'
.param low  = 0.12
.param bit0 = 'band-2*floor(band/2)'
.param bit1 = 'floor(band/2)-2*floor(band/4)'
.param bit2 = 'floor(band/4)-2*floor(band/8)'
.param bit3 = 'floor(band/8)'
VG0      g0_in 0     {vdd*bit0}
VG1      g1_in 0     {vdd*bit1}
VG2      g2_in 0     {vdd*bit2}
VG3      g3_in 0     {vdd*bit3}
VS0      s0_in 0     {hold*(1-bit0)+low*bit0}
VS1      s1_in 0     {hold*(1-bit1)+low*bit1}
VS2      s2_in 0     {hold*(1-bit2)+low*bit2}
VS3      s3_in 0     {hold*(1-bit3)+low*bit3}
RG0      g0_in g0    1k
RG1      g1_in g1    1k
RG2      g2_in g2    1k
RG3      g3_in g3    1k
RS0      s0_in s0    1k
RS1      s1_in s1    1k
RS2      s2_in s2    1k
RS3      s3_in s3    1k

XDUT     tp tn g0 g1 g2 g3 s0 s1 s2 s3 0  band_array

.control
let codes = 16
let cdiff = vector(codes)
let code = 0
while code < codes
  alterparam band = $&code
  reset
  ac lin 1 24e9 24e9
  let cdiff[code] = imag(i(vtn) - i(vtp)) / 2 / (2 * pi * 24e9)
  destroy
  let code = code + 1
end
let steps = cdiff[1,15] - cdiff[0,14]
let step_mean = (cdiff[15] - cdiff[0]) / 15
let step_ratio_min = vecmin(steps) / step_mean
let step_ratio_max = vecmax(steps) / step_mean
let c_min_ff = cdiff[0] * 1e15
let c_max_ff = cdiff[15] * 1e15
print c_min_ff c_max_ff step_ratio_min step_ratio_max
.endc
.end
