# Energy account

The energy bench (benches/energy.sp, `make energy`) runs the macro's blocks as cells/hipstrobe.spice
wires them, with a zero-volt ammeter in each block's branch of VDDV, from power-down through one
hit at a lead of 1.0 ns, its CAL1 and CAL2 periods and two idle periods. A block's energy in a
period is its branch's charge from the CLK fall before T to the fall after it, times the supply.
The idle figure is the second idle period, two periods after the last hit, and a hit's energy is
its three periods less three idle periods. The header's share is the supply's charge less the
four branches, so it also holds the recharge of the VDDV decoupling. benches/energy.py turns the
record into figures.

Runs: `signoff sim signoff/hipstrobe.toml energy --corner C` on the drawn slice's extraction,
tt on commit "Sampler breaks before make at the strobe's fall", slow and fast on commit "Wake-up
bench: CLK moved so that READY lands at the worst phase again", whose cells are the same.

| block | idle a period, tt / slow / fast | a hit with its calibrations, tt / slow / fast |
|---|---|---|
| line (12 slices) | 50 fJ / 39 fJ / 1568 fJ | 127.0 pJ / 99.0 pJ / 161.8 pJ |
| edge shaper | 118 fJ / 90 fJ / 229 fJ | 7.2 pJ / 5.7 pJ / 8.9 pJ |
| run control | 31 fJ / 24 fJ / 43 fJ | 0.7 pJ / 0.5 pJ / 0.9 pJ |
| power header | 27 fJ / 15 fJ / 2 fJ | -0.4 pJ / -0.4 pJ / 0.2 pJ |
| encoder's input load | 0 fJ / 0 fJ / 0 fJ | -0.1 pJ / -0.1 pJ / -0.1 pJ |
| all | 9.1 uW / 6.7 uW / 73.7 uW | 134 pJ / 105 pJ / 172 pJ |

At 400 k hits/s the account gives 62.8 uW / 48.5 uW / 142.4 uW (tt / slow / fast). The macro bench, whose idle period
ends nearer the end of its run and whose hit energy starts 9 ns before the hit's CLK rise, reads
63.9 uW at tt in the sign-off.

The line's energy in each run, split at LAUNCH, the strobe's rise and fall, and LRST (the edge
runs on while the strobe is high, so its cost after the strobe's rise is in the strobe window):

| line event, a run | tt: TOA / CAL1 / CAL2 | slow | fast |
|---|---|---|---|
| edge, from LAUNCH to the strobe's rise | 0.77 / 0.64 / 1.63 pJ | 0.47 / 0.39 / 0.92 pJ | 1.27 / 1.02 / 2.70 pJ |
| strobe while high and at its fall up to LRST, a slice | 1918 / 1791 / 1880 fJ | 1516 / 1400 / 1465 fJ | 2421 / 2351 / 2371 fJ |
| of it, from the strobe's fall to LRST, a slice | 361 / 360 / 359 fJ | 284 / 282 / 283 fJ | 484 / 473 / 452 fJ |
| 3 ns from LRST: the samplers' precharge and the clamps' fight | 17.70 / 18.45 / 20.12 pJ | 14.15 / 14.06 / 15.82 pJ | 21.97 / 25.00 / 24.72 pJ |
| strobe width | 1.93 / 2.30 / 1.94 ns | 3.31 / 3.30 / 3.32 ns | 1.28 / 2.28 / 1.29 ns |

## What it shows

- The line takes about 95% of a hit's energy at every corner. Its strobe reaches all twelve
  slices three times a hit, about 1.9 pJ a slice at tt, whatever the run's length.
- About 18 pJ a run comes in the 3 ns from LRST: the rest of the samplers' precharge after the
  strobe's fall, and in every slice that the edge passed the fight of the LRST clamp against
  tap 7 until the slice's own taps have reset. The edge runs on for the strobe's width (1.8 ns
  at tt) before LRST, so more slices fight than the code shows.
- The idle at tt is 9.1 uW: the edge shaper 118 fJ a period (its CLK leg, d1, d2 and the line
  reset, every period), the line's leakage 50 fJ, run control 31 fJ and the header 27 fJ. At
  fast the line's leakage at 85 C is 1.6 pJ a period.
- Not in the account: the encoder, which is not built yet (its input load is); the CLK, CALCLK
  and PULSE drivers of the bench.
