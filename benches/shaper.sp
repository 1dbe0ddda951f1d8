hipstrobe edge shaper block bench

* SUPPLY
* the shaper draws through Vmeter, its loads straight from vdd
Vdd vdd 0 {vdd}
Vmeter vdd vddv 0

* CLOCKS
* CLK rises at T = 5 + 25k ns and falls 12.5 ns before
Vclk clk_src 0 PWL(0 0 4.96n 0 5.04n {vdd} 17.46n {vdd} 17.54n 0 25n 0) r=0
Rclk clk_src clk 500
Vcal calclk_src 0 PWL(0 0 1.835n 0 1.915n {vdd} 2.61625n {vdd} 2.69625n 0
+ 3.3975n 0 3.4775n {vdd} 4.17875n {vdd} 4.25875n 0 25n 0) r=0
Rcal calclk_src calclk 500

* RUN CONTROL
* Reset released at the CLK rise of T1 = 30 ns. Hit A (T2 = 55 ns) goes through CAL1 and
* CAL2 with the mode pins moving 0.1 ns after each CLK fall, the earliest that run control
* makes them, and hit B (T7 = 180 ns) with them moving 3 ns after, the latest. CAL1 to CAL2
* passes through TOA after hit A and through both high after hit B. MODE_SET falls while
* CLK is high before each change (2 ns after T in a hit period, 0.5 ns after T in a CAL
* period) and rises 0.1 ns after the last mode pin has moved.
Vrstn rstn_src 0 PWL(0 0 29.96n 0 30.04n {vdd})
Rrstn rstn_src rstn 500
Vcal1 cal1_src 0 PWL(0 0 67.56n 0 67.64n {vdd} 92.56n {vdd} 92.64n 0
+ 195.46n 0 195.54n {vdd} 220.46n {vdd} 220.54n 0)
Rcal1 cal1_src cal1 500
Vcal2 cal2_src 0 PWL(0 0 92.76n 0 92.84n {vdd} 117.56n {vdd} 117.64n 0
+ 220.26n 0 220.34n {vdd} 245.46n {vdd} 245.54n 0)
Rcal2 cal2_src cal2 500
Vset set_src 0 PWL(0 {vdd} 56.96n {vdd} 57.04n 0 67.66n 0 67.74n {vdd}
+ 80.46n {vdd} 80.54n 0 92.86n 0 92.94n {vdd}
+ 105.46n {vdd} 105.54n 0 117.66n 0 117.74n {vdd}
+ 181.96n {vdd} 182.04n 0 195.56n 0 195.64n {vdd}
+ 205.46n {vdd} 205.54n 0 220.56n 0 220.64n {vdd}
+ 230.46n {vdd} 230.54n 0 245.56n 0 245.64n {vdd})
Rset set_src mode_set 500

* HITS
* T2 lead 1 ns, then a pulse 0.3 to 1 ns after the CLK fall that ends its period, one held
* across CAL1 to CAL2 and one held across CAL2 to TOA. T5 and T6 idle. T7 lead 2 ns and a
* second pulse after the strobe, then the same three pulses around hit B's mode changes.
* T10 idle. T11 lead 1 ns, held high across the CLK fall. T12 lead 0.05 ns. T13 + 3 ns.
* T14 lead 1 ns
Vpulse pulse_src 0 PWL(0 0 53.96n 0 54.04n {vdd} 55.46n {vdd} 55.54n 0
+ 67.76n 0 67.84n {vdd} 68.46n {vdd} 68.54n 0
+ 91.46n 0 91.54n {vdd} 93.96n {vdd} 94.04n 0
+ 109.96n 0 110.04n {vdd} 124.96n {vdd} 125.04n 0
+ 177.96n 0 178.04n {vdd} 178.96n {vdd} 179.04n 0
+ 181.16n 0 181.24n {vdd} 181.96n {vdd} 182.04n 0
+ 192.76n 0 192.84n {vdd} 193.46n {vdd} 193.54n 0
+ 218.96n 0 219.04n {vdd} 221.96n {vdd} 222.04n 0
+ 234.96n 0 235.04n {vdd} 249.96n {vdd} 250.04n 0
+ 278.96n 0 279.04n {vdd} 294.96n {vdd} 295.04n 0
+ 304.91n 0 304.99n {vdd} 305.96n {vdd} 306.04n 0
+ 332.96n 0 333.04n {vdd} 333.96n {vdd} 334.04n 0
+ 353.96n 0 354.04n {vdd} 355.46n {vdd} 355.54n 0)
Rpulse pulse_src pulse 500

