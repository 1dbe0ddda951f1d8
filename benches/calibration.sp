hipstrobe calibration: one CAL1, CAL2 pair and the swept-edge bin bisected at both ends of the window
.include $ROOT/cells/toa_line.spice
.include $ROOT/cells/hipstrobe.spice
.include $ROOT/benches/calibration_fixture.spice

* TIME-STEP SCALE
* The convergence run sets time_scale=0.5, which halves reltol and the maximum step. The source
* only carries the value into the control block.
.param time_scale=1
VSCALE time_scale_s 0 {time_scale}

* The codes are read at T + 3 ns. At slow the TOA strobe crosses half supply 1.33 ns after T
* and the drawn samplers take most of a nanosecond more to settle. The sources change with
* alter, since alterparam and reset would expand and parse the netlist again (about 30 s a
* run). Direct Newton iteration never converges on the line's operating point, so it is
* skipped for gmin stepping (250 iterations against 650).

.tran 50p 9n

.control
option noopiter

* TIME STEPS
* With the sign-off's reltol the line runs about 1% slow and the CAL codes move by a code, so
* this bench alone takes reltol = 1e-4. Steps stay within 50 ps: with steps of up to 180 ps the
* TOA strobe of a late hit at slow left 4 to 8 ps later, as the time-step control let the enable
* latch's slow regeneration take long steps.
let scale = @vscale[dc]
let tolerance = 1e-4 * scale
let longest = 50e-12 * scale
option reltol=$&tolerance
set longest = $&longest

save v(vddv) v(strobe)
let j = 0
while j lt 12
  save v(xline.xs{$&j}.clk)
  let j = j + 1
end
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
echo settings $&tolerance $&longest >> calibration.txt

