# hipstrobe

hipstrobe is a per-pixel time-to-digital converter macro for a timing-detector readout chip on
SKY130. The discriminator edge (PULSE) launches an untuned chain of 144 inverters, and the next
rising edge of the 40 MHz clock samples the chain with 144 complementary-input StrongARM
flip-flops. The number of taps that the edge has passed gives the hit's time of arrival within a
2 ns window before the clock edge. The chain has no delay control. After every hit two
calibration runs launch the chain from CALCLK and sample it at two strobes 1.5625 ns apart, so
the difference of their codes sets the bin in situ and the first code gives the launch-to-strobe
offset. A staged PMOS header gates the supply in power-down.

```
 PULSE ──┐        ┌────────────┐ LAUNCH ┌──────────────────────────┐ THERM[143:0] ┌─────────────┐
 CALCLK ─┼──────► │ edge_shaper│ ─────► │ toa_line: 18 x toa_slice │ ───────────► │ tdc_encoder │─► codes, TOA_PS
 CLK ────┘        │            │ STROBE │  (8 taps + 8 samplers)   │              └──────▲──────┘
                  └────────────┘ ─────► └──────────────────────────┘                     │ gated CLK
            MODE ▲   │ STROBED, THERM[143]                                                 │
                 │   ▼                                                                     │
                 run_control ◄── CLK, RST_N, READY ──────────────────────────────────────────┘
 PD ─► power_header ─► VDDV (every block above), READY
```

The encoder is not built yet. Its place in the macro holds one kit inverter and 5 fF of wire on
each THERM bit, so that the samplers see their load.

## Results

All figures are from ngspice on the schematic (no layout is drawn yet), with every MOS carrying
junction areas and estimated wire loads. The run that made each is named: "CI" is `signoff run`
in `.ci/run` on the commit that added the limits on parallel runs; "sim" is
`signoff sim signoff/hipstrobe.toml BENCH --corner C` on the commit that carries this README.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| bin (mean tap delay), -20 / 27 / 85 C | at most 100 ps | 42.2 / 42.2 / 42.4 ps | 63.0 / 61.5 / 60.1 ps | 32.1 / 32.4 / 32.8 ps | CI |
| bin_floor (project row) | at least 19 ps | 42.2 ps | 60.1 ps | 32.1 ps | CI |
| sampler timing offset, sigma of 20 fixed-seed samples | at most 0.3 bin | 0.078 | 0.104 | 0.068 | CI |
| calibration: CAL2 - CAL1 against 1562.5 ps over the swept bin | at most 1 code | 0.03 | 1.01, missed | 0.61 | CI; slow: sim |
| calibration_cold at ff, 1.98 V, -20 C (project row) | 15 to 85 codes | | | 48 codes | CI |
| function: two hits 1 ns apart, each with its own calibration | at most 2 LSB | 0.68 | 0.64 | 0.44 | CI; slow: sim |
| average power at 400 k hits/s | at most 60 uW | 35.5 uW | | | CI |
| wake-up to the first registered valid code, worst of two phases | at most 100 ns | | 75.7 ns | | sim |
| power-down supply current | at most 5 uA | | | 0.009 uA | CI |
| DNL, INL (model) | 0.9 LSB | not built | | | |
| model agreement, logic bench, reset, slack, routing | | not built | | | |

Other figures of the same runs:

| figure | tt | slow | fast |
|---|---|---|---|
| parity skew of sampler thresholds, 27 C | -0.010 bin | -0.046 bin | -0.052 bin |
| TOA_PS error against the edge time, worst of four hits | 0.65 LSB | 0.77 LSB | 0.49 LSB |
| idle power / energy of a hit and its two calibrations | 6.3 uW / 73 pJ | 4.7 uW / 56 pJ | 88 uW / 95 pJ |
| launch-to-strobe offset (calibration bench) | 713 ps | | 557 ps |

The encoder's energy is not in the power figure yet, since the encoder is not built. At fast and
85 C the idle power is 88 uW, most of it leakage of the 5,000 transistors on VDDV. No row limits
it, but the datasheet must state it.

## Budgets of the plan that are missed

These are budgets of the architecture, not rows of the specification, and no row fails for them.

- The header's in-rush at wake-up is 12.9 mA at fast against 5 mA (header bench). Stage 1 is
  sized for READY within 20 ns at slow (16.3 ns there), and its current grows 2.6 times from
  slow to fast.
- The enable latch's time constant at ss, 1.62 V, -20 C is about 186 ps, so d2 (418 ps) is about
  two time constants there, not ten (design review R7). A hit within about 0.1 ps of the latch's
  balance point, 16 ps after T, gets a strobe at least 50 ps late.
