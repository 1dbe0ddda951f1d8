encoder through d_cosim: THERM order and word of one hit
.param vdd=1.8

* SOURCES
* CLK rises at T = 20 ns + n x 25 ns. The hit's TOA period is T = 45 ns with 40 taps passed,
* CAL1 reads 20 and CAL2 50. THERM groups: taps 0 to 19 (low), 20 to 39 (middle), 40 to 49
* (upper) and the rest.
VCLK clk 0 pulse(0 {vdd} 19.96n 80p 80p 12.42n 25n)
VRST rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
VREADY ready 0 {vdd}
VSTROBED strobed 0 pwl(0 0 46n 0 46.05n {vdd} 58n {vdd} 58.05n 0 71n 0 71.05n {vdd} 83n {vdd} 83.05n 0
+ 96n 0 96.05n {vdd} 108n {vdd} 108.05n 0)
VLOW low 0 pwl(0 0 46n 0 46.05n {vdd})
VMIDDLE middle 0 pwl(0 0 46n 0 46.05n {vdd} 71n {vdd} 71.05n 0 96n 0 96.05n {vdd})
VUPPER upper 0 pwl(0 0 96n 0 96.05n {vdd})
VREST rest 0 0

* ENCODER
.model encoder_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model encoder_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model encoder d_cosim simulation="ivlng" sim_args=["./encoder_cosim.vvp"] delay=10p queue_size=256
AIN [clk rst_n ready strobed low middle upper rest] [d_clk d_rst_n d_ready d_strobed d_low d_middle d_upper d_rest] encoder_in
AENC [d_clk d_rst_n d_ready d_strobed d_low d_low d_low d_low d_low d_low d_low d_low
+ d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_middle d_middle d_middle d_middle d_middle d_middle d_middle d_middle d_middle d_middle d_middle d_middle
+ d_middle d_middle d_middle d_middle d_middle d_middle d_middle d_middle d_upper d_upper d_upper d_upper
+ d_upper d_upper d_upper d_upper d_upper d_upper d_rest d_rest d_rest d_rest d_rest d_rest
+ d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest
+ d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest
+ d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest d_rest
+ d_rest d_rest d_rest d_rest]
+ [d_toa_code7 d_toa_code6 d_toa_code5 d_toa_code4 d_toa_code3 d_toa_code2 d_toa_code1 d_toa_code0 d_cal1_code7 d_cal1_code6 d_cal1_code5 d_cal1_code4
+ d_cal1_code3 d_cal1_code2 d_cal1_code1 d_cal1_code0 d_cal2_code7 d_cal2_code6 d_cal2_code5 d_cal2_code4 d_cal2_code3 d_cal2_code2 d_cal2_code1 d_cal2_code0
+ d_toa_ps11 d_toa_ps10 d_toa_ps9 d_toa_ps8 d_toa_ps7 d_toa_ps6 d_toa_ps5 d_toa_ps4 d_toa_ps3 d_toa_ps2 d_toa_ps1 d_toa_ps0
+ d_valid d_overflow] encoder
AOUT [d_toa_code7 d_toa_code6 d_toa_code5 d_toa_code4 d_toa_code3 d_toa_code2 d_toa_code1 d_toa_code0 d_cal1_code7 d_cal1_code6 d_cal1_code5 d_cal1_code4
+ d_cal1_code3 d_cal1_code2 d_cal1_code1 d_cal1_code0 d_cal2_code7 d_cal2_code6 d_cal2_code5 d_cal2_code4 d_cal2_code3 d_cal2_code2 d_cal2_code1 d_cal2_code0
+ d_toa_ps11 d_toa_ps10 d_toa_ps9 d_toa_ps8 d_toa_ps7 d_toa_ps6 d_toa_ps5 d_toa_ps4 d_toa_ps3 d_toa_ps2 d_toa_ps1 d_toa_ps0
+ d_valid d_overflow]
+ [toa_code7 toa_code6 toa_code5 toa_code4 toa_code3 toa_code2 toa_code1 toa_code0 cal1_code7 cal1_code6 cal1_code5 cal1_code4
+ cal1_code3 cal1_code2 cal1_code1 cal1_code0 cal2_code7 cal2_code6 cal2_code5 cal2_code4 cal2_code3 cal2_code2 cal2_code1 cal2_code0
+ toa_ps11 toa_ps10 toa_ps9 toa_ps8 toa_ps7 toa_ps6 toa_ps5 toa_ps4 toa_ps3 toa_ps2 toa_ps1 toa_ps0
+ valid overflow] encoder_out

.tran 0.1n 200n
.control
run
meas tran valid_ns when v(valid)=0.9 rise=1
let valid_ns = valid_ns * 1e9
echo "valid_ns = $&valid_ns"
let last = length(time) - 1
let toa_code = 0
let cal1_code = 0
let cal2_code = 0
let toa_ps = 0
let k = 0
while k lt 12
  let toa_ps = toa_ps + (v(toa_ps$&k)[last] gt 0.9) * 2^k
  if k lt 8
    let toa_code = toa_code + (v(toa_code$&k)[last] gt 0.9) * 2^k
    let cal1_code = cal1_code + (v(cal1_code$&k)[last] gt 0.9) * 2^k
    let cal2_code = cal2_code + (v(cal2_code$&k)[last] gt 0.9) * 2^k
  end
  let k = k + 1
end
echo "toa_code = $&toa_code"
echo "cal1_code = $&cal1_code"
echo "cal2_code = $&cal2_code"
echo "toa_ps = $&toa_ps"
.endc
.end
