Design review
=============

The plan was reviewed twice before any circuit existed. Both rounds worked cases through the
plan by hand and ran no simulation. The findings below are kept in our own words, each with the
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
     - slice bench (parity_skew_lsb); sampler_offset bench at the worse parity. The model_dnl
       bench is not built yet.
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
     - shaper bench (hit at lead 0.05 ns). A fine step of hits through the window end is not
       built yet.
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
