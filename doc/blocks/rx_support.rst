Support blocks
==============

Four blocks surround the data path: the pad (rx_pad), the termination with its short switch (rx_term), the bias reference (rx_bias) and the clock buffers (rx_clkbuf). Each is one subcircuit in cir/ built from the kit's devices.

rx_pad
------

Each pad carries the kit's ESD diodes diodevdd_2kv and diodevss_2kv. The kit's bondpad model is an empty subcircuit, so the pad metal is a plain 148 fF capacitor of the block's own. The diodes give 51.85 fF at 0.6 V at tt, measured by AC, and the metal makes the pad up to 200 fF. The ESD models come from sg13g2_esd.lib, which the corner header includes, so the block includes no model file.

rx_term
-------

Two rppd arms of 10 µm by 1.65 µm run from inp and inn to a centre tap, which reaches vss only through a 40 µm by 40 µm cap_cmim (about 2.4 pF). The sender therefore sets the DC common mode. Each arm is 49.85 Ω at tt in the kit's DC simulation, of which the two contact heads are 7 Ω. The heads do not follow the sheet resistance corner, so the wide, short arm narrows the spread of the total.

A CMOS transmission gate (NMOS 220 µm, PMOS 440 µm, both 0.25 µm long) shorts inp to inn while cal_short is high. cal_short drives an inverter of 1/2 µm, which drives the PMOS gate and a second inverter for the NMOS gate, so the 0.9 pF of switch gates stays off the pin. The width is set by the worst point, a common mode near 0.65 V at ss and 0 °C, where both halves are in weak inversion. The 0.25 µm length has a lower threshold than the minimum length and, in the sizing runs at ss, about half its resistance at the same width. The price is about 340 fF per side that the open switch adds to the input.

rx_term is drawn (layout/rx_term.py, page rx_term), and every bench of signoff/rx.toml that holds it simulates its extraction, which has no wire loads of the schematic's own. On that extraction the open switch and its wiring add about 500 fF per side (term_switch.sp at 0.6 V, tt).

rx_bias
-------

A beta multiplier sets 12.5 µA a branch. The NMOS diode (2 × 5/1 µm) and the NMOS of four times its width with a 6 kΩ rppd source resistor (1 × 23 µm) sit in opposite branches of a PMOS mirror (2 × 8/1 µm), so no branch stacks two gate-source drops and the core runs from 1.14 V at 0 °C. Three PMOS outputs of four times the mirror width source about 50 µA each, drain at the pin, into the diode-connected NMOS of rx_instage, rx_ctle and rx_dac.

The start-up circuit senses the NMOS gate. While it is low, a 0.15/10 µm PMOS holds the node kick high, and an NMOS on kick pulls the PMOS gate down until the core conducts. The core then clamps kick to about 10 mV through a second NMOS, and the start-up draws under 0.7 µA. The current of a constant-gm reference varies inversely with the mobility, so it rises by about 40% from 0 to 100 °C.

rx_clkbuf
---------

Each bench phase passes through an input inverter (7/14 µm) that drives two paths. The slicer path is one output inverter (16/26 µm). The digital path is a delay pair of inverters (0.6/1 µm, then 2.4/4.8 µm) and an output inverter (6/12 µm, for 60 fF). The slicer path has two inversions and the digital path four, so each output is in phase with its input. The slicer clock drives 96 µm of clock gates in two slicers and two DACs plus 20 fF of wire. That load is mostly NMOS gates and slowed the falling edge in simulation, so the PMOS of this stage is only 1.6 times its NMOS.

The delay pair places the retiming edges late enough for a slow decision. A decision at 2 mV reaches the mux output up to 611 ps after its slicer clock edge at ss and 0 °C, and without the pair ckd180 rose 599 ps after cks0 in the slice's loads, so the previous bit was retimed (Retiming window on the page Digital back end). The pair adds 116 ps to the digital clocks at tt, 158 ps at ss and 0 °C and 88 ps at ff and 100 °C in clkbuf.sp. Its first stage is small, so that the input inverter's node stays light, which also brings cks0 8 to 12 ps earlier than before. Its PMOS is 1.7 times its NMOS, which centres the digital clocks' duty cycle. The duty cycle of every output stays within 0.6% of 50% at every corner in clkbuf.sp and within 0.8% in the slice's loads.

