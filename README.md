# hipstrobe

hipstrobe is a per-pixel time-to-digital converter macro for a timing-detector readout chip on
SKY130. The discriminator edge (PULSE) launches an untuned chain of 144 inverters, and the next
rising edge of the 40 MHz clock samples the chain with 144 complementary-input StrongARM
flip-flops. The number of taps that the edge has passed gives the hit's time of arrival within a
2 ns window before the clock edge. The chain has no delay control. After every hit two
calibration runs launch the chain from CALCLK and sample it at two strobes 1.5625 ns apart, so
the difference of their codes sets the bin in situ and the first code gives the launch-to-strobe
offset. A staged PMOS header gates the supply in power-down. The eight-tap slice of the line, with
its samplers, is drawn, and every bench that holds the line simulates its extraction.

```
 PULSE ──┐        ┌────────────┐ LAUNCH ┌──────────────────────────┐ THERM[143:0] ┌─────────────┐
 CALCLK ─┼──────► │ edge_shaper│ ─────► │ toa_line: 18 x toa_slice │ ───────────► │ tdc_encoder │─► codes, TOA_PS
 CLK ────┘        │            │ STROBE │  (8 taps + 8 samplers)   │              └──────▲──────┘
                  └────────────┘ ─────► └──────────────────────────┘                     │ gated CLK
      MODE, MODE_SET ▲   │ STROBED, THERM[143]                                             │
                     │   ▼                                                                 │
                 run_control ◄── CLK, RST_N, READY ──────────────────────────────────────────┘
 PD ─► power_header ─► VDDV (every block above), READY
```

The encoder is not built yet. Its place in the macro holds one kit inverter and 5 fF of wire on
each THERM bit, so that the samplers see their load.

## Results

Every figure below is from ngspice. "extracted" means that the figure's bench held the drawn
slice's extraction (capacitance only), "schematic" that every block in it was simulated from its
schematic with junction areas and estimated wire loads. The runs are `signoff sim
signoff/hipstrobe.toml BENCH --corner C` and the whole `signoff run` of `.ci/run` on a clean
clone with an empty HOME and ../shared beside it, on commit "Calibration bench: late end
bisected, early end timed from the line's own delay", which holds the blocks of this commit;
every figure of this table is from that run. Its verdicts were SIGNOFF OPEN (hipstrobe) and
SIGNOFF PASS (slice), exit 0 (Benches, below).

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| bin (mean tap delay), -20 / 27 / 85 C | at most 100 ps | 53.2 / 53.2 / 53.4 ps | 80.2 / 78.2 / 76.5 ps | 40.0 / 40.4 / 40.9 ps | extracted |
| bin_floor (project row) | at least 19 ps | 53.2 ps | 76.5 ps | 40.0 ps | extracted |
| line_reset: LRST to the slice at rest, -20 / 27 / 85 C (project row) | at most 1000 ps | 468 / 473 / 482 ps | 711 / 703 / 700 ps | 348 / 353 / 361 ps | extracted |
| sampling-latch timing offset, sigma of 20 fixed-seed samples | at most 0.3 bin | 0.078 | 0.096 | 0.069 | schematic |
| calibration: CAL2 - CAL1 against 1562.5 ps over the swept bin | at most 1 code | 1.02, missed | 0.28 | 0.15 | extracted |
| calibration_cold at ff, 1.98 V, -20 C (project row) | 15 to 85 codes | | | 39 codes | extracted |
| function: two hits 1 ns apart, each with its own calibration | at most 2 LSB | 0.08 | 0.84 | 0.32 | extracted |
| toa_absolute: TOA_PS against the edge time, worst of three hits (project row) | at most 1.5 LSB | 0.56 | 0.67 | 0.70 | extracted |
| average power at 400 k hits/s | at most 60 uW | 92.8 uW, missed | | | extracted |
| wake-up to the first registered valid code | at most 100 ns | | 92.3 ns | | extracted |
| power-down supply current | at most 5 uA | | | 0.009 uA | extracted |
| inrush at wake-up (project row) | at most 5 mA | 2.76 mA | 2.00 mA | 3.48 mA | schematic |
| narrowest strobe (project row) | at least 1 ns | 1.84 ns | 3.13 ns | 1.26 ns | schematic |
| second-rise flop margin (project row) | at least 100 ps | 240 ps | 352 ps | 188 ps | schematic |
| launches without a hit (project row) | 0 | 0 | 0 | 0 | schematic |
| parity skew of the sampler thresholds (project row) | within 0.1 bin | 0.076 | 0.160, missed | -0.069 | extracted |
| runts at the enable latch's balance point (project row) | 0 | | 0 | | schematic |
| d2 in enable-latch time constants (project row) | at least 10 | | 2.6, missed | | schematic |
| DNL, INL (model); model agreement; logic bench, reset, slack, routing | | not built | | | |

