Crossed corners
===============

The locked corners of the sign-off configuration move everything together: slow devices at 100 °C with rppd and cap_cmim at wcs, and fast devices at 0 °C with them at bcs. A block can fail where the devices and the temperature, or the devices and the passives, pull apart. Each block's shortest design bench is therefore run at four more corners, all on the schematic with its estimated wire loads.

======  =======  ======  ===============================  ===============================
Corner  Devices  Supply  Temperature                      rppd, cap_cmim and hbt sections
======  =======  ======  ===============================  ===============================
ss0     ss       1.14 V  0 °C                             wcs
ff100   ff       1.26 V  100 °C                           bcs
ff/wcs  ff       1.26 V  27 °C, or worse for the block    wcs
ss/bcs  ss       1.14 V  27 °C, or worse for the block    bcs
======  =======  ======  ===============================  ===============================

The diodes, the kit's ESD devices among them, follow the devices. In the two passive crossings the supply stays with the devices, so that only the passives are crossed. A block whose figures move with temperature against the passives is run at its worse temperature, and every other block at 27 °C:

===========  ===============  ======  ======  ==================================================================
Block        Bench            ff/wcs  ss/bcs  Reason
===========  ===============  ======  ======  ==================================================================
rx_term      term_switch.sp   100 °C  0 °C    rppd rises with temperature, so wcs is highest hot and bcs lowest
                                              cold, and the short switch is weakest at ss and 0 °C
rx_bias      bias.sp,         0 °C    100 °C  a constant-gm current falls as its resistor grows and as the
             bias_startup.sp                  temperature falls, so ff/wcs cold gives the least and ss/bcs hot
                                              the most
rx_instage   instage_op.sp,   0 °C    100 °C  the gain is highest at ff and cold with the largest loads and
             instage_ac.sp,                   lowest at ss and hot with the smallest
             instage_dc.sp
===========  ===============  ======  ======  ==================================================================

rx_pad holds no kit passive (its pad metal is a capacitor of its own), and rx_clkbuf and the digital blocks hold none at all, so their passive crossings differ from the device corner at 27 °C only in the header. They are run anyway, so that every block has the same four runs. The decks of rx_ctle (ctle_ac.sp) and of rx_sa with rx_dac (sa_decision.sp) are run as they stand in the work tree, at 27 °C in the passive crossings. Beside the shortest bench, rx_bias also runs its start-up bench and rx_instage its AC and DC benches, because start-up and gain are what the crossings threaten.

Running
-------

``tools/crossed.sh`` runs every bench at the four corners, two runs at a time, one ngspice thread a run, and the decks of rx_ctle, rx_sa and rx_dac last. Each run has its own folder, build/crossed/DECK-PROCESS-VDDV-TEMPC-PASSIVE, which holds the corner header, run.log, bench.log, figures.txt, cpu_seconds and status. The script exits non-zero when a run fails (an ngspice error, an aborted analysis or a failed measure) or when a listed figure is missing from a run's log, and it prints every figure in build/crossed/summary.txt. It does not compare figures with limits. The tables below do that. build/crossed/versions.txt records the commit, the files of cir/ and benches/ that differ from it, and a checksum of every netlist and deck that the run used. One run can be repeated with ``tools/bench.sh DECK PROCESS VDD TEMP PASSIVE``, for example ``tools/bench.sh benches/bias.sp ff 1.26 0 wcs``.

Results
-------

The recorded run started from commit 4caf4e9. rx_ctle and ctle_ac.sp ran as retuned with the two-section degeneration (commit 7ca8ee4), and rx_sa as committed. The redesigned rx_dac and its sa_decision.sp were not committed yet and ran as they stood in the work tree, with SHA-1 checksums e41e1aab (cir/rx_dac.sp) and 9d95fb2d (benches/sa_decision.sp), which build/crossed/versions.txt lists in full. Every other netlist and deck is the version described in its block's page.

Every figure below comes from the schematic, from the recorded run of tools/crossed.sh. A limit marked as the specification's is a locked row. A budget is the block's design target as its own page gives it, stated at tt where it says so. The CPU time of each run is in the last table.

rx_pad (pad.sp)
~~~~~~~~~~~~~~~

===================  ========  ========  ========  ========  =======================
Figure               ss0       ff100     ff/wcs    ss/bcs    Limit or budget
===================  ========  ========  ========  ========  =======================
whole pad at 0.6 V   199.3 fF  201.3 fF  199.5 fF  200.2 fF  200 fF nominal (budget)
ESD diodes at 0.6 V  51.3 fF   53.3 fF   51.5 fF   52.2 fF
===================  ========  ========  ========  ========  =======================

