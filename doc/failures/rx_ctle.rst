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
