rx_ctle
=======

rx_ctle is the continuous-time linear equalizer between the input stage and the four slicers. It is an NMOS differential pair with one tail current sink on each source and rppd loads. The degeneration between the two sources is two RC sections in series, each an rppd resistor in parallel with a cap_cmim capacitor. At DC both resistors degenerate the pair and set the DC gain near -5.5 dB. The first section (Ra with Ca, zero at 26 MHz) forms a low-frequency shelf that lifts the gain at 100 MHz by 3.4 to 4.0 dB over DC. The second section (Rb with Cb, zero at 230 MHz) gives the peaking that the cable's loss needs around 800 MHz. A cap_cmim of about 14 fF on each output, with the drains of the training shift and the gates of the four slicers, sets the output pole, so the response peaks at 0.9 to 1.2 GHz and falls to -3 dB of its peak at 2.2 to 2.7 GHz. The drains are crossed, so outp follows inp. A switched current sink on outp and source on outn move the output down by a fixed amount during training (Training shift below).

The shelf is what holds the residual ISI inside its budget. The cable's skin and dielectric loss keeps rising from 1 MHz up, and at the CTLE's input the response drops by 4.1 dB between 1 and 100 MHz. A single zero near 200 MHz lifts nothing below about 100 MHz, so that slope became a slow tail of post-cursors from h6 on. The shelf cancels most of it. The peaking section is set to leave h1 under-equalized, because the DFE cancels h1, and to keep h2 and the pre-cursor small.

The tails are 20 units each of a reference device that carries about 100 µA. Half of that comes from ib, which rx_bias sources (49 µA at tt). The other half comes from an rppd of about 15.7 kΩ between vdd and ib, and it rises with the supply. The output common mode then moves by about 0.8 V per volt of vdd instead of one for one, and part of the rppd corner cancels between that resistor and the loads. This keeps the output common mode inside 0.75 to 0.95 V over supply, process, temperature, input common mode and the spread of rx_bias.

The cm output is a half-circuit replica at 1/20 of the current: one 5 µm finger of the input pair, one tail unit and 20 times the load resistance. Its gate is driven from the midpoint of two 19.8 kΩ rppd resistors across inp and inn, so it sees the input common mode of the main pair and loads the input stage with 40 kΩ differential. It follows the output common mode within 4 mV at every corner and input common mode. A 150 fF cap_cmim on cm holds it against kicks from the DAC cells, which is a time constant of about 1 ns with the replica load. cm is meant to drive gates only.

Ports
-----

========  =========  ==========================================================
Port      Direction  Function
========  =========  ==========================================================
inp       in         from rx_instage, common mode 0.70 to 0.85 V
inn       in         from rx_instage
outp      out        to the four slicers, in phase with inp
outn      out        to the four slicers
cm        out        replica of the output common mode, for the DAC gates
ib        in         current of rx_bias into a diode-connected NMOS
shift_on  in         1.2 V CMOS, high turns the training shift on
shift1    in         1.2 V CMOS, setting of the shift, high bit
shift0    in         1.2 V CMOS, setting of the shift, low bit
vdd       supply     1.2 V
vss       supply     ground
========  =========  ==========================================================

Devices
-------

Resistances and capacitances are the kit's values at typ, read from a DC and an AC run of the devices alone.

===========================  ========================================  =============================================
Device                       Size                                      Reason
===========================  ========================================  =============================================
input pair (xmp, xmn)        100 µm / 0.2 µm, 20 fingers               vgs 0.42 to 0.54 V over the corners, fT over
                                                                       10 GHz
tails (xtp, xtn)             10 µm / 1 µm, 2 fingers, m=20             at the edge of saturation at 0.22 V, long L
reference (xdiode)           10 µm / 1 µm, 2 fingers, m=2              ib pin at 0.36 to 0.45 V
supply reference (xrsupply)  rppd 0.5 µm / 30 µm, about 15.7 kΩ        about 50 µA that follows vdd
loads (xrdp, xrdn)           rppd 4 µm / 5.1 µm, 348 Ω                 output common mode near 0.87 V at tt
shelf resistor (xrsa)        rppd 2 µm / 4.3 µm, 591 Ω                 shelf height, DC gain near -5.5 dB with xrsb
shelf cap (xcsa)             cap_cmim 41.5 µm / 41.5 µm, m=4, 10.4 pF  shelf zero at 26 MHz
peaking resistor (xrsb)      rppd 2 µm / 4.3 µm, 591 Ω                 peaking height
peaking cap (xcsb)           cap_cmim 28 µm / 28 µm, 1.18 pF           peaking zero at 230 MHz, h2 small at every
                                                                       corner
