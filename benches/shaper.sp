hipstrobe edge shaper block bench

* SUPPLY
* the shaper draws through Vmeter, its loads straight from vdd
Vdd vdd 0 {vdd}
Vmeter vdd vddv 0

* CLOCKS
* CLK rises at T = 5 + 25k ns
Vclk clk_src 0 PWL(0 0 4.96n 0 5.04n {vdd} 17.46n {vdd} 17.54n 0 25n 0) r=0
Rclk clk_src clk 500
Vcal calclk_src 0 PWL(0 0 1.835n 0 1.915n {vdd} 2.61625n {vdd} 2.69625n 0
+ 3.3975n 0 3.4775n {vdd} 4.17875n {vdd} 4.25875n 0 25n 0) r=0
Rcal calclk_src calclk 500

* RUN CONTROL
* reset released at the CLK rise of T1 = 30 ns, CAL1 for T3 = 80 ns, CAL2 for T4 = 105 ns
Vrstn rstn_src 0 PWL(0 0 29.96n 0 30.04n {vdd})
Rrstn rstn_src rstn 500
Vcal1 cal1_src 0 PWL(0 0 67.76n 0 67.84n {vdd} 92.76n {vdd} 92.84n 0)
Rcal1 cal1_src cal1 500
Vcal2 cal2_src 0 PWL(0 0 92.76n 0 92.84n {vdd} 117.76n {vdd} 117.84n 0)
Rcal2 cal2_src cal2 500

* HITS
* T2 lead 1 ns, then CAL1 and CAL2 with PULSE held high across the return to TOA.
* T5 and T6 idle. T7 lead 2 ns and a second pulse after the strobe. T8 lead 1 ns,
* held high across the CLK fall. T10 lead 0.05 ns. T11 + 3 ns, then T12 lead 1 ns
Vpulse pulse_src 0 PWL(0 0 53.96n 0 54.04n {vdd} 55.46n {vdd} 55.54n 0
+ 109.96n 0 110.04n {vdd} 124.96n {vdd} 125.04n 0
+ 177.96n 0 178.04n {vdd} 178.96n {vdd} 179.04n 0
+ 181.16n 0 181.24n {vdd} 181.96n {vdd} 182.04n 0
+ 203.96n 0 204.04n {vdd} 219.96n {vdd} 220.04n 0
+ 254.91n 0 254.99n {vdd} 255.96n {vdd} 256.04n 0
+ 282.96n 0 283.04n {vdd} 283.96n {vdd} 284.04n 0
+ 303.96n 0 304.04n {vdd} 305.46n {vdd} 305.54n 0)
Rpulse pulse_src pulse 500

* SHAPER
Xshaper pulse clk calclk cal1 cal2 rstn launch strobe strobed vddv 0 edge_shaper

* LINE INPUT
XNtap tap launch 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPtap tap launch vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CwLaunch launch 0 5f

* SLICE STROBE BUFFERS
XNbuf1 buf1 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf1 buf1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf2 buf2 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf2 buf2 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf3 buf3 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf3 buf3 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf4 buf4 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf4 buf4 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf5 buf5 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf5 buf5 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf6 buf6 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf6 buf6 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf7 buf7 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf7 buf7 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf8 buf8 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf8 buf8 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf9 buf9 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf9 buf9 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf10 buf10 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf10 buf10 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf11 buf11 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf11 buf11 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf12 buf12 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf12 buf12 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf13 buf13 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf13 buf13 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf14 buf14 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf14 buf14 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf15 buf15 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf15 buf15 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf16 buf16 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf16 buf16 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf17 buf17 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf17 buf17 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNbuf18 buf18 strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPbuf18 buf18 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CwSpine strobe 0 80f

* RUN CONTROL INPUT
XLS strobed 0 0 vdd vdd strobed_load sky130_fd_sc_hd__inv_1
CwStrobed strobed 0 5f

.control
save v(vdd) v(clk) v(calclk) v(pulse) v(launch) v(strobe) v(strobed) i(vmeter)
save v(xshaper.latch_clock_b) v(xshaper.strobe_timed)
tran 5p 325n 0 10p
let vh = v(vdd)[0] / 2
let errors = 0

