# ju_dedffrn_1 after a short reset

RESET_B drives rst through an inverter, MNRQ clears qi while rst is high, and the keeper's forward inverter and the output inverter then clear Q.
The runs below are of the extracted cell unless a line says otherwise, on this machine with 8 cores.

## Bench reset_pulse

`signoff sim signoff/juxtreg.toml reset_pulse --corner tt` and `--corner ss`: a RESET_B pulse of the committed Liberty's min_pulse_width, released its recovery before the next edge (rising with CLK low through the pulse, falling with CLK high), against a reset of 2 ns released at the same time, 5 fF on Q, 18.6 ps ramps.
"Before" is the cell and Liberty of the commit that added the bench, "after" those of the commit that changed this report.

| Figure (ps) | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| min_pulse_width of RESET_B | 154.68 | 252.73 | 254.25 | 405.50 |
| recovery, rising edge | 144.39 | 184.16 | 240.38 | 306.49 |
| recovery, falling edge | 116.18 | 126.25 | 191.40 | 207.92 |
| CLK to Q after the pulse, CLK low | none | 281.83 | 390.96 | 465.14 |
| the same after a long reset | 284.71 | 266.95 | 470.39 | 438.47 |
| CLK to Q after the pulse, CLK high | none | 316.43 | 457.67 | 516.14 |
| the same after a long reset | 322.31 | 305.85 | 525.23 | 497.07 |
| capture_errors | 2 | 0 | 0 | 0 |

"None" is an edge that left Q at 0.

## Width searched to half the push-out

A characterisation of ju_dedffrn_1 alone with the capture trial at the usual 10% (`python -m juxtreg.char --jobs 7 CORNER OUT ju_dedffrn_1` on an earlier drawing of the same circuit, to a Liberty that was not committed) gave 242.0 ps at tt and 385.1 ps at ss.
The bench at ss on that Liberty found CLK to Q with CLK high 1.102 times the reference, one error; with the width alone changed to 390 ps it found 1.081.
The bench's deck takes steps of at most 1 ps, and the trial's up to 250 ps in its quiet parts, so the width is searched to 5%.

## Sizes, by runs outside the repository

These runs are of scratch decks, which are not kept.

MNRQ, on the schematic at tt with the recoveries of the earlier Liberty (144 and 116 ps):

| MNRQ | RESET_B to Q, 5 fF | least pulse after which both edges store the 1 within 110% |
|---|---|---|
| 0.42 um | 142.6 ps | about 80 ps |
| 0.66 um | 127.8 ps | about 60 ps |

MNC4, on copies of signoff's margins run at ss, 125 C and at sf, 125 C, with the extracted cell of this drawing and MNC4 at 0.42 um and then at 0.66 um (the drawn width):

| MNC4 | restore slack of ju_dedffrn_1, ss, 125 C | lowest X in a capture, sf, 125 C |
|---|---|---|
| 0.42 um | -1.6 ps | 15.1% |
| 0.66 um | +37.3 ps | 15.1% |

With 0.42 um the falling-edge window closed about 25 ps later than in the cell before, and the extraction gives qi, X and a 1.0, 0.9 and 1.0 fF more wiring capacitance than that of the cell before.

## Characterisation cost

`make char JOBS=8` of the commit that changed this report: ju_dedffrn_1 took 314.4 s of ngspice CPU at tt and 281.4 s at ss, of 865.4 and 783.1 s for the four cells (121.3 and 108.2 s wall).
The RESET_B width searches of ju_dedffrn_1 run in a session of their own after the cell's recoveries.
