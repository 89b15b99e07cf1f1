Juxtreg cell library
====================

Juxtreg cells are drawn for IHP SG13G2 with sg13_lv_nmos and sg13_lv_pmos devices at 1.2 V.
They sit on the kit's CoreSite, share its rails and wells, and can be placed in one row with sg13g2_stdcell cells in either flip.
Every layout is generated from a source file in cells/CELL, and its LEF abstract is written from the finished GDS by juxtreg/lef.py.
Every rule value is read by name from the kit's DRC rule table through juxtreg/rules.py and is never typed into the project.
The rule names are those of the SG13G2 Layout Rules.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Ports
     - Layout
     - Area
     - Pin access (placements of 14)
     - Clear Metal2 tracks
   * - ju_rstsync2_1
     - Reset synchroniser, asynchronous assert and synchronous release
     - CLK RESET_B Q VDD VSS
     - project generator (see `Layout route of ju_rstsync2_1`_)
     - 90.72 um2 (24.00 by 3.78 um)
     - CLK 14, RESET_B 14, Q 14
     - 58 of 58 (100%)
   * - ju_dedff_1
     - Dual-edge flip-flop, Q takes D at both clock edges
     - CLK D Q VDD VSS
     - project generator (see `Layout route of ju_dedff_1`_)
     - 92.53 um2 (24.48 by 3.78 um)
     - CLK 14, D 14, Q 14
     - 59 of 59 (100%)
   * - ju_dedffrn_1
     - Dual-edge flip-flop with active-low asynchronous reset to Q = 0
     - CLK D RESET_B Q VDD VSS
     - project generator (see `Layout route of ju_dedffrn_1`_)
     - 110.68 um2 (29.28 by 3.78 um)
     - CLK 14, D 14, RESET_B 14, Q 14
     - 70 of 70 (100%)
   * - ju_sync2rn_1
     - Two-stage synchroniser, rising edge, active-low asynchronous reset to Q = 0
     - CLK D RESET_B Q VDD VSS
     - project generator (see `ju_sync2rn_1`_)
     - 92.53 um2 (24.48 by 3.78 um)
     - CLK 14, D 14, RESET_B 14, Q 14
     - 59 of 59 (100%)

Areas are the ``CELL.area_um2`` figures of signoff, recorded in runs/rstsync2-signoff.md, runs/dedff-signoff.md, runs/dedffrn-reset-pulse.md and runs/sync2rn-signoff.md.
Pin access and clear tracks are counted by juxtreg/pins.py (see `Pin access`_), and the figures are recorded in runs/rstsync2-pins.md, runs/dedff-signoff.md, runs/dedffrn-reset-pulse.md and runs/sync2rn-signoff.md.
A row cell is wired in GatPoly and Metal1 alone and holds no Metal2, so every track of the router's Metal2 crosses it.
The other cells of the plan are not built yet, and signoff/pending lists them.

Cell template
-------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Origin
   * - Height
     - 3.78 um
     - CoreSite of the kit's LEF, read by juxtreg/template.py
   * - Width
     - a multiple of 0.48 um
     - CoreSite
   * - Rails
     - Metal1, 0.44 um wide, centred on the bottom (VSS) and top (VDD) edge
     - the kit's cells, so that rails merge with a kit neighbour's
   * - Ties
     - Activ under each rail along the whole cell, Cnt.a + 2 Cnt.c high, one Cont a site at x = 0.24 + 0.48 k;
       the substrate tie is in pSD, the NWell tie in N+
     - the kit's cells, so no tap cell is needed
   * - pSD of the substrate tie
     - pSD.c1 past the tie on every side, also past the cell's sides
     - pSD.c1
   * - NWell
     - from y = 1.75 um to NW.e above the NWell tie, and NW.e past the left and right edges
     - bottom as 68 of the kit's 84 cells, overhang NW.e
   * - pSD of the PMOS row
     - from y = 1.76 um to the NWell tie less pSD.d1, ending on the cell's sides
     - bottom as the kit's cells, top pSD.d1
   * - Poly lanes
     - GatPoly, Gat.a wide, Gat.d from each tie's Activ: y = 0.22 to 0.35 um under the NMOS row and 3.43 to 3.56 um over the PMOS row
     - Gat.a, Gat.d
   * - NMOS row
     - gates from Gat.b and Gat.c above the lower lane (y = 0.71 um) upward
     - Gat.b, Gat.c; pSD.j holds
   * - PMOS row
     - gates up to Gat.b and Gat.c below the upper lane (y = 3.07 um)
     - Gat.b, Gat.c; pSD.i holds
   * - Contacted diffusion
     - reaches past the gates toward the rail, down to y = 0.42 um (NMOS) and up to 3.36 um (PMOS), with its contacts
       at that end and Metal1 endcaps along the row
     - Gat.d from the lanes, pSD.d and pSD.c
   * - Inner shapes
     - GatPoly, Metal1 and Metal2 keep half of Gat.b, M1.b and M2.b from the left and right sides, and Activ keeps
       the larger of half Act.b and pSD.c
     - so that any two such cells abut and a PMOS diffusion at a row end keeps its pSD enclosure; the generator
       refuses a layout that breaks it
   * - Pins
     - Metal1 with Metal1.pin shapes and Metal1.text labels
     - the kit's cells
   * - Pin access
     - a Via1 from a vertical Metal2 track of the flow, see `Pin access`_
     - the flow's make_tracks.tcl; counted by ``make pins`` (juxtreg/pins.py)
   * - Boundary
     - prBoundary (189/4) on the outline
     - the kit's cells

The template is drawn by ``juxtreg.template.finish`` for every cell, whatever drew its devices.
Abutment with kit cells on both sides and in every flip is judged by signoff's abutment check.

Layout generator
----------------

``python -m juxtreg.draw`` builds a cell from one line of columns that the NMOS and PMOS rows share.
Diffusion columns and gate columns alternate, and each token names the NMOS and the PMOS net (``VSS/VDD``, ``A/A``).
In a diffusion token ``.`` is a diffusion with no contact, and in either token ``x`` leaves that row empty.
A gate column with ``x`` in one row ends that row's diffusion, and ``|`` breaks both rows.
``Cell.islands`` takes the columns as a list of islands, each a list of tokens in which a gate may carry its NMOS and PMOS widths as ``(token, nmos, pmos)``, and breaks both rows between islands; ju_dedff_1 and ju_dedffrn_1 are written that way.
The devices are read from the columns, so the layout source describes its transistors apart from the schematic and LVS compares the two.
The wiring is then found by the router of juxtreg/route.py, or given in the source as gate contacts, poly wires and contacts, Metal1 paths and pins in column and track coordinates.
A row cell is wired in GatPoly and Metal1 alone: ``Cell.m2`` refuses any Metal2, and only ``Cell.jumper``, a vertical Metal2 jumper on one column that names its reason, may draw one.

.. list-table::
   :header-rows: 1

   * - Dimension
     - Value
     - Derivation
   * - Column pitch
     - 0.395 um
     - the larger of two Via1 landings (V1.a + 2 V1.c) with M1.b between them, and a gate contact (Cnt.a + 2 Cnt.d) moved onto a
       diffusion column with Gat.b to the next gate line
   * - Break pitch
     - 0.51 um
     - Cnt.a + 2 Cnt.c + Act.b
   * - Track n
     - 0.57 um
     - NMOS contacts at the rail side of the diffusion
   * - Tracks t1 to t6
     - 0.91 to 2.61 um in steps of 0.34 um
     - t1 clears an NMOS contact landing by M1.b; steps of M1.a + M1.b, as many as keep M1.b from a PMOS contact landing
   * - Track p
     - 3.21 um
     - PMOS contacts at the rail side of the diffusion
   * - Contacts on poly
     - t3 and t4 beside devices of 0.42 and 0.63 um, more beside narrower ones or an empty row
     - Cnt.e from the Activ of the column, and Gat.d from it for the pad on a diffusion column

A Metal1 or Metal2 piece under its minimum area (M1.d, M2.d) is lengthened along its long side where it keeps its spacing, and the generator stops with the piece's place otherwise.
A GatPoly notch under Gat.b between a contact pad and a wire of its own net is filled, and so is a Metal1 notch under M1.b between a pin and a wire, a poly contact landing or a diffusion contact of its own net.
A device that does not fit its row is refused: an NMOS wider than 0.73 um comes closer than NW.d to the NWell, and a PMOS wider than 1.01 um is enclosed by less than NW.c.
A cell may set ``contact_limit``, the most contacts on one diffusion; ju_dedff_1 sets one, so that the Metal1 over its 0.66 um devices stays free for the router.
A layout source can set no other attribute of its cell, so a misspelt setting fails where it is made, and a column or track that the cell does not have is refused with its number.
The command writes a cell only into a GDS named for it.

The generator's ``Cell`` class is put together from one module for each concern:

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - juxtreg/source.py
     - the calls of a layout source: ``row``, ``gate``, ``pad``, ``bridge``, ``contact``, ``crossunder``, ``poly``, ``m1``, ``m2``, ``jumper``, ``pin`` and ``pin_run``, and the settings of a cell
   * - juxtreg/geometry.py
     - the dimensions derived from the rules, and the positions of columns, tracks, diffusions and their contacts
   * - juxtreg/checks.py
     - the generator's rule checks: device widths, gate and poly contacts, poly against the diffusion, minimum areas and the sides
   * - juxtreg/devices.py
     - the transistors that the columns describe
   * - juxtreg/drawing.py
     - the shapes of diffusion, gates, poly, wires and pins, then the template
   * - juxtreg/draw.py
     - the ``Cell`` class and the command

Router
------

juxtreg/route.py wires a cell on a grid of its columns and tracks with two layers, Metal1 and GatPoly.
Metal1 runs on the channel tracks and along each row at the level of its contacts, between the contacts of other nets.
GatPoly runs on the channel tracks where it keeps Gat.d from the diffusion and Gat.b from the gate ends of other nets, on every gate line, and in the two lanes, which pass under and over every gate.
A gate owns the poly beside its row, so its net leaves the gate in poly, and an NMOS gate reaches the lower lane and a PMOS gate the upper one without a contact.
A contact joins the layers where Cnt.e holds, and claims the poly on the tracks above and below it and the room beside it that keeps Gat.b to another pad.
Each node holds one net, so a route on the grid keeps M1.b and Gat.b by construction, and the kit's DRC judges the result.

