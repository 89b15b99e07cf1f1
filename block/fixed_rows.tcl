# two fixed rows for each drawn cell, from the lowest row up: seven instances as drawn in the first, at all
# seven phases of the 0.48 um sites against the 0.42 um Metal2 tracks, and seven mirrored in x in the next
# (MY in an R0 row, R180 in the platform's flipped MX row), so pin access is tried in all fourteen cases
source [file join [file dirname [info script]] fixed_sites.tcl]

set block [ord::get_db_block]
set site_width 480
set track_pitch 420
set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]

set index 0
foreach prefix {fixed dfixed rfixed sfixed} {
    foreach half {0 1} {
        set row [lindex $rows $index]
        incr index
        set origin [$row getOrigin]
        set x0 [lindex $origin 0]
        set y0 [lindex $origin 1]
        set row_orient [$row getOrient]

        if {$half == 0} {
            set orient $row_orient
        } elseif {$row_orient == "R0"} {
            set orient MY
        } else {
            set orient R180
        }

        set first [$block findInst ${prefix}[expr {7 * $half}]]
        if {$first == "NULL"} {
            error "fixed rows: instance ${prefix}[expr {7 * $half}] is missing"
        }
        set width [expr {[[$first getMaster] getWidth] / $site_width}]
        set k [expr {7 * $half}]
        foreach site [fixed_sites $width 7] {
            set name $prefix$k
            if {[$block findInst $name] == "NULL"} {
                error "fixed rows: instance $name is missing"
            }
            set x [expr {$x0 + $site * $site_width}]
            if {$x + $width * $site_width > [[$row getBBox] xMax]} {
                error "fixed rows: $name at x = [expr {$x / 1000.0}] um runs past the end of its row"
            }
            place_inst -name $name -location [list [expr {$x / 1000.0}] [expr {$y0 / 1000.0}]] -orientation $orient -status FIRM
            # a cell mirrored in x meets the tracks from its right side
            set edge [expr {$half ? $x + $width * $site_width : $x}]
            puts "$name at x = [expr {$x / 1000.0}] um, $orient, phase [expr {($edge % $track_pitch) / 1000.0}] um"
            incr k
        }
    }
}
