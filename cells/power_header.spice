* hipstrobe power header
.subckt power_header PD VDD VDDV READY CLAMP VSS

* PD INPUT
* Every PMOS on VDD that is off in power-down has L of 0.18 um or more, because
* at 0.15 um the kit's pfet leaks about 40 nA/um at ff 85 C.
XMPIN pdn PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down
XMNIN pdn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPPI pdi pdn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPI pdi pdn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT CLAMP DRIVE
* CLAMP rises only after the last stage is off (r1 low), so the bleed never
* fights the header on the way down.
XMPR1 r1 g3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong pull-down, trips low
XMNR1 r1 g3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down, trips low
XMPCLA clamp_x pdn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp gates and wire across the macro
XMPCLB CLAMP r1 clamp_x VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp gates and wire across the macro
XMNCLA CLAMP pdn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCLB CLAMP r1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDDV BLEED
XMBLEED VDDV CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ takes VDDV below 2% in about 130 ns

* STAGE 1
* Stage 1 mirrors a reference current while VDDV charges, so the in-rush stays
* near its peak from start to end instead of peaking at the start. The long
* NMOS reference spreads 2.3 to 1 from ss 1.62 V to ff 1.98 V, both at -20 C,
* against 2.8 to 1 for a header gate pulled to ground.
XMPG1 g1 pdn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast turn-off
XMNREF g1 ref_en VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ reference, 4.6 mA in-rush at ff 1.98 V -20 C
XMPSW diode_s en2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the diode once stage 2 is enabled
XMPDIO g1 g1 diode_s VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:11.5 with stage 1
XMNG1 g1 en2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, stage 1 fully on after the mirror
XMH1_1 VDDV g1 VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=0.25 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 4 x 46 um, low overdrive keeps it saturated near VDD
XMH1_2 VDDV g1 VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=0.25 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 4 x 46 um, low overdrive keeps it saturated near VDD
XMH1_3 VDDV g1 VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=0.25 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 4 x 46 um, low overdrive keeps it saturated near VDD
XMH1_4 VDDV g1 VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=0.25 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 4 x 46 um, low overdrive keeps it saturated near VDD

* START KICK
* A pull-down takes g1 to about VDD/2 and lets go, which is above the
* mirror level at every corner, so the reference only has the last part to do.
XMPK1 g1_low g1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNK1 g1_low g1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPK2 kick g1_low VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNK2 kick g1_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNKA g1 ref_en kick_x VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNKB kick_x kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE ENABLE
XMPRA ref_x pdi VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPRB ref_en en2 ref_x VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNRA ref_en pdi VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNRB ref_en en2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VDDV NEAR VDD
* The detector sees the diode's gate voltage at a third of its current density,
* so it turns on once VDDV is within 0.1 to 0.25 V of VDD at every corner. Its
* well is on VDDV to avoid body effect.
XMPDET det g1 VDDV VDDV sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the diode
XMNDET det ref_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.62 l=2 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 $ a third of the reference
XMNDR det pdi VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cleared in power-down

* STAGE 2 ENABLE
XMPE2A en2_n det VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE2B en2_n pdn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE2A en2_n det en2_y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE2B en2_y pdn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE2C en2 en2_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE2C en2 en2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STAGE 2
XMPG2 g2 en2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast turn-off
XMNG2 g2 en2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 5 ns gate ramp limits in-rush
XMH2_1 VDDV g2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 x 20 um, 68 ohm at ss -20 C
XMH2_2 VDDV g2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 x 20 um, 68 ohm at ss -20 C
XMH2_3 VDDV g2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 x 20 um, 68 ohm at ss -20 C
XMH2_4 VDDV g2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 x 20 um, 68 ohm at ss -20 C
XMH2_5 VDDV g2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 x 20 um, 68 ohm at ss -20 C

* STAGE 3
XMPA3 g3_n g2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA3 g3_n g2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG3 g3 g3_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast turn-off
XMNG3 g3 g3_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 ns gate ramp, stage 2 already on
XMH3_1 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_2 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_3 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_4 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_5 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_6 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_7 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_8 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_9 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_10 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_11 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_12 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_13 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_14 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_15 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_16 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_17 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_18 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_19 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C
XMH3_20 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 684 um and 10 ohm at ss -20 C

* READY
* READY is driven from VDD and read on VDDV. It follows the detector, when VDDV
* is within 0.25 V of VDD and up to 5 ns from settled, since run control waits
* at least 25 ns more before the first window.
XMPR2 ready_n en2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR2 ready_n en2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPR3 READY ready_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ run control input and wire
XMNR3 READY ready_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ run control input and wire

* VDDV DECOUPLING
* MOS capacitors of 1.58 pF each at 1.62 V. L of 5 um keeps the channel's RC
* time constant near 70 ps, well under a 0.3 ns strobe.
XMC1 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC2 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC3 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC4 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC5 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC6 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC7 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC8 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC9 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC10 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC11 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC12 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC13 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC14 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC15 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC16 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC17 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC18 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF
XMC19 VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 19 x 1.58 pF, 30 pF

* WIRE LOADS
Cwg2 g2 VSS 20f
Cwg3 g3 VSS 50f
Cwready READY VSS 10f
Cwclamp CLAMP VSS 20f

.ends power_header