Nets are routed by negotiated congestion: every pass routes each net again, in an order that turns by one net a pass, with nodes that several nets want made dearer.
From the pass that shared the fewest nodes, each net that still shares is routed again, alone or with one other, around everything of the other nets.
The pass count is a fixed number (160 for ju_rstsync2_1, 250 for ju_dedff_1), and a cell that does not route in it stops the build with the names of the nets that still share.
The first pass takes the nets in name order, or, where the layout source gives a seed, in that order shuffled by Python's ``random.Random(seed)``; the same seed gives the same wires on every machine.
A pin runs along a track over three columns, as wide as a Via1 landing, and the track on one side is kept free of other nets.
It is either held before routing (``pins``), so the router keeps its nodes for the net, or laid after routing (``late_pins``) on nodes that the route left free, where it must touch the net's own Metal1 on its track; a late pin that overlaps another net or misses its own stops the build with the column or the track.
A gate on a supply, such as the pull-up of ju_dedff_1 held on with its gates on VSS, is wired to a tie of that supply.
Poly steps between a track and a lane only on a gate column or on a column with no diffusion in that row, and two nodes of a net are drawn joined only where such a step is open, so no wire crosses a diffusion.

Layout route of ju_rstsync2_1
-----------------------------

ju_rstsync2_1 is drawn by the project's generator, because lclayout 0.0.18 with the project's technology file could not place it.
The whole cell was still being placed after 20 minutes on one thread, and one of its two flops placed in a second but did not route in 20 minutes
(see `lclayout`_).
The column order is given in the layout source, not searched for, and the router wires it; the search that led to it is recorded in runs/m1-wiring-trial.md.

ju_rstsync2_1
-------------

The cell holds two rising-edge flip-flops with an active-low asynchronous reset.
The first stage's D is tied to VDD inside the cell, so Q rises at the second rising edge of CLK after RESET_B is released, and falls as soon as RESET_B is asserted.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, rising edge
   * - RESET_B
     - input
     - asynchronous reset, active low; Q = 0 while low
   * - Q
     - output
     - synchronised reset release, high two rising edges after RESET_B rises
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Each stage is a transmission-gate master and slave.
The master holds its node with a NAND of the node and RESET_B, so a low RESET_B forces the master output b high, and a clocked inverter closes its loop while CLK is high.
The slave follows b through a transmission gate while CLK is high, and holds through a clocked NAND of its inverted node and RESET_B while CLK is low, so it is forced whatever the clock does.
CLK itself is the true clock phase of every switch, and each stage has its own inverter for the other phase (cn1, cn2), so no clock net runs from one stage into the other.
The master switch of stage 1 passes VDD, so it is its PMOS alone.
An output inverter of 0.74 and 1.12 um, drawn as two fingers of 0.37 and 0.56 um, drives Q, as sg13g2_dfrbp_1 drives its Q.
A change of D reaches the slave of stage 2 only through its master, whose NMOS switch closes one inverter delay after CLK rises; D comes from stage 1, which needs a switch and an inverter delay after the same edge, so the first-edge row of the bench holds that race at every corner.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Count
   * - NMOS of the clock inverters and both stages
     - 0.42 / 0.13
     - 21
   * - PMOS of the clock inverters and both stages
     - 0.63 / 0.13
     - 22
   * - Output inverter, NMOS and PMOS
     - 0.74 and 1.12 / 0.13
     - 2

Each stage's columns run from its clock inverter through its master (the switch and the clocked feedback as pairs of split gate columns, then the NAND) and its slave (the switch, the clocked NAND and the inverter to s), and the output inverter closes the row.
The router wires all of it; in the committed layout RESET_B reaches its PMOS gates along the upper lane and CLK its NMOS gates along the lower one.
The cell holds no Metal2, so every track of the router's Metal2 crosses it, and each pin is a 0.95 um run on track t3 with t4 free above it.

Two sg13g2_dfrbpq_1 of the kit, the nearest pair of kit cells, take 97.98 um2 against the cell's 90.72 um2.
The earlier drawing with Metal2 trunks took 85.28 um2.

The function bench benches/rstsync2.sp runs at tt, ss, sf and fs, each at -40 C and 125 C, on the extracted netlist with a 5 fF load and a 500 MHz clock.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Q while RESET_B is held low, clock running
     - at most 10% of VDD
     - 0.001%
     - sf, 125 C
   * - Q after the first rising edge that follows the release
     - at most 10% of VDD
     - 0.001%
     - sf, 125 C
   * - Q after the second rising edge that follows the release
     - at least 90% of VDD
     - 99.999%
     - fs, 125 C
   * - Q half a phase after RESET_B falls while CLK is high
     - at most 10% of VDD
     - 0.04%
     - ss, 125 C
   * - RESET_B falling to Q falling, slower of CLK low and high
     - none
     - 329 ps
     - ss, -40 C

The figures come from the signoff run in runs/rstsync2-signoff.md.

The pin counts and the clear-track share of the cell are given in the cell table above.

ju_sync2rn_1
------------

A two-stage synchroniser for status inputs that cross into the bank's clock: two rising-edge master-slave flip-flops with an active-low asynchronous reset to Q = 0.
Q takes D at the second rising edge of CLK after D was sampled.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, rising edge
   * - D
     - input
     - data, asynchronous to CLK
   * - RESET_B
     - input
     - asynchronous reset, active low; both stages and Q are 0 while it is low
   * - Q
     - output
     - D as it was two rising edges of CLK before
   * - VDD, VSS
     - supply
     - 1.2 V and ground

The circuit is that of ju_rstsync2_1 with D in place of the tie to VDD: the master switch of stage 1 is a full transmission gate from D (MN1A on cn1, MP1A on CLK), and stage 2 takes s1, the output of stage 1.
While CLK is high the master loop of stage 1, a NAND of m1 and RESET_B to b1 and a clocked inverter from b1 back to m1, holds what it took; a D that changed near the edge leaves this loop near its balance point, and the loop's gain over its own load sets how fast it leaves it (the resolution time constant).
The schematic is cells/ju_sync2rn_1/ju_sync2rn_1.cdl.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Reason
   * - MN1B, MN1C, MN1D, MN1E (stage-1 master loop)
     - 0.66 / 0.13
     - the regenerating pair of stage 1: tau of the schematic at tt fell from 48.2 ps with every loop device at the template's widths to 42.0 ps with all eight widened, and to 46.6 ps with only the NAND widened (runs/tau.md)
   * - MP1B, MP1C, MP1D, MP1E
     - 0.90 / 0.13
     - as above; 0.90 um leaves the router a channel track over the PMOS with one contact
   * - Every other device of both stages and the clock inverters
     - 0.42 / 0.13 NMOS, 0.63 / 0.13 PMOS
     - the loads on m1 and b1 (the switches and the slave) stay at the template's widths, so the widened loop drives little besides itself
   * - Output inverter
     - 0.74 and 1.12 / 0.13, two fingers each
     - as ju_rstsync2_1

cells/ju_sync2rn_1/layout.py lists the columns as ju_rstsync2_1's with the stage-1 switch on D and an empty column between the stages, where s1 and cn2 pass each other, and sets one contact on each diffusion so that the channel over the wide loop devices stays free.
The router wires it in 160 passes from seed 3 with D held on track t1 over columns 3 to 5, RESET_B on t3 over columns 20 to 22 and Q on t3 over columns 54 to 56, and lays CLK after routing on t2 over columns 7 to 9.
The column order was found by a search script outside the repository, as for ju_dedff_1: with both stages at the template's widths and no empty column, no seed of 0 to 23 left room for D.
The cell is 24.48 by 3.78 um (51 sites, 92.53 um2), 12% under the 105.24 um2 of two sg13g2_dfrbp_1.
On the extracted cell tau is 48.4 ps at tt and 91.9 ps at ss, 0.64 and 0.66 times that of sg13g2_dfrbp_1, which a user would chain instead (see `Resolution time constant`_).

At tt, with input slews of 18.6 ps (lib/juxtreg_tt_1p20V_25C.lib):

.. list-table::
   :header-rows: 1

   * - Figure
     - ju_sync2rn_1
     - ju_rstsync2_1
   * - CLK to Q at 23.4 fF, Q rise and fall
     - 215 and 244 ps
     - 216 ps (rise only)
   * - RESET_B to Q at 23.4 fF
     - 259 ps
     -
   * - Setup and hold of D, D rising
     - 109 and -40 ps
     - none
   * - Recovery and removal of RESET_B
     - 79 and -31 ps
     - 109 and -29 ps
   * - Minimum CLK high and low
     - 118 and 185 ps
     - 121 and 186 ps
   * - Minimum RESET_B low
     - 141 ps
     - 139 ps
   * - Capacitance of CLK, D and RESET_B
     - 12.66, 4.98 and 8.04 fF
     - 10.96 fF on CLK, 7.92 fF on RESET_B
   * - Mean leakage
     - 454 pW
     - 442 pW

At ss the minimum RESET_B low width is 219 ps for ju_sync2rn_1 and 214 ps for ju_rstsync2_1, and at a RESET_B slew of 2.5 ns a pulse as short as its own ramps works.
The kit's Liberty gives sg13g2_dfrbp_1 a RESET_B width of 112 ps at tt and 170 ps at ss, and the widths of the two cells are 24% to 29% longer.
How the kit judged its width is not given in its Liberty.
The widths are defined in `Characterisation`_.

Layout route of ju_dedff_1
--------------------------

ju_dedff_1 is drawn by the project's generator, as the issue that plans it asks, because lclayout draws every device alike and would lose the ratio of the weak pull-up.
Its layout source, cells/ju_dedff_1/layout.py, lists the columns in four islands.

.. list-table::
   :header-rows: 1

   * - Island
     - Columns, left to right
   * - 1
     - the keeper's forward inverter and the output inverter in two fingers; the comparator (the D inverter's PMOS, the two transmission gates, the D inverter's NMOS); MP3 on X with the keeper's feedback and MN4; the two fingers of MN3 on either side of X under MP2; the falling-edge branch pair (clk4, clk1, clk1, clk4) and the rising-edge pair (clk3, CLK, CLK, clk3), all on a
   * - 2
     - the CLK inverter to clk1, then the clk2 stage
   * - 3
     - the clk3 inverter, then the t stage
   * - 4
     - the clk4 inverter

The rising-edge pair ends the first island, so CLK runs from its gates to the CLK inverter at the start of the second island and to MNCK in the third, and qi, qb, db and X stay within the first island.
The router wires the cell in 250 passes from seed 1, with one contact on each diffusion, and lays the pins after routing: Q on track t1 over columns 1 to 3, D on t4 over columns 11 to 13 and CLK on t4 over columns 38 to 40, each 0.95 um long with a free track beside it.
Two additions to the router were needed for it: a seed that shuffles the first pass's order, and pins laid after routing.
On these columns, the router as it was (name order, every pin held before routing) leaves X, a, qi and y sharing two nodes after 250 passes, and seed 1 with the pins held leaves db and y sharing one; with the pins laid after routing, seed 1 routes and leaves the three pin places above free (runs of ``python -m juxtreg.draw`` on copies of the layout source with the route call changed).
The island order, the orientation of each island, the seed and the pin places were found by a search script that is not in the repository: it routed candidates of the four islands over a few seeds and listed, for those that routed, the places left free for each pin; a candidate was then drawn and run in the margins bench and the idle-power deck.
The cell holds no Metal2.

