Real-number model and logic testbench
=====================================

The model is the receive slice in SystemVerilog with real numbers, one block a file under model/sv/. It runs on a fixed time step of ui/32 (19.53 ps at 1.6 Gb/s) and takes every figure from a parameter file. rx_logic is trained on it in two places: the training harness build/model/rx_train, which the model bench runs at each corner, and the logic testbench, which benches/logic_bench.py runs case by case. Both are one Verilator binary, built from the same sources by tb/Makefile. Every figure on this page comes from the model, not from a schematic or an extracted layout.

Blocks
------

The step index is n, the time step is Δ = ui/32, and bit k of the far end is on the line from step 32k. The four slicers are named e0, e1, o0 and o1 (phase, then branch).

========================  ======================================================================================
Block                     Behaviour
========================  ======================================================================================
rx_time_model             steps of Δ, checked against ui/32 at every step
rx_clock_model            ck0 rises at the even sampling instants, n = round(sample_even/Δ) + 64m, and ck180 at
                          n = round(sample_odd/Δ) + 32 + 64m, each high for 32 steps. The slicer and digital
                          clocks of the slice are taken as the same edges.
rx_far_end_model          PRBS7 (x^7 + x^6 + 1) from seed 0x7F, a_k = ±1. From idle_delay after sender_idle rises
                          until idle_delay after it falls, a_k = 0 (the line at its common mode). Two options:
                          ignore_idle keeps sending, round_trip adds twice the channel's bulk delay (2 × 111 ns).
rx_channel_model          y(n) = front_offset + s g Σ a_k p(n − 32k), with p the pulse of the parameter file,
                          g = short_ratio while cal_short is high and 1 otherwise, and s a case scale (1 unless
                          a case sets it)
rx_noise_model            a fresh Gaussian sample of noise_rms every step, added to y at the slicer inputs
rx_slicer_model           on the rising edge of its clock, decides y + noise > T, where T is the trip point of its
                          DAC table in the range that dac_range selects, linear between the 17 table codes, plus
                          its extra_offset. Both outputs are low while the clock is low.
rx_sr_model               set by outp, cleared by outn, one step late
rx_mux_model              q = d1 when (sel_force ? sel_value : sel) is high, else d0, one step late. The even mux
                          selects with the odd mux output and the odd mux with the even one.
rx_dff_model              retiming flop, the even mux on ck180 and the odd mux on ck0
rx_div4_model             clk200 toggles on every second rising edge of ck0 and is low while rst_n is low
rx_demux4_model           shifts on ck180 and loads on the falling edge of clk200, oldest bit in q[0].
                          d[0], d[2], d[4], d[6] come from the even demux and d[1], d[3], d[5], d[7] from the odd.
rx_slice_model            wires the blocks together, with the ports of the slice
========================  ======================================================================================

The one-step delays of the latch and the mux keep the cross-fed muxes from forming a zero-delay loop in simulation. Each decision carries a tag through latch, mux, flop and demux: the step at which it was made, the selected branch and a version number of the settings (codes, dac_range, sel_force, sel_value, cal_short) in force at that step. The harness uses the step and branch to tie each bit of d to the lane's bit index. The testbench uses the version to find stale bits. With the poison input set, every bit that reaches d after a change of settings made since its decision is inverted.

Noise
-----

The noise is Gaussian with an rms of noise_rms, independent from step to step, so each decision sees an independent sample of that rms. It is drawn by xorshift64* and the Box-Muller transform from the file's seed, so that runs repeat exactly. The test parameter set uses 1.0 mV rms. A scratch run of the noise block alone gave 1.003 mV rms and a mean of −0.003 mV over 102,908 steps. The eye file reports the noise-free y, because the transistor lane it is compared with has no noise.

Kickback
--------

The four slicers share v(ctp, ctn). When a phase's clock rises, the input pairs of its two slicers switch on and draw charge from the CTLE outputs, so the slicer input dips inside the aperture and recovers within about 100 ps. The model carries this as the key kickback, a ratio r_j of the differential slicer input to its value 50 ps ahead of the clock edge, sampled at j ui/32 after the clock crossing. The ratio is linear between samples and runs to 1 one step before the first sample and one step after the last. The model bench measures it on the whole slice at the corner (Lane bring-up, section Block runs).

