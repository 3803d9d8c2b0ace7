Offset and sensitivity benches
==============================

The offset and sensitivity benches trim the slicers of the slice in transistors the way rx_logic does, with a 7-bit successive approximation of each slicer's code at zero differential input. Devices in ngspice are noiseless, so one decision a step replaces the logic's majority of 32. Both are command benches of signoff/rx.toml (benches/offset_bench.py and benches/sensitivity_bench.py) and share benches/slicer_trim.py, which builds the slicer bank as rx_slice wires it and drives the searches.

Paused transients
-----------------

A search needs each decision before it can choose the next code or input, so ngspice runs in pipe mode and one transient is paused after every decision. The bench then reads the decision from the slicer's rx_sr output, reads the slicer input v(ctp) − v(ctn) 50 ps before that slicer's clock edge, and changes codes or inputs by altering DC sources before the transient resumes. Each code pin is driven through 1 kΩ with 20 fF on the pin. The even slicers decide on cks0 and the odd ones on cks180, and each phase's decision is read 50 ps after the other phase's edge, 675 ps after its own. The delay of rx_clkbuf is measured at the start of each transient. The transient uses KLU. Every decision, with its stage, code, source input and slicer input, is written to offset_trace.txt or sensitivity_trace.txt in the run's folder.

Offset bench
------------

Arrangement
~~~~~~~~~~~

===========================  ==========================================================================
Part                         In the bench
===========================  ==========================================================================
rx_sa, rx_dac, rx_sr         four of each, wired as in rx_slice, e0 and e1 on cks0, o0 and o1 on cks180
rx_ctle                      inputs fed from 0.63 vdd through 950 Ω a side, the output common mode and
                             load resistance of rx_instage, and cm driving the four DACs
rx_clkbuf                    800 MHz phases through 50 Ω with 50 ps edges, and 30 fF on each of ckd0
                             and ckd180 for the retiming flops, the divider and the demux
rx_bias                      ib_ctle and ib_dac into their blocks, ib_instage into an NMOS diode like the
                             one in rx_instage
rx_sr outputs                3 fF for the mux input
wire loads                   the estimated loads of rx_slice on the top-level nets
===========================  ==========================================================================

Sequence
~~~~~~~~

h1_init is read from the localparam H1_INIT_DEFAULT of rtl/rx_pkg.sv, and the bench stops if it is missing. It is 8 codes in the runs below. Both phases are searched at once, as the logic does.

=================================  ==============================================  ==================================================
Stage                              Codes                                           Result
=================================  ==============================================  ==================================================
warm-up, 1 period                  e0, o0 at 0, e1, o1 at +h1_init                 level of the slicer input at zero input
trim, branch 0                     e1, o1 at +h1_init                              codes of e0 and o0, 7 decisions each
raw, branch 0                      e0, o0 at 0                                     trip at code 0 within a 4 mV bracket
flush, 1 period                    e0, o0 at −h1_init, input back at zero
trim, branch 1                     e0, o0 at −h1_init                              codes of e1 and o1
raw, branch 1                      e1, o1 at 0
as trimmed, branch 1               e1, o1 at their trim, e0, o0 at −h1_init        residual of e1 and o1 as trimmed, 1 mV bracket
as trimmed, branch 0               e0, o0 at their trim, e1, o1 at +h1_init        residual of e0 and o0 as trimmed
data mode, branch 0                e0, o0 at their trim, e1, o1 at trim + h1_init  residual of e0 and o0 within a 1 mV bracket
data mode, branch 1                e1, o1 at their trim, e0, o0 at trim − h1_init  residual of e1 and o1
both data modes at 0 and 100 °C    the same codes, after a 2-period warm-up        drift
=================================  ==============================================  ==================================================

signoff runs the offset rows at tt alone, one run of the bench for each of 20 samples with seeds 1 to 20. The header of each run loads the mismatch sections of the kit's corner libraries and sets the seed, and the mismatch drawn when the deck is read holds for the whole run, the reads at 0 and 100 °C included. The level at zero input moves by at most 1.1 mV between the three temperatures of one sample, against −4.0 to +4.7 mV across the samples.

Every offset is a trip point at the slicer input less the level that the slicer input shows with zero differential at the CTLE input. The CTLE's own offset is therefore counted with the slicer's, as calibration with shorted inputs sees it. The trip searches bisect the input on one differential source shared by both phases. Each search first tries its expected trip, then widens or bisects its bracket, and each new value serves the search with the widest bracket. rx_ctle peaks, so 575 ps after a step of its input the slicer input still carries most of the step's overshoot (85% in the bench's trace at tt), against 4% after 1.2 ns. A value therefore counts only at edges at least 1.1 ns after it was applied, or 0.5 ns after a step of at most half the resolution, and it stays until both open searches have seen it. A decision of 0 above a decision of 1 ends a search at the middle of that band. The successive approximation ends on the highest code decided 1, so each trip lies up to one DAC step below the level at zero input. The search as trimmed is therefore centred 1.2 mV below that level, the data-mode search on the result as trimmed and the searches at 0 and 100 °C on the data-mode result. The raw search is centred on the trimmed code times a nominal step of 2.2 mV.

