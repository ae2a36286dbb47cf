# Magic's full rules on the loaded cell, as at sign-off: prints each rule
# with up to four places and returns the count of errors

proc full_drc {} {
    drc on
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts stderr "DRC: $why ([llength $boxes])"
        foreach item [lrange $boxes 0 3] {
            puts stderr "    at [lmap value $item {format %.3f [expr {$value * 0.005}]}] um"
        }
    }
    return $count
}
