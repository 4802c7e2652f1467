..
   ----------------------------------------------------------------------------
   design_notes.rst : design failures met, with cause and fix
   ----------------------------------------------------------------------------

==========================
nairn-strobe design notes
==========================

Each failure met while building the lane is listed below with its cause and the fix taken. Figures are from schematic simulations in ngspice 45 on the ASAP7 models unless a note says the model or the logic bench made them.

1. Channel
==========

1.1 Far-end coupling too weak
   The first parameter set gave −36 dB of far-end coupling at 6 GHz. The skin inductance and the series resistance are not mutually coupled, so they dilute the inductive coupling. The ladder was refitted with nearly equal inductive and capacitive coupling (kL 0.251, kC 0.20).

1.2 Characteristic impedance too high
   Z0 came out at 48.5 Ω because the internal inductance and the resistance were left out of the fit. L and C are now fitted to 45 Ω and 6.6 ps/mm at 6 GHz.

1.3 Zero loss tangent gave NaN
   A loss tangent of zero made the dielectric branch compute infinity times zero. The branch is now left out of the netlist when the loss tangent is zero.

2. Receive clocking
===================

2.1 Bench too slow
   The first stb_rx bench drove each pad with twenty kit inverters, about 520 devices with their parasitic networks, and one corner took 7.5 minutes. The last pad stages are now two transistors behind 12 Ω, and the step is 1 ps.

2.2 No operating point at the cold corners
   Gmin and source stepping failed on the latches and kit cells at ss_cold and ff_cold. Every bench with latches now starts from zero with the supplies ramped over 20 to 50 ps and the dividers held in reset (``uic``).

2.3 Skew between clk_e and clk_o
   The first sizing of clk_split gave 4.6 ps of skew, because the path with the transmission gate was slow. The even and odd sizes were searched over tt, ss_cold and ff_hot, which brings the skew below 0.4 ps.

2.4 Duty distortion in stb_rx
   With the common mode moved by ±10 %, stb_rx gave 1.5 to 2 ps of duty distortion, because its 2-fin cross-coupled pairs were too weak. They are now 4 fins, and the output pmos was retrimmed to 8 fins, which holds the distortion within ±0.45 ps.

2.5 Complement skew in rx_clkgen
   qb of the divider lags q by its NOR gate, which gave 5 to 9 ps between the divided clocks and their complements. A first split loaded q with a 20-fin driver and slowed div2 to 68 ps. Each pair is now split from q through a 6-fin buffer.

3. Slicers and demux
====================

3.1 Slicer memory
   The StrongARM remembered its last decision by about ±5.6 mV, because the SR latch's NAND inputs sat at the top of its nmos stacks and loaded the slicer differently in each state. The slicer-driven device now sits next to vss, which cuts the memory to ±0.2 mV.

3.2 Bistable cells without an operating point
   Results were NaN at ss_cold. The benches now start from zero with a 30 ps supply ramp.

3.3 Zero-ohm output alias
   Zero-ohm resistors that renamed the rx_slice outputs made its run take more than 15 minutes. They were removed and the nets named directly.

3.4 Even tree sampling on its own data edge
   Every div2 and div4 edge follows a clk_e rising edge by a few ps, which is where the even SR latch changes. The even bit is now retimed on clk_o by a seventh demux2 before the tree.

3.5 VREF kickback
   The VREF node ran from the DAC's tap tree straight to both StrongARM inputs, the edge receiver and the replica's dummy slicer. On the short tt lane deck it moved 185 mV peak to peak, and the worse slicer's threshold was 95.6 mV off its mean at its sampling instants (78.4 mV at ss_hot). The eye was measured against the mean, so no figure showed it. Each bit now has its own filter (10 kΩ and 120 fF for the slicers, 10 kΩ and 20 fF for the edge receiver, which keeps the pad-driven kick of dq_edge_rx off the slicers), and the replica's dummy slicer reaches the DAC through its own 10 kΩ and 20 fF. Whole lanes with the filter, outside sign-off, gave 2.91 mV at tt and 3.93 mV at ff_cold at the sampling instants, within one step (4.4 mV). A capacitor from each slicer input to its clock, to cancel the kick, made the error worse and was dropped.

3.6 VREF settling after a code change
   The DAC's output resistance is 13 to 55 kΩ over codes and corners, and with the filter capacitance a one-code step takes 9.1 ns at tt and 13.9 ns at ss_hot to settle within a quarter step, and about 93 ns in a byte with nine filters on one DAC. Training sweeps VREF at 8 words (10.7 ns) a code, so at ss the sweep reads each code before it has settled. A DAC output of about 2 kΩ or less (a buffer per byte, or a lower-resistance tree) would settle the byte in about 3 ns, but a follower over 0.3 to 0.7 of a 0.665 V supply needs a rail-to-rail input stage; the search cancels the lag instead (10.9), and the settling of a byte is now measured at every corner (3.9).

3.7 VREF start-up drift in the lane
   The lane's vref_error_mv read 10.8 to 12.5 mV in the sign-off run of 6337f97 while the kick at the sampling instants was 1 to 2 mV. The run starts from zero, and the filtered VREF was still rising through the measured window. Starting the VREF nodes at the code's tap (``.ic``) did not help: during the 50 ps supply ramp the tap tree's inner nodes, still at zero, pull the DAC node down to about 230 mV, and it recovers through the DAC's output resistance over several ns (ss_hot, on the tree of 7a95fda with that start: 11.98 mV). Starting all 338 DAC nodes from a separate operating point was tried and dropped, because the devices' internal nodes still start at zero and the node fell to 232 to 257 mV again. The lane now also prints the kick apart from the drift: vref_ripple_mv against a local mean over four clock periods, and vref_drift_mv, the change of that mean across the window. On the same ss_hot waveform they are 0.77 mV and 18.6 mV. vref_error_mv still counts the drift; the start-up stays an open item.

3.8 A slicer slip for the planted fault
   The second circuit fault was to be a slip in the StrongARM that fails slicer_resolve, the blocks row with the fewest corners. The cell is robust to single slips: at ss_hot (ss_cold) the resolve time of ±15 mV read 56.7 (49.4) ps with the tail at 2 fins for 16, 34.7 (30.3) ps at 4 fins, 67.7 (64.3) ps with the input pair at 2 fins for 24, 23 to 29 ps with the precharge, latch or SR-latch input devices at 24 fins, and 19 to 40 ps with other threshold flavours, all inside the row's 70 ps; asymmetric slips gave wrong decisions. With the tail at 1 fin the slicer resolves no decision within the clock's high phase, the offset search reads none either, and the blocks bench stops; in the sign-off run of commit 86ba8d4 that counted as no value for the row, not as a failed row, so the fault was not caught and was taken out (pending list, fault_circuit_blocks). The slips were tried with the resolve sub-bench alone, outside CI, on the cell of commit bdc0d7f, which is unchanged since. While planting them, the resolve bench read a mid-rail crossing of the clock pin during the supply ramp as a clock edge with a 2-fin tail; clock edges are now read after the ramp. The resolve measure now tests each cycle for no resolution before it reads the decision, which the SR latch then still shows from the cycle before, and a cycle that does not resolve, or decides wrongly, reads the read window (75 ps) as its resolve time, a lower bound that fails the row; the slicer prints slicer_resolved = 0 and the counts, leaves out the aperture, sensitivity and offset, which need a decision, and the blocks bench goes on with the other blocks and without the model. With the tail at 1 fin the blocks bench at ss_hot on a patched copy of the tree of this change read 75 ps with all four cycles unresolved and ended normally in 288 CPU s, so the tail is now the planted fault strongarm_tail_one_fin, run in CI.

3.9 VREF settling of a byte, measured
   The figures of 3.6 were estimates from one bit. The blocks bench now steps the DAC by one code into a byte of filters: the DAC with its transistor tap tree drives the nine slicer branches, the edge branch of DQ0 (the bit with the detector) and the replica's branch, at the bottom (code 0 to 1), the middle (31 to 32) and the top (62 to 63) of the range. Code 32, where all six bits switch, has the tree's highest output resistance (48.7 kΩ at ss_hot against 35.5 kΩ at code 31) and is the slowest step. In the blocks runs that made the model sets of this change (schematic, the tree of the change), the time constant at the slicers is 28.8, 48.7 and 27.5 ns at tt, 47.0, 79.4 and 49.3 ns at ss_hot, 40.8, 88.7 and 39.9 ns at ss_cold, and 15 to 28 ns at ff; the middle step reaches a quarter step after 67 ns at tt, 110 ns at ss_hot and 123 ns at ss_cold. After the code edge the DAC node kicks for under 1 ns (up to ±2.8 mV there, 0.05 mV at the slicers), and the rest is a single exponential to 1e-4 of the step. The sub-bench costs 10 to 13 CPU s a corner with a 1 ns step limit, which moved τ by 0.1 % against a 50 ps limit. Its slicer and receiver inputs are capacitors of 0.08 fF a fin, the largest gate capacitance found on the kit's devices over the corners, since those gate-only nodes gave singular matrices at the cold corners; they are 2 to 4 % of the load. The model's VREF follows a first-order lag with these time constants, interpolated in code between the three steps.
3.10 Slicer unresolved at the lowest VREF codes at ss_cold
   With the input common mode at the taps of VREF codes 0 to 3 (0.300 to 0.319 of vdd), the blocks bench's resolve deck at ss_cold left the ±15 mV cycles unresolved within the 75 ps read window, against the 70 ps limit; code 4 read 67.9 ps and vdd/2 15.8 ps (schematic, commit c258bf2, outside CI; the other four corners resolve within 40 ps at code 0). The input pair is nmos over the tail, and at a common mode near 0.2 V with the slow, cold thresholds it has too little gate drive to discharge dp and dn within the clock's high half. No fix was taken, because no trained decision lies there: the trained VREF codes are 23 to 28, and the VREF search at ss_cold reads errors at codes 0 to 3 in any case, since the eye's lower boundary at its line S code lies at 0.40 of vdd. A complementary input pair, or a VREF range that starts higher, would remove it. The resolution rows are taken at vdd/2, and the datasheet says so.

4. Phase detector
=================