Figures
~~~~~~~

========================  ===========================================================================
Figure                    Meaning
========================  ===========================================================================
offset.trimmed_mv         largest magnitude of the residual in data mode over the four slicers
offset.raw_mv             largest magnitude of the trip at code 0, with the partner at its h1_init
                          code
offset.drift_mv           largest magnitude of the residual at 0 and 100 °C, codes trimmed at the
                          corner's temperature (27 °C at tt)
offset.partner_shift_mv   largest change of a residual from as trimmed to data mode
========================  ===========================================================================

Each slicer's code and its residual as trimmed, in data mode, at code 0 and at 0 and 100 °C are printed too, with the widest bracket, the level at zero input (front_offset_mv), the CTLE gain fitted from the search steps and cpu_s.

Kickback of the partner
~~~~~~~~~~~~~~~~~~~~~~~

A slicer is trimmed with its partner at ±h1_init, as rx_logic does. Its residual is read once more in that arrangement and then with the partner at the partner's own trim ± h1_init, so the kick from the partner's trim is part of offset.trimmed_mv, and offset.partner_shift_mv shows its size. Over the 20 samples the partner's trims of −6 to +6 codes moved a residual by 0.23 to 1.60 mV, about 0.25 mV a code. The partner's move from h1_init to the adapted h1 is not measured, because this bench has no adapted h1, and each code of it will move the trip by about as much.

Sensitivity bench
-----------------

Arrangement
~~~~~~~~~~~

===========================  ==========================================================================
Part                         In the bench
===========================  ==========================================================================
source                       two PWL sources at the run's common mode through 50 Ω a side, 50 ps edges
                             (20 to 80%)
rx_pad, rx_term              one pad a side, the short switch open (cal_short low through 1 kΩ)
rx_instage, rx_ctle          as in rx_slice, rx_ctle's cm drives the DAC
rx_sa e0 with rx_dac         the slicer under test, on cks0, with its rx_sr
rx_sa e1, o0, o1             load of rx_ctle with their rx_sr, without their DACs
rx_bias, rx_clkbuf           as in the offset bench
===========================  ==========================================================================

The three load slicers carry no DAC, because their DACs nearly double the bench's CPU time. At tt, 0.6 V and 27 °C the bench with all four DACs, the other three at their h1_init codes, gave the same trim code (0), 23.58 mV against 23.67 mV of smallest slicer input, and 0 errors in 127 decisions, in 201 against 116 CPU seconds.

Procedure
~~~~~~~~~

An AC sweep from 25 MHz to 6.4 GHz on a 25 MHz grid gives the response from the source to the slicer input and to the pads. The pulse response at the slicer input is formed from it as the lane does, and the sampling delay is the instant of its widest peak-distortion inner eye after the launch of a bit. The response at the pads at 25 MHz sets the source swing, so that v(padp) − v(padn) is ±30 mV on a long run, as LVDS states its input. The bench prints that level at the end of the run of seven ones (pad_long_run_mv).

The slicer is trimmed with the source idle at zero differential. The PRBS7 from seed 0x7F is then launched so that its bit 16 meets a cks0 edge at the sampling delay. After 16 preamble bits, 254 bits are counted, and e0 decides every even one of them, 127 decisions. The decisions are read from outp and outn just before each falling edge of cks0 and matched with the bits sent over lags of −4 to +4 bits. The best lag must lead the second best by an eighth of the decisions, and an unresolved decision counts as an error. The bench prints sensitivity.errors and sensitivity.bits (decisions compared), the latency, the trim code and eye_mv, the smallest slicer input of the right sign at the counted edges against the level at zero input.

Results
-------

Every figure below is from the schematic, with the retuned rx_ctle (two-section degeneration) and the redesigned rx_dac with its lift switches following range, from the offset and sensitivity runs of one ``bash .ci/run`` on a clean clone of commit 5d6b971 (its ``signoff run signoff/rx.toml``). Nothing is drawn yet. No noise is simulated, and 127 decisions prove no error rate.

Offset at tt, 1.2 V, trimmed at 27 °C, 20 samples of the kit's mismatch (seeds 1 to 20). Codes are those of e0, e1, o0 and o1. The trimmed, shift, drift and raw columns are the bench's four worst-of figures in mV (the raw one within a 4 mV bracket), and the last column is the level at zero input in mV. offset.trimmed_mv is at most 3.06 mV against the specification's 8 mV, and offset.drift_mv at most 3.39 mV against 12 mV. Every residual bracket was 1 mV wide or less, and no trim ended at −64 or +63.

