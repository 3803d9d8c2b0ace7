rx_dac
======

rx_dac sets the threshold of one rx_sa by taking charge and current from its integrating nodes during the evaluation. It carries both the offset trim and the ±h1 threshold of the slicer in one 7-bit two's complement code (c6 the sign, −64 to +63). A positive code acts on intn and raises the threshold, a negative one acts on intp and lowers it.

Each unit has a node that two unit devices hold at 0 V while clk is low: a replica of the slicer's input device with its gate at cm, the CTLE's replica of its output common mode, and a mirror device with its gate on the DAC's diode from ib. On the rising edge one NMOS a side (xkn, xkp), gated by clk, connects the integrating node to a shared node (dn or dp), and each enabled unit hangs on that node through two series switches of 0.15 µm by 0.16 µm. The integrating node then charges the enabled unit nodes and carries their current for the rest of the integration. The two switches limit the transfer of each unit by themselves, so the weights add without sharing a limiting element, and the transfer stays close to linear up to the end codes. dn and dp are grounded while clk is low so that both sides start every evaluation alike.

The two unit devices make up for each other over the corners. The replica current rises as the square of the slicer's overdrive while the slicer's gm rises only in proportion, so on its own it gives the largest step at ff, hot and at a high common mode. The mirror current comes from rx_bias, a constant-gm reference that moves much less, so its share of the step grows where the slicer is weak (ss, cold, low common mode). At tt the replica device carries about 16 µA a unit and the mirror device about 4 µA.

The weights 1 to 32 are 1 to 32 copies of the unit, so that their parasitics scale with them. A positive code enables weights c5..c0 on intn. A negative code enables the complement of c5..c0 on intp, plus an extra unit that c6 alone switches, which makes up its magnitude. The decode is static CMOS (an inverter on every bit and two NOR2 a bit).

The coarse range (range high) closes a switch on every unit node to ten more replica and mirror devices. They draw through the unit's own two series switches, so the coarse step is about 1.3 to 1.6 times the fine one rather than eleven times, and the same for every code. On its own the coarse range reaches only 159 to 170 mV, short of the levels that tracking must reach (main cursor plus h1, 194 to 213 mV at the locked corners). range therefore also enables a block of 48 units with their coarse devices on intn, which lifts the threshold by about 134 mV at tt. The logic measures both levels of a phase with the same slicer in the same range, so the lift appears in both readings and cancels in h1, and its exact value does not matter. The training logic holds the coarse-to-fine step ratio as the constant RANGE_RATIO = 1.5 (24 in Q4.4).

The model bench measures both tables of every slicer at its corner (``signoff sim signoff/rx.toml model --corner X``, schematic, no mismatch). With the lift, range high moves the threshold at code 0 to 134.4 mV at tt and the trip at code 63 to 331 mV, and the tracked levels sit near range codes 3 and 27 at tt, 5 and 44 at ss and -1 and 18 at ff. The ratio that h1 needs, taken from those tables against the h1 of the pulse response at the model's sampling instant, is about 1.56 at tt and ff and 1.31 at ss, so one constant leaves h1 up to about 10% off at the extreme corners.

Ports
-----

=================  =========  ======================================================================
Port               Direction  Function
=================  =========  ======================================================================
intp, intn         inout      integrating nodes of the slicer (intp on its inp side)
clk                in         the slicer's clock, the units conduct only while it is high
cm                 in         replica of the CTLE output common mode, gates only (3.76 pF on the pin)
ib                 in         about 12 µA at tt into the DAC's diode when four DACs share one rx_bias
                              output, 0.15 pF on the pin
range              in         high: coarse range
c6 .. c0           in         code, two's complement, c6 the sign, CMOS levels
vdd, vss           supply     vdd feeds only the static decode and the clock inverter
=================  =========  ======================================================================

Devices
-------

===============================  ====================================  ==================================================
Device                           Size                                  Reason
===============================  ====================================  ==================================================
unit switches (xef, xsf)         0.15 µm / 0.16 µm, two in series      each unit limits its own transfer, about 2 mV a
                                 a side                                code at tt
replica device (xrf)             0.15 µm / 0.5 µm a unit, gate cm      current that follows the slicer's overdrive
mirror device (xbf)              0.15 µm / 0.5 µm a unit, gate ib      about 4 µA at tt from a reference that moves
                                                                       less than the slicer
