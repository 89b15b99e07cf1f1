set ju [get_cells -hierarchical -filter "ref_name =~ ju_*"]
puts "dont_touch on [llength $ju] ju_ instances again"
set_dont_touch $ju
