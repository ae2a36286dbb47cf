# dice bitcell tile for SKY130, drawn from a sizing file

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc lowrad::dice {sizing} {
    variable rule
    variable cx
    variable gl
    variable placed
    reset
    read_netlist dice
    set size [read_sizing $sizing {w_inv_n l_inv_n w_inv_p l_inv_p w_access l_access}]
    dict with size {}

    # One nfet row with x0 and x2 either side of bl, x1 and x3 either side
    # of blb, and vss in the middle and at both ends. Each pull-up sits over
    # the pull-down with the same gate, so every inverter gate runs through
    # from row to row, and the pfet over a node's pull-down drives the node
    # two places on (x2 over x0, x3 over x1). The end columns lie on the
    # tile's edges and are shared with the next tiles.
    set nrow [list {col 1 vss} [list gate 1 n0 $w_inv_n $l_inv_n] {col 2 x0} \
        [list gate 2 a0 $w_access $l_access] {col 3 bl} [list gate 3 a2 $w_access $l_access] \
        {col 4 x2} [list gate 4 n2 $w_inv_n $l_inv_n] {col 5 vss} [list gate 5 n1 $w_inv_n $l_inv_n] \
        {col 6 x1} [list gate 6 a1 $w_access $l_access] {col 7 blb} [list gate 7 a3 $w_access $l_access] \
        {col 8 x3} [list gate 8 n3 $w_inv_n $l_inv_n] {col 9 vss}]
    set pleft [list {col 1 vdd} [list gate 1 p2 $w_inv_p $l_inv_p] {col 2 x2}]
    set pmiddle [list {col 4 x0} [list gate 4 p0 $w_inv_p $l_inv_p] {col 5 vdd} \
        [list gate 5 p3 $w_inv_p $l_inv_p] {col 6 x3}]
    set pright [list {col 8 x1} [list gate 8 p1 $w_inv_p $l_inv_p] {col 9 vdd}]
    place_columns -$rule(diff_end) [list $nrow $pleft $pmiddle $pright]
    set width $cx(9)
    set cut $rule(cut)
    set half [expr {$cut / 2}]
    set through [expr {min($l_inv_n, $l_inv_p)}]

    # Heights, bottom up: the x3 and x1 gate routes, nfet row, word line
    # contacts and track, the x2 metal1 crossing, the x0 li crossing, pfet
    # row, the x0 and x2 gate routes. The pfet contacts sit at the top of
    # their row, which lowers the row under the crossings and costs nothing
    # above it, where the psdm spacing of the gate contacts binds.
    set x3_y0 [expr {$rule(pc_poly) + $rule(poly_space) / 2}]
    set x1_y0 [expr {$x3_y0 + $cut + $rule(li_space)}]
    set n_bottom [expr {$x1_y0 + $cut + $rule(pc_diff)}]
    set n_top [expr {$n_bottom + max($w_access, $w_inv_n)}]
    set wl_y0 [expr {$n_bottom + $w_access + $rule(pc_diff)}]
    set wl_y [expr {$wl_y0 + $half}]
    set cross_y [expr {$wl_y + 2 * ($half + $rule(mcon_m1)) + $rule(m1_space)}]
    set li_y [expr {$cross_y + 2 * $half + $rule(li_space)}]
    set inset [expr {$rule(licon_side) + $half}]
    set p_top [expr {max($li_y + $half + $rule(li_space) + $rule(li_over) + $half + $inset,
        $n_top + $rule(diff_well) + $rule(pdiff_well) + $w_inv_p)}]
    set p_bottom [expr {$p_top - $w_inv_p}]
    set x0_y0 [expr {$p_top + $rule(pc_pdiff)}]
    set x2_y0 [expr {$x0_y0 + $cut + $rule(li_space)}]
    set height [expr {$x2_y0 + $cut + $rule(pc_poly) + $rule(poly_space) / 2}]

    # rows
    array set ncut [row n $n_bottom up $nrow]
    array set pcut [row p $p_top down $pleft base]
    array set pcut [row p $p_top down $pmiddle base]
    array set pcut [row p $p_top down $pright base]

    # inverter gates run through from row to row
    foreach {lower upper} {n0 p2 n2 p0 n1 p3 n3 p1} {
        lassign $placed($lower) - - x - - top
        lassign $placed($upper) - - - - bottom
        rect poly $x [expr {$top + $rule(poly_over)}] [expr {$x + $through}] [expr {$bottom - $rule(poly_over)}]
    }

    # Gate contacts next to an edge move in until their li and poly pads
    # keep the li and poly spaces to the next tile's.
    set reach [expr {max($rule(li_space) / 2 + $rule(li_over), $rule(poly_space) / 2 + $rule(pc_poly))}]

    # x1 and x3 gates contacted under the nfet row
    set x [expr {max([centred_cut $gl(1) $l_inv_n], $reach)}]
    gate_route $gl(1) $l_inv_n $x1_y0 6 $ncut(6) $x y
    rect poly $gl(1) [expr {$x1_y0 + $cut}] [expr {$gl(1) + $l_inv_n}] $n_bottom
    gate_route $gl(4) $l_inv_n $x3_y0 8 $ncut(8) "" x
    rect poly $gl(4) [expr {$x3_y0 + $cut}] [expr {$gl(4) + $l_inv_n}] $n_bottom

    # x0 and x2 gates contacted over the pfet row
    set x [expr {min([centred_cut $gl(8) $l_inv_p], $width - $reach - $cut)}]
    gate_route $gl(8) $l_inv_p $x0_y0 4 $pcut(4) $x y
    rect poly $gl(8) $p_top [expr {$gl(8) + $l_inv_p}] $x0_y0
    gate_route $gl(5) $l_inv_p $x2_y0 2 $pcut(2) "" x
    rect poly $gl(5) $p_top [expr {$gl(5) + $l_inv_p}] $x2_y0

    # Between the rows x0 and x1 cross on li, and x2 and x3 on metal1 under
    # them, clear of the word line track.
    foreach {low high} {2 4 6 8} {
        set left [expr {$cx($low) - $half}]
        set right [expr {$cx($high) + $half}]
        rect li $left $ncut($low) [expr {$left + $cut}] [expr {$li_y + $half}]
        rect li $left [expr {$li_y - $half}] $right [expr {$li_y + $half}]
        rect li [expr {$right - $cut}] [expr {$li_y - $half}] $right $pcut($high)

        rect li [expr {$right - $cut}] $ncut($high) $right [expr {$cross_y + $half}]
        mcon $cx($high) $cross_y
        mcon $cx($low) $pcut($low)
        set side [expr {$half + $rule(mcon_m1)}]
        set end [expr {$half + $rule(mcon_m1_long)}]
        rect m1 [expr {$cx($low) - $side}] [expr {$cross_y - $side}] [expr {$cx($high) + $end}] [expr {$cross_y + $side}]
        rect m1 [expr {$cx($low) - $side}] [expr {$cross_y - $side}] [expr {$cx($low) + $side}] [expr {$pcut($low) + $end}]
    }

    # word line: one contact over each bit line, shared by the access gates either side
    foreach {column devices} {3 {a0 a2} 7 {a1 a3}} {
        foreach device $devices {
            lassign $placed($device) - - x length - top
            set wl_y [branch_contact $cx($column) $x $length $wl_y0 y]
            rect poly $x $top [expr {$x + $length}] $wl_y0
        }
    }
    track $width $wl_y

    # supplies
    rails $width $height
    sink 0 $ncut(1) $wl_y
    sink $cx(5) $ncut(5) $wl_y
    rail_strap $cx(5) $pcut(5) $height
    rail_strap $width $pcut(9) $height

    # The p-tap sits on the bottom right corner and the n-tap on the left
    # edge over the pfet row, each its own mirror image. li takes the end
    # vss and vdd columns straight to them. The n-tap lies long in y, so
    # that it keeps clear of the end gate.
    tap p [expr {$width - $half}] -$half [list $rule(tap_licon) $rule(tap_licon) \
        [expr {$rule(rail_half) - $half - 5}] $rule(tap_licon)] x
    mcon $width 0
    set end [expr {$half + $rule(mcon_m1_long)}]
    rect m1 [expr {$width - $end}] -$rule(rail_half) [expr {$width + $end}] $rule(rail_half)
    rect li [expr {$width - $half}] 0 [expr {$width + $half}] $ncut(9)
    set y0 [expr {$p_top + $rule(diff_space) + $rule(tap_licon)}]
    tap n -$half $y0 [list 20 20 $rule(tap_licon) $rule(tap_licon)] y
    rect li -$half $pcut(1) $half $y0
    rail_strap 0 [expr {$y0 + $half}] $height

    # The well reaches past the side edges far enough to hold the end
    # pfet diffusion, which runs on into the next tile.
    set well [expr {$n_top + $rule(diff_well)}]
    set reach [expr {$rule(diff_end) + $rule(pdiff_well)}]
    rect nwell -$reach $well [expr {$width + $reach}] [expr {$height + $rule(rail_half)}]

    # bit lines and ports
    frame $width $height $well [list bl $cx(3) $ncut(3) blb $cx(7) $ncut(7)] [list wl $wl_y]

    # storage nodes
    set y [expr {$n_top + 50}]
    foreach node {x0 x2 x1 x3} column {2 4 6 8} {
        label $node li [expr {$cx($column) - $half}] $y [expr {$cx($column) + $half}] [expr {$y + 50}]
    }

    return [list $width $height $width $height]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lowrad::main dice $::argv
}
