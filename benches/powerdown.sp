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

.tran 0.1n 100n

.control
save v(xdut.vddv) vdd#branch
run
meas tran supply_a avg i(vdd) from=50n to=100n
meas tran vddv_max max v(xdut.vddv) from=50n to=100n
let supply_ua = -supply_a * 1e6
let vddv_mv = vddv_max * 1e3
print supply_ua vddv_mv
.endc
.end
