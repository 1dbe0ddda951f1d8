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
signoff/hipstrobe.toml BENCH --corner C` on the blocks of this commit, made while it was
finished. The whole `signoff run` of `.ci/run` on a clean clone (commit "Pending rows from the
runs on the drawn slice") repeated them with the same figures, and gave the fast macro, the
power-down current and the enable latch's d2 of this table.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| bin (mean tap delay), -20 / 27 / 85 C | at most 100 ps | 53.2 / 53.2 / 53.4 ps | 80.2 / 78.1 / 76.2 ps | 40.1 / 40.4 / 40.9 ps | extracted |
| bin_floor (project row) | at least 19 ps | 53.2 ps | 76.2 ps | 40.1 ps | extracted |
| sampling-latch timing offset, sigma of 20 fixed-seed samples | at most 0.3 bin | 0.079 | 0.095 | 0.068 | schematic |
| calibration: CAL2 - CAL1 against 1562.5 ps over the swept bin | at most 1 code | 0.03 | 0.47 | 0.88 | extracted |
| calibration_cold at ff, 1.98 V, -20 C (project row) | 15 to 85 codes | | | 39 codes | extracted |
| function: two hits 1 ns apart, each with its own calibration | at most 2 LSB | 0.08 | 0.84 | 0.32 | extracted |
| toa_absolute: TOA_PS against the edge time, worst of three hits (project row) | at most 1.5 LSB | 0.56 | 0.67 | 0.70 | extracted |
| average power at 400 k hits/s | at most 60 uW | 89.4 uW, missed | | | extracted |
| wake-up to the first registered valid code | at most 100 ns | | 92.3 ns | | extracted |
| power-down supply current | at most 5 uA | | | 0.009 uA | extracted |
| inrush at wake-up (project row) | at most 5 mA | 2.71 mA | 1.96 mA | 3.48 mA | schematic |
| narrowest strobe (project row) | at least 1 ns | 1.83 ns | 3.11 ns | 1.25 ns | schematic |
| second-rise flop margin (project row) | at least 100 ps | 240 ps | 352 ps | 188 ps | schematic |
| launches without a hit (project row) | 0 | 0 | 0 | 0 | schematic |
| parity skew of the sampler thresholds (project row) | within 0.1 bin | 0.069 | 0.168, missed | -0.059 | extracted |
| runts at the enable latch's balance point (project row) | 0 | | 0 | | schematic |
| d2 in enable-latch time constants (project row) | at least 10 | | 2.3, missed | | schematic |
| DNL, INL (model); model agreement; logic bench, reset, slack, routing | | not built | | | |

The calibration figures at tt and slow come from the calibration runs of the CI sign-off on
the commit before this README's last edit (bins 53.93 and 80.27 ps, CAL2 - CAL1 of 29 and 19).
With a systematic error near zero the row holds at most strobe phases, but at fast the figure is
0.88 code, so the phase sweep on the drawn slice (doc/calibration_phase.md) is still needed to
know its margin. The TOA strobe of a hit at the late end of the window leaves 13 ps (tt) to
21 ps (slow) later than that of an early hit, which bends the transfer curve there.

Other figures of the same runs:

| figure | tt | slow | fast |
|---|---|---|---|
| macro bench: idle power / energy of a hit and its two calibrations | 13.9 uW / 189 pJ | 17.3 uW / 150 pJ | 106.7 uW / 235 pJ |
| calibration bench: bisected bin | 53.93 ps | 80.27 ps | 41.25 ps |
| calibration bench: strobe spacing of CAL1 and CAL2 / spread of the TOA strobe over the swept leads | 1563.3 ps / 13 ps | 1562.8 ps / 21 ps | 1562.6 ps / 1.6 ps |
| wakeup bench: READY after PD falls / VDDV droop at a strobe | | 31.5 ns / 120 mV | |
| shaper bench: strobe offset / idle energy a period | 563 ps / 116 fJ | 882 ps / 89 fJ | 415 ps / 219 fJ |
| shaper bench: CLK and CALCLK leg mismatch | 3.3 ps | 2.3 ps | 3.5 ps |
| enable_latch bench: latch time constant / latest full strobe | 33 ps / 140 ps | 195 ps / 876 ps | 23 ps / 149 ps |
| drawn slice: size / devices | 33.3 x 68.8 um, 294 transistors (schematic), 382 drawn devices with fingers and dummies | | |

The encoder's energy is not in the power figure yet, since the encoder is not built. At fast the
idle power is 107 uW, most of it leakage of the transistors on VDDV at 85 C. No row limits it.

## Budgets of the plan that are missed

These are budgets of the architecture, not rows of the specification.

- The sign-off costs about 150 CPU minutes against 90 (bench table below). The whole-line
  benches cost 14 to 25 CPU minutes a run, because every transient point evaluates about 5,500
  devices, and each run holds about 6 GB, so only three fit at once on 24 GB.
- VDDV droops 120 mV at a strobe at slow against 50 mV, since a strobe now draws about twice
  the charge of the first cut.
- READY comes 31.5 ns after PD at slow in the whole circuit against 20 ns, because the header's
  stage 1 is limited to 5 mA at the fastest corner.
- The strobe offset is 0.88 ns at slow and 0.39 ns at ff, 1.98 V, -20 C (shaper bench) against
  0.6 and 0.3 ns.
- The parity skew and d2 miss as rows (above) and at the crossings (doc/crossings.md).

## Benches

Every bench is a plain ngspice deck under benches/. The whole-circuit and calibration benches
write their records, and a Python script of benches/ turns them into figures. signoff's logs
give wall times only, so the CPU time and peak memory below are GNU time's, around `signoff sim`
of one run on this machine.

| bench | what it runs | runs in CI | CPU a run | peak memory |
|---|---|---|---|---|
| slice | three drawn slices, one edge, mean tap delay | 9, and 9 in signoff/slice.toml | 0.25 min | 1.0 GB |
| parity | the same slices, bisected strobe on one sampler of each parity | 3 | about 1.5 min | 1.0 GB |
| sampler_offset | one sampler between two taps, bisected strobe | 60 | about 0.13 min | 0.2 GB |
| shaper | edge shaper with its loads, 13 periods with the mode pins early and late | 3 | 0.8 min | 0.2 GB |
| header | power header with a lumped macro load | 3, and 3 for the planted fault | under 0.5 min | 0.2 GB |
| enable_latch | shaper with its strobe load, hit bisected to the enable latch's balance point | 1 | 2.5 min | 0.2 GB |
| calibration | shaper and line, 12 bisecting TOA runs and one CAL1, CAL2 pair | 3 | 14.4 (slow) to 18.7 (fast) min | 5.9 GB |
| cal_pair | shaper and line, one CAL1, CAL2 pair from rest | 1 | 3.6 min | 5.9 GB |
| macro | whole circuit from power-down, 12 periods, hits at leads of 2.0, 1.0 and 0.05 ns | 3 | 24.4 (slow), 25.2 (tt) min | 6.1 GB |
| wakeup | whole circuit, PD released at the worst phase | 1 | 9.3 min | 6.1 GB |
| powerdown | whole circuit in power-down | 1 | 1.5 min (before the slice was drawn) | 4.4 GB |
| cal_phase | shaper and line, CALCLK falls delayed by a bisected shift | outside CI | about 16 min | 5.9 GB |

The shaper, header and enable_latch figures are from the runs that sized those blocks. In the
clean-clone `.ci/run` named above, `signoff run signoff/hipstrobe.toml` took 149 CPU minutes and
51 minutes of wall time with three runs at a time, peak 6.1 GB a run, and `signoff run
signoff/slice.toml` 2.6 CPU minutes and 1 minute of wall time, peak 1.0 GB (GNU time).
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
