# Liberty readers

OpenSTA 3.1.0, Yosys 0.69+post (git sha1 v0.69) and OpenROAD 26Q2 reading lib/juxtreg_tt_1p20V_25C.lib and lib/juxtreg_ss_1p08V_125C.lib as committed in 1e34077, run from scratch scripts outside the repository and not through make.

The OpenSTA netlist is two ju_dedff_1 in series (first, second) and one ju_rstsync2_1 (sync), all on one clock port.
Its constraints are a 2 ns clock and 0.4 ns input and output delays on every other port, with an ideal clock and no wire load.

```
ju_dedff_1 first (.CLK(clk), .D(d), .Q(mid));
ju_dedff_1 second (.CLK(clk), .D(mid), .Q(q));
ju_rstsync2_1 sync (.CLK(clk), .RESET_B(rst_n), .Q(rq));
```

## Results

| Tool and command | Result | ju_dedff_1 statetable | ju_rstsync2_1 ff groups | CLK pulse widths | Recovery and removal on RESET_B |
|---|---|---|---|---|---|
| OpenSTA `read_liberty` | reads, no message from either file | timed at both edges, with setup and hold against both edges | Q is IQ2, with a clear arc from RESET_B | high and low widths checked on every CLK pin | both checked against the rising edge |
| Yosys `read_liberty -lib` (signoff) | reads | blackbox (CLK, D, Q) | blackbox (CLK, RESET_B, Q) | not read | not read |
| Yosys `read_liberty` | stops | stops the read | four DFFs with asynchronous clear when read alone | not read | not read |
| Yosys `read_liberty -ignore_miss_func` | stops | stops the read | as above | not read | not read |
| flow, `read_liberty -overwrite -setattr liberty_cell -lib` | reads | blackbox | blackbox | not read | not read |
| flow, `read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses` | stops | stops the read | not reached as a whitebox | not read | not read |
| Yosys `dfflibmap -liberty` | reads with warnings, maps nothing of ours | no mapping | no mapping, and `next_state : "1"` not parsed | not read | not read |
| OpenROAD `read_liberty` with the kit's typical Liberty | reads, no message | timed at both edges in the block | timed, including recovery and removal | checked | checked |

Every read_liberty in Yosys that stops gives the same line, for either file.

```
ERROR: Can't resolve wire name IQ in ju_dedff_1.
```

## OpenSTA

`sta -no_init -no_splash -exit pair.tcl` ran `read_liberty`, `read_verilog`, `link_design pair`, `read_sdc`, then `report_checks -path_delay min_max`, the same with `-to second/D -group_path_count 8 -endpoint_path_count 8`, `report_check_types -min_pulse_width -max_count 20`, `report_check_types -recovery -removal -verbose` and `all_registers`.
`report_lib_cell juxtreg_tt_1p20V_25C/ju_dedff_1` lists two arcs "CLK -> Q, Reg Clk to Q", one from `^` and one from `v`, and setup and hold from both edges.

Every launch and capture pairing between first and second is timed at tt.

| Launch, capture | Setup check | Worst setup slack (ns) | Hold check | Worst hold slack (ns) |
|---|---|---|---|---|
| rise, fall (half cycle) | setup_falling | 0.455 | hold_falling | 1.015 |
| fall, rise (half cycle) | setup_rising | 0.368 | hold_rising | 1.129 |
| rise, rise | setup_rising | 1.427 | hold_rising | 0.070 |
| fall, fall | setup_falling | 1.397 | hold_falling | 0.074 |

```
Startpoint: first (rising edge-triggered flip-flop clocked by clk)
Endpoint: second (falling edge-triggered flip-flop clocked by clk)
   0.255    0.255 v first/Q (ju_dedff_1)
            1.000 v second/CLK (ju_dedff_1)
  -0.290    0.710   library setup time
            0.455   slack (MET)
```

The falling-edge tables were confirmed on a copy of the typical file whose setup_falling values were all set to 0.777 and hold_falling to 0.555.
Every falling capture then reported `-0.777 library setup time` and `0.555 library hold time`, and the rising captures kept 0.319 and 0.235 (setup) and 0.184 and 0.158 (hold).