mirror diode (xib)               0.15 µm / 0.5 µm, m = 3               a third of ib/4 a unit
coarse devices (xrc, xbc)        ten of each a unit                    coarse step 1.6 times the fine one
range switches (xg)              0.6 µm / 0.13 µm a unit               does not limit the coarse devices further
clock switches (xkn, xkp)        12 µm / 0.13 µm                       charge reaches the enabled units within 40 ps
dn and dp resets                 0.3 µm / 0.13 µm                      ground dn and dp while clk is low
cm decoupling (xdec)             cap_cmim 50 µm × 50 µm, 3.76 pF       cm ripple from the clocked unit nodes
ib decoupling (xdecb)            cap_cmim 10 µm × 10 µm                holds the mirror gates against the same coupling
===============================  ====================================  ==================================================

The clock load of one DAC is 24 µm of clock switches and one small inverter. The DAC draws no static current from vdd. The charge that it takes from the integrating nodes is restored by the slicer's resets, and its share of ib_dac (about 49 µA at tt for four DACs) comes from rx_bias.

Figures
-------

Every figure is from the schematic. Nothing is drawn and no mismatch run was made.

The dac bench of signoff/rx.toml (benches/dac_bench.py) drives rx_ctle through 950 Ω a side at 0.78 V, biases rx_ctle and the four DACs from one rx_bias, and clocks four rx_sa with their rx_dac and rx_sr loads from one rx_clkbuf, so that each slicer sees the CTLE's own output common mode and the kickback of its partner. Branch 0 of the even phase and branch 1 of the odd phase are measured, with their partners at +8 and −8. The bench first takes the CTLE's DC transfer, then ramps the CTLE input so that the slicer input rises through each trip, and model/trip.py finds the trip from the decisions and the slicer input read 50 ps before each clock edge. It measures codes 0 and ±32 on wide ramps, then the end codes from their slope, and last every measured code on a ramp of 0.2 to 0.3 mV a cycle. Each figure is the worse of the two slicers. The bench measures the fine range alone. The range (dac_range high) carries its lift of 48 units, whose trips lie beyond the CTLE's linear output at the top codes, and its 17-code table is measured by the model bench at each corner.

The span is the smaller excursion from code 0 to +63 and to −64. The step is the largest of the steps −64 to −63, −33 to −32, −1 to 0, 0 to 1, 31 to 32 and 62 to 63. These are the steps at the largest carry (where the units of one weight replace those of all the smaller ones), at the sign change and at both ends, where the slicer pair's own curvature makes the transfer steepest.

The figures below come from one run of the dac bench at each corner (`signoff sim signoff/rx.toml dac --corner X`) made before the lift was added and while the bench still measured the coarse range. Those runs printed the ratio error for a constant of 1.625, which was then changed to 1.3125. The ratio errors in the table are computed from the coarse and fine steps that the same runs printed. The end codes of these runs were found on ramps of about 0.5 mV a cycle, so the steps −64 to −63 and 62 to 63 are uncertain by up to ±0.5 mV. The bench now ramps the fine codes at 0.2 to 0.3 mV a cycle.

=============================================  ===================  ===================  ===================
Figure                                         tt                   ss                   ff
=============================================  ===================  ===================  ===================
slicer input common mode                       0.865 V              0.798 V              0.901 V
span, fine (limit 90 mV)                       115.4 mV             105.4 mV             119.5 mV
largest step, fine (limit 3 mV)                1.96 mV (−1 to 0)    2.64 mV (62 to 63)   2.47 mV (62 to 63)
fine step over codes −32 to +32                1.94 mV              1.72 mV              2.04 mV
coarse step near 120 mV                        2.58 to 2.81 mV      2.39 to 2.40 mV      2.41 to 2.45 mV
coarse step at the top (codes 50 to 58)        2.30 to 2.34 mV      2.31 to 2.32 mV      2.35 to 2.36 mV
ratio error with RANGE_RATIO 1.3125            10.2%                5.8%                 12.6%
reach, coarse code 63                          169.6 mV             158.6 mV             169.2 mV
CPU time of the bench                          993 s                933 s                1,139 s
=============================================  ===================  ===================  ===================

Each figure is the worse of the two measured slicers, and the limits are the specification's. The coarse step near 120 mV was taken over codes 39 to 47 (tt), 42 to 50 (ss) and 40 to 48 (ff). The trip points of the even slicer are these, in mV:

====  ==========  ==========  ==========
Code  tt          ss          ff
====  ==========  ==========  ==========
−64   −118.28     −107.16     −122.01
−63   −117.27     −106.12     −120.30
−33   −64.51      −57.28      −67.50
−32   −63.19      −55.76      −66.52
−1    −3.07       −2.19       −3.54
0     −1.10       −0.80       −1.48
1     0.56        0.52        0.46
31    59.87       53.32       63.67
32    61.19       54.99       64.50
62    112.87      103.03      116.76
63    114.61      105.67      119.23
====  ==========  ==========  ==========