The calibration row read CAL2 - CAL1 = 28 at tt against 29.02 for the swept bin of 53.83 ps.
The swept bin is bisected at the late end of the window and timed at the early end from the
line's own tap delays, for a sampler at the same place of its slice, so that both ends share
one sampler margin; the bin bisected at both ends (`make calibration-bisect`) mixed two places
of the slice and read 1.2% short at slow. The phase sweep (doc/calibration_phase.md, against the
bin bisected at both ends) puts the systematic error at +0.032 code at tt, +0.371 at slow and
-0.036 at fast, but one CAL pair reads 35 and 64 with ngspice's own time steps and 36 and 65
with steps of at most 5 ps, so the bench's single strobe phase sits inside the simulation's
error at tt (design notes). The TOA strobe of a hit at the late end of the window leaves 13 ps
(tt) to 18 ps (slow) later than that of an early hit, which bends the transfer curve there and
is most of the error at slow.

Other figures of the same runs:

| figure | tt | slow | fast |
|---|---|---|---|
| macro bench: idle power / energy of a hit and its two calibrations | 15.3 uW / 194 pJ | 13.9 uW / 153 pJ | 108.6 uW / 243 pJ |
| calibration bench: swept bin (late end bisected, early end timed) / samplers of its two ends | 53.83 ps / 23, 55 | 81.06 ps / 24, 40 | 41.28 ps / 22, 62 |
| calibration bench: strobe spacing of CAL1 and CAL2 / spread of the TOA strobe over the swept leads | 1562.9 ps / 13 ps | 1561.1 ps / 18 ps | 1562.4 ps / 1.5 ps |
| wakeup bench: READY after PD falls / VDDV droop at a strobe | | 31.6 ns / 138 mV | |
| shaper bench: strobe offset / idle energy a period | 563 ps / 119 fJ | 882 ps / 92 fJ | 415 ps / 231 fJ |
| shaper bench: CLK and CALCLK leg mismatch | 3.3 ps | 2.3 ps | 3.5 ps |
| enable_latch bench: latch time constant / latest full strobe | not run on this design | 151 ps / 835 ps | not run on this design |
| drawn slice: size / devices | 33.3 x 68.8 um, 294 transistors (schematic), 382 drawn devices with fingers and dummies | | |

The encoder's energy is not in the power figure yet, since the encoder is not built. At fast the
idle power is 109 uW, most of it leakage of the transistors on VDDV at 85 C. No row limits it.

## Budgets of the plan that are missed

These are budgets of the architecture, not rows of the specification.

- The sign-off costs 103 to 111 CPU minutes against 90 (two clean-clone `.ci/run`s of the same
  benches, below; 124 and 141 in the two runs before them). The whole-line benches cost 3 to 16 CPU minutes a run,
  because every transient point evaluates about 7,000 drawn devices, and each run holds about
  6 GB, so only three fit at once on 24 GB. Three whole-line runs at once also slow each other:
  the macro at tt took 15.4 minutes in the sign-off against 11.8 alone, and the wake-up bench
  7.8 against 5.2. The macro bench, three runs of 11 periods, is now 37 to 45 of those minutes
  and the calibration bench, nine transients of the whole line at each corner, 27 to 29.
- VDDV droops 138 mV at a strobe at slow against 50 mV, since a strobe now draws about twice
  the charge of the first cut.
- READY comes 31.6 ns after PD at slow in the whole circuit against 20 ns, because the header's
  stage 1 is limited to 5 mA at the fastest corner.
- The strobe offset is 0.88 ns at slow and 0.39 ns at ff, 1.98 V, -20 C (shaper bench) against
  0.6 and 0.3 ns.
- The parity skew and d2 miss as rows (above) and at the crossings (doc/crossings.md).

## Benches

