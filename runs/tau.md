# Resolution time constant of ju_sync2rn_1 and sg13g2_dfrbp_1

`python -m juxtreg.tau` on the schematic of ju_sync2rn_1 (cells/ju_sync2rn_1/ju_sync2rn_1.cdl, no layout yet) and on the extracted netlist of the kit's sg13g2_dfrbp_1 (Magic, capacitance only), at tt (mos_tt, 1.2 V, 25 C) and ss (mos_ss, 1.08 V, 125 C), for the code of the commit that adds this report.
The method and the bench's settings are described in doc/library.rst, section Resolution time constant.

## Commands

From the project's root, three at a time, each with one ngspice run at a time (`--jobs 1`, the default):

```
signoff extract signoff/juxtreg.toml sg13g2_dfrbp_1 -j 1 --out build/signoff/extract
.venv/bin/python -m juxtreg.tau ju_sync2rn_1 --netlist cells/ju_sync2rn_1/ju_sync2rn_1.cdl --corner tt --dir DIR
.venv/bin/python -m juxtreg.tau ju_sync2rn_1 --netlist cells/ju_sync2rn_1/ju_sync2rn_1.cdl --corner ss --dir DIR
.venv/bin/python -m juxtreg.tau sg13g2_dfrbp_1 --netlist build/extracted/sg13g2_dfrbp_1.spice --corner tt --dir DIR
.venv/bin/python -m juxtreg.tau sg13g2_dfrbp_1 --netlist build/extracted/sg13g2_dfrbp_1.spice --corner ss --dir DIR
```

With `--corner` the command writes its own header with the kit's cornerMOSlv.lib section, the temperature and vdd of the corner in juxtreg/char/spice.py.
Under signoff the header is signoff's, which loads the other model libraries too.

## Results

Every run bisected the offset in 2 end runs and 19 halvings to a bracket of 0.572 fs, and swept 13 offsets past the balance offset from 5 fs to 50 ps.
The balance offset is D's 50% point ahead of CLK's 50% point.
CPU is the user and system time of the command and its ngspice runs, with other jobs on the machine.

| Cell | Netlist | Corner | tau, ps | tau from v(b1) - v(m1), ps | Balance offset, ps | Fitted offsets past balance | Steady points | CPU, s |
|---|---|---|---|---|---|---|---|---|
| ju_sync2rn_1 | schematic | tt | 48.19 | 50.84 | 48.094273 | 5 fs to 500 fs | 7 | 212 |
| ju_sync2rn_1 | schematic | ss | 91.64 | 95.78 | 71.975231 | 5 fs to 1077 fs | 8 | 215 |
| sg13g2_dfrbp_1 | extracted | tt | 75.07 | | 108.915615 | 5 fs to 1077 fs | 8 | 180 |
| sg13g2_dfrbp_1 | extracted | ss | 139.95 | | 186.124897 | 5 fs to 2321 fs | 9 | 203 |

The second method is within 5.5% of the sweep at tt and 4.5% at ss, both above it.
Its window, 10 mV to 300 mV past the plateau, lasts 171 ps at tt and 322 ps at ss, and the plateau of v(b1) - v(m1) is -14.5 mV at tt and -9.5 mV at ss.
The ratio of the two cells' tau is 0.64 at tt and 0.65 at ss.

Delays of the sweep at tt, CLK 50% to the output's 50% rise (s1 in ju_sync2rn_1, Q with 5 fF in sg13g2_dfrbp_1); the fitted points are marked.

| Offset past balance, fs | ju_sync2rn_1, ps | sg13g2_dfrbp_1, ps |
|---|---|---|
| 5 | 481.880 * | 802.465 * |
| 10.77 | 445.364 * | 742.670 * |
| 23.21 | 407.993 * | 683.800 * |
| 50 | 370.535 * | 625.444 * |
| 107.7 | 333.277 * | 567.620 * |
| 232.1 | 296.621 * | 510.595 * |
| 500 | 260.754 * | 454.421 * |
| 1077 | 226.085 | 399.444 * |
| 2321 | 193.139 | 346.210 |
| 5000 | 162.660 | 296.155 |
| 10772 | 135.750 | 252.109 |
| 23208 | 112.926 | 217.830 |
| 50000 | 94.392 | 190.956 |

The local slope of ju_sync2rn_1 at tt is 47.5 to 48.8 ps up to 500 fs, then falls to 45.1, 42.9 and 39.7 ps, and the 5% band stops the fit at 500 fs.

## Stage-1 loop width, ju_sync2rn_1 at tt

