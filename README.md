<!-- ------------------------------------------------------------------------
     README.md : nairn-strobe byte lane
     ------------------------------------------------------------------------ -->
# nairn-strobe

nairn-strobe is data-interface IP in the style of HBM for a logic die that reaches stacked DRAM across a silicon interposer. One byte carries eight DQ bits and a DBI bit at 12 Gb/s per pin (UI 83.3 ps) with a differential strobe forwarded at 6 GHz. The design is pre-layout on the ASAP7 predictive FinFET models at 0.7 V ±5 % over −40 to 125 °C. Leaf cells are xschem schematics, the levels above them are hand-written SPICE, and every bench runs in ngspice 45. The loop logic is SystemVerilog, trained around a Python peak-distortion model with cocotb on Icarus.

The strobe is placed by a semi-digital delay-locked loop. Its phase detector oversamples the strobe with data edges (2X converse oversampling), an up/down counter replaces the charge pump and loop filter, and a 6-bit resistor-string DAC sets the control voltage of two Vernier delay lines whose steps are MOS-gate-loaded cells less a reference buffer.

## 1. Block diagram

```
 8 x 1.5 Gb/s -> [ser_tree8] -> [tx_predrv] -> [tx_drv] =pad= channel3 (4 mm, two neighbours) =pad=+-> [rx_slice: strongarm x2, sr_latch, demux 1:4] -> q0..q7
                                                                                                  |          ^ clk_e, clk_o        ^ vref_filter <- vref_dac
 clk6 -> [ser_mux2] -> [tx_predrv] -> [tx_drv] x2 =pad= channel1 x2 =pad=> [stb_rx] -+-> [vernier_line S] -> [clk_split] -> slicers of nine bits, rx_clkgen
                                                                                      +-> [vernier_line R] -> [clk_split replica] -> phase_det strobe
                                                                  pad -> [phase_det: dq_edge_rx, det_flop A, half-UI chain, det_flop B, retimed A xor B, edge_flag] -> dec, flag
 rdac64: one graded 64-resistor string, two tap trees and a mux for each of lines S (code C + offset) and R (code C)
```

## 2. Results

The last clean-clone sign-off run is that of commit 3b17e7e, the CI variant lane-grt (the flow to global routing; section 3), which ended SIGNOFF OPEN with every failed row on the pending list (logic_failures and flow_violations) and both CI faults caught, at 17,087 CPU s against the budget of 13,000 (over; pending list, cpu_budget) and a sign-off of 43 minutes on 8 cores; that of commit 331f83b, before the flow's stage became a variable and the SR latch, demux and tap-tree wires took wire_scale, gave the same rows at wire_scale 1 at 15,808 CPU s in 40 minutes. The figures that follow are those of 331f83b (schematic lane and blocks, model and logic as below). `signoff run signoff/lane.toml --release` on a clean clone of commit fad4cc0, alone on 8 cores, ended SIGNOFF FAIL lane-grt, as a release run must while rows stand on the pending list: its spec check failed only logic_failures and flow_violations, it caught all four planted faults, and it took 44 minutes and 11,303 CPU s with the four faults' reruns (datasheet, section 9.4). Its lanes carried 128 PRBS7 bits with no error at every corner, with eyes of 508 to 725 mV, centring errors of 0.016 to 0.056 UI and 0.208 pJ/bit at tt, and the model's margins read 0.224 to 0.327 UI and 142 to 171 mV. Each DAC output now has two tap trees behind a mux, the logic writing the idle tree a word clock before it swaps to it, and rdac64's string is at 2 kΩ (design notes, 7.13): row code_step, line S stepped between codes 31 and 32 with the code bits skewed across the window that the logic's constraints allow, reads 0.72 to 1.18 ps against the specification's 2 ps, and `make track_step` at ff_hot carried PRBS7 with no error while line S stepped 30, 31, 32, 31, within 0.49 ps of the band. The logic bench lists 4 misses of 39 cases (design notes, 10.16). The training at ss_hot chooses trim 0, the bench rule's. The table below is from the earlier run it names.

