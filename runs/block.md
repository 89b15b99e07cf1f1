# Routed test block

OpenROAD-flow-scripts on the ihp-sg13g2 platform, 8 cores, on the tree of the commit that last changed this report: `make test` (which runs `make block`, `make block-pins`, `make block-report` and the whole `signoff run`), then `make block-timing`; the kit-flop twin by `make block-kit` once, on the tree of commit 1f579e9, and not run again, since no kit flop changed.
Both read the floorplan of block/shared.mk, a core of 172.80 by 60.48 um (360 sites by 16 rows, 10451 um2).
The ju block reads the flow view of lib/juxtreg_tt_1p20V_25C.lib beside the kit's typical Liberty, so it is timed with the characterised tables.
Figures are from the flow's metrics (`make block-report` prints them) and logs.

| Figure | ju block | kit-flop block |
|---|---|---|
| Flops | 30 ju_rstsync2_1 (16 placed, 14 in fixed rows), 30 ju_dedff_1 (16 placed, 14 in fixed rows), 8 sg13g2_dfrbpq_1 | 98 sg13g2_dfrbp_1 and sg13g2_dfrbpq_1: two for each ju_rstsync2_1, one for each ju_dedff_1 and the counter |
| Instances, fill included | 883 | 1098 |
| Design area after the flow | 8094 um2 | 7764 um2 |
| Core utilisation after the flow | 77.4% | 74.3% |
| Detailed routing violations by iteration | 54, 4, 1, 0 (0 after iteration 3) | 56, 4, 0 (0 after iteration 2) |
| Wirelength, vias | 7009 um (Metal2 3204, Metal3 3799, Metal4 5), 1030 | 5822 um, 1428 |
| Worst setup slack at 5 ns | 0.261 ns | 2.916 ns |
| Worst hold slack | 0.011 ns | 0.208 ns |
| signoff routed | pass: every ju_rstsync2_1 and ju_dedff_1 as drawn, KLayout DRC clean, LVS of 3792 devices | not run |
| Flow time | the flow's own total, 107 s, with a margins run of ju_dedff_1 sharing the cores; the CI log gives the stage's wall and CPU time | 98 s wall, 273 s user CPU (51 s) |

The ju block's design area is larger than its twin's, though its flops are smaller than two kit flops, because the ju_dedff_1 count as 92.53 um2 against 52.62 um2 for the one sg13g2_dfrbp_1 that stands in for each.
The kit twin's flops take D at the rising edge only, so it has no half-cycle path, which is why its setup slack is larger.

## Fixed rows

Each cell has two fixed rows from the lowest row up, placed by block/fixed_rows.tcl after the floorplan.
Seven instances stand as drawn in the first row of a pair, and seven mirrored in x (R180 in the flipped row) in the second.
Phases are those of the cell's left side as drawn and of its right side when mirrored, against the 0.42 um Metal2 tracks.

| Instances | Orientation | x of the origins (um) | Phases (um) |
|---|---|---|---|
| fixed0 to fixed6 | R0 | 17.76 to 161.76 in steps of 24.00 | 0.12, 0.18, 0.24, 0.30, 0.36, 0, 0.06 |
| fixed7 to fixed13 | R180 | as above | 0.18, 0.24, 0.30, 0.36, 0, 0.06, 0.12 |
| dfixed0 to dfixed6 | R0 | 17.76 to 164.64 in steps of 24.48 | 0.12, 0.24, 0.36, 0.06, 0.18, 0.30, 0 |
| dfixed7 to dfixed13 | R180 | as above | 0.24, 0.36, 0.06, 0.18, 0.30, 0, 0.12 |

Both cells step to a new phase at every abutment (50 and 51 sites), so no gap was needed.
The rows start at the core's first site, 17.76 um, which is 0.12 um past a Metal2 track: seven re-sized ju_dedff_1 take 357 of the row's 360 sites, so the first instance can no longer move up to the first site on a track, as it did at commit 1f579e9.

```
42 pins, 42 Via1 on them; off a track: fixed1/CLK (Via1 at x = 42.21 um), fixed6/CLK (Via1 at x = 162.33 um), fixed8/CLK (Via1 at x = 65.31 um)
ju_rstsync2_1: phases 7 of 7 as drawn, 7 of 7 mirrored in x
42 pins, 42 Via1 on them; off a track: dfixed5/D (Via1 at x = 145.53 um), dfixed9/D (Via1 at x = 85.89 um)
ju_dedff_1: phases 7 of 7 as drawn, 7 of 7 mirrored in x
```

Three CLK pins of ju_rstsync2_1, fixed1 and fixed6 (as drawn, phases 0.18 and 0.06 um) and fixed8 (mirrored, phase 0.24 um), and two D pins of ju_dedff_1, dfixed5 (as drawn, phase 0.30 um) and dfixed9 (mirrored, phase 0.06 um), took their Via1 half a track off the Metal2 grid.
All five are clean in signoff's DRC of the block.

## Timing

The flow's worst slacks at the 5 ns clock are in the table above.
`make block-timing` reports the worst paths launched or captured by a ju cell in OpenSTA, with the flow's extracted parasitics (6_final.spef) and propagated clocks.

| Check | Path | Slack |
|---|---|---|
| setup, worst in the block | dfixed13 (falling edge) through four XNOR2 to the output dfixed_x, against the next rising edge less 1 ns of output delay | 0.261 ns |
| setup, into a ju cell | count[2] (rising edge) to mix[7].flop (falling edge), through an XOR2 | 1.627 ns |
| hold, worst in the block | count[5] (rising edge) to hold[5].flop at the same edge; ju_dedff_1's library hold time is 0.253 ns | 0.011 ns |
| hold, ju cell to ju cell | mix[6].flop to dfixed6 at the rising edge | 0.045 ns |
| recovery | group[14].sync to the RESET_B of group[15].sync | 4.639 ns |
| removal | group[8].sync to the RESET_B of group[9].sync | 0.258 ns |

```
Startpoint: dfixed13 (falling edge-triggered flip-flop clocked by clk)
Endpoint: dfixed_x (output port clocked by clk)
            0.029    0.002    2.788 v dfixed13/CLK (ju_dedff_1)
   0.012    0.059    0.316    3.103 ^ dfixed13/Q (ju_dedff_1)
                              3.739   data arrival time
                              4.000   data required time
                              0.261   slack (MET)
```

## What the flow needed

- The core's lower left corner must lie on the row grid, or the floorplan moves it up and drops a row (IFP-0028); 15 rows leave no room for the TopMetal2 straps (PDN-0185).
- The kit's decap cells break M1.b beside its own cells: sg13g2_decap_4 against sg13g2_and2_1 in a flipped row failed signoff's DRC of the block at (93.06, 71.09) um, so the block fills with sg13g2_fill_1 and sg13g2_fill_2 only.
- Timing-driven placement stops (RSZ-3006) when it buffers a net past the fanout limit of 8 (default_max_fanout of the kit's Liberty) that drives a pin of a dont_touch instance: count[5], with 9 loads, 3 of them D pins of ju_dedff_1.
  The fixed rows of ju_dedff_1 therefore take their D from the second rank (mixed), not from the counter.
