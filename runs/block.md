# Routed test block

OpenROAD-flow-scripts on the ihp-sg13g2 platform, 8 cores, on the tree of the commit that last changed this report: `make test` (which runs `make block`, `make block-pins`, `make block-report` and the whole `signoff run`), then `make block-timing`; the kit-flop twin by `make block-kit` once, on the tree of commit 1f579e9, and not run again, since no kit flop changed.
The ju block reads the floorplan of block/shared.mk, a core of 204.96 by 75.60 um (427 sites by 20 rows, 15495 um2); the kit-flop twin was run on an earlier floorplan, a core of 172.80 by 60.48 um (360 sites by 16 rows, 10451 um2), and its figures below are of that run.
The ju block reads the flow view of lib/juxtreg_tt_1p20V_25C.lib beside the kit's typical Liberty, so it is timed with the characterised tables.
Figures are from the flow's metrics (`make block-report` prints them) and logs.

| Figure | ju block | kit-flop block |
|---|---|---|
| Flops | 30 ju_rstsync2_1 (16 placed, 14 in fixed rows), 30 ju_dedff_1 (16 placed, 14 in fixed rows), 22 ju_dedffrn_1 (8 placed, 14 in fixed rows), 18 ju_sync2rn_1 (4 placed, 14 in fixed rows), 8 sg13g2_dfrbpq_1 | 98 sg13g2_dfrbp_1 and sg13g2_dfrbpq_1: two for each ju_rstsync2_1, one for each ju_dedff_1 and the counter (no ju_dedffrn_1 or ju_sync2rn_1 then) |
| Instances, fill included | 1031 | 1098 |
| Design area after the flow | 12920 um2 | 7764 um2 |
| Core utilisation after the flow | 83.4% | 74.3% |
| Detailed routing violations by iteration | 91, 2, 0 | 56, 4, 0 (0 after iteration 2) |
| Wirelength, vias | 14716 um (Metal2 6060, Metal3 8647, Metal4 8), 1683 | 5822 um, 1428 |
| Worst setup slack at 5 ns | 0.194 ns | 2.916 ns |
| Worst hold slack | 0.015 ns | 0.208 ns |
| signoff routed | pass: every ju_rstsync2_1, ju_dedff_1, ju_dedffrn_1 and ju_sync2rn_1 as drawn, KLayout DRC clean and LVS clean (6 of 6 items) | not run |
| Flow time | the flow's own total, 63 s, with nothing else on the machine; the CI log gives the stage's wall and CPU time | 98 s wall, 273 s user CPU (51 s) |

The ju block's design area is larger than its twin's: the ju_dedff_1 count as 92.53 um2 against 52.62 um2 for the one sg13g2_dfrbp_1 that stands in for each, and the ju block also holds the 22 ju_dedffrn_1 and 18 ju_sync2rn_1, which the twin's run did not.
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
| rfixed0 to rfixed6 | R0 | 17.76 to 193.44 in steps of 29.28 | 0.12, 0, 0.30, 0.18, 0.06, 0.36, 0.24 |
| rfixed7 to rfixed13 | R180 | as above | 0, 0.30, 0.18, 0.06, 0.36, 0.24, 0.12 |
| sfixed0 to sfixed6 | R0 | 17.76 to 164.64 in steps of 24.48 | 0.12, 0.24, 0.36, 0.06, 0.18, 0.30, 0 |
| sfixed7 to sfixed13 | R180 | as above | 0.24, 0.36, 0.06, 0.18, 0.30, 0, 0.12 |

All four cells step to a new phase at every abutment (50, 51, 61 and 51 sites), so no gap was needed.
The rows start at the core's first site, 17.76 um, which is 0.12 um past a Metal2 track. The core is 427 sites wide so that seven ju_dedffrn_1 (427 sites) fit in a row, and 20 rows tall, which holds the four pairs of fixed rows and the platform's TopMetal2 straps.

