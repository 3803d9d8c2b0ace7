Training shift step, attempt 2: wider and shorter tails in rx_ctle
==================================================================

Cause addressed: the same as in attempt 1, the rise of the output common mode at the levels read with the shift on, which comes from the tail on the low source node leaving saturation at ss.

Change: the tails twice as wide (m = 40), the reference diode and the replica's tail widened with them, the shift's sink and reference units doubled so that Λ keeps its value, and every one of these devices 0.5 µm long. Doubling the tails at 1 µm alone lowered the rise at the +63 trip only from 28.5 to 25.1 mV in a DC run, because at 0.12 to 0.2 V of drain voltage a tail that long is out of saturation whatever its width, so the two changes were combined.

Run: the scratch deck of attempt 1 at ss, and benches/ctle_ac.sp with tools/bench.sh at tt, schematic.

=====================================  ================  ================
Figure                                 present block     this attempt
=====================================  ================  ================
common-mode rise at the +63 trip, ss   +28.5 mV          +13.6 mV
change of the mean step, even, ss      −3.34%            −1.85%
change of the mean step, odd, ss       −3.00%            −1.80%
DC gain at 0.78 V in, tt               −5.47 dB          −4.16 dB
peaking at 800 MHz, tt                 10.71 dB          9.73 dB
output common mode, tt                 0.865 V           0.849 V
=====================================  ================  ================

The step change meets 2% at ss in the short deck, with little margin, but data mode loses 1 dB of peaking and gains 1.3 dB of DC gain, which would undo the equalizer's tuning. Not kept.