4.1 Third flop sampled too late
   With flop C clocked after the B clock, its window was only one UI less the half-UI delay, and toggling data read as alternating decisions. A is now retimed on the B clock by a fourth det_flop, which widens the window to about one UI, and the late delay was set from the measured slack.

4.2 Sampling instant moved with polarity
   The det_flop clock and its complement were one inverter apart, which moved the sampling instant by 5.1 ps with clock and data polarity and acted as extra dead zone. Matched clock phases and a retrimmed latch inverter hold it to 0.6 to 0.9 ps.

4.3 Flag not cleared at ff_hot
   The clear pulse of edge_flag reached only about 8 ps above half swing, leaving the latch near metastable. Rvt delay stages, a 4-fin pull-up in the pulse gate and a 2-fin loop inverter fixed it. The flag now clears on the rising edge of ``clr``, so a clear held for a whole word clock cannot drop decisions.

4.4 Detector windows against the crossing spread
   The half-UI chain of four vernier_ref cells was 55.3 ps at ss_hot, which left 28 ps for DOWN against a 40 ps spread of data crossings, and about 71 ps with doubled wire loads. The chain is now two vernier_ref cells and one 4/3-fin lvt inverter, which also sharpens the B clock (its polarity skew at ss_hot with doubled loads fell from 6.9 to 1.1 ps). The UP window is 24.4 ps at tt, 36.6 ps at ss_hot, 31.8 ps at ss_cold, 20.9 and 17.9 ps at ff, and 31.0, 46.2 and 41.9 ps with doubled loads at tt, ss_hot and ss_cold, so both windows exceed the 14 ps crossing spread that the model gives at ss_hot with the resized driver. Three cells left only 23 ps for DOWN at ss_hot with doubled loads.

4.5 Late edge out of its window
   The ten 1-fin rvt inverters of the late edge grew 2.3 times with doubled loads at ss_hot and pushed flop C past its window, and the UP check failed at tt with doubled loads. The late edge is now four vernier_ref cells and three 2-fin lvt inverters, which scale with corner and load as the flops do. The XOR is stable from its settling to its next change, about one UI later, so the chain balances flop C's setup and hold at its own clock: 15.8 ps of setup at ff_cold and 14.9 ps of hold at ss_hot with doubled loads are the least.

4.6 Retime race at ss_hot with doubled loads
   In the full function scan (``make pd_scan``) at ss_hot with doubled loads, flop A's clock-to-output grew from about 43 ps to 56 ps near its sampling instant. Flop R, clocked on the B clock 46 ps after A's clock, caught qa in transition, and the scan read UP, DOWN, UP within 2.5 ps at A's sampling instant. Over the scan qa moved up to 9.8 ps after R's clock pin, and 19.3 ps at ss_cold with doubled loads, which passed only by chance. R is now clocked one vernier_ref cell after the B clock, B reaches the XOR through a matching cell so that both XOR inputs still change together, the late chain has a fifth cell, and a small gate load keeps the B clock's load, so the A and B sampling instants moved by at most 0.026 ps (the dead-zone record was not remeasured). With this change (schematic, scans outside CI on commit bdc0d7f with this change, which commit 370447d made) the scan passes at all five corners and at tt, ss_hot and ss_cold with doubled loads. The scan now prints the least time from qa's change to R's clock pin: 4.8 to 11.8 ps, and -4.0 ps at ss_cold with doubled loads, where R's own sampling instant a few ps after its pin still took the settled value; the race is wider, not closed. A second cell on R's clock and on B, with one more late-chain cell, would add about 10 to 15 ps and is not tried. Flop C's least setup is 16.0 ps (ff_cold) and its least hold 14.8 ps (ss_hot with doubled loads, 13.5 ps in the scan); its late edge lies at 0.20 (ff_cold) to 0.75 (ss_hot, doubled loads) of its window, the balance of 4.5, since one chain cannot sit mid-window at both. Both detector windows exceed the data crossing spread at every corner and load; the least is the DOWN window at ss_hot with doubled loads, 37.2 ps against 14.0 ps.

4.7 Dead zone on the first driver's waveform
   The dead-zone bench (``make dead_zone``) drives phase_det at ss_hot with a PRBS7 pad waveform recorded from the transmitter, pads and channel, repeated every PRBS7 period, and steps the strobe about the lock point. On the first driver's waveform (38 ps crossing spread) the half width for a 12-of-16 vote read 8.0 ps, and 7.3 ps with doubled loads, against 2 ps in the budget. With the resized driver a scan from −16 to +16 ps on the tree of commit 544ddac failed: P(UP) fell only from 1.0 to 0.32, and a second scan from 0 to 36 ps gave P(UP) 0.61 at 0 ps where the first had read 0.88. The bench resampled the pad on a 2 ps grid whose whole number of steps made the repeated period 0.67 ps longer than 127 UI, so the data slid about 11 ps against the strobe over a 17-step scan, which widened and shifted every scan, the first driver's too. The grid now divides the period exactly, a unit test holds it to the period, and the run's last decision is read before the run ends (both scans above stopped on that too). With the fix, the bench of commit c1dd387 at ss_hot on the resized driver (schematic; 22.8 ps crossing spread at the pad, steps −12 to +12 ps by 3), P(UP) falls from 1.0 to 0.06 and the half width is 4.08 ps, centred 2.2 ps after the lock point; the model's derivation, which takes the edge receiver as an ideal sampler, gives 1.75 ps. The result goes to ``tests/cases/dead_zone.json``, and the blocks bench's model budgets the wider of the two at a corner with a record, so margin_timing at ss_hot now carries 4.08 ps. Only ss_hot at wire_scale 1 has a record.

4.8 Edge flag cleared once
   loop_retime drove ``clr`` from the synchroniser's first flop, which stays high while every word's flag is captured, and edge_flag clears only on a rising ``clr`` (4.3): from the second word on the flag was never cleared, every word counted as a fresh decision and a word without data edges voted the last decision again. On the logic of commit a7ba454 with a model that clears on a rising clear, data that stops in steps 4 to 7 walked C from 30 to 0 and ended on a second saturation or a tracking saturation with no missing-data flag, and a DQ held static for 64 words while tracking moved C by 4 codes. The model had cleared the flag on the level, so no case showed it. ``clr`` is now the exclusive-or of a flop that toggles on the word clock's rising edge and its copy on the falling edge: high in the first half of every word, a clock-to-output after the edge at which the first flop took the flag, and glitch-free, since one input moves at a time. The model clears only on a rising clear, taken from ``clr`` in both halves of each word. In steps 4 to 7, whose patterns put a data edge in every word, 128 words (a sixteenth of the lock time-out) without a fresh decision now flag missing data and end the training. On transistors, the detector's short check in the blocks bench runs the flag cell with its clear driver, a copy of the late-edge clock and flop C's load through four words with a clear pulse each (two with an edge, two without): no wrong flag at any corner, with the clear pulse above half swing for 17 to 18 ps at ff_hot and 22 ps at tt (the pulse of 4.3 reached 8 ps); with ``clr`` held high the same deck reads one wrong word (pd_flag_clear_errors). The extra deck costs about 6 CPU s a blocks run; the same words in the detector's own deck cost 29 s.

5. Transmitter
==============

5.1 Driver impedance at the slow corners
   The ratio of ss to tt resistance is about 1.38 for the nmos and 1.54 for the pmos, and a series resistor grows at ss with res_scale. A driver of 42 Ω at ss and about 40 Ω at tt cannot both hold. The ss limit was kept, so the driver is 23 to 26 Ω at tt (pad held 50 mV from the rail) and 17 to 23 Ω at ff.

5.2 Operating point and ringing
   The transmitter bench had no operating point at ss_cold, and the impedance run warned of a singular matrix. Every transmitter run now starts from zero. Trapezoidal integration rang at ss_cold with 16 iterations a time point, so the benches and the lane use Gear integration, which cut the CPU by eight.

5.3 Clocks missed their first high phase
   The bench clock sources held their first level, so the tree kept its start-up state before word 0. Each clock now starts on whichever edge comes first, and the fill bits are zeros.

5.4 Duty distortion on the pad
   The pull-down was weaker than the pull-up on a toggling pad, by 3 to 8 ps. The nmos went from 210 to 226 fins.

5.5 Driver judged at mid-swing
   The first driver read 39.7 Ω at ss_hot with its pad 50 mV from the rail, but its pull-up was 59 Ω with the pad at vdd/2, where the line is driven, and the PRBS7 eye at ss_hot was 259 mV and 0.52 UI wide. The driver is now sized with the pad at vdd/2. A 384-fin pmos and a 320-fin nmos give 40.4 Ω and 36.0 Ω at ss_hot, 31.8 Ω and 31.4 Ω at ss_cold, and 18.7 to 27.1 Ω at tt and ff. The last pre-driver stages grew with the driver (46/35 and 36/26 fins). A lane run at ss_hot outside sign-off, with codes from the earlier written rule, gave an eye of 508 mV and 0.76 UI with no error in 128 bits.

5.6 Pad duty against eye width
   With a 288-fin nmos the strobe pad stayed high 10 to 15 ps longer than low, 3 to 6 ps of it from the last mux. Turning the pull-up on more slowly balanced the duty but delayed rising edges after long runs by up to 14 ps, and the eye at ss_hot closed to 0.71 UI. The pull-down was strengthened instead, which keeps both edges fast. The pre-driver and driver now add −4.0 to 3.5 ps of duty, and the pad shows 2.1 to 7.9 ps. The difference between ss_hot and ss_cold follows the pmos-to-nmos strength ratio over temperature, which no single size removes.

5.7 Ringing at ff_cold
   At ff_cold the 19 Ω driver against the 45 Ω line rings the unterminated receive pad to about 1.0 V and −0.3 V. The eye is 724 mV and 0.97 UI there in the transmitter eye bench, and the pad clamps are not modelled.

6. Lane and strobe path
=======================

6.1 Lane operating point
   The whole lane found no operating point at tt. Dynamic and true gmin stepping failed with singular-matrix warnings on the gate loads of the slicer clocks, and only source stepping converged. The lane now starts from zero with its supplies ramped over 50 ps and the dividers held in reset for 600 ps.

