from juxtreg.draw import Cell
from juxtreg.route import route

cell = Cell("ju_dedff_1")

# one contact to a diffusion, so the channel over the wide latch devices stays free for the router
cell.contact_limit = 1

# diffusion tokens give the nmos/pmos net, gate tokens the nmos/pmos gate and, where not 420/630 nm,
# their widths; x leaves a row empty, '.' is a diffusion with no contact, '|' breaks the diffusion.
# the first island runs from the output through the comparator and the latch to the clock branches, so qi,
# qb, db and X stay short; the delayed clock chain follows, its clk1 inverter first, beside the CLK gates
# that end the first island
islands = [
    [
        # keeper's forward inverter, then the output inverter in two fingers
        "qb/qb", ("qi/qi", 600, 900), "VSS/VDD", ("qb/qb", 370, 560), "Q/Q", ("qb/qb", 370, 560), "VSS/VDD",
        # comparator: the D inverter's pmos, the two transmission gates on unsplit qb and qi gates, the D
        # inverter's nmos; D and db change rows between the gates
        ("x/D", None, 630), "D/db", ("qb/qb", 420, 420), "y/y", ("qi/qi", 420, 420), "db/D", ("D/x", 420, None),
        "VSS/VDD",
        # MP3 on X, then the keeper's weak feedback into qi, its pull-down MNFB cut off by X; MN4 on qi
        ("X/X", 150, 900), "./qi", ("qb/qb", 150, 150), "qi/.", ("db/qb", 660, 150), "a/VDD",
        # two fingers of MN3 on either side of X, with the weak pull-up MP2 from X, two pmos on VSS
        ("D/x", 660, None), "X/X", ("D/VSS", 660, 550), "a/.", ("clk4/VSS", 660, 550), "./VDD",
        # two fingers of each clock branch on a: clk1 with clk4 after a falling edge, then CLK with clk3
        ("clk1/x", 660, None), "VSS/x", ("clk1/x", 660, None), "./x", ("clk4/x", 660, None), "a/x",
        ("clk3/x", 660, None), "./x", ("CLK/x", 420, None), "VSS/x", ("CLK/x", 420, None), "./x", ("clk3/x", 660, None),
        "a/x",
    ],
    # CLK inverter to clk1, then the clk2 stage: clk1 and y in series, the weak MP0 and MPY above
    ["clk1/clk1", ("CLK/CLK", 260, 520), "VSS/VDD", ("clk1/clk1", 360, 150), "./clk2", ("y/y", 420, 300), "clk2/VDD"],
    # clk3 inverter, then the t stage (clk2, y, CLK in series; clk2 and y in parallel above)
    ["clk3/clk3", ("clk2/clk2", 300, 630), "VSS/VDD", ("clk2/clk2", 600, 630), "./t", ("y/y", 600, 630), "./VDD",
     ("CLK/x", 360, None), "t/x"],
    # clk4 inverter
    ["VSS/VDD", "t/t", "clk4/clk4"],
]

cell.islands(islands)

# every net is routed in GatPoly and Metal1 from a fixed shuffle of the first pass's order; the pins are laid
# after routing, each a run of three columns along a track with the track beside it free
route(cell, passes=250, seed=1, late_pins={"Q": (1, 3, 1, 1), "D": (11, 13, 4, 1), "CLK": (38, 40, 4, -1)})
