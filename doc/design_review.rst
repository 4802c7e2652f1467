..
   ----------------------------------------------------------------------------
   design_review.rst : design review findings, fixes and tests
   ----------------------------------------------------------------------------

==========================
nairn-strobe design review
==========================

1. Review
=========

The architecture was reviewed before any design work started. It was given, with the specification and its locked limits, to reviewers who had no part in it. They worked concrete cases through it by reading and arithmetic, covering headroom, range, stability and start-up at the worst corner, the sequences of the logic and the CPU time of the longest run. Only faults shown by a failing case were reported. Nothing was simulated during the review. The architecture was then fixed, and no limit of the specification was eased. The findings are given in full in *Design review of the architecture*, and the fixes are described in *Architecture*.

A second review of the fixed architecture showed six further faults, which are listed in section 3.

The status of each finding refers to the lane as it now stands. A finding is covered when its test exists and runs in CI on every landing. It is partly covered when some of its test runs and the rest needs a part that is not built yet. A test that is not built yet stands on the pending list under the key given in brackets. A case of the logic bench that fails is a listed miss and keeps row logic_failures on the pending list. Whether a covered figure meets its limit is printed by every sign-off run and is not repeated here.

2. First review
===============

The findings of the first review are listed below with the fix taken and the test that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - The Vernier load was an ideal capacitor. The ff model card also thins the oxide and raises the drive, so a line of 120 ps at tt gives only about 70 ps at ff, short of 90 ps.
     - high
     - The switched load is kit MOS gate capacitance, which follows the oxide as the drive does. A 2-bit trim common to both lines sets the range so that one UI spans 36 to 52 codes (Architecture, sections 2 and 4).
     - Blocks rows vernier_range and vernier_step at every corner, at the trim in use there. The one-cell bench, ``make dr1``, gave a range ratio of 1.41 for ss_hot over ff_cold and 1.14 for ss_cold over ff_hot, and a largest-to-mean step ratio of 1.40 to 1.62 on an even string (schematic). It was run on the final cell after the string was graded, not before.
     - covered
   * - DR-2
     - The trained offset was added to the detector's half-UI data delay. The detector repeats every UI, so any delay outside one UI pulls the lock back to the undelayed edge. At tt with C at 47 the offset came out at −30, and with the delay clamped C ran to 0.
     - high
     - The offset is applied on the strobe side. Line R at code C feeds the detector, line S at C plus the offset feeds the slicers and saturates, and the half-UI delay is a fixed chain (Architecture, sections 1 and 4).
     - A cocotb case steps the skew over one UI in UI/16 steps on the tt, ss_cold and ff_cold curves. Line S must stay within one code of the eye centre with no time-out.
     - covered, listed misses in the logic bench (design notes, 10.1)
   * - DR-3
     - With 90 ps of range at ff, a strobe 78 ps into the window drives C down to 0 and flags, although a lock point 36 ps higher was in range. A skew of 150 ps on a 120 ps line locks with no flag, because the detector sees only phase.
     - high
     - After a saturation the loop restarts once, one UI of codes away, and flags a second saturation. Skew is judged after word alignment against the skew window register. A lock time-out with no fresh decisions flags a missing strobe or data (Architecture, section 4).
     - cocotb cases on the model. The ff curve at 0.93 UI of skew must lock with no flag, skews over one UI must all train, and a skew beyond the window must time out and flag (row skew_timeout).
     - covered; the case that forces a saturation restarts and locks (design notes, 10.2)
   * - DR-4
     - The lane uses the codes found on the model and cannot correct them within its short run. The strobe path from pad to sampling instant is about 95 to 135 ps at tt, so a model without it misses the eye centre by about 0.26 UI.
     - high
     - The blocks bench measures the absolute delay from the strobe pad to each slicer's sampling instant against code, and through the detector's paths, rising and falling, with the lane's loads. The model composes these delays (Architecture, sections 9 and 10).
     - Blocks figures strobe_even_code*_ps, strobe_odd_code*_ps and strobe_replica_code*_ps at three codes, and pd_sample_a_ps and pd_sample_b_ps, at every corner. The model composes them with the Vernier curves, and the lane prints transistor_eye_code beside the model's eye-centre code. Row centre_error on the codes that the logic trains on the model.
     - covered
   * - DR-5
     - Two neighbours at −25 dB were budgeted at 75 mV. Far-end coupling rises with frequency and peak distortion adds both lobes, which gives about 105 to 160 mV at ss and tt. A 40 Ω driver at tt is near 55 Ω at ss, where the margin falls to 70 mV.
     - high
     - The driver is at most 42 Ω at ss_hot and ss_cold. Crosstalk is budgeted from the pulse responses of the channel ladder, and the offset budget covers every device of the worse slicer (Architecture, sections 2 and 6).
     - Blocks figures driver_pullup_mid_ohm and driver_pulldown_mid_ohm at every corner, the channel test of −25 dB coupling at 6 GHz, the model's cursor listing with crosstalk apart (cursor_*_mv, xtalk_*_mv) at every corner, and the slicer offset over 30 fixed seeds (slicer_offset_3sigma_mv).
     - covered
   * - DR-6
     - At wake the strobe gate opens while both pads are parked low, so the receiver offset can pass one extra edge. Opened later, the gate lands on a strobe transition somewhere across PVT. One edge too many or too few shifts both 1:4 demux trees by a slot.
     - high
     - The strobe is held at differential low for one word, and ``en`` switches in the middle of it. An eight-cycle preamble gives 16 edges before data. Both legs park low only after the gate closes, and the FIFO pointers are held (Architecture, section 4).
     - A transistor bench from pads to rx_clkgen sweeps the ``en`` edge over 2 UI in 2 ps steps at every corner and mismatch seed and checks the divider phase across idle. A cocotb case adds and removes one strobe cycle.
     - covered: ``make strobe_gate`` sweeps the ``en`` edge over 85 offsets at every corner on transistors and records the divider phase and the line S settling after wake in tests/cases/strobe_gate.json; on commit a9ff27c no offset gained or lost an edge at any corner, and line S settled within 0.7 ps by the fourth cycle after wake (design notes, section 11); the blocks bench checks three offsets at each corner; the logic bench flags one added and one removed strobe cycle at wake as a rotated marker (design notes, 10.5); ``make strobe_gate_mismatch`` ran stb_rx with 40 mismatch seeds at every corner with the ``en`` edge at both ends of the static word, and no seed gained or lost an edge (design notes, 11.7, tests/cases/strobe_gate_mismatch.json). the short check of three offsets runs in the lane bench at every corner (rows gate_phase and gate_offsets)
   * - DR-7
     - The first detector left about 160 ps of its path unmatched to the slicer clock. A 5 % supply move after training stretches that by 8.8 ps (0.106 UI) while the loop stays locked.
     - medium
     - det_flop A is clocked straight from dq_edge_rx, and the detector samples the strobe at a dummy slicer clock pin of a replica split. About 70 ps stays unmatched, which is 3.5 ps for a 5 % move and is listed in the timing budget (Architecture, sections 4 and 6).
     - A model case trained at 0.70 V and 25 °C and tracked at 0.665 V and at both temperature ends, reporting the centring error. A transistor lane at 0.665 V with those codes is kept as a make target.
     - covered: logic cases train on the tt set and track it to 0.665 V, 0.735 V, −40 °C and 125 °C (sets from the blocks bench at tt_cold and tt_hot, and the supply rule of ``nairn.logic.supply_sets``), worst centring 7.6 ps at 125 °C; ``make drift`` runs the transistor lane at 0.665 V with the codes held after the 0.665 V case (design notes, 6.8)
   * - DR-8
     - The offset was a code difference carried onto a part of the curve with another step size. At ss_cold an offset of +10 left line S at 43 against an eye centre at 46, and the dead zones of two steps added 6 ps.
     - high at ss
     - The offset is re-based at the end of training with the loop settled, as the eye centre less C. Neither the curve shape nor the first lock's dead zone enters, and the local gain seen in tracking is budgeted (Architecture, section 4).
     - A cocotb case on the ss_cold curves approaches lock from both sides and must end within one code of the eye centre. Row centre_error at ss_hot and ss_cold.
     - covered
   * - DR-9
     - The timing items summed to 16.5 ps against an assumed half eye of 29.2 ps. The budget closed only with 3 ps steps and left 0.128 UI with the 5 ps step expected at ss.
     - medium
     - The budget starts at each corner from the worst-case half eye (0.385 UI at ss with a 42 Ω driver) and the step found there, with a 2 ps dead zone, 3 ps of duty-cycle error and a drift line (Architecture, section 6).
     - Model row margin_timing at ss_hot and ss_cold, printing the step and half eye used.
     - covered
   * - DR-10
     - The CI estimate of 9,000 CPU seconds left out the faults, which rerun their rows at every corner. With them it is about 14,000 seconds, and the 30-minute aim breaks above 1.12 CPU seconds a bit.
     - medium
     - Both circuit faults aim at rows of the blocks bench, settling bits are cut to the pipeline fill, and the CPU time is measured (Architecture, section 6).
     - ``make signoff`` prints the CPU seconds of every bench run, the faults' reruns included, and the lane prints cpu_s_per_bit in every CI log. The logic fault reruns the logic bench once (about 90 CPU s). The circuit fault aimed at margin_timing reruns the blocks bench at five corners, 2,309 CPU s in the release run of 2d00c7f, which the 12,000 do not hold beside the lanes (9,922 s in the sign-off run of d2b11cd), so it is planted only with ``--release``.
     - covered; the circuit fault runs only at a release, and a release run of commit 2d00c7f caught it by margin_timing (fault_circuit_model)
   * - DR-11
     - A toggle flop used as the fresh-decision flag changes only after an odd number of edges. About half the decisions under PRBS7 are dropped, lock takes about 1.4 µs and a time-out set from the earlier figure flags falsely.
     - low
     - edge_flag is set by any data edge and cleared by the logic after sampling. Lock time is budgeted at 1.4 µs (Architecture, sections 2 and 6).
     - The edge_flag bench with two edges in one word (figure edge_flag_two_edges), and the logic's lock-time case at the transition density of PRBS7.
     - covered

