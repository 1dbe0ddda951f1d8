run_control block bench: wake-up, mode sequence, overflow hits, encoder clock and idle energy

* SUPPLIES
* The loads have their own supply so that the block's energy is read alone.
VDUT vddv 0 {vdd}
VLOAD vload 0 {vdd}

* CLOCK
* 40 MHz, rising at T = 5 ns + k x 25 ns and falling at T + 12.5 ns
VCLK clk_src 0 PULSE(0 {vdd} 4.96n 80p 80p 12.42n 25n)
RCLK clk_src clk 500

* CONTROLS
VREADY ready_src 0 PWL(0 0 30n 0 30.08n {vdd})
RREADY ready_src ready 500
VRST rst_src 0 PWL(0 0 40n 0 40.08n {vdd} 600n {vdd} 600.08n 0)
RRST rst_src rst_n 500

* STROBE FLAGS
* STROBED is set 1 ns after the CLK rise of a strobed period and cleared 1 ns after its
* CLK fall. THERM_LAST is the last sampler's latch, which holds its decision until the next
* strobe and decides 0.7 ns after STROBED rises. The periods, by CLK rise:
*   105 ns  hit, then CAL1 and CAL2
*   180 ns  overflow, THERM_LAST with STROBED
*   205 ns  overflow, THERM_LAST 0.7 ns after STROBED
*   255 ns  hit, THERM_LAST falling 0.7 ns after STROBED, then CAL1 and CAL2
*   330 ns  overflow, THERM_LAST 2 ns after STROBED
*   355 ns  hit straight after it, then CAL1 and CAL2
*   430 ns  overflow, THERM_LAST 8 ns after STROBED, 3.5 ns before the CLK fall
*   455 ns  hit straight after it, then CAL1 and CAL2
*   580 ns  hit, CAL1 cut short by the reset at 600 ns
*   605 ns  hit during reset
VSTROBED strobed_src 0 PWL(0 0
+ 106n 0 106.08n {vdd} 118.5n {vdd} 118.58n 0
+ 131n 0 131.08n {vdd} 143.5n {vdd} 143.58n 0
+ 156n 0 156.08n {vdd} 168.5n {vdd} 168.58n 0
+ 181n 0 181.08n {vdd} 193.5n {vdd} 193.58n 0
+ 206n 0 206.08n {vdd} 218.5n {vdd} 218.58n 0
+ 256n 0 256.08n {vdd} 268.5n {vdd} 268.58n 0
+ 281n 0 281.08n {vdd} 293.5n {vdd} 293.58n 0
+ 306n 0 306.08n {vdd} 318.5n {vdd} 318.58n 0
+ 331n 0 331.08n {vdd} 343.5n {vdd} 343.58n 0
+ 356n 0 356.08n {vdd} 368.5n {vdd} 368.58n 0
+ 381n 0 381.08n {vdd} 393.5n {vdd} 393.58n 0
+ 406n 0 406.08n {vdd} 418.5n {vdd} 418.58n 0
+ 431n 0 431.08n {vdd} 443.5n {vdd} 443.58n 0
+ 456n 0 456.08n {vdd} 468.5n {vdd} 468.58n 0
+ 481n 0 481.08n {vdd} 493.5n {vdd} 493.58n 0
+ 506n 0 506.08n {vdd} 518.5n {vdd} 518.58n 0
+ 581n 0 581.08n {vdd} 593.5n {vdd} 593.58n 0
+ 606n 0 606.08n {vdd} 618.5n {vdd} 618.58n 0)
RSTROBED strobed_src strobed 500
VTHERM therm_src 0 PWL(0 0
+ 181n 0 181.08n {vdd} 193.5n {vdd} 193.58n 0
+ 206.7n 0 206.78n {vdd} 256.7n {vdd} 256.78n 0
+ 333n 0 333.08n {vdd} 356.7n {vdd} 356.78n 0
+ 439n 0 439.08n {vdd} 456.7n {vdd} 456.78n 0)
RTHERM therm_src therm_last 500

* BLOCK
XDUT clk rst_n ready strobed therm_last cal1 cal2 shaper_rstn enc_clk mode_set vddv 0 run_control

