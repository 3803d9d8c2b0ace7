Block runs of the lane benches, attempt 3
=========================================

The step schedule and the aperture steps were written as functions of time (a raised cosine for each update and tanh edges for the steps), which place no breakpoints. The front end took its DC point at the head of the AC grid, stopped the grid at 6.4 GHz and took the short ratio from one AC point, which removed two operating points of the whole slice (each takes several seconds of gmin stepping). The clock run was cut to three clocks.

The slicers deck at tt (1.2 V, 27 °C), schematic, 10 decisions, took 528 time points and 153 s of CPU at a load average of about 6. In the model bench run through ``signoff sim signoff/rx.toml model --corner tt`` at a load average of about 5 the block runs took 216.4 s: front_end 24.7 s, slicers 185.0 s and clock 6.7 s. The 3-minute target is still missed. The fine table of this setting lies within 5.3 mV of a run with a largest step of 10 ps (which took 290 s), and a tighter trtol of 3 brings it within 0.5 mV at 241 s.
