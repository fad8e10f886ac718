vco24 steps bench: tank-port resonance at every band code, core on, and the centre code with the core off
* ------------------------------------------------------------------------------
* steps.sp   Band steps and loop gain by AC
* ------------------------------------------------------------------------------
* The loop gain is taken on the macro's own core: the centre code is swept once
* more with VB shorted to VSS, which turns the pair off and leaves the rest of
* the tank as it was. Y_core is the difference of the two sweeps. A separate
* copy of the core and its bias would carry mismatch draws of its own, and
* under mismatch the difference of two draws entered G_L (R3-1).
.include fixture.inc

.param core_off_ohm=1e12

* 1 A into TP, out of TN
IPROBE   xdut.tn xdut.tp  dc 0 ac 1
* shorts VB to VSS for the core-off sweep only
RCOREOFF xdut.vb 0  {core_off_ohm}

.save v(xdut.tp) v(xdut.tn)

.control
set filetype=binary
set appendwrite
let code = 0
while code < 16
  alterparam band = $&code
  reset
  ac lin 1001 15e9 35e9
  write steps.raw v(xdut.tp) v(xdut.tn)
  let code = code + 1
end
* centre code, core off
alterparam band = 8
alterparam core_off_ohm = 1e-3
reset
ac lin 1001 15e9 35e9
write steps.raw v(xdut.tp) v(xdut.tn)
.endc
.end
