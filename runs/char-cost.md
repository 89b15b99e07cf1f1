# Characterisation cost

The characteriser's CPU follows ngspice's Newton iterations times the copies of the cell in each deck, since nearly all of it is device evaluation ("Matrix load time" in `rusage all`).
Each kind of run now has tolerances of its own (doc/library.rst, "Characterisation"):

| Run | Before | After |
|---|---|---|
| delay run at the first slew | seven loads in one deck, gear, trtol 0.3, chgtol 1e-15 C | unchanged |
| delay runs at the other slews | seven loads in one deck, as above | the lightest load in a deck of its own, as above; the six heavier loads in a second deck with chgtol 3e-15 C |
| pin runs, leakage walk | gear, trtol 0.3, chgtol 1e-15 C | unchanged |
| searches | trapezoidal, trtol 0.3, largest step a hundredth of the trial | trapezoidal, trtol 0.5, largest step 250 ps |

No table, index point, arc, constraint, corner or test was dropped, and the searches took as many trials as before (1110 at tt against 1109).
The characteriser now writes ngspice's counts of each run into build/char/CORNER/times.json: `iterations` (those of the operating points too), `accepted` and `rejected` time points, and `copy_iterations`, the iterations times the copies of the cell in each deck.
`python -m juxtreg.char.compare OLD.lib NEW.lib` prints the largest change of each kind of value between two Liberty files.

## Commands

The tree of this commit, after `make venv && make gds lef extract`, on the 8-core machine, which other jobs shared throughout (load average 2 to 18, and another `make char` with 8 workers during the last runs):

```
python -m juxtreg.char --jobs 3 --work build/char-c6 tt OUT/juxtreg_tt_1p20V_25C.lib ju_rstsync2_1 ju_dedff_1 ju_dedffrn_1 ju_sync2rn_1
python -m juxtreg.char --jobs 3 --work build/char-c6 ss OUT/juxtreg_ss_1p08V_125C.lib ju_rstsync2_1 ju_dedff_1 ju_dedffrn_1 ju_sync2rn_1
python -m juxtreg.char.compare lib/juxtreg_tt_1p20V_25C.lib OUT/juxtreg_tt_1p20V_25C.lib
python -m juxtreg.char.compare lib/juxtreg_ss_1p08V_125C.lib OUT/juxtreg_ss_1p08V_125C.lib
```

The runs before the change used the characteriser of commit b329738 with only the counting of this commit added (spice.py, the `rusage` line of each deck, and times.json), in a worktree of that commit, with MAIN the working copy of this commit:

```
python -m juxtreg.char --jobs 3 --netlists MAIN/build/extracted --lef MAIN/build/lef --work build/char-base2 tt BEFORE/juxtreg_tt_1p20V_25C.lib ju_rstsync2_1 ju_dedff_1 ju_dedffrn_1 ju_sync2rn_1
python -m juxtreg.char --jobs 3 --netlists MAIN/build/extracted --lef MAIN/build/lef --work build/char-base2 ss BEFORE/juxtreg_ss_1p08V_125C.lib ju_rstsync2_1 ju_dedff_1 ju_dedffrn_1 ju_sync2rn_1
```

Both wrote Liberty files equal to the committed lib/ files in every value.
The single runs and searches of "What was measured" called `measure.delay_run` and `measure.search` of this characteriser with the options of each row and wrote their rows and counts, from scripts that are not part of the project.
The comparisons are against the committed lib/juxtreg_tt_1p20V_25C.lib and lib/juxtreg_ss_1p08V_125C.lib.

## CPU and iterations

CPU is the ngspice time of build/char/CORNER/times.json, summed by kind; the iterations are its copy_iterations.
The runs before in the tables are the second of two at each corner; the first took 1331.7 s at tt and 1440.9 s at ss, against 1391.2 s and 1238.9 s, so the CPU of one run is good to about 15%, and a few rows below show more CPU after than before although their iterations fell.

At tt:

| Cell | Kind | CPU before | CPU after | Iterations times copies, before | After | Change |
|---|---|---|---|---|---|---|
| ju_rstsync2_1 | delay | 125.3 s | 130.8 s | 237,048 | 197,845 | -17% |
|  | leakage | 2.0 s | 3.3 s | 1,633 | 1,633 | +0% |
|  | search | 71.3 s | 60.9 s | 116,507 | 100,895 | -13% |
|  | **all** | 198.7 s | 194.9 s | 355,188 | 300,373 | -15% |
| ju_dedff_1 | delay | 107.8 s | 108.7 s | 230,692 | 189,999 | -18% |
|  | pin | 13.9 s | 14.3 s | 28,735 | 28,735 | +0% |
|  | leakage | 2.9 s | 3.6 s | 3,274 | 3,274 | +0% |
|  | search | 193.7 s | 162.8 s | 338,034 | 285,608 | -16% |
|  | **all** | 318.3 s | 289.5 s | 600,735 | 507,616 | -16% |
| ju_dedffrn_1 | delay | 191.4 s | 131.4 s | 271,656 | 223,189 | -18% |
|  | pin | 19.2 s | 19.5 s | 26,369 | 26,369 | +0% |
|  | leakage | 5.8 s | 5.7 s | 3,683 | 3,683 | +0% |
|  | search | 313.7 s | 281.5 s | 512,084 | 437,146 | -15% |
|  | **all** | 530.1 s | 438.0 s | 813,792 | 690,387 | -15% |
| ju_sync2rn_1 | delay | 195.0 s | 146.1 s | 272,055 | 224,558 | -17% |
|  | pin | 13.1 s | 11.9 s | 16,793 | 16,793 | +0% |
|  | leakage | 4.7 s | 5.1 s | 2,638 | 2,638 | +0% |
|  | search | 131.3 s | 138.9 s | 263,250 | 222,955 | -15% |
|  | **all** | 344.2 s | 301.9 s | 554,736 | 466,944 | -16% |
| the corner | | 1391.2 s | 1224.3 s | 2,324,451 | 1,965,320 | -15% |

At ss:

| Cell | Kind | CPU before | CPU after | Iterations times copies, before | After | Change |
|---|---|---|---|---|---|---|
| ju_rstsync2_1 | delay | 152.3 s | 119.9 s | 229,775 | 189,381 | -18% |
|  | leakage | 3.0 s | 2.9 s | 1,554 | 1,554 | +0% |
|  | search | 68.5 s | 57.2 s | 110,397 | 97,925 | -11% |
|  | **all** | 223.7 s | 180.0 s | 341,726 | 288,860 | -15% |
| ju_dedff_1 | delay | 135.6 s | 112.4 s | 211,456 | 176,143 | -17% |
|  | pin | 17.2 s | 17.0 s | 26,215 | 26,215 | +0% |
|  | leakage | 4.7 s | 3.7 s | 3,103 | 3,103 | +0% |
|  | search | 152.0 s | 133.4 s | 291,864 | 239,479 | -18% |
|  | **all** | 309.5 s | 266.5 s | 532,638 | 444,940 | -16% |
| ju_dedffrn_1 | delay | 187.0 s | 163.5 s | 274,862 | 225,023 | -18% |
|  | pin | 20.1 s | 19.4 s | 25,417 | 25,417 | +0% |
|  | leakage | 6.0 s | 6.0 s | 3,685 | 3,685 | +0% |
|  | search | 213.4 s | 232.7 s | 450,604 | 372,698 | -17% |
|  | **all** | 426.5 s | 421.6 s | 754,568 | 626,823 | -17% |
| ju_sync2rn_1 | delay | 130.9 s | 145.2 s | 261,030 | 214,133 | -18% |
|  | pin | 6.3 s | 13.2 s | 16,254 | 16,254 | +0% |
|  | leakage | 2.4 s | 5.1 s | 2,546 | 2,546 | +0% |
|  | search | 139.6 s | 128.8 s | 243,969 | 213,415 | -13% |
|  | **all** | 279.2 s | 292.3 s | 523,799 | 446,348 | -15% |
| the corner | | 1238.9 s | 1160.5 s | 2,152,731 | 1,806,971 | -16% |

The searches took 1109 trials before and 1110 after at tt, and 1101 and 1095 at ss.
The trials widened no guess in either run.

## Liberty

`python -m juxtreg.char.compare`, the committed Liberty against the new one, with the largest change of each kind:

