# Design notes

Each entry is a failure met while building the first cut: what failed, why, and what we changed.
Figures name the bench and corner that showed them.

## Sampler

- **A plain StrongARM stalls on moving inputs.** The taps swing rail to rail while the sampler
  evaluates. The input device that started the decision turned off and left its internal node
  floating, so the outputs stalled near 1.1 to 1.3 V. The offset moved by 17 to 45 ps with the
  time at which Q was read, and the parity skew was about 0.6 bin (slice bench, tt). We moved
  to a two-stage dynamic comparator. An NMOS integrator with falling nodes and a PMOS integrator
  with rising nodes are joined by PMOS pull-ups driven from the falling nodes. These nodes only
  move one way, so an input that reverses cannot undo a head start.
- **A clocked latch foot decided marginal samples by the old Q.** The latch began to pull both
  outputs down before the integrators had decided, and the load of the set-reset latch, which
  depends on the old Q, then settled marginal inputs. A 200 mV input at 1.4 V common mode
  resolved wrongly, and the dynamic hysteresis was 5 to 10 ps. The integrator outputs now
  switch the latch foot themselves. Hysteresis dropped to 1.4 ps at tt and about 2.5 ps at ss,
  -20 C.
- **Parity skew of 24 ps.** The PMOS path started late behind the inverted clock. We skewed that
  inverter, moved the NMOS tail one fast inverter later, widened the PMOS tail (2.52 um) and
  pair (0.64 um), and shrank the NMOS tail to minimum.
- **Q read too early.** At 0.4 ns after the strobe Q had not settled in the slice bench. Q is now
  read after the strobe has fallen, which also checks that the latch holds through its reset.

- **Longer PMOS against leakage broke the parity balance.** Moving the PMOS that are off at
  rest (CLKD inverter, PMOS tail, cross-coupling and set-reset pull-ups) from L = 0.15 to
  0.18 um raised the parity skew at ss, 1.62 V, 27 and 85 C from -0.05 and -0.12 to 0.22 and
  0.23 bin (slice bench, schematic). With only the cross-coupling and set-reset pull-ups moved
  it was 0.19 to 0.25 bin at slow. We kept L = 0.15 um, and the idle power at each corner is
  stated instead.

- **Crowbar at the strobe's fall.** Both integrator tails kept conducting into their precharge
  for 370 to 590 ps after the local CLK fell, because the tails hang on the late phases CLKD and
  CLKE while the precharge hung on CLK and CLKB: about 62 fJ a sampler. A CLK foot under the NMOS
  tail and a CLKD head over the FP and FN precharge now break before make. A CLKE foot under the
  G-node precharge limits the PMOS side's overlap to CLKE's rise. The strobe's fall went from
  1648 to 1212 fJ a slice at tt (slice bench, extracted).
- **A CLKB head on the PMOS tail slowed the odd samplers.** A 2.52 um PMOS head on CLKB, the
  strict break before make on the PMOS side, loaded CLKB and slowed both integrators: Q was set
  only 1.34 ns after the strobe at slow, and with a lighter CLKE pull-down the parity skew read
  0.309 bin at tt and -0.724 at slow (parity bench, extracted). It also added 180 fJ to the
  strobe's rise. We dropped the head and kept the CLKE foot.
- **Longer FP and FN wiring shifted the parity.** The first arrangement of the new columns
  lengthened FP and FN to 5.4 fF, and the skew moved from 0.076 to 0.251 bin at tt. MUN and MUP
  now sit next to the precharge devices.
- **Lighter phases moved the parity.** One device at a time in the extracted netlist, parity
  bench at tt: halving the CLK foot made the even samplers 14 ps slower (-0.25 bin), halving MDP
  gave about -0.09 bin, and halving MCN was neutral but added 32 ps of latency to both parities
  and moved the skew to -0.54 bin at slow with a lighter MFN. MFN at 1.26 um alone brought slow
  from 0.160 to -0.081 bin, and we kept that.

## TOA slice layout

- **First drawing loaded taps and samplers far too much.** NMOS on the left and PMOS on the
  right, with one met1 track a net across a 55 um row, put about 10 fF on each tap (97.7 ps at
  tt against 42.2 on the schematic) and 14 to 16 fF on OUTN and OUTP, with 6.6 fF between
  them, so the samplers did not decide within the bench's strobe. The slice is now drawn in
  rows of gate-sharing NMOS and PMOS columns with a short channel between them, tap strips in
  the device halves and met3 tap columns.
- **Drawn taps too slow with the first-cut inverters.** Even compact, a tap reaches four
  device halves across two rows and carries about 6.5 fF of wiring, against the 1.5 fF
  estimate, so the taps took 72 ps at tt. The tap inverters are now 1.68/2.52 um, for 53 ps
  at tt and 76 to 80 ps at slow (slice bench, extracted).
- **Bench timing assumed the schematic sampler.** The drawn sampler decides about 140 ps later
  than the schematic one, so at slow Q had not latched when the slice bench read it. The
  bench's strobe is now 1 ns wide, as the shaper gives, and Q is read after it.
- **Parity skew of the drawn sampler.** The extracted slice first showed -0.57 to -0.86 bin of
  parity skew, against under 0.1 on the schematic, because the drawn CLKB and CLKD wiring
  delayed the NMOS integrator that decides the even samplers.

