# ratf2 bitcell tile for SKY130, drawn from a sizing file

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc lowrad::ratf2 {sizing} {
    variable rule
    variable cx
    variable gl
    variable placed
    reset
    read_netlist ratf2
    set size [read_sizing $sizing {w_inv_n l_inv_n w_inv_p l_inv_p w_sw_n l_sw_n w_sw_p l_sw_p w_access l_access} \
        {sna {w_sw_n l_sw_n} snb {w_sw_n l_sw_n} spa {w_sw_p l_sw_p} spb {w_sw_p l_sw_p}}]
    dict with size {}

    # columns as in sram6t; the pfet row carries the pfet switches at its ends
    set nrow [list {col 1 bl} [list gate 1 al $w_access $l_access] {col 2 q} \
        [list gate 2 na $w_inv_n $l_inv_n] {col 3 vss} [list gate 3 nb $w_inv_n $l_inv_n] \
        {col 4 qb} [list gate 4 ar $w_access $l_access] {col 5 blb}]
    set prow [list {col 1 xpb} [list gate 1 spb $w_spb $l_spb] {col 2 q} \
        [list gate 2 pa $w_inv_p $l_inv_p] {col 3 vdd} [list gate 3 pb $w_inv_p $l_inv_p] \
        {col 4 qb} [list gate 4 spa $w_spa $l_spa] {col 5 xpa}]
    set left_switch [list {col 1 xnb} [list gate 1 snb $w_snb $l_snb] {col 2 q}]
    set right_switch [list {col 4 qb} [list gate 4 sna $w_sna $l_sna] {col 5 xna}]
    place_columns [expr {$rule(diff_space) / 2}] [list $nrow $prow $left_switch $right_switch]
    set width [expr {$cx(5) + $rule(diff_end) + $rule(diff_space) / 2}]
    set cut $rule(cut)
    set half [expr {$cut / 2}]

    # Heights, bottom up: rl, nfet switches, their gate routes, nfet row,
    # word line and rlb contacts, pfet row, its gate routes. The rl
    # track only has to clear the vss rail, because vss reaches the rail on
    # li and an mcon centred on the edge. The rl contacts sit under the
    # switches and li takes them up to the track. The switch contacts sit at
    # the top of their rows, so that their li and the q and qb metal1 clear
    # the rl strap and track. Both switch rows hang from one top edge, so the
    # wider one sets it.
    set w_switch_n [expr {max($w_sna, $w_snb)}]
    set rl_y [expr {$rule(rail_half) + $rule(m1_space) + 115}]
    set lift [expr {$w_switch_n - $rule(licon_side) - $half}]
    set switch_bottom [expr {max($rl_y + $cut + $rule(li_over) + $rule(li_space) - $lift,
        $rl_y + 115 + $rule(m1_space) + $half + $rule(mcon_m1_long) - $lift,
        $rule(pc_poly) + $rule(poly_space) / 2 + $cut + $rule(pc_diff))}]
    set rl_y0 [expr {$switch_bottom - $rule(pc_diff) - $cut}]
    set switch_top [expr {$switch_bottom + $w_switch_n}]

    # Each pair of gate routes takes two levels. The contact on the nb or pb
    # gate is pushed right, so that its pad clears the other level's pad in x
    # and li alone sets the step. Where the nfet switch gate leaves no room
    # for that, the pads stay centred: they are then at least 160 nm apart in
    # x, and 140 nm in y clears the poly spacing.
    set near [expr {$cut + $rule(li_space)}]
    set far [expr {$cut + 2 * $rule(pc_poly_long) + 140}]
    set xna_x0 [centred_cut $gl(2) $l_inv_n]
    set xnb_x0 [right_cut $gl(3) $l_inv_n]
    if {$gl(3) - [pad_right $gl(2) $l_inv_n $xna_x0] >= $rule(poly_space) &&
        $gl(4) - [pad_right $gl(3) $l_inv_n $xnb_x0] >= $rule(poly_space)} {
        set n_step $near
    } else {
        set n_step $far
        set xnb_x0 [centred_cut $gl(3) $l_inv_n]
    }
    set xpa_x0 [centred_cut $gl(2) $l_inv_p]
    set xpb_x0 [expr {max([centred_cut $gl(3) $l_inv_p], $gl(3) + $rule(pc_poly_long))}]
    if {$gl(3) - [pad_right $gl(2) $l_inv_p $xpa_x0] >= $rule(poly_space)} {
        set p_step $near
        set xpb_long x
    } else {
        set p_step $far
        set xpb_x0 [centred_cut $gl(3) $l_inv_p]
        set xpb_long y
    }
    set xnb_y0 [expr {$switch_top + $rule(pc_diff)}]
    set xna_y0 [expr {$xnb_y0 + $n_step}]

    set n_bottom [expr {$xna_y0 + $cut + $rule(pc_diff)}]
    set n_top [expr {$n_bottom + max($w_access, $w_inv_n)}]
    # the word line contacts sit just over the access devices, as in sram6t
    set wl_y0 [expr {$n_bottom + $w_access + $rule(pc_diff)}]
    # The rlb contacts take a level of their own above the word-line
    # contacts. A poly line joining the spb and spa gates between the rows
    # would pass under the pa and pb gate ends, which costs more.
    set rlb_y0 [expr {$wl_y0 + $cut + 2 * $rule(pc_poly) + $rule(poly_space)}]
    set p_bottom [expr {max($n_top + $rule(diff_well) + $rule(pdiff_well), $rlb_y0 + $cut + $rule(pc_pdiff))}]
    set p_top [expr {$p_bottom + max($w_spa, $w_spb, $w_inv_p)}]
    set xpa_y0 [expr {$p_top + $rule(pc_pdiff)}]
    set xpb_y0 [expr {$xpa_y0 + $p_step}]
    set top_end [expr {$xpb_long eq "x" ? $rule(pc_poly) : $rule(pc_poly_long)}]
    set height [expr {$xpb_y0 + $cut + $top_end + $rule(poly_space) / 2}]

    # rows
    array set ncut [row n $n_bottom up $nrow]
    array set pcut [row p $p_top down $prow]
    array set lcut [row n $switch_top down $left_switch base]
    array set rcut [row n $switch_top down $right_switch base]

    # inverter gates: nfet gates contacted below the nfet row, pfet gates above the pfet row
    foreach {device y0 column contact x0} [list na $xna_y0 5 $rcut(5) $xna_x0 nb $xnb_y0 1 $lcut(1) $xnb_x0] {
        lassign $placed($device) - - x length
        gate_route $x $length $y0 $column $contact $x0
        rect poly $x [expr {$y0 + $cut}] [expr {$x + $length}] $n_bottom
    }
    foreach {device y0 column contact x0 long} [list pa $xpa_y0 5 $pcut(5) $xpa_x0 y pb $xpb_y0 1 $pcut(1) $xpb_x0 $xpb_long] {
        lassign $placed($device) - - x length
        gate_route $x $length $y0 $column $contact $x0 $long
        rect poly $x $p_top [expr {$x + $length}] $y0
    }

    # Poly contacts over the end columns move in just far enough that their
    # pads keep the poly space to the next tile's
    set reach [expr {$half + $rule(pc_poly_long)}]
    set end(1) [expr {max($cx(1), $reach + $rule(poly_space) / 2)}]
    set end(5) [expr {min($cx(5), $width - $reach - $rule(poly_space) / 2)}]

    # rl: a poly stub under each nfet switch, contacted over the end column.
    # The middle stays free for the p-tap.
    foreach device {snb sna} column {1 5} {
        lassign $placed($device) - - x length bottom
        set x0 [expr {min($end($column) - $reach, $x)}]
        set x1 [expr {max($end($column) + $reach, $x + $length)}]
        rect poly $x0 [expr {$rl_y0 - $rule(pc_poly)}] $x1 [expr {$rl_y0 + $cut + $rule(pc_poly)}]
        rect poly $x [expr {$rl_y0 + $cut}] [expr {$x + $length}] $bottom
    }
    foreach column {1 5} {
        set x $end($column)
        rect pc [expr {$x - $half}] $rl_y0 [expr {$x + $half}] [expr {$rl_y0 + $cut}]
        rect li [expr {$x - $half - $rule(li_over)}] $rl_y0 [expr {$x + $half + $rule(li_over)}] [expr {$rl_y0 + $cut}]
        rect li [expr {$x - $half}] [expr {min($rl_y0, $rl_y - $half)}] [expr {$x + $half}] [expr {max($rl_y0 + $cut, $rl_y + $half)}]
        mcon $x $rl_y
    }
    track $width $rl_y

    # q and qb from the nfet switches up to the nfet row on metal1
    foreach column {2 4} lower [list $lcut(2) $rcut(4)] {
        mcon $cx($column) $lower
        mcon $cx($column) $ncut($column)
        rect m1 [expr {$cx($column) - $half - $rule(mcon_m1)}] [expr {$lower - $half - $rule(mcon_m1_long)}] \
            [expr {$cx($column) + $half + $rule(mcon_m1)}] [expr {$ncut($column) + $half + $rule(mcon_m1_long)}]
    }

    # q and qb between the nfet and pfet rows
    foreach column {2 4} {
        rect li [expr {$cx($column) - $half}] $ncut($column) [expr {$cx($column) + $half}] $pcut($column)
    }

    # word line and rlb: poly contacts beside the outer gates, over the end columns
    foreach {lower upper column} {al spb 1 ar spa 5} {
        lassign $placed($lower) - - x length - top
        set wl_y [branch_contact $end($column) $x $length $wl_y0]
        rect poly $x $top [expr {$x + $length}] $wl_y0
        lassign $placed($upper) - - x length bottom
        set rlb_y [branch_contact $end($column) $x $length $rlb_y0]
        rect poly $x [expr {$rlb_y0 + $cut}] [expr {$x + $length}] $bottom
    }
    track $width $wl_y
    track $width $rlb_y

    # supplies: vss on metal1 past the gate routes, then on li under rl to
    # the p-tap, whose licon and mcon are centred on the bottom edge so that
    # they are their own mirror image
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

    # n-tap right of the xpb contact, on its level; 0.02 um ends give it
    # its minimum area (nsd.10b)
    set x0 [expr {$xpb_x0 + $cut + 2 * $rule(li_over) + $rule(li_space)}]
    tap n $x0 $xpb_y0 [list $rule(tap_licon) $rule(tap_licon) 20 20] x
    rail_strap [expr {$x0 + $half}] [expr {$xpb_y0 + $half}] $height
    set well [expr {$n_top + $rule(diff_well)}]

    # bit lines and ports
    frame $width $height $well [list bl $cx(1) $ncut(1) blb $cx(5) $ncut(5)] \
        [list wl $wl_y rl $rl_y rlb $rlb_y]

    # storage nodes
    set between [expr {($n_top + $p_bottom) / 2 / 5 * 5}]
    label q li [expr {$cx(2) - $half}] $between [expr {$cx(2) + $half}] [expr {$between + 50}]
    label qb li [expr {$cx(4) - $half}] $between [expr {$cx(4) + $half}] [expr {$between + 50}]
    set x [expr {($cx(3) + $cx(4)) / 2 / 5 * 5}]
    label xna li $x $xna_y0 [expr {$x + 50}] [expr {$xna_y0 + $cut}]
    label xpa li $x $xpa_y0 [expr {$x + 50}] [expr {$xpa_y0 + $cut}]
    set x [expr {($cx(1) + $cx(2)) / 2 / 5 * 5}]
    label xnb li $x $xnb_y0 [expr {$x + 50}] [expr {$xnb_y0 + $cut}]
    label xpb li $x $xpb_y0 [expr {$x + 50}] [expr {$xpb_y0 + $cut}]

    return [list $width $height $width $height]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lowrad::main ratf2 $::argv
}
