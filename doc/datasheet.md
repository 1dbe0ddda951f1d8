# hipstrobe datasheet

hipstrobe is a per-pixel time-to-digital converter macro for a timing-detector readout chip on
SKY130. The discriminator's rising edge (PULSE) launches a line of 96 untuned inverters, and the
next rising edge of the 40 MHz clock (CLK) samples it with 96 complementary-input StrongARM
flip-flops, one a tap. The number of taps passed is the hit's lead on the clock edge. After every
hit two calibration runs launch the line from CALCLK and sample it at two strobes 1.5625 ns apart,
so the difference of their codes sets the bin in situ and the first code gives the
launch-to-strobe offset. The encoder turns the three thermometers into codes and a calibrated
time in picoseconds. A staged PMOS header gates the macro's supply in power-down.

The line is built of twelve drawn eight-tap slices, and every bench that holds the line
simulates their extraction (capacitance only). Run control is simulated as the kit cells'
transistors. The encoder is simulated as its RTL through ngspice's d_cosim in the whole-circuit
benches, and its timing, routing and energy come from the kit's OpenROAD flow.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, always on |
| PULSE | input | discriminator output; its first rising edge in a TOA period is the hit |
| CLK | input | 40 MHz; its rising edge T ends the TOA window (T - 2 ns to T) |
| CALCLK | input | two pulses of 0.78125 ns a period, rising at T - 3.125 ns and T - 1.5625 ns |
| PD | input | power-down, high active; gates VDDV off and loses all state |
| RST_N | input | reset, low active |
| TOA_CODE[7:0] | output | 96 minus the taps passed, so it rises with edge time |
| CAL1_CODE[7:0], CAL2_CODE[7:0] | output | taps passed in the two calibration runs |
| TOA_PS[11:0] | output | round(1218.75 - (taps - CAL1) x 1562.5 / (CAL2 - CAL1)), the edge time after T - 2 ns, clamped at 0 |
| VALID | output | the word is calibrated: both CAL runs strobed, each CAL thermometer with its first tap passed and its last not, CAL2 - CAL1 from 15 to 85 |
| OVERFLOW | output | the hit came before the window: every tap passed, or TOA_PS below zero by more than two bins |

## Pin timing

A hit at T takes three periods. Its word appears 137.5 ns after T, at the CLK fall that ends the
divider's third period, and VALID or OVERFLOW rises with it. The word is held until the next
word completes, and VALID and OVERFLOW fall at the next CLK fall on which the encoder is clocked,
so each word gives one rising edge, except that overflow words in consecutive periods hold
OVERFLOW high across both, and a word whose CAL pair fails VALID's checks comes with neither. A
hit can be taken again 75 ns after a measured hit and 25 ns after an overflow hit. Hits during
the two calibration periods are not measured.

```
time (ns)      T-25      T-12.5        T   T+12.5      T+25    T+37.5      T+50    T+62.5 ... T+137.5
CLK            ‾‾‾‾|_______________|‾‾‾‾‾‾‾‾|_________|‾‾‾‾‾‾‾‾|_________|‾‾‾‾‾‾‾‾|____ ... ____
period                  TOA              |       CAL1        |       CAL2        | divider x3
PULSE          ___________________/‾\____ (rises in T-2 .. T)
CALCLK         two pulses every period; CAL1 strobes at the first fall, CAL2 at the second
encoder takes                       TOA at T+12.5     CAL1 at T+37.5     CAL2 at T+62.5
word, VALID                                                                           ↑ T+137.5
```