* SHAPER
Xshaper pulse clk calclk cal1 cal2 mode_set rstn launch strobe lrst strobed vddv 0 edge_shaper

* LINE INPUT
XNtap tap launch 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPtap tap launch vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CwLaunch launch 0 5f

* SLICE STROBE BUFFERS
* First stage of each of the 12 slices' buffers. The last slice also has its second stage,
* whose load is the clock input of its eight samplers (their clock inverters and the gates of
* their feet and precharge heads, lumped) and the 44 fF of wiring of the extracted slice.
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
XNclock slice_clock buf12 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XPclock slice_clock buf12 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XNclockin clock_b slice_clock 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=28.72 ps=28.72
XPclockin clock_b slice_clock vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=8.08 ps=8.08
XNfoot 0 slice_clock 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.32 ps=14.32
XPhead vdd slice_clock vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.32 ps=14.32
CwClockB clock_b 0 56f $ gates on the eight CLKB nodes
CwClock slice_clock 0 44f
* 80 fF of run to the first slice and the 15 fF that each extracted slice carries
CwSpine strobe 0 260f

* SLICE RESET CLAMPS
* the 2.52 um clamp gate of each of the 12 slices, 20 fF of run and the 10 fF of spine that
* each extracted slice carries
XNclamp1 0 lrst 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNclamp2 0 lrst 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNclamp3 0 lrst 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNclamp4 0 lrst 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNclamp5 0 lrst 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNclamp6 0 lrst 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNclamp7 0 lrst 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNclamp8 0 lrst 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNclamp9 0 lrst 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNclamp10 0 lrst 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNclamp11 0 lrst 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNclamp12 0 lrst 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
CwLrst lrst 0 140f

* RUN CONTROL INPUT
XLS strobed 0 0 vdd vdd strobed_load sky130_fd_sc_hd__inv_1
CwStrobed strobed 0 5f

.control
save v(vdd) v(clk) v(calclk) v(pulse) v(launch) v(strobe) v(strobed) i(vmeter)
save v(xshaper.latch_clock_b) v(xshaper.strobe_timed) v(xshaper.launch_clock)
save v(xshaper.second_clock) v(xshaper.second_input) v(slice_clock) v(lrst)
tran 5p 372n 0 10p
let vh = v(vdd)[0] / 2
let v_low = 0.2 * vh
let v_high = 1.8 * vh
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

