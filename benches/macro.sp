hipstrobe whole circuit: hits at leads of 2.0, 1.0 and 0.05 ns with their calibrations, stray pulses
.include $ROOT/cells/toa_line.spice
.include $ROOT/cells/hipstrobe.spice

* The macro wakes from power-down at 0 ns and is released from reset by the CLK rise at 45 ns
* at the latest. CLK rises at T = 20 ns + n x 25 ns. Hit A at lead 2.0 ns (T = 70) with a second
* pulse 2 ns after T and a pulse 0.5 ns after the CLK fall that ends its period. A pulse held
* high across the CAL2-to-TOA change of hit A (125 to 135 ns), then hit B at lead 1.0 ns
* (T = 145), whose three periods hold no other pulse and give the hit energy. An overflow hit
* 8.5 ns before T = 220 passes every tap before its strobe and must be followed by TOA, so that
* hit C at lead 0.05 ns (T = 245) is taken with its calibrations. Two idle periods follow, and the
* second (T = 345) is the energy reference. A pulse 3 ns after T with no hit is left to the
* shaper bench, which holds one at every corner.

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
VCLK clk_s 0 pulse(0 {vdd} 19.96n 80p 80p 12.42n 25n)
RCLK clk_s clk 500
VCALA cal_s cal_m pulse(0 {vdd} 16.835n 80p 80p 0.70125n 25n)
VCALB cal_m 0 pulse(0 {vdd} 18.3975n 80p 80p 0.70125n 25n)
RCAL cal_s calclk 500
VPULSE pulse_s 0 pwl(0 0 67.96n 0 68.04n {vdd} 68.96n {vdd} 69.04n 0
+ 71.96n 0 72.04n {vdd} 72.96n {vdd} 73.04n 0 82.96n 0 83.04n {vdd} 83.96n {vdd} 84.04n 0
+ 124.96n 0 125.04n {vdd} 134.96n {vdd} 135.04n 0
+ 143.96n 0 144.04n {vdd} 144.96n {vdd} 145.04n 0
+ 211.46n 0 211.54n {vdd} 212.46n {vdd} 212.54n 0
+ 244.91n 0 244.99n {vdd} 245.91n {vdd} 245.99n 0)
RPULSE pulse_s pulse 500
VRST rst_s 0 pwl(0 0 14.96n 0 15.04n {vdd})
RRST rst_s rst_n 500
VPD pd_s 0 0
RPD pd_s pd 500

XDUT pulse clk calclk pd rst_n vdd 0 hipstrobe

