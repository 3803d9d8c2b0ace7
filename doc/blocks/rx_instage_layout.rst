rx_instage layout
=================

layout/rx_instage.py draws rx_instage exactly as cir/rx_instage.sp has it, from the kit's PCells (nmos, pmos, rppd, cmim, isolbox, ptap1, ntap1) and the wires between them. ``make build/gds/rx_instage.gds`` runs it in KLayout and writes the GDS. The sizes of every device sit in two tables at the top of the script (DEVICES and RESISTORS), and the script stops with an assertion when a finger's drain, gate, source, body or size disagrees with that table or when a device's finger count is not met. The design of the stage itself is in rx_instage, and its ports are inp, inn, outp, outn, ib, vdd and vss in that order.

.. image:: rx_instage_layout.png

The block is 77.3 µm wide and 96.4 µm tall, 7,451 µm² in all. The 1 pF capacitor and the vref divider take the lower 30 µm.

Floorplan
---------

The transistors stand in seven horizontal bands on either side of a routing channel in the middle of the block. Every band is drawn as a left half and a right half, the left half the mirror image of a list that starts at the channel, so that each matched pair is placed symmetrically about the block's centre line. From the bottom up the bands are

=====  ==================================================================  ==================================
Band   Devices                                                             Taps
=====  ==================================================================  ==================================
A      NMOS mirror at 5 µm by 0.25 µm: xmtn1/2, xmk1/2, xmb, xmpbn,         ptap1 row on vss
       xmcbn, xmxt, xmot, xmswt, xmswr
G      common-mode loop and latch: xmm1/2, xmo1/2, xmx1/2                   ptap1 row on vss
B      NMOS cascodes and sink cascodes: xmg1/2, xmmc1/2, xmgb, with the     ptap1 row on vss
       loads xrl1/2 in the channel
E      PMOS cascodes and tails: xmc1/2, xmtp1/2, xmcb                       ntap1 row on vdd
D      PMOS pair and steering devices: xmp1/2, xms1/2, with xrp in the      ntap1 in each well, on sp1 or sp2
       channel
C      NMOS pair in four isolboxes: xmn1/2, with xrn in the channel         ptap1 in each isolbox, on sn1 or sn2
F      PMOS mirror: xmf1/2, xmpb, xmgbp, xmswb, xmq1/2                      ntap1 row on vdd
=====  ==================================================================  ==================================

The output nodes meet in bands G, B and E, which are neighbours, and the pair bands D and C sit next to each other, so that inp and inn stay short. Below band A stand the capacitor (left) and the divider (right).

Each island of fingers is one PCell. Its source and drain stripes reach Metal2 tracks that run horizontally over the fingers, one track a net at a pitch of 0.42 µm (0.6 µm in band F), through one Via1 on a widened Metal1 pad. In bands B and E the tracks of outp and outn lie at the edges of the band, beside a track height that no other net uses there. Gates are joined by a poly bar above or below the fingers with a contact over each finger and a Metal1 bar on the contacts. The bias gates (ib, ncas, pcas, pb and vsw) run on one Metal1 bar across their whole band. A diode's drain stripe goes on to its own gate bar. The signal gates (inp, inn, cmx, vref and vctl) leave their bars on Metal2 lanes at the bar's height, the outer islands of bands C and D on a lane 0.8 µm further out than the inner ones. The two latch gates come down on Metal1 to the tracks of outn and outp.

The channel holds one Metal3 column for each of 27 nets at a pitch of 0.46 µm. Every track and lane ends on its net's column through one Via2. The p side of each differential pair has its column left of the centre and the n side the mirrored column on the right, and outp and outn each have a bias net or a supply on both sides, so that no two halves of a pair run side by side. The ports are labelled on their columns in Metal3.

