rx_clkbuf
=========

rx_clkbuf turns the two 800 MHz phases ck0 and ck180 into the slicer clocks cks0 and cks180, through two inverters each, and into the digital clocks ckd0 and ckd180, through four. Its sizes, delays and duty cycle are on the page Support blocks. The slicer clocks set the sampling instants, so their jitter enters the link budget. A noise-free simulation shows none, and in the slice the buffer's own share comes mainly from its supply, since the delay of every inverter moves with vdd.

Jitter under supply noise
-------------------------

The bench noise of signoff/rx.toml (benches/rx_noise.py) measures the jitter on the schematic. It drives ck0 and ck180 through 50 Ω with 50 ps edges and loads each slicer clock with two rx_sa, each with its rx_dac at code 0 and its rx_sr, as in the slice, and each digital clock with 30 fF. The DACs take ib from one rx_bias. vdd carries the corner's supply plus a seeded disturbance of 30 mV rms, made of Gaussian points 200 ps apart with a straight line between them, whose density falls to half near 1.6 GHz. The clock source itself stays clean. The delay from each source edge to the rising edge at the slicer pin, both at half the corner's nominal supply, is taken over 80 edges of each phase, and the jitter is the rms of that delay about its mean. The figure is the worse of the two phases.

The edge delay follows the supply at the instant of the edge closely (correlation 0.88 to 0.95), so the jitter scales with the size of the disturbance. A run at tt with the disturbance set to zero gave 0.18 ps rms over 20 edges, which is the floor of the time step and of the interpolated crossings.

=============================================  ==================  ==================  ==================
Figure (schematic, 80 edges a phase)           tt                  ss                  ff
=============================================  ==================  ==================  ==================
jitter, worse phase                            2.10 ps             3.21 ps             1.42 ps
jitter, worse phase, in UI (625 ps)            0.0034              0.0051              0.0023
jitter of cks0, cks180                         2.10, 1.98 ps       3.21, 3.17 ps       1.42, 1.29 ps
mean delay, source to slicer pin               73.1 ps             95.6 ps             58.5 ps
delay change with vdd (cks0)                   −0.057 ps/mV        −0.083 ps/mV        −0.038 ps/mV
supply disturbance, measured rms               31.5 mV             31.4 mV             31.5 mV
CPU time of the jitter run                     176 s               158 s               162 s
=============================================  ==================  ==================  ==================

The runs are ``signoff sim -j 1 signoff/rx.toml noise --corner tt`` (ss, ff) on commit 6e1e5eb with the bench noise added. The change of delay with vdd is a straight-line fit of each delay against the disturbance at the middle of that edge's delay, from the same runs' waveforms.

The jitter is 0.002 to 0.005 UI, well below the 0.02 UI rms that the link budget assumed. It leaves out the thermal noise of the buffer's own devices, the jitter of the clock source and any disturbance that follows the data pattern.