With the range lift in place the dac bench was run once more at each corner (``signoff sim signoff/rx.toml dac --corner X``, schematic, no mismatch), measuring the fine range alone:

======================================  ==========  ==========  ==========
Figure                                  tt          ss          ff
======================================  ==========  ==========  ==========
span, fine (limit 90 mV)                94.2 mV     84.8 mV     98.3 mV
largest step, fine (limit 3 mV)         1.80 mV     1.48 mV     1.98 mV
slicer input common mode                0.865 V     0.798 V     0.901 V
CPU time of the bench                   791 s       742 s       768 s
======================================  ==========  ==========  ==========

The lift's 48 units hung on dn and dp through their switches in the fine range too, and the extra load cut every fine step, so the span at ss missed the specification's 90 mV. The lift's upper switches now follow range, so in the fine range they are off. The dac bench at ss then gave a span of 98.97 mV and a largest step of 1.77 mV (the section Fine span lost to the range lift of the rx_dac failure notes). The sign-off run of commit b23473c (``bash .ci/run`` on a clean clone, schematic, no mismatch), whose ramps start 1.5 mV lower than those of the run before it, gave:

======================================  ==========  ==========  ==========
Figure                                  tt          ss          ff
======================================  ==========  ==========  ==========
span, fine (limit 90 mV)                108.7 mV    99.1 mV     112.2 mV
largest step, fine (limit 3 mV)         1.91 mV     1.65 mV     2.16 mV
mean fine step, model bench table       2.10 mV     1.69 mV     2.39 mV
mean coarse step, model bench table     2.92 mV     2.13 mV     3.35 mV
CPU time of the dac bench               938 s       900 s       930 s
======================================  ==========  ==========  ==========

