DAC attempt: coarse copies below the code switches
==================================================

The coarse range was made of two complete copies of every unit (code switches, series switch and devices), each with a range switch in place of the series switch, all on the same shared nodes dn and dp. The device count would have set the ratio at three.

The run was the scratch harness described in the static current-steering attempt, at tt, 1.2 V, 27 °C and 0.85 V, with codes ±32 of the fine range and code 24 of the coarse range. All figures are from the schematic.

==================================  ==========  ==========  ============
Switches (width, length)            fine −32    fine +32    coarse +24
==================================  ==========  ==========  ============
0.15 µm, 0.3 µm                     −118.4 mV   +102.0 mV   +163.1 mV
0.15 µm, 0.2 µm                     −125.3 mV   +111.0 mV   +188.6 mV
==================================  ==========  ==========  ============

The node between a coarse copy's code switch and its range switch hung on dn or dp whenever the code enabled it, in the fine range too, and took charge at every edge. The fine step rose by half against units with one 0.15 µm by 0.6 µm switch a side and no copies on dn and dp (−69.9 / +65.1 mV at ±32) and the negative side became 15% stronger than the positive one. The coarse step was 2.0 times the fine one, not three.