3. Second review
================

The findings of the second review are listed below with the fix taken and the test that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R2-1
     - With data toggling every UI, the word clock can sample A xor B after one detector flop has updated and before the other. The decision is then inverted and the loop steps the wrong way (Architecture, section 4).
     - high
     - phase_det retimes A on the B clock in a fourth det_flop, then registers the XOR of the two in a third, clocked by the B clock delayed by about 65 ps at tt. edge_flag is clocked from the same late edge, so ``dec`` and ``flag`` change together.
     - Phase-detector figures pd_up_correct and pd_down_correct at every corner and with doubled loads; the full scan is ``make pd_scan``. The model does not model the update times.
     - fixed in the circuit, covered
   * - R2-2
     - Training step 2 measures one UI by stepping away from the lock code. From most lock codes neither direction has one UI of room, since the range at ff_cold is 100 ps, only about 1.2 UI (Architecture, section 4).
     - high
     - The widest trim spans at least two UI at every corner. The UI is measured at that trim between two like transitions found by a full code sweep.
     - Blocks figure vernier_range_widest_ps at every corner, and the logic case that measures the UI at the widest trim.
     - covered (design notes, 10.4)
   * - R2-3
     - The strobe path moves with supply after training. A lane trained at 0.665 V and run at 0.735 V runs out of codes while tracking (Architecture, section 4).
     - high
     - The range is sized as one UI plus the full drift of the strobe path at each end. Training picks the eye nearest mid-range, and saturation in tracking is flagged.
     - Logic cases that train at tt and track at 0.665 V and 0.735 V, on supply sets that ``python3 -m nairn.logic.supply_sets`` makes from the tt set by a stated rule.
     - covered
   * - R2-4
     - Where no error-free run is bounded, the eye centre is taken as the middle of the error run plus half a UI, which can lie beyond code 63 (Architecture, section 4).
     - medium
     - The centre is the middle of the error run plus or minus half a UI, whichever lies in range with more room to the nearer end.
     - A cocotb sweep at skews spread across a whole UI.
     - covered, listed misses in the logic bench (design notes, 10.1)
   * - R2-5
     - The slip count found by word alignment includes the phase at which the dividers start. The skew flag then does not measure strobe skew (Architecture, section 4).
     - medium
     - The divider and 8:16 resets are released with stb_rx gated. The strobe then starts on a known word boundary with the counted preamble used at wake.
     - The skew test is run over several reset release phases.
     - partly covered (logic): the logic opens the strobe gate in the middle of the word before the strobe starts, as at wake, and the case releases its reset at three phases with the same slips and no gate hazard; the 8:16 stage and the FIFO's write side now reset with the receive reset while the gate is closed (design notes, 12.5), and their known-answer cases run in the logic bench, but the reset-phase case drives the loop logic around the model, not the whole lane logic with its 8:16 stage (case_r2_5)
   * - R2-6
     - Idle stops the strobe right after the last data word, so the last words stay in the receiver until wake (Architecture, section 4).
     - high
     - After the last data word the strobe runs for a fixed number of whole flush words before the static word.
     - The logic bench checks that every word sent before idle is delivered.
     - covered: three flush words deliver all 24 words sent before the request; with two, the last word is read only after wake

