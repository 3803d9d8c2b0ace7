Block runs of the lane benches, attempt 2
=========================================

Every table slicer was moved to the even phase, two a group on their own rx_bias and rx_clkbuf, and ck180 was held low, so that no odd edge cut the time step of the run. The clock buffer delays moved to a run of their own with two slicers on each phase.

The run was the slicers deck alone at tt (1.2 V, 27 °C), schematic, 10 decisions. It took 188 s of CPU at a load average of about 3 and 261 s at about 7, with 974 time points. A truncation error factor (trtol) of 10 instead of 7 saved 6% and moved trips by up to 4.3 mV, and a reltol of 2e-3 left the aperture unmeasurable (the earliest steps reached only 0.88 of the full step). Both were dropped. The PWL corners of the step schedule and of the aperture steps restarted the time step about twenty times a clock, and most points were spent there.
