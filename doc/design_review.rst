=========================
Design review of the lane
=========================

1. Findings
===========

The plan of the lane was reviewed before design work, and again later by reading the plan against
the specification. The findings are listed in the table below with the fix taken and the test or run
that covers each. A row marked pending stands on the pending list in ``signoff/pending`` with its
reason and attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A window of 256 word clocks reads 0.39 % a count, so two codes 1.55 % apart can tie and
       the search keeps a code 1.19 % off.
     - high
     - The deser brings out its divide-by-5 state in Johnson code (div2..div0), and the count is
       five times the word clocks plus the change of state, 1280 counts a window.
     - Logic bench case cal_sweep_one_step (625 MHz across a 1.6 % step in 0.05 % steps with
       random window phase, every pick within 1 %, every count exact), and the calibration_error
       row at every corner (the transistor frequency at the code the logic picks on the model).
   * - DR2
     - A DAC range above 625 MHz ends the search on code 0 without counting it, so no flag is
       raised.
     - high
     - A sixth window counts code 0, and cal_timeout is raised when the end code reads outside
       1 % of 1280.
     - Logic bench cases range_misses_low, range_misses_high, between_codes_0_and_1,
       end_code_31_low_passes and end_code_0_high_passes, and the logic_dac_miss_timeout row.
   * - DR3
     - A time-out in TRACK drops a lane that tracks well, and a silent input passes as lock.
     - high
     - Time-outs on CAL and ACQ only. Lock needs a low disagreement rate and enough transitions.
     - Logic bench cases silence_after_cal, input_stopped_in_track, track_never_holds and
       track_100us.
   * - DR4
     - A pulse current that flows only on transitions moves the ring's average tail current, so
       the lock window leaves 625 MHz.
     - high
     - pulse_gen steers a constant current between the tails of two ring stages, and a pulse
       swaps the two tails exactly (section 3, L3).
     - The model bench measures the lock edges in both modes on each side of the inj_en-low
       frequency at the calibrated code, and the rows ring_shift_narrow, ring_shift_wide and
       mode_shift hold the shifts under 0.3 %.
   * - DR5
     - Equal injection into the four tails cancels at 1.25 GHz.
     - high
     - injp drives the tail of stage 3 and injn the tail of stage 1, two stages apart and so in
       antiphase. Of the four such choices this pair puts the centre clock nearest the middle of
       the eye (p0 at 0.38 UI after the data crossing, against 0.13, 0.63 and 0.88 UI).
     - The same bench prints the centre clock's place in the eye at zero detuning
       (centre_phase_ui).
   * - DR6
     - One DAC code in the drift loop eats the narrow range on PRBS7.
     - medium
     - ring_dac has two trim bits of a quarter LSB, moved only by the drift loop.
     - The rows drift_slips_prbs7 and drift_slips_prbs31 (1e6 bits each in TRACK with ripple and
       a 1 % ramp, model), and the logic bench cases drift_steps_trim_then_code and
       drift_steps_on_sparse_flags.
   * - DR7
     - The clock path's absolute delay slows 1.4 to 1.7 times at ss and moves the sampling point.
     - high
     - The edge detector's delay and the first clock-buffer stage are replica ring cells on the
       DAC current.
     - The model bench prints clock_latency_ui at every corner, and the row clock_centre holds it
       to 0.05 UI of the eye centre, met at every corner with the clock path of design note 28.
       The model takes the measured latency.
   * - DR8
     - The resistor spread moves the termination to 84..117 ohm and the CTLE output common mode
       out of range.
     - medium
     - The CTLE tail comes from a V/R replica in res_high_po. The termination is budgeted at
       84..117 ohm.
     - The lane bench prints termination_ohm and ctle_common_mode_v at every corner.
   * - DR9
     - The lane bench repeated the model bench and doubled the CI time.
     - medium
     - The lane bench takes its code from the logic on the word-level model with five ring probes,
       and simulates only those probes, the front end's operating point, the lane and the short
       runs that give the model its parameters. It sets its own time limit (90 minutes).
     - In the sign-off of the clean-clone CI run of commit 1f88329 the lane bench took 17.1, 15.6
       and 24.2 CPU-minutes at tt, ss and ff and the model bench 20.5, 21.5 and 20.0, twice its
       earlier time since each lock search starts at its limit and each PRBS7 trial keeps four
       start phases (cpu_seconds.txt of each run folder, on eight cores shared with two other
       runs), and the datasheet (section 13) gives every bench's time.
   * - DR10
     - A balanced ring starts only from solver error, about 60 ns into the run.
     - medium
     - The ring has a start-up device released by rstb.
     - The lane bench prints start_ns at every corner: 0.94, 1.18 and 0.69 ns at tt, ss and ff in
       the sign-off run of commit cb7e267 (extracted block), against 10 ns. The lane then compared
       270, 280 and 280 bits, which the prbs7_bits row holds at 254 or more.

2. Second review
================