The kick is applied to the eye file. For counted bit k the slicer input at an instant of the window is y, linear between steps, times the ratios of the clock crossings of bits k − 1, k and k + 1. The window is placed on the clock crossing (sample_even or sample_odd after the launch of the bit) and not on the step at which the model's slicer decides, which lies up to half a step away. The input is read at the two ends of the window, at every step inside it and at every kick sample inside it, so that a dip between two steps is not missed.

The decisions stay on y + noise without the kick. The DAC tables come from a trip search in which each table slicer kicks its own 300 Ω source and the trip is read at the slicer pins 50 ps ahead of the edge, so each trip point is already a pre-edge input and holds that slicer's own kick. A slicer at its trip point draws equal charge from both inputs, so it is expected to add little differential kick of its own. The measured ratio, by contrast, comes from two slicers far from their trip. Applying it to the decisions would count the kick twice. What the tables lack is the kick of the partner slicer on the shared input, which is not modelled. In data mode it cannot change a decision, because the input lies about 100 mV from either threshold. During level tracking a slicer's threshold sits near a level, and the partner's kick is expected to lower the levels that the logic would find in the transistors by up to about half the measured dip. The model does not show this, and no transistor run has measured it.

In data mode the two slicers of a phase decide alike, so a kick that depends on their decisions is odd in the input and is contained in the ratio measured on a long run of ones. A least-squares fit on the waveforms of the lane run at tt (a ratio and a term in the sign of the decision at each delay) gave a decision term of at most 7.5 mV inside the aperture and up to 18 mV from 120 to 200 ps, after the latch has regenerated. The model carries no separate decision term.

Large-signal ratio
------------------

The model bench takes the pulse from the small-signal response of the front end, which cannot see that rx_instage compresses the lane's swing. The same block run reads the slicer input for a long 1 and a long 0 of the far end (two operating points), and the pulse is scaled by the ratio of that long-run level to the small-signal level at DC. The ratio is printed as model.large_signal_ratio. It treats the compression as one gain at the long-run swing, which holds as long as the eye is set by levels near that swing.

Without the ratio, the lane with the drawn rx_term and rx_instage gave a model agreement of 15.6, 6.7 and 25.3% at tt, ss and ff (CI run on commit 7d54494), while the ratios of that run were 0.83, 0.91 and 0.82 and the lane's eye over the model's 0.87, 0.94 and 0.80.

Parameter file
--------------

The file is text with one key a line and its values after it, whitespace-separated, in SI units. Lines that start with # are comments. model/params.py writes and reads it (write(path, values), read(path)), and the model reads it again with its own parser.

==================================  ============================================================================
Key and values                      Meaning
==================================  ============================================================================
corner NAME                         corner of the block runs behind the file
ui T                                unit interval (s)
samples_per_ui 32                   samples of the pulse a unit interval, which must equal the model's 32
pulse N v0 ... v(N−1)               differential pulse at the slicer input for a bit of +1 against the mid level,
                                    sample k at k ui/32 after the bit's launch, large-signal ratio included (V)
sample_even T, sample_odd T         time after a bit's launch at which its phase samples it (s)
aperture_start T, aperture_stop T   window around the sampling instant over which the eye is read (s)
kickback N r0 ... r(N−1)            ratio of the slicer input to its value ahead of the clock edge, sample j at
                                    j ui/32 after the clock crossing (see Kickback)
front_offset V                      differential offset of the front end at the slicer input
noise_rms V                         rms of the noise at the slicer input
short_ratio X                       part of the sender's differential signal left across the shorted termination
idle_delay T                        from sender_idle to the idle level at the slicer
cm V                                slicer input common mode
table_codes 17 c0 ... c16           codes of the DAC tables (−64, −56, ..., 56, 63)
fine_S 17 t0 ... t16                trip point against code with dac_range low, for S = e0, e1, o0, o1 (V)
range_S 17 t0 ... t16               the same with dac_range high (V)
extra_offset_S V                    offset added to slicer S (0 unless a testbench case sets it)
seed N                              seed of the noise
eye_bits FIRST COUNT                bits of the eye run, read on bits FIRST to FIRST + COUNT − 1
==================================  ============================================================================

