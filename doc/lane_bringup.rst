Lane bring-up
=============

The lane is the whole receive slice in transistors (cir/rx_slice.sp) behind the far-end driver (model/far_end.sp) and the channel without its bulk delay (model/channel.sp). benches/rx_bench.py runs it in two steps. As bench ``model`` it measures the blocks at the corner and runs the link budget. As bench ``lane`` it does the same and then runs the transistor lane with the DAC codes that the link budget chose.

Block runs and link budget
--------------------------

==================  ========================================================================================
Run                 What it measures
==================  ========================================================================================
front end           operating points with the far end at +1 and -1 and an AC sweep from the far end's data
                    input to v(ctp, ctn), through channel, pads, termination, rx_instage and rx_ctle, with
                    rx_slice as the load, 1.56 MHz steps to 12.8 GHz and one point at 1 Hz for DC
DAC table           trip point of a slicer against its code, 17 codes in each range, by a slow ramp while
                    clocking, with four slicers and their DACs on one rx_bias and one rx_clkbuf as in the
                    slice, first a rough ramp over codes -64, 0 and 63, then a ramp of about 0.6 mV a
                    decision around each code, trip points extracted by model/trip.py
slicer offset       trip point at code 0 from the same table
clock buffer delay  ck0 to cks0 at the 50% points, rx_slice as the load
==================  ========================================================================================

The pulse response at the slicer input is the AC response times the spectrum of one bit with the lane's data edges. The link budget samples it at the phase of the widest inner eye with the first post-cursor cancelled, and reads the main cursor, h1 and the residual ISI from it. The statistical eye assumes 1.0 mV rms of Gaussian noise at the slicer input and 0.02 UI rms of random clock jitter, and the bit error rate is an estimate at the eye centre and 0.25 UI either side of it. Until the logic trains the slicers, each code is the one whose trip point is nearest to the front end's offset plus or minus h1, so the slicer's own offset is trimmed by the same code.

Transistor lane
---------------

The far end sends PRBS7 (x^7 + x^6 + 1) as ±1 V at its data input, with linear edges of 50 ps from 20 to 80%, at a common mode of 0.6 V. The data input rests at its mid level until the first bit, so the slow dielectric tails of the channel carry no long-run history into the counted bits. ck0 and ck180 are 800 MHz square waves through 50 Ω with 50 ps edges, placed so that cks0 rises at the sampling phase of the link budget. rst_n is released 1 ns before the first bit. The codes, dac_range, sel_force, sel_value and cal_short are DC levels through 1 kΩ.

================  ==========================================================================================
Figure            Definition
================  ==========================================================================================
bits              PRBS7 bits compared, after a preamble at least as long as the pulse response (32 bits)
errors            bits that differ from those sent, after the offset between the two streams is found
eye_mv            inner eye at v(ctp, ctn) at each slicer's clock edge, per phase and previous bit sent,
                  2 min(min(v | 1) - T, T - max(v | 0)) against that branch's trip point T, smallest of four
agreement_pct     \|model eye - lane eye\| / lane eye, the model eye taken on the same bits by superposition
energy_pj         charge from the slice's own vdd over the counted bits times vdd, per bit
retime_margin_ps  smallest time from a mux output transition to its retiming clock edge
retime_hold_ps    smallest time from a retiming clock edge to the next mux output transition
sim_bits          bits simulated, preamble and pipeline latency included
================  ==========================================================================================

The words d[7:0] are read at each rising edge of clk200. The received stream is aligned with the PRBS7 sent over a window of lags narrower than one period, and the run fails when no lag or more than one lag fits.

Bring-up
--------

The lane was closed first with every block as a behavioural stand-in. Blocks were then swapped for their transistor files one at a time as they appeared in cir/, with a lane run at tt (1.2 V, 27 C) after each swap. All figures come from the schematic.

Runs 1 to 7 used 254 counted bits (326 simulated) and runs 8 to 14 used 64 counted bits (124 simulated). The bench was corrected during bring-up (doc/failures/lane.rst). Runs 3 and 6 were repeated after the first two corrections and the table gives the repeated figures, so runs 1 and 2 and runs 3 to 5 come from earlier revisions of the bench than the rest.

===  =====================================  ======  ======  =========  ============  ==============
Run  Blocks in transistors                  Bits    Errors  Eye (mV)   Model (mV)    Agreement (%)
===  =====================================  ======  ======  =========  ============  ==============
1    none                                   254     0       104.8      119.9         14.5
2    rx_pad                                 254     0       104.8      120.0         14.5
3    + rx_term                              254     0       104.7      124.6         18.9
4    + rx_bias                              254     0       104.7      124.6         18.9
5    + rx_ctle                              254     0       222.9      256.5         15.1
6    + rx_clkbuf                            254     0       244.8      259.3         5.9
7    + rx_instage                           254     0       222.4      244.5         9.9
8    + rx_sr                                64      0       253.1      267.9         5.9
9    + rx_mux                               64      0       253.1      267.9         5.8
10   + rx_dff                               64      0       253.1      267.9         5.9
11   + rx_div4                              64      0       253.3      268.1         5.8
12   + rx_demux4                            64      0       253.2      268.1         5.9
13   + rx_sa (stand-in rx_dac)              --      --      --         --            --
14   + rx_sa and rx_dac                     64      0       256.6      269.3         5.0
15   all, full length                       254     0       233.7      256.3         9.7
===  =====================================  ======  ======  =========  ============  ==============

