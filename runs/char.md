# Characterisation of ju_rstsync2_1 and ju_dedff_1

`make char` on the tree of the commit that adds this report, 8 cores, one ngspice thread a run: `python -m juxtreg.char tt` and then `ss`, each on the netlists of `signoff extract` and on all eight cores.
The committed lib/ files are copies of what these runs wrote, and verilog/juxtreg.v is written from the typical one.
`signoff run signoff/juxtreg.toml --only logic,liberty,arcs,rebuilt` was run on them afterwards, and a whole `signoff run` on the same Liberty before the last two changes to the characteriser (its figures are in the last table).

## Time

Nothing else ran on the machine.
Wall time is the run's own print, CPU the ngspice time of each run (build/char/CORNER/times.json), summed; `time make char` gave 11 min 35 s of user time for both corners.

| Corner | Runs | Wall | ngspice CPU | ju_dedff_1 CPU | ju_rstsync2_1 CPU |
|---|---|---|---|---|---|
| tt | 28 | 46.5 s | 337 s | 202 s | 135 s |
| ss | 28 | 48.1 s | 349 s | 207 s | 143 s |

| Runs of ju_dedff_1 at tt | Count | CPU | Longest |
|---|---|---|---|
| delay (one slew, seven loads, 11 events) | 7 | 67.4 s | 10.1 s |
| pin (D, seven slews) | 1 | 8.8 s | 8.8 s |
| leakage (transient and operating points) | 1 | 2.1 s | 2.2 s |
| search (one session, five searches of 13 transients) | 8 | 123.8 s | 20.1 s |

| Runs of ju_rstsync2_1 at tt | Count | CPU | Longest |
|---|---|---|---|
| delay (one slew, seven loads, 16 events) | 7 | 98.1 s | 15.9 s |
| leakage | 1 | 1.6 s | 1.7 s |
| search | 3 | 35.6 s | 16.8 s |

The two corners take 687 s of CPU for two cells, 172 s for a cell at a corner on average.
Nine cells at two corners at that rate take 3092 s, 52 core-minutes, against the plan's 60.
Earlier runs of the same characteriser while the routed block or signoff ran beside them took up to 30% more CPU.

## Figures

At tt, 1.2 V, 25 C, CLK slew 18.6 ps; delays are 50% to 50%.

| Figure | ju_dedff_1 | ju_rstsync2_1 | sg13g2_dfrbp_1 (kit's typical Liberty) |
|---|---|---|---|
| CLK to Q at 1 fF, rising edge, Q rise / fall | 248 / 222 ps | 111 ps (rise only) | 190 / 172 ps |
| CLK to Q at 23.4 fF, rising edge, Q rise / fall | 315 / 285 ps | 216 ps | 249 / 224 ps |
| CLK to Q at 23.4 fF, falling edge, Q rise / fall | 374 / 344 ps | none | none |
| CLK capacitance | 4.72 fF | 10.96 fF | 2.80 fF |
| D or RESET_B capacitance | 15.22 fF | 7.92 fF | 1.55 fF |
| Mean leakage | 399 pW | 442 pW | 567 pW |
| Setup, D rise / fall, rising edge (D and CLK 18.6 ps) | 203 / 305 ps | none | 113 / 115 ps |
| Hold, D rise / fall, rising edge | 164 / 163 ps | none | -56 / -32 ps |
| Setup, D rise / fall, falling edge | 199 / 286 ps | none | none |
| Hold, D rise / fall, falling edge | 198 / 219 ps | none | none |
| Recovery / removal of RESET_B | none | 108 / -28 ps | not compared |
| Minimum CLK high / low | 334 / 438 ps | 118 / 186 ps | not compared |

At ss, 1.08 V, 125 C, the same entries of ju_dedff_1 are 514 / 466 ps at the rising edge and 609 / 561 ps at the falling edge (23.4 fF), setup 349 / 503 ps and hold 297 / 272 ps at the rising edge, and minimum CLK high and low 569 and 717 ps.

## signoff

| Check | Result |
|---|---|
| logic | 13 of 13 items pass: both cells at tt, ss, sf and fs, Verilog and Liberty |
| liberty | 30 of 30 pass: OpenSTA reads both files with no message, Yosys reads them with `-lib` |
| arcs | 73 of 73 pass; pulse widths not compared (models.differs), and recovery, removal and the Q energy of ju_rstsync2_1 not simulated, since no input sequence shows them |
| rebuilt | 5 of 5 pass: two LEF, two Liberty, one Verilog |
| faults (whole run) | 5 of 5 caught; rstsync_wrong_rail by logic on ju_rstsync2_1 at tt: "5 of 31 steps differ" |

With Q pushed out by 10% as the limit, the first stage of ju_rstsync2_1 was judged by Q alone in an earlier run, and the recovery came out at 29 to 32 ps, where the first stage is all but metastable.
tests/test_char_sim.py then failed at 29 ps with finer time steps, so the search now judges the first stage's own output s1 as well, and the recovery is 108 ps.
