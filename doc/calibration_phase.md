# Calibration phase sweep

CAL2 - CAL1 is an integer, while 1562.5 ps over the bin is not. The calibration row holds at
every strobe phase only while the systematic part of the difference is small: with a
systematic error of e codes, about a fraction e of the phases misses the row. We measure e
directly, outside CI, with `make calibration-phase`.

## Method

- The calibration bench gives the bin from the swept edge. At each end of the window it
  bisects the hit lead at which one sampler flips, and the bin is the distance between the two
  boundaries over the number of samplers between them.
- The cal_phase bench runs CAL1 and CAL2 with both CALCLK falls (and the second pulse) delayed
  by a shift, while the first rise that launches the line stays put. Seven halvings of 100 ps
  find the shift at which each code steps, so each run's fractional position is its code plus
  one, less the step's shift in bins.
- benches/cal_phase.py takes both records and prints the positions, e, the spacing of the two
  strobes as they leave the shaper, and the part of e that the line itself contributes.

## Results

| design | corner | bin | CAL1 | CAL2 | e | strobe spacing | offset error | run |
|---|---|---|---|---|---|---|---|---|
| first cut, schematic | tt | 42.44 ps | 35.954 | 72.420 | -0.351 code | not recorded | 2.3 ps | `signoff sim` calibration and cal_phase, tt, on the first cut's cells |
| matched strobe legs and MODE_SET release, schematic slice without wire loads | tt | 28.84 ps | 51.661 | 105.849 | +0.017 code | 1562.58 ps | -0.3 ps | `signoff sim` calibration and cal_phase, tt |

In the first cut, a third of the strobe phases would have missed the row at tt. With the
strobe legs matched by construction the error fell below 0.02 code at tt, and the strobes
leave the shaper 1562.58 ps apart. The same records show the TOA strobe of a hit at a lead of
0.10 ns leaving 13 ps later than that of a hit at 1.95 ns, which the calibration bench now
prints as toa_strobe_spread_ps.

Not run yet: the sweep on the drawn slice, at slow and fast, and at the fast crossings. Each
corner costs about 30 CPU minutes (30 transients of the whole line).
