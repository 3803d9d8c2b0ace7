DAC attempt: coarse copies on shared range nodes
================================================

Six coarse copies of every unit were hung on their own shared nodes (en, ep), which two 6 µm NMOS switches joined to dn and dp while range was high and a small NMOS grounded otherwise. In the fine range the copies were then cut off from the integrating nodes.

The run was the scratch harness described in the static current-steering attempt. All figures are from the schematic.

================================  ===========  ===========  =============  =============
Corner                            fine +16     fine +63     coarse +16     coarse +40
================================  ===========  ===========  =============  =============
tt, 1.2 V, 27 °C, 0.85 V          32.55 mV     132.5 mV     14.66 mV       60.63 mV
ss, 1.14 V, 0 °C, wcs, 0.87 V     25.88 mV     107.9 mV     15.70 mV       54.71 mV
================================  ===========  ===========  =============  =============

The fine range was as intended, but the coarse range moved the threshold less than the fine one. In the coarse range every copy loads the integrating nodes through en and ep at every edge, enabled or not, and the slicer loses more gain than the enabled copies add.
