TOA slice: parity skew of the sampler thresholds
.include $ROOT/benches/slice_fixture.spice

.control
save v(vdd) v(tin1) v(tin2) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.clk) v(qb3) v(qb4)

* EDGE THROUGH THE SLICE, STROBE AFTER IT
tran 5p 3.1n
let vh = v(vdd)[0]/2
let tin = -1
let tout = -1
let cross3 = -1
let cross4 = -1
let clock = -1
meas tran tin when v(tin1)=vh rise=1
meas tran tout when v(tin2)=vh rise=1
meas tran cross3 when v(xdut.t2)=v(xdut.t3) cross=1
meas tran cross4 when v(xdut.t3)=v(xdut.t4) cross=1
meas tran clock when v(xdut.clk)=vh rise=1
let late3 = v(qb3)[length(v(qb3))-1]
let late4 = v(qb4)[length(v(qb4))-1]
let valid = tin gt 0 and tout gt tin and cross3 gt 0 and cross4 gt 0 and clock gt 0 and late3 gt vh and late4 gt vh
let bin_ps = (tout - tin)/8*1e12
let buffer = clock - 1.84e-9
let vhigh = 2*vh
set vh = $&vh
set vhigh = $&vhigh
set buffer = $&buffer
set cross3 = $&cross3
set cross4 = $&cross4
set bin_ps = $&bin_ps
set valid = $&valid

* STROBE SEARCH ON SAMPLERS 4 AND 3
* Sampler 4 sees its taps cross high and sampler 3 low. Vectors live in one plot
* only, so the search state is kept in variables. The first bracket puts the
* clock between 600 ps before and 120 ps after the crossing of sampler 4's taps,
* and ten halvings leave 0.7 ps. Sampler 3 is then searched within 160 ps of
* sampler 4's offset in nine halvings (0.6 ps), so the skew is known to 0.012 bin. The strobe is 1 ns wide, the
* least that the shaper gives, because the drawn sampler's wiring delays its
* decision. Q is read after the strobe has fallen, so the latch must also hold
* through the reset.
if $valid gt 0
  foreach k 4 3
    if $k eq 4
      let low = $cross4 - $buffer - 40e-12 - 600e-12
      let high = low + 720e-12
      set steps = 10
    else
      let low = $cross3 + $offset4 - $buffer - 40e-12 - 160e-12
      let high = low + 320e-12
      set steps = 9
    end
    set low = $&low
    set high = $&high
    set start = $&low
    set end = $&high
    set count = 0
    while $count lt $steps
      let mid = ($low + $high)/2
      let top = mid + 80e-12
      let fall = mid + 1e-9
      let bottom = mid + 1.08e-9
      let stop = mid + 1.3e-9
      set mid = $&mid
      alter @vstrobe[pwl] = [ 0 0 $&mid 0 $&top $vhigh $&fall $vhigh $&bottom 0 ]
      tran 10p $&stop
      let q = v(qb$k)[length(v(qb$k))-1]
      if q gt $vh
        set high = $mid
      else
        set low = $mid
      end
      let count = $count + 1
      set count = $&count
      destroy
    end
    let flip = ($low + $high)/2 + 40e-12 + $buffer
    let found = $low gt $start and $high lt $end
    if $k eq 4
      let offset = flip - $cross4
      set offset4 = $&offset
      set flip4 = $&flip
      set found4 = $&found
    else
      set flip3 = $&flip
      set found3 = $&found
    end
  end
end

* FIGURES
if $valid gt 0
  let bin_ps = $bin_ps
  print bin_ps
  if $found3 gt 0 and $found4 gt 0
    let offset_even_ps = ($flip4 - $cross4)*1e12
    let offset_odd_ps = ($flip3 - $cross3)*1e12
    let parity_skew_lsb = (offset_even_ps - offset_odd_ps)/bin_ps
    print offset_even_ps offset_odd_ps parity_skew_lsb
  end
end
.endc
.end
