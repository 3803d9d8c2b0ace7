DAC attempt: coarse devices behind each unit's range switch
===========================================================

Each unit node was given a range switch to a set of extra replica and mirror devices, so only enabled units carry coarse devices and nothing new hangs on dn and dp. The number of copies and the width of the range switch were varied.

The run was the scratch harness described in the static current-steering attempt, at ss, 1.14 V, 0 °C, rppd and cap_cmim at wcs, 0.87 V, where the reach is smallest. All figures are from the schematic.

=====================================  ==========  ============  ============  ============
Copies a unit, range switch width      fine +63    coarse +16    coarse +40    coarse +63
=====================================  ==========  ============  ============  ============
6, 0.3 µm                              113.4 mV    42.69 mV      109.72 mV     not run
14, 0.3 µm                             114.4 mV    44.95 mV      112.22 mV     177.23 mV
10, 0.6 µm                             116.9 mV    47.94 mV      118.72 mV     188.74 mV
=====================================  ==========  ============  ============  ============

The coarse step is 1.5 to 1.6 times the fine one and the same at tt (coarse +16 and +40 at 53.12 and 133.08 mV against 34.06 mV for fine +16 with six copies), so a single range ratio holds. The coarse devices share the unit's two series switches, which also set the fine step, and more copies add little. The best reach, 188.7 mV with ten copies behind a 0.6 µm switch, was kept and is short of the 225 mV that level tracking needs at ss and 0 °C.
