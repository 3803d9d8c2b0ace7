rx_ctle
=======

rx_ctle is the continuous-time linear equalizer between the input stage and the four slicers. It is an NMOS differential pair with one tail current sink on each source, rppd loads, and an rppd resistor (Rs) in parallel with a cap_cmim capacitor (Cs) between the two sources. At low frequency Rs degenerates the pair and sets the DC gain. Above the zero at 1/(2π Rs Cs) the capacitor shorts Rs and the gain rises toward gm times the load. A cap_cmim of about 55 fF on each output, with the gates of the four slicers, places the output pole near 1.2 GHz, so the response peaks between 0.95 and 1.3 GHz instead of rising on to 2 GHz. The drains are crossed, so outp follows inp.

The tails are 20 units each of a reference device that carries about 100 µA. Half of that is the 50 µA that rx_bias sources into ib. The other half comes from an rppd of about 15.7 kΩ between vdd and ib, and it rises with the supply. The output common mode then moves by about 0.8 V per volt of vdd instead of one for one, and part of the rppd corner cancels between that resistor and the loads. This is what keeps the output common mode inside 0.75 to 0.95 V over supply, process, temperature and input common mode (see doc/failures/rx_ctle.rst).

The cm output is a half-circuit replica at 1/20 of the current: one 5 µm finger of the input pair, one tail unit and 20 times the load resistance. Its gate is driven from the midpoint of two 19.8 kΩ rppd resistors across inp and inn, so it sees the input common mode of the main pair and loads the input stage with 40 kΩ differential. It follows the output common mode within 4 mV at every corner and input common mode below. A 150 fF cap_cmim on cm holds it against kicks from the DAC cells, which is a time constant of about 1 ns with the replica load. cm is meant to drive gates only.

Ports
-----

====  =========  ==========================================================
Port  Direction  Function
====  =========  ==========================================================
inp   in         from rx_instage, common mode 0.70 to 0.85 V
inn   in         from rx_instage
outp  out        to the four slicers, in phase with inp
outn  out        to the four slicers
cm    out        replica of the output common mode, for the DAC gates
ib    in         about 50 µA sourced by rx_bias into a diode-connected NMOS
vdd   supply     1.2 V
vss   supply     ground
====  =========  ==========================================================

Devices
-------

===========================  ========================================  =============================================
Device                       Size                                      Reason
===========================  ========================================  =============================================
input pair (xmp, xmn)        100 µm / 0.2 µm, 20 fingers               vgs 0.45 to 0.51 V at 1 mA, fT over 10 GHz
tails (xtp, xtn)             10 µm / 1 µm, 2 fingers, m=20             at the edge of saturation at 0.22 V, long L
reference (xdiode)           10 µm / 1 µm, 2 fingers, m=2              ib pin at 0.38 to 0.42 V
supply reference (xrsupply)  rppd 0.5 µm / 30 µm, about 15.7 kΩ        about 50 µA that follows vdd
loads (xrdp, xrdn)           rppd 4 µm / 5.1 µm, about 340 Ω           output common mode near 0.86 V at tt
Rs (xrs)                     rppd 2 µm / 7 µm, about 930 Ω             DC gain near -4 dB
Cs (xcs)                     cap_cmim 24 µm / 24 µm, about 870 fF      zero near 200 MHz, peaking near 8.5 dB
output caps (xclp, xcln)     cap_cmim 6 µm / 6 µm, about 55 fF         peak near 1.1 GHz at tt
replica                      5 µm / 0.2 µm, one tail unit, 7 kΩ load   1/20 of a side
===========================  ========================================  =============================================

Figures
-------

Every figure is from the schematic. The benches drive each input through 200 Ω, feed ib with 50 µA, and load the outputs with four rx_sa slicers (cir/rx_sa.sp, from its own supply) and 15 fF of route a side. In ctle_ac.sp and ctle_dc.sp two slicers are held in reset and two in evaluation, as the two phases are in operation. In ctle_tran.sp they are clocked at 800 MHz, two on each phase. Supply current is what the block draws from vdd, the 50 µA of ib excluded. The DC gain, peaking and current are at an input common mode of 0.78 V, and the ranges are over 0.70, 0.78 and 0.85 V.

==================================================  ==============  ==============  ==============  ================
Figure                                              tt              ss              ff              Bench
==================================================  ==============  ==============  ==============  ================
DC gain (limit -6 to -2 dB)                         -4.13 dB        -4.42 dB        -4.01 dB        ctle_ac.sp
DC gain over input common mode                      -3.88 to -4.24  -3.73 to -4.60  -3.87 to -4.10  ctle_ac.sp
peaking at 800 MHz over DC (limit 6 to 10 dB)       8.50 dB         8.92 dB         7.70 dB         ctle_ac.sp
peaking at 800 MHz over input common mode           8.30 to 8.58    8.27 to 9.05    7.60 to 7.76    ctle_ac.sp
peak over DC                                        9.04 dB         9.10 dB         8.69 dB         ctle_ac.sp
peak frequency                                      1.15 GHz        1.00 GHz        1.32 GHz        ctle_ac.sp
-3 dB frequency above the peak                      2.62 GHz        2.37 GHz        2.89 GHz        ctle_ac.sp
output common mode at 0.70 / 0.78 / 0.85 V in       0.874 / 0.863   0.818 / 0.806   0.922 / 0.912   ctle_ac.sp
(limit 0.75 to 0.95 V)                              / 0.854 V       / 0.797 V       / 0.903 V
cm replica at 0.70 / 0.78 / 0.85 V in               0.876 / 0.865   0.817 / 0.805   0.926 / 0.915   ctle_ac.sp
                                                    / 0.856 V       / 0.797 V       / 0.906 V
