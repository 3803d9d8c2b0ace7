Channel and far-end driver
==========================

The channel is the project's own model of the link between the sender and the receive slice. It is a leaded package, 4 cm of coupled 100 Ω FR-4 microstrip, a 100 Ω twisted-pair cable, another 4 cm of FR-4 and another leaded package. No compliance with a standard is claimed. model/channel.py builds each section as a scikit-rf network (scikit-rf 2.3.0, pinned in requirements.txt), cascades them into the channel's S-parameters, solves the cable length so that the insertion loss at 800 MHz between 100 Ω differential ports, package to package, is 14.0 dB, and writes the subcircuit model/channel.sp, the plot model/channel_loss.png and the Touchstone file build/channel/channel.s4p. Run ``make channel`` (``python3 model/channel.py``) after any change to it. channel.sp and channel_loss.png are committed with the generator, and the Touchstone file is build output.

The structure is symmetric, so every figure is computed on the odd-mode half circuit, one side with 50 Ω to ground, whose S-parameters between 50 Ω ports are the differential ones between 100 Ω ports.

Structure
---------

Values are per side and for the odd mode. They are assumptions of typical parts, not data of a particular product.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Section
     - Model
     - Assumed values
   * - package (each end)
     - lumped π: lead capacitance, lead and bond wire inductance, lead capacitance
     - 2.5 nH (self less mutual), 0.4 pF split equally between both ends
   * - board (each end)
     - RLGC line, 4 cm
     - 50 Ω, effective permittivity 3.0 and loss tangent 0.02 at 1 GHz, 3.3 Ω/m at DC and 70 Ω/m at 1 GHz (0.15 mm traces of 35 µm copper)
   * - cable
     - RLGC line, length solved
     - 50 Ω, effective permittivity 2.04 (velocity factor 0.7) and loss tangent 3e-4 at 1 GHz, 0.084 Ω/m at DC and 7.0 Ω/m at 1 GHz (24 AWG solid copper pair, proximity effect included)

The series impedance of a line is jωL + R\ :sub:`dc` √(1 + jf/f\ :sub:`c`), where f\ :sub:`c` is set so that the real part reaches the stated resistance at 1 GHz. The resistance therefore rises as √f above the DC resistance, with the matching internal inductance. The shunt admittance is jωC ε(f)/ε\ :sub:`eff`, where ε(f) is a wideband Debye permittivity spread over 1 kHz to 1 THz and fitted to the effective permittivity and loss tangent at 1 GHz (Djordjevic, Biljic, Likar-Smiljanic and Sarkar, Wideband Frequency-Domain Characterization of FR-4 and Time-Domain Causality). Both terms are causal, so the responses with the delay taken out have no precursor of the model's own making.

Each line is a scikit-rf medium given by its propagation constant √(zy) and characteristic impedance z/√(zy), renormalised to 50 Ω ports. The package is a π of scikit-rf's lumped shunt capacitors and series inductor in a 50 Ω medium. At DC a line's characteristic impedance has no bound, and the renormalisation loses digits as it grows (an error of 1e-7 at 1 Hz and 1.5e-5 at 1 mHz), so the DC point of each line is its series resistance.

Figures
-------

Every figure comes from the model and is printed by ``python3 model/channel.py`` with scikit-rf 2.3.0.

