Training logic
==============

rx_logic is not built yet. This page holds the rules that it must follow, so that they are fixed before its RTL is written. It will be synthesisable SystemVerilog in the clk200 domain, with an asynchronous reset that is released synchronously.

Outputs to the user
-------------------

The 8-to-16 gearbox makes word[15:0] and a 100 MHz word_clk from a toggle flop. word changes on the falling edge of word_clk and is captured by the user on the rising edge, which leaves half a period for a clock tree at the user. word[0] is the oldest bit, in the same order as d[0]. The testbench captures word on the rising edge of word_clk, and the flow constrains word against word_clk.

Flush
-----

Every change of DAC codes, dac_range, sel_force, sel_value or cal_short is followed by a flush of at least 16 cycles before any vote, update or count. The flush must be longer than the measured path from slicer to logic.

Offset calibration
------------------

Calibration asserts sender_idle and cal_short and then waits a programmable time of at least 200 cycles before the first vote, because the idle request and the idle level travel through the whole channel. The logic testbench's far end answers sender_idle after a realistic delay. Each slicer's trim is found by a 7-bit successive approximation on a majority of 32 decisions a bit. The input is then checked to be quiet: at the trim plus and minus 8 codes, at least 31 of 32 decisions must agree each way, or CAL_NOT_QUIET is reported. A trim at either end of the range reports CAL_RANGE.

Adaptation
----------

With dac_range set and the select forced to branch p, slicer S(phase, p) tracks the level L(1, p) by sign-sign updates on the samples whose reference bits are (1, p). The settled codes are averaged, converted to fine codes through the measured range ratio, and each slicer's own trim is subtracted from its level before h1 is formed:

   h1 = ((L(1,1) - trim(1)) - (L(1,0) - trim(0))) / 2

The thresholds are then trim(p) ± h1, plus for branch 1 and minus for branch 0. h1 is clamped at zero, so that the threshold of branch 1 never lies below that of branch 0. With branch 1 deciding 1 and branch 0 deciding 0 in one phase while the other phase holds the opposite pattern, the two cross-fed muxes would form an inverting loop and oscillate until the next decision. A code at either end of its range in either range reports ADAPT_RANGE. A testbench case with opposite trims in one phase checks the final codes against the known h1.