output caps (xclp, xcln)     cap_cmim 3 µm / 3 µm, about 14 fF         output pole with the slicer gates and the
                                                                       shift's drains, as 55 fF gave without them
sink units (xsink*)          8.75 µm / 1 µm, 2 fingers, m=4, 1 and 2   about 45 µA and 29 mV of Λ each at tt
reference units (xref*)      9.7 µm / 1 µm, 2 fingers, m=4, 1 and 2    11% wider, their drains sit about 0.3 V
                                                                       lower than the sink's
source (xsource, xmirror)    PMOS 60 µm / 0.3 µm, 12 fingers           saturated at the read levels, gate recovers
                                                                       within a bit after a shifted zero
shift switches               10 µm, 5 µm and 2.5 µm / 0.13 µm          0.09 to 0.27 V at full current
dummies (x*dummy)            as the sink switch and the source         equal drain capacitance on both outputs
replica                      5 µm / 0.2 µm, one tail unit, 7 kΩ load   1/20 of a side
===========================  ========================================  =============================================

The shelf cap takes about 6,900 µm² of MIM. The kit's cap_cmim model has no bottom-plate parasitic. The bottom plate of xcsa (its MINUS pin) is on the degen node, and only an extracted layout will show how much its capacitance to the substrate moves the cursors.

Pulse response at the slicer inputs
------------------------------------

benches/ctle_isi.py runs the far-end driver, the delay-free channel, both rx_pad cells, rx_term, rx_bias, rx_instage and rx_ctle, with the four rx_sa slicers as the load (two in reset, two evaluating, clocks through 50 Ω) and the route capacitors of rx_slice. The sender's common mode is 0.6 V. It takes the AC response at the slicer inputs on a grid of 1.5625 MHz to 12.8 GHz plus a 1 Hz point for DC, and the pulse response, the sampling phase and the cursors come from model/link_budget.py with 50 ps data edges. The residual ISI is the sum of the magnitudes of every cursor from h-2 to h160 other than the main cursor and h1, at the phase that gives the widest inner eye. Each run takes about 3 CPU seconds. The budgets at the slicer inputs are a main cursor of 100 to 200 mV, \|h1\| of at most 60 mV and a residual ISI of at most 40 mV.

::

    python3 benches/ctle_isi.py tt 1.2 27
    python3 benches/ctle_isi.py ff 1.26 0 --passive wcs

Every figure in the table is from the schematic. The "before" rows are the same script run with ``--ctle`` on the netlist that had a single RC section (930 Ω and 870 fF, 55 fF output caps). The last three columns split the residual ISI, also in mV.

=====================  ==========  ========  ============  =========  =========  ==========  =========
Corner                 Netlist     main      h1            residual   pre-       h2 to h5    h6 on
                                   (mV)      (mV)          ISI (mV)   cursors
=====================  ==========  ========  ============  =========  =========  ==========  =========
tt 1.2 V 27 °C         before      159.4     23.7          80.5       2.8        21.3        56.4
tt 1.2 V 27 °C         retuned     177.7     35.1          31.3       2.9        8.1         20.3
ss 1.14 V 100 °C       before      146.2     22.2          80.1       4.3        17.5        58.3
ss 1.14 V 100 °C       retuned     161.1     33.2          30.2       4.4        8.7         17.1
ff 1.26 V 0 °C         before      159.1     21.0          86.0       4.0        32.5        49.5
ff 1.26 V 0 °C         retuned     179.9     28.2          35.8       4.1        7.5         24.2
ss 1.14 V 0 °C         before      166.0     25.2          90.7       4.6        21.8        64.3
ss 1.14 V 0 °C         retuned     183.2     39.2          35.1       4.7        12.3        18.0
ff 1.26 V 100 °C       before      133.1     17.4          72.1       3.6        27.1        41.5
ff 1.26 V 100 °C       retuned     150.5     23.0          30.8       3.7        7.1         20.0
ff 1.26 V 0 °C, wcs    before      204.5     27.9          113.0      7.3        27.0        78.7
ff 1.26 V 0 °C, wcs    retuned     228.1     44.5          45.8       7.5        16.0        22.3
ss 1.14 V 100 °C, bcs  before      108.3     17.5          62.9       2.2        25.1        35.6
ss 1.14 V 100 °C, bcs  retuned     120.2     21.8          29.3       2.3        11.3        15.7
=====================  ==========  ========  ============  =========  =========  ==========  =========

