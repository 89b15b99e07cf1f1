# lclayout trial on ju_rstsync2_1

lclayout 0.0.18 with klayout 0.29.12 from the project's environment, on one thread, 2026-12-19.
Each attempt ran as `lclayout --cell C --netlist N --tech T --output-dir D --placement-file D/placement.json --log D/lclayout.log [options]`
on a copy of the schematic with the models renamed to nmos and pmos, and was stopped after 1200 s.
The first attempts used a draft of tech/sg13g2_lclayout.py with a 270 nm active offset and a 340 nm horizontal track pitch; the others used the values of the committed file.

| Attempt | Netlist | Technology file, options | Wall | Outcome |
|---|---|---|---|---|
| 1 | ju_rstsync2_1, 46 devices | draft, default placer (HierarchicalPlacer) | 1200 s | stopped while placing |
| 2 | stage 2 of ju_rstsync2_1, 20 devices | draft, default | 933 s | placed in 1 s (11 columns, 6.12 um); routing failed, "reached maximum iterations (1000)" |
| 3 | stage 2, 20 devices | draft, `--signal-router steiner` | 1201 s | stopped at routing iteration 375 |
| 4 | clock inverter pair, 4 devices | committed, default | 5 s | placed and routed, 1.53 um wide, lclayout's LVS clean |
| 5 | stage 2, 20 devices | committed, default | 1200 s | stopped at routing iteration 351 (about 3.7 s an iteration) |
| 6 | ju_rstsync2_1, 46 devices | committed, `--placer flat` | 1201 s | stopped while placing |

The kit's KLayout DRC deck on the output of attempt 4 reported LU.a and LU.b (no ties), pSD.c and pSD.i (4 each, pSD drawn only as a copy of the p diffusion)
and M1.d (4 pieces, after lclayout's minimum-area step reported UNSAT).
With the draft file the same pair also had M1.b and Cnt.g2 errors.
