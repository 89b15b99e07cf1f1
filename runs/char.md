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
| Hold, D rise / fall, rising edge | 185 / 164 ps | none | -56 / -32 ps |
| Setup, D rise / fall, falling edge | 202 / 261 ps | none | none |
| Hold, D rise / fall, falling edge | 193 / 202 ps | none | none |
| Recovery / removal of RESET_B | none | 107 / -29 ps | not compared |
| Minimum CLK high / low | 290 / 401 ps | 121 / 186 ps | not compared |

At ss, 1.08 V, 125 C, the same entries of ju_dedff_1 are 473 / 411 ps at the rising edge and 560 / 504 ps at the falling edge (23.4 fF), setup 396 / 483 ps and hold 322 / 286 ps at the rising edge, and minimum CLK high and low 487 and 652 ps.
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

## Guided constraint searches

The searches now start from guesses and place their trials by the push-out of the delays (doc/library.rst, "Characterisation" and "Characterisation time").
`python -m juxtreg.char --jobs 4` was run on all three cells at tt and then ss, twice on the characteriser of commit ce59872 and twice on that of this commit; the second pair ran before and after in turn at each corner.
The first run after the change was `make char views JOBS=4`, which wrote the committed lib/ files, and the second wrote the same Liberty.
The 8-core machine was shared with other jobs throughout (load average 4 to 16), so the figures below are CPU seconds of ngspice from times.json, not wall time.
Runs of earlier versions of the change during its development are not in the tables.

| Run | ju_rstsync2_1 tt | ju_dedff_1 tt | ju_dedffrn_1 tt | tt | ju_rstsync2_1 ss | ju_dedff_1 ss | ju_dedffrn_1 ss | ss |
|---|---|---|---|---|---|---|---|---|
| before, first | 121.4 s | 244.7 s | 353.0 s | 719.1 s | 136.0 s | 247.6 s | 406.0 s | 789.6 s |
| before, second | 131.9 s | 259.0 s | 414.7 s | 805.5 s | 126.6 s | 235.2 s | 367.7 s | 729.4 s |
| after, first | 148.1 s | 230.3 s | 344.7 s | 723.1 s | 107.5 s | 176.6 s | 255.9 s | 540.0 s |
| after, second | 129.3 s | 188.6 s | 298.8 s | 616.7 s | 126.3 s | 187.7 s | 279.9 s | 593.9 s |

The delay runs, which the change leaves alone, took 75, 84, 106 and 87 s for ju_rstsync2_1 at tt in these four runs, which is the spread to expect between runs on a shared machine.
The searches took 1194 trials a corner before (12 a search, 2 where a pulse passes at its own edges) and 844 at tt and 841 at ss after, with no widened guess.
No constraint moved by more than 4.5 ps, and every other table is the same.

Nine cells at two corners, costed as doc/library.rst gives, project to 69.7 and 71.0 core-minutes in the two runs before and to 60.2 and 58.6 in the two after, 70.4 and 59.4 on the mean of each pair.
The budget of 60 is met by the mean, and missed by 0.2 core-minutes in the first run after the change, so it is not met with a margin.

In a first version the search took its last pass.
The recovery of ju_rstsync2_1 at tt then came out at 106.51 ps, and test_rstsync_recovery in tests/test_char_sim.py failed: its deck, with finer tolerances and its own settled reference, pushed the first stage out by 10.03%.
That deck crosses 10% at about 106.63 ps, so the search now takes the value 2 ps above its last fail, 106.71 ps, where the deck gives 9.96%.
Before the change the recovery was 106.82 ps, 0.19 ps from that limit, so the test has never had more than a fraction of a picosecond to spare.

A longer largest time step in the search trials (0.25 ns) was also tried on the 16 setup and hold searches of ju_dedff_1 at tt: the trials took 6% to 25% fewer time points and the values moved by at most 1.5 ps.
It was not adopted, because it changes the integration of the searches rather than their count.

`signoff run signoff/juxtreg.toml --only liberty,arcs,rebuilt,logic` on the committed views:

| Check | Result |
|---|---|
| rebuilt | 6 of 6 pass |
| liberty | 41 of 41 pass; no lib at sf and fs |
| logic | 19 of 19 pass |
| arcs | 138 of 138 pass; pulse widths not compared (models.differs), recovery, removal and the Q energy of ju_rstsync2_1 not simulated, leakage of ju_dedffrn_1 not compared in states that the operating point loses |

`python -m pytest -q tests/test_char*.py` passed, 136 tests.

## Second simulations of signoff's notes

`signoff run signoff/juxtreg.toml --only arcs -v` (signoff 1.6c) was run on the tree of the commit that last changed this section, after `make gds lef extract`, with the committed lib/ files.
Its arcs check passed 171 of 171 items and printed three notes:

```
note: pulse was not compared: minimum CLK high and low widths are the least at which a 1 and then a 0 at the next edge are both stored with CLK-to-Q within 10% of its long-pulse delay, so X recovers between edges; with D held a shorter pulse works, and tests/test_char_sim.py checks the CLK widths of all four cells at one point
note: not simulated, since no allowed input sequence shows them: ju_rstsync2_1 energy/Q, ju_rstsync2_1 recovery/CLK-RESET_B/rise, ju_rstsync2_1 removal/CLK-RESET_B/rise, ju_sync2rn_1 setup/CLK-D/fall, ju_sync2rn_1 setup/CLK-D/rise, ju_sync2rn_1 hold/CLK-D/fall, ju_sync2rn_1 hold/CLK-D/rise, ju_sync2rn_1 recovery/CLK-RESET_B/rise and 1 more
note: leakage was not compared in states that the DC operating point loses: ju_dedffrn_1
```

The second note leaves its ninth item off.
No arcs item of the run compares the removal of ju_sync2rn_1, so that is taken as the ninth.
The third note names no state.
signoff compares three leakage states of each cell at each corner (the least, the greatest and one drawn at random), and at ss its operating point of CLK&D&RESET_B&!Q, seeded from its own walk, settled with Q high (build/signoff/juxtreg/models/ju_dedffrn_1/ss/leakage.log).
An operating point with no node set settles with Q low at tt in all four states with Q high, so those five states are the ones tested.

The tests in tests/test_char_sim.py run the extracted cells at tt in decks of their own, with 18.6 ps edges and 1 fF on Q.
A constraint of ju_sync2rn_1 is judged by s1, as the search judges it.
At the Liberty value, s1 must take D within 10% of its delay with D steady, and Q must take it at the next edge within 10% of its own delay and end at that rail.
3 ps short of the value, s1 must come more than 10% late or not at all, and for the removal, released 3 ps earlier, s1 must leave its rail by more than a quarter of VDD at the first edge.
Every search ends 2 ps above a trial that failed, so the 3 ps leave 1 ps for the difference between the two decks.
The delays with D steady are 113.9 ps (s1 rising), 125.0 ps (s1 falling), 107.1 ps (Q rising) and 148.8 ps (Q falling).
The leakage deck walks ju_dedffrn_1 through the five states, holds each for 10 us and takes the mean supply power over the last microsecond of the hold, which must lie within a factor of 1.1 of the state's leakage_power.
Holds of 40 us give 484.2, 430.3, 439.8, 406.6 and 495.0 pW for the five states in the order of the table, so the 10 us figures are up to 4.6% high.

