from juxtreg.draw import Cell

cell = Cell("ju_rstsync2_1")

# diffusion tokens give the nmos/pmos net, gate tokens the nmos/pmos gate; R is RESET_B
clock = "cp/cp cn/cn VSS/VDD CLK/CLK cn/cn"


def master(d, m, b):
    return f"{d}/{d} cn/cp {m}/{m} cp/cn ./. {b}/{b} VSS/VDD R/{m} ./{b} {m}/R {b}/VDD"


def slave(b, c, s, w):
    return f"{b}/{b} cp/cn {c}/{c} cn/cp ./{w} {s}/x ./{s} R/{c} VSS/VDD {c}/{s} {s}/{w} x/R"


stages = [("VDD", "m1", "b1", "c1", "s1", "w1"), ("s1", "m2", "b2", "c2", "s2", "w2")]
output = "VSS/VDD c2/c2 Q/Q"
cell.row(" | ".join([clock,
                     master(*stages[0][:3]), slave(*stages[0][2:]) + " x/VDD",
                     master(*stages[1][:3]), slave(*stages[1][2:]) + " " + output]),
         widths={53: (740, 1120)})

# trunks on Metal2: cn at t1, cp at t4, RESET_B along the nmos row
taps = {"cn": [(1, "t1"), (4, "t1")], "cp": [(0, "t4")], "R": []}

# clock phases
cell.m1("cp", (0, "n"), (0, "p"))
cell.gate(1, "t1")
cell.gate(3, "t2")
cell.m1("cn", (4, "n"), (4, "p"))
cell.pin("CLK", ((3, -400), "t2"), ((3, 30), "t2"))

for stage, (d, m, b, c, s, w) in enumerate(stages):
    base = 5 + 24 * stage
    slave_base = base + 11
    cell.m1(d, (base, "n"), (base, "p"))

    # master switch and feedback cross over: cn bridged in poly, cp through Metal1
    cell.bridge("t2", (base + 1, "n"), (base + 3, "p"))
    cell.gate(base + 1, "t1", row="n")
    cell.gate(base + 1, "t4", row="p")
    cell.gate(base + 3, "t1", row="n")
    cell.m1("cp", (base + 3, "t1"), (base + 3, "t4"))
    taps["cn"].append((base + 1, "t1"))
    taps["cp"] += [(base + 1, "t4"), (base + 3, "t4")]
    cell.m1(m, (base + 2, "n"), (base + 2, "p"))

    # master nand: RESET_B bridged in poly, m through Metal1 up to Metal2 over the pmos row
    cell.gate(base + 5, "t3")
    cell.bridge("t2", (base + 7, "n"), (base + 9, "p"))
    cell.gate(base + 7, "t1", row="n")
    cell.m1("R", (base + 7, "t1"), (base + 7, "n"))
    taps["R"].append((base + 7, "n"))
    cell.gate(base + 7, "t4", row="p")
    cell.m1(m, (base + 7, "t4"), (base + 7, "p"))
    cell.gate(base + 9, "t1", row="n")
    cell.m1(m, (base + 9, "t1"), (base + 9, "p"))
    cell.m2(m, (base + 2, "p"), (base + 7, "p"), (base + 9, "p"))

    # b to the slave switch
    cell.m1(b, (base + 8, "p"), (base + 8, "t3"))
    cell.m1(b, (base + 10, "n"), (base + 11, "n"))
    cell.m1(b, (base + 11, "n"), (base + 11, "p"))
    cell.m2(b, (base + 5, "t3"), (base + 8, "t3"), (base + 11, "t3"))

    # slave switch and feedback cross over: cp bridged in poly, cn through Metal1
    cell.bridge("t2", (slave_base + 1, "n"), (slave_base + 3, "p"))
    cell.gate(slave_base + 1, "t4", row="p")
    cell.m1("cn", (slave_base + 1, "t4"), (slave_base + 1, "t1"))
    cell.gate(slave_base + 3, "t1", row="n")
    cell.gate(slave_base + 3, "t4", row="p")
    taps["cn"] += [(slave_base + 1, "t1"), (slave_base + 3, "t1")]
    taps["cp"].append((slave_base + 3, "t4"))
    cell.m1(c, (slave_base + 2, "n"), (slave_base + 2, "p"))

    # slave feedback nand: c bridged in poly with its contact on the diffusion column between
    cell.bridge("t2", (slave_base + 9, "n"), (slave_base + 7, "p"))
    cell.pad(slave_base + 8, "t2")
    cell.m1(c, (slave_base + 2, "t2"), (slave_base + 8, "t2"))
    cell.gate(slave_base + 7, "t1", row="n", dx=-100)
    cell.m1("R", ((slave_base + 7, -100), "t1"), ((slave_base + 7, -100), "n"))
    cell.gate(slave_base + 11, "t1", row="p")
    cell.m1("R", (slave_base + 11, "t1"), (slave_base + 11, "n"))
    taps["R"] += [((slave_base + 7, -100), "n"), (slave_base + 11, "n")]

    # s on Metal2 at t3, on to the next stage
    cell.gate(slave_base + 5, "t3", row="n")
    cell.m1(s, (slave_base + 6, "p"), (slave_base + 6, "t3"))
    cell.gate(slave_base + 9, "t4", row="p")
    cell.m1(s, (slave_base + 9, "t4"), (slave_base + 9, "t3"))
    cell.m1(s, (slave_base + 10, "n"), (slave_base + 10, "t3"))
    cell.m1(s, (slave_base + 5, "t3"), (slave_base + 6, "t3"))
    cell.m1(s, (slave_base + 9, "t3"), (slave_base + 10, "t3"))
    s_taps = [(slave_base + 6, "t3"), (slave_base + 10, "t3")]
    if stage == 0:
        s_taps.append((29, "t3"))
    cell.m2(s, *s_taps)

    # w joins the two pmos pieces of the feedback nand
    cell.m2(w, (slave_base + 4, "p"), (slave_base + 10, "p"))

for net, points in taps.items():
    cell.m2(net, *points)

# RESET_B pin beside the first reset gate
cell.m1("R", (12, "t1"), (12, "t2"))
cell.pin("RESET_B", ((11, 0), "t2"), ((12, 100), "t2"))

# output inverter
cell.gate(53, "t2")
cell.m2("c2", (48, "t2"), (53, "t2"))
cell.m1("Q", (54, "n"), (54, "p"))
cell.pin("Q", ((54, -420), "t4"), ((54, 100), "t4"))
