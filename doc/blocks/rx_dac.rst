rx_dac
======

rx_dac sets the threshold of one rx_sa by taking charge and current from its integrating nodes during the evaluation. It carries both the offset trim and the ±h1 threshold of the slicer in one 7-bit two's complement code (c6 the sign, −64 to +63). A positive code acts on intn and raises the threshold, a negative one acts on intp and lowers it. The DAC has one range. The levels that training tracks lie beyond its reach, so training moves the signal instead of the threshold: rx_ctle shifts its differential output down by a fixed Λ while a slicer reads them (the rx_ctle page).

Each unit has a node that two unit devices hold at 0 V while clk is low: a replica of the slicer's input device with its gate at cm, the CTLE's replica of its output common mode, and a mirror device with its gate on the DAC's diode from ib. On the rising edge one NMOS a side (xkn, xkp), gated by clk, connects the integrating node to a shared node (dn or dp), and each enabled unit hangs on that node through two series switches of 0.15 µm by 0.16 µm. The integrating node then charges the enabled unit nodes and carries their current for the rest of the integration. The two switches limit the transfer of each unit by themselves, so the weights add without sharing a limiting element, and the transfer stays close to linear up to the end codes. dn and dp are grounded while clk is low so that both sides start every evaluation alike.

The two unit devices make up for each other over the corners. The replica current rises as the square of the slicer's overdrive while the slicer's gm rises only in proportion, so on its own it gives the largest step at ff, hot and at a high common mode. The mirror current comes from rx_bias, a constant-gm reference that moves much less, so its share of the step grows where the slicer is weak (ss, cold, low common mode). At tt the replica device carries about 16 µA a unit and the mirror device about 4 µA.

The weights 1 to 32 are 1 to 32 copies of the unit, so that their parasitics scale with them. A positive code enables weights c5..c0 on intn. A negative code enables the complement of c5..c0 on intp, plus an extra unit that c6 alone switches, which makes up its magnitude. The decode is static CMOS (an inverter on every bit and two NOR2 a bit).

The replica's gate is cm, which follows the CTLE's common-mode replica and not its shifted output. With the training shift on, the slicer inputs therefore sit at a common mode that cm does not see, and the step referred to the slicer input may differ from the step with the shift off, in which the thresholds are used. Training converts the difference of two levels read with the shift on into a threshold used with it off, so the two steps must agree within 2% (the dac bench measures both). At ss that common mode rises with the level being read, because the CTLE's pair then carries the unshifted level (the rx_ctle page, Training shift).

Ports
-----

=================  =========  ======================================================================
Port               Direction  Function
=================  =========  ======================================================================
intp, intn         inout      integrating nodes of the slicer (intp on its inp side)
clk                in         the slicer's clock, the units conduct only while it is high
cm                 in         replica of the CTLE output common mode, gates only (3.76 pF on the pin)
ib                 in         about 12 µA at tt into the DAC's diode when four DACs share one rx_bias
                              output
c6 .. c0           in         code, two's complement, c6 the sign, CMOS levels
vdd, vss           supply     vdd feeds only the static decode and the clock inverter
=================  =========  ======================================================================

Devices
-------

===============================  ====================================  ==================================================
Device                           Size                                  Reason
===============================  ====================================  ==================================================
unit switches (xef, xsf)         0.15 µm / 0.16 µm, two in series      each unit limits its own transfer, about 1.7 mV a
                                 a side                                code at tt
replica device (xrf)             0.15 µm / 0.5 µm a unit, gate cm      current that follows the slicer's overdrive
mirror device (xbf)              0.15 µm / 0.5 µm a unit, gate ib      about 4 µA at tt from a reference that moves
                                                                       less than the slicer
mirror diode (xib)               0.15 µm / 0.5 µm, m = 3               a third of ib/4 a unit
clock switches (xkn, xkp)        12 µm / 0.13 µm                       charge reaches the enabled units within 40 ps
dn and dp resets                 0.3 µm / 0.13 µm                      ground dn and dp while clk is low
cm decoupling (xdec)             cap_cmim 50 µm × 50 µm, 3.76 pF       cm ripple from the clocked unit nodes
ib decoupling (xdecb)            cap_cmim 10 µm × 10 µm                holds the mirror gates against the same coupling
===============================  ====================================  ==================================================