| Note | Item | Test | Liberty | Second simulation |
|---|---|---|---|---|
| pulse | CLK high / low of ju_dedff_1 | test_dedff_pulse_width_stores_a_one_and_then_a_zero | 290.4 / 400.7 ps | Q rises 230.7 / 291.1 ps after the first edge (table 222.6 / 279.8 ps) and falls 20.2 / 96.5 ps after the second; at 70% of the width Q never rises |
| pulse | CLK high / low of ju_dedffrn_1 | test_dedff_pulse_width_stores_a_one_and_then_a_zero | 295.5 / 404.6 ps | Q rises 250.6 / 291.5 ps after the first edge (table 240.3 / 294.3 ps) and falls 15.2 / -8.9 ps after the second; at 70% Q never rises |
| pulse | CLK high / low of ju_rstsync2_1 | test_rstsync_pulse_width | 121.5 / 185.9 ps | Q rises 111.1 / 121.8 ps after its edge, 111.1 ps after a 1 ns pulse; at 70%, Q stays low / rises after 175.9 ps |
| pulse | CLK high / low of ju_sync2rn_1 | test_rstsync_pulse_width | 117.6 / 185.2 ps | Q rises 107.4 / 117.6 ps after its edge, 107.4 ps after a 1 ns pulse; at 70%, Q stays low / rises after 166.2 ps |
| not simulated | ju_rstsync2_1 energy/Q | test_rstsync_rise_energy | 11.77 fJ (18.6 ps, 64.8 fF) | 12.42 fJ |
| not simulated | ju_rstsync2_1 recovery | test_rstsync_recovery | 106.7 ps | s1 9.96% late (116.7 against 106.1 ps); at 74.7 ps, 137.1 ps |
| not simulated | ju_rstsync2_1 removal | test_rstsync_removal | -28.8 ps | Q rises at the third edge only, 111.1 ps after it; at -38.8 ps it rises at the second |
| not simulated | ju_sync2rn_1 setup, D rise | test_sync2rn_setup_and_hold[rise-setup] | 108.8 ps | s1 9.52% late, Q 0.27%; 3 ps short, s1 11.03% late |
| not simulated | ju_sync2rn_1 setup, D fall | test_sync2rn_setup_and_hold[fall-setup] | 57.3 ps | s1 9.84% late, Q on time; 3 ps short, s1 12.05% late |
| not simulated | ju_sync2rn_1 hold, D rise | test_sync2rn_setup_and_hold[rise-hold] | -40.2 ps | s1 9.03% late, Q 1.31%; 3 ps short, s1 15.07% late |
| not simulated | ju_sync2rn_1 hold, D fall | test_sync2rn_setup_and_hold[fall-hold] | 2.0 ps | s1 8.79% late, Q on time; 3 ps short, s1 13.94% late |
| not simulated | ju_sync2rn_1 recovery | test_sync2rn_recovery | 78.9 ps | s1 9.36% late, Q 0.27%; 3 ps short, s1 10.81% late |
| not simulated (the ninth) | ju_sync2rn_1 removal | test_sync2rn_removal | -31.2 ps | s1 stays within 5.7% of VDD of its rail through the first edge and rises on time at the second, Q 0.27% late at the third; 3 ps earlier, s1 rises at the first edge |
| leakage | CLK&D&RESET_B&!Q | test_dedffrn_leakage_of_a_lost_state[CLK&D&RESET_B&!Q] | 484.2 pW | 494.8 pW (1.022) |
| leakage | !CLK&D&RESET_B&Q | test_dedffrn_leakage_of_a_lost_state[!CLK&D&RESET_B&Q] | 432.3 pW | 439.3 pW (1.016) |
| leakage | !CLK&!D&RESET_B&Q | test_dedffrn_leakage_of_a_lost_state[!CLK&!D&RESET_B&Q] | 439.0 pW | 452.0 pW (1.030) |
| leakage | CLK&D&RESET_B&Q | test_dedffrn_leakage_of_a_lost_state[CLK&D&RESET_B&Q] | 406.0 pW | 425.4 pW (1.048) |
| leakage | CLK&!D&RESET_B&Q | test_dedffrn_leakage_of_a_lost_state[CLK&!D&RESET_B&Q] | 494.9 pW | 502.0 pW (1.014) |

Every test of the table passes, and none is a listed miss.
The same tests were run once more with each constraint of ju_sync2rn_1 doubled, halved, swapped with its other D edge and swapped with the other constraint (recovery with removal), and every one failed but the doubled hold of a falling D.
That hold is 2.0 ps, so its double lies within the search's resolution, and its test catches an error of 3 ps or more.
At ss the same walk with 40 us holds gives 2997.8 pW for CLK&D&RESET_B&!Q, the Liberty's figure, so the state that signoff lost holds in a transient.

The pulse rows of ju_dedff_1 and ju_dedffrn_1 pass, though their second delays are far shorter than a clock-to-Q delay: a 1 ns pulse gives 241.0 / 181.0 ps for ju_dedff_1 and 251.2 / 201.9 ps for ju_dedffrn_1.
D falls halfway through the pulse, within the hold window of the first edge, so at these widths the 0 reaches Q through that edge's window, before the second edge has acted.
The test and the search bound the second delay from above only, so both take it.
The committed minimum CLK widths of the two dual-edge cells are therefore not yet the widths at which X recovers between edges.

