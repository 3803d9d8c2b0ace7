rx_dac failures
===============

cm moved by 0.25 V every cycle
------------------------------

The first cells had the clock switch under the replica stack, so every replica channel formed at the rising edge and vanished in reset. The gate charge of the whole array, about 60 fC, was drawn from cm through the 1 kΩ source at every edge and cm swung between 0.70 and 1.0 V. The decisions then alternated from cycle to cycle over tens of millivolts. The stacks now stay on, with their sources at vss, and the clock switch sits on the drain side, so the channels never collapse. A 50 µm by 50 µm cap_cmim on cm takes up what remains. The ripple on cm is now about 2 mV.

Small codes moved the threshold the wrong way
---------------------------------------------

In the slicer the int nodes fall from vdd to about 0.5 V in about 40 ps at tt, which is the whole integration. With the clock switch under the stack, the mid node of an enabled cell was precharged to vdd minus a threshold through its code switch, and the replica current came out of that node for most of the integration. The int node saw no current from the cell, only its extra capacitance, and code +1 moved the trip by −2.5 mV instead of +2 mV. The mid node is now held at 0 V by the stack through reset and is connected to the int node by the clock switch at the edge. The charge that the int node then puts into the enabled mid nodes adds to the replica current and has the same sign.

Offset of 10 mV at code 0
-------------------------

A version with the code switch and the sign switch in series on each side left the upper switch on for every bit of one side at code 0, so one int node carried more capacitance than the other. The trip at code 0 was +10 mV. Each bit now has one switch a side, driven by a decoded gate (c and not c6, or not c and c6), and every switch of both sides is off at code 0. The trip at code 0 is now within 0.1 mV.

Codes −1 and −2 tripped at +10 mV
---------------------------------

The shared nodes dn and dp between the clock switches and the code switches floated in reset. The falling clock pulled a side without an enabled cell to −0.2 V, while a side with one was held at 0 V by its stack. At the next edge the int node on the floating side had more charge to deliver, and code −1 tripped at +10.6 mV. dn and dp are now grounded while clk is low by two small NMOS on an inverted clock inside the block.

Step of 3 to 4 mV and a compressed end of the range
---------------------------------------------------

Most of the threshold shift comes from the charge that the int node shares with the enabled mid nodes at the edge, not from the replica current. The step therefore follows the cell capacitance against the int node capacitance, and the input pair width, which sets gm, moved it only weakly. With 6 µm clock switches and the weights drawn as one multi-finger device each, the LSB step was 3.5 mV while the end codes stepped by 1.4 mV, because a one-finger cell has more junction per unit than a 32-finger device. Every weight is now m copies of one unit, the clock switches are 12 µm so that the charge reaches the enabled cells inside the integration, and the input pair is 40 µm. The step is then 2.3 to 2.5 mV near code 0 at tt and falls toward the ends. The sharing of charge saturates with the code, so the end steps stay smaller than the centre ones at every corner, and at ff the step from −1 to 0 is 2.89 mV, above the 2.8 mV budget. This is not fixed.

Coarse range near two times instead of four
-------------------------------------------

Shorting the lower three devices of each stack multiplies the replica current by about four but leaves the cell capacitance unchanged, so the threshold grew by only 1.5 to 2 times. The coarse range now adds six units behind a range switch for every fine unit, which multiplies both the capacitance and the current behind the enabled switches. The ratio is 1.8 to 2.5 over codes and corners, still short of four, and the coarse span at ss is ±198 mV. This is not fixed.

Trip points that alternate over 3 mV
------------------------------------

At some codes the decisions alternate over a band of up to 2.5 mV around the trip. The gate charge that the replica stacks take from cm depends on the last decision, and cm, behind 1 kΩ and 3.7 pF, has not settled one cycle later. model/trip.py reports the middle of the band and its width. A stiffer cm (a lower source impedance in rx_ctle or a larger cap_cmim) would narrow it. This is not fixed.

Static current steering followed the wrong corner
-------------------------------------------------

