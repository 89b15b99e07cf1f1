# Juxtreg

Juxtreg is a small standard-cell library for IHP SG13G2 and a clock-gated dual-edge register bank built from it.
The cells use sg13_lv_nmos and sg13_lv_pmos devices at 1.2 V, sit on the kit's CoreSite and abut sg13g2_stdcell cells in one row.
Every layout is generated from source, checked with the kit's own DRC and LVS decks, and described by a LEF abstract written from the finished GDS.

The library is described in doc/library.rst, and the project's table of design review findings is doc/design_review.rst.
What is not met yet is listed in signoff/pending.

## Requirements

| Tool | Used for |
|---|---|
| IHP SG13G2 process kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`) | rule values, CoreSite, device models, DRC and LVS decks |
| OpenROAD-flow-scripts under `$FLOW_HOME` | the routed test block on the ihp-sg13g2 platform, whose make_tracks.tcl also gives the Metal2 tracks that the pin check counts against |
| Python 3.11 with venv | the generator, LEF writer and tests, in `.venv`; where `python3` is another version, give `make PYTHON=python3.11` |
| GNU make, patch, git | the build and fault planting |
| ngspice 45 with the kit's OSDI models | characterisation and the tests that simulate the cells again |
| Icarus Verilog | the tests of the Verilog models, and signoff's logic check |
| `signoff` | the project's sign-off, and the extraction that `make` runs for the characteriser (`signoff extract`) |

`signoff` is a tool that the project needs and does not contain.
It judges DRC, abutment, LVS, extraction, LEF, originality, models and the specification rows, and its last line is the verdict.
Only a last line of `SIGNOFF PASS` is signed off.

The Python packages are pinned in pyproject.toml (klayout 0.29.12 and lclayout 0.0.18 among them) and installed into `.venv` by `make`.

## Set-up

On a fresh machine that has the kit, the flow, ngspice and `signoff`, two commands set everything up:

```
apt-get update && apt-get install -y --no-install-recommends make patch git iverilog
make venv     # .venv with the pinned Python packages
```

## Use

```
make          # virtual environment, GDS and LEF of every drawn cell, extracted netlists, Liberty at tt and ss, Verilog models
make test     # project tests and checks beside signoff run on every configuration, after the build and the routed block
```

| Target | Does |
|---|---|
| `make gds`, `make lef`, `make extract` | GDS, LEF and extracted netlist of every drawn cell, and the extracted sg13g2_dfrbp_1 for the paper testbench's tests |
| `make char`, `make verilog` | Liberty at tt and ss, and the Verilog models from the committed typical Liberty |
| `make views` | copies the rebuilt LEF and Liberty over lef/ and lib/, and writes verilog/juxtreg.v from the new typical Liberty |
| `make pins` | pin access and clear Metal2 tracks of every drawn cell on the flow's tracks |
| `make block` | the routed test block alone (OpenROAD-flow-scripts, to the final GDS) |
| `make block-pins` | where the block's router reached the pins of the fixed rows, failing unless each cell's fixed instances stand at every phase of the tracks as drawn and mirrored; builds the block first |
| `make block-report` | the block's core utilisation (at least 60%), detailed routing, wirelength and worst slacks, from the flow's metrics |
| `make block-timing` | the worst setup and hold paths launched or captured by a ju cell, in OpenSTA on the routed block |
| `make block-kit` | the same block built of kit flops on the same floorplan, for comparison; not run by `make test` |
| `make test-tech` | the technology file's test alone |
| `make clean` | removes build/ |

signoff compares the committed views with the rebuilt ones, so the copy made by `make views` is committed together with the change that made it.

The characteriser runs one ngspice thread for each of `JOBS` workers, every core by default; `make JOBS=2` keeps it to two cores.
CI runs `.ci/run` on a fresh clone, which installs what is missing, prints signoff/pending, builds the layouts, runs the characterisation beside the routed block (which reads the committed Liberty) and then `make test`, whose project tests run beside `signoff run`.
Each stage prints its wall and CPU time, and the run ends with its total CPU in core-minutes (runs/ci.md).
The project tests run on every core with pytest-xdist, each test file in one worker.

## Layout of the repository

| Path | Contents |
|---|---|
| juxtreg/ | rules (rule values by name), template, draw (layout generator, built of source, geometry, checks, devices and drawing), route (router in GatPoly and Metal1), lef (LEF writer), pins (pin access and clear Metal2 tracks on the flow's tracks), offtrack (where the block's router reached the fixed rows' pins, and the rows' phases), blockreport (the routed block's figures from the flow's metrics) |
| juxtreg/bench/ | the benches that signoff runs as commands: tau (resolution time constant), paper (the testbench of the dual-edge paper), reset_pulse (ju_dedffrn_1 after a RESET_B pulse of the Liberty's least width) and command (their shared options, header, ngspice sessions and reads) |
| juxtreg/char/ | characteriser (ngspice runs, searches, Liberty writer), Liberty reader and comparison, Verilog model writer and flowview (the flow's view of the typical Liberty) |
| tech/ | lclayout technology file |
| cells/CELL/ | schematic (CELL.cdl) and layout source (layout.py) |
| lef/ | committed LEF abstracts, generated |
| lib/ | committed Liberty at tt and ss, generated |
| verilog/ | committed Verilog models, generated from the typical Liberty |
| block/ | routed test block: Verilog, SDC, flow configuration and its Tcl hooks, the kit-flop twin and the path report |
| benches/ | ngspice decks for the specification rows in signoff/juxtreg.toml |
| runs/ | short reports of named runs, which the documents cite |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | library.rst, design_review.rst |
| tests/ | unit tests, cases the project writes (tests/cases), fault patches (tests/faults) and the list of failing cases kept as misses (tests/misses.md) |
