hipstrobe enable latch: hits stepped through its balance point at the window end

* SUPPLY
Vdd vdd 0 {vdd}

* SOURCES
* CLK falls at 0.5 ns to arm the line and rises at T = 3 ns. The hit moves with alter, so
* the netlist is expanded once.
Vclk clk_src 0 PWL(0 {vdd} 0.46n {vdd} 0.54n 0 2.96n 0 3.04n {vdd})
Rclk clk_src clk 500
Vcal calclk_src 0 0
Rcal calclk_src calclk 500
Vrstn rstn_src 0 PWL(0 0 0.21n 0 0.29n {vdd})
Rrstn rstn_src rstn 500
Vcal1 cal1_src 0 0
Rcal1 cal1_src cal1 500
Vcal2 cal2_src 0 0
Rcal2 cal2_src cal2 500
Vset set_src 0 {vdd}
Rset set_src mode_set 500
Vpulse pulse_src 0 PULSE(0 {vdd} 1.96n 80p 80p 10n 20n)
Rpulse pulse_src pulse 500

* SHAPER
Xshaper pulse clk calclk cal1 cal2 mode_set rstn launch strobe lrst strobed vdd 0 edge_shaper

* LINE INPUT
XNtap tap launch 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPtap tap launch vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CwLaunch launch 0 5f

* SLICE STROBE BUFFERS
* first stage of each of the 12 slices' buffers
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
save v(vdd) v(clk) v(strobe) v(xshaper.enable) v(xshaper.enable_b)
save v(xshaper.latch_clock_b) v(xshaper.strobe_timed)
* Every value that must outlive a transient is kept in a set variable, since each run
* opens a new plot. The stop time sits off the 2 ps step, since runs ending on it failed
* with a timestep too small at the last point.
set errors = 0

* REFERENCE
* A hit 1 ns before T gives the normal strobe time and d2.
tran 1p 5.6013n 0 2p
let supply = v(vdd)[0]
set supply = "$&supply"
let vh = supply / 2
let t_ref = -1
meas tran t_ref when v(strobe)=$&vh rise=1 from=3n to=5.5n
let t_close = -1
meas tran t_close when v(xshaper.latch_clock_b)=$&vh fall=1 from=3n to=5.5n
let t_timed = -1
meas tran t_timed when v(xshaper.strobe_timed)=$&vh rise=1 from=3n to=5.5n
set t_ref = 0
set d2 = 0
if t_ref gt 0 and t_close gt 0 and t_timed gt 0
  set t_ref = "$&t_ref"
  let d2 = t_timed - t_close
  set d2 = "$&d2"
else
  echo "reference strobe not found"
  set errors = 1
end

* BISECTION
* lead is the hit's time before T; the strobe is taken at 100 ps and lost at -200 ps.
set hit = 100e-12
set miss = -200e-12
set width = 300e-12
set count = 0
while $width gt 1e-15
  if $count ge 40
    echo "bisection did not converge"
    set errors = 1
    break
  end
  let lead = ($hit + $miss) / 2
  set lead = "$&lead"
  let start = 2.96e-9 - lead
  alter @vpulse[pulse] = [ 0 $supply $&start 80e-12 80e-12 10e-9 20e-9 ]
  tran 1p 5.6013n 0 2p
  let peak = -1
  meas tran peak max v(strobe) from=3n to=5.5n
  if peak lt 0
    echo "bisection run without a result"
    set errors = 1
    break
  end
  if peak gt $supply / 2
    set hit = $lead
  else
    set miss = $lead
  end
  let width = $hit - $miss
  set width = "$&width"
  let count = $count + 1
  set count = "$&count"
end
if $errors eq 0
  let balance_ps = ($hit + $miss) / 2 * -1e12
  print balance_ps
end

* STEPS AROUND THE BALANCE POINT
* The two bracketing hits and ten 1 ps steps on each side must each give a full-swing
* strobe or none. A hit 10 fs on the taken side and the one 1 ps out give the latch's
* time constant from their resolution times.
set late = 0
set runts = 0
set checked = 0
set resolve_near = 0
set resolve_far = 0
foreach side 1 0
  foreach offset 0 1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12 8e-12 9e-12 10e-12 1e-14
    if $side eq 1
      let lead = $hit + $offset
    else
      let lead = $miss - $offset
    end
    set lead = "$&lead"
    let start = 2.96e-9 - lead
    alter @vpulse[pulse] = [ 0 $supply $&start 80e-12 80e-12 10e-9 20e-9 ]
    tran 1p 5.6013n 0 2p
    let vh = $supply / 2
    let peak = -1
    meas tran peak max v(strobe) from=3n to=5.5n
    let t_strobe = -1
    if peak gt vh
      meas tran t_strobe when v(strobe)=$&vh rise=1 from=3n to=5.5n
    end
    let split = v(xshaper.enable) - v(xshaper.enable_b)
    let level = 0.6 * $supply
    let t_resolve = -1
    if vecmax(split) gt level
      meas tran t_resolve when split=$&level rise=1 from=3n to=5.5n
    end
    if peak lt 0
      echo "step run without a result"
      set errors = 1
    else
      if peak gt 0.9 * $supply and t_strobe gt 0
        let delay = (t_strobe - $t_ref) * 1e12
        if delay gt $late
          set late = "$&delay"
        end
      end
      if peak gt 0.1 * $supply and peak lt 0.9 * $supply
        let count = $runts + 1
        set runts = "$&count"
        echo "runt of $&peak V at lead $lead"
      end
      if $side eq 1
        if $offset eq 1e-14 or $offset eq 1e-12
          if t_resolve gt 0
            if $offset eq 1e-14
              set resolve_near = "$&t_resolve"
            else
              set resolve_far = "$&t_resolve"
            end
          else
            echo "enable did not resolve"
            set errors = 1
          end
        end
      end
      let count = $checked + 1
      set checked = "$&count"
    end
  end
end

* RESULTS
if $checked eq 24 and $errors eq 0
  let late_strobe_ps = $late
  let runts = $runts
  let tau_ps = ($resolve_near - $resolve_far) / ln(100) * 1e12
  let d2_ps = $d2 * 1e12
  print late_strobe_ps runts tau_ps d2_ps
  if tau_ps gt 0
    let d2_tau = d2_ps / tau_ps
    print d2_tau
  end
end
echo "errors = $errors"
.endc

.end
