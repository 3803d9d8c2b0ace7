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

With every block in transistors the bench ``model`` took 673 s of CPU at tt and the bench ``lane`` 1,322 s, of which the DAC table took 615 s (a rough ramp over three codes, then 36 slicers on a ramp of 24 clocks) and the transistor lane 648 s for 314 bits. The table now searches each trip with one decision a clock, ten decisions for all 34 codes side by side, on the even phase only and with a step schedule that places no breakpoints. The figures before and after are in the lane bring-up page.

Trip table 3.6% short at the largest time step
----------------------------------------------

Once the search schedule no longer placed breakpoints, the run took steps of up to 100 ps through the slicers' reset, and the fine span came out 3.6% smaller than with a largest step of 10 ps (5.3 mV at the end codes). The PWL schedule had hidden this, because its corners restarted the time step four times a clock. The spread is now measured and stated (lane bring-up page) rather than hidden by breakpoints. A tighter truncation error (trtol of 3) brings the table within 0.5 mV of the 10 ps run, but costs about 60% more CPU. An error of 3.6% in the table's gain moves a threshold of ±30 mV by about 1 mV, less than half a fine step, so the default is kept.

Short ratio of exactly 1
------------------------

The first front-end run wrote ``alter vcal dc={vdd}`` into its control section. ngspice reads a control line as a vector expression, found no vector vdd, printed an error and went on with cal_short low, so the shorted AC point equalled the open one. The bench now writes the supply as a number and stops on any error line in an ngspice log.

Search bracket wider than two steps
-----------------------------------

At code 0 the trip lies within a step of the search's first input, so every later decision falls on one side, and the bracket is the last step plus the error that the integrated steps gather (0.83 mV against a limit of 0.78 mV in one run). The limit is now four last steps. A lost search still fails, because its decisions never change sides.

Unresolved decision at ss and 0 °C
----------------------------------

In the recorded run at ss, 1.14 V and 0 °C, the slicer at fine code -48 had not resolved 30 ps before its clock fell at one decision of its search, and the bench stopped. The search brings the input to within a fraction of a millivolt of the trip in its last decisions, where the slicer is slowest, and its SR latch then keeps the previous decision for the next step. An unresolved decision is now left out of the trip point, and more than a quarter of them still fails the run.

Model eye 40% above the lane inside the aperture
------------------------------------------------

Once the eye was read over the slicer's aperture, the lane gave 212.2 mV at tt and the model 298.0 mV, an agreement of 40.4%. The lane's eye read at the clock crossing alone was 290.2 mV. When a phase's clock rises, its two slicers pull v(ctp, ctn) down to about 71% of its value ahead of the edge at 39 ps, inside the aperture, and the model had no such effect. The model bench now measures the kick on the whole slice at the corner and writes it into the parameter file as kickback, and the model applies it to the slicer input that the eye file reports (Real-number model and logic testbench, section Kickback).

Kickback run over its CPU time at ss and ff
-------------------------------------------

The kickback run first used KLU, as the lane does. At ss and ff it took 34 to 36 s of CPU against 14 to 17 s at tt, and 25 s of that went to the operating point of the whole slice, which the default solver reached in 5 s. The run now uses the default solver, which gave the same kickback to four decimals and 16.2 s at ss.


Slicer run stopped at ss with a time step too small
---------------------------------------------------

With the redesigned rx_dac the slicer run of the model bench stopped at ss (1.14 V, 100 °C) 12.1 ns into its 12.5 ns transient, with ngspice reporting a time step too small at the internal node of one rx_sr, whose slicer sat near its trip at the end of a search. The same deck ran to its end without KLU and with KLU under gear integration. The slicer run now uses ``.options klu method=gear``, and the model bench then trained at tt, ss and ff. The lane keeps the trapezoidal rule.

Singular matrix warning taken as a failure
------------------------------------------

The bench stopped on any log line that named a singular matrix. With the redesigned rx_dac, the first Newton attempt of an operating point of the whole slice reports one at an idle coarse node of a DAC unit, and gmin stepping then converges. The warning no longer stops the bench. An aborted analysis, a time step too small, no convergence or an error line still does.

Trip search at the slow cold corner
-----------------------------------