ju_dedff_1
----------

The cell is the dual-edge implicit pulse-triggered flip-flop with an embedded clock-gating scheme of the dual-edge paper, section 3, for sg13_lv devices at 1.2 V.
Q takes D at each rising and each falling edge of CLK.
While D equals Q the comparator holds the delayed clock chain, so neither the chain nor the latch moves at a clock edge; CLK and clk1 still toggle.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, both edges
   * - D
     - input
     - data
   * - Q
     - output
     - D as it was at the last edge of CLK
   * - VDD, VSS
     - supply
     - 1.2 V and ground

The schematic is cells/ju_dedff_1/ju_dedff_1.cdl.
The device names MN1 to MN8 and MP0 to MP3 follow the paper's figure; the devices that the paper does not show have names of their own.

- Comparator: y = D xor qi, from two transmission gates that pass D and db and are steered by qi and qb, and an inverter from D to db.
- Delayed clock chain: clk1 is CLK inverted and is never gated. The clk2 stage is clk1 and y in series (MNC2, MN1) under MP0 and MPY, so clk2 rises as soon as y falls. clk3 is clk2 inverted. The t stage is CLK, y and clk2 in series (MNCK, MN2, MNCT) under MP1 and MPCT, and clk4 is t inverted.
- Branches: CLK with clk3 (MN6, MN5) opens for one chain delay after a rising edge, clk1 with clk4 (MN8, MN7) after a falling edge; both meet at a, and each branch is two fingers side by side (A and B).
- Latch: X falls through MN3 (D, two fingers) and an open branch against MP2, two PMOS in series with their gates on VSS, and sets qi through MP3; qi falls through MN4 (db) and an open branch.
- Keeper: an inverter from qi to qb and a weak inverter back to qi, each half two devices in series; the lower NMOS of the pull-down has its gate on X.
- Output: an inverter from qb drives Q, so the latch never sees the load.

It differs from the paper's figure in these places, each found in a run on the cell (runs/dedff-margins.md):

.. list-table::
   :header-rows: 1

   * - Device
     - Why
   * - MPY, y on a PMOS beside MP0
     - The paper's clk2 stage has no pull-up on y, so after a capture at a falling edge clk2 floats low and clk3 stays high until the next rising edge, which then opens the rising-edge branch with D equal to Q. MPY lifts clk2 as soon as y falls.
   * - MNCK, CLK in the t stage
     - The rule of the second review, case 1: with CLK low, a change of D enables the chain while clk2 is still high from the held state, and t began to fall (to 0.74 V at ss, -40 C, in a trial with MNCK's gate tied high). With CLK in series, t can fall only while CLK is high, so a change of D while CLK is low cannot raise clk4, and one while CLK is high raises it while clk1 is low and the falling-edge branch stays shut.
   * - MNFB on X
     - The keeper's pull-down on qi is cut off while X is low, so MP3 does not fight it when a 1 is captured. X is high in every held state, so the keeper stays static.
   * - Output inverter
     - The plan drives Q through an inverter, so the paper's keeper node carries no load.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Reason for the ratio
   * - MN3A, MN3B
     - 0.66 / 0.13, two fingers
     - X falls through MN3 and an open branch against MP2; two fingers halve the stack's resistance, so MP2 can be strong enough to restore X in time and X still falls below 20% at sf, 125 C. 0.66 um is the widest NMOS that leaves the router a channel track over it with one contact (0.73 um is the row's limit, NW.d)
   * - MN5A, MN5B, MN7A, MN7B (clk3, clk4)
     - 0.66 / 0.13, two fingers each
     - clk3 and clk4 move only when D differs from Q, so their gates' width costs no idle power
   * - MN6A, MN6B (CLK)
     - 0.42 / 0.13, two fingers
     - the rising-edge branch has the faster gate, CLK itself, and needs less width than the falling-edge one; at 0.36 um X stayed at 20.2% at sf, 125 C in the trial, and every 0.1 um of it is CLK pin load
   * - MN8A, MN8B (clk1)
     - 0.66 / 0.13, two fingers
     - clk1 rises a stage later and more slowly than CLK, so the falling-edge window limits X: at 0.50 um X stayed at 22.4% at sf, 125 C in the drawn candidate, and 18.7% at 0.60 um in the trial
   * - MN4
     - 0.66 / 0.13
     - qi falls through it and a branch against the keeper's pull-up
   * - MP2A, MP2B
     - 0.55 / 0.13, in series
     - weak enough for X to fall below 20% at sf, 125 C, strong enough to restore X before the next edge at ss, 125 C with D still high, when a hangs on X through MN3; 0.50 um gave 15.9% and +97 ps, 0.55 um 17.4% and +147 ps in the trial
   * - MP3
     - 0.90 / 0.13
     - qi rises within the window; 0.90 um leaves the router a channel track over it
   * - MNK, MPK
     - 0.60 / 0.13, 0.90 / 0.13
     - the keeper's forward inverter drives the output inverter and flips before the window closes
   * - MNFA, MNFB, MPFA, MPFB
     - 0.15 / 0.13, in series pairs
     - the keeper's feedback is the weakest the template draws, so MP3 and MN4 overcome it
   * - MNC1, MPC1 (CLK to clk1)
     - 0.26 / 0.13, 0.52 / 0.13
     - MPC1 raises clk1, which opens the falling-edge window: at 0.45 um a 1 was lost at a falling edge with a 312.5 ps CLK transition at ss, -40 C in the trial. MNC1 is weak, so clk1 falls slowly after a rising edge and holds the rising-edge window open; both gates are CLK pin load
   * - MNC2 (clk1 in the clk2 stage)
     - 0.36 / 0.13
     - clk1 load, and a slower fall of clk2 after a falling edge holds the falling-edge window open
   * - MP0
     - 0.15 / 0.13
     - clk2 rises slowly after a rising edge, which holds the rising-edge branch open long enough for X to fall with a slow CLK edge
   * - MPY
     - 0.30 / 0.13
     - lifts clk2 when y falls
   * - MNCK
     - 0.36 / 0.13
     - CLK pin load; t falls through it only once D differs from Q with CLK high, long before the falling edge
   * - MN2, MNCT
     - 0.60 / 0.13
     - three in series with MNCK must pull t low while CLK is still high; at 0.42 um a capture at a falling edge was lost at ss, -40 C in an earlier trial
   * - MNC3
     - 0.30 / 0.13
     - clk3 falls slowly, for the same reason as MP0
   * - Comparator transmission gates
     - 0.42 / 0.13 (NMOS and PMOS)
     - y drives five gates and a long wire, and must rise before a falling edge
   * - Other chain devices and the D inverter
     - 0.42 / 0.13 NMOS, 0.63 / 0.13 PMOS
     - the template's widths
   * - Output inverter
     - 0.74 and 1.12 / 0.13, two fingers each
     - as sg13g2_dfrbp_1 drives its Q, and as ju_rstsync2_1

The trials are runs of the margins bench and the idle-power deck on copies of the extracted netlist of a drawn candidate with device widths changed (runs/dedff-margins.md); the sizes above are the drawn cell's.
The schematic holds 43 devices, the layout 45 (the output inverter in two fingers).
sg13g2_dfrbp_1 takes 52.62 um2 against the cell's 92.53 um2; the second fingers of MN3 and of the four branch devices made the cell four sites wider than the 85.28 um2 of the cell before them.

Margins
~~~~~~~

The margins bench benches/margins.sp runs on the extracted netlist at tt, ss, sf and fs, each at -40 C and 125 C, at the CLK transition of its parameter tclk (20% to 80%).
It captures 0 and 1 at both edges at 500 MHz with D changed halfway between edges, then holds CLK low and high for 4 ns each while D changes, and ends with edges at 95, 96 and 97 ns at which D is 0, 1 and 1, so that a 1 taken at a rising edge stays on D through the next slot; it counts every stored value that is wrong just before the next edge (stored_errors, row dedff_stored).
It prints the highest of the lowest levels of X in the five capture windows of a 1 (x_low_pct, row dedff_capture) and the least time from X reaching 90% of VDD after each of the four captures of a 1 at 500 MHz to the next edge (restore_slack_ps, row dedff_restore): at 4 ns (rising edge, D falls after it), 7 and 9 ns (falling edge) and 96 ns (rising edge, D held high).

The deck runs at 250 ps, the CLK max_transition of the Liberty, and signoff judges dedff_stored at 250 ps and at 312.5 ps, 1.25 times it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at 250 ps
     - Where
     - Before the re-sizing (275 ps)
     - Status
   * - dedff_capture
     - at most 20% of VDD
     - 17.4%
     - sf, 125 C
     - 22.4%, sf, 125 C
     - met
   * - dedff_restore
     - at least 0 ps
     - +92 ps, after the rising-edge capture with D held high
     - ss, 125 C
     - -93 ps, ss, 125 C
     - met
   * - dedff_stored
     - 0
     - 0, and 0 at 312.5 ps
     - every corner
     - 0
     - met

The largest CLK transition of a grid of 200 to 400 ps at which every stored value is right at every corner is 312.5 ps, and the first wrong value is at 350 ps, at ss, -40 C, so the CLK max_transition is 250 ps, 312.5 ps over 1.25.
The figures come from runs/dedff-margins.md, which also gives the trials that set the widths, and the restore figure from runs/dedffrn-restore.md.

Idle power
~~~~~~~~~~

CLK and clk1 switch at every edge whatever D does, so the charge they switch is the cell's idle power.
benches/idle.sp runs the extracted cell at tt, 1.2 V, 25 C with a 500 MHz clock, one flop with D held at 0 and one with D held at 1, and prints each flop's supply power and the charge that a rising CLK takes in.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit, the cell before the re-sizing
     - Value
   * - dedff_idle_power
     - supply power plus the CLK charge times VDD once a period, the larger of D at 0 and D at 1
     - at most 8.354 uW
     - 8.207 uW
   * - dedff_clk_pin
     - CLK charge at a rising edge over VDD
     - at most 4.963 fF
     - 4.764 fF