* FIRST HIT AND ITS CALIBRATION
let t_pulse = -1
meas tran t_pulse when v(pulse)=$&vh rise=1 from=50n to=55n
let t_launch = -1
meas tran t_launch when v(launch)=$&vh rise=1 from=50n to=56n
let t_clk = -1
meas tran t_clk when v(clk)=$&vh rise=1 from=50n to=60n
let t_strobe = -1
meas tran t_strobe when v(strobe)=$&vh rise=1 from=50n to=60n
let t_reset = -1
meas tran t_reset when v(launch)=$&vh fall=1 from=55n to=65n
let t_close = -1
meas tran t_close when v(xshaper.latch_clock_b)=$&vh fall=1 from=55n to=57n
let t_timed = -1
meas tran t_timed when v(xshaper.strobe_timed)=$&vh rise=1 from=55n to=57n
let v_low = 0.2 * vh
let v_high = 1.8 * vh
let t_strobe_low = -1
meas tran t_strobe_low when v(strobe)=$&v_low rise=1 from=55n to=60n
let t_strobe_high = -1
meas tran t_strobe_high when v(strobe)=$&v_high rise=1 from=55n to=60n
let t_cal_rise = -1
meas tran t_cal_rise when v(calclk)=$&vh rise=1 from=75n to=80n
let t_cal_fall = -1
meas tran t_cal_fall when v(calclk)=$&vh fall=1 from=75n to=80n
let t_launch_cal = -1
meas tran t_launch_cal when v(launch)=$&vh rise=1 from=75n to=80n
let t_strobe_cal1 = -1
meas tran t_strobe_cal1 when v(strobe)=$&vh rise=1 from=75n to=80n
let t_cal2_fall = -1
meas tran t_cal2_fall when v(calclk)=$&vh fall=2 from=100n to=105n
let t_strobe_cal2 = -1
meas tran t_strobe_cal2 when v(strobe)=$&vh rise=1 from=100n to=106n
let t_reset_cal2 = -1
meas tran t_reset_cal2 when v(launch)=$&vh fall=1 from=100n to=110n
let timed = t_pulse gt 0 and t_launch gt 0 and t_clk gt 0 and t_strobe gt 0 and t_reset gt 0
let timed = timed and t_close gt 0 and t_timed gt 0 and t_strobe_low gt 0 and t_strobe_high gt 0
let timed = timed and t_cal_rise gt 0 and t_cal_fall gt 0 and t_launch_cal gt 0
let timed = timed and t_strobe_cal1 gt 0 and t_cal2_fall gt 0 and t_strobe_cal2 gt 0 and t_reset_cal2 gt 0
if timed
  let t_launch_pulse_ps = (t_launch - t_pulse) * 1e12
  let t_launch_cal_ps = (t_launch_cal - t_cal_rise) * 1e12
  let t_strobe_toa_ps = (t_strobe - t_clk) * 1e12
  let t_strobe_cal1_ps = (t_strobe_cal1 - t_cal_fall) * 1e12
  let t_strobe_cal2_ps = (t_strobe_cal2 - t_cal2_fall) * 1e12
  let offset_toa_ps = t_strobe_toa_ps - t_launch_pulse_ps
  let offset_cal_ps = t_strobe_cal1_ps - t_launch_cal_ps
  let leg_mismatch_ps = offset_toa_ps - offset_cal_ps
  let cal_strobe_spacing_ps = (t_strobe_cal2 - t_strobe_cal1 - 25n) * 1e12
  let d2_ps = (t_timed - t_close) * 1e12
  let strobe_rise_ps = (t_strobe_high - t_strobe_low) * 1e12
  let reset_after_strobe_ps = (t_reset - t_strobe) * 1e12
  let reset_after_cal2_ps = (t_reset_cal2 - t_strobe_cal2) * 1e12
  print t_launch_pulse_ps t_launch_cal_ps t_strobe_toa_ps t_strobe_cal1_ps t_strobe_cal2_ps
  print offset_toa_ps offset_cal_ps leg_mismatch_ps cal_strobe_spacing_ps d2_ps strobe_rise_ps
  print reset_after_strobe_ps reset_after_cal2_ps
  if reset_after_strobe_ps lt 1000 or reset_after_cal2_ps lt 1000
    echo "line reset within 1 ns of the strobe"
    let errors = errors + 1
  end
  if abs(cal_strobe_spacing_ps - 1562.5) gt 10
    echo "CAL strobes not 1562.5 ps apart"
    let errors = errors + 1
  end
