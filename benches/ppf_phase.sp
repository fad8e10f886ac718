iq_ppf phase bench: I/Q phase error of the polyphase filter at 24.125 GHz
* ------------------------------------------------------------------------------
* ppf_phase.sp   Filter I/Q phase and amplitude by AC, follower loads
* ------------------------------------------------------------------------------
.param vdd=1.5 vddo=2.5

* iq_in outputs: 30 Ohm a side, 1 V differential, at the follower emitter level
VCM      cm    0     {vddo-0.9}
VINP     srcp  cm    dc 0 ac 0.5
VINN     srcn  cm    dc 0 ac 0.5 180
RSP      srcp  inp   30
RSN      srcn  inn   30

XDUT     inp inn ip in qp qn 0  iq_ppf

* iq_out follower inputs, one a filter output
XLIP     ip    0     follower_stand_in
XLIN     in    0     follower_stand_in
XLQP     qp    0     follower_stand_in
XLQN     qn    0     follower_stand_in

.subckt follower_stand_in IN VSS
CIN      IN    VSS   10f
.ends follower_stand_in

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
