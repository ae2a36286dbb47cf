# ratf2 bitcell tile for SKY130, drawn from a sizing file

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc lowrad::ratf2 {sizing} {
    variable rule
    variable cx
    variable placed
    reset
    read_netlist ratf2
    set size [read_sizing $sizing {w_inv_n l_inv_n w_inv_p l_inv_p w_sw_n l_sw_n w_sw_p l_sw_p w_access l_access}]
    dict with size {}

    # columns as in sram6t; the pfet row carries the pfet switches at its ends
    set nrow [list {col 1 bl} [list gate 1 al $w_access $l_access] {col 2 q} \
        [list gate 2 na $w_inv_n $l_inv_n] {col 3 vss} [list gate 3 nb $w_inv_n $l_inv_n] \
        {col 4 qb} [list gate 4 ar $w_access $l_access] {col 5 blb}]
    set prow [list {col 1 xpb} [list gate 1 spb $w_sw_p $l_sw_p] {col 2 q} \
        [list gate 2 pa $w_inv_p $l_inv_p] {col 3 vdd} [list gate 3 pb $w_inv_p $l_inv_p] \
        {col 4 qb} [list gate 4 spa $w_sw_p $l_sw_p] {col 5 xpa}]
    set left_switch [list {col 1 xnb} [list gate 1 snb $w_sw_n $l_sw_n] {col 2 q}]
    set right_switch [list {col 4 qb} [list gate 4 sna $w_sw_n $l_sw_n] {col 5 xna}]
    place_columns [expr {[strip_width] + $rule(diff_space) / 2}] [list $nrow $prow $left_switch $right_switch]
    set width [expr {$cx(5) + $rule(diff_end) + $rule(pdiff_well)}]
    set cut $rule(cut)
    set half [expr {$cut / 2}]

    # heights, bottom up: rl, nfet switches, their gate routes, nfet row,
    # word line and rlb contacts, pfet row, its gate routes
    set rl_y [expr {[foot 0] + $half + $rule(mcon_m1_long) + $rule(m1_space) + 115}]
    set rl_y0 [expr {$rl_y - $half}]
    set switch_bottom [expr {$rl_y0 + $cut + $rule(pc_diff)}]
    set switch_top [expr {$switch_bottom + $w_sw_n}]
    # the pads of the two inverter gates are at least 160 nm apart in x, so
    # 140 nm in y clears the poly spacing
    set route_step [expr {$cut + 2 * $rule(pc_poly_long) + 140}]
    set xnb_y0 [expr {$switch_top + $rule(pc_diff)}]
    set xna_y0 [expr {$xnb_y0 + $route_step}]
    set n_bottom [expr {$xna_y0 + $cut + $rule(pc_diff)}]
    set n_top [expr {$n_bottom + max($w_access, $w_inv_n)}]
    set wl_y0 [expr {$n_top + $rule(pc_diff)}]
    set rlb_y0 [expr {$wl_y0 + $cut + 2 * $rule(pc_poly) + $rule(poly_space)}]
    set p_bottom [expr {max($n_top + $rule(diff_well) + $rule(pdiff_well), $rlb_y0 + $cut + $rule(pc_pdiff))}]
    set p_top [expr {$p_bottom + max($w_sw_p, $w_inv_p)}]
    set xpa_y0 [expr {$p_top + $rule(pc_pdiff)}]
    set xpb_y0 [expr {$xpa_y0 + $route_step}]
    set height [expr {$xpb_y0 + $cut + $rule(pc_poly_long) + $rule(poly_space) / 2}]

    # rows
    array set ncut [row n $n_bottom up $nrow]
    array set pcut [row p $p_top down $prow]
    array set lcut [row n $switch_top down $left_switch]
    array set rcut [row n $switch_top down $right_switch]

    # inverter gates: nfet gates contacted below the nfet row, pfet gates above the pfet row
    foreach {device y0 column contact} [list na $xna_y0 5 $rcut(5) nb $xnb_y0 1 $lcut(1)] {
        lassign $placed($device) - - x length
        gate_route $x $length $y0 $column $contact
        rect poly $x [expr {$y0 + $cut}] [expr {$x + $length}] $n_bottom
    }
    foreach {device y0 column contact} [list pa $xpa_y0 5 $pcut(5) pb $xpb_y0 1 $pcut(1)] {
        lassign $placed($device) - - x length
        gate_route $x $length $y0 $column $contact
        rect poly $x $p_top [expr {$x + $length}] $y0
    }

    # rl: one poly line under both nfet switches, contacted at both ends
    lassign $placed(snb) - - left_gate left_length bottom
    lassign $placed(sna) - - right_gate right_length
    set reach [expr {$half + $rule(pc_poly_long)}]
    rect poly [expr {$cx(1) - $reach}] [expr {$rl_y0 - $rule(pc_poly)}] \
        [expr {$cx(5) + $reach}] [expr {$rl_y0 + $cut + $rule(pc_poly)}]
    foreach {x length} [list $left_gate $left_length $right_gate $right_length] {
        rect poly $x [expr {$rl_y0 + $cut}] [expr {$x + $length}] $bottom
    }
    foreach column {1 5} {
        branch_contact $cx($column) $cx($column) 0 $rl_y0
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
        set wl_y [branch_contact $cx($column) $x $length $wl_y0]
        rect poly $x $top [expr {$x + $length}] $wl_y0
        lassign $placed($upper) - - x length bottom
        set rlb_y [branch_contact $cx($column) $x $length $rlb_y0]
        rect poly $x [expr {$rlb_y0 + $cut}] [expr {$x + $length}] $bottom
    }
    track $width $wl_y
    track $width $rlb_y

    # supplies: vss on metal1 past the gate routes, then on li under rl
    rails $width $height
    set drop [expr {$xnb_y0 - $rule(li_space) - $half}]
    mcon $cx(3) $drop
    rect m1 [expr {$cx(3) - $half - $rule(mcon_m1)}] [expr {$drop - $half - $rule(mcon_m1_long)}] \
        [expr {$cx(3) + $half + $rule(mcon_m1)}] [expr {$ncut(3) + $half + $rule(mcon_m1_long)}]
    mcon $cx(3) $ncut(3)
    set foot [foot 0]
    rail_strap $cx(3) $foot 0
    rect li [expr {$cx(3) - $half}] [expr {$foot - $half}] [expr {$cx(3) + $half}] [expr {$drop + $half}]
    rail_strap $cx(3) $pcut(3) $height
    set well [expr {$n_top + $rule(diff_well)}]
    tie_strip $height $well
    rect nwell 0 $well $width $height

    # bit lines
    via_stack $cx(1) $ncut(1) $height
    via_stack $cx(5) $ncut(5) $height

    # labels and ports, in port order
    set middle [expr {5 * ($height / 10)}]
    label bl m2 [expr {$cx(1) - 130}] $middle [expr {$cx(1) + 130}] [expr {$middle + 100}] 1
    label blb m2 [expr {$cx(5) - 130}] $middle [expr {$cx(5) + 130}] [expr {$middle + 100}] 2
    label wl m1 0 [expr {$wl_y - 115}] $width [expr {$wl_y + 115}] 3
    label rl m1 0 [expr {$rl_y - 115}] $width [expr {$rl_y + 115}] 4
    label rlb m1 0 [expr {$rlb_y - 115}] $width [expr {$rlb_y + 115}] 5
    label vdd m1 0 [expr {$height - 115}] $width $height 6
    label vss m1 0 0 $width 115 7
    set between [expr {($n_top + $p_bottom) / 2 / 5 * 5}]
    label q li [expr {$cx(2) - $half}] $between [expr {$cx(2) + $half}] [expr {$between + 50}]
    label qb li [expr {$cx(4) - $half}] $between [expr {$cx(4) + $half}] [expr {$between + 50}]
    set x [expr {($cx(3) + $cx(4)) / 2 / 5 * 5}]
    label xna li $x $xna_y0 [expr {$x + 50}] [expr {$xna_y0 + $cut}]
    label xpa li $x $xpa_y0 [expr {$x + 50}] [expr {$xpa_y0 + $cut}]
    set x [expr {($cx(1) + $cx(2)) / 2 / 5 * 5}]
    label xnb li $x $xnb_y0 [expr {$x + 50}] [expr {$xnb_y0 + $cut}]
    label xpb li $x $xpb_y0 [expr {$x + 50}] [expr {$xpb_y0 + $cut}]

    return [list $width $height]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lowrad::main ratf2 $::argv
}
