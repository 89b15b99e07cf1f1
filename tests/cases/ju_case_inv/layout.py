from juxtreg.draw import Cell

cell = Cell("ju_case_inv")
cell.row("Y/Y A/A VSS/VDD")
cell.gate(1, "t3")
cell.m1("Y", (0, "n"), (0, "p"))
cell.pin("A", ((1, 0), "t3"), ((2, 0), "t3"))
cell.pin("Y", ((0, 0), "t4"))
