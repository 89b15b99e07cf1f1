# sites, counted from the row's first site, at which count instances of a cell stand side by
# side. 0.48 um sites against 0.42 um tracks repeat every seven sites, so each instance abuts the one before
# unless that puts its origin at a phase already taken, and then stands one site further on; seven instances
# of any width take all seven phases
proc fixed_sites {width count} {
    set sites {}
    set taken {}
    set site 0
    for {set k 0} {$k < $count} {incr k} {
        while {[expr {$site % 7}] in $taken} {
            incr site
        }
        lappend sites $site
        lappend taken [expr {$site % 7}]
        incr site $width
    }
    return $sites
}