- **Parity skew of the drawn sampler, first fixes.** The drawn FP and FN nodes carry about
  4 fF of wiring each, which slows the NMOS integrator, so the even samplers decided 36 ps late
  at tt. Driving the NMOS tail straight from CLK balanced the parities but doubled the offset
  sigma (0.07 to 0.16 bin at tt), because the tail then turns on while FP and FN are still
  precharging, and longer precharge devices did not help. The NMOS tail stays on CLKD, a fourth
  clock phase (CLKE) now starts the PMOS tail one inverter later, and the NMOS tail is at
  L = 0.18 um. The skew still falls by 0.1 to 0.3 bin from -20 to 85 C (parity bench,
  extracted), so slow at -20 C misses at 0.168 bin.
- **Power of the drawn slice.** The doubled taps and the fourth clock phase raised the energy
  of a hit with its two calibrations from 78 to 189 pJ at tt, and the power at 400 k hits/s to
  89.4 uW against 60 (macro bench). This is open.
- **Where a hit's energy goes.** A one-off bench on one drawn slice at tt, not kept, split it:
  an edge through the eight taps takes 251 fJ, while one strobe with no edge takes 1.20 pJ at
  its rise and 1.64 pJ at its fall, 2.84 pJ a slice, about 355 fJ a sampler. Over 18 slices and
  three strobes that is about 154 of the 189 pJ of a hit; the line's edges, out and back, are
  about 27 pJ. The samplers' clock phases and integrator nodes, not the line, set the power.
- **Stopping the line did not save energy.** With the line reset clamp (above) a run's edge no
  longer travels to the end of the line and back, but the clamp fights tap 7's PMOS until the
  slice's own taps have reset, 0.35 to 0.71 ns (slice bench, extracted), in every slice that the
  edge has passed. The hit's energy went from 189 to 194 pJ at tt and the idle power from 13.9 to
  16.4 uW with the first sizing of the gate that drives LRST (macro bench, tt), 15.2 uW with the
  final one (clean-clone sign-off), so the power row reads 92.8 uW. The shaper's idle energy is
  119 fJ a period against 116 (shaper bench, sign-off); the rest of the idle rise is not
  accounted for yet. The clamp stays for the simulation time and the quiet line after the
  strobe; a reset without the fight needs a gated tap, whose series device sits on the timed
  edge and must be made up for in the drawing.

- **Line reset clamp loaded tap 7.** The line now stops once it is sampled: each slice pulls its
  TOUT low on the line reset (LRST), so that all slices return to rest within eight taps instead
  of the reset edge chasing the launch edge down 144 taps. The clamp's three 0.84 um fingers and
  their wiring on TOUT first made tap 7 take 67.2 ps at tt against 57.2 for the other rising taps
  (a one-off per-tap run on the extracted slice, tt). With that 8-tap pattern the CAL1-to-CAL2
  taps and the swept-edge taps held different shares of slow taps, and the calibration row read
  1.06 codes at tt (calibration bench, tt) against 0.03 before. A third PMOS finger on tap 7
  (1.0 um, drawn beside the clamp with its gate on T6) makes up for the load: the taps now read
  47.8, 56.9, 48.8, 57.2, 48.8, 57.2, 51.9 and 57.2 ps at tt, tap 7 within 1 ps of the other
  rising taps at tt, slow and fast, and the slice's mean bin is back at 53.2 ps at tt (slice
  bench, extracted). T6 carries the finger's gate and its run to the buffer row, 3 ps on tap 6.

- **Taps that no run reaches.** The line of 144 taps was sized for the plan's 21 ps taps, while
  the drawn taps are 40 ps at the fastest, and CAL2, the longest run, reads 78 at ff, 1.98 V,
  -20 C. The other 60 taps and their samplers were strobed three times a hit, leaked, and were
  simulated in every whole-line run. The line now has twelve slices (96 taps): the longest run at
  the fastest crossing plus at least 15% (row line_length). The power at tt went from 92.8 to
  71.3 uW (macro bench, with the idle reference as before) and a whole-line run from 6 to 4.5 GB.
- **Strobes only for the slices that the edge has reached, dropped.** Each slice's first strobe
  buffer stage became a NAND with an enable that a latch took, at the strobe's rise, from an
  inverter on the TIN of the slice before, and a 0.84 um clear NMOS on every Q held the samplers
  at 0 between runs, so that a slice left unstrobed reads 0. Drawn, DRC clean and LVS matched, an
  unstrobed slice cost 19 fJ against 2489 fJ strobed (slice bench, tt, extracted). But the
  enable reached the slice 396 ps (tt) to 596 ps (slow) after the edge entered the slice before,
  through three inverters, 140 um of met3, the latch and its output, while the edge needs only
  eight taps (428 and 630 ps) to reach the slice, and the samplers decide about 360 ps after the
  strobe rises. An edge in the first taps of a slice was then left unstrobed or strobed late, so
  the change was not landed. An enable from two or three slices back, with a path well under
  eight taps, would keep the saving (about 15 of 36 slice strobes a hit at tt).