xrn, xrp, xrl1 and xrl2 lie across the channel at a track height that no other net of their band uses, between the columns of their two ends, and each head reaches its column on a short track. The divider is drawn as five rppd pieces in series (xrr1 as two of 21.25 µm, xrr2 as three of 24 µm), joined on Metal1 and Metal2 between their heads. The kit's LVS merges series resistors, and the six extra heads move the outputs' common mode by less than 0.4 mV (see Figures). The capacitor's top plate leaves through TopMetal1 and TopVia1 onto a Metal5 pad, and its bottom plate through a Metal5 extension, and each goes down a via stack to a Metal2 track that ends on the vctl or vss column.

Matching and dummies
--------------------

=========================  ==========================================================================================
Devices                    Arrangement
=========================  ==========================================================================================
xmn1, xmn2                 four isolboxes in the order xmn1, xmn2, xmn2, xmn1, three fingers each, common centroid
xmp1, xms1, xmp2, xms2     four n-wells in the order sp1, sp2, sp2, sp1, each with six pair fingers interleaved with six
                           steering fingers on shared sources and drains, common centroid
xmf1, xmf2                 pairs of fingers around each drain, interleaved fold_n, fold_p along each half, the right
                           half with the order swapped (17 pairs each)
xmtp1, xmtp2               the same, 7 pairs each
xmtn1, xmtn2, xmk1, xmk2   pairs of fingers around each drain, xmtn at both ends of each half and xmk1, xmk2
                           interleaved between them, the right half with xmk1 and xmk2 swapped
xmc1, xmc2                 four islands of four fingers in the order xmc2, xmc1, xmc1, xmc2
xmg1, xmg2                 three single fingers each, placed so that both centroids fall on the centre line, with one
                           finger of xmmc1 and one of xmmc2 outside them on each side
xrl1, xrl2                 mirror images about the cmx column in the channel
xmx1, xmx2                 one island on a shared sx stripe
=========================  ==========================================================================================

Every band ends in a dummy finger on each side, the size of its neighbour, with gate, source and drain on the band's rail. The outer isolbox of each side and the outer well of each side of band D hold their own dummy on the body net, and the latch has a dummy on each side. The kit's LVS drops these shorted dummies, and the extracted netlist keeps them as 14 idle devices.

Isolbox and taps
----------------

xmn1 and xmn2 keep their bodies on their own sources. The kit's LVS takes an NMOS body from the p-well, so each half of each device stands in the kit's isolbox PCell, whose nBuLay and NWell ring isolate a p-well of its own. A ptap1 strip inside the box, under the fingers, is joined to the source stripes, so that the p-well is the device's body. The PCell's ring of contacts (cont_ring O) lands on the vdd track through a Via1 on each side. The active area keeps 0.75 µm from the ring's inner edge, which leaves 1.4 µm of nBuLay around it (nmosi.b asks for 1.24 µm), and the boxes stand 0.8 µm apart, so that their nBuLay is 1.6 µm apart on the same net (NBL.b, 1.5 µm). The isolbox is not in the schematic. A test cell of one NMOS in an isolbox with its body on its source, which matched in LVS before the block was drawn, passes DRC, LVS and extraction.

Every other NMOS has its body on the substrate, which is tapped by a ptap1 row on vss below each of the bands A, G and B. Bands E and F each have an n-well on vdd with an ntap1 row below. The four wells of band D each carry an ntap1 on their own body net (sp1 or sp2), which a Metal2 stub joins to the body's track. The kit's ntap1 draws nBuLay, so the taps of neighbouring sp1 and sp2 wells are shortened to keep their nBuLay 3.2 µm apart (NBL.c).

Checks and extraction
---------------------

``signoff run signoff/rx_instage.toml`` reads the GDS that make wrote and ends with SIGNOFF PASS. The kit's KLayout deck finds no violation (density and antenna rules not run), the Magic extraction matches cir/rx_instage.sp, which carries no estimated wire loads any more, and the specification's gain row is met on the extraction (see Figures). The extracted netlist holds 95 NMOS and 174 PMOS fingers (14 of them dummies), 9 rppd pieces and one cap_cmim, and 363 wiring capacitors of 529.8 fF in all. Magic also gives the body of each rppd piece a node of its own, which the netlist ties to ground through 1e15 Ω. A separate Magic extraction of the placed PCells alone, with no wire drawn, gave 248.7 fF, so about half of the wiring capacitance lies between the PCells' own source and drain stripes, which run side by side over every multi-finger device.