Runs 8 to 12 used the later revisions of rx_instage and rx_clkbuf, which explains the step in eye height from run 7. Run 13 stopped in the DAC table, because the stand-in DAC injects a current scaled for the stand-in slicer's 1 kΩ integrating nodes, and its end codes trip outside the rough ramp of the transistor slicer. The slicer and its DAC were therefore swapped together in run 14, which is the first lane with every block in transistors (4.87 pJ per bit, 124 bits simulated, 192 s of CPU for the transistor lane alone).

Run 15 took the DAC table through model/trip.py. The eye at the slicer input is in doc/lane_eye_tt.png, which benches/rx_bench.py wrote as lane_eye_tt.png in its work folder during that run, with the branch thresholds drawn at the sampling instant (the even and odd codes are equal, so their lines coincide).

Lane at tt with every block in transistors
------------------------------------------

All figures are from the schematic at tt (1.2 V, 27 C), sender common mode 0.6 V, run 15.

=======================  ==============  =================================================
Figure                   Value           Note
=======================  ==============  =================================================
bits compared            254             314 simulated, preamble of 32
errors                   0
eye_mv                   233.7           smallest of four, branch 0 of the even phase
eye_model_mv             256.3           link budget on the same bits
agreement_pct            9.7
energy_pj                4.92            per bit, clock buffers included
retime_margin_ps         318
retime_hold_ps           904
sample_ps                391             sampling phase within the UI
main cursor, h1          159.5, 23.7 mV  link budget
log10_ber                -13.6           estimate at 0.25 UI, 1.0 mV and 0.02 UI rms assumed
codes e0, e1, o0, o1     -9, 9, -9, 9    from the link budget and the DAC table
slicer offset            -0.39 mV        code 0 trip point
fine and coarse step     2.33, 5.24 mV   mean over codes -64 to 63
clock buffer delay       80 ps           ck0 to cks0
=======================  ==============  =================================================

The transistor lane took 592 s of CPU for 314 simulated bits, about 1.9 s a bit, and the block runs before it 525 s (of which the DAC table 371 s), so the bench ``lane`` takes 19 to 21 CPU minutes and the bench ``model`` 9 to 11 (the range spans run 15 and the sign-off runs). Both exceed the 7 and 3 minutes planned, and the lane costs about twice the one CPU second a bit that was expected. The DAC cells carry 146 devices each, and the table simulates 36 slicers with their DACs for 24 clocks each.

The four slicers kick the CTLE outputs at every sampling edge. Their common mode falls by about 110 mV and the differential signal by about 28% within 40 ps of the clock crossing, and both recover within 100 ps. The eye is read at the clock crossing, ahead of the kick, as the model assumes.

Sign-off run
------------

The integration was proven by ``signoff sim signoff/rx.toml lane --corner tt`` from the project root, with every block taken from cir/ as a cell and the kit loaded by the sign-off header. It returned the figures of run 15 exactly. The figures are from the schematic.

=====================  =====================================================
Figure                 Value
=====================  =====================================================
bits compared          254 (314 simulated)
errors                 0
eye_mv                 233.7
energy_pj              4.92
agreement_pct          9.7
CPU                    1,283 s for the bench, 640 s of it the transistor lane
=====================  =====================================================

Rows prbs_errors_tt, prbs_bits_tt, energy_per_bit and model_agreement were met at tt in that run. The rows that hold every corner (prbs_errors, prbs_bits, model_agreement) and the slow-corner eye row were printed at tt only, because ss and ff were not run.

``signoff sim signoff/rx.toml model --corner tt`` gave the same block figures and codes in 668 s of CPU, met channel_loss (14.0 dB) and printed log10_ber at -13.6 (an estimate, with the noise and jitter above). It prints no train_us or trained, because the logic does not run on the model yet, so the training rows stayed unmeasured.

Slow and fast corners
---------------------

The same bench was run once at each of the other two corners by ``signoff sim signoff/rx.toml lane --corner ss`` and ``--corner ff``, with the codes that its own link budget chose at that corner. The figures are from the schematic, sender common mode 0.6 V.

======================  ======================  ======================
Figure                  ss (1.14 V, 100 C)      ff (1.26 V, 0 C)
======================  ======================  ======================
bits compared           254 (314 simulated)     254 (314 simulated)
errors                  0                       0
eye_mv                  207.3                   215.8
eye_model_mv            231.1                   233.7
agreement_pct           11.5                    8.3
energy_pj               4.38                    6.03
retime_margin_ps        193                     397
codes e0, e1, o0, o1    -10, 10, -10, 10        -6, 7, -6, 7
log10_ber (estimate)    -11.6                   -9.6
CPU of the bench        1,193 s                 1,172 s
======================  ======================  ======================

The estimated bit error rate at 0.25 UI from the centre misses the stretch target of 1e-12 at ss and ff with 1.0 mV of noise and 0.02 UI of jitter. The eye rows hold at both corners.
