hipstrobe whole circuit: two hits 1 ns apart with their calibrations, window ends, stray pulses
.include $ROOT/cells/toa_line.spice
.include $ROOT/cells/hipstrobe.spice

* CLK rises at T = 20 ns + n x 25 ns. Hits: lead 1.5 ns (T = 45), lead 0.5 ns with a second
* pulse 2 ns after T (T = 120), a pulse 3 ns after an idle T (T = 195) followed by a hit at lead
* 2.0 ns (T = 220), lead 0.05 ns held high through the TOA period after its calibrations
* (T = 295 to 376 ns), and an idle period for the energy reference (T = 395).

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
VCLK clk_s 0 pulse(0 {vdd} 19.96n 80p 80p 12.42n 25n)
RCLK clk_s clk 500
VCALA cal_s cal_m pulse(0 {vdd} 16.835n 80p 80p 0.70125n 25n)
VCALB cal_m 0 pulse(0 {vdd} 18.3975n 80p 80p 0.70125n 25n)
RCAL cal_s calclk 500
VPULSE pulse_s 0 pwl(0 0 43.46n 0 43.54n {vdd} 45.46n {vdd} 45.54n 0
+ 119.46n 0 119.54n {vdd} 120.46n {vdd} 120.54n 0 121.96n 0 122.04n {vdd} 122.96n {vdd} 123.04n 0
+ 197.96n 0 198.04n {vdd} 199.96n {vdd} 200.04n 0
+ 217.96n 0 218.04n {vdd} 219.96n {vdd} 220.04n 0
+ 294.91n 0 294.99n {vdd} 375.96n {vdd} 376.04n 0)
RPULSE pulse_s pulse 500
VRST rst_s 0 pwl(0 0 14.96n 0 15.04n {vdd})
RRST rst_s rst_n 500
VPD pd_s 0 0
RPD pd_s pd 500

XDUT pulse clk calclk pd rst_n vdd 0 hipstrobe

.tran 0.25n 412n

.control
save v(vdd) v(clk) v(pulse) v(xdut.cal1) v(xdut.cal2) v(xdut.strobed) v(xdut.vddv) vdd#branch
let k = 0
while k lt 144
  save v(xdut.therm$&k)
  let k = k + 1
end
run

* RECORD
let charge = integ(-i(vdd))
let clk = v(clk)
let pulse = v(pulse)
let cal1 = v(xdut.cal1)
let cal2 = v(xdut.cal2)
let strobed = v(xdut.strobed)
let vdd = v(vdd)
let vddv = v(xdut.vddv)
set record = ( vdd vddv clk pulse cal1 cal2 strobed charge )
let k = 0
while k lt 144
  let therm$&k = v(xdut.therm$&k)
  set record = ( $record therm$&k )
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
wrdata macro_edges.txt clk pulse
linearize $record
wrdata macro.txt $record
.endc
.end