The cases below came from a second reading of the plan. Each is listed with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - A lane in TRACK collects at most 48 flags in 1024 words before loss of lock fires, so the
       drift loop, which needs 64, never steps.
     - high
     - Loss of lock in TRACK is 16 flagged words in 64. The drift loop steps trim as soon as
       early minus late over a 4096-word block reaches 2 in either direction (design notes 19
       and 20).
     - Logic bench cases drift_steps_trim_then_code (data rate rising 100 ppm/us steps trim,
       then the code) and drift_steps_on_sparse_flags.
   * - R2.2
     - PRBS7 holds words with a single transition, so a rule of two transitions in every word
       fails every 64-word window.
     - high
     - The logic description counts transitions over the whole 64-word window, at least 128.
     - Logic bench cases lock_prbs7 and lock_prbs31.
   * - R2.3
     - A word that changes on the wclk edge that captures it mixes two words in the logic.
     - high
     - The deser loads word, early and late on the ring edge at which wclk falls. The logic
       samples on the rising edge, half a word later.
     - The lane bench samples the word at the rising edge of wclk, and the logic samples word,
       early, late, div and sack on that edge. The flow's SDC launches them from wclk's falling
       edge with the lane's measured delays (lane_delays bench at tt, ss and ff, design note 36),
       and the flow rows are met.
   * - R2.4
     - The PRBS7 row at every corner could pass on the schematic ring, although wiring can move
       the DAC code by more than the reserve.
     - high
     - The ring, DAC and pulse generator are drawn (layout/ilo.py), and their extracted view, with
       Magic's capacitance, stands in for the schematics in every bench, the code search and the
       lane. The drawn ring did move out of the DAC: its phase wiring, about 25 fF against the 10 fF
       estimated, left ss short of 625 MHz at the top code, and the ring tail, the pulse generator's
       step and the DAC's last diode were resized until the block alone keeps two codes or more to
       spare at every corner (design note 34).
     - The row range_spare_codes of signoff/tuslockrx_ilo.toml (bench ilo, the block alone,
       extracted), and dac_spare_codes and prbs7_errors of signoff/tuslockrx.toml, run on the
       extracted block at every corner.
   * - R2.5
     - A swept-frequency transient overstates the lock range, because the phase slips some time
       after the limit is crossed.
     - high
     - The lock edges are found by bisection over fixed offsets. An offset counts as locked only
       when the phase settles without a slip.
     - The model bench's lock_narrow_pct and lock_wide_pct.
   * - R2.6
     - A count window pairs the word count and div from different instants, and a Johnson count
       of five states has one step in which two bits change.
     - medium
     - The two-bit step (110 to 000) is stated in the lane's port table. The window edges come
       from one strobe synchronised to the ring clock in deser, with div latched on that edge
       and presented with sack at the next load edge (section 5, R3.5).
     - Logic bench cases strobe_ring_phases and window_on_div_wrap, and the strobe_count row.

3. Review of the first lane
===========================

The first lane was read block by block against the specification, with its typical lane and model
benches run again and short decks of single blocks run at the three corners and at crossed corners.
The data path met its budgets at every corner. The findings below are in the clock path and in the
benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss, -40 C and 1.71 V code 31 gives 599.9 MHz, and at sf, -40 C 610.1 MHz, so the DAC
       can't reach 625 MHz on cold slow silicon. No locked corner is cold and slow.
     - high
     - See section 5, R3.1.
     - The rows dac_spare_codes (code nearest 625 MHz between 2 and 29), dac_step and
       dac_monotonic at tt, ss and ff, and the DAC sweep at the crossed corners (make crossed,
       outside CI; datasheet section 12).
   * - L2
     - The ring, lock and clock decks fed ring_dac and pulse_gen from ideal 50 uA sources. With the
       bias block's PMOS mirror in the deck, tt code 15 ran at -1.15 % instead of -0.32 % and
       pushing rose from 0.78 to 1.30 %/100 mV at tt and from 1.58 to 1.94 at ss.
     - high
     - Every ring, lock, clock and pushing deck instantiates the bias block as the lane does. The
       bias mirrors are cascoded.
     - The pushing row at every corner, measured with the bias block in the deck.
   * - L3
     - The steered current shifted the ring (-0.73 % narrow, -5.36 % wide with the edge held
       high), so the lock range sat off centre, and the injection came from the 50 uA reference,
       so its share of the tail fell at ss.
     - high
     - pulse_gen mirrors the DAC copy bias, and a pulse swaps the two injected tails exactly in
       both modes.
     - The rows ring_shift_narrow, ring_shift_wide and mode_shift at every corner.
   * - L4
     - PRBS7 gets less than half the 1010 range. At ss narrow mode held +-1 % and slipped at
       +1.5 %, against 1 % residual error, 200 ppm and about 0.6 % from ripple.
     - high
     - Narrow injection sized for a PRBS7 range of at least 2.5 % at ss.
     - The row lock_range_narrow_prbs7_transistors (fixed offsets, slip-checked, at ss), printed
       at every corner, and the detuned lane.
   * - L5
     - The lane ran at the code nearest 625 MHz with no data offset, and its lock check compared
       the clock with its own mean phase, so a free ring at +0.03 % passed.
     - high
     - The lane's data is sent 1 % plus 200 ppm faster than twice the ring's free-running
       frequency, and lock is judged against the data edge grid over the whole compared window.
     - The rows lane_clock_slips and lane_flagged_words, and tests/test_lane.py, in which a free
       ring at +-0.03 % fails the lock check.
   * - L6
     - The centre clock sat 0.33, 0.44 and 0.58 UI after the data crossing at ff, tt and ss, which
       used up the outer samples' distance to the crossings.
     - medium
     - The edge path is made of ring_stage replicas and current-mode converters on the DAC copy
       bias, whose outputs steer pulse_gen's step through two switch levels with no CMOS gate,
       and every clock is taken through a current-mode converter and two inverters (design note
       28, the fourth attempt). Only the two clock inverters do not follow the UI.
     - The row clock_centre, and the lane row lane_flagged_words.
   * - L7
     - The lane bench preset the coupling at 1.2 V at every corner.
     - low
     - The coupling is preset from the front end's operating point at the corner.
     - The lane bench preset 1.20, 1.14 and 1.26 V at tt, ss and ff in the sign-off run of commit
       cb7e267 (input_common_mode_v, schematic front end). tests/test_lane.py checks that the
       deck's initial condition carries the common mode it is given and not 1.2 V.
   * - L8
     - The 'tool:' row on prbs7_errors passed only because nothing was drawn, and kept the tool
       from asking for its removal.
     - medium
     - The row was removed. The ring, DAC and pulse generator are now drawn, and their extracted
       view stands in every bench, the code search and the lane (section 2, R2.4).
     - The rows prbs7_errors and prbs7_bits, met at every corner on the extracted block in the
       sign-off run of commit cb7e267 (0 errors in 270, 280 and 280 bits) with no pending row.
   * - L9
     - ngspice's default Sparse solver took 1.6 times the CPU time of KLU on the lane deck.
     - low
     - KLU in every simulation, through the configuration's spice options. No deck runs .noise.
     - The CPU-time table of the datasheet (section 13).