The figures below are from the sign-off run `signoff run signoff/lane.toml` made by `.ci/run` on a clean clone of commit a5bda4b on 8 cores, beside a `signoff run --release` of the same commit for most of its time. The lane rows and the block rows (Vernier, slicer, detector, VREF settling, strobe gate) are schematic simulations in ngspice 45 on the ASAP7 models with estimated wire loads. The peak-distortion margins, the worst-case eye, the dead zone, the model eye, the trained codes, the VREF search's error, the training time and the wake come from the model and the logic, the latter in Icarus. Nothing here is from an extracted layout. The limits are the specification's.

The lane carries PRBS7 through the transmitter, pads, the coupled channel with both neighbours running their own PRBS7 (seeds 0x35 and 0x5A beside the victim's 0x7F; datasheet, section 8.1), on which the eye height depends, and the whole receiver on transistors, with the codes that the logic trained on the model of the same corner. It is judged on the bits that the demux outputs deliver.

| Figure | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, lane | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits compared | ≥ 127 | 128 | 128 | 128 | 128 | 128 |
| Eye height at the slicer input, mV | ≥ 300 | 642 | 508 | 591 | 708 | 725 |
| Eye width at the trained VREF, UI |  | 0.86 | 0.68 | 0.80 | 0.91 | 0.94 |
| Centring error with the trained codes, signed, UI | ≤ 0.1 in magnitude | -0.043 | -0.056 | -0.072 | -0.022 | -0.087 |
| Model eye height against the transistors', % | ≤ 20 | 2.6 | 5.1 | 3.9 | 1.3 | 1.8 |
| Model eye height (lane patterns), mV |  | 625 | 534 | 568 | 698 | 713 |
| VREF error at the sampling instants, mV |  | 11.58 | 9.78 | 10.63 | 11.66 | 11.56 |
| of which kick against a 4-period mean / start-up drift over the window, mV |  | 1.64 / 16.9 | 1.11 / 15.5 | 1.16 / 17.1 | 2.80 / 14.2 | 2.66 / 13.6 |
| Energy, pJ/bit | ≤ 1.2 at tt | 0.206 | 0.166 | 0.176 | 0.240 | 0.241 |
| Training time on the model, µs | ≤ 8 (stretch) | 8.86 | 9.27 | 8.79 | 8.95 | 9.19 |
| Wake from idle to the first error-free word, model and logic, word clocks | ≤ 64 | 11 | 11 | 11 | 11 | 11 |
| Trained C / line S |  | 29 / 27 | 45 / 36 | 30 / 21 | 29 / 31 | 39 / 40 |
| Trained trim / VREF code |  | 2 / 23 | 0 / 23 | 1 / 27 | 2 / 25 | 3 / 28 |
| VREF search against the middle of the model's eye at the line S code searched, signed, mV | ≤ 9 in magnitude | -3.48 | -4.33 | -0.74 | -0.28 | 0.45 |
| Line S code of the VREF search |  | 16 | 25 | 7 | 18 | 30 |
| Model / transistor eye-centre code of line S |  | 27 / 28.4 | 36 / 37.4 | 22 / 23.1 | 31 / 31.7 | 42 / 42.2 |
| Lane CPU per simulated bit, s |  | 5.2 | 5.0 | 5.2 | 5.4 | 5.7 |
| Lane bench CPU, s (of which the gate check) |  | 1376 (70) | 1350 (68) | 1390 (73) | 1420 (75) | 1479 (84) |
| Peak-distortion voltage margin at the trained VREF, mV | ≥ 80 | 146 | 141 | 171 | 149 | 145 |
| of which the trained VREF's distance to the nearer boundary, mV |  | 181 | 178 | 204 | 188 | 179 |
| Peak-distortion timing margin with the trained centring, UI | ≥ 0.15 | 0.308 | 0.220 | 0.262 | 0.318 | 0.272 |
| of which the trained centring, ps |  | 1.75 | 1.61 | 3.64 | 1.65 | 6.89 |
| Timing margin at 14 Gb/s, UI | ≥ 0.1 (stretch) | 0.260 | 0.189 | 0.250 | 0.271 | 0.294 |
| Worst-case eye, mV / UI |  | 441 / 0.84 | 446 / 0.78 | 449 / 0.83 | 445 / 0.87 | 417 / 0.88 |
| Dead zone half width in the budget, ps |  | 0.55 | 4.08 (transistor scan; 1.75 derived) | 1.10 | 0.65 | 0.75 |
| Slicer offset, 3σ of the worse slicer, mV |  | 29.7 | 32.6 | 29.0 | 33.9 | 29.8 |
| Vernier range at the trim in use, worse edge (rising / falling), ps | ≥ 90 | 174.6 (178.6 / 174.6) | 173.5 (178.0 / 173.5) | 164.9 (169.2 / 164.9) | 169.9 (172.8 / 169.9) | 165.5 (169.7 / 165.5) |
| Largest Vernier step, worse edge (rising / falling), ps | ≤ 5 | 3.60 (3.60 / 3.56) | 3.31 (3.31 / 3.25) | 3.40 (3.40 / 3.37) | 3.57 (3.57 / 3.55) | 3.68 (3.68 / 3.60) |
| Vernier steps that do not rise over 64 codes, either edge | 0 | 0 | 0 | 0 | 0 | 0 |
| Trim in use (bench rule) |  | 2 | 0 | 1 | 2 | 3 |
| Slicer resolution of ±15 mV, common mode vdd/2, ps | ≤ 70 at ss | 13.5 | 18.7 | 15.8 | 13.5 | 10.6 |
| Detector half-UI delay, ps |  | 24.5 | 34.7 | 29.9 | 21.0 | 18.1 |
| Edge flag, words read wrong with a clear pulse each word |  | 0 | 0 | 0 | 0 | 0 |
| VREF settling into a byte, τ at the bottom / middle / top step, ns |  | 28.8 / 48.7 / 27.5 | 47.0 / 79.4 / 49.3 | 40.8 / 88.7 / 39.9 | 20.0 / 28.2 / 18.4 | 17.4 / 27.4 / 15.0 |
| Blocks centring at the trained codes, signed, UI |  | -0.021 | -0.019 | -0.044 | +0.020 | -0.083 |
| Strobe gate in the lane bench, en offsets with a wrong divider phase | 0 | 0 | 0 | 0 | 0 | 0 |
| Strobe gate, en offsets run | ≥ 3 | 3 | 3 | 3 | 3 | 3 |
| Line S settling in the first cycle after wake, code 0, rising, ps |  | +0.81 | +1.08 | +0.57 | +0.72 | +0.51 |
| Blocks bench CPU, s (of which the Vernier curve and points) |  | 625 (405) | 634 (424) | 650 (425) | 680 (464) | 692 (460) |

Each lane run simulates 128 PRBS7 bits (13.4 ns), which proves no low error rate. The model's margins are worst-case peak distortion with both neighbours at their worst alignment and assume 0.5 ps rms of random jitter at an estimated 1e-12 (Q = 7). They are taken at the codes the logic trains to on the model: the voltage margin is the trained VREF's distance to the nearer boundary of the worst-case eye at the worse slicer's trained instant, less sensitivity, the 3σ offset and one VREF step, and the timing margin charges the trained centring in place of half a step (design notes, 9.3). Every binding row of the lane and the blocks is met at every corner. The wake is the logic on the corner's model set, trained, idled and woken, with the line S settling after wake that `make strobe_gate` recorded at that corner on transistors. The VREF error counts the lane's start-up drift of the DAC node, which the row beside it separates from the kick at the sampling instants (design notes, 3.7; pending list, vref_start). The dead zone at ss_hot is the transistor scan of `make dead_zone` on the resized driver (design notes, 4.7), wider than the model's derivation, which the other corners still use.

This run follows two changes. The Vernier curve behind rows vernier_range, vernier_step and vernier_monotonic, and behind the model's curves, is read with the control voltage from rdac64 through line S's whole tap tree, line R's tree beside it, on the falling and the rising edge of every code; each row takes the worse edge, and the odd slicers, which ride line S's falling edge, sample on the falling curve in the model. Bench switches start the tree and vctl where they would settle at each code, which reads within 0.29 ps (rising) and 0.60 ps (falling) of a run that holds every code ten periods, where the ideal source used before was up to 1.19 ps off (`make vernier_dac` at ss_hot; design notes, 7.10). The falling curve's range is 2.9 to 4.5 ps shorter than the rising one's and is the worse edge for range at every corner. The model sets, the step-table defaults and the supply sets were made again from these curves, and the training now ends on other codes at tt, ss_hot, ff_hot and ff_cold; the lane's centring moved from −0.048 to −0.087 UI at ff_cold, where the trained centring in the timing margin is 6.9 ps, and from −0.016 to −0.043 UI at tt. The lane now runs each DAC tap tree cut to the selected path of its held code, with the off switch beside each node of the path (13 or 14 of 140 devices a tree): against the whole trees at tt (`make tap_path`) the strobe-path delays at codes 0, 32 and 63 moved by at most 0.051 ps and the VREF DAC's level and clocked kick by at most 0.010 mV, and the lane deck costs a fifth less (design notes, 6.9). Only the lane's start from zero differs: the DAC node recovers sooner from the supply ramp, so the VREF start-up drift reads 13.6 to 17.1 mV against 15.0 to 18.1 mV (pending list, vref_start). With doubled wire loads the blocks bench runs at tt, ss_hot and ss_cold, and every doubled-load row is met (voltage margin 146 to 172 mV, timing margin 0.222 to 0.302 UI, Vernier range 164.0 to 187.9 ps on the worse edge). `make strobe_gate` on commit a9ff27c found no `en` offset of 85 over 2 UI that gained or lost a strobe edge at any corner, and `make strobe_gate_mismatch` on commit a7ba454 with its sweep found none over 40 mismatch seeds of stb_rx at both end offsets of the static word at any corner (design notes, 11.7). `make drift` on commit 351747b ran the transistor lane at 0.665 V with the codes the logic held after tracking from 0.70 V on the model: no bit error in 128, a 610 mV eye and a centring error of +0.029 UI (design notes, 6.8).

The logic bench ran 37 cases on the new model sets, of which 5 are listed misses, all of the loop: the skew sweeps over one UI end 1.25 (ss_cold) and 1.47 (ff_cold) codes from the model's eye-centre code against one code, the restart case at ff_cold's narrowest trim ends 2 codes from it, the trim choice takes trim 2 where the bench rule gives 1 at two of 16 ss_cold skews, and data that stops at the first word of step 5 at tt is flagged as missing data but ends with C one code from its value at the stop, where the case asks that C be held (design notes, 10.1, 10.8, 10.13 and 10.14). The case trained at tt and moved to 125 °C, a miss before, passes at 6.9 ps. The row is recorded out of reach after five attempts (doc/attempts, logic_centring_1 to logic_centring_3, logic_trim_guard and logic_vernier_linear; pending list, logic_failures). Data that stops in steps 4, 6 and 7 is flagged as missing data with C held, a DQ held static for 64 words while tracking leaves C within one code, and an eye ten times taller than the DAC's range ends the training on the unbounded-VREF flag. The six data-path cases pass: DBI-AC against its rule on random and worst-case words with at most four of nine wires toggling, the decoder and the round trip, PRBS15, the 16:8 stage, word alignment after slips over all 16 positions both ways, and the FIFO across its clock crossing at the phase limits, with drift and hold. The reset test found no unknown output of `lane_logic` among its 19 outputs and 128 register addresses.

The flow bench of the same run took `lane_logic` through the stock OpenROAD flow to global routing on the kit's super-low-threshold cells with 4 threads and timed it at each library corner on parasitics estimated from the routing guides. These are layout figures of the logic before detailed routing. Beside them stand the figures of `make flow` on commit d309620 with 6 threads, before the changes of this run to the loop logic, on the extracted layout after detailed routing, made outside CI; the two thread counts place the logic differently, so they are two layouts of the same logic (design notes, 12.12).

| Figure | Limit | Flow bench, CI | `make flow`, extracted |
|---|---|---|---|
| Detailed-route violations | 0 | not counted in CI (pending list, flow_violations) | 0 |
| Word-clock period in the constraints, ns | ≤ 1.334 | 1.333 | 1.333 |
| Derate, early and late, % | ≥ 5 | 5 | 5 |
| Setup / hold slack at the slow library corner, ns | ≥ 0 | +0.018 / +0.007 | +0.054 / +0.029 |
| Setup / hold slack at the fast library corner, ns | ≥ 0 | +0.138 / +0.007 | +0.158 / +0.007 |
| Spread of the DAC code bits' arrivals, slow / fast corner, ps |  | 58 / 33 | 61 / 37 |
| CPU, s | 900 planned | 1,498 | 13,337 |

The planted logic fault (tests/faults/train_words_unreset.patch) was caught by row reset_unknowns, and the slicer fault (tests/faults/strongarm_tail_one_fin.patch, the StrongARM's tail at 1 fin for 16) by row slicer_resolve, which read 75 ps, the read window, at ss_hot and ss_cold with every cycle unresolved (design notes, 3.8). The layout fault (tests/faults/flow_fast_corner_dropped.patch, the slow library corner alone in the flow settings) and the circuit fault (tests/faults/predrv_turn_on_fins.patch) run only with `--release` for their CPU. A `signoff run --release` on a clean clone of commit a5bda4b, beside its CI run, caught all four faults (flow_hold_fast at −0.007 ns, margin_timing at −0.353 UI at tt with 3 of 5 corners below 0.15 UI, slicer_resolve at 75 ps, reset_unknowns with 1 output) and ended SIGNOFF FAIL, as a release run must while rows stand on the pending list (logic_failures, flow_violations), in 81 minutes and 18,593 CPU s, of which 5,101 s were the four faults' reruns (datasheet, section 9.4). The CI run ended SIGNOFF OPEN, every failed item on the pending list (logic_failures, flow_violations), in 65 minutes beside a release run of the same commit, with 15,075 CPU s for all bench runs and the two faults' reruns against the budget of 12,000, 3,075 s over (pending list, cpu_budget, out of reach after three recorded attempts under doc/attempts); the slicer fault's reruns cost 511 and 517 CPU s. The Vernier curve through rdac64 costs a blocks run about 200 to 330 CPU s more than the ideal source did, in the lanes' blocks parts too, and the tap trees cut to their selected paths save a fifth of a lane deck; the run of commit 984639c, with the ideal source and the whole trees, cost 14,644 CPU s. The CPU seconds of the same simulations vary by up to a fifth between runs. The detailed routing of the logic, which CI leaves to `make flow`, was run on commit d309620 outside CI: 0 violations, setup and hold met at both library corners on the extracted layout, and the picture `doc/plots/flow_layout.png` (datasheet, section 8.7).

`doc/plots/eye_tt.png` and `doc/plots/eye_ss_hot.png` are the slicer-input eyes of the sign-off run of ff34e09, `doc/plots/model_margin_ss_hot.png` the model's worst-case eye and margin against sampling phase at ss_hot (blocks bench on the tree of commit 3353334), `doc/plots/training_tt.png` the training trace of C, line S and the VREF code on the tt model set (logic of commit a5bda4b on its set), `doc/plots/vernier_dac_ss_hot.png` the Vernier curve as the blocks bench reads it and with an ideal source, against a settled run, and vctl (`make vernier_dac` on commit 2d1f96a), `doc/plots/wire2x_margins.png` the margins against wire scale, and `doc/plots/channel_loss.png` the channel model.

## 3. Set-up

Two commands do all the work on a machine with the tools of section 4.

| Command | What it does |
|---|---|
| `make lane` | netlists the cells and runs the main job at tt (`CORNER=ss_hot` for another corner): the blocks, the model, the logic's training on the model and the transistor lane with the trained codes, printing its progress, its figures, and its CPU and wall time, and writing `doc/plots/eye_tt.png` |
| `make test` | installs nothing, runs the unit tests, then `signoff run signoff/lane.toml -D stage=grt` whole, prints `signoff/pending`, the CPU seconds of every bench run with their sum against the 13,000 s budget and the run's wall time, and fails on a FAIL or ERROR verdict |

`.ci/run` installs the Python packages of `requirements.txt` and calls `make test`.

The sign-off configuration carries the flow bench's last stage in `[vars]` and in its name: `stage = "grt"`, global routing, is the CI run, `lane-grt`, whose reports go to `build/signoff/lane-grt`. The routed variant runs the whole flow, detailed routing and extraction included, and judges flow_violations on the routed layout: `make signoff STAGE=final` (or `signoff run signoff/lane.toml -D stage=final`), and the release run is `signoff run signoff/lane.toml --release -D stage=final`. A release run with the CI's stage fails row flow_violations, which then has no value. In a release run the layout fault reruns the flow bench with the same stage, so a second whole flow; its cost is not measured yet (`make flow`, the whole flow with 6 threads, cost 13,337 CPU s on commit d309620).

Characterisation that CI does not run is kept in make targets, whose results are recorded in the design notes: `make tx-char` and `make tx-eye` (transmitter impedance across the swing, PRBS7 through the transmitter, and its eye through the channel), `make slicer_pattern`, `make pd_scan` and `make dead_zone` (the detector's full function scan and its dead zone on a PRBS7 pad waveform), `make crossed` (the blocks bench at the crossed corners, recorded in `doc/crossed_corners.rst`), `make wire2x` (the blocks bench with single and doubled wire loads at tt, ss_hot and ss_cold, and the report in `doc/wire_loads.rst`), `make strobe_gate` (idle and wake on transistors, the `en` edge swept over 2 UI at every corner and the line S settling after wake, recorded in `tests/cases/strobe_gate.json`), `make strobe_gate_mismatch` (the strobe gate with stb_rx over 40 mismatch seeds at every corner and both end offsets of the static word, recorded in `tests/cases/strobe_gate_mismatch.json`; no seed gained or lost an edge, design notes 11.7), `make drift` (the transistor lane at 0.665 V with the codes the logic held after tracking from 0.70 V on the model), `make vernier_dac` (the Vernier curve through rdac64 as the blocks bench reads it, and with an ideal source at each tap, against a run that holds every code ten periods, at ss_hot, recorded in `tests/cases/vernier_dac_ss_hot.json`), `make tap_path` (the lane's tap trees cut to their selected paths against the whole trees at tt: the strobe-path delays with the codes held at 0, 32 and 63 within 0.051 ps, and the VREF DAC's level and clocked kick within 0.010 mV; design notes 6.9), `make track_step` (the transistor lane at ff_hot with all four rdac64 tap trees whole while line S steps 30, 31, 32, 31 through its double-buffered trees as the logic steps them, and line R a word ahead, the code bits skewed as the flow measured at the fast library corner: PRBS7 errors and line S's edges against the band between the codes' settled delays, recorded in `tests/cases/track_step_ff_hot.json`, and the run before the trees were double-buffered in `tests/cases/track_step_ff_hot_single_tree.json`; design review RR-1), `make dr1`, `make logic`, `make flow` (the lane logic through the whole stock OpenROAD flow, detailed routing and extraction included, which the sign-off's flow bench stops after global routing, with the picture `doc/plots/flow_layout.png`, which it draws; run on commit d309620 with 6 threads: 0 detailed-route violations, slack met at both corners on the extracted layout, 13,337 CPU s) and `make model-cases` (the model parameter sets under `tests/cases`, generated from the blocks bench at every corner and at tt at both temperature ends).

## 4. Tools

The project needs ngspice 45 with OSDI, xschem 3.4, Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts and its asap7 platform under `$FLOW_HOME`, KLayout for the layout picture, GNU make, Python 3.11 with the packages of `requirements.txt` (cocotb 2.1 among them), the ASAP7 kit under `$PDK_ROOT/asap7`, and the sign-off command `signoff`. `signoff run` is the project's sign-off, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, with its reason.

## 5. Repository

| Path | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics with the reason for each size beside the device |
| `xschem/` | FinFET symbols and the xschemrc that netlists the cells |
| `spice/` | hand-written levels, and the channel subcircuits generated by `nairn/channel.py` |
| `rtl/` | lane logic: loop logic, training sequencer, idle and wake control, 16:8 and 8:16 stages, FIFO, DBI-AC and pattern generators and checkers, synthesisable SystemVerilog under `lane_logic` |
| `flow/` | settings, constraints and timing report of the lane logic's run through the stock OpenROAD flow |
| `nairn/` | benches (`bench.py`, `lane.py`, `blocks/`), channel generator, measurements, PRBS |
| `nairn/model/` | peak-distortion model, budgets, lane eye and strobe loop, parameter sets |
| `nairn/logic/` | cocotb bench around the model, known-answer cases of the logic blocks, reset test and training entry |
| `tests/` | unit tests; `tests/cases/` holds the small inputs they use and the generated model sets, `tests/faults/` the planted faults |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `doc/` | datasheet, design review table, design notes, records of the attempts at rows out of reach (`doc/attempts`) and plots |

## 6. Benches

`python3 -m nairn.bench blocks` and `python3 -m nairn.bench lane` are the two command benches of the sign-off at every corner, and `python3 -m nairn.logic` (the logic bench) and `python3 -m nairn.flow` (the flow bench) run once. Each writes its own decks, which include the corner header and the cell netlist that signoff gives, and prints `name = number` lines. Outside signoff, `--corner NAME` runs either bench at one corner or crossed corner.

The blocks bench measures what the rows and the model need: the Vernier line over all 64 codes at the trim in use and five codes of every trim, each code started from rdac64's operating point at that code, through which the model draws the curves of the other trims, the slicer's resolution, aperture and sensitivity, its offset over 30 fixed seeds, the detector's sampling instants and a short function check, the edge responses of victim and neighbours through driver, pads, channel and receiver load, the strobe path's delays at three codes, each held from the start of its own run, line S's step between codes 31 and 32 through rdac64, written into the idle tap tree with its code bits skewed across the window that the logic's constraints allow and swapped in a word clock later (at single wire loads, not in the lane's blocks part), and a short check of the strobe gate at idle and wake (three `en` offsets, not in the lane's blocks part or the doubled-load runs). The transmitter's impedance and pattern, which no row or model input reads, are in `make tx-char`. The model then gives the peak-distortion margins, and the logic trains on the model in Icarus. The blocks bench prints the codes it trained and its centring error, the strobe path's sampling instant at those codes against the model's eye centre. Where the logic fails the training on the model, the blocks bench still prints the model's figures, with training_failed = 1, and no centring figure, so that row fails; the lane then has no codes and stops with an error. The lane bench runs the blocks first, because benches share no results, then idle and wake of the logic on the corner's model with the line S settling that `make strobe_gate` recorded there (`lane.wake_words`), and then the whole transistor lane of the corner with the trained codes. The lane never runs with doubled wire loads.

The logic bench closes both loops of the logic around the model on the parameter sets under `tests/cases`, runs the known-answer cases of the data-path blocks (DBI-AC, PRBS15, the 16:8 and 8:16 stages with bit slip, the FIFO across its clock crossing), and runs a reset test of `lane_logic` that fails on any unknown output. A case that fails stays in and is printed as a listed miss.

The flow bench takes `lane_logic` through the stock OpenROAD flow on asap7 by `flow/config.mk` (super-low-threshold cells, synthesis at the slow corner, placement, clock tree and global routing, repaired at the slow and fast library corners) and `flow/lane_logic.sdc` (the word clock at 1.333 ns, the 1.5 GHz transmit and receive clocks, a 5 % derate early and late, and bounds on the clock crossings, the detector's inputs and the DAC codes). `flow/report.tcl` then times the layout at each corner with that corner's libraries alone, on parasitics estimated from the routing guides. The bench prints the word-clock period, the derate, the worst setup and hold slack at both corners and the spread of the DAC code bits' arrivals. In CI it stops after global routing, because the detailed routing of the lane logic costs about 10,000 CPU s (design notes, 12.8, and `doc/attempts`); `make flow` runs the whole flow with detailed routing and extraction, counts the detailed-route violations and times the extracted layout. The flow's `make lvs` fails as installed, so no LVS of the logic is run. Nothing the flow builds is committed.
