* SUPPLY
* The slice under test has its own source, so that its energy is read apart from the
* slices and drivers around it.
vdd vdd 0 {vdd}
vslice slicesupply 0 {vdd}

* LAUNCH
* Two tap-sized inverters give the first slice a tap-like edge.
vlaunch launch 0 pwl(0 0 100p 0 180p {vdd} 5.5n {vdd} 5.58n 0)

* LINE RESET
* LRST rises with the launch's return, after every strobe of the benches that include this
* fixture, as the edge shaper raises it after a strobe. It comes 2.6 ns after the strobe's
* fall, once the samplers' precharge has ended at slow.
vlrst lrstsource 0 pwl(0 0 5.5n 0 5.58n {vdd})
rlrst lrstsource lrst 500
rlaunch launch drive0 500
xmdrive1n drive1 drive0 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmdrive1p drive1 drive0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmdrive2n tin0 drive1 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmdrive2p tin0 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
cwdrive1 drive1 0 1.5f

* STROBE
* The search below moves this edge with alter, so the netlist is expanded only once.
vstrobe strobesource 0 pwl(0 0 1.8n 0 1.88n {vdd} 2.8n {vdd} 2.88n 0)
rstrobe strobesource strobe 500

* LINE
xfirst tin0 tin1 strobe lrst qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 vdd 0 toa_slice
xdut tin1 tin2 strobe lrst qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 slicesupply 0 toa_slice
xlast tin2 tin3 strobe lrst qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 vdd 0 toa_slice

* END LOAD
* next tap inverter and the next slice's first sampler
.include ../cells/sampler.spice
xmendn tend tin3 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmendp tend tin3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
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
