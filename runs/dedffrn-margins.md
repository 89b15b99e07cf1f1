# ju_dedffrn_1: margins bench, trials and reset hold

benches/margins.sp and benches/reset_hold.sp on the extracted netlist of ju_dedffrn_1 (Magic, capacitance only), for the cell of the commit that last changed this report.
The margins bench runs ju_dedffrn_1 beside ju_dedff_1 on a clock of its own with edges of 0.8 times the deck's tclk, at tt 1.2 V and ss, sf and fs 1.08 V, each at -40 C and 125 C.
The trials before the last section but one used scripts outside the repository: a column-order and seed search on juxtreg/route.py, and ngspice on copies of the extracted netlist with device widths or stack orders edited.

## Circuit

ju_dedff_1's latch with RESET_B in three places: the keeper's forward inverter becomes a NAND of qi and RESET_B (MNK, MNR, MPK, MPR), and the clk2 and t stages each get a PMOS on RESET_B to VDD and an NMOS on RESET_B in their pull-down stacks (MPR2, MNR2, MPRT, MNRT).
RESET_B touches neither y nor D.

## Rows of the cell as committed

From `signoff sim signoff/juxtreg.toml margins --at tclk=187.5p,250p,312.5p,343.75p,375p,406.25p`, so ju_dedffrn_1's clock at 150, 200, 250, 275, 300 and 325 ps; `signoff run` in CI judges the rows at tclk 250 and 312.5 ps (200 and 250 ps here).

| Corner | X low, % of VDD (limit 20) | Restore slack, ps (limit 0) | Wrong stored values at 200 and 250 ps (limit 0) | Largest excursion of Q in reset, % of VDD (limit 10) |
|---|---|---|---|---|
| tt -40 C | 8.8 | 379 | 0, 0 | 0.0006 |
| tt 125 C | 11.3 | 336 | 0, 0 | 0.0010 |
| ss -40 C | 7.2 | 67 | 0, 0 | 0.0010 |
| ss 125 C | 9.3 | 54 | 0, 0 | 0.0010 |
| sf -40 C | 11.5 | 301 | 0, 0 | 0.0008 |
| sf 125 C | 14.7 | 280 | 0, 0 | 0.0017 |
| fs -40 C | 6.8 | 179 | 0, 0 | 0.0007 |
| fs 125 C | 9.0 | 155 | 0, 0 | 0.0009 |

X, restore slack and the excursion are at 200 ps, the CLK max_transition of the cell's Liberty.

### Largest CLK transition