4. Review of the plan for logic, model, corners, layout and flow
================================================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Every locked model row is a figure of the whole model bench, so faults and samples would
       grow CI to 200 to 260 CPU-minutes.
     - high
     - KLU, a code search by the logic with five ring probes in the lane, mismatch from DC runs,
       faults aimed at short rows, and a budget of 180 CPU-minutes with a table per bench and
       corner.
     - The CPU-time table of the datasheet (section 13). The clean-clone CI run of commit 1f88329,
       with the flow, the frontend bench and the five planted faults, took 33 min 39 s of wall
       time on eight shared cores and 166.4 CPU-minutes, and the run of commit 6c6b2bc 26 min 23 s
       and 139.8 CPU-minutes on eight unshared cores, within the 180 budgeted. The run of
       commit a496d97 before the longer lock searches took 109.2 CPU-minutes on six cores and
       103.1 on two; no two-core run of the longer searches was made.
   * - P2
     - The logic work could close with lock still failing at ss, because a miss is also a figure.
     - high
     - Lock ranges, pushing, the detuned PRBS7 lane, the PRBS7 range, ring shift and latency must
       be met at every corner or carry three recorded attempts.
     - The pending list, with each attempt.
   * - P3
     - The layout lands after the tuning and can undo it.
     - high
     - Wire loads were estimated from a first floorplan before tuning, and the layout work closed
       the clock-path rows again on the extracted block. The estimate was 2.5 times short on the
       phases, and the rows that the extracted block still misses stand on the pending list with
       their attempts (design note 34).
     - The extracted block in every bench; the replica stages of edge_det and clkbuf carry the
       extracted phase wiring.
   * - P4
     - A latency allowance of 0.1 UI uses up the outer samples.
     - high
     - The centre clock within 0.05 UI of the eye centre at every corner.
     - The row clock_centre.
   * - P5
     - Code 31 runs at 599.9 MHz at ss, -40 C, 1.71 V and at 812.5 MHz at ff, -40 C, 1.89 V, a
       spread of 1.35 against about 1.42 that a linear DAC with a 1.6 % first step gives between
       codes 2 and 29.
     - high
     - See section 5, R3.1.
     - The row dac_spare_codes and the crossed-corner DAC sweep.

5. Review of the changed clock path, count and training plan
============================================================

