Design review
=============

The plan was reviewed before design by reading it against the specification, with no simulation. Each finding below gives the failing case that was worked through, its severity, what changed, and the test or run that covers it. Where the covering test belongs to a part that is not built yet, the finding also stands in signoff/pending under a key without a colon, and the rule is written into that part's description.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At tt with a 150 mV main cursor and 60 mV of h1 the error slicer must reach 210 mV plus its trim, but 63 codes of the fine step reach about 140 mV. The branch 1 code pins, h1 comes out near 24 mV and nothing reports it.
     - blocks training
     - A shared dac_range input multiplies every DAC unit current by four for level tracking only. Levels are converted back through the measured range ratio, and an end code in either range reports ADAPT_RANGE.
     - rx_dac has the range input now (doc/blocks/rx_dac.rst gives both tables). The dac bench, the logic cases that need and pin the coarse range, and training_done come with the logic and stand in signoff/pending.
   * - DR2
     - With short channels and 0.1 V tails neither input pair conducts well at 0.6 V common mode at ss, 1.14 V, 0 °C, and a PMOS drain at the output node leaves no window for the CTLE's NMOS inputs. Long, weakly inverted devices cannot carry 1.6 Gb/s.
     - blocks the lane
     - Signal-path devices of 0.13 to 0.5 µm in moderate inversion. The input-pair length is taken from a threshold and fT sweep at the crossed corners, both pairs are folded so that neither drain sits at the output, and the bodies of the input pairs are tied to their sources.
     - The recorded benches benches/instage_devices.sp and benches/instage_gm.sp (make instage-sweeps), with their figures in doc/blocks/rx_instage.rst. The sensitivity rows at 0.2, 0.6 and 1.0 V come with the sensitivity bench (pending).
   * - DR3
     - A mean DAC step of 1.5 to 2.9 mV leaves the end steps at 3.2 to 3.4 mV at ss, where the slicer pair's slope is lower.
     - misses dac_step or dac_span
     - The largest step at any code and corner is budgeted at 2.8 mV, the span at the smallest step at 97 mV, and the unit current comes from a replica of the slicer input pair at the CTLE's output common mode.
     - benches/dac_trip.sp at tt, ss and ff (doc/blocks/rx_dac.rst). The dac bench of the configuration (dac_span, dac_step) is pending.
   * - DR4
     - The even mux holds its bit only until the odd phase's next decision moves its select. Retimed on the even phase's own next edge it reads the wrong branch whenever b(k+1) differs from b(k-1).
     - blocks the lane
     - Each mux output is retimed on the opposite phase. Slicer, latch, mux and setup fit in 1 UI at ss, and the retiming hold is shorter than slicer, latch and two mux delays at ff.
     - The lane (prbs_errors_tt), which prints the retiming margin, and the timing table of doc/blocks/rx_digital.rst.
   * - DR5
     - One PRBS7 period shows each phase only half the patterns, and the first bits see an empty channel history.
     - hides a lane or eye failure
     - A preamble at least as long as the pulse response, then at least 254 counted bits.
     - prbs_bits_tt (the lane prints bits and sim_bits).
   * - DR6
     - When adaptation ends, 12 to 24 decisions of a forced error slicer are still in the path to the logic, and verification fails on every run.
     - blocks training
     - A flush of at least 16 cycles, longer than the measured path, after every change of codes, range, select or cal_short and before any vote, update or count.
     - A logic testbench case on the first counted bit. The logic is not built yet (pending).
   * - DR7
     - A far end that ignores sender_idle puts 80 to 100 mV across the shorted termination, the votes become coin tosses and the search ends on an arbitrary code.
     - degrades margin silently
     - After each search, at the trim plus and minus 8 codes, 31 of 32 decisions must agree each way, or CAL_NOT_QUIET is reported.
     - A logic testbench case with a far end that ignores sender_idle. The logic is not built yet (pending).
   * - DR8
     - Faults aimed at lane rows rerun the lane at every corner and break the 30-minute aim.
     - breaks the CI time
     - Faults are aimed at short rows, the model and lane use a 17-code interpolated DAC table in each range, and noiseless trim searches take one decision a step.
     - The run time that .ci/run prints. The faults are not built yet (pending).
   * - DR9
     - 80 to 160 UI of cable flight would be spent waiting in every lane run.
     - breaks the CI time
     - The lane and the model use the channel without its bulk delay, behind a T line of a few UI. The echo off the sender then lands a few UI after the cursor. The loss row is measured on the full model.
     - tests/test_channel.py (pulse against an FFT of S21, delay-free pulse against the full one shifted) and channel_loss.
   * - DR10
     - The blocks of the energy table added up to 7.2 mA, not the 8.8 mA claimed.
     - misleading budget
     - Every block has its current, 9.0 mA or 6.75 pJ per bit in all.
     - energy_per_bit at tt (the lane).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - Each settled level code still holds that slicer's own trim, so h1 = (L(1,1) - L(1,0)) / 2 also holds half the difference of two trims. With trims of +30 and -30 mV and a true h1 of 20 mV the thresholds land 30 mV off, and a noise-free verification still passes.
     - halves a margin silently
     - Subtract each slicer's own trim from its level, after conversion to fine codes, before h1 is computed.
     - A logic case with opposite trims in one phase that checks the final codes against the known h1. The logic is not built yet (pending, review2-h1-trim).
   * - R2.2
     - The idle request and the idle level each cross the channel, whose bulk delay is 111 ns in the project's model (doc/blocks/channel.rst), so the shorted inputs go quiet only some 220 ns after the request. The flush and the first vote end at 120 ns, so the sign bit is decided on live data.
     - degrades margin silently
     - After sender_idle and cal_short are asserted, a programmable wait of at least 200 cycles before the first vote, and a far end in the logic testbench with a realistic request-to-idle delay.
     - The logic and its testbench are not built yet (pending, review2-idle-wait).
   * - R2.3
     - No configuration checks DRC or LVS of the drawn blocks or simulates their fresh extraction, so a wrong layout would pass every row.
     - hides a layout fault
     - A configuration of kind analog for each of rx_term and rx_instage, and each block's layout key in signoff/rx.toml, so that every run extracts the layout built from source.
     - The layouts are not drawn yet (pending, review2-layout-configs).
   * - R2.4
     - The edges and bit order of word[15:0] against word_clk are not defined, so a user may capture on the edge where it changes.
     - data corruption at the user
     - word changes on the falling edge of word_clk, is captured on the rising edge, and holds its oldest bit in word[0]. The testbench captures on word_clk and the flow constrains these outputs.
     - The logic is not built yet (pending, review2-word-timing).