| Kind | tt | ss |
|---|---|---|
| delay (686 values a corner) | -2.26 ps (706.9 ps, 0.32%), ju_sync2rn_1 CLK to Q fall at 2.5 ns and 23.4 fF | -3.43 ps (1136.5 ps), ju_rstsync2_1 clear at 2.5 ns and 23.4 fF |
| transition (686) | +4.90 ps (1192.3 ps), ju_dedffrn_1 falling edge, Q rise at 300 fF | +6.75 ps (1854.0 ps), ju_dedff_1 rising edge, Q rise at 300 fF |
| energy (630) | +0.48 fJ (24.9 fJ), ju_sync2rn_1 Q fall from CLK; in percent -6.1% (2.22 to 2.08 fJ), the quiet CLK rise of ju_sync2rn_1 at the second slew | +0.20 fJ (14.3 fJ); in percent -5.0% (1.93 to 1.83 fJ), the same entry |
| capacitance (30) | unchanged | unchanged |
| leakage (39) | unchanged | unchanged |
| constraint (130) | +7.61 ps (1046.3 ps), hold of ju_sync2rn_1 D fall at a 2.5 ns D ramp | +8.54 ps (1267.1 ps), setup of ju_sync2rn_1 D rise at a 2.5 ns D ramp |

In relative terms the delays moved by at most 0.32% at tt and 0.40% at ss, and the transitions by at most 2.05% and 2.34% (at 23.4 fF), 1.9% at the lightest load.
The largest change of an output energy was 1.9%, and no input energy moved by more than 0.14 fJ.
At the first slews of both pins no constraint moved by more than 2.0 ps; the larger changes are all at a 2.5 ns ramp of the constrained or the related pin.
These are the tolerances that the change is held to: delays within 0.5%, transitions within 2.5%, output energies within 2%, input energies within 0.2 fJ, capacitances and leakage unchanged, and constraints within 2 ps at the first slews and 10 ps at 2.5 ns ramps.
For comparison, the committed delays and slews of the delay run above differ from the reference by up to 0.35 ps and 2.2%, and its recovery searches by up to 1.9 ps.

## What was measured

### One delay run

The delay run at the first slew of ju_sync2rn_1 at tt (seven loads, 20 events), with the tolerances of each row, was compared with the same run at ten times tighter tolerances (trtol 0.03, chgtol 1e-16 C).
The lightest load's columns are the largest errors of its arc delays, its 20% to 80% slews, and the charges of its quiet edges; the heavier loads' are those of their arc delays, slews and energies.
Each row changes only what it names, and its iterations are transient iterations times copies.

| Setting | Iterations | Lightest: delay | slew | charge | Heavier: delay | slew | energy |
|---|---|---|---|---|---|---|---|
| trtol 0.03, chgtol 1e-16 C (the reference) | 102,151 | | | | | | |
| trtol 0.3, chgtol 1e-15 C (before) | 34,797 | 0.28 ps | 2.2% | 4.9% | 0.35 ps | 0.8% | 1.8 fJ |
| trtol 0.5 | 30,394 | 0.43 ps | 2.8% | 5.1% | 0.55 ps | 1.3% | 2.6 fJ |
| trtol 1 | 25,102 | 0.66 ps | 4.1% | 4.7% | 0.81 ps | 2.0% | 4.1 fJ |
| trtol 2 | 21,168 | 1.11 ps | 7.0% | 4.7% | 1.09 ps | 2.9% | 6.3 fJ |
| trtol 3 | 19,313 | 1.61 ps | 10.2% | 5.0% | 1.60 ps | 4.1% | 7.9 fJ |
| chgtol 1e-14 C | 20,923 | 1.56 ps | 9.7% | 4.9% | 1.52 ps | 1.3% | 2.1 fJ |
| each load in a deck of its own | 30,616 | 0.27 ps | 2.1% | 4.9% | 3.04 ps | 1.7% | 1.5 fJ |
| lightest alone, heavier at trtol 1 | 25,270 | 0.27 ps | 2.1% | 4.9% | 0.77 ps | 2.3% | 4.2 fJ |
| lightest alone, heavier at trtol 2 | 22,006 | 0.27 ps | 2.1% | 4.9% | 1.03 ps | 3.3% | 6.1 fJ |
| lightest alone, heavier at chgtol 1e-14 C | 21,868 | 0.27 ps | 2.1% | 4.9% | 1.42 ps | 1.6% | 2.1 fJ |

`maxord=3`, `vntol=1e-5` and `abstol=1e-10` changed the iteration count by less than 2%.
A load alone in its deck takes nearly as many iterations as the seven together (4132 for the lightest, against 4971 for all seven), because the steps follow the cell's inner nodes, which switch alike in every copy.
At trtol 1 five samples fall between 10% and 90% of a 38 ps edge of the lightest load (eight at trtol 0.3, 27 in the reference), and its slew, interpolated between them, is the figure that moves most.

The charge of a quiet edge is about 5% low in every setting, the reference aside.
It is summed by the trapezoidal rule from the samples of the source current, and ngspice's first step after the breakpoint at the start of a ramp spans up to a tenth of the ramp, within which the current jumps from nothing to nearly its full value, so the rule counts about half of that step's charge.
That share moves with the steps that other copies of the deck bring, so the run at the first slew, which gives the capacitances, keeps all seven loads in one deck at the tight tolerances.

