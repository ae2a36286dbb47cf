# ratf1 bitcell tile for SKY130, drawn from a sizing file

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc lowrad::ratf1 {sizing} {
    variable rule
    variable cx
    variable gl
    variable placed
    reset
    read_netlist ratf1
    set size [read_sizing $sizing {w_inv_n l_inv_n w_inv_p l_inv_p w_sw_n l_sw_n w_sw_p l_sw_p w_access l_access} \
        {snb {w_sw_n l_sw_n} spb {w_sw_p l_sw_p}}]
    dict with size {}

    # columns as in ratf2, with the switches into B on the left alone
    set nrow [list {col 1 bl} [list gate 1 al $w_access $l_access] {col 2 q} \
        [list gate 2 na $w_inv_n $l_inv_n] {col 3 vss} [list gate 3 nb $w_inv_n $l_inv_n] \
        {col 4 qb} [list gate 4 ar $w_access $l_access] {col 5 blb}]
    set prow [list {col 1 xpb} [list gate 1 spb $w_spb $l_spb] {col 2 q} \
        [list gate 2 pa $w_inv_p $l_inv_p] {col 3 vdd} [list gate 3 pb $w_inv_p $l_inv_p] {col 4 qb}]
    set switch [list {col 1 xnb} [list gate 1 snb $w_snb $l_snb] {col 2 q}]
    place_columns [expr {$rule(diff_space) / 2}] [list $nrow $prow $switch]
    set cut $rule(cut)
    set half [expr {$cut / 2}]
    # the n-tap beside the end of the pfet row widens the tile only where the well's reach cannot hold it
    set tie_free_width [expr {$cx(5) + $rule(diff_end) + $rule(diff_space) / 2}]
    set ntap_x0 [expr {$cx(4) + $rule(diff_end) + $rule(diff_space)}]
    set width [expr {max($tie_free_width, $ntap_x0 + $cut + $rule(ntap_well) - [well_reach])}]

    # Heights, bottom up: rl, nfet switch, its gate route and the qb route
    # onto the na gate, nfet row, word line and rlb contacts, pfet row, the
    # xpb route onto the pb gate. The rl track and the switch are placed as
    # in ratf2.
    set rl_y [expr {$rule(rail_half) + $rule(m1_space) + 115}]
    set lift [expr {$w_snb - $rule(licon_side) - $half}]
    set switch_bottom [expr {max($rl_y + $cut + $rule(li_over) + $rule(li_space) - $lift,
        $rl_y + 115 + $rule(m1_space) + $half + $rule(mcon_m1_long) - $lift,
        $rule(pc_poly) + $rule(poly_space) / 2 + $cut + $rule(pc_diff))}]
    set rl_y0 [expr {$switch_bottom - $rule(pc_diff) - $cut}]
    set switch_top [expr {$switch_bottom + $w_snb}]

    # The xnb and qb routes cross, so they take two levels, with the same
    # pad placement as the nfet gate routes of ratf2
    set near [expr {$cut + $rule(li_space)}]
    set far [expr {$cut + 2 * $rule(pc_poly_long) + 140}]
    set qb_x0 [centred_cut $gl(2) $l_inv_n]
    set xnb_x0 [right_cut $gl(3) $l_inv_n]
    if {$gl(3) - [pad_right $gl(2) $l_inv_n $qb_x0] >= $rule(poly_space) &&
        $gl(4) - [pad_right $gl(3) $l_inv_n $xnb_x0] >= $rule(poly_space)} {
        set n_step $near
    } else {
        set n_step $far
        set xnb_x0 [centred_cut $gl(3) $l_inv_n]
    }
    set xnb_y0 [expr {$switch_top + $rule(pc_diff)}]
    set qb_y0 [expr {$xnb_y0 + $n_step}]

    set n_bottom [expr {$qb_y0 + $cut + $rule(pc_diff)}]
    set n_top [expr {$n_bottom + max($w_access, $w_inv_n)}]
    set wl_y0 [expr {$n_bottom + $w_access + $rule(pc_diff)}]
    set rlb_y0 [expr {$wl_y0 + $cut + 2 * $rule(pc_poly) + $rule(poly_space)}]
    set p_bottom [expr {max($n_top + $rule(diff_well) + $rule(pdiff_well), $rlb_y0 + $cut + $rule(pc_pdiff))}]
    set p_top [expr {$p_bottom + max($w_spb, $w_inv_p)}]

    # The xpb pad lies long in x, which saves 30 nm at the top edge. It is
    # pushed right until flush with the pb gate, so that it keeps the full
    # poly space from the end of the pa gate.
    set xpb_y0 [expr {$p_top + $rule(pc_pdiff)}]
    set xpb_x0 [expr {max([centred_cut $gl(3) $l_inv_p], $gl(3) + $rule(pc_poly_long))}]
    set height [expr {$xpb_y0 + $cut + $rule(pc_poly) + $rule(poly_space) / 2}]

    # rows
    array set ncut [row n $n_bottom up $nrow]
    array set pcut [row p $p_top down $prow]
    array set scut [row n $switch_top down $switch base]

    # na and pa gates run through from row to row, contacted under the nfet row
    lassign $placed(na) - - x length - top
    lassign $placed(pa) - - - upper_length bottom
    gate_route $x $length $qb_y0 4 $ncut(4) $qb_x0
    rect poly $x [expr {$qb_y0 + $cut}] [expr {$x + $length}] $n_bottom
    rect poly $x [expr {$top + $rule(poly_over)}] [expr {$x + min($length, $upper_length)}] \
        [expr {$bottom - $rule(poly_over)}]

    # nb and pb gates from the switches
    lassign $placed(nb) - - x length
    gate_route $x $length $xnb_y0 1 $scut(1) $xnb_x0
    rect poly $x [expr {$xnb_y0 + $cut}] [expr {$x + $length}] $n_bottom
    lassign $placed(pb) - - x length
    gate_route $x $length $xpb_y0 1 $pcut(1) $xpb_x0 x
    rect poly $x $p_top [expr {$x + $length}] $xpb_y0

    # Poly contacts over the end columns move in just far enough that their
    # pads keep the poly space to the next tile's
    set reach [expr {$half + $rule(pc_poly_long)}]
    set end(1) [expr {max($cx(1), $reach + $rule(poly_space) / 2)}]
    set end(5) [expr {min($cx(5), $width - $reach - $rule(poly_space) / 2)}]

    # rl: a poly stub under the switch, contacted over the end column
    lassign $placed(snb) - - x length bottom
    rect poly [expr {min($end(1) - $reach, $x)}] [expr {$rl_y0 - $rule(pc_poly)}] \
        [expr {max($end(1) + $reach, $x + $length)}] [expr {$rl_y0 + $cut + $rule(pc_poly)}]
    rect poly $x [expr {$rl_y0 + $cut}] [expr {$x + $length}] $bottom
    set x $end(1)
    rect pc [expr {$x - $half}] $rl_y0 [expr {$x + $half}] [expr {$rl_y0 + $cut}]
    rect li [expr {$x - $half - $rule(li_over)}] $rl_y0 [expr {$x + $half + $rule(li_over)}] [expr {$rl_y0 + $cut}]
    rect li [expr {$x - $half}] [expr {min($rl_y0, $rl_y - $half)}] [expr {$x + $half}] [expr {max($rl_y0 + $cut, $rl_y + $half)}]
    mcon $x $rl_y
    track $width $rl_y

    # q from the switch up to the nfet row on metal1, over the gate routes
    mcon $cx(2) $scut(2)
    mcon $cx(2) $ncut(2)
    rect m1 [expr {$cx(2) - $half - $rule(mcon_m1)}] [expr {$scut(2) - $half - $rule(mcon_m1_long)}] \
        [expr {$cx(2) + $half + $rule(mcon_m1)}] [expr {$ncut(2) + $half + $rule(mcon_m1_long)}]

    # q and qb between the rows
    foreach column {2 4} {
        rect li [expr {$cx($column) - $half}] $ncut($column) [expr {$cx($column) + $half}] $pcut($column)
    }

    # word line over both end columns, rlb over the left one a level higher
    foreach {device column} {al 1 ar 5} {
        lassign $placed($device) - - x length - top
        set wl_y [branch_contact $end($column) $x $length $wl_y0]
        rect poly $x $top [expr {$x + $length}] $wl_y0
    }
    lassign $placed(spb) - - x length bottom
    set rlb_y [branch_contact $end(1) $x $length $rlb_y0]
    rect poly $x [expr {$rlb_y0 + $cut}] [expr {$x + $length}] $bottom
    track $width $wl_y
    track $width $rlb_y

    # supplies: vss on metal1 past the gate routes, then on li to the p-tap
    # under the vss column, whose licon and mcon are centred on the bottom
    # edge so that they are their own mirror image
    rails $width $height
    set drop [expr {$xnb_y0 - $rule(li_space) - $half}]
    mcon $cx(3) $drop
    set sink [expr {min($ncut(3), $wl_y - 115 - $rule(m1_space) - $rule(mcon_m1_long) - $half)}]
    rect m1 [expr {$cx(3) - $half - $rule(mcon_m1)}] [expr {$drop - $half - $rule(mcon_m1_long)}] \
        [expr {$cx(3) + $half + $rule(mcon_m1)}] [expr {$sink + $half + $rule(mcon_m1_long)}]
    mcon $cx(3) $sink
    rect li [expr {$cx(3) - $half}] [expr {$sink - $half}] [expr {$cx(3) + $half}] $ncut(3)
    set above [expr {$switch_bottom - $rule(diff_space) - $half}]
    tap p [expr {$cx(3) - $half}] -$half [list $rule(tap_licon) $rule(tap_licon) [expr {$rule(rail_half) - $half - 5}] $above] x
    mcon $cx(3) 0
    rect li [expr {$cx(3) - $half}] -$half [expr {$cx(3) + $half}] [expr {$drop + $half}]
    rail_strap $cx(3) $pcut(3) $height

    # The n-tap sits beside the end of the pfet row, high enough that its
    # nsdm keeps 0.38 um from the nfet row's, as in sram6t
    set y0 [expr {$n_top + 2 * $rule(implant) + $rule(implant_space) + $rule(ntap_end)}]
    tap n $ntap_x0 $y0 [list 0 0 $rule(ntap_end) $rule(ntap_end)] y
    rail_strap [expr {$ntap_x0 + $half}] [expr {$y0 + $half}] $height
    set well [expr {$n_top + $rule(diff_well)}]

    # bit lines and ports
    frame $width $height $well [list bl $cx(1) $ncut(1) blb $cx(5) $ncut(5)] \
        [list wl $wl_y rl $rl_y rlb $rlb_y]

    # storage nodes
    set between [expr {($n_top + $p_bottom) / 2 / 5 * 5}]
    label q li [expr {$cx(2) - $half}] $between [expr {$cx(2) + $half}] [expr {$between + 50}]
    label qb li [expr {$cx(4) - $half}] $between [expr {$cx(4) + $half}] [expr {$between + 50}]
    set x [expr {($cx(1) + $cx(2)) / 2 / 5 * 5}]
    label xnb li $x $xnb_y0 [expr {$x + 50}] [expr {$xnb_y0 + $cut}]
    label xpb li $x $xpb_y0 [expr {$x + 50}] [expr {$xpb_y0 + $cut}]

    return [list $width $height $tie_free_width $height]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lowrad::main ratf1 $::argv
}
