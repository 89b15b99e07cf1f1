# Routed test block

OpenROAD-flow-scripts on the ihp-sg13g2 platform, 8 cores, on the tree of the commit that adds this report: the ju version built by `make test` (with its `make block-pins` and signoff run), the kit version by `make block-kit`.
Figures are from the flow's logs and reports of those runs.

| Figure | ju_rstsync2_1 block | kit-flop block |
|---|---|---|
| Synchronisers | 30 ju_rstsync2_1 (16 placed by the placer, 14 in the fixed row) | 30 pairs of sg13g2_dfrbp_1 |
| Floorplan target, aspect ratio | 18.5%, 0.167 | 16%, 0.19 |
| Core area | 20031 um2 | 25572 um2 |
| Design area after the flow | 4429 um2 | 5550 um2 |
| Core utilisation after the flow | 22.1% | 21.7% |
| Detailed routing | 5 violations after iteration 0, 0 after iteration 1 | 41, 6, 4, then 0 after iteration 3 |
| Wirelength, vias | 4553 um, 656 | 3941 um |
| signoff routed | pass: every ju_rstsync2_1 as drawn, KLayout DRC clean, LVS of 5118 devices | not run |

The ju block's core is set by the fixed row and the platform's power grid: fourteen 24 um cells need a core over 336 um wide, and the TopMetal2 straps of the platform's pdn.tcl need about 57 um of height.
At a 16% target the ju block ended at 19%, below the kit block's 21.7%, because the kit block's 60 flops take a larger clock tree; the ju target was raised to 18.5%, the most that keeps both sizes.

The fixed row, from `make block-pins`:

```
42 pins, 42 Via1 on them; off a track: fixed9/Q (Via1 at x = 237.09 um)
```

fixed9 is the cell mirrored (FN) at the 0.12 um phase. Every other pin of the row took its Via1 on a Metal2 track.