supply current                                      2.04 mA         1.82 mA         2.34 mA         ctle_ac.sp
current of one input device                         0.97 mA         0.87 mA         1.11 mA         ctle_ac.sp
fT of the input pair at bias (model's fug)          12.1 GHz        10.4 GHz        13.3 GHz        ctle_ac.sp
tail drain voltage, lowest (0.70 V in)              0.225 V         0.217 V         0.251 V         ctle_ac.sp
ib pin voltage                                      0.406 V         0.424 V         0.379 V         ctle_ac.sp
input capacitance a side at 800 MHz                 174 fF          178 fF          167 fF          ctle_ac.sp
large-signal gain over small-signal gain at         +0.71 dB        +0.68 dB        +0.38 dB        ctle_dc.sp
±250 mV out, DC, worst input common mode (0.70 V)
same at 0.78 V in                                   +0.12 dB        +0.35 dB        +0.01 dB        ctle_dc.sp
PRBS7 at 1.6 Gb/s, peak differential out            ±255 mV         ±250 mV         ±251 mV         ctle_tran.sp
PRBS7, peak out against five times a 1/5 copy       -0.38 dB        -0.20 dB        -0.45 dB        ctle_tran.sp
PRBS7, largest difference from five times the copy  19.0 mV         19.0 mV         20.6 mV         ctle_tran.sp
PRBS7, output common mode with slicer kickback      0.713 to        0.690 to        0.728 to        ctle_tran.sp
                                                    0.908 V         0.844 V         0.964 V
==================================================  ==============  ==============  ==============  ================

A positive deviation in ctle_dc.sp is a gain expansion. At 0.70 V in, the low side's source falls toward 0.1 V and its tail leaves saturation, which steers a little more current than a linear pair would. ctle_tran.sp runs two copies of the block, each with its own four clocked slicers, on one PRBS7 pattern (50 ps edges from 20 to 80%), one at ±124 mV differential in and one at a fifth of that, and compares the first with five times the second. The slicers' kickback does not scale with the signal and five times that of the small copy is in the difference, so these two rows overstate the block's own nonlinearity. The kickback is mostly common mode. At each rising clock edge it pulls both outputs down by up to 150 mV, and they recover within about 200 ps, well before the other phase samples. The common-mode row gives its extremes.

Retuning the peaking
--------------------

Above the zero the gain at 800 MHz is set by gm, the loads and the output pole, and it hardly moves with Rs. DC gain plus peaking at 800 MHz therefore stays near +4.4 dB when Rs changes. Each micrometre of length added to xrs (w=2u) adds about 130 Ω, lowers the DC gain by 0.7 to 1 dB and raises the peaking by about the same. Cs moves the zero and leaves the DC gain alone. The peaking rises by about 3.5 dB for each doubling of Cs, and the peak moves down as Cs grows. To change the peaking without changing the DC gain, change Cs only. The zero is fz = 1/(2π Rs Cs), and the gain reaches 3 dB over its DC value at about 1.2 fz.

The table is from ctle_ac.sp at tt and 0.78 V in, with only xrs and xcs changed. The row with xrs l=7 and xcs 24 is the design value. Rs is from the kit's sheet and head resistance, and Cs from its area and edge capacitance.

===========  ========  =============  ========  ==========  ========  ==============  ===========
xrs l (µm)   Rs (Ω)    xcs w=l (µm)   Cs (fF)   fz (MHz)    DC gain   peaking 800M    peak at
===========  ========  =============  ========  ==========  ========  ==============  ===========
5            668       24             868       275         -2.25     6.49            1.15 GHz
6            798       24             868       230         -3.26     7.57            1.15 GHz
8            1058      24             868       173         -4.88     9.31            1.15 GHz
9            1188      24             868       154         -5.54     10.02           1.15 GHz
7            928       24             868       198         -4.13     8.50            1.15 GHz
7            928       18             489       351         -4.13     5.46            1.45 GHz
7            928       21             665       258         -4.13     7.12            1.26 GHz
7            928       27             1098      156         -4.13     9.61            1.05 GHz
7            928       30             1355      127         -4.13     10.46           0.96 GHz
===========  ========  =============  ========  ==========  ========  ==============  ===========

At the design point the peaking at 800 MHz spreads from 0.9 dB below to 0.6 dB above its tt value over the corners and input common modes, so a retuned value should keep about 1 dB from either limit.

Notes
-----

Half of the tail reference comes from ib, so the output common mode falls by about 3 mV for each µA added to ib, and cm follows it. At 0.78 V in, ctle_ac.sp gives the following.

==========  ==========  ==========  ==========
ib          tt          ss          ff
==========  ==========  ==========  ==========
40 µA       0.893 V     0.838 V     0.939 V
60 µA       0.834 V     0.774 V     0.884 V
==========  ==========  ==========  ==========

The output caps and the slicer inputs together set the output pole. The benches were first run with four gates of 4 µm a side, which needed about 216 fF of output cap for the same response, so each µm of rx_sa input width takes about 1.1 fF per slicer. If the slicer's input pair changes, xclp and xcln should change by four times that to keep the peak in place.
