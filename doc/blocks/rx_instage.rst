rx_instage
==========

rx_instage is the dual input stage between the termination and the CTLE (Lim, Lee and Kwon, LVDS I/O Cells with Rail-to-Rail Input Receiver, section 2). An NMOS pair folded through PMOS cascodes carries the upper input common modes and a PMOS pair summed through NMOS common-gate devices carries the lower ones. Neither pair's drain sits at an output. Both paths deliver their currents into rppd loads with a cross-coupled NMOS pair whose loop gain stays near 0.2, and an output common-mode loop holds the outputs near 0.63 vdd for the CTLE input pair.

::

    vdd -- fold source 850 uA --+-- fold_n -- PMOS cascode (pcas) --+
                                |                                   |
    inp --------------- NMOS pair drain                             +-- outn -- 780 ohm -- cmx
                        (400 uA tail a side, 607 ohm across)        |
    vdd -- PMOS tail 350 uA -- sp1 -+- PMOS pair (inp) ---+          |
                                    +- steering PMOS (vsw) +- sum_n -- NMOS common gate (ncas)
                                                          |
                                                     sink 750 uA

The figure shows one side. outn also carries one latch device and one common-mode sink. It is fed by the NMOS and PMOS devices whose gates are on inp, so outp rises with inp.

Bias
----

ib takes the current of rx_bias into a diode-connected NMOS (5 µm / 0.25 µm). rx_bias is a constant-gm reference, so this current is 49 µA at tt but 36.5 µA at ss 0 °C and 75.4 µA at ff 100 °C, and every current in the stage follows it. Every NMOS current source is a multiple of that unit at the same density. An NMOS copy feeds a PMOS diode, which is the unit of every PMOS current source. The cascode gates come from narrow diodes at 50 µA, which put the fold nodes 0.13 to 0.26 V below vdd and the summing nodes 0.15 to 0.36 V above vss over the corners. The PMOS cascodes are 40 µm / 0.13 µm in eight fingers. At 0.2 V in they carry the whole fold current, 1.2 mA at ff 100 °C, and their width keeps them saturated at every corner but ff 100 °C, where they have 0.24 to 0.27 V across against the model's 0.28 to 0.33 V of saturation voltage.

Input pairs
-----------

The NMOS pair is 30 µm / 0.25 µm with 400 µA tails on each source and 607 Ω of rppd between the sources. The PMOS pair is 60 µm / 0.13 µm with 350 µA tails and 347 Ω. Each pair's bodies are tied to its sources, so the NMOS pair is drawn in the kit's isolbox. The lengths come from the device sweep below. At 0.25 µm the NMOS needs the least gate voltage of any length whose fT stays above 7.5 GHz at every corner, and 0.13 µm is the only PMOS length that keeps its fT above 5 GHz. At bias the NMOS pair runs at gm/Id of 9 to 12.5 and the PMOS pair at 12 to 13.5, in moderate inversion.

With both pairs on, the degenerated pairs add up to about twice the gain of one. To avoid that, a PMOS of the pair's size on each PMOS source, gated by vsw, steers the PMOS tails into the summing nodes once the NMOS pair conducts. vsw is made by a replica of one NMOS finger standing on a replica tail unit and fed with about 2.2 µA, so it sits where the NMOS pair carries 4.5% of its tail current, and it moves with the NMOS threshold over the corners. The replica's body is on vss, because the kit's LVS takes an NMOS body from the substrate. Its source sits 4 to 7 mV above vss. Because the steered current still reaches the summing nodes, the common-gate currents do not change with the input common mode.

Loads, latch and output common mode
-----------------------------------

Each output has a 780 Ω rppd (2.75 µm long) to the centre tap cmx. The latch is 4 µm / 0.5 µm on one tail unit of 50 µA. Its loop gain is the gm of one latch device times the half-circuit output resistance without the latch's negative conductance. It is 0.15 to 0.21 at every locked corner at 0 and 100 °C and every input common mode, which adds 1.4 to 2.0 dB and stays far enough below one that the stage has no hysteresis. The wide latch devices need little gate voltage, so the tail stays at least 73 mV above its saturation voltage. A five-transistor amplifier compares cmx with vref, a 0.63 vdd rppd divider, and drives NMOS sinks at the outputs. The sinks are cascoded by ncas so that their output resistance does not change the gain as their current moves from 0.04 to 0.7 mA over the input common mode and the corners. A 1 pF cap_cmim on the amplifier output sets the dominant pole of the loop.