The heavier loads' deck was then compared at 2.5 ns and 0.33 ns slews with the reference, on the runs at the last slew of ju_rstsync2_1 and ju_dedffrn_1 and at slew index 3 of ju_sync2rn_1 (transient iterations times copies of the whole run, the lightest load's deck included):

| Run | Heavier loads | Iterations | Largest delay error | slew error | energy error |
|---|---|---|---|---|---|
| ju_rstsync2_1, 2.5 ns | before (one deck) | 37,555 | 1.4 ps | 0.4% | 0.5 fJ |
| | trtol 1 | 28,721 | 5.5 ps | 1.8% | 2.9 fJ |
| | trtol 0.5 | 33,437 | 2.5 ps | 0.7% | 0.6 fJ |
| | chgtol 3e-15 C | 31,577 | 4.0 ps | 0.8% | 0.7 fJ |
| | chgtol 3e-15 C, trtol 0.5 | 29,957 | 7.9 ps | 1.9% | 1.1 fJ |
| ju_dedffrn_1, 2.5 ns | before (one deck) | 39,417 | 0.7 ps | 1.0% | 0.4 fJ |
| | trtol 1 | 29,106 | 6.6 ps | 4.4% | 3.4 fJ |
| | trtol 0.5 | 33,060 | 2.4 ps | 2.1% | 0.9 fJ |
| | chgtol 3e-15 C | 31,302 | 2.5 ps | 0.7% | 0.4 fJ |
| | chgtol 3e-15 C, trtol 0.5 | 28,674 | 6.1 ps | 1.8% | 0.9 fJ |
| ju_sync2rn_1, 0.33 ns | before (one deck) | 37,359 | 0.6 ps | 0.4% | 0.5 fJ |
| | trtol 1 | 28,113 | 0.9 ps | 1.0% | 2.2 fJ |
| | chgtol 3e-15 C | 30,045 | 1.0 ps | 0.4% | 0.4 fJ |
| | chgtol 3e-15 C, trtol 0.5 | 26,451 | 1.1 ps | 0.8% | 0.7 fJ |

At trtol 1 every delay of the 2.5 ns runs moves by 5 to 7 ps whatever the load, and the 147 ps slew of the clear arc of ju_dedffrn_1 at 23.4 fF by 4.4%.
The whole characteriser at tt with the heavier loads at trtol 1 (and the searches as now) wrote that slew 5.5% above the committed one, and 6.6% above at ss.
With chgtol 1e-14 C, two delay runs at 2.5 ns slews (ju_rstsync2_1 and ju_dedffrn_1) stopped with "Timestep too small" at a master node of the first stage during a slow CLK ramp, and with chgtol 3e-15 C and trtol 0.5 one did (ju_sync2rn_1); with chgtol 3e-15 C alone the same decks ran through, and so did every delay run of both corners.

### Searches

The twelve searches of ju_rstsync2_1 at tt, with the largest change of a value from the run before and the largest error of its four recovery searches against the same searches at trtol 0.05, chgtol 1e-16 C and steps of at most 50 ps (transient iterations, without the operating points):

| Setting | Iterations | Time points accepted + rejected | Trials | Largest change | Largest error |
|---|---|---|---|---|---|
| trtol 0.3, largest step a hundredth of the trial (before) | 111,131 | 32,511 + 6,111 | 112 | | 1.9 ps |
| largest step 250 ps | 106,071 | 30,937 + 5,800 | 109 | 2.1 ps | 2.5 ps |
| largest step 1 ns | 95,368 | 25,209 + 6,026 | 107 | 5.0 ps | 5.5 ps |
| trtol 0.5 | 98,411 | 28,824 + 5,188 | 110 | 5.9 ps | 6.4 ps |
| trtol 1 | 88,294 | 26,260 + 3,953 | 115 | 13.2 ps | 13.7 ps |
| gear | 134,540 | 37,941 + 8,442 | 109 | 2.2 ps | 3.3 ps |
| trtol 0.5, largest step 250 ps (after) | 95,663 | 27,706 + 5,141 | 109 | 3.5 ps | 4.3 ps |
| chgtol 3e-15 C, largest step 250 ps | 84,126 | 24,728 + 4,089 | 106 | 11.2 ps | 13.0 ps |
| chgtol 1e-14 C, largest step 250 ps | 73,915 | 22,682 + 2,177 | 121 | 22.3 ps | 23.7 ps |