4. Review of the first lane
===========================

The first lane was reviewed as built, from its netlists, benches, figures at five corners and design notes, and eight further faults were found. They are listed below with the fix taken and the test that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RV-1
     - At ss_cold the bench took trim 0, which left line S only 15.7 ps above code 0. Warming to 125 °C moves the strobe path by 33 ps, so line S saturated and sampled 0.20 UI late.
     - high
     - The bench and the logic take the narrowest trim at which one UI spans at most 32 codes. Tracking raises a flag when either line comes within a guard of an end (design notes, 7.8).
     - Logic cases trained at one temperature end and tracked at the other, at ss and ff, and the one-UI move at idle in both directions (RB-3).
     - covered
   * - RV-2
     - The half-UI chain was 55.3 ps at ss_hot, so DOWN could only be decided within 28 ps against a 40 ps spread of data crossings. A 12-of-16 DOWN vote rarely fired and the dead zone was about ±8 ps.
     - high
     - The chain is shorter and the driver is sized at mid-swing, which narrows the crossing spread (design notes, 4.4 and 5.5). The model derives the dead zone from the crossing spread of its PRBS7 eye, the detector's windows and the vote.
     - Blocks figures pd_half_ui_ps, budget_dead_zone_ps and pda_crossing_spread_ps at every corner. The transistor dead-zone scan at ss_hot (``make dead_zone``) writes its half width to tests/cases/dead_zone.json, and the model budgets the wider of it and the derived one: 4.08 ps against 1.75 ps at ss_hot (design notes, 4.7). Other corners budget the derived figure (dead_zone). Both windows exceed the crossing spread at every corner and with doubled loads, the least being 37.2 ps against 14.0 ps at ss_hot with doubled loads (design notes, 4.6).
     - covered
   * - RV-3
     - From ss_cold to ss_hot with the loop locked, the chain grows 7.6 ps and an offset of +40 codes grows 11.8 ps with the step, so line S ends 0.23 UI late.
     - high
     - C locks at the lock point nearest the eye centre, and the shorter chain with the replica split keeps the offset to a few codes.
     - Logic tracking cases, printing the offset in codes and ps at both ends and the centring error.
     - covered
   * - RV-4
     - The eye at ss_hot was 0.52 UI wide, which leaves 0.084 UI of timing margin, and the driver was judged 50 mV from the rail, where it read 39.7 Ω against 59 Ω at mid-swing.
     - high
     - The driver and pre-driver are sized at mid-swing, at most 42 Ω at ss_hot and ss_cold (design notes, 5.5).
     - Blocks figures driver_pullup_mid_ohm and driver_pulldown_mid_ohm; lane rows eye_height and the model's margin_timing at every corner.
     - covered
   * - RV-5
     - With the strobe pad open every decision is DOWN, C runs to 0 twice and only the second-saturation flag is set.
     - low
     - The logic flags a missing strobe when C has walked down one UI of delay with no UP, and missing data when no decision is fresh within the lock time-out (design notes, 10.2).
     - Logic cases with the strobe held low and with static data.
     - covered
   * - RV-6
     - The detector's late edge, ten 1-fin inverters, grows past its window at the slow corners with doubled wire loads, and at tt with doubled loads the UP check already failed.
     - medium
     - The late edge is placed near the middle of its window at every corner with doubled loads (design notes, 4.4).
     - Blocks figures pd_up_correct and pd_down_correct at every corner and in the doubled-load runs at tt, ss_hot and ss_cold; the full function scan (``make pd_scan``) at all five corners and at tt, ss_hot and ss_cold with doubled loads, outside CI.
     - covered: the scan passes at all eight, after flop R moved one reference cell behind the B clock; flop C's late edge lies at 0.20 to 0.75 of its window, with at least 16.0 ps of setup and 13.5 ps of hold (design notes, 4.5 and 4.6)
   * - RV-7
     - The whole CI run was about 18,000 CPU s, about 150 minutes on a 2-core machine.
     - high
     - Sparser tap trees, a 1.5 ps step limit with KLU, 128 lane bits, and characterisation moved to make targets (design notes, 6.2 and 7.7).
     - ``make signoff`` prints the CPU seconds of every bench run and their sum against 12,000.
     - covered
   * - RV-8
     - VREF moved 188 to 211 mV peak to peak with slicer kickback, and the two slicers of one bit decided against thresholds 50 to 100 mV apart. The eye was measured against the mean of VREF, so nothing showed it.
     - high
     - VREF reaches each bit through its own RC filter with local decoupling.
     - Lane figure vref_error_mv, the peak error at both slicers' sampling instants against the settled filtered VREF, at every corner, and beside it vref_ripple_mv against a local mean of four clock periods and vref_drift_mv, the lane's start-up drift (design notes, 3.7). The model subtracts vref_error_mv where it exceeds one step.
     - covered

