vco24 out bench: buffer output power and second harmonic into 100 Ohm
* ------------------------------------------------------------------------------
* out.sp   Buffer fundamental and second harmonic
* ------------------------------------------------------------------------------
.include fixture.inc

* The run starts from a tank imbalance near the final swing to save the
* start-up time.
.ic v(xdut.tp)={vdd-0.25} v(xdut.tn)={vdd+0.25}

.save v(outp) v(outn) v(xdut.tp) v(xdut.tn)

.control
tran 0.5p 4n 0 0.5p
set filetype=binary
write out.raw
.endc
.end