tests/test_idle.py checks the deck against C V\ :sup:`2` f by hand from the Liberty's CLK pin capacitance and the clk1 node, and that the Liberty's CLK pin capacitance (4.491 fF) is not above the 4.717 fF of the cell before.
Of the idle power, 4.78 uW is the cell's own supply and 3.43 uW the clock driver's charge of the CLK pin; by hand, clk1 (5.4 fF, of it 3.2 fF wiring) takes 3.9 uW of the supply, and the rest is the clk1 inverter's diffusion and crossover current.

ju_dedffrn_1
------------

The flop of the register bank: ju_dedff_1's latch, as re-sized, with an asynchronous active-low reset to Q = 0.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, both edges
   * - D
     - input
     - data
   * - RESET_B
     - input
     - active-low reset: while it is low Q is 0, whatever CLK and D do
   * - Q
     - output
     - D as it was at the last edge of CLK since RESET_B rose, or 0
   * - VDD, VSS
     - supply
     - 1.2 V and ground

The schematic is cells/ju_dedffrn_1/ju_dedffrn_1.cdl, with ju_dedff_1's device names.
RESET_B enters in three places and touches neither y nor D (finding T1 of the review of the third turn):

- Latch: an inverter (MNRI, MPRI) drives rst from RESET_B, and MNRQ pulls qi to VSS while rst is high. The keeper's forward inverter then sets qb high and the output inverter clears Q, so Q falls only once qi has, and the keeper's weak feedback holds qi low after the release.
- clk2 stage: MPR2 pulls clk2 high and MNR2 cuts the stack of y and clk1, as y low would.
- t stage: MPRT pulls t high and MNRT cuts the stack; from VSS the stack is clk2, RESET_B, CLK and y, so the nodes below y are already low when y rises, and MNCK's source floats while RESET_B is low.

In reset qi and Q are 0, so the comparator's first transmission gate passes D to y, but clk2 high holds clk3 low and t high holds clk4 low, so both clock branches stay shut, X stays high and the latch makes no pulse; CLK and clk1 toggle as in an idle flop.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Reason for the ratio
   * - MNK, MPK (keeper inverter)
     - 0.73 / 0.13, 0.90 / 0.13
     - the comparator's gates and the output inverter hang on qb, which must fall after a capture of 1 before the window closes; 0.73 um is the widest NMOS of the row (NW.d), and MPK is as in ju_dedff_1
   * - MNRQ
     - 0.66 / 0.13
     - clears qi within the pulse, against the keeper's weak pull-up and, if a window is open, MP3; on the schematic at tt 0.42 um gave a RESET_B to Q delay of 143 ps against 128 ps, and a capture after the release needed a pulse of about 80 ps against 60 ps (runs/dedffrn-reset-pulse.md)
   * - MNRI, MPRI (RESET_B inverter)
     - 0.42 / 0.13, 0.63 / 0.13
     - the row's default widths; they drive MNRQ's gate over the rst wire from the second island to the first
   * - MN2, MNCK, MNRT, MNCT (t stack of four)
     - 0.66 / 0.13 each
     - t must fall through four in series after y rises and before CLK falls; with MNCK at 0.50 um a falling-edge capture was lost at ss, -40 C at 275 ps in the trial, and at 0.60 and 0.66 um every value was right to 275 ps. MNCK adds 0.30 um of CLK gate to ju_dedff_1's
   * - MNR2 (clk2 stack)
     - 0.66 / 0.13
     - in series with MN1 and MNC2, so clk2 falls as fast as in ju_dedff_1 after a rising edge
   * - MPR2, MPRT
     - 0.30 / 0.13
     - they only hold clk2 and t high in reset, and are RESET_B's gate load
   * - MNC4 (clk4 inverter)
     - 0.66 / 0.13
     - clk4 falls through it when t rises and closes the falling-edge window; the wiring of this layout loads X, a and qi more than ju_dedff_1's, and with 0.42 um, as in ju_dedff_1, X reached 90% of VDD 2 ps after the next edge at ss, 125 C (runs/dedffrn-reset-pulse.md)
   * - MP0, MNC2 (clk2 stage)
     - 0.30 / 0.13, 0.66 / 0.13
     - MP0 raises clk2 as clk1 falls after a rising edge, and clk3 then closes the rising-edge window; at 0.15 um, as in ju_dedff_1, X reached 90% of VDD 1.9 ps after the next edge at ss, 125 C after a rising-edge capture with D held high. MNC2 lowers clk2 after a falling edge against MP0's larger drain, so that the falling-edge window still closes in time; with MP0 alone at 0.30 um that capture left 15 ps in the trial (runs/dedffrn-restore.md)
   * - Every other device
     - as ju_dedff_1, but MN2 and MNCT at 0.66 um (0.60 um in ju_dedff_1)
     - see `ju_dedff_1`_

The trials are runs of the margins bench on copies of the extracted netlist of a drawn candidate with device widths changed (runs/dedffrn-margins.md); the sizes above are the drawn cell's.
The schematic holds 50 devices, the layout 52 (the output inverter in two fingers).

Layout route of ju_dedffrn_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

cells/ju_dedffrn_1/layout.py lists the columns in seven islands.

.. list-table::
   :header-rows: 1

   * - Island
     - Columns, left to right
   * - 1
     - the keeper inverter; the output inverter in two fingers; the comparator; MNRQ under MP3, then the keeper's feedback
   * - 2
     - MN4 on a diffusion of its own; MN3 under MP2; the falling-edge and the rising-edge branch pairs
   * - 3
     - the RESET_B inverter to rst and the CLK inverter to clk1, sharing VSS and VDD
   * - 4
     - the clk2 stage (clk1, RESET_B and y in series from VSS)
   * - 5
     - an empty column for the router, where clk3 passes the clk2 stage
   * - 6
     - the clk3 inverter, then the t stage
   * - 7
     - the clk4 inverter

RESET_B stays with the clock chain in islands 3 to 6, and only rst runs to the latch.
The router wires it in 250 passes from seed 23 with one contact on each diffusion; CLK is held on track t2 over columns 37 to 39 and RESET_B on t5 over columns 51 to 53, and Q (t1, columns 2 to 4) and D (t6, columns 11 to 13) are laid after routing.
The cell is 29.28 by 3.78 um (61 sites, 110.68 um2): 19.6% over ju_dedff_1's 92.53 um2 against the aim of 10%, and 2.10 times sg13g2_dfrbp_1's 52.62 um2.
Of seeds 1 to 100 of these columns with MP0 at 0.30 um and MNC2 at 0.66 um, seed 23 alone routed (runs/dedffrn-restore.md).
The column order and the seed were found by a search script outside the repository, as for ju_dedff_1.

Margins and reset
~~~~~~~~~~~~~~~~~

benches/margins.sp runs ju_dedffrn_1 beside ju_dedff_1 on a clock of its own whose edges are 0.8 times tclk, so 200 ps, the CLK max_transition of its Liberty, where ju_dedff_1 has 250 ps, and 250 ps in the run at 1.25 times it.
After the captures of ju_dedff_1's sequence it holds RESET_B low for 15 ns with the clock running at 500 MHz and D high, and prints the largest excursion of Q in that time (reset_q_excursion_pct, row dedff_reset_hold); it then releases RESET_B with CLK low, and asserts it for 1 ns and releases it with CLK high, low and high again, and counts a wrong value before each of the two edges after each release.
The edges at 95, 96 and 97 ns then take 0, 1 and 1 as in ju_dedff_1, with RESET_B high.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst of ju_dedffrn_1
     - Where
     - Status
   * - dedff_capture
     - at most 20% of VDD
     - 17.7%
     - sf, 125 C
     - met (the row's worst; ju_dedff_1's is 17.4%)
   * - dedff_restore
     - at least 0 ps
     - +79 ps, after the rising-edge capture with D held high
     - ss, 125 C
     - met (the row's worst; ju_dedff_1's is +92 ps)
   * - dedff_stored
     - 0
     - 0 at 200 and at 250 ps
     - every corner
     - met
   * - dedff_reset_hold
     - at most 10% of VDD
     - 0.0016%
     - sf, 125 C
     - met

benches/reset_hold.sp runs the extracted cell at tt, 1.2 V, 25 C: one flop held in reset with a 500 MHz clock and D high, one idle with RESET_B and D high, and two held in reset with the clock stopped low and high, each on its own sources.
tests/test_reset_hold.py runs it and fails if D carries more than 10 nA with the clock running or 1 nA with it stopped, if the flop in reset draws more than the idle flop, or if the currents into VDD and out of VSS differ by more than 1%.

juxtreg/bench/reset_pulse.py (bench reset_pulse, row dedffrn_reset_pulse) runs the extracted cell at tt and ss with the committed Liberty of the corner, D high, a 1 in Q, 5 fF on Q and 18.6 ps ramps.
A RESET_B pulse of the Liberty's min_pulse_width with CLK low is released the recovery before a rising edge, and one with CLK high the recovery before a falling edge, each beside a reset of 2 ns released at the same time.
It counts an edge that does not store the 1, or stores it more than 10% later than after the long reset (capture_errors).

.. list-table::
   :header-rows: 1

   * - Corner
     - Width, recoveries (rising, falling edge)
     - CLK to Q after the pulse and after the long reset, CLK low
     - The same, CLK high
     - capture_errors
   * - tt
     - 258.6, 141.2 and 122.8 ps
     - 297.6 and 281.8 ps
     - 327.0 and 321.7 ps
     - 0
   * - ss
     - 416.2, 232.8 and 204.1 ps
     - 492.8 and 464.1 ps
     - 529.5 and 521.0 ps
     - 0

The figures are those of runs/dedffrn-restore.md.

.. list-table::
   :header-rows: 1

   * - Figure
     - In reset, clock running, D high
     - Idle, D high
   * - Current from the D source
     - 0.362 nA (0.041 nA with the clock stopped)
     -
   * - Current into VDD, out of VSS
     - 4.753 uA, 4.756 uA
     -
   * - CLK charge at a rising edge
     - 5.89 fC
     -
   * - Supply power plus CLK charge times VDD once a period
     - 9.240 uW
     - 9.494 uW

The run of the reset-hold deck is in runs/dedffrn-restore.md.

Characterisation
----------------

