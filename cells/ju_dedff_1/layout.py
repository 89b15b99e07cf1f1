from juxtreg.draw import Cell
from juxtreg.route import route

cell = Cell("ju_dedff_1")

# one contact to a diffusion, so the channel over the wide branch devices stays free for the router
cell.contact_limit = 1

# diffusion tokens give the nmos/pmos net, gate tokens the nmos/pmos gate and, where not 420/630 nm,
# their widths; x leaves a row empty, '.' is a diffusion with no contact, '|' breaks the diffusion.
# the islands follow the loop of the flop: output and keeper, comparator, data devices with the pull-ups,
# clock branches, then the delayed clock chain; y, qb, CLK and clk1 pass over an island, the rest join neighbours
islands = [
    # output inverter in two fingers, then the keeper's forward inverter qi to qb
    ["VSS/VDD", ("qb/qb", 370, 560), "Q/Q", ("qb/qb", 370, 560), "VSS/VDD", ("qi/qi", 600, 900), "qb/qb"],
    # room for the router
    ["x/x"],
    # comparator: transmission gates from D and db steered by qb and qi, then the D inverter
    ["D/D", ("qb/qi", 420, 420), "y/y", ("qi/qb", 420, 420), "db/db", "D/D", "VSS/VDD"],
    # the keeper's weak feedback stacks into qi, the lower one cut off while X is low; the data devices
    # into a; above them MP3 and the weak pull-up, two devices with their gates on VSS
    ["VSS/VDD", ("X/qb", 150, 150), "./.", ("qb/qb", 150, 150), "qi/qi", ("db/X", 720, 1000), "a/VDD",
     ("D/VSS", 720, 300), "X/.", ("x/VSS", None, 300), "x/X"],
    # rising-edge branch (CLK, clk3) and falling-edge branch (clk4, clk1) on a, then the clk4 inverter nmos
    ["VSS/x", ("CLK/x", 720, None), "./x", ("clk3/x", 720, None), "a/x", ("clk4/x", 720, None), "./x",
     ("clk1/x", 720, None), "VSS/x", "t/x", "clk4/x"],
    # clk3 inverter, then the t stage (clk2, y, CLK in series; y and clk2 in parallel above) with the clk4 pmos
    ["clk3/clk3", ("clk2/clk2", 300, 630), "VSS/VDD", ("clk2/y", 600, 630), "./t", ("y/clk2", 600, 630), "./VDD",
     ("CLK/t", 600, 630), "t/clk4"],
    ["x/x"],
    # CLK inverter to clk1, then the clk2 stage: clk1 and y in series, the weak MP0 and MPY above
    ["clk1/clk1", "CLK/CLK", "VSS/VDD", ("clk1/clk1", 420, 150), "./clk2", ("y/y", 420, 300), "clk2/VDD"],
]

tokens, widths = [], {}
for island in islands:
    if tokens:
        tokens.append("|")
    for item in island:
        if isinstance(item, tuple):
            widths[len([t for t in tokens if t != "|"])] = item[1:]
            item = item[0]
        tokens.append(item)
cell.row(" ".join(tokens), widths=widths)

# every net is routed in GatPoly and Metal1; each pin runs three columns along a track with the track above free
route(cell, passes=250, pins={"Q": (0, 2, 3, 1), "D": (8, 10, 1, 1), "CLK": (48, 50, 1, 1)})
