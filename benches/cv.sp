vco24 cv bench: varactor tuning on each side of 0.75 V in local band steps
* ------------------------------------------------------------------------------
* cv.sp   Tuning range around the centre code by AC
* ------------------------------------------------------------------------------
.include fixture.inc

* 1 A into TP, out of TN
IPROBE   xdut.tn xdut.tp  dc 0 ac 1

.save v(xdut.tp) v(xdut.tn)

.control
set filetype=binary
set appendwrite
alterparam band = 7
reset
ac lin 1001 15e9 35e9
write cv.raw v(xdut.tp) v(xdut.tn)
alterparam band = 9
reset
ac lin 1001 15e9 35e9
write cv.raw v(xdut.tp) v(xdut.tn)
alterparam band = 8
foreach volts 0.3 0.75 1.2
  alterparam vtune = $volts
  reset
  ac lin 1001 15e9 35e9
  write cv.raw v(xdut.tp) v(xdut.tn)
end
.endc
.end
