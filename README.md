# hipstrobe

hipstrobe is a per-pixel time-to-digital converter macro for a timing-detector readout chip on
SKY130. The discriminator edge (PULSE) launches an untuned chain of 96 inverters, and the next
rising edge of the 40 MHz clock samples the chain with 96 complementary-input StrongARM
flip-flops. The number of taps that the edge has passed gives the hit's time of arrival within a
2 ns window before the clock edge. The chain has no delay control. After every hit two
calibration runs launch the chain from CALCLK and sample it at two strobes 1.5625 ns apart, so
the difference of their codes sets the bin in situ and the first code gives the launch-to-strobe
offset. A staged PMOS header gates the supply in power-down. The eight-tap slice of the line, with
its samplers, is drawn, and every bench that holds the line simulates its extraction.

```
 PULSE ──┐        ┌────────────┐ LAUNCH ┌──────────────────────────┐ THERM[95:0]  ┌─────────────┐
 CALCLK ─┼──────► │ edge_shaper│ ─────► │ toa_line: 12 x toa_slice │ ───────────► │ tdc_encoder │─► codes, TOA_PS
 CLK ────┘        │            │ STROBE │  (8 taps + 8 samplers)   │              └──────▲──────┘
                  └────────────┘ ─────► └──────────────────────────┘                     │ gated CLK
      MODE, MODE_SET ▲   │ STROBED, THERM[95]                                              │
                     │   ▼                                                                 │
                 run_control ◄── CLK, RST_N, READY ──────────────────────────────────────────┘
 PD ─► power_header ─► VDDV (every block above), READY
```

The encoder (rtl/tdc_encoder.sv) corrects bubbles, counts the three thermometers and divides
sequentially for TOA_PS, so that each word comes 137.5 ns after its hit's window closed. In the
whole-circuit benches it runs as its RTL through ngspice's d_cosim (Icarus), behind one kit
inverter and 5 fF of wire on each THERM bit as its input load, while run control runs as the kit
cells' transistors. Its timing, routing and energy come from the kit's OpenROAD flow. The
datasheet (doc/datasheet.md) gives the ports, the pin timing and every row at each corner.

## The line's length

The line is as long as the longest run at the fastest crossing plus at least 15%, and no
longer, since every tap beyond it is strobed three times a hit, leaks and is simulated in every
whole-line run. The longest run is CAL2's, launched 3.125 ns before T and strobed 0.781 ns before
T plus the strobe offset. At ff, 1.98 V, -20 C, where the taps are fastest (40 ps), it passes
77 taps (cal_pair bench, clean-clone sign-off), so twelve slices (96 taps) leave
19 taps, 25% over it. The project row line_length holds CAL2 there at 83 taps or fewer. A hit at
the start of the window passes fewer taps than CAL2 (67 taps at fast for a hit at a lead of 2.0 ns), and a hit before the
window passes all 96 and is an overflow: run control then keeps the TOA mode and takes no
calibration.

## Results

Every figure below is from the whole `signoff run` of a clean-clone `.ci/run` (empty HOME, ../shared beside the clone, CI=true) on commit 3cdd819 ("Logic flow script through the kit's OpenROAD flow at slow and fast, the encoder's power row and the goal on the power with the encoder; pending rows for the flow's setup slack and the encoder's energy"). Its specification check passed 28 of 32 rows; power, enable_settling, logic_setup, encoder_power and the goal power_with_encoder_uw (94.7 uW) missed and stand in signoff/pending. That run's tests failed on one test file whose inputs were not committed; the next commit mended the test alone (221 tests pass in a clean clone). The row dnl_slow, added since, is from the clean-clone `.ci/run` on commit adf2171 ("Sign-off: the drawn slice's planted fault judged on a row dnl_slow ..."), whose specification check passed 29 of 33 rows and whose values.csv gives every other cell of the table unchanged. The table is written by scripts/datasheet_table.py from those runs' values.csv, with the words that the script gives to the cells that their bench is known to misstate (marked "see below" where the reason is below); each cell is the worst of the corner's runs (temperatures and mismatch samples), and the margin is that of the worst corner, in the row's unit. "extracted" means that the bench held the drawn slice's extraction (capacitance only), "schematic" that every block was simulated from its schematic with junction areas and estimated wire loads, "model" the real-number model with its parameters from the same run's transistor simulations.