`all_registers -cells` returns `first second sync`, `all_registers -fall_clock clk -cells` returns `first second`, and `all_registers -async_pins` returns `sync/RESET_B`.
This version has only `report_check_types -min_pulse_width`, and `help report_pulse_width_checks` answers `Warning 160: ... no commands match 'report_pulse_width_checks'.`

```
first/CLK (low)                         0.424    1.000    0.576 (MET)
second/CLK (low)                        0.424    1.000    0.576 (MET)
first/CLK (high)                        0.323    1.000    0.677 (MET)
second/CLK (high)                       0.323    1.000    0.677 (MET)
sync/CLK (low)                          0.155    1.000    0.845 (MET)
sync/CLK (high)                         0.087    1.000    0.913 (MET)
```

```
Endpoint: sync (recovery check against rising-edge clock clk)
  -0.102    1.898   library recovery time
Endpoint: sync (removal check against rising-edge clock clk)
  -0.027   -0.027   library removal time
```

The clear arc from RESET_B to Q is timed only after `set sta_preset_clear_arcs_enabled 1`.
Without it, `report_checks -through sync/RESET_B -to rq` gives `No paths found.`

At ss the same netlist reads without a message.
The fall-to-rise half cycle from first to second misses setup by 0.051 ns at 2 ns (CLK to Q falling 0.517 ns, setup 0.534 ns).
The pulse widths at ss are 0.703 ns low and 0.557 ns high for ju_dedff_1, and 0.287 ns and 0.163 ns for ju_rstsync2_1.

## Yosys

Each read was run as `yosys -p "read_liberty OPTIONS FILE"` on both files.
With `-lib` Yosys prints `Imported 2 cell types from liberty file.` and the cells have only their pins.
Read on its own with the flow's whitebox options, ju_rstsync2_1 is built as two $_DFF_PP0_ for IQ1 and IQ2 and two more for IQN1 and IQN2, all cleared by the inverse of RESET_B, with Q connected to IQ2.

A flop with no reset was mapped with `yosys -p "read_verilog plain_d.v; synth -top plain_d; dfflibmap -liberty lib/juxtreg_tt_1p20V_25C.lib; stat"`, and a flop with an asynchronous clear in the same way.
Neither took a cell of ours, and dfflegalize then stopped the run because the library has no flop it can use.

```
ERROR: FF plain_d.$auto$ff.cc:337:slice$74 (type $_DFF_P_) cannot be legalized: D flip-flops are not supported
ERROR: FF plain_r.$auto$ff.cc:337:slice$79 (type $_DFF_PN0_) cannot be legalized: dffs with async set or reset are not supported
```

With the kit's typical Liberty before ours, both flops went to sg13g2_dfrbpq_1 (`cell sg13g2_dfrbpq_1 (noninv, pins=4, area=48.99) is a direct match for cell type $_DFF_PN0_.`).
dfflibmap prints `unrecognised character 1 while parsing Liberty expression 1` eleven times in each of these runs (`Warnings: 1 unique messages, 11 total`), and the next_state "1" of ju_rstsync2_1 is the only such expression in the file.
The warning is gone with `-dont_use ju_rstsync2_1 -dont_use ju_dedff_1`, which the flow passes from DONT_USE_CELLS.

`read_liberty -lib FILE; read_verilog pair.v; hierarchy -check -top pair` passes on either file and counts 2 ju_dedff_1 and 1 ju_rstsync2_1.
block/juxtreg_block.v passes the same check after `-lib` reads of the kit's and our typical files, with 22 ju_dedff_1 and 30 ju_rstsync2_1.

## OpenROAD

```
read_lef $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef
read_lef lef/ju_dedff_1.lef
read_lef lef/ju_rstsync2_1.lef
read_liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty lib/juxtreg_tt_1p20V_25C.lib
read_verilog NETLIST
link_design juxtreg_block
read_sdc block/constraint.sdc
report_checks
report_tns
```

`openroad -no_init -exit` printed four `[INFO ODB-0227]` lines for the LEF files and nothing for either Liberty.
block/juxtreg_block.v itself is RTL, and OpenROAD's structural reader stops on it with `[ERROR STA-0171] block/juxtreg_block.v line 18, syntax error` (path shortened).
The script was therefore run on a netlist that Yosys synthesised from that file after `-lib` reads, and again on a copy of the flow's 1_2_yosys.v.
The table gives the figures of the synthesised netlist.
The flow's netlist gives the same figures except in two places: the half cycle into ju_dedff_1 has a library setup of 0.31 ns and a slack of 1.86 ns, and the hold requirement at dfixed7/D is 0.23 ns, with the same slack of 0.01 ns.