The repairs of sections 3 and 4 changed the plan (the ring's swing held to a reference, injection
biased from the DAC copy, a phase select, the count strobe). The changed plan was reviewed before
design work by working cases through it with numbers and short single-block decks, and then fixed as
the table below records. Figures in the failing cases come from those review decks, not from the
project's benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - res_high_po moves +13.8/-14.8 % over its corners and 0.514e-3/K with temperature, so a swing
       of 50 uA through it differs by 1.44 between ss at 105 C and ff at -40 C. A replica ring held
       to that swing ran at 549.3, 640.6 and 765.5 MHz at ss, tt and ff for one tail current, a
       spread of 1.39 against 1.24 to 1.27 for the diode-load ring.
     - high
     - The swing reference was dropped and the diode-load ring kept. The DAC steps are a near-constant
       percentage of the present current, so 31 steps of at most 1.6 % span more than a linear
       DAC.
     - The row dac_spare_codes at tt, ss and ff, the dac_step and dac_monotonic rows, and the
       crossed-corner sweep (make crossed).
   * - R3.2
     - A ring bias held by a slow loop hides supply pushing at the ripple's frequencies.
     - high
     - No bias of the ring is held by a loop, since R3.1 dropped it.
     - The pushing row.
   * - R3.3
     - With an exact swap the idle split is one step in narrow and two in wide, and the ring
       frequency is convex in the split, so the two modes idle at different frequencies (first
       lane's ring at tt -1.9 % and -7.4 %). ACQ then sees data up to 4.4 % from its idle
       frequency at ss.
     - high
     - Wide injection lengthens the pulse instead of doubling the step, so the idle split is the
       same in every mode.
     - The row mode_shift, with the ring-shift rows.
   * - R3.4
     - In a ring held to a replica swing the frequency falls with one stage's tail current, which
       turns the injection's phase by half a UI.
     - medium
     - Falls away with R3.1. The centre phase is measured at every corner.
     - The row clock_centre.
   * - R3.5
     - sack and the latched div could change on the ring edge at which wclk rises, and a count
       taken from 000 as index 0 is off by five counts in 64 to 96 of 210 start and length cases.
     - high
     - deser presents the latched div and toggles sack on the ring edge at which wclk falls, and
       the index counts from 000, the state entered at that edge.
     - Logic bench cases strobe_ring_phases and window_on_div_wrap (every count exact), and the
       strobe check of the back-end bench.
   * - R3.6
     - A phase select trained from the early and late flags after ACQ is circular, because a bad
       phase keeps ACQ from locking (about 37 of 64 words flagged at ff).
     - high
     - No phase select. The clock path follows the UI in circuit (design note 28).
     - The row clock_centre.
   * - R3.7
     - The training budget has little margin: a sixth window brings it to about 14.9 us.
     - high
     - The sixth window is spent only when the search ends on code 0, which a DAC with two spare
       codes reaches only on a failing range. Training time is measured from reset release to the
       end of the first clean 64-word window in TRACK.
     - Logic bench cases train_nominal and end_code_0_high_passes (14.80 us), and the
       training_time row at every corner.
   * - R3.8
     - 254 bits are only 25 words, so the 64-word lock rule can't be judged in the transistor lane,
       and a 760-bit lane would take about 25 CPU-minutes a corner.
     - medium
     - The lane compares 270 to 280 bits (27 or 28 words), must show no flagged word and no slip in
       the compared window, and judges lock against the data edge grid. It also prints its flag
       rate scaled to 64 words and whether the logic's rules (lock under 4 flagged words in 64,
       loss at 16) would hold at that rate.
     - The rows lane_flagged_words (pending) and lane_clock_slips. In the sign-off run of commit
       cb7e267 (extracted block, schematic of the other blocks) the lane flagged 21 of 27, 22 of
       28 and 0 of 28 words at tt, ss and ff (49.8, 50.3 and 0 in 64), so the lock rule is met and
       lock kept only at ff. No bit error and no slip were seen at any corner. This is finding E5
       (section 6), still open.

6. Review of the drawn block, the corners and the logic
=======================================================