Assertions
----------

Each assertion stops the run with a message and a non-zero exit code.

==================================================  =========================================================
Assertion                                           Checked
==================================================  =========================================================
file present, every key once, no unknown key,       when the file is read
counts equal to the values given, every value a
number
samples_per_ui equal to 32                          when the file is read
cm inside 0.5 to 1.1 V                              when the file is read
ui, noise_rms, idle_delay positive or zero,         when the file is read
short_ratio in 0 to 1, table codes rising within
−64 to 63, aperture_start not after aperture_stop
kickback of 1 to 32 samples, each within 0.25       when the file is read
to 1.5
time step within 1 fs of ui/32                      every step
magnitude of y under 0.6 V                          every step
code known and inside the table's codes             every decision
==================================================  =========================================================

Test parameter set
------------------

tests/cases/model_params_tt.txt is written by tests/cases/make_model_params.py, and says so in its first line. The pulse is the channel of model/channel.py without its bulk delay but with the 3-UI T line of channel.sp, behind a far end taken as 0.7 V behind 100 Ω (its 350 mV into the termination at DC), through pole-zero fits of the front end at tt: rx_instage with 1.9 dB and a pole at 0.88 GHz, rx_ctle with −4.13 dB, a zero at 198 MHz and a double pole at 1.06 GHz that gives its 8.5 dB of peaking at 800 MHz. At the best sampling instant (2.773 ns after launch) the main cursor is 158.9 mV, h1 20.5 mV and the residual ISI 78.0 mV. short_ratio (0.278) follows from the 99.7 Ω termination and the 19.2 Ω switch against the 100 Ω of the line, and idle_delay (3.75 ns) is the T line crossed both ways. The DAC tables are those of rx_dac at tt, the same for all four slicers, and the file has no offsets of its own. Its kickback is 1 at each of 8 samples, because the pole-zero fits carry no slicer load. When the model bench writes a parameter file at tt, it can replace this one.

Training harness
----------------

::

  build/model/rx_train +params=PATH +trace=PATH +eye=PATH

It trains rx_logic through the training library (doc/library.rst), which runs in its own thread and reaches the register block over DPI-C one APB access at a time: rx_open, rx_train with a limit of 13,333 status polls (the 40,000 cycles that the harness allowed before), and the reads of trims, codes, levels and h1. It prints one figure a line as ``name = value``. It then holds the line at its mid level until the channel has forgotten the training data, sends PRBS7 from seed 0x7F with the trained codes and the select free, and writes one row for each bit of eye_bits. It exits non-zero if an assertion fires, the parameter file is missing or garbled, or the library returns an error code. An optional +range_ratio=N writes the RANGE_RATIO register before training, to try values of its reset value. No case uses it.

========================================  ==================================================================
Figure                                    Meaning
========================================  ==================================================================
train_us                                  reset release to train_done or train_fail (µs)
trained                                   1 when training ended with done, no failure and status 0
status                                    status code of rx_logic
train_cycles                              clk200 cycles from reset release to the end of training
code_e0, code_e1, code_o0, code_o1        final codes
trim_e0, trim_e1, trim_o0, trim_o1        trims found by calibration
h1_even, h1_odd                           h1 in fine codes, as rx_logic computed it
level_11_even ... level_10_odd            averaged level codes (coarse codes) of passes A and B
eye_bits                                  rows written to the eye file
========================================  ==================================================================

The trace has one row on each change: ``cycle state e0 e1 o0 o1 dac_range sel_force sel_value``, with the state read from the status register. model/plot_trace.py turns it into a PNG of 4 × 3 inches at 72 dpi (``python3 model/plot_trace.py TRACE PNG``). The eye file has one row a counted bit: ``bit phase sent previous_sent selected_branch threshold_v y_min_v y_max_v``, phase 0 for even. threshold_v is the trip of the slicer that the mux selected, and y_min_v and y_max_v bound the noise-free slicer input over the aperture window, with the kickback applied (see Kickback).

