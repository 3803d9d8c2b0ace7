Support block failures
======================

Short switch of rx_term above 40 Ω at mid common mode
-----------------------------------------------------

The first switch used minimum-length devices, NMOS 20 µm and PMOS 40 µm. At ss, 1.14 V and 100 °C it measured 424 Ω at 0.6 V common mode, and at 0 °C the same widths at 0.2 µm length still gave 563 Ω. Near mid-rail both halves are in weak inversion, because the gate drive is only about 0.55 V and the NMOS threshold rises with its source above the grounded body. Resistance falls only in proportion to width there. The fix lengthens both devices to 0.25 µm, whose lower threshold roughly halves the resistance at the same width, and widens them to 220 µm and 440 µm in 10 µm fingers. The worst case is now 36.7 Ω at ss and 0 °C near 0.65 V. The open switch adds about 340 fF per side to the input, which the front end must carry.

rx_bias over its supply budget
------------------------------

The first rx_bias had a 20 µm long source resistor (5.2 kΩ) and drew 260 µA from the supply at tt, against 0.2 mA, with each output well above 50 µA. The resistor is now 23 µm long (6 kΩ), which gives 49.06 µA an output and 172 µA in all at tt.
