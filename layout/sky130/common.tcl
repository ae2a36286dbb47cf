# Shared drawing rules and helpers for the SKY130 bitcell generators

package require json

namespace eval lowrad {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # SKY130 logic rules used by both cells, in nm
    variable rule
    array set rule {
        cut 170
        cut_gate 55
        diff_end 125
        diff_space 270
        diff_well 340
        pdiff_well 180
        poly_over 130
        poly_space 210
        poly_width 150
        poly_diff 75
        sd_ext 250
        pc_diff 190
        pc_pdiff 235
        pc_poly 50
        pc_poly_long 80
        li_space 170
        li_over 80
        mcon_m1 30
        mcon_m1_long 60
        m1_space 140
        via 260
        via_m 30
        rail_half 115
        implant 125
        implant_space 380
        tap_licon 120
        ntap_end 125
        licon_side 60
        ntap_well 180
    }

    variable rects {}
    variable labels {}
    variable netlist {}
    variable junction
    variable cx
    variable gl
    variable placed
}

proc lowrad::fail {message} {
    puts stderr "lowrad layout: $message"
    exit 1
}

# Sizing file

proc lowrad::nm {um} {
    expr {5 * round($um * 200.0)}
}

proc lowrad::read_sizing {path keys {alone {}}} {
    if {![file isfile $path]} {
        error "sizing file not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} data]} {
        error "$path: not valid JSON"
    }
    if {[catch {dict get $data sizes} sizes]} {
        error "$path: no \"sizes\" object"
    }
    set result {}
    foreach key $keys {
        if {![dict exists $sizes $key]} {
            error "$path: size $key missing"
        }
        dict set result $key [positive_nm $path "size $key" [dict get $sizes $key]]
    }

    # Devices sized alone. alone maps each device that the generator can
    # draw apart from its role to the role's width and length keys, and the
    # result gets w_DEVICE and l_DEVICE for each of them.
    set own {}
    if {[dict exists $data devices]} {
        set own [dict get $data devices]
        if {![is_dict $own]} {
            error "$path: \"devices\" is not an object"
        }
    }
    dict for {device entry} $own {
        if {![dict exists $alone $device]} {
            if {[dict size $alone] == 0} {
                error "$path: devices.$device: no device of this cell can be sized alone"
            }
            error "$path: devices.$device: only [join [dict keys $alone] {, }] can be sized alone"
        }
        if {![is_dict $entry] || [dict size $entry] == 0} {
            error "$path: devices.$device is not an object with w or l"
        }
        dict for {key value} $entry {
            if {$key ni {w l}} {
                error "$path: devices.$device has unknown key $key (only w and l)"
            }
            positive_nm $path "devices.$device.$key" $value
        }
    }
    dict for {device roles} $alone {
        foreach key {w l} role $roles {
            set value [dict get $result $role]
            if {[dict exists $own $device $key]} {
                set value [nm [dict get $own $device $key]]
            }
            dict set result ${key}_$device $value
        }
    }
    return $result
}

proc lowrad::positive_nm {path what value} {
    if {![string is double -strict $value] || !($value > 0 && $value < 1e6)} {
        error "$path: $what is not a positive number"
    }
    nm $value
}

proc lowrad::is_dict {value} {
    expr {[string is list $value] && [llength $value] % 2 == 0}
}

# Kit-neutral netlist, for drain and source of each device

proc lowrad::read_netlist {cell} {
    variable root
    variable netlist
    set path [file join $root cells $cell.spice]
    if {![file isfile $path]} {
        error "netlist not found: $path"
    }
    set channel [open $path r]
    set netlist {}
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 6 && [string match -nocase {M*} [lindex $words 0]]} {
            lassign $words name drain gate source body model
            dict set netlist [string range $name 1 end] \
                [dict create drain $drain gate $gate source $source model $model]
        }
    }
    close $channel
    return $netlist
}

# Shapes, in nm

proc lowrad::rect {layer x0 y0 x1 y1} {
    variable rects
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    lappend rects [list $layer $x0 $y0 $x1 $y1]
}

proc lowrad::label {text layer x0 y0 x1 y1 {port 0}} {
    variable labels
    lappend labels [list $text $layer $x0 $y0 $x1 $y1 $port]
}

proc lowrad::reset {} {
    variable rects {}
    variable labels {}
    variable placed
    variable junction
    variable cx
    variable gl
    array unset placed
    array unset junction
    array unset cx
    array unset gl
}

