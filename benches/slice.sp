TOA slice: mean tap delay and the line reset
.include $ROOT/benches/slice_fixture.spice

.control
save v(vdd) v(tin1) v(tin2) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.clk) v(qb3) v(qb4) v(lrst) v(xdut.t0) v(xdut.t1) v(xdut.t5) v(xdut.t6) v(tin3)

* EDGE THROUGH THE SLICE, STROBE AFTER IT, THEN THE LINE RESET AT 5.5 NS
tran 5p 6.8n
let vh = v(vdd)[0]/2
let tin = -1
let tout = -1
let cross3 = -1
let cross4 = -1
let clock = -1
meas tran tin when v(tin1)=vh rise=1
meas tran tout when v(tin2)=vh rise=1
meas tran cross3 when v(xdut.t2)=v(xdut.t3) cross=1
meas tran cross4 when v(xdut.t3)=v(xdut.t4) cross=1
meas tran clock when v(xdut.clk)=vh rise=1
let late3 = v(qb3)[length(v(qb3))-1]
let late4 = v(qb4)[length(v(qb4))-1]
let valid = tin gt 0 and tout gt tin and cross3 gt 0 and cross4 gt 0 and clock gt 0 and late3 gt vh and late4 gt vh
let bin_ps = (tout - tin)/8*1e12

* LINE RESET
* From LRST at half supply to the slice's T6 back at rest (high), which ends the clamp's
* fight with tap 7. At the end every tap of the slice must be at rest and TOUT low.
let reset_at = -1
let rest_at = -1
meas tran reset_at when v(lrst)=vh rise=1
meas tran rest_at when v(xdut.t6)=vh rise=1
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let at_rest = v(tin1)[length(v(tin1))-1] lt low and v(xdut.t0)[length(v(xdut.t0))-1] gt high and v(xdut.t1)[length(v(xdut.t1))-1] lt low and v(xdut.t5)[length(v(xdut.t5))-1] lt low and v(xdut.t6)[length(v(xdut.t6))-1] gt high and v(tin2)[length(v(tin2))-1] lt low and v(tin3)[length(v(tin3))-1] lt low
let reset_ps = (rest_at - reset_at)*1e12

* FIGURES
if valid gt 0
  print bin_ps
end
if reset_at gt 0 and rest_at gt reset_at and at_rest gt 0
  print reset_ps
end
.endc
.end