- **Where a hit's energy goes on the line of twelve slices.** The energy account (make energy,
  tt) puts 127 of the 134 pJ of a hit in the line and 7.2 pJ in the shaper. Of each run's 42 pJ
  in the line, about 23 pJ is the strobe of twelve slices and about 18 pJ comes in the 3 ns from
  LRST, the rest of the samplers' precharge and the clamps' fight with tap 7 in every slice that
  the edge passed before LRST. The edge runs on for the strobe's width, 1.8 ns at tt, so about
  three more slices fight than the code shows.

## Edge shaper

- **Transmission-gate enable latch missed a hit at lead 0.05 ns.** Its feedback switched on
  with the early clock phase and fought the input, which gave about 90 ps of setup. It is now a
  NAND set-reset latch, set by a launch while the latch clock is high and cleared by the line
  reset.
- **A PULSE at T + 3 ns made a partial LAUNCH pulse.** The master of the launch flop was cleared
  only through its clocked hold loop, so the slave opened before the clear arrived. The clear
  now acts on the master's inverted node.
- **No launch at all.** Gating the master's hold with the inverted launch clock raced the clock
  edge. It is gated with the launch clock itself, which also keeps that node still in idle
  periods.
- **Spine of about 250 ps and 141 fJ idle energy in the first cut.** A slow d2 edge fed the
  strobe gate, and too much switched every period. d2 is now one long-PMOS stage into a small
  NAND and three inverters. The 1 ns delay runs only on strobes, the STROBED clear is gated by
  the flag, the second-rise flop is cleared only in CAL periods, and the strobe-source merge
  gate doubles as the latch clock. Idle energy is 96 fJ a period at tt (shaper bench).
- **Enable latch time constant at slow.** At ss, 1.62 V, -20 C the latch's balance point sits
  near threshold, and its time constant is about 186 ps, so the 0.42 ns d2 is about two time
  constants there, not the ten of the plan. A hit within about 0.1 ps of the balance point
  (16 ps after T) gets a strobe at least 50 ps late. It was full-swing in every run that we
  made. This is still open.

- **CAL1 strobe cut short.** The strobe gate followed the strobe source's level, which
  CALCLK's second rise ended 0.78 ns after strobe 1, so the CAL1 strobe was 443 ps wide at slow.
  The gate now holds itself until the line reset clears the enable.
- **Line reset released before the mode change.** The release was a fixed delay after the CLK
  fall, and a PULSE held across CAL2 to TOA launched the line at ff, 1.98 V, -20 C. The reset is
  now held until MODE_SET from run control shows the new mode.
- **Second-rise flop hold margin.** The flop's master closed one stage after the launch clock
  while LAUNCH rose two stages after it, 26 ps of margin at ff, 1.98 V, -20 C. Two long-channel
  inverters on its input give at least 165 ps.
- **Launch legs 6 ps apart at tt.** The CALCLK leg drove the inner NMOS of the launch-clock
  NAND's stack. Each input now has one outer and one inner NMOS.
- **Three-stage CLK leg, dropped.** Its extra stage, compensated by load on pulse_gate, read
  +14.8 ps at slow and -7 ps at ff, 1.98 V, -20 C, and added 41 fJ of idle energy. The CLK leg
  is now a copy of the CALCLK leg's input gate with a dummy load (2.3 to 3.5 ps at the corners,
  22 ps at ss, 1.62 V, 85 C).
- **Faster enable latches, dropped.** Cross-coupled inverters with a direct set (tau 228 ps at
  slow, runts), a clocked comparator of launched against ARM (stalls on moving inputs), one
  against a fixed reference (tau 172 ps, 50 fJ more idle energy, enable after strobe_timed) and
  the same with a weak tail (tau 176 ps, one runt). At ss, 1.62 V, -20 C every balance point
  found sits near threshold. Threshold filters behind the set-reset latch removed the runts,
  but d2 is still two time constants there.
- **A runt at the balance point after a load on the line reset.** The first sizing of the gate
  that makes LRST (0.84 um inputs on line_reset and STROBED) left a 0.84 V runt strobe at the
  bracketing hit 10 fs from the enable latch's balance point (enable_latch bench, slow). With
  min-size inputs the same bench found none (tau 151 ps, d2 2.6 time constants). Whether a hit
  that close to balance gives a runt depends on where the search lands while d2 is under three
  time constants, so the runt row is met only as long as the latch stays that slow by chance;
  the latch itself must get faster (enable_settling).

- **LRST under evaluating samplers.** LRST came two stages after line_reset while the strobe
  falls about nine stages later, so it rose 292 ps before the last slice's sampler clock fell (shaper
  bench, tt) and the line reset under samplers still evaluating. LRST now also needs STROBE low:
  +308 ps at tt, +503 ps at slow and +217 ps at fast (row lrst_after_strobe).
- **Shaper bench loads.** The bench carried 80 fF of strobe spine for 18 slices, while each
  extracted slice carries 15.2 fF of STROBE wire and 9.7 fF of LRST. With 12 slices the spine
  sees about 260 fF and LRST 140 fF, and the strobe offset reads 625 ps at tt against 563.