The lane with the drawn block was reviewed at the slow corners with operating points and short
transients of single stages, the benches and the model were read against what they sign off, the
logic was put through the stock flow (synthesis and static timing) and planted mutants, and lane
runs were made at detunings, sides and seeds chosen for the review. Figures in the failing cases
come from those runs, not from the project's benches. A fix marked open belongs to the coming work
on the clock path and the model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The ring stage does not fit in 1.71 V at ss. Its PMOS load diode and LVT input pair take
       1.41 V at 105 C and 1.58 V at -40 C, so the tails sit at 0.31 to 0.36 V against a
       saturation voltage of 0.39 V, and at 0.14 to 0.16 V against 0.26 V. The tail current falls
       8 to 12 % and 23 to 29 % below the mirror ratio, and pushing misses at ss.
     - high
     - Built. A stage whose swing is held near 0.4 V by a replica loop (PMOS triode load), which
       leaves about 0.6 V for the tail at both slow corners, with the DAC stepped again for the
       steeper slope.
     - Done in the lane. The stage with PMOS triode loads held by swing_bias (design notes 44 and
       45) is merged: every clock-path tail keeps 267 mV or more over its saturation voltage at the
       model bench's operating points (own row tail_saturation_margin, at least 50 mV), and pushing
       is 1.01, 1.28 and 0.97 %/100 mV on the drawn block (row pushing, model bench of commit
       437d3f2, design note 47). At ss, -40 C it pushes 1.65 (pending row crossed_ss_cold).
   * - E2
     - The injection step source is in deep triode at ss. Its w=1 switches drop 0.16 V and leave
       0.13 V on a source that needs 0.39 V, so the step is 51 % of its ratio at 105 C and 40 % at
       -40 C, and every ss lock range is half to two thirds of the tt one.
     - high
     - Built. Switches with under 0.1 V of drop and a step source with at least 50 mV of saturation
       margin.
     - Done in the lane. The model bench prints every step source against its mirror ratio (7.7
       to 8.1 %, own row step_current_ratio, at most 10 %), and the wide 1010 range is 18, 14 and
       22 % at tt, ss and ff on the drawn block, a tested search from 8 % (row lock_range_wide,
       model bench of commit 437d3f2, design note 47).
   * - E3
     - Wide mode is no wider than narrow. It doubles the pulse from about 0.33 to 0.66 UI, and the
       injection at the edge rate scales with sin(pi x pulse/UI), which is 0.87 at both lengths.
     - high
     - Built. A pulse of about 0.5 UI in both modes and a larger step in wide mode, taken from the
       injected stages' own tail units so that the idle split does not move.
     - Done in the lane. The pulse is two paired delay stages of edge_det, 0.45 UI, in both modes,
       and wide mode steers a step of four half units in place of two plus shares: wide over
       narrow is 2.25, 2.33 and 2.2 (own row lock_wide_to_narrow, model bench of commit 437d3f2,
       design note 47).
   * - E4
     - The lock bisection never tries the limit. Three halvings of a 24 % bracket try offsets on a
       3 % grid, so 6 % at ss may be anything from 6 to 9 %, and no met lock row was tested at 8 %
       or 4 %.
     - high
     - Built. The first offset tried is the row's limit, then the bisection.
     - Done. Each lock search tries its row's limit first (4, 8 and 2.5 %), and tests of
       benches/rxbench/lock.py check it (design note 41).
   * - E5
     - At the residual the specification allows, the locked phase uses up the outer samples. The
       detuned lane puts ck0 0.64 UI (tt) and 0.66 UI (ss) after the mean crossing, the late
       sample is high for most of the compared time, and the lane's own lock_rule_met and
       lock_kept are 0 at tt and ss. The logic locks only under 4 flagged words in 64, so on
       transistors it would not leave ACQ, while its bench passes on the word-level model. The
       frequency probe runs on an ideal rail while the lane's rail drops 12 mV, so the real
       detuning is 1.16 to 1.50 %.
     - high
     - Open. E1 to E3, an ACQ that trims the ring from the early and late balance before it judges
       lock, the free-running frequency measured in the lane deck itself, and the lock rule kept
       on the lane's flags.
     - Pending row lane_flagged_words. Lane rows on lock_rule_met and lock_kept at every corner
       and a logic case at the transistor flag rate are to come.
   * - E6
     - The model is compared at conditions other than those it signs off. The margin comparison
       gives it a narrow range of +-4 % with wide equal to narrow, while BER, jitter, drift and
       training use the measured ranges, and it replays 60 mVpp of ripple (seed 1) where the lane
       has 150 mVpp (seed 7) and a 12 mV drop. Both parameter sets flag 0 of 27 words where the
       transistors flag 21.
     - high
     - One parameter file a corner read by every model figure, and the model replaying the lane's
       own record (its rail per bit, start, wide bits and compared words), compared on the centre
       phase, the signed outer margins and the flagged words as well as the centre margin
       (design note 48).
     - Rows margin_agreement (met, 13.4, 7.9 and 4.4 %), lane_phase_agreement,
       lane_outer_margin_agreement and lane_flag_agreement (the last three pending at some
       corners), lane bench of run R9.
   * - E7
     - The transistor PRBS7 bench depends on the start phase. Its 30 settle bits hold 10
       transitions, and at +2.5 % at ss the wander ranges from 0.24 to 0.85 UI over 16 start
       phases (0.24 UI at all of them after 127 settle bits). The model's figure of the same name
       counts slips only.
     - medium
     - Built. Settle one pattern period, keep the worst of several start phases, and judge both
       figures with one function.
     - Done for the bench. A PRBS7 trial settles one pattern period and keeps the worst of four
       start phases, the model's range is judged by the same function, and tests cover that
       function on known trajectories (design note 41). The row itself stays on the pending list
       (1.875 % at ss on the merged block, design note 47).
   * - E8
     - The PRBS31 drift row avoids the long runs by its seed. The longest run in its window is 19
       bits, and the window from the all-ones start, which holds the 30- and 31-bit runs, slips
       three times at tt and once at ss.
     - medium
     - Open. The row runs through the longest runs after a settle, and a slip stays a listed miss
       until the injection is repaired.
     - Open. drift_slips_prbs31 passes on its present window and has no pending row.
   * - E9
     - The DAC cannot reach 625 MHz at ss, -40 C, 1.71 V on the drawn block. Code 31 gives
       598.8 MHz (-4.2 %), inside the specification's operating range. At sf, -40 C and at ff,
       105 C, 1.89 V one code is left to spare. The pending rows of the crossed corners still
       quote schematic figures.
     - high
     - Built. E1 recovers the span (about 13 % more frequency at ss, -40 C at the same code), and
       make crossed is run on the extracted block with every crossed corner's miss listed.
     - make crossed on the merged drawn block (commit 437d3f2, outside CI, datasheet section 12):
       ss, -40 C reaches 625 MHz at code 26 with five codes to spare and both ff corners at 105 C
       at code 5 with five, but sf, -40 C, 1.71 V now tops out at 610.7 MHz (code 31), listed in
       the pending row crossed_sf_cold with the other crossed misses.
   * - E10
     - The attempts behind the drawn block's misses were not recorded. The pushing attempts cited
       from design note 34 were not in it, and the wide-range and PRBS7-range attempts were
       partly absent.
     - medium
     - Every attempt whose deck, corner and figure the record holds is written into design notes
       18, 25, 33 and 34, and the attempts that the record cannot show are not counted.
     - The pending rows pushing, lock_range_wide, lock_range_narrow_prbs7_transistors and
       lane_flagged_words, which cite only counted attempts. Pushing and the two lock ranges have
       fewer than three (open).
   * - E11
     - The logic's word-clock sums cannot meet the flow. ring_counter subtracts, multiplies by
       five, adds and saturates in one cycle, and prbs_check and word_monitor add a word's count
       into 16-bit saturating sums. With the stock synthesis the worst setup slack at the slow
       library is -9.96 ns against 5.82 ns, and a speed mapping without adder cells still leaves
       -2.4 ns.
     - high
     - The sums are pipelined (a window ends every 2 us), each word's counts are registered before
       they are added, and no adder cells are mapped.
     - The flow rows flow_setup_slack_slow, flow_hold_slack_slow, flow_setup_slack_fast and
       flow_hold_slack_fast, met by the flow bench: setup slack at the slow library went from
       -2.457 ns on the RTL of commit cb7e267 to +1.007 ns (design note 36).
   * - E12
     - The logic bench misses a stopped ring and unknown registers. With the count time-out and
       both watchdogs removed all 23 cases pass. With the error count's reset removed the reset
       case still reports no unknown output, because it samples 20 ns into reset and 125 ns after
       release with addr at 0.
     - medium
     - New cases stop the ring and hold sack, and the reset test checks every output on every
       refclk edge through a training run with addr stepping through all registers.
     - Logic bench cases wclk_stopped_in_cal, wclk_stopped_in_track, sack_never_returns and
       outputs_known, and the planted faults fault_logic_timeouts and fault_logic_reset, which
       they catch.
   * - E13
     - The PRBS generator can stick at zero. A change from PRBS31 to PRBS7 where history[6:0] is
       zero (1.07 % of word boundaries, and the first words after reset) gives all-zero words
       until reset.
     - medium
     - The generator reseeds on a change of select and on all-zero taps.
     - Logic bench case prbs31_to_prbs7_at_zero_taps, which the generator of commit cb7e267
       fails.
   * - E14
     - track is decoded from state and goes straight into bit_sync, so the change from CAL to ACQ
       can glitch through the synchroniser.
     - low
     - track is registered.
     - No case. track is a flop in sequencer.sv, which the flow's synthesis keeps. A glitch of a
       decoded level needs gate delays, which the zero-delay logic bench does not simulate.
   * - E15
     - The BER figure of -300 is the edge of a +-8 sigma grid. Integrated without truncation it is
       -263 (tt) and -205 (ss) at the assumed 0.01 UI rms of jitter, and about -35 with the model's
       own 2.7 to 2.9 % UI taken as random.
     - low
     - The estimate integrates the whole Gaussian of the timing jitter in log form (model/ber.py,
       vote_log10) and prints it at the assumed jitter and at the run's own rms wander.
     - tests/test_ber_log.py against a closed-form tail; row ber_estimate at -82.1, -77.5 and
       -80.6 (and -22.9, -18.5 and -12.2 at the model's own wander), model bench of run R9.
   * - E16
     - The PRBS7 lock range is off centre, so the locked phase sits late on the fast side. The
       transistor range holds 2.5 to 3.1 % of slow data but only 1.25 to 1.88 % of fast data. At
       ss, data 1.02 % slow flags no word in 28 while data 0.6 % fast flags 21, and at tt 0.6 %
       fast flags 9 of 28. The ring frequency is convex in the split of the injected tails (design
       note 17), so under PRBS7 the ring runs slow.
     - high
     - Open. An operating split at which the frequency does not move with the pulse density
       (ring frequency at pulse duties of 0, 25 and 50 % within 0.3 %), and the ACQ trim of E5
       for what remains.
     - Pending rows lock_range_narrow_prbs7_transistors, lane_flagged_words and ring_duty_shift.
       On the merged block the transistor PRBS7 range is 1.875 and 1.25 % (tt), 1.875 and 1.875 %
       (ss) and 1.875 and 0.625 % (ff) on the low and high side, after the edge detector's
       data-dependent delay was cut from 0.19 to 0.04 UI, and make density gives 1.17, 1.02 and
       0.92 % at tt, ss and ff with the steering source mended (design note 47). An ideal edge
       detector leaves the wander at 0.247 and 0.292 UI at +-2.5 % on this ring, and three
       operating splits left the density shift at 0.74 to 1.06 % at tt, so the fix of this item
       is not built.

7. Review of the plan for the drawn block's repairs
===================================================

The plan's changes for E1 to E16 were read against the specification once more, with cases worked
by hand and two short DC decks (a kit LVT PMOS load alone, and 50 uA into res_high_po). F1, F2
and F5 are built with the triode-load clock path, and their rows below are written from the model
bench of commit 437d3f2 (run R1 of the datasheet); F3 belongs to the training work and is open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A swing set by iref and a poly resistor makes the DAC span too short. The frequency then
       follows 1/(R x C), with swings of 0.337, 0.396 and 0.287 V at tt, ss (high resistance,
       105 C) and ff (low resistance, -40 C). The resistor alone gives a ratio of 1.38, and about
       1.75 with the junction capacitance, against 1.42 that a DAC with a 1.6 % first step covers
       between codes 2 and 29. A span check on the crossed extremes (1.20) would have passed.
     - high
     - The triode-load stage holds its swing with the replica loop of swing_bias, and the DAC was
       re-stepped for its slope (design notes 42 and 45).
     - Row dac_spare_codes, met with codes 16, 26 and 6 at tt, ss and ff, and the drawn block's
       spare codes 15, 4 and 7 (spare_codes of its configuration, run R3 of the datasheet). At
       sf, -40 C, 1.71 V no code reaches 625 MHz (pending row crossed_sf_cold, make crossed).
   * - F2
     - A triode load holds its swing only at the replica's current, and wide mode as planned moves
       the idle split. With a 9-unit replica and a 6-unit step the idle tails are 12 and 6 units,
       and at ss, -40 C a gate set for 0.4 V at 9 units gives 0.675 and 0.23 V, which takes the
       next stage's tail to 0.33 V. A triode load's delay follows R x C rather than the tail
       current, so tail injection would lose most of its effect (from the stage's time constant,
       not simulated).
     - high
     - The stage was chosen on the one-stage bench (make stage, design note 45), and the wide
       step is added to both injected tails equally (design note 44).
     - Rows tail_saturation_margin (least margin 365, 267 and 458 mV), lock_range_wide and
       lock_wide_to_narrow (2.25, 2.33 and 2.2), met at tt, ss and ff on the model bench.
   * - F3
     - Lock judged in wide injection cannot see the calibration residual. CAL may leave 0.88 % and
       0.3 % of shift, which in wide mode (PRBS7 range of at least 3.75 % at ss) is 0.05 UI,
       under the flag threshold, so ACQ would stop without trimming. Narrow mode then sits 0.13 to
       0.18 UI late and TRACK drops within 64 words.
     - high
     - Open. CAL searches code and trim by count (seven windows of 128 refclk periods, 7.2 us),
       and lock is judged in narrow injection.
     - Open. Logic cases at picks 1 % off on both sides with the transistor flag rates, and the
       training_time row.
   * - F4
     - The flow under-constrains the word clock. The plan took 6.4 ns from the first ring, the
       drawn block runs at 850.8 MHz at ff and code 31 (5.88 ns, 5.82 ns with trim), and a span
       that meets F1 puts it near 950 MHz (5.3 ns).
     - medium
     - wclk is constrained at 5.82 ns with its 3:2 waveform, from the fastest ring that DAC and trim
       can set at ff on the drawn block, and the number follows every change of the clock path.
     - Row flow_word_clock_period (5.82 ns in flow/constraint.sdc) and the flow rows, met by the
       flow bench (design note 36). A clock path that meets F1 will need a shorter period.
   * - F5
     - edge_det's limiter has no headroom if it copies a stage whose common mode rises. The CTLE
       output sits at 1.2 to 1.26 V at ss, about 0.25 V under a 1.5 V stage crossing, so the
       limiter's tail drops to 0.30 to 0.36 V against 0.40 V.
     - medium
     - No level shift was needed: the triode-load stage leaves the limiter's tail 0.4 V or more
       at the CTLE's output common mode (design note 47).
     - Row tail_saturation_margin, where the limiter's first stage sets the least margin (365,
       267 and 458 mV at tt, ss and ff).

