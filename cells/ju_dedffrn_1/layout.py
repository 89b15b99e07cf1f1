from juxtreg.draw import Cell
from juxtreg.route import route

cell = Cell("ju_dedffrn_1")

# one contact to a diffusion, so the channel over the wide latch devices stays free for the router
cell.contact_limit = 1

# the columns of ju_dedff_1 with the reset added; the RESET_B inverter sits beside the CLK inverter, so that
# RESET_B stays with the clock chain and rst alone runs to MNRQ in the latch, and an empty island beside the clk2
# stage lets clk3 pass its output column
islands = [
    [
        # keeper inverter from qi to qb, then the output inverter in two fingers
        "qb/qb", ("qi/qi", 730, 900), "VSS/VDD", ("qb/qb", 370, 560), "Q/Q", ("qb/qb", 370, 560), "VSS/VDD",
        # comparator: the D inverter's pmos, the two transmission gates on unsplit qb and qi gates, the D
        # inverter's nmos
        ("x/D", None, 630), "D/db", ("qb/qb", 420, 420), "y/y", ("qi/qi", 420, 420), "db/D", ("D/x", 420, None),
        "VSS/VDD",
        # MNRQ clearing qi while rst is high, beside MP3 on X, then the keeper's weak feedback into qi with its
        # pull-down MNFB cut off by X
        ("rst/X", 660, 900), "qi/qi", ("qb/qb", 150, 150), "./.", ("X/qb", 150, 150), "VSS/VDD",
    ],
    [
        # MN4 on a diffusion of its own
        "qi/x", ("db/x", 660, None), "a/x",
        # two fingers of MN3 on either side of X, with the weak pull-up MP2 from X, two pmos on VSS
        ("D/x", 660, None), "X/X", ("D/VSS", 660, 550), "a/.", ("clk4/VSS", 660, 550), "./VDD",
        # two fingers of each clock branch on a: clk1 with clk4 after a falling edge, then CLK with clk3
        ("clk1/x", 660, None), "VSS/x", ("clk1/x", 660, None), "./x", ("clk4/x", 660, None), "a/x",
        ("clk3/x", 660, None), "./x", ("CLK/x", 420, None), "VSS/x", ("CLK/x", 420, None), "./x", ("clk3/x", 660, None),
        "a/x",
    ],
    # RESET_B inverter to rst and CLK inverter to clk1, then the clk2 stage: clk1, RESET_B and y in series, MP0,
    # MPR2 and MPY above; MNC2 and MP0 are wider than in ju_dedff_1, so that both windows close in time for X to
    # recover after a capture with D held high under this layout's heavier wiring
    ["rst/rst", ("RESET_B/RESET_B", 420, 630), "VSS/VDD", ("CLK/CLK", 260, 520), "clk1/clk1"],
    ["VSS/VDD", ("clk1/clk1", 660, 300), "./clk2", ("RESET_B/RESET_B", 660, 300),
     "./VDD", ("y/y", 420, 300), "clk2/clk2"],
    # room for the router
    ["x/x"],
    # clk3 inverter, then the t stage: clk2, RESET_B, CLK and y in series from VSS, so that the nodes below y
    # are already low when y rises and MNCK's source floats while RESET_B is low; MPCT, MPRT and MP1 above
    ["clk3/clk3", ("clk2/clk2", 300, 630), "VSS/VDD", ("clk2/clk2", 660, 630), "./t", ("RESET_B/RESET_B", 660, 300),
     "./VDD", ("CLK/x", 660, None), "./t", ("y/y", 660, 630), "t/VDD"],
    # clk4 inverter, its NMOS wider than in ju_dedff_1, so that the falling-edge window closes in time for X to
    # recover under this layout's heavier wiring
    ["VSS/VDD", ("t/t", 660, 630), "clk4/clk4"],
]

cell.islands(islands)

# CLK and RESET_B are held before routing, Q and D laid after it on what the route leaves free
route(cell, passes=250, seed=23, pins={"CLK": (37, 39, 2, -1), "RESET_B": (51, 53, 5, -1)},
      late_pins={"Q": (2, 4, 1, 1), "D": (11, 13, 6, 1)})
