# Cases of the trim logic's bench (tests/test_logic.py)

- `undriven_tap.v`: a known-bad decoder for the reset test, tap[31] undriven and
  tap[30] from a kit cell with an open input; the reset test counts 33 unknown outputs.
- `swapped_bits.sv`: a known-bad decoder for the function bench, trim bits 0 and 1
  swapped; 24 of the 32 codes fail.

The flow's reports that the tests read are in tests/fixtures/logic/.
