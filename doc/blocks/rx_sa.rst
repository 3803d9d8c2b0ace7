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

Not met
-------

The decision time at 10 mV at ss is 209 ps against the 200 ps budget (see doc/failures/rx_sa.rst). The bench's clock edge at ss is 73 ps, slower than the 40 to 60 ps that the benches aim for, because the slicer and DAC present about 70 µm of gate to the clock; a faster edge from rx_clkbuf shortens the decision.

No mismatch run was made. The input pair alone gives an offset sigma of 2.4 mV by the kit's coefficient (3.9 mV·µm for the threshold), and the latch adds to it.