else
  echo "first hit or its calibration runs not found"
  let errors = errors + 1
end

* STROBED AROUND THE CLK FALLS OF STROBED PERIODS
let strobed_hold_ps = 1e6
let strobed_clear_ps = 0
let flags = 0
foreach k 2 3 4 7 8 10 12
  let t1 = (25 * $k + 17) * 1e-9
  let t2 = t1 + 1n
  let t3 = t1 + 10n
  let t_fall = -1
  meas tran t_fall when v(clk)=$&vh fall=1 from=$&t1 to=$&t2
  let t_flag = -1
  meas tran t_flag when v(strobed)=$&vh fall=1 from=$&t1 to=$&t3
  if t_fall gt 0 and t_flag gt 0
    let hold = (t_flag - t_fall) * 1e12
    if hold lt strobed_hold_ps
      let strobed_hold_ps = hold
    end
    if hold gt strobed_clear_ps
      let strobed_clear_ps = hold
    end
    let flags = flags + 1
  else
    echo "STROBED not cleared after the period of T$k"
    let errors = errors + 1
  end
end
if flags eq 7
  print strobed_hold_ps strobed_clear_ps
  if strobed_hold_ps lt 300 or strobed_clear_ps gt 5000
    echo "STROBED hold or clear out of range"
    let errors = errors + 1
  end
end

* QUIET WHILE IN RESET
let quiet = -1
meas tran quiet max v(launch) from=1n to=30n
let quiet_strobe = -1
meas tran quiet_strobe max v(strobe) from=1n to=30n
let quiet_flag = -1
meas tran quiet_flag max v(strobed) from=1n to=30n
let missing = quiet lt -0.5 or quiet_strobe lt -0.5 or quiet_flag lt -0.5
if missing or quiet gt v_low or quiet_strobe gt v_low or quiet_flag gt v_low
  echo "activity during reset"
  let errors = errors + 1
end

* SEQUENCE
* Launches and strobes are counted per period (T - 9 ns to T + 16 ns) from the edges of
* their logic levels. Periods without them must also stay free of runts
let n = length(time)
let after = time[1,n-1]
let launch_high = v(launch) gt vh
let strobe_high = v(strobe) gt vh
let launch_edges = abs(launch_high[1,n-1] - launch_high[0,n-2])
let strobe_edges = abs(strobe_high[1,n-1] - strobe_high[0,n-2])
compose expected values 1 1 1 0 0 1 1 0 1 0 1
let k = 2
while k le 12
  let t1 = (25 * k - 4) * 1e-9
  let t2 = t1 + 25n
  let inside = (after gt t1) * (after le t2)
  let launches = mean(launch_edges * inside) * (n - 1) / 2
  let strobes = mean(strobe_edges * inside) * (n - 1) / 2
  let want = expected[k - 2]
  let peak_launch = -1
  meas tran peak_launch max v(launch) from=$&t1 to=$&t2
  let peak_strobe = -1
  meas tran peak_strobe max v(strobe) from=$&t1 to=$&t2
  let t_flag = (25 * k + 17.5 + 0.3) * 1e-9
  let flag_after = -1
  meas tran flag_after find v(strobed) at=$&t_flag
  let t_flag = t_flag + 4.7n
  let flag_late = -1
  meas tran flag_late find v(strobed) at=$&t_flag
  let bad = abs(launches - want) gt 0.01 or abs(strobes - want) gt 0.01
  let bad = bad or flag_after lt -0.5 or (flag_after gt vh) ne want or flag_late lt -0.5 or flag_late gt vh
  let bad = bad or peak_launch lt -0.5 or peak_strobe lt -0.5
  let bad = bad or want eq 0 and (peak_launch gt v_low or peak_strobe gt v_low)
  if bad
    echo "period of T$&k: launches $&launches, strobes $&strobes, STROBED $&flag_after"
    let errors = errors + 1
  end
  let k = k + 1
end

* IDLE ENERGY
* T5 and T6 have no hit, so the CLK rises of 130 and 155 ns bound one idle period
let charge = -1
meas tran charge integ i(vmeter) from=130n to=155n
if charge gt 0
  let idle_energy_fj = charge * 2 * vh * 1e15
  print idle_energy_fj
else
  echo "no idle charge measured"
  let errors = errors + 1
end
print errors
.endc

.end
