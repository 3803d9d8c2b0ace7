Lane failures
=============

Model eye 15 to 20% above the lane
----------------------------------

The first link budget took the response at the lowest AC frequency (6.25 MHz) as the response at DC. The channel's dielectric is a Debye spread down to 1 kHz, so the response still falls by about 5% below that frequency, and the pulse response summed to 218 mV against a long-run level of 207 mV at the slicer input. The model's eye came out 19% above the lane's with every block but the pads and the termination a stand-in. The front-end deck now adds a 1 Hz AC point that is used as the DC value of the pulse response, and the response grid spans 1,024 UI (1.56 MHz steps).

Offset of -7 to -11 mV between lane and model
---------------------------------------------

The lane first held the far end at the level of the first bit from the operating point onward. The slow dielectric tails then carried that long run into the counted bits as an offset of about -11 mV at the pads, which the model (built from a pulse response cut at 160 UI) did not show. The data source now rests at its mid level until the first bit, which is what a PRBS of nearly equal ones and zeros averages to, and the model's superposition starts from the same mid level. The agreement went from 15% to 6% on the same blocks.

DAC table stopped on a falling ramp
-----------------------------------

The first table read the ramp at each slicer clock edge, where the kickback of the four slicers on the 300 Ω source moves the input by more than the 0.6 mV step of one decision, and the extractor refused the ramp as not rising. The table now uses model/trip.py, which reads the input 50 ps ahead of each edge and tolerates a small fall of the input.

Benches over their CPU time
---------------------------

The plan gave the bench ``model`` about 3 CPU minutes and the bench ``lane`` about 7. With every block in transistors they take 9 to 11 and 19 to 21 minutes at tt. The transistor lane runs at about 2 s of CPU a simulated bit, and the DAC table simulates 36 slicers whose DACs carry 146 devices each. The lane's largest time step was raised from 5 ps to 20 ps, which halved its time and moved the sampled eye by less than 0.5 mV, and the trip-point runs take 100 ps steps and 24 clocks a code. The remaining excess is not fixed. Fewer table codes would break the 17-code table that the model needs.