5. Budget review
================

A budget review of the revised plan found five further faults, listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RB-1
     - The block sub-benches alone cost 283 to 300 s a corner against a cap of 200 s for the whole blocks run.
     - high
     - Characterisation moved to make targets (transmitter sweep and eye, slicer pattern, receive clocking, detector scans, crossed corners).
     - ``make signoff`` prints every bench run's CPU seconds and the sum.
     - partly covered: a blocks run is 367 to 478 CPU s in the sign-off run of commit d2b11cd, over its 200 s cap (cpu_budget); that whole run took 9,922 CPU s
   * - RB-2
     - With steps of 3.6 ps the timing items need a 30.1 ps half eye, and ss_cold's 0.70 UI eye leaves 0.138 UI.
     - high
     - The driver is sized for a worst-case eye of 0.72 UI at both slow corners, and code rounding is half the largest step.
     - Model row margin_timing at every corner, printing each item.
     - covered
   * - RB-3
     - Trained at ss_hot on trim 1, an eye near the top of its window saturates line S at −40 °C and samples 0.13 UI early.
     - high
     - Tracking flags a line near an end, and at the next idle both lines move by one UI of codes with a one-bit slip.
     - The flag is in the logic and its tracking cases; a logic case moves both lines at idle after a temperature move at ss, up with a forward slip and down with a backward slip, and checks the centring and the word alignment after wake.
     - covered (design notes, 10.6 and 10.7)
   * - RB-4
     - An offset of +25 codes at ss_hot shrinks by 10.2 ps at −40 °C, so line S samples 0.21 UI early.
     - high
     - C locks at the lock point nearest the eye centre, so the offset is a few codes.
     - Logic tracking cases printing the offset in codes and ps at both ends.
     - covered
   * - RB-5
     - At ff_cold a healthy lock can take 256 decisions with no UP and flag a missing strobe.
     - medium
     - The flag judges a walk of one UI of delay with no UP, counted through the step table, not a number of decisions (design notes, 10.2).
     - Logic case sweeping the skew over one UI at ff_cold with no missing-strobe flag.
     - covered

