Logic flow failures
===================

word_clk too late for word's hold at the slow corner
----------------------------------------------------

After the sequencer gained the selection step of the training shift (commit 476cb13), the CI run of commit 34a57e5 routed rx_logic with 0 violations, 0.368 ns of setup slack and 5,685 cells, but missed hold by 0.154 ns at the slow corner on word[8] against word_clk (0.063 ns was met at the fast corner). The CI run of commit 57a3ab5 had met the hold row by 0.072 ns with the same constraints, so the miss came with the placement of the new logic.

The toggle flop of rx_gearbox drives the port and the enables of the 24 word and first_half flip-flops. The placer's fanout repair split that net into sg13g2_buf_1 branches of up to eight loads each and left the port's output buffer two of them deep (place2005, place2004). word_clk then reached its pin 1.505 ns after the flop's clock at the slow corner, and word[8] left 0.38 ns after its own. word's hold budget allows a clock tree of up to 4 ns at the user, and word changes half a word_clk period after the capture edge, so word_clk may trail word by about 1 ns. The flow created word_clk only in flow/sta.tcl, after the tree and with one corner loaded, so neither placement nor any repair saw the path.

The fix is in flow/constraint.sdc. Wherever word_clk is not yet the generated clock, that is before the tree and with both corners loaded after it, word_clk is an output of clk200 with a maximum output delay of 4.0 ns from the mean clock arrival at the registers. Timing-driven placement and every later repair then hold the port within 0.9 ns of the registers' clock. In the run below the placement's buffering already left the port on the flop through its output buffer alone, and the repair after the tree found no setup violation. No minimum is set, so the flow adds no delay cells to it, and flow/sta.tcl judges word against the generated clock as before with the same budgets.

The run below is flow/run.sh into its own folder, on commit 49bb4e8 with the fix, read by ``python3 benches/flow_bench.py --read``. It took 18 min 42 s of wall time and 1,893 CPU seconds on two threads, and an earlier run of the same inputs gave the same final database. Timing is from the routed layout (the flow's OpenRCX extraction) at one Liberty corner at a time.

================================  ========================  ========================
Figure                            CI run of commit 34a57e5  with the word_clk budget
================================  ========================  ========================
violations                        0                         0
setup slack, slow and fast        0.368 ns, 1.365 ns        0.382 ns, 1.407 ns
hold slack, slow and fast         -0.154 ns, 0.063 ns       0.235 ns, 0.071 ns
word hold, slow and fast          -0.154 ns, 0.512 ns       0.895 ns, 0.950 ns
word_clk flop clock to pin, slow  1.505 ns                  0.443 ns
cells                             5,685                     5,718
================================  ========================  ========================

The worst hold slack after the fix is the reset synchroniser's two flip-flops at the fast corner, as in the runs before the miss.
