hipstrobe calibration: one CAL1, CAL2 pair and the swept-edge bin from a bisected late end and a timed early end
.include $ROOT/cells/toa_line.spice
.include $ROOT/cells/hipstrobe.spice
.include $ROOT/benches/calibration_fixture.spice

* The codes are read at T + 3 ns. At slow the TOA strobe crosses half supply 1.33 ns after T
* and the drawn samplers take most of a nanosecond more to settle. The sources change with
* alter, since alterparam and reset would expand and parse the netlist again (about 30 s a
* run). Direct Newton iteration never converges on the line's operating point, so it is
* skipped for gmin stepping (250 iterations against 650). Steps stay within 50 ps: with steps
* of up to 180 ps the TOA strobe of a late hit at slow left 4 to 8 ps later, as the time-step
* control let the enable latch's slow regeneration take long steps.

.tran 50p 9n

.control
option noopiter
save v(vddv) v(strobe)
let k = 0
while k lt 96
  save v(q$&k)
  let j = floor(k / 8)
  let i = k - 8 * j
  if i eq 7
    save v(xline.t$&k)
  else
    save v(xline.xs{$&j}.t$&i)
  end
  let k = k + 1
end
let supply = @vddv[dc]
set supply = $&supply
let half = supply / 2
set half = $&half
echo vdd $supply > calibration.txt

* SWEPT EDGE: THE LATE END BY BISECTION, THE EARLY END BY THE LINE'S OWN DELAY
* Sampler k passes when the strobe, s(L) after T, comes at least a margin a after its tap
* crosses half supply, tau_k after the hit at T - L. Its code steps at the hit lead L_k with
* L_k + s(L_k) = tau_k + a. Samplers that sit at the same place of their slices (k the same
* modulo 8) have the same margin, so for two of them
*   L_e - L_l = tau_e - tau_l - (s(L_e) - s(L_l)).
* The late end, where the strobe of a late hit leaves later as the enable latch regenerates,
* is bisected on the first sampler that an opening run at a hit lead of 0.10 ns leaves unpassed.
* The early end is the sampler of the same place whose step falls last before a hit lead of
* 1.95 ns: its tap delay comes from the CAL2 run, whose edge passes both taps well before its
* strobe, and its strobe time from one TOA run half a bin beyond that step, where the strobe moves far less
* with the hit lead than at the late end. That run must then pass the sampler and not two beyond it.
* Runs: the late opening, CAL1, CAL2, five halvings, the early run.
* Search state is kept in variables, because vectors made after a transient die with its plot.
set count = 0
set late_target = -1
set cal_estimate = 0
set cal2_code = 0
set cal2_plot = none
while $count lt 9
  if $count eq 0
    set kind = late
    set lead = 0.10e-9
  end
  set move_pulse = 1
  if $count eq 1
    set kind = cal1
    set move_pulse = 0
    alter vcal1 = $supply
  end
  if $count eq 2
    set kind = cal2
    set move_pulse = 0
    alter vcal1 = 0
    alter vcal2 = $supply
  end
  if $count eq 3
    set kind = late
    alter vcal2 = 0
    let late_high = 0.10e-9 + 1.6 * $cal_estimate
    set late_low = 0.10e-9
    set late_high = $&late_high
  end
  if $count ge 3
    if $count lt 8
      let next = ($late_low + $late_high) / 2
      set lead = $&next
    end
  end
  if $count eq 8
    * EARLY END: taps of the late target's place, timed in the CAL2 run
    set kind = early
    setplot $cal2_plot
    let late_lead = ($late_low + $late_high) / 2
    let top = $cal2_code - 3
    if top gt 95
      let top = 95
    end
    let late_tap = -1
    let early_target = -1
    let early_tap = -1
    let early_lead = -1
    let k = $late_target
    while k le top
      let j = floor(k / 8)
      let i = k - 8 * j
      let tap = -1
      if i eq 7
        meas tran tap when v(xline.t$&k)=$half cross=1
      else
        meas tran tap when v(xline.xs{$&j}.t$&i)=$half cross=1
      end
      if k eq $late_target
        let late_tap = tap
      else
        let predicted = late_lead + tap - late_tap
        if predicted le 1.95e-9
          let early_target = k
          let early_tap = tap
          let early_lead = predicted
        end
      end
      let k = k + 8
    end
    let late_tap_ps = late_tap * 1e12
    let early_tap_ps = early_tap * 1e12
    echo taps $late_target $&late_tap_ps $&early_target $&early_tap_ps >> calibration.txt
    let next = early_lead + 0.5 * $cal_estimate
    set lead = $&next
  end

  * PULSE stays where the late opening put it in the CAL runs, which must ignore it
  if $move_pulse eq 1
    let start = 5.96e-9 - $lead
    let top = 6.04e-9 - $lead
    alter @vpulse[pwl] = [ 0 0 $&start 0 $&top $supply ]
  end
  tran 50p 9n
  let last = length(time) - 1
  let codes = vector(96)
  let k = 0
  while k lt 96
    let codes[k] = v(q$&k)[last]
    let k = k + 1
  end
  let peak = vecmax(v(strobe))
  let strobe_at = -1
  meas tran strobe_at when v(strobe)=$half rise=1
  let rise_ps = strobe_at * 1e12
  let lead_ps = $lead * 1e12 * $move_pulse
  echo $kind $&lead_ps $&peak $&rise_ps $&codes >> calibration.txt

  let ones = 0
  let k = 0
  while k lt 96
    if codes[k] gt $half
      let ones = ones + 1
    end
    let k = k + 1
  end
  if $count eq 0
    let first = -1
    let k = 95
    while k ge 0
      if codes[k] lt $half
        let first = k
      end
      let k = k - 1
    end
    set late_target = $&first
  end
  if $count eq 1
    set cal1_code = $&ones
  end
  if $count eq 2
    set cal2_code = $&ones
    set cal2_plot = $curplot
    let estimate = 1.5625e-9 / ($cal2_code - $cal1_code)
    set cal_estimate = $&estimate
  end
  if $count ge 3
    if $count lt 8
      let bit = codes[$late_target]
      if bit gt $half
        set late_high = $lead
      else
        set late_low = $lead
      end
    end
  end
  let count = $count + 1
  set count = $&count
end
.endc
.end
