Digital back end failures
=========================

Retiming window over 1 UI at ss
-------------------------------

The first rx_dff switched its gates on clk and on one local inverter. A rising data edge then had to pass the master gate and the master inverter before the clock edge, and the setup was 130 ps at tt with clock-to-q pushed out by 10%. At ss the slicer budget, the latch and the mux as they then stood took 476 ps, which left 149 ps for a setup that grows by about 40% from tt to ss like the other delays. Two more minimum inverters were put in the local clock, so the gates switch about two inverter delays after the clock edge. Setup fell to -4 ps at tt and at ss, and hold rose to 70 ps at tt and 52 ps at ff, far below the 239 ps that the mux output holds after the retiming edge at ff. The path now sums to 472 ps at ss. The delay is the same in every rx_dff on a clock, so the shift registers keep their hold margin.

Slow decisions retimed on the wrong edge
----------------------------------------

The retiming window above was closed on a slicer budget of 150 ps, and the digital clocks were taken to be in phase with the slicer clocks. At ss and 0 °C neither held. With 2 mV at the selected slicer, the slicer, the latch and the mux bring the mux output to its new bit 611 ps after the slicer clock edge. In the slice's loads cks0 carries two slicers and two DACs while ckd0 and ckd180 carry only flip-flops, so ckd180 rose 599 ps after cks0. The setup margin was −14 ps, and 5 of the 16 bits of a 2 mV run were the previous bit (benches/retime_window.sp, schematic). tt, ss, ff and ff 100 °C passed, ss with 48 ps.

An inverter pair (0.6/1 µm, then 2.4/4.8 µm) now sits ahead of each digital output inverter of rx_clkbuf. It adds 116 ps at tt, 158 ps at ss and 0 °C and 88 ps at ff and 100 °C. The same bench then gives no wrong bit at any corner or crossing, a setup margin of at least 156 ps (ss and 0 °C) and a hold margin of at least 141 ps (ff). rx_div4 and both rx_demux4 run on the same delayed clocks, so their timing against each other is unchanged.

Mux select through a stacked gate
---------------------------------

The first rx_mux made selb with an AOI gate of two-high NMOS stacks for the force logic and drove q with two tristate inverters. The AOI output carried the wide select devices of both tristates, so sel to q took 200 to 310 ps at tt, and the stacked tristates were half as strong as an inverter of the same width against about 15 fF on q. The select is now passed through transmission gates (sel, and an inverted copy of sel), so both polarities come within one stage, and the data go through transmission gates to a single output inverter. Sel to q came down to 149 to 195 ps and d to q to 134 to 156 ps at tt.

Latch and mux delays over 60 ps
-------------------------------

This is not fixed. At tt a minimum inverter of the kit driving another takes 27 ps, and every output here also carries its route and its next stage, about 18 fF on the mux output. rx_sr takes 74 ps from s and 47 ps from r, and rx_mux takes up to 195 ps from sel and 156 ps from its data inputs. Making the mux 1.5 to 2 times wider took about 30 ps off, but further width mostly adds to the select input of the other mux, which is its own load. The budget exists to close the retiming window, and with the delayed digital clocks that window is met at every corner and crossing with at least 156 ps of setup margin at 2 mV, so the blocks were left at this size.

Demux built from flip-flop instances
------------------------------------

The first rx_demux4 instantiated rx_dff eight times. Both are listed cells, and a listed cell that holds another hides the inner cell's layout, so the demux could not be drawn, extracted or checked as a leaf. The eight flip-flops are now written out transistor by transistor in rx_demux4, as exact copies of the rx_dff circuit, and the block instantiates nothing. benches/demux_function.sp passes at tt, ss and ff with the same delays and current as before.
