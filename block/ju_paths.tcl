# worst setup and hold paths launched or captured by a cell of the project, on the routed block with its
# extracted parasitics and the characterised tables of the flow view
read_liberty $::env(KIT_LIB)
read_liberty $::env(FLOW_LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design juxtreg_block
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set ju [get_cells -filter "ref_name =~ ju_*"]
puts "[llength $ju] ju_ instances"
foreach delay {max min} {
    report_checks -path_delay $delay -from $ju -format full_clock_expanded -fields {slew cap} -digits 3
    report_checks -path_delay $delay -to $ju -format full_clock_expanded -fields {slew cap} -digits 3
}
