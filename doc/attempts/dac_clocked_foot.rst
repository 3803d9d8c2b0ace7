DAC attempt: sign-magnitude cells with a clocked foot
=====================================================

Each weight was a current source biased from ib (33 µA a code at tt), switched at its source by an NMOS on clk, with a code switch to each integrating node as in the first rx_dac. No current flows in reset, so the array costs no static current, and the current starts with the slicer's own tail at the rising edge.

The run was the scratch harness described in the static current-steering attempt, at tt, 1.2 V, 27 °C and 0.85 V. All figures are from the schematic.

======  ===========
Code    trip
======  ===========
−64     −17.53 mV
−32     +4.29 mV
−16     +8.03 mV
0       −0.13 mV
+16     +1.18 mV
+32     +1.99 mV
======  ===========

The transfer is not monotonic, and codes −16 and −32 move the threshold the wrong way. The drain of an enabled current source is precharged to vdd less a threshold through its code switch, so in the first picoseconds of the integration the source draws its current from its own drain capacitance, while that capacitance slows the integrating node that it hangs on. Four times the current per code (per = 30) gave the right sign but a step of 3.4 mV at code 16 and trips beyond ±270 mV at ±32, because 4 mA of DAC current saturates the 40 µm input pair. The approach was dropped.
