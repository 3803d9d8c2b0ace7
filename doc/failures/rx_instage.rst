rx_instage failures
===================

Wide single fingers lose their current
--------------------------------------

The first netlist drew the PMOS cascodes as one 40 µm finger, and the fold current came out at 258 µA where 950 µA was expected. A sweep of finger width at fixed bias showed the sg13_lv_pmos model's current flattening above about 12 µm per finger (a 30 µm finger carries what a 20 µm one does), while four 10 µm fingers match four separate devices. The NMOS model scales further but was treated the same way. Every device is now split with ng so that no finger is wider than 5 µm, and the early pair-only transconductance sweep, which had used single wide fingers, was discarded.

Gain doubled where both pairs conduct
-------------------------------------

With both pairs on fixed tails, the stage's transconductance rose from 2.0 mS with one pair to 4.1 mS at 0.6 V in at tt, a 2:1 swing against the 4 dB gain window. The PMOS tails are now steered past the pair by a PMOS of the pair's size once the NMOS pair conducts. Steering into vss left the summing currents moving with the input common mode, so the steered current now goes into the summing nodes.

Steering point that did not follow the corners
----------------------------------------------

vsw was first taken from a low-density NMOS diode and later from an rppd divider on a replica of the NMOS pair and its tail. In both cases vsw moved by less than 35 mV over the corners while the NMOS turn-on moved by about 100 mV, so the gain peaked by 2 dB at ff 0 °C and dipped by about 3 dB at ss 0 °C near 0.3 V in. The divider also drew about half of the replica's feed, whose PMOS mirror ran 30% high at ff 100 °C. The replica now stands on its own tail unit and is fed with about 1.5 µA and no divider, so it sits where the NMOS pair carries a few percent of its tail. The transconductance then varies by at most 1.26:1 over the input common mode at every corner.

Degeneration shorted by the NMOS tails
--------------------------------------

While the NMOS pair turns on, its tails are in triode and shunt the resistor between the sources, so the pair runs undegenerated and the gain rose by 2 dB near 0.35 V in at ff. Moving the degeneration into series resistors on a common tail removed that peak but lifted the pair's turn-on by the resistor drop and dipped the gain by 2.5 to 3.7 dB near 0.5 V in. The resistor across the sources was kept and the steering point set so that the PMOS tails are moved before the NMOS tails reach saturation.

Latch compression and spread
----------------------------

A latch of 1 to 3 µm on a 100 to 200 µA tail gave loop gains of 0.3 to 0.5, and its tail current was used up within the output swing, which put the compression at ±250 mV in at 1.7 to 3.0 dB. A tailless latch barely added compression, but its current followed the threshold and its loop gain spread from 0.19 (ss) to 0.34 (ff), which alone widened the gain spread by about 1.9 dB. The latch is now 0.8 µm / 0.5 µm on a 50 µA tail, long for a low threshold above the tail, with a loop gain near 0.1 at every corner. It adds little gain. The load resistors were lengthened to keep the gain.

Common-mode sink loading the gain
---------------------------------

The output common-mode sinks carried 0.13 to 0.65 mA as the input common mode moved. Unshielded, their output resistance sat in parallel with the loads, cost about 0.4 dB of gain and changed with their current. They are now cascoded by ncas. Moving the sinks to the fold nodes kept the cascode current constant but lost the output common mode at 0.2 V in (1.003 V at ff), because the sinks ran out of range, so it was not kept.

Bandwidth into the real CTLE
----------------------------

The stage was sized for a CTLE input of one 20 µm / 0.13 µm gate a side, about 23 fF. The rx_ctle that exists uses a 100 µm / 0.2 µm pair with source degeneration, about 190 fF a side at 1 GHz. Into it the bandwidth is 0.76 to 1.00 GHz against 1.5 GHz, while into the planned load it is 1.48 to 1.87 GHz. This is not fixed. The gain-bandwidth product is set by the pairs' transconductance over the output capacitance, so 1.5 GHz into the present CTLE needs about twice the current, or a smaller CTLE input pair.