* RUNS
* Phases: 0 CAL1, 1 CAL2, 2 late opening at a hit lead of 0.10 ns, 3 early opening at 1.95 ns,
* 4 search at the late end, 5 search at the early end, 6 done.
* The late end is bisected on the first sampler that the late opening leaves unpassed. The early
* end is bisected on the last sampler at the same place of its slice (k the same modulo 8) that
* the early opening passes, so that both ends share one sampler margin. Each end's step is first
* predicted, and two runs a bracket apart around the prediction close it when the prediction
* holds; where it misses, the search steps away from it by one bracket, then two, four and so on.
* The late end is predicted from the sampler margin, the time from the crossing of a sampler's
* two taps to its slice's strobe at which it flips: in every opening run the first unpassed
* sampler bounds the margin of its parity from below and the last passed one that of its parity
* from above, and the target's parity takes the middle of its tightest bounds. The early end is
* predicted from the early opening's tap crossings and strobe against the late end. Both ends
* stop at a bracket that holds the row's error from the brackets under 0.05 code. The
* predictions only choose where to look: both ends are decided by runs on either side of them.
* Search state is kept in variables, because vectors made after a transient die with its plot.
set phase = 0
set lead = 0
set late_runs = 0
set early_runs = 0
set cal_estimate = 0
set margin_low_0 = -1
set margin_low_1 = -1
set margin_high_0 = 1
set margin_high_1 = 1
set late_margin = 0
set late_own_high = 0
set late_found = 0
set late_searched = 0
while $phase lt 6
  set move_pulse = 1
  if $phase eq 0
    set kind = cal1
    set move_pulse = 0
    alter vcal1 = $supply
  end
  if $phase eq 1
    set kind = cal2
    set move_pulse = 0
    alter vcal1 = 0
    alter vcal2 = $supply
  end
  if $phase eq 2
    set kind = late
    alter vcal2 = 0
    set lead = 0.10e-9
  end
  if $phase eq 3
    set kind = early
    set lead = 1.95e-9
  end
  if $phase eq 4
    set kind = late
    * The opening's lead is the first low end. Until a run passes the target the search steps up
    * from the highest lead that did not, and until a search run has not passed it, down from
    * the lowest that did; neither step leaves the middle of the bracket known so far.
    let next = $predicted_late - $limit / 2
    let floor_lead = $late_low + $limit / 2
    if next lt floor_lead
      let next = floor_lead
    end
    if $late_runs gt 0
      let next = ($late_low + $late_high) / 2
      if $late_found eq 0
        let next = $late_low + $late_step
        let step = 2 * $late_step
        set late_step = $&step
        let middle = ($late_low + $late_high) / 2
        if next gt middle
          let next = middle
        end
      end
      if $late_found eq 1
        if $late_searched eq 0
          let next = $late_high - $late_step
          let step = 2 * $late_step
          set late_step = $&step
          let middle = ($late_low + $late_high) / 2
          if next lt middle
            let next = middle
          end
        end
      end
    end
    set lead = $&next
  end
  if $phase eq 5
    set kind = early
    * Where the prediction missed, the search steps away from it by one bracket, then two,
    * four and so on, so that a miss of a few picoseconds costs a run or two, not a bin.
    let next = $predicted - $limit / 2
    if $early_runs gt 0
      let next = ($early_low + $early_high) / 2
      if $early_low lt 0
        let next = $early_high - $early_step
        let step = 2 * $early_step
        set early_step = $&step
      end
      if $early_low ge 0
        if $early_found eq 0
          let next = $early_low + $early_step
          let step = 2 * $early_step
          set early_step = $&step
        end
      end
    end
    set lead = $&next
  end

  * PULSE stays where it was in the CAL runs, which must ignore it
  if $move_pulse eq 1
    let start = 5.96e-9 - $lead
    let top = 6.04e-9 - $lead
    alter @vpulse[pwl] = [ 0 0 $&start 0 $&top $supply ]
  end
  tran $longest 9n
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
  set strobe_at = $&strobe_at
  let rise_ps = strobe_at * 1e12
  let lead_ps = $lead * 1e12 * $move_pulse
  echo $kind $&lead_ps $&peak $&rise_ps $&codes >> calibration.txt

  let ones = 0
  let first = -1
  let k = 95
  while k ge 0
    if codes[k] gt $half
      let ones = ones + 1
    else
      let first = k
    end
    let k = k - 1
  end

  * CAL EDGE: half-supply crossings of the taps on either side of the code, for the convergence run
  if $phase lt 2
    let edge_ps = vector(2) * 0 - 1
    let n = 0
    while n lt 2
      let k = ones - 1 + n
      if k ge 0
        if k lt 96
          let j = floor(k / 8)
          let i = k - 8 * j
          let crossing = -1
          if i eq 7
            let swing = vecmax(v(xline.t$&k)) - vecmin(v(xline.t$&k))
            if swing gt $half
              meas tran crossing when v(xline.t$&k)=$half cross=1
            end
          else
            let swing = vecmax(v(xline.xs{$&j}.t$&i)) - vecmin(v(xline.xs{$&j}.t$&i))
            if swing gt $half
              meas tran crossing when v(xline.xs{$&j}.t$&i)=$half cross=1
            end
          end
          if crossing gt 0
            let edge_ps[n] = crossing * 1e12
          end
        end
      end
      let n = n + 1
    end
    echo edge $kind $&ones $&edge_ps >> calibration.txt
  end

  * SAMPLER MARGIN BOUNDS OF THE OPENINGS
  * Sampler k compares taps k - 1 and k. The last passed sampler's margin (its slice's strobe less
  * the crossing of its taps) bounds the margin from above, the first unpassed one's from below.
  if $phase lt 4
    if first ge 2
      let bound = vector(2) * 0
      let valid = 1
      let n = 0
      while n lt 2
        let k = first - 1 + n
        let a = k - 1
        let j = floor(a / 8)
        let i = a - 8 * j
        set tap_a = xline.xs{$&j}.t$&i
        if i eq 7
          set tap_a = xline.t$&a
        end
        let j = floor(k / 8)
        let i = k - 8 * j
        set tap_b = xline.xs{$&j}.t$&i
        if i eq 7
          set tap_b = xline.t$&k
        end
        let crossing = -1
        let clock = -1
        meas tran crossing when v($tap_a)=v($tap_b) cross=1
        meas tran clock when v(xline.xs{$&j}.clk)=$half rise=1
        if crossing gt 0
          if clock gt 0
            let bound[n] = clock - crossing
          else
            let valid = 0
          end
        else
          let valid = 0
        end
        let n = n + 1
      end
      if valid gt 0
        let high = bound[0]
        let low = bound[1]
        if $phase eq 2
          set late_margin = $&low
          set late_own_high = $&high
        end
        * Even and odd samplers see the crossing of their taps with opposite slopes, and their
        * margins differ by the parity skew, so each parity keeps its own bounds.
        let odd = first - 2 * floor(first / 2)
        if odd eq 0
          if low gt $margin_low_0
            set margin_low_0 = $&low
          end
          if high lt $margin_high_1
            set margin_high_1 = $&high
          end
        else
          if low gt $margin_low_1
            set margin_low_1 = $&low
          end
          if high lt $margin_high_0
            set margin_high_0 = $&high
          end
        end
        let low_ps = low * 1e12
        let high_ps = high * 1e12
        echo margin $kind $&first $&low_ps $&high_ps >> calibration.txt
      end
    end
  end

  if $phase eq 0
    set cal1_code = $&ones
  end
  if $phase eq 1
    set cal2_code = $&ones
    let estimate = 1.5625e-9 / ($cal2_code - $cal1_code)
    set cal_estimate = $&estimate
  end
  if $phase eq 2
    set late_target = $&first
    set late_low = $lead
    set late_low_strobe = $strobe_at
    let high = $lead + 1.6 * $cal_estimate
    set late_high = $&high
    set late_high_strobe = $strobe_at
  end
  if $phase eq 3
    * EARLY TARGET AND ITS TAP DELAY FROM THE LATE TARGET, IN THIS RUN
    let early_target = $late_target + 8 * floor((first - 1 - $late_target) / 8)
    set early_target = $&early_target
    set early_low = -1
    set early_high = $lead
    set early_strobe = $strobe_at
    let crossing = vector(2)
    let n = 0
    while n lt 2
      let k = $late_target
      if n eq 1
        let k = $early_target
      end
      let j = floor(k / 8)
      let i = k - 8 * j
      let tap = -1
      if i eq 7
        meas tran tap when v(xline.t$&k)=$half cross=1
      else
        meas tran tap when v(xline.xs{$&j}.t$&i)=$half cross=1
      end
      let crossing[n] = tap
      let n = n + 1
    end
    let tap_span = crossing[1] - crossing[0]
    set tap_span = $&tap_span
    let limit = 0.05 * ($early_target - $late_target) * $cal_estimate * $cal_estimate / 1.5625e-9
    set limit = $&limit
    set early_step = $&limit
    set early_found = 0
    set late_step = $&limit
    * LATE PREDICTION: the target flips once the hit lead has made up its margin to the middle of the
    * bounds of its parity. Where no opening bounds it from above at its parity, its own run's
    * last passed sampler does, and where the bounds do not meet, its own run's middle stands.
    let odd = $late_target - 2 * floor($late_target / 2)
    let margin_low = $margin_low_0
    let margin_high = $margin_high_0
    if odd eq 1
      let margin_low = $margin_low_1
      let margin_high = $margin_high_1
    end
    if margin_high gt 0.5
      let margin_high = $late_own_high
    end
    let middle = (margin_low + margin_high) / 2
    if margin_low ge margin_high
      let middle = ($late_margin + $late_own_high) / 2
    end
    let predicted_late = $late_low + middle - $late_margin
    if predicted_late lt $late_low
      let predicted_late = $late_low
    end
    if predicted_late gt $late_high
      let predicted_late = $late_high
    end
    set predicted_late = $&predicted_late
  end
  if $phase eq 4
    let bit = codes[$late_target]
    if bit gt $half
      set late_high = $lead
      set late_high_strobe = $strobe_at
      set late_found = 1
    else
      set late_low = $lead
      set late_low_strobe = $strobe_at
      set late_searched = 1
    end
    let late_runs = $late_runs + 1
    set late_runs = $&late_runs
  end
  if $phase eq 5
    let bit = codes[$early_target]
    if bit gt $half
      set early_high = $lead
      set early_found = 1
    else
      set early_low = $lead
    end
    let early_runs = $early_runs + 1
    set early_runs = $&early_runs
    if $early_low ge 0
      let width = $early_high - $early_low
      if width le 1.001 * $limit
        set phase = 6
      end
    end
    if $early_runs ge 12
      set phase = 6
    end
  end
  if $phase eq 4
    let width = $late_high - $late_low
    if $late_found eq 1
      if width le 1.001 * $limit
        set phase = 5
      end
    end
    if $late_runs ge 9
      set phase = 5
    end
    if $phase eq 5
      * L_early + s(L_early) - tau_early = L_late + s(L_late) - tau_late: one margin for one place
      let late_lead = ($late_low + $late_high) / 2
      let late_strobe = ($late_low_strobe + $late_high_strobe) / 2
      let predicted = late_lead + $tap_span - ($early_strobe - late_strobe)
      set predicted = $&predicted
      let predicted_ps = predicted * 1e12
      let predicted_late_ps = $predicted_late * 1e12
      echo targets $late_target $early_target $&predicted_ps $&predicted_late_ps >> calibration.txt
    end
  end
  if $phase lt 4
    let phase = $phase + 1
    set phase = $&phase
  end
end
.endc
.end
