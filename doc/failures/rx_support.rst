Support block failures
======================

Short switch of rx_term above 40 Ω at mid common mode
-----------------------------------------------------

The first switch used minimum-length devices, NMOS 20 µm and PMOS 40 µm. At ss, 1.14 V and 100 °C it measured 424 Ω at 0.6 V common mode, and at 0 °C the same widths at 0.2 µm length still gave 563 Ω. Near mid-rail both halves are in weak inversion, because the gate drive is only about 0.55 V and the NMOS threshold rises with its source above the grounded body. Resistance falls only in proportion to width there. The fix lengthens both devices to 0.25 µm, whose lower threshold roughly halves the resistance at the same width, and widens them to 220 µm and 440 µm in 10 µm fingers. The worst case is now 36.7 Ω at ss and 0 °C near 0.65 V. The open switch adds about 340 fF per side to the input, which the front end must carry.

rx_bias over its supply budget
------------------------------

The first rx_bias had a 20 µm long source resistor (5.2 kΩ) and drew 260 µA from the supply at tt, against 0.2 mA, with each output well above 50 µA. The resistor is now 23 µm long (6 kΩ), which gives 49.06 µA an output and 172 µA in all at tt.

rx_term layout: inputs coupled through the switch straps
--------------------------------------------------------

The first drawing of rx_term ran a full-height Metal2 strap over every source and drain stripe of the short switch, so inp and inn faced each other along 660 µm of fingers and the extraction gave 167 fF between them. inp now leaves its stripes at the top and inn at the bottom, each on its own Metal2 and Metal3 comb, which brings the coupling to 57 fF. The same drawing put both outer stripes of each row on inp, so inp carried 12.5 fF to vss against 9.7 fF on inn. The right half of each row now ends on inn, which gives 12.1 and 12.9 fF.

rx_term layout: DRC at via arrays and gate heads
------------------------------------------------

The first DRC run failed V2.b1, V3.b1 and V4.b1, because a via array larger than 3 by 3 needs 0.29 µm between cuts, and Cnt.d, because the end contact on each gate poly bar had 0.045 µm of poly around it against 0.07 µm. The arrays are spaced and the bars lengthened. Wire loads drawn as ideal capacitors (cw_NET) in the schematic also failed LVS, which refuses ideal elements, so they left the schematic when the extraction replaced them.