======  ================  =======  =======  =======  =======  =======
Sample  Codes             Trimmed  Shift    Drift    Raw      Zero
======  ================  =======  =======  =======  =======  =======
1       −2 −4 +3 −4       0.51     0.64     0.95     5.94     −2.75
2       −1 +4 +1 −4       0.84     0.50     1.68     7.25     −1.71
3       −2 +2 −2 +6       1.34     0.92     2.92     12.45    −0.64
4       +4 +7 −6 +3       1.71     0.21     1.74     11.70    −0.08
5       −6 +3 +9 −5       2.21     0.80     1.91     17.62    +4.41
6       −2 −5 +1 +5       0.96     0.16     2.26     10.48    +4.64
7       −5 +3 −7 −5       0.82     0.40     1.07     11.44    −3.08
8       +5 −2 +6 +2       1.97     0.39     2.56     12.26    +2.60
9       −7 −7 +4 −3       1.97     0.73     1.61     11.28    −3.12
10      −2 −1 −4 −3       1.59     0.76     1.70     5.53     −2.38
11      +0 +0 +3 +3       1.50     0.47     2.01     5.98     +3.66
12      +5 −3 −5 −2       1.33     0.60     1.59     8.09     −2.15
13      −3 −6 −4 −2       0.74     0.90     1.68     10.46    +0.13
14      +7 −2 +3 −6       2.33     0.70     2.93     11.45    +1.23
15      +0 +7 +0 −1       0.73     0.71     1.83     11.55    −2.66
16      −4 −2 +3 −2       1.19     0.61     0.80     6.23     −4.04
17      +3 −8 +7 +5       2.10     0.80     2.80     13.37    +1.00
18      −9 +9 +7 +3       3.06     1.54     3.39     16.42    +1.71
19      −3 +2 −6 −1       1.01     0.76     1.60     8.45     −0.00
20      +1 +8 −7 −1       1.40     1.25     1.96     12.71    +1.78
======  ================  =======  =======  =======  =======  =======

Sensitivity at every corner's supply, 30 mV at the pads on a long run, 127 decisions of e0 in each run, no mismatch. Each cell gives the errors in the decisions compared and the smallest slicer input of the right sign (eye_mv).

======  =======  ======================  ======================
Corner  cm (V)   0 °C                    100 °C
======  =======  ======================  ======================
tt      0.2      0 of 127, 23.1 mV       0 of 127, 17.6 mV
tt      0.6      0 of 127, 24.2 mV       0 of 127, 20.6 mV
tt      1.0      0 of 127, 26.8 mV       0 of 127, 22.3 mV
ss      0.2      0 of 127, 25.4 mV       0 of 127, 19.0 mV
ss      0.6      0 of 127, 22.7 mV       0 of 127, 20.6 mV
ss      1.0      0 of 127, 25.9 mV       0 of 127, 23.3 mV
ff      0.2      0 of 127, 21.6 mV       0 of 127, 18.2 mV
ff      0.6      0 of 127, 25.3 mV       0 of 127, 21.2 mV
ff      1.0      0 of 127, 27.2 mV       0 of 127, 22.3 mV
======  =======  ======================  ======================

Run time
~~~~~~~~

============================================  ======================  =====================
Bench                                         CPU s a run             All runs of the rows
============================================  ======================  =====================
offset, 20 samples at tt                      104 to 247, mean 141    47 CPU minutes
sensitivity, 18 corners and conditions        90 to 135               35 CPU minutes
============================================  ======================  =====================

All runs shared the 8 cores with the rest of the sign-off run. The raw search now stops at a 4 mV bracket instead of 2 mV, since the raw offset has no limit, which took 208 decisions of the first sample down to 162. The offset bench simulates about 120 ns in three transients (190 decisions a sample on average), and its four DACs take about three quarters of the CPU time (a 10 ns run of the bank took 11.6 s with them and 2.7 s without, an earlier measurement). The benches' time-outs are 20 minutes (offset) and 8 minutes (sensitivity), three times the longest run or more.

Not run
-------

The sensitivity rows carry no mismatch samples, so the sensitivity bench trims away only the systematic offsets of the corner. The offset bench runs only at tt, where signoff draws its samples. The sampling instant is the clock crossing of cks0 placed at the centre of the eye, and the slicer's aperture after the crossing is not taken into account.

Integration method
------------------

With the redesigned rx_dac the sensitivity run at tt, 0.6 V and 0 °C stopped 9.35 ns into its transient with a time step too small in a pad diode. The sensitivity transient now runs under gear integration, and all 18 runs at tt, ss and ff then gave 0 errors in 127 decisions (``signoff sim signoff/rx.toml sensitivity --corner tt,ss,ff``, schematic).
