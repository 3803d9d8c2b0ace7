rx_sa
=====

rx_sa is the StrongARM slicer of the DFE. While clk is low, PMOS switches hold both latch nodes (latp, latn) and both integrating nodes (intp, intn) at vdd, and the tail is off. On the rising edge of clk the tail turns on and the input pair discharges intp and intn at rates set by its gate voltages. When the integrating nodes have fallen by about a threshold, the cross-coupled NMOS pass that current on to the latch nodes, and the latch regenerates. The latch node on the side of the higher input falls. Each latch node drives an inverter, so outp and outn are both low in reset and exactly one of them rises in evaluation. outp rises when v(inp) − v(inn) is above the threshold.

intp is the drain of the device driven by inp and intn the drain of the device driven by inn. rx_dac takes charge from them during the evaluation. A side that loses more charge falls faster and wins, so charge taken from intn raises the threshold.

The input pair is wider than speed or offset alone would ask. The DAC's step is set by the int node capacitance and the pair's gm together, and 40 µm brings it near 2 mV a code with the DAC's smallest unit switches. A narrower pair would need less DAC current, but it would also move the CTLE's output pole. The int node resets are sized for that load (see doc/failures/rx_sa.rst).

Ports
-----

=========  =========  ===================================================================
Port       Direction  Function
=========  =========  ===================================================================
inp, inn   in         from rx_ctle, common mode 0.75 to 0.95 V
clk        in         slicer clock (cks0 or cks180), reset while low, decision on the rise
outp       out        high for a 1 until clk falls, to the set input of rx_sr
outn       out        high for a 0 until clk falls, to the reset input of rx_sr
intp       inout      integrating node of the inp side, to rx_dac
intn       inout      integrating node of the inn side, to rx_dac
vdd, vss   supply
=========  =========  ===================================================================

Devices
-------

=========================  ==============================  ==========================================================
Device                     Size                            Reason
=========================  ==============================  ==========================================================
input pair (xinp, xinn)    40 µm / 0.13 µm, 80 fingers     DAC step near 2 mV, pair offset sigma 2.4 mV (kit Pelgrom)
tail (xtail)               32 µm / 0.13 µm                 fast fall of the tail node at the edge
latch NMOS (xlnp, xlnn)    4 µm / 0.13 µm                  regeneration at ss
latch PMOS (xlpp, xlpn)    3 µm / 0.13 µm                  restores the losing node
int node resets            4 µm / 0.13 µm                  full reset of about 80 fF in 625 ps at ss
latch node resets          2 µm / 0.13 µm                  full reset in 625 ps at ss
output inverters           2 µm PMOS, 0.3 µm NMOS          switching point near 0.7 V, output rises early
=========================  ==============================  ==========================================================

The clock load of one slicer is the 32 µm tail and four reset PMOS (12 µm), plus 24 µm of DAC clock switches.

Figures
-------

Every figure is from the schematic. benches/sa_decision.sp drives the slicer, loaded by its rx_dac, through 200 Ω a side at a common mode of 0.85 V with the input sign alternating every cycle, and clocks it at 800 MHz through two inverters from a 50 ps source. Each output drives an inverter of 1 µm / 0.5 µm (an rx_sr input) and 5 fF of route. Decision time runs from clk at vdd/2 to the rising output at vdd/2 and is the worse of a 1 and a 0. The current is the slicer's supply averaged over two cycles, which also carries the charge that rx_dac takes from the int nodes, so it counts the slicer and its DAC together. The offset is the trip point at code 0 from benches/dac_trip.sp, with no mismatch. These figures were run with the first rx_dac, which had the same 24 µm of clock switches and enabled no unit at code 0. They were not rerun with the present rx_dac, whose benches now take ib from rx_bias.

=============================================  ==========  ==========  ==========
Figure                                         tt          ss          ff
=============================================  ==========  ==========  ==========
decision time at 1 mV                          201 ps      292 ps      138 ps
decision time at 2 mV                          186 ps      267 ps      130 ps
decision time at 5 mV                          165 ps      234 ps      118 ps
decision time at 10 mV (budget 200 ps at ss)   150 ps      209 ps      109 ps
decision time at 20 mV                         135 ps      185 ps      100 ps
decision time at 50 mV                         118 ps      159 ps      89 ps
decision time at 100 mV                        109 ps      146 ps      82 ps
decision time at 200 mV                        103 ps      139 ps      77 ps
clock edge at the pin, 20 to 80%               53 ps       73 ps       41 ps
slicer and DAC current at 10 mV, code 0        176 µA      167 µA      191 µA
the same for four at 800 MHz                   0.71 mA     0.67 mA     0.77 mA
offset at code 0 (dac_trip.sp)                 −0.06 mV    −0.12 mV    +0.07 mV
=============================================  ==========  ==========  ==========