rx_term (term_switch.sp)
~~~~~~~~~~~~~~~~~~~~~~~~

=====================================  ========  ========  ==================  =======  ===========================
Figure                                 ss0       ff100     ff/wcs              ss/bcs   Limit or budget
=====================================  ========  ========  ==================  =======  ===========================
resistance, switch open, 0.2 to 1.0 V  108.22 Ω  91.28 Ω   108.66 to 108.67 Ω  91.16 Ω  85 to 115 Ω (specification)
switch resistance, highest             36.7 Ω    12.9 Ω    12.9 Ω              36.7 Ω   under 40 Ω (budget)
leakage of the open switch, highest    0.10 nA   21.37 nA  21.37 nA            0.10 nA
input capacitance a side, switch open  346 fF    336 fF    336 fF              346 fF
=====================================  ========  ========  ==================  =======  ===========================

rx_bias (bias.sp and bias_startup.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===================================  =======================  =======================  =======================  =======================  ==========================
Figure                               ss0                      ff100                    ff/wcs                   ss/bcs                   Limit or budget
===================================  =======================  =======================  =======================  =======================  ==========================
outputs, instage / ctle / dac        36.5 / 36.7 / 36.1 µA    75.4 / 75.4 / 74.9 µA    42.6 / 42.7 / 42.5 µA    66.2 / 66.3 / 65.2 µA    about 50 µA at tt (budget)
supply                               128 µA                   264 µA                   150 µA                   231 µA                   0.2 mA at tt (budget)
pins, instage / ctle / dac           0.489 / 0.435 / 0.613 V  0.404 / 0.383 / 0.544 V  0.399 / 0.364 / 0.457 V  0.494 / 0.451 / 0.698 V  0.3 to 0.8 V (budget)
start, 10 µs ramp                    6.49 µs                  3.53 µs                  4.46 µs                  5.27 µs                  starts (budget)
start, 100 ns ramp                   97 ns                    94 ns                    77 ns                    105 ns                   starts (budget)
start, core held at zero             2.6 ns                   1.8 ns                   1.4 ns                   3.2 ns                   starts (budget)
ib_dac at 14 µs, slow / fast / held  36.1 / 36.1 / 36.1 µA    74.9 / 74.9 / 74.9 µA    42.5 / 42.5 / 42.5 µA    65.2 / 65.2 / 65.2 µA    equal to DC
===================================  =======================  =======================  =======================  =======================  ==========================

rx_clkbuf (clkbuf.sp)
~~~~~~~~~~~~~~~~~~~~~

These rows come from rx_clkbuf with the delay pair of its digital clocks, clkbuf.sp rerun alone with tools/bench.sh at the four crossings, and not from the recorded run of tools/crossed.sh. The recorded run, without the pair, gave ck0 to ckd0 of 108.6, 70.5, 69.1 and 109.0 ps and a duty cycle of 50.01 to 50.57%.

=========================  ================  ===============  ===============  ================  =====================
Figure                     ss0               ff100            ff/wcs           ss/bcs            Limit or budget
=========================  ================  ===============  ===============  ================  =====================
ck0 to cks0 / ck0 to ckd0  96.3 / 266.4 ps   63.9 / 158.8 ps  62.6 / 155.1 ps  96.6 / 267.5 ps
duty cycle, four outputs   49.45 to 50.47%   49.63 to 50.00%  49.60 to 50.06%  49.45 to 50.46%   47 to 53% (budget)
supply                     0.714 mA          0.867 mA         0.859 mA         0.712 mA          1.5 mA at tt (budget)
=========================  ================  ===============  ===============  ================  =====================

rx_instage (instage_op.sp, instage_ac.sp and instage_dc.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These rows come from the stage as repaired for its gain and latch load, each bench rerun alone with tools/bench.sh at the four crossings, and not from the recorded run of tools/crossed.sh.

=====================================  ================  ================  ================  ================  =======================
Figure                                 ss0               ff100             ff/wcs            ss/bcs            Limit or budget
=====================================  ================  ================  ================  ================  =======================
DC gain into rx_ctle, 0.2 to 1.0 V in  0.33 to 2.03 dB   1.53 to 2.83 dB   1.94 to 3.71 dB   -0.09 to 0.71 dB  0 to 4 dB (budget)
-3 dB bandwidth into rx_ctle, lowest   0.73 GHz          0.87 GHz          0.69 GHz          0.89 GHz          1.5 GHz (budget)
output common mode                     0.715 to 0.735 V  0.760 to 0.805 V  0.776 to 0.806 V  0.699 to 0.747 V  0.70 to 0.85 V (budget)
supply, highest                        1.69 mA           4.36 mA           2.53 mA           3.14 mA           3.0 mA at tt (budget)
compression at ±250 mV, worst          2.38 dB           1.26 dB           2.04 dB           0.91 dB           1 dB (budget)
latch loop gain, highest               0.17              0.18              0.21              0.15              below 0.5
=====================================  ================  ================  ================  ================  =======================

On the 25 mV grid of instage_grid.sp the gain at ss/bcs 100 °C is least at 0.25 V in (-0.28 dB), and at ff/wcs 0 °C greatest at 0.35 V in (4.01 dB).

rx_sr, rx_mux and rx_dff (digital_timing.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===================================  =====================  =====================  =====================  =====================  ====================
Figure                               ss0                    ff100                  ff/wcs                 ss/bcs                 Limit or budget
===================================  =====================  =====================  =====================  =====================  ====================
rx_sr, s to q / r to q               104 / 67 ps            55 / 35 ps             54 / 34 ps             104 / 67 ps            60 ps at tt (budget)
rx_mux, sel to q, four cases         210 to 278 ps          112 to 145 ps          109 to 141 ps          211 to 278 ps          60 ps at tt (budget)
rx_mux, d0 or d1 to q, three cases   188 to 222 ps          101 to 116 ps          98 to 113 ps           189 to 222 ps
rx_mux, forced select, wrong checks  0                      0                      0                      0                      0
rx_dff, clock to rising / falling q  283 / 349 ps           152 / 182 ps           146 / 176 ps           284 / 350 ps
rx_sr / rx_mux / rx_dff current      11.1 / 19.7 / 16.4 µA  13.1 / 23.2 / 19.0 µA  13.0 / 22.8 / 18.9 µA  11.1 / 19.7 / 16.4 µA
===================================  =====================  =====================  =====================  =====================  ====================

Retiming path (retime_window.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck holds rx_clkbuf, the four slicers with their DACs, the latches, both muxes, the retiming flip-flops, rx_div4 and both rx_demux4, with 2 mV at the selected slicer (page Digital back end, Retiming window). These rows come from the repaired rx_clkbuf, the deck run with tools/bench.sh at the four crossings. Before the repair it gave a setup margin of −14 ps and 5 wrong bits at ss0, and 334 ps and 0 wrong bits at ff100.

=========================================  ==============  ==============  ==============  ==============  =================
Figure                                     ss0             ff100           ff/wcs          ss/bcs          Limit or budget
=========================================  ==============  ==============  ==============  ==============  =================
decision at 2 mV, slicer edge to mux       611 ps          270 ps          272 ps          589 ps
retiming edge after the slicer edge        770 ps          703 ps          701 ps          770 ps
setup margin at 2 mV                       156 ps          430 ps          426 ps          179 ps          above 0
hold margin                                380 ps          145 ps          142 ps          377 ps          above 0
wrong retimed bits                         0 of 32         0 of 32         0 of 32         0 of 32         0
=========================================  ==============  ==============  ==============  ==============  =================

rx_div4 and rx_demux4 (demux_function.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===============================================  =============  ============  ============  =============  ===============
Figure                                           ss0            ff100         ff/wcs        ss/bcs         Limit or budget
===============================================  =============  ============  ============  =============  ===============
ckd0 edges from rst_n to clk200                  2              2             2             2              2
8-bit pattern, wrong words                       0              0             0             0              0
ckd0 rising to clk200 falling                    412 ps         213 ps        207 ps        413 ps
load after the previous shift / before the next  1019 / 231 ps  827 / 423 ps  821 / 429 ps  1020 / 230 ps
chain current                                    234 µA         273 µA        269 µA        234 µA         0.5 mA (budget)
===============================================  =============  ============  ============  =============  ===============

rx_ctle (ctle_ac.sp)
~~~~~~~~~~~~~~~~~~~~

===========================================  ========================  ========================  ========================  ========================  =======================
Figure                                       ss0                       ff100                     ff/wcs                    ss/bcs                    Limit or budget
===========================================  ========================  ========================  ========================  ========================  =======================
output common mode, 0.70 / 0.78 / 0.85 V in  0.878 / 0.867 / 0.859 V   0.839 / 0.828 / 0.820 V   0.894 / 0.882 / 0.873 V   0.861 / 0.848 / 0.840 V   0.75 to 0.95 V (budget)
DC gain, 0.70 / 0.78 / 0.85 V in             -5.13 / -5.45 / -5.55 dB  -5.09 / -5.62 / -5.84 dB  -5.10 / -5.27 / -5.40 dB  -4.70 / -5.61 / -5.78 dB  -6 to -2 dB (budget)
peaking at 800 MHz over DC                   10.86 / 11.19 / 11.30 dB  9.50 / 9.92 / 10.02 dB    11.27 / 11.41 / 11.49 dB  9.02 / 9.87 / 10.02 dB    6 to 10 dB (budget)
supply, 0.78 V in                            1.51 mA                   2.85 mA                   2.08 mA                   1.95 mA                   2.0 mA at tt (budget)
===========================================  ========================  ========================  ========================  ========================  =======================

rx_sa and rx_dac (sa_decision.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============================================  ============  ============  ============  ============  =====================
Figure                                          ss0           ff100         ff/wcs        ss/bcs        Limit or budget
==============================================  ============  ============  ============  ============  =====================
decision time at 10 mV                          243 ps        108 ps        111 ps        236 ps        200 ps at ss (budget)
slicer and dac current, code 63, fine / coarse  165 / 165 µA  202 / 201 µA  195 / 194 µA  166 / 166 µA
==============================================  ============  ============  ============  ============  =====================

CPU time
~~~~~~~~

=================  =======  =======  =======  =======
Bench              ss0      ff100    ff/wcs   ss/bcs
=================  =======  =======  =======  =======
pad.sp             0.3 s    0.3 s    0.3 s    0.2 s
term_switch.sp     0.4 s    0.4 s    0.5 s    0.5 s
bias.sp            8.9 s    8.8 s    9.5 s    9.2 s
bias_startup.sp    22.3 s   21.3 s   19.0 s   22.3 s
clkbuf.sp          6.0 s    5.1 s    6.6 s    7.0 s
instage_op.sp      1.0 s    1.1 s    1.7 s    1.5 s
instage_ac.sp      7.7 s    7.0 s    7.5 s    6.6 s
instage_dc.sp      3.8 s    3.8 s    4.1 s    3.6 s
digital_timing.sp  38.0 s   38.4 s   39.2 s   39.1 s
demux_function.sp  129.3 s  130.1 s  129.5 s  147.0 s
ctle_ac.sp         0.8 s    0.5 s    0.5 s    0.6 s
sa_decision.sp     63.5 s   59.3 s   51.0 s   56.8 s
retime_window.sp   332.6 s  344.3 s  446.1 s  447.5 s
=================  =======  =======  =======  =======

The whole run took 18.5 CPU minutes. The rows of the three rx_instage benches, of clkbuf.sp and of retime_window.sp are those of their reruns, which ran beside other jobs on the same machine. retime_window.sp joined tools/crossed.sh after the recorded run and adds about 26 CPU minutes to it.

Failed at the crossings
-----------------------

rx_instage misses its gain window at ss devices with bcs passives and 100 °C, where the gain on the 25 mV grid is below 0 dB from 0.225 to 0.3 V in (-0.28 dB at 0.25 V) and the output common mode falls to 0.699 V at 1.0 V in, and at ff devices with wcs passives and 0 °C, where the gain reaches 4.01 dB at 0.35 V in. Its compression at ±250 mV reaches 2.38 dB at ss0 and 2.04 dB at ff/wcs 0 °C against 1 dB, and its bandwidth (0.69 to 1.00 GHz) misses 1.5 GHz here as at every locked corner. rx_ctle peaks by 10.86 to 11.49 dB at 800 MHz at ss0 and ff/wcs against 6 to 10 dB, and by 10.02 dB at 0.85 V in at ff100 and ss/bcs. rx_sa decides at 10 mV in 243 ps at ss0 and 236 ps at ss/bcs against 200 ps. rx_term, rx_bias, rx_clkbuf, rx_div4 and rx_demux4 hold every limit and budget at the four crossings, and rx_pad stays within 1.3 fF of its nominal 200 fF. The retiming window, measured on the real path with the repaired rx_clkbuf, holds at all four crossings with at least 156 ps of setup margin at 2 mV (ss0) and 142 ps of hold margin (ff/wcs), while the 60 ps budget of rx_sr and rx_mux is stated at tt and is missed there already.

The recorded run closed the retiming path on a slicer budget of 150 ps and found it held at every crossing. The real path at ss0 did not hold before the repair, because the slicer at 2 mV with the latch and the mux takes 611 ps and the digital clocks led the slicer clocks (Retiming path above). The supply budgets are stated at tt, so the higher currents at 100 °C are not counted as failures.

In one line: at the crossings rx_instage loses its gain at ss/bcs 100 °C (-0.28 dB), rx_ctle over-peaks at ss0 and ff/wcs (up to 11.49 dB), and rx_sa is slow at ss0 (243 ps at 10 mV).
