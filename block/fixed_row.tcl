# a fixed row of fourteen abutted instances of each drawn cell, one cell to a row from the lowest up.
# a cell's width is a whole number of 0.48 um sites and steps through the seven phases of the 0.42 um
# Metal2 pitch from one neighbour to the next (ju_rstsync2_1: 50 sites, 0.06 um a step; ju_dedff_1:
# 47 sites, 0.30 um a step); the first seven stand as drawn and the next seven mirrored
set block [ord::get_db_block]
set site_width 480
set track_pitch 420
set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]

set index 0
foreach prefix {fixed dfixed} {
    set row [lindex $rows $index]
    incr index
    set origin [$row getOrigin]
    set x0 [lindex $origin 0]
    set y0 [lindex $origin 1]
    set row_orient [$row getOrient]

    set start 0
    while {($x0 + $start * $site_width) % $track_pitch != 0} {
        incr start
    }

    set x [expr {$x0 + $start * $site_width}]
    for {set k 0} {$k < 14} {incr k} {
        set inst [$block findInst $prefix$k]
        if {$inst == "NULL"} {
            error "fixed row: instance $prefix$k is missing"
        }
        if {$k < 7} {
            set orient $row_orient
        } elseif {$row_orient == "R0"} {
            set orient MY
        } else {
            set orient R180
        }
        place_inst -name $prefix$k -location [list [expr {$x / 1000.0}] [expr {$y0 / 1000.0}]] -orientation $orient -status FIRM
        puts "$prefix$k at x = [expr {$x / 1000.0}] um, phase [expr {($x % $track_pitch) / 1000.0}] um, $orient"
        set x [expr {$x + [[$inst getMaster] getWidth]}]
    }
}
