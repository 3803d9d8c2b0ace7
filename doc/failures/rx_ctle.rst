rx_ctle failures
================

DC gain above the limit
-----------------------

The first sizing had Rs at about 400 Ω, too small for the input pair. The pair must be wide to keep its source above 0.2 V at 0.70 V in, and its gm at 1 mA is 10 to 13 mS, so the DC gain came out at +0.4 dB at tt against the -2 dB limit and the peaking at 800 MHz at only 3.5 dB. Rs was raised to about 930 Ω. With gm Rs / 2 near 5, the DC gain is then set mostly by the ratio of the loads to Rs and holds within -3.7 to -4.6 dB over the corners.

Peak at 1.8 GHz instead of near 800 MHz
---------------------------------------

With Rs at about 800 Ω and Cs at about 600 fF, the response kept rising past 800 MHz to a 9.6 dB peak at 1.8 GHz, and the peaking at 800 MHz was 6.0 dB at ff. The output pole, set only by the loads, the slicer gates and the drains, sat above 3 GHz. A 216 fF cap_cmim was added on each output and Cs was raised to about 870 fF, which brought the peak to 0.96 to 1.32 GHz and the peaking at 800 MHz to 7.8 to 8.9 dB at every corner.

Output common mode outside 0.75 to 0.95 V
-----------------------------------------

With the tails mirrored from ib alone, the output common mode followed the supply one for one and moved with the ±10% rppd corner. It ranged from 0.769 V (ss, 0.85 V in) to 0.961 V (ff, 0.70 V in), above the 0.95 V limit at ff. Longer tails did not help, because most of the spread is supply and resistor corner. An rppd from vdd into the reference diode now supplies about half of the reference current, so the tail current rises with vdd and the resistor corner partly cancels against the loads. The range is now 0.797 to 0.922 V.

Replica 80 mV above the outputs
-------------------------------

The replica load was first drawn at 1 µm by 20.4 µm, which is 16 times the main load rather than 20 because its squares were miscounted. Its drop was 0.25 V against 0.33 V on the main loads, so cm sat about 80 mV high. The replica load was lengthened to 26.7 µm, and cm now follows the outputs within 4 mV.

Inverting polarity
------------------

The first netlist took outp from the drain of the device driven by inp, so outp fell when inp rose and the slicers would have decided every bit inverted. The DC transfer sweep showed it. The drains are now crossed, and ctle_dc.sp prints the polarity at each input common mode.

Peaking lost to the real slicer load
------------------------------------

The benches first loaded each output with four gates of 4 µm / 0.13 µm. cir/rx_sa.sp came with 40 µm input devices, and with it as the load the peaking at 800 MHz at tt fell from 8.56 to 7.72 dB and the peak moved down to 1.05 GHz. The output caps were cut from 216 fF to about 55 fF, which restored 8.50 dB at tt. The benches now load the block with four real slicers.

Residual ISI twice the budget
-----------------------------

With one degeneration section (930 Ω and 870 fF, zero near 200 MHz) the pulse response at the slicer inputs through the channel and the front end had a main cursor of 146 to 159 mV, h1 of 21 to 24 mV and 80 to 86 mV of residual ISI at tt, ss and ff (benches/ctle_isi.py, schematic). At tt, 56 mV of the 80.5 mV lay past h5, as a slow tail of positive post-cursors, and the pre-cursors were under 5 mV. The cause is the cable's skin and dielectric loss below 100 MHz, where the response at the CTLE input falls by 4.1 dB and a zero near 200 MHz gives no lift. Single-section variants did not close the gap. The table gives their residual ISI in mV from ctle_isi.py with ``--ctle``.

=================================================  ======  ======  ======
Rs, Cs and output caps                             tt      ss      ff
=================================================  ======  ======  ======
2 µm / 9 µm (1.19 kΩ), 27 µm (1.10 pF), 55 fF      72.2    76.8    63.8
2 µm / 7 µm (0.93 kΩ), 30 µm (1.36 pF), 55 fF      86.1    88.1    76.0
2 µm / 9 µm, 30 µm, 25 fF                          83.2    86.7    68.5
2 µm / 11 µm (1.45 kΩ), 30 µm, 25 fF               82.0    86.8    63.3
2 µm / 9 µm, 36 µm (1.95 pF), 25 fF                110.8   115.8   90.3
=================================================  ======  ======  ======

The degeneration was split into two sections in series. The first (xrsa with xcsa, zero at 26 MHz) adds a shelf of about 3.5 dB below the peaking section (xrsb with xcsb, zero at 230 MHz). The residual ISI is now 30 to 36 mV at tt, ss and ff.

DC gain below -6 dB with the first two-section sizing
-----------------------------------------------------

The first two-section sizing had both resistors at 2 µm / 4.6 µm (about 620 Ω), 9.6 pF and 1.2 pF. It met the residual ISI with about 32 mV at tt, ss and ff, but ctle_ac.sp gave a DC gain of -6.25 dB at ss and -6.21 dB at ff 100 °C with 0.85 V in, under the -6 dB budget. Both resistors were shortened to 4.3 µm and both caps enlarged to keep the zeros in place. The DC gain is now -3.9 to -6.0 dB over every corner, crossing and input common mode.

Negative h2 at ss 0 °C and with wcs passives
--------------------------------------------

With a 29 µm peaking cap (1.27 pF) and 25 fF output caps, the zero of the peaking section sat near 215 MHz. At ss 1.14 V 0 °C and at ff with wcs passives, where both zeros move down, h2 fell to -13 and -18 mV and the residual ISI reached 39.9 and 52.2 mV. The peaking cap was reduced to 28 µm (1.18 pF), which gives 35.1 and 45.8 mV with the final 55 fF output caps and costs about 2 mV at ff. ff with wcs passives still misses the budget (doc/blocks/rx_ctle.rst gives the figures).