Units fed from ib through a diode and steered into the integrating nodes while clk was high (into vdd while it was low) gave 0.71 mV a code at tt with 12.5 µA a unit, but above 3.4 mV a code at ss, 0 °C and 0.80 V, where the input pair conducts little and the steered current took over the integration. A 2 mV step would also have cost 4.5 mA of static current a DAC. The approach was dropped (doc/attempts, static current steering).

Offset-binary cells swamped the integrating nodes
-------------------------------------------------

Hanging every cell on one side or the other keeps the load of each integrating node independent of the code, but with the replica units of the first design that load was about 300 fF against the node's own 80 fF. The slicer then barely integrated, the transfer expanded from 4 mV a code near zero to 7 mV a code beyond ±32, and the end codes tripped beyond ±300 mV. The approach was dropped (doc/attempts, offset-binary cells).

Clocked-foot cells moved small negative codes the wrong way
-----------------------------------------------------------

Current sources switched at their source by clk leave their drains precharged to vdd less a threshold through the code switch. The source first discharges its own drain, while that drain capacitance slows the integrating node, and codes −16 and −32 moved the trip by +8 and +4 mV. With four times the current the sign was right, but 4 mA of DAC current saturated the 40 µm input pair beyond ±32 codes. The approach was dropped (doc/attempts, clocked foot).

Replica current alone followed the overdrive
--------------------------------------------

Single-device replica cells gated by cm made the fine transfer linear to ±32 codes, but their current grows as the square of the overdrive while the slicer's gm grows only in proportion to it. The step was 4.4 mV a code at tt and 2.8 mV a code at ss, 0 °C and 0.80 V (a ratio of 0.65). Each cell now adds a second device mirrored from ib, whose share of the step grows where the slicer is weak, and the two shares were balanced on the harness runs.

Coarse cells added charge in the fine range
-------------------------------------------

With each coarse copy behind its own range switch below a code switch of its own, the node between the two switches hung on dn or dp whenever the code enabled it, also in the fine range. It took charge at every edge, raised the fine step by half and made the negative side 15% stronger than the positive one.

Coarse copies on shared range nodes weakened the coarse range
-------------------------------------------------------------

Six coarse copies of every unit were then hung on their own shared nodes (en, ep), which two 6 µm range switches joined to dn and dp while range was high. Every copy then loaded the integrating nodes through en and ep in every cycle, enabled or not, and coarse code 16 tripped at 14.7 mV against 32.6 mV for fine code 16 at tt. The coarse devices now sit behind a range switch on each unit's own node, so only enabled units carry them.

Coarse clock through a transmission gate came too late
------------------------------------------------------

Gating the clock of a separate coarse array through a transmission gate on range left 48 µm of switch gate behind about 2 kΩ, so the coarse cells turned on after the integration and coarse code 24 tripped at 57 mV, no higher than fine code 24.

Coarse range limited by the unit switches
-----------------------------------------

The coarse devices of a unit pass through that unit's own two series switches, which also set the fine step, so more copies add little. At ss, 0 °C and 1.14 V, coarse code 40 tripped at 109.7 mV with six copies behind a 0.3 µm range switch, 112.2 mV with fourteen and 118.7 mV with ten behind a 0.6 µm switch, and coarse code 63 at 177.2 and 188.7 mV with the last two. Level tracking needs about 225 mV there. Ten copies behind a 0.6 µm range switch were kept. This is not fixed.

Levels beyond the coarse reach
------------------------------

After the CTLE retune the levels that tracking must reach (main cursor plus h1) are 194 to 213 mV at the locked corners, and the redesigned coarse range reached only 159 to 170 mV, so training would have ended with ADAPT_RANGE at every corner. range now also enables a block of 48 units on intn, which lifts the threshold by about 134 mV at tt. One slicer measures both levels with the lift in place, so the lift cancels in h1. The model bench then trained at tt, ss and ff (``signoff sim signoff/rx.toml model --corner X``, schematic).

