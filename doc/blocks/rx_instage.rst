rx_instage
==========

rx_instage is the dual input stage between the termination and the CTLE (Lim, Lee and Kwon, LVDS I/O Cells with Rail-to-Rail Input Receiver, section 2). An NMOS pair folded through PMOS cascodes carries the upper input common modes and a PMOS pair summed through NMOS common-gate devices carries the lower ones. Neither pair's drain sits at an output. Both paths deliver their currents into rppd loads with a small cross-coupled NMOS pair, and an output common-mode loop holds the outputs near 0.63 vdd for the CTLE input pair.

::

    vdd -- fold source 850 uA --+-- fold_n -- PMOS cascode (pcas) --+
                                |                                   |
    inp --------------- NMOS pair drain                             +-- outn -- 945 ohm -- cmx
                        (400 uA tail a side, 607 ohm across)        |
    vdd -- PMOS tail 350 uA -- sp1 -+- PMOS pair (inp) ---+          |
                                    +- steering PMOS (vsw) +- sum_n -- NMOS common gate (ncas)
                                                          |
                                                     sink 750 uA

The figure shows one side. outn also carries one latch device and one common-mode sink. It is fed by the NMOS and PMOS devices whose gates are on inp, so outp rises with inp.

Bias
----

ib takes the current of rx_bias into a diode-connected NMOS (5 µm / 0.25 µm). rx_bias is a constant-gm reference, so this current is 49 µA at tt but 36.5 µA at ss 0 °C and 75.4 µA at ff 100 °C, and every current in the stage follows it. Every NMOS current source is a multiple of that unit at the same density. An NMOS copy feeds a PMOS diode, which is the unit of every PMOS current source. The cascode gates come from narrow diodes at 50 µA, which put the fold nodes about 0.2 V below vdd and the summing nodes near 0.25 V.

Input pairs
-----------

The NMOS pair is 30 µm / 0.25 µm with 400 µA tails on each source and 607 Ω of rppd between the sources. The PMOS pair is 60 µm / 0.13 µm with 350 µA tails and 347 Ω. Each pair's bodies are tied to its sources. The lengths come from the device sweep below. At 0.25 µm the NMOS needs the least gate voltage of any length whose fT stays above 7.5 GHz at every corner, and 0.13 µm is the only PMOS length that keeps its fT above 5 GHz. At bias the NMOS pair runs at gm/Id of 9 to 12.5 and the PMOS pair at 12 to 13.5, in moderate inversion.

With both pairs on, the degenerated pairs add up to about twice the gain of one. To avoid that, a PMOS of the pair's size on each PMOS source, gated by vsw, steers the PMOS tails into the summing nodes once the NMOS pair conducts. vsw is made by a replica of one NMOS finger standing on a replica tail unit and fed with about 1.5 µA, so it sits where the NMOS pair carries 3% of its tail current, and it moves with the NMOS threshold over the corners. Because the steered current still reaches the summing nodes, the common-gate currents do not change with the input common mode.

Loads, latch and output common mode
-----------------------------------

Each output has a 945 Ω rppd to the centre tap cmx. The latch is 0.8 µm / 0.5 µm on a 50 µA tail. Its gm times the load resistor is 0.09 to 0.14, so its loop gain stays far below one. A five-transistor amplifier compares cmx with vref, a 0.63 vdd rppd divider, and drives NMOS sinks at the outputs. The sinks are cascoded by ncas so that their output resistance does not change the gain as their current moves from 0.05 to 0.6 mA over the input common mode and the corners. A 1 pF cap_cmim on the amplifier output sets the dominant pole of the loop.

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

