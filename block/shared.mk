# settings shared by the ju block and its kit-flop twin

# floorplan: a core of 360 sites by 16 rows, wide enough for seven 24 um cells in a row and tall enough for
# the platform's TopMetal2 straps, inside its power ring; the core's corners lie on the site and row grid
export DIE_AREA = 0 0 208.32 98.28
export CORE_AREA = 17.76 18.90 190.56 79.38
export PLACE_DENSITY = 0.72

# fill cells alone: the kit's decap cells break M1.b beside some of its own cells (decap_4 against an
# and2_1 in a flipped row, in this block)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