Unloading the fine range raised its step by 14% at tt, which lowered the conversion from coarse levels to fine codes that RANGE_RATIO holds (the logic manual's register section). At the crossing ss, 1.14 V, 0 °C with rppd and cap_cmim at wcs, ``signoff sim signoff/rx.toml dac --corner ss --at temp=0`` gave a span of 98.9 mV and a largest step of 1.78 mV at a slicer input common mode of 0.867 V, in 807 CPU s (schematic, no mismatch). At ff, 1.26 V, 100 °C with bcs passives (``--corner ff --at temp=100``) it gave 107.6 mV and 1.95 mV at 0.828 V, in 961 CPU s. The crossings of the passives against the devices were not run with the present DAC.

A trial with the kit's mismatch (``signoff sim signoff/rx.toml dac --corner tt --samples 2``) first stopped in both samples: code 63 of the even slicer showed a single 0 on its final ramp. With the clocks running the slicer input sits about 1 mV above what the DC transfer gives, so each ramp starts that much high, and with mismatch the two slicers' estimates differ, which widens the window and steepens the ramp. Every window now reaches 1.5 mV further down. The trial then gave spans of 107.7 and 108.7 mV and largest steps of 2.79 mV (odd slicer, 31 to 32) and 2.70 mV (even slicer, 62 to 63), against 108.7 mV and 1.91 mV without mismatch in the same run (schematic). Two samples show that a mismatch draw can bring a step near the 3 mV limit; the 20 samples that the offset rows use were not run for the DAC (listed as dac-mismatch).

The trip at code 0 moves by about ±1 mV between the two slicers because the partner of the even slicer sits at +8 and that of the odd slicer at −8, and the kickback of the partner reaches the slicer through rx_ctle.

The crossed corner ss, 1.14 V, 0 °C with rppd and cap_cmim at wcs was run with the same bench script under a header of its own, with the fine codes ramped at 0.2 to 0.3 mV a cycle. The slicer input common mode was 0.867 V.

=============================================  ===================
Figure                                         ss, 0 °C, wcs
=============================================  ===================
span, fine (limit 90 mV)                       105.0 mV
largest step, fine (limit 3 mV)                1.95 mV (31 to 32)
fine step over codes −32 to +32                1.75 mV
coarse step near 120 mV                        2.39 to 2.42 mV
coarse step at the top (codes 50 to 58)        2.05 to 2.08 mV
ratio error with RANGE_RATIO 1.3125            10.8%
reach, coarse code 63                          158.8 mV
CPU time of the bench                          1,134 s
=============================================  ===================

The crossed corner ff, 1.26 V, 100 °C with rppd and cap_cmim at bcs was run only on a scratch harness that is not part of the project: four rx_sa with their rx_dac and rx_sr on one rx_bias and one rx_clkbuf, each slicer on its own ramp through 300 Ω a side at 0.92 V and cm through 1 kΩ. Codes −64, −63, 0, 62 and 63 tripped at −133.58, −131.08, −0.58, +128.44 and +128.94 mV, which gives a span of 129.5 mV and end steps of 2.50 and 0.50 mV. Coarse code 63 tripped at 186.4 mV.

The crossings of rppd and cap_cmim at wcs with ff devices and at bcs with ss devices were not run. A second run at ss with the finer end ramps stopped in its last transient on a time step too small at the CTLE input. The bench now puts the 3 fF route capacitance of the input stage's outputs on the CTLE inputs, and that last deck then ran to its end, but its trips were not extracted and the bench was not run again.


Not met
-------

The coarse range reaches 158.6 mV at ss, 158.8 mV at ss and 0 °C, and 169 to 170 mV at tt and ff, short of the 225 mV or so that level tracking needs at ss and 0 °C with a trim of up to 30 mV. Its step near the levels is 1.15 to 1.45 times the fine step, so no single RANGE_RATIO holds within 10% at every corner (10.8% at ss and 0 °C and 12.6% at ff with 1.3125). The coarse devices draw through each unit's own switches, which also set the fine step, and three ways of giving them a path of their own either added charge in the fine range or loaded the integrating nodes (doc/failures/rx_dac.rst, and the three range attempts under doc/attempts).

The bench takes 12 to 16 CPU minutes a corner on the shared machine, against an aim of about 3. Every trip needs a ramp of about 20 cycles of four slicers, rx_ctle, rx_bias and rx_clkbuf at 1.5 to 2 s a cycle, and the bench measures 11 trips on each slicer after a first round of five that places them. To shorten its wall time, each code of the first round and each of four parts of the final codes runs as a transient of its own, side by side: at ss the bench then took 935 CPU s in about 260 s of wall time on a loaded machine, against 742 CPU s in about 500 s as one transient a round. Its time-out is set to 60 minutes.

The bench measures six of the 127 steps. They were chosen because every unit limits its own transfer, so a step depends only on the units that change and on the slope of the slicer at that threshold, and the six cover the largest carry, the sign change and the steepest slope at both ends.

``make dac-every-code`` checked that choice at tt, once: the dac bench measured every fine code of both slicers, in four parts of 32 or 33 codes side by side, each part one transient of 20-cycle ramps with windows of ±2.5 mV plus 1% of the code's trip (schematic, no mismatch; the every-code transient took 1,245 to 1,312 CPU s a part, besides the first round and the final ramps that the run also made). The six steps of the bench at tt gave 2.15 mV then (``signoff sim signoff/rx.toml dac --corner tt``, span 109.1 mV), and 1.91 mV once the ramps started 1.5 mV lower; the largest of two runs of the same six steps differs by about 0.25 mV.

=====================================  ============================  ============================
Figure, every code at tt               even slicer                   odd slicer
=====================================  ============================  ============================
mean step, spread (one sigma)          1.74 mV, 0.29 mV              1.73 mV, 0.38 mV
largest step                           2.29 mV (-16 to -15)          2.96 mV (-58 to -57)
smallest step                          0.69 mV (-7 to -6)            -0.05 mV (61 to 62)
=====================================  ============================  ============================

The subset does not bound the largest step: the even slicer's steps reach 2.29 mV at codes the six do not hold, above the bench's 2.15 and 1.91 mV, though every step stays under the specification's 3 mV. Two of the odd slicer's trips lie about 1.2 mV off the line of their neighbours, each giving a pair of steps that add to about twice the mean step: codes -58 (0.31 and 2.96 mV) and 61 (2.94 and -0.05 mV). Codes -61 to -55 and 56 to 63 were then measured again in short runs of their own. Around -58 the steps came out even, 1.21 to 1.64 mV, so that outlier was the measurement's. Around 61 the same 2.94 and -0.05 mV came back, so either the odd slicer's code 61 trips 0.05 mV above code 62 or the ramp has a systematic error at that level; which of the two was not found. Both stay listed (dac-step-subset).

No mismatch run was made, so the steps at the carries include no unit mismatch. The kit gives every instance one draw of width (4 nm, or 2.7% of 0.15 µm) however many copies it has, so the weights move as wholes and the step at the carry from 31 to 32 would move by about one unit (one sigma), about 2 mV. A mismatch run would probably break the 3 mV limit there, and the weights would have to be drawn as separate instances or from wider devices. benches/dac_trip.sp and benches/sa_decision.sp now take ib from rx_bias but were not rerun with the present DAC, and the slicer's decision time was not measured again.