- **d2 of ten time constants, dropped.** Eight inverters with 0.35 um channels after the long-PMOS
  d2 stage gave 10.35 latch time constants at slow with no runt, and passed the 0.78 ns CAL latch
  clock (enable_latch bench in a copy, with CLK starting low so that the 1.5 ns d2 does not hold
  the line reset past its early PULSE). They add 521 ps of strobe offset at ff, 1.98 V, -20 C,
  about 13 taps where the line's 15% margin leaves 5, and about 80 fJ a period of idle energy at
  tt (shaper bench). The line would have to grow by two slices, so d2 stays at 394 ps (2.7 time
  constants at slow).

## Power header

- **Header leakage.** pfet_01v8 at L = 0.15 um leaks about 44 nA/um at ff, 85 C, against 0.14 at
  L = 0.18 and under 0.001 at L = 0.25. The header devices are L = 0.25 um, and every PMOS on
  VDD that is off in power-down has L of 0.18 um or more.
- **VDDV sensing without a reference.** A skewed inverter on VDD cannot trip close to VDD,
  because its PMOS turns off above VDD - |Vtp|, which is about 0.98 V at ss, -20 C. It trips at
  0.91 V (slow) to 1.24 V (fast). A 2.5 to 3.7 ns delay after the trip lets the first stage
  close most of the rest of the gap before the large stages turn on.
- **In-rush of the first cut.** Stages 2 and 3 switched on about 0.5 V short of VDD and drew 9 to
  12 mA. A longer delay and weak gate pull-downs (5 ns and 1.5 ns ramps) lowered it.
- **VDDV did not collapse.** With a 1 um bleed, VDDV still sat at 0.68 V 200 ns after PD rose.
  The bleed is now 3 um wide. CLAMP rising together with PD made a 0.5 mA spike through the
  bleed and the header, so CLAMP now waits for the last header stage to turn off.

- **In-rush of 12.9 mA at fast.** Stage 1 was sized for READY within 20 ns at slow, and its
  current grew 2.6 times from slow to fast (header bench). Stage 1 is now a current mirror from
  a long-NMOS reference, so VDDV charges at a near-constant current, with a kick that takes its
  gate to about VDD/2 at release. A detector near VDD enables stage 2 and gives READY. The
  in-rush is 1.96 to 4.61 mA from slow to ff, 1.98 V, -20 C (header bench).
- **Mirror in triode.** A 1:46 mirror from a 4 um reference left stage 1's gate at 0.32 V at
  fast, and the in-rush was 7.9 mA. The mirror is now 1:11.5, with the reference sized for
  about 4.6 mA at ff, 1.98 V, -20 C.
- **No current that tracks the corners.** No NMOS or PMOS current spreads less than about 2.3
  to 1 between ss, 1.62 V and ff, 1.98 V, so a stage 1 that stays under 5 mA at the fastest
  corner gives about 2 mA at slow. READY at slow grew from 16 to 26.6 ns in the whole circuit,
  and the wake-up row keeps 12 ns of margin.
- **Start kick overshoot.** A 2 um kick stack that let go at 0.4 VDD overshot to 8.8 mA at ff,
  -20 C. A 0.5 um stack that lets go at VDD/2 does not.
- **Stage 2 turn-on bump.** A 2 ns gate ramp on stage 2 drew 4.9 mA at ff, -20 C. It now ramps
  over 5 ns.
- **Less decoupling for a faster wake-up.** Cutting VDDV decoupling to 20.5 pF raised the droop
  at a strobe to 84 mV at slow (whole circuit), so it stays at 30 pF.

## Run control

- **Tie cell pin left open.** Yosys' hilomap left the LO pin of conb_1 unconnected in the SPICE
  netlist. The netlister now ties constant inputs to the rails, and no tie cell is used.

- **An overflow hit locked run control.** The target latches opened on CLK and advance, with
  advance made from live STROBED and THERM_LAST. THERM_LAST rises about 0.7 ns after STROBED,
  since its sampler must decide first, so a pulse of advance loaded CAL1 into the targets while
  the mode stayed TOA. MODE_SET then stayed low, and the line reset and STROBED were held until
  RST_N: in the whole macro at tt a hit at a lead of 8 ns left every later period reading every
  tap. Only the clock gate's own latch, which closes at the CLK fall, takes advance now. Two
  latches gated by the encoder clock hold the old mode for the comparator, and MODE_SET is the
  inverse of advance while CLK is high, where the shaper holds the line reset anyway. The
  run_control bench with THERM_LAST 0.7, 2 and 8 ns after STROBED gives 12 errors with the old
  logic and none with the new at tt, slow and fast.
- **abc took a low-power isolation cell.** With the new logic abc mapped a buffer onto
  lpflow_isobufsrc_1, which the netlister does not expect. The Yosys script now keeps abc off
  the lpflow cells.

## Calibration

- **First attempt at slow misses by 0.011 code.** At ss, 1.62 V, -20 C the swept bin was
  62.47 ps, so the strobe spacing of 1562.5 ps was 25.01 bins, and CAL2 - CAL1 read 24
  (calibration bench, first cut). The difference of two quantised codes lands one short when
  the true ratio sits just above an integer, so any systematic error decides the row at some
  strobe phases.
- **The swept bin was a least-squares fit of 16 integer codes on a 130 ps grid.** Its error
  was about 1% (63.57 ps from a finer sweep at slow against 62.47). The calibration bench now
  bisects, at each end of the window, the hit lead at which one sampler flips, and takes the bin
  from the two boundaries. The bracket is under 3 ps at each end, so the bin is known to
  about 0.1%.
