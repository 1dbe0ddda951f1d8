* Complementary-input sampler with NAND set-reset latch

.subckt sampler INP INN CLK Q VDDV VSS

* CLOCK PHASES
* CLKB is skewed to fall early and releases the G nodes. CLKD starts the NMOS
* tail and CLKE the PMOS tail one inverter later, which sets the parity balance
* of the drawn slice, where FP and FN carry about 4 fF of wire on their way to
* the G nodes.
XMCN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMCP CLKB CLK VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP CLKD CLKB VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 1.26 um pull-down, two drawn fingers, sets how far the PMOS tail trails the NMOS one
XMFN CLKE CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMFP CLKE CLKD VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS INTEGRATOR
* minimum pair, strong enough at the high crossing and light on the taps
* The tail's 0.18 um length trims the parity balance of the drawn slice.
XMTN TAIL CLKD NFOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP FP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN FN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP FP CLK PRE VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN FN CLK PRE VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS BREAK BEFORE MAKE
* The CLK foot turns the tail off as CLK falls, and the precharge head waits for CLKD,
* so the precharge never fights the tail. At the rise CLK opens the foot before CLKD.
* foot twice the tail's width, so that it barely limits the tail current
XMTC NFOOT CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum head, the precharge has a whole period
XMRH PRE CLKD VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS INTEGRATOR
* wide tail and 0.64 um pair match the NMOS side's aperture at the low crossing
XMTP PTAIL CLKE VDDV VDDV sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPP GP INP PTAIL VDDV sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPN GN INN PTAIL VDDV sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMEP GP CLKB PFOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN GN CLKB PFOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS PRECHARGE FOOT
* The G nodes' precharge waits for CLKE, so it overlaps the PMOS tail only while CLKE
* rises. A CLKB head on the tail would end even that, but it slowed the odd samplers by
* about 60 ps at slow.
* minimum foot, the precharge has a whole period
XMEF PFOOT CLKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS INTEGRATOR INTO THE G NODES
* A fast fall of FP (INP high) must raise GN, the same node that a low INN raises.
XMUN GN FP VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMUP GP FN VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* REGENERATIVE LATCH
* The G nodes release the precharge and switch the latch foot themselves, so the
* latch draws nothing before the integrators have a decision. A clocked foot here
* let the Q load asymmetry decide marginal samples.
XMGN OUTN GN VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGP OUTP GP VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMXN OUTN OUTP SN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMXP OUTP OUTN SP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN SN GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSP SP GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMYN OUTN OUTP VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMYP OUTP OUTN VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SET-RESET LATCH
* 0.84 um gates drive 5 fF of wire and one inv_1, Q settles about 0.25 ns after CLK
XMAP1 Q OUTN VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP2 Q QB VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN1 Q OUTN QA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN2 QA QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP1 QB OUTP VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP2 QB Q VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN1 QB OUTP QC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN2 QC Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends sampler
