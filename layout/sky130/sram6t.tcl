# sram6t bitcell tile for SKY130, drawn from a sizing file

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc lowrad::sram6t {sizing} {
    variable rule
    variable cx
    variable gl
    variable placed
    reset
    read_netlist sram6t
    set size [read_sizing $sizing {w_inv_n l_inv_n w_inv_p l_inv_p w_access l_access}]
    dict with size {}

    # columns bl q vss qb blb, the pfet row on the middle three
    set nrow [list {col 1 bl} [list gate 1 al $w_access $l_access] {col 2 q} \
        [list gate 2 na $w_inv_n $l_inv_n] {col 3 vss} [list gate 3 nb $w_inv_n $l_inv_n] \
        {col 4 qb} [list gate 4 ar $w_access $l_access] {col 5 blb}]
    set prow [list {col 2 q} [list gate 2 pa $w_inv_p $l_inv_p] {col 3 vdd} \
        [list gate 3 pb $w_inv_p $l_inv_p] {col 4 qb}]
    place_columns [expr {$rule(diff_space) / 2}] [list $nrow $prow]
    set cut $rule(cut)
    # the n-tap beside the pfet row widens the tile only where the well's reach cannot hold it
    set tie_free_width [expr {$cx(5) + $rule(diff_end) + $rule(diff_space) / 2}]
    set ntap_x0 [expr {$cx(4) + $rule(diff_end) + $rule(diff_space)}]
    set width [expr {max($tie_free_width, $ntap_x0 + $cut + $rule(ntap_well) - [well_reach])}]
    set half [expr {$cut / 2}]

    # Heights, bottom up: q onto the nb/pb gate, nfet row, word line
    # contacts, pfet row, qb onto the na/pa gate. The word line contacts sit
    # just over the access devices, inside the nfet row when those are the
    # narrower ones. The pad on the nb gate lies long in x where it clears
    # the ends of the na and ar gates, which saves 30 nm at the bottom edge.
    set low [expr {$gl(2) + $l_inv_n + $rule(poly_space) + $rule(pc_poly_long)}]
    set high [expr {$gl(4) - $rule(poly_space) - $rule(pc_poly_long) - $cut}]
    set q_x0 [expr {max($low, min([centred_cut $gl(3) $l_inv_n], $high))}]
    if {$low <= $high} {
        set q_long x
        set q_y0 [expr {$rule(pc_poly) + $rule(poly_space) / 2}]
    } else {
        set q_long y
        set q_x0 [centred_cut $gl(3) $l_inv_n]
        set q_y0 [expr {$rule(pc_poly_long) + $rule(poly_space) / 2}]
    }
    set n_bottom [expr {$q_y0 + $cut + $rule(pc_diff)}]
    set n_top [expr {$n_bottom + max($w_access, $w_inv_n)}]
    set wl_y0 [expr {$n_bottom + $w_access + $rule(pc_diff)}]
    set p_bottom [expr {max($n_top + $rule(diff_well) + $rule(pdiff_well), $wl_y0 + $cut + $rule(pc_pdiff))}]
    set p_top [expr {$p_bottom + $w_inv_p}]
    set p_middle [expr {5 * int(round((2 * $p_top - $w_inv_p) / 10.0))}]
    set qb_y0 [expr {$p_middle + $half + $rule(li_over) + $rule(li_space)}]
    set branch_top [expr {$p_top + $rule(poly_diff) + $rule(poly_width)}]
    set height [expr {max($qb_y0 + $cut + $rule(li_space) / 2, $branch_top + $rule(poly_space) / 2)}]

    # rows
    array set ncut [row n $n_bottom up $nrow]
    array set pcut [row p $p_top down $prow]

    # inverter gates run through from row to row
    foreach {lower upper} {na pa nb pb} {
        lassign $placed($lower) - - x length - top
        lassign $placed($upper) - - - upper_length bottom
        rect poly $x [expr {$top + $rule(poly_over)}] [expr {$x + min($length, $upper_length)}] \
            [expr {$bottom - $rule(poly_over)}]
    }

    # cross-coupling on li: q below the nfet row, qb over the pfet row
    lassign $placed(nb) - - x length
    gate_route $x $length $q_y0 2 $ncut(2) $q_x0 $q_long
    rect poly $x [expr {$q_y0 + $cut}] [expr {$x + $length}] $n_bottom

    # The pa gate runs over the top of the pfet row to a contact beside it,
    # above the bit line column, so that the contact keeps clear of the pdiff
    # without a band of its own. li takes qb over the row to the contact.
    set x [expr {$cx(2) - $rule(diff_end) - $rule(pc_pdiff) - $half}]
    set pc_y0 [expr {$branch_top - $rule(pc_poly) - $cut}]
    set pc_y1 [expr {$pc_y0 + $cut}]
    rect pc [expr {$x - $half}] $pc_y0 [expr {$x + $half}] $pc_y1
    lassign $placed(pa) - - gate length
    rect poly [expr {$x - $half - $rule(pc_poly_long)}] [expr {$pc_y0 - $rule(pc_poly)}] \
        [expr {$x + $half + $rule(pc_poly_long)}] $branch_top
    rect poly [expr {$x - $half - $rule(pc_poly_long)}] [expr {$branch_top - $rule(poly_width)}] \
        [expr {$gate + $length}] $branch_top
    rect poly $gate $p_top [expr {$gate + $length}] $branch_top
    rect li [expr {$x - $half - $rule(li_over)}] $pc_y0 [expr {$x + $half + $rule(li_over)}] $pc_y1
    set y1 [expr {$qb_y0 + $cut}]
    rect li [expr {$x - $half}] [expr {min($pc_y0, $qb_y0)}] [expr {$x + $half}] [expr {max($pc_y1, $y1)}]
    rect li [expr {$x - $half}] $qb_y0 [expr {$cx(4) + $half}] $y1
    rect li [expr {$cx(4) - $half}] $pcut(4) [expr {$cx(4) + $half}] $y1

    # q and qb between the rows
    foreach column {2 4} {
        rect li [expr {$cx($column) - $half}] $ncut($column) [expr {$cx($column) + $half}] $pcut($column)
    }

    # word line: contacts beside the access gates, over the bit line columns
    foreach {device column} {al 1 ar 5} {
        lassign $placed($device) - - x length - top
        set wl_y [branch_contact $cx($column) $x $length $wl_y0 y]
        rect poly $x $top [expr {$x + $length}] $wl_y0
    }
    track $width $wl_y

    # supplies and ties
    rails $width $height
    sink $cx(3) $ncut(3) $wl_y
    rail_strap $cx(3) $pcut(3) $height
    set well [expr {$n_top + $rule(diff_well)}]

    # The p-tap sits right of the q contact under the nfet row, its licon
    # and mcon centred on the bottom edge so that they are their own mirror
    # image. The n-tap sits beside the end of the pfet row, high enough that
    # its nsdm keeps 0.38 um from the nfet row's. Its 0.125 um ends give the
    # 0.17 um wide n-tap its minimum area (nsd.10b).
    set x0 [expr {$q_x0 + $cut + max(2 * $rule(li_over) + $rule(li_space), $rule(pc_pdiff) + $rule(tap_licon))}]
    set above [expr {$n_bottom - $rule(diff_space) - $half}]
    tap p $x0 -$half [list $rule(tap_licon) $rule(tap_licon) [expr {$rule(rail_half) - $half - 5}] $above] x
    mcon [expr {$x0 + $half}] 0
    set y0 [expr {$n_top + 2 * $rule(implant) + $rule(implant_space) + $rule(ntap_end)}]
    tap n $ntap_x0 $y0 [list 0 0 $rule(ntap_end) $rule(ntap_end)] y
    rail_strap [expr {$ntap_x0 + $half}] [expr {$y0 + $half}] $height

    # bit lines and ports
    frame $width $height $well [list bl $cx(1) $ncut(1) blb $cx(5) $ncut(5)] \
        [list wl $wl_y]

    # storage nodes
    set between [expr {($n_top + $p_bottom) / 2 / 5 * 5}]
    label q li [expr {$cx(2) - $half}] $between [expr {$cx(2) + $half}] [expr {$between + 50}]
    label qb li [expr {$cx(4) - $half}] $between [expr {$cx(4) + $half}] [expr {$between + 50}]

    return [list $width $height $tie_free_width $height]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lowrad::main sram6t $::argv
}
