Design review findings
======================

These tables follow the findings of the review of the architecture, of the review of the wiring change, of the review of the third turn's changes, the cases of a second review of the plan, the findings of the review of the fourth turn's changes that are built so far, and faults found in use.
Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Where that test or run does not exist yet, the row says so, and the part stands in signoff/pending.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A word's gated clock passes both edges of one write cycle, so data that moves after the rising edge is stored again at the falling edge.
     - serious
     - ju_wedrv_2 toggles GCLK once for each write, so one write is one edge; GCLK is a generated clock in STA.
     - bank bench with back-to-back writes to one word and to neighbouring words; not written yet (bank not built)
   * - 2
     - X falls through three NMOS in series, so the pull-up was sized against the wrong stack and the wrong corners.
     - serious
     - Fall checked at sf and ss, restore slack at ss and fs at 125 C; sf and fs corners without Liberty.
     - locked rows dedff_capture and dedff_restore of the margins bench, benches/margins.sp, on the extracted ju_dedff_1 at tt, ss, sf and fs, -40 C and 125 C; both are measured and missed (22.4% at sf, 125 C; -93 ps at ss, 125 C) and stand in signoff/pending (runs/dedff-margins.md)
   * - 3
     - A slow CLK edge closes the rising-edge branch before X falls (X stopped at 0.63 V with a 2.5 ns CLK transition).
     - serious
     - CLK gets a max_transition from the margins bench, the CLK slew axis ends there and STA holds the clock drivers to it.
     - dedff_capture and dedff_stored at the deck's tclk of 275 ps, the largest transition on a 200 to 400 ps grid with every stored value right at every corner (runs/dedff-margins.md); CLK of ju_dedff_1 has a max_transition of 0.275 ns in both Liberty files and its slew axis ends there, and signoff liberty and arcs pass on them (runs/char.md)
   * - 4
     - The flow removes or resizes the project's buffers, so the routed block no longer uses ju_clkdrv_4 as drawn.
     - serious
     - set_dont_touch on every ju\_ instance before floorplan, and the ju cells in DONT_USE_CELLS.
     - signoff routed on the block of block/ (every ju\_ instance as drawn, DRC and LVS), runs/block.md; block/dont_touch.tcl freezes the cells and releases them only for clock tree synthesis (block/cts_release.tcl)
   * - 5
     - Characterisation with searches of separate runs takes 2 to 10 times its budget.
     - serious
     - Constraints on the index ends, searches inside one ngspice session or as parallel copies in one deck, all loads of a slew in one run.
     - CI stage times, which .ci/run prints, and the budget table in doc/library.rst: two cells at two corners took 983 s of CPU in the characterisation stage of the CI run of commit 769c5cf, so nine cells would take 74 core-minutes against 60 (89 from the run of runs/char.md); over the budget, and not yet made faster
   * - 6
     - The 8 by 8 bank cannot be simulated again in CI (6.4 s per simulated ns for 64 flops).
     - serious
     - Cost measured first; the 8 by 8 bank gets drawn checks and a write bench, a 2 by 2 bank every check.
     - bank issue and budget table; not built yet
   * - 7
     - The CI budget added up to exactly 60 minutes on 8 cores and left out Monte Carlo.
     - serious
     - Budget in measured core-minutes, under 50 minutes wall on 8 cores, with a row for the 4-sample Monte Carlo.
     - CI stage times, printed by .ci/run for every stage that exists
   * - 8
     - Loading the statistical and mismatch sections in turn redefines the device, ngspice only warns, and every sample is nominal.
     - serious
     - One fixed order, a redefinition warning fails the run, the spread of one device pair is compared with the hand value.
     - unit tests of the Monte Carlo runner; not written yet
   * - 9
     - 500 samples at two corners take 17 to 41 core-hours.
     - serious
     - Power from per-edge energies in one short run, D-to-Q from five points, a corner in one resumable ngspice process.
     - cross-check of per-edge power against the full bench; not written yet
   * - 10
     - An idle bit still toggles CLK1 at every edge, and a WD change wakes every idle flop whose Q differs.
     - minor
     - The claim is corrected, and the bank power bench runs with WD activity.
     - bank power bench; not written yet
   * - 11
     - With RESET_B low and D high the comparator output stays high, X is pulled low at each edge and fights the reset device.
     - minor
     - RESET_B forces Y low in the reset variants.
     - the fix was replaced by that of finding T1 below, since a device holding y low fights D; ju_dedffrn_1's clock branches stay shut in reset, so X is never pulled low: row dedff_reset_hold of the margins bench (Q moves at most 0.002% of VDD in reset with the clock running and D high) and benches/reset_hold.sp
   * - 12
     - Verilog delays taken from a Liberty that is only held within 1% never equal their rebuild.
     - minor
     - The Verilog is generated from the committed Liberty.
     - signoff rebuilt, which holds verilog/juxtreg.v, both Liberty files and the LEF equal to their rebuilds
   * - 13
     - The platform's Metal2 tracks are 0.42 um apart in x, so a pin on x = 0.48 k is on a track in one placement of seven.
     - minor
     - Replaced by W2 below: the block keeps the platform's tracks, so a user's block needs no setting of its own.
     - see W2
   * - 14
     - A two-point slope from the same sweep passes a wrong probe or a wrong clock edge.
     - minor
     - The second method is the slope of ln of the first stage's differential voltage against time near the balance point.
     - unit test of the tau fit and the second method; not written yet