Ports
-----

=========  =========================================  ==============================================
Block      Ports                                      Note
=========  =========================================  ==============================================
rx_pad     pad vdd vss                                one pad
rx_term    inp inn cal_short vdd vss                  cal_short high closes the switch
rx_bias    ib_instage ib_ctle ib_dac vdd vss          each output sources current into an NMOS diode
rx_clkbuf  ck0 ck180 cks0 cks180 ckd0 ckd180 vdd vss  ck180 is ck0 delayed by 625 ps
=========  =========================================  ==============================================

Testbenches
-----------

Every figure below comes from the schematic, with junction areas from the kit's defaults and the wire loads of each block (rx_term's schematic has none since it was drawn). The decks in benches/ include ``corner.spice`` first, the corner header of the run folder. The corners are tt (1.2 V, 27 °C), ss (1.14 V, 100 °C, resistors and capacitors wcs) and ff (1.26 V, 0 °C, bcs). The 0 °C and 100 °C runs change only the temperature of that header. tools/corner.sh writes it, and its optional fourth argument sets the corner of rppd and cap_cmim apart from the devices, as described in Crossed corners.

================  ============================================================================================
Deck              What it runs
================  ============================================================================================
term.sp           differential DC resistance with the switch open, ±10 mV from a 50 Ω driver at ``cm``
term_switch.sp    open and closed resistance from 0.2 to 1.0 V common mode, leakage, input capacitance
pad.sp            pad and diode capacitance by AC at 100 MHz, 0.2 to 1.0 V
bias.sp           output and supply currents into the blocks fed, output current at a pin forced to 0.3 and 0.8 V
bias_startup.sp   supply ramps of 10 µs and 100 ns from 0 V, and a core held at zero current until released
clkbuf.sp         800 MHz phases through 50 Ω with 50 ps edges, equivalent gate and wire loads
retime_window.sp  rx_clkbuf in the slice's clock loads, with the retiming path (page Digital back end)
================  ============================================================================================

The clock loads in clkbuf.sp are gates of the kit's devices with 20 fF of wire each, because the slicer and DAC cells were not yet in cir/ when the figures were taken. The slicer clock load copies the clock devices of rx_sa and rx_dac as they stood then (a 12 µm tail and four 1 µm resets per slicer, 32 µm of clocked switches per DAC, 88 µm of NMOS and 8 µm of PMOS in all). The digital clock load is about 40 fF of NMOS and PMOS gates. The buffers have their own supply source in the deck, so the current is theirs alone.

Figures
-------

Termination and pad
~~~~~~~~~~~~~~~~~~~

The term.sp figures come from ``signoff sim signoff/rx.toml term`` at each corner. The three common modes give the same value to within 1 mΩ, because the open switch leaks at most 21 nA.

==============================================  ==============  =========  =====================================
Figure                                          Deck            Corner     Value
==============================================  ==============  =========  =====================================
differential resistance, cm 0.2 / 0.6 / 1.0 V   term.sp         tt         99.70 / 99.70 / 99.70 Ω
differential resistance, cm 0.2 / 0.6 / 1.0 V   term.sp         ss         108.67 / 108.67 / 108.67 Ω
differential resistance, cm 0.2 / 0.6 / 1.0 V   term.sp         ff         91.16 / 91.16 / 91.16 Ω
differential resistance, cm 0.2 to 1.0 V        term_switch.sp  tt 0 °C    99.69 Ω
differential resistance, cm 0.2 to 1.0 V        term_switch.sp  tt 100 °C  99.97 Ω
differential resistance, cm 0.2 to 1.0 V        term_switch.sp  ss 0 °C    108.22 Ω
differential resistance, cm 0.2 to 1.0 V        term_switch.sp  ff 100 °C  91.28 Ω
switch resistance, highest from 0.2 to 1.0 V    term_switch.sp  tt         19.2 Ω (19.7 at 0 °C, 18.1 at 100 °C)
switch resistance, highest from 0.2 to 1.0 V    term_switch.sp  ss         28.3 Ω (36.7 at 0 °C)
switch resistance, highest from 0.2 to 1.0 V    term_switch.sp  ff         12.9 Ω (12.9 at 100 °C)
leakage of the open switch, highest             term_switch.sp  ff 100 °C  21 nA
input capacitance per side, switch open, 0.6 V  term_switch.sp  tt         341 fF (334 at ff, 349 at ss)
ESD diodes at 0.6 V                             pad.sp          tt         51.85 fF (50.57 at ff, 54.25 at ss)
whole pad at 0.6 V                              pad.sp          tt         199.85 fF (198.6 at ff, 202.3 at ss)
whole pad, 0.2 to 1.0 V                         pad.sp          tt         199.85 to 201.0 fF
==============================================  ==============  =========  =====================================

