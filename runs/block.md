# Routed test block

OpenROAD-flow-scripts on the ihp-sg13g2 platform, 8 cores: the ju block by `make block` on the tree of the commit that adds this report, with `make block-pins` and `signoff run signoff/juxtreg.toml` after it (runs/dedff-signoff.md); the kit block by `make block-kit` on the tree of the commit "Routed test block with ju_rstsync2_1 in CI", which had no ju_dedff_1, and not run again.
Figures are from the flow's logs and reports of those runs.

| Figure | ju block | kit-flop block (earlier design) |
|---|---|---|
| Flops | 30 ju_rstsync2_1 (16 placed by the placer, 14 in a fixed row) and 22 ju_dedff_1 (8 placed by the placer, 14 in a fixed row) | 30 pairs of sg13g2_dfrbp_1 in place of the ju_rstsync2_1; no counterpart of the ju_dedff_1 |
| Floorplan target, aspect ratio | 18.5%, 0.167 | 16%, 0.19 |
| Core area | 29785 um2 | 25572 um2 |
| Design area after the flow | 6875 um2 | 5550 um2 |
| Core utilisation after the flow | 23% | 21.7% |
| Detailed routing | 40, 6, 5, 2, then 0 violations after iteration 4 | 41, 6, 4, then 0 after iteration 3 |
| Wirelength, vias | 7514 um (Metal2 2367, Metal3 5000, Metal4 23, Metal5 124), 962 | 3941 um |
| signoff routed | pass: every ju_rstsync2_1 and ju_dedff_1 as drawn, KLayout DRC clean, LVS of 6822 devices | not run |
| Flow time | 69 s wall, 217 s CPU | |

The ju block's core is set by the fixed row of ju_rstsync2_1 and the platform's power grid: fourteen 24 um cells need a core over 336 um wide, and the TopMetal2 straps of the platform's pdn.tcl need about 57 um of height.
The fixed row of ju_dedff_1, fourteen cells of 22.56 um, stands in the second row from the bottom.

The fixed rows, from `make block-pins`:

```
42 pins, 42 Via1 on them; off a track: none
42 pins, 42 Via1 on them; off a track: none
```

The first line is the row of ju_rstsync2_1 (fixed0 to fixed13), the second that of ju_dedff_1 (dfixed0 to dfixed13).
Every pin of both rows took its Via1 on a Metal2 track; in the run before ju_dedff_1 joined, fixed9/Q (mirrored, 0.12 um phase) took its Via1 off the track grid.
