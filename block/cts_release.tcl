# clock tree synthesis reconnects the clock pins of its sinks, so the project's cells are released for it
# and frozen again by cts_freeze.tcl
set ju [get_cells -hierarchical -filter "ref_name =~ ju_*"]
unset_dont_touch $ju
