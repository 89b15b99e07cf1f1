# Routed test block

OpenROAD-flow-scripts on the ihp-sg13g2 platform, 8 cores, on the tree of the commit that adds this report: `make block`, then `make block-pins`, `make block-report`, `make block-timing` and `signoff run signoff/juxtreg.toml --only routed`; the kit-flop twin by `make block-kit` once, on the same tree.
Both read the floorplan of block/shared.mk, a core of 172.80 by 60.48 um (360 sites by 16 rows, 10451 um2).
The ju block reads the flow view of lib/juxtreg_tt_1p20V_25C.lib beside the kit's typical Liberty, so it is timed with the characterised tables.
Figures are from the flow's metrics (`make block-report` prints them) and logs.

| Figure | ju block | kit-flop block |
|---|---|---|
| Flops | 30 ju_rstsync2_1 (16 placed, 14 in fixed rows), 30 ju_dedff_1 (16 placed, 14 in fixed rows), 8 sg13g2_dfrbpq_1 | 98 sg13g2_dfrbp_1 and sg13g2_dfrbpq_1: two for each ju_rstsync2_1, one for each ju_dedff_1 and the counter |
| Instances, fill included | 922 | 1098 |
| Design area after the flow | 7967 um2 | 7764 um2 |
| Core utilisation after the flow | 76.2% | 74.3% |
| Detailed routing violations by iteration | 46, 6, 2, 0 (0 after iteration 3) | 56, 4, 0 (0 after iteration 2) |
| Wirelength, vias | 7241 um (Metal2 3333, Metal3 3901, Metal4 6), 1017 | 5822 um, 1428 |
| Worst setup slack at 5 ns | 0.221 ns | 2.916 ns |
| Worst hold slack | 0.014 ns | 0.208 ns |
| signoff routed | pass: every ju_rstsync2_1 and ju_dedff_1 as drawn, KLayout DRC clean, LVS of 3642 devices | not run |
| Flow time | 133 s wall, 438 s user CPU (the flow's own total, 77 s) | 98 s wall, 273 s user CPU (51 s) |

The ju block's design area is larger than its twin's, though its flops are smaller than two kit flops, because the ju_dedff_1 count as 85.28 um2 against 52.62 um2 for the one sg13g2_dfrbp_1 that stands in for each.
The kit twin's flops take D at the rising edge only, so it has no half-cycle path, which is why its setup slack is larger.

## Fixed rows

Each cell has two fixed rows from the lowest row up, placed by block/fixed_rows.tcl after the floorplan.
Seven instances stand as drawn in the first row of a pair, and seven mirrored in x (R180 in the flipped row) in the second.
Phases are those of the cell's left side as drawn and of its right side when mirrored, against the 0.42 um Metal2 tracks.

| Instances | Orientation | x of the origins (um) | Phases (um) |
|---|---|---|---|
| fixed0 to fixed6 | R0 | 20.16 to 164.16 in steps of 24.00 | 0, 0.06, 0.12, 0.18, 0.24, 0.30, 0.36 |
| fixed7 to fixed13 | R180 | as above | 0.06, 0.12, 0.18, 0.24, 0.30, 0.36, 0 |
| dfixed0 to dfixed6 | R0 | 20.16 to 155.52 in steps of 22.56 | 0, 0.30, 0.18, 0.06, 0.36, 0.24, 0.12 |
| dfixed7 to dfixed13 | R180 | as above | 0.30, 0.18, 0.06, 0.36, 0.24, 0.12, 0 |

Both cells step to a new phase at every abutment (50 and 47 sites), so no gap was needed.

```
42 pins, 42 Via1 on them; off a track: fixed10/CLK (Via1 at x = 115.71 um), fixed2/CLK (Via1 at x = 68.67 um)
ju_rstsync2_1: phases 7 of 7 as drawn, 7 of 7 mirrored in x
42 pins, 42 Via1 on them; off a track: none
ju_dedff_1: phases 7 of 7 as drawn, 7 of 7 mirrored in x
```

Two CLK pins of ju_rstsync2_1, fixed2 (as drawn, phase 0.12 um) and fixed10 (mirrored, phase 0.24 um), took their Via1 half a track off the Metal2 grid.
Both are clean in signoff's DRC of the block.

## Timing

The flow's worst slacks at the 5 ns clock are in the table above.
`make block-timing` reports the worst paths launched or captured by a ju cell in OpenSTA, with the flow's extracted parasitics (6_final.spef) and propagated clocks.

| Check | Path | Slack |
|---|---|---|
| setup, worst in the block | dfixed6 (falling edge) through four XNOR2 to the output dfixed_x, against the next rising edge less 1 ns of output delay | 0.221 ns |
| setup, into a ju cell | count[6] (rising edge) to hold[6].flop (falling edge), through a hold delay cell | 1.473 ns |
| hold, worst in the block | count[5] (rising edge) to hold[5].flop at the same edge; ju_dedff_1's library hold time is 0.259 ns | 0.014 ns |
| hold, ju cell to ju cell | mix[7].flop to dfixed7 at the rising edge | 0.074 ns |
| recovery | group[0].sync to the RESET_B of group[1].sync | 4.630 ns |
| removal | group[1].sync to the RESET_B of group[2].sync | 0.263 ns |

```
Startpoint: dfixed6 (falling edge-triggered flip-flop clocked by clk)
Endpoint: dfixed_x (output port clocked by clk)
            0.031    0.002    2.781 v dfixed6/CLK (ju_dedff_1)
   0.018    0.084    0.363    3.143 ^ dfixed6/Q (ju_dedff_1)
                              3.779   data arrival time
                              4.000   data required time
                              0.221   slack (MET)
```

## What the flow needed

- The core's lower left corner must lie on the row grid, or the floorplan moves it up and drops a row (IFP-0028); 15 rows leave no room for the TopMetal2 straps (PDN-0185).
- The kit's decap cells break M1.b beside its own cells: sg13g2_decap_4 against sg13g2_and2_1 in a flipped row failed signoff's DRC of the block at (93.06, 71.09) um, so the block fills with sg13g2_fill_1 and sg13g2_fill_2 only.
- Timing-driven placement stops (RSZ-3006) when it buffers a net past the fanout limit of 8 (default_max_fanout of the kit's Liberty) that drives a pin of a dont_touch instance: count[5], with 9 loads, 3 of them D pins of ju_dedff_1.
  The fixed rows of ju_dedff_1 therefore take their D from the second rank (mixed), not from the counter.
