# CPU of the project's benches

The benches that `signoff run signoff/juxtreg.toml` runs on the project's own code are the two command benches (juxtreg/bench/tau.py and juxtreg/bench/paper.py) and the decks benches/margins.sp, benches/rstsync2.sp and benches/idle.sp.
benches/reset_hold.sp is run by tests/test_reset_hold.py only.
"Before" is the tree of commit b200bff and "after" the tree of the commit that adds this report.

## Changes

| Bench | Change | Effect on the figures |
|---|---|---|
| tau | every run of a bench in one ngspice session, which loads the models once and moves D by alter | none, as a run in the session prints the same numbers as a batch run |
| tau | a run stops once the output is within 5% of VDD | none, as the 50% crossing and the decision come before the stop |
| tau | a bisection run also stops once the supply current is under 1 uA after the grid, 60 ps after the CLK edge, and the late end of the final bracket is then run to the end | none, as the bisection takes the same 21 decisions |
| paper | every run of a bench in one ngspice session, D set by alter | none |
| paper | the coarse sweep of 13 setups becomes a walk on the same 50 ps grid from 250 ps to the least point and its two neighbours | none, as the walk stops at the same grid point and the golden section runs the same setups |
| margins.sp, reset_hold.sp | step at most 10 ps, was 5 ps | see below |
| rstsync2.sp | step at most 10 ps, was 2 ps (the `.tran` step, as no maximum was given) | see below |
| idle.sp | step at most 5 ps, was 1 ps (the `.tran` step, as no maximum was given) | see below |

An output within 5% of VDD has a resolved loop behind it, so it does not fall back.
A loop that is still between its levels draws at least 10.9 uA (ju_sync2rn_1 and sg13g2_dfrbp_1 at ss, 125 C, in misses 2.6 fs and 0.9 fs short of the balance offset, from 1.06 ns until the loop resolves), against 13 nA to 60 nA of leakage once resolved, so a supply under 1 uA means that the run is decided.
The full run at the late end checks the misses judged that way, because no offset judged a miss lies above the late end, and tests/test_tau.py holds that check with a made-up bench whose full run disagrees.
The walk relies on a single minimum of D-to-Q on the grid, as the golden section already did.

## Commands

From the project's root, after `make gds extract`, with the before tree checked out in a second working copy whose `build/gds` and `build/extracted` are those of this one:

```
signoff sim signoff/juxtreg.toml BENCH --corner CORNER -j 1 --out OUT
```

for BENCH and CORNER of tau_sync2 and tau_dfrbp at tt and ss, paper_dedff and paper_dfrbp at tt, idle, rstsync2 and margins at tt, and rstsync2 and margins at `tt,ss,sf,fs`.
Each bench ran in both trees at once, one ngspice run at a time in each, on an 8-core machine that other jobs shared (load average 9 to 18).
CPU is the bench's own `cpu_s` (its ngspice runs) for the command benches, and the user and system time of `signoff sim` from `/usr/bin/time` for the decks, which takes in signoff's extraction of the cells, the same in both trees.
The tests ran as `.venv/bin/python -m pytest -q -n 4 --dist loadfile` on the files named, in each tree in turn.
Figures are compared as printed in the command logs and the decks' `run.log`.

## CPU

| Bench | Corners | Runs, before and after | Before, s | After, s | Change |
|---|---|---|---|---|---|
| tau_sync2 | tt | 35, 36 | 399.4 | 270.6 | -32% |
| tau_sync2 | ss | 35, 36 | 362.6 | 269.4 | -26% |
| tau_dfrbp | tt | 34, 35 | 259.9 | 184.3 | -29% |
| tau_dfrbp | ss | 34, 35 | 267.1 | 193.5 | -28% |
| paper_dedff | tt | 101, 61 | 276.7 | 149.8 | -46% |
| paper_dfrbp | tt | 51, 33 | 208.2 | 145.9 | -30% |
| margins | tt | 6 | 292.0 | 155.3 | -47% |
| margins | tt, ss, sf, fs | 24 | 1266.2 | 694.6 | -45% |
| rstsync2 | tt | 2 | 32.6 | 8.8 | -73% |
| rstsync2 | tt, ss, sf, fs | 8 | 133.0 | 35.9 | -73% |
| idle | tt | 1 | 26.9 | 8.8 | -67% |