* OUTPUT LOADS
C1 cal1 0 5f
C2 cal2 0 5f
C3 shaper_rstn 0 5f
C4 enc_clk 0 5f
C5 mode_set 0 5f
XL1 cal1 0 0 vload vload cal1_load sky130_fd_sc_hd__inv_1
XL2 cal2 0 0 vload vload cal2_load sky130_fd_sc_hd__inv_1
XL3 shaper_rstn 0 0 vload vload shaper_rstn_load sky130_fd_sc_hd__inv_1
XL4 enc_clk 0 0 vload vload enc_clk_load sky130_fd_sc_hd__inv_1
XL5 mode_set 0 0 vload vload mode_set_load sky130_fd_sc_hd__inv_1

.control
save v(vddv) v(cal1) v(cal2) v(shaper_rstn) v(enc_clk) v(mode_set) v(xdut.released) i(vdut)
tran 10p 625n

* IDLE ENERGY
* One unstrobed TOA period, a CLK rise and a CLK fall included. The result is
* carried in a variable because linearize below opens a new plot.
* A failed measure leaves the vector as it was, so it starts at an impossible sign.
let idle_charge = 1
meas tran idle_charge integ i(vdut) from=555n to=580n
let idle_energy_fj = -idle_charge*v(vddv)[0]*1e15
set idle_energy = "$&idle_energy_fj"

* Samples are read from a copy on an even 10 ps grid
linearize v(vddv) v(cal1) v(cal2) v(shaper_rstn) v(enc_clk) v(mode_set) v(xdut.released)
let step = time[1] - time[0]
let vh = v(vddv)[0]/2
let errors = 0

* WAKE-UP AND RESET
* Columns are time in ns, node (0 shaper_rstn, 1 released, 2 cal1, 3 cal2) and
* expected level: the synchroniser around 55 and 67.5 ns, the mode cleared by the
* reset at 600 ns, and a hit during reset that moves nothing.
compose sample_ns values 54 57 54 66 69 603 603 603 603 622.5 622.5
compose sample_node values 0 0 1 1 1 0 1 2 3 2 3
compose sample_level values 0 1 0 0 1 0 0 0 0 0 0
let k = 0
while k lt length(sample_ns)
  let node = sample_node[k]
  let t_ns = sample_ns[k]
  let index = floor(t_ns*1e-9/step + 0.5)
  if node eq 0
    let level = v(shaper_rstn)[index]
  end
  if node eq 1
    let level = v(xdut.released)[index]
  end
  if node eq 2
    let level = v(cal1)[index]
  end
  if node eq 3
    let level = v(cal2)[index]
  end
  if (level gt vh) ne sample_level[k]
    echo "wrong level of node $&node at $&t_ns ns"
    let errors = errors + 1
  end
  let k = k + 1
end

* MODE AT EVERY CLK FALL
* For the fall of each period from 67.5 ns (17.5 + 25k ns, k from 2 to 24) the
* mode that it brings (0 TOA, 1 CAL1, 2 CAL2). The mode pins are read 6 ns and 18 ns
* after the fall, while CLK is low and while it is high again; the reset at 600 ns
* ends the last CAL1 first.
compose fall_mode values 0 0 1 2 0 0 0 0 1 2 0 0 1 2 0 0 1 2 0 0 0 1 0
let k = 0
while k lt length(fall_mode)
  let t_fall = 17.5 + 25*(k + 2)
  let mode = fall_mode[k]
  let want1 = mode eq 1
  let want2 = mode eq 2
  foreach after 6 18
    let t_ns = t_fall + $after
    if t_ns lt 600
      let index = floor(t_ns*1e-9/step + 0.5)
      let got1 = v(cal1)[index] gt vh
      let got2 = v(cal2)[index] gt vh
      if got1 ne want1 or got2 ne want2
        echo "wrong mode pins at $&t_ns ns"
        let errors = errors + 1
      end
    end
  end
  let k = k + 1
end