Every bench is a plain ngspice deck under benches/. The whole-circuit and calibration benches
write their records, and a Python script of benches/ turns them into figures. signoff's logs
give wall times only. The time a run below is the span of its run folder in the clean-clone
sign-off (from its deck to its last log), with three runs at a time; ngspice runs on one thread,
so it is close to the run's CPU time, a little over it where runs shared the machine. Peak
memory is GNU time's, around `signoff sim` of one run.

| bench | what it runs | runs in CI | time a run (all runs) | peak memory |
|---|---|---|---|---|
| slice | three drawn slices, one edge, mean tap delay, then the line reset | 9, and 9 in signoff/slice.toml | 0.2 min (2.1 min) | 1.0 GB |
| parity | the same slices, bisected strobe on one sampler of each parity | 3 | 1.3 min (4.0 min) | 1.0 GB |
| sampler_offset | one sampler between two taps, bisected strobe | 60 | 0.14 min (8.2 min) | 0.2 GB |
| shaper | edge shaper with its loads, 13 periods with the mode pins early and late | 3 | 0.8 min (2.3 min) | 0.2 GB |
| header | power header with a lumped macro load | 3, and 3 for the planted fault | 0.4 min (1.3 min) | 0.2 GB |
| enable_latch | shaper with its strobe load, hit bisected to the enable latch's balance point | 1 | 2.6 min | 0.2 GB |
| calibration | shaper and line: a late opening run, CAL1, CAL2, five halvings at the late end, one early run | 3 | 8.9 min (26.8 min); 10.2 CPU min at tt with two whole-line runs at once | 6.0 GB |
| cal_pair | shaper and line, one CAL1, CAL2 pair from rest | 1 | 3.1 min | 5.9 GB |
| macro | whole circuit from power-down, 11 periods, hits at leads of 2.0, 1.0 and 0.05 ns | 3 | 14.8 min (44.5 min); 11.8 CPU min alone at tt (12 periods) | 6.2 GB |
| wakeup | whole circuit, PD released at the worst phase | 1 | 7.8 min; 5.2 CPU min with two other whole-line runs | 6.1 GB |
| powerdown | whole circuit in power-down | 1 | 1.9 min; 1.4 CPU min with two other whole-line runs | 4.4 GB |
| calibration_bisect | shaper and line, both ends of the window bisected (`make calibration-bisect`) | outside CI | about 15 min a corner (the former calibration bench) | 6.0 GB |
| cal_phase | shaper and line, CALCLK falls delayed by a bisected shift | outside CI | about 16 min | 5.9 GB |

"Alone" is GNU time's CPU time of one `signoff sim` on an otherwise idle machine; the other
CPU figures after a semicolon are GNU time's around `signoff sim` with the named load. In the
clean-clone `.ci/run` named above, `signoff run signoff/hipstrobe.toml` took 107 CPU minutes and
37 minutes of wall time with three runs at a time, peak 6.2 GB a run, `signoff run
signoff/slice.toml` 4.2 CPU minutes and 1.6 minutes of wall time, and the whole `.ci/run` 111
CPU minutes and 39 minutes of wall time (GNU time). A second clean-clone `.ci/run` on commit
"Calibration deck times the late tap in the candidate loop", whose benches differ only in how
the calibration deck walks its taps, gave the same figures and verdicts, exit 0, in 103 CPU
minutes (hipstrobe 98, slice 4.4) and 36 minutes of wall time; its run-folder spans were macro
36.9 minutes (three runs), calibration 28.7, sampler_offset 8.3, wakeup 5.7, parity 3.5,
cal_pair 2.8, enable_latch 2.6, shaper 2.4, slice 1.7, powerdown 1.6 and header 1.4. The two
clean-clone runs before it, on
commits "Calibration phase sweep on the drawn slice at tt, slow and fast" and "Comments of the
line reset clamp and its driver", took 141 and 124 CPU minutes, with the calibration bench
bisecting both ends (50.8 minutes) and the macro bench at 12 periods (43.1). The line reset
clamp took the macro from 25.2 to 16.4 CPU minutes a run at tt, and a 1 ns maximum step in its
quiet stretches to 11.8.
## Blocks