On tests/cases/model_params_tt.txt the harness trained in 33.8 µs (6,763 cycles) with codes −6, 4, −5, 4 and h1 of 5.0 and 5.25 fine codes, and the eye over its 254 bits was 244.1 mV with every selected branch equal to the previous bit sent. The run takes about 6 s of CPU.

Logic testbench
---------------

benches/logic_bench.py builds the binary with ``make -C tb logic`` and runs each case as ``build/tb/rx_logic_tb +params=tests/cases/model_params_tt.txt +case=NAME`` in its work folder ($SIGNOFF_DIR, or build/logic by hand), two at a time. It prints one line a case, then ``cases = N`` and ``failures = N``. It exits non-zero when $SIGNOFF_HEADER or $SIGNOFF_NETLIST names no file, the parameter file is missing, the build fails, a run exits non-zero or a case's result line is missing or garbled. The logic takes nothing from the kit, so the two files are only checked.

Three checks recur. A trim passes when it lies within two codes of the code whose fine trip equals front_offset. The final codes are formed correctly when each equals its trim plus (branch 1) or minus (branch 0) the logic's own h1, rounded. A final code is accurate when it lies within two codes of the code whose fine trip equals front_offset ± h1, where h1 is the pulse one unit interval after the sampling instant of that phase. The codes are read from the tables with the case's own offsets and bends. Every case must end within the cycle limit. The labels in parentheses (DR6, R2.1 and so on) are the findings of the Design review that a case covers.

.. list-table::
   :header-rows: 1
   :widths: 16 38 34 12

   * - Case
     - Set-up
     - Checks
     - Expected
   * - normal
     - slicer offsets of +7, −5, +3 and −9 mV
     - trims, codes formed
     - done
   * - cal_range
     - slicer e0 offset by +150 mV, beyond the DAC span
     - status
     - CAL_RANGE
   * - not_quiet
     - far end ignores sender_idle (DR7)
     - status
     - CAL_NOT_QUIET
   * - adapt_range
     - pulse scaled by 1.8, so that the levels pass the end of the coarse range
     - status
     - ADAPT_RANGE
   * - first_bit
     - as normal, with every stale bit inverted (DR6)
     - at least one stale bit reaches the logic, trims, codes formed
     - done
   * - opposite_trims
     - slicers e0 and e1 offset by +30 and −30 mV (R2.1)
     - trims, codes formed, codes accurate
     - done
   * - idle_round_trip
     - far end goes idle only after the channel's round trip, IDLE_WAIT written to its floor of 200 (R2.2)
     - trims, codes formed
     - done
   * - word_order
     - as normal, then 64 words captured on the rising edge of word_clk (R2.4)
     - codes formed, word changes only on the falling edge of word_clk, the bits (word[0] first) follow the PRBS7 recursion
     - done
   * - compressive_range
     - coarse tables bent so that each trip lies up to 40% below the line of the centre slope, with the same reach at both ends (R3.8)
     - trims, codes formed, codes accurate
     - done
   * - library_cal_range
     - as cal_range, trained through the training library
     - the library's return code
     - CAL_RANGE (-11)
   * - timeout_cal
     - calibration time-out written to 20 cycles
     - status
     - CAL_TIMEOUT
   * - timeout_lock
     - lock time-out written to 20 cycles
     - status
     - LOCK_TIMEOUT
   * - timeout_adapt
     - adaptation time-out written to 20 cycles
     - status
     - ADAPT_TIMEOUT
   * - timeout_verify
     - verification time-out written to 20 cycles
     - status
     - VERIFY_TIMEOUT

Results
-------

One run of the bench ``logic`` (``signoff sim signoff/rx.toml logic``) on the RTL with RANGE_RATIO reset to 20 (1.25) and the parameter set of tests/cases with the DAC tables of the current rx_dac gave 13 cases and 1 failure. The case library_cal_range was added with the training library, and the run that added it gave 14 cases and the same failure, with every other case's line unchanged. Codes and trims are e0, e1, o0, o1, and h1 is in fine codes, even then odd.