The datasheet (doc/datasheet.md) holds the same table with the ports, the pin timing and the curves.

| row | limit | tt | slow | fast | margin | source |
|---|---|---|---|---|---|---|
| bin | at most 100 ps | 53.76 | 80.74 | 41.13 | 19.3 | extracted |
| calibration | at most 1 codes | 0.0597 | 0.1373 | 0.03601 | 0.863 | extracted |
| dnl | at most 0.9 LSB | 0.3885 (low, see below) | 0.5231 (low, see below) | 0.3896 | 0.377 (high, see below) | model (extracted line) |
| sampler_offset | at most 0.3 LSB | 0.09033 | 0.1137 | 0.07665 | 0.186 | schematic |
| power | at most 60 uW | 63.06 |  |  | -3.06 (missed) | extracted, encoder as RTL |
| wakeup | at most 100 ns |  | 89.6 |  | 10.4 | extracted |
| powerdown | at most 5 uA |  |  | 0.009125 | 4.99 | extracted; taken within 100 ns of a start from 0 V, before the leakage settles, so it reads low |
| dnl_stretch (stretch) | at most 0.5 LSB | 0.3885 (low, see below) | 0.5231 (low, see below) | 0.3896 | missed (see below) | model (extracted line) |
| inl_stretch (stretch) | at most 1 LSB | 0.9111 | 0.9378 | 0.8471 | 0.0622 | model (extracted line) |
| function_typical | at most 2 LSB | 0.5586 |  |  | 1.44 | extracted, encoder as RTL |
| function | at most 2 LSB | 0.5586 | 0.3406 | 1.313 | 0.687 | extracted, encoder as RTL |
| model_agreement | at most 1 LSB | 1 | 0 | 1 | 0 | model against extracted |
| logic_bench | at most 0 | 0 |  |  | 0 | RTL in Icarus |
| logic_reset | at most 0 | 0 |  |  | 0 | RTL in Icarus |
| logic_setup | at least 0 ns | -22.41 |  |  | -22.4 (missed) | OpenROAD flow |
| logic_hold | at least 0 ns | 0.2289 |  |  | 0.229 | OpenROAD flow |
| logic_routed | at most 0 | 0 |  |  | 0 | OpenROAD flow |
| bin_floor | at least 19 ps | 53.53 | 76.91 | 40.29 | 21.3 | extracted |
| line_reset | at most 1000 ps | 478.3 | 696.1 | 361.8 | 304 | extracted |
| calibration_cold | at least 15 and at most 85 codes |  |  | 39 | 24 | extracted |
| calibration_bracket | at most 0.06 codes | 0.04978 | 0.0507 | 0.04986 | 0.0093 | extracted |
| line_length | at most 83 taps |  |  | 77 | 6 | extracted |
| parity_skew | at least -0.1 and at most 0.1 LSB | 0.07583 | misses (see below) | -0.06839 | misses at slow (see below) | extracted |
| toa_absolute | at most 1.5 LSB | 0.6208 | 0.3365 | 0.7692 | 0.731 | extracted, encoder as RTL |
| overflow_recovery | at least 1 | 1 | 1 | 1 | 0 | extracted, encoder as RTL |
| mode_sequence | at most 0 | 0 | 0 | 0 | 0 | schematic |
| inrush | at most 5 mA | 2.761 | 2.003 | 3.484 | 1.52 | schematic |
| strobe_width | at least 1 ns | 1.828 | 3.086 | 1.252 | 0.252 | schematic |
| second_margin | at least 100 ps | 239.8 | 352.1 | 187.5 | 87.5 | schematic |
| lrst_after_strobe | at least 0 ps | 307.6 | 502.6 | 216.8 | 217 | schematic |
| false_launch | at most 0 | 0 | 0 | 0 | 0 | schematic |
| enable_runts | at most 0 |  | 0 |  | 0 | schematic |
| enable_settling | at least 10 |  | 2.725 |  | -7.28 (missed) | schematic |
| encoder_power | at most 4 uW | 31.62 |  |  | -27.6 (missed) | OpenROAD flow |
| dnl_slow | at most 0.9 LSB |  | 0.5231 (low, see below) |  | 0.377 (high, see below) | model (extracted line) |

