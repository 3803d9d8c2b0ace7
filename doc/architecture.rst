Receive slice architecture
==========================

The slice takes the two pads of an LVDS-style NRZ link at 1.6 Gb/s and delivers eight bits at 200 MHz (d[7:0] with clk200), which the logic packs into 16-bit words at 100 MHz. It is built from the 1.2 V devices of IHP SG13G2 (sg13_lv) and runs from one 1.2 V supply.

::

  padp/padn -> rx_pad -> rx_term -> rx_instage -> rx_ctle -> 4 x (rx_sa + rx_dac) -> 4 x rx_sr
                                                                                        |
  ck0/ck180 -> rx_clkbuf -> slicer clocks (cks0, cks180)                      2 x rx_mux (unrolled select)
                         -> digital clocks (ckd0, ckd180) -> rx_dff retiming on the opposite phase
                                                          -> rx_div4 -> clk200
                                                          -> 2 x rx_demux4 -> d[7:0]
  rx_bias -> reference currents of rx_instage, rx_ctle and rx_dac

Each block is one subcircuit in one file under cir/. The top level (cir/rx_slice.sp) only wires them together.

Signal levels
-------------

===============================  ===========================================================
Node                             Level
===============================  ===========================================================
pads                             common mode 0.2 to 1.0 V, up to 350 mV differential peak
rx_instage outputs               common mode 0.70 to 0.85 V
rx_ctle outputs (slicer inputs)  common mode 0.75 to 0.95 V, main cursor 100 to 200 mV
digital nets and DAC codes       CMOS, 0 V and vdd
clocks                           CMOS, 800 MHz, rising edge of ck0 samples the even bits
===============================  ===========================================================

Top level
---------

========================================  =========  ===================================================
Port                                      Direction  Function
========================================  =========  ===================================================
padp, padn                                in         receiver pads, after the package
ck0, ck180                                in         800 MHz phases, ck180 is ck0 delayed by 625 ps
rst_n                                     in         asynchronous reset of the divide-by-four, active low
dac_e0[6:0], dac_e1[6:0]                  in         even phase codes, branch 0 and branch 1, two's complement
dac_o0[6:0], dac_o1[6:0]                  in         odd phase codes, branch 0 and branch 1
shift_on, shift[1:0]                      in         training shift of rx_ctle's output and its setting, low in data mode
sel_force, sel_value                      in         force the unrolled select of both phases to sel_value
cal_short                                 in         close the short switch of the termination
d[7:0]                                    out        eight bits, oldest in d[0], even bits in d[0], d[2], d[4], d[6]
clk200                                    out        200 MHz, d changes on its falling edge
vdd, vss                                  supply     1.2 V
========================================  =========  ===================================================

In SPICE the buses are flattened with the bit number appended (dac_e0_6 ... dac_e0_0, d7 ... d0). Bit 6 of a code is its sign.

Blocks
------

============  ==========================================================  ===============================================================
Block         Subcircuit ports                                            Behaviour
============  ==========================================================  ===============================================================
rx_pad        pad vdd vss                                                 kit ESD diodes (diodevdd_2kv, diodevss_2kv) and the pad metal,
                                                                          200 fF at 0.6 V in all
rx_term       inp inn cal_short vdd vss                                   two 50 ohm rppd arms, centre tap to vss through cap_cmim only,
                                                                          transmission gate across inp and inn closed while cal_short is high
rx_instage    inp inn outp outn ib vdd vss                                dual input stage with latch load, gain 0 to 4 dB, output common
                                                                          mode 0.70 to 0.85 V
rx_ctle       inp inn outp outn cm ib shift_on shift1 shift0 vdd vss      source-degenerated CTLE at 2 mA; cm is a replica of its output
                                                                          common mode for the DACs, not a tap on outp and outn; while
                                                                          shift_on is high, outp - outn moves down by the training shift
                                                                          of setting shift1..shift0 (doc/blocks/rx_ctle.rst)
rx_sa         inp inn clk outp outn intp intn vdd vss                     StrongARM slicer; resets while clk is low, decides on the rising
                                                                          edge; outp and outn are both low in reset and outp rises when
                                                                          v(inp) - v(inn) exceeds the threshold; intp and intn are its
                                                                          integrating nodes, where the DAC injects
rx_dac        intp intn clk cm ib c6 c5 c4 c3 c2 c1 c0 vdd vss            7-bit current-injection DAC, code c6..c0 in two's complement;
                                                                          a positive code raises the slicer's threshold
rx_sr         s r q vdd vss                                               SR latch; s high sets q, r high clears it, both low hold
rx_mux        d0 d1 sel force value q vdd vss                             q = d1 when (force ? value : sel) is high, else d0
rx_dff        d clk q vdd vss                                             positive-edge flip-flop
rx_div4       clk rst_n clk200 vdd vss                                    divide-by-four of clk, clk200 low while rst_n is low
rx_demux4     din clk clk200 q0 q1 q2 q3 vdd vss                          four-stage shift register on the rising edge of clk, loaded into
                                                                          q0..q3 on the falling edge of clk200, q0 the oldest bit
rx_clkbuf     ck0 ck180 cks0 cks180 ckd0 ckd180 vdd vss                   slicer clocks (cks) and digital clocks (ckd), each in phase with
                                                                          its input, duty cycle 47 to 53%
rx_bias       ib_instage ib_ctle ib_dac vdd vss                           constant-gm reference with start-up; each output sources about
                                                                          50 uA at tt into a diode-connected NMOS of the block it feeds,
                                                                          at a pin voltage of 0.3 to 0.8 V
============  ==========================================================  ===============================================================

Clocking and retiming
---------------------

The even slicers decide on the rising edge of cks0 and the odd slicers on the rising edge of cks180. The even mux selects with the odd mux output, and the odd mux with the even mux output, so each picks the slicer whose branch matches the previous bit. A mux output is valid from its own decision until the other phase's next decision moves its select. The even mux output is therefore retimed on ckd180 and the odd one on ckd0. rx_clkbuf delays the digital clocks by two more inverters than the slicer clocks, so the retiming edge comes 76 to 145 ps after the half-period point (701 to 770 ps after the sampling edge, retime_window.sp on the schematic at tt, ss, ff and the crossings), and a decision at 2 mV, which reaches the mux output up to 611 ps after its sampling edge at ss and 0 °C, is still retimed right (design review R3.9). Both rx_demux4 shift registers run on ckd180, so the odd bit that follows an even bit enters the same stage on the same edge. rx_div4 runs on ckd0, so the load on the falling edge of clk200 falls half a clock period away from every shift.

Branch 1 of each phase serves a previous bit of 1 and takes the threshold +h1. Branch 0 serves a previous bit of 0 and takes -h1. Each slicer also carries its own offset trim in the same code.