- **Systematic error of the first cut.** The phase sweep (cal_phase bench with the bisected
  bin, tt) put CAL1 at 35.954 and CAL2 at 72.420 codes, 0.35 code short of 1562.5 ps over the
  bin, so about a third of the strobe phases would have failed the row at tt.
- **Codes read before the drawn samplers had settled.** At slow the TOA strobe crosses half
  supply 1.33 ns after T, and the drawn samplers take most of a nanosecond more, so a read at
  T + 1.8 ns returned the latches' operating-point states (139 taps passed at every lead). The
  calibration benches now read at T + 3 ns.
- **Late search too narrow at slow.** The sampler that the late opening run leaves unpassed
  flipped more than 1.1 bins later at slow, since parity skew stretches alternate bins and the
  TOA strobe of a late hit leaves about 20 ps late there. The search now starts from 1.6 bins.
- **No operating point at ff, 1.98 V, -20 C.** Gmin and source stepping both failed on the
  shaper and line there, with or without the direct iteration, and ngspice fell back to a
  transient operating point that had not finished after 12 minutes. The CAL-pair bench now
  starts from rest with no operating point (uic): the line in its rest pattern, the latches
  cleared, every other node at 0 V and the shaper held in reset for 0.25 ns. It reads 39 codes
  there in 3.6 CPU minutes.
- **A CAL code inside the simulation's error.** After the gate that drives LRST went to min size,
  the clean-clone sign-off read CAL1 = 36 and CAL2 = 64 at tt against 35 and 64 before, with
  the strobes at the same times, and the row read 1.10 codes. One CAL pair of the cal_pair deck
  at tt, 27 C, read 35 and 64 with ngspice's own steps and 36 and 65 with steps of at most 5 ps:
  the simulated edge position over 36 taps is uncertain by at least 13 ps (0.25 code), mostly
  common to both codes but not always, and more than the systematic
  error that the phase sweep measures at tt (+0.032 code). The bench's single strobe phase then
  lands on either side of a code by chance. With steps of at most 20 or 10 ps the same pair read
  35 and 64. The pair's run took 179 s with ngspice's own steps, 208 s at 20 ps, 290 s at 10 ps
  and 477 s at 5 ps (spans of the run folders, one thread each). Whether 5 ps has converged is
  not known. Open.
