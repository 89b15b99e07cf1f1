# supplies are joined before the project's cells are frozen, because global_connect skips dont_touch instances
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# the project's cells stay as drawn: no buffering, resizing or removal
set ju [get_cells -hierarchical -filter "ref_name =~ ju_*"]
puts "dont_touch on [llength $ju] ju_ instances"
set_dont_touch $ju
