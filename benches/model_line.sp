hipstrobe model parameters: one launch through the whole line, a CAL pair and TOA hits
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @ROOT@/cells/toa_line.spice
.include @ROOT@/cells/hipstrobe.spice
.include @ROOT@/benches/calibration_fixture.spice

.tran 50p 9n

.control
option noopiter

save v(clk) v(calclk) v(pulse)
let j = 0
while j lt 12
  save v(xline.xs{$&j}.clk)
  let j = j + 1
end
save v(xline.tin)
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
echo vdd $supply > model_line.txt

* RUNS
* 0 line: CLK rises at 12 ns, so the edge launched at 2.9 ns passes all 96 taps before the
* strobe and the line reset at every corner. At slow the line reset is released too late for a
* PULSE 1 ns after the CLK fall. 1 cal1 and 2 cal2 with T at 6 ns, then TOA hits
* at leads of 2.0 and 0.05 ns and @EXTRA@ more from 1.6 ns down in steps of 0.4 ns. Each run
* stops once the samplers have decided at slow. The sources change with alter, so the netlist
* is expanded once.
let runs = 5 + @EXTRA@
set runs = $&runs
set run = 0
while $run lt $runs
  set stop = 9n
  if $run eq 0
    set kind = line
    alter @vclk[pwl] = [ 0 $supply 0.46n $supply 0.54n 0 11.96n 0 12.04n $supply ]
    alter @vpulse[pwl] = [ 0 0 2.86n 0 2.94n $supply ]
    set stop = 14n
  end
  if $run eq 1
    set kind = cal1
    alter @vclk[pwl] = [ 0 $supply 0.46n $supply 0.54n 0 5.96n 0 6.04n $supply ]
    alter @vpulse[pwl] = [ 0 0 20n 0 20.08n $supply ]
    alter vcal1 = $supply
    set stop = 6.4n
  end
  if $run eq 2
    set kind = cal2
    alter vcal1 = 0
    alter vcal2 = $supply
    set stop = 8n
  end
  if $run ge 3
    set kind = toa
    alter vcal2 = 0
    let lead = 2.0e-9
    if $run eq 4
      let lead = 0.05e-9
    end
    if $run ge 5
      let lead = 1.6e-9 - 0.4e-9 * ($run - 5)
    end
    let rise = 6e-9 - lead - 0.04e-9
    let top = rise + 0.08e-9
    alter @vpulse[pwl] = [ 0 0 $&rise 0 $&top $supply ]
  end
  tran 50p $stop 0 50p

  * PIN EDGES AND LAUNCH
  let clock_rise = -1
  let calclk_rise = -1
  let calclk_fall1 = -1
  let calclk_fall2 = -1
  let pulse_rise = -1
  let launch = -1
  meas tran clock_rise when v(clk)=$half rise=1
  meas tran calclk_rise when v(calclk)=$half rise=1
  meas tran calclk_fall1 when v(calclk)=$half fall=1
  meas tran calclk_fall2 when v(calclk)=$half fall=2
  meas tran pulse_rise when v(pulse)=$half rise=1
  meas tran launch when v(xline.tin)=$half rise=1
  echo run $run $kind $&clock_rise $&calclk_rise $&calclk_fall1 $&calclk_fall2 $&pulse_rise $&launch >> model_line.txt

  * SLICE CLOCKS
  let j = 0
  while j lt 12
    let edge = -1
    meas tran edge when v(xline.xs{$&j}.clk)=$half rise=1
    echo clock $run $&j $&edge >> model_line.txt
    let j = j + 1
  end

  * SAMPLER INPUT CROSSINGS
  * Sampler k compares taps k - 1 and k (TIN for k = 0). Only the whole-line run needs them all.
  if $run eq 0
    let k = 0
    while k lt 96
      let j = floor(k / 8)
      let i = k - 8 * j
      let h = k - 1
      let jh = floor(h / 8)
      let ih = h - 8 * jh
      let cross = -1
      if k eq 0
        meas tran cross when v(xline.tin)=v(xline.xs0.t0) cross=1
      else
        if i eq 7
          meas tran cross when v(xline.xs{$&jh}.t$&ih)=v(xline.t$&k) cross=1
        else
          if ih eq 7
            meas tran cross when v(xline.t$&h)=v(xline.xs{$&j}.t$&i) cross=1
          else
            meas tran cross when v(xline.xs{$&jh}.t$&ih)=v(xline.xs{$&j}.t$&i) cross=1
          end
        end
      end
      echo crossing $&k $&cross >> model_line.txt
      let k = k + 1
    end
  end

  * THERMOMETER
  let k = 0
  let ones = 0
  while k lt 96
    let bit = v(q$&k)[length(v(q$&k)) - 1]
    let value = 0
    if bit gt $half
      let ones = ones + 1
      let value = 1
    end
    echo bit $run $&k $&value >> model_line.txt
    let k = k + 1
  end
  echo code $run $&ones >> model_line.txt
  destroy
  let run = $run + 1
  set run = $&run
end
.endc
.end
