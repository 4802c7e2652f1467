<!-- ------------------------------------------------------------------------
     README.md : nairn-strobe byte lane
     ------------------------------------------------------------------------ -->
# nairn-strobe

nairn-strobe is data-interface IP in the style of HBM for a logic die that reaches stacked DRAM across a silicon interposer. One byte carries eight DQ bits and a DBI bit at 12 Gb/s per pin (UI 83.3 ps) with a differential strobe forwarded at 6 GHz. The design is pre-layout on the ASAP7 predictive FinFET models at 0.7 V ±5 % over −40 to 125 °C. Leaf cells are xschem schematics, the levels above them are hand-written SPICE, and every bench runs in ngspice 45.

The strobe is placed by a semi-digital delay-locked loop. Its phase detector oversamples the strobe with data edges (2X converse oversampling), an up/down counter replaces the charge pump and loop filter, and a 6-bit resistor-string DAC sets the control voltage of two Vernier delay lines whose steps are MOS-gate-loaded cells less a reference buffer.

## 1. Block diagram

```
 8 x 1.5 Gb/s -> [ser_tree8] -> [tx_predrv] -> [tx_drv] =pad= channel3 (4 mm, two neighbours) =pad=+-> [rx_slice: strongarm x2, sr_latch, demux 1:4] -> q0..q7
                                                                                                  |          ^ clk_e, clk_o        ^ vref_dac
 clk6 -> [ser_mux2] -> [tx_predrv] -> [tx_drv] x2 =pad= channel1 x2 =pad=> [stb_rx] -+-> [vernier_line S] -> [clk_split] -> slicers of nine bits, rx_clkgen
                                                                                      +-> [vernier_line R] -> [clk_split replica] -> phase_det strobe
                                                                  pad -> [phase_det: dq_edge_rx, det_flop A, half-UI chain, det_flop B, retimed A xor B, edge_flag] -> dec, flag
 rdac64: one graded 64-resistor string, tap trees for lines S (code C + offset) and R (code C)
```

## 2. Results

The figures below are from the sign-off run `signoff run signoff/lane.toml` made by `.ci/run` on a clean clone of commit 3661658, on 8 cores. Every figure is a schematic simulation in ngspice 45 on the ASAP7 models with estimated wire loads. Nothing here is from the model, which is not built yet, or from an extracted layout. The limits are the specification's.

The lane carries PRBS7 through the transmitter, pads, the coupled channel with both neighbours running their own PRBS7, and the whole receiver on transistors. It is judged on the bits that the demux outputs deliver.

| Figure | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, lane | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits compared after the pipeline fill | ≥ 127 | 160 | 160 | 160 | 160 | 160 |
| Eye height at the slicer input, mV | ≥ 300 | 593 | **259** | 412 | 678 | 695 |
| Eye width at VREF, UI | | 0.81 | 0.52 | 0.70 | 0.88 | 0.93 |
| Centring with the rule's codes, UI | (row needs trained codes) | −0.06 | −0.13 | −0.06 | −0.06 | +0.02 |
| Energy, one bit plus one ninth of the strobe path, pJ/bit | ≤ 1.2 at tt | 0.183 | 0.142 | 0.154 | 0.217 | 0.220 |
| Lane CPU per simulated bit, s | | 14.2 | 13.3 | 14.3 | 14.1 | 14.8 |
| Vernier range at the trim in use, ps | ≥ 90 | 106.5 | 133.5 | 114.7 | 133.9 | 118.0 |
| Largest Vernier step, ps | ≤ 5 | 2.03 | 2.66 | 2.20 | 2.53 | 2.38 |
| Vernier reversals over 64 codes | 0 | 0 | 0 | 0 | 0 | 0 |
| Trim in use | | 0 | 0 | 0 | 1 | 1 |
| Vernier range at the widest trim, ps | ≥ 167 (two UI) | 205.4 | 241.7 | 218.3 | 195.4 | 172.9 |
| Slicer resolution of ±15 mV, ps | ≤ 70 at ss | 13.5 | 18.7 | 15.8 | 13.4 | 10.6 |
| Slicer aperture delay, ps | | 3.0 | 4.1 | 4.7 | 2.3 | 2.1 |
| Driver pull-up / pull-down, Ω | ≤ 42 at ss | 25.8 / 22.7 | 39.7 / 31.6 | 28.9 / 25.3 | 23.3 / 21.5 | 18.3 / 17.4 |
| VREF DAC step, mV | | 4.38 | 4.16 | 4.16 | 4.59 | 4.59 |
| Strobe pad to clk_e at code 0 / 63, ps | | 137.3 / 245.8 | 194.9 / 329.4 | 161.6 / 277.6 | 124.6 / 260.7 | 102.3 / 223.4 |
| Strobe path against the Vernier curve, ps | | 1.97 | 1.07 | 1.36 | 2.20 | 3.10 |
| Detector half-UI delay, ps | | 38.8 | 55.3 | 47.7 | 32.9 | 28.3 |
| Blocks bench CPU, s | | 685 | 683 | 687 | 742 | 758 |