| block | file | made of | contents |
|---|---|---|---|
| sampler | cells/sampler.spice | nfet_01v8, pfet_01v8 | complementary-input dynamic comparator (NMOS and PMOS integrators, regenerative latch switched by the integrators) and a NAND set-reset latch, 34 transistors; four clock phases, the NMOS tail on the third and the PMOS tail on the fourth, set the parity balance of the drawn sampler |
| TOA slice | cells/toa_slice.spice, layout/toa_slice.py | nfet_01v8, pfet_01v8 | eight inverter taps of 1.68/2.52 um, eight samplers, one local strobe buffer, a 2.52 um clamp that pulls TOUT low on the line reset (LRST) so that every slice returns to rest at once, and a third PMOS finger on tap 7 that makes up for the clamp's load; drawn, 33.3 x 68.8 um |
| TOA array | cells/toa_array.spice | toa_slice | eighteen drawn slices abutted TIN to TOUT, checked by DRC and LVS |
| TOA line | cells/toa_line.spice | toa_slice, sampler | eighteen slices, a first-tap driver and a dummy end load |
| edge shaper | cells/edge_shaper.spice | nfet_01v8, pfet_01v8 | input gates, launch flop with its arm, second-rise flop behind two inverters, strobe selector with a CLK leg built like the CALCLK leg, d1, enable latch with threshold filters, d2, self-holding strobe gate, spine driver, STROBED flag, line reset held until MODE_SET, and LRST, the line reset of periods that were strobed, onto the slices' reset spine |
| power header | cells/power_header.spice | nfet_01v8, pfet_01v8 | stage 1 as a current mirror from a long-NMOS reference with a start kick, a detector near VDD that enables stages 2 and 3 and gives READY, 30 pF of MOS decoupling, PD driver and CLAMP |
| run control | rtl/run_control.sv | sky130_fd_sc_hd | reset synchroniser, mode sequencer, target latches and MODE_SET, clock gate for the mode flops and the encoder; simulated as the kit cells' transistors |
| macro | cells/hipstrobe.spice | the above | header, shaper, line and run control on VDDV |

The macro's ports in this cut are PULSE, CLK, CALCLK, PD, RST_N, VDD and VSS. The codes are read
from the samplers' latches (THERM) at each CLK fall, as the encoder will read them.

| event in a period (T is the CLK rise) | time |
|---|---|
| CLK falls, mode latched; the line reset is released once MODE_SET shows the new mode | T - 12.5 ns |
| CALCLK rises, launch in CAL periods | T - 3.125 ns |
| strobe 1 (CAL1), strobe 2 (CAL2) | T - 2.344 ns, T - 0.781 ns, plus the strobe offset |
| TOA window | T - 2 ns to T |
| TOA strobe | T plus the strobe offset |
| line reset, which ends every strobe; after a strobe, LRST returns every slice to rest within 0.35 (fast) to 0.71 ns (slow) (slice bench, extracted) | from about 1 ns after the strobe (at T in CAL1) to the next CLK fall |

## Setting up and running

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice, Yosys with `read_slang`, Magic,
netgen, KLayout with its Python module (`$PYTHON_EXE`), Python 3 and `signoff`, the sign-off
command of this machine. `signoff` judges every figure against the specification. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in signoff/pending.

On a fresh machine two commands do all the set-up:

| command | what it does |
|---|---|
| `make macro` | synthesises run control, draws the slice, runs the whole-macro bench at typical and prints its codes and figures |
| `make test` | installs pytest if it is missing and runs the tests of the netlister and the measurement code |

`make signoff` runs the whole sign-off (signoff/slice.toml, then signoff/hipstrobe.toml), and
`.ci/run` does what CI does. Open items are listed in signoff/pending, which CI prints.

| target | what it runs, outside CI | results |
|---|---|---|
| `make crossings` | each block's shortest bench at ff 1.62 V 85 C, ff 1.98 V -20 C, sf and fs at -20 and 85 C | doc/crossings.md |
| `make calibration-phase` | calibration and cal_phase benches at tt, slow, fast and the two ff crossings | doc/calibration_phase.md |
| `make layout-plot` | doc/toa_slice.png from the drawn slice | |

## Files

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; toa_line and hipstrobe are the levels above the leaf blocks |
| layout/ | the klayout.db script that draws the slice and its array, and the script of its picture |
| rtl/, synth/, scripts/ | run control in SystemVerilog, its Yosys script, the netlister to kit-cell SPICE, the job count and the sweeps outside CI |
| benches/ | ngspice benches and the Python that turns their records into figures |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes, crossings, calibration phase sweep, the slice's picture |
| tests/ | tests of the measurement code and the netlister, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
