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
| drawn slice with the line reset clamp, extracted | tt | 53.77 ps | 35.758 | 64.847 | +0.032 code | 1562.89 ps | -15.0 ps | `CORNERS="tt slow fast" make calibration-phase` |
| drawn slice with the line reset clamp, extracted | slow | 80.27 ps | 31.993 | 51.830 | +0.371 code | 1561.59 ps | 4.1 ps | the same |
| drawn slice with the line reset clamp, extracted | fast | 41.20 ps | 39.251 | 77.137 | -0.036 code | 1563.86 ps | -0.4 ps | the same |
| line of twelve drawn slices, swept bin from samplers at one place of their slices, extracted | tt | 53.99 ps | 35.356 | 63.980 | -0.317 code | 1562.78 ps | -7.0 ps | `signoff sim` cal_phase at tt against the calibration run of the clean-clone sign-off on commit 598a4a3 |
| the same | slow | 81.65 ps | 31.900 | 50.651 | -0.386 code | 1560.33 ps | -5.0 ps | the same, at slow |
| the same | fast | 41.16 ps | 38.535 | 76.117 | -0.382 code | 1563.25 ps | -15.6 ps | the same, at fast |

In the first cut, a third of the strobe phases would have missed the row at tt. With the
strobe legs matched by construction the error fell below 0.02 code at tt, and the strobes
leave the shaper 1562.58 ps apart. The same records show the TOA strobe of a hit 0.10 ns
before T leaving 13 ps later than that of a hit 1.95 ns before T, which the calibration bench now
prints as toa_strobe_spread_ps.

On the drawn slice the error is under 0.04 code at tt and fast, but +0.371 code at slow, so at
slow about a third of the strobe phases would miss the row; the CI phase reads 0.47 code there
and passes. The strobe spacing contributes -0.011 code of it (benches/cal_phase.py's split), so
nearly all of it is in the bin that the swept edge sees against the taps between CAL1 and CAL2.
The TOA strobe of a hit at the late end of the window leaves 21.8 ps later than that of an early
hit at slow (calibration bench), because the enable latch resolves slowly near T there; over the
1.85 ns between the two ends of the search that stretches the swept bin by about 1.2 %, about
0.23 code. The rest, about 0.14 code, is not separated yet. The enable latch's time constant at
slow is the open cause (enable_settling in signoff/pending).

The tt runs and the slow calibration run were made with the first sizing of the gate that drives
LRST (0.84 um inputs), the slow cal_phase run and both fast runs with the final one (0.42 um).
That gate moves the end of the line reset, not the strobes' start, which sets these positions.

Not run yet: the sweep at the fast crossings (ff, 1.62 V, 85 C and ff, 1.98 V, -20 C). Each
corner costs about 30 CPU minutes (30 transients of the whole line).

## The line of twelve slices

The last three rows are the cal_phase bench at tt, slow and fast on the line of twelve drawn
slices (771, 637 and 773 CPU seconds by GNU time, four whole-line runs at once), each taken
against the swept bin of the clean-clone sign-off's calibration run at the same corner, whose
ends are now bisected on two samplers at one place of their slices. The script of `make
calibration-phase` was not used for them, since it would have run the calibration bench again.

The systematic error is -0.32, -0.39 and -0.38 code, nearly all of it in the part that benches/cal_phase.py puts to the line (line error
-0.322, -0.360 and -0.400 code; strobe spacing +0.005, -0.027 and +0.018 code): the CAL runs
place 1562.5 ps about 1.1% (tt) to 2.0% (slow) fewer taps apart than the swept edge's bin
gives. With 1562.5 ps over the swept bin at 28.94, 19.14 and 37.96 codes, CAL2 - CAL1 reads
28 or 29 at tt (-0.94 or +0.06 code), 18 or 19 at slow (-1.14 or -0.14 code) and 37 or 38 at
fast (-0.96 or +0.04 code), depending on where the CAL strobes fall against the taps. The
sign-off's runs read 29, 19 and 38. At slow the quarter of the phases that read 18 would miss
the row, and near each corner, where the bin's fraction moves with supply and temperature,
about a third of the conditions would.

The cause is not separated. What has been measured, outside the sign-off: one CAL1 and one CAL2
transient at tt with every tap and every slice's strobe recorded (the calibration fixture at
reltol = 1e-4, ngspice run by hand on the clean-clone sign-off's netlist). Up to the strobes the
line is uniform, 53.6 ps a tap in every slice, and every slice's strobe rises 238 ps after
STROBE in both runs. At the slices' strobes the edge stands at 29.50 taps in CAL1 and 58.65 in
CAL2, 29.15 taps apart for strobes 1562.55 ps apart, as the tap delay gives; after the strobe
the taps slow to about 55 to 57 ps in both runs. The phase sweep's positions, 35.36 and 63.98,
put the samplers' decisions 5.86 taps past the edge at the strobe in CAL1 and 5.33 in CAL2, so
the 0.53 tap between them is in how the boundary samplers (35 and 64) decide in the two runs,
or in how the sweep's shift moves the two strobes, not in the line's delay. The pair crossings
that the samplers compare alternate about 44 and 62 ps apart (each pair holds a rising and a
falling tap), which the samplers' clock phases balance (parity_skew row); at fast the two
boundary samplers sit at places 6 and 4, away from the slice's ends, and e is -0.38 there too.
Taken together with the sign-off's own margin bounds (the calibration bench's margin lines:
sampler 35's taps cross 321.6 ps after its slice's strobe in CAL1, sampler 64's 325.0 ps after
it in CAL2, both unpassed), the sweep's step shifts of 34.8 and 55.1 ps put the margin at which
sampler 35 (place 3) flips at about 287 ps after the strobe and sampler 64 (place 0) at about
270 ps, against about 293 ps for sampler 22 (place 6), which the calibration bench bisects.
If the shift moves the sampling instant one for one, the places of a slice decide up to about
20 ps (0.4 bin) apart, a differential nonlinearity of the line that the CAL codes carry at the
places where they step and that the swept bin, taken at one place, leaves out. The estimate
comes from bounds and shifts, not from a bisection of each place, which would settle it.
The TOA strobe of a late hit leaves 12.7 ps later at tt than that of an early hit, which
stretches the swept bin by about 0.4 ps (53.99 against the 53.6 of the taps) and moves e by
about +0.2 code, the other way. The item stays open in signoff/pending (calibration_phase).