The benches of one `signoff run` (the tau benches at tt and ss, the paper benches at tt, margins and rstsync2 at all four corners, idle at tt) took 3200 s before and 1953 s after, 53.3 and 32.5 core-minutes.
The rstsync2 pair at four corners did not run at the same time, the before run beside other benches and the after run beside one.

| Tests | Before, s | After, s |
|---|---|---|
| tests/test_tau.py | 413.9 | 256.9 |
| tests/test_paper.py, tests/test_idle.py, tests/test_reset_hold.py | 377.0 | 199.3 |

In the tau bench the grid around the CLK edge is now the largest part of a run, because each 0.25 ps breakpoint cuts the next step to a tenth.
A grid of 0.5 ps took 28% off ju_sync2rn_1 at tt but moved its tau from 48.39 ps to 48.01 ps (the delay 5 fs past balance by 2.1 ps), so the grid stays.
The 200-slot power run of the paper bench is unchanged.

## Figures

| Figures | Tolerance | Largest change |
|---|---|---|
| tau: tau_ps, tau_diff_ps, balance_ps, sweep delays | tau within 1%, balance within 1 fs | none |
| paper: power and its parts, least D-to-Q of each case, setup, pdp | power within 0.2%, D-to-Q within 1 ps | none |
| margins: X low, Q in reset | within 0.1% of VDD | 0.049% of VDD |
| margins: restore slack of the row and of each capture | within 1 ps | 0.55 ps, 0.96 ps |
| margins: wrong stored values | equal | equal |
| rstsync2: levels, assert delay | within 0.1% of VDD, 1 ps | 0.0004% of VDD, 0.56 ps |
| idle: idle power, CLK charge, supply power | within 0.2% | 0.065% |
| reset_hold: powers, D current | within 0.2%, 0.01 nA | 0.11%, 0.007 nA |

### tau and paper

Every figure that the tau and paper benches print is the same before and after to the last digit at every corner run, and so are the delays of the tau sweep and the setups of each D-to-Q case.

| Bench | Corner | Balance offset, ps | tau, ps | Fitted points | tau_diff_ps |
|---|---|---|---|---|---|
| tau_sync2 | tt | 67.463970 | 48.3944 | 7, to 500 fs | 17.0120 |
| tau_sync2 | ss | 106.402493 | 91.8605 | 8, to 1077 fs | 31.6704 |
| tau_dfrbp | tt | 108.915615 | 75.0683 | 8, to 1077 fs | |
| tau_dfrbp | ss | 186.124897 | 139.9460 | 9, to 2321 fs | |

| Bench | power_uw | dq_ps | setup_ps | pdp_fj | Least D-to-Q of each case, ps |
|---|---|---|---|---|---|
| paper_dedff | 17.6657 | 572.363 | 270.937 | 10.1112 | 547.89, 563.38, 560.36, 572.36 |
| paper_dfrbp | 30.6237 | 396.940 | 149.863 | 12.1558 | 396.94, 372.91 |

### margins

The rows of signoff/juxtreg.limits.toml and dedff_stored are given before and after, at 5 ps and then at 10 ps.
X low, the restore slack and Q in reset are those at tclk 250 ps, and the wrong stored values those at 250 ps and at 312.5 ps.