The table sets each net's extracted capacitance, summed over every capacitor on it, against the estimated wire load (a ``cw_`` capacitor) that the schematic carried before the layout took its place.

=======  ===================  =========  =======================================================
Net      Schematic wire load  Extracted  Largest parts
=======  ===================  =========  =======================================================
fold_n   3 fF                 62.7 fF    34.5 fF to vdd, 8.4 fF to pb, 5.0 fF to sn1
fold_p   3 fF                 57.0 fF    26.7 fF to vdd, 6.5 fF to vsw, 4.3 fF to outp
sum_n    3 fF                 59.2 fF    17.4 fF to vss, 16.7 fF to sp1, 4.7 fF to ct
sum_p    3 fF                 52.2 fF    17.9 fF to vss, 13.7 fF to sp2, 4.2 fF to cmsn
sn1      2 fF                 35.3 fF    9.9 fF to pb, 6.0 fF to vss, 5.0 fF to fold_n
sn2      2 fF                 37.4 fF    8.0 fF to vsw, 4.8 fF to ct, 4.7 fF to vss
sp1      2 fF                 43.7 fF    16.7 fF to sum_n, 7.4 fF to vdd, 5.7 fF to sp2
sp2      2 fF                 41.1 fF    13.7 fF to sum_p, 6.5 fF to vdd, 5.7 fF to sp1
pb       3 fF                 68.3 fF    32.5 fF to vdd, 9.9 fF to sn1, 8.4 fF to fold_n
pcas     3 fF                 17.9 fF    4.0 fF to vdd, 2.9 fF to outp, 2.6 fF to vss
ncas     3 fF                 13.8 fF    4.3 fF to vss, 2.1 fF to vdd, 2.0 fF to sp2
vsw      2 fF                 34.5 fF    8.0 fF to sn2, 6.5 fF to fold_p, 4.4 fF to sp2
swt      1 fF                 1.0 fF     0.4 fF to vsw, 0.4 fF to vss
cmx      2 fF                 4.1 fF     0.9 fF to vss, 0.9 fF to cq, 0.7 fF to outp
vref     2 fF                 6.3 fF     2.7 fF to vctl, 2.5 fF to vss
vctl     3 fF                 29.8 fF    14.1 fF to vss, 5.3 fF to cq, 2.7 fF to vref
cq       1 fF                 16.2 fF    5.3 fF to vctl, 2.1 fF to vdd, 1.9 fF to ct
ct       1 fF                 16.5 fF    4.8 fF to sn2, 4.7 fF to sum_n, 1.9 fF to cq
sx       1 fF                 11.4 fF    2.8 fF to outn, 1.9 fF to sum_p, 1.8 fF to pcas
cmsp     1 fF                 17.5 fF    9.5 fF to vss, 4.3 fF to sum_n, 1.4 fF to cmsn
cmsn     1 fF                 16.8 fF    6.3 fF to vss, 4.2 fF to sum_p, 1.4 fF to cmsp
outp     none (port)          24.2 fF    4.3 fF to fold_p, 3.5 fF to vdd, 2.9 fF to pcas
outn     none (port)          24.1 fF    4.3 fF to fold_n, 3.8 fF to vss, 2.8 fF to sx
inp      none (port)          16.4 fF    3.2 fF to inn, 3.2 fF to vss, 2.3 fF to sn1
inn      none (port)          13.8 fF    3.2 fF to inp, 2.3 fF to sp2, 2.2 fF to sn2
ib       none (port)          24.4 fF    19.2 fF to vss, 1.3 fF to sum_p, 1.2 fF to sum_n
=======  ===================  =========  =======================================================

Every internal net but swt carries more than its estimate, up to 23 times as much (pb). The fold nodes and pb lose most of theirs to vdd inside the 34-finger sources of band F, and the summing nodes to sp1 and sp2 inside the PMOS pair wells and to vss inside the sinks of band A.

Figures
-------