juxtreg/char characterises each drawn cell on the netlist that ``signoff extract`` writes (build/extracted/CELL.spice), with the kit's sg13_lv models of the corner's process.
Every ngspice run has one thread and a folder of its own under build/char, and the runs of a corner share the machine's cores (``--jobs``, which ``make`` sets from ``JOBS``).
The command prints a line as each run of the corner ends, with the count of runs done, the cell and the run.
A corner's row in the table below is all that the characteriser knows of it, including the time given to each event of a run, so a further corner is one more row.
``make char`` writes build/lib/juxtreg_tt_1p20V_25C.lib and build/lib/juxtreg_ss_1p08V_125C.lib, ``make views`` copies them into lib/ and writes verilog/juxtreg.v from the committed typical file, and signoff's rebuilt check compares the committed files with the ones just built.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperature
     - Slot of an event
     - Liberty
   * - tt
     - mos_tt
     - 1.20 V
     - 25 C
     - 2 ns, 16 ns per pF of the largest load, and the longest input ramp
     - lib/juxtreg_tt_1p20V_25C.lib
   * - ss
     - mos_ss
     - 1.08 V
     - 125 C
     - 3 ns, 24 ns per pF of the largest load, and the longest input ramp
     - lib/juxtreg_ss_1p08V_125C.lib

The Liberty has the kit's units (1 ns, 1 pF, 1 pW, 1 V), its 50% delay and 20% to 80% slew thresholds, and its index values.
Every input edge is a straight ramp.
A clock's slew axis ends at the pin's max_transition: the kit's seven slews are pressed onto 0.0186 ns to that value, so the CLK axis of ju_dedff_1 is 0.0186, 0.0259, 0.033, 0.0475, 0.0765, 0.1343 and 0.25 ns.

.. list-table::
   :header-rows: 1

   * - Entry
     - Runs
     - Measure
   * - cell_rise, cell_fall, transitions
     - one run for each slew of the related pin, with the seven loads as copies of the cell; every event of the cell's sequence has a slot of its own, long enough for the heaviest load to settle
     - 50% of the input to 50% of Q, and 20% to 80% of Q; where two slots make the same edge, the slower
   * - internal_power of Q
     - the same runs
     - energy from VDD over the slot less the leakage at its end, less C VDD\ :sup:`2` where Q rises; the mean of the slots
   * - internal_power of an input
     - the same runs at the lightest load, or, for a pin that no arc is related to (D of ju_dedff_1), a run of its own with one copy for each of its slews
     - energy from VDD over a slot in which no output moves, rise and fall apart
   * - capacitance
     - the first slew of those runs
     - charge from the input's source over the swing, rise and fall apart, and their mean
   * - leakage_power
     - a transient through every state, then an operating point of each state seeded with the transient's node voltages
     - VDD times the current of VDD; cell_leakage_power is the mean of the states
   * - setup, hold, recovery, removal
     - a search at each corner of a 2 by 2 table on the first and last slews of both pins
     - the least value at which the cell stores the right value and CLK to Q, and to the first stage's output s1 in ju_rstsync2_1, stays within 110% of its delay at the passing end of the bracket
   * - min_pulse_width of CLK
     - a search at the first and last CLK slew
     - the least high or low width at which ju_dedff_1 stores a 1 at the first edge and a 0 at the second, D changing halfway between them, both within 110% of their delays; ju_rstsync2_1 moves a 1 into Q at the pulse's rising edge
   * - min_pulse_width of RESET_B
     - a search at the first and last RESET_B slew
     - the least low width at which a 1 in Q is cleared within 110% of its delay and stays cleared; in ju_rstsync2_1 and ju_sync2rn_1 this must hold with CLK low and again with CLK high, and s1 must stay 0 up to the next rising edge of CLK and Q beyond it; in ju_dedffrn_1 the edge that follows each release by the recovery must take the 1 again within 105% of its delay after a long reset

A search first runs the passing end of its bracket, which gives the delays of reference.
The bracket is 0.5 ns beyond half of both ramps on either side (a pulse: from its own edges to 2 ns beyond them).
A pulse search also runs the failing end next, since a pulse as short as its own edges can still work, and takes that end if it passes.
Every search ends when a pass and a fail lie at most 2 ps apart, and takes the value 2 ps above the fail, which is at or above the pass.
The pass itself is not taken, because the interpolation can leave it a fraction of a picosecond above the search's own limit, where the finer deck of tests/test_char_sim.py already finds the first stage of ju_rstsync2_1 pushed out by more than 10% at its recovery.
It gives up with an error after 60 trials.

The searches of one kind and pin run in one ngspice session in pipe mode (the 16 setup searches of D, for example), which alters the sources of one copy for each transient and loads the models once.
The pulse widths of a cell share one session whatever their pin.
The session runs every race at one pair of slews before any at the next, and each search starts from a guess taken from the values already found.

.. list-table::
   :header-rows: 1

   * - Value found
     - Guess, with 50 ps more on either side
   * - the same race at other slews
     - that value, give or take half the change of each ramp
   * - the race of the same kind, pin and edge at the other clock edge, at the same slews
     - that value, give or take half the related ramp and a twentieth of the pin's ramp

The narrowest guess is taken, cut to the bracket.
Its ends are taken on trust until the search has moved toward one of them twice in a row or ends on it, and that end is then run.
An end that proves wrong widens the guess beyond it, twice as far each time, up to the bracket, and the characteriser prints each widening after the corner.
A failing end of the bracket that passes stops the run with an error.

Between the ends, a trial is placed where the push-out of the delays is foretold to reach 10%.
Near the limit the push-out grows about exponentially as the value falls, so its logarithm is interpolated between a pass and a fail, with the Illinois rule when one end stands still, or extrapolated from the two least passing values.
A trial goes to the middle instead when the fail gives no push-out (Q never switched, or the stored value is wrong), when the estimate falls outside the bracket, or when two trials have not halved it.
An estimate closer than 1.8 ps to an end is moved to 1.8 ps from it, so one more trial can close the search.

Every run has tighter charge and truncation tolerances than ngspice's defaults, which the short slews at the lightest load need; at the defaults a search also passed a CLK pulse of ju_rstsync2_1 that loses its 1 (runs/char.md).
The tables are integrated by gear, whose supply current stays true at the fastest edges, and the searches, which measure no current, by the trapezoidal method, which takes fewer steps.
Each kind of run has the tolerances below, all with reltol 1e-3.

.. list-table::
   :header-rows: 1

   * - Run
     - Method
     - trtol
     - chgtol
     - Largest step
   * - delay run at the first slew (all seven loads in one deck), pin runs, leakage walk
     - gear
     - 0.3
     - 1e-15 C
     - a hundredth of the run
   * - delay runs at the other slews, lightest load (a deck of its own)
     - gear
     - 0.3
     - 1e-15 C
     - a hundredth of the run
   * - delay runs at the other slews, the six heavier loads (one deck)
     - gear
     - 0.3
     - 3e-15 C
     - a hundredth of the run
   * - searches
     - trapezoidal
     - 0.5
     - 1e-15 C
     - 250 ps

The lightest load keeps the tightest tolerances because its output edges take 20 to 40 ps from 20% to 80%, which only five samples cross at trtol 1, and its interpolated slews then move by up to 4.5%.
The heavier loads switch over 100 ps and more, and with their looser charge tolerance a delay run after the first slew takes 16% to 21% fewer Newton iterations.
Looser settings for them were tried and not taken: trtol 1 moves the delays at 2.5 ns input slews by up to 7 ps and a slew of the clear arc by 4.4%, and with chgtol 1e-14 C, or 3e-15 C with trtol 0.5, some delay runs at 2.5 ns slews stopped with a time step too small.
The run at the first slew keeps every load in one deck because it also gives the pins' capacitance, and a charge summed from the samples of the source current moves by up to 4% with the time steps that the other copies of a deck bring.
In the searches, the largest step of 250 ps shortens the quiet nanoseconds before and after the edges of a trial.
runs/char-cost.md compares each setting with a run at ten times tighter tolerances.

A dual-edge flop in Liberty is a statetable whose rows take D at R and at F of CLK, with rising_edge and falling_edge arcs from CLK to Q and setup and hold against both edges.
ju_dedffrn_1's statetable adds a row that holds IQ low while RESET_B is low, whatever CLK and D do, and Q has a clear arc from RESET_B; its RESET_B has recovery and removal against both clock edges, with D at 1, so that the edge after the release takes a 1.
ju_rstsync2_1 is two ff groups, the second taking the first, both cleared while RESET_B is low, so its Q rises at the second rising edge after the release.

The minimum CLK widths of ju_dedff_1 and ju_dedffrn_1 follow the rule of the second review, case 5, and store a 1 and then a 0 at the next edge.
D falls halfway through the pulse, within the first edge's hold time, so at these widths the 0 reaches Q through the first edge's window, and the widths do not yet show that X recovers before the second edge (tests/misses.md).
With D held, as in signoff's trial, a shorter pulse works, so signoff's configuration names pulse widths in models.differs and its arcs check does not compare them; tests/test_char_sim.py checks the CLK widths of all four cells and the RESET_B widths of both synchronisers at one point instead.

The minimum RESET_B width of a synchroniser is the width after which the cell behaves as if the reset had been held, whatever CLK was doing.
A low RESET_B drives each stage toward 0 through the NANDs of its master and slave, but after the release the stage keeps the 0 only if the loop that holds it has flipped.
With CLK low that is the slave's loop through its clocked NAND, and with CLK high the master's loop through its clocked inverter, while the slave passes what the master holds.
The trial therefore shifts a 1 into Q, clears it with CLK low, shifts a 1 in again and clears it with CLK high.
After each pulse s1 must stay 0 until the next rising edge, which would otherwise carry a 1 into Q, and Q must stay 0 past that edge.
Q's fall alone is not enough.
With CLK low at tt, a pulse of 130 to 137 ps pulls Q of ju_rstsync2_1 down within its delay, and Q rises again after the release (runs/char.md).
The width with CLK low is the longer of the two in both cells at tt and ss, by 10 to 16 ps.

The minimum RESET_B width of ju_dedffrn_1 is the width after which the next edge stores D as it does after a long reset.
Its trial holds D at 1, clears a 1 in Q with CLK low and releases RESET_B the Liberty's recovery before a rising edge, then clears the 1 that edge stored with CLK high and releases it the recovery before a falling edge.
Each edge must store the 1 with CLK to Q within 105% of its delay after a reset over 2 ns long, released at the same time.
The searches of this width run after those of the cell's recoveries, at the same RESET_B slews and the least CLK slew.
A search at the usual 10% would give a width at which the bench reset_pulse, with its finer time steps, already sees 10.2% at ss (runs/dedffrn-reset-pulse.md), so this width is searched to half the push-out.

Figures
~~~~~~~

At tt, with a CLK slew of 18.6 ps, read from the committed typical Liberty as the characteriser of runs/char-cost.md wrote it.

