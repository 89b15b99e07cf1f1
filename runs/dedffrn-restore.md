# ju_dedffrn_1: restore of X after a rising-edge capture with D held high

benches/margins.sp captures a 1 at the rising edge at 96 ns with D high from 95.5 ns to 98 ns, so MN3 holds a on X after the capture and MP2 charges both.
The runs below are on this machine with 8 cores; "before" is the extracted cell of the commit that added the capture to the bench (the cell of cc941f6), "after" the extracted cell of the commit that added this report, with MP0 at 0.30 um and MNC2 at 0.66 um and the route from seed 23.

## Bench margins

`signoff sim signoff/juxtreg.toml margins --corner C` for tt, ss, sf and fs, at the deck's tclk of 250 ps (200 ps for ju_dedffrn_1).
Restore slack in ps: X at 90% of VDD to the next edge, after the captures of a 1 at 4 ns (rising edge, D falls 0.5 ns later), 7 and 9 ns (falling edge) and 96 ns (rising edge, D held high).

| Corner | ju_dedffrn_1 before, 4 / 7 / 9 / 96 ns | ju_dedffrn_1 after, 4 / 7 / 9 / 96 ns | ju_dedff_1, 96 ns |
|---|---|---|---|
| tt -40 C | 425.9 / 419.9 / 356.6 / 393.5 | 435.6 / 435.5 / 402.8 / 419.3 | 439.6 |
| tt 125 C | 398.3 / 404.9 / 307.4 / 328.0 | 418.2 / 423.7 / 357.7 / 373.6 | 385.7 |
| ss -40 C | 292.4 / 287.7 / 50.9 / 61.3 | 290.1 / 292.4 / 100.3 / 109.3 | 141.9 |
| ss 125 C | 281.5 / 277.5 / 37.3 / **-1.9** | 279.8 / 282.6 / 85.7 / 79.3 | 91.7 |
| sf -40 C | 380.8 / 374.5 / 283.6 / 309.8 | 395.5 / 394.7 / 332.8 / 344.7 | 365.7 |
| sf 125 C | 369.7 / 375.0 / 266.5 / 268.4 | 390.6 / 398.0 / 326.6 / 325.3 | 335.3 |
| fs -40 C | 320.9 / 315.1 / 144.7 / 200.3 | 328.8 / 326.5 / 200.5 / 236.7 | 264.9 |
| fs 125 C | 308.7 / 309.6 / 114.7 / 146.7 | 321.7 / 325.0 / 165.8 / 207.7 | 222.6 |

The deck drives D with straight 100 ps ramps; the run reported with the fault, which drove D through sg13g2_buf_2, gave -4.3 ps for the cell before at ss, 125 C.
At 1.25 times the CLK max_transition (the run at tclk 312.5 ps, so 250 ps edges for ju_dedffrn_1), the capture at 96 ns leaves -22.9 ps before and +54.2 ps after at ss, 125 C, and +54.2 ps before and +80.9 ps after at ss, -40 C; no row judges restore there.

ju_dedff_1 is unchanged; its least slack over the four captures is that at 96 ns at tt 125 C, ss and sf, and that at 9 ns at tt -40 C and fs.

The rows, signoff's worst over both flops and every corner (`signoff run signoff/juxtreg.toml` on the tree of the commit that added this report):

| Row | Limit | Before | After |
|---|---|---|---|
| dedff_capture | at most 20% | 17.40%, sf 125 C (ju_dedff_1; ju_dedffrn_1 15.11%) | 17.67%, sf 125 C (ju_dedffrn_1) |
| dedff_restore | at least 0 ps | -1.9 ps, ss 125 C (ju_dedffrn_1) | +79.3 ps, ss 125 C (ju_dedffrn_1) |
| dedff_stored, at 250 and 312.5 ps | 0 | 0 | 0 |
| dedff_reset_hold | at most 10% | 0.0016%, sf 125 C | 0.0016%, sf 125 C |
| dedffrn_reset_pulse, tt and ss | 0 | 0 | 0 |

The lowest X of ju_dedffrn_1 rose at both edges, with the shorter windows and the heavier wiring of qi and X below: at sf, 125 C it is 17.5% and 17.7% of VDD at the rising-edge captures at 4 and 34 ns (14.9% and 15.1% before), and 16.1% at the three falling-edge ones (12.3%).

## The cause

At ss, 125 C before the change, after the capture at 96 ns clk2 rose through MP0 (0.15 um) as clk1 fell, and clk3 through MNC3 (0.30 um) reached 50% about 630 ps after the CLK edge; X began to rise only then, and reached 90% at 97.002 ns.
After the falling-edge capture at 9 ns the window closed about 100 ps sooner, through clk2 falling in the clk2 stack and clk4 falling through MNC4.

## Trials

Runs of copies of signoff's margins runs at ss, 125 C and sf, 125 C, on the extracted cell of cc941f6 with device widths changed in the netlist (diffusion areas scaled with the width, wiring unchanged).
These were scratch runs, not kept; the figures are restore slack of ju_dedffrn_1 after the captures at 9 and 96 ns at ss, 125 C, and its lowest X at sf, 125 C.