| Corner | X low, % of VDD | Restore slack, ps | Q in reset, % of VDD | Wrong stored values |
|---|---|---|---|---|
| tt -40 C | 10.769, 10.814 | 378.64, 378.21 | 0.00058, 0.00059 | 0 and 0, 0 and 0 |
| tt 125 C | 14.210, 14.230 | 336.27, 335.93 | 0.00101, 0.00100 | 0 and 0, 0 and 0 |
| ss -40 C | 8.162, 8.165 | 67.41, 67.04 | 0.00098, 0.00098 | 0 and 0, 0 and 0 |
| ss 125 C | 10.991, 11.008 | 53.60, 53.33 | 0.00101, 0.00100 | 0 and 0, 0 and 0 |
| sf -40 C | 13.210, 13.211 | 301.04, 300.56 | 0.00085, 0.00086 | 0 and 0, 0 and 0 |
| sf 125 C | 17.395, 17.403 | 280.44, 280.12 | 0.00170, 0.00169 | 0 and 0, 0 and 0 |
| fs -40 C | 8.276, 8.293 | 179.14, 178.66 | 0.00072, 0.00072 | 0 and 0, 0 and 0 |
| fs 125 C | 11.314, 11.342 | 154.51, 154.13 | 0.00094, 0.00093 | 0 and 0, 0 and 0 |

Over all 24 runs, both flops and both transitions, X low rises by at most 0.049% of VDD, the row's restore slack falls by at most 0.55 ps and the restore of one capture by at most 0.96 ps (ju_dedff_1 at ss, -40 C, 312.5 ps), and Q in reset moves by under 0.00002% of VDD.
Every stored level moves by under 0.1% of VDD except q6 at ss, -40 C, 312.5 ps, which is read while Q is still rising (0.804 V before and 0.839 V after, a stored 1 both times).
The coarser step moves X low and the restore slack toward their limits.

### rstsync2, idle and reset_hold

| Figure | Before | After |
|---|---|---|
| rstsync2 assert_ps, tt -40 C, 125 C | 193.268, 192.052 | 192.758, 191.678 |
| rstsync2 assert_ps, ss -40 C, 125 C | 329.448, 310.830 | 328.910, 310.384 |
| rstsync2 assert_ps, sf -40 C, 125 C | 237.446, 225.287 | 236.949, 224.896 |
| rstsync2 assert_ps, fs -40 C, 125 C | 262.831, 245.135 | 262.276, 244.659 |
| idle idle_uw (row dedff_idle_power, at most 8.354) | 8.2071 | 8.2064 |
| idle clk_pin_ff (row dedff_clk_pin, at most 4.963) | 4.7635 | 4.7604 |
| idle supply_d0_uw, supply_d1_uw | 4.7793, 4.7496 | 4.7808, 4.7511 |
| reset_hold d_source_na | 0.3624 | 0.3551 |
| reset_hold reset_uw, idle_uw | 8.2116, 8.4589 | 8.2209, 8.4679 |

The rstsync2 levels (q_held_pct and the others) move by under 0.0004% of VDD at every corner, and its assert delay by at most 0.56 ps.
The idle figures move by under 0.07% and the reset_hold powers by 0.11%.

## Left open

signoff runs margins at each corner's temperatures for the rows with `at = {temp}`, and again at tclk 250 ps and 312.5 ps for dedff_stored, so the runs at 250 ps repeat the deck's own default.
8 of the 24 runs print the same figures as 8 others, about 230 s of CPU after this change.
The deck cannot avoid them.
dedff_stored at tclk 312.5 ps alone, with its 250 ps case judged from the runs at the default, would avoid them, but that is a change to a row.

In the tau bench the differential of ju_sync2rn_1 is fitted after np.gradient over a table in which the time 1.02 ns, the end of the CLK ramp, appears twice.
The repeat gives a rate that is not a number, argmin returns it, and the plateau is read there.
On the tables of the runs above, dropping the repeated time gives a plateau of -13.3 mV and a tau_diff_ps of 50.0 at tt, and -9.2 mV and 94.1 at ss, where the bench prints -235.9 mV and 17.0, and -226.0 mV and 31.7.
numpy's warnings about the repeat go to stderr, and signoff lists a, b and c from them as figures of tau_sync2.
This is left as it was, since it changes a printed figure.
