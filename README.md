# Receive slice

A 1.6 Gb/s NRZ receive slice in the style of LVDS for a host link, in IHP SG13G2 with the 1.2 V devices (sg13_lv). It takes the two pads behind a lossy channel and delivers eight bits at 200 MHz (d[7:0] with clk200), which the training logic will pack into 16-bit words at 100 MHz. The input stage is rail to rail for a sender common mode anywhere from 0.2 to 1.0 V. It sums an NMOS pair folded through PMOS cascodes and a PMOS source-coupled pair into resistive loads with a cross-coupled NMOS pair whose loop gain stays below one (Lim, Lee and Kwon, LVDS I/O Cells with Rail-to-Rail Input Receiver, section 2). A source-degenerated CTLE and a loop-unrolled one-tap DFE of four StrongARM slicers equalise the channel. Each slicer carries its offset trim and its ±h1 threshold in one 7-bit current-injection DAC.

```
 padp/padn -> rx_pad + rx_term -> rx_instage -> rx_ctle -> 4 x rx_sa + rx_dac -> 4 x rx_sr -> 2 x rx_mux
                                                               ^                                   |
 ck0/ck180 -> rx_clkbuf -- cks0, cks180 -----------------------+          rx_dff, retimed on the opposite phase
                       \-- ckd0, ckd180 --> rx_div4 -> clk200                                       |
                                                  \--------------------> 2 x rx_demux4 --> d[7:0], clk200
 rx_bias -> rx_instage, rx_ctle, rx_dac
```

Every block is one hand-written SPICE subcircuit under cir/, sized on the kit's models, with the reasons for its sizes beside the devices. The top level cir/rx_slice.sp only wires them. doc/architecture.rst gives the ports and the clocking, and doc/blocks/ gives each block's design and measured figures.

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or an extracted layout. Nothing is drawn yet, so no figure comes from an extracted layout. The lane's eye at tt is in doc/lane_eye_tt.png and the channel's loss in model/channel_loss.png. Transistor runs in ngspice are noiseless, so a run of a few hundred bits proves no low error rate.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| PRBS7 errors through the channel, 0.6 V common mode | 0 of 254 counted bits at tt, ss and ff (314 simulated each) | 0 | schematic, bench lane at each corner (`signoff sim signoff/rx.toml lane --corner X`) |
| inner eye at the slicer inputs | 233.7 mV (tt), 207.3 mV (ss), 215.8 mV (ff) | 50 mV at ss, extracted | schematic, bench lane at each corner |
| energy per bit, clock buffers included | 4.92 pJ (tt), 4.38 pJ (ss), 6.03 pJ (ff) | 12 pJ at tt | schematic, bench lane at each corner, over the 254 counted bits |
| model eye against the lane | 9.7% (tt), 11.5% (ss), 8.3% (ff) | 20% | model (numpy link budget) and schematic, bench lane at each corner |
| estimated bit error rate at 0.25 UI | 10^-13.6 (tt), 10^-11.6 (ss), 10^-9.6 (ff) | 10^-12 (stretch) | model, bench lane at each corner, an estimate assuming 1.0 mV rms noise at the slicer input and 0.02 UI rms random jitter |
| channel loss at 800 MHz | 14.00 dB | 13.8 to 14.2 dB | model, `python3 model/channel.py` |
| termination at DC, cm 0.2 to 1.0 V | 99.7 Ω (tt), 108.7 Ω (ss), 91.2 Ω (ff) | 85 to 115 Ω | schematic, bench term |

The DAC codes of the lane come from the numpy link budget, not from the training logic, which is not built yet: each branch threshold is the slicer's measured offset trimmed away plus or minus the h1 of the front end's pulse response, converted to a code through the DAC table measured at the same corner. signoff/pending lists every row of the specification that is not met or not built yet, with its reason, and CI prints it.

## Running

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

The main job, the whole lane in transistors at the typical corner:

    make lane

The tests, then `signoff run` on every configuration in signoff/:

    make test

`make instage-sweeps` and `make instage-benches` rerun the input stage's recorded device and common-mode sweeps, and `tools/bench.sh DECK PROCESS VDD TEMP` runs any other design bench under benches/ at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| cir/ | one block a file, and the top level rx_slice.sp |
| benches/ | design benches of each block, the termination bench and rx_bench.py, the script of the model and lane benches |
| model/ | the channel and its generator, the far-end bench driver, the link budget and the measurement code |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | architecture, design review, block pages, the lane's bring-up and one note per design failure |
| tests/ | tests of the measurement code and the channel, with their inputs in tests/cases |

Junction areas are left to the kit's models, which compute them from each device's width and fingers. Every internal net of a block carries an estimated wire load as a small capacitor named cw_NET. The channel is the project's own model, and no compliance with a standard is claimed.
