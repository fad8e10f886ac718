vco_core conductance bench: differential admittance of the core at 24 GHz
* ------------------------------------------------------------------------------
* core_gm.sp   Negative conductance of the core by AC
* ------------------------------------------------------------------------------
.param vdd=1.5

* collectors held at VCC, where the tank holds them, 1 V differential
VCM      cm    0     {vdd}
VTP      tp    cm    dc 0 ac 0.5
VTN      tn    cm    dc 0 ac 0.5 180

* tail stand-in: 20x npn13G2 mirror from a 400 uA reference, 8 mA as at trim code 4
IREF     vcc_ref tref  400u
VREF     vcc_ref 0     {vdd}
XQREF    tref  tref  0     0     npn13G2  Nx=1
XQT1     tail  tref  0     0     npn13G2  Nx=5
XQT2     tail  tref  0     0     npn13G2  Nx=5
XQT3     tail  tref  0     0     npn13G2  Nx=5
XQT4     tail  tref  0     0     npn13G2  Nx=5

* VB stand-in: 0.37 VCC plus one Vbe, through rppd as in the bias block
VVBREF   vbref 0     {0.37*vdd}
XRVB     vcc_ref vb  0     rppd  w=1u  l=11u
XQVB     vb    vb    vbref 0     npn13G2  Nx=1

XDUT     tp tn tail vb 0  vco_core

.control
ac lin 1 24e9 24e9
let ydiff = (i(vtn) - i(vtp)) / 2
let g_neg_ms = -real(ydiff) * 1e3
let c_core_ff = imag(ydiff) / (2 * pi * 24e9) * 1e15
print g_neg_ms c_core_ff
op
let tail_ma = -i(vcm) * 1e3
let vb_v = v(vb)
print tail_ma vb_v
.endc
.end