* PERIODS
* Period k runs from T - 9 ns to T + 16 ns, T = 25k + 5 ns. Mode 1 is TOA, 2 CAL1, 3 CAL2,
* and 0 a period that must stay free of launches and strobes. Values are kept positive,
* since compose reads "2 -1" as one expression.
compose period_mode values 1 2 3 0 0 1 2 3 0 1 1 0 1
let n = length(time)
let after = time[1,n-1]
let launch_high = v(launch) gt vh
let strobe_high = v(strobe) gt vh
let launch_rises = launch_high[1,n-1] gt launch_high[0,n-2]
let strobe_rises = strobe_high[1,n-1] gt strobe_high[0,n-2]
let false_count = 0
let counted = 0
let width_min = vector(3)
let width_min = width_min + 1e6
let margin_min = 1e6
let margins = 0
let flags = 0
let strobed_hold_ps = 1e6
let strobed_clear_ps = 0
let lrst_margin_min = 1e6
let lrst_margins = 0
let k = 2
while k le 14
  let mode = period_mode[k - 2] - 1
  let want = mode ge 0
  let t_period = (25 * k + 5) * 1e-9
  let t1 = t_period - 9n
  let t2 = t_period + 16n
  let inside = (after gt t1) * (after le t2)
  let launches = mean(launch_rises * inside) * (n - 1)
  let strobes = mean(strobe_rises * inside) * (n - 1)
  let peak_launch = -1
  meas tran peak_launch max v(launch) from=$&t1 to=$&t2
  let peak_strobe = -1
  meas tran peak_strobe max v(strobe) from=$&t1 to=$&t2
  if peak_launch lt -0.5 or peak_strobe lt -0.5
    echo "period of T$&k: peaks not measured"
    let errors = errors + 1
  else
    let counted = counted + 1
    if want
      let extra = (launches - 1) * (launches gt 1) + (strobes - 1) * (strobes gt 1)
      if launches lt 0.5 or strobes lt 0.5
        echo "period of T$&k: launches $&launches, strobes $&strobes, one of each expected"
        let errors = errors + 1
      end
    else
      let extra = launches + strobes + (launches lt 0.5) * (peak_launch gt v_low) + (strobes lt 0.5) * (peak_strobe gt v_low)
    end
    if extra gt 0
      echo "period of T$&k: $&extra false launches or strobes"
    end
    let false_count = false_count + extra
  end

  if want
    * strobe width, ended by the line reset
    let t_up = -1
    meas tran t_up when v(strobe)=$&vh rise=1 from=$&t1 to=$&t2
    let t_down = -1
    if t_up gt 0
      meas tran t_down when v(strobe)=$&vh fall=1 from=$&t_up to=$&t2
    end
    if t_up gt 0 and t_down gt 0
      let width = (t_down - t_up) * 1e9
      if width lt width_min[mode]
        let width_min[mode] = width
      end
    else
      echo "period of T$&k: strobe width not measured"
      let errors = errors + 1
    end

    * LRST rises only once the last slice's sampler clock has fallen
    let t_clock_fall = -1
    let t_lrst = -1
    if t_up gt 0
      meas tran t_clock_fall when v(slice_clock)=$&vh fall=1 from=$&t_up to=$&t2
      meas tran t_lrst when v(lrst)=$&vh rise=1 from=$&t_up to=$&t2
    end
    if t_clock_fall gt 0 and t_lrst gt 0
      let margin = (t_lrst - t_clock_fall) * 1e12
      if margin lt lrst_margin_min
        let lrst_margin_min = margin
      end
      let lrst_margins = lrst_margins + 1
    else
      echo "period of T$&k: sampler clock fall or LRST rise not found"
      let errors = errors + 1
    end

    * second-rise flop hold at the launch
    let t_clock = -1
    meas tran t_clock when v(xshaper.launch_clock)=$&vh rise=1 from=$&t1 to=$&t2
    let t_closed = -1
    let t_input = -1
    if t_clock gt 0
      let t3 = t_clock + 1.5n
      meas tran t_closed when v(xshaper.second_clock)=$&vh rise=1 from=$&t_clock to=$&t3
      meas tran t_input when v(xshaper.second_input)=$&vh rise=1 from=$&t_clock to=$&t3
    end
    if t_closed gt 0 and t_input gt 0
      let margin = (t_input - t_closed) * 1e12
      if margin lt margin_min
        let margin_min = margin
      end
      let margins = margins + 1
    else
      echo "period of T$&k: second-rise flop edges not found"
      let errors = errors + 1
    end

    * STROBED is held past the CLK fall that ends the period, then cleared
    let t_end = t_period + 12.45n
    let t_end2 = t_end + 1n
    let t_end3 = t_end + 10n
    let t_fall = -1
    meas tran t_fall when v(clk)=$&vh fall=1 from=$&t_end to=$&t_end2
    let t_flag = -1
    meas tran t_flag when v(strobed)=$&vh fall=1 from=$&t_end to=$&t_end3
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
      echo "STROBED not cleared after the period of T$&k"
      let errors = errors + 1
    end
  end
  let k = k + 1
end

* RESULTS OF THE PERIODS
if counted eq 13
  let false_launches = false_count
  print false_launches
end
if width_min[0] lt 1e5 and width_min[1] lt 1e5 and width_min[2] lt 1e5
  let strobe_width_toa_ns = width_min[0]
  let strobe_width_cal1_ns = width_min[1]
  let strobe_width_cal2_ns = width_min[2]
  let strobe_width_ns = vecmin(width_min)
  print strobe_width_toa_ns strobe_width_cal1_ns strobe_width_cal2_ns strobe_width_ns
end
if margins eq 9
  let second_margin_ps = margin_min
  print second_margin_ps
end
if lrst_margins eq 9
  let lrst_margin_ps = lrst_margin_min
  print lrst_margin_ps
end
* STROBED must stay clear of the next CAL launch, 9.4 ns after the CLK fall, while the mode
* pins may move 3 ns after the fall and the release takes about 2 ns more at slow.
if flags eq 9
  print strobed_hold_ps strobed_clear_ps
  if strobed_hold_ps lt 300 or strobed_clear_ps gt 8000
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