Because every sampler takes one offset, the model leaves out the drawn samplers' own offsets,
which widen alternate codes, so its DNL, dnl_stretch and dnl_slow figures at tt and slow are low.

The calibration bench bisects the hit lead at both ends of the window on two samplers at
the same place of their slices (22 and 54 at tt, 23 and 39 at slow) at reltol = 1e-4 and steps
of at most 50 ps, and the convergence run (doc/calibration_convergence.md) shows its codes
unmoved with both halved. CAL2 - CAL1 read 29, 19 and 38 codes against 28.94, 19.14 and 37.96 for
the swept bins of 53.99, 81.65 and 41.16 ps. Each end's search starts where it is predicted to
flip (the late end from the opening runs' bounds on the sampler margin, the early end from the
late end), and runs on either side of it decide it: 6, 8 and 8 swept runs at tt, slow and fast.

Other figures, from the clean-clone sign-off before the model and the logic (commit "Calibration bench: the late end predicted from the openings' sampler margin bounds and searched like the early end; the slice's energy transients out of the sign-off into their own deck"), whose analog circuits are those of this run:

| figure | tt | slow | fast |
|---|---|---|---|
| macro bench: idle power / energy of a hit and its two calibrations | 10.5 uW / 133 pJ | 6.5 uW / 104 pJ | 72.8 uW / 171 pJ |
| macro bench: codes of the hit at a lead of 2.0 ns / CAL1 / CAL2 | 57 / 35 / 64 | 46 / 31 / 50 | 67 / 38 / 76 |
| calibration bench: strobe spacing of CAL1 and CAL2 / spread of the TOA strobe over the swept leads | 1562.6 ps / 12.7 ps | 1562.5 ps / 18.2 ps | 1562.6 ps / 1.6 ps |
| shaper bench: strobe offset (helper runs of the design, `signoff sim`) | 625 ps | 977 ps | 465 ps |
| enable_latch bench: latch time constant / d2 | | 144.5 ps / 394 ps | |
| drawn slice: size / transistors of a sampler | 35.9 x 72.0 um, 38 transistors a sampler | | |

The encoder's energy is not in the power figure yet, since the encoder is not built. At fast the
idle power is 73 uW, most of it leakage of the transistors on VDDV at 85 C. No row limits it.

### Where the power goes

The energy account (`make energy`, benches/energy.sp) runs the macro's blocks as the macro wires
them, with a zero-volt ammeter in each block's branch of VDDV, through one hit at a lead of
1.0 ns, its calibrations and two idle periods, and takes the idle from the second of them.

| block | idle a period, tt / slow / fast | a hit with its calibrations, tt / slow / fast |
|---|---|---|
| line (12 slices) | 50 fJ / 39 fJ / 1568 fJ | 127.0 pJ / 99.0 pJ / 161.8 pJ |
| edge shaper | 118 fJ / 90 fJ / 229 fJ | 7.2 pJ / 5.7 pJ / 8.9 pJ |
| run control | 31 fJ / 24 fJ / 43 fJ | 0.7 pJ / 0.5 pJ / 0.9 pJ |
| power header | 27 fJ / 15 fJ / 2 fJ | -0.4 pJ / -0.4 pJ / 0.2 pJ |
| encoder's input load | 0 fJ / 0 fJ / 0 fJ | -0.1 pJ / -0.1 pJ / -0.1 pJ |
| all | 9.1 uW / 6.7 uW / 73.7 uW | 134 pJ / 105 pJ / 172 pJ |