The recorded model run at ss, 1.14 V and 0 °C stopped in the DAC table: for fine code 16 the search's sixth decision, at 28.128 mV, did not resolve, and the resolved bracket, from the 0 at 25.0 mV to the 1 at 28.523 mV, was 3.5 mV wide against the 1.56 mV that the check allows. The same run with the rx_dac as it was before the lift's switches followed range stopped the same way at code -24 (1.95 mV). A slicer leaves a decision unresolved only when its input sits at the trip, so the search had found the trip and the check had thrown it away. Fix: an unresolved decision inside the resolved bracket now counts as the trip (model/trip.py, with tests of the recorded case, of one outside the bracket and of two in either order). The run then trained.

Time step too small in one slicer deck
--------------------------------------

The block runs' slicer deck was split into two decks run side by side to halve its wall time. In the recorded model run at ss, 1.14 V and 0 °C the second deck then stopped with a time step too small at the integrating node of a slicer near the end of its search, at 10.9 ns, on every try; the single deck had run through at that corner, and both decks ran through at tt, ss and ff. A slicer left at its trip by the search can hold the solver on one point. Fix: a deck that stops with a time step too small runs once more with a largest step of 70 ps instead of 100 ps, the bench counts it as model.slicer_retries, and any other failure, or a second one, still stops the bench. The rerun went through and the run trained.

Model agreement missed at ff with the drawn input stage
-------------------------------------------------------

The first CI run with rx_term and rx_instage drawn and extracted (commit 7d54494) gave a model agreement of 25.3% at ff against 20%, with 0 errors at every corner. The lane's eye fell from 203.7 to 168.0 mV there, the model's only from 235.5 to 210.5 mV. The repaired input stage compresses more (its latch loop gain rose from about 0.1 to 0.2), and the model took its pulse from the small-signal response alone. The long-run level at the slicer input was 0.82 of the small-signal level at DC at ff, against 0.85 before the repair. The model bench then scaled the pulse by that ratio. The ratio has since given way to the front end's measured static transfer ahead of its linear response (Real-number model and logic testbench, section Static front end), because one ratio shrank fast patterns as much as long runs.

Sensitivity runs timed out on a loaded machine
----------------------------------------------

The CI run of commit feadcca, the first with the logic's flow beside the transistor benches, stopped four of the eighteen sensitivity runs (tt at 0.2 and 0.6 V, 0 and 100 °C) at the bench's limit of 8 minutes, with their ngspice processes still simulating. The same run at tt, 0.2 V and 0 °C ended by itself on a less loaded machine after 281 CPU s with 0 errors, and with the earlier rx_clkbuf after 233 CPU s, so neither the clock buffer's delay nor the circuit held it. The limit was below three times the run's own CPU time, and the machine carried up to eleven runnable processes on eight cores while the flow, the DAC and offset benches and the lanes ran together. The bench now has 20 minutes, three times the longest idle run at tt and 0.2 V. The ss and ff runs took 238 to 311 s of wall time in the same CI run.

Aperture unmeasured at ff, 100 °C and 1.0 V
-------------------------------------------

The model bench at ff, 1.26 V, 100 °C and an input common mode of 1.0 V stopped before the lane at commit aa9bd9f, because the steps did not span the aperture. The earliest steps, 49 and 34 ps ahead of the clock crossing, counted 0.884 and 0.870 of the full step, and the step 19 ps ahead counted 0.939, so the shares did not even fall with the delay. Every clock of the run made the same decision, the slicer's nodes were precharged alike in every clock (within 1 µV where no step was present), and the early steps had reached the slicer pins (3.94 to 3.99 mV of 4 mV at the crossing), so neither the reset nor the step source was at fault. The two aperture slicers rerun alone with a largest step of 2 ps, or of 0.5 ps with a reltol of 1e-5, gave 0.988, 0.974 and 0.947. In the bench's deck the solver crossed the regeneration in steps of 10 to 18 ps, placed differently in each clock by the 16 table slicers of the same deck, and the latch imbalance was read between those points. Alone on the same 100 ps step, a step 109 ps ahead still counted 0.935 in the clock after the full step. With the later rx_clkbuf (commit 18a807f), which moves the crossing by 8 ps, the same bench went through with 0.992 and 0.972 by the placement of its time points alone.

Fix: the aperture slicers run in a deck of their own with a largest step of 10 ps (Lane bring-up, section Block runs). At commit aa9bd9f the bench then read 0.989, 0.974 and 0.948, measured the aperture from -8.7 to 37.9 ps and trained.
