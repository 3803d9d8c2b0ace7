Level conversion in rx_logic, attempt 1: one design constant
============================================================

rx_logic tracks both levels of a phase, L11 and L10, with the branch-1 slicer in the coarse range, and forms the tap as

   h1 = (L11 - L10) / 2 × RANGE_RATIO

with RANGE_RATIO a register whose reset value is the constant RANGE_RATIO_DEFAULT, 24 in Q4.4 (1.5), chosen from the ratio of coarse to fine step that the model bench's tables gave over the three corners (1.31 to 1.56). The slicer's trim and the range's own offset cancel in the difference; the coarse step near the two levels does not.

Runs, all on the SystemVerilog model with rx_logic:

- logic bench, 13 cases: 2 failures. opposite_trims (offsets of +30 and -30 mV on the even slicers) ends with codes -28, 27, -10, 10; o1 misses its known code of 12.1 by 2.1 codes, and the other three lie within two codes of theirs. compressive_range (the coarse table of the tt corner bent by 40 % toward its ends) ends with codes of ±6 against ±11.6 and ±12.1.
- model bench at tt, ss and ff (the sign-off run of the redesigned rx_dac): training done at every corner, h1_error 4.18 mV at tt against two fine steps of 3.68 mV, 0.84 mV at ss and 1.29 mV at ff.

What it shows: one constant serves a coarse transfer whose step is the same wherever the levels sit. The tt tables already want about 1.45 near the levels, and a table bent toward its ends wants a different value at every level. The fine range is itself compressive: in the same case, e0 at a trim of -17 needs a tap distance of 9.9 codes (attempt 2), while o1 at a trim of 0 needs 12.1, so one h1 a phase, added to each trim, converts differently for each slicer.