Runs and the line's events a run are in doc/energy.md.

The line holds almost all of a hit's energy: about 1.9 pJ a slice a strobe over all twelve
slices, and about 18 pJ a run in the 3 ns from LRST, where the samplers finish their precharge
and each slice that the edge passed fights its LRST clamp against tap 7 until its taps have
reset. The power row stays open (signoff/pending); strobing only the slices that the edge has
reached was drawn and dropped because its enable came too late (design notes).

## Budgets of the plan that are missed

These are budgets of the architecture, not rows of the specification.

- The sign-off costs 237 CPU minutes against the plan's 180 with faults (GNU time of the
  whole clean-clone `.ci/run` on commit adf2171, below). Most of it is in the whole-line benches;
  the spans of their run folders in that run, four runs at a time, were model_dnl 55.6 minutes
  (nine runs of five whole-line transients each, where the plan gave one launch), calibration
  50.7, macro 38.6 and model_agreement 24.4. The calibration bench bisects both ends of the
  window at reltol = 1e-4, which the convergence run shows it needs
  (doc/calibration_convergence.md); at the sign-off's own settings (reltol = 1e-3, steps of up
  to 180 ps) it took 406 CPU seconds at tt against 681 and moved the row from 0.060 to 0.203
  code (`signoff sim` calibration at tt, time_scale=10). Time-step settings that would shorten
  model_dnl's line deck moved its taps (design notes). The excess stands in signoff/pending
  (signoff_cpu).
- The hit's energy (133 pJ at tt) is over the plan's 90 pJ, and the power row misses (above).
- VDDV droops 79 mV at a strobe at slow against 50 mV (wakeup bench, `signoff sim` at slow).
- READY comes 29.0 ns after PD at slow in the whole circuit against 20 ns, because the header's
  stage 1 is limited to 5 mA at the fastest corner.