The retuned front end meets every budget at tt, ss and ff and at every crossing but one. With ff devices and wcs passives the main cursor is 228 mV and the residual ISI 45.8 mV, both over budget. There the rppd loads of rx_instage and rx_ctle are high and both zeros move down, so the long-run level at the slicers rises to 231 mV and h2 is over-equalized (-13 mV). Before the retune that crossing gave 113 mV of residual ISI. Of the residual at tt, about 15 mV lies past h20 and comes from the cable's loss below roughly 10 MHz, which a shelf zero of 26 MHz does not reach. The cursors fall smoothly from h3 on and show no separate echo of the sender.

The long-run level at the slicer inputs (half the difference between a long run of ones and one of zeros) is 198 mV at tt, 202 mV at ss and 199 mV at ff. The level that level tracking must reach for branch 1, the main cursor plus h1, is 213 mV at tt, 194 mV at ss, 208 mV at ff, 222 mV at ss 0 °C and 273 mV with ff devices and wcs passives, up from 168 to 191 mV at those four corners before the retune.

Bit error rate estimate
-----------------------

.. image:: ../bathtub.png

doc/bathtub.png is generated by ``python3 benches/bathtub.py`` from the pulse responses that ctle_isi.py leaves in build/ctle_isi at tt (1.2 V, 27 °C) and ss (1.14 V, 100 °C), so both must be run first. It is an estimate from model/link_budget.py on the schematic's pulse response. It assumes 1.0 mV rms Gaussian noise at the slicer input and 0.02 UI rms random clock jitter, thresholds at plus and minus h1 about the front end's offset, and equiprobable bits. Slicer offset, DAC steps, kickback and deterministic jitter are left out. The phase is stepped by 1/80 UI, and the plot clips the rate at 10^-30. The "before" rows are the same two scripts on the single-section netlist.

=============================================  ===========  ===========  ===========
Figure (model estimate)                        tt           ss           ff
=============================================  ===========  ===========  ===========
log10 BER at ±0.25 UI, before                  -13.6        -11.4        -9.6
log10 BER at ±0.25 UI, retuned                 -348         -345         -336
opening at 10^-12, before                      0.513 UI     0.500 UI     0.500 UI
opening at 10^-12, retuned                     0.738 UI     0.725 UI     0.713 UI
=============================================  ===========  ===========  ===========

The ff column comes from the same script with the ff pulse response given on its command line. Rates this small only mean that the inner eye is many noise sigmas wide under these assumptions. No transistor run proves them.

Block figures
-------------

Every figure is from the schematic. The benches drive each input through 200 Ω and load the outputs with four rx_sa slicers (cir/rx_sa.sp, from their own supply) and 15 fF of route a side. ib comes from an rx_bias instance on a supply of its own, whose other two outputs feed a diode like that of rx_instage and four like those of rx_dac. In ctle_ac.sp and ctle_dc.sp two slicers are held in reset and two in evaluation, as the two phases are in operation. In ctle_tran.sp they are clocked at 800 MHz, two on each phase, and each copy of the block has its own rx_bias. Supply current is what the block draws from vdd, the current of ib excluded. The DC gain, peaking and current are at an input common mode of 0.78 V, and the ranges are over 0.70, 0.78 and 0.85 V. The decks run with ``tools/bench.sh benches/ctle_ac.sp PROCESS VDD TEMP [PASSIVE]``, each in under 1 CPU second (ctle_dc.sp 3 to 4 s, ctle_tran.sp about 60 s).

