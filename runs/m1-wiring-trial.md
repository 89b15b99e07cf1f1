# Trial: ju_rstsync2_1 wired in GatPoly and Metal1 alone

The trial looked for a template, a router and a column order that wire the reset synchroniser with no Metal2.
Column orders were searched by simulated annealing with fixed seeds, first against the density of nets that cross a column boundary and then against the router's own count of shared nodes.
The search scripts are not in the repository; the router and the template that came out of the trial are (juxtreg/route.py, juxtreg/template.py), and the committed layout source holds the order that routed.
Counts of shared nodes are after the router's pass limit.

## Steps

| Template and router | Netlist | Result |
|---|---|---|
| 7 Metal1 tracks, gate lines as poly risers, poly crossunders on diffusion columns, annealed orders | the 46 devices of the earlier cell | no order routed; 45 to 63 shared (45 with vertical Metal2 jumpers allowed) |
| one poly lane under the NMOS row, 6 Metal1 tracks, Metal1 along the contact rows, poly on the grid | the same | 30 to 48 shared |
| as above, one reset flop with its clock inverters | 24 devices | 2 to 8 shared |
| lanes under the NMOS row and over the PMOS row | one reset flop, order set out in a source instead of searched | routed |
| the same | both stages, clock inverters shared, orders set out the same way | 1 to 6 shared over 39 router settings |
| the same | both stages, CLK as the true phase and one inverter a stage, stage 1 switch as a PMOS alone | routed |

A crossunder helps little: its pads sit 0.095 um in x from the pads of the gates beside it, so by Gat.b no gate pad fits within one track of a crossunder end.
Metal2 jumpers add no horizontal room, which is what the cell lacked, and none is used.

## Outcome

| Figure | Metal2 trunks (before) | GatPoly and Metal1 (now) |
|---|---|---|
| Devices | 46 | 45 |
| Area | 85.28 um2 | 90.72 um2 |
| Clear Metal2 tracks | 0 of 53 | 58 of 58 |

The lanes cost the row heights: the NMOS gates start at 0.71 um instead of 0.48 um and the PMOS gates end at 3.07 um instead of 3.30 um, so a PMOS wider than 1.01 um no longer fits under the NWell rules and the output inverter is drawn as two fingers.
The kit's sg13g2_dfrbp_1 also runs poly below its NMOS row, at y = 0.295 to 0.43 um.