`.venv/bin/python -m pytest -q tests/test_char_sim.py` passed 46 tests in 81.9 s wall and 79.1 s of user CPU, ngspice included.
The 34 tests added here make 14 ngspice runs: one with D steady, two for each of the six constraints and the 50 us leakage walk.
In two runs of their own they took 32.1 and 29.0 s of user CPU (33.9 and 30.5 s wall).
The machine was shared with other jobs (load average 10 to 17 on 8 cores), so these times may be high.

## Minimum RESET_B width of the synchronisers

ju_rstsync2_1 and ju_sync2rn_1 now have a min_pulse_width of RESET_B, searched as doc/library.rst gives under "Characterisation".
`make char JOBS=4` and then `make views` were run on the tree of the commit that last changed this report, with one ngspice thread a run.
The 8-core machine was shared with other jobs throughout (load average 10 to 21), so every CPU figure below is higher than on a quiet machine.
The new Liberty files differ from the ones before only by the two new timing groups in each file; every other line, the RESET_B width of ju_dedffrn_1 among them, is the same, though that width now runs in the session of the cell's CLK widths.

| Minimum RESET_B low width | ju_rstsync2_1 | ju_sync2rn_1 | sg13g2_dfrbp_1 (kit's Liberty) |
|---|---|---|---|
| tt, RESET_B slew 18.6 ps | 138.8 ps | 141.2 ps | 111.8 ps |
| ss, RESET_B slew 18.6 ps | 213.8 ps | 219.0 ps | 169.5 ps |
| tt and ss, RESET_B slew 2.507 ns | 4262.6 ps | 4262.6 ps | 4138.2 ps |

At 2.507 ns the pulse as short as its own ramps passed, as the CLK widths do.
A script outside the repository ran the same trials and judged each pulse alone, on the checks of the pulse with CLK low or on those with CLK high.
With CLK low the width is the longer in every case, so it sets the Liberty entry.

| Cell and corner | CLK low | CLK high |
|---|---|---|
| ju_rstsync2_1, tt | 139.1 ps | 129.2 ps |
| ju_sync2rn_1, tt | 141.0 ps | 130.2 ps |
| ju_rstsync2_1, ss | 213.3 ps | 202.4 ps |
| ju_sync2rn_1, ss | 219.1 ps | 203.3 ps |

The deck of test_reset_pulse_width in tests/test_char_sim.py was also run on ju_rstsync2_1 at tt for a range of widths.
It gives the delay from the fall of RESET_B to the fall of Q, and the highest Q from 0.75 ns after the release to 1.5 ns after the next rising edge of CLK.

| Width | Q fall, CLK low | Highest Q after, CLK low | Q fall, CLK high | Highest Q after, CLK high |
|---|---|---|---|---|
| 1000 ps | 151.4 ps | 0.003 V | 165.9 ps | 0.003 V |
| 125 ps | none | 1.216 V | 189.6 ps | 0.003 V |
| 130 ps | 156.1 ps | 1.216 V | 177.6 ps | 0.003 V |
| 135 ps | 152.5 ps | 1.216 V | 171.7 ps | 0.003 V |
| 137 ps | 151.9 ps | 1.216 V | 170.2 ps | 0.003 V |
| 140 ps | 151.3 ps | 0.003 V | 168.5 ps | 0.003 V |

From 130 to 137 ps with CLK low, Q falls within its delay and comes back to 1 after the release, so a width judged on Q's fall alone would be about 10 ps short.
With CLK high the limit is the 10% push-out of Q's fall, which 125 ps exceeds (14%).

test_reset_pulse_width passes on the committed typical Liberty.

| Cell | Width | Q fall at the width, CLK low and high | Q fall after a 1 ns pulse | At 70% of the width |
|---|---|---|---|---|
| ju_rstsync2_1 | 138.8 ps | 151.5 and 169.1 ps, highest Q after 0.003 V | 151.4 and 165.9 ps | Q does not fall at either level |
| ju_sync2rn_1 | 141.2 ps | 151.2 and 169.2 ps, highest Q after 0.003 V | 151.5 and 166.7 ps | Q does not fall at either level |

### Time

The new search takes 14 trials a cell at a corner (11 and 2 for ju_rstsync2_1 at ss), 12 at the slew of 18.6 ps and 2 at 2.507 ns.
The same two searches, run by the script above in a session of their own, took this ngspice CPU; a session's own start took 0.4 s.

| Cell | tt | ss | Both corners |
|---|---|---|---|
| ju_rstsync2_1 | 21.7 s | 18.8 s | 40.5 s |
| ju_sync2rn_1 | 22.3 s | 21.7 s | 44.0 s |

The characteriser printed these lines for the whole run (`time make char` gave 17 min 7 s wall and 2705 s of user time).

```
tt: ju_rstsync2_1 231.1 s of ngspice CPU (delay 149.7 s, leakage 2.4 s, search 79.0 s)
tt: ju_dedff_1 344.0 s of ngspice CPU (delay 150.8 s, pin 18.6 s, leakage 4.2 s, search 170.4 s)
tt: ju_dedffrn_1 485.1 s of ngspice CPU (delay 196.7 s, pin 20.0 s, leakage 5.5 s, search 262.9 s)
tt: ju_sync2rn_1 348.5 s of ngspice CPU (delay 184.9 s, pin 11.8 s, leakage 3.9 s, search 148.0 s)
build/lib/juxtreg_tt_1p20V_25C.lib: 51 runs, 579.4 s wall, 1408.6 s of ngspice CPU on 4 workers
ss: ju_rstsync2_1 227.0 s of ngspice CPU (delay 145.3 s, leakage 2.7 s, search 79.0 s)
ss: ju_dedff_1 287.4 s of ngspice CPU (delay 117.5 s, pin 15.2 s, leakage 3.4 s, search 151.2 s)
ss: ju_dedffrn_1 458.8 s of ngspice CPU (delay 170.4 s, pin 14.8 s, leakage 5.4 s, search 268.1 s)
ss: ju_sync2rn_1 328.3 s of ngspice CPU (delay 152.5 s, pin 11.2 s, leakage 3.7 s, search 161.0 s)
build/lib/juxtreg_ss_1p08V_125C.lib: 51 runs, 446.2 s wall, 1301.5 s of ngspice CPU on 4 workers
```

These are well above the figures of runs/sync2rn-signoff.md (8 workers, nothing else running), also for ju_dedff_1, which the change leaves alone (344.0 against 231.5 s at tt), so they show the load rather than the change.
The searches took 1137 trials at tt and 1128 at ss, 28 and 27 of them the new ones.
Costed as doc/library.rst does, with 40.5 s more for each of the three cells costed as ju_rstsync2_1 and 44.0 s more for the 2.5 costed as ju_sync2rn_1, the projection of nine cells at two corners grows by 232 s, from 75.3 to 79.2 core-minutes.
The 232 s were measured on the shared machine and the 75.3 core-minutes on a quiet one, so the growth is an upper figure.

### signoff

`signoff run signoff/juxtreg.toml --only logic,liberty,arcs,rebuilt` on the committed views:

| Check | Result |
|---|---|
| rebuilt | 7 of 7 pass |
| liberty | 52 of 52 pass; no lib at sf and fs |
| logic | 25 of 25 pass |
| arcs | 171 of 171 pass; pulse widths not compared (models.differs), the new RESET_B widths among them; recovery, removal and the Q energy of ju_rstsync2_1 and the setup, hold, recovery and removal of ju_sync2rn_1 not simulated; leakage of ju_dedffrn_1 not compared in states that the operating point loses |

models.differs names pulse widths as a whole, so it also keeps the RESET_B widths from signoff's trial.
The arcs check was run once more from a copy of the configuration without models.differs, which was not kept.
Every RESET_B width of all three cells with a reset passed at tt and ss (ju_rstsync2_1 at tt: "the cell works at 145.8 ps and is disturbed at 97.17 ps"), as did the CLK widths of both synchronisers, and the eight CLK widths of ju_dedff_1 and ju_dedffrn_1 failed as before ("the table gives 290.4 ps ... the cell works at 203.3 ps").

`.venv/bin/python -m pytest -q tests/test_char*.py` passed, 164 tests.
