hipstrobe wake-up from power-down at the worst phase of PD against CLK, a hit in every period
.include $ROOT/cells/toa_line.spice
.include $ROOT/cells/hipstrobe.spice

* PD falls at {release}. CLK rises at {first} + n x 25 ns and PULSE 1 ns before every rise. first is
* set so that READY rises 1.5 ns after a CLK rise at the pin, which is the worst phase: the
* synchroniser then waits for the next rise. READY 0.3 ns after the pin's edge still reached
* the first flop in time at slow, because CLK arrives there late. The post script fails if
* READY has moved out of that phase. The run stops once the first code's CAL2 is registered.
.param release=3.3n first=30.4n

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
VCLK clk_s 0 pulse(0 {vdd} {first-25n-40p} 80p 80p 12.42n 25n)
RCLK clk_s clk 500
VCALA cal_s cal_m pulse(0 {vdd} {first-3.165n} 80p 80p 0.70125n 25n)
VCALB cal_m 0 pulse(0 {vdd} {first-1.6025n} 80p 80p 0.70125n 25n)
RCAL cal_s calclk 500
VPULSE pulse_s 0 pulse(0 {vdd} {first-1.04n} 80p 80p 1.92n 25n)
RPULSE pulse_s pulse 500
VRST rst_s 0 {vdd}
RRST rst_s rst_n 500
VPD pd_s 0 pwl(0 {vdd} {release-40p} {vdd} {release+40p} 0)
RPD pd_s pd 500

XDUT pulse clk calclk pd rst_n vdd 0 hipstrobe

* The run starts from power-down with no operating point (uic). VDDV and every node on it start
* at 0 V, the latches cleared, and the header nodes on VDD at their power-down levels.
.ic v(vdd)={vdd} v(pd)={vdd} v(xdut.clamp)={vdd} v(xdut.ready)=0 v(xdut.vddv)=0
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
* header, the line or the logic moves.
.tran 0.25n {first+113n} 0 1n uic

.control
save v(vdd) v(clk) v(pulse) v(pd) v(xdut.ready) v(xdut.vddv) v(xdut.cal1) v(xdut.cal2) v(xdut.strobed) vdd#branch
let k = 0
while k lt 96
  save v(xdut.therm$&k)
  let k = k + 1
end
run

* IN-RUSH AND DROOP
* A failed measure leaves its vector as it was, so each starts at a value no real result takes.
let half = v(vdd)[0] / 2
let ready_at = -1
let pd_at = -1
let supply_min = 1
let vddv_high = -1
let vddv_low = -1
meas tran ready_at when v(xdut.ready)=$&half rise=1
meas tran pd_at when v(pd)=$&half fall=1
if (ready_at gt 0) and (pd_at gt 0)
  let settled = ready_at + 30e-9
  let inrush_end = ready_at + 10e-9
  let stop = time[length(time) - 1]
  meas tran supply_min min i(vdd) from=$&pd_at to=$&inrush_end
  meas tran vddv_high max v(xdut.vddv) from=$&settled to=$&stop
  meas tran vddv_low min v(xdut.vddv) from=$&settled to=$&stop
end
if supply_min lt 0
  let inrush_ma = -supply_min * 1e3
  print inrush_ma
end
if (vddv_high gt 0) and (vddv_low gt 0)
  let droop_mv = (vddv_high - vddv_low) * 1e3
  print droop_mv
end

* RECORD
let charge = integ(-i(vdd))
let clk = v(clk)
let pulse = v(pulse)
let pd = v(pd)
let ready = v(xdut.ready)
let cal1 = v(xdut.cal1)
let cal2 = v(xdut.cal2)
let strobed = v(xdut.strobed)
let vdd = v(vdd)
set record = ( vdd clk pulse pd ready cal1 cal2 strobed charge )
let k = 0
while k lt 96
  let therm$&k = v(xdut.therm$&k)
  set record = ( $record therm$&k )
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
wrdata wakeup_edges.txt clk pulse pd ready
linearize $record
wrdata wakeup.txt $record
.endc
.end
