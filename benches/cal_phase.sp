hipstrobe calibration phase: fractional CAL1 and CAL2 positions from delayed CALCLK falls
.include $ROOT/cells/toa_line.spice
.include $ROOT/cells/hipstrobe.spice
.include $ROOT/benches/calibration_fixture.spice

* Both CALCLK falls, and the second pulse with them, are delayed by a shift that is searched
* in each mode for the step of the code. The first rise, which launches the line, stays put,
* so the shift at which the code steps gives the run's fractional position.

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
echo vdd $supply > phase.txt

* SEARCH
* Seven halvings of 100 ps leave 0.8 ps. The first run of each mode takes no shift.
foreach mode 1 2
  if $mode eq 1
    alter vcal1 = $supply
  else
    alter vcal1 = 0
    alter vcal2 = $supply
  end
  set count = 0
  set shift = 0
  set low = 0
  set high = 100e-12
  set opening = -1
  while $count lt 8
    let width = 0.70125e-9 + $shift
    let second = 4.3975e-9 + $shift
    alter @vcala[pulse] = [ 0 $supply 2.835e-9 80e-12 80e-12 $&width 25e-9 ]
    alter @vcalb[pulse] = [ 0 $supply $&second 80e-12 80e-12 0.70125e-9 25e-9 ]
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
  let strobe_at = -1
  meas tran strobe_at when v(strobe)=$half rise=1
  let rise_ps = strobe_at * 1e12
    let shift_ps = $shift * 1e12
    echo cal$mode $&shift_ps $&peak $&rise_ps $&codes >> phase.txt
    let ones = mean(codes gt $half) * 96
    if $count eq 0
      set opening = $&ones
    else
      if ones gt $opening
        set high = $shift
      else
        set low = $shift
      end
    end
    let next = ($low + $high) / 2
    set shift = $&next
    let count = $count + 1
    set count = $&count
  end
end
.endc
.end
