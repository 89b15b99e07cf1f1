# CI stage times and the projection for nine cells and the bank

`.ci/run` on a fresh clone with an empty HOME, on the 8-core machine of the project, for two commits: d1eb4f4, whose stages ran one after another, and e180624, the first whose characterisation runs beside the routed block and whose project tests run beside `signoff run`.
Both runs shared the machine with other jobs: ngspice runs of other work (load average 9 to 17) for d1eb4f4, and up to three ngspice runs of a characteriser trial for e180624.
CPU time on this machine rises with its load, by up to a factor of two for the same deck (runs/char.md), so the figures below are higher than on a quiet machine.
The figures are those printed in the CI logs: the `time:` lines of each stage for d1eb4f4, and the stage lines of .ci/run for e180624, which give user plus system time of everything a stage ran.

## Stages

| Stage | d1eb4f4, wall | d1eb4f4, CPU | e180624, wall | e180624, CPU |
|---|---|---|---|---|
| install | 63 s | 1.0 core-min | 71 s | 1.1 core-min |
| layouts, LEF, extraction | 82 s | 1.4 core-min | 87 s | 1.4 core-min |
| characterisation, tt and ss | 492 s | 44.5 core-min | 987 s, beside the block | 50.4 core-min |
| routed block | 872 s | 27.1 core-min | 959 s, beside characterisation | 31.6 core-min |
| project tests | 656 s, one core | 11.9 core-min | 459 s on 8 workers, beside signoff | 10.6 core-min |
| signoff run | 1710 s | 74.0 core-min | 919 s, beside the project tests | 49.9 core-min |
| the test stage in all | 2379 s | 86.1 core-min | 929 s | 60.9 core-min |
| total | 64.8 min | 160.1 core-min | 34.6 min | 145.5 core-min |

The signoff run of e180624 took 919 s where d1eb4f4's took 1710 s, mostly because the project's benches in it are cheaper (runs/bench-cost.md), and its arcs, logic and routed checks ran with fewer other jobs beside them.
The project tests of e180624 passed 490 tests and 4 listed misses (tests/misses.md) in 458 s on 8 workers, where d1eb4f4's passed 421 in 656 s on one core.

## Cost of each cell

Characterisation in the CI run of e180624, both corners, the ngspice CPU that the characteriser prints for each cell.

| Cell | tt | ss | Both |
|---|---|---|---|
| ju_rstsync2_1 | 248.4 s | 242.8 s | 491 s |
| ju_dedff_1 | 354.2 s | 322.4 s | 677 s |
| ju_dedffrn_1 | 544.0 s | 512.4 s | 1056 s |
| ju_sync2rn_1 | 403.4 s | 373.3 s | 777 s |

These are 1.6 times the figures of runs/sync2rn-signoff.md, where `make char` ran with nothing beside it, because the block and another characteriser ran on the same cores.
The characteriser change that follows e180624 takes 16% fewer iterations times copies over both corners, with every table kept (runs/char-cost.md).

## Projection

By the plan's method, each unbuilt cell is costed as its nearest built kind (ju_dedffrn_2 and ju_sdetffrn_1 as ju_dedffrn_1, ju_clkdrv_4 and ju_wedrv_2 as ju_rstsync2_1, ju_sync3rn_1 as 1.5 times ju_sync2rn_1), and signoff's run and the layouts grow in proportion to the cells.

| Stage | e180624, measured | Nine cells and the bank |
|---|---|---|
| install | 1.1 core-min | 1.1 core-min |
| layouts | 1.4 core-min | 3.2 core-min |
| characterisation | 50.4 core-min | 121.0 core-min |
| routed block | 31.6 core-min | 34.6 core-min (the plan's 3 more) |
| bank build and sign-off | not built | 10 core-min (the plan's figure) |
| project tests | 10.6 core-min | 19.7 core-min (the plan's ratio, 13 to 7) |
| signoff run | 49.9 core-min | 112.3 core-min |
| total | 145.5 core-min, 34.6 min wall | about 302 core-min |

At the 4.2 busy cores that e180624's run kept on average, the projection would take about 72 min on 8 cores.
Both the measured total and the projection are over the budget of 200 core-min, and the projection is over 50 min wall, so budget:ci stays in signoff/pending with these figures.
On a quiet machine the same stages took 105 core-min for 62eb99d (the plan's section CI), so much of the excess is the load that the runs shared, which the CPU figures of this machine cannot separate from the work.
