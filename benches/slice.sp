TOA slice: bin and parity skew

* SUPPLY
vdd vdd 0 {vdd}

* LAUNCH
* Two tap-sized inverters give the first slice a tap-like edge.
vlaunch launch 0 pwl(0 0 100p 0 180p {vdd})
rlaunch launch drive0 500
xmdrive1n drive1 drive0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdrive1p drive1 drive0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmdrive2n tin0 drive1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdrive2p tin0 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cwdrive1 drive1 0 1.5f

* STROBE
* The search below moves this edge with alter, so the netlist is expanded only once.
vstrobe strobesource 0 pwl(0 0 1.8n 0 1.88n {vdd} 2.4n {vdd} 2.48n 0)
rstrobe strobesource strobe 500

* LINE
xfirst tin0 tin1 strobe qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 vdd 0 toa_slice
xdut tin1 tin2 strobe qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd 0 toa_slice
xlast tin2 tin3 strobe qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 vdd 0 toa_slice

* END LOAD
* next tap inverter and the next slice's first sampler
xmendn tend tin3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmendp tend tin3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsend tin3 tend strobe qend vdd 0 sampler
cwtin3 tin3 0 1.5f
cwtend tend 0 1.5f

* OUTPUT LOADS
cwqa0 qa0 0 5f
xlqa0 qa0 0 0 vdd vdd lqa0 sky130_fd_sc_hd__inv_1
cwqa1 qa1 0 5f
xlqa1 qa1 0 0 vdd vdd lqa1 sky130_fd_sc_hd__inv_1
cwqa2 qa2 0 5f
xlqa2 qa2 0 0 vdd vdd lqa2 sky130_fd_sc_hd__inv_1
cwqa3 qa3 0 5f
xlqa3 qa3 0 0 vdd vdd lqa3 sky130_fd_sc_hd__inv_1
cwqa4 qa4 0 5f
xlqa4 qa4 0 0 vdd vdd lqa4 sky130_fd_sc_hd__inv_1
cwqa5 qa5 0 5f
xlqa5 qa5 0 0 vdd vdd lqa5 sky130_fd_sc_hd__inv_1
cwqa6 qa6 0 5f
xlqa6 qa6 0 0 vdd vdd lqa6 sky130_fd_sc_hd__inv_1
cwqa7 qa7 0 5f
xlqa7 qa7 0 0 vdd vdd lqa7 sky130_fd_sc_hd__inv_1
cwqb0 qb0 0 5f
xlqb0 qb0 0 0 vdd vdd lqb0 sky130_fd_sc_hd__inv_1
cwqb1 qb1 0 5f
xlqb1 qb1 0 0 vdd vdd lqb1 sky130_fd_sc_hd__inv_1
cwqb2 qb2 0 5f
xlqb2 qb2 0 0 vdd vdd lqb2 sky130_fd_sc_hd__inv_1
cwqb3 qb3 0 5f
xlqb3 qb3 0 0 vdd vdd lqb3 sky130_fd_sc_hd__inv_1
cwqb4 qb4 0 5f
xlqb4 qb4 0 0 vdd vdd lqb4 sky130_fd_sc_hd__inv_1
cwqb5 qb5 0 5f
xlqb5 qb5 0 0 vdd vdd lqb5 sky130_fd_sc_hd__inv_1
cwqb6 qb6 0 5f
xlqb6 qb6 0 0 vdd vdd lqb6 sky130_fd_sc_hd__inv_1
cwqb7 qb7 0 5f
xlqb7 qb7 0 0 vdd vdd lqb7 sky130_fd_sc_hd__inv_1
cwqc0 qc0 0 5f
xlqc0 qc0 0 0 vdd vdd lqc0 sky130_fd_sc_hd__inv_1
cwqc1 qc1 0 5f
xlqc1 qc1 0 0 vdd vdd lqc1 sky130_fd_sc_hd__inv_1
cwqc2 qc2 0 5f
xlqc2 qc2 0 0 vdd vdd lqc2 sky130_fd_sc_hd__inv_1
cwqc3 qc3 0 5f
xlqc3 qc3 0 0 vdd vdd lqc3 sky130_fd_sc_hd__inv_1
cwqc4 qc4 0 5f
xlqc4 qc4 0 0 vdd vdd lqc4 sky130_fd_sc_hd__inv_1
cwqc5 qc5 0 5f
xlqc5 qc5 0 0 vdd vdd lqc5 sky130_fd_sc_hd__inv_1
cwqc6 qc6 0 5f
xlqc6 qc6 0 0 vdd vdd lqc6 sky130_fd_sc_hd__inv_1
cwqc7 qc7 0 5f
xlqc7 qc7 0 0 vdd vdd lqc7 sky130_fd_sc_hd__inv_1
cwqend qend 0 5f
xlqend qend 0 0 vdd vdd lqend sky130_fd_sc_hd__inv_1

* Every latch starts cleared, as after a strobe at rest.
.ic v(qa0)=0 v(qa1)=0 v(qa2)=0 v(qa3)=0 v(qa4)=0 v(qa5)=0 v(qa6)=0 v(qa7)=0 v(qb0)=0 v(qb1)=0 v(qb2)=0 v(qb3)=0 v(qb4)=0 v(qb5)=0 v(qb6)=0 v(qb7)=0 v(qc0)=0 v(qc1)=0 v(qc2)=0 v(qc3)=0 v(qc4)=0 v(qc5)=0 v(qc6)=0 v(qc7)=0 v(qend)=0

.control
save v(vdd) v(tin1) v(tin2) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.clk) v(qb3) v(qb4)

* EDGE THROUGH THE SLICE, STROBE AFTER IT
tran 5p 2.6n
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
* clock between 200 ps before and 20 ps after the crossing of sampler 4's taps,
* and eleven halvings leave 0.11 ps. Sampler 3 is then searched within 16 ps of
* sampler 4's offset in eight halvings (0.13 ps). Q is read after the strobe has
* fallen, so the latch must also hold through the reset.
if $valid gt 0
  foreach k 4 3
    if $k eq 4
      let low = $cross4 - $buffer - 40e-12 - 200e-12
      let high = low + 220e-12
      set steps = 11
    else
      let low = $cross3 + $offset4 - $buffer - 40e-12 - 16e-12
      let high = low + 32e-12
      set steps = 8
    end
    set low = $&low
    set high = $&high
    set start = $&low
    set end = $&high
    set count = 0
    while $count lt $steps
      let mid = ($low + $high)/2
      let top = mid + 80e-12
      let fall = mid + 400e-12
      let bottom = mid + 480e-12
      let stop = mid + 0.6e-9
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
