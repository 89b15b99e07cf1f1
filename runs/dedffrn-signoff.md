# ju_dedffrn_1: signoff run

`signoff run signoff/juxtreg.toml` (signoff 1.6c) on 2026-12-21, on a working copy of the tree of the commit that last changed this report, after `make all`, `make views` and `make block`; the copy had no ../shared, so lock was not compared.
It took 328 s wall and 1663 s user CPU on 8 cores, with `make block-timing` sharing the cores for part of it; the CI log of the commit holds the same run with lock compared.

```
PASS  lef          9 of 9 items passed, 0 s
N/A   lock         there is no ../shared/lock, so nothing was compared
PASS  original     3 of 3 items passed, 0 s
PASS  rebuilt      6 of 6 items passed, 1 s
PASS  liberty      41 of 41 items passed, 2 s
PASS  pex          3 of 3 items passed, 2 s
PASS  lvs          6 of 6 items passed, 3 s
PASS  drc          3 of 3 items passed, 20 s
PASS  abutment     1 of 1 items passed, 49 s
PASS  routed       5 of 5 items passed, 85 s
PASS  logic        19 of 19 items passed, 124 s
PASS  arcs         138 of 138 items passed, 138 s
OPEN  spec         10 of 13 items passed, 235 s
OPEN  goals        0 of 3 items passed, 0 s
PASS  faults       6 of 6 items passed, 91 s
figures: ju_dedff_1.area_um2=92.534 ju_rstsync2_1.area_um2=90.72 ju_dedffrn_1.area_um2=107.05
SIGNOFF OPEN juxtreg (not signed off): 12 passed; open: spec, goals; not applicable: lock
```

Items of ju_dedffrn_1 in that run:

| Check | Result |
|---|---|
| drc | no violation of the kit's KLayout deck (antenna and density rules not run) |
| abutment | clean in every pair and flip of the row cells with three kit cells, as signoff's abutment check places them |
| lvs | layout matches cells/ju_dedffrn_1/ju_dedffrn_1.cdl |
| pex | extracted netlist written (capacitance only) |
| lef | lef/ju_dedffrn_1.lef true of the layout |
| original | equal to no kit cell |
| routed | the block uses ju_dedffrn_1 as now drawn (22 instances); the block's DRC is clean and its LVS matches |
| logic | the transistors do what the Verilog model and the Liberty statetable say, at tt, ss, sf and fs |
| liberty, arcs | both Liberty files read in OpenSTA and Yosys; delays, slews, constraints, capacitances, energies and leakage agree with fresh ngspice runs, pulse widths aside (models.differs) and leakage in the states that the DC operating point loses |
| faults | dedffrn_reset_wire_cut fails lvs on ju_dedffrn_1 |
| spec | dedff_capture, dedff_restore, dedff_stored and dedff_reset_hold met at every corner they name (runs/dedffrn-margins.md) |
| rebuilt | committed LEF, Liberty and Verilog equal the rebuilt ones |

The spec items that stay open are the paper testbench's rows, which have no bench yet (signoff/pending).

## Pin access

`make pins` on the same tree:

```
PASS ju_dedffrn_1: CLK 14/14, D 14/14, Q 14/14, RESET_B 14/14; clear tracks 68/68 (100%) worst at phase 0 um N
```

## Characterisation time

`make all` on the same tree; margins runs of other layout candidates shared the cores during part of the typical corner, so these times may be high:

```
build/lib/juxtreg_tt_1p20V_25C.lib: 48 runs, 130.3 s wall, 908.7 s of ngspice CPU on 8 workers
build/lib/juxtreg_ss_1p08V_125C.lib: 48 runs, 127.1 s wall, 895.2 s of ngspice CPU on 8 workers
```

Three cells at a corner took 902 s of CPU on average, 301 s a cell and corner; at that rate nine cells at two corners take 90 core-minutes against the plan's budget of 60, and the row budget:characterisation stays in signoff/pending.
