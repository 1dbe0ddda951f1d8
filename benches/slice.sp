TOA slice: mean tap delay
.include $ROOT/benches/slice_fixture.spice

.control
save v(vdd) v(tin1) v(tin2) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.clk) v(qb3) v(qb4)

* EDGE THROUGH THE SLICE, STROBE AFTER IT
tran 5p 3.1n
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

* FIGURES
if valid gt 0
  print bin_ps
end
.endc
.end
