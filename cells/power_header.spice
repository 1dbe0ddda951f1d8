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
XMPCLA clamp_x pdn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp gates and wire across the macro
XMPCLB CLAMP r1 clamp_x VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp gates and wire across the macro
XMNCLA CLAMP pdn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCLB CLAMP r1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDDV BLEED
XMBLEED VDDV CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ takes VDDV below 2% in about 130 ns

* STAGE 1
XMPG1 g1 pdn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast turn-off
XMNG1 g1 pdn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH1_1 VDDV g1 VDD VDD sky130_fd_pr__pfet_01v8 w=23 l=0.25 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ 4 x 23 um, 4.7 mA saturated at ss -20 C
XMH1_2 VDDV g1 VDD VDD sky130_fd_pr__pfet_01v8 w=23 l=0.25 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ 4 x 23 um, 4.7 mA saturated at ss -20 C
XMH1_3 VDDV g1 VDD VDD sky130_fd_pr__pfet_01v8 w=23 l=0.25 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ 4 x 23 um, 4.7 mA saturated at ss -20 C
XMH1_4 VDDV g1 VDD VDD sky130_fd_pr__pfet_01v8 w=23 l=0.25 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ 4 x 23 um, 4.7 mA saturated at ss -20 C

* VDDV SENSE
* vsn falls at a VDDV of 0.91 V at ss -20 C and 1.24 V at ff 85 C. An inverter on
* VDD can't trip much closer to VDD, since its PMOS is off above VDD - |Vtp|, so the
* delay below lets stage 1 close most of the rest.
XMPS vsn VDDV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, trips high
XMNS vsn VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong pull-up, trips high

* STAGE 2 ENABLE
XMPE2A en2_x pdi VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPE2B en2 vsn en2_x VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNE2A en2 pdi VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNE2B en2 vsn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STAGE 2 DELAY
* 3.7 ns at ss -20 C and 2.5 ns at ff 85 C. Only the turn-on is delayed, since the
* NAND below also takes en2 directly.
XMPD1 delay_n en2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the delay with XMCD1
XMND1 delay_n en2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the delay with XMCD1
XMCD1 VSS delay_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.13 pF delay load
XMPD2 en2_late delay_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND2 en2_late delay_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STAGE 2
XMPG2A g2 en2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast turn-off
XMPG2B g2 en2_late VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast turn-off
XMNG2A g2 en2 g2_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 5 ns gate ramp limits in-rush
XMNG2B g2_x en2_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 5 ns gate ramp limits in-rush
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
XMH3_1 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_2 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_3 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_4 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_5 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_6 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_7 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_8 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_9 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_10 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_11 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_12 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_13 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_14 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_15 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_16 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_17 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_18 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_19 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C
XMH3_20 VDDV g3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with stages 1 and 2, 592 um and 11.6 ohm at ss -20 C

* READY
* READY is driven from VDD and read on VDDV. It rises once g3 is below 0.1 V
* (ss -20 C) to 0.4 V (ff 85 C), after VDDV has settled.
XMPR1 r1 g3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong pull-down, trips low
XMNR1 r1 g3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down, trips low
XMPR2 r2 r1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR2 r2 r1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPR3 READY r2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ run control input and wire
XMNR3 READY r2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ run control input and wire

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
