DAC attempt: offset-binary cells with the old unit
==================================================

The cells of the first rx_dac (replica stacks gated by cm, their drains at 0 V through reset and connected to the integrating nodes by the clock switches) were kept, but the code was decoded as offset binary. Every cell then hangs on dn or on dp in every cycle, so the load on each integrating node is the same for every code and only its split changes. The unit was varied from one 0.3 µm by 0.52 µm device to 0.15 µm by 0.26 µm and 0.6 µm by 2.4 µm.

The run was the scratch harness described in the static current-steering attempt, at tt, 1.2 V, 27 °C and 0.85 V. All figures are from the schematic.

=======================  =========  =========  =========  =========  =========  =========
Unit                     −48        −32        −16        +16        +32        +48
=======================  =========  =========  =========  =========  =========  =========
0.15 µm by 0.4 µm        −261.8     −145.3     −66.9      +66.1      +145.5     +255.9
0.15 µm by 0.26 µm       beyond     −167.8     −75.4      +74.0      +168.0     beyond
=======================  =========  =========  =========  =========  =========  =========

Trips are in mV. Codes −64 and +63 tripped beyond ±300 mV with every unit. Each integrating node shares its charge with half of the array at every edge, about 300 fF against its own 80 fF, so the slicer integrates little before the latch takes over. The transfer expands, from 4.1 mV a code near zero to 7 mV a code beyond ±32, and the step grew with the unit area instead of falling. The approach was dropped.