| Widths changed | 9 ns | 96 ns | X at sf 125 C |
|---|---|---|---|
| none | 37.3 | -1.9 | 15.11% |
| MNC3 0.42 | 19.6 | 17.3 | 15.19% |
| MNC3 0.66 | 1.4 | 39.6 | 15.35% |
| MP0 0.30 | 14.7 | 75.9 | 16.11% |
| MNC3 0.66, MP0 0.30 | -9.3 | 120.4 | 16.80% |
| MNC2 0.66 | 97.2 | -15.3 | 14.88% |
| MNC3 0.42, MNC2 0.66 | 78.5 | 3.2 | 14.96% |
| MNC3 0.66, MNC2 0.66 | 58.8 | 23.6 | 15.08% |
| MNC3 0.66, MNC2 0.66, MN1 0.66 | 90.3 | 4.7 | 14.91% |
| MP0 0.25, MNC2 0.66 | 72.4 | 27.6 | 15.24% |
| MP0 0.30, MNC2 0.50 | 45.2 | 68.9 | 15.88% |
| MP0 0.30, MNC2 0.66 (drawn) | 66.3 | 61.9 | 15.70% |
| MP0 0.30, MNC2 0.66, MNC3 0.42 | 59.6 | 80.6 | 15.88% |
| MP0 0.30, MNC2 0.66, MNC1 0.42 | 60.3 | 115.7 | 18.06% |

A wider MNC3 or MP0 closes the rising-edge window sooner but loads clk2 and slows its fall after a falling edge; a wider MNC2 speeds that fall but loads clk1 and slows MP0.
On the drawn cell the wiring moved: qi carries 5.07 fF (4.11 before), X 3.63 fF (3.09), clk3 4.42 fF (5.76) and a 4.39 fF (4.75), each the sum of the extraction's capacitors on the net.

## Route

With MP0 at 0.30 um and MNC2 at 0.66 um the router left nets shorted with seed 7 and with every seed from 1 to 100 but 23 (250 passes each, the scratch loop of the layout's seed search).

## Q-to-D chain at fast corners

A scratch deck, not kept: two flops on one clock, Q of the first straight to D of the second, 1 fF on the second Q, CLK ramps of the cell's max_transition (200 ps for ju_dedffrn_1, 250 ps for ju_dedff_1), 16 edges, D of the first changed halfway between the edges from the fourth edge on, so it differs at every edge; an error is a value of the second Q before an edge that is not the first Q's before the edge before.
Extracted netlists of the corner's signoff runs; ff is the kit's mos_ff at 1.3 V, 125 C with typical resistors and capacitors.

| Cell | Corner | Edges 2 ns apart | Edges 1 ns apart |
|---|---|---|---|
| ju_dedffrn_1 before | fs, 1.08 V, 125 C | 0 of 14 | 6 of 14 |
| ju_dedffrn_1 before | ff, 1.3 V, 125 C | 6 of 14 | 6 of 14 |
| ju_dedffrn_1 after | fs, 1.08 V, 125 C | 0 of 14 | 0 of 14 |
| ju_dedffrn_1 after | ff, 1.3 V, 125 C | 0 of 14 | 0 of 14 |
| ju_dedff_1 | fs, 1.08 V, 125 C | 0 of 14 | 0 of 14 |
| ju_dedff_1 | ff, 1.3 V, 125 C | 6 of 14 | 6 of 14 |

ju_dedffrn_1 after the change also took no new data at ff with 250 and 300 ps CLK ramps at 1 ns; before it, it took new data with a 150 ps ramp too.
In the run before at fs with edges 1 ns apart, the second flop's Q rose at the launch edge and fell back before the next one: the first flop's Q changed inside the second's rising-edge window.

## Reset hold

benches/reset_hold.sp at tt, 1.2 V, 25 C through the functions of tests/test_reset_hold.py, with the clock charge printed too.

| Figure | Before | After |
|---|---|---|
| Current from the D source, clock running (stopped) | 0.300 nA (0.041 nA) | 0.362 nA (0.041 nA) |
| Current into VDD, out of VSS | 4.394 uA, 4.397 uA | 4.753 uA, 4.756 uA |
| CLK charge at a rising edge | 5.95 fC | 5.89 fC |
| Power in reset, idle power | 8.841 uW, 9.087 uW | 9.240 uW, 9.494 uW |

## Liberty at tt

lib/juxtreg_tt_1p20V_25C.lib before and after, CLK slew 18.6 ps, 23.4 fF on Q where a load applies.

| Figure | Before | After |
|---|---|---|
| CLK to Q, rising edge, Q rise and fall | 301.3, 273.4 ps | 313.7, 283.0 ps |
| CLK to Q, falling edge, Q rise and fall | 349.7, 323.9 ps | 367.8, 338.7 ps |
| RESET_B to Q | 252.7 ps | 258.7 ps |
| Setup and hold, rising edge, D rising | 275.5, 222.1 ps | 230.3, 189.0 ps |
| Setup and hold, falling edge, D rising | 218.9, 249.6 ps | 203.8, 220.3 ps |
| Recovery and removal, rising edge | 184.2, -120.1 ps | 141.2, -89.0 ps |
| Recovery and removal, falling edge | 126.2, -111.5 ps | 122.8, -113.9 ps |
| Minimum CLK high and low | 321.8, 422.3 ps | 344.2, 446.9 ps |
| Minimum RESET_B low | 252.7 ps | 258.6 ps |
| CLK, D and RESET_B capacitance | 5.27, 17.00, 6.58 fF | 5.16, 15.93, 6.77 fF |
| Leakage | 494 pW | 505 pW |

`make extract char JOBS=8` took 123 s wall; the Liberty of the other three cells did not change.

## Bench reset_pulse

`signoff sim signoff/juxtreg.toml reset_pulse --corner tt` and `--corner ss` on the Liberty and cell after the change.

| Figure (ps) | tt | ss |
|---|---|---|
| min_pulse_width of RESET_B | 258.56 | 416.19 |
| recovery, rising and falling edge | 141.19, 122.83 | 232.75, 204.14 |
| CLK to Q after the pulse (after a long reset), CLK low | 297.57 (281.75) | 492.83 (464.12) |
| the same, CLK high | 327.04 (321.72) | 529.54 (520.96) |
| capture_errors | 0 | 0 |