benches/instage_devices.sp biases one 10 µm device at a fixed density (NMOS 10 µA/µm, PMOS 5 µA/µm, the stage's own densities), with 0.4 V across it and its body on its source, and reads the model's threshold and the frequency where the current gain falls to one. Each cell gives Vth / fT.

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
0.2      1.53    1.35    1.67    1.51       1.80        2.50 / 1.63
0.3      1.50    1.27    1.90    1.22       1.98        2.50 / 1.61
0.4      1.61    1.27    1.97    1.23       1.94        2.54 / 1.63
0.5      1.50    1.24    1.74    1.22       1.80        2.59 / 1.68
0.6      1.44    1.22    1.68    1.19       1.72        2.61 / 1.70
0.7      1.46    1.23    1.70    1.22       1.71        2.62 / 1.71
0.8      1.49    1.25    1.73    1.26       1.72        2.63 / 1.72
0.9      1.52    1.27    1.75    1.29       1.73        2.64 / 1.73
1.0      1.53    1.29    1.76    1.31       1.73        2.64 / 1.74
=======  ======  ======  ======  =========  ==========  ==========================

The largest ratio over the input common mode at one corner, read in 50 mV steps, is 1.29 (ss 0 °C). The stage has no dead band at ss 0 °C, the corner where short-channel thresholds would leave neither pair conducting well at 0.6 V.

Both sweeps run at the five corners with ``make instage-sweeps``, which calls tools/bench.sh for each deck at tt, ss, ff and the crossed corners ss 1.14 V 0 °C and ff 1.26 V 100 °C. The tables are printed in build/bench/<deck>-<process>-<vdd>V-<temp>C/run.log, and the largest to smallest transconductance ratio is printed as gm_ratio.

Figures
-------

Every figure is from the schematic. The benches drive each input through 50 Ω and load the outputs with the real rx_ctle, as retuned with its two-section degeneration, plus 10 fF of route a side. ib comes from an rx_bias instance on a supply of its own, whose ib_ctle output feeds that rx_ctle and whose ib_dac output feeds one diode (4 × 1 µm / 1 µm) in place of the four rx_dac. The load of ib_dac does not reach the stage: with four idle rx_dac on it, instage_ac.sp gave the same figures to every digit at tt, in 17 times the CPU time. instage_ac.sp also drives a second copy, with a second rx_bias, into the load the budget was set for (one sg13_lv_nmos gate of 20 µm / 0.13 µm and 10 fF a side), reported as "equivalent load". Supply current is what the block draws from vdd, the bias current excluded. Ranges are over input common modes of 0.2 to 1.0 V in steps of 0.1 V (compression in steps of 0.2 V). The corners are tt 1.2 V 27 °C, ss 1.14 V 100 °C, ff 1.26 V 0 °C, and the crossed ss 1.14 V 0 °C (ss0) and ff 1.26 V 100 °C (ff100). The runs with the passives crossed against the devices are in Crossed corners.

============================================  ===============  ==============  ==============  ==============  ==============  =================
Figure                                        tt               ss              ff              ss0             ff100           Bench
============================================  ===============  ==============  ==============  ==============  ==============  =================
DC gain into rx_ctle (limit 0 to 4 dB)        1.14 to 2.72 dB  -0.44 to 1.30   1.32 to 3.50    0.62 to 2.47    0.16 to 1.78    instage_ac.sp
largest to smallest gain (limit 2:1)          1.20             1.22            1.29            1.24            1.21            instage_ac.sp
-3 dB bandwidth into rx_ctle (limit 1.5 GHz)  0.81 to 0.91     0.75 to 0.88    0.89 to 0.99    0.73 to 0.81    0.91 to 1.08    instage_ac.sp
DC gain, equivalent load                      1.49 to 3.12 dB  -0.14 to 1.67   1.67 to 3.89    0.99 to 2.89    0.44 to 2.13    instage_ac.sp
-3 dB bandwidth, equivalent load              1.56 to 1.80     1.49 to 1.85    1.68 to 1.88    1.54 to 1.74    1.59 to 2.00    instage_ac.sp
input capacitance a side at 1 GHz (< 250 fF)  91 to 102 fF     88 to 98 fF     93 to 108 fF    88 to 97 fF     94 to 110 fF    instage_ac.sp
output common mode (limit 0.70 to 0.85 V)     0.750 to 0.774   0.714 to 0.741  0.780 to 0.810  0.718 to 0.740  0.766 to 0.806  instage_ac.sp
supply current (budget 3.0 mA at tt)          2.49 to 2.65 mA  2.37 to 2.60    2.99 to 3.15    1.61 to 1.74    4.15 to 4.40    instage_ac.sp
compression at ±250 mV in (limit 1 dB)        0.47 to 1.15 dB  0.36 to 0.86    0.07 to 1.40    0.77 to 2.00    0.41 to 0.85    instage_dc.sp
compression, worst input common mode          1.15 at 0.4 V    0.86 at 0.6 V   1.40 at 0.4 V   2.00 at 0.2 V   0.85 at 0.4 V   instage_dc.sp
latch gm times load resistor                  0.12             0.09            0.15            0.10            0.13            instage_op.sp
switching points, rising / falling ramp       ±0.20 to ±0.22   ±0.20 to ±0.24  ±0.19 to ±0.21                                  instage_hyst.sp
PRBS7 ±30 mV in, worst sampled output         33.6 to 39.2 mV  28.7 to 32.0    34.9 to 42.4                                    instage_tran.sp
PRBS7 ±350 mV in, worst sampled output        346 to 377 mV    291 to 318      383 to 410                                      instage_tran.sp
PRBS7, wrongly sampled bits (127 a run)       0                0               0                                               instage_tran.sp
output common mode settling to 10 mV          13.9 / 10.1 ns   16.3 / 8.8      13.8 / 10.0                                     instage_cmstep.sp
============================================  ===============  ==============  ==============  ==============  ==============  =================

Compression is the large-signal gain across ±250 mV of DC differential input against the small-signal gain at zero. instage_hyst.sp ramps the differential input from -100 to +100 mV and back at 1 mV/ns and reads the input at each output zero crossing. The two crossings sit symmetrically at ±0.19 to ±0.24 mV, which is the stage delay times the ramp rate, so no hysteresis is seen. instage_tran.sp sends eight preamble bits and one PRBS7 period at 1.6 Gb/s (50 ps from 20 to 80%) at 0.2, 0.6 and 1.0 V common mode, samples every counted bit at eight phases over one unit interval, and reports the best phase's smallest output of the right sign. instage_op.sp prints the operating point, the branch currents and gm/Id of both pairs at 0.2, 0.6 and 1.0 V. instage_cmstep.sp steps the input common mode from 0.2 to 1.0 V and back in 1 ns and reads the time until the output common mode stays within 10 mV of its final value (up / down). The loop settles without ringing. During such a step the outputs swing transiently between 0.2 and 1.08 V.

Bias from rx_bias
-----------------

The figures above were first taken with an ideal 50 µA into ib. With rx_bias in its place the stage runs at 0.73 times that current at ss 0 °C and at 1.5 times at ff 100 °C, and the figures moved as follows. At tt, ss and ff they moved by at most 0.23 dB of gain and 0.19 mA of supply current.

============================================  =====================  =====================
Figure                                        ideal 50 µA            rx_bias
============================================  =====================  =====================
supply current, ss 0 °C                       2.11 to 2.29 mA        1.61 to 1.74 mA
supply current, ff 100 °C                     3.02 to 3.16 mA        4.15 to 4.40 mA
DC gain into rx_ctle, ss 0 °C                 1.03 to 2.88 dB        0.62 to 2.47 dB
DC gain into rx_ctle, ff 100 °C               0.77 to 1.95 dB        0.16 to 1.78 dB
compression at ±250 mV, ss 0 °C               1.46 dB at 0.2 V       2.00 dB at 0.2 V
largest to smallest gm, all corners           1.26 (ss 0 °C)         1.29 (ss 0 °C)
============================================  =====================  =====================

At ff 100 °C and 0.2 V in, where the gain is least (0.16 dB), each PMOS cascode carries 1.19 mA with only 0.27 V across it (instage_op.sp). At ss 0 °C the lower current lowers every transconductance and lets the summing path run out of range sooner at +250 mV.

Not met
-------

- Bandwidth into the real rx_ctle is 0.73 to 1.08 GHz against 1.5 GHz. The CTLE input pair (100 µm / 0.2 µm) presents about 190 fF a side at 1 GHz, where the budget assumed about 23 fF. Into the equivalent load the stage reaches 1.49 to 2.00 GHz, and 1.5 GHz is missed there only at ss at 1.0 V in. Reaching 1.5 GHz into the present CTLE would need about twice the transconductance, so about twice the current.
- Gain is below 0 dB at ss from 0.2 to 0.4 V in (lowest -0.44 dB at 0.3 V), where the PMOS pair is partly steered and the NMOS pair not yet on.
- Compression at ±250 mV exceeds 1 dB near 0.4 V at tt (1.15 dB) and ff (1.40 dB), where both pairs run at part of their tail current, just at 0.6 V at tt (1.01 dB), and at ss 0 °C (2.00 dB at 0.2 V, 1.1 to 1.2 dB from 0.6 V up).
- The supply current reaches 4.40 mA at ff 100 °C, because the current of rx_bias rises with temperature. The 3.0 mA budget is stated at tt, where the stage draws 2.65 mA at most.
- The output common mode is set by a vdd divider, not by a replica of the CTLE input.
- With the passives crossed against the devices, the gain at ss devices with bcs passives and 100 °C is -1.48 to 0.33 dB, and the compression at ff devices with wcs passives and 0 °C reaches 1.50 dB. Crossed corners gives these runs.
