from juxtreg.draw import Cell
from juxtreg.route import route

cell = Cell("ju_sync2rn_1")

# one contact to a diffusion, so the channel over the wide loop devices of the first stage stays free
cell.contact_limit = 1

# nand and clocked inverter of the first stage's master loop
LOOP = (660, 900)


def clock(cn):
    return ["VSS/VDD", "CLK/CLK", f"{cn}/{cn}"]


def master(d, cn, m, b, loop=None):
    # switch and clocked feedback inverter as split gate pairs, then the nand of m and RESET_B
    wide = (lambda token: (token, *loop)) if loop else (lambda token: token)
    return [d, f"{cn}/CLK", f"{m}/{m}", wide(f"CLK/{cn}"), "./.", wide(f"{b}/{b}"), "VSS/VDD",
            wide("RESET_B/RESET_B"), f"./{b}", wide(f"{m}/{m}"), f"{b}/VDD"]


def slave(cn, b, c, s, w):
    # switch, clocked nand of s and RESET_B, then the inverter to s
    return [[f"{b}/{b}", f"CLK/{cn}", f"{c}/{c}", f"{cn}/CLK", f"./{w}", f"{s}/{s}", "./VDD", "RESET_B/RESET_B", f"VSS/{w}"],
            ["VSS/VDD", f"{c}/{c}", f"{s}/{s}"]]


# the output inverter is two fingers of 0.37 and 0.56 um beside Q
output = ["VSS/VDD", ("c2/c2", 370, 560), "Q/Q", ("c2/c2", 370, 560), "VSS/VDD"]

# an empty column between the first stage and the second gives s1 and cn2 room to pass each other
cell.islands([clock("cn1"), master("D/D", "cn1", "m1", "b1", LOOP), *slave("cn1", "b1", "c1", "s1", "w1"), ["x/x"],
              clock("cn2"), master("s1/s1", "cn2", "m2", "b2"), *slave("cn2", "b2", "c2", "s2", "w2"), output])

# D, RESET_B and Q are held before routing, CLK laid after it on what the route leaves free
route(cell, passes=160, seed=3, pins={"D": (3, 5, 1, 1), "RESET_B": (20, 22, 3, 1), "Q": (54, 56, 3, 1)},
      late_pins={"CLK": (7, 9, 2, -1)})