6.2 Lane CPU time
   BSIM-CMG under OSDI costs about 12 µs a device for each Newton iteration, whether the device switches or not, and ngspice has no bypass for it. The first lane deck, with eight dummy StrongARMs on each slicer clock and two kit inverters behind each bench source, cost about 8 CPU seconds a bit. The dummy slicers became gate loads of the same fins, and each bench source has one kit inverter. The first lane then cost about 2,800 CPU s at tt. The step limit is now 1.5 ps with Gear and KLU, and the run is 128 bits with a 25 UI tail. On the tt deck cut to 3.5 ns, against a 0.5 ps run, the 1.5 ps limit puts the slicer clock edges 1.4 to 1.6 ps late and the data crossings 0.5 ps late, and the slicer input within 24 mV (4.6 mV rms). A 2 ps limit put the clocks 2.0 to 2.3 ps late, a quarter of the centring limit, and was not taken. KLU gives the same waveforms for 11 to 16 % less CPU. A whole tt lane with the sparser tap trees of 7.7 cost 1,156 CPU s. The blocks bench no longer runs the transmitter bench (about 35 to 70 CPU s), whose figures no row and no model input read; they come from ``make tx-char``. The strobe-path bench drives the replica's reference from the VREF tap behind 30 kΩ instead of simulating the VREF DAC, which feeds nothing else in that deck; its delays at tt moved by at most 0.002 ps. With both, blocks runs on the tree of commit 3353334 cost 416 to 441 CPU s at the five corners, against 559 to 611 s in the sign-off run of 5b91526 (strobe path about 150 s, Vernier about 200 s). In the sign-off run of commit d2b11cd a blocks run cost 367 to 478 CPU s, a lane 1,263 to 1,484 s, and the whole run 9,922 CPU s with the logic bench and the planted logic fault's rerun, against 12,175 s in the run of 5b91526.

6.3 Eye framed across a UI boundary
   The first eye measurement picked the bit grid with the tallest opening. On this unterminated line the opening is tallest just before the next crossing, so the grid cut the eye in two and the width read 0.32 UI instead of 0.81 UI. The grid now starts at the mean data crossing folded into one UI, and the eye centre is the middle of the opening at the reference.

6.4 Vernier memory after idle
   In the first strobe-path bench the strobe ran in bursts after idle gaps. At code 0 the line's delay grew by 33 ps over the first four strobe cycles of a burst, because the Vernier load nodes keep charge from the last edges through their weakly conducting switches. The strobe now runs on across the code changes, and delays are read once the control voltage has settled. The same effect will move the strobe for a few cycles after wake from idle, which the idle bench must cover.

6.5 Signed centring error
   The lane printed its centring error with its sign, and a row with a lone maximum fails a negative figure that meets it only by its sign, so the first sign-off run with trained codes failed centre_error at ss_hot on −0.101 UI. The row bounds the distance from the eye centre, so both benches now print its magnitude, with the signed figure beside it (centre_error_signed_ui).

6.6 Centring at ss_hot on trained codes
   In the sign-off run of commit 6337f97 the logic trained line S to code 30 at ss_hot, where the model put the eye centre at code 31, and the transistors' eye centre lay at code 33.0. The odd slicer sampled 8.4 ps early and the even one 5.7 ps early, 0.101 UI against the specification's 0.1. The model composes the strobe path from the strobe-path bench at the bench's trim (trim 1 at ss_hot) and scales that curve to the trained trim (trim 2), taking code 0 as equal at every trim, and the training ended one code below the model's centre, as the skew sweeps of 10.1 do. Not fixed yet, first attempt. Measuring the strobe path at the trained trim, or the code-0 delay of every trim, would remove the first cause.

6.7 Blocks bench stopped on a failed training
   With the planted pre-driver fault, the logic failed its training on the model at tt (UI measurement, step 2), and the blocks bench stopped with an error before it printed the model's margins, so the margin row had no figure and the sign-off check would have seen a crash, not a missed row. The bench now keeps the model's figures when the logic ends a training with its fail flag, prints training_failed = 1 and no centring figure, and exits 0; a crash of Icarus or cocotb still stops it with an error. The patched blocks run at tt on the tree of commit 3b21218 then printed pda_margin_ui 0.120, and the lane mode stops, since it has no codes to run.

6.8 Drift lane at 0.665 V
   ``make drift`` (design review, DR-7) trains the logic on the tt model set, tracks it while the supply falls to 0.665 V (the set made by the supply rule of ``nairn.logic.supply_sets``), and runs the transistor lane at tt and 0.665 V with the codes held at the end. On commit 351747b (schematic lane, 128 PRBS7 bits, seed 1, outside CI): the logic trained to C 30 and line S 28 at 0.70 V and held C 27 and line S 25 on trim 2 at 0.665 V, where the model put the centring at +3.7 ps; the transistor lane had no bit error, a 610 mV eye and a centring error of +0.029 UI (2.4 ps). A training at 0.665 V itself would have chosen trim 1 and line S 26. The run took 21.5 minutes on one core, 906 CPU s of it in the lane transient.

6.9 Lane tap trees cut to their selected paths
   The lane holds its DAC codes for the whole run, yet each of its three tap trees held 140 devices, each costing the same CPU in every Newton iteration whether it switched or not. The lane now writes rdac64 and vref_dac into its run folder with each tree cut to the selected path of its held code: the on switches from the tap to the output and, beside each node of that path, the off switch (or gate pair) that joins it to its sibling branch, whose far terminal is tied to the tap that branch passes; 13 or 14 devices stay of each 140, and the twelve code inverters go, their outputs held at the rails (``nairn/blocks/tap_path.py``). ``make tap_path`` at tt, on the tree of commit 984639c with this change (schematic), compared each cut tree with the whole one: the strobe-path delays (even, odd, replica) with both lines' codes held at 0, 32 and 63 moved by at most 0.051 ps, and vref_dac's level and its clocked kick into a byte of filters at codes 0, 32 and 63 by at most 0.0004 and 0.010 mV (0.016 mV at ff_hot, 0.005 mV at ss_hot). A tt lane with the cut trees gave the same bits and block figures, a centring within 0.01 ps and an eye width within 0.064 ps of the whole-tree lane of commit 984639c's sign-off run; its VREF start-up figures moved, since the whole tree's other nodes no longer charge while the supplies ramp: vref_drift_mv read 16.9 against 18.1 mV and vref_error_mv 11.6 against 12.4 mV (pending list, vref_start). The lane deck took 20 % less CPU, 861 against 1,080 CPU s when both ran side by side. The same comparison found that the strobe-path bench, which steps both lines' codes through 0, 32 and 63 in one run, reads code 32 0.33 to 0.58 ps early against the codes held from the start, while codes 0 and 63 agree within 0.01 ps; the bench now holds each code from the start of its own run (7.13).

6.10 Where the CPU of a sign-off run goes
   The clean-clone sign-off run of commit 331f83b cost 15,808 CPU s against the budget of 13,000 (pending list, cpu_budget). Read from the sub-bench figures that each bench prints: the five lanes cost 1,480 to 1,581 s each, about 800 s of it in the blocks their training needs (Vernier 443 to 473 s, strobe path 138 to 157 s, the short strobe-gate check 78 to 85 s, slicer 45 to 58 s, detector 30 to 33 s, edges 17 to 20 s) and about 700 s in the transistor lane itself; the five blocks runs 794 to 873 s (Vernier 419 to 499 s, strobe path 128 to 156 s, code step 113 to 143 s, slicer 44 to 62 s, detector 32 to 38 s, edges 18 to 26 s, VREF settling and the model under 6 s); the three doubled-load blocks runs 556 to 574 s (Vernier 354 to 376 s, strobe path 108 to 115 s); the flow bench 1,924 s; the logic bench 257 s and its fault 167 s. The Vernier curve is the largest single item, thirteen runs of about 440 s, 5,700 s of the run, and the lanes repeat the blocks runs' Vernier curve and strobe path at their own corners, about 3,000 s, because a bench cannot read another bench's figures from the same run. Every sub-bench of the doubled-load runs feeds one of their rows (the margins need the model, and the centring the strobe path and the training), so skipping sub-benches there gains nothing but the VREF settling's second. Not mended.

7. Vernier line and DACs
========================

7.1 Singular operating point
   Newton met singular matrices on the internal nodes of the gate-capacitor devices at every corner and failed outright at the cold corners. Every deck with Vernier cells starts from zero with ``uic``.

7.2 Floating nodes at −40 °C
   Any node reached only through an off transistor made the operating point fail at −40 °C. Each capacitor node has a bleed to vss of 1 MΩ per fin, and the reference cell's switch has its source on vss.

7.3 Ideal trim source stalled a transient
   A voltage source straight on the trim gates gave "timestep too small". Trim and code bits now reach the cells through 1 kΩ, as a register output would.

7.4 Pulses lost at ss_hot on the widest trim
   The capacitor nodes remembered the previous pulse width, and the line multiplied duty-cycle error by 5 to 8 until pulses were swallowed. The bleed resistors and a 3-fin pmos in each inverter bring the gain to about 1.8.

7.5 Trim windows did not cover the corner spread
   With trim units in the ratio 1:2:3:4 there was a gap between trims in which one UI could not span 36 to 52 codes, and tt and ff_hot fell near it. The units are now 17, 24, 32 and 39 capacitor fins.

7.6 Widest range read short at ss_hot
   After a large step of vctl the pulse widths take about two strobe periods to settle, so the first curve gave 228 ps instead of 242 ps. Code slots at 63 are longer, and the slots are ordered so that every large jump increases delay.

7.7 Tap trees of transmission gates
   Each DAC tree held 264 static devices, and the three trees were a third of the lane's devices and two fifths of its CPU. Each tap now passes one kind of switch with at least 0.23 V of gate drive at ss (nmos for codes 0 to 7, pmos for codes 8 to 63, transmission gates at the top two levels), 140 devices a tree. Every code lies within 0.5 mV of its tap at every corner, the worst at code 63 at ss_hot, where leakage is largest.

7.8 Trim rule against the tracking room
   The Vernier bench took the narrowest trim at which one UI spans at most 52 codes, which gave trim 0 at tt and ss_cold, only 12 to 25 ps beyond one UI at each end, less than the strobe path's temperature drift. It now takes the narrowest trim at which one UI spans at most 32 codes, the rule the training logic applies, so both lines keep about 40 ps of room at each end. At tt this is trim 2 (171.6 ps, largest step 3.28 ps).

