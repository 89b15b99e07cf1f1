# Pin access of ju_rstsync2_1 on the flow's tracks

`make pins` on the tree of the commit that adds this report, with the make_tracks.tcl of the ihp-sg13g2 platform of OpenROAD-flow-scripts (Metal2 at 0.42 um from x = 0).

```
PASS ju_rstsync2_1: CLK 12/14, Q 14/14, RESET_B 14/14; clear tracks 0/53 (0%) worst at phase 0 um FN
```

| Pin | Placements of 14 with a Via1 landing on a track |
|---|---|
| CLK | 12 |
| RESET_B | 14 |
| Q | 14 |

The CLK and Q pins were lengthened in the commit that adds this report (CLK to 0.64 um, Q to 0.73 um); before, CLK was 0.41 um and Q 0.45 um long, and each took a landing in 4 placements.
The three longest horizontal Metal2 wires of the cell (at y = 0.59, 1.02 and 2.25 um, up to 17.3 um long) close every track that crosses them.
Four placements keep no track clear over the whole cell height and ten keep one, right of x = 21.14 um, so the worst share is 0 of 53.
