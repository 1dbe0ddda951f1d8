Design review
=============

The plan was reviewed twice before any circuit existed, the first cut once after it was
built, and the drawn macro once. The first two rounds worked cases through the plan by hand and ran no simulation. The findings below are kept in our own words, each with the
fix that the plan took and the bench or test that covers it. A cover marked *not built yet*
names a bench or block that does not exist yet; its case is then listed in signoff/pending.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A self-timed reset 1 ns after the strobe released the launch flop before CALCLK's second
       rise at the fastest corner, so CAL1 relaunched the line and CAL2 read all ones. A late
       PULSE did the same in TOA periods.
     - One launch a period. The launch flop is armed at the CLK fall and cleared by its own
       launch, and the line reset is held from after the strobe to the next CLK fall.
     - macro bench (second PULSE after the strobe, PULSE held high); calibration bench at the
       fast corner. The crossing run at ff, 1.98 V, -20 C is not built yet.
   * - R2
     - high
     - The strobe reaches the samplers later than the launch reaches the line, so TOA = 2 ns -
       lead clipped the start of the window and the offset was never calibrated.
     - TOA and CAL runs share the launch flop and the strobe path, so CAL1 measures the offset.
       TOA_PS = 1218.75 - (taps - CAL1) x 1562.5 / (CAL2 - CAL1).
     - macro bench hits at leads of 2.0 and 0.05 ns (toa_error_lsb); calibration bench
       (offset_error_ps). The logic bench is not built yet.
   * - R3
     - high
     - The wake-up sum stopped at the CLK rise that samples the first hit, while the code is
       registered only at the next CLK fall.
     - The row ends at the first registered TOA code. The synchroniser's first flop takes a
       CLK rise and its second the next fall.
     - wakeup bench, PD released at its worst phase and at one other.
   * - R4
     - high
     - Adjacent taps cross near 0.25 VDD for one parity and 0.75 VDD for the other. An
       NMOS-input sampler is below threshold at 0.25 VDD at ss, 1.62 V, -20 C and samples
       late on every other tap.
     - Complementary-input samplers, in strong inversion at both levels. Parity skew budget
       0.1 bin.
     - parity bench on the extracted slice, row parity_skew; sampler_offset bench at the worse
       parity. The model_dnl bench is not built yet.
   * - R5
     - high
     - Every register clocked at 40 MHz costs about 1.6 uW, so an ungated run control and an
       encoder that took THERM every period would blow the power row.
     - Run control gates every register that needs no clock in a period, and the encoder is
       clocked only in the three active periods of a hit.
     - macro bench (idle_uw, hit_energy_pj, power_uw); run_control bench (idle energy). The
       flow's power figure for the encoder is not built yet.
   * - R6
     - medium
     - VALID at the CLK fall that takes CAL2 left about 13 ns for encoding and an 18-by-8
       division.
     - The encoder divides sequentially after the codes are registered (see case 1 of the
       second round for the timing that now applies).
     - not built yet (encoder, flow setup slack, logic bench)
   * - R7
     - medium
     - An enable latch closing on the strobe edge itself could pass a runt or a late strobe for
       a hit at its balance point.
     - The latch closes on the selected strobe edge delayed by d1, and the strobe leaves at
       d1 + d2 with d2 of at least 10 latch time constants.
     - shaper bench (hit at lead 0.05 ns); enable_latch bench (hit bisected to the latch's
       balance point, then stepped by 1 ps), rows enable_runts and enable_settling
   * - R8
     - medium
     - THERM[127] alone flagged overflow, so an early hit gave a VALID word clamped to the
       window start.
     - OVERFLOW when TOA_PS would be negative or all taps passed.
     - not built yet (encoder, logic bench, model)
   * - R9
     - medium
     - A CAL run without its strobe left the previous thermometer in the latches, and a wrong
       word was flagged VALID.
     - STROBED for every run, THERM[0] high and the last tap low in both CAL codes, and
       CAL2 - CAL1 within limits.
     - macro bench voids a run whose calibration code is missing. The logic bench cases with
       CALCLK missing are not built yet.
   * - R10
     - medium
     - The CAL2 strobe needs 126 taps at the fastest corner, 2 taps short of margin in 128.
     - 144 taps in 18 slices, 8-bit codes.
     - calibration bench at the fast corner, and at ff, 1.98 V, -20 C (row calibration_cold).
   * - R11
     - medium
     - The CPU budget was nearly spent while swept-edge benches ran each edge through run
       control, and model_dnl reused 16 sampler offsets for 144 samplers.
     - Swept-edge benches drive the mode pins and run one short transient an edge. Every
       sampler gets its own offset.
     - calibration bench; run times in the README. model_dnl is not built yet.
   * - R12
     - low
     - A 2 uA header leakage caps the on-resistance near 12 ohm, which with a strobe's 1.5 pC
       needs about 30 pF on VDDV.
     - About 30 pF of VDDV decoupling, in-rush of 5 mA peak, READY within 20 ns at slow.
     - wakeup bench (inrush_ma, droop_mv); header bench.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - A sequential divider needs about 12 CLK falls, so the next hit, accepted 75 ns after the
       first, overwrites its operands or is lost. A combinational divider would ripple through
       the quiet window.
     - The encoder copies its operands when division starts, produces four quotient bits a CLK
       fall, stays clocked for three periods, and raises VALID 137.5 ns after the window closed.
     - not built yet (encoder and its logic bench with hits 75 ns apart)
   * - 2
     - high
     - The second synchroniser flop released the shaper after the CLK fall that arms the line,
       so the first window was lost and wake-up took 107.5 ns.
     - The shaper's reset comes from the first synchroniser flop, half a period before that
       fall.
     - wakeup bench, with READY placed just after a CLK rise
   * - 3
     - high
     - A PULSE just after T in an idle period launched the line with no strobe and no reset, so
       the next window read all taps passed.
     - The line reset is held in every period, strobed or not, from after the TOA strobe to the
       next CLK fall, and it blocks launches meanwhile.
     - macro bench (PULSE 3 ns after an idle T, then a hit at lead 2.0 ns); shaper bench
   * - 4
     - medium
     - At ff, 1.98 V, -20 C a tap of about 20 ps gives CAL2 - CAL1 above 75 codes, so VALID
       never rises, while the bin row has only a maximum and the fast runs sit at 85 C.
     - Project rows for the least tap delay (bin_floor) and for one CAL1, CAL2 pair at ff,
       1.98 V, -20 C (calibration_cold). The encoder's upper check moves to 85 codes.
     - slice and calibration benches; the encoder check is not built yet