benches/instage_ac.sp was run on the extraction by a copy of the deck that includes build/extracted/rx_instage.spice in place of cir/rx_instage.sp, through ``tools/bench.sh`` at each corner, and on cir/rx_instage.sp as it stands, without wire loads, by a copy that differs only in its include paths. The corners are tt (1.2 V, 27 °C), ss (1.14 V, 100 °C, passives wcs) and ff (1.26 V, 0 °C, passives bcs), and each range runs over the input common modes from 0.2 to 1.0 V in steps of 0.1 V. The extracted runs took 34 to 38 CPU s a corner and the schematic runs 6 to 7 CPU s. Bandwidths are in GHz, and the equivalent load is one NMOS gate of 20 µm by 0.13 µm and 10 fF a side, the load that the budget was set for.

======  ==========  ===============  ==============  ===============  ==================
Corner  Netlist     DC gain          Bandwidth into  Bandwidth,       Input capacitance
                    into rx_ctle     rx_ctle         equivalent load  a side at 1 GHz
======  ==========  ===============  ==============  ===============  ==================
tt      schematic   1.48 to 2.60 dB  0.792 to 0.855  1.437 to 1.546   89.5 to 102.6 fF
tt      extracted   1.47 to 2.60 dB  0.739 to 0.803  1.198 to 1.315   101.7 to 110.5 fF
ss      schematic   0.54 to 1.15 dB  0.730 to 0.800  1.376 to 1.504   87.5 to 98.6 fF
ss      extracted   0.54 to 1.15 dB  0.678 to 0.749  1.130 to 1.267   100.3 to 107.7 fF
ff      schematic   1.64 to 3.61 dB  0.865 to 0.934  1.508 to 1.615   92.0 to 107.3 fF
ff      extracted   1.64 to 3.61 dB  0.809 to 0.878  1.275 to 1.389   103.2 to 113.5 fF
======  ==========  ===============  ==============  ===============  ==================

At each common mode the extraction moves the gain by less than 0.005 dB and the output common mode by less than 0.4 mV. It costs 6 to 7% of the bandwidth into the real rx_ctle, whose input dominates the load, and 14 to 18% of the bandwidth into the equivalent load, where the layout's own capacitance weighs more, and it adds 6 to 13 fF to each input. A run at tt with every capacitor on outp and outn taken out of the extraction gave 1.396 to 1.526 GHz into the equivalent load, and one with those on the fold and summing nodes taken out gave 1.353 to 1.489 GHz, so the output nodes carry most of the loss.

The specification's gain row (instage_gain) is measured by benches/instage.sp, the DC gain from the pads into rx_ctle with rx_bias as the bias, on the extracted netlist. ``signoff run signoff/rx_instage.toml`` gave the following gains in dB at the sender common modes of 0.2, 0.6 and 1.0 V.

======  ===========  =====  =====  =====
Corner  Temperature  0.2 V  0.6 V  1.0 V
======  ===========  =====  =====  =====
tt      0 °C         1.775  1.395  2.174
tt      100 °C       0.802  1.249  1.656
ss      0 °C         2.025  0.326  1.301
ss      100 °C       0.820  0.535  1.151
ff      0 °C         1.639  2.171  2.764
ff      100 °C       1.522  1.817  2.055
======  ===========  =====  =====  =====

The row (at least 0 dB) is met on the extraction, with 0.33 dB to spare at ss, 0.6 V and 0 °C. Mismatch was not simulated. Every bench of signoff/rx.toml that holds rx_instage simulates this extraction with the fingers of each transistor merged into one instance (layout/merge_fingers.py), which signoff checks against the schematic. In the CI run of commit 2f77664 the lane gave 0 errors in 254 counted bits at tt, ss and ff with an eye of 176.9 mV at ss, and the sensitivity bench 0 errors in all 18 runs.

Drawing
-------

rx_instage_layout.png is the GDS that layout/rx_instage.py writes, drawn by ``$PYTHON_EXE layout/plot.py build/gds/rx_instage.gds doc/blocks/rx_instage_layout.png``.
