# Paint one bitcell in Magic, check it and write CELL.mag and CELL.gds

set here [file dirname [file normalize [info script]]]

proc build_fail {message} {
    puts stderr "build.tcl: $message"
    exit 1
}

foreach name {LOWRAD_CELL LOWRAD_SIZING LOWRAD_OUT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        build_fail "$name is not set"
    }
}
set cell $env(LOWRAD_CELL)
set out $env(LOWRAD_OUT)
set generator [file join $here $cell.tcl]
if {![file isfile $generator]} {
    build_fail "no generator for cell $cell"
}

# geometry, the same that --geometry reports
if {[catch {
    source $generator
    lowrad::$cell $env(LOWRAD_SIZING)
} result]} {
    build_fail $result
}
lassign $result width height

# paint
drc off
units internal
snap internal
if {[catch {
    cellname create $cell
    load $cell
    lowrad::paint_magic
    property FIXED_BBOX "0 0 [expr {$width / 5}] [expr {$height / 5}]"
} message]} {
    build_fail "painting failed: $message $::errorInfo"
}

# full rules, as at sign-off
source [file join $here drc.tcl]
set count [full_drc]
if {$count > 0} {
    build_fail "$cell has $count DRC errors"
}

if {[catch {
    file mkdir $out
    cd $out
    save $cell
    gds write $cell.gds
} message]} {
    build_fail $message
}
puts "build.tcl: $cell [expr {$width / 1000.0}] x [expr {$height / 1000.0}] um, no DRC errors, written to $out"
exit 0