| event | time |
|---|---|
| CLK fall: mode latched, line reset released, ARM set | T - 12.5 ns |
| CALCLK rises (launch in CAL periods) | T - 3.125 ns |
| CALCLK falls (strobe 1, CAL1) | T - 2.34375 ns |
| TOA window | T - 2 ns to T |
| CALCLK falls again (strobe 2, CAL2) | T - 0.78125 ns |
| TOA strobe, only after a launch | T + d1 + d2 (about 1.1 ns at tt to the slices' clocks) |
| line reset, held to the next CLK fall | strobe + 1 ns |
| the encoder takes the period's thermometer | T + 12.5 ns |
| word, with VALID or OVERFLOW as above | T + 137.5 ns |

After PD falls the header turns on stage by stage and READY rises; the reset synchroniser's
first flop takes the next CLK rise and its second the next fall, and the encoder registers the
first TOA code at the CLK fall after its strobe, and TOA_CODE shows it with its word 125 ns later.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| CLK | 40 MHz, edges of 80 ps through 500 ohm in the benches |
| CALCLK | as in Ports, edges of 80 ps through 500 ohm |
| hit rate for the power figure | 400 k hits/s, each with its two calibrations |

## Results

Every figure below is from the whole `signoff run` of a clean-clone `.ci/run` (empty HOME, ../shared beside the clone, CI=true) on commit 3cdd819 ("Logic flow script through the kit's OpenROAD flow at slow and fast, the encoder's power row and the goal on the power with the encoder; pending rows for the flow's setup slack and the encoder's energy"). Its specification check passed 28 of 32 rows; power, enable_settling, logic_setup, encoder_power and the goal power_with_encoder_uw (94.7 uW) missed and stand in signoff/pending. That run's tests failed on one test file whose inputs were not committed; the next commit mended the test alone (221 tests pass in a clean clone). The row dnl_slow, added since, is from the clean-clone `.ci/run` on commit adf2171 ("Sign-off: the drawn slice's planted fault judged on a row dnl_slow ..."), whose specification check passed 29 of 33 rows and whose values.csv gives every other cell of the table unchanged. The table is written by scripts/datasheet_table.py from those runs' values.csv, with the words that the script gives to the cells that their bench is known to misstate (marked "see below" where the reason is under "What was not run, and what is not met"); each cell is the worst of the corner's runs (temperatures and mismatch samples), and the margin is that of the worst corner, in the row's unit. "extracted" means that the bench held the drawn slice's extraction (capacitance only), "schematic" that every block was simulated from its schematic with junction areas and estimated wire loads, "model" the real-number model with its parameters from the same run's transistor simulations.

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

## Curves

The plots are drawn by scripts/datasheet_plots.py (`make datasheet-plots`) from the records of
the sign-off run named above and from `make energy` at tt.

![Transfer curve](transfer.png)

The transfer curve gives TOA_CODE and TOA_PS against the edge time after T - 2 ns at each corner,
from the model_dnl bench's first mismatch sample (model, with the line's threshold times from the
extracted slices), with the macro bench's three hits on transistors as markers.

![DNL and INL](dnl_inl.png)

DNL and INL by code, from the same 20,000 seeded hits a corner. Like the dnl cells, the DNL
at tt and slow is low (see below). INL is the mean error of TOA_PS
against the edge time in each code, after calibration, in bins of the corner's mean bin.

![Wake-up](wakeup.png)

![Power by block](power.png)

The power by block at 400 k hits/s and tt is each block's idle power plus the hit rate times its
energy for a hit with its two calibrations (energy bench, `make energy`), with the encoder's share
from the flow's gate-level simulation of one hit.

![Drawn slice](toa_slice.png)

## What was not run, and what is not met

These rows and parts stand in signoff/pending, each with its reason and its best figure:

- power: the transistor figure misses 60 uW at tt after three recorded attempts, and the encoder's share from the flow (encoder_power) misses its budget of 10 pJ a hit by about eight times, so the whole figure (the goal power_with_encoder_uw) is about 95 uW.
- enable_settling: d2 is 2.7 time constants of the enable latch at slow against 10.
- logic_setup: the flow's first run leaves -22.41 ns of setup slack at slow; the failing path has not been analysed.
- parity_crossings and calibration_phase: the parity skew at sf and fs crossings, and the CAL codes' systematic error seen by the phase sweep, both outside the sign-off's corners.
- output_clamps: the outputs' NMOS clamps in power-down are not in the transistor netlist, since the encoder runs as RTL.
- signoff_cpu: the sign-off's CPU time against the budget of 180 CPU minutes with faults.

Cells of the table marked "see below":

- parity_skew: the parity skew holds at tt and fast. It misses at slow, where the parity bench's
  1-ns strobe ends before the drawn samplers decide, so the sign-off's slow figure is not the
  slice's.
- dnl, dnl_stretch and dnl_slow: because every sampler takes one offset, the model leaves out
  the drawn samplers' own offsets, which widen alternate codes, so its DNL, dnl_stretch and
  dnl_slow figures at tt and slow are low.

Not run for this datasheet: the crossings, the calibration convergence and the phase sweep on the
present benches (their last results are in doc/crossings.md, doc/calibration_convergence.md and
doc/calibration_phase.md), long mismatch runs of the model beyond the sign-off's three samples a
corner, and any transistor-level simulation of the encoder. The model's sampler offsets share one
value for both parities, bounded by the thermometers of the bench's own CAL pair and two TOA hits,
with each sampler's own seeded draw from the spread of two schematic sampler copies under mismatch
(see dnl and dnl_stretch above).