7.9 Curves of the trims not in use
   The model took the curve of a trim not measured at every code as the measured trim's curve scaled to its range, with code 0 kept. At ss_hot, where the logic trained on trim 2 while the bench measured trim 1, a full curve at trim 2 (Vernier bench forced to trim 2, tree of commit 7a95fda, schematic) differed from the scaled one by up to 3.0 ps (2.0 ps near code 30, where the codes were trained), and code 0 differed by 0.7 ps; the strobe sampled that much earlier than the model had it. The Vernier bench now measures every trim at codes 0, 16, 32, 48 and 63 in one run, its slots ordered by rising delay, and the model's curve of each other trim is the scaled curve plus a piecewise-linear correction through those points. Against that full trim-2 curve the error is now at most 0.61 ps (0.1 ps at code 30), with the points from the Vernier bench of commit 508845e at ss_hot. The extra slots cost no measurable CPU: 203.7 s for the whole Vernier bench at ss_hot in that run, against 204.0 s in the lane run on the tree of 7a95fda.

7.10 An ideal control voltage in the Vernier curve
   The curve behind rows vernier_range, vernier_step and vernier_monotonic, and the model's curves, drove vctl from an ideal source at each code's tap behind 200 Ω and read rising edges only, while the odd slicers ride line S's falling edge (design review, RL-4 and RL-5). The curve now comes from rdac64 through line S's whole tap tree, with line R's tree on the same string at code 32, and reads the falling and the rising edge of every code. Behind the tree's 13 to 55 kΩ a code changed 50 ps before its edge does not settle, and a run that holds every code ten periods with the tree alone, the reference, costs 1,200 to 1,663 CPU s at ss_hot. The tries, each a curve at ss_hot at trim 0 on the working tree before commit 2d1f96a (schematic), against that reference: a bench switch holding vctl at the new tap for 40 ps after each change read up to 6.5 ps off (rising) and 6.1 ps (falling), in a pattern that followed the number of code bits that changed, because the tree's own complement of bit 0, a 1-fin inverter on 32 switch gates, swings in about 200 ps at ss_hot, after the switch had opened; holding every node of the tree too read up to 11.5 ps off; holding the complement bits as well removed the pattern and left a smooth error of up to 1.1 ps (rising) and 2.0 ps (falling), largest at codes 24 to 47, where the tree's resistance is highest: the line's kick makes vctl ripple by about ±10 mV, and a held level builds that ripple again with the tree's time constant, although the mean of vctl over a period equals its tap within 0.2 mV, so that carrying the mean across the change changed nothing. The bench now holds vctl at its own value one period before the switch opens, at the code before, plus the step between the two taps, which carries the ripple at the phase where the switch opens. Against the reference that reads within 0.29 ps (rising) and 0.60 ps (falling), the range 0.05 and 0.11 ps long and the largest step 0.05 and 0.13 ps large, where the ideal source, read on both edges in the same way, is up to 1.19 ps slow (rising) and 1.09 ps fast (falling), since it misses the ripple (``make vernier_dac`` on commit 2d1f96a, schematic, trim 0; bench curve 318 CPU s, ideal source 74 s, reference 1,200 s); code 1 read 0.5 and 0.9 ps early until the hold started at code 0's tap rather than at zero. Carrying every node of the tree the same way was stopped after 980 CPU s, more than three times the cost. The Vernier part of a blocks run now costs 331 to 357 CPU s, against 129 to 139 s with the ideal source in the sign-off run of commit 984639c, and a blocks run 541 to 574 CPU s (the seven blocks runs of commit 2d1f96a that made the model sets, side by side on 8 cores with three other ngspice runs), against the 400 s allowed (pending list, cpu_budget). The record of ``make vernier_dac`` is tests/cases/vernier_dac_ss_hot.json, with doc/plots/vernier_dac_ss_hot.png; ss_cold was not run. The model's odd slicers now sample on the falling curve; in the blocks runs of commit 2d1f96a the falling range is 2.9 to 4.5 ps shorter than the rising one, and every corner meets the rows on both edges (range 164.9 to 174.6 ps on the falling edge, largest step 3.29 to 3.68 ps on the rising one, no reversal). The other trims' curves are still the measured curve scaled through their points, which the points run reads on the ideal source, on each edge.

7.11 Code steps through the binary tap tree
   The DAC codes step while the strobe runs, and each tap tree decodes its six bits in binary, so a step such as 31 to 32 switches every level of the tree at once (design review, RR-1). The blocks bench now steps line S between codes 31 and 32 through rdac64 with line S's whole tree, line R's tree cut to code 32, and the line's own load (clk_split driving the clock pins of nine slicer pairs), with the code bits through 1 kΩ and 15 ps edges, bit 5 at one end of the 40 to 350 ps window that the logic's constraints allow after the word clock and the other bits at the other, both ways round and in both directions (``nairn/blocks/code_step.py``). Each of its two decks starts from rdac64's operating point at its first code, reads that code's delays before its first step, and holds each step two word clocks; every output edge from the first bit change on is read against the band between the two codes' held delays, and a step that does not end within 0.2 ps of the new code's delay, or loses an edge, reads one UI. On the present tree the line leaves the band by 84.7 ps at tt, 72.1 ps at ss_hot, 83.4 ps at ss_cold, 77.8 ps at ff_hot and 88.0 ps at ff_cold (the blocks runs of commit 2fb40f3 that made the model sets, schematic; the decks cost 126 to 151 CPU s a corner): with bit 5 early the tree passes tap 63 for 310 ps and vctl rises up to 216 mV, with bit 5 late it passes tap 0. With all six bits arriving together at tt, as a register beside the tree would give them, the line still leaves the band by 10.8 ps and vctl by 26 mV (the same deck with every bit at 195 ps, on the working tree before commit 2fb40f3): the nodes of the newly selected branch hold the taps of the old code's low bits (n5_1 holds tap 63 before 31 to 32) and share that charge with vctl. ``make track_step`` ran the transistor lane at ff_hot with line S stepping 30, 31, 32 and 31 on word-clock edges, bit 5 37 ps ahead of the others, the fast library corner's spread: no bit error in 160, but clk_e moved 3.2, 11.2 and 27.7 ps (0.33 UI, early) outside the band at the three steps, and vctl_s 71 mV below its band at 32 to 31 (tests/cases/track_step_ff_hot.json, schematic, 929 CPU s).

   The cure was tried on prototype decks outside the repository, each the code-step deck at one corner on the working tree before commit 2fb40f3 (schematic). A string at a quarter or a tenth of its resistance, one tree, bits together: 10.2 and 9.8 ps, so the stale charge of the tree, not the string, sets the glitch. Two tap trees for line S on the same string with a 2:1 transmission-gate mux (2-fin nmos, 4-fin pmos) at their outputs, the idle tree taking the new code a word clock before the mux swaps to it: 2.7 ps at tt with the bits together and 3.1 ps at ff_hot with bit 5 37 ps early. The rest came from the string: the idle tree's leaf switches, 64 gates on each code bit and its 1-fin complement, kick every tap by −82 and then +18 mV, which the 16 kΩ string takes about 400 ps to recover, and line S's tree passes that to vctl. With the same two trees and the string at a quarter of its resistance (tap levels unchanged, about 120 µW a string, under 1 fJ a bit with a ninth of it counted) the line stays within 1.32 ps of the band at tt, 1.33 ps at ss_hot, 1.38 ps at ss_cold, 1.25 ps at ff_hot and 1.13 ps at ff_cold with the bits together, and within 1.06 to 1.18 ps with bit 5 310 ps early (tt, ss_hot, ss_cold, ff_cold); a swap between two trees that already hold neighbouring codes, which is every step of C's dither, moves the line within 0.01 ps of the band. Double-buffered trees with a stiffer string are the cure taken forward; they are not built yet, so row code_step stands on the pending list with its figures.

7.12 A forced start that hid a broken tree
   The curve's bench switches started line S's tree from levels computed from the taps of one operating point, taken with line S at code 0 and line R at 63, while the curve ran line R at 32, and the trim points drove vctl from an ideal source at each tap (design review, RR-2). An open tap switch, or a dead complement inverter, was then forced to the right level, held it on its own capacitance, and the Vernier rows passed. Each code's levels now come from an operating point of rdac64 at that code with line R at 32, one ngspice run with an ``op`` a code, and a code whose output lies more than 2 mV off its own tap, or line R's off tap 32, is no reading: it counts out of vernier_codes and stands at its read window on the curve, as a lost edge does. With one switch of the tree removed (Npb3_1) the check flags codes 12 and 15, 166 and 126 mV off, in a unit test through ngspice; the Vernier bench at tt with Npa3_6 removed ran to its end with codes 48 to 51 thrown out (13 to 15 mV off), vernier_codes 60 and four reversals. A dead complement inverter of bit 0 is caught narrowly, because its floating gate settles near 0.52 V and codes 1 and 3 read 2.3 to 3 mV off. From zero volts Newton failed at every code before gmin stepping converged, about 0.4 CPU s a code, so the first Newton pass is skipped; source stepping alone hung at ss_cold. The trim points now come through rdac64 with the same start. A trim change kicks vctl through the line's switched loads by up to 15 mV for about 200 ps, which the tree restores slowly, so the trim slots hold the bench switches 150 ps: against slots three times as long they read within 1.24 ps (rising) and 1.06 ps (falling) at tt, where a 40 ps hold read up to 3.8 ps off and the ideal source 1.5 ps. Line R's tree in the curve deck is cut to its selected path at code 32; against the whole tree at tt the curve moved by at most 0.042 ps (rising) and 0.019 ps (falling), and the deck cost 239 against 334 CPU s (tests/cases/vernier_line_r_cut_tt.json, schematic). The same runs show vctl_r, line R's output, taking a 6 mV spike of about 20 ps at each change of several of line S's bits (15 to 16, 31 to 32, 47 to 48) through the string the two trees share. In the blocks runs of commit 2fb40f3 (schematic) every code lies within 0.5 mV of its tap and no code is thrown out, the worse edge gives a range of 164.9 to 174.6 ps and a largest step of 3.27 to 3.64 ps with no reversal at the five corners, and the trim in use is unchanged. The Vernier part cost 293 CPU s at tt with the machine otherwise lightly loaded (operating points 28 s, trim deck 66 s against 30 s with the ideal source, curve 198 s, reference chain 1 s); in those seven blocks runs side by side on 8 cores it cost 494 to 534 s, against 405 to 464 s in the sign-off run of commit a5bda4b, so under load the operating points and the trim deck through rdac64 take back more than the cut tree of line R saves. The CPU seconds of the same deck grow by up to three quarters between a lightly loaded machine and eight runs side by side.

