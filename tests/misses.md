# Listed misses of the project's tests

Cases that fail on the committed design stay in the tests, marked `xfail(strict=True)`, so that a fix makes them fail until this list and the mark are removed.

| Test | What fails | Found by |
|---|---|---|
| tests/test_char_sim.py::test_dedff_pulse_width_takes_the_zero_at_the_second_edge | At the minimum CLK high and low widths of ju_dedff_1 and ju_dedffrn_1, Q falls 15 to 113 ps after the second edge, against 181 to 269 ps after a 1 ns pulse. The characteriser's trial moves D halfway through the pulse, within the first edge's hold time, so the 0 reaches Q through the first edge's window, and the width does not show that X recovers before the second edge. The fix belongs in the pulse trial of juxtreg/char, with a lower bound on the second delay. | the second simulations of signoff's notes (runs/char.md) |
