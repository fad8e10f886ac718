varactor C-V bench: differential capacitance of the varactor at 24 GHz
* ------------------------------------------------------------------------------
* var_cv.sp   Varactor capacitance ratio over the tuning range by AC
* ------------------------------------------------------------------------------
.param vdd=1.5
.param vtune=0.75

* tank nodes held at VCC, 1 V differential
VCC      vcc   0     {vdd}
VTP      tp    vcc   dc 0 ac 0.5
VTN      tn    vcc   dc 0 ac 0.5 180

* tuning through the loop-filter resistor, VVAR stand-in at the replica's level
VTUNE    vtune_src 0 {vtune}
RLOOP    vtune_src vtune 1k
VVARREF  vvar_src  0 {0.77*vdd}
RVVAR    vvar_src  vvar  10k

* VCOMP stand-in: VCC less the Vbe of the bias block's diode at its current,
* so that it follows temperature and process as VCOMP does
XQCOMP   vcc vcc vcomp_src 0  npn13G2  Nx=4
ICOMP    vcomp_src 0 14u
RVCOMP   vcomp_src vcomp  10k

XDUT     tp tn vtune vvar vcomp vcc 0  varactor

.control
let points = vector(3)
let cdiff = vector(3)
let index = 0
foreach volts 0.3 0.75 1.2
  alterparam vtune = $volts
  reset
  ac lin 1 24e9 24e9
  let cdiff[index] = imag(i(vtn) - i(vtp)) / 2 / (2 * pi * 24e9)
  destroy
  let index = index + 1
end
let c_low_ff = cdiff[0] * 1e15
let c_mid_ff = cdiff[1] * 1e15
let c_high_ff = cdiff[2] * 1e15
let c_ratio = cdiff[0] / cdiff[2]
print c_low_ff c_mid_ff c_high_ff c_ratio
.endc
.end