Third round
-----------

The third round was held on the first cut as built: its netlists, benches, figures and some
waveforms, with some benches rerun. Each finding is covered by a bench that CI runs, or by a
make target whose results are written down.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - CAL2 - CAL1 is an integer, so the calibration row holds only while the systematic part
       of its error is near zero. At slow it read 24 against 25.01, and the swept bin came
       from a least-squares fit of 16 integer codes on a 130 ps grid.
     - The bin now comes from bisecting the hit lead at which one sampler flips near the late
       end of the window, and from the line's own tap delays for the sampler at the same place
       of its slice near the early end, so that both ends share one sampler margin. A phase sweep that delays both CALCLK falls measures e directly. With
       the strobe legs matched by construction (V5) e was 0.017 code at tt, against -0.35 on
       the first cut (schematic slice). On the drawn slice e is +0.032 code at tt, -0.036 at
       fast and +0.371 at slow, where the TOA strobe of a late hit leaves 21.8 ps late because
       the enable latch is slow (V2). Open at slow and at the fast crossings.
     - calibration bench (swept bin, error_codes at every corner); `make calibration-bisect`
       (both ends bisected); `make calibration-phase`
       (fractional CAL1 and CAL2 positions, systematic error in codes), results in
       doc/calibration_phase.md
   * - V2
     - high
     - The enable latch's time constant at ss, 1.62 V, -20 C was about 186 ps, so d2 was two
       time constants, not ten, and a hit at the latch's balance point could get a late or
       partial strobe.
     - Threshold filters behind the set-reset latch pass the enable only once one side
       leads by a threshold, which removed runts in every run made. Four faster latches were
       tried and dropped. d2 is still 2.0 time constants at slow (tau 195 ps), and a hit at
       the balance point can get a strobe up to 876 ps late. Open.
     - enable_latch bench at slow (hit bisected to the balance point, then stepped by 1 ps)
   * - V3
     - high
     - In-rush at wake-up was 12.9 mA at fast, and a chip's pixels leave power-down together.
     - Stage 1 is a current mirror from a long-NMOS reference with a start kick, and a
       detector near VDD enables the larger stages and gives READY. In-rush is 1.96 to 4.61 mA
       from slow to ff, 1.98 V, -20 C.
     - header bench, row inrush (at most 5 mA at every corner); planted fault with stage 1
       ten times wider
   * - V4
     - high
     - The sign-off took about 150 CPU minutes, two to three times its budget.
     - The macro bench has 12 periods instead of 16 and starts from power-down with no
       operating point, the wake-up bench runs one phase, the calibration bench bisects in 14
       short transients, a CAL-pair bench serves the cold row, the slice bench's bin takes one
       transient and the parity search has a bench of its own, and every simulation runs with
       device bypass. Each slice now clamps its TOUT on the line reset, so that a run's edge
       stops once sampled instead of travelling to the end of the line and back, and the macro
       bench steps up to 1 ns where nothing moves: the macro went from 25.2 to 11.8 CPU
       minutes a run at tt. The clean-clone `.ci/run` took 141 CPU minutes (GNU time), 50 of
       them in the calibration bench. The calibration bench now bisects only the late end and
       times the early end from the line's own delay (nine transients a corner, not fourteen),
       the macro bench has 11 periods, the wake-up and power-down benches take steps of up to
       1 ns where nothing moves, and the offset and parity searches stop at 0.7 ps: the
       clean-clone `.ci/run` on commit "Calibration bench: late end bisected, early end timed
       from the line's own delay" took 111 CPU minutes, 45 of them in the macro bench, and a
       second one of the same benches 103. Open.
     - CPU minutes of every bench in the README, from the sign-off's own logs
   * - V5
     - medium
     - The TOA strobe's CLK leg and the CAL strobes' CALCLK leg matched only at tt.
     - The CLK leg is a copy of the CALCLK leg's input gate with a dummy load, and the
       launch-clock and merge gates give each input one outer and one inner NMOS. The legs
       differ by 2.3 to 3.5 ps at tt, slow and fast, 22 ps at ss, 1.62 V, 85 C (under half of
       its 76 ps bin), and by a sigma of 8.1 ps under mismatch at tt.
     - shaper bench (leg_mismatch_ps); calibration bench (offset_error_ps)
   * - V6
     - medium
     - Sampler parity skew at sf and fs had never been run.
     - On the drawn slice the parity skew was first -0.57 to -0.86 bin at every corner, from
       the drawn wiring of the sampler's clock phases. A fourth clock phase now starts the
       PMOS tail, and the NMOS tail is at L = 0.18 um. The skew is within 0.1 bin at tt and
       fast at 27 C, 0.154 at tt, -20 C, 0.168 at slow (-20 C), and -0.272 at fs, 85 C. Open,
       as the project row parity_skew.
     - `make crossings` (slice bench at sf and fs, -20 and 85 C), doc/crossings.md
   * - V7
     - low
     - The macro's operating point converged only through the transient fallback, leaving
       the sampler latches where it landed.
     - The whole-circuit benches start from power-down with no operating point (uic),
       with the latches cleared and the header's VDD-side nodes at their power-down levels. The
       calibration benches check that every run took a full strobe and that only the code's
       edge may still be resolving when read.
     - macro, wakeup and powerdown benches
   * - V8
     - high
     - CALCLK's second rise ended the CAL1 strobe after 443 ps at slow.
     - The strobe gate holds itself until the line reset clears the enable, so no CALCLK
       edge ends a strobe. The narrowest strobe is 1.16 ns (TOA, ff, 1.98 V, -20 C).
     - shaper bench, row strobe_width (at least 1 ns in every mode)
   * - V9
     - high
     - The line reset's release raced the mode change, so a PULSE held across CAL2 to TOA
       launched the line at ff, 1.98 V, -20 C.
     - Run control latches, while CLK is high, the mode it is about to take and gives
       MODE_SET once both mode flops hold it. The shaper keeps the line reset until MODE_SET is
       high. No intermediate state of the CAL1-to-CAL2 change matches the target.
     - shaper bench with the mode pins early and late, row false_launch; macro bench with a
       PULSE held across CAL2 to TOA and one just after the CLK fall that ends a hit period
   * - V10
     - medium
     - The second-rise flop's hold margin against LAUNCH was 26 ps at ff, 1.98 V, -20 C.
     - The flop's input comes through two inverters with 0.6 um channels, so the margin
       is at least 165 ps (ff, 1.98 V, -20 C) and 229 ps under mismatch at tt.
     - shaper bench, row second_margin (at least 100 ps)
   * - V11
     - medium
     - No row held the absolute TOA, since the function rows take differences of two hits.
     - Project row toa_absolute on macro.toa_error_lsb, at most 1.5 LSB at every corner,
       with hits at leads of 2.0 and 0.05 ns.
     - macro bench
   * - V12
     - low
     - Idle power at ff, 1.98 V, 85 C was 88 uW, mostly leakage of the samplers' PMOS.
     - L = 0.18 um on the sampler PMOS that are off at rest raised the parity skew to 0.22
       to 0.25 bin at slow, so they stay at 0.15 um. The idle power at each corner is in the
       README.
     - macro bench (idle_uw at every corner, in the README)