===================  ======  ==============  ==============  ===========  ======  ===================================
Case                 Result  Codes           Trims           h1           Cycles  Note
===================  ======  ==============  ==============  ===========  ======  ===================================
normal               pass    −13, 11, −11,   −4, 2, −2, 4    8.94, 8.69   6,763
                             13
cal_range            pass                    −64, 0, 0, 0                 633     CAL_RANGE
not_quiet            pass                    −7, 0, 12, 0                 683     CAL_NOT_QUIET
adapt_range          pass                                                 1,334   ADAPT_RANGE
first_bit            pass    −13, 11, −11,   −4, 2, −2, 4    8.94, 8.69   6,763   1,141 stale bits inverted
                             13
opposite_trims       pass    −23, 23, −9, 9  −14, 14, 0, 0   8.56, 9.00   6,763
idle_round_trip      pass    −9, 9, −9, 9    0, 0, 0, 0      9.12, 8.50   6,707
word_order           pass    −13, 11, −11,   −4, 2, −2, 4    8.94, 8.69   6,763   64 words, no PRBS7 mismatch
                             13
compressive_range    fail    −5, 5, −5, 5    0, 0, 0, 0      5.19, 4.94   6,763   codes wanted −9.3, 9.6, −9.3, 9.6
library_cal_range    pass                    −64, 0, −1, 0                642     CAL_RANGE, library returned −11
timeout_cal          pass                                                 479     CAL_TIMEOUT
timeout_lock         pass                                                 1,129   LOCK_TIMEOUT
timeout_adapt        pass                                                 1,155   ADAPT_TIMEOUT
timeout_verify       pass                                                 4,720   VERIFY_TIMEOUT
===================  ======  ==============  ==============  ===========  ======  ===================================

compressive_range is a miss. Its coarse table is bent by 40% toward its ends, so near the levels a coarse code is worth about twice what RANGE_RATIO assumes and h1 comes out at about half the pulse's. One constant cannot follow a table whose step changes along the range; the three recorded attempts (the pages Level conversion in rx_logic, attempts 1 to 3) and the choice of the reset value in the logic manual's register section say why it stays. adapt_range scales the channel so that main cursor plus h1 lies a quarter beyond the coarse table's code 63, since a fixed scale of 1.8 stopped reaching past the range once the lift's switches followed range (the rx_logic failure notes).

Logic fault
-----------

tests/faults/logic_h1_sign.patch is a deliberate test bug for the fault check of signoff/rx.toml. It swaps the sign of h1 between the branches in rx_thresholds, so that branch 1 gets trim − h1 and branch 0 gets trim + h1, and it must make the row logic_failures fail. Verification on the model still passes with the swapped thresholds, because the eye at tt is far wider than 2 h1, so the fault is caught by the check that the codes are formed as trim ± h1 and by the accuracy check. The patch was applied by hand to copies of the project under build/ while RANGE_RATIO reset to 16: the bench gave 6 failures with the patch against 2 without it. The check of signoff passes only once the unpatched bench has no failure, and compressive_range still misses, so the fault is listed as pending.

Building and running
--------------------

``make -C tb train`` builds build/model/rx_train with Verilator (--binary --timing, C++ at the default optimisation), linked with the training library and its DPI-C thread (sw/, compiled with -std=c99 and linked with -pthread). ``make -C tb logic`` copies it to build/tb/rx_logic_tb, because the harness and the cases are one binary that +case selects. The sources are the model files, the RTL listed in rtl/sources.f and tb/rx_tb.sv. A build takes about 110 s of CPU. Then::

  python3 benches/logic_bench.py                 all cases
  python3 benches/logic_bench.py normal          one case
  python3 tests/cases/make_model_params.py       rewrite the test parameter set

The model builds with Verilator only. Icarus Verilog 13 rejects its parameter reader (output arguments of functions, associative arrays with string keys and arrays passed to functions), and the Icarus reset test runs rx_logic without the model.
