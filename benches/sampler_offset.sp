Sampler timing offset

* SUPPLY
vdd vdd 0 {vdd}

* LAUNCH
* Three inverters make tap b rise, so its crossing with tap c is high. The edge
* starts at 700 ps so that the search can put the strobe 600 ps ahead of it.
vlaunch launch 0 pwl(0 0 700p 0 780p {vdd})
rlaunch launch drive0 500
xmdrive1n drive1 drive0 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmdrive1p drive1 drive0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmdrive2n drive2 drive1 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmdrive2p drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmdrive3n tapa drive2 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmdrive3p tapa drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* TAPS
xmtapbn tapb tapa 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmtapbp tapb tapa vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmtapcn tapc tapb 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmtapcp tapc tapb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmtapdn tapd tapc 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmtapdp tapd tapc vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmtapen tape tapd 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmtapep tape tapd vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* drawn wiring of a slice tap
cwdrive2 drive2 0 6.5f
cwtapa tapa 0 6.5f
cwtapb tapb 0 6.5f
cwtapc tapc 0 6.5f
cwtapd tapd 0 6.5f
cwtape tape 0 6.5f

* STROBE BUFFER
* copy of the slice's buffer with its eight samplers and wire on the clock
* The search below moves this edge with alter, so the netlist is expanded only once.
vstrobe strobesource 0 pwl(0 0 1.8n 0 1.88n {vdd} 2.8n {vdd} 2.88n 0)
rstrobe strobesource strobe 500
xmstrobe1n strobeb strobe 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmstrobe1p strobeb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmstrobe2n clk strobeb 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmstrobe2p clk strobeb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
cwclk clk 0 38f

* SAMPLERS
* The high crossing (even samplers) is the worse parity, so it is the one measured.
xdut tapb tapc clk q vdd 0 sampler
xbefore tapa tapb clk qbefore vdd 0 sampler
xafter tapd tapc clk qafter vdd 0 sampler
* the rest of the slice's samplers, as clock load
xclock0 0 vdd clk qclock0 vdd 0 sampler
xclock1 0 vdd clk qclock1 vdd 0 sampler
xclock2 0 vdd clk qclock2 vdd 0 sampler
xclock3 0 vdd clk qclock3 vdd 0 sampler
xclock4 0 vdd clk qclock4 vdd 0 sampler

* OUTPUT LOADS
cwq q 0 5f
xlq q 0 0 vdd vdd lq sky130_fd_sc_hd__inv_1
cwqbefore qbefore 0 5f
xlqbefore qbefore 0 0 vdd vdd lqbefore sky130_fd_sc_hd__inv_1
cwqafter qafter 0 5f
xlqafter qafter 0 0 vdd vdd lqafter sky130_fd_sc_hd__inv_1
cwqclock0 qclock0 0 5f
xlqclock0 qclock0 0 0 vdd vdd lqclock0 sky130_fd_sc_hd__inv_1
cwqclock1 qclock1 0 5f
xlqclock1 qclock1 0 0 vdd vdd lqclock1 sky130_fd_sc_hd__inv_1
cwqclock2 qclock2 0 5f
xlqclock2 qclock2 0 0 vdd vdd lqclock2 sky130_fd_sc_hd__inv_1
cwqclock3 qclock3 0 5f
xlqclock3 qclock3 0 0 vdd vdd lqclock3 sky130_fd_sc_hd__inv_1
cwqclock4 qclock4 0 5f
xlqclock4 qclock4 0 0 vdd vdd lqclock4 sky130_fd_sc_hd__inv_1

* Every latch starts cleared, as after a strobe at rest.
.ic v(q)=0 v(qbefore)=0 v(qafter)=0 v(qclock0)=0 v(qclock1)=0 v(qclock2)=0 v(qclock3)=0 v(qclock4)=0

.control
save v(vdd) v(tapa) v(tapb) v(tapc) v(clk) v(q)

* EDGE THROUGH THE TAPS, STROBE AFTER IT
tran 5p 3.1n
let vh = v(vdd)[0]/2
let ta = -1
let tc = -1
let cross = -1
let clock = -1
meas tran ta when v(tapa)=vh cross=1
meas tran tc when v(tapc)=vh cross=1
meas tran cross when v(tapb)=v(tapc) cross=1
meas tran clock when v(clk)=vh rise=1
let late = v(q)[length(v(q))-1]
let valid = ta gt 0 and tc gt ta and cross gt 0 and clock gt 0 and late gt vh
let bin_ps = (tc - ta)/2*1e12
let buffer = clock - 1.84e-9
let vhigh = 2*vh
set vh = $&vh
set vhigh = $&vhigh
set buffer = $&buffer
set cross = $&cross
set bin_ps = $&bin_ps
set valid = $&valid

* STROBE SEARCH
* Vectors live in one plot only, so the search state is kept in variables. The
* bracket puts the clock between 600 ps before and 120 ps after the tap crossing,
* wide enough for the latency of the drawn sampler, and ten halvings leave 0.7 ps,
* whose rounding (0.2 ps rms) adds under 1% to the fast corner's sigma of 2.7 ps. The strobe is 1 ns wide, as in the slice bench, and Q is read after
* it has fallen, so the latch must also hold through the reset.
if $valid gt 0
  let low = $cross - $buffer - 40e-12 - 600e-12
  let high = low + 720e-12
  set low = $&low
  set high = $&high
  set start = $&low
  set end = $&high
  repeat 10
    let mid = ($low + $high)/2
    let top = mid + 80e-12
    let fall = mid + 1e-9
    let bottom = mid + 1.08e-9
    let stop = mid + 1.3e-9
    set mid = $&mid
    alter @vstrobe[pwl] = [ 0 0 $&mid 0 $&top $vhigh $&fall $vhigh $&bottom 0 ]
    tran 5p $&stop
    let q = v(q)[length(v(q))-1]
    if q gt $vh
      set high = $mid
    else
      set low = $mid
    end
    destroy
  end
end

* FIGURES
if $valid gt 0
  let flip = ($low + $high)/2 + 40e-12 + $buffer
  let found = $low gt $start and $high lt $end
  let bin_ps = $bin_ps
  let offset_ps = (flip - $cross)*1e12
  let offset_lsb = offset_ps/bin_ps
  if found gt 0
    print offset_lsb offset_ps bin_ps
  end
end
.endc
.end