* The operating point of the whole macro needs source stepping or worse, so the run starts
* from power-down with none (uic). VDDV and every node on it start at 0 V, the latches cleared,
* and the header nodes on VDD at their power-down levels.
.ic v(vdd)={vdd} v(pd)=0 v(xdut.clamp)={vdd} v(xdut.ready)=0 v(xdut.vddv)=0
+ v(xdut.xhdr.pdn)=0 v(xdut.xhdr.pdi)={vdd} v(xdut.xhdr.clamp_x)={vdd} v(xdut.xhdr.r1)=0
+ v(xdut.xhdr.g1)={vdd} v(xdut.xhdr.g2)={vdd} v(xdut.xhdr.g3)={vdd} v(xdut.xhdr.g3_n)=0
+ v(xdut.xhdr.diode_s)={vdd} v(xdut.xhdr.g1_low)=0 v(xdut.xhdr.kick)={vdd} v(xdut.xhdr.ref_en)=0
+ v(xdut.xhdr.det)=0 v(xdut.xhdr.en2_n)={vdd} v(xdut.xhdr.en2)=0 v(xdut.xhdr.ready_n)={vdd}
.ic v(xdut.therm0)=0 v(xdut.therm1)=0 v(xdut.therm2)=0 v(xdut.therm3)=0 v(xdut.therm4)=0 v(xdut.therm5)=0 v(xdut.therm6)=0 v(xdut.therm7)=0
+ v(xdut.therm8)=0 v(xdut.therm9)=0 v(xdut.therm10)=0 v(xdut.therm11)=0 v(xdut.therm12)=0 v(xdut.therm13)=0 v(xdut.therm14)=0 v(xdut.therm15)=0
+ v(xdut.therm16)=0 v(xdut.therm17)=0 v(xdut.therm18)=0 v(xdut.therm19)=0 v(xdut.therm20)=0 v(xdut.therm21)=0 v(xdut.therm22)=0 v(xdut.therm23)=0
+ v(xdut.therm24)=0 v(xdut.therm25)=0 v(xdut.therm26)=0 v(xdut.therm27)=0 v(xdut.therm28)=0 v(xdut.therm29)=0 v(xdut.therm30)=0 v(xdut.therm31)=0
+ v(xdut.therm32)=0 v(xdut.therm33)=0 v(xdut.therm34)=0 v(xdut.therm35)=0 v(xdut.therm36)=0 v(xdut.therm37)=0 v(xdut.therm38)=0 v(xdut.therm39)=0
+ v(xdut.therm40)=0 v(xdut.therm41)=0 v(xdut.therm42)=0 v(xdut.therm43)=0 v(xdut.therm44)=0 v(xdut.therm45)=0 v(xdut.therm46)=0 v(xdut.therm47)=0
+ v(xdut.therm48)=0 v(xdut.therm49)=0 v(xdut.therm50)=0 v(xdut.therm51)=0 v(xdut.therm52)=0 v(xdut.therm53)=0 v(xdut.therm54)=0 v(xdut.therm55)=0
+ v(xdut.therm56)=0 v(xdut.therm57)=0 v(xdut.therm58)=0 v(xdut.therm59)=0 v(xdut.therm60)=0 v(xdut.therm61)=0 v(xdut.therm62)=0 v(xdut.therm63)=0
+ v(xdut.therm64)=0 v(xdut.therm65)=0 v(xdut.therm66)=0 v(xdut.therm67)=0 v(xdut.therm68)=0 v(xdut.therm69)=0 v(xdut.therm70)=0 v(xdut.therm71)=0
+ v(xdut.therm72)=0 v(xdut.therm73)=0 v(xdut.therm74)=0 v(xdut.therm75)=0 v(xdut.therm76)=0 v(xdut.therm77)=0 v(xdut.therm78)=0 v(xdut.therm79)=0
+ v(xdut.therm80)=0 v(xdut.therm81)=0 v(xdut.therm82)=0 v(xdut.therm83)=0 v(xdut.therm84)=0 v(xdut.therm85)=0 v(xdut.therm86)=0 v(xdut.therm87)=0
+ v(xdut.therm88)=0 v(xdut.therm89)=0 v(xdut.therm90)=0 v(xdut.therm91)=0 v(xdut.therm92)=0 v(xdut.therm93)=0 v(xdut.therm94)=0 v(xdut.therm95)=0

* Steps up to 1 ns where nothing moves; the time-step control shortens them wherever the
* line or the logic moves.
.tran 0.25n 362n 0 1n uic

.control
save v(vdd) v(clk) v(pulse) v(xdut.ready) v(xdut.cal1) v(xdut.cal2) v(xdut.strobed) v(xdut.vddv) vdd#branch
let k = 0
while k lt 96
  save v(xdut.therm$&k)
  let k = k + 1
end
run

* RECORD
let charge = integ(-i(vdd))
let clk = v(clk)
let pulse = v(pulse)
let ready = v(xdut.ready)
let cal1 = v(xdut.cal1)
let cal2 = v(xdut.cal2)
let strobed = v(xdut.strobed)
let vdd = v(vdd)
let vddv = v(xdut.vddv)
set record = ( vdd vddv clk pulse ready cal1 cal2 strobed charge )
let k = 0
while k lt 96
  let therm$&k = v(xdut.therm$&k)
  set record = ( $record therm$&k )
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
wrdata macro_edges.txt clk pulse ready
linearize $record
wrdata macro.txt $record
.endc
.end
