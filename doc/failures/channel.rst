Channel failures
================

Common mode pulled down by the matched two-port
-----------------------------------------------

The first model/channel.sp fitted the whole delay-free S21 of board, cable and board, 0.978 at DC, into the matched two-port. A matched two-port whose gain is below 1 at DC is an attenuator with a shunt to ground of about 2.2 kΩ a side. With the sender's common mode set through 5 kΩ a side to 0.6 V and the receiver open to the common mode, the pads sat at 0.188 V (ngspice operating point). The fix takes the DC resistance out of the fit as a plain series resistor and scales the fit to exactly 1 at DC, so the two-port is a through connection at DC. The pads now sit at 0.600 V, and tests/test_channel.py holds them within 1 mV.
