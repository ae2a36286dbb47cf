# Place a built tile as a mirrored array, check it flat and write CELL_2x2.mag and CELL_2x2.gds

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set kit [file tail $here]

proc array_fail {message} {
    puts stderr "array.tcl: $message"
    exit 1
}

foreach name {LOWRAD_CELL LOWRAD_OUT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        array_fail "$name is not set"
    }
}
set tile $env(LOWRAD_CELL)
set out [file normalize $env(LOWRAD_OUT)]
set top ${tile}_2x2

# Ports and instances come from the array netlist that lowrad array typed
# out, so that layout and schematic name the same nets and instances.
proc read_array {path name tile} {
    if {![file isfile $path]} {
        array_fail "array netlist not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set ports {}
    set instances {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set ports [lrange $words 2 end]
        } elseif {[string match {x*} $first]} {
            if {[lindex $words end] ne $tile} {
                array_fail "$path: [lindex $words 0] is no $tile"
            }
            if {![regexp {^X?r(\d+)c(\d+)$} [lindex $words 0] - row column]} {
                array_fail "$path: instance [lindex $words 0] is not named Xr<row>c<column>"
            }
            lappend instances [list [lindex $words 0] $row $column [lrange $words 1 end-1]]
        }
    }
    if {$ports eq "" || $instances eq ""} {
        array_fail "$path: no .subckt $name with instances of $tile"
    }
    return [list $ports $instances]
}

# Layer of each label in a .mag file. Magic's setlabel reports every label
# under the box, and a track label overlaps the storage node labels, so the
# layer is read from the file instead.
proc label_layers {path} {
    set channel [open $path r]
    set layers {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^[rf]label\s+(\S+)\s.*\s(\S+)$} $line - layer text]} {
            dict set layers $text $layer
        }
    }
    close $channel
    return $layers
}

lassign [read_array [file join $root cells $kit $top.spice] $top $tile] ports instances

# tile outline and port labels, all taken from the built tile
if {![file isfile [file join $out $tile.mag]]} {
    array_fail "tile not built: [file join $out $tile.mag]"
}
cd $out
file delete -force $top.mag $top.gds
drc off
units internal
snap internal
load $tile
if {[catch {property FIXED_BBOX} bbox] || [llength $bbox] != 4} {
    array_fail "$tile has no FIXED_BBOX"
}
lassign $bbox x0 y0 x1 y1
set width [expr {$x1 - $x0}]
set height [expr {$y1 - $y0}]
set layers [label_layers $tile.mag]
select top cell
set tile_ports {}
for {set index [port first]} {$index > 0} {set index [port $index next]} {
    set name [port $index name]
    findlabel $name
    lappend tile_ports $name
    set label($name) [box values]
    if {![dict exists $layers $name]} {
        array_fail "$tile.mag: no label $name"
    }
}

# Where a tile coordinate lands in column or row index. An odd index is
# mirrored, so each tile abuts its mirror image across every shared edge.
proc place {index origin size value} {
    set start [expr {$origin + $index * $size}]
    if {$index % 2} {
        return [expr {$start + $size - ($value - $origin)}]
    }
    expr {$start + $value - $origin}
}

proc place_box {row column rect} {
    global x0 y0 width height
    lassign $rect left bottom right upper
    set xs [list [place $column $x0 $width $left] [place $column $x0 $width $right]]
    set ys [list [place $row $y0 $height $bottom] [place $row $y0 $height $upper]]
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# placement
set rows 0
set columns 0
if {[catch {
    cellname create $top
    load $top
    foreach instance $instances {
        lassign $instance name row column nets
        if {[llength $nets] != [llength $tile_ports]} {
            error "$name has [llength $nets] nets, $tile has [llength $tile_ports] ports"
        }
        set orient [lindex {{} h v 180} [expr {$column % 2 + 2 * ($row % 2)}]]
        set parent [list [place $column $x0 $width $x0] [place $row $y0 $height $y0]]
        set use [getcell $tile {*}$orient child $x0 $y0 parent {*}$parent]
        select cell $use
        identify $name
        select clear
        set rows [expr {max($rows, $row + 1)}]
        set columns [expr {max($columns, $column + 1)}]
    }
} message]} {
    array_fail "placement failed: $message"
}

# Port labels in netlist order. A bit line runs unbroken down its column
# and takes one label. Rails and tracks are labelled in every row, because
# the rows that turn their vss rails outwards leave them as separate pieces.
# Net k of an instance is tile port k, because the tile's port labels follow
# its subcircuit, which signoff holds them to.
set index 0
foreach port $ports {
    incr index
    set pieces {}
    foreach instance $instances {
        lassign $instance name row column nets
        set at [lsearch -exact $nets $port]
        if {$at >= 0} {
            lappend pieces [list $row $column [lindex $tile_ports $at]]
        }
    }
    if {$pieces eq ""} {
        array_fail "port $port reaches no tile"
    }
    if {[llength [lsort -unique [lmap piece $pieces {lindex $piece 1}]]] == 1} {
        set pieces [lrange $pieces 0 0]
    }
    set done {}
    foreach piece $pieces {
        lassign $piece row column name
        if {$row in $done} continue
        lappend done $row
        box values {*}[place_box $row $column $label($name)]
        label $port c [dict get $layers $name]
        port make $index
    }
}
property FIXED_BBOX "$x0 $y0 [expr {$x0 + $columns * $width}] [expr {$y0 + $rows * $height}]"

# full rules on the flattened array, as at sign-off
flatten ${top}_flat
load ${top}_flat
source [file join $here drc.tcl]
set count [full_drc]
if {$count > 0} {
    array_fail "$top has $count DRC errors"
}

if {[catch {
    load $top
    save $top
    gds write $top.gds
} message]} {
    array_fail $message
}
puts [format "array.tcl: %s, %d x %d %s tiles of %.3f x %.3f um, no DRC errors, written to %s" \
    $top $rows $columns $tile [expr {$width * 0.005}] [expr {$height * 0.005}] $env(LOWRAD_OUT)]
exit 0