Bias
~~~~

bias.sp loads each output with the block that it feeds: ib_instage with rx_instage at 0.6 V in through 50 Ω a side, ib_ctle with the rx_ctle behind it, and ib_dac with four rx_dac held idle (clock low, int nodes at vdd as in the slicer's reset, cm from the rx_ctle replica). The blocks have a supply of their own in the deck, so the supply column is the reference alone. The pin voltage of each output is given as instage / ctle / dac. The last column but one comes from a second copy whose ib_dac pin is forced to 0.3 and 0.8 V. The start times come from bias_startup.sp, which ramps the reference and its loads from one supply, and are taken when ib_dac passes 25 µA, counted from the start of the ramp. In that bench the four DACs are replaced by what they put on ib_dac, one NMOS diode (0.15 µm / 0.5 µm, m=12) and one cap_cmim of 20 µm by 20 µm. With four idle rx_dac instead, the start times at tt came within 1% of the table, in twelve times the CPU time (323 s against 26 s).

=========  =====================  ======  =====================  ==================  ==========================
Corner     Outputs, µA            Supply  Pins, V                Pin at 0.3 / 0.8 V  Start, 10 µs / 100 ns ramp
=========  =====================  ======  =====================  ==================  ==========================
tt         49.11 / 49.23 / 48.76  172 µA  0.446 / 0.405 / 0.559  49.50 / 47.72 µA    4.71 µs / 89 ns
tt 0 °C    44.50 / 44.62 / 44.20  156 µA  0.451 / 0.407 / 0.549  44.89 / 43.15 µA    4.96 µs / 87 ns
tt 100 °C  62.75 / 62.85 / 62.20  219 µA  0.436 / 0.403 / 0.596  63.13 / 61.19 µA    4.38 µs / 101 ns
ss         52.24 / 52.36 / 51.60  183 µA  0.470 / 0.426 / 0.652  52.68 / 50.84 µA    5.39 µs / 105 ns
ss 0 °C    36.51 / 36.65 / 36.13  128 µA  0.489 / 0.435 / 0.613  36.97 / 35.34 µA    6.49 µs / 97 ns
ff         53.89 / 53.99 / 53.66  189 µA  0.416 / 0.382 / 0.489  54.22 / 52.34 µA    3.94 µs / 77 ns
ff 100 °C  75.36 / 75.43 / 74.86  264 µA  0.404 / 0.383 / 0.544  75.68 / 73.61 µA    3.53 µs / 94 ns
=========  =====================  ======  =====================  ==================  ==========================

At 14 µs every output of both ramps equals its DC value. A core held at zero current with the supply up leaves that state within 4 ns at every corner. With xkick taken out of the cell, the bench as it stood with diode loads left the held core at 5 pA at ss and 0 °C, so the start-up circuit is needed.

The bench first loaded each output with a 4/0.5 µm NMOS diode. With the real loads the currents moved by at most 0.6 µA, the instage pin now sits at 0.404 to 0.489 V instead of 0.433 to 0.509 V, and the start times on the slow ramp grew by up to 0.58 µs.

Clock buffers
~~~~~~~~~~~~~

Delays run from the 50% crossing of the rising edge at the pin ck0 to that of the output. Duty cycle and edges are read in the fifth period (clkbuf.sp). ck180 to cks180 equals ck0 to cks0 at every corner, because both phases are the same circuit with the same load. The figures come from tools/bench.sh with the delay pair in place. Before the pair, ck0 to ckd0 was 85.1 ps at tt, 110.1 ps at ss, 68.7 ps at ff, 108.6 ps at ss and 0 °C and 70.5 ps at ff and 100 °C, and the supply was 0.728 mA at tt.

=========  ===========  ===========  ========================  ===========  ========
Corner     ck0 to cks0  ck0 to ckd0  Duty cycle, four outputs  cks0 20-80%  Supply
=========  ===========  ===========  ========================  ===========  ========
tt         76.5 ps      201.1 ps     49.50 to 50.26%           31.6 ps      0.780 mA
tt 0 °C    76.2 ps      200.0 ps     49.49 to 50.27%           30.9 ps      0.781 mA
tt 100 °C  77.5 ps      203.9 ps     49.55 to 50.19%           33.6 ps      0.782 mA
ss         97.6 ps      269.1 ps     49.55 to 50.38%           42.0 ps      0.711 mA
ss 0 °C    96.3 ps      266.4 ps     49.45 to 50.47%           39.2 ps      0.714 mA
ff         62.3 ps      153.8 ps     49.59 to 50.07%           25.0 ps      0.859 mA
ff 100 °C  63.9 ps      158.8 ps     49.63 to 50.00%           27.6 ps      0.867 mA
=========  ===========  ===========  ========================  ===========  ========

clkbuf.sp loads each output with equivalent gates. In the slice's own loads (benches/retime_window.sp, which holds the four slicers with their DACs and every flip-flop on the digital clocks) cks0 is slower and ckd180 faster. The table gives the rising edge of ckd180 after that of cks0 in those loads, before and after the delay pair, and the other figures after it. An edge in phase with cks180 would come 625 ps after cks0.

=========  ==========================  ==========================  ===============  ============  =================  ========
Corner     ckd180 after cks0, before   ckd180 after cks0, after    ckd duty cycle   cks0 20-80%   ckd180 20-80%      Supply
=========  ==========================  ==========================  ===============  ============  =================  ========
tt         604 ps                      729 ps                      49.40 to 49.42%  50.0 ps       21.2 ps            0.895 mA
ss         597 ps                      769 ps                      49.38 to 49.40%  65.6 ps       28.4 ps            0.816 mA
ff         608 ps                      701 ps                      49.51 to 49.52%  38.8 ps       16.9 ps            0.985 mA
ss 0 °C    599 ps                      770 ps                      49.29 to 49.30%  58.8 ps       26.0 ps            0.817 mA
ff 100 °C  606 ps                      703 ps                      49.53%           43.5 ps       19.0 ps            0.999 mA
=========  ==========================  ==========================  ===============  ============  =================  ========

The supply there is higher than in clkbuf.sp, because the clock switches of the slicers and DACs present more gate than the equivalent load.

Limits
------

=======================================================  ============================================  ======
Requirement                                              Worst case                                    Status
=======================================================  ============================================  ======
termination 85 to 115 Ω at every corner and common mode  91.16 Ω (ff), 108.67 Ω (ss)                   met
switch under 40 Ω from 0.2 to 1.0 V                      36.7 Ω (ss, 0 °C)                             met
pad 200 fF at 0.6 V                                      199.85 fF (tt)                                met
bias about 50 µA an output and 0.2 mA in all, at tt      48.76 µA, 172 µA                              met
bias start-up on both ramps at every corner              starts everywhere                             met
clock duty cycle 47 to 53%                               49.29% (ckd0 in the slice's loads, ss, 0 °C)  met
clock buffers 1.5 mA at tt                               0.780 mA (0.895 mA in the slice's loads)      met
=======================================================  ============================================  ======

The bias supply current exceeds 0.2 mA at 100 °C (219 µA at tt, 264 µA at ff), because the constant-gm current rises with temperature. The budget is stated at tt. pad.sp, term_switch.sp, bias.sp, bias_startup.sp and clkbuf.sp were also run with the passives crossed against the devices, and those figures are in Crossed corners.