==================================================  =============================================
Figure                                              Value
==================================================  =============================================
cable length                                        23.221 m
insertion loss at 800 MHz, package to package       14.000 dB (the specification's 13.8 to 14.2 dB)
return loss at 800 MHz                              22.8 dB
bulk delay (front delay of board, cable and board)  111.000 ns, 177.6 UI
DC resistance of board, cable and board             2.215 Ω a side
delay-free pulse, 1 V EMF, 1 UI, 100 Ω ports        cursor 192.3 mV at 820 ps, h1 75.6 mV,
                                                    h2 38.5 mV, h3 24.1 mV
rational fit of the lines                           16 states, largest error 3.9e-4, passive
==================================================  =============================================

.. figure:: ../../model/channel_loss.png

   Insertion loss of the channel between 100 Ω differential ports, model, written by ``python3 model/channel.py``.

Python interface
----------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Function
     - Returns
   * - ``channel_s21(f)``
     - differential S21 of the full channel, with its bulk delay
   * - ``bulk_delay()``
     - the delay that the delay-free responses and channel.sp leave out
   * - ``loss_db(f=800e6)``
     - insertion loss in dB
   * - ``pulse_response(ui=625e-12, samples_per_ui=32, delay_free=True)``
     - time and differential voltage at a 100 Ω load for a 1-UI, 1 V rectangular EMF behind 100 Ω, by FFT of S21
   * - ``half_circuit(f)``
     - the odd-mode half circuit as a scikit-rf Network between 50 Ω ports, with its delay
   * - ``four_port(f)``
     - the single-ended four-port of the Touchstone file as a scikit-rf Network
   * - ``write_touchstone(path)``
     - writes ``four_port`` from DC to 20 GHz, by default to build/channel/channel.s4p
   * - ``fit_lines()``
     - the passive vector fit of the delay-free lines (a scikit-rf VectorFitting)
   * - ``make_passive(fit, f_max)``
     - checks the passivity of a fitted matched two-port, enforces it if the check fails, and raises RuntimeError if the fit is still not passive

A negative, non-finite or empty frequency raises ValueError. ``channel_s21``, ``loss_db``, ``bulk_delay``, ``half_circuit`` and ``four_port`` take ``cable=`` to override the solved length. ``half_circuit`` and ``four_port`` need ascending frequencies, and ``channel_s21`` and ``loss_db`` take them in any order. The pulse spans 1,024 UI by default (span_ui), which holds the full response with its delay.

SPICE subcircuit
----------------

``.subckt channel txp txn rxp rxn`` (ground is node 0) is the channel without its bulk delay, for ngspice benches. Each side carries the odd-mode half circuit, so a differential signal sees 100 Ω at both ends. In order, a side contains the sender's package as an L-C π, the DC resistance of board, cable and board, a matched two-port for the rest of the lines, a lossless T line of 1,875 ps (3 UI, rel=10) and the receiver's package.

The matched two-port uses the method of characteristics (Branin, Transient Analysis of Lossless Transmission Lines). Each port is a 50 Ω resistor with a controlled current source that injects twice the wave reflected there. That wave is a rational fit of the lines' delay-free S21 applied to the wave incident at the other port. The T line separates the two ports in time.

The fit is made by scikit-rf's VectorFitting, a relaxed vector fit (Gustavsen and Semlyen, Rational Approximation of Frequency Domain Responses by Vector Fitting; Gustavsen, Improving the Pole Relocating Properties of Vector Fitting), of 16 states without a constant or proportional term. Its data is a matched two-port network that transmits the delay-free S21 both ways, at DC and at 620 points from 10 kHz to 25 GHz. The DC point is exactly 1 and the fit is held to it, and the DC resistance is a plain series resistor, because a matched two-port whose gain is below 1 at DC behaves as an attenuator with a shunt to ground and pulls the sender's common mode down (see doc/failures/channel.rst). The fit is realised as capacitors, resistors and controlled sources.

A passive fit is required, because a gain above 1 at any frequency would let the subcircuit create energy. The generator runs scikit-rf's passivity test (Gustavsen and Semlyen, Fast Passivity Assessment for S-Parameter Rational Models Via a Half-Size Test Matrix) on the fit. If the test finds a band of violation, the residues are perturbed until the fit is passive (Dhaene, Deschrijver and Stevens, Efficient Algorithm for Passivity Enforcement of S-Parameter-Based Macromodels) and the test is repeated. The subcircuit realises the transmission alone, so the reflection terms are set to zero before the last test, and the generator stops with an error if that test fails. The present fit passes the first test, and no enforcement is applied.

Because the bulk delay is replaced by the T line, the echo off the sender lands a few UI after the cursor instead of two flight times (about 355 UI) later, at about the same size. The common mode passes at DC, so the sender sets the receiver's common mode, but above DC the common mode sees the differential mode's impedance and loss and is not modelled faithfully. A 400-UI PRBS7 transient of the far-end driver, the channel and a 100 Ω termination (``tran 2p 250n 0 2p``, one thread) takes 4.1 s of CPU in ngspice 45, with this netlist as with the earlier one.

The pulse through this netlist was compared in ngspice (``tran 2p``, 60 ns) with the netlist of the earlier fit, on which the lane figures of the results table were simulated. With a 1 V, 1-UI EMF behind 100 Ω and a 100 Ω load, the cursor moved from 192.391 to 192.410 mV, h1 from 74.706 to 74.607 mV, the largest change at a UI-spaced sample is 0.099 mV and the largest anywhere on the waveform 0.166 mV. With the current-steering sender and 200 fF loads of the tests below, the cursor moved by 0.008 mV and the waveform by at most 0.123 mV. A PRBS7 of 400 UI from model/far_end.sp into 50 Ω a side moved by at most 0.35 mV (0.11 mV rms) on a swing of ±346 mV. The loss at 800 MHz and the FFT pulses are unchanged to 1e-13.

The loss row is measured on the full model. tests/test_channel.py checks the subcircuit in ngspice against the FFT of the delay-free S21, aligned by the T line's delay, with the cursor within 5% and the pre-cursor and the first eight post-cursors within 2% of the cursor. It repeats the check with a current-steering sender (5 kΩ and 200 fF a side) and a 100 Ω load with 200 fF a side against the exact model with the same terminations, over the first 15 post-cursors, where the moved echo falls. It also checks that the DC common mode passes within 1 mV, that the delay-free pulse is the full pulse shifted by the bulk delay, that the pulse area equals the DC gain times 1 UI, and that a doubled or halved cable leaves the loss window. On the fit it checks that the passivity test finds no violation, that the fit is exactly 1 at DC and at most 1 up to 100 GHz, and that it stays within 1e-3 of the data. On a single-pole matched two-port with a gain of 1.2, made in the test, it checks that the test finds the band of violation from DC to √0.44 times the pole's frequency, that 1.0 and 0.8 pass, that enforcement makes the model passive, and that the generator raises when enforcement leaves it unchanged.

Touchstone file
---------------

build/channel/channel.s4p holds the channel as a single-ended four-port in Touchstone 1.0 (``# Hz S RI R 50.0``), from DC to 20 GHz in 1 MHz steps, with its bulk delay. The single-ended four-port is the form in which SerDes channels are usually exchanged, and a reader derives the mixed-mode parameters from it. The 1 MHz step keeps the phase step of the bulk delay under 0.8 rad and spans 1 µs in time, which holds the response with its echo. The file is build output, written by every ``make channel`` and never committed.

=====  ======  ==========================
Port   Node    Through path
=====  ======  ==========================
1      txp     3
2      txn     4
3      rxp     1
4      rxn     2
=====  ======  ==========================

Each side is the odd-mode half circuit between 50 Ω ports, and the two sides are not coupled. Converted to mixed mode with 100 Ω differential and 25 Ω common-mode references, Sdd equals the differential S-parameters of the model above and the mode conversion is zero. The common mode then sees the differential mode's impedance and loss, as in channel.sp, and is not modelled faithfully.

tests/test_channel.py writes the file, reads it back with scikit-rf and checks the port count, the grid, the 50 Ω references, S31, S42, S13 and S24 against S21 of the model at 800 MHz to 1e-9, zero coupling between the sides, and Sdd21 after conversion to mixed mode against the model's S21 and loss. A file cut short by its last line, a garbled number and a missing file must each fail to read.

Far-end driver
--------------

model/far_end.sp is the bench's sender, a model with ideal controlled sources that is not part of the IP. It steers 3.5 mA as a push-pull current source into the load, so the pads see ±350 mV differential at DC into 100 Ω. v(data) runs from −1 to +1, and +1 drives current out of outp, through the load and back into outn. v(data) = 0 is the idle state, with both outputs at the common mode. A 1 kΩ and 68 fF pole shapes the edges, so a bench's data ramp of about 60 ps gives an edge of about 100 ps at the pads. The common mode is set to v(cm) through 5 kΩ a side from a node that the bench drives, not by the load. Each pad carries 200 fF of pad and ESD capacitance.

=========  =========  ====================================================
Port       Direction  Function
=========  =========  ====================================================
outp outn  out        pads, to txp and txn of the channel
data       in         steering level, −1 to +1, a PWL with about 60 ps edges
cm         in         common-mode level
=========  =========  ====================================================

The figures come from the model and are printed by ``ngspice -b far_end.sp`` in tests/cases (v(cm) = 0.6 V, 100 Ω load).

=======================================  ============================
Figure                                   Value
=======================================  ============================
differential output, v(data) = +1 / −1   +346.5 mV / −346.5 mV
differential output and common mode, 0   0 mV, 0.600 V
20 to 80% edge for a 60 ps data ramp     99.9 ps
=======================================  ============================

The output is 1% below 350 mV because the 10 kΩ of the common-mode resistors lie across the load.