==================================================  ==============  ==============  ==============  ================
Figure                                              tt              ss              ff              Bench
==================================================  ==============  ==============  ==============  ================
DC gain (budget -6 to -2 dB)                        -5.47 dB        -5.64 dB        -5.31 dB        ctle_ac.sp
DC gain over input common mode                      -5.18 to -5.60  -4.70 to -5.88  -5.12 to -5.43  ctle_ac.sp
gain at 100 MHz over DC (shelf)                     3.68 dB         3.97 dB         3.35 dB         ctle_ac.sp
peaking at 800 MHz over DC (budget 6 to 10 dB)      10.71 dB        10.89 dB        10.10 dB        ctle_ac.sp
peaking at 800 MHz over input common mode           10.44 to 10.81  9.97 to 11.09   9.94 to 10.18   ctle_ac.sp
peak over DC                                        11.01 dB        10.96 dB        10.78 dB        ctle_ac.sp
peak frequency                                      1.05 GHz        0.91 GHz        1.20 GHz        ctle_ac.sp
-3 dB frequency above the peak                      2.42 GHz        2.21 GHz        2.68 GHz        ctle_ac.sp
output common mode at 0.70 / 0.78 / 0.85 V in       0.877 / 0.865   0.811 / 0.798   0.912 / 0.901   ctle_ac.sp
(limit 0.75 to 0.95 V)                              / 0.857 V       / 0.790 V       / 0.892 V
cm replica at 0.70 / 0.78 / 0.85 V in               0.878 / 0.867   0.810 / 0.797   0.915 / 0.904   ctle_ac.sp
                                                    / 0.858 V       / 0.789 V       / 0.895 V