- **ngspice's own steps run the line about 1% slow.** One TOA transient of the calibration
  fixture at tt (lead 1.95 ns, one thread, the sign-off's options) put the edge's crossing at
  tap 71 3.483 ns after tap 7 with ngspice's own steps (458 time points, 76 CPU seconds),
  3.461 with `reltol=3e-4` (702, 113 s), 3.456 with steps of at most 10 ps (955, 141 s), 3.453
  with `reltol=1e-4` (1,107, 145 s), 3.450 with 5 ps (1,855, 212 s) and 3.448 with 2 ps
  (4,557, 481 s), and passed 57 taps against 58 with every finer setting. `trtol=7` put it at
  3.618 ns and Gear integration at 3.500, and `newtrunc` changed nothing. The error is mostly
  common to the bin and the CAL codes, which is why the row holds at slow and fast, but the
  sign-off's budget has no room for the factor of two that `reltol=1e-4` costs on every
  whole-line run.
- **TOA strobe moved with the hit.** In the calibration records the TOA strobe of a hit at a
  lead of 0.10 ns left 6 to 13 ps later than that of a hit at 1.95 ns (tt, shaper with the
  mode-set release). The late end of the window is then read with a late strobe, which bends
  the transfer curve there. The bench prints the spread (toa_strobe_spread_ps).

- **Bisection at both ends cost 14 whole-line runs a corner.** The calibration bench was 51
  of the 141 CPU minutes of the first clean-clone sign-off (three corners). It now bisects only
  the late end of the window, where the TOA strobe of a late hit leaves later and the code curve
  bends, and times the early end: samplers at the same place of their slices (k the same modulo
  8) have the same margin a, and sampler k steps at the hit lead L with L + s(L) = tau_k + a, so the
  early end's step follows from the CAL2 run's crossings of the two taps and from one TOA run's
  strobe time. The early run must pass the predicted sampler and not two beyond it, or the
  bench fails. Nine runs instead of fourteen: 10.2 CPU minutes at tt against 15.1 (GNU time
  around `signoff sim`, two whole-line runs on the machine at once). `make calibration-bisect`
  keeps the bench that bisects both ends.
- **The bin bisected at both ends mixed places in the slice.** Its two samplers sat at
  different places of their slices (tt 57 and 23, places 1 and 7; slow 46 and 24, places 6 and
  0; fast 67 and 22, places 3 and 6: the clean-clone records), whose margins differ by the parity
  skew and by tap 7's clamp and third finger, and that difference spread over the 22 to 45 codes
  between them. At slow sampler 46 stepped at 1985.7 ps where the timed bench's tap delays put
  it 16 ps later, so the bisected bin (80.08 ps) was 1.2% short of the timed one (81.06 ps,
  samplers 24 and 40, both at place 0). The timed bin reads 53.83 ps at tt (53.69 bisected) and
  41.28 ps at fast (41.20). The calibration row then reads 1.02 codes at tt (CAL2 - CAL1 = 28
  against 29.02, still missed), 0.28 at slow and 0.15 at fast (`signoff sim` of the calibration
  bench at each corner).
- **Long steps moved the late strobe at slow.** With steps of up to 180 ps in the quiet
  stretches the TOA strobe of a hit about 0.2 ns before T left 4 to 8 ps later at slow than
  with 50 ps steps, and sampler 24 stepped at 204.9 ps against 221.3 ps, since the time-step
  control let the enable latch's slow regeneration take long steps. The calibration bench keeps
  steps of at most 50 ps.

- **The swept bin was not from a swept edge at the early end.** The early end was timed from one
  transient's tap crossings and checked against one run to within a code. Both ends are now
  bisected on samplers at the same place of their slices. The early end's step is predicted from
  the early opening run's tap crossings and strobe against the late end, then bracketed by two
  runs; where the prediction misses (3 ps at slow in a first run, against a 2.6 ps bracket), the
  search steps away from it by one bracket, then two, four and so on, instead of a whole bin.
- **The CAL codes moved with the time step.** The sign-off's default reltol runs the line about
  1% slow. The calibration bench now sets reltol = 1e-4 inside its deck, so only it pays. With
  reltol and the maximum step both halved no CAL code moves at tt, slow or fast, and 1562.5 ps
  over the bin moves by 0.015, 0.006 and 0.029 code (convergence run on commit eab9abc; on
  598a4a3, with the late end searched from a prediction, by 0.025, 0.005 and 0.028 code,
  doc/calibration_convergence.md). A change of
  reltol between `stop` and `resume` inside one transient is not applied by ngspice, so the
  tighter setting holds for whole runs.
- **Two runs meant to be compared had simulated different cells.** A run at tt read CAL1 = 36
  and a later tight run 35, on a sampler edited in between. The convergence script now refuses a
  pair whose netlists differ.
- **A record line lost a field.** The hit lead was unset in the CAL runs, so their lines lacked
  it and signoff voided the run. It is now set to 0 before the first run.

## Benches

- **Wake-up phase moved.** With the drawn slice, READY came 31.3 ns after PD, 6.1 ns after a
  CLK rise, outside the worst phase that the wakeup bench checks, and the bench refused the
  run. Its CLK now starts 4.6 ns later, which puts READY 1.7 ns after a CLK rise, and the
  wake-up is 92.3 ns at slow.
- **Netlist expansion dominates short runs.** One shaper-and-line transient of 6.5 ns took about
  160 s at tt. Of that, 38 s was subcircuit and parameter expansion, 12 s parsing and 55 s the
  operating point (about 1,800 iterations with failed dynamic gmin stepping). The calibration
  bench now changes its sources with alter instead of alterparam and reset, which expand the
  netlist again. All runs use KLU and `itl1=400 gminsteps=20`, which brought the operating point
  to 329 iterations and 11 s.
- **Time steps longer than a tap.** With a 0.25 ns output step ngspice's error control took
  steps of 45 to 100 ps while an edge ran down the line, so the simulated taps came out at 43
  to 58 ps, varying from slice to slice and run to run. The macro bench then read calibration
  codes that moved by up to 4 taps between hits and missed the function row (2.86 LSB at tt).
  With `trtol=1` the taps read 42.4 to 42.5 ps, within 0.3 ps of a run with a 10 ps maximum step,
  at about half its time points. Every simulation now runs with `trtol=1`.
- **Runs killed for memory.** One ngspice run of the macro or of the shaper and line holds
  about 4.5 GB, since the kit's continuous models expand a model for every device. Eight runs
  in parallel exceeded the 24 GB of the machine and the kernel killed four of them. The
  sign-off now runs as many benches at once as the available memory holds at 5.5 GB each.
- **Calibration runs armed too late.** The shaper releases the line reset up to 1 ns after
  the CLK fall in CAL periods, so that a PULSE held through the CAL2-to-TOA change launches
  nothing. The calibration bench let CLK fall only 0.875 ns before CALCLK's first rise, so
  that rise arrived while the reset was held. CLK now falls 5.5 ns before T.
- **Vectors live in one plot.** A value taken from the first transient was gone in the third,
  and the source it set kept its old waveform, so every later code read 119 taps. Values that
  must outlive a run are kept in `set` variables.
- **Edges read from a resampled grid.** The macro bench first took PULSE edges from its 0.25 ns
  grid, which put a 50 ps lead at 139 ps. Edges now come from the simulator's own time points.
- **ngspice control parsing.** `>` and `<` in a condition can be read as redirection, so the
  benches use `gt` and `lt`. `$name.txt` takes `name.txt` as the variable, so file names use
  `{$name}`.
- **Operating points of the whole line.** Direct Newton iteration never converges on the
  operating point of the shaper and line: 400 iterations fail before gmin stepping finds it in
  about 250 more. The calibration benches skip the direct iteration (`option noopiter`), which
  halves the operating point (tt, 13 s against 6 s). An `.ic` on the 144 latch outputs made it
  far worse (more than 6 CPU minutes in gmin stepping), so the calibration benches set none and
  check instead that every run took a full strobe. The whole-macro benches skip the operating
  point altogether and start from power-down (`uic`), with VDDV and the latches at 0 V and the
  header's VDD-side nodes at their power-down levels.
- **Device bypass.** ngspice's bypass of devices whose terminal voltages have not moved cut the
  slice bench from 159 to 136 CPU seconds at tt and moved its bins by at most 0.008 ps, so
  every simulation now runs with `bypass=1`.
- **Where a whole-line run spends its time.** One calibration transient of 9 ns at tt: 33 s of
  subcircuit and parameter expansion and 11 s of parsing, once a run; then 246 iterations and
  6 s for the operating point and 1,835 iterations over 461 time points (91 rejected) and 45 s
  for the transient, 30 s of it loading the devices (ngspice's own statistics, one-off runs of
  this transient). Options changed little: `abstol=1e-9` 1,814 iterations, `vntol=1e-4` 1,755,
  a 0.5 ns maximum step 1,730, and without device bypass the load took 55 s against 35 s. Gear
  integration took 457 points against 348 and `reltol=0.002` moved the taps by about 1.5 ps
  each, so both were dropped. In the macro bench the line reset chased each run's edge down all
  144 taps, so every run stayed active for about 17 ns; with the line reset clamp the macro at
  tt took 16.4 CPU minutes against 25.2, and a 1 ns maximum step in its quiet stretches took it
  to 11.8 (GNU time around `signoff sim`, tt). The longer step moved the idle power by 0.5 uW
  (16.4 against 16.0 uW), no code, and the TOA error by under 0.001 LSB.
- **Sign-off over its CPU budget.** The clean-clone sign-offs took 124 and 141 CPU minutes
  against 90. Besides the calibration bench (above): the macro bench lost its idle period
  between hits A and B, whose pulse 3 ns after T the shaper bench already holds at every corner
  (3,808 time points at tt against 3,987, same figures to 0.1 uW and 0.001 LSB). The pulse held
  across hit A's CAL2-to-TOA change now falls 2.5 ns after the CLK fall instead of 3.5 ns, so
  that hit B's energy window, from 9 ns before its CLK rise, holds no other pulse edge; when
  the line reset is released after that fall was not measured in the macro bench. The wake-up
  and power-down benches take steps of up to 1 ns where nothing moves (power-down at fast 86
  CPU seconds, 0.0094 uA against 0.0093; wake-up at slow 310 CPU seconds, 92.3 ns as before);
  the sampler-offset search stops at 0.7 ps (ten halvings, not thirteen) and the parity search
  at 0.7 and 0.6 ps (ten and nine, not twelve and eleven). Runs: `signoff sim` of each bench
  at the named corner, GNU time. The next clean-clone `.ci/run` took 111 CPU minutes, still
  over: the macro bench took 44.5 of them (15.4 minutes at tt against 11.8 alone, as three
  whole-line runs at once slow each other) and the calibration bench 26.8; a second run of the
  same benches took 103 (macro 36.9). Open.
- **Runs killed for memory, again.** Five whole-line runs at once on 23 GB made the kernel kill
  two of them. Parallel runs stay limited by memory, at most four whole-line runs.
- **Sign-off past CI's two hours.** The clean-clone `.ci/run` on b6c25d0 took 128 minutes, over
  CI's 7,200 s, with the benches of 54d6fea, whose run took 113. The faults took 60 of them:
  signoff splits the run's jobs among the three planted faults, one job each at four (the
  command lines in its fault logs), and the drawn slice's fault, judged on the dnl row, reran
  model_dnl's nine runs one after another, about 6.6 minutes each on average. Of one model_dnl
  run at tt on one thread, the line deck took 356 CPU seconds: 80 for the line run (6 of them its
  operating point, 511 time points) and 50 to 75 for each of the four others, whose edges pass
  fewer taps but whose 96 samplers strobe and whose line resets as in the line run (ngspice's
  own statistics and timestamps). Time-step settings were tried on that deck and dropped:
  `trtol=3` or `7` cut the line run's time points by about a third but moved its taps by up to
  8 ps (2.3 to 2.5 ps rms) and the line's length by 160 ps; a maximum step of 100 or 200 ps saved
  13 to 15% and moved slice clocks by up to 4.5 ps; a stop at 7.5 ns instead of 9 ns left the
  2-ns hit's thermometer at 39 taps against 58. The fault is now judged on the row dnl_slow, the
  dnl row's limit on its first two runs at slow, the fewest that signoff takes, where the fault
  read 1.007 and 0.984 LSB in that sign-off; those runs are the dnl row's own (seeds 1 and 2).
  The clean-clone `.ci/run` on adf2171 then took 69 minutes and 237 CPU minutes, its faults 10
  minutes. The CPU budget stays open (signoff_cpu).
