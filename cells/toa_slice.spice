* Eight-tap slice of the TOA line with its samplers

.subckt toa_slice TIN TOUT STROBE LRST Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDDV VSS

* TAPS
* 1.68/2.52 um inverters drive two sampler inputs, the next tap and about 6 fF
* of drawn wiring. At half this width the drawn slice ran at 72 ps a tap at typical.
XMN0 T0 TIN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP0 T0 TIN VDDV VDDV sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMN1 T1 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP1 T1 T0 VDDV VDDV sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMN2 T2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP2 T2 T1 VDDV VDDV sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMN3 T3 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP3 T3 T2 VDDV VDDV sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMN4 T4 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP4 T4 T3 VDDV VDDV sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMN5 T5 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP5 T5 T4 VDDV VDDV sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMN6 T6 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP6 T6 T5 VDDV VDDV sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMN7 TOUT T6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP7 TOUT T6 VDDV VDDV sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* third PMOS finger of tap 7, drawn beside the line-reset clamp: it carries the clamp's
* drain and wiring on TOUT, so that tap 7's rising edge keeps the other rising taps' delay
XMP7X TOUT T6 VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LINE RESET
* LRST high pulls TOUT low, so that every slice's next tap returns to rest within eight
* taps of the reset, and the line stops once sampled instead of running on to its end
* and back. It fights tap 7's PMOS (2.52 plus 1.0 um) only until the slice's own taps have
* reset, 0.35 to 0.71 ns after LRST (slice bench, extracted), and pulls TOUT under the next
* tap's threshold meanwhile.
XMRS TOUT LRST VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* STROBE BUFFER
* first stage fixed by the spine driver
XMSN1 STROBEB STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSP1 STROBEB STROBE VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* second stage into eight sampler clocks and about 38 fF of drawn wiring
XMSN2 CLK STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMSP2 CLK STROBEB VDDV VDDV sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66

* SAMPLERS
* INP always takes the tap that rises with a launch, so every Qk rises once the
* edge has passed tap k.
XS0 TIN T0 CLK Q0 VDDV VSS sampler
XS1 T1 T0 CLK Q1 VDDV VSS sampler
XS2 T1 T2 CLK Q2 VDDV VSS sampler
XS3 T3 T2 CLK Q3 VDDV VSS sampler
XS4 T3 T4 CLK Q4 VDDV VSS sampler
XS5 T5 T4 CLK Q5 VDDV VSS sampler
XS6 T5 T6 CLK Q6 VDDV VSS sampler
XS7 TOUT T6 CLK Q7 VDDV VSS sampler

.ends toa_slice
