Level conversion in rx_logic, attempt 3: levels read in the fine range over the lift
====================================================================================

A ratio is needed only because the levels are read in one range and the thresholds set in another. If the levels could be read in the fine range itself, over the fixed lift of rx_dac, then

   h1 = (f11 - f10) / 2

in fine codes, with the lift cancelling in the difference and no ratio at all. That needs a lift that can be switched on with the fine range (a control of its own beside range), and a reach of the lift plus the fine range that holds both levels plus the trim at every corner.

The reach was checked on the measured tables of the model bench at tt, ss and ff (the sign-off run of the redesigned rx_dac, schematic, slicer e0), taking the lift as the coarse table at code 0 less the fine table at code 0, and the levels as the tracked coarse codes read through that run's coarse table:

======  ==========  ==========  =========  =======================
Corner  L10         L11         lift       lift plus fine range
======  ==========  ==========  =========  =======================
tt      142.9 mV    212.5 mV    134.8 mV   15.4 to 249.3 mV
ss      113.4 mV    197.2 mV    104.0 mV   11.5 to 193.0 mV
ff      146.3 mV    211.0 mV    151.5 mV   13.9 to 282.6 mV
======  ==========  ==========  =========  =======================

At ss, L11 lies 4.2 mV beyond the reach before any trim, and a trim of up to 30 mV must fit as well, so one lift does not serve every corner. Two lift values would, with both levels read under the larger one at ss (-37 and +47 mV of fine range), but then the logic must choose the lift, and the fine step over a lift was not measured: whether a fine code moves the trip by the same amount with the lift on is the open question that decides this design. This attempt was not built; it was checked on the measured tables only. The figures above also show that the two levels, read through the coarse table, differ by 83.8 mV at ss against twice the pulse's h1 of 66.5 mV, so the coarse table itself misreads the level difference there by about a quarter.