6. Review of the trained lane
=============================

The trained lane was reviewed as landed, from its netlists, benches, logic, model, pending list, design notes and sign-off figures, by reading and arithmetic on the committed model sets; no simulation was run for the review. The plan was fixed where a case held, the locked limits gained rows gate_phase, gate_offsets and vref_centre_error, and the Vernier rows and the voltage margin were reworded. Eight faults were found. They are listed below with the fix taken and the test that covers each one; the figures of each test are printed by every sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RL-1
     - The edge flag is cleared once and then stays set, so a word without data edges votes the last decision again and static data walks the loop.
     - high
     - ``flag_clr`` is high in the first half of every word and low in the second, so edge_flag sees a rising clear each word; the model clears only on a rising clear; in steps 4 to 7 a lack of fresh decisions flags missing data (design notes, 4.8).
     - Logic cases "RL-1 data stops after lock, in steps 4 to 7" and "RL-1 DQ static for 64 words while tracking"; the blocks bench's detector check runs the flag cell with a clear pulse each word at every corner (pd_flag_clear_errors).
     - covered
   * - RL-2
     - The VREF search at the trained phase sees no eye boundary, since the eye is taller than the DAC's range, and returns mid-code with no flag; the voltage margin taken at the eye's middle does not charge it.
     - high
     - The search is made with line S held a code inside an edge of step 4's error-free run, where both boundaries fit; a run not bounded on both sides moves the search a code outwards, and after three searches flags and stops the training (design notes, 10.9).
     - Row vref_centre_error at every corner (blocks bench); row margin_voltage at the trained VREF; logic case "RL-2 eye taller than the VREF DAC's range is flagged".
     - covered
   * - RL-3
     - VREF settles a one-code step into a byte of filters with a time constant of tens of ns, against a dwell of 10.7 ns a code, so the sweep reads VREF codes away from its code.
     - high
     - The search sweeps up and down into one error map, with a dwell register and a wait of five time constants at the first code of each sweep and after the last code; the step's time-out scales with them; the model's VREF follows the settling measured on transistors (design notes, 3.9 and 10.9).
     - The blocks bench's VREF settling sub-bench at every corner (vref_tau_*, vref_quarter_step_*); row vref_centre_error.
     - covered
   * - RL-4
     - An ideal source stands in for rdac64 behind the Vernier curve of three rows.
     - high
     - The curve is measured with the control voltage from rdac64 through line S's whole tap tree, line R's tree beside it; bench switches start the tree and vctl where they would settle at each code, so each code is read 110 ps after its change (design notes, 7.10). The model's curves of the trim in use are this curve.
     - Rows vernier_range, vernier_step and vernier_monotonic at every corner (blocks bench); ``make vernier_dac`` states the curve's accuracy against a run with every code settled, at ss_hot.
     - covered
   * - RL-5
     - The Vernier rows judge the rising edge only, while the odd slicers ride the falling edge.
     - medium
     - The curve run reads the falling and the rising edge of every code, each row takes the worse edge, and a flat step counts as a reversal; the model's odd slicers sample on the falling curve (design notes, 7.10).
     - Rows vernier_range, vernier_step and vernier_monotonic on both edges; unit tests of the worse-edge rule in both orders.
     - covered
   * - RL-6
     - A slicer that never resolves stops the bench, so no fault on slicer_resolve can be caught.
     - medium
     - A slicer that does not resolve prints its read window as its resolve time, a lower bound that fails the row, and the blocks bench goes on without the model (design notes, 3.8).
     - The circuit fault strongarm_tail_one_fin (the tail at 1 fin) on slicer_resolve in CI.
     - covered
   * - RL-7
     - The timing margin charges half a step for centring, less than training delivers.
     - medium
     - The timing margin charges the trained centring, the worse slicer's instant at the trained codes against the model's eye centre (design notes, 9.3).
     - Row margin_timing, printing budget_centring_ps.
     - covered
   * - RL-8
     - The lane's own measurements have no known-answer tests, and the results tables are typed.
     - medium
     - Known-answer tests for each measurement, and results tables generated from the sign-off values.
     - The unit tests themselves.
     - not built (known_answers)