# Contact cut with its local interconnect pad, stretched along y
proc lowrad::contact {type x y} {
    variable rule
    set half [expr {$rule(cut) / 2}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect li [expr {$x - $half}] [expr {$y - $half - $rule(li_over)}] \
        [expr {$x + $half}] [expr {$y + $half + $rule(li_over)}]
}

proc lowrad::mcon {x y} {
    variable rule
    set half [expr {$rule(cut) / 2}]
    rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# li, mcon, m1 and via1 stacked on a contact, with m2 running the full height
proc lowrad::via_stack {x y height} {
    variable rule
    mcon $x $y
    set half [expr {$rule(via) / 2}]
    rect m1 [expr {$x - $half}] [expr {$y - $half - $rule(via_m)}] \
        [expr {$x + $half}] [expr {$y + $half + $rule(via_m)}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m2 [expr {$x - $half}] 0 [expr {$x + $half}] $height
}

# Left edge of a poly contact cut centred on a gate
proc lowrad::centred_cut {gate_left length} {
    variable rule
    expr {$gate_left + 5 * int(floor(($length - $rule(cut)) / 10.0))}
}

# Left edge of a cut pushed right until its poly pad is flush with the
# gate's left edge
proc lowrad::right_cut {gate_left length} {
    variable rule
    expr {max([centred_cut $gate_left $length], $gate_left + $rule(pc_poly))}
}

# Right edge of the poly pad around a cut
proc lowrad::pad_right {gate_left length x0} {
    variable rule
    expr {max($x0 + $rule(cut) + $rule(pc_poly), $gate_left + $length)}
}

# Poly contact on a gate, centred unless x0 is given, with its poly pad and
# local interconnect. The poly pad takes the longer overlap in y, or in x
# when long is x; the li pad takes the longer one in x.
proc lowrad::poly_contact {gate_left length y0 {x0 ""} {long y}} {
    variable rule
    if {$x0 eq ""} {
        set x0 [centred_cut $gate_left $length]
    }
    set x1 [expr {$x0 + $rule(cut)}]
    set y1 [expr {$y0 + $rule(cut)}]
    if {$long eq "x"} {
        set side $rule(pc_poly_long)
        set end $rule(pc_poly)
    } else {
        set side $rule(pc_poly)
        set end $rule(pc_poly_long)
    }
    rect pc $x0 $y0 $x1 $y1
    rect poly [expr {min($x0 - $side, $gate_left)}] [expr {$y0 - $end}] \
        [expr {max($x1 + $side, $gate_left + $length)}] [expr {$y1 + $end}]
    rect li [expr {$x0 - $rule(li_over)}] $y0 [expr {$x1 + $rule(li_over)}] $y1
    return [list $x0 $y0 $x1 $y1]
}

# Gate contact with an li route sideways to a contact column, then along
# the column to the contact at contact_y
proc lowrad::gate_route {gate_left length y0 column contact_y {x0 ""} {long y}} {
    variable rule
    variable cx
    set half [expr {$rule(cut) / 2}]
    set y1 [expr {$y0 + $rule(cut)}]
    set x $cx($column)
    set pad [poly_contact $gate_left $length $y0 $x0 $long]
    if {$x > [lindex $pad 2]} {
        rect li [lindex $pad 0] $y0 [expr {$x + $half}] $y1
    } else {
        rect li [expr {$x - $half}] $y0 [lindex $pad 2] $y1
    }
    rect li [expr {$x - $half}] [expr {min($contact_y, $y0)}] [expr {$x + $half}] [expr {max($contact_y, $y1)}]
}

# Poly contact off to the side of a gate, over a free contact column, joined
# to the gate by a poly branch. The li pad takes the longer overlap in x, the
# poly pad in x or in y as the neighbours allow.
proc lowrad::branch_contact {x gate_left length y0 {long x}} {
    variable rule
    set half [expr {$rule(cut) / 2}]
    set y1 [expr {$y0 + $rule(cut)}]
    if {$long eq "x"} {
        set side [expr {$half + $rule(pc_poly_long)}]
        set end $rule(pc_poly)
    } else {
        set side [expr {$half + $rule(pc_poly)}]
        set end $rule(pc_poly_long)
    }
    rect pc [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    rect poly [expr {min($x - $side, $gate_left)}] [expr {$y0 - $end}] \
        [expr {max($x + $side, $gate_left + $length)}] [expr {$y1 + $end}]
    rect li [expr {$x - $half - $rule(li_over)}] $y0 [expr {$x + $half + $rule(li_over)}] $y1
    mcon $x [expr {$y0 + $half}]
    return [expr {$y0 + $half}]
}

# Horizontal metal1 line through the whole tile
proc lowrad::track {width y} {
    rect m1 0 [expr {$y - 115}] $width [expr {$y + 115}]
}

# Rows of transistors

# Column centres and gate left edges from the rows that share them.
# A row is a list of {col K NET} and {gate POS DEVICE W L} items.
proc lowrad::place_columns {x_start rows} {
    variable rule
    variable cx
    variable gl
    set last 0
    foreach row $rows {
        foreach item $row {
            if {[lindex $item 0] eq "gate"} {
                set pos [lindex $item 1]
                set length [lindex $item 4]
                if {![info exists widest($pos)] || $length > $widest($pos)} {
                    set widest($pos) $length
                }
                set last [expr {max($last, $pos)}]
            }
        }
        # a width step inside a shared column needs room for the source/drain extension
        for {set i 2} {$i < [llength $row] - 2} {incr i 2} {
            set before [lindex $row [expr {$i - 1}]]
            set after [lindex $row [expr {$i + 1}]]
            if {[lindex $before 3] != [lindex $after 3]} {
                set step([lindex [lindex $row $i] 1]) 1
            }
        }
    }
    set cx(1) [expr {$x_start + $rule(diff_end)}]
    set span [expr {2 * ($rule(cut_gate) + $rule(cut) / 2)}]
    # 5 nm over the sum keeps the contact centred on the grid
    set stepped [expr {$rule(sd_ext) + $rule(poly_diff) + 5}]
    set gl(1) [expr {$cx(1) + $span / 2}]
    for {set pos 1} {$pos <= $last} {incr pos} {
        set next [expr {$pos + 1}]
        set gap [expr {[info exists step($next)] ? $stepped : $span}]
        if {$next == $last + 1} {
            set gap $span
        }
        set cx($next) [expr {$gl($pos) + $widest($pos) + $gap / 2}]
        if {$next <= $last} {
            set gl($next) [expr {$cx($next) + $gap / 2}]
        }
    }
}

# Draw one diffusion row. Diffusion grows up or down from base. Contacts
# sit in the middle of the narrower neighbour, or with at base as near the
# base edge as the enclosure allows. Junction pieces go to the shared-region
# tally.
proc lowrad::row {kind base direction row {at middle}} {
    variable rule
    variable cx
    variable gl
    variable placed
    variable netlist
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cut [expr {$kind eq "n" ? "ndc" : "pdc"}]

    # device spans
    set count [llength $row]
    for {set i 1} {$i < $count} {incr i 2} {
        lassign [lindex $row $i] - pos name width length
        if {$direction eq "up"} {
            set y0 $base
            set y1 [expr {$base + $width}]
        } else {
            set y0 [expr {$base - $width}]
            set y1 $base
        }
        set placed($name) [list $kind $pos $gl($pos) $length $y0 $y1 $width]
    }

    # diffusion between gates, column by column
    for {set i 0} {$i < $count} {incr i 2} {
        lassign [lindex $row $i] - column net
        set x $cx($column)
        set neighbours {}
        set pieces {}
        set channels {}
        set left [expr {$i > 0 ? [lindex [lindex $row [expr {$i - 1}]] 2] : ""}]
        set right [expr {$i < $count - 1 ? [lindex [lindex $row [expr {$i + 1}]] 2] : ""}]
        set boundary $x
        if {$left ne "" && $right ne ""} {
            lassign $placed($left) - - left_gate left_length - - left_width
            lassign $placed($right) - - right_gate - - - right_width
            if {$left_width > $right_width} {
                set boundary [expr {$left_gate + $left_length + $rule(sd_ext)}]
            } elseif {$right_width > $left_width} {
                set boundary [expr {$right_gate - $rule(sd_ext)}]
            }
        }
        set narrow {}
        if {$left ne ""} {
            lassign $placed($left) - - gate length y0 y1 width
            set end [expr {$right eq "" ? $x + $rule(diff_end) : $boundary}]
            lappend pieces [list [expr {$gate + $length}] $y0 $end $y1]
            lappend channels [list $gate $y0 [expr {$gate + $length}] $y1]
            lappend neighbours $left
            lappend narrow $y0 $y1 $width
        }
        if {$right ne ""} {
            lassign $placed($right) - - gate length y0 y1 width
            set start [expr {$left eq "" ? $x - $rule(diff_end) : $boundary}]
            lappend pieces [list $start $y0 $gate $y1]
            lappend channels [list $gate $y0 [expr {$gate + $length}] $y1]
            lappend neighbours $right
            if {$narrow eq "" || $width < [lindex $narrow 2]} {
                set narrow [list $y0 $y1 $width]
            }
        }
        foreach piece $pieces {
            rect $diff {*}$piece
        }
        lassign $narrow y0 y1
        set y [expr {5 * int(round(($y0 + $y1) / 10.0))}]
        if {$at eq "base"} {
            set inset [expr {$rule(licon_side) + $rule(cut) / 2}]
            set y [expr {$direction eq "up" ? $base + $inset : $base - $inset}]
        }
        contact $cut $x $y
        share $net $neighbours $pieces $channels
        set contacts($column) $y
    }

    # channels under poly, with end caps
    for {set i 1} {$i < $count} {incr i 2} {
        set name [lindex [lindex $row $i] 2]
        lassign $placed($name) - - gate length y0 y1
        rect $diff $gate $y0 [expr {$gate + $length}] $y1
        rect poly $gate [expr {$y0 - $rule(poly_over)}] [expr {$gate + $length}] [expr {$y1 + $rule(poly_over)}]
    }
    return [array get contacts]
}

# Junctions

# Area and perimeter of a union of rectangles; edges against a channel do not count
proc lowrad::region {pieces channels} {
    set xs {}
    set ys {}
    foreach shape [concat $pieces $channels] {
        lassign $shape x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set mx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
            set my [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
            set state($i,$j) 0
            foreach shape $channels {
                lassign $shape x0 y0 x1 y1
                if {$mx > $x0 && $mx < $x1 && $my > $y0 && $my < $y1} {
                    set state($i,$j) 2
                }
            }
            foreach shape $pieces {
                lassign $shape x0 y0 x1 y1
                if {$mx > $x0 && $mx < $x1 && $my > $y0 && $my < $y1} {
                    set state($i,$j) 1
                }
            }
        }
    }
    set area 0
    set perimeter 0
    for {set i 0} {$i < $nx} {incr i} {
        set width [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
        for {set j 0} {$j < $ny} {incr j} {
            if {$state($i,$j) != 1} continue
            set height [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
            incr area [expr {$width * $height}]
            foreach {di dj length} [list -1 0 $height 1 0 $height 0 -1 $width 0 1 $width] {
                set key "[expr {$i + $di}],[expr {$j + $dj}]"
                if {![info exists state($key)] || $state($key) == 0} {
                    incr perimeter $length
                }
            }
        }
    }
    return [list $area $perimeter]
}

proc lowrad::share {net neighbours pieces channels} {
    variable junction
    variable netlist
    lassign [region $pieces $channels] area perimeter
    set count [llength $neighbours]
    foreach name $neighbours {
        set device [dict get $netlist $name]
        if {[dict get $device drain] eq $net} {
            set terminal d
        } elseif {[dict get $device source] eq $net} {
            set terminal s
        } else {
            error "device $name has no terminal on $net"
        }
        if {[info exists junction($name,$terminal)]} {
            error "device $name: second diffusion on its $terminal terminal"
        }
        set junction($name,$terminal) [list [expr {double($area) / $count}] [expr {double($perimeter) / $count}]]
    }
}

# Isolated tap around one licon at x0 y0, with the tap's enclosure of the
# cut on each side (left right below above) and the li pad long in x or y
proc lowrad::tap {kind x0 y0 enclosure long} {
    variable rule
    lassign $enclosure left right below above
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cut [expr {$kind eq "p" ? "psc" : "nsc"}]
    set x1 [expr {$x0 + $rule(cut)}]
    set y1 [expr {$y0 + $rule(cut)}]
    rect $diff [expr {$x0 - $left}] [expr {$y0 - $below}] [expr {$x1 + $right}] [expr {$y1 + $above}]
    rect $cut $x0 $y0 $x1 $y1
    if {$long eq "x"} {
        rect li [expr {$x0 - $rule(li_over)}] $y0 [expr {$x1 + $rule(li_over)}] $y1
    } else {
        rect li $x0 [expr {$y0 - $rule(li_over)}] $x1 [expr {$y1 + $rule(li_over)}]
    }
}

# Well, bit lines and port labels in port order
proc lowrad::frame {width height well bit_lines tracks} {
    variable rule
    # The well reaches past the tile's edges, under the vdd rail's overhang
    # and 0.045 um to the sides, so that a pfet row or tap as near an edge as
    # the diffusion spacing allows is enclosed in a lone tile too. Mirrored
    # tiles share it.
    set reach [well_reach]
    rect nwell -$reach $well [expr {$width + $reach}] [expr {$height + $rule(rail_half)}]

    set middle [expr {5 * ($height / 10)}]
    set port 0
    foreach {name x y} $bit_lines {
        via_stack $x $y $height
        label $name m2 [expr {$x - 130}] $middle [expr {$x + 130}] [expr {$middle + 100}] [incr port]
    }
    foreach {name y} $tracks {
        label $name m1 0 [expr {$y - 115}] $width [expr {$y + 115}] [incr port]
    }
    label vdd m1 0 [expr {$height - 115}] $width $height [incr port]
    label vss m1 0 0 $width 115 [incr port]
}

# How far the well reaches past the side edges
proc lowrad::well_reach {} {
    variable rule
    expr {$rule(pdiff_well) - $rule(diff_space) / 2}
}

# mcon at x y and its metal1 strap to a rail. The strap takes the longer
# mcon overlap in x.
proc lowrad::rail_strap {x y rail} {
    variable rule
    set half [expr {$rule(cut) / 2}]
    set left [expr {$x - $half - $rule(mcon_m1_long)}]
    set right [expr {$x + $half + $rule(mcon_m1_long)}]
    mcon $x $y
    if {$y > $rail} {
        rect m1 $left $rail $right [expr {$y + $half + $rule(mcon_m1)}]
    } else {
        rect m1 $left [expr {$y - $half - $rule(mcon_m1)}] $right $rail
    }
}

# vss contact strapped to the bottom rail. The mcon drops down the li when
# the word line track crosses the nfet row above it.
proc lowrad::sink {x contact_y track_y} {
    variable rule
    set half [expr {$rule(cut) / 2}]
    set y [expr {min($contact_y, $track_y - 115 - $rule(m1_space) - $rule(mcon_m1) - $half)}]
    if {$y < $contact_y} {
        rect li [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $contact_y
    }
    rail_strap $x $y 0
}

# Supply rails centred on the bottom and top edges
proc lowrad::rails {width height} {
    variable rule
    rect m1 0 [expr {-$rule(rail_half)}] $width $rule(rail_half)
    rect m1 0 [expr {$height - $rule(rail_half)}] $width [expr {$height + $rule(rail_half)}]
}

# Output

proc lowrad::um {value {scale 1e-3}} {
    expr {double(round($value * $scale * 1e4)) / 1e4}
}

proc lowrad::geometry_json {cell width height tie_free_width tie_free_height} {
    variable netlist
    variable junction
    set entries {}
    dict for {name device} $netlist {
        foreach terminal {d s} {
            if {![info exists junction($name,$terminal)]} {
                error "device $name: no diffusion drawn on its $terminal terminal"
            }
        }
        lassign $junction($name,d) ad pd
        lassign $junction($name,s) as ps
        lappend entries [format {"%s": {"ad": %s, "as": %s, "pd": %s, "ps": %s}} $name \
            [um $ad 1e-6] [um $as 1e-6] [um $pd] [um $ps]]
    }
    set ties [expr {$width * $height - $tie_free_width * $tie_free_height}]
    return [format {{"cell": "%s", "width_um": %s, "height_um": %s, "tie_free_width_um": %s, "tie_free_height_um": %s, "ties_um2": %s, "devices": {%s}}} \
        $cell [um $width] [um $height] [um $tie_free_width] [um $tie_free_height] [um $ties 1e-6] [join $entries {, }]]
}

# Magic

proc lowrad::paint_magic {} {
    variable rects
    variable labels
    # diffusion before poly so that transistors form, contacts last
    set order {nwell ndiff pdiff psd nsd poly ndc pdc psc nsc pc li mcon m1 via1 m2}
    foreach layer $order {
        foreach shape $rects {
            if {[lindex $shape 0] ne $layer} continue
            lassign $shape - x0 y0 x1 y1
            box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
            paint $layer
        }
    }
    foreach entry $labels {
        lassign $entry text layer x0 y0 x1 y1 port
        box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
        uplevel #0 [list label $text c $layer]
        if {$port > 0} {
            port make $port
        }
    }
}

# Entry from tclsh: CELL.tcl --geometry SIZING.json
proc lowrad::main {cell argv} {
    if {[llength $argv] != 2 || [lindex $argv 0] ne "--geometry"} {
        puts stderr "usage: tclsh $cell.tcl --geometry SIZING.json"
        exit 2
    }
    if {[catch {::lowrad::$cell [lindex $argv 1]} result]} {
        fail $result
    }
    puts [geometry_json $cell {*}$result]
}
