Training shift step, attempt 3: a weaker shift source
=====================================================

Cause addressed: part of the rise of the output common mode at the levels read with the shift on comes from the shift itself. At ss the PMOS source gives 290 to 298 µA at the three trips against 281 to 282 µA of the sink, which adds 1.7 to 3.1 mV to the rise from the tails.

Change: the reference units of the source's mirror narrowed from 9.7 µm to 9.2 µm, which moves the source current about 5% down. In the dac bench's circuit (DC, clocks low) the common mode at zero input then moves by −2.6 mV at ss and −2.9 mV at tt with the shift on (+0.2 and −0.1 mV before), within the 5 mV that the shift allows, and Λ at setting 3 falls from 209 to 203 mV. Only the shift's devices change, so data mode is untouched.

Run: the scratch deck of attempt 1 at ss with the shift at setting 3, against the trips of the present block with the shift off, schematic.

=====================================  ================  ================
Figure                                 present block     this attempt
=====================================  ================  ================
change of the mean step, even, ss      −3.34%            −2.34%
change of the mean step, odd, ss       −3.00%            −2.69%
=====================================  ================  ================

The source's share is too small against the 25 mV that the tails add at the +63 trip. Not kept.