supply current (budget 2.0 mA at tt)                2.02 mA         1.86 mA         2.41 mA         ctle_ac.sp
ib from rx_bias                                     49.2 µA         52.4 µA         54.0 µA         ctle_ac.sp
current of one input device                         0.96 mA         0.89 mA         1.14 mA         ctle_ac.sp
fT of the input pair at bias (model's fug)          12.0 GHz        10.5 GHz        13.5 GHz        ctle_ac.sp
tail drain voltage, lowest (0.70 V in)              0.225 V         0.215 V         0.249 V         ctle_ac.sp
ib pin voltage                                      0.405 V         0.426 V         0.382 V         ctle_ac.sp
input capacitance a side at 800 MHz                 188 fF          191 fF          183 fF          ctle_ac.sp
large-signal gain over small-signal gain at         +1.14 dB        +1.02 dB        +0.82 dB        ctle_dc.sp
±250 mV out, DC, worst input common mode (0.70 V)
same at 0.78 V in                                   +0.35 dB        +0.72 dB        +0.14 dB        ctle_dc.sp
PRBS7 at 1.6 Gb/s, peak differential out            +312 / -305 mV  +308 / -301 mV  +307 / -302 mV  ctle_tran.sp
PRBS7, peak out against five times a 1/5 copy       -0.33 dB        -0.46 dB        -0.25 dB        ctle_tran.sp
PRBS7, largest difference from five times the copy  24.0 mV         27.7 mV         20.0 mV         ctle_tran.sp
PRBS7, output common mode with slicer kickback      0.767 to        0.725 to        0.782 to        ctle_tran.sp
                                                    0.892 V         0.821 V         0.930 V
==================================================  ==============  ==============  ==============  ================

The same deck at the crossings gives the following, at 0.78 V in unless a range is given.

==========================================  ==============  ==============  ==============  ==============
Figure (ctle_ac.sp)                         ss 1.14 V 0 °C  ff 1.26 V       ff 1.26 V 0 °C  ss 1.14 V
                                                            100 °C          wcs passives    100 °C, bcs
==========================================  ==============  ==============  ==============  ==============
supply current                              1.51 mA         2.85 mA         1.99 mA         2.25 mA
supply current over input common mode       1.45 to 1.56    2.77 to 2.90    1.93 to 2.04    2.15 to 2.31
ib from rx_bias                             36.7 µA         75.4 µA         42.7 µA         66.3 µA
DC gain over input common mode              -5.13 to -5.55  -5.09 to -5.84  -5.01 to -5.28  -3.91 to -5.96
peaking at 800 MHz over input common mode   10.86 to 11.30  9.50 to 10.02   11.32 to 11.54  7.97 to 9.86
output common mode over input common mode   0.859 to 0.878  0.820 to 0.839  0.892 to 0.913  0.789 to 0.814
==========================================  ==============  ==============  ==============  ==============

The current follows rx_bias, which is a constant-gm reference and gives 36.7 µA at ss 0 °C and 75.4 µA at ff 100 °C, so the block draws 1.45 to 2.90 mA over the corners and crossings. The output common mode stays inside its window at every corner and crossing.

The peaking at 800 MHz exceeds the block budget of 10 dB by up to 1.1 dB at tt, ss and ff and by 1.5 dB with wcs passives. About 3.5 dB of it is the shelf, which takes out the low-frequency tail, and the rise from 100 to 800 MHz is about 7 dB. Less peaking raises the residual ISI (see Retuning), so the budget was moved for the ISI.

A positive deviation in ctle_dc.sp is a gain expansion. At 0.70 V in, ±250 mV out at DC needs about ±470 mV in, the low side's source falls toward 0.1 V and its tail leaves saturation, which steers a little more current than a linear pair would. This grew from +0.71 dB to +1.14 dB at tt with the lower DC gain. At the slicer inputs the long-run level through the channel is about ±200 mV (ctle_isi.py), and the PRBS7 run with peaks near ±310 mV compresses by less than 0.5 dB. ctle_tran.sp runs two copies of the block, each with its own four clocked slicers, on one PRBS7 pattern (50 ps edges from 20 to 80%), one at ±124 mV differential in and one at a fifth of that, and compares the first with five times the second. The slicers' kickback does not scale with the signal and five times that of the small copy is in the difference, so these two rows overstate the block's own nonlinearity. The kickback is mostly common mode. At the rising clock edges it pulls both outputs down by up to 120 mV below their operating point, and the common-mode row gives its extremes.

Training shift
--------------

With shift_on high, an NMOS current sink on outp and a PMOS current source on outn move outp − outn down by Λ while the output common mode stays where it was. Both carry 4 + shift units mirrored from ib, the sink directly and the source through a second set of units and a PMOS mirror, so Λ is a fixed fraction of the tail current times the load. shift1 and shift0 select units through series switches behind the shift_on switch, so the setting changes nothing while shift_on is low. The gate of the PMOS mirror is pulled to vdd while the shift is off.

The sink and the source sit at the output nodes, so Λ does not depend on the pair's currents and the pair works as it does in data mode. On the samples whose current bit is 0 the shifted output reaches about −(L + Λ), and outn comes within about 0.1 V of vdd. The source then leaves saturation. Those samples are never read, and the source is kept short so that its gate recovers within the next bit. The input pair and the tails see the same input as in data mode and only the drain of xmn is lower, by Λ/2.

benches/ctle_shift.sp runs the block as ctle_ac.sp does (rx_bias, four rx_sa slicers, 200 Ω a side) together with a second copy whose shift is held off. At each input common mode (0.70, 0.78 and 0.85 V) it measures Λ and the common-mode move at each setting with the input at zero, the output move over the four settings with shift_on low, and the off currents of the shift's output devices. With the shift off, a DC sweep finds the inputs that give −210 mV (a zero at the largest main cursor) and +100 and +200 mV (the two levels that training reads). It then measures Λ at setting 3 at those inputs and vds − vdsat (the model's vdss) of every device at the first. Last, both copies receive a PRBS7 at 1.6 Gb/s and 0.78 V in through a 240 MHz pole that stands in for the channel, and Λ is averaged over 100 ps windows 200 to 300 ps after the centre of each (1, 1) and (1, 0) bit. With the shift on, the zeros reach −385 to −502 mV over the corners, so every (1, 0) bit follows a zero beyond −(L + Λ). One run takes about 2.5 CPU minutes.

::

    tools/bench.sh benches/ctle_shift.sp tt 1.2 27
    tools/bench.sh benches/ctle_shift.sp ss 1.14 0 wcs