- The launch-to-strobe offset is 0.43 ns at fast and 0.86 ns at slow (shaper bench) against 0.3
  and 0.6 ns. The line still spans the CAL2 strobe at the fastest taps (86 taps of 144 at fast).
- The calibration, macro and wake-up benches take two to three times their CPU budget (below).

## Blocks

| block | file | made of | contents |
|---|---|---|---|
| sampler | cells/sampler.spice | nfet_01v8, pfet_01v8 | complementary-input dynamic comparator (NMOS and PMOS integrators, regenerative latch switched by the integrators) and a NAND set-reset latch |
| TOA slice | cells/toa_slice.spice | nfet_01v8, pfet_01v8 | eight inverter taps, eight samplers, one local strobe buffer |
| TOA line | cells/toa_line.spice | toa_slice, sampler | eighteen slices, a first-tap driver and a dummy end load |
| edge shaper | cells/edge_shaper.spice | nfet_01v8, pfet_01v8 | input gates, launch flop with its arm, second-rise flop, strobe selector, d1, enable latch, d2, spine driver, STROBED flag, held line reset |
| power header | cells/power_header.spice | nfet_01v8, pfet_01v8 | three-stage PMOS header with VDDV sensing, READY, 30 pF of MOS decoupling, PD driver and CLAMP |
| run control | rtl/run_control.sv | sky130_fd_sc_hd | reset synchroniser, mode sequencer, clock gate for the mode flops and the encoder; simulated as the kit cells' transistors |
| macro | cells/hipstrobe.spice | the above | header, shaper, line and run control on VDDV |

The macro's ports in this first cut are PULSE, CLK, CALCLK, PD, RST_N, VDD and VSS. The codes
are read from the samplers' latches (THERM) at each CLK fall, as the encoder will read them.

| event in a period (T is the CLK rise) | time |
|---|---|
| CLK falls, mode latched, line reset released, line armed | T - 12.5 ns |
| CALCLK rises, launch in CAL periods | T - 3.125 ns |
| strobe 1 (CAL1), strobe 2 (CAL2) | T - 2.344 ns, T - 0.781 ns, plus the strobe offset |
| TOA window | T - 2 ns to T |
| TOA strobe | T plus the strobe offset |
| line reset held | from at least 1.1 ns after the strobe to the next CLK fall |

## Setting up and running

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice, Yosys with `read_slang`, Python 3
and `signoff`, the sign-off command of this machine. `signoff` judges every figure against the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

On a fresh machine two commands do all the set-up:

| command | what it does |
|---|---|
| `make macro` | synthesises run control, runs the whole-macro bench at typical and prints its codes and figures |
| `make test` | installs pytest if it is missing and runs the tests of the netlister and the measurement code |

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does. Open items are listed in
signoff/pending, which CI prints.

## Benches

Every bench is a plain ngspice deck under benches/. The whole-circuit benches write their records
and a Python script of benches/ turns them into figures. The CPU times are of one run on this
machine.

| bench | what it runs | runs | CPU a run | budget a run |
|---|---|---|---|---|
| slice | three slices, swept strobe on one sampler of each parity | 3 corners x 3 temperatures | 0.7 min | 0.5 min |
| sampler_offset | one sampler between two taps, bisected strobe | 3 corners x 20 samples | 0.08 min | 0.25 min |
| calibration | shaper and line, 16 TOA edges, one CAL1 and CAL2 pair | 3 corners, and fast at -20 C | 16 min | 5 min |
| macro | whole circuit, 16 periods | 3 corners | 18 to 19 min | 8 min |
| wakeup | whole circuit, PD released at two phases | slow | 18 min | 8 min |
| powerdown | whole circuit in power-down | fast | 1.8 min | 2 min |

The calibration, macro and wake-up benches are two to three times their budget. About 40 s of
each run is spent expanding the kit's continuous models for 5,000 devices, and each run holds
about 4.5 GB, so `signoff run` takes as many benches at once as the memory allows (four on a
24 GB machine). A whole run then takes about 45 minutes of wall time, more than the 30 minutes
that CI aims at.

## Files

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; toa_line and hipstrobe are the levels above the leaf blocks |
| rtl/, synth/, scripts/ | run control in SystemVerilog, its Yosys script and the netlister to kit-cell SPICE |
| benches/ | ngspice benches and the Python that turns their records into figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
| tests/ | tests of the measurement code and the netlister, with their inputs in tests/cases/ |
