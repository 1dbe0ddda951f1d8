TOA slice: the energy of a strobe, with and without an edge, and of the edge (make energy, outside the sign-off)
.include $ROOT/benches/slice_fixture.spice

.control
save v(vdd) i(vslice) v(tin1) v(tin2) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.clk) v(qb3) v(qb4) v(lrst) v(xdut.t0) v(xdut.t1) v(xdut.t5) v(xdut.t6) v(tin3)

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

* ENERGY FROM THE SLICE'S OWN SUPPLY
* Fixed windows: the edge before the strobe, the strobe's rise, and its fall up to the
* line reset. The strobe source rises at 1.8 ns and falls at 2.8 ns.
let edge_charge = 0
let passed_rise_charge = 0
let passed_fall_charge = 0
meas tran edge_charge integ i(vslice) from=0.1n to=1.75n
meas tran passed_rise_charge integ i(vslice) from=1.75n to=2.75n
meas tran passed_fall_charge integ i(vslice) from=2.75n to=5.45n
* A failed measure keeps its starting value of 0, which no window can give.
let energy_valid = valid and tout lt 1.75e-9 and clock gt 1.75e-9 and edge_charge lt 0 and passed_rise_charge lt 0 and passed_fall_charge lt 0
let passed_rise_fj = -passed_rise_charge*v(vdd)[0]*1e15
let passed_fall_fj = -passed_fall_charge*v(vdd)[0]*1e15
set edge_charge = $&edge_charge
set passed_rise_fj = $&passed_rise_fj
set passed_fall_fj = $&passed_fall_fj
set energy_valid = $&energy_valid
set vh = $&vh
set low = $&low

* STROBE WITH NO EDGE IN THE SLICE
* The same strobe with the launch held low, stopped before the line reset.
alter @vlaunch[pwl] = [ 0 0 1n 0 ]
tran 5p 5.45n
let idle_charge = 0
let rise_charge = 0
let fall_charge = 0
let clock_rise = -1
let clock_fall = -1
meas tran idle_charge integ i(vslice) from=0.1n to=1.75n
meas tran rise_charge integ i(vslice) from=1.75n to=2.75n
meas tran fall_charge integ i(vslice) from=2.75n to=5.45n
meas tran clock_rise when v(xdut.clk)=$vh rise=1
meas tran clock_fall when v(xdut.clk)=$vh fall=1
let quiet = v(tin2)[length(v(tin2))-1] lt $low and clock_rise gt 1.75e-9 and clock_fall gt 2.75e-9 and rise_charge lt 0 and fall_charge lt 0
if quiet gt 0
  let strobe_rise_fj = -rise_charge*v(vdd)[0]*1e15
  let strobe_fall_fj = -fall_charge*v(vdd)[0]*1e15
  let strobe_energy_fj = strobe_rise_fj + strobe_fall_fj
  print strobe_rise_fj strobe_fall_fj strobe_energy_fj
  if $energy_valid gt 0
    let edge_energy_fj = -($edge_charge - idle_charge)*v(vdd)[0]*1e15
    let passed_rise_fj = $passed_rise_fj
    let passed_fall_fj = $passed_fall_fj
    print edge_energy_fj passed_rise_fj passed_fall_fj
  end
end
.endc
.end
