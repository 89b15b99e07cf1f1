# ju_dedff_1: signoff run

`signoff run signoff/juxtreg.toml` (signoff 1.6c) on 2026-12-20, on the tree of the commit that adds this report, after `make all` and `make block`.
The run took 47 s wall and 200 s CPU on 8 cores.

```
PASS  lock         3 of 3 items passed, 0 s
OPEN  liberty      0 of 1 items passed, 0 s
OPEN  arcs         0 of 4 items passed, 0 s
PASS  lef          6 of 6 items passed, 0 s
PASS  rebuilt      2 of 2 items passed, 0 s
PASS  original     2 of 2 items passed, 0 s
OPEN  logic        1 of 9 items passed, 0 s
PASS  lvs          4 of 4 items passed, 1 s
PASS  pex          2 of 2 items passed, 1 s
PASS  drc          2 of 2 items passed, 5 s
PASS  abutment     1 of 1 items passed, 12 s
OPEN  spec         5 of 11 items passed, 22 s
PASS  routed       4 of 4 items passed, 28 s
OPEN  goals        0 of 3 items passed, 0 s
PASS  faults       4 of 4 items passed, 18 s
figures: ju_rstsync2_1.area_um2=90.72 ju_dedff_1.area_um2=85.277
SIGNOFF OPEN juxtreg (not signed off): 10 passed; open: logic, liberty, arcs, spec, goals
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
| routed | the block uses ju_dedff_1 as now drawn; the block's DRC is clean and LVS matches 6822 devices |
| faults | dedff_comparator_dq_swapped, dedff_comparator_y_cut and dedff_pullup_contact_removed each fail lvs on ju_dedff_1 |
| spec | dedff_stored met at every corner; dedff_capture and dedff_restore missed, see runs/dedff-margins.md |
| rebuilt | committed LEF equals the rebuilt one |

Figures: ju_dedff_1.area_um2 = 85.277 (22.56 by 3.78 um).
logic, liberty and arcs are open because the Verilog models and Liberty are not built yet (signoff/pending).

Pin access from `make pins` on the same tree:

```
PASS ju_rstsync2_1: CLK 14/14, Q 14/14, RESET_B 14/14; clear tracks 58/58 (100%) worst at phase 0 um N
PASS ju_dedff_1: CLK 14/14, D 14/14, Q 14/14; clear tracks 54/54 (100%) worst at phase 0 um N
```