Gain and compression at the corners
-----------------------------------

With the stage centred in the 0 to 4 dB window, the gain at ss is -0.40 dB at 0.3 V in, and the compression at ±250 mV reaches 1.15 dB at tt and 1.36 dB at ff near 0.4 V in and 1.46 dB at ss 0 °C at 0.2 V in. The last is the summing path running out of range. At ss 0 °C the PMOS pair's gm is highest, and at +250 mV the common gate on one side falls to 63 µA while the other summing node drops to 0.12 V, where its sink leaves saturation. Raising the summing sinks from 650 to 750 µA brought this from 1.63 dB down to 1.46 dB without changing the supply current, since the sink current comes out of the fold current. More sink current or more PMOS degeneration would cure the rest at the cost of current or gain. These are not fixed.

Compression and current with the bias of rx_bias
------------------------------------------------

Once the benches took ib from rx_bias instead of an ideal 50 µA, the stage's currents followed the constant-gm reference, from 36.5 µA at ss 0 °C to 75.4 µA at ff 100 °C. At ss 0 °C the compression at ±250 mV rose from 1.46 to 2.00 dB at 0.2 V in, because the summing sinks run out of range sooner at 0.73 times their current. At ff 100 °C the supply current rose to 4.40 mA and the least gain fell from 0.77 to 0.16 dB at 0.2 V in, where the PMOS cascodes keep only 0.27 V across them at 1.19 mA. This is not fixed. The stage's circuit stays as it is until its layout, which carries the gain repairs. Tail currents that do not follow temperature, summing sinks sized for the current at ss 0 °C and more headroom for the PMOS cascodes are the directions left, and none of them has been simulated. The cascode headroom was repaired later (PMOS cascodes in triode when hot). The compression at ss 0 °C and the supply current at ff 100 °C are still not fixed.

Gain below 0 dB with the passives crossed
-----------------------------------------

With ss devices, 1.14 V and 100 °C but rppd and cap_cmim at bcs, the DC gain into rx_ctle is -1.48 to 0.33 dB, below 0 dB from 0.2 to 0.8 V in (instage_ac.sp, run by tools/crossed.sh). The bcs sheet resistance of rppd is 234 Ω against 286 Ω at wcs, so the loads, the degeneration resistors and the resistor of rx_bias are all 18% smaller than at the ss corner. rx_bias then gives 66 µA, and the stage runs at 1.27 times its ss current (3.15 mA at most), but the smaller loads cost more gain than the extra transconductance brings back. At the opposite crossing, ff devices with wcs passives at 0 °C, the gain is 1.76 to 3.84 dB and the compression at ±250 mV reaches 1.50 dB at 0.4 V in. This is not fixed, because the stage's circuit waits for its layout. The gain window must be centred for the spread of rppd against the devices, and not only for the locked corners, which move both together. After the repairs below, the least gain at ss with bcs passives and 100 °C is -0.28 dB at 0.25 V in, and it is below 0 dB only from 0.225 to 0.3 V in.


PMOS cascodes in triode when hot
--------------------------------

With the bias of rx_bias the fold sources carry 1.24 to 1.37 mA at ff 100 °C, and at 0.2 V in 1.19 mA of it flows through each PMOS cascode. The 20 µm cascodes then had 0.21 to 0.27 V across them against 0.37 to 0.44 V of saturation voltage, and with the fold sources also near triode their small-signal parameters put about 1.6 kΩ on each output beside its 945 Ω load. The least gain fell to 0.15 dB at ff 100 °C, -0.45 dB at tt 100 °C and -0.54 dB at ss 100 °C. The cascodes are now 40 µm in eight fingers and their gate diode is twice as wide, so the fold nodes stay about 0.2 V below vdd. With the latch and the loads unchanged, the least gain at 100 °C rose by 1.2 to 1.5 dB. At ff 100 °C the cascodes still have 0.24 to 0.27 V across them against the model's 0.28 to 0.33 V of saturation voltage. Cascodes of 60 µm widened the spread of the gain over the corners by 0.3 dB, and with a wider gate diode they pulled the output common mode below 0.70 V at ss 100 °C, so they were not kept.

