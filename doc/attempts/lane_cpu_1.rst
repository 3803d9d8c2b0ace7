Block runs of the lane benches, attempt 1
=========================================

The rough ramp and the 24-clock ramps of the DAC table were replaced by a trip search with one decision a clock. The input of each slicer came from a state capacitor that a bench current stepped down after a 1 and up after a 0, halving the step after each decision. All 34 table codes and two aperture slicers ran side by side in one transient, four slicers a group on both phases as in the slice, with the step schedule as PWL sources and KLU for the transient.

The run was the slicers deck alone at tt (1.2 V, 27 °C), schematic, on a machine with a load average of about 3. With 11 decisions it took 291 s of CPU, and with 10 decisions 273 s (1,017 time points). The same deck without KLU took 336 s. The block runs as a whole stayed well over 3 CPU minutes.