```
42 pins, 42 Via1 on them; off a track: none
ju_rstsync2_1: phases 7 of 7 as drawn, 7 of 7 mirrored in x
42 pins, 42 Via1 on them; off a track: dfixed5/D (Via1 at x = 145.53 um), dfixed6/D (Via1 at x = 169.47 um), dfixed9/D (Via1 at x = 85.89 um)
ju_dedff_1: phases 7 of 7 as drawn, 7 of 7 mirrored in x
56 pins, 56 Via1 on them; off a track: rfixed1/RESET_B (Via1 at x = 68.25 um), rfixed11/CLK (Via1 at x = 148.89 um), rfixed3/CLK (Via1 at x = 120.75 um), rfixed8/CLK (Via1 at x = 61.11 um)
ju_dedffrn_1: phases 7 of 7 as drawn, 7 of 7 mirrored in x
56 pins, 56 Via1 on them; off a track: none
ju_sync2rn_1: phases 7 of 7 as drawn, 7 of 7 mirrored in x
```

Seven pins took their Via1 half a track off the Metal2 grid, four of them on ju_dedffrn_1; every pin of ju_rstsync2_1 and ju_sync2rn_1 took its Via1 on a track.

## Timing

The flow's worst slacks at the 5 ns clock are in the table above.
`make block-timing` reports the worst paths launched or captured by a ju cell in OpenSTA, with the flow's extracted parasitics (6_final.spef) and propagated clocks.

| Check | Path | Slack |
|---|---|---|
| setup, worst in the block | dfixed13 (falling edge) through XNOR2 gates to the output dfixed_x, against the next rising edge less 1 ns of output delay | 0.194 ns |
| setup, into a ju cell | mix[4].flop (falling edge) to bank[4].flop (ju_dedffrn_1, rising edge); ju_dedffrn_1's library setup time there is 0.345 ns | 1.518 ns |
| hold, worst in the block | count[7] (rising edge) to hold[7].flop at the same edge; ju_dedff_1's library hold time there is 0.224 ns | 0.015 ns |
| hold, ju cell to ju cell | mix[7].flop to dfixed7 (both ju_dedff_1) at the rising edge; its library hold time there is 0.228 ns | 0.043 ns |
| recovery | group[12].sync to the RESET_B of rfixed4 (ju_dedffrn_1), against the falling edge | 1.982 ns |
| removal | group[4].sync to the RESET_B of group[5].sync | 0.268 ns |

The status inputs are asynchronous (set_false_path from status), so no path into a ju_sync2rn_1 is timed.

```
Startpoint: dfixed13 (falling edge-triggered flip-flop clocked by clk)
Endpoint: dfixed_x (output port clocked by clk)
                              0.194   slack (MET)
```

## What the flow needed

- The core's lower left corner must lie on the row grid, or the floorplan moves it up and drops a row (IFP-0028); 15 rows leave no room for the TopMetal2 straps (PDN-0185).
- The kit's decap cells break M1.b beside its own cells: sg13g2_decap_4 against sg13g2_and2_1 in a flipped row failed signoff's DRC of the block at (93.06, 71.09) um, so the block fills with sg13g2_fill_1 and sg13g2_fill_2 only.
- Timing-driven placement stops (RSZ-3006) when it buffers a net past the fanout limit of 8 (default_max_fanout of the kit's Liberty) that drives a pin of a dont_touch instance: count[5], with 9 loads, 3 of them D pins of ju_dedff_1.
  The fixed rows of ju_dedff_1 therefore take their D from the second rank (mixed), not from the counter.
  The same stop came back twice with ju_sync2rn_1: on release_n[12] to release_n[15] when both the ju_dedffrn_1 and the ju_sync2rn_1 fixed rows took their RESET_B from them (nine loads), so the ju_sync2rn_1 rows are released by the third group; and on count[3] with nine loads, so ready[2] is the parity of the held count rather than of the count.
