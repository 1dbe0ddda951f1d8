# Crossings

The sign-off runs every row at tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C) and fast (ff, 1.98 V,
85 C). Slow is already the slow and cold crossing. Outside CI, `make crossings` runs each
block's shortest bench once at the other crossings of the ranges, with five fixed-seed mismatch
samples beside the nominal run. The figures below are the nominal ones unless the row says
otherwise.

| crossing | process, supply, temperature |
|---|---|
| fast, hot, low supply | ff, 1.62 V, 85 C |
| fast, cold, high supply | ff, 1.98 V, -20 C (the fastest taps) |
| skewed processes | sf and fs, 1.8 V, -20 and 85 C |

The macro has no kit resistor or capacitor. Passives against transistors therefore apply only
to the extracted wiring of the drawn slice, and `scripts/crossings.sh` defines ff with high
wiring capacitance and ss with low wiring capacitance for it. Those two were not run.

## Results

| bench (figure) | ff, 1.62 V, 85 C | ff, 1.98 V, -20 C | limit or budget |
|---|---|---|---|
| parity (bin, extracted) | 54.5 ps | 40.1 ps | 100 ps, at least 19 ps |
| parity (parity skew, extracted) | -0.019 bin | 0.068 bin | 0.1 bin (project row) |
| parity (parity skew, sigma of 5 mismatch samples) | 0.21 bin | 0.18 bin | |
| sampler_offset (sigma of 5 samples) | 0.107 bin | 0.080 bin | 0.3 bin |
| shaper (narrowest strobe) | 1.95 ns | 1.16 ns | 1 ns |
| shaper (second-rise flop margin) | 267 ps | 165 ps | 100 ps |
| shaper (launches without a hit) | 0 | 0 | 0 |
| shaper (leg mismatch) | 4.1 ps | -3.5 ps | half a bin |
| header (in-rush) | 1.82 mA | 4.67 mA | 5 mA |
| header (READY after PD falls) | 39.2 ns | 17.8 ns | 20 ns budget |
| header (power-down current) | 0.23 uA | 0.001 uA | 5 uA |
| enable_latch (runts) | 0 | 0 | 0 |
| enable_latch (d2 in latch time constants) | 8.2 | 8.1 | 10 |
| enable_latch (latest full strobe past its normal time) | 128 ps | 111 ps | |

At the skewed processes the same target ran until it was stopped for the sign-off. What it
finished:

| bench (figure) | sf, -20 C | sf, 85 C | fs, -20 C | limit or budget |
|---|---|---|---|---|
| sampler_offset (sigma of 5 samples) | 0.085 bin | 0.088 bin | 0.106 bin | 0.3 bin |
| shaper (narrowest strobe) | 1.79 ns | 1.78 ns | 1.88 ns | 1 ns |
| shaper (second-rise flop margin) | 233 ps | 251 ps | 224 ps | 100 ps |
| shaper (launches without a hit) | 0 | 0 | 0 | 0 |
| header (in-rush) | 3.21 mA | not finished | 3.17 mA | 5 mA |
| enable_latch (runts) | 0 | not finished | not finished | 0 |
| enable_latch (d2 in latch time constants) | 6.2 | not finished | not finished | 10 |

The parity skew of the extracted slice at the skewed processes came from the parity search on
the slice (parity bench, nominal):

| process | -20 C | 85 C |
|---|---|---|
| sf | 0.157 bin | 0.077 bin |
| fs | -0.031 bin | -0.272 bin |

The line reset clamp of the drawn slice came after the runs above. Its slice bench ran once at
each crossing (`SAMPLES=0 CORNERS="sf_cold sf_hot fs_cold fs_hot fast_hot_low fast_cold_high"
scripts/crossings.sh build/crossings_reset slice`, extracted, nominal); the benches above were
not run again on it:

| crossing | bin | line reset to the slice at rest | limit |
|---|---|---|---|
| ff, 1.62 V, 85 C | 54.4 ps | 482 ps | 1000 ps (project row line_reset) |
| ff, 1.98 V, -20 C | 40.0 ps | 348 ps | 1000 ps |
| sf, 1.8 V, -20 C | 55.2 ps | 478 ps | 1000 ps |
| sf, 1.8 V, 85 C | 53.7 ps | 473 ps | 1000 ps |
| fs, 1.8 V, -20 C | 52.4 ps | 474 ps | 1000 ps |
| fs, 1.8 V, 85 C | 53.9 ps | 506 ps | 1000 ps |

The slice and parity benches ran again at each crossing on the slice whose samplers break before
make at the strobe's fall (`SAMPLES=0 JOBS=2 CORNERS="sf_cold sf_hot fs_cold fs_hot fast_hot_low
fast_cold_high" scripts/crossings.sh build/xing slice parity` on commit "Pending, design review
(fourth round), design notes and crossings for the lean line", extracted, nominal):

| crossing | bin | line reset to the slice at rest | strobe energy a slice | parity skew |
|---|---|---|---|---|
| ff, 1.62 V, 85 C | 54.8 ps | 480 ps | 2026 fJ | -0.029 bin |
| ff, 1.98 V, -20 C | 40.3 ps | 349 ps | 2975 fJ | 0.085 bin |
| sf, 1.8 V, -20 C | 55.5 ps | 474 ps | 2396 fJ | 0.242 bin, missed |
| sf, 1.8 V, 85 C | 54.0 ps | 469 ps | 2488 fJ | 0.087 bin |
| fs, 1.8 V, -20 C | 52.7 ps | 472 ps | 2442 fJ | -0.006 bin |
| fs, 1.8 V, 85 C | 54.3 ps | 502 ps | 2550 fJ | -0.305 bin, missed |

The whole macro's wake-up ran once at ff, 1.62 V, 85 C, on the line of twelve slices with the
cells of commit "Line of twelve slices (96 taps)" (`signoff sim` of the wakeup bench with a
configuration that adds that corner, nominal, PD released so that READY lands 1.7 ns after a
CLK rise, the worst phase). READY came 33.5 ns after PD and the first code was registered
94.3 ns after PD, within the 100 ns of the wake-up row, so the header's reference was left as
it is. The in-rush was 1.77 mA.

## What missed and what was not run

- The parity skew misses its 0.1 bin at sf, -20 C (0.242 bin) and at fs, 85 C (-0.305 bin) on
  the current slice, a little more than on the slice before (0.157 and -0.272). It holds at tt
  and fast; at slow the parity bench's 1-ns strobe ends before the drawn samplers decide, so
  the sign-off's slow figure is not the slice's. The misses at these crossings stand in signoff/pending
  (parity_crossings).
- The enable latch's d2 is about eight time constants at both ff crossings and two at slow,
  against ten. It stands in signoff/pending with the row enable_settling.
- READY comes 39.2 ns after PD at ff, 1.62 V, 85 C in the header bench, over the plan's 20 ns
  budget, because the header's reference current falls when hot. In the whole macro there it
  is 33.5 ns, and the wake-up is 94.3 ns against 100.
- In some mismatch samples at the ff crossings the enable_latch bench found no balance point
  and printed no figure for that sample.
- Not run at the crossings: every bench but the parity search at fs, 85 C, the runs marked not
  finished above, the wiring crossings and the whole-circuit benches. The calibration at the ff
  crossings belongs to `make calibration-phase`, which was not run there either.