* MODE SET
* Falls that move the mode
compose change_ns values 117.5 142.5 167.5 267.5 292.5 317.5 367.5 392.5 417.5 467.5 492.5 517.5 592.5
* MODE_SET must be low at every CLK fall that moves the mode, and high at every other,
* so that the line reset is released and STROBED cleared. It is read at the fall and
* 0.5 ns before it, and must be high 6 ns after every fall, once any move has ended.
let falls_checked = 0
let k = 0
while k lt length(fall_mode)
  let t_fall = 17.5 + 25*(k + 2)
  let moves = 0
  let j = 0
  while j lt length(change_ns)
    let moves = moves + (t_fall eq change_ns[j])
    let j = j + 1
  end
  foreach before 0.5 0
    let t_ns = t_fall - $before
    let index = floor(t_ns*1e-9/step + 0.5)
    if (v(mode_set)[index] gt vh) eq moves
      echo "wrong MODE_SET at $&t_ns ns"
      let errors = errors + 1
    end
  end
  let t_ns = t_fall + 6
  let index = floor(t_ns*1e-9/step + 0.5)
  if v(mode_set)[index] lt vh
    echo "MODE_SET low at $&t_ns ns"
    let errors = errors + 1
  end
  let falls_checked = falls_checked + 1
  let k = k + 1
end

* MODE SET AFTER A MOVE
* After each fall that moves the mode, MODE_SET must rise only once both mode pins
* hold the new mode.
let mode_set_delay_ns = 0
let changes = 0
let k = 0
while k lt length(change_ns)
  let t1 = change_ns[k]*1e-9
  let t2 = t1 + 6e-9
  let t_set = -1
  meas tran t_set when v(mode_set)=$&vh rise=1 from=$&t1 to=$&t2
  let first = floor(t1/step + 0.5)
  let last = floor(t2/step + 0.5)
  let t_mode = 0
  let moved = 0
  if (v(cal1)[first] gt vh) ne (v(cal1)[last] gt vh)
    let t_one = -1
    meas tran t_one when v(cal1)=$&vh cross=1 from=$&t1 to=$&t2
    let t_mode = t_one
    let moved = 1
  end
  if (v(cal2)[first] gt vh) ne (v(cal2)[last] gt vh)
    let t_two = -1
    meas tran t_two when v(cal2)=$&vh cross=1 from=$&t1 to=$&t2
    if t_two gt t_mode or t_two lt 0
      let t_mode = t_two
    end
    let moved = 1
  end
  if moved eq 0
    let t_mode = -1
  end
  if t_set gt 0 and t_mode gt 0
    if t_set le t_mode
      echo "MODE_SET rose before the mode pins after the fall at $&t1"
      let errors = errors + 1
    end
    let delay = (t_set - t1)*1e9
    if delay gt mode_set_delay_ns
      let mode_set_delay_ns = delay
    end
    let changes = changes + 1
  else
    echo "mode change or MODE_SET rise not found after the fall at $&t1"
    let errors = errors + 1
  end
  let k = k + 1
end

* ENCODER CLOCK
* Highest level of enc_clk in each half period from the first CLK fall after
* release, leaving 1 ns at each CLK edge for the gate's own delay. It must
* pulse only after the falls that move the mode.
let half = 0
let enc_pulses = 0
while half lt 44
  let edge_ns = 67.5 + 12.5*half
  let first = floor((edge_ns + 1)*1e-9/step + 0.5)
  let last = floor((edge_ns + 11.5)*1e-9/step + 0.5)
  let active = 0
  let k = 0
  while k lt length(change_ns)
    let active = active + (edge_ns eq change_ns[k])
    let k = k + 1
  end
  let window = v(enc_clk)[first,last]
  let pulsed = vecmax(window) gt vh
  let enc_pulses = enc_pulses + pulsed
  if pulsed ne active
    echo "wrong encoder clock after $&edge_ns ns"
    let errors = errors + 1
  end
  let half = half + 1
end

* RESULTS
let idle_energy_fj = $idle_energy
if idle_energy_fj gt 0
  let idle_power_uw = idle_energy_fj*40e6*1e-9
  print idle_energy_fj
  print idle_power_uw
else
  echo "idle energy measure failed"
  let errors = errors + 1
end
print enc_pulses
if changes eq length(change_ns)
  print mode_set_delay_ns
end
if falls_checked ne length(fall_mode)
  echo "not every CLK fall was checked"
  let errors = errors + 1
end
print errors
.endc
.end
