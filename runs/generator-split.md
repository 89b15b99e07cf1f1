# GDS of both cells across the generator split

The generator's one `Cell` class of juxtreg/draw.py was split into juxtreg/source.py, geometry.py, checks.py, devices.py and drawing.py, and the router's nodes were given names (`Node`, `Room`) in juxtreg/route.py.
Both cells were built with `python -m juxtreg.draw cells/CELL/layout.py` on commit 1848fb5, before the split, and on the tree of the commit that adds this report, after it, with klayout 0.29.12 from the project's environment.
The two GDS files of each cell were compared layer by layer with klayout.db: the XOR (`Region ^`) of the shapes of each layer that either file holds, and the labels of each layer as sets of text and position.
The comparison script is not in the repository.

| Cell | Layers | Shapes after the split | Differing shapes | Differing labels |
|---|---|---|---|---|
| ju_rstsync2_1 | 9 | 808 | 0 | 0 |
| ju_dedff_1 | 9 | 799 | 0 | 0 |

ju_dedff_1 was also built after the split with PYTHONHASHSEED set to 1 and to 7, and both builds gave 0 differing shapes against the build before the split.
The files of each pair differ in 8 bytes, all of them time stamps of the library and cell records.

This is a run at the split and not a standing test, because a later redraw of a cell changes its GDS (design review, finding T5).
