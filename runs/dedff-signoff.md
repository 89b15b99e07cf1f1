# ju_dedff_1: signoff run

`signoff run signoff/juxtreg.toml` (signoff 1.6c) on 2026-12-20, as the last step of `make test`, on the tree of the commit that last changed this report, the re-sized ju_dedff_1.
It took 134 s wall and 595 s user CPU on 8 cores; the CI log of the commit holds the same run.

```
PASS  lock         3 of 3 items passed, 0 s
PASS  lef          6 of 6 items passed, 0 s
PASS  original     2 of 2 items passed, 0 s
PASS  rebuilt      5 of 5 items passed, 0 s
PASS  liberty      30 of 30 items passed, 1 s
PASS  lvs          4 of 4 items passed, 1 s
PASS  pex          2 of 2 items passed, 1 s
PASS  drc          2 of 2 items passed, 11 s
PASS  abutment     1 of 1 items passed, 22 s
PASS  logic        13 of 13 items passed, 45 s
PASS  routed       4 of 4 items passed, 49 s
PASS  arcs         73 of 73 items passed, 65 s
OPEN  spec         9 of 13 items passed, 80 s
OPEN  goals        0 of 3 items passed, 0 s
PASS  faults       5 of 5 items passed, 54 s
figures: ju_rstsync2_1.area_um2=90.72 ju_dedff_1.area_um2=92.534
SIGNOFF OPEN juxtreg (not signed off): 13 passed; open: spec, goals
```

Items of ju_dedff_1 in that run:

| Check | Result |
|---|---|
| drc | no violation of the kit's KLayout deck (antenna and density rules not run) |
| abutment | clean in every pair and flip of the row cells with three kit cells, as signoff's abutment check places them |
| lvs | layout matches cells/ju_dedff_1/ju_dedff_1.cdl |
| pex | extracted netlist written (capacitance only) |
| lef | lef/ju_dedff_1.lef true of the layout |
| original | equal to no kit cell |
| routed | the block uses ju_dedff_1 as now drawn; the block's DRC is clean and LVS matches 3792 devices |
| faults | dedff_comparator_dq_swapped, dedff_comparator_y_cut and dedff_pullup_contact_removed each fail lvs on ju_dedff_1 |
| spec | dedff_capture, dedff_restore, dedff_stored, dedff_idle_power and dedff_clk_pin met at every corner they name (runs/dedff-margins.md); dedff_reset_hold waits for ju_dedffrn_1 |
| rebuilt | committed LEF, Liberty and Verilog equal the rebuilt ones |

Figures: ju_dedff_1.area_um2 = 92.534 (24.48 by 3.78 um); 85.277 (22.56 by 3.78 um) before the re-sizing.
spec and goals stay open for the rows of parts not built yet, each in signoff/pending.

Pin access from `make pins` on the same tree:

```
PASS ju_rstsync2_1: CLK 14/14, Q 14/14, RESET_B 14/14; clear tracks 58/58 (100%) worst at phase 0 um N
PASS ju_dedff_1: CLK 14/14, D 14/14, Q 14/14; clear tracks 59/59 (100%) worst at phase 0 um N
```