7. Review of the repaired lane
==============================

The lane was reviewed again after the repairs of RL-1 to RL-7 landed, from its netlists, benches, logic, model, flow settings, pending list and the figures of a clean-clone sign-off run, with single short decks or logic jobs where a case needed a number. The locked limits gained rows pd_up, pd_down, pd_flag_clear, pd_flag_words and code_step, and put the flow and logic rows first. Eight faults were found. They are listed below with the fix taken so far and the test that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RR-1
     - A step of a DAC code while the strobe runs glitches the control voltage behind the binary tap tree: with the code bits skewed across the window the logic's constraints allow, the tree passes tap 63 or tap 0, and with the bits together the stale charge of the newly selected branch still moves the line outside the band between the two codes.
     - high
     - Double-buffered tap trees on every DAC output, a 2:1 transmission-gate mux at their outputs and rdac64's string at 2 kΩ: the logic writes the idle tree and swaps to it a word clock later (``rtl/dac_pingpong.sv``), so a step is one edge of sel; the vote discards the decisions from before a step, the idle move waits for the swap, and the model's line delays follow the swap and its lag (design notes, 7.11 and 7.13).
     - Row code_step at every corner (blocks bench, wire_scale 1, four decks writing the idle tree with bit 5 and the other bits at opposite ends of the window, both ways round); ``make track_step`` at ff_hot (no error in 160 bits, clk_e within 0.49 ps of the band); unit tests of the ping-pong and the discard, with a planted swap in the write's word that they catch.
     - met (code_step)
   * - RR-2
     - The Vernier curve's bench switches start line S's tree from levels computed from one operating point at code 0, so a broken tree passes the Vernier rows, and the trim points use an ideal source.
     - high
     - Each code's forced levels come from an operating point of rdac64 at that code with line R at 32, a code whose tree output lies more than 2 mV off its tap is no reading, and the trim points come through rdac64 with the same start; line R's tree in the curve deck is cut to its selected path (design notes, 7.12).
     - Rows vernier_codes, vernier_range, vernier_step and vernier_monotonic at every corner; a unit test in which a tree with one switch open fails the check through ngspice.
     - covered
   * - RR-3
     - The detector's function and flag checks on transistors stand in no row.
     - high
     - Rows pd_up, pd_down, pd_flag_clear and pd_flag_words read the figures the blocks bench prints.
     - The four rows at every corner; unit tests of the flag check's judging with one word not cleared (one wrong word) and with no word free of edges (refused).
     - covered
   * - RR-4
     - The timing margin measures centring from the PRBS7 eye's centre, not from the worst-case eye's.
     - medium
     - Not built yet.
     - Row margin_timing.
     - open
   * - RR-5
     - The lock code is taken before the lock vote's own step.
     - medium
     - Not built yet.
     - The logic case of data stopping in step 5 (a listed miss, logic_failures).
     - open
   * - RR-6
     - The VREF search's waits are never exercised, and training runs past 8 µs.
     - medium
     - Not built yet.
     - Row training_time (stretch).
     - open
   * - RR-7
     - The logic is not routed in CI, so flow_violations has no value in any run.
     - medium
     - The flow and logic rows stand first in the lock. The flow bench's stage is the configuration variable stage, carried in its name: lane-grt (global routing) in CI, whose pending row for flow_violations names that variant alone, and ``-D stage=final`` (detailed routing and extraction) for the routed variant and the release run. The routed variant has not been run yet.
     - Row flow_violations in the routed variant; the CI's pending row lane-grt:spec:flow_violations.
     - open (flow_violations)
   * - RR-8
     - Reruns that nothing reads, a tree that nothing uses, wires that do not scale.
     - low
     - Line R's tree in the Vernier curve deck is cut to its selected path (RR-2); the blocks bench ends after a slicer that does not resolve; the wire capacitors of the SR latch, the demux and the DAC tap trees and muxes scale with wire_scale (``doc/wire_loads.rst``). The CPU sum is still over the budget.
     - The CI's CPU sum (cpu_budget); the doubled-load rows.
     - open (cpu_budget)

8. Pending keys
===============

The keys used above stand on the pending list until the part is built and its test runs in CI. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Key
     - Part not built yet
     - Findings
   * - cpu_budget
     - A blocks run within 200 CPU s
     - RB-1
   * - known_answers
     - Known-answer tests of the lane's measurements, and generated results tables
     - RL-8

The cases of the second review that wait on those parts also stand on the pending list on their own, under the keys case_r2_5 and case_r2_6, each with the rule that the part must follow.