Fourth round
------------

The fourth round was held on the drawn macro after the corners were closed: a clean-clone
sign-off, the netlists, benches and design notes, short block runs on the extracted slice, and
whole-macro runs of cases that CI did not hold. Each finding but W10, which corrects the
documents alone, is covered by a bench that CI runs, or by a make target whose results are
written down.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - high
     - An overflow hit (every tap passed before the strobe) locked the macro until RST_N.
       THERM_LAST rises only once its sampler has decided, about 0.7 ns after STROBED, and
       meanwhile the target latches, open while CLK was high, took CAL1 from the live
       STROBED. The mode stayed TOA, MODE_SET stayed low and the line reset was never
       released.
     - Run control takes its next mode only through the clock gate's own latch, which closes
       at the CLK fall. MODE_SET is the inverse of the gate's input while CLK is high, and in a
       period that moves the mode it rises once both mode pins show the successor of the mode
       held in two latches clocked by the gated clock.
     - run_control bench with THERM_LAST 0.7, 2 and 8 ns after STROBED and a hit after each
       overflow (row mode_sequence, every corner; the former logic gives 12 errors at tt);
       macro bench with an overflow hit 8.5 ns before T followed at once by a hit at lead
       0.05 ns (row overflow_recovery, every corner)
   * - W2
     - high
     - The power row read 92.8 uW at tt. Every strobe reached all 18 slices while the longest
       run at the fastest corner passes 78 taps.
     - The line has 12 slices (96 taps), the longest run at ff, 1.98 V, -20 C plus at least
       15%. The fixes of W3 and W4 below, and the idle reference taken two periods after
       the last hit (W5). Strobes for only the slices that the edge has reached were drawn
       and dropped, since their enable came too late (design notes). The row still misses at
       tt and stands in signoff/pending.
     - macro bench (row power, tt); cal_pair bench at ff, 1.98 V, -20 C (row line_length,
       CAL2 at most 83 taps); make energy (doc/energy.md)
   * - W3
     - high
     - Both integrator tails conducted into precharge at the strobe's fall, about 62 fJ a
       sampler.
     - A CLK foot under the NMOS tail and a CLKD head over its precharge break before make.
       A CLKE foot under the G-node precharge limits the PMOS side's overlap to CLKE's rise.
       The strobe's fall went from 1648 to 1212 fJ a slice at tt (slice bench, extracted).
     - slice bench (strobe_rise_fj, strobe_fall_fj); parity and sampler_offset benches
   * - W4
     - medium
     - LRST reached the taps before the strobe fell, so passed samplers fired their other
       side while the line reset under them.
     - LRST is line_reset and STROBED and STROBE low: it rises 308 ps (tt), 503 ps (slow)
       and 217 ps (fast) after the last slice's sampler clock has fallen.
     - shaper bench (row lrst_after_strobe); energy bench refuses a record where LRST rises
       before the strobe falls
   * - W5
     - medium
     - The idle period read 383 fJ (15.3 uW), 9 uW of it unaccounted, and followed the last
       hit's CAL2 directly.
     - An energy account of each block and event, with the idle period taken two periods
       after the last hit. The period that follows CAL2 still carries the mode change, the
       line reset's release and VDDV's recovery.
     - energy bench (make energy, doc/energy.md); macro bench takes its idle reference in
       the second of two idle periods
   * - W6
     - high
     - The calibration row's bin came from one transient's tap delays at the early end, not
       from a swept edge.
     - Both ends of the window are bisected, on samplers at the same place of their slices,
       and the bin is the difference of the two hit leads over the sampler difference.
     - calibration bench (row calibration, every corner; row calibration_bracket)
   * - W7
     - high
     - The CAL codes moved with the time step, and the row at tt was decided by it.
     - The calibration bench runs at reltol = 1e-4 with steps of at most 50 ps. Halving both
       moves no CAL code at tt, slow or fast, and moves 1562.5 ps over the bin by at most
       0.028 code (the bench with its late end searched from a prediction, commit 598a4a3).
     - make calibration-convergence (doc/calibration_convergence.md)
   * - W8
     - medium
     - A pending reason was false: ten enable-latch time constants of d2 add about 13 taps at
       the fastest corner, not a run past the line's end.
     - Reason corrected. A d2 of eight long-channel inverters reached 10.35 time constants at
       slow with no runt, but added 521 ps of strobe offset (13 taps) at ff, 1.98 V, -20 C,
       where the line's margin leaves 5, and 80 fJ of idle energy a period. It was dropped.
     - enable_latch bench (row enable_settling, pending)
   * - W9
     - medium
     - READY came 39.2 ns after PD at ff, 1.62 V, 85 C in the header bench, later than at
       slow.
     - None needed: the whole macro at ff, 1.62 V, 85 C wakes in 94.3 ns (READY 33.5 ns
       after PD), within the 100 ns of the wake-up row.
     - wakeup bench at that crossing, once (doc/crossings.md)
   * - W10
     - medium
     - Datasheet and README overstated the slow parity skew, the model's DNL, the VALID and
       OVERFLOW edges, TOA_CODE after wake-up and the power-down current.
     - Those claims narrowed or withdrawn.
     - documents alone
