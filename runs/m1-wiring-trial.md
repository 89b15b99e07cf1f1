# Trial: ju_rstsync2_1 wired in GatPoly and Metal1 alone

The trial asked whether the 46 devices of ju_rstsync2_1 can be wired in GatPoly and Metal1 on the library template, with no Metal2.
It ran in one session on a development copy of the generator and a trial router, one thread each, with fixed seeds.
That code is not in the repository, and no layout of this trial was written to GDS or judged by the kit's DRC.
The committed ju_rstsync2_1 is unchanged.

## Template variant

| Item | Value | Rule |
|---|---|---|
| Diffusion contacts | packed at the rail side of each row, the diffusion drawn past the gates toward the rails (NMOS to 0.36 um, PMOS to 3.42 um) | pSD.d, pSD.c |
| Contact landing | endcaps along the row, so a landing is no taller than its contact | M1.c, M1.c1 |
| Metal1 tracks in the channel | 7, at 0.34 um pitch, y = 0.85 to 2.89 um (the committed generator has 4 at 0.41 um) | M1.a, M1.b |
| Gate contacts | on tracks 2 to 5 only | Cnt.e |

## Method

Every gate column joined its NMOS and PMOS gates, so that each gate line was a poly riser of its own net.
Column orders were searched by simulated annealing over the pairing and order of the gate columns, against the count of diffusion breaks and the density: the largest number of nets that span one column boundary, where a net counts twice if its NMOS and PMOS diffusions share a column that other nets must cross.
The orders were then given to a negotiated-congestion router with one net to a Metal1 node on every column and track, the gate risers, poly crossunders on diffusion columns between tracks 2 and 5, and, in one run, vertical Metal2 jumpers.

## Results

| Netlist | Least density found | Breaks | Router, nodes still shared |
|---|---|---|---|
| ju_rstsync2_1, clock phases shared by both stages | 7 | 8 | 63 (60 passes), 45 with Metal2 jumpers allowed |
| ju_rstsync2_1, CLK as the second phase and one inverter a stage | 6 | 10 | 59 (100 passes) |
| one reset flop with its clock inverters | 5 | 8 | 19 (100 passes) |

No order routed, so the trial gave no layout.
A density of 5 to 7 against 7 tracks leaves too little room for the vertical stubs of the contacts, because every contacted diffusion takes the track next to its row and climbs through the others to its net.
A crossunder helps little: its pads sit 0.095 um in x from the pads of the gates beside it, so by Gat.b no gate pad fits within one track of a crossunder end, and a crossunder between tracks 2 and 5 leaves both neighbouring gates without a contact.
Metal2 jumpers do not add horizontal room, which is what the cell lacks.

## What follows

A row cell of this size needs horizontal poly as well as Metal1, as the kit's flops have, with poly running below the NMOS row or above the PMOS row.
The kit's sg13g2_dfrbp_1 joins two gates by a poly line from x = 0.95 to 2.75 um at y = 0.295 to 0.43 um, under NMOS diffusion that starts at 0.57 um.
On this template every NMOS gate of another net would have to end Gat.b above such a line, so the NMOS row would rise by about 0.23 um, and the rail-side contacts of this trial could not be kept.