| Figure | Value |
|---|---|
| `report_tns` | `tns max 0.00` |
| Worst setup path | dfixed2, falling edge, to dfixed_x, slack 0.74 ns |
| Half cycle into ju_dedff_1 | a count flop at the rising edge to hold[0].flop at the falling edge, library setup 0.32 ns, slack 1.84 ns |
| Worst hold path | a count flop to dfixed7/D at the rising edge, library hold 0.22 ns, slack 0.01 ns |
| Registers | 60 in all, with the 22 ju_dedff_1 also counted as falling-edge registers |
| Pulse width | `dfixed0/CLK (low) 0.42 2.50 2.08 (MET)` |
| Recovery and removal | group[9].sync to group[10].sync/RESET_B, recovery slack 4.67 ns, removal slack 0.24 ns |

## The flow on the characterised Liberty

The flow's reading steps were repeated by sourcing $FLOW_HOME/scripts/synth_stdcells.tcl under `yosys -c`, with LIB_FILES set to the kit's typical Liberty and ours (paths shortened below).
synth_preamble.tcl reads Liberty only through that file when the HDL frontend is the default one.

```
3. Executing Liberty frontend: $FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
Imported 82 cell types from liberty file.
4. Executing Liberty frontend: lib/juxtreg_tt_1p20V_25C.lib
ERROR: Can't resolve wire name IQ in ju_dedff_1.
```

The run stops with exit status 1, both with the platform's copy of the kit Liberty (revision 0.1.3) and with the kit's own (revision 0.1.4).
The stand-in passes the same script because its Q has no function, so `-ignore_miss_func` drops the cell (`Ignoring cell ju_dedff_1 with missing function on output Q.`) and the blackbox of the first read stays.
A copy of the characterised typical file with only `function : "IQ"` removed from ju_dedff_1 also passes, and OpenSTA gives the pair netlist the same report on it as on the unchanged file.

The later readers of LIB_FILES in synth.tcl pass on the characterised file.
After the `-lib` read alone, `dfflibmap`, `abc` and `stat -liberty` with both files and the ju cells as dont_use synthesise the block, keep 22 ju_dedff_1 and 30 ju_rstsync2_1, report a chip area of 5902.24 um2 and pass `check -assert -mapped`.
The flow can therefore not take the characterised Liberty as it stands, and the only step that stops it is the whitebox read.

## What does not work

The whitebox read in Yosys is a missing feature of the tool.
Its Liberty frontend makes internal state signals only from ff and latch groups and has no statetable support, so the function "IQ" names a signal that was never made.
The model is valid Liberty, and OpenSTA and OpenROAD read it without a message.
`-ignore_miss_func` does not help, because it skips only outputs that have no function at all.

The dfflibmap warning is a shortcoming of the tool.
Its expression parser rejects the constant next_state of ju_rstsync2_1, which read_liberty itself accepts.
It costs nothing, since that cell can never be a mapping target.

OpenSTA leaves clear arcs out because sta_preset_clear_arcs_enabled is 0 by default, which is a setting of the tool and not a fault of either side.
OpenROAD's refusal of block/juxtreg_block.v is its structural Verilog reader at work and has nothing to do with the Liberty.

No reader found a fault in the model.
Two model figures deserve care, though.
With an ideal clock the pulse widths are extrapolated below the first index of 0.0186 ns along two-point tables, so sync/CLK high comes out at 0.087 ns against 0.118 ns in the table.
The hold requirement of ju_dedff_1 at D (0.22 ns to 0.23 ns in the block) is more than twice the stand-in's fixed 0.1 ns, which leaves a 0.01 ns hold slack in the block with an ideal clock.

## Not tried

The whole flow on the characterised Liberty was not run, nor any OpenROAD step past link_design, so placement, clock tree synthesis and timing repair around the dont_touch cells were not seen.
OpenROAD read only the typical file, and with no corners defined.
The equivalence script that the flow writes when EQUIVALENCE_CHECK is set reads `read_liberty -ignore_miss_func`, and would stop in the same way, but it was not run.
The slang and Verific frontends, other Yosys versions and propagated clocks with parasitics were not tried.
