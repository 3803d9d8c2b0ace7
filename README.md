# Receive slice

A 1.6 Gb/s NRZ receive slice in the style of LVDS for a host link, in IHP SG13G2 with the 1.2 V devices (sg13_lv). It takes the two pads behind a lossy channel and delivers eight bits at 200 MHz (d[7:0] with clk200), which rx_logic packs into 16-bit words at 100 MHz. rx_logic also trains the slicers: it trims their offsets and adapts the unrolled thresholds on a PRBS7. The input stage is rail to rail for a sender common mode anywhere from 0.2 to 1.0 V. It sums an NMOS pair folded through PMOS cascodes and a PMOS source-coupled pair into resistive loads with a cross-coupled NMOS pair whose loop gain stays below one (Lim, Lee and Kwon, LVDS I/O Cells with Rail-to-Rail Input Receiver, section 2). A source-degenerated CTLE and a loop-unrolled one-tap DFE of four StrongARM slicers equalise the channel. Each slicer carries its offset trim and its ±h1 threshold in one 7-bit current-injection DAC.

```
 padp/padn -> rx_pad + rx_term -> rx_instage -> rx_ctle -> 4 x rx_sa + rx_dac -> 4 x rx_sr -> 2 x rx_mux
                                                               ^                                   |
 ck0/ck180 -> rx_clkbuf -- cks0, cks180 -----------------------+          rx_dff, retimed on the opposite phase
                       \-- ckd0, ckd180 --> rx_div4 -> clk200                                       |
                                                  \--------------------> 2 x rx_demux4 --> d[7:0], clk200
 rx_bias -> rx_instage, rx_ctle, rx_dac
```

