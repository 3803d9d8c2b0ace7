Digital back end
================

Five static CMOS blocks carry the slicer decisions to the eight output bits: the SR latches (rx_sr), the unrolled select muxes (rx_mux), the flip-flop (rx_dff), the divide-by-four (rx_div4) and the 1:4 demux (rx_demux4). Each is a hand-written netlist of sg13_lv_nmos and sg13_lv_pmos with transmission gates where noted. No standard cell is used.

rx_sr
-----

The latch has two output drivers on q. A 2.4 µm PMOS, driven through the set inverter, pulls q up while s is high, and a 1 µm NMOS pulls it down directly while r is high. A hold loop, an inverter and two stacks back onto q, keeps q while both inputs are low in the slicer's reset. Each half of the loop is cut off by the input that overrides it, so the drivers never fight the loop, and the loop can be full strength. q is therefore a strong static output in every state. s and r are never high together, because the slicer raises one output at most.

rx_mux
------

Both data inputs pass through an inverter and then through a transmission gate to one output inverter (1.2/2.4 µm), so q is always driven by a full inverter. The gates are controlled by seli and selb. While force is low, seli is sel passed through a transmission gate and selb is an inverted copy of sel passed the same way. While force is high, value takes the place of sel. Both polarities of the select therefore arrive within one stage of sel, which matters because sel is the other mux's q and the two muxes form a loop. The output inverter is sized for the other mux's select input, the retiming flip-flop and 5 fF of route.

rx_dff
------

The flip-flop is a transmission-gate master-slave with clocked keepers. The clock pin drives one minimum inverter (0.3/0.6 µm), which is followed by two more. The master and slave gates switch on the last two nodes of that chain, so the sampling instant lies about two inverter delays after the clock edge. This is deliberate. It shortens setup, which sets the retiming window at ss, and lengthens hold, where the window has hundreds of picoseconds to spare. The same delay is in every flip-flop on a clock, so a shift register of rx_dff keeps its hold margin.

rx_div4
-------

Two flip-flop stages form a two-bit Johnson counter on the rising edge of clk. Stage a takes the inverse of stage b and stage b takes stage a, and clk200 is stage b through a two-inverter buffer. While rst_n is low, the master NAND of each stage forces its output high and the slave keeper NAND forces its node high, so both stages read zero and clk200 is low with or without a clock.

clk200 rises on the second rising edge of clk after rst_n rises and falls on the fourth. The first counted edge must come at least the recovery time after rst_n (table below). If rst_n rises within that time before an edge, that edge is not counted and clk200 rises one edge later. If rst_n rises while clk is high, the next edge is the first. The reset sweep found no other count at any corner.

rx_demux4
---------

Four flip-flops form the shift register on the rising edge of clk. din enters stage 3, and stage 0 holds the oldest bit. clk200 drives one inverter (0.4/0.8 µm), whose output clocks four more flip-flops on the falling edge of clk200. q0 takes stage 0 and q3 takes stage 3.

Each of the eight flip-flops is the rx_dff circuit written out in the block's own netlist, with the same devices, sizes and wire loads, and with its nets prefixed by its stage (s3_m1, o0_clkb). The block instantiates no other cell, so its layout can be drawn and checked on its own. A change to rx_dff must be copied into every flip-flop of rx_demux4. With the inline flip-flops the functional bench reproduces the table below at tt, ss and ff, and at tt every printed digit is the same as with rx_dff instances.

In the slice rx_div4 runs on ckd0 and both shift registers on ckd180. clk200 falls one divider delay (0.21 to 0.41 ns) after a ckd0 edge, so the load lies 0.82 to 1.02 ns after the shift before it and 0.23 to 0.43 ns before the shift after it. The shift outputs move only a clock-to-q delay (at least 144 ps) after that next shift, which leaves the load flip-flops hundreds of picoseconds beyond their setup and hold. The functional bench checks this with clk200 from rx_div4 on the opposite phase.

Ports
-----

=========  ===================================  =========  ============================================
Block      Port                                 Direction  Function
=========  ===================================  =========  ============================================
rx_sr      s, r                                 in         slicer outputs, both low in reset
rx_sr      q                                    out        decision, held through the slicer's reset
rx_mux     d0, d1                               in         branch 0 and branch 1 latch outputs
rx_mux     sel                                  in         the other phase's mux output
rx_mux     force, value                         in         force the select to value
rx_mux     q                                    out        d1 when (force ? value : sel) is high, else d0
rx_dff     d, clk, q                            in/out     positive-edge flip-flop
rx_div4    clk, rst_n                           in         800 MHz clock, asynchronous reset, active low
rx_div4    clk200                               out        clk divided by four, low in reset
rx_demux4  din, clk                             in         serial bits and their 800 MHz clock
rx_demux4  clk200                               in         load on the falling edge
rx_demux4  q0, q1, q2, q3                       out        q0 the oldest bit
=========  ===================================  =========  ============================================

