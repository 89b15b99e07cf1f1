# Pin access of ju_rstsync2_1 on the flow's tracks

`make pins` on the tree of the commit that adds this report, with the make_tracks.tcl of the ihp-sg13g2 platform of OpenROAD-flow-scripts (Metal2 at 0.42 um from x = 0).

```
PASS ju_rstsync2_1: CLK 14/14, Q 14/14, RESET_B 14/14; clear tracks 58/58 (100%) worst at phase 0 um N
```

| Pin | Placements of 14 with a Via1 landing on a track |
|---|---|
| CLK | 14 |
| RESET_B | 14 |
| Q | 14 |

The cell holds no Metal2, so every track that crosses it stays clear in every placement.
Each pin is a 0.95 um run of Metal1 on track t3, longer than the 0.65 um (a Via1 landing and six 0.06 um steps) that reaches every phase.

The drawing before it, with horizontal Metal2 trunks, gave CLK 4, RESET_B 14 and Q 4 placements of 14, and 0 of 53 tracks clear (the same command on commit 2bfbe07).
