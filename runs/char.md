# Characterisation of ju_rstsync2_1 and ju_dedff_1

`make char` on the tree of commit 769c5cf, 8 cores, one ngspice thread a run: `python -m juxtreg.char tt` and then `ss`, each on the netlists of `signoff extract` and on all eight cores.
The committed lib/ files are copies of what these runs wrote, and verilog/juxtreg.v is written from the typical one.
`signoff run signoff/juxtreg.toml --only logic,liberty,arcs,rebuilt` was run on them afterwards; the whole `signoff run` is in the CI log of the commit.

## Time

Nothing else ran on the machine.
Wall time is the run's own print, CPU the ngspice time of each run (build/char/CORNER/times.json), summed; `time make char` gave 19 min 49 s of user time for both corners.

| Corner | Runs | Wall | ngspice CPU | ju_dedff_1 CPU | ju_rstsync2_1 CPU |
|---|---|---|---|---|---|
| tt | 28 | 82.8 s | 581 s | 356 s | 225 s |
| ss | 28 | 83.9 s | 608 s | 371 s | 238 s |

| Runs of ju_dedff_1 at tt | Count | CPU | Longest |
|---|---|---|---|
| delay (one slew, seven loads, 11 events) | 7 | 120.3 s | 19.3 s |
| pin (D, seven slews) | 1 | 17.5 s | 18.1 s |
| leakage (transient and operating points) | 1 | 3.7 s | 4.0 s |
| search (one session, five searches of 12 transients) | 8 | 214.4 s | 37.7 s |

| Runs of ju_rstsync2_1 at tt | Count | CPU | Longest |
|---|---|---|---|
| delay (one slew, seven loads, 16 events) | 7 | 152.7 s | 25.4 s |
| leakage | 1 | 3.0 s | 3.1 s |
| search | 3 | 69.5 s | 31.8 s |

The two corners take 1189 s of CPU for two cells, 297 s for a cell at a corner on average.
Nine cells at two corners at that rate take 5350 s, 89 core-minutes, against the plan's 60.

The machine's speed is not steady.
In four runs of the same delay decks of ju_dedff_1 at tt, with nothing else running, their CPU ranged from 67 to 120 s, so a single run gives the time to within a factor of two at best, and the CI log's stage times are the figures to budget against.
The CI run of commit 769c5cf printed `time: 135.457 s wall, 982.545 s user, 9.464 s system` for its characterisation stage (tt 510.6 s and ss 470.1 s of ngspice CPU), 246 s for a cell at a corner, or 74 core-minutes for nine cells at two corners.
The searches run with the trapezoidal method, which took 21% and 25% less time than gear on the searches of ju_rstsync2_1 and ju_dedff_1 at the first slews, run one after the other, with the same values but for two of 1.1 and 1.9 ps.
The tables keep gear: with trapezoidal steps, the energy of the quiet CLK fall of ju_rstsync2_1 at the first slew came out at 8.0 fJ against 17.8 fJ, and signoff's arcs check failed on it.
The searches run at the tables' tolerances: with ngspice's default truncation tolerance, a narrow CLK high pulse of ju_rstsync2_1 that passed in the search (117.5 ps) lost its 1 at once in tests/test_char_sim.py, which passes at 121.4 ps, the width found at the tables' tolerances.

## Figures

At tt, 1.2 V, 25 C, CLK slew 18.6 ps; delays are 50% to 50%.
The column of ju_dedff_1 is read from lib/ as `make char` and `make views` wrote it for the re-sized cell, on the tree of the commit that last changed this report; the time tables above are those of commit 769c5cf, whose ju_dedff_1 had one finger on each latch device.

| Figure | ju_dedff_1 | ju_rstsync2_1 | sg13g2_dfrbp_1 (kit's typical Liberty) |
|---|---|---|---|
| CLK to Q at 1 fF, rising edge, Q rise / fall | 223 / 189 ps | 111 ps (rise only) | 190 / 172 ps |
| CLK to Q at 23.4 fF, rising edge, Q rise / fall | 288 / 250 ps | 216 ps | 249 / 224 ps |
| CLK to Q at 23.4 fF, falling edge, Q rise / fall | 345 / 309 ps | none | none |
| CLK capacitance | 4.49 fF | 10.96 fF | 2.80 fF |
| D or RESET_B capacitance | 16.13 fF | 7.92 fF | 1.55 fF |
| Mean leakage | 423 pW | 442 pW | 567 pW |
| Setup, D rise / fall, rising edge (D and CLK 18.6 ps) | 233 / 300 ps | none | 113 / 115 ps |
| Hold, D rise / fall, rising edge | 185 / 163 ps | none | -56 / -32 ps |
| Setup, D rise / fall, falling edge | 202 / 260 ps | none | none |
| Hold, D rise / fall, falling edge | 193 / 202 ps | none | none |
| Recovery / removal of RESET_B | none | 107 / -30 ps | not compared |
| Minimum CLK high / low | 291 / 401 ps | 121 / 186 ps | not compared |

At ss, 1.08 V, 125 C, the same entries of ju_dedff_1 are 473 / 411 ps at the rising edge and 560 / 504 ps at the falling edge (23.4 fF), setup 396 / 482 ps and hold 320 / 285 ps at the rising edge, and minimum CLK high and low 487 and 651 ps.
Before the re-sizing (the Liberty of commit 1f579e9) the entries of ju_dedff_1 at tt were 248 / 222 ps at 1 fF and 315 / 285 ps at 23.4 fF at the rising edge, 373 / 344 ps at the falling edge, 4.72 fF on CLK and 15.22 fF on D.

## signoff

| Check | Result |
|---|---|
| logic | 13 of 13 items pass: both cells at tt, ss, sf and fs, Verilog and Liberty |
| liberty | 30 of 30 pass: OpenSTA reads both files with no message, Yosys reads them with `-lib` |
| arcs | 73 of 73 pass; pulse widths not compared (models.differs), and recovery, removal and the Q energy of ju_rstsync2_1 not simulated, since no input sequence shows them |
| rebuilt | 5 of 5 pass: two LEF, two Liberty, one Verilog |
| faults (whole run, earlier Liberty) | 5 of 5 caught; rstsync_wrong_rail by logic on ju_rstsync2_1 at tt: "5 of 31 steps differ" |

With Q pushed out by 10% as the limit, the first stage of ju_rstsync2_1 was judged by Q alone in an earlier run, and the recovery came out at 29 to 32 ps, where the first stage is all but metastable.
tests/test_char_sim.py then failed at 29 ps with finer time steps, so the search now judges the first stage's own output s1 as well, and the recovery is 107 ps.
