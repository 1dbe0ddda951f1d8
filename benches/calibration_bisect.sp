hipstrobe calibration by bisection at both ends: swept-edge bin and one CAL1, CAL2 pair (outside CI)
.include $ROOT/cells/toa_line.spice
.include $ROOT/cells/hipstrobe.spice
.include $ROOT/benches/calibration_fixture.spice

* The codes are read at T + 3 ns. At slow the TOA strobe crosses half supply 1.33 ns after T
* and the drawn samplers take most of a nanosecond more to settle. The sources change with
* alter, since alterparam and reset would expand and parse the netlist again (about 30 s a
* run). Direct Newton iteration never converges on the line's operating point, so it is
* skipped for gmin stepping (250 iterations against 650).

.tran 50p 9n

.control
option noopiter
save v(vddv) v(strobe)
let k = 0
while k lt 96
  save v(q$&k)
  let k = k + 1
end
let supply = @vddv[dc]
set supply = $&supply
let half = supply / 2
set half = $&half
echo vdd $supply > calibration.txt

* SWEPT EDGE BY BISECTION
* One opening run at each end of the window finds the first sampler that it leaves unpassed.
* That sampler flips about a bin later, but parity skew stretches alternate bins and the TOA
* strobe of a late hit leaves up to 20 ps late at slow, so the search starts from a bracket of
* 1.6 bins estimated from the two openings. Five halvings leave 2.7 ps at tt and 4.2 ps at slow.
* Search state is kept in variables, because vectors made after a transient die with its plot.
set count = 0
set early_target = -1
set late_target = -1
while $count lt 12
  if $count eq 0
    set lead = 1.95e-9
  end
  if $count eq 1
    set lead = 0.10e-9
  end
  if $count eq 2
    let estimate = 1.85e-9 / ($early_target - $late_target)
    let early_high = 1.95e-9 + 1.6 * estimate
    let late_high = 0.10e-9 + 1.6 * estimate
    set early_low = 1.95e-9
    set early_high = $&early_high
    set late_low = 0.10e-9
    set late_high = $&late_high
  end
  if $count ge 2
    if $count lt 7
      let next = ($early_low + $early_high) / 2
    else
      let next = ($late_low + $late_high) / 2
    end
    set lead = $&next
  end

  let start = 5.96e-9 - $lead
  let top = 6.04e-9 - $lead
  alter @vpulse[pwl] = [ 0 0 $&start 0 $&top $supply ]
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
  let lead_ps = $lead * 1e12
  let early = ($count eq 0) + ($count ge 2) * ($count lt 7)
  if early gt 0
    echo early $&lead_ps $&peak $&rise_ps $&codes >> calibration.txt
  else
    echo late $&lead_ps $&peak $&rise_ps $&codes >> calibration.txt
  end

  if $count lt 2
    let first = -1
    let k = 95
    while k ge 0
      if codes[k] lt $half
        let first = k
      end
      let k = k - 1
    end
    if $count eq 0
      set early_target = $&first
    else
      set late_target = $&first
    end
  else
    if $count lt 7
      let bit = codes[$early_target]
      if bit gt $half
        set early_high = $lead
      else
        set early_low = $lead
      end
    else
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

* CALIBRATION PAIR
* PULSE still rises in these runs and must be ignored.
foreach mode 1 2
  if $mode eq 1
    alter vcal1 = $supply
  else
    alter vcal1 = 0
    alter vcal2 = $supply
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
  echo cal$mode 0 $&peak $&rise_ps $&codes >> calibration.txt
end
.endc
.end