Each block has vdd and vss as its last two ports.

Figures
-------

Every figure comes from the schematic, with estimated wire loads. The benches feed every input and clock from a 50 Ω source with 80 ps ramps through two inverters of the kit, whose last stage is sized per pin for edges of 40 to 54 ps (20 to 80%) at tt. These drivers are real devices, so the edges are 54 to 78 ps at ss and 29 to 45 ps at ff. Each output carries its next stage: the rx_sr output a mux input and 3 fF, the mux output a second mux's select, an rx_dff and 5 fF, and the flip-flop and demux outputs an inverter and 5 fF. Delays are from 50% to 50% at the pins. Setup and hold come from a sweep of the data edge against the clock edge in 5 ps steps, for a rising and a falling data edge. Setup is the latest data edge that is still taken with clock-to-q within 10% of its value for an early edge, and hold is the earliest data edge after which the old value stays on q with no glitch beyond 10% of vdd. Each is the worse of the two polarities.

================================================  ============  ============  ============  ===================
Figure                                            tt            ss            ff            Bench
================================================  ============  ============  ============  ===================
rx_sr, s to q (budget 60 ps at tt)                74 ps         105 ps        53 ps         digital_timing.sp
rx_sr, r to q (budget 60 ps at tt)                47 ps         67 ps         34 ps         digital_timing.sp
rx_mux, sel to q, four cases (budget 60 ps)       149 to 195    210 to 277    108 to 140    digital_timing.sp
rx_mux, d0 or d1 to q, three cases                134 to 156    191 to 221    97 to 112     digital_timing.sp
rx_mux, forced select, four checks                correct       correct       correct       digital_timing.sp
rx_dff, clock to rising q                         201 ps        287 ps        144 ps        digital_timing.sp
rx_dff, clock to falling q                        245 ps        352 ps        174 ps        digital_timing.sp
rx_dff, setup                                     -4 ps         -4 ps         -5 ps         dff_window.sp
rx_dff, hold                                      70 ps         98 ps         52 ps         dff_window.sp
rx_div4, rst_n recovery before the first edge     39 ps         59 ps         30 ps         div4_reset.sp
rx_div4, ckd0 edges from rst_n to clk200 rising   2             2             2             demux_function.sp
rx_div4, ckd0 rising to clk200 falling            288 ps        414 ps        205 ps        demux_function.sp
load (clk200 falling) after the previous shift    900 ps        1020 ps       819 ps        demux_function.sp
load before the next shift                        350 ps        230 ps        431 ps        demux_function.sp
8-bit pattern, three words, q0 the oldest         pass          pass          pass          demux_function.sp
rx_sr, one decision per 1.25 ns, alternating      12.0 µA       11.2 µA       12.9 µA       digital_timing.sp
rx_mux, q toggling every 1.25 ns                  21.1 µA       19.8 µA       22.7 µA       digital_timing.sp
four rx_sr and two rx_mux (budget 0.2 mA)         90 µA         84 µA         97 µA         sum of the two rows
rx_dff, data toggling every second cycle          17.5 µA       16.4 µA       18.8 µA       digital_timing.sp
demux chain (budget 0.5 mA)                       251 µA        234 µA        269 µA        demux_function.sp
================================================  ============  ============  ============  ===================

The demux chain is the even and odd retiming rx_dff, rx_div4 and both rx_demux4, each shifting the 8-bit pattern at 800 MHz. The two sums of rx_sr and rx_mux are the measured single-block currents times four and times two. digital_timing.sp and demux_function.sp were also run at the crossed corners, and those figures are in Crossed corners.

Retiming window
---------------

The even mux output carries bit k from its own decision until the odd phase's next decision moves its select, and it is retimed half a period after its sampling edge. The select of bit k was settled one half period earlier, so the setup path runs through the mux data input. The path must fit in 625 ps at ss, and the flip-flop's hold must be shorter than the earliest change of the mux output after the retiming edge at ff.

==============================================================  ==========  ======
Check                                                           Corner      Value
==============================================================  ==========  ======
slicer budget (rx_sa)                                           ss          150 ps
rx_sr, s to q                                                   ss          105 ps
rx_mux, d to q                                                  ss          221 ps
rx_dff, setup                                                   ss          -4 ps
sum, against 625 ps                                             ss          472 ps
earliest change: rx_sr r to q, rx_mux d to q, rx_mux sel to q   ff          239 ps
rx_dff, hold                                                    ff          52 ps
==============================================================  ==========  ======

The earliest change leaves out the slicer, which only adds to the margin. Both checks hold with over 150 ps to spare, before any skew between the slicer clocks and the digital clocks that rx_clkbuf adds.

Not met
-------

The delays of rx_sr from s (74 ps) and of rx_mux from sel (up to 195 ps) exceed the 60 ps budget at tt, and rx_mux from its data inputs takes up to 156 ps. The retiming window that the budget protects is met, as above. See doc/failures/rx_digital.rst.
