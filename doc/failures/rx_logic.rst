Logic failures
==============

Vote and multiply paths too long for 5 ns
-----------------------------------------

The first sequencer took its vote in the same cycle as the last observed decision, formed h1 with one multiplier and counted checker errors in one adder chain. A trial timing run on the slow Liberty (1.08 V, 125 °C) with the 5% derate missed setup by 1.6 ns in the vote path and by 2.1 ns in the h1 multiplier, and the error counter missed too. The vote now takes a registered score one cycle later (a window is 16 cycles of flush, 8 of observation and 1 of vote), h1 is formed by shift and add over 15 cycles, the checker's reference bits are registered, the error counter is staged, and APB writes take effect one cycle after the access phase. That timing run was a quick check outside the flow, with ideal wires and clocks and input and output delays of 1 ns assumed; the flow's own figures come with the flow.

Level search from code 0 too slow
---------------------------------

With ±1 steps from code 0, a level near code 55 in the range would not have settled before the 32 iterations that are averaged. Each tracking pass now first finds its level by a 7-bit successive approximation and only then runs the sign-sign updates.

Icarus Verilog reads less than Verilator
----------------------------------------

An enum comparison written straight into a port connection made Icarus Verilog 13 report that it "requires an explicit cast" at an unrelated line, and Icarus refuses a signal used before its declaration, which Verilator's lint accepts. The comparison now drives a signal of its own, and every signal is declared before use.
