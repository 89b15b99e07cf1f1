# Paper testbench on ju_dedff_1 and sg13g2_dfrbp_1

`python -m juxtreg.paper` on the extracted netlists of ju_dedff_1 and sg13g2_dfrbp_1 at tt (mos_tt, 1.2 V, 25 C), for the code of the commit that adds this report.
The bench is described in doc/library.rst, section Paper testbench.

## Commands

From the project's root, after `make extract`, which extracts both cells:

```
.venv/bin/python -m juxtreg.paper ju_dedff_1 --netlist build/extracted/ju_dedff_1.spice --corner tt --dir DIR --jobs 3
.venv/bin/python -m juxtreg.paper sg13g2_dfrbp_1 --netlist build/extracted/sg13g2_dfrbp_1.spice --corner tt --dir DIR --jobs 3
signoff sim signoff/juxtreg.toml paper_dedff --corner tt
signoff sim signoff/juxtreg.toml paper_dfrbp --corner tt
```

The activity sweep ran each cell with `--no-delay` and `--held 0`, `--held 1`, `--activity 25` and `--activity 50`, four runs at a time.
`signoff sim` printed the same figures as the commands above, to the last digit, and judged paper_dedff_dq met (572.363 ps, at most 1000).
It did not judge paper_dfrbp_dq, because the bench holds only kit cells (signoff/pending).

## Results at 10% activity

The paper's figures are those of its DIFF-CGS flop in its own process (Table 1), given for scale and not as a target.
Setup is the one at which the worst least D-to-Q was found, CLK 50% less D 50% at the pins.
Hold time is not measured by this bench.

| Row of Table 1 | ju_dedff_1 | sg13g2_dfrbp_1 | DIFF-CGS, the paper |
|---|---|---|---|
| Transistors | 37 (43 devices with the A and B fingers apart) | 34 | 31 |
| Layout area, um2 | 92.53 | 52.62 | 37.86 |
| Setup time, ps | 270.9 | 149.9 | 78.67 |
| Least D-to-Q, ps | 572.4 | 396.9 | 292.12 |
| CLK driving power, uW | 3.758 | 5.152 | 1.433 |
| Data driving power, uW | 1.277 | 0.160 | 0.425 |
| Latching power, uW | 12.631 | 25.311 | 5.211 |
| Total power, uW | 17.666 | 30.624 | 7.069 |
| PDP, fJ | 10.11 | 12.16 | 2.065 |

ju_dedff_1 uses 0.577 times the power of sg13g2_dfrbp_1 (the goal kit_power_ratio) and has 0.83 times its PDP.
Every captured value matched the stream in both runs, and Q rose 10 times in each window.

| Case | ju_dedff_1, least D-to-Q | at a setup of | sg13g2_dfrbp_1, least D-to-Q | at a setup of |
|---|---|---|---|---|
| D rises, CLK rises | 547.9 ps | 239.9 ps | 396.9 ps | 149.9 ps |
| D falls, CLK rises | 563.4 ps | 283.4 ps | 372.9 ps | 149.6 ps |
| D rises, CLK falls | 560.4 ps | 229.9 ps | | |
| D falls, CLK falls | 572.4 ps | 270.9 ps | | |

Each case took 25 runs.
The commands took 239 s of CPU for ju_dedff_1 and 169 s for sg13g2_dfrbp_1, of which the 10% power run took about 50 s and 76 s.

## Activity sweep

Power in uW over the same 200 slots, with D held or with 25% and 50% of the slots changing it (seed 19).

| Activity | ju_dedff_1 | of it CLK, data, latching | sg13g2_dfrbp_1 | of it CLK, data, latching |
|---|---|---|---|---|
| 0%, D held at 0 | 8.541 | 3.730, 0.000, 4.811 | 27.219 | 5.153, 0.000, 22.066 |
| 0%, D held at 1 | 8.521 | 3.732, 0.000, 4.789 | 27.289 | 5.151, 0.001, 22.137 |
| 10% | 17.666 | 3.758, 1.277, 12.631 | 30.624 | 5.152, 0.160, 25.311 |
| 25% | 30.541 | 3.828, 3.191, 23.521 | 35.650 | 5.153, 0.400, 30.097 |
| 50% | 52.708 | 3.920, 6.380, 42.408 | 44.046 | 5.153, 0.800, 38.093 |

The two flops draw equal power at 34.3% activity, by linear interpolation between 25% and 50%, with the mean of the two held cases at 0% (`juxtreg.paper.equal_activity`).
The paper finds its DIFF-CGS ahead of its rival dual-edge flops below 37.5%, a comparison with other flops than the kit's.
With D held, ju_dedff_1's own supply draws 4.81 uW and 4.79 uW, beside the 4.78 uW of the idle-power deck, which drives CLK from an ideal source (doc/library.rst, Idle power).

## Cross-checks

| Check | ju_dedff_1 | sg13g2_dfrbp_1 | Test at one point |
|---|---|---|---|
| Load term, 20 fF times VDD squared for each rising Q | 1.440 uW | 1.440 uW | |
| VDD times the positive charge into the load capacitor | 1.512 uW (+5.0%) | 1.494 uW (+3.7%) | ratio from 1.0 to 1.1, ju_dedff_1 on 20 slots at 50% |
| CLK driving power | 3.758 uW | 5.152 uW | |
| C V^2 f from the Liberty's CLK capacitance | 3.234 uW (4.491 fF, 500 MHz) | 4.027 uW (2.796 fF, 1 GHz) | ratio from 1.0 to 1.3, ju_dedff_1 on 20 slots at 50% |
| Least D-to-Q, D falling at the falling CLK edge, search | 572.363 ps at 273.10 ps at the source | | |
| Least of 11 runs 1 ps apart around it | 572.363 ps at 273.10 ps, 574.583 ps at -5 ps, 573.767 ps at +5 ps | | within 0.5 ps, and not at either end |

Q swings from -20 mV to 1.218 V in the ju_dedff_1 run and from -16 mV to 1.220 V in the sg13g2_dfrbp_1 run, about 3% past the rails, which accounts for most of the integrated charge's excess over the count.
The bench's CLK power lies above C V^2 f because the Liberty's capacitance is the net charge of a quiet edge over a whole slot.
In a trial run of the deck with a 0 V source between the CLK buffer and ju_dedff_1 (not committed), with D held, the positive charge into CLK at a rising edge was 5.29 fF times VDD, against the Liberty's 4.44 fF rise capacitance, and the buffer's differential power was within 2% of that charge's power.
The test of the dense sweep runs the same search and sweep as the last two rows, on a fresh folder.