vref stands in for a replica of what the CTLE input needs. It keeps the output common mode inside 0.70 to 0.85 V at every corner and input common mode below, but it does not follow the CTLE.

Ports
-----

====  =========  ===========================================================
Port  Direction  Function
====  =========  ===========================================================
inp   in         from the termination, common mode 0.2 to 1.0 V
inn   in         from the termination
outp  out        to the CTLE, in phase with inp, common mode 0.70 to 0.85 V
outn  out        to the CTLE
ib    in         about 50 µA sourced by rx_bias into a diode-connected NMOS
vdd   supply     1.2 V
vss   supply     ground
====  =========  ===========================================================

Device sweep
------------

benches/instage_devices.sp biases one 10 µm device at a fixed density (NMOS 10 µA/µm, PMOS 5 µA/µm, the stage's own densities), with 0.4 V across it and its body on its source, and reads the model's threshold and the frequency where the current gain falls to one. Each cell gives Vth / fT. The sweep characterises single devices and was not rerun after the repair of the gain, which changed no input device.

NMOS:

=========  ===============  ===============  ===============  ===============  ===============
L (µm)     tt 1.2 V 27 C    ss 1.14 V 100 C  ff 1.26 V 0 C    ss 1.14 V 0 C    ff 1.26 V 100 C
=========  ===============  ===============  ===============  ===============  ===============
0.13       0.418 / 15.4     0.434 / 14.9     0.377 / 15.4     0.475 / 16.4     0.333 / 14.0
0.18       0.361 / 12.3     0.370 / 11.2     0.324 / 12.5     0.423 / 13.0     0.269 / 10.8
0.25       0.315 / 9.1      0.317 / 8.0      0.281 / 9.5      0.378 / 9.7      0.219 / 7.8
0.35       0.281 / 6.4      0.279 / 5.4      0.250 / 6.7      0.344 / 6.8      0.184 / 5.3
0.5        0.254 / 4.1      0.249 / 3.5      0.227 / 4.4      0.317 / 4.4      0.158 / 3.4
0.75       0.232 / 2.4      0.223 / 2.0      0.208 / 2.6      0.294 / 2.6      0.137 / 1.9
1.0        0.220 / 1.6      0.208 / 1.3      0.198 / 1.7      0.280 / 1.8      0.126 / 1.3
=========  ===============  ===============  ===============  ===============  ===============

The NMOS gate voltage at 10 µA/µm is lowest between 0.25 and 0.5 µm (0.48 to 0.50 V at ss 0 °C, against 0.58 V at 0.13 µm), because the threshold falls with length faster than the overdrive rises.

PMOS:

=========  ===============  ===============  ===============  ===============  ===============
L (µm)     tt 1.2 V 27 C    ss 1.14 V 100 C  ff 1.26 V 0 C    ss 1.14 V 0 C    ff 1.26 V 100 C
=========  ===============  ===============  ===============  ===============  ===============
0.13       0.419 / 8.4      0.438 / 7.8      0.375 / 8.5      0.502 / 8.9      0.307 / 7.6
0.18       0.398 / 5.3      0.404 / 4.9      0.364 / 5.4      0.464 / 5.5      0.301 / 4.8
0.25       0.384 / 3.4      0.386 / 3.1      0.352 / 3.5      0.444 / 3.6      0.292 / 3.1
0.35       0.374 / 2.2      0.375 / 2.0      0.341 / 2.3      0.432 / 2.3      0.283 / 2.0
0.5        0.365 / 1.4      0.367 / 1.2      0.333 / 1.4      0.423 / 1.4      0.276 / 1.2
0.75       0.359 / 0.8      0.361 / 0.7      0.325 / 0.8      0.417 / 0.8      0.269 / 0.7
1.0        0.355 / 0.5      0.358 / 0.4      0.321 / 0.5      0.414 / 0.5      0.266 / 0.4
=========  ===============  ===============  ===============  ===============  ===============

Vth in V, fT in GHz. The PMOS threshold hardly falls with length, so its gate voltage rises with length and only 0.13 µm is worth using.

Transconductance against input common mode
------------------------------------------

benches/instage_gm.sp holds both outputs at 0.63 vdd and reads the differential output current of the whole stage per volt of differential input (mS). The supply current with the outputs held is in the last column.

=======  ======  ======  ======  =========  ==========  ==========================
cm (V)   tt      ss      ff      ss 0 °C    ff 100 °C   supply, tt / ss 0 °C (mA)
=======  ======  ======  ======  =========  ==========  ==========================
0.2      1.60    1.44    1.75    1.53       1.94        2.46 / 1.58
0.3      1.62    1.42    2.02    1.30       2.14        2.46 / 1.56
0.4      1.73    1.43    2.07    1.34       2.08        2.50 / 1.58
0.5      1.53    1.33    1.75    1.24       1.87        2.54 / 1.62
0.6      1.44    1.26    1.68    1.16       1.76        2.56 / 1.65
0.7      1.46    1.26    1.70    1.19       1.74        2.57 / 1.66
0.8      1.49    1.28    1.72    1.22       1.75        2.58 / 1.67
0.9      1.51    1.30    1.74    1.25       1.75        2.59 / 1.68
1.0      1.53    1.31    1.76    1.27       1.75        2.60 / 1.69
=======  ======  ======  ======  =========  ==========  ==========================

The largest ratio over the input common mode at one corner, read in 50 mV steps, is 1.32 (ss 0 °C). The stage has no dead band at ss 0 °C, the corner where short-channel thresholds would leave neither pair conducting well at 0.6 V.

Both sweeps run at the five corners with ``make instage-sweeps``, which calls tools/bench.sh for each deck at tt, ss, ff and the crossed corners ss 1.14 V 0 °C and ff 1.26 V 100 °C. The tables are printed in build/bench/<deck>-<process>-<vdd>V-<temp>C/run.log, and the largest to smallest transconductance ratio is printed as gm_ratio. The table above comes from instage_gm.sp alone, rerun with tools/bench.sh at the five corners on the repaired stage.

Gain over the input common mode
-------------------------------

benches/instage_grid.sp sweeps the sender common mode from 0.2 to 1.0 V in 25 mV steps in one ngspice run, in the circuit of the figures below, and reads the differential gain at 1 kHz from the 50 Ω source terminals to the stage outputs. It prints the least and greatest gain with the common mode where each occurs, the largest latch loop gain and the least margin of the latch tail above its saturation voltage. Each row is one run of

::

    tools/bench.sh benches/instage_grid.sp PROCESS VDD TEMP PASSIVE

and ``make instage-grid`` runs the six rows at the locked corners in turn. Every figure is from the schematic. The two rows with crossed passives are not locked corners.

===========================  ========================  ========================  =================  ====================
Corner                       least gain                greatest gain             largest loop gain  least tail margin
===========================  ========================  ========================  =================  ====================
tt, typ, 1.2 V, 0 °C         1.04 dB at 0.275 V        2.56 dB at 0.4 V          0.19               168 mV
tt, typ, 1.2 V, 100 °C       0.81 dB at 0.2 V          2.06 dB at 0.375 V        0.18               111 mV
ss, wcs, 1.14 V, 0 °C        0.33 dB at 0.575 V        2.02 dB at 0.2 V          0.17               122 mV
ss, wcs, 1.14 V, 100 °C      0.51 dB at 0.25 V         1.15 dB at 1.0 V          0.16               73 mV
ff, bcs, 1.26 V, 0 °C        1.64 dB at 0.225 V        3.71 dB at 0.375 V        0.21               212 mV
ff, bcs, 1.26 V, 100 °C      1.53 dB at 0.2 V          2.90 dB at 0.35 V         0.18               139 mV
ss, bcs, 1.14 V, 100 °C      -0.28 dB at 0.25 V        0.71 dB at 1.0 V          0.15               35 mV
ff, wcs, 1.26 V, 0 °C        1.94 dB at 0.2 V          4.01 dB at 0.35 V         0.21               232 mV
===========================  ========================  ========================  =================  ====================

Before the repair the same grid gave a least gain of -0.54 dB at ss 100 °C (0.275 V), -0.45 dB at tt 100 °C and 0.15 dB at ff 100 °C (both at 0.2 V), and latch loop gains of 0.08 to 0.11 with the tail in triode at ss 0 °C and at 100 °C. Each run takes about 15 CPU seconds.

The sign-off bench benches/instage.sp is the same circuit at one common mode and prints gain_db, the gain at 1 kHz. signoff sets the common mode to 0.2, 0.6 and 1.0 V and the temperature to 0 and 100 °C at each corner. The deck includes rx_bias and rx_ctle itself, because rx_instage is the only cell of its configuration. ``signoff sim`` of this bench on the schematic, with a configuration of kind analog that lists rx_instage without a layout, gave 0.81 to 2.17 dB at tt, 0.33 to 2.02 dB at ss and 1.53 to 2.76 dB at ff.

Figures
-------

Every figure is from the schematic. The benches drive each input through 50 Ω and load the outputs with the real rx_ctle, as retuned with its two-section degeneration, plus 10 fF of route a side. ib comes from an rx_bias instance on a supply of its own, whose ib_ctle output feeds that rx_ctle and whose ib_dac output feeds one diode (4 × 1 µm / 1 µm) in place of the four rx_dac. The load of ib_dac does not reach the stage: with four idle rx_dac on it, instage_ac.sp gave the same figures to every digit at tt, in 17 times the CPU time. instage_ac.sp also drives a second copy, with a second rx_bias, into the load the budget was set for (one sg13_lv_nmos gate of 20 µm / 0.13 µm and 10 fF a side), reported as "equivalent load". Supply current is what the block draws from vdd, the bias current excluded. Ranges are over input common modes of 0.2 to 1.0 V in steps of 0.1 V (compression in steps of 0.2 V). The corners are tt 1.2 V 27 °C, ss 1.14 V 100 °C, ff 1.26 V 0 °C, and the crossed ss 1.14 V 0 °C (ss0) and ff 1.26 V 100 °C (ff100). The runs with the passives crossed against the devices are in Crossed corners.

============================================  ===============  ==============  ==============  ==============  ==============  =================
Figure                                        tt               ss              ff              ss0             ff100           Bench
============================================  ===============  ==============  ==============  ==============  ==============  =================
DC gain into rx_ctle (limit 0 to 4 dB)        1.48 to 2.60 dB  0.54 to 1.15    1.64 to 3.61    0.33 to 2.03    1.53 to 2.83    instage_ac.sp
largest to smallest gain (limit 2:1)          1.14             1.07            1.25            1.22            1.16            instage_ac.sp
-3 dB bandwidth into rx_ctle (limit 1.5 GHz)  0.79 to 0.85     0.73 to 0.80    0.86 to 0.93    0.73 to 0.78    0.87 to 0.96    instage_ac.sp
DC gain, equivalent load                      1.84 to 2.95 dB  0.88 to 1.51    1.99 to 3.98    0.70 to 2.37    1.83 to 3.16    instage_ac.sp
-3 dB bandwidth, equivalent load              1.43 to 1.54     1.36 to 1.49    1.50 to 1.60    1.38 to 1.47    1.47 to 1.63    instage_ac.sp
input capacitance a side at 1 GHz (< 250 fF)  90 to 103 fF     88 to 99 fF     92 to 107 fF    87 to 97 fF     93 to 110 fF    instage_ac.sp
output common mode (limit 0.70 to 0.85 V)     0.748 to 0.771   0.708 to 0.740  0.778 to 0.806  0.715 to 0.735  0.760 to 0.805  instage_ac.sp
supply current (budget 3.0 mA at tt)          2.46 to 2.60 mA  2.38 to 2.57    2.95 to 3.09    1.56 to 1.69    4.16 to 4.36    instage_ac.sp
compression at ±250 mV in (limit 1 dB)        0.90 to 1.65 dB  0.68 to 1.07    0.63 to 1.93    1.32 to 2.38    0.85 to 1.26    instage_dc.sp
compression, worst input common mode          1.65 at 0.4 V    1.07 at 0.4 V   1.93 at 0.4 V   2.38 at 0.2 V   1.26 at 0.4 V   instage_dc.sp
latch loop gain (limit below 0.5)             0.17 to 0.19     0.15 to 0.16    0.19 to 0.21    0.16 to 0.17    0.16 to 0.18    instage_op.sp
latch tail above its saturation voltage       156 to 176 mV    73 to 100       212 to 236      122 to 139      139 to 177      instage_op.sp
switching points, rising / falling ramp (mV)  ±0.21 to ±0.23   ±0.22 to ±0.25  ±0.20 to ±0.22  ±0.23 to ±0.25  ±0.19 to ±0.21  instage_hyst.sp
PRBS7 ±30 mV in, worst sampled output         33.6 to 35.9 mV  29.0 to 30.6    36.0 to 39.3                                    instage_tran.sp
PRBS7 ±350 mV in, worst sampled output        328 to 356 mV    296 to 319      354 to 381                                      instage_tran.sp
PRBS7, wrongly sampled bits (127 a run)       0                0               0                                               instage_tran.sp
output common mode settling to 10 mV          21.9 / 14.7 ns   24.3 / 13.0     19.1 / 14.2                                     instage_cmstep.sp
============================================  ===============  ==============  ==============  ==============  ==============  =================

Every row was rerun on the repaired stage with tools/bench.sh, at the corners shown. Compression is the large-signal gain across ±250 mV of DC differential input against the small-signal gain at zero. The latch loop gain is defined under Loads, latch and output common mode, and instage_op.sp reads it at 0.2, 0.6 and 1.0 V with the operating point, the branch currents and gm/Id of both pairs. instage_hyst.sp ramps the differential input from -100 to +100 mV and back at 1 mV/ns and reads the input at each output zero crossing. The two crossings sit symmetrically at ±0.19 to ±0.25 mV, which is the stage delay times the ramp rate, so no hysteresis is seen at any of the five corners. instage_tran.sp sends eight preamble bits and one PRBS7 period at 1.6 Gb/s (50 ps from 20 to 80%) at 0.2, 0.6 and 1.0 V common mode, samples every counted bit at eight phases over one unit interval, and reports the best phase's smallest output of the right sign. instage_cmstep.sp steps the input common mode from 0.2 to 1.0 V and back in 1 ns and reads the time until the output common mode stays within 10 mV of its final value (up / down). During such a step the outputs swing transiently between 0.19 and 1.10 V.

Bias from rx_bias
-----------------

The stage was first sized with an ideal 50 µA into ib. With rx_bias in its place it runs at 0.73 times that current at ss 0 °C and at 1.5 times at ff 100 °C. At ff 100 °C the fold current then left the PMOS cascodes of the first sizes in triode, and at ss 0 °C the lower current lowers every transconductance and lets the summing path run out of range sooner at +250 mV. The failures page gives the figures of both biases on the first sizes.

Not met
-------

- Bandwidth into the real rx_ctle is 0.73 to 0.96 GHz against 1.5 GHz. The CTLE input pair (100 µm / 0.2 µm) presents about 190 fF a side at 1 GHz, where the budget assumed about 23 fF. Into the equivalent load the stage reaches 1.36 to 1.63 GHz and misses 1.5 GHz at tt from 0.5 V in up, at ss and ss 0 °C everywhere, at ff 100 °C from 0.6 V up and at ff at 1.0 V. The wider cascodes and latch of the gain repair took about 2 to 7% of the bandwidth into rx_ctle and 8 to 19% into the equivalent load. Reaching 1.5 GHz into the present CTLE would need about twice the transconductance, so about twice the current.
- Compression at ±250 mV exceeds 1 dB from 0.4 V up at tt (1.65 dB at most) and ff (1.93 dB), at 0.4 V at ss (1.07 dB) and ff 100 °C (1.26 dB), and at every common mode at ss 0 °C (2.38 dB at 0.2 V). The stronger latch raised the worst compression of each corner by 0.2 to 0.5 dB.
- The supply current reaches 4.36 mA at ff 100 °C, because the current of rx_bias rises with temperature. The 3.0 mA budget is stated at tt, where the stage draws 2.60 mA at most.
- The output common mode is set by a vdd divider, not by a replica of the CTLE input.
- With the passives crossed against the devices, the least gain at ss devices with bcs passives and 100 °C is -0.28 dB at 0.25 V in, and the greatest at ff devices with wcs passives and 0 °C is 4.01 dB at 0.35 V. Crossed corners gives these runs.
- The figures above come from the schematic with the estimated wire loads that it carried before the stage was drawn. On the extracted layout (page rx_instage layout) the gain row is met at 0.33 to 2.76 dB, and the bandwidth into rx_ctle falls to 0.68 to 0.88 GHz.