| ju_dedffrn_1's CLK transition (ps) | Wrong stored values, all corners | Highest X (% of VDD) | Least restore slack (ps) |
|---|---|---|---|
| 150 | no value: ngspice stopped at every corner ("Timestep too small" at 29.84 ns, 30 ns less half of ju_dedff_1's ramp) | | |
| 200 | 0 | 14.7, sf 125 C | 54, ss 125 C |
| 250 | 0 | 14.7, sf 125 C | 42, ss -40 C |
| 275 | 0 | 14.7, sf 125 C | 31, ss -40 C |
| 300 | 1 at ss -40 C, 1 at ss 125 C | 15.8, ss 125 C | 36, ss -40 C |
| 325 | 2 at ss -40 C, 1 at ss 125 C | 22.7, ss 125 C | -956, ss 125 C |

The CLK max_transition is 200 ps: every stored value is right at every corner at 250 ps, 1.25 times it, and at 275 ps; the first wrong value on this grid is at 300 ps, at ss.
The run at tclk 187.5 ps stopped in all eight corners and was not repeated at that value; tclk 190 ps is in the section after next.

## Trials that set the sizes

### First layout

The NAND left of the comparator, as in the plan's column order, left 4 to 8 nodes shared after 250 passes (24 seeds).
With the NAND right of the comparator, sharing its VSS/VDD, and an empty island between the clk2 stage and the t stage, the router found seeds that routed.
The first such layout, with y at the bottom of the t stack, was clean in drc and lvs but lost two falling-edge captures at ss, 0.5 ns after a change of D:

| Corner | X low, % of VDD | Wrong stored values |
|---|---|---|
| tt -40 C, 125 C | 8.9, 11.3 | 0, 0 |
| sf -40 C, 125 C | 11.3, 14.4 | 0, 0 |
| fs -40 C, 125 C | 7.0, 9.0 | 0, 0 |
| ss -40 C, 125 C | 64.6, 27.5 | 2, 2 |

In the waveforms t fell too slowly after y rose, with y at the bottom of a stack of four, and clk2 carried 2.85 fF of wiring against under 1.6 fF in ju_dedff_1.

### Second layout: y on top of the t stack

From VSS the t stack became clk2, RESET_B, CLK and y (MNCT, MNRT 0.66 um, MNCK 0.50 um, MN2 0.66 um).
That layout (seed 15) was right at every ss corner at a 250 ps CLK (X 7.4 and 9.3%, restore +61 and +106 ps), but stored one wrong value at ss -40 C at 200 ps: the 0 captured at the falling edge after a capture of 1.
After that capture qb fell slowly through the NAND's two NMOS in series, so the comparator's two transmission gates fought, y stayed high and the rising-edge window stayed open about 0.6 ns.

### Keeper NAND and MNCK

Trials on copies of that layout's extracted netlist at ss, ju_dedffrn_1's CLK transition varied:

| Change | Wrong stored values at 150, 175, 200, 225, 250, 275, 300 ps (ss -40 C) | at ss 125 C |
|---|---|---|
| none (MNK, MNR 0.66 um) | 1, 1, 1, 0, 0, 1, 2 | 0, 0, 0, 0, 0, 1, 1 |
| MNK, MNR 0.74 um | -, -, 0, -, 0, 1, - | -, -, 0, -, 0, 1, - |
| MNK, MNR two fingers of 0.66 um | 0, 0, 0, 0, 0, 1, 2 | 0, 0, 0, 0, 0, 0, 0 |
| qi pulled low by an NMOS on an inverted RESET_B, qb from an inverter | 0, 0, 0, 0, 0, 1, 2 | 0, 0, 0, 0, 0, 0, 1 |
| MNK, MNR 0.74 um, MNCK 0.60 um | 0, -, 0, -, 0, 0, 1 | 0, -, 0, -, 0, 0, 1 |
| MNK, MNR 0.74 um, MNCK 0.66 um | 0, -, 0, -, 0, 0, 0 | 0, -, 0, -, 0, 0, 1 |

A dash is a transition not run.
The drawn cell takes the last row, with MNK and MNR at 0.73 um, the widest NMOS of the row (NW.d), and no new columns.

### Route

Drawn at those widths, 9 of the seeds 0 to 83 routed with the pins in place; each was drawn, passed drc and lvs, and ran in the margins bench at ss:

| Seed | Wrong stored values at ss, 200 and 250 ps, -40 C / 125 C |
|---|---|
| 5 | 0 and 0 / 0 and 1 |
| 17 | 0 and 0 / 0 and 0 |
| 31 | 0 and 0 / 0 and 1 |
| 43 | 1 and 2 / 0 and 1 |
| 53 | 0 and 0 / 0 and 0 |
| 57 | 0 and 1 / 0 and 1 |
| 59 | 0 and 0 / 0 and 1 |
| 67 | 0 and 0 / 0 and 0 |
| 80 | 0 and 0 / 0 and 1 |

Of 17, 53 and 67, the three right at 250 ps, 17 and 53 stored a wrong value at 275 ps at ss 125 C in the trial script and 67 did not, so the cell is drawn from seed 67.
The margins of this latch depend on the route as much as on the sizes; a layout change to the cell has to be run in the margins bench again at 1.25 times its max_transition.

## Reset hold

benches/reset_hold.sp, run by tests/test_reset_hold.py on the extracted cell at tt, 1.2 V, 25 C, with a 500 MHz clock and D high:

| Figure | In reset | Idle (RESET_B high) |
|---|---|---|
| Current from the D source, clock running | 0.362 nA | |
| Current from the D source, clock stopped low and high | 0.041 nA, 0.041 nA | |
| Current into VDD | 3.991 uA | |
| Current out of VSS | 3.992 uA | |
| CLK charge at a rising edge | 5.70 fC | |
| Supply power plus CLK charge times VDD once a period | 8.212 uW | 8.459 uW |
| Q at the end | 0.00 V | 1.20 V |

On the schematic of the first layout (y at the bottom of the t stack) the flop in reset drew 5.33 uW against 5.15 uW idle: MNCK's channel was charged at every rising CLK, since y was high and the stack below MNCK conducted.
With MNCK above MNRT, as drawn, MNCK's source floats while RESET_B is low.