Review of the wiring change
---------------------------

These findings come from the review of the change that keeps Metal2 out of row cells and moves the routed block ahead of the other cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A share of free Metal2 length passes a cell whose vertical jumpers each close the two tracks beside them in six of seven placements, so a quarter of the tracks no longer cross it.
     - serious
     - No Metal2 in a row cell. A cell that still needs a vertical jumper keeps a pending row with its share of tracks clear over the whole height, counting spacing and via pads, worst of 14 placements.
     - tests/test_draw.py (``Cell.m2`` refuses Metal2, a jumper needs a reason and must be vertical); the share is counted by juxtreg/pins.py (``make pins``), with tests; ju_rstsync2_1 holds no Metal2 and keeps 58 of 58 tracks clear (runs/rstsync2-pins.md), so it has no pending row
   * - W2
     - Pin access was tried at x = 0.48 k, which is not the flow's grid, and a block with one instance tries one placement of 14.
     - serious
     - juxtreg/pins.py counts on-track landings on the flow's 0.42 um tracks in all seven phases and both orientations; the routed block holds every row cell at each phase in both orientations.
     - juxtreg/pins.py and its tests, including a case just past each edge of a landing window and a hand count; signoff routed on the block, whose fixed row holds the cell at every phase in both orientations (runs/block.md)
   * - W3
     - The CI rows added up to 52 minutes against a total under 50.
     - serious
     - Layouts 8 minutes and the routed block 6, and the sum of the rows is held under the total as well as each row.
     - CI stage times, printed by .ci/run for every stage that exists; the block stage does not exist yet
   * - W4
     - Small cells were sent to lclayout with Metal2 in both directions, the loosened-spacing fault was to be caught by DRC on an lclayout cell, and CI time was budgeted for lclayout routes that took over 20 minutes.
     - serious
     - The generator draws every cell that lclayout cannot place and route within a fixed router iteration count; ju_clkdrv_4 is the expected lclayout cell, in GatPoly and Metal1; the spacing fault is caught by the tech test.
     - the fault tech_spacing_loosened, caught by ``make test-tech``; drc on ju_clkdrv_4 once it is drawn

Review of the third turn's changes
----------------------------------