Every figure below is from the schematic, from one run of that deck with tools/bench.sh at each corner. ss is 1.14 V 100 °C with wcs passives, ff 1.26 V 0 °C with bcs passives, and the passive crossings run at 27 °C. Λ at the four settings is given at 0.78 V in and moves by under 1.6 mV over the input common modes. The other rows give the worst over the input common modes.

=====================================  =======  =======  =======  =======  =======  =======  =======
Figure                                 tt       ss       ff       ss0      ff100    ff/wcs   ss/bcs
=====================================  =======  =======  =======  =======  =======  =======  =======
Λ, setting 0 (mV)                      125      125      137      100      162      144      107
Λ, setting 1 (mV)                      154      154      169      123      200      178      131
Λ, setting 2 (mV)                      182      182      200      146      236      210      155
Λ, setting 3 (mV)                      209      209      230      168      272      242      178
Λ(3) at +100 and +200 mV, range (mV)   212-215  210-213  233-235  170-173  274-276  245-248  179-183
Λ(3), +200 less +100 mV in, worst      1.9      1.4      2.1      2.0      0.9      2.1      1.7
common-mode move, worst (mV)           1.4      1.6      1.9      2.0      3.9      2.6      2.0
shift off, move over settings (mV)     < 0.01   < 0.01   < 0.01   < 0.01   < 0.01   < 0.01   < 0.01
shift off, off current (nA)            1.6      9.0      2.4      0.03     171      9.1      0.17
shift off, output move bound (mV)      0.001    0.007    0.001    < 0.001  0.105    0.007    < 0.001
PRBS7, Λ(3) on (1, 1) (mV)             215.3    214.2    236.0    173.7    277.5    248.9    183.0
PRBS7, Λ(3) on (1, 0) less (1, 1)      +1.2     +1.8     +1.1     +0.8     +3.8     +1.9     +1.4
PRBS7, Λ(3) in the windows (mV)        214-218  212-218  235-238  172-177  276-284  247-253  181-186
PRBS7, lowest shifted output (mV)      -440     -453     -446     -419     -476     -502     -385
=====================================  =======  =======  =======  =======  =======  =======  =======

The output move bound multiplies the off currents of the sink switch, the source and their dummies by twice the measured Λ per µA of on current, which is more than the load resistance. Toggling the setting with shift_on low moves the output by under 10 µV at every corner.

Saturation margins (vds − vdsat, mV) at the input that gives −210 mV with the shift off, with setting 3 on. The bracketed figures are the same input with the shift off. Each is the worst over the input common modes: 0.85 V in for xmn and 0.70 V in for the tails and the source.

================================  =========  ===========  =========  =========  ==========  =========  =========
Device                            tt         ss           ff         ss0        ff100       ff/wcs     ss/bcs
================================  =========  ===========  =========  =========  ==========  =========  =========
shifted output (mV)               -399       -396         -421       -353       -453        -435       -362
input device xmn (drain on outp)  -13 [87]   -79 [15]     -9 [99]    68 [151]   -150 [-43]  -52 [58]   34 [121]
input device xmp                  706        631          730        745        616         693        722
tail xtp (low source)             -70 [-72]  -103 [-105]  -49 [-51]  -78 [-79]  -80 [-83]   -37 [-40]  -97 [-98]
tail xtn                          159        102          195        143        141         212        106
sink units, lowest                268        163          336        229        222         341        184
reference units, lowest           248        140          327        203        255         349        154
source xsource                    -91        -113         -74        -101       -85         -65        -117
mirror xmirror                    372        358          349        425        283         324        417
================================  =========  ===========  =========  =========  ==========  =========  =========

Λ follows the tail current times the load, which is the output's distance below vdd (about 0.34 V at tt), so the four settings span 100 to 168 mV at ss 0 °C and 162 to 272 mV at ff 100 °C, 22 to 37 mV apart. At tt they are 125 to 209 mV, 27 to 29 mV apart, and the top step is the smallest because the source nears the edge of saturation with the input at zero. At the levels that training reads, Λ(3) is 2.5 to 5.5 mV above its value at zero input, and it differs by at most 2.1 mV between +100 and +200 mV in at DC and by 0.8 to 1.9 mV between the (1, 0) and (1, 1) bits of the PRBS7, 3.8 mV at ff 100 °C. Half of that difference enters h1.