Every block is one hand-written SPICE subcircuit under cir/, sized on the kit's models, with the reasons for its sizes beside the devices. The top level cir/rx_slice.sp only wires them. doc/datasheet.rst is the user's reference (pins, registers, training and every row of the specification at each corner), doc/architecture.rst gives the ports and the clocking, and doc/blocks/ gives each block's design and measured figures. rx_logic is placed and routed by the kit's stock OpenROAD flow (doc/flow.rst), and the C library under sw/ trains the slice through its registers (doc/library.rst).

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or an extracted layout. rx_term and rx_instage are drawn, and every bench that holds them simulates their extraction (capacitance only, fingers merged), while the other blocks are schematics with estimated wire loads; "extracted" below marks those runs. The figures come from one `bash .ci/run` on a clean clone of commit 57a3ab5, with an empty HOME: it exited 0 after 5,156 s with SIGNOFF OPEN for signoff/rx.toml (logic_failures and the logic fault listed), SIGNOFF PASS for signoff/rx_term.toml and signoff/rx_instage.toml, and 356 tests passed. A nice'd sign-off run shared the machine for its first 47 minutes, and the spec phase of signoff/rx.toml alone took 4,352 s. Each `signoff run signoff/rx.toml` ran every bench at tt (1.2 V, 27 °C), ss (1.14 V, 100 °C) and ff (1.26 V, 0 °C). The run before it, on commit feadcca, gave the same figure in every row that it finished, and failed because four sensitivity runs timed out on the loaded machine (doc/failures/lane.rst). Transistor runs in ngspice are noiseless, so a run of a few hundred bits proves no low error rate. doc/datasheet.rst gives every row at each corner with its plots: the lane's eye at ss (doc/lane_eye_ss.png), the channel's loss (model/channel_loss.png), the bathtub (doc/bathtub.png), a training trace (doc/training_trace_tt.png), the layouts (doc/blocks/rx_term_layout.png, doc/blocks/rx_instage_layout.png) and the routed logic (doc/rx_logic_routed.png).

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| PRBS7 errors through the channel, 0.6 V common mode, codes found by rx_logic on the model | 0 of 254 counted bits at tt, ss and ff (314 simulated each), no select error | 0 | extracted rx_term and rx_instage, bench lane |
| inner eye at the slicer inputs, worst over the slicer's aperture, against the selected slicer | 195.8 mV (tt), 174.4 mV (ss), 187.9 mV (ff) | 50 mV at ss, extracted | extracted rx_term and rx_instage, bench lane |
| energy per bit, clock buffers included | 4.99 pJ (tt), 4.46 pJ (ss), 6.11 pJ (ff) | 12 pJ at tt | extracted rx_term and rx_instage, bench lane, over the 254 counted bits |
| model eye against the lane | 12.3% (tt), 6.6% (ss), 3.6% (ff) | 20% | SystemVerilog model and the lane with extracted rx_term and rx_instage, bench lane |
| retiming margin in the lane, mux output to its retiming edge | 440 ps (tt), 363 ps (ss), 489 ps (ff) | recorded | extracted rx_term and rx_instage, bench lane |
| training time, rx_logic on the model through the C library | 33.9 µs at tt, ss and ff | 100 µs | model, bench model |
| training done | 1 at tt, ss and ff, codes e0/e1/o0/o1 of -12/12/-12/12 (tt), -25/25/-25/25 (ss), -9/9/-9/9 (ff) | 1 | model, bench model |
| trained thresholds against trim plus or minus the pulse's h1 | 4.62 mV (tt, missed, listed), 2.15 mV (ss), 3.76 mV (ff); 3.68 mV at ss, 0 °C with ±30 mV offsets from an earlier design (missed, listed) | two fine steps: 4.24, 3.38, 4.91 and 3.48 mV (design review R3.8) | model, bench model; the crossing from `make model-ss-cold-offsets`, not rerun since |
| slicer offset after trim, worst of 20 mismatch samples | 3.12 mV | 8 mV | schematic, bench offset at tt |
| offset drift, trimmed at 27 °C, read at 0 and 100 °C | 3.44 mV | 12 mV (stretch) | schematic, bench offset at tt |
| offset before trim, worst of 20 samples | 20.5 mV | recorded | schematic, bench offset at tt, 4 mV brackets |
| 30 mV PRBS7 at 0.2, 0.6 and 1.0 V common mode, 0 and 100 °C | 0 errors in 127 decisions in all 18 runs, eye 20.0 to 25.6 mV | 0 | extracted rx_term and rx_instage, bench sensitivity at tt, ss and ff |
| DAC span, fine range, slicer behind rx_ctle | 108.7 mV (tt), 97.3 mV (ss), 112.7 mV (ff) | 90 mV | schematic, bench dac |
| largest DAC step, fine range, six steps | 1.74 mV (tt), 1.54 mV (ss), 2.16 mV (ff) | 3 mV | schematic, bench dac; every code at tt gave up to 2.29 mV and two mismatch samples at tt 2.79 and 2.70 mV with the earlier clock buffer (doc/blocks/rx_dac.rst) |
| estimated bit error rate at 0.25 UI | 10^-271 (tt), 10^-164 (ss), 10^-207 (ff) | 10^-12 (stretch) | model, bench model, an estimate assuming 1.0 mV rms noise at the slicer input and 0.02 UI rms random jitter, without the kickback |
| channel loss at 800 MHz | 14.00 dB | 13.8 to 14.2 dB | model, `python3 model/channel.py` (scikit-rf) |
| termination at DC, cm 0.2 to 1.0 V | 99.7 Ω (tt), 108.7 Ω (ss), 91.2 Ω (ff) | 85 to 115 Ω | extracted layout, bench term of signoff/rx_term.toml, and at the pads with rx_pad beside it in signoff/rx.toml |
| input stage gain at DC into rx_ctle, cm 0.2, 0.6 and 1.0 V, 0 and 100 °C | 0.80 to 2.17 dB (tt), 0.33 to 2.02 dB (ss), 1.52 to 2.76 dB (ff) | at least 0 dB | extracted layout, bench instage of signoff/rx_instage.toml |
| layouts | rx_term 4,062 µm², rx_instage 7,451 µm², DRC clean, LVS match | | signoff/rx_term.toml and signoff/rx_instage.toml |
| logic testbench | 14 cases, 1 listed miss (compressive_range); library_cal_range returns CAL_RANGE through the C library | 0 failures | RTL on the model, bench logic |
| reset test | 0 unknown outputs | 0 | RTL in Icarus Verilog, bench reset |
| routed rx_logic, stock OpenROAD flow | 0 violations, setup slack 0.316 ns (slow), hold slack 0.072 ns (fast), 5 ns with a 5% derate, 6,381 cells | no violation, no negative slack | routed layout, bench flow |
| circuit faults | an esd clamp of rx_pad with its pins swapped fails termination (28.8 Ω at tt and 1.0 V); the range block of rx_dac on the wrong side fails training_done | caught | signoff/rx.toml faults, doc/faults.rst |
| layout fault (a centre-tap bus cut short on one arm of rx_term) | caught by LVS | caught | signoff/rx_term.toml |
| logic fault (the sign of h1 swapped between the branches) | not judged, since logic_failures already misses on the clean copy (listed) | caught | signoff/rx.toml faults |