These findings come from the review of the change that re-sizes the dual-edge latch, makes the routed block dense and timed, and brings characterisation within its budget.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Holding Y low in reset fights the comparator: with D high in reset the first transmission gate passes D to Y, and a device holding Y low draws current from the D driver for the whole reset.
     - serious
     - RESET_B does not touch Y; it holds the chain's two gated stages as Y low would (clk2 and t pulled high, their pull-down stacks cut).
     - benches/reset_hold.sp, run on the extracted ju_dedffrn_1 at tt by tests/test_reset_hold.py, which fails above 10 nA from the D source with the clock running or above the idle flop's power: 0.362 nA from D (0.041 nA with the clock stopped), 4.753 uA into VDD and 4.756 uA out of VSS, 9.240 uW in reset against 9.494 uW idle (the library manual, section ju_dedffrn_1)
   * - T2
     - The characterisation budget had no bar, and nine cells at two corners need 74 to 90 core-minutes against 60.
     - serious
     - The budget is judged by a projection with each cell not built costed as its nearest built kind, and no further cell is characterised until it is within 60 core-minutes; the fast corner is costed the same way before it is added.
     - the characteriser's CPU time of each cell at each corner, printed after the corner in the CI log, and the projection in the library manual (section Characterisation time): searches that share their guesses within a session took 36 to 38% less CPU in the dual-edge flops, which brought the projection with ju_sync2rn_1 costed as ju_rstsync2_1 to 59.4 core-minutes; with ju_sync2rn_1 built and costed as itself, a run with 8 workers projects 75.3 core-minutes, so the locked row budget:characterisation stands in signoff/pending with that projection, and no further cell is characterised until it is met
   * - T3
     - Idle power judged by the wiring capacitance of the extracted netlist misses the gate charge of a second finger on a clocked device.
     - serious
     - Idle power is measured directly (supply power with D held and the clock running) with the CLK pin capacitance, before and after the re-sizing.
     - benches/idle.sp, run by signoff as the rows dedff_idle_power and dedff_clk_pin with the figures of the cell before the re-sizing as their limits (8.354 uW and 4.963 fF; 8.207 uW and 4.764 fF after); tests/test_idle.py, which checks the deck once against C V\ :sup:`2` f by hand from the Liberty's CLK pin capacitance and the extracted clk1 node, and the Liberty's CLK pin capacitance against the cell before (runs/dedff-margins.md)
   * - T4
     - Fixed rows need not cover seven phases or the x mirror: a cell 49 or 56 sites wide puts all abutted instances at one phase, and the platform's flipped rows keep every pin's x.
     - serious
     - Instances are spaced so that their origins take all seven values of x modulo 3.36 um, the second row holds R180, and ``make block-pins`` fails unless each cell's fourteen cover seven phases in both x orientations.
     - ``make block-pins``, which fails unless each cell's fourteen fixed instances stand at all seven phases as drawn and all seven mirrored in x; tests/test_offtrack.py, with cells of 49 and 56 sites abutted (one phase each way) and spaced by block/fixed_sites.tcl (seven), and a mirrored row one phase short; the block's fixed rows of ju_rstsync2_1 and ju_dedff_1 take seven of seven both ways (runs/block.md)
   * - T5
     - A standing GDS XOR against an older build cannot hold: it needs committed GDS or a build of a named older commit, and the redraw of ju_dedff_1 would make it a permanent miss.
     - serious
     - The XOR of the generator split is a run at the split, recorded in runs/; standing tests cover the refused inputs.
     - runs/generator-split.md (both cells built before and after the split, 0 differing shapes); tests/test_draw.py and tests/test_route.py for the misspelt setting, a column and a track out of range, and a GDS named for another cell
   * - T6
     - CLK max_transition one grid step from a wrong value: 275 ps stores every value right, 300 ps stores one wrong at ss, -40 C.
     - minor
     - max_transition is set so that every stored value is right at every corner at 1.25 times it, and at least 200 ps.
     - the row dedff_stored, which signoff judges at the CLK max_transition of 250 ps and at 312.5 ps, 1.25 times it, at every corner and temperature; benches/margins.sp runs at 250 ps for dedff_capture and dedff_restore; the sweep of 200 to 400 ps in runs/dedff-margins.md

Second review of the plan
-------------------------

