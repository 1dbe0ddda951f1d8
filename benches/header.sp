power header block bench: wake-up, strobe droop and power-down current

* SUPPLY
VVDD vdd 0 {vdd}

* POWER-DOWN PIN
* Released at 20 ns and asserted again at 150 ns
VPD pd_src 0 PWL(0 {vdd} 20n {vdd} 20.08n 0 150n 0 150.08n {vdd})
RPD pd_src pd 500

* BLOCK
XHDR pd vdd vddv ready clamp 0 power_header

* LOADS
* The rest of the macro on VDDV, the output clamps on CLAMP and the run
* control input on READY
CMACRO vddv 0 10p
RMACRO vddv 0 100k
CCLAMPS clamp 0 100f
XLR ready 0 0 vddv vddv rl sky130_fd_sc_hd__inv_1

* STROBE
* 1.5 pC drawn from VDDV in 0.3 ns, standing for one run of line, samplers and spine
ISTROBE vddv 0 PWL(0 0 100n 0 100.05n 6m 100.25n 6m 100.3n 0)

.control
save v(vdd) v(pd) v(vddv) v(ready) i(vvdd)
tran 5p 400n
let vh = v(vdd)[0]/2
let settled = 0.98*v(vdd)[0]
let supply = -i(vvdd)

* A failed measure leaves its vector as it was, so each starts at a value no
* real result can take.
let released = 1
let ready_time = 1
let settle_time = 1
let peak = -1
let before = -1
let lowest = -1
let collapsed = -1
let leakage = -1
meas tran released when v(pd)=vh fall=1
meas tran ready_time when v(ready)=vh rise=1
meas tran settle_time when v(vddv)=settled rise=1
meas tran peak max supply from=20n to=95n
meas tran before find v(vddv) at=99.9n
meas tran lowest min v(vddv) from=100n to=110n
meas tran collapsed find v(vddv) at=350n
meas tran leakage avg supply from=350n to=400n

* WAKE-UP
let woke = (released lt 1) and (ready_time lt 1) and (settle_time lt 1)
if woke
  let ready_ns = (ready_time - released)*1e9
  let settle_ns = (settle_time - released)*1e9
  print ready_ns
  print settle_ns
else
  echo "wake-up measures failed"
end

* IN-RUSH
* The peak is taken only if VDDV settled inside its window, which ends before
* the strobe.
let window_end = 95e-9
let inside = woke and (settle_time lt window_end) and (peak gt 0)
if inside
  let inrush_ma = peak*1e3
  print inrush_ma
else
  echo "wake-up did not finish inside the in-rush window"
end

* STROBE DROOP
let drooped = (before gt 0) and (lowest gt 0)
if drooped
  let droop_mv = (before - lowest)*1e3
  print droop_mv
end

* POWER-DOWN CURRENT
* Taken only once VDDV is below 2% of VDD
let floor = 0.02*v(vdd)[0]
let off = (collapsed gt -1) and (collapsed lt floor) and (leakage gt 0)
if off
  let pd_ua = leakage*1e6
  print pd_ua
else
  echo "VDDV has not collapsed by 350 ns"
end
.endc
.end