8. Review of the triode-load clock path, the logic and the model
================================================================

The lane with the triode-load stage, the step-current injection and the redrawn block was
reviewed by running its sign-off again on a clean clone, by transistor lanes at detunings, sides
and seeds chosen for the review, by five mutants of the logic run against its bench, and by
reading the model against the transistor records. G1 to G4 are built into the model (design note
48), G5 to G12 and G14 into the training (design notes 49 to 52), and G13 is mended in the record.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The model's pull per transition is sized from the 1010 lock range, so its PRBS7 range was
       2.54 and 2.78 % at tt where the transistors give 1.875 and 1.25 %, and at data 1.02 % fast
       it put the clock 0.013 UI late against the transistors' 0.118 UI.
     - high
     - The model steps the ring by a measured phase response per pulse, P(phase, run length),
       tabulated for rising and falling edges in each mode by the phase-response bench
       (benches/rxbench/phase.py) through the real edge detector, pulse generator, ring and clock
       buffer on the extracted block (design note 48).
     - Rows model_lock_1010_agreement, model_prbs7_range_agreement and
       model_prbs7_phase_agreement of the model bench at every corner.
   * - G2
     - The model has no pattern- or supply-dependent term: no pulse-density shift, no run-length
       delay of the edge detector, no clock-path delay against the supply, and a latency measured
       on 1010 with the ring 0.6 % fast.
     - high
     - The table's mean carries the density shift, the edge detector's delay tau(r) is measured
       for each run length, the clock path's delay per volt comes from two supplies, and the
       centre sample follows the ring by the clock path's measured delay (design note 48).
     - The model's ring at pulse duties of 0, 25 and 50 % printed by the model bench beside make
       density's figures (datasheet section 8.3), and the lane rows below.
   * - G3
     - margin_agreement compared different instants, starts and rails, on a figure that barely
       sees phase.
     - high
     - The model replays the lane's own record: its bits, rate, ring, rail per bit, the ring's
       phase at the first bit, 40 wide bits as the lane switches, and the lane's compared words
       (model/replay.py).
     - Rows lane_phase_agreement, lane_outer_margin_agreement, lane_flag_agreement and the locked
       margin_agreement of the lane bench at every corner.
   * - G4
     - One corner used four parameter sets.
     - high
     - One parameter file a corner, written by one function from the corner's block runs
       (corner_block and corner_params in benches/lane_bench.py) and read by every model figure,
       the training on the model and the lane replay. The model bench and the lane bench each
       run the same block runs and write the same file, since benches share no results.
     - tests/test_model_phase.py and tests/test_modelrun.py (the file is written from the block
       runs; the training's word-model inputs and the replay come from that file).
   * - G5
     - The logic bench is closed around a word model whose phase law is twice the bit model's.
     - high
     - The bench drives the bit-by-bit model itself, word by word (model/stream.py), from the
       parameter files of tt, ss and ff; the word model is gone (design note 49).
     - tests/test_logic_model.py (the stream against model/lane.py on a shared case, within
       0.006 UI with the same flags); every case of the logic bench.
   * - G6
     - A lane whose narrow lock slips after one window cycles between ACQ and TRACK for ever.
     - high
     - The count of failed acquisitions clears only after lock has held a drift block (64
       windows), and a drop before that counts as a failed acquisition.
     - Logic case lock_drops_after_one_window (four entries into TRACK, then lock_timeout).
   * - G7
     - locked is raised while narrow injection never meets the lock rule.
     - high
     - ACQ judges lock in narrow injection after the balance trim, and in TRACK every window sets
       or clears locked by the lock rule.
     - Logic cases flag_counts_in_acq and flag_counts_in_track, narrow_never_locks.
   * - G8
     - The bench does not pin the failing case at its boundary (a count tolerance of 2.5 %
       passes).
     - medium
     - End codes counted 1.2 % past either end must fail; dac_miss_timeout needs them.
     - Logic cases range_misses_near_low and range_misses_near_high; mutant count_tolerance_32
       (make mutants).
   * - G9
     - The bench cannot tell the lock threshold of 4 from 16.
     - medium
     - Cases with 3 and 4 flagged words in 64 in ACQ, and 3, 4, 15 and 16 in TRACK.
     - Logic cases flag_counts_in_acq and flag_counts_in_track; mutant lock_rule_at_16.
   * - G10
     - The mode override can swap wide and inj_en unseen.
     - medium
     - The register case writes inj_en and wide each alone, and three distinct code and trim
       overrides, and checks the pins each time.
     - Logic case register_overrides; mutant mode_override_swapped.
   * - G11
     - The plan's count window of 128 refclk periods departed from the specification's 256.
     - high
     - The code is searched over 256-period windows with trim held at 1, and ACQ sets trim from
       the early and late balance in narrow injection before it judges lock (design note 49).
     - Logic case train_picks_one_percent_off (every corner's file, 1 % off on each side, narrow
       lock within 15 us); the model bench's train_time_us at every corner; mutant window_255.
   * - G12
     - On transistors the lock rule holds only near a balance point on the slow side of the idle
       calibration.
     - high
     - The lane bench runs a second, trained lane of 250 bits at the code and trim that the
       logic finds on the model, with the data at 1.25 Gb/s plus 200 ppm (design note 52).
     - Rows lane_trained_errors, lane_trained_lock_rule_met and lane_trained_lock_kept of the
       lane bench at every corner; the stress run keeps lane_flagged_words.
   * - G13
     - The record is stale: section 7 called F1, F2 and F5 open after the stage was rebuilt, and
       flow/constraint.sdc cites the block before for its word-clock period.
     - low
     - Section 7's rows F1, F2 and F5 are rewritten from the model bench of commit 437d3f2, and
       flow/constraint.sdc cites the fastest ring on record (make crossed on commit 437d3f2).
     - Reading of section 7 and of flow/constraint.sdc; the flow bench on the new logic.
   * - G14
     - `make lane CORNER=tt` stops before its eye when a row misses.
     - medium
     - The recipe copies the eye whatever the rows say and then exits with the sign-off's status.
     - The Makefile's lane target; make lane on a clean clone.
   * - G15
     - rst_n released as a 20 ns supply ramp ends: CAL counts a ring still starting, keeps code
       17 (+1.52 %) at tt.
     - medium
     - rst_n held low 1 us after vdd and iref are steady (datasheet section 7).
     - make startup, run R28.