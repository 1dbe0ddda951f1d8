run_control block bench: wake-up, mode sequence, encoder clock and idle energy

* SUPPLIES
* The loads have their own supply so that the block's energy is read alone.
VDUT vddv 0 {vdd}
VLOAD vload 0 {vdd}

* CLOCK
* 40 MHz, rising at 5 ns + k x 25 ns
VCLK clk_src 0 PULSE(0 {vdd} 4.96n 80p 80p 12.42n 25n)
RCLK clk_src clk 500

* CONTROLS
VREADY ready_src 0 PWL(0 0 30n 0 30.08n {vdd})
RREADY ready_src ready 500
VRST rst_src 0 PWL(0 0 40n 0 40.08n {vdd} 275n {vdd} 275.08n 0)
RRST rst_src rst_n 500

* STROBE FLAGS
* STROBED is set 1 ns after a CLK rise and cleared 1 ns after the next fall. It
* comes in the TOA, CAL1 and CAL2 periods of one hit, in a TOA period with the
* last tap passed, in a hit that starts CAL1 before a reset, and in a hit during
* reset.
VSTROBED strobed_src 0 PWL(0 0
+ 106n 0 106.08n {vdd} 118.5n {vdd} 118.58n 0
+ 131n 0 131.08n {vdd} 143.5n {vdd} 143.58n 0
+ 156n 0 156.08n {vdd} 168.5n {vdd} 168.58n 0
+ 181n 0 181.08n {vdd} 193.5n {vdd} 193.58n 0
+ 256n 0 256.08n {vdd} 268.5n {vdd} 268.58n 0
+ 281n 0 281.08n {vdd} 293.5n {vdd} 293.58n 0)
RSTROBED strobed_src strobed 500
VTHERM therm_src 0 PWL(0 0 181n 0 181.08n {vdd} 193.5n {vdd} 193.58n 0)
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
tran 10p 300n

* IDLE ENERGY
* One unstrobed TOA period, a CLK rise and a CLK fall included. The result is
* carried in a variable because linearize below opens a new plot.
* A failed measure leaves the vector as it was, so it starts at an impossible sign.
let idle_charge = 1
meas tran idle_charge integ i(vdut) from=220n to=245n
let idle_energy_fj = -idle_charge*v(vddv)[0]*1e15
set idle_energy = "$&idle_energy_fj"

* Samples are read from a copy on an even 10 ps grid
linearize v(vddv) v(cal1) v(cal2) v(shaper_rstn) v(enc_clk) v(mode_set) v(xdut.released)
let step = time[1] - time[0]
let vh = v(vddv)[0]/2
let errors = 0

* LEVEL SAMPLES
* Columns are time in ns, node (0 shaper_rstn, 1 released, 2 cal1, 3 cal2) and
* expected level. In order: wake-up, an unstrobed period, the hit at 117.5 ns
* through CAL1, CAL2 and back to TOA, a period with the last tap passed, idle,
* the hit at 267.5 ns, the reset at 275 ns and a hit during reset.
compose sample_ns values 54 57 54 66 69 91 91 97.5 97.5 122.5 122.5 147.5 147.5 172.5 172.5 197.5 197.5 247.5 247.5 272.5 272.5 278 278 278 297.5 297.5
compose sample_node values 0 0 1 1 1 2 3 2 3 2 3 2 3 2 3 2 3 2 3 2 3 2 3 0 2 3
compose sample_level values 0 1 0 0 1 0 0 0 0 1 0 0 1 0 0 0 0 0 0 1 0 0 0 0 0 0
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

* MODE SET
* MODE_SET must be high in every period that keeps its mode, fall while CLK is high before
* each CLK fall that moves the mode (117.5, 142.5, 167.5 and 267.5 ns) and rise only after
* both mode pins have reached the new mode. It is high again once the reset at 275 ns has
* cleared the mode.
compose set_ns values 60 97.5 112.5 137.5 162.5 187.5 197.5 247.5 262.5 280 297.5
compose set_level values 1 1 0 0 0 1 1 1 0 1 1
let k = 0
while k lt length(set_ns)
  let t_ns = set_ns[k]
  let index = floor(t_ns*1e-9/step + 0.5)
  if (v(mode_set)[index] gt vh) ne set_level[k]
    echo "wrong MODE_SET at $&t_ns ns"
    let errors = errors + 1
  end
  let k = k + 1
end
compose change_ns values 117.5 142.5 167.5 267.5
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
* pulse only after the falls at 117.5, 142.5, 167.5 and 267.5 ns.
let half = 0
let enc_pulses = 0
while half lt 18
  let edge_ns = 67.5 + 12.5*half
  let first = floor((edge_ns + 1)*1e-9/step + 0.5)
  let last = floor((edge_ns + 11.5)*1e-9/step + 0.5)
  let active = (edge_ns eq 117.5) + (edge_ns eq 142.5) + (edge_ns eq 167.5) + (edge_ns eq 267.5)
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
if changes eq 4
  print mode_set_delay_ns
end
print errors
.endc
.end