The clock load of one DAC is 24 µm of clock switches and one small inverter. The DAC draws no static current from vdd. The charge that it takes from the integrating nodes is restored by the slicer's resets, and its share of ib_dac (about 49 µA at tt for four DACs) comes from rx_bias.

Measurement
-----------

The dac bench of signoff/rx.toml (benches/dac_bench.py) drives rx_ctle through 950 Ω a side at 0.78 V, biases rx_ctle and the four DACs from one rx_bias, and clocks four rx_sa with their rx_dac and rx_sr loads from one rx_clkbuf, so that each slicer sees the CTLE's own output common mode and the kickback of its partner. Branch 0 of the even phase and branch 1 of the odd phase are measured, with their partners at +8 and −8. The bench takes the CTLE's DC transfer with the training shift off and at its largest setting (shift_on high, shift = 3), then ramps the CTLE input so that the slicer input rises through each trip, and model/trip.py finds the trip from the decisions and the slicer input read 50 ps before each clock edge. It measures codes 0 and ±32 on wide ramps, then the end codes from their slope, and last every measured code on a ramp of 0.2 to 0.3 mV a cycle. Each figure is the worse of the two slicers. A slicer that sits at its trip in the middle of a ramp can stop the solver with a time step too small. A ramp transient that stops so runs once more with a largest time step of 70 ps, and ramp_retries counts these reruns.

The span is the smaller excursion from code 0 to +63 and to −64. The step is the largest of the steps −64 to −63, −33 to −32, −1 to 0, 0 to 1, 31 to 32 and 62 to 63. These are the steps at the largest carry (where the units of one weight replace those of all the smaller ones), at the sign change and at both ends, where the slicer pair's own curvature makes the transfer steepest.

With the shift on, the bench reads codes −64, 0 and +63 in one further transient beside the final ramps, with the CTLE input placed from the DC transfer with the shift on. Its windows are 10 mV wider than the final ones, plus 4% of the trip, because the trips with the shift on move together by several mV, which cancels in training. The step compared is the mean step over the whole range, (trip(63) − trip(−64)) / 127, with the shift on and off. A single step is uncertain by about 0.25 mV between runs, far more than 2% of it, while the mean over the range is uncertain by about 0.3%. The figures step_shift_off_mv, step_shift_on_mv and step_shift_change_pct belong to the slicer whose mean step changes most, and zero_shift_move_mv is the larger move of the trip at code 0.

Figures
-------

