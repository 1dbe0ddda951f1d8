hipstrobe power-down current with the inputs running and VDDV collapsed
.include $ROOT/cells/toa_line.spice
.include $ROOT/cells/hipstrobe.spice

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
VCLK clk_s 0 pulse(0 {vdd} 19.96n 80p 80p 12.42n 25n)
RCLK clk_s clk 500
VCALA cal_s cal_m pulse(0 {vdd} 16.835n 80p 80p 0.70125n 25n)
VCALB cal_m 0 pulse(0 {vdd} 18.3975n 80p 80p 0.70125n 25n)
RCAL cal_s calclk 500
VPULSE pulse_s 0 pulse(0 {vdd} 18.96n 80p 80p 1.92n 25n)
RPULSE pulse_s pulse 500
VRST rst_s 0 {vdd}
RRST rst_s rst_n 500
VPD pd_s 0 {vdd}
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

* Steps up to 1 ns: with VDDV collapsed only the input pins move, and the time-step control
* shortens the steps at their edges.
.tran 0.1n 100n 0 1n uic

.control
save v(vdd) v(xdut.vddv) vdd#branch
run

* A failed measure leaves its vector as it was, so each starts at a value no real result takes.
let supply_a = 1
let vddv_max = -1
meas tran supply_a avg i(vdd) from=50n to=100n
meas tran vddv_max max v(xdut.vddv) from=50n to=100n

* The current counts only once VDDV is below 2% of VDD.
let floor = 0.02 * v(vdd)[0]
if (vddv_max gt -1) and (vddv_max lt floor) and (supply_a lt 0)
  let supply_ua = -supply_a * 1e6
  let vddv_mv = vddv_max * 1e3
  print supply_ua vddv_mv
else
  echo "power-down current not measured: VDDV did not collapse or a measure failed"
end
.endc
.end