- **Idle reference right after a hit.** The macro bench took its idle period straight after the
  last hit's CAL2, whose period still holds the mode change, the line reset's release and the
  recharge of VDDV (861 fJ at tt against 227 fJ two periods later). The bench now ends in two
  idle periods and takes the second, and the energy account does the same.
- **Wake-up phase moved again.** The line of twelve slices has less to charge, so READY came
  28.8 ns after PD at slow instead of 31.6, 24 ns after a CLK rise, and the clean-clone sign-off's
  wakeup bench refused the run. CLK now starts 2.7 ns earlier, which puts READY 1.9 ns after a
  CLK rise, and the wake-up is 89.6 ns at slow (`signoff sim`).
- **Calibration bench's late end bisected from a whole bin.** The late end of the window was
  halved from a bracket of 1.6 bins, five or six whole-line runs a corner of about 1.3 CPU
  minutes each. Every opening run (CAL1, CAL2 and the late and early openings) now also bounds
  the sampler margin, the time from the crossing of a sampler's two taps to its slice's strobe
  at which it flips: the first unpassed sampler from below, the last passed one from above,
  each for its own parity. The late search starts at the middle of the target parity's bounds
  and steps out by one, two and four brackets where it misses, as the early search does. The
  prediction missed by under 1 ps at tt, about 10 ps at slow and about 4 ps at fast, and the
  bench took 8, 10 and 10 whole-line runs against 11, 12 and 11, with the same CAL codes and
  rows of 0.060, 0.137 and 0.036 codes (brackets 0.050, 0.051, 0.050; `signoff sim`
  calibration at each corner, three at once, 681, 703 and 932 CPU seconds by GNU time). Bounds
  taken across both parities had put the slow prediction 17 ps off, since the late target there
  is the seventh sampler of its slice.