Fine span lost to the range lift
--------------------------------

The 48 units of the range lift hang on dn and dp through their switches while range is low too, and their load cuts every fine step. The dac bench gave a fine span of 84.8 mV at ss against 105.4 mV before the lift (94.2 mV at tt, 98.3 mV at ff, schematic). Fix: the upper series switches of the lift, which were held on from vdd, now take their gate from range. In the fine range both switches of every lift unit are off, and dn and dp see only the drain junctions of the 48 upper switches. The dac bench at ss (``signoff sim signoff/rx.toml dac --corner ss``, schematic) then gave a span of 98.97 mV and a largest step of 1.77 mV (62 to 63) with the 20-cycle final ramps. Its first run stopped in the ends transient with a time step too small, and the ramps now run under gear integration and KLU, as the model bench's slicer runs do.

Final ramps cut too short in the dac bench
------------------------------------------

To save CPU the final ramps of the dac bench were cut from 20 to 14 cycles and the margin of each window from 1.8 to 1.2 mV. At ss the run stopped: code 63 of the even slicer showed no turn from 0 to 1 inside 97.9 to 102.9 mV. The slicer input sat 1.4 mV above what the CTLE's DC transfer (taken with the clocks low) predicts, so the trip at 99.2 mV fell on the first cycles of the ramp. The ramps went back to 20 cycles and 1.8 mV, and the bench now saves wall time instead by running the anchors, the ends and four parts of the final codes as transients side by side.

Final ramps that start above their window
-----------------------------------------

The same shift stopped a trial of the dac bench with the kit's mismatch at tt: the even and odd slicers' estimates differed by several mV, the final window of code 63 spanned 102.3 to 117.4 mV, the ramp rose 0.75 mV a cycle from a start that sat 1 mV high, and the even slicer's trip at 104.3 mV left a single 0 on the ramp. Every window of the bench now reaches 1.5 mV further down than its estimate and margin, and both samples of the trial then ran through.

Singular-matrix warning taken as a failure in the dac bench
-----------------------------------------------------------

Under KLU, the first Newton attempt of some operating points reports a singular matrix, which gmin stepping then resolves. The dac bench stopped on that warning: first in its DC transfer at ss, when KLU was set for every deck (it is now set for the ramps alone), and then in the ramps at tt, in all four parts of the first every-code run. The bench now judges an ngspice run by the same check as the lane bench (benches/bench_io.py): a time step too small, an aborted analysis, no convergence or an error line stops it, and a warning does not.

Ramps with the shift on placed on the trips with it off
-------------------------------------------------------

The first version of the dac bench's reading with the training shift on centred its ramps on the trips with the shift off, 2.5 mV plus 5% of the trip either side. In a trial on a stand-in rx_ctle with ideal shift currents (a scratch harness, tt), code 0 of the even slicer made no decision of 1 up to +3.3 mV, because with the shift on every trip moved up by 4 to 7 mV together. Such a move cancels in training and does not count against the step. The windows with the shift on are now 10 mV plus 4% of the trip either side, on 40-cycle ramps, and the bench prints the move of the trip at code 0 (zero_shift_move_mv).

Ramp transient stopped on a slicer at its trip
----------------------------------------------

A run of the dac bench at tt stopped in the first of the four final transients with a time step too small at 25.0 ns, reported at the CTLE input node inp. The failure repeats with the same deck. At that instant the odd slicer was 0.3 ns into its evaluation with its input near the trip of code 63, in the middle of the ramp, and its outputs were still rising together (0.46 and 0.91 V) instead of splitting, so the solver had cut its step at a slow regeneration. The input ramp and the codes have no breakpoint near that instant, and the last clock edge had ended 0.27 ns before. The same deck with a largest time step of 70 ps ran to its end. Every ramp transient now reruns once with a largest step of 70 ps when ngspice stops with a time step too small, as the model bench does with its slicer decks, and the bench counts the reruns in the figure ramp_retries.