.. list-table::
   :header-rows: 1

   * - Figure
     - ju_dedff_1
     - ju_dedffrn_1
     - ju_rstsync2_1
     - sg13g2_dfrbp_1 (kit's typical Liberty)
   * - CLK to Q at 23.4 fF, rising edge, Q rise and fall
     - 288 and 250 ps
     - 314 and 283 ps
     - 216 ps (rise only)
     - 249 and 224 ps
   * - CLK to Q at 23.4 fF, falling edge, Q rise and fall
     - 345 and 309 ps
     - 368 and 339 ps
     - none
     - none
   * - RESET_B to Q at 23.4 fF (clear, RESET_B slew 18.6 ps)
     - none
     - 259 ps
     -
     -
   * - Setup and hold of D, rising edge, D rising (both slews 18.6 ps)
     - 234 and 185 ps
     - 230 and 189 ps
     - none
     - 113 and -56 ps
   * - Setup and hold of D, falling edge, D rising
     - 202 and 193 ps
     - 204 and 220 ps
     - none
     - none
   * - Recovery and removal of RESET_B, rising edge
     - none
     - 141 and -89 ps
     - 109 and -29 ps
     -
   * - Recovery and removal of RESET_B, falling edge
     - none
     - 123 and -114 ps
     - none
     - none
   * - Minimum CLK high and low
     - 290 and 399 ps
     - 344 and 447 ps
     - 121 and 186 ps
     -
   * - Minimum RESET_B low
     - none
     - 259 ps
     - 139 ps
     - 112 ps
   * - Capacitance of CLK, and of D or RESET_B
     - 4.49 and 16.13 fF
     - 5.16, 15.93 and 6.77 fF
     - 10.96 and 7.92 fF
     - 2.80 and 1.55 fF
   * - Mean leakage
     - 423 pW
     - 505 pW
     - 442 pW
     - 567 pW

ju_dedff_1 is 16% slower than sg13g2_dfrbp_1 at the rising edge (Q rise, 288 against 249 ps) and 39% slower at the falling edge, and its hold is long, since D is sampled until the pulse window of X has closed.
Before the re-sizing it was 27% and 50% slower (315 and 373 ps, the Liberty of commit 1f579e9).
Liberty is given at tt and ss only, so no hold check covers a fast corner, and a chain of ju_dedff_1 with Q wired straight to D of the next on one clock fails at ff, 1.3 V, 125 C with CLK at its max_transition: new data passes through two flops at one edge. The same chain of ju_dedffrn_1 took no new data at ff, 1.3 V, 125 C or at fs, 1.08 V, 125 C with 200 ps CLK edges 1 ns and 2 ns apart, in a scratch run (runs/dedffrn-restore.md).
ju_dedffrn_1 is 9% slower than ju_dedff_1 at the rising edge (314 against 288 ps) and 7% at the falling edge (368 against 345 ps).
RESET_B clears Q through rst, qi, qb and the output inverter, so the clear arc is four stages long, and its minimum low width is the least after which the next edge stores D as after a long reset (see `Characterisation`_).
RESET_B takes 6.77 fF: its six gates hold 2.97 um of channel width, and its wire stays within the third to the sixth island.
D drives the sources of the comparator's transmission gates as well as three gates, and its charge over swing is ten times that of the kit flop's D; how it divides among them was not measured.
The fall capacitance of D depends on the stored value: the Liberty's figure (16.13 fF for ju_dedff_1) is that of a falling D that returns to the stored value and also discharges y through the open transmission gate, while a falling D that changes the stored value, the edge that setup and hold are about, takes markedly less charge, so STA times a driver of D slow on that edge, which is optimistic for hold into these flops.
On the Liberty of an earlier commit (runs/liberty-readers.md), a half-cycle path from one ju_dedff_1 to the next missed setup by 0.051 ns at ss at a 2 ns clock with an ideal clock tree, so a pair of them cannot run at 500 MHz at both edges there.

The models in the tools
~~~~~~~~~~~~~~~~~~~~~~~

runs/liberty-readers.md records how the tools read both files.

.. list-table::
   :header-rows: 1

   * - Tool and command
     - Result
   * - OpenSTA 3.1 ``read_liberty``
     - reads with no message; times ju_dedff_1 at both edges with setup and hold against both, counts both cells as registers, checks the CLK pulse widths and the recovery and removal of RESET_B; the clear arc of RESET_B is timed only with ``sta_preset_clear_arcs_enabled`` set
   * - Yosys ``read_liberty -lib`` (signoff, and the flow's first read)
     - reads; the cells are black boxes
   * - Yosys ``read_liberty``, with or without ``-ignore_miss_func`` (the flow's second read)
     - stops: ``ERROR: Can't resolve wire name IQ in ju_dedff_1.``; Yosys builds state signals only from ff and latch groups
   * - Yosys ``dfflibmap``
     - maps no flop to the ju cells; warns on the constant next_state of ju_rstsync2_1 unless the cells are dont_use
   * - OpenROAD ``read_liberty`` with the kit's typical Liberty
     - reads with no message and times the routed block's netlist, both edges of ju_dedff_1 among them

The flow's synthesis stops at its second read, so the routed block reads a flow view of the committed typical Liberty instead.
``python -m juxtreg.char.flowview`` writes it (build/block/juxtreg_flow.lib) with the output function of each statetable cell left out, which is Q of ju_dedff_1 and of ju_dedffrn_1, and every other line kept, so OpenSTA finds the same arcs in it as in the committed file and Yosys skips the cell (``Ignoring cell ju_dedff_1 with missing function on output Q``).
Its first line says that it is generated, by which command, and what it leaves out and why.
tests/test_flowview.py reads the view as the flow does and in OpenSTA, and compares the arcs that ``report_lib_cell`` lists with those of the committed file.
signoff/pending lists the statetable read as a fault of the tool.

Verilog models
~~~~~~~~~~~~~~

``python -m juxtreg.char.verilog LIB OUT`` writes a behavioural module for each cell from the committed typical Liberty, so the rebuilt file equals the committed one.
ju_dedff_1 takes D at both edges, ju_dedffrn_1 does too unless RESET_B is low, when Q is 0, and ju_rstsync2_1 shifts a 1 through two stages that RESET_B clears.

.. list-table::
   :header-rows: 1

   * - Specify entry
     - Liberty entry
   * - path delay
     - cell_rise and cell_fall at the second slew and the second load
   * - $setuphold
     - the largest entry of the rise and fall constraint tables of setup and of hold, at each edge
   * - $recovery, $removal
     - the largest entry of the table, 0 where it is negative
   * - $width
     - the largest entry of the min_pulse_width table

Characterisation time
~~~~~~~~~~~~~~~~~~~~~

After each corner the characteriser prints the ngspice CPU time of each cell, split by kind of run, and the corner's total.
It writes the time and ngspice's counts of every run to build/char/CORNER/times.json, and every search with its trial count to build/char/CORNER/searches.json.
``python -m juxtreg.char.compare OLD.lib NEW.lib`` prints, for each kind of value (delay, transition, energy, capacitance, leakage, constraint), how many changed between two Liberty files and the largest change, in ps or fJ, fF and pW and in percent.
The counts are the Newton iterations (those of the operating points included), the accepted and rejected time points, and copy_iterations, the iterations times the copies of the cell in each deck.
Nearly all of the CPU time is spent evaluating the devices, so it follows copy_iterations.
CPU time varies by up to a factor of two between identical runs on a shared machine, while the counts do not vary, so a change is judged by both.
The plan's budget is 60 core-minutes for the nine cells of the library at tt and ss, about 200 s a cell at a corner.

The figures below come from runs of the characteriser with 3 workers on an 8-core machine that other jobs shared, before and after the tolerances by kind of run (runs/char-cost.md); the guided searches and what they saved are recorded in runs/char.md.

.. list-table::
   :header-rows: 1

   * - Cell
     - Iterations times copies at tt, before and after
     - At ss, before and after
     - CPU at tt, before and after
     - CPU at ss, before and after
   * - ju_rstsync2_1
     - 355,188 and 300,373
     - 341,726 and 288,860
     - 199 s and 195 s
     - 224 s and 180 s
   * - ju_dedff_1
     - 600,735 and 507,616
     - 532,638 and 444,940
     - 318 s and 290 s
     - 310 s and 267 s
   * - ju_dedffrn_1
     - 813,792 and 690,387
     - 754,568 and 626,823
     - 530 s and 438 s
     - 427 s and 422 s
   * - ju_sync2rn_1
     - 554,736 and 466,944
     - 523,799 and 446,348
     - 344 s and 302 s
     - 279 s and 292 s
   * - The corner
     - 2,324,451 and 1,965,320 (-15%)
     - 2,152,731 and 1,806,971 (-16%)
     - 1391 s and 1224 s
     - 1239 s and 1161 s

The delay runs take 17% to 18% fewer iterations and the searches 11% to 18% fewer, with as many trials as before; the pin runs and the leakage walk are unchanged.

The cells that are not yet built are costed as their nearest built kind: ju_dedffrn_2 and ju_sdetffrn_1 as ju_dedffrn_1, ju_clkdrv_4 and ju_wedrv_2 as ju_rstsync2_1, and ju_sync3rn_1 as 1.5 times ju_sync2rn_1.
The projection below takes the CPU times of ``make char`` with 8 workers and nothing else on the machine (runs/sync2rn-signoff.md) and scales each cell's runs of each kind at each corner by the ratio of their iterations times copies after and before.

.. list-table::
   :header-rows: 1

   * - Cell
     - Both corners, before
     - Both corners, after
     - Cells costed as it
   * - ju_rstsync2_1
     - 307 s
     - 259 s
     - 3
   * - ju_dedff_1
     - 442 s
     - 373 s
     - 1
   * - ju_dedffrn_1
     - 672 s
     - 565 s
     - 3
   * - ju_sync2rn_1
     - 457 s
     - 388 s
     - 2.5
   * - The library
     - 4520 s (75.3 min)
     - 3814 s (63.6 min)
     -

The nine cells at two corners project to 63.6 core-minutes, still over the budget of 60, so signoff/pending keeps the row budget:characterisation.
Two settings that would close most of the rest were measured and not taken, because they move values further (runs/char-cost.md).
The heavier loads at trtol 1 take about 7% fewer iterations in the delay runs and move the delays at 2.5 ns slews by up to 7 ps, and in the searches of ju_rstsync2_1 a largest step of 1 ns took 10% fewer iterations than one of 250 ps and moved a recovery at a 2.5 ns ramp by 5 ps.

The minimum RESET_B widths of ju_rstsync2_1 and ju_sync2rn_1 add one search at each end of the RESET_B slew axis, 14 trials a cell at a corner in the session of the cell's CLK widths.
On a shared machine the two searches took 19 to 22 s of CPU a cell at a corner, 3.9 core-minutes more over the nine cells, so the projection with both changes is at most 67.5 core-minutes (runs/char.md).

Resolution time constant
~~~~~~~~~~~~~~~~~~~~~~~~

``python -m juxtreg.bench.tau CELL`` measures the resolution time constant (tau) of the first stage of ju_sync2rn_1 and of the kit's sg13g2_dfrbp_1.
Under signoff it is the command of the benches tau_sync2 and tau_dfrbp, runs once for each corner in $SIGNOFF_DIR, and reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Outside signoff it takes ``--netlist``, ``--dir`` and either ``--header`` and ``--vdd`` or ``--corner``, which writes a header from the kit's corner.
A schematic (CDL) is accepted, and its M cards become instances of the kit's device subcircuits.

The cell is cleared by RESET_B, which rises at 0.2 ns.
D then rises ahead of the rising CLK edge at 1 ns, both as 40 ps ramps, and CLK stays high to the end of the run, at most 3 ns after the edge.
A rising D is used because the reset leaves every stage at 0, so D changes the stored value without an earlier clock edge, and the timed edge is the rise that the capture sets off.
A falling D would meet the same loop at its balance point but needs a 1 stored first.
The timed output is the first stage's output s1 in ju_sync2rn_1, probed by its schematic name, which the extracted netlist keeps, and Q with 5 fF in sg13g2_dfrbp_1.

The offset of D ahead of CLK, 50% to 50%, is bisected between 200 ps, where D must be captured, and -100 ps, where it must be missed.
Two end runs and 19 halvings leave a bracket of 0.57 fs, and the balance offset is its middle.
A run stops once the output is within 5% of VDD, because the capture is then decided.
A run of the bisection also stops once the cell's supply current is under 1 uA after the grid ends, 60 ps after the edge, because a loop between its levels draws far more (over 10 uA at ss, against 60 nA of leakage).
The late end of the final bracket is then run again to the end, and a capture there stops the bench, since no offset judged a miss lies above it.
A run whose output ends between 20% and 80% of VDD, ends that resolve alike, a missing or garbled measure and a failed ngspice run all stop the bench with a message and a non-zero exit.
CLK-to-output delay is then measured at 13 offsets past the balance offset, spaced evenly in log from 5 fs to 50 ps, on the capturing side.
The local slope of delay against the natural log of the offset is taken between neighbouring points, and the steady region is the longest run of points whose local slopes all lie within 5% of the run's median.
At least 5 points must be steady, and tau is the negative of the least-squares slope over them.

For ju_sync2rn_1, tau is also taken from one run at the capturing end of the final bracket, from the growth of v(b1) - v(m1) in the stage-1 master loop.
The pair balances away from equal voltages (-14.5 mV at tt) because the NAND and the clocked inverter trip at different levels, so the differential's plateau, where it changes most slowly, is subtracted first.
ln of the remainder is fitted against time from its last value under 10 mV to its first over 300 mV.
tests/test_tau.py checks the two methods within 20% of each other at tt.

Every run is integrated by gear with reltol 1e-5, vntol 0.1 uV, abstol 1 fA, chgtol 1e-18 C and trtol 1, because a femtosecond of offset moves the sampled node by tens of microvolts.
A grid of PWL breakpoints holds the time step to 0.25 ps from 80 ps before to 60 ps after the CLK edge, and the step is at most 1 ps elsewhere.
The runs of a bench share one ngspice session, which loads the models once and moves D by alter.
A cell at a corner takes 36 runs (35 for sg13g2_dfrbp_1, which has no differential run) and 180 s to 270 s of CPU on a shared machine (runs/bench-cost.md).

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - tau
     - tau from v(b1) - v(m1)
     - Balance offset
     - Steady points
   * - ju_sync2rn_1 (schematic, loop at the template's widths)
     - tt
     - 48.2 ps
     - 50.8 ps
     - 48.09 ps
     - 7, 5 fs to 500 fs
   * - ju_sync2rn_1 (schematic, loop at the template's widths)
     - ss
     - 91.6 ps
     - 95.8 ps
     - 71.98 ps
     - 8, 5 fs to 1.08 ps
   * - ju_sync2rn_1 (extracted, as drawn)
     - tt
     - 48.4 ps
     - 50.0 ps
     - 67.46 ps
     - 7, 5 fs to 500 fs
   * - ju_sync2rn_1 (extracted, as drawn)
     - ss
     - 91.9 ps
     - 94.1 ps
     - 106.40 ps
     - 8, 5 fs to 1.08 ps
   * - sg13g2_dfrbp_1 (extracted)
     - tt
     - 75.1 ps
     -
     - 108.92 ps
     - 8, 5 fs to 1.08 ps
   * - sg13g2_dfrbp_1 (extracted)
     - ss
     - 139.9 ps
     -
     - 186.12 ps
     - 9, 5 fs to 2.32 ps

runs/tau.md records the runs, the delays of the sweep and a trial of wider stage-1 loop devices, which brings tau at tt to 42.0 ps on the schematic; the drawn cell has those widths, and its wiring brings tau back to 48.4 ps.
signoff runs both benches at tt and ss as the rows tau_sync2 and tau_dfrbp, and computes the goal tau_ratio from them; ju_sync2rn_1's tau is 0.64 times sg13g2_dfrbp_1's at tt and 0.66 times at ss.
On the extracted netlist the second method gave a third of the sweep's tau until a time point that ngspice writes twice just after the clock edge was dropped before the plateau is looked for; the repeated point made the rate of change undefined there, and the plateau was read at it (-236 mV).
With the fix the extracted pair's plateau is -13.3 mV at tt and -9.2 mV at ss, and the second method lies 3.3% and 2.4% above the sweep (runs/tau.md).

Paper testbench
~~~~~~~~~~~~~~~

``python -m juxtreg.bench.paper CELL`` reproduces the testbench of the dual-edge paper (section 4) on ju_dedff_1 and the kit's sg13g2_dfrbp_1.
Under signoff it is the command of the benches paper_dedff and paper_dfrbp, and outside signoff it takes the same options as the tau bench.
The supply is 1.2 V at tt and 25 C, and the flop under test is the extracted netlist.

CLK and D each come from an ideal 50 ps ramp through an sg13g2_buf_2 (the kit's schematic) on a supply of its own.
A second buffer on a further supply sees the same input with its output open, and the driving power of CLK or D is the loaded buffer's supply power less the open one's.
Q drives 20 fF through a 0 V source, and RESET_B of sg13g2_dfrbp_1 is tied high from a source of its own.
ju_dedff_1 is clocked at 500 MHz and captures at both edges, and sg13g2_dfrbp_1 at 1 GHz on its rising edge, so both capture at the same instants, once every 1 ns slot.

D holds one value a slot, set half a slot before the edge that captures it.
Over 200 slots exactly 10% of them change D, drawn with seed 19, and the same stream drives both flops.
Four edges of warm-up come first, and every slot of the window begins 0.6 ns before its capturing edge, so it holds the D change and the whole output transition.
Q is read 0.9 ns after each capturing edge and must lie within 10% of VDD of the rail that the stream gives, or the run fails.
The number of rising Q crossings in the window must also match the stream.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - clk_uw, data_uw
     - the CLK or D buffer's supply power less its open twin's, over the window
   * - latch_uw
     - the flop's supply power less the load term, 20 fF times VDD squared for each rising Q
   * - power_uw
     - clk_uw + data_uw + latch_uw
   * - load_uw, load_integrated_uw
     - the load term, and VDD times the positive charge into the load capacitor over the window
   * - dq_ps, setup_ps
     - the worst of the least D-to-Q delays, and the setup at the pins at which it was found
   * - dq_dSENSE_EDGE_ps
     - the least D-to-Q delay for a rising or falling D at the rising or falling CLK edge
   * - pdp_fj
     - power_uw times dq_ps

The least D-to-Q (D pin 50% to Q 50%) is searched in runs of its own, each with two warm-up edges that store the opposite value.
The D source is placed on a grid from 500 ps down to -100 ps ahead of the CLK source edge in 50 ps steps.
The search starts at 250 ps and moves to a lower neighbour on the grid until neither neighbour is lower, and a golden-section search between the neighbours of that point narrows it to 1 ps.
A run in which Q has not crossed, or has not settled within 10% of its rail, 0.9 ns after the edge counts as a miss, and a miss at 250 ps moves the search up to the first capture.
Like the golden section, the walk relies on the D-to-Q delay having a single minimum on the grid, and then it stops at the point that a sweep of the whole grid finds least.
A least point at either end of the grid, or no capture from 250 ps up to 500 ps, stops the bench.
A case takes 15 runs on ju_dedff_1 and 16 on sg13g2_dfrbp_1, and the setup reported is the one at the pins (CLK 50% less D 50%).

Every run uses the characteriser's tolerances with the output step at 20 ps, and a trial at 5 ps moved ju_dedff_1's total by 0.14%.
The runs of a bench share one ngspice session, which loads the models once and sets the D source of each run by alter.
The bench takes about 150 s of CPU for ju_dedff_1 and 146 s for sg13g2_dfrbp_1 on a shared machine (runs/bench-cost.md).
signoff judges no binding row from a bench that holds only kit cells, so paper_dfrbp_dq is held by tests/test_paper.py and stays in signoff/pending.
runs/paper.md gives the results, the activity sweep and the cross-checks.

LEF abstract
------------

juxtreg/lef.py writes each cell's LEF from its finished GDS, with the size on CoreSite, the pins' Metal1 shapes and the obstructions.
Each signal pin carries the antenna areas of its net in the GDS, as the kit writes them: ANTENNADIFFAREA (Activ outside GatPoly) where the net reaches source or drain diffusion, and ANTENNAMODEL OXIDE1 with ANTENNAGATEAREA (GatPoly over Activ) where it reaches a gate.
The gate area must agree with the schematic's device sizes within half the last printed place, and an input that reaches neither a gate nor diffusion stops the writer.
tests/test_lef.py computes both areas of D of ju_dedff_1 from the layout source's device sizes and drawn lengths and compares them with the GDS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - ANTENNAGATEAREA, um2
     - ANTENNADIFFAREA, um2
   * - ju_rstsync2_1
     - CLK, RESET_B
     - 0.819, 0.546
     -
   * - ju_dedff_1
     - CLK, D
     - 0.2574, 0.3081
     - D 0.5772
   * - ju_dedffrn_1
     - CLK, D, RESET_B
     - 0.2964, 0.3081, 0.4264
     - D 0.5772
   * - ju_sync2rn_1
     - CLK, D, RESET_B
     - 0.8502, none, 0.6123
     - D 0.678
   * - every cell
     - Q
     -
     - 0.7878

D of ju_sync2rn_1 drives no gate, only the input switch of the first stage (MN1A and MP1A), so it carries a diffusion area alone.
signoff's lef check does not judge antenna figures.

Pin access
----------

The flow lays its vertical Metal2 tracks at the pitch and offset of the platform's make_tracks.tcl (0.42 um from x = 0), and places cells on 0.48 um sites.
A cell therefore meets the tracks at seven phases, the distinct values of 0.48 k modulo 0.42 um (0, 0.06 to 0.36 um), and each phase is taken as drawn (N) and mirrored about the cell's vertical axis (FN), which gives 14 placements.
``make pins`` runs juxtreg/pins.py on every drawn cell with the make_tracks.tcl of ``$FLOW_HOME``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Counted as
   * - Pin access
     - for each signal pin, the placements in which a Via1 lands on a track with its Metal1 landing (V1.c, V1.c1, in either orientation) inside the pin and its Metal2 landing (M2.c1, M2.a) M2.b from the cell's own Metal2
   * - Clear Metal2 tracks
     - in each placement, the tracks over the cell's width on which a Metal2 wire M2.a wide over the whole cell height keeps M2.b from all of the cell's Metal2; the least share of the 14 placements is reported

A pin with no placement at all fails the check.
Because a cell is a whole number of sites wide, mirroring maps the set of phases onto itself, so every count is even.
Spacing is taken on the rectangle's projections, which is stricter at corners than the kit's Euclidean M2.b.

Routed test block
-----------------

block/ holds a small design that uses the library's row cells among kit logic, placed and routed by OpenROAD-flow-scripts on the ihp-sg13g2 platform with its own routing tracks.
``make block`` runs the flow to the final GDS, and signoff's routed check runs the kit's DRC and LVS on it and checks that every ju\_ instance is the cell as now drawn.
The flow reads the flow view of the committed typical Liberty (see `The models in the tools`_), so the block is placed, repaired and timed with the characterised tables.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
   * - juxtreg_block.v
     - 16 ju_rstsync2_1 in four groups, each releasing the next, an 8-bit counter held until the first group is released, 8 ju_dedff_1 that hold the counter at both clock edges, a second rank of 8 ju_dedff_1 that takes the held count against the count, a bank of 8 ju_dedffrn_1 whose RESET_B comes from the last synchroniser of the second group (bits 0 to 3) and of the third (bits 4 to 7), and for the fixed rows 14 more ju_rstsync2_1 (fixed0 to fixed13), 14 more ju_dedff_1 (dfixed0 to dfixed13, fed by the second rank) 14 more ju_dedffrn_1 (rfixed0 to rfixed13, fed by the bank and released by the last group), 4 ju_sync2rn_1 that take the asynchronous status inputs, released with the first group, and 14 more ju_sync2rn_1 (sfixed0 to sfixed13) on the same inputs, released by the third group
   * - shared.mk
     - the floorplan that the block and its kit-flop twin share, a core of 427 sites by 20 rows (204.96 by 75.60 um), so that seven ju_dedffrn_1 fit in a row and four pairs of fixed rows fit beside the logic, and fill cells without decaps
   * - fixed_rows.tcl, fixed_sites.tcl
     - after the floorplan, two rows for each cell from the lowest up: seven instances as drawn in the first and seven mirrored in x in the second (MY in an R0 row, R180 in a flipped row), each abutting the one before unless that repeats a phase of the 0.48 um sites against the 0.42 um tracks, and then one site further on
   * - dont_touch.tcl
     - before the floorplan, the supplies are joined and every ju\_ instance is set_dont_touch; cts_release.tcl and cts_freeze.tcl lift it for clock tree synthesis only, which must reconnect the clock pins
   * - config.mk
     - the project's LEF and GDS, the flow view through ADDITIONAL_LIBS and ADDITIONAL_TYP_LIBS (the platform reads its corner libraries for synthesis and timing), and the ju cells in DONT_USE_CELLS
   * - config_kit.mk, kit_cells.v
     - the same design with each ju_rstsync2_1 as two sg13g2_dfrbp_1 in a chain each ju_sync2rn_1 as two sg13g2_dfrbp_1 from D, and each ju_dedff_1 or ju_dedffrn_1 as one sg13g2_dfrbp_1, on the same floorplan (``make block-kit``, not run by ``make test``)
   * - ju_paths.tcl
     - the worst setup and hold paths launched or captured by a ju cell, in OpenSTA with the block's extracted parasitics (``make block-timing``)

``make block-pins`` runs juxtreg/offtrack.py on the final DEF for each cell's fourteen fixed instances.
It names every pin whose Via1 is off the flow's Metal2 tracks, and fails unless the instances stand at all seven phases as drawn and all seven mirrored in x.
A mirrored instance meets the tracks from its right side, so its phase is that of its right edge.
Abutted instances step by their width in sites modulo 7 times 0.06 um, so a cell 49 or 56 sites wide would stand at one phase, and fixed_sites.tcl then leaves a one-site gap between neighbours.
``make block-report`` prints the flow's figures and fails below the plan's 60% core utilisation; after a few iterations of detailed routing the flow records only some of them in its metrics, and the report lists those with their numbers.

.. list-table::
   :header-rows: 1

   * - Figure
     - ju block
     - kit-flop block
   * - Core utilisation after the flow
     - 83.4% (12920 of 15495 um2)
     - 74.3% (7764 of 10451 um2), on the floorplan before the bank of ju_dedffrn_1
   * - Detailed routing
     - 0 violations at iteration 2
     - 0 violations after iteration 2
   * - Wirelength
     - 14716 um, 1683 vias
     - 5822 um, 1428 vias
   * - Worst setup and hold slack at 5 ns
     - 0.194 and 0.015 ns
     - 2.916 and 0.208 ns
   * - Fixed-row pins off a Metal2 track
     - 7 of 196 (D of dfixed5, dfixed6 and dfixed9, RESET_B of rfixed1, CLK of rfixed3, rfixed8 and rfixed11); none of ju_rstsync2_1 or ju_sync2rn_1
     - no fixed rows

The figures come from runs/block.md; the kit-flop block was not run again on the larger floorplans.
The hold time of ju_dedff_1 (0.224 ns on the worst path) sets the block's worst hold slack, and the flow puts delay cells on some of its D inputs.

The flow needs three settings that a user's block with these cells also needs.
The core's corners must lie on the row grid, because the floorplan moves a corner that does not and drops a row.
Decap cells are left out of the fill, because sg13g2_decap_4 beside sg13g2_and2_1 in a flipped row breaks M1.b.
A net that drives a pin of a dont_touch instance must stay within the fanout limit of 8 (default_max_fanout of the kit's Liberty), because timing-driven placement stops (RSZ-3006) where it would buffer such a net; in this block the rule set which group releases the fixed rows of ju_sync2rn_1 and what ready[2] is the parity of.

Rules for parts not built yet
-----------------------------

These rules come from the second review of the plan and bind the parts when they are built.

.. list-table::
   :header-rows: 1

   * - Part
     - Rule
   * - ju_dedffrn_2
     - The CLK4 stage of the delayed clock chain is enabled only after CLK3 has settled, so waking the chain while CLK is low opens no branch; ju_dedff_1 and ju_dedffrn_1 meet it with CLK in series in the t stage (see `ju_dedff_1`_).
   * - Characteriser, for each new cell
     - A setup, hold or recovery value is accepted only where CLK-to-Q also lies within 10% of its table delay, and minimum CLK widths store a 1 followed by a 0 at the next edge; juxtreg/char does both for ju_dedff_1 and ju_rstsync2_1 (see `Characterisation`_).
   * - Register bank
     - RESET_B of every ju_wedrv_2 comes from the synchronised reset, and the bank bench releases reset with WE and WD held high.

lclayout
--------

tech/sg13g2_lclayout.py is the lclayout technology file.
Every spacing, width, enclosure, via size, extension and minimum area in it comes from juxtreg/rules.py and names its rule beside it,
as in ``(l_metal1, l_metal1): ruled("M1.b")``.
juxtreg/techcheck.py compares each value with the rule that it names, and fails on a value below its rule, a via size other than Cnt.a or V1.a,
a length off the 5 nm grid, an entry with no rule and an unknown rule name; tests/test_tech.py runs it on the file and on planted cases.
lclayout runs only with the klayout module 0.29.12, so the project's environment pins it.
It takes a device's channel type from the first letter of its model name, so it is given a copy of the schematic with the models renamed to nmos and pmos.

.. list-table::
   :header-rows: 1

   * - Value
     - nm
     - Derivation
   * - Gate pitch (unit cell width)
     - 510
     - Gat.a + 2 Cnt.f + Cnt.a, one diffusion contact between two gates
   * - Vertical track pitch and offset
     - 255
     - half the gate pitch, on every gate and halfway between gates
   * - Horizontal track pitch
     - 170
     - (M1.a + M1.b) / 2; a pitch of 340 stopped lclayout with an internal assertion
   * - Active offset from the rail
     - 395
     - a Via1 on the lowest contact row keeps its Metal1 M1.b from the rail (the rule bound Gat.c + Gat.b / 2 is 270)
   * - grid_ys
     - 0, 615 to 3165 by 170, 3780
     - rail centres and rows between them that leave room for a Via1 landing

The trial ran lclayout 0.0.18 on one thread, each attempt stopped after 20 minutes, and is recorded in runs/lclayout-trial.md.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Options
     - Wall time
     - Outcome
   * - ju_rstsync2_1, 46 devices
     - default placer
     - 1200 s
     - still placing when stopped
   * - ju_rstsync2_1, 46 devices
     - ``--placer flat``
     - 1201 s
     - still placing when stopped
   * - one reset flop, 20 devices
     - default, first draft of the technology file
     - 933 s
     - placed in 1 s (6.12 um), routing failed after 1000 iterations
   * - one reset flop, 20 devices
     - final technology file
     - 1200 s
     - still routing (iteration 351) when stopped
   * - one reset flop, 20 devices
     - ``--signal-router steiner``
     - 1201 s
     - still routing (iteration 375) when stopped
   * - clock inverter pair, 4 devices
     - default
     - 5 s
     - placed and routed, 1.53 um wide, its own LVS clean

The kit's DRC deck on the inverter pair found no ties (LU.a, LU.b), pSD only as a copy of the p diffusion (pSD.c, pSD.i) and four Metal1 pieces under M1.d,
where lclayout's minimum-area step reported no solution.
lclayout also checks no spacing against a neighbouring cell, and places no Via1 on its first or last vertical track.
Its output would therefore need the project's template and a minimum-area repair before any sign-off.