The source is out of saturation by 65 to 117 mV on a shifted zero at every corner, as the placement at the outputs accepts. The tail on the low side (xtp) is already 37 to 105 mV short of vdsat at that input with the shift off, and the shift does not change it. xmn loses about 100 mV of margin to the shift, since its drain falls by Λ/2, and is out of saturation at 0.85 V in at tt, ss, ff and both ff crossings, by up to 150 mV at ff 100 °C, where it is 43 mV short already with the shift off. The PRBS7 rows show the effect on the read levels: the (1, 0) bit, which follows such a zero, sees the same Λ as the (1, 1) bit within the figures above.

The common-mode move in the table is taken at zero input. A slicer that reads a level with the shift on sits near its own trip while the pair carries the unshifted level, and at ss the tail on the low source node leaves saturation there, so the two tails lose current and the output common mode rises with the level. At setting 3 the slicer inputs at the trips of DAC codes −64, 0 and +63 sat 3.0, 14.3 and 28.5 mV above their level with the shift off at ss, and 2.0, 7.9 and 20.2 mV above it at tt (the dac bench's circuit, DC with the clocks low, schematic). cm comes from the replica at the midpoint of the inputs and does not follow, so the DAC's step at the upper codes is smaller with the shift on than off, by more than the 2% that the design review allows (rx_dac page, Figures). The failure notes of this block give the analysis, and it is not repaired.

With shift_on low the block's other figures are unchanged. ctle_ac.sp at tt gives a DC gain of −5.47 dB, 10.71 dB of peaking at 800 MHz and an output common mode of 0.865 V at 0.78 V in, the same within 0.01 dB and 1 mV as before the shift was added, because the output caps were cut from 55 fF to about 14 fF to make up for the shift's drain capacitance. ctle_dc.sp at tt is unchanged within 0.01 dB, and ctle_isi.py at tt gives the same cursors with and without the shift's devices within 0.1 mV (main cursor 166.6 mV, h1 34.3 mV and residual ISI 28.9 mV with the rx_instage now in the tree). The other corners of these benches were not rerun.

Retuning
--------

Each row changes one device of the retuned netlist and reruns ctle_isi.py with ``--ctle`` at five corners. All figures are from the schematic and give the residual ISI in mV.

========================================  ======  ======  ======  =========  ===============
Change                                    tt      ss      ff      ss 0 °C    ff 0 °C, wcs
========================================  ======  ======  ======  =========  ===============
none (retuned netlist)                    31.3    30.2    35.8    35.1       45.8
xcsb 26 µm (1.02 pF)                      31.3    28.3    41.4    31.4       40.3
xcsb 30 µm (1.35 pF)                      37.3    35.6    35.1    43.1       56.5
xcsa 36 µm, m=4 (7.8 pF)                  32.6    37.6    33.2    42.4       53.6
xrsa and xrsb 4.0 µm (550 Ω each)         34.4    30.6    38.7    33.7       43.9
output caps 4 µm (25 fF)                  31.8    31.0    35.9    35.8       46.9
output caps 8 µm (97 fF)                  33.6    28.9    35.7    33.9       44.2
========================================  ======  ======  ======  =========  ===============

A larger peaking cap moves its zero down and over-equalizes h2 at ss 0 °C and with wcs passives, and a smaller one leaves ff under-equalized from h3 to h5. A smaller shelf cap moves the shelf zero up and leaves more of the slow tail. Shorter degeneration resistors raise the DC gain and lower the shelf. The output caps matter little between 25 and 100 fF, because the four slicer gates dominate the output node.

Notes
-----

The output caps and the slicer inputs together set the output pole. The benches were first run with four gates of 4 µm a side, which needed about 216 fF of output cap for the same response, so each µm of rx_sa input width takes about 1.1 fF per slicer. If the slicer's input pair changes, xclp and xcln should change by four times that.

The input capacitance a side rose from 174 fF to 188 fF at tt with the retune, because the larger degeneration caps hold the sources closer to AC ground. rx_instage drives it, and ctle_isi.py includes it.
