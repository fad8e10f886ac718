vco24 steps bench: tank-port resonance at every band code, core on
* ------------------------------------------------------------------------------
* steps.sp   Band steps and loop gain by AC
* ------------------------------------------------------------------------------
.include fixture.inc
.include core_alone.inc

* 1 A into TP, out of TN
IPROBE   xdut.tn xdut.tp  dc 0 ac 1

.save v(xdut.tp) v(xdut.tn) i(vcore_p) i(vcore_n)

.control
set filetype=binary
set appendwrite
let code = 0
while code < 16
  alterparam band = $&code
  reset
  ac lin 1001 15e9 35e9
  write steps.raw v(xdut.tp) v(xdut.tn) i(vcore_p) i(vcore_n)
  let code = code + 1
end
.endc
.end
