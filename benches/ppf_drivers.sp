iq_ppf drivers bench: I/Q phase error of the polyphase filter into iq_out at 24.125 GHz
* ------------------------------------------------------------------------------
* ppf_drivers.sp   Filter I/Q phase and amplitude by AC, iq_out drivers as load
* ------------------------------------------------------------------------------
.param vdd=1.5 vddo=2.5

VCC      vcc   0     {vdd}
VDDO     vddo  0     {vddo}

* iq_in outputs: 30 Ohm a side, 1 V differential, at the follower emitter level
VCM      cm    0     {vddo-0.9}
VINP     srcp  cm    dc 0 ac 0.5
VINN     srcn  cm    dc 0 ac 0.5 180
RSP      srcp  inp   30
RSN      srcn  inn   30

XDUT     inp inn ip in qp qn 0  iq_ppf

* NIQ stand-in: three diode units of the bias block at 1.5 mA
IIQ      vcc   niq   1.5m
XQIQ1    niq   niq   niq_e1  0  npn13G2  Nx=1
XQIQ2    niq   niq   niq_e2  0  npn13G2  Nx=1
XQIQ3    niq   niq   niq_e3  0  npn13G2  Nx=1
XRIQ1    niq_e1 0    0       rppd  w=4u  l=1.27u
XRIQ2    niq_e2 0    0       rppd  w=4u  l=1.27u
XRIQ3    niq_e3 0    0       rppd  w=4u  l=1.27u

* next stage: the I and Q drivers into 100 Ohm each
XOUTI    ip  in  outip outin niq vcc vddo 0  iq_out
XOUTQ    qp  qn  outqp outqn niq vcc vddo 0  iq_out
ROUTI    outip outin 100
ROUTQ    outqp outqn 100

.control
ac lin 1 24.125e9 24.125e9
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let i_re = real(vi)
let i_im = imag(vi)
let q_re = real(vq)
let q_im = imag(vq)
echo i_re = $&i_re
echo i_im = $&i_im
echo q_re = $&q_re
echo q_im = $&q_im
.endc
.end