Benches fed from an ideal bias current
--------------------------------------

ctle_ac.sp, ctle_dc.sp and ctle_tran.sp fed ib from an ideal 50 µA source, while rx_bias gives 36.7 µA at ss 0 °C and 75.4 µA at ff 100 °C. Every bench now takes ib from an rx_bias instance on a supply of its own, and the pulse-response script runs the whole front end with rx_bias. The output common mode stays inside 0.75 to 0.95 V with the real bias (0.789 to 0.913 V), and the block current follows it from 1.45 to 2.90 mA.

Training shift that moved with the signal
-----------------------------------------

The first training shift put the sink on outp and the PMOS source into srcp, the source of the input device that drives outn, where every device stays saturated on a shifted zero. At DC most of the source's current went through that device, but during a PRBS7 like that of benches/ctle_shift.sp at tt the degeneration caps spread the current between the two input devices as their transconductances followed the signal. Λ came out 15 to 17 mV higher on the (1, 0) bits than on the (1, 1) bits, so training would have read h1 about 8 mV low. The source now sits on outn itself, where Λ does not depend on the pair, and it is allowed to leave saturation on the shifted zeros, which are never read. The two levels now see Λ within 0.8 to 1.9 mV of each other, 3.8 mV at ff 100 °C.

Training shift held by a slow mirror gate
-----------------------------------------

With the source on outn, the PMOS mirror and source were first 120 µm / 1.5 µm. On a shifted zero the source went into triode and its gate-drain capacitance kicked the mirror gate, which moved by 33 mV peak to peak in the PRBS7 at tt. Λ then depended on the previous bits and came out 3 to 7 mV higher on the (1, 0) bits than on the (1, 1) bits, depending on the sampling phase. The mirror and source are now 60 µm / 0.3 µm, whose gate recovers within a bit, and still saturated at the read levels.

Peaking lost to the training shift's drains
-------------------------------------------

The shift's sink switch and source and their dummies add drain capacitance on both outputs. With the 55 fF output caps kept, ctle_ac.sp at tt gave 0.28 dB less peaking at 800 MHz (10.43 dB at 0.78 V in) and the peak moved from 1.05 to 1.00 GHz. The output caps were cut to 3 µm / 3 µm, about 14 fF, which restores the figures within 0.01 dB.

Output common mode that rises at the levels read with the shift on
------------------------------------------------------------------

With the training shift on, a slicer reads a level near its own trip, so the pair carries the unshifted level, Λ plus the trip, while the slicer inputs sit near balance. With setting 3 that is 110 to 300 mV of unshifted output across the fine range. At ss (1.14 V, 100 °C, wcs passives) the low source node of the pair then falls to 0.12 to 0.2 V, the tail on it leaves saturation, and the two tails together lose up to 7% of their current (1.775 mA at zero input, 1.647 mA at 298 mV). The output common mode therefore rises with the size of the level, by 1.7, 9.7 and 24.6 mV at about 100, 200 and 300 mV with the shift off. The replica that drives cm does not see this, because its input is the midpoint of inp and inn. In the dac bench's circuit (DC, clocks low, schematic) the slicer input common mode at the trips of codes −64, 0 and +63 was 802.6, 812.5 and 828.0 mV with the shift on, against 799.6, 798.2 and 799.5 mV with it off. The shift's own source-to-sink difference adds 1.7 to 3.1 mV of that. At tt the same figures are +2.0, +7.9 and +20.2 mV.

The dac bench at ss gave a mean step 3.1% smaller with the shift on than off (the limit is 2%, design review R6.2). Short decks of the bench's own circuit and ramp code (codes −64, 0 and +63 on both measured slicers, 24-cycle ramps, ss, schematic) separated the causes. In two of them an ideal current, a function of the input difference, on both outputs held the output common mode at its level with the shift off (with the real devices, the slicer inputs then sat within 0.7 to 3.2 mV of it at the three trips). In two others ideal current sources replaced the shift's devices and dummies. The table gives the even slicer, and the odd one agrees within 0.4%.

=============================================  =================  ==================
Deck                                           trips moved by     change of the step
=============================================  =================  ==================
present rx_ctle                                +7.0, +5.2, +0.5   −3.34%
present rx_ctle, common mode held              +6.8, +5.3, +6.3   −0.24%
ideal shift currents                           +5.8, +5.7, +2.8   −1.43%
ideal shift currents, common mode held         +5.1, +5.7, +8.6   +1.72%
=============================================  =================  ==================

The trips are those of codes −64, 0 and +63, in mV, against the same deck with the shift off (for the last row, the deck with ideal currents whose common mode is not held, since the hold changes little with the shift off). Holding the common mode moves the change by +3.1% with either kind of shift, so the rise costs about 3.1% of the step at ss, nearly all of it at the upper codes. With the real devices and the common mode held, every trip moves up by about 6 mV together, which cancels in training, and the step keeps its value. The rest depends on the load of the outputs: without the shift's devices and dummies (about 40 fF an output) the step with the shift off is 4% larger (1.601 against 1.537 mV).

The cause lies in the pair's headroom at ss, not in the shift devices, and it was not repaired. Shorter or wider tails lowered the rise and, in one case, brought the change under 2%, but moved the DC gain and the peaking of data mode, and a weaker shift source removed too little (doc/attempts, training shift step, attempts 1 to 3).