rx_logic trains the slice on the SystemVerilog model at each corner from the block runs of the same bench run, and the lane takes exactly the codes that it found. signoff/pending lists every row of the specification that is not met or not built yet, with its reason, and CI prints it with the slowest bench runs.

## Running

The project needs ngspice 45, Verilator 5, Icarus Verilog, Yosys with read_slang, OpenROAD with the OpenROAD-flow-scripts under `$FLOW_HOME`, gcc, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

`make` writes the channel (and its Touchstone file, build/channel/channel.s4p), lints and synthesises rx_logic to the kit's standard cells (`make rtl`), builds the training harness and logic testbench with Verilator and the C training library (`make train`) and draws the two drawn blocks into build/gds with KLayout (`make layout`). `make flow` places and routes rx_logic into build/flow, as the bench flow does in its own folder. The tests, then `signoff run` on every configuration in signoff/:

    make test

The whole lane in transistors at the typical corner, after training on the model:

    make lane

Recorded runs that CI does not make: `make crossed` runs each block's shortest bench at the crossed corners (doc/crossed_corners.rst), `make model-ss-cold-offsets` trains the model at ss and 0 °C with slicer offsets of +30 and -30 mV, `make dac-every-code` measures every fine code of rx_dac at tt in four parts side by side, and `make instage-sweeps` and `make instage-benches` rerun the input stage's device and common-mode sweeps. `tools/bench.sh DECK PROCESS VDD TEMP [PASSIVE]` runs any design bench under benches/ at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| cir/ | one block a file, and the top level rx_slice.sp |
| benches/ | design benches of each block, the termination bench and rx_bench.py, the script of the model and lane benches |
| model/ | the channel and its generator, the far-end bench driver, the SystemVerilog real-number model, the link budget and the measurement code |
| layout/ | the KLayout scripts that draw rx_term and rx_instage from the kit's PCells, and plot.py, which draws their PNGs |
| signoff/ | the configurations (rx.toml for the slice, rx_term.toml and rx_instage.toml for the drawn blocks), the copies of the locked limits and the pending list |
| doc/ | architecture, design review, block pages, the lane's bring-up and one note per design failure |
| rtl/ | rx_logic in SystemVerilog, its lint and synthesis |
| tb/ | the logic testbench and training harness, and the Icarus reset test |
| flow/ | the OpenROAD flow of rx_logic: its configuration, constraints, per-corner timing script and the image of the routed block |
| sw/ | the C training library and its DPI-C link to the model |
| tools/ | the one-corner bench runner, the crossed-corner run, the list of slowest runs and the datasheet's table generator |
| tests/ | tests of the measurement code, the channel, the library and the benches' parsing, with their inputs in tests/cases and the planted faults in tests/faults |

Junction areas are left to the kit's models, which compute them from each device's width and fingers. Every internal net of a block that is not drawn carries an estimated wire load as a small capacitor named cw_NET. rx_term and rx_instage are drawn by KLayout scripts under layout/ from the kit's PCells (`make layout` writes build/gds), so their schematics carry no wire loads. Every bench of signoff/rx.toml that holds them simulates the extraction of the layout just built: `make layout` draws each block, extracts it with `signoff extract` (capacitance only) and merges the fingers of each transistor into one instance (layout/merge_fingers.py), and signoff checks that netlist against the schematic on every run. The merge halves the CPU time: a sensitivity run at tt, 0.2 V and 100 °C took 139 CPU s against 259 with every finger apart, and its eye moved from 20.225 to 20.214 mV. The channel is the project's own model, and no compliance with a standard is claimed.
