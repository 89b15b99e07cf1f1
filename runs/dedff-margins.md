# ju_dedff_1: margins bench and idle power

benches/margins.sp and benches/idle.sp on the extracted netlist of ju_dedff_1 (Magic, capacitance only).
The margins bench runs at tt 1.2 V and ss, sf and fs 1.08 V, each at -40 C and 125 C; the idle deck at tt, 1.2 V, 25 C.
"After" is the re-sized cell of the commit that last changed this report; "before" is the cell of commit 1f579e9, one finger on each latch device, from the runs recorded in this report at that commit.

## Before and after

| Row | Limit | Before: worst, where (275 ps CLK) | After: worst, where (250 ps CLK) | After: distance from the limit |
|---|---|---|---|---|
| dedff_capture, X low | at most 20% of VDD | 22.4%, sf 125 C | 17.4%, sf 125 C | 2.6 points under |
| dedff_restore, restore slack | at least 0 ps | -93 ps, ss 125 C | +146 ps, ss 125 C | 146 ps |
| dedff_stored, wrong values | 0 | 0 at 275 ps; 1 at 300 ps, ss -40 C | 0 at 250 and 312.5 ps; 2 at 350 ps, ss -40 C | none wrong up to 312.5 ps |
| dedff_idle_power | at most 8.354 uW | 8.354 uW | 8.207 uW | 0.147 uW (1.8%) under |
| dedff_clk_pin | at most 4.963 fF | 4.963 fF | 4.764 fF | 0.199 fF (4.0%) under |

Each transition is the CLK max_transition of the cell's Liberty at the time, the deck's tclk.
The after values come from `signoff sim signoff/juxtreg.toml margins --at tclk=200p,250p,300p,312.5p,350p,400p` and `signoff sim signoff/juxtreg.toml idle --corner tt`; `signoff run` in CI judges the same rows.

## Rows at 250 ps, after

| Corner | X low (% of VDD), limit 20 | Restore slack (ps), limit 0 | Wrong stored values at 250 and 312.5 ps, limit 0 |
|---|---|---|---|
| tt -40 C | 10.8 | 438 | 0, 0 |
| tt 125 C | 14.2 | 400 | 0, 0 |
| ss -40 C | 8.2 | 161 | 0, 0 |
| ss 125 C | 11.0 | 146 | 0, 0 |
| sf -40 C | 13.2 | 373 | 0, 0 |
| sf 125 C | 17.4 | 374 | 0, 0 |
| fs -40 C | 8.3 | 250 | 0, 0 |
| fs 125 C | 11.3 | 220 | 0, 0 |

The worst X is at the falling-edge captures, whose window opens on clk1; the worst restore follows the falling-edge capture at 9 ns, after which D stays high, so node a hangs on X through MN3 while MP2 lifts it.

## Largest CLK transition, after

tclk is the CLK transition from 20% to 80% of VDD; the ramp is drawn straight, so it lasts tclk / 0.6.

| tclk (ps) | Wrong stored values, all corners | Highest X in a capture window (% of VDD) | Least restore slack (ps) |
|---|---|---|---|
| 200 | 0 (none) | 17.4, sf 125 C | 163, ss 125 C |
| 250 | 0 (none) | 17.4, sf 125 C | 146, ss 125 C |
| 300 | 0 (none) | 17.4, sf 125 C | 132, ss -40 C |
| 312.5 | 0 (none) | 17.4, sf 125 C | 128, ss -40 C |
| 350 | 2 (ss -40 C) | 62.7, ss -40 C | 131, ss 125 C |
| 400 | 2 (ss -40 C) | 62.7, ss -40 C | -937, ss -40 C |

The CLK max_transition is 250 ps: every stored value is right at every corner at 312.5 ps, 1.25 times it, and the first wrong value on this grid is at 350 ps, at ss -40 C.
The cell before had 275 ps, one 25 ps step from a wrong value at 300 ps.

## Idle power

benches/idle.sp runs two flops, one with D held at 0 and one with D held at 1, each on its own supply and clock source, with a 500 MHz clock of 50 ps edges.
It prints the supply power over four periods and the charge that a rising CLK takes in; the idle power is the supply power plus that charge times VDD once a period, and the larger of the two flops is the row's figure.

| Figure, tt 1.2 V 25 C | Before | After |
|---|---|---|
| supply power, D at 0 | 4.78 uW | 4.78 uW |
| supply power, D at 1 | not recorded | 4.75 uW |
| CLK charge at a rising edge | 5.96 fC | 5.71 fC |
| idle power, the larger (row dedff_idle_power) | 8.354 uW | 8.207 uW |
| CLK charge over VDD (row dedff_clk_pin) | 4.963 fF | 4.764 fF |
| CLK pin capacitance in the typical Liberty | 4.717 fF | 4.491 fF |

tests/test_idle.py checks the deck once against C V^2 f by hand: the CLK pin's Liberty capacitance and the clk1 node (its extracted wiring and the gate width on it, at the gate capacitance per um that the CLK pin gives), both charged once a period.
That hand figure leaves out the diffusion of the clk1 inverter and its crossover current, so the test asks for the deck's figure within 0.95 to 1.4 times it; the cell before gave 8.35 uW against 7.10 uW by hand.

