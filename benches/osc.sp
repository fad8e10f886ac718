vco24 osc bench: whole circuit through power-down, start-up and both divider states
* ------------------------------------------------------------------------------
* osc.sp   Whole-circuit transient, power-down to divider off
* ------------------------------------------------------------------------------
.include fixture.inc

* enable at 1 ns, divider off at 18 ns
.param en_start=0 en_time=1n diven_stop=18n noise_sigma=5u

* Seeded tank noise: the core must start from noise, never from an imbalance.
* Its size comes from the .noise run below.
INOISE   xdut.tp xdut.tn  dc 0 ac 1 trrandom(2 10p 0 {noise_sigma} 0)

.control
* noise size at the enabled operating point
alterparam en_start=1
reset
noise v(xdut.tp,xdut.tn) inoise lin 1 24.125e9 24.125e9
let tank_noise = inoise_spectrum
let sigma = tank_noise*sqrt(1/(2*10e-12))
let sigma_ua = sigma*1e6
echo tank_noise_a_rthz = $&tank_noise
echo noise_sigma_ua = $&sigma_ua
alterparam noise_sigma = $&sigma
alterparam en_start=0
reset

* transient nets, and every transistor terminal for the stress figures
save v(xdut.tp) v(xdut.tn) v(divp) v(divn) v(outp) v(outn) v(en) v(diven)
save v(xdut.tail) i(vcc) i(vddo)
.include ../build/probes/osc_save.inc

tran 0.5p 24n 0 0.5p
set filetype=binary
write osc.raw
.endc
.end
