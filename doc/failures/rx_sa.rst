rx_sa failures
==============

Decision time above 200 ps at ss
--------------------------------

The first sizing (8 µm input pair, 2 µm latch devices, unskewed output inverters) decided 10 mV in 253 ps at ss. At 1.14 V and 100 °C both latch nodes fall to about 0.6 V before they split, where neither the NMOS nor the PMOS of the latch has much overdrive, and the regeneration time constant is about 45 ps. Wider latch devices did not help because their own gates load the same nodes. A wider tail, 4 µm latch NMOS and output inverters whose switching point sits near 0.7 V brought it to 228 ps. The final input pair (40 µm, set by the DAC step), its 32 µm tail and the larger resets below decide 10 mV in 209 ps at ss with a 73 ps clock edge, still above the 200 ps budget. No sizing tried here reached 200 ps at ss, and the budget is not met.

Repeated decisions at ss
------------------------

With 1 µm reset PMOS on intp and intn, the slicer at ss kept its last decision over tens of millivolts of input, and the DAC trip ramps at ss found no turn. The 40 µm input pair and the DAC clock switch put about 80 fF on each int node. At ss the side that lost was discharged more slowly in evaluation and was not back at vdd after the 625 ps reset, so it started the next evaluation higher and lost again. The int node resets are now 4 µm and the latch node resets 2 µm. The trip at code 0 at ss is then −0.12 mV and 10 mV is decided in 209 ps.
