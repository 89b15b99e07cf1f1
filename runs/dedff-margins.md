# ju_dedff_1: margins bench

benches/margins.sp on the extracted netlist of ju_dedff_1 (Magic, capacitance only), at tt 1.2 V and ss, sf and fs 1.08 V, each at -40 C and 125 C, on the tree of the commit that adds this report.

## Largest CLK transition

`signoff sim signoff/juxtreg.toml margins --at tclk=200p,250p,300p,350p,400p`, then `--at tclk=275p`.
tclk is the CLK transition from 20% to 80% of VDD; the ramp is drawn straight, so it lasts tclk / 0.6.
Each run captures 0 and 1 at both edges at 500 MHz, changes D halfway between edges, and then changes D in the middle of CLK levels held for 4 ns.

| tclk (ps) | Wrong stored values, all corners | Highest X in a capture window (% of VDD) | Least restore slack (ps) |
|---|---|---|---|
| 200 | 0 (none) | 22.3, sf 125 C | -66, ss 125 C |
| 250 | 0 (none) | 22.4, sf 125 C | -84, ss 125 C |
| 275 | 0 (none) | 22.4, sf 125 C | -93, ss 125 C |
| 300 | 1 (ss -40 C) | 22.4, sf 125 C | -103, ss 125 C |
| 350 | 1 (ss -40 C) | 22.5, sf 125 C | -122, ss 125 C |
| 400 | 5 (ss -40 C, ss 125 C) | 49.4, ss -40 C | -142, ss 125 C |

The largest transition at which every stored value is right at every corner is 275 ps, on this 25 ps grid above 250 ps.
The deck runs at tclk = 275 ps, and that value is to become the max_transition of the CLK pin.
No transition of the grid meets the 20% limit of X at sf, 125 C, so the limit of the plan (X below 20% at every corner) gives no transition at all.

## Rows at 275 ps

From `signoff run signoff/juxtreg.toml` (runs/dedff-signoff.md), build/signoff/juxtreg/spec/values.csv:

| Corner | X low (% of VDD), limit 20 | Restore slack (ps), limit 0 | Wrong stored values, limit 0 |
|---|---|---|---|
| tt -40 C | 13.6 | 313 | 0 |
| tt 125 C | 18.0 | 281 | 0 |
| ss -40 C | 11.8 | -86 | 0 |
| ss 125 C | 13.8 | -93 | 0 |
| sf -40 C | 17.2 | 258 | 0 |
| sf 125 C | 22.4 | 267 | 0 |
| fs -40 C | 10.1 | 60 | 0 |
| fs 125 C | 14.0 | 58 | 0 |

dedff_capture misses at sf 125 C by 2.4 points and dedff_restore at ss 125 C by 93 ps and at ss -40 C by 86 ps; both stay in signoff/pending with these values.
dedff_stored, the project's own row, holds at every corner.
A negative restore slack did not cost a stored value in any run: the capture of a 0 that follows the capture of a 1 at the next 500 MHz edge was right at every corner.

## Trials that set the sizes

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

The last trial is the way to meet both rows: a stronger pull-down lets the pull-up be stronger for the same ratio, and a shorter window leaves it more time.
It costs five more 0.72 um NMOS, about 2 um of width, more load on CLK, clk1, clk3 and clk4, and a new route of the cell; it is not drawn.