- **Slice bench's energy transient in the sign-off.** The slice bench's second transient, a
  strobe with no edge for the strobe's energy, fed no row and took about 40% of the bench in
  both configurations (tt at three temperatures: 65 CPU seconds without it against 105 with
  it, the same bins and reset times). It moved, with the edge's energy, to
  benches/slice_energy.sp, which `make energy` runs.
- **The CAL codes' systematic error on the line of twelve slices.** The phase sweep (cal_phase
  at tt, slow and fast against the clean-clone sign-off's calibration runs, doc/calibration_phase.md)
  finds the CAL strobes 1562.5 ps about 1.1 to 2.0% fewer taps apart than the swept edge's bin
  gives, -0.32, -0.39 and -0.38 code, almost none of it in the strobes' spacing. At slow a quarter of the
  strobe phases would read CAL2 - CAL1 = 18 against 19.14 and miss the calibration row. The
  line is uniform up to the strobes (53.6 ps a tap, every slice's strobe 238 ps after STROBE,
  the edge 29.15 taps further at CAL2's strobe than at CAL1's: one CAL1 and one CAL2 transient
  at tt with every tap recorded), so the 0.53 tap is in how the boundary samplers decide in the
  two runs or in how the sweep's shift moves the strobes. The TOA strobe's later start for late
  hits moves the error the other way. Cause not found yet; open (calibration_phase).
- **Model offsets from the schematic sampler.** The first cut of the model took each parity's
  sampler offset from short runs of the schematic sampler between schematic taps, as the
  sampler_offset bench runs it: -108.5 ps for the even samplers and -124.0 ps for the odd ones at tt
  (clock rise less the crossing of its two taps at the flip). In the line of drawn slices the
  samplers read an edge that crosses about 290 to 315 ps after their slice's clock (one CAL1 run at tt
  with its taps and clocks recorded: the clock of slice 3 rose at 4.734 ns and sampler 34, whose taps
  cross at about 5.02 ns, read passed), so the model would have read 3 to 4 codes more than the
  transistors. The drawn sampler's wiring and the strobe buffer's load account for the difference.
  The model now takes each parity's offset from its own line runs, as the middle of the bounds that
  the CAL pair's and the two TOA hits' thermometers put on it, and only the spread about it from the
  schematic sampler copies under mismatch.
- **Parity offsets of the model from four runs.** Each parity first took its own offset, the middle of
  the bounds that the CAL pair's and the two TOA hits' thermometers put on it. Each run bounds only one
  parity from each side, so the bounds stayed 50 to 120 ps wide at slow, the two parities' offsets came
  out 66 ps apart where the drawn slice's parity skew is under 0.1 bin, and the model read a DNL that
  alternated by about 1 LSB (1.21 LSB in one of two samples at slow, `signoff sim` model_dnl). Both
  parities now share one offset, bounded by every sampler of the four runs (8 to 40 ps wide), and each
  sampler's parity shows in its own threshold. The same records then gave 0.52 and 0.31 LSB at slow.
  Because every sampler takes one offset, the model leaves out the drawn samplers' own offsets, which
  widen alternate codes, so its DNL and dnl_stretch figures at tt and slow are low.
- **Encoder too deep for half a period at slow.** The first encoder counts each bubble-corrected
  thermometer with a ripple of 96 additions and forms TOA_PS's operands with two constant products
  and a saturation compare, all between the CAL2 fall and the first divider fall. The flow (slow
  corner, 5% derate) puts that path's arrival at 36.0 ns against 13.8 ns required, -22.41 ns of
  slack, and the count alone ends at about 17 ns; the same logic costs 38 pJ of the encoder's 79 pJ
  a hit. Not mended yet (logic_setup, encoder_power in signoff/pending).
- **run control's netlist from OpenROAD's write_cdl.** write_cdl wrote the same 20 kit-cell instances,
  but with lower-case ports in alphabetical order, no VDDV or VSS port and the flops' constant-1 input
  on an undriven net, and it has no option for any of these. scripts/spice_netlist.py stays.