Copies of the schematic outside the repository, with widths edited, run as above; the committed CDL is unchanged.

| Stage-1 master loop | tau, ps | tau from v(b1) - v(m1), ps | Balance offset, ps | Steady points | CPU, s |
|---|---|---|---|---|---|
| as committed, NMOS 0.42 um, PMOS 0.63 um | 48.19 | 50.84 | 48.094 | 7 | 212 |
| MN1B to MN1E at 0.66 um, MP1B to MP1E at 0.90 um | 41.99 | 44.32 | 52.841 | 7 | 249 |
| NAND only (MN1B, MN1C at 0.66 um, MP1B, MP1C at 0.90 um) | 46.59 | 49.32 | 47.064 | 7 | 243 |

Widening the whole loop takes 12.9% off tau, and the NAND alone 3.3%.
The rest of the gain comes with the width of the clocked inverter (MN1D, MN1E, MP1D, MP1E), which was not widened alone.

## Extracted ju_sync2rn_1, as drawn

`signoff sim signoff/juxtreg.toml tau_sync2 --corner tt -j 1` and the same at ss, on the extracted netlist of the drawn cell (stage-1 master loop at 0.66 and 0.90 um), with the benches enabled in signoff/juxtreg.toml:

```
tau_sync2 tt: balance_ps=67.464, bracket_fs=0.5722, tau_ps=48.394, fit_from_fs=5, fit_to_fs=500, fit_points=7, sweep_points=13, a=none, b=none, c=none, tau_diff_ps=17.012, diff_plateau_mv=-235.92, diff_window_ps=46, cpu_s=237.3
tau_sync2 ss: balance_ps=106.4, bracket_fs=0.5722, tau_ps=91.861, fit_from_fs=5, fit_to_fs=1077, fit_points=8, sweep_points=13, a=none, b=none, c=none, tau_diff_ps=31.67, diff_plateau_mv=-225.96, diff_window_ps=87, cpu_s=230.9
```

| Cell | Corner | tau, ps | Ratio to sg13g2_dfrbp_1 |
|---|---|---|---|
| ju_sync2rn_1, extracted | tt | 48.39 | 0.64 (75.07 ps) |
| ju_sync2rn_1, extracted | ss | 91.86 | 0.66 (139.95 ps) |

The wiring of the drawn cell takes back the gain of the wider loop: 48.4 ps at tt against 42.0 ps on the schematic at the same widths.
The second method does not hold on the extracted netlist: it finds a plateau of v(b1) - v(m1) at -236 mV (-14.5 mV on the schematic) and a window of 46 ps, and gives 17.0 ps at tt and 31.7 ps at ss, a third of the sweep's tau.
Why the differential of the extracted pair settles so far from zero was not found; the comparison of the two methods stands on the schematic (tests/test_tau.py), and the printed tau_diff_ps of the extracted cell is not to be used.

The cause was found later in the bench: ngspice writes the time point just after the clock edge twice, the rate of change of the differential is undefined there, and the plateau was read at that point.
With the repeated point dropped, `python -m juxtreg.bench.tau ju_sync2rn_1 --netlist build/extracted/ju_sync2rn_1.spice --corner tt` (and `--corner ss`) printed tau_ps 48.3944 and 91.8605 as before, tau_diff_ps 49.9993 and 94.0906, with plateaus of -13.287 mV and -9.233 mV and windows of 166.9 ps and 317.0 ps.

## signoff

`signoff validate signoff/juxtreg.toml` with both [[bench]] entries uncommented: "The keys, types and limits are valid. No check was run."

`signoff sim signoff/juxtreg.toml tau_dfrbp --corner tt -j 1 --out OUT` with only the tau_dfrbp entry uncommented accepted the kit cell as the bench's cell.
It extracted sg13g2_dfrbp_1 from the kit's layout, ran the command, and printed:

```
tau_dfrbp tt: balance_ps=108.92, bracket_fs=0.5722, tau_ps=75.068, fit_from_fs=5, fit_to_fs=1077, fit_points=8, sweep_points=13, cpu_s=155.8
row tau_dfrbp, measured: 75.0683 ps (no limit) at tt
Not a sign-off. Extracted netlists; runs in OUT/spec
```

OUT stands for the folder given to `--out`, which the last line names in full.
tau and the balance offset are those of the run from the command line (section Results).
The committed configuration runs both benches.

## Not run

- A falling D (1 to 0). The bench uses a rising D only (see doc/library.rst).
- The second method on sg13g2_dfrbp_1, whose loop nets are not probed.
- Corners other than tt and ss.
