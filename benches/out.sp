vco24 out bench: buffer output power and second harmonic into 100 Ohm
* ------------------------------------------------------------------------------
* out.sp   Buffer fundamental and second harmonic
* ------------------------------------------------------------------------------
.include fixture.inc

* The run starts from a small tank imbalance to save the start-up time.
.ic v(xdut.tp)=1.45 v(xdut.tn)=1.55

.save v(outp) v(outn) v(xdut.tp) v(xdut.tn)

.control
tran 0.5p 6n 0 0.5p
set filetype=binary
write out.raw
.endc
.end
