Channel and far-end driver
==========================

The channel is the project's own model of the link between the sender and the receive slice. It is a leaded package, 4 cm of coupled 100 Ω FR-4 microstrip, a 100 Ω twisted-pair cable, another 4 cm of FR-4 and another leaded package. No compliance with a standard is claimed. model/channel.py computes its differential S-parameters by ABCD cascade, solves the cable length so that the insertion loss at 800 MHz between 100 Ω differential ports, package to package, is 14.0 dB, and writes the subcircuit model/channel.sp and the plot model/channel_loss.png. Run ``python3 model/channel.py`` after any change to it.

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

Figures
-------

Every figure comes from the model and is printed by ``python3 model/channel.py``.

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
rational fit of the lines                           16 states, largest error 3.0e-4
==================================================  =============================================

.. image:: ../../model/channel_loss.png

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

A negative, non-finite or empty frequency raises ValueError. The first three take ``cable=`` to override the solved length. The pulse spans 1,024 UI by default (span_ui), which holds the full response with its delay.

SPICE subcircuit
----------------

``.subckt channel txp txn rxp rxn`` (ground is node 0) is the channel without its bulk delay, for ngspice benches. Each side carries the odd-mode half circuit, so a differential signal sees 100 Ω at both ends. In order, a side contains the sender's package as an L-C π, the DC resistance of board, cable and board, a matched two-port for the rest of the lines, a lossless T line of 1,875 ps (3 UI, rel=10) and the receiver's package.

The matched two-port uses the method of characteristics (Branin, Transient Analysis of Lossless Transmission Lines). Each port is a 50 Ω resistor with a controlled current source that injects twice the wave reflected there. That wave is a rational fit of the lines' delay-free S21 applied to the wave incident at the other port. The fit is a vector fit (Gustavsen and Semlyen, Rational Approximation of Frequency Domain Responses by Vector Fitting) of 16 states from 10 kHz to 25 GHz, realised as capacitors, resistors and controlled sources. It is scaled to exactly 1 at DC, and the DC resistance is a plain series resistor, because a matched two-port whose gain is below 1 at DC behaves as an attenuator with a shunt to ground and pulls the sender's common mode down (see doc/failures/channel.rst). The T line separates the two ports in time.

Because the bulk delay is replaced by the T line, the echo off the sender lands a few UI after the cursor instead of two flight times (about 355 UI) later, at about the same size. The common mode passes at DC, so the sender sets the receiver's common mode, but above DC the common mode sees the differential mode's impedance and loss and is not modelled faithfully. A 400-UI transient of the far-end driver, the channel and a plain termination takes under 2 s of CPU.

The loss row is measured on the full model. tests/test_channel.py checks the subcircuit in ngspice against the FFT of the delay-free S21, aligned by the T line's delay, with the cursor within 5% and the pre-cursor and the first eight post-cursors within 2% of the cursor. It repeats the check with a current-steering sender (5 kΩ and 200 fF a side) and a 100 Ω load with 200 fF a side against the exact model with the same terminations, over the first 15 post-cursors, where the moved echo falls. It also checks that the DC common mode passes within 1 mV, that the delay-free pulse is the full pulse shifted by the bulk delay, that the pulse area equals the DC gain times 1 UI, and that a doubled or halved cable leaves the loss window.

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
