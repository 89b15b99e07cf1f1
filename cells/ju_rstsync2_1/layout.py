from juxtreg.draw import Cell
from juxtreg.route import route

cell = Cell("ju_rstsync2_1")

# diffusion tokens give the nmos/pmos net, gate tokens the nmos/pmos gate; x leaves a row empty


def clock(cn):
    return f"VSS/VDD CLK/CLK {cn}/{cn}"


def master(d, cn, m, b):
    # switch and clocked feedback inverter as split gate pairs, then the nand of m and RESET_B
    return (f"{d} {cn}/CLK {m}/{m} CLK/{cn} ./. {b}/{b} VSS/VDD "
            f"RESET_B/RESET_B ./{b} {m}/{m} {b}/VDD")


def slave(cn, b, c, s, w):
    # switch, clocked nand of s and RESET_B, then the inverter to s
    return (f"{b}/{b} CLK/{cn} {c}/{c} {cn}/CLK ./{w} {s}/{s} ./VDD RESET_B/RESET_B VSS/{w} | "
            f"VSS/VDD {c}/{c} {s}/{s}")


# stage 1 takes VDD through the pmos of its switch alone, so its nmos column is empty
stage1 = master("x/VDD", "cn1", "m1", "b1").replace("cn1/CLK", "x/CLK", 1)
stage2 = master("s1/s1", "cn2", "m2", "b2")

# the output inverter is two fingers of 0.37 and 0.56 um beside Q
output = "VSS/VDD c2/c2 Q/Q c2/c2 VSS/VDD"

cell.row(" | ".join([clock("cn1"), stage1, slave("cn1", "b1", "c1", "s1", "w1"),
                     clock("cn2"), stage2, slave("cn2", "b2", "c2", "s2", "w2"), output]),
         widths={53: (370, 560), 55: (370, 560)})

# every net is routed in GatPoly and Metal1; each pin runs three columns along a track with a free track beside it
route(cell, passes=160, pins={"CLK": (0, 2, 3, 1), "RESET_B": (20, 22, 3, 1), "Q": (53, 55, 3, 1)})