- The strobe offset is 0.98 ns at slow and 0.44 ns at ff, 1.98 V, -20 C (shaper bench with the
  extracted slice's spine load) against 0.6 and 0.3 ns.
- The enable latch's d2 misses as a row (above).
- The parity skew holds at tt and fast. It misses at slow, where the parity bench's 1-ns strobe
  ends before the drawn samplers decide, so the sign-off's slow figure is not the slice's. It
  also misses at sf, -20 C and fs, 85 C (doc/crossings.md).

## Benches

Every bench is a plain ngspice deck under benches/. The whole-circuit and calibration benches
write their records, and a Python script of benches/ turns them into figures. signoff's logs
give wall times only. The time a run below is the span of its run folder in the clean-clone
sign-off (from its deck to its last log), with four runs at a time; ngspice runs on one
thread, so it is close to the run's CPU time, a little over it where runs shared the machine.
Peak memory is GNU time's around `signoff sim` of one run (slice: around `signoff run signoff/slice.toml`); the sign-off's own peak was 4.5 GB a run.

| bench | what it runs | runs in CI | time a run (all runs) | peak memory |
|---|---|---|---|---|
| slice | three drawn slices: one edge, mean tap delay and line reset | 9, and 9 in signoff/slice.toml | 0.3 min (2.9 min; 3.5 CPU min in slice.toml) | 1.1 GB |
| parity | the same slices, bisected strobe on one sampler of each parity | 3 | 1.2 min (3.5 min) | not measured on this design |
| sampler_offset | one sampler between two taps, bisected strobe | 60 | 0.14 min (8.1 min) | not measured on this design |
| shaper | edge shaper with the twelve slices' loads, 13 periods with the mode pins early and late | 3 | 0.7 min (2.1 min) | not measured on this design |
| header | power header with a lumped macro load | 3, and 3 for the planted fault | 0.4 min (1.3 min) | not measured on this design |
| run_control | run control's kit cells, 25 periods with overflow hits and THERM_LAST up to 8 ns late | 3 | 1.3 min (3.8 min) | not measured |
| enable_latch | shaper with its strobe load, hit bisected to the enable latch's balance point | 1 | 2.3 min | not measured on this design |
| calibration | shaper and line: CAL1, CAL2, late and early openings, both ends searched from a prediction, reltol 1e-4 | 3 | 12.2 min (36.6 min) | 4.3 GB |
| cal_pair | shaper and line, one CAL1, CAL2 pair from rest, at ff, 1.98 V, -20 C | 1 | 2.0 min | not measured on this design |
| macro | whole circuit from power-down, 14 periods: hits at leads of 2.0, 1.0 and 0.05 ns, an overflow hit, stray pulses, two idle periods | 3 | 10.0 min (29.9 min) | 4.5 GB |
| wakeup | whole circuit, PD released at the worst phase | 1 | 3.8 min | 4.5 GB |
| powerdown | whole circuit in power-down | 1 | 1.0 min | not measured on this design |
| model_dnl | shaper and line of drawn slices under mismatch (five transients), two schematic sampler copies, the model over 20,000 hits (span in the sign-off on 3cdd819) | 9, and 2 for its planted fault (row dnl_slow) | 4.7 min (42.6 min) | not measured (one whole-line run held 5.4 GB in a plain ngspice run) |
| model_agreement | the same line runs with four more TOA hits, the model on those hits | 3 | 6.7 min (20.0 min) | not measured |
| logic | model, run control and encoder in Icarus, two parameter files | 1 | 0.01 min | not measured |
| flow | the logic through the stock OpenROAD flow, slow and fast timing, energy bench | 1 | 6.1 min | 0.6 GB (GNU time around `signoff sim`) |
| energy | the macro's blocks with an ammeter each, one hit, two idle periods (`make energy`) | outside CI | 4.2 CPU min at tt | 4.5 GB |
| slice_energy | the slice bench's slices: the energy of a strobe with and without an edge, and of the edge (`make energy`) | outside CI | 0.8 CPU min at tt (GNU time around `signoff sim`) | 1.1 GB |
| cal_phase | shaper and line, CALCLK falls delayed by a bisected shift (`make calibration-phase`) | outside CI | not run on this line | |

In the clean-clone sign-off on 3cdd819 the specification check's runs spanned 168 minutes in all (table above). The clean-clone `.ci/run` on commit 54d6fea, whose circuits and benches are those of 3cdd819 and whose values give the same results table, took (GNU time): `signoff run signoff/hipstrobe.toml` 281 CPU minutes and 110 minutes of wall time with four runs at a time, peak 4.5 GB a run, of which the specification check took 58 minutes and the faults 52, since the drawn slice's fault then reran the dnl row's nine model_dnl runs one after another (signoff gives each of the three faults one of the four jobs); `signoff run signoff/slice.toml` 5.9 CPU minutes and 1.8 minutes; the whole `.ci/run` 287 CPU minutes and 113 minutes. The same run on b6c25d0, with the same benches, took 128 minutes and 328 CPU minutes, over CI's two hours. That fault is now judged on the row dnl_slow, the dnl row's first two runs at slow. The clean-clone `.ci/run` on commit adf2171, whose runs give the same values and the row dnl_slow, took (GNU time): `signoff run signoff/hipstrobe.toml` 230 CPU minutes and 66 minutes of wall time with four runs at a time, peak 4.5 GB a run, of which the specification check took 56 minutes and the faults 10; `signoff run signoff/slice.toml` 7.1 CPU minutes and 2.4 minutes; the whole `.ci/run` 237 CPU minutes and 69 minutes. In the earlier clean-clone `.ci/run` on the circuits before the model and the logic, `signoff run signoff/hipstrobe.toml` took 99 CPU minutes and 26
minutes of wall time with four runs at a time, peak 4.5 GB a run, `signoff run
signoff/slice.toml` 3.5 CPU minutes and 1.0 minute, and the whole `.ci/run` 102 CPU minutes and
27 minutes of wall time (GNU time). The clean-clone run before it, on commit "Wake-up bench: CLK
moved so that READY lands at the worst phase again on the lighter line; sign-off jobs at 5 GB a
run; crossings of the new slice", took 125 CPU minutes and 43 minutes with three runs at a time;
the calibration bench's search and the slice bench's energy transients made the difference
(design notes). On a machine of two cores the present CI would take at least 118 minutes of
wall time (237 CPU minutes over two cores), with no margin against its two hours, since the
same benches have taken 14% longer from one run to the next on this machine (signoff_cpu in
signoff/pending).

## Blocks

| block | file | made of | contents |
|---|---|---|---|
| sampler | cells/sampler.spice | nfet_01v8, pfet_01v8 | complementary-input dynamic comparator (NMOS and PMOS integrators, regenerative latch switched by the integrators) and a NAND set-reset latch, 38 transistors; four clock phases, the NMOS tail on the third and the PMOS tail on the fourth, set the parity balance of the drawn sampler; a CLK foot under the NMOS tail and a CLKD head over its precharge, so that at the strobe's fall the NMOS tail turns off before its precharge turns on, and a CLKE foot under the G-node precharge, which limits the PMOS side's overlap to CLKE's rise |
| TOA slice | cells/toa_slice.spice, layout/toa_slice.py | nfet_01v8, pfet_01v8 | eight inverter taps of 1.68/2.52 um, eight samplers, one local strobe buffer, a 2.52 um clamp that pulls TOUT low on the line reset (LRST) so that every slice returns to rest at once, and a third PMOS finger on tap 7 that makes up for the clamp's load; drawn, 35.9 x 72.0 um |
| TOA array | cells/toa_array.spice | toa_slice | twelve drawn slices abutted TIN to TOUT, checked by DRC and LVS |
| TOA line | cells/toa_line.spice | toa_slice, sampler | twelve slices, a first-tap driver and a dummy end load |
| edge shaper | cells/edge_shaper.spice | nfet_01v8, pfet_01v8 | input gates, launch flop with its arm, second-rise flop behind two inverters, strobe selector with a CLK leg built like the CALCLK leg, d1, enable latch with threshold filters, d2, self-holding strobe gate, spine driver, STROBED flag, line reset held until MODE_SET, and LRST, the line reset of periods that were strobed, once the strobe has fallen, onto the slices' reset spine |
| power header | cells/power_header.spice | nfet_01v8, pfet_01v8 | stage 1 as a current mirror from a long-NMOS reference with a start kick, a detector near VDD that enables stages 2 and 3 and gives READY, 30 pF of MOS decoupling, PD driver and CLAMP |
| run control | rtl/run_control.sv | sky130_fd_sc_hd | reset synchroniser, mode sequencer whose next mode is taken only by the clock gate's latch at the CLK fall, MODE_SET from the held mode, clock gate for the mode flops and the encoder; simulated as the kit cells' transistors |
| encoder | rtl/tdc_encoder.sv | sky130_fd_sc_hd | own clock gate, bubble correction by a three-tap majority, counts, CAL checks, a restoring divider of four quotient bits a CLK fall; simulated as RTL through d_cosim |
| logic | rtl/hipstrobe_logic.sv, flow/ | sky130_fd_sc_hd | run control and encoder as one block for the OpenROAD flow |
| macro | cells/hipstrobe.spice | the above | header, shaper, line and run control on VDDV, with the encoder's input load on THERM |
| model | model/hipstrobe_model.sv | real-number SystemVerilog | the line as 96 threshold times, each sampler's own offset, the launch and strobe latencies of the TOA, CAL1 and CAL2 runs, the edge shaper's rules, and run control and the encoder as their RTL |

The macro subcircuit's pins are PULSE, CLK, CALCLK, PD, RST_N, VDD and VSS. The benches connect
the encoder to THERM, STROBED, READY and RST_N inside it, and the encoder gives TOA_CODE,
CAL1_CODE, CAL2_CODE, TOA_PS, VALID and OVERFLOW.

| event in a period (T is the CLK rise) | time |
|---|---|
| CLK falls; run control takes its next mode from STROBED and THERM[95] as they stand; the line reset is released once MODE_SET shows the new mode | T - 12.5 ns |
| CALCLK rises, launch in CAL periods | T - 3.125 ns |
| strobe 1 (CAL1), strobe 2 (CAL2) | T - 2.344 ns, T - 0.781 ns, plus the strobe offset |
| TOA window | T - 2 ns to T |
| TOA strobe | T plus the strobe offset |
| line reset, which ends every strobe | from about 1 ns after the strobe (at T in CAL1) to the next CLK fall |
| LRST, once the strobe has fallen at every slice; every slice is back at rest within 0.35 (fast) to 0.70 ns (slow) (slice bench, extracted) | 0.22 (fast) to 0.50 ns (slow) after the last slice's strobe fall |

An overflow hit, one that passes all 96 taps before its strobe (at tt a PULSE earlier than
about 5.5 ns before T), sets THERM[95]; run control then stays in TOA and takes no calibration,
and the next period is armed as after any other.

## Setting up and running

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice (with d_cosim), Icarus Verilog, Yosys
with `read_slang`, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), Magic, netgen, KLayout
with its Python module (`$PYTHON_EXE`), Python 3 and `signoff`, the sign-off command of this
machine. The datasheet's plots need matplotlib, which CI does not use. `signoff` judges every figure against the specification. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in signoff/pending.

