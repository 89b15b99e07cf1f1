# ju_sync2rn_1: signoff run

`signoff run signoff/juxtreg.toml` (signoff 1.6c) on 2026-12-21, on a working copy of the tree of the commit that last changed this report, after `make char`, the copy into lib/ and `make block`; the copy had no lock folder beside it, so lock was not compared.
It took 416 s wall and 2130 s user CPU on 8 cores, with `make block-timing` sharing the cores at its start; the CI log of the commit holds the same run with lock compared.

```
N/A   lock         there is no ../shared/lock, so nothing was compared
PASS  original     4 of 4 items passed, 0 s
PASS  lef          12 of 12 items passed, 0 s
PASS  rebuilt      7 of 7 items passed, 0 s
PASS  lvs          8 of 8 items passed, 1 s
PASS  pex          4 of 4 items passed, 1 s
PASS  liberty      52 of 52 items passed, 2 s
PASS  drc          4 of 4 items passed, 9 s
PASS  routed       6 of 6 items passed, 100 s
PASS  abutment     1 of 1 items passed, 113 s
PASS  arcs         171 of 171 items passed, 139 s
PASS  logic        25 of 25 items passed, 145 s
OPEN  spec         10 of 13 items passed, 273 s
OPEN  goals        0 of 2 items passed, 0 s
PASS  faults       7 of 7 items passed, 142 s
figures: ju_sync2rn_1.area_um2=92.534 ju_dedff_1.area_um2=92.534 ju_dedffrn_1.area_um2=107.05 ju_rstsync2_1.area_um2=90.72 tau_ratio=0.64467
SIGNOFF OPEN juxtreg (not signed off): 12 passed; open: spec, goals; not applicable: lock
```

Items of ju_sync2rn_1 in that run:

| Check | Result |
|---|---|
| drc, abutment | no violation of the kit's KLayout deck (antenna and density rules not run); clean beside every row cell and three kit cells in every flip |
| lvs | layout matches cells/ju_sync2rn_1/ju_sync2rn_1.cdl (46 devices, 6 ports) |
| pex, lef, original | extracted netlist written (capacitance only); lef/ju_sync2rn_1.lef true of the layout; equal to no kit cell |
| routed | the block uses ju_sync2rn_1 as now drawn (18 instances); the block's DRC is clean and its LVS matches |
| logic | the transistors do what the Verilog model and the Liberty ff groups say, at tt, ss, sf and fs |
| liberty, arcs | both Liberty files read in OpenSTA and Yosys; the tables agree with fresh ngspice runs, pulse widths aside (models.differs) |
| faults | sync2rn_master_loop_cut fails lvs on ju_sync2rn_1 |
| spec | tau_sync2 48.39 ps at tt and 91.86 ps at ss; tau_dfrbp 75.07 ps and 139.95 ps; the goal tau_ratio is 0.645 |
| rebuilt | committed LEF, Liberty and Verilog equal the rebuilt ones |

The spec items that stay open are the paper testbench's rows, and the goals power_ratio and kit_power_ratio, which wait for it (signoff/pending).

## Pin access

`make pins` on the same tree:

```
PASS ju_sync2rn_1: CLK 14/14, D 14/14, Q 14/14, RESET_B 14/14; clear tracks 59/59 (100%) worst at phase 0 um N
```

## Characterisation time

`make char` on the same tree with 8 workers and nothing else running on the machine:

```
tt: ju_rstsync2_1 156.5 s of ngspice CPU (delay 115.2 s, leakage 2.3 s, search 39.0 s)
tt: ju_dedff_1 231.5 s of ngspice CPU (delay 98.0 s, pin 13.7 s, leakage 2.7 s, search 117.1 s)
tt: ju_dedffrn_1 350.2 s of ngspice CPU (delay 131.1 s, pin 12.8 s, leakage 4.1 s, search 202.1 s)
tt: ju_sync2rn_1 249.0 s of ngspice CPU (delay 121.7 s, pin 9.8 s, leakage 2.5 s, search 115.0 s)
build/lib/juxtreg_tt_1p20V_25C.lib: 52 runs, 131.8 s wall, 987.2 s of ngspice CPU on 8 workers
ss: ju_rstsync2_1 150.4 s of ngspice CPU (delay 108.1 s, leakage 2.1 s, search 40.2 s)
ss: ju_dedff_1 211.0 s of ngspice CPU (delay 88.8 s, pin 11.2 s, leakage 3.2 s, search 107.8 s)
ss: ju_dedffrn_1 321.5 s of ngspice CPU (delay 136.0 s, pin 13.6 s, leakage 4.9 s, search 167.0 s)
ss: ju_sync2rn_1 207.8 s of ngspice CPU (delay 105.4 s, pin 7.7 s, leakage 2.9 s, search 91.8 s)
build/lib/juxtreg_ss_1p08V_125C.lib: 52 runs, 117.4 s wall, 890.7 s of ngspice CPU on 8 workers
```
