hipstrobe wake-up from power-down at two phases of PD against CLK, a hit in every period
.include $ROOT/cells/toa_line.spice
.include $ROOT/cells/hipstrobe.spice

* CLK rises at T = 20 ns + n x 25 ns and PULSE rises 1 ns before every T. The first run releases
* PD at 10 ns. The second releases it so that READY rises 1.5 ns after a CLK rise at the pin,
* which is the worst phase: the synchroniser then waits for the next rise. READY 0.3 ns after
* the pin's edge still reached the first flop in time at slow, because CLK arrives there late.
.param release=10n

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
VPD pd_s 0 pwl(0 {vdd} {release-40p} {vdd} {release+40p} 0)
RPD pd_s pd 500

XDUT pulse clk calclk pd rst_n vdd 0 hipstrobe

.tran 0.25n 200n

.control
save v(vdd) v(clk) v(pulse) v(pd) v(xdut.ready) v(xdut.vddv) v(xdut.cal1) v(xdut.cal2) v(xdut.strobed) vdd#branch
let k = 0
while k lt 144
  save v(xdut.therm$&k)
  let k = k + 1
end

set first = 1
foreach phase other worst
  if $first eq 0
    let worst = 46.5e-9 - $delay
    if worst lt 2e-9
      let worst = worst + 25e-9
    end
    alterparam release = $&worst
    reset
  end
  run
  let half = v(vdd)[0] / 2
  meas tran ready_at when v(xdut.ready)=$&half rise=1
  meas tran pd_at when v(pd)=$&half fall=1
  let ready_delay = ready_at - pd_at
  set delay = $&ready_delay

  * IN-RUSH AND DROOP
  let settled = ready_at + 30e-9
  meas tran supply_min min i(vdd) from=$&pd_at to=$&ready_at
  meas tran vddv_high max v(xdut.vddv) from=$&settled to=200n
  meas tran vddv_low min v(xdut.vddv) from=$&settled to=200n
  let inrush_ma = -supply_min * 1e3
  let droop_mv = (vddv_high - vddv_low) * 1e3
  if $first eq 0
    print inrush_ma droop_mv
  end

  * RECORD
  let charge = integ(-i(vdd))
  let clk = v(clk)
  let pulse = v(pulse)
  let pd = v(pd)
  let ready = v(xdut.ready)
  let cal1 = v(xdut.cal1)
  let cal2 = v(xdut.cal2)
  let strobed = v(xdut.strobed)
  let vdd = v(vdd)
  set record = ( vdd clk pulse pd ready cal1 cal2 strobed charge )
  let k = 0
  while k lt 144
    let therm$&k = v(xdut.therm$&k)
    set record = ( $record therm$&k )
    let k = k + 1
  end
  set wr_singlescale
  set wr_vecnames
  wrdata wakeup_{$phase}_edges.txt clk pulse pd
  linearize $record
  wrdata wakeup_{$phase}.txt $record
  set first = 0
end
.endc
.end
