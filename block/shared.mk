# settings shared by the ju block and its kit-flop twin

# floorplan: a core of 427 sites by 20 rows, wide enough for seven ju_dedffrn_1 (61 sites) in a row, tall enough
# for four pairs of fixed rows and the platform's TopMetal2 straps, inside its power ring; the core's corners lie
# on the site and row grid
export DIE_AREA = 0 0 240.48 113.40
export CORE_AREA = 17.76 18.90 222.72 94.50
export PLACE_DENSITY = 0.72

# fill cells alone: the kit's decap cells break M1.b beside some of its own cells (decap_4 against an
# and2_1 in a flipped row, in this block)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