Every figure is from the schematic, with no mismatch. Nothing is drawn. Each column is one run of ``signoff sim -j 1 --out DIR signoff/rx.toml dac --corner X`` with the present rx_ctle (the shift's source on outn, 60 µm / 0.3 µm, output capacitors 3 µm × 3 µm).

=============================================  ===================  ===================  ===================
Figure                                         tt                   ss                   ff
=============================================  ===================  ===================  ===================
slicer input common mode, shift off            0.865 V              0.798 V              0.901 V
slicer input common mode, shift on             0.865 V              0.798 V              0.901 V
shift Λ in the bench (zero input, DC)          209.4 mV             208.8 mV             229.9 mV
span (limit 90 mV)                             106.9 mV             96.3 mV              111.2 mV
largest of the six steps (limit 3 mV)          1.75 mV (−1 to 0)    1.64 mV (62 to 63)   2.11 mV (0 to 1)
mean step over the range, shift off            1.707 mV             1.536 mV             1.773 mV
mean step over the range, shift on             1.668 mV             1.488 mV             1.741 mV
change of the mean step (limit 2%)             −2.26%               −3.10%               −1.76%
move of the trip at code 0 with the shift on   +6.4 mV              +5.7 mV              +6.8 mV
ramp transients rerun on the finer grid        1                    0                    0
CPU time of the bench                          2,087 s              1,650 s              1,620 s
wall time of the bench, loaded machine         10.2 min             8.0 min              7.9 min
=============================================  ===================  ===================  ===================

At tt and ss the step with the shift on is smaller than with it off by more than the 2% that the design review sets (R6.2), and at ff it meets it. The trips with the shift on were −91.7, +4.7 and +97.3 mV on the even slicer at ss, against −98.7, −1.0 and +96.1 mV with it off, so the trips at −64 and 0 moved up by 7.0 and 5.6 mV while the one at +63 moved by 1.2 mV. The slicer input common mode in the table is taken at zero input, where the shift moves it by under 0.7 mV. At the trips, however, the CTLE's pair carries the unshifted level, Λ plus the trip, and at ss its low tail leaves saturation, so the slicer inputs sit 3.0, 14.3 and 28.5 mV higher with the shift on at the trips of −64, 0 and +63. cm, and with it the DAC's replica current, does not follow, and the step at the upper codes shrinks. Short decks with the common mode held by an ideal current brought the change at ss from −3.3% to −0.2%, with every trip then moving up by about 6 mV together, which cancels in training (the rx_ctle failure notes give the decks). The tt run's final transient with codes 63, 62 and 32 stopped once with a time step too small and ran through on the finer grid.

Earlier runs with other versions of the shift gave −0.44% at tt with the source feeding the CTLE's source node srcp through a 40 µm / 0.5 µm PMOS, −3.1% at ss with the source on outn and 6 µm × 6 µm output capacitors, and −6.2% at ss with a 120 µm / 1.5 µm source on outn.

Before the range was removed
----------------------------

The block first had a second, coarse range: ten more replica and mirror devices on every unit node behind a 0.6 µm range switch, and a block of 48 units that lifted the threshold while range was high. Its coarse step was only 1.3 to 1.6 times the fine one, and the conversion from coarse levels to fine codes moved with the slicer's curvature, the process and the temperature (design review, R5.1). The range switches' junctions sat on every unit node, so they added to the charge that each enabled unit takes at the edge. With them, the sign-off run of commit b23473c gave fine spans of 108.7, 99.1 and 112.2 mV and largest steps of 1.91, 1.65 and 2.16 mV at tt, ss and ff (schematic). The span at ss is now 96.3 mV. The runs do not separate the share of the removed junctions from that of the shift devices now on the CTLE's outputs.

The following checks were made on that version and have not been repeated on the present one. A trial with the kit's mismatch at tt (``signoff sim signoff/rx.toml dac --corner tt --samples 2``) gave spans of 107.7 and 108.7 mV and largest steps of 2.79 mV (odd slicer, 31 to 32) and 2.70 mV (even slicer, 62 to 63). The kit gives every instance one draw of width however many copies it has, so the weights move as wholes, and the step at the carry from 31 to 32 can move by about one unit. ``make dac-every-code`` measured every fine code of both slicers at tt in four parts side by side:

=====================================  ============================  ============================
Figure, every code at tt               even slicer                   odd slicer
=====================================  ============================  ============================
mean step, spread (one sigma)          1.74 mV, 0.29 mV              1.73 mV, 0.38 mV
largest step                           2.29 mV (−16 to −15)          2.96 mV (−58 to −57)
smallest step                          0.69 mV (−7 to −6)            −0.05 mV (61 to 62)
=====================================  ============================  ============================

The six steps of the bench gave 2.15 mV in the same run, so the subset does not bound the largest step. Codes −61 to −55 measured again in short runs gave even steps of 1.21 to 1.64 mV, so the outlier at −58 was the measurement's. Around 61 the same 2.94 and −0.05 mV came back, and whether the odd slicer's code 61 trips above code 62 or the ramp has a systematic error there was not found.

Open
----

The bench takes about 1,650 to 2,100 CPU s a corner on the shared machine. Every trip needs a ramp of 20 to 40 cycles of four slicers, rx_ctle, rx_bias and rx_clkbuf, and the bench runs its rounds as transients side by side (up to five at once), which keeps its wall time at 8 to 10 minutes. Its time-out is 60 minutes.

The mismatch samples, the run of every code and the crossings of the passives against the devices were not run with the present block. benches/dac_trip.sp follows the present ports but was not run again.

The step with the shift on is 2.3% (tt) and 3.1% (ss) smaller than with it off (1.8% at ff), against the 2% of the design review. The cause is the rise of the CTLE's output common mode at the levels read with the shift on, in rx_ctle, and it is not repaired.