7.13 Double-buffered tap trees
   The cure of 7.11 is built. Each output of rdac64 (line S and line R) and of the VREF DAC has two tap trees on its string and a 2:1 transmission-gate mux at their outputs (2-fin nmos_slvt, 4-fin pmos_lvt, a local complement of sel), and the logic drives them through ``rtl/dac_pingpong.sv``: on a word-clock edge where the code differs from the driving tree's, the new code goes into the idle tree, and on the next edge sel flips to it, so the driving tree's bits never move, the idle tree has a word to settle, and a step is one edge of one bit that no skew splits across two word clocks. A register beside a single tree was not taken: with the bits together the stale charge of the newly selected branch alone moved line S 10.8 ps outside the band at tt (7.11). A filter on vctl would have had to hold its time constant within a stated range behind a tree of 13 to 55 kΩ at every code and corner.

   Writing the idle tree still disturbs the line: its leaf gates kick the string's taps, and the driving tree passes the kick to vctl. The coupling is through the string, not through the off mux (the same deck with the idle side's mux removed read the same to 0.01 ps), and the excursion scales with the string's resistance: on one deck at tt (32 to 31, bit 5 early, the working tree before the commit that built the trees, schematic) the line moved 1.96 ps before the swap with the string at 4 kΩ, 1.02 ps at 2 kΩ and 0.55 ps at 1 kΩ. The string is at 2 kΩ, an eighth of the single-tree string, with its taps unchanged: about 245 µW, under 3 fJ a bit of the byte. The VREF DAC keeps its 16 kΩ string, since it steps only in training, whose search waits hundreds of words after each step.

   The code-step deck now writes tree B of line S with the other code, bit 5 at one end of the 40 to 350 ps window and the other bits at the other, both ways round and in both directions (four decks), and flips sel a word later at 40 ps, the window's early end, which leaves the idle tree the least time to settle; tree A, which holds its code, runs cut to its path. The swap a word after the write is the whole of a step of C's dither between two codes the trees already hold, and of every step back. On the working tree (schematic, one run a corner side by side on 8 cores) the line stays within 1.02 ps of the band at tt, 0.73 ps at ss_hot, 0.84 ps at ss_cold, 1.07 ps at ff_hot and 1.18 ps at ff_cold, every step ends within 0.03 ps of the new code's delay, and the swap itself is monotone: the line approaches the new delay with a time constant of 78 to 140 ps (code_step_tau_ps) and lies within 0.2 ps of it 350 to 521 ps after sel (code_step_lag_ps). Seven time constants are at most 980 ps, under one word clock, so every wait of a word or more after a swap covers them. The four decks cost 133 to 142 CPU s a corner.

   The logic (``rtl/dac_pingpong.sv``, one for line R's C, one for line S after line_offset, one for VREF) moves a line's code one swap, a word, after its logical code, so line S follows C by two words. The vote now drops the decisions that reach it from before a step: after each step of C, or any load of C, it discards discard_words fresh decisions and restarts its window (``rtl/loop_vote.sv``). Counted through the RTL from the edge at which the vote registers its result, five words hold stale decisions (the two synchroniser words, the vote's own result word, the ping-pong's write word and the swap word), and the swap's word is stale up to sel (at most 350 ps after the edge) and the lag; ``python3 -m nairn.logic.defaults`` writes the register's default as 5 plus those two over a word clock, rounded up, which gives 6 with lags up to 983 ps. A test of the whole loop logic with a detector that says UP only once line R has settled after its swap votes right with 6 and fails with 5. The idle move of one UI keeps the gate shut until both lines' ping-pongs have settled and then one more word (``rtl/idle_wake.sv``), so the gate opens at least 1.5 words after the last swap, beyond seven time constants. The line S eye sweep's wait (settle_words) rose from 8 to 11 words for the two words of the ping-pong and the three of the FIFO, with the word of margin it had; the VREF dwell from 8 to 9 words, since 8 read the swap's own word. The model's line delays follow the active code, which the logic bench now passes it (the selected tree's code), and an edge that enters a line in the word of a swap before sel's late end (350 ps) and the set's line_lag_ps takes the old code's delay (``nairn/model/loop.py``). The code step runs in the blocks bench alone, so a bench without it (the lane's own blocks, doubled loads) gives its model the lag of the committed model set at its corner, and says so.

   In the clean-clone sign-off run of commit d52f19a two faults showed. The VREF settling deck's operating points met a singular matrix in gmin stepping at ff_hot and ff_cold, which voids a run, and so stopped the blocks bench and the lanes there; the same had happened at ss_cold in the blocks runs, where starting Newton at the tap had seemed to cure it. Over the 30 decks of the seven corners and the doubled loads, a start from zero failed twice (ss_cold at both wire loads), a start with the DAC's output nodes set to their tap twice (ff_hot and ff_cold, as in the sign-off run), and a start that skips the first Newton pass, as the Vernier bench's operating points do, never; the time constants read the same to 0.0001 ns at tt and ff_hot. And the flow bench timed vref_code_sel 1.1 ps past the 350 ps window at the slow library corner: 194 ps of clock tree, the flop's 71 ps, an inverter's 37 ps and the port buffer's 28 ps. The kit's flops have only an inverted output, so every code port carries that inverter and all of them lie within about 20 ps of the window's end; the ping-pong registers now hold the complement of each output, so that the flop's own inverted output drives the port buffer.

   Benches that hold their codes hold both trees of an output at the code with sel low. The strobe-path bench now holds each code from the start of its own run, one run each for codes 0, 32 and 63 with every tree cut at that code and every tree node, tree output and vctl started at the code's level, and reads from 14 UI after the first strobe edge: at tt its code-32 delays lie within 0.006 ps of the held-code runs that found the stepping bench 0.33 to 0.58 ps early (even 217.977, odd 215.132, replica 218.200 ps), and the three runs cost 137 against 170 CPU s. The VREF settling bench now steps VREF as the logic does, tree B holding the new code settled from the start and the step the sel edge, with both trees cut to their paths: the mux adds 2.4 to 2.9 kΩ, and the time constants at tt read 32.6, 51.9 and 30.6 ns against 28.8, 48.7 and 27.5 ns through the single tree. The strobe-gate settling deck (``make strobe_gate``) writes each new code into the idle tree a word before the swap. A tt lane at the codes of the last single-tree training (C 30, S 28, trim 2, VREF 23) gave the same bits as the single-tree lane at those codes (no error in 128), an eye of 642.21 mV in both, a centring within 0.0001 UI, vref_error_mv 11.73 against 11.59 mV and 0.2077 against 0.2057 pJ/bit, the stiffer string's 214 µW with a ninth of it counted (schematic, working tree of this change).

   ``make track_step`` on the same tree, the transistor lane at ff_hot with all four trees of rdac64 whole, line S stepping 30, 31, 32 and 31 through its ping-pong (bits 0 to 4 at 77 ps, bit 5 at 40 ps, sel at 40 ps a word later, line R a word ahead): no bit error in 160, clk_e within 0.49 ps and clk_o within 0.31 ps of the band between the codes' settled delays at every step, against 27.7 ps before the cure (tests/cases/track_step_ff_hot.json, and the run before the cure in tests/cases/track_step_ff_hot_single_tree.json; 936 CPU s).

8. Doubled wire loads
=====================

8.1 Vernier edge lost at ss_hot
   In the sign-off run of commit 3661658, the blocks bench at ss_hot with every wire load doubled stopped with "no rise edge crossed the line" in the Vernier run at the widest trim. With the line held at trim 3 and code 63, the high time grew by a factor of about 1.45 a cell at wire_scale 2 (1.17 at wire_scale 1); the low pulses stopped reaching 0 V by the sixth cell and were lost at the seventh. The cause was the trim-0 and trim-1 capacitor units, each behind its own 3- or 6-fin switch in series with the 7-fin control switch and carrying its own wire load: those nodes settled too slowly for 6 GHz. A 4-fin pmos or an slvt pmos in the cell kept the pulses but cut the widest range at ff_cold to 136 to 142 ps, under two UI; stronger bleeds, other switch sizes, a 3-fin nmos or lvt capacitors kept losing pulses. The trim units now sit on the switched node and are switched by their gates (inverted with the trim bit high, depleted with it low), with units of 19, 8 and 16 fins and a 52.6 kohm bleed. On commit bdc0d7f with this cell (Vernier sub-bench alone, schematic, outside CI), the run completes at ss_hot with doubled loads (trim 3 range 245.5 ps; trim 0 in use, 192.1 ps, largest step 3.54 ps), at tt (trim 1, 169.0 ps, 3.10 ps) and at ss_cold (trim 1, 183.1 ps, 3.59 ps). At wire_scale 1 the widest trim spans 170.4 ps at ff_cold and 194.5 to 239.8 ps at the other corners; the trim in use has 170.3 to 179.7 ps and a largest step of at most 3.43 ps, with no reversal. The Vernier sub-bench's CPU time fell from 171 to 133 s at ss_hot and from 191 to 128 s at tt. The trims now span 1 : 1.17 : 1.33 : 1.49 instead of about 1 : 1.34 : 1.63 : 1.94, since a depleted unit still loads the node, and ss_hot trains on trim 0. The architecture's section 4 still gives the first units (17, 24, 32 and 39 fins).

8.2 Detector UP check at tt
   In the same run at tt with doubled loads, the half-UI chain grew from 38.8 to 49.9 ps and the phase detector's UP check (pd_up_correct) failed while the DOWN check passed. Not fixed yet; it is pending with the doubled-load report.

9. Model
========

9.1 Superposition with a non-linear driver
   Superposing edge responses measured from a settled line gave 33 mV rms of error at ss_hot against a transistor PRBS7 run, because the driver's strength depends on where the pad starts. The victim's edges are now measured after each 2-bit history, which brings it to 19 mV. Victim alone agrees within 1.5 mV rms and crosstalk alone within 1.2 mV. What remains is the interaction of simultaneous victim and neighbour edges through the drivers. Against transistor PRBS7 runs of the same path the model's eye was within −2.3 to +8.3 % at every corner, the largest at ss_hot.

9.2 Drift of the unmatched paths
   The plan budgets 3.5 ps of drift for a 5 % supply move on about 70 ps of unmatched delay. With the first detector the unmatched path (B sampling instant plus aperture) was 93 ps at ss_hot and the item 4.7 ps. With the shorter chain of 4.4 it is 71 ps at ss_hot and the item 3.5 ps. The item takes delay as moving in proportion to the supply, which is stated and not measured.

9.3 Margins at the trained codes
   The voltage margin was half the worst-case eye at the middle of its opening, and the timing margin charged half the largest Vernier step for centring. Training neither puts VREF at the eye's middle nor centres within half a step: the search places VREF at the middle of the eye at the phase it searched, up to 17 mV from the middle at the trained phase, and the logic's centring measured 5.8 ps at ss_cold in the lane against 1.7 ps charged. Both margins are now taken at the codes the logic trains to on the model (or, where training fails, at the codes it ended with, and training_failed reads 1): each slicer's instant at the trained line S code, from the strobe-path bench and the trained trim's curve, is placed on the worst-case eye; the voltage margin is the trained VREF's distance to the nearer boundary there, for the worse slicer, less sensitivity, the 3σ offset and one VREF step, and the timing margin charges the worse slicer's distance from the PRBS7 eye centre (budget_centring_ps) in place of half a step. In the blocks runs that made the model sets of this change the voltage margin is 146, 146, 171, 149 and 142 mV at tt, ss_hot, ss_cold, ff_hot and ff_cold, against 185, 158, 191, 181 and 165 mV at the eye's middle, and the timing margin 0.317, 0.223, 0.255, 0.330 and 0.334 UI, with 0.9, 1.4, 4.2, 0.6 and 1.7 ps of centring.

10. Logic
=========

10.1 Eye centre in codes on an uneven curve
   The logic took the eye centre as the middle, in codes, of the error-free run of the line S sweep. The Vernier step varies by about three to one over the codes, so the middle in codes lay 1 to 2 codes from the middle in delay, and the skew sweeps over one UI ended up to 2.1 codes from the model's eye centre against the case's limit of one code. A longer settling after each code change helped, and the offset taken from the mean of C over eight votes did not (first attempt). Second attempt: the logic now counts in delay through a table of the 64 code steps in 1/8 of a mean code, held in 16 writable registers (addresses 37 to 52) whose defaults are the mean curve shape over the five corner sets (``python3 -m nairn.logic.defaults``). The eye centre is the middle of the error-free run in delay, interpolated to 1/16 of a code, and the offset is taken against the mean of C over 16 votes after the loop has locked again, which adds about 0.34 µs to training. In the logic bench of commit 4f9c75b on the model sets of commit 659fcd4 the worst sweep errors fell to 0.88 (tt), 0.88 (ss_cold) and 1.00 (ff_cold) codes. In the logic bench of commit 544ddac, on the sets regenerated from the blocks bench on the tree of commit 3353334, whose other trims pass through measured points (7.9), they are 1.12 codes at tt and 1.75 at ff_cold, two listed misses: one mean table cannot follow each corner's shape, which bows by about ±2.7 codes between cold and hot. Third attempt, on the tree of commit 544ddac, worked on a copy of the eye-centre arithmetic that gives the logic's result in all 48 sweep runs, and on bench runs that load other tables: with each corner's own curve as its table the sweeps still miss at ss_cold (1.25 codes), because the model's eye-centre code is whole (up to half a code off), the offset is whole (up to half a code of rounding), and the sweep finds the eye's edges to half a code, which together use the whole bound. Calibrating the table in training with line R as a ruler, from spans one UI apart, left shape errors 3 to 12 times too large; a table per trim does not help, since the shape follows temperature more than trim; a table from trims 1 to 3 alone left one miss at tt with ff_cold exactly at the bound and was not kept. Not fixed: it needs a table loaded per temperature by the controller and line S finer than one code, or a more nearly linear Vernier step, which was tried later and is not enough (10.8). Row logic_failures stays on the pending list with these misses.

10.2 Saturation restart behind the missing-strobe flag
   The missing-strobe flag fired after 16 times the UI in codes of fresh decisions with no UP, at most 512. A walk from code 32 down to 0 takes 512 decisions, so the flag always fired before the saturation that would restart the lock one UI away, and the case that forces trim 0 to saturate was a listed miss. The flag now fires when C has walked down one UI of delay (through the step table of 10.1) with no UP, however many decisions that takes, and a restart after saturation lands one UI of delay from the end that was hit. In the logic bench of commit 4f9c75b the forced case restarts and locks with no second saturation (S 53 against the model's 54), and a new case, a strobe lost after the UI measurement at tt and at ff_cold on trim 0, is flagged in step 3.

10.3 Step 5 landing between lock points
   At ss_cold the one-UI move of step 5 in mean codes landed C off a lock point, and C walked to 0. If closing the loop after the move saturates, the sequencer now returns once to the lock point of step 3.

10.4 Trained trim against the bench's
   The logic chose the trim from the UI measured at the widest trim and range ratios held in registers, whose defaults are the smallest ratios over the corners. At ss_hot it picked trim 2 where the bench's rule gives trim 1, and in 4 of 48 UI measurements it picked a wider trim than the model's rule. The UI measured at the widest trim is now converted through the step table into mean codes (read-only register 53) before the limits are applied, and in the logic bench of commit 4f9c75b the trims match the model's rule at all 48 measurements; at ss_hot the trained trim is now trim 1, the bench's.

10.5 One wake marker missed a lost strobe cycle
   With one alignment word after the preamble, a wake that lost a strobe cycle (logic bench on the model, ss_hot set, two edges removed) shifted the marker so that its word held two data bits; the rotation search did not find it, and the wake ran to its 128-word time-out instead of flagging. The PRBS7 checker cannot see the shift either, since it resynchronises on the shifted stream. Wake now sends two alignment words, so any shift under 16 bits leaves one word that is a pure rotation; the wake grew from 10 to 11 word clocks, and a lost and an added cycle are both flagged as a rotated marker 7 word clocks after the request (logic bench of commit 4c0e652).

10.6 Guard flag raised again after the move
   Clearing the tracking flag when both lines moved at idle let the guard watch raise it again on the next word clock, because line S follows C one clock later (ss_cold set tracked to ss_hot, guard 8). The flag now clears when the wake ends.

10.7 Cold-to-hot drift at ss stays inside the default guard
   Trained on the ss_cold set at its lowest eye nearest mid-range (line S 19), warming to the ss_hot set drifts line S to about 5, inside the default guard of 4 codes from the end, so the flag never rises and no move is needed; the centring stays within 5.2 ps. The RB-3 case of that direction therefore sets the guard to 8 codes to exercise the move at idle. The hot-to-cold direction (line S from 44 towards saturation) raises the flag at the default guard, and the move there holds the centring within 7.7 ps (logic bench of commit 4c0e652).

10.8 Logic misses after the trim units changed
   With the model sets made again from the blocks bench on commit 11fbba0, after the Vernier cell's trim units changed (8.1), the logic bench went from 2 to 4 listed misses of 28. The skew sweeps now end 1.50 (ss_cold) and 1.62 (ff_cold) codes from the model's eye-centre code, as 10.1 explains; tt now passes. The restart case forced to ff_cold's narrowest trim, which spans 114 ps now against 90 ps before, ends 2 codes from the eye centre. And the trim choice takes trim 2 where the bench rule gives 1 at two of 16 ss_cold skews: one UI spans 30.8 codes at trim 1 there, within the logic's 0.78-code error of measuring the UI at the widest trim and scaling it by the trim ratios in its registers, from the 32-code limit. Not fixed (pending list, logic_failures). The two levers left were tried and recorded under doc/attempts: a guard on the trim limits moves the trim miss from ss_cold to every tt skew, since both measure the same 26 mean codes at the widest trim where the rule wants different trims (logic_trim_guard), and a string graded for a linear mean step leaves the sweeps 1.50 and 1.09 codes from the eye centre (logic_vernier_linear). With the per-word flag clear and the VREF search (4.8, 10.9) the sweeps end 1.72 (ss_cold) and 1.38 (ff_cold) codes from it, since every step after step 5 takes different words, and a fifth miss is the case of 10.13.

10.9 VREF search without boundaries, and its settling
   At the eye centre the PRBS7 eye spans about 6 to 31 mV up to 563 to 718 mV in every model set, while the DAC covers 0.3 to 0.7 of vdd (199 to 461 mV at ss), so the sweep of step 6 found every code clean and set VREF to the middle of the range, 32 to 46 mV above the eye's middle at ss_hot, with no flag; and VREF lagged the sweep by several codes (3.6, 3.9). The search is now made with line S held a code (register 61) inside the low edge of step 4's error-free run, found by walking from C_eye over the clean codes, or inside the high edge where the run reaches code 0; there the eye is 60 to 220 mV tall and both boundaries fall inside the range at every corner. C goes on tracking meanwhile. VREF is swept up from code 0 and down from 63 into one error map, so that the lag, which puts VREF below its code going up and above it going down, cancels in the run's middle; the first code of each sweep and the code found are held for 384 words (register 60; 5.8 time constants of ss_cold's middle step), and each code for 8 words (register 59) before its check. The step's time-out is the two sweeps, the three waits and register 26's margin. A run without an error-free code searches a code further in, a run not bounded on both sides a code further out, and after three searches the training stops on the VREF flag or the new unbounded-VREF flag (status bit 13). In the blocks runs that made the model sets of this change the VREF found lies 0.7 to 4.2 mV from the middle of the model's PRBS7 eye at the line S code searched (row vref_centre_error, 9 mV), with the model's VREF following the measured settling; without the settling it lay within 1.2 mV. The eye's middle at the searched phase lies up to 17 mV from its middle at the trained phase (at ss_hot 299 mV against 282 mV), which margin_voltage now pays (9.3).

10.10 Dither of C under the VREF search
   The first version of the search moved line S to the search code through the offset, so line S still followed C. C dithers a code about its lock point, and at tt line S spent part of the sweep one code outside the search code, where the eye is 70 mV shorter; those words put errors into the map at codes that were clean at the search code, and VREF landed two codes high, 9.3 mV from the eye's middle (logic on the tt set, no settling in the model). Line S is now held at the search code by the override of step 4 while C tracks, and the error at tt fell to 0.6 mV.

10.11 Tracking flag raised by the search's line S
   With line S held away from the eye centre during the search, the guard watch read line S's code for one word after the search let it go, and at ss_cold (eye low, guard 8) that code lay inside the guard, so the tracking flag rose at the end of training and the case of the one-UI move at idle moved both lines at once. The watch now takes C from step 6 and line S from step 7.

10.12 Training time with the VREF search
   The two sweeps of 64 codes at 16 words a code and three waits of 384 words take 4.3 µs where one sweep took 1.4 µs, and training takes 8.8 to 9.3 µs on the model sets (logic bench on the tree of this change) against the 8 µs of the stretch row training_time. A dwell of 4 words cuts 0.7 µs, but the check then starts while words sent at the code before are still in the receive path and the checker; 5 time constants of the slowest corner are 333 words, against the 384 taken.

10.13 Centring after a move to 125 °C at tt
   The case trained at tt and tracked to 125 °C passed with a worst centring of 6.7 ps before the VREF search changed, and now reads 8.4 ps against 8.33 ps (0.1 UI) and is a listed miss. The training ends with C one code lower (29 against 30) in its dither about the lock point, since every step after step 5 takes different words; the trained centring is −1.1 ps against +1.1 ps, and the move adds the same 6 to 7 ps in both runs. The eye's middle at the trained VREF moved by under 1 ps. Which side of its dither C ends on decides whether this case passes; not fixed. On the model sets made with the curves through rdac64 (10.14) it passes again, at 6.9 ps.

10.14 Logic cases on the curves through rdac64
   The model sets were made again from the blocks bench of commit 2d1f96a, whose Vernier curves come through rdac64 and whose odd slicers ride the falling curve (7.10); the step-table defaults and the supply sets followed. The logic bench of commit a5bda4b on them ran 37 cases with 5 listed misses, as before, but not the same five. The skew sweeps end 1.25 codes (ss_cold) and 1.47 codes (ff_cold) from the model's eye-centre code, against 1.72 and 1.38 before; the restart case forced to ff_cold's narrowest trim ends 2 codes from it (S 45 against 47); the trim choice takes trim 2 where the bench rule gives 1 at the same two of 16 ss_cold skews; the case trained at tt and moved to 125 °C passes at 6.9 ps. A case that passed before now misses: RL-1, data that stops at the first word of step 5 at tt, is flagged as missing data with no other flag, but C ends one code lower than at the stop (30 to 29), where the case asks that C be held exactly; the stops in steps 4, 6 and 7 hold C. Whether the move comes from a decision of the words before the stop, still in the detector's and the loop's pipeline, or from a vote after it, was not traced; not fixed.

10.15 Logic cases on the curves started from the DAC's operating point
   The model sets were made again from the blocks runs of commit 2fb40f3, whose Vernier curves and trim points start each code from rdac64's operating point at that code (7.12), and the step-table defaults and the supply sets followed. The curves moved by tenths of a picosecond, and the trained line S code at tt by one (28 against 27). The logic bench on them ran 37 cases with 6 listed misses, one more than before. The skew sweeps end 1.12 codes from the model's eye-centre code at tt and at ff_cold, against 1 allowed, where ss_cold now passes at 1.00 and ff_cold read 1.47 before; the restart case forced to ff_cold's narrowest trim ends 3 codes from it (S 44 against 47); the trim choice takes trim 2 where the bench rule gives 1 at the same two of 16 ss_cold skews; data that stops at the first word of step 5 at tt still moves C from 30 to 29 (design review, RR-5); and the case trained at tt and moved to 125 °C misses again, at 8.9 ps against 8.33 ps, as in 10.13, with C ending its dither one code lower. No fix was made for these; the row stays recorded out of reach (pending list, logic_failures). The new step-table defaults also change a trained code on the blocks' own model: in the sign-off run of commit ace9e8a the training at ss_hot chooses trim 1 where the bench rule gives 0, as the logic bench's trim-choice case does at two ss_cold skews, and trains C 41 and line S 34 against 45 and 36 in the blocks runs of commit 2fb40f3, which ran with the defaults before; the timing margin there reads 0.192 UI against 0.220 UI and the lane's centring +0.025 UI, both within their limits.

10.16 Logic cases on the double-buffered trees
   With the ping-pong registers, the vote's discard of six words, the longer settle waits and the model's swap lag (7.13), on the model sets made from the blocks runs of commit b892b85 (ss_cold on commit 3590467), the logic bench lists 4 misses of 39 cases (``make logic``, 236 CPU s): the skew sweep over one UI at ff_cold (1.12 codes against 1), the restart forced to ff_cold's narrowest trim (S 45 against the model's 47), the trim choice at two tt and two ss_cold skews, and the data stop in step 5 (RR-5). The tt skew sweep and the case trained at tt and moved to 125 °C, listed misses on the sets of commit 2fb40f3, now pass. On the RTL alone, before the sets were made again (the sets of commit 2fb40f3, no lag in the model), the same bench had listed 7 misses; a sweep of discard_words over 0, 6 and 7 moved the DR-2 worst by 0.3 to 0.5 code either way, so those cases sit on their one-code limit whatever the timing. Training takes 9.5 to 10.1 µs against 8.8 to 9.2 µs before, from the two words of each step through the ping-pong and the longer waits (row training_time is not locked; RR-6).

11. Idle and wake on transistors
================================

11.1 Strobe start needs one clk6 high phase
   With clk6 held low from time zero, both strobe legs stayed high after the supply ramp, and the first strobe cycle reached the pads as a half cycle from zero difference (strobe-gate bench's arrival run, tt, on the circuits of commit bdc0d7f). Each strobe mux loads its d1 input into a latch only while clk6 is high, so a leg holds what the ramp left until clk6 has been high once. The bench drives clk6 high for two UI and low for two before the strobe starts. The product has the same need: the static word of training step 1 is differential low only once clk6 has been high since power-up, which the clocking must give before the logic's reset is released; the lane's bench clocks run from power-up.

11.2 An ideal control voltage hid the settling
   Line S driven by an ideal source at its tap voltage behind 200 ohm gave +1.5 ps on the first rising edge after wake and +0.07 ps falling at code 63 (tt, 32 UI idle, circuits of commit bdc0d7f), where rdac64 gave +4.5 and +3.4 ps on the first two rising edges and +3.6 and +1.9 ps falling. The DAC output carries the line's kick while the strobe runs (about ±7 mV at code 0 and ±12 mV at code 63), undershoots by about 10 mV when the strobe stops, and recovers to its tap within about 0.5 ns. The settling deck keeps rdac64; the gate decks, whose verdict does not hang on a few ps, use the tap source.

11.3 Settling after wake is slower and small
   With rdac64 and a 48 UI idle, line S is slower, not faster, for the first cycles after wake: on the circuits of commit bdc0d7f at most +4.6 ps at tt and +5.6 ps at ss_hot (codes 32 and 63), +0.7 and +1.4 ps at code 0, and every code within 0.7 ps by the fourth cycle, inside the eight-cycle preamble. The 33 ps faster at code 0 of 6.4 and of the architecture's section 4 came from the first line, before the bleed resistors of 7.2 and 7.4, and is not seen since. ``make strobe_gate`` on commit a9ff27c (schematic, wire_scale 1, the present cell) recorded, at every corner, no en offset of 85 that gained or lost an edge, and a settling of at most +6.3 ps (ff_hot) in the first cycle after wake, within 0.7 ps by the fourth cycle (tests/cases/strobe_gate.json); the sweep cost 17,189 CPU s for the five corners (about 3,400 s each: 2,840 s of gate decks, 540 s of settling). The lane's wake on the model carries each corner's settling (``lane.wake_words``).

11.4 Last edge of a burst
   The settled delay was first read on cycles that included the last cycle of a burst, whose edge leaves the line as the strobe stops; its rise came 0.12 ps early at code 63 at tt, the same memory in the other direction. The bench runs two cycles past the last cycle it reads and never reads the last cycle of a burst.

11.5 First rise after the static word
   The arrival run first took the rise delay from a running strobe, and at ss_hot the first preamble rise came 4.9 ps later than that, so the en rise offsets landed 4.9 ps early (0.57 ps late at tt; circuits of commit bdc0d7f). The arrival run now reads the first rise after the same static word and park, and en lands within 0.05 ps; the first ss_hot sweep (3,968 CPU s) was discarded for it.

11.6 Cost of the short gate check
   One idle and wake cycle, the middle offset judged on the dividers and both ends on stb_rx's output, costs 83 to 122 CPU s a corner against the 30 to 40 s aimed at, because the static words and the preamble alone are 4 ns at the lane's 1.5 ps step. A 3 ps step saved 30 % but moved the settled delay by 3 ps and was not taken. The check ran in the blocks bench at the five corners only, not in the lane's blocks part or the doubled-load runs (first attempt; cpu_budget). It now runs in the lane bench at the five corners, whose rows gate_phase and gate_offsets read it, and not in the blocks bench, so a fault that reruns the blocks bench does not pay for it.

11.7 Strobe gate with mismatch
   ``make strobe_gate_mismatch`` draws delvtrand for all 28 devices of stb_rx, the gate among them, from 40 fixed seeds (6101 on) with the slicer loop's σ, and runs the gate deck at every corner with the en edge at both ends of the static word, −1 UI and +1 UI from its middle: one receiver on the real pads judged on its dividers, the other seeds on copies of the pad voltages judged on stb_rx's output. On the tree of commit a7ba454 with this sweep (schematic, 3,916 CPU s), no seed gained or lost an edge at either offset at any corner (0 of 400), and the output stayed within 1.2 mV of ground while the gate was closed. With the gate held open, a parked pair sends stb_rx high in 10 of 40 seeds at ss_hot (input offset +30 mV mean, 47 mV σ), 4 at ss_cold, 3 at tt, 2 at ff_hot and none at ff_cold, so the gate is what stops a parked pad's edge: it closed at least 639 ps before any internal node crossed mid-rail in the park and opened at least 585 ps after it fell back. The record is tests/cases/strobe_gate_mismatch.json.

12. Data-path logic and its layout
==================================

12.1 Word-clock paths of the loop logic
   The loop logic had never been timed. Its synthesised netlist (Yosys through the stock flow's synthesis on the tree of commit 28fdd03, timed by OpenSTA at the slow library corner with the 5 % derate) missed the 1.333 ns word clock by 1.73 ns with the kit's regular-threshold cells: the UI in mean codes went from the sequencer's register through the trim choice's multiply and into the eye centre's fallback arithmetic and the sequencer's restart target in one clock. The trim choice now registers its outputs (trim, UI in codes and in step-table units), which change once a training, and the sequencer waits one word clock after the UI measurement before it reads them. The logic bench on the tree of this change gives the same four listed misses of the 28 loop cases, the ss_cold skew sweep now ending 1.62 codes from the model's eye-centre code against 1.50 before, since every later step of the training moves one word clock. In the sign-off run of commit de2dec3 the same word moved the trained line S at ss_hot from 36 to 35 and the trained codes at ss_cold from 30 / 21 to 31 / 22, and the transistor lane's centring error there from −0.046 to −0.084 UI and from −0.069 to −0.032 UI, inside the specification's 0.1 UI.

12.2 Threshold flavour
   With the trim choice registered, the same netlist timed with the regular-threshold cells still missed by about 0.3 ns at the slow corner, and with the super-low-threshold cells met by 109 ps before placement. The logic is synthesised and laid out on the super-low-threshold cells (``ASAP7_USE_VT = SLVT`` in the flow settings), and the flow's timing report loads the same flavour.

12.3 DBI-AC decision chain
   DBI-AC decides each UI from the nine wires of the UI before, which as written is a chain of 16 popcount, compare and invert stages a word. With p the count of DQ bits that differ between the raw bytes of a UI and the UI before, the toggles without inversion are p after an uninverted UI and 9 − p after an inverted one, so the decision is the previous decision XOR (p ≥ 5). The encoder computes the 16 comparisons in parallel in one stage and their prefix parity, seeded with the last DBI bit sent, in the next; the chain is gone and the latency is two word clocks. The known-answer case checks the wires against the rule written plainly, and that at most four of nine wires toggle in any UI (logic bench, case "DBI-AC encoder").

12.4 FIFO start level
   The FIFO first began reading when its synchronised write pointer showed two words. The two synchroniser flops already show the writer two to three words late, so each word was read three to four words after its write, which leaves no room in four entries: at a write phase of one word clock the delay was 4,003 ps and four words were overwritten in a drift of less than one word (FIFO unit case). Reading now starts once one unread word is visible, and a word is read two to three words after its write, near the middle of the FIFO's room.

12.5 FIFO read side across a receive reset
   The receive reset from the sequencer cleared the FIFO's write pointer while its read pointer, on the word clock's reset, ran on, so a training's reset step left the two pointers apart and the FIFO misread and flagged. The read side now resets with the receive reset too.

12.6 Receive word boundary at 1.5 GHz
   The 8:16 stage first added the slips seen in a cycle to the word boundary and used the sum at once as the select of its 24-bit shifters, nine pins wide. Laid out without timing-driven placement (a flow run made while the data path was built, before this change and before commit 0e29fa4, stopped after the clock tree), the path missed the 666.5 ps receive clock by 284 ps at the slow corner. The boundary is now a register, a slip moves it on the next cycle, and the shifters' select comes from a flop. The word-alignment case passes unchanged.

12.7 DAC codes leaving the word clock
   The DAC codes step while the strobe runs, and the tap trees decode them in binary, so a skew between the bits of a step such as 31 to 32 passes other taps for as long as the skew lasts. The constraints first held every code bit between 100 and 250 ps after the word-clock edge; after the clock tree the code outputs missed the 250 ps bound by up to 70 ps at the slow corner, and the repair after global routing spent its iterations on them. Widened to 350 ps with the lower bound kept at 100 ps, the outputs still missed by about 50 ps at the slow corner after the clock tree (flow runs on the tree of commit 0e29fa4), because the hold repair padded them to 100 ps at the fast corner and the padding is twice as slow at the slow one. The window is now 40 to 350 ps at both library corners, and the flow bench prints the spread of the code bits' arrivals within each corner, which is what a step's skew can be. What a skew of that size does to the control voltage behind the tap trees' resistance is not simulated (pending list, code_skew).

12.8 Detailed routing of the lane logic
   The lane logic maps to about 20,000 cells on asap7 and lays out to 26,000 to 28,000 instances with the tie cells, tap cells and hold buffers. Its detailed routing is far beyond the 900 CPU s that the plan gives the whole flow bench: in the first flow runs, on the tree of commit 0e29fa4 with every flop reset, pin access alone took 996 CPU s and the first detailed-route iteration 3,456 CPU s, leaving 6,434 violations (the kept log of the run at a core utilisation of 50 % and a placement density of 0.60; a run at 30 % and 0.40 routed no faster). ``make flow`` with 6 threads on the tree of commit bdaa1f6, with the data registers without reset (12.10), routed to no violation in four iterations and a last pass on the guides' tiles: 5,973, 542, 372, 2 and 0 violations, 10,534 CPU s of detailed routing (32 minutes of 6 threads, 8.6 GB at its peak), and 14,404 CPU s for the whole flow with extraction and both corners' timing. On commit d309620 (12.11) the same command routed to no violation in the same steps (6,346, 535, 325, 7 and 0) with 10,015 CPU s of detailed routing and 13,337 CPU s in all, in 47 minutes, and met setup and hold at both corners on the extracted layout (+0.054 and +0.029 ns slow, +0.158 and +0.007 ns fast). That is more than a whole CI run's 12,000 CPU s, so the flow bench in CI stops after global routing and times the layout on parasitics estimated from the routing guides, and the whole flow, detailed routing and extraction included, is ``make flow``. The stages that only report or retry (metrics at every stage, the repair after global routing, the drop analysis) are left out of both. Row flow_violations is printed by ``make flow`` only and stays on the pending list; the three attempts at bringing the routing into CI are recorded under doc/attempts (flow_route_1 to flow_route_3).

12.9 Layout fault
   The planted layout fault lists the slow library corner alone in the flow settings, a slip that leaves the stock flow repairing hold at one corner. On a patched copy of the tree of commit 2128912 the flow bench (after global routing, 1,227 CPU s) inserted 290 hold buffers against 1,319 with both corners, and gave a hold slack of −0.017 ns at the fast corner with every other row met, so it fails row flow_hold_fast. The unpatched tree gave +0.001 ns there, +0.016 ns setup and +0.012 ns hold at the slow corner and +0.138 ns setup at the fast corner (1,400 CPU s). The fast corner's hold slack of 1 ps is thin: the repair after the clock tree leaves 10 ps of margin on the placement's estimate, global routing's parasitics take 9 ps of it, and the repair after global routing is left out for its cost (12.8).

12.10 Data registers without reset
   On asap7 a flop with an asynchronous reset is the set-reset flop with its set input held high by a tie cell of its own, and its output is inverted. The pipeline registers of the data path need no reset: the FIFO's entries are read only after a write, the receive history and word are used only with their valid flag, and the encoder's data and the transmit word are loaded every word clock and are known a clock after their source. They were made without reset (1,336 of 4,096 flops), and the state beside them (pointers, valid flags, the word boundary, the last DBI bit, which seeds the next word's decisions) keeps its reset. After the clock tree the layout held 26,332 instances and 80,850 cell pins, against 28,287 and 84,774 before. The logic bench on the tree of commit bdaa1f6 gave the same 34 cases and 4 listed misses, and the reset test found no unknown output in reset or in the eight words after it.

12.11 Eye-centre fallback in one word clock
   A flow bench run with 1 thread in place of 4, made to see whether fewer threads cost fewer CPU seconds, placed the logic differently and missed the word clock by 24 ps at the slow corner after global routing (tree of commit bdaa1f6): the path ran from the eye centre's last error delay through the fallback's sum, its two ends, their rooms in the range and the choice between them into the aim, 32 cells in one clock. The 4-thread flow bench had met the same path by 16 ps, and ``make flow`` with 6 threads by 30 ps on the extracted layout, so the margin was placement luck. The error run's sum and its two ends, the middle less and plus half a UI, are now registered at each error code of the scan, which leaves only the choice between the ends to the clock that sets the aim, and the training takes the same clocks: the logic bench gave the same trained codes, cases and misses as before the change. One thread cost no fewer CPU seconds (2,033 s for the stage after global routing against 1,400 to 1,859 s with 4 threads, on a machine loaded by another flow run), so CI keeps 4 threads.

12.12 Thread count and the layout
   The stock flow's placement and routing are not the same for different thread counts, so the slack after global routing moves by tens of picoseconds between a 1-thread and a 4-thread run of the same tree (12.11). Each thread count gives the same layout run to run: the flow bench's figures were equal in two sign-off runs of the same code. CI's flow bench runs with 4 threads, and ``make flow`` with ``FLOW_JOBS`` threads (4 unless set), so a figure of either names its thread count where it differs.

12.13 Setup slack of the double-buffered DAC registers
   With the ping-pong registers in the lane logic, the flow bench's slow-corner setup slack on the routing guides' parasitics came out at −1.1 ps in the clean-clone sign-off run of commit d52f19a (vref_code_sel: 194 ps of clock tree, the flop's 71 ps, an inverter's 37 ps and the port buffer's 28 ps against the 350 ps window after the word clock), and at −3.0 ps on commit 239b884 (the training sequencer's restart search into c_load_value, a step-table look-up, an add and a compare in one word clock), where a run with one thread had given +16.7 ps. Every DAC code port carried the inverter, since the kit's flops have only an inverted output, so the ping-pong registers now hold each output's complement (7.13). For the rest, a setup margin of 40 ps at the repairs before routing left the −3.0 ps as it was, and the repair after global routing, which the flow had skipped for its CPU, gave +22.2 ps at the slow corner and +143 ps at the fast one, hold unchanged, for 1,718 against 1,684 CPU s (flow bench, 4 threads, on clones of commit 239b884 with each setting); it is on again.