The first drawn re-sizing kept every clock device at the trial's widths (MN6 and MN8 at 0.66 um, MNCK at 0.60 um, the CLK inverter at 0.42 and 0.63 um, MP2 at 0.60 um).
It met both margin rows (14.6% at sf 125 C and +165 ps at ss 125 C at 275 ps), but its idle power was 10.15 uW and its CLK charge 7.14 fF, against 8.354 uW and 4.963 fF before; it was not kept.

## Trials that set the re-sized widths

These runs used a script that is not in the repository: it ran the two decks under ngspice on copies of the extracted netlist of a drawn candidate of the re-sized cell, with device widths changed and their diffusion areas scaled with them, at a 250 ps CLK transition.
The candidate had the committed columns with MN6 and MN8 at 0.50 um, MNCK at 0.42 um, the CLK inverter at 0.30 and 0.45 um, MNC2 at 0.42 um and MP2 at 0.55 um.
Its own run gave X low 22.4% at sf 125 C, restore +171 ps at ss 125 C, one wrong value at 312.5 ps at ss -40 C, idle 8.15 uW and 4.98 fF.

| Change from the candidate | X low, sf 125 C | Restore, ss 125 C | Wrong at 312.5 ps | Idle | CLK charge over VDD |
|---|---|---|---|---|---|
| MP2 0.45 um | 18.9% | +71 ps | not run | 8.13 uW | 4.98 fF |
| MP2 0.40 um | 17.2% | -8 ps | not run | 8.17 uW | 4.98 fF |
| MN6 0.42, MN8 0.60 um | 19.5% | +151 ps | not run | 8.17 uW | 4.79 fF |
| MN6 0.42, MN8 0.66, MNCK 0.36, MNC2 0.30 um | 17.1% | +106 ps | 1 | 8.14 uW | 4.74 fF |
| the same with MPC1 0.52 um | 17.1% | +122 ps | 0 | 8.26 uW | 4.83 fF |
| MN6 0.42, MN8 0.66, MNCK 0.36, MNC2 0.36, MPC1 0.52 um | 17.4% | +144 ps | 0 | 8.31 uW | 4.83 fF |
| the same with MN8 0.60 um | 18.7% | +154 ps | 1 | 8.21 uW | 4.83 fF |
| the same with MN6 0.36 um | 20.2% | +143 ps | 0 | 8.21 uW | 4.69 fF |
| MN6 0.42, MN8 0.66, MNCK 0.36, MNC2 0.36, MNC1 0.26, MPC1 0.52 um (the committed widths) | 17.4% | +147 ps | 0 | 8.22 uW | 4.76 fF |
| the committed widths with MP2 0.50 um | 15.9% | +97 ps | 0 | 8.22 uW | 4.76 fF |

The committed widths were then drawn; the drawn cell's own runs are the "after" figures above (17.4%, +146 ps, 8.207 uW, 4.764 fF).
In the trials the falling-edge captures set the worst X (19.3 to 19.6% against 16.7 and 17.0% at the rising edges in a trial with MN6 0.42, MN8 0.60 and MNCK 0.30 um), so width went to MN8 and came off MN6; the gates of MN5 and MN7 move only when D differs from Q and stay at 0.66 um.
With MNCK at 0.30 um the candidate's columns routed from none of seeds 0 to 15, and with MNC2 at 0.30 um from none of seeds 0 to 7, so both are 0.36 um.

## Trials of the cell before, on an earlier layout

These runs used a script in build/ that is not in the repository: it ran the same deck under ngspice on the schematic or on copies of the extracted netlist of an earlier layout, with device widths changed or a device added with estimated diffusion areas.
Their figures show direction, not the committed cell's values.

| Change | Seen in the trial |
|---|---|
| first sizing on the schematic (MP0 0.63 um, MP3 0.63 um, keeper inverter 0.42 and 0.63 um, no MPY or MNFB on X) | wrong stored values at sf and fs, -40 C, already at a 100 ps CLK transition: qi rose to 0.77 V in the rising-edge window and fell back once X was restored |
| MPY, a PMOS on y in parallel with MP0 | without it, clk2 floated low and clk3 stayed high after a capture at a falling edge, so the next rising edge pulsed X again with D equal to Q; restore slack at ss 125 C went from -1036 ps to -92 ps with it |
| MNCK, CLK in series in the t stage | with its gate tied high, t fell to 0.74 V when D changed with CLK low at ss -40 C (clk4 stayed at 0.01 V); with it, t cannot fall while CLK is low |
| t stage NMOS 0.42 to 0.60 um | at 0.42 um, t did not fall before CLK fell after D changed 0.5 ns before a falling edge at ss -40 C, and that capture was lost |
| MNFB gated by X instead of qb | with qb, qi hung near 0.66 V after a falling-edge capture at ss -40 C and Q was late; with X, no stored value was wrong at 250 and 300 ps in that trial |
| MP2 two of 0.25, 0.30, 0.35 um | X low 19.4, 22.4, 25.5% at sf 125 C against a least restore slack of -195, -84, +41 ps (250 ps CLK): no width meets both rows |
| the X pull-down doubled (a second finger of MN3 and of both branches) with MP2 0.50 um and a faster falling-edge window | X low 15.2% at sf 125 C, restore slack +149 ps at ss 125 C, no wrong stored value at 250 ps |

The last trial led to the re-sized cell: a stronger pull-down lets the pull-up be stronger for the same ratio.