The budget is 0.6 mA for the four slicers and 0.8 mA for their DACs. The current at tt, 0.71 mA for four slicers with their DACs, is within the sum of the two. It changes by less than 4% with the code and the range.

Noise
-----

The slicer's own noise is measured by the bench noise of signoff/rx.toml (benches/rx_noise.py) on the schematic. Its input-referred rms is 0.60 to 0.67 mV. At tt about two thirds of its power comes from the reset switches, which leave kT/C noise on the latch nodes (0.67 to 0.79 mV rms on each over the corners) and on the int nodes (0.45 to 0.51 mV) when the clock rises. The rest is the channel noise of the input pair, the tail and the latch devices during integration and regeneration.

ngspice's devices are silent in a transient, so the bench adds the noise itself. Each MOS device of rx_sa except the output inverters and the reset switches carries a current source from drain to source. Its current is a seeded Gaussian sequence at points 20 ps apart, linear between them, and each point's rms is sqrt(S / (2 × 20 ps)), where S is the device's drain thermal noise density at that instant of the clock cycle. S is the kit model's own value (PSP's sid), read along a noise-free cycle at +1 mV, so each source follows its device from reset through integration to regeneration, and its density is that of the device up to about 15 GHz. The sources are on from 160 ps before each clock edge at the source to 400 ps after it, which spans the end of reset and the decision. The reset switches settle their nodes in about 5 ps, far faster than such points can follow. Each one therefore pulls its node to vdd plus a voltage drawn afresh in every cycle, changed while the switch is off, whose rms is the noise that this switch leaves on its node in a .noise of the slicer held in reset (1 MHz to 1 THz). A transient with the switches' noise as 10 ps current points gave 0.52 mV rms of v(intp, intn) in reset at tt, against 0.66 mV from the .noise, which is why the switches are treated apart.

Two slicers, each with its rx_dac at code 0 and its rx_sr, share one rx_clkbuf and one rx_bias, as the two slicers of a phase do in the slice. Each is driven through 300 Ω a side at the CTLE's output common mode, taken from an operating point of the slice at the corner. The input takes one of eight levels (±0.4, ±0.8, ±1.2 and ±1.6 mV) in each cycle, every level once in each block of eight cycles in a shuffled order, and moves 750 ps after the previous edge. The run counts 220 decisions, 110 a slicer after two cycles of warm-up. The probability of a 1 is fitted by maximum likelihood with Φ((v − offset) / σ), and σ is the input-referred noise. Its standard error comes from the fit's Fisher information. The bench stops when fewer than two levels give both decisions, when the levels do not reach 20% and 80% of the fitted curve, or when the standard error exceeds half of σ. The seeds are fixed, and two runs each at tt and ss gave the same figures.

The method assumes that the noise follows the noise-free cycle, which holds up to the decision at these small inputs. Flicker noise is left out. It would move the offset slowly rather than each decision. The noise of rx_dac, rx_bias, rx_clkbuf and rx_sr is left out, and the 300 Ω sources are silent. The front end's noise at the slicer input is measured apart (Real-number model, section Noise).

=============================================  ==================  ==================  ==================
Figure (schematic, 220 decisions)              tt                  ss                  ff
=============================================  ==================  ==================  ==================
input-referred noise σ                         0.662 ± 0.071 mV    0.674 ± 0.070 mV    0.603 ± 0.069 mV
offset of the fit                              −0.245 mV           −0.063 mV           −0.384 mV
reset noise on each latch node (.noise)        0.705 mV            0.793 mV            0.667 mV
reset noise on each int node (.noise)          0.466 mV            0.513 mV            0.452 mV
CPU time of the slicer runs                    139 s               133 s               150 s
=============================================  ==================  ==================  ==================

The runs are ``signoff sim -j 1 signoff/rx.toml noise --corner tt`` (ss, ff) on commit 6e1e5eb with the bench noise added, two at a time on the shared machine. The CPU time grows with the machine's load, and a scratch run of 172 decisions took 67 s with fewer runs beside it. At tt the same deck with only the reset switches' noise gave 0.533 ± 0.062 mV, and with only the other devices' noise 0.477 ± 0.058 mV (scratch runs, same seeds and levels).

Not met
-------

The decision time at 10 mV at ss is 209 ps against the 200 ps budget (see doc/failures/rx_sa.rst). The bench's clock edge at ss is 73 ps, slower than the 40 to 60 ps that the benches aim for, because the slicer and DAC present about 70 µm of gate to the clock; a faster edge from rx_clkbuf shortens the decision.

No mismatch run was made. The input pair alone gives an offset sigma of 2.4 mV by the kit's coefficient (3.9 mV·µm for the threshold), and the latch adds to it.
