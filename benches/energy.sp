hipstrobe energy account: each block's supply charge over one hit with its calibrations and idle periods
.include $ROOT/cells/toa_line.spice
.include $ROOT/cells/hipstrobe.spice

* The macro's blocks as cells/hipstrobe.spice wires them, with a zero-volt ammeter in each
* block's branch of VDDV. The header's own share is the supply's charge less the four branches.
* CLK rises at T = 20 ns + n x 25 ns. The macro wakes from power-down at 0 ns, a hit at lead
* 1.0 ns comes at T = 70 ns with its CAL1 and CAL2 periods, and two idle periods follow, the
* second (T = 170) taken as the idle reference.

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
VCLK clk_s 0 pulse(0 {vdd} 19.96n 80p 80p 12.42n 25n)
RCLK clk_s clk 500
VCALA cal_s cal_m pulse(0 {vdd} 16.835n 80p 80p 0.70125n 25n)
VCALB cal_m 0 pulse(0 {vdd} 18.3975n 80p 80p 0.70125n 25n)
RCAL cal_s calclk 500
VPULSE pulse_s 0 pwl(0 0 68.96n 0 69.04n {vdd} 69.96n {vdd} 70.04n 0)
RPULSE pulse_s pulse 500
VRST rst_s 0 pwl(0 0 14.96n 0 15.04n {vdd})
RRST rst_s rst_n 500
VPD pd_s 0 0
RPD pd_s pd 500

* BLOCKS
XHDR pd vdd vddv ready clamp 0 power_header
VSHAPER vddv vddv_shaper 0
VLINE vddv vddv_line 0
VCONTROL vddv vddv_control 0
VENCODER vddv vddv_encoder 0
XSHP pulse clk calclk cal1 cal2 mode_set shaper_rstn launch strobe lrst strobed vddv_shaper 0 edge_shaper
XLINE launch strobe lrst
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47
+ therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 therm63
+ therm64 therm65 therm66 therm67 therm68 therm69 therm70 therm71 therm72 therm73 therm74 therm75 therm76 therm77 therm78 therm79
+ therm80 therm81 therm82 therm83 therm84 therm85 therm86 therm87 therm88 therm89 therm90 therm91 therm92 therm93 therm94 therm95
+ vddv_line 0 toa_line
XRC clk rst_n ready strobed therm95 cal1 cal2 shaper_rstn enc_clk mode_set vddv_control 0 run_control
CwSTROBED strobed 0 5f
XEL0 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 vddv_encoder 0 encoder_load8
XEL1 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 vddv_encoder 0 encoder_load8
XEL2 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 vddv_encoder 0 encoder_load8
XEL3 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 vddv_encoder 0 encoder_load8
XEL4 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 vddv_encoder 0 encoder_load8
XEL5 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 vddv_encoder 0 encoder_load8
XEL6 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 vddv_encoder 0 encoder_load8
XEL7 therm56 therm57 therm58 therm59 therm60 therm61 therm62 therm63 vddv_encoder 0 encoder_load8
XEL8 therm64 therm65 therm66 therm67 therm68 therm69 therm70 therm71 vddv_encoder 0 encoder_load8
XEL9 therm72 therm73 therm74 therm75 therm76 therm77 therm78 therm79 vddv_encoder 0 encoder_load8
XEL10 therm80 therm81 therm82 therm83 therm84 therm85 therm86 therm87 vddv_encoder 0 encoder_load8
XEL11 therm88 therm89 therm90 therm91 therm92 therm93 therm94 therm95 vddv_encoder 0 encoder_load8

* The run starts from power-down with no operating point (uic), as in the macro bench.
.ic v(vdd)={vdd} v(pd)=0 v(clamp)={vdd} v(ready)=0 v(vddv)=0
+ v(xhdr.pdn)=0 v(xhdr.pdi)={vdd} v(xhdr.clamp_x)={vdd} v(xhdr.r1)=0
+ v(xhdr.g1)={vdd} v(xhdr.g2)={vdd} v(xhdr.g3)={vdd} v(xhdr.g3_n)=0
+ v(xhdr.diode_s)={vdd} v(xhdr.g1_low)=0 v(xhdr.kick)={vdd} v(xhdr.ref_en)=0
+ v(xhdr.det)=0 v(xhdr.en2_n)={vdd} v(xhdr.en2)=0 v(xhdr.ready_n)={vdd}
.ic v(therm0)=0 v(therm1)=0 v(therm2)=0 v(therm3)=0 v(therm4)=0 v(therm5)=0 v(therm6)=0 v(therm7)=0
+ v(therm8)=0 v(therm9)=0 v(therm10)=0 v(therm11)=0 v(therm12)=0 v(therm13)=0 v(therm14)=0 v(therm15)=0
+ v(therm16)=0 v(therm17)=0 v(therm18)=0 v(therm19)=0 v(therm20)=0 v(therm21)=0 v(therm22)=0 v(therm23)=0
+ v(therm24)=0 v(therm25)=0 v(therm26)=0 v(therm27)=0 v(therm28)=0 v(therm29)=0 v(therm30)=0 v(therm31)=0
+ v(therm32)=0 v(therm33)=0 v(therm34)=0 v(therm35)=0 v(therm36)=0 v(therm37)=0 v(therm38)=0 v(therm39)=0
+ v(therm40)=0 v(therm41)=0 v(therm42)=0 v(therm43)=0 v(therm44)=0 v(therm45)=0 v(therm46)=0 v(therm47)=0
+ v(therm48)=0 v(therm49)=0 v(therm50)=0 v(therm51)=0 v(therm52)=0 v(therm53)=0 v(therm54)=0 v(therm55)=0
+ v(therm56)=0 v(therm57)=0 v(therm58)=0 v(therm59)=0 v(therm60)=0 v(therm61)=0 v(therm62)=0 v(therm63)=0
+ v(therm64)=0 v(therm65)=0 v(therm66)=0 v(therm67)=0 v(therm68)=0 v(therm69)=0 v(therm70)=0 v(therm71)=0
+ v(therm72)=0 v(therm73)=0 v(therm74)=0 v(therm75)=0 v(therm76)=0 v(therm77)=0 v(therm78)=0 v(therm79)=0
+ v(therm80)=0 v(therm81)=0 v(therm82)=0 v(therm83)=0 v(therm84)=0 v(therm85)=0 v(therm86)=0 v(therm87)=0
+ v(therm88)=0 v(therm89)=0 v(therm90)=0 v(therm91)=0 v(therm92)=0 v(therm93)=0 v(therm94)=0 v(therm95)=0

.tran 0.25n 187n 0 1n uic

.control
save v(vdd) v(clk) v(pulse) v(calclk) v(launch) v(strobe) v(lrst) v(cal1) v(cal2) v(strobed) v(ready)
save vdd#branch vshaper#branch vline#branch vcontrol#branch vencoder#branch
run

* RECORD
* Cumulative charge drawn by each branch, in coulombs.
let supply_charge = integ(-i(vdd))
let shaper_charge = integ(i(vshaper))
let line_charge = integ(i(vline))
let control_charge = integ(i(vcontrol))
let encoder_charge = integ(i(vencoder))
let vdd = v(vdd)
let clk = v(clk)
let pulse = v(pulse)
let calclk = v(calclk)
let launch = v(launch)
let strobe = v(strobe)
let lrst = v(lrst)
let cal1 = v(cal1)
let cal2 = v(cal2)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata energy.txt vdd clk pulse calclk launch strobe lrst cal1 cal2 ready supply_charge shaper_charge line_charge control_charge encoder_charge
.endc
.end