On a fresh machine two commands do all the set-up:

| command | what it does |
|---|---|
| `make macro` | synthesises run control, draws the slice, then runs the whole-macro bench at typical (it says so first: about 11 CPU minutes on one thread and 4.5 GB) and prints the codes of each hit, the power and the bench's rows. While a row that it shows is missed (the power row, today), it ends in an error from make. |
| `make test` | installs pytest if it is missing and runs the tests of the netlister, the measurement code, the encoder, the model and the plots |

`make signoff` runs the whole sign-off (signoff/slice.toml, then signoff/hipstrobe.toml), and
`.ci/run` does what CI does. Open items are listed in signoff/pending, which CI prints.

| target | what it runs, outside CI | results |
|---|---|---|
| `make crossings` | each block's shortest bench at ff 1.62 V 85 C, ff 1.98 V -20 C, sf and fs at -20 and 85 C | doc/crossings.md |
| `make energy` | the energy account at tt, slow and fast | doc/energy.md |
| `make calibration-convergence` | the calibration bench at the sign-off's settings and with reltol and the maximum step halved, at tt, slow and fast (JOBS runs at a time; WIDE_FROM names a sign-off folder whose own runs stand for the first half) | doc/calibration_convergence.md |
| `make calibration-phase` | calibration and cal_phase benches at tt, slow, fast and the two ff crossings | doc/calibration_phase.md |
| `make layout-plot` | doc/toa_slice.png from the drawn slice | |
| `make datasheet-plots` | the datasheet's plots from the sign-off's records and `make energy`'s | doc/*.png |

## Files

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; toa_line and hipstrobe are the levels above the leaf blocks |
| layout/ | the klayout.db script that draws the slice and its array, and the script of its picture |
| rtl/, synth/, scripts/ | run control, the encoder and the logic block in SystemVerilog, their Yosys scripts, the netlister to kit-cell SPICE, the job count, the sweeps outside CI and the datasheet's plots |
| model/ | the real-number model, its parameter reader, the logic bench and the code-density testbench |
| flow/ | the OpenROAD flow script of the logic, its configuration, constraints and energy bench |
| benches/ | ngspice benches and the Python that turns their records into figures |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes, crossings, energy account, calibration convergence and phase sweep, the slice's picture |
| tests/ | tests of the measurement code and the netlister, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