The values that move are those with a 2.5 ns ramp on either pin; at the first slews of both pins no value moved by more than 2 ps.
On the eight recovery searches of ju_dedffrn_1 at tt, the largest step of 250 ps took 13% fewer iterations, and with trtol 0.5 as well 24% fewer, with no value moved by more than 3.7 ps.
A trial of a setup of ju_dedff_1 takes 238 time points with the old largest step (72 ps), of which about 70 fall in the quiet nanoseconds of the trial, and 182 with 250 ps.

The operating point that starts every trial takes 47 (ju_sync2rn_1) to 193 (ju_dedffrn_1) iterations on average, a sixth of a trial of ju_dedffrn_1, because in many races plain Newton steps from zero fail after 100 iterations and ngspice then steps gmin.
`noopiter`, which goes straight to gmin stepping, took a trial of ju_dedff_1 from 190 to 89 iterations with the same result.
Over the whole characteriser at tt, though, it saved 2% of the iterations of the searches, took more for ju_rstsync2_1, ju_dedff_1 and ju_sync2rn_1, and moved 42 of 130 constraints (up to 7.7 ps at a 2.5 ns D ramp), since where plain Newton converges, gmin stepping can end at another operating point, so it is not used.
A larger initial step (`tstep` of 250 ps) saved no iteration.

## Tests and signoff

With the two new Liberty files copied into lib/ (and put back afterwards):

```
.venv/bin/python -m pytest -q -n 3 --dist loadfile tests/test_char*.py
188 passed in 86.60s (0:01:26)

signoff run signoff/juxtreg.toml --only arcs,liberty,logic
PASS  liberty      52 of 52 items passed, 1 s
PASS  logic        25 of 25 items passed, 78 s
PASS  arcs         171 of 171 items passed, 99 s
SIGNOFF PARTIAL juxtreg (not signed off): 3 passed; not run: lock, drc, abutment, lvs, pex, lef, original, routed, spec, rebuilt, goals, faults
```

The notes of the arcs check are the three of runs/char.md.
Its largest differences were 3.5% on a delay between grid points (ju_dedffrn_1, CLK to Q at 109 ps and 39 fF: 389.7 ps against 403.8 ps) and 1.6% on a slew.
The tests of tests/test_char_cost.py cover the counts, the decks of the delay runs and the comparison.

## Projection

The CPU of `make char` with 8 workers and nothing else on the machine (runs/sync2rn-signoff.md), each cell's runs of each kind at each corner scaled by the ratio of their iterations times copies after and before, and the cells not yet built costed as doc/library.rst gives:

| Cell | Both corners, before | After | Cells costed as it |
|---|---|---|---|
| ju_rstsync2_1 | 307 s | 259 s | 3 |
| ju_dedff_1 | 442 s | 373 s | 1 |
| ju_dedffrn_1 | 672 s | 565 s | 3 |
| ju_sync2rn_1 | 457 s | 388 s | 2.5 |
| the library | 4520 s (75.3 min) | 3814 s (63.6 min) | |

The projection falls by 16%, to 63.6 core-minutes, which is still over the budget of 60.
The row budget:characterisation of signoff/pending should give this figure in place of 75.3.
The heavier loads at trtol 1 would take about 7% fewer iterations in the delay runs (in the whole characteriser at tt, 775,535 transient iterations times copies against 835,591 iterations now, operating points included), and a largest search step of 1 ns took 10% fewer in the searches of ju_rstsync2_1.
Applied to the projection, those two shares would bring it to 58.5 core-minutes, at the costs in accuracy given above.

## Found on the way

The committed capacitances are up to 5% below those of the reference deck, because of the half step of the trapezoidal sum after each ramp's first breakpoint (see above).
Summing each sample of the source current over the step that ends at it, as gear's backward differences do, gave charges within 1.5% of the reference at every tolerance tried (15.57 fC at trtol 0.3 and 15.43 fC at trtol 2 for a CLK rise whose reference is 15.65 fC, against 15.02 fC by the trapezoidal rule); that sum does not suit the supply energy, which it takes 2% low even in the reference.
Signoff's arcs check, which simulates charge over swing in a deck of its own, found the same: the CLK capacitance of ju_rstsync2_1 at ss is 10.39 fF in the Liberty against 11.35 to 11.61 fF in ngspice, within its factor of 1.35 but 8.5% low.
This commit leaves the measure as it is, so the capacitances are those of the committed Liberty.