These cases were found by reading the plan, with nothing simulated.
Cases 1 and 2 concern ju_dedff_1 and its margins bench, and cases 3 and 5 the characteriser, which are built; case 4 concerns parts not built yet.
Each rule of a part not built is written into the description of its part in doc/library.rst, under "Rules for parts not built yet", and its case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Status
     - Rule
     - Covered by
   * - 1
     - With CLK low and D = Q, a change of D enables both gated stages, and CLK4, which follows CLK3, rises until CLK3 has risen. CLK1 and CLK4 are then both high and D is taken with no clock edge.
     - built in ju_dedff_1
     - The CLK4 stage is enabled only after CLK3 has settled. In ju_dedff_1 t, the input of the clk4 inverter, is pulled down through CLK in series, so it can fall only while CLK is high; with that device's gate tied high, t fell to 0.74 V at ss, -40 C, in a trial.
     - margins bench (benches/margins.sp), which changes D at both steady CLK levels at every corner and counts a wrong stored value in row dedff_stored, and releases ju_dedffrn_1 from reset with CLK low and high: met (runs/dedff-margins.md, runs/dedffrn-margins.md)
   * - 2
     - The skewed-corner rows measure X but never check the stored value, and a keeper with fast PMOS can keep Q at 1 against slow NMOS at sf, -40 C.
     - built in ju_dedff_1
     - The margins bench captures 0 and 1 at both edges with the largest CLK transition at every corner, and a wrong stored value fails it.
     - row dedff_stored of benches/margins.sp: met at 275 ps; it failed at sf and fs, -40 C, in the first sizing on the schematic, and at ss, -40 C, at 300 ps and above (runs/dedff-margins.md)
   * - 3
     - A setup, hold or recovery value found by the stored value alone lets CLK-to-Q grow well past its table delay.
     - built in juxtreg/char
     - At each setup, hold and recovery value, CLK-to-Q also lies within 10% of its table delay.
     - every search of juxtreg/char takes the least value at which CLK-to-Q (and the first stage's output of ju_rstsync2_1) stays within 110% of its delay at the passing end; tests/test_char_sim.py checks a setup of ju_dedff_1 and the recovery of ju_rstsync2_1 against the table delay in separate decks, and signoff arcs checks setup and hold at one point of each table
   * - 4
     - The write-enable drivers' reset is not defined; tied to the raw RESET_B they can clock a word at the same edge that releases its flops, which tears the word.
     - not built yet
     - RESET_B of every ju_wedrv_2 comes from the synchronised reset.
     - bank bench releasing reset with WE and WD held high; not written yet
   * - 5
     - The Liberty has no minimum CLK pulse width, though X must recover between edges, so a 40% duty cycle at 500 MHz loses a 0 at ss, 125 C.
     - built in juxtreg/char
     - Minimum CLK high and low widths are characterised at each Liberty corner with a 1 followed by a 0, and written into Liberty and the Verilog checks.
     - min_pulse_width of CLK in both Liberty files and $width in verilog/juxtreg.v; tests/test_char_sim.py stores a 1 and then a 0 at the table's widths and fails 30% short; signoff arcs does not compare them, since its trial holds D (models.differs)

Review of the fourth turn's changes
-----------------------------------

This review read the plan's CI budget, its Monte Carlo corners and the views beside the kit's own.
The rows below are the findings that the CI, LEF and characterisation work covers; the findings on the latch across the kit's statistics and on the Monte Carlo runner are added with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3
     - The case for a 2-core machine used the 120 min stop of a CI run, not the specification's 60 min, and the library's sign-off stage alone took 1085 s against its 900.
     - serious
     - The 60 min is judged on the project's 8 cores; at most 200 core-min keeps a 2-core run within the 120 min stop, and a 2-core machine misses the 60 min.
     - .ci/run prints each stage's wall and CPU time and the run's total in core-minutes; runs/ci.md gives the stage table of a clean-clone run, and budget:ci stays in signoff/pending with the measured figures until they and the projection fit
   * - R4
     - The core-minute total did not add up for nine cells and the bank, and at three busy cores on average the projection took about 71 min on 8 cores.
     - serious
     - Stages that do not depend on each other run side by side (characterisation beside the routed block, the project tests beside signoff run), pytest runs on every core, and the heaviest stages are cut before cells are added.
     - .ci/run and the Makefile's test target; runs/ci.md, with the cost of each cell and the projection by the plan's method; runs/bench-cost.md and runs/char-cost.md for the cuts
   * - R11
     - The antenna reference was wrong, and nothing checked the antenna figures, which signoff does not judge.
     - minor
     - ANTENNADIFFAREA beside ANTENNAGATEAREA on every input that reaches diffusion, both measured from the GDS by juxtreg/lef.py.
     - tests/test_lef.py, test_input_areas_of_dedff_d, which computes both areas of D of ju_dedff_1 from the layout source's device sizes and drawn lengths and compares them with the GDS; doc/library.rst, LEF abstract

Faults found in use
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A RESET_B pulse of the Liberty's width cleared Q of ju_dedffrn_1 but left qi high, so the next edge lost D.
     - serious
     - rst clears qi and Q follows it; the width trial asks for the next capture.
     - row dedffrn_reset_pulse, bench reset_pulse
   * - U2
     - After a rising-edge capture of ju_dedffrn_1 with D held high, X reached 90% 1.9 ps after the next edge (ss, 125 C).
     - minor
     - MP0 at 0.30 um, MNC2 at 0.66 um.
     - row dedff_restore, the capture at 96 ns
