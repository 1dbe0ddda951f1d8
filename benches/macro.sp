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
* shaper bench, which holds one at every corner. Each hit's word comes from the encoder 137.5 ns
* after its T, so the run ends just after hit C's word at 382.5 ns.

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

* ENCODER
* The encoder runs as its RTL in Icarus through d_cosim, reading the macro's pins and THERM behind
* their kit-cell load inside the macro. XSPICE bridges and d_cosim delay by 1 ns unless told,
* which would move STROBED and THERM against the encoder's clock, so their delays are set to
* a few ps. build/encoder_cosim.vvp is built by make.
.model encoder_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model encoder_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/encoder_cosim.vvp"] delay=10p queue_size=512
AENCIN [clk rst_n xdut.ready xdut.strobed xdut.therm0 xdut.therm1 xdut.therm2 xdut.therm3 xdut.therm4 xdut.therm5 xdut.therm6 xdut.therm7
+ xdut.therm8 xdut.therm9 xdut.therm10 xdut.therm11 xdut.therm12 xdut.therm13 xdut.therm14 xdut.therm15 xdut.therm16 xdut.therm17 xdut.therm18 xdut.therm19
+ xdut.therm20 xdut.therm21 xdut.therm22 xdut.therm23 xdut.therm24 xdut.therm25 xdut.therm26 xdut.therm27 xdut.therm28 xdut.therm29 xdut.therm30 xdut.therm31
+ xdut.therm32 xdut.therm33 xdut.therm34 xdut.therm35 xdut.therm36 xdut.therm37 xdut.therm38 xdut.therm39 xdut.therm40 xdut.therm41 xdut.therm42 xdut.therm43
+ xdut.therm44 xdut.therm45 xdut.therm46 xdut.therm47 xdut.therm48 xdut.therm49 xdut.therm50 xdut.therm51 xdut.therm52 xdut.therm53 xdut.therm54 xdut.therm55
+ xdut.therm56 xdut.therm57 xdut.therm58 xdut.therm59 xdut.therm60 xdut.therm61 xdut.therm62 xdut.therm63 xdut.therm64 xdut.therm65 xdut.therm66 xdut.therm67
+ xdut.therm68 xdut.therm69 xdut.therm70 xdut.therm71 xdut.therm72 xdut.therm73 xdut.therm74 xdut.therm75 xdut.therm76 xdut.therm77 xdut.therm78 xdut.therm79
+ xdut.therm80 xdut.therm81 xdut.therm82 xdut.therm83 xdut.therm84 xdut.therm85 xdut.therm86 xdut.therm87 xdut.therm88 xdut.therm89 xdut.therm90 xdut.therm91
+ xdut.therm92 xdut.therm93 xdut.therm94 xdut.therm95]
+ [d_clk d_rst_n d_ready d_strobed d_therm0 d_therm1 d_therm2 d_therm3 d_therm4 d_therm5 d_therm6 d_therm7
+ d_therm8 d_therm9 d_therm10 d_therm11 d_therm12 d_therm13 d_therm14 d_therm15 d_therm16 d_therm17 d_therm18 d_therm19
+ d_therm20 d_therm21 d_therm22 d_therm23 d_therm24 d_therm25 d_therm26 d_therm27 d_therm28 d_therm29 d_therm30 d_therm31
+ d_therm32 d_therm33 d_therm34 d_therm35 d_therm36 d_therm37 d_therm38 d_therm39 d_therm40 d_therm41 d_therm42 d_therm43
+ d_therm44 d_therm45 d_therm46 d_therm47 d_therm48 d_therm49 d_therm50 d_therm51 d_therm52 d_therm53 d_therm54 d_therm55
+ d_therm56 d_therm57 d_therm58 d_therm59 d_therm60 d_therm61 d_therm62 d_therm63 d_therm64 d_therm65 d_therm66 d_therm67
+ d_therm68 d_therm69 d_therm70 d_therm71 d_therm72 d_therm73 d_therm74 d_therm75 d_therm76 d_therm77 d_therm78 d_therm79
+ d_therm80 d_therm81 d_therm82 d_therm83 d_therm84 d_therm85 d_therm86 d_therm87 d_therm88 d_therm89 d_therm90 d_therm91
+ d_therm92 d_therm93 d_therm94 d_therm95] encoder_in
AENC [d_clk d_rst_n d_ready d_strobed d_therm0 d_therm1 d_therm2 d_therm3 d_therm4 d_therm5 d_therm6 d_therm7
+ d_therm8 d_therm9 d_therm10 d_therm11 d_therm12 d_therm13 d_therm14 d_therm15 d_therm16 d_therm17 d_therm18 d_therm19
+ d_therm20 d_therm21 d_therm22 d_therm23 d_therm24 d_therm25 d_therm26 d_therm27 d_therm28 d_therm29 d_therm30 d_therm31
+ d_therm32 d_therm33 d_therm34 d_therm35 d_therm36 d_therm37 d_therm38 d_therm39 d_therm40 d_therm41 d_therm42 d_therm43
+ d_therm44 d_therm45 d_therm46 d_therm47 d_therm48 d_therm49 d_therm50 d_therm51 d_therm52 d_therm53 d_therm54 d_therm55
+ d_therm56 d_therm57 d_therm58 d_therm59 d_therm60 d_therm61 d_therm62 d_therm63 d_therm64 d_therm65 d_therm66 d_therm67
+ d_therm68 d_therm69 d_therm70 d_therm71 d_therm72 d_therm73 d_therm74 d_therm75 d_therm76 d_therm77 d_therm78 d_therm79
+ d_therm80 d_therm81 d_therm82 d_therm83 d_therm84 d_therm85 d_therm86 d_therm87 d_therm88 d_therm89 d_therm90 d_therm91
+ d_therm92 d_therm93 d_therm94 d_therm95]
+ [d_toa_code7 d_toa_code6 d_toa_code5 d_toa_code4 d_toa_code3 d_toa_code2 d_toa_code1 d_toa_code0 d_cal1_code7 d_cal1_code6 d_cal1_code5 d_cal1_code4
+ d_cal1_code3 d_cal1_code2 d_cal1_code1 d_cal1_code0 d_cal2_code7 d_cal2_code6 d_cal2_code5 d_cal2_code4 d_cal2_code3 d_cal2_code2 d_cal2_code1 d_cal2_code0
+ d_toa_ps11 d_toa_ps10 d_toa_ps9 d_toa_ps8 d_toa_ps7 d_toa_ps6 d_toa_ps5 d_toa_ps4 d_toa_ps3 d_toa_ps2 d_toa_ps1 d_toa_ps0
+ d_valid d_overflow] encoder
AENCOUT [d_toa_code7 d_toa_code6 d_toa_code5 d_toa_code4 d_toa_code3 d_toa_code2 d_toa_code1 d_toa_code0 d_cal1_code7 d_cal1_code6 d_cal1_code5 d_cal1_code4
+ d_cal1_code3 d_cal1_code2 d_cal1_code1 d_cal1_code0 d_cal2_code7 d_cal2_code6 d_cal2_code5 d_cal2_code4 d_cal2_code3 d_cal2_code2 d_cal2_code1 d_cal2_code0
+ d_toa_ps11 d_toa_ps10 d_toa_ps9 d_toa_ps8 d_toa_ps7 d_toa_ps6 d_toa_ps5 d_toa_ps4 d_toa_ps3 d_toa_ps2 d_toa_ps1 d_toa_ps0
+ d_valid d_overflow]
+ [toa_code7 toa_code6 toa_code5 toa_code4 toa_code3 toa_code2 toa_code1 toa_code0 cal1_code7 cal1_code6 cal1_code5 cal1_code4
+ cal1_code3 cal1_code2 cal1_code1 cal1_code0 cal2_code7 cal2_code6 cal2_code5 cal2_code4 cal2_code3 cal2_code2 cal2_code1 cal2_code0
+ toa_ps11 toa_ps10 toa_ps9 toa_ps8 toa_ps7 toa_ps6 toa_ps5 toa_ps4 toa_ps3 toa_ps2 toa_ps1 toa_ps0
+ valid overflow] encoder_out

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
.tran 0.25n 385n 0 1n uic

.control
save v(vdd) v(clk) v(pulse) v(xdut.ready) v(xdut.cal1) v(xdut.cal2) v(xdut.strobed) v(xdut.vddv) vdd#branch
save v(valid) v(overflow)
let k = 0
while k lt 96
  save v(xdut.therm$&k)
  let k = k + 1
end
let k = 0
while k lt 12
  save v(toa_ps$&k)
  if k lt 8
    save v(toa_code$&k) v(cal1_code$&k) v(cal2_code$&k)
  end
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

* ENCODER WORDS
let valid = v(valid)
let overflow = v(overflow)
set record = ( $record valid overflow )
let k = 0
while k lt 12
  let toa_ps$&k = v(toa_ps$&k)
  set record = ( $record toa_ps$&k )
  if k lt 8
    let toa_code$&k = v(toa_code$&k)
    let cal1_code$&k = v(cal1_code$&k)
    let cal2_code$&k = v(cal2_code$&k)
    set record = ( $record toa_code$&k cal1_code$&k cal2_code$&k )
  end
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
wrdata macro_edges.txt clk pulse ready
linearize $record
wrdata macro.txt $record
.endc
.end