Latch tail in triode and a latch that idled
-------------------------------------------

The 0.8 µm / 0.5 µm latch needed about 0.6 V of gate voltage at ss. This left its tail up to 0.12 V below its saturation voltage at ss 0 °C and at every corner at 100 °C, and its loop gain was only 0.08 to 0.11 at the locked corners. The latch devices are now 4 µm / 0.5 µm on the same tail unit. Their lower gate voltage keeps the tail at least 73 mV above its saturation voltage at every locked corner at 0 and 100 °C (35 mV at ss with bcs passives), and the loop gain is 0.15 to 0.21. The loads were shortened from 3.5 to 2.75 µm (about 780 Ω) to keep the gain inside its window. The same latch on two tail units (loop gain 0.26 to 0.37) widened the spread of the gain over the corners and common modes by 0.45 dB, because the loop gain is highest at ff and 0 °C, where the gain is highest anyway.

Crossover dip at the slow corner
--------------------------------

With the cascodes and the latch repaired, the gain at ss 0 °C still fell by about 1.6 dB near 0.35 V in, where the PMOS pair is half steered and the NMOS pair is not yet on, while at ff 0 °C it peaked near 0.4 V, where both pairs conduct. The replica that sets vsw was fed 1.5 µA, and vsw sat 20 to 25 mV lower against the NMOS threshold at ss than at ff. Feeding it 2.2 µA (xmswb 0.45 µm instead of 0.3 µm) raises vsw by 16 to 21 mV. This trades part of the dip at ss for a larger peak at ff, and it narrowed the spread of the gain over the six corners and every common mode from 3.58 to 3.34 dB. Feeds of 2.0 µA and 3.0 µA gave 3.40 and 3.62 dB. These comparisons were scratch runs of the common-mode grid on the schematic.

Replica body off the substrate
------------------------------

The kit's LVS takes every NMOS body from the p-well, which is the substrate, so the steering replica xmswr with its body on its source could not be matched. Its body is now on vss. Its source sits 4 to 7 mV above vss, and the gain moved by at most 0.019 dB on the common-mode grid at the six corners and both passive crossings. The input pair xmn1 and xmn2 keep their bodies on their sources and are drawn inside the kit's isolbox, which stays out of the schematic.

Layout: latch outputs shorted
-----------------------------

The first drawing joined the latch's gate bar to a drain stripe of the same net, as for a diode, and LVS found outp and outn shorted. A stripe is now joined to a gate bar only where it borders a finger of that gate.

Layout: load resistor across the wrong columns
----------------------------------------------

xrl2 was placed across the wrong net columns of the central channel, and LVS could not match cmx and vref. Each channel resistor is now placed between the columns of its own two ends.

Layout: DRC on the first drawing
--------------------------------

The first DRC run failed M1.b (a notch between a track pad and a dummy's tie), M1.d, M2.d and M3.d (minimum area of short bars, pads and columns), M2.c1 and V1.c1 (via end caps), pSD.b, EXTB.b and Sal.d (two rppd 0.38 µm apart) and TV1.d (TopMetal1 around TopVia1 under 0.42 µm). The tracks start 0.4 µm into their band with ties as wide as the pads, short shapes have their minimum lengths, the vias their end caps, the resistors their spacing, and the TopVia1 cuts sit 0.42 µm inside TopMetal1. The schematic's wire loads (cw_NET) also failed LVS, which refuses ideal elements, so they left the schematic when the extraction replaced them.
