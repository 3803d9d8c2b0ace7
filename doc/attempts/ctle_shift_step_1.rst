Training shift step, attempt 1: shorter mirror devices in rx_ctle
=================================================================

Cause addressed: with the training shift on, a slicer reads a level near its trip while the pair carries the unshifted level, Λ plus the trip. At ss the tail on the low source node then leaves saturation, the output common mode rises by up to 28 mV at the trip of code +63, and the DAC's replica, whose gate cm does not see this, gives a step about 6% smaller there (rx_ctle failure notes, output common mode that rises at the levels read with the shift on).

Change: every 1 µm long device of rx_ctle (the two tails, the reference diode, the replica's tail, the shift's sink and reference units) was shortened to 0.5 µm with its width kept, so that the mirror ratios stay and the tails need less headroom.

Run: a scratch deck of the dac bench's circuit and ramp code, codes −64, 0 and +63 on the even and odd slicers, 24-cycle ramps, shift off and at setting 3, ss (1.14 V, 100 °C, wcs passives), schematic. benches/ctle_ac.sp with tools/bench.sh at tt for data mode.

=====================================  ================  ================
Figure                                 present block     this attempt
=====================================  ================  ================
common-mode rise at the +63 trip, ss   +28.5 mV          +17.6 mV
change of the mean step, even, ss      −3.34%            −2.59%
change of the mean step, odd, ss       −3.00%            −2.59%
DC gain at 0.78 V in, tt               −5.47 dB          −4.76 dB
=====================================  ================  ================

The change stays above 2%, and the shorter tails shunt the degeneration with their lower output resistance, so the DC gain of data mode rises by 0.7 dB. Not kept.
