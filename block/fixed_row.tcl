# fourteen synchronisers abutted in the lowest row: the cell is 50 sites wide and 50 x 0.48 um is one
# 0.06 um phase past a multiple of the 0.42 um Metal2 pitch, so neighbours step through the seven phases;
# the first seven stand as drawn and the next seven mirrored
set block [ord::get_db_block]
set site_width 480
set track_pitch 420
set row [lindex [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]] 0]
set origin [$row getOrigin]
set x0 [lindex $origin 0]
set y0 [lindex $origin 1]
set row_orient [$row getOrient]

set start 0
while {($x0 + $start * $site_width) % $track_pitch != 0} {
    incr start
}

for {set k 0} {$k < 14} {incr k} {
    set inst [$block findInst fixed$k]
    if {$inst == "NULL"} {
        error "fixed row: instance fixed$k is missing"
    }
    set width [[$inst getMaster] getWidth]
    set x [expr {$x0 + $start * $site_width + $k * $width}]
    if {$k < 7} {
        set orient $row_orient
    } elseif {$row_orient == "R0"} {
        set orient MY
    } else {
        set orient R180
    }
    place_inst -name fixed$k -location [list [expr {$x / 1000.0}] [expr {$y0 / 1000.0}]] -orientation $orient -status FIRM
    puts "fixed$k at x = [expr {$x / 1000.0}] um, phase [expr {($x % $track_pitch) / 1000.0}] um, $orient"
}
