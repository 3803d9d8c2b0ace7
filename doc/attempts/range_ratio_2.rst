Level conversion in rx_logic, attempt 2: a larger constant
==========================================================

The reset value of RANGE_RATIO was raised from 24 (1.5) to 28 (1.75), the middle of what the two failing logic cases of attempt 1 needed, with nothing else changed. The run was the logic bench alone (13 cases, Verilator, the tt model parameters in tests/cases), in a copy of the project whose only change was that constant in rx_pkg.

Result: still 2 failures, one of them moved.

- opposite_trims: codes -30, 29, -12, 12. The odd phase now lands within one code of 12.1, and e0, at a trim of -17, lands at -30 against its known -26.9, 3.1 codes too far.
- compressive_range: codes -7, 7, -8, 8 against ±11.6 and ±12.1. Both constants gave about half the known tap, so this table alone would want a constant near 3.0.

The model bench was not rerun with this constant. From the levels of the tt sign-off run (coarse codes 2.97 and 27.31, so a difference of 24.3 codes, and the fine table of that run), 1.75 would put the branch thresholds 21.3 codes from the trim, where the fine table gives 38.4 mV against the pulse's h1 of 31.2 mV: an h1 error of about 7 mV, twice the 3.7 mV allowed. No single constant meets both the measured tables of the three corners (1.31 to 1.56) and these cases.