Each lane run simulates 160 PRBS7 bits (16 ns), which proves no low error rate. The eye at ss_hot misses the specification's 300 mV and stands on the pending list with its figure. The lane costs about 14 CPU seconds a simulated bit, fourteen times the plan's figure, because BSIM-CMG under OSDI costs about 12 µs a device for every Newton iteration and the lane holds about 2,300 devices, a third of them in the static DAC trees. The whole CI run, sign-off included, took 50 minutes on 8 cores. `doc/plots/eye_tt.png` and `doc/plots/eye_ss_hot.png` are the slicer-input eyes of that run, and `doc/plots/channel_loss.png` is the channel model.

The peak-distortion margins, the model's agreement with the transistors, the centring error with trained codes, wake and training time need the logic and the model, and stand on the pending list. With every wire load doubled, the blocks bench gave a range of 115.8 ps and a largest step of 2.12 ps at tt, and at ss_hot its Vernier run lost an edge at the widest trim, which is recorded in the design notes.

## 3. Set-up

Two commands do all the work on a machine with the tools of section 4.

| Command | What it does |
|---|---|
| `make lane` | netlists the cells and runs the main job, the transistor lane at tt (`CORNER=ss_hot` for another corner), printing its figures and writing `doc/plots/eye_tt.png` |
| `make test` | installs nothing, runs the unit tests, then `signoff run signoff/lane.toml` whole, prints `signoff/pending` and the CPU seconds of every bench run, and fails on a FAIL or ERROR verdict |

`.ci/run` installs the Python packages of `requirements.txt` and calls `make test`.

## 4. Tools

The project needs ngspice 45 with OSDI, xschem 3.4, GNU make, Python 3.11 with the packages of `requirements.txt`, the ASAP7 kit under `$PDK_ROOT/asap7`, and the sign-off command `signoff`. `signoff run` is the project's sign-off, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, with its reason.

## 5. Repository

| Path | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics with the reason for each size beside the device |
| `xschem/` | FinFET symbols and the xschemrc that netlists the cells |
| `spice/` | hand-written levels, and the channel subcircuits generated by `nairn/channel.py` |
| `nairn/` | benches (`bench.py`, `lane.py`, `blocks/`), channel generator, measurements, PRBS |
| `tests/` | unit tests; `tests/cases/` holds the small inputs they use |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `doc/` | design review table, design notes and plots |

## 6. Benches

`python3 -m nairn.bench blocks` and `python3 -m nairn.bench lane` are the two command benches of the sign-off. Each writes its own decks, which include the corner header and the cell netlist that signoff gives, and prints `name = number` lines. The `lane` bench runs the blocks first, because benches share no results, and then the whole transistor lane of the corner. Outside signoff, `--corner NAME` runs either bench at one corner.

Until the logic and the model exist, the lane's codes come from the blocks bench of the same corner by this rule. The strobe-path bench measures the delay from the strobe pads to clk_e, clk_o and the replica strobe at three codes, and the Vernier curve gives the shape between them. Line S takes the code at which the worse slicer's sampling instant (clock crossing plus aperture delay) lies nearest half a UI after the strobe edge at the pads, choosing the code nearest mid-range among those within half a step of the best. Line R takes the code at which the replica strobe meets the detector's B sampling instant, where the loop would lock. The trim is the Vernier bench's choice for the corner and the VREF code is 32. Row `centre_error` needs the codes that the logic finds on the model, so the lane prints its centring figure as `centre_error_rule_ui` and the row stays pending.
