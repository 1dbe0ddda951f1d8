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

RESULTS_TABLE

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

BENCH_TABLE

## Files

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; toa_line and hipstrobe are the levels above the leaf blocks |
| rtl/, synth/, scripts/ | run control in SystemVerilog, its Yosys script and the netlister to kit-cell SPICE |
| benches/ | ngspice benches and the Python that turns their records into figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
| tests/ | tests of the measurement code and the netlister, with their inputs in tests/cases/ |
