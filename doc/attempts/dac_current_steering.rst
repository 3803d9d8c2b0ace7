DAC attempt: static current steering from rx_bias
=================================================

Every unit was an NMOS current source biased from ib (rx_bias) through a diode in the DAC, 12.5 µA a unit at tt. A clocked pair of switches steered the whole array into the integrating nodes while clk was high and into vdd while it was low. The code was decoded as offset binary, so each unit always fed one side and the common-mode load did not change with the code (128 units and one fixed unit on intp).

The run was a scratch harness that is not part of the project: four rx_sa with their rx_dac on one rx_bias and one rx_clkbuf, each slicer driven by its own ramp through 300 Ω a side and loaded by rx_sr, trips extracted by model/trip.py from a scan, a rough and a fine ramp. All figures are from the schematic.

=================================  ==========================  ======================
Corner and common mode             trips at code −16 / +16     step
=================================  ==========================  ======================
tt, 1.2 V, 27 °C, 0.85 V           −10.85 / +11.96 mV          0.71 mV
ff, 1.26 V, 100 °C, wcs, 0.92 V    −10.17 / +10.92 mV          0.66 mV
ss, 1.14 V, 0 °C, bcs, 0.80 V      beyond −56 / +55 mV         above 3.4 mV
=================================  ==========================  ======================

A 2 mV step at tt would have needed about 35 µA a unit, or 4.5 mA of static current in each DAC. At ss and 0 °C the input pair conducts little at 0.80 V, the steered current took over the integration, and the step grew more than five times against tt. The approach was dropped.
