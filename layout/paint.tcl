# Core painting procedures

# Typical sheet resistance in ohm per square, from the SG13G2 interconnect
# technology file of the PDK (sg13g2_typ, CONDUCTOR RPSQ)
set sheet {m5 0.088 m6 0.018 m7 0.011}

# Painting helpers, on the 5 nm grid
proc um {args} {lmap value $args {format %.3fum [expr {round($value * 200) / 200.0}]}}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[um $x1 $y1 $x2 $y2]
    paint $layer
}

# Magic's generators put a new cell near the box, not always by its
# lower-left corner, so each cell is moved to its place after it is made.
proc place {name device x y params} {
    box values {*}[um $x $y $x $y]
    magic::gencell sg13g2::$device $name {*}$params
    return [moveto $name $x $y]
}

proc moveto {name x y} {
    select cell $name
    move to {*}[um $x $y]
    set bbox [box values]
    select clear
    return $bbox
}

# Via stack filling a rectangle with as many cuts as fit on every level
proc stack {name bottom top x1 y1 x2 y2} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    set cut {0.19 0.19 0.19 0.19 0.42 0.90}
    set space {0.29 0.29 0.29 0.29 0.42 1.06}
    set margin {0.1 0.1 0.1 0.1 0.84 1.0}
    set nx {}
    set ny {}
    for {set level [lsearch $metals $bottom]} {$level < [lsearch $metals $top]} {incr level} {
        set pitch [expr {[lindex $cut $level] + [lindex $space $level]}]
        foreach size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] count {nx ny} {
            set cuts [expr {int(($size - [lindex $margin $level] + [lindex $space $level]) / $pitch)}]
            lappend $count [expr {max(1, $cuts)}]
        }
    }
    set bbox [place $name via $x1 $y1 [list metalbot $bottom metaltop $top nxcuts $nx nycuts $ny]]
    lassign $bbox bx1 by1 bx2 by2
    select cell $name
    move to {*}[um [expr {($x1 + $x2 - $bx2 + $bx1) / 2}] [expr {($y1 + $y2 - $by2 + $by1) / 2}]]
    select clear
}

# Metal of one or more layers, with its squares counted on a high-current net
set straps {}
proc strap {net layers x1 y1 x2 y2 {direction ""}} {
    foreach layer $layers {rect $layer $x1 $y1 $x2 $y2}
    if {$direction eq ""} return
    set width [expr {abs($x2 - $x1)}]
    set height [expr {abs($y2 - $y1)}]
    if {$direction eq "x"} {
        lappend ::straps [list $net $layers [expr {$width / $height}]]
    } else {
        lappend ::straps [list $net $layers [expr {$height / $width}]]
    }
}

# Squares of a strap drawn in pieces, counted once
proc tally {net layers squares} {
    lappend ::straps [list $net $layers $squares]
}

# Strips of at most 28 um with 5 um between them, filling a rectangle that
# is wider than the slit rule (Slt.c) allows, along x or y. Returns the
# strips' spans across the rectangle. The gap is the space that TM2.bR asks
# beside TopMetal2 lines over 5 um wide running side by side for over 50 um.
proc bars {layers x1 y1 x2 y2 direction} {
    set gap 5.0
    if {$direction eq "x"} {lassign [list $y1 $y2] low high} else {lassign [list $x1 $x2] low high}
    set count [expr {int(ceil(($high - $low + $gap) / (28.0 + $gap)))}]
    set width [expr {($high - $low - $gap * ($count - 1)) / $count}]
    set spans {}
    for {set index 0} {$index < $count} {incr index} {
        set a [expr {$low + $index * ($width + $gap)}]
        set b [expr {$a + $width}]
        lappend spans [list $a $b]
        foreach layer $layers {
            if {$direction eq "x"} {rect $layer $x1 $a $x2 $b} else {rect $layer $a $y1 $b $y2}
        }
    }
    return $spans
}

# Summed width of the strips that bars returns, across which a strap's
# squares are counted
proc strips_width {spans} {
    set width 0
    foreach span $spans {set width [expr {$width + [lindex $span 1] - [lindex $span 0]}]}
    return $width
}

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

proc probe {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

# Substrate tie with contacts along its length
proc tie {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# Metal1 shield in strips of at most 20 um with a spine at each end, since
# Metal1 wider than 30 um would need slits (Slt.c)
proc shield {x1 y1 x2 y2} {
    for {set y $y1} {$y2 - $y >= 1} {set y [expr {$y + 21}]} {
        rect m1 $x1 $y $x2 [expr {min($y + 20, $y2)}]
    }
    rect m1 $x1 $y1 [expr {$x1 + 3}] $y2
    rect m1 [expr {$x2 - 3}] $y1 $x2 $y2
}

# Source and drain strips of a MOS cell: run every other Metal2 strip to y.
# Strip k sits at 0.15 um + k gate pitches (l plus 0.38 um) from the left edge.
proc fingers {bbox params parity y} {
    lassign $bbox x1 y1 x2 y2
    set pitch [expr {[dict get $params l] + 0.38}]
    for {set k $parity} {$k <= [dict get $params nf]} {incr k 2} {
        set x [expr {$x1 + 0.15 + $k * $pitch}]
        if {$y < $y1} {
            rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y1 + 0.5}]
        } else {
            rect m2 [expr {$x - 0.1}] [expr {$y2 - 0.5}] [expr {$x + 0.1}] $y
        }
    }
}

# Gate strap of a MOS cell (bottom or top, 0.07 um inside the cell) carried
# on Metal1 to x
proc gate {bbox side x} {
    lassign $bbox x1 y1 x2 y2
    if {$side eq "bottom"} {set y [expr {$y1 + 0.07}]} else {set y [expr {$y2 - 0.23}]}
    if {$x < $x1} {
        rect m1 $x $y [expr {$x1 + 0.3}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x2 - 0.3}] $y $x [expr {$y + 0.16}]
    }
    return [expr {$y + 0.08}]
}

# Vertical line from a channel track up or down to y, with a via to the
# Metal4 track, which is drawn at the end across all its drops
set spans {}
set drops 0
proc drop {net layer x y} {
    global track spans
    set track_y [dict get $track $net]
    rect $layer [expr {$x - 0.4}] [expr {min($y, $track_y - 0.4)}] [expr {$x + 0.4}] [expr {max($y, $track_y + 0.4)}]
    stack drop[incr ::drops] [string map {m metal} $layer] metal4 [expr {$x - 0.4}] [expr {$track_y - 0.4}] [expr {$x + 0.4}] [expr {$track_y + 0.4}]
    extend $net $x
}

proc extend {net x} {
    global spans
    set span [list $x $x]
    if {[dict exists $spans $net]} {set span [dict get $spans $net]}
    dict set spans $net [list [expr {min([lindex $span 0], $x)}] [expr {max([lindex $span 1], $x)}]]
}

# Poly resistor placed with the centre of one end pad (top or bottom) at y;
# the pads sit 1.21 um inside the cell's box
proc resistor {name params x end y} {
    lassign [place $name rppd $x 0 [dict merge $params {bar 0}]] x1 y1 x2 y2
    if {$end eq "top"} {set y [expr {$y + 1.21 - $y2 + $y1}]} else {set y [expr {$y - 1.21}]}
    return [moveto $name $x1 $y]
}

# TopVia2 stacks joining a strap to the top plates of one row of a capacitor
# array, one stack a column, inset 2 um from the plate edges
proc plates {name box columns y1 y2} {
    lassign $box x1 bottom x2
    set pitch [expr {($x2 - $x1 + 0.6) / $columns}]
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$x1 + $column * $pitch}]
        stack $name$column metal6 metal7 [expr {$left + 2}] $y1 [expr {$left + $pitch - 2.6}] $y2
    }
}

# The same stacks under vertical strips, each clipped to the strips over it
proc plates_under {name box columns spans y1 y2} {
    lassign $box x1 bottom x2
    set pitch [expr {($x2 - $x1 + 0.6) / $columns}]
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$x1 + $column * $pitch + 2}]
        set right [expr {$x1 + ($column + 1) * $pitch - 2.6}]
        set index 0
        foreach span $spans {
            set a [expr {max($left, [lindex $span 0])}]
            set b [expr {min($right, [lindex $span 1])}]
            if {$b - $a >= 3} {stack $name${column}_[incr index] metal6 metal7 $a $y1 $b $y2}
        }
    }
}

# Power stage rows with x y at the lower left, bottom to top: lc bus, M2, d1,
# M1, vss bus, M1, d1, M2, lc bus. The M1 replica and its cascode sit at the
# end of the lower rows in the same finger. Returns the rows' coordinates.
proc draw_stage {stage_x stage_y} {
    global stage_nmos stage_fingers stage_rows replica_fingers bus
    set row_fingers [expr {$stage_fingers / $stage_rows}]
    set stage_cell [dict merge $stage_nmos [list nf $row_fingers conn_gates 1 viagate 0]]
    set replica_cell [dict merge $stage_nmos [list nf $replica_fingers conn_gates 1 viagate 0]]

    set m2a [place m2a sg13_lv_nmos $stage_x [expr {$stage_y + $bus + 0.3}] $stage_cell]
    set d1_a [expr {[lindex $m2a 3] + 0.1}]
    set m1a [place m1a sg13_lv_nmos $stage_x [expr {$d1_a + 1.7}] $stage_cell]
    set vss_y [expr {[lindex $m1a 3] + 0.3}]
    set m1b [place m1b sg13_lv_nmos $stage_x [expr {$vss_y + $bus + 0.3}] $stage_cell]
    set d1_b [expr {[lindex $m1b 3] + 0.1}]
    set m2b [place m2b sg13_lv_nmos $stage_x [expr {$d1_b + 1.7}] $stage_cell]
    set lc_b [expr {[lindex $m2b 3] + 0.3}]
    set stage_top [expr {$lc_b + $bus}]
    set stage_right [lindex $m1a 2]

    # Place the replica and its cascode
    set rep_x [expr {$stage_right + 1.0}]
    set rep_pa [place rep_pa sg13_lv_nmos $rep_x [lindex $m1a 1] $replica_cell]
    set rep_cas [place rep_cas sg13_lv_nmos $rep_x [lindex $m2a 1] $replica_cell]
    set rep_right [lindex $rep_pa 2]

    # Run the strips: odd strips are drains, even strips sources
    fingers $m2a $stage_cell 1 [expr {$stage_y + $bus}]
    fingers $m2a $stage_cell 0 $d1_a
    fingers $m1a $stage_cell 1 [expr {$d1_a + 1.6}]
    fingers $m1a $stage_cell 0 $vss_y
    fingers $m1b $stage_cell 0 [expr {$vss_y + $bus}]
    fingers $m1b $stage_cell 1 $d1_b
    fingers $m2b $stage_cell 0 [expr {$d1_b + 1.6}]
    fingers $m2b $stage_cell 1 $lc_b
    fingers $rep_pa $replica_cell 0 $vss_y
    fingers $rep_pa $replica_cell 1 [expr {$d1_a + 1.6}]
    fingers $rep_cas $replica_cell 0 $d1_a
    fingers $rep_cas $replica_cell 1 [expr {$stage_y + $bus - 1.5}]

    # Draw the buses: vss_pa from Metal2 up, d1 on Metal2 and Metal3, lc up to TopMetal2
    foreach layer {m2 m3 m4 m5} {rect $layer $stage_x $vss_y $stage_right [expr {$vss_y + $bus}]}
    stack vss_bus metal2 metal7 $stage_x $vss_y $stage_right [expr {$vss_y + $bus}]
    foreach y [list $d1_a $d1_b] name {d1_a d1_b} {
        stack ${name}_bus metal2 metal3 $stage_x $y $stage_right [expr {$y + 1.6}]
        rect m2 $stage_x $y $stage_right [expr {$y + 1.6}]
        rect m3 [expr {$stage_x - 1.2}] $y $stage_right [expr {$y + 1.6}]
    }
    foreach y [list $stage_y $lc_b] name {lc_a lc_b} {
        stack ${name}_bus metal2 metal7 $stage_x $y $stage_right [expr {$y + $bus}]
        foreach layer {m2 m3 m4 m5} {rect $layer $stage_x $y $stage_right [expr {$y + $bus}]}
    }

    # Tie the substrate under the vss_pa bus and land the replica's source,
    # which is vss in pa_bias, on the tie. The tie's Metal1 must never reach
    # the vss_pa bus above it, because Magic's extraction makes every
    # substrate-tapped net one.
    set tie_top [expr {$vss_y + $bus - 2}]
    tie [expr {$stage_x + 0.5}] [expr {$vss_y + 2}] [expr {$rep_right - 0.5}] $tie_top
    rect m2 [expr {$stage_right + 0.5}] $vss_y $rep_right [expr {$vss_y + 4}]
    stack rep_vss metal1 metal2 [expr {$stage_right + 0.5}] [expr {$vss_y + 2}] $rep_right [expr {$vss_y + 4}]

    # Replica nets: rep_mid in the d1 row, vrep_pa and rep_top down Metal3
    # lines beside the rows
    set rep_mid_x1 [expr {[lindex $rep_pa 0] - 0.05}]
    rect m2 $rep_mid_x1 $d1_a [expr {$rep_right + 0.05}] [expr {$d1_a + 1.6}]
    set vrep_pa_x [expr {$rep_right + 1.2}]
    set rep_top_x [expr {$vrep_pa_x + 1.6}]
    set rep_drain_y [expr {$stage_y + $bus - 2.3}]
    rect m2 $rep_mid_x1 $rep_drain_y [expr {$rep_top_x + 0.8}] [expr {$rep_drain_y + 0.8}]
    stack rep_top_drain metal2 metal3 $rep_top_x $rep_drain_y [expr {$rep_top_x + 0.8}] [expr {$rep_drain_y + 0.8}]
    drop rep_top m3 [expr {$rep_top_x + 0.4}] [expr {$rep_drain_y + 0.4}]
    set y [gate $rep_pa bottom [expr {$vrep_pa_x + 0.8}]]
    stack vrep_pa_gate metal1 metal3 $vrep_pa_x [expr {$y - 0.4}] [expr {$vrep_pa_x + 0.8}] [expr {$y + 0.4}]
    drop vrep_pa m3 [expr {$vrep_pa_x + 0.4}] [expr {$y + 0.4}]

    return [dict create m2a $m2a m1a $m1a m1b $m1b m2b $m2b rep_pa $rep_pa rep_cas $rep_cas \
        d1_a $d1_a d1_b $d1_b vss_y $vss_y lc_b $lc_b stage_top $stage_top stage_right $stage_right \
        rep_x $rep_x rep_right $rep_right tie_top $tie_top vrep_pa_x $vrep_pa_x rep_top_x $rep_top_x]
}

# Driver rows with x y at the lower left, bottom to top: vss bus over a
# tie, M3, d3, M4, ld bus, with the clamp M5 beside M4. The gate net of M3
# (gate) and gclamp leave on the left, vcas on the right. The vss bus is
# drawn up to Metal5; the core takes it on to its rail. Returns the rows'
# coordinates.
proc draw_driver {driver_x driver_y gate} {
    global driver_nmos clamp_cell
    set driver_cell [dict merge $driver_nmos {conn_gates 1 viagate 0}]
    set m3 [place m3 sg13_lv_nmos $driver_x [expr {$driver_y + 2.8}] $driver_cell]
    set d3_y [expr {[lindex $m3 3] + 0.1}]
    set m4 [place m4 sg13_lv_nmos $driver_x [expr {$d3_y + 1.1}] $driver_cell]
    set ld_y [expr {[lindex $m4 3] + 0.3}]
    set m5 [place m5 sg13_lv_nmos [expr {$driver_x - 3.5}] [lindex $m4 1] $clamp_cell]
    lassign $m5 m5_x1 m5_y1 m5_x2 m5_y2
    set driver_right [lindex $m3 2]

    # Sources and drains
    fingers $m3 $driver_cell 0 [expr {$driver_y + 2.5}]
    fingers $m3 $driver_cell 1 $d3_y
    fingers $m4 $driver_cell 0 [expr {$d3_y + 1}]
    fingers $m4 $driver_cell 1 $ld_y
    fingers $m5 $clamp_cell 0 [expr {$driver_y + 2.5}]
    fingers $m5 $clamp_cell 1 [expr {$m5_y2 + 0.8}]
    rect m2 $driver_x $d3_y $driver_right [expr {$d3_y + 1}]

    # vss bus over its tie, ld bus
    foreach layer {m1 m2} {rect $layer [expr {$m5_x1 - 0.3}] $driver_y $driver_right [expr {$driver_y + 2.5}]}
    tie [expr {$m5_x1 - 0.2}] [expr {$driver_y + 0.4}] [expr {$driver_right - 0.1}] [expr {$driver_y + 2.1}]
    stack driver_vss metal1 metal5 [expr {$m5_x1 - 0.3}] $driver_y $driver_right [expr {$driver_y + 2.5}]
    stack ld_bus metal2 metal7 $driver_x $ld_y $driver_right [expr {$ld_y + 2.5}]
    rect m2 $driver_x $ld_y $driver_right [expr {$ld_y + 2.5}]

    # Gates: the driver gate and gclamp to the left, vcas to the right
    set gate_x [expr {$m5_x1 - 2.9}]
    set gclamp_x [expr {$m5_x1 - 1.5}]
    set gate_y [gate $m3 bottom $gate_x]
    set gate_top [expr {$m5_y2 + 0.3}]
    rect m2 [expr {$gate_x - 3}] $gate_top [expr {$m5_x1 + 0.76}] [expr {$gate_top + 0.5}]
    stack ${gate}_gate metal1 metal3 $gate_x [expr {$gate_y - 0.4}] [expr {$gate_x + 0.8}] [expr {$gate_y + 0.4}]
    stack ${gate}_clamp metal2 metal3 $gate_x [expr {$gate_top - 0.15}] [expr {$gate_x + 0.8}] [expr {$gate_top + 0.65}]
    rect m3 $gate_x [expr {$gate_y - 0.4}] [expr {$gate_x + 0.8}] [expr {$gate_top + 0.65}]
    set y [gate $m5 bottom $gclamp_x]
    stack gclamp_driver metal1 metal3 $gclamp_x [expr {$y - 0.4}] [expr {$gclamp_x + 0.8}] [expr {$y + 0.4}]
    drop gclamp m3 [expr {$gclamp_x + 0.4}] [expr {$y + 0.4}]
    set vcas_driver_x [expr {$driver_right + 1.2}]
    set y [gate $m4 bottom [expr {$vcas_driver_x + 0.8}]]
    stack vcas_driver metal1 metal3 $vcas_driver_x [expr {$y - 0.4}] [expr {$vcas_driver_x + 0.8}] [expr {$y + 0.4}]
    drop vcas m3 [expr {$vcas_driver_x + 0.4}] [expr {$y + 0.4}]

    return [dict create m3 $m3 m4 $m4 m5 $m5 m5_x1 $m5_x1 m5_y1 $m5_y1 m5_x2 $m5_x2 m5_y2 $m5_y2 \
        driver_right $driver_right d3_y $d3_y ld_y $ld_y ${gate}_x $gate_x ${gate}_y $gate_y \
        ${gate}_top $gate_top gclamp_x $gclamp_x vcas_driver_x $vcas_driver_x]
}

# M1's gate network along the line g1_y from Ccpl's bottom plate to the
# joiner at g1_x: Rg2 from vrep_pa, then the gate clamp with its source down
# to the vss_pa column. Returns the boxes of Rg2 and the clamp.
proc draw_stage_gate {ccpl_box g1_x g1_y rg2_x} {
    global rg2 clamp_cell
    lassign $ccpl_box x1 y1 x2 y2
    rect m5 [expr {$x2 - 1}] [expr {$g1_y - 0.7}] [expr {$x2 + 2.4}] [expr {$g1_y + 0.7}]
    stack g1_ccpl metal3 metal5 [expr {$x2 + 0.4}] [expr {$g1_y - 0.5}] [expr {$x2 + 2.2}] [expr {$g1_y + 0.5}]
    rect m3 [expr {$x2 + 0.4}] [expr {$g1_y - 0.4}] [expr {$g1_x + 0.8}] [expr {$g1_y + 0.4}]
    stack g1_joiner metal2 metal3 $g1_x [expr {$g1_y - 0.4}] [expr {$g1_x + 0.8}] [expr {$g1_y + 0.4}]

    # Gate feed Rg2 from vrep_pa
    set rg2_box [resistor rg2 $rg2 $rg2_x top $g1_y]
    lassign $rg2_box x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    stack g1_rg2 metal2 metal3 [expr {$x - 0.4}] [expr {$g1_y - 0.4}] [expr {$x + 0.4}] [expr {$g1_y + 0.4}]
    drop vrep_pa m2 $x [expr {$y1 + 1.4}]

    # Gate clamp of M1: drain to g1, source to the vss_pa column, gate gclamp
    set clamp_box [place clamp sg13_lv_nmos [expr {[lindex $rg2_box 2] + 1.5}] 0 $clamp_cell]
    lassign $clamp_box x1 y1 x2 y2
    set clamp_box [moveto clamp $x1 [expr {$g1_y - 1.2 - $y2 + $y1}]]
    lassign $clamp_box x1 y1 x2 y2
    fingers $clamp_box $clamp_cell 1 [expr {$g1_y + 0.4}]
    set x [expr {$x1 + 0.15 + [dict get $clamp_cell l] + 0.38}]
    stack g1_clamp metal2 metal3 [expr {$x - 0.4}] [expr {$g1_y - 0.4}] [expr {$x + 0.4}] [expr {$g1_y + 0.4}]
    fingers $clamp_box $clamp_cell 0 [expr {$y1 - 1.5}]
    rect m2 $x1 [expr {$y1 - 3.2}] $x2 [expr {$y1 - 1}]
    stack clamp_vss metal2 metal7 [expr {$x1 - 0.5}] [expr {$y1 - 3.2}] [expr {$x2 + 0.5}] [expr {$y1 - 1}]
    set clamp_gate_x [expr {$x2 + 1.2}]
    set y [gate $clamp_box top [expr {$clamp_gate_x + 0.8}]]
    stack gclamp_stage metal1 metal2 $clamp_gate_x [expr {$y - 0.4}] [expr {$clamp_gate_x + 0.8}] [expr {$y + 0.4}]
    drop gclamp m2 [expr {$clamp_gate_x + 0.4}] [expr {$y + 0.4}]
    return [list $rg2_box $clamp_box]
}

# pa_decap with its lower left at x 0: vdd_damp row, vdd row and three
# vdd_pa rows, R_DAMP left of them, the vdd_pa plates tied up to the vss_pa
# rail and the vdd and vdd_damp plates to the vss rail. Returns the arrays'
# extent and the span of the vdd_pa strap, which the core takes to its pin.
proc draw_decap {decap_x} {
    global decap_pa decap_vdd decap_damp rdamp vss_rail vdd_rail rail_gap

    # Place the rows and tie each column's vdd_pa plates up to the vss_pa rail
    set damp_box [place decap_damp cap_cmim $decap_x 0 $decap_damp]
    set vdd_box [place decap_vdd cap_cmim $decap_x [expr {[lindex $damp_box 3] + 1}] $decap_vdd]
    set pa_box [place decap_pa cap_cmim $decap_x [expr {[lindex $vdd_box 3] + 1}] $decap_pa]
    set decap_right [lindex $pa_box 2]
    set decap_top [lindex $pa_box 3]
    set columns [dict get $decap_pa nx]
    set pitch [expr {($decap_right - $decap_x + 0.6) / $columns}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$decap_x + $column * $pitch + ($pitch - 0.6) / 2}]
        rect m5 [expr {$x - 2.5}] [expr {$decap_top - 1}] [expr {$x + 2.5}] [lindex $vss_rail 0]
        stack decap_vss_pa$column metal5 metal6 [expr {$x - 2.5}] [expr {$decap_top + 1.7}] [expr {$x + 2.5}] [lindex $vss_rail 0]
        rect m6 [expr {$x - 2.5}] [expr {$decap_top + 1.7}] [expr {$x + 2.5}] [lindex $vss_rail 1]
    }

    # Take the vdd and vdd_damp plates to vss: a Metal5 strip between their
    # rows, then TopMetal1 up the left of the array and over the bias block
    # to the vss rail
    set strip_x [expr {$decap_x - 11}]
    set strip_y [expr {[lindex $vdd_box 1] - 0.5}]
    set over_y 125
    rect m5 $strip_x [expr {$strip_y - 1}] $decap_right [expr {$strip_y + 1}]
    stack decap_vss metal5 metal6 $strip_x [expr {$strip_y - 4}] [expr {$strip_x + 8}] [expr {$strip_y + 4}]
    rect m6 $strip_x [expr {$strip_y - 4}] [expr {$strip_x + 8}] [expr {$over_y + 10}]
    rect m6 [expr {[lindex $rail_gap 0] - 10}] $over_y [expr {$strip_x + 8}] [expr {$over_y + 10}]
    rect m6 [expr {[lindex $rail_gap 0] - 10}] $over_y [lindex $rail_gap 0] [lindex $vss_rail 0]

    # Strap the top plates: vdd_pa over its rows, vdd and vdd_damp out to R_DAMP
    set y [expr {$decap_top - 31.2}]
    rect m7 $decap_x [expr {$y + 4}] $decap_right [expr {$decap_top - 4}]
    plates decap_pa $pa_box $columns [expr {$y + 4}] [expr {$decap_top - 4}]
    lassign $vdd_box x1 y1 x2 y2
    rect m7 [expr {$decap_x - 37}] [expr {$y1 + 4}] [expr {$x2 - 2}] [expr {$y2 - 4}]
    plates decap_vdd $vdd_box $columns [expr {$y1 + 4}] [expr {$y2 - 4}]
    lassign $damp_box x1 y1 x2 y2
    rect m7 [expr {$decap_x - 20}] [expr {$y1 + 4}] [expr {$x2 - 2}] [expr {$y2 - 4}]
    plates decap_damp $damp_box $columns [expr {$y1 + 4}] [expr {$y2 - 4}]

    # Place R_DAMP from vdd to vdd_damp and run its vdd end up to the rail
    lassign [resistor rdamp $rdamp [expr {$decap_x - 37}] bottom 13.21] x1 y1 x2 y2
    rect m2 [expr {$x1 + 1.5}] [expr {$y2 - 1.3}] [expr {$x1 + 4.5}] [expr {$y2 + 3}]
    stack rdamp_vdd metal2 metal7 [expr {$x1 + 1}] [expr {$y2 + 0.5}] [expr {$x1 + 5}] [expr {$y2 + 4.5}]
    rect m2 [expr {$x2 - 4.5}] [expr {$y1 - 3}] [expr {$x2 - 1.5}] [expr {$y1 + 1.3}]
    stack rdamp_damp metal2 metal7 [expr {$x2 - 5}] [expr {$y1 - 4.5}] [expr {$x2 - 1}] [expr {$y1 - 0.5}]
    rect m7 $x1 [expr {$y2 + 0.5}] [expr {$x1 + 6}] [lindex $vdd_rail 1]

    return [dict create decap_right $decap_right decap_top $decap_top \
        vdd_pa_strap [list [expr {$y + 4}] [expr {$decap_top - 4}]]]
}

# Bias block at the origin of the top cell, checked against its reserved
# area. Its stubs run up on Metal3 to the channel tracks, vss to its rail and
# vdd to its rail, which runs on to vdd_x. pd and the code bits get their
# pins on the left edge. Returns the x of each stub that joins a track.
proc place_bias_block {top reserved} {
    global track vss_rail vdd_rail vdd_x
    set block_stubs [draw_bias_block]
    load $top
    getcell bias_block child 0 0 parent 0 0
    identify bias
    select cell bias
    lassign [box values] - - block_right block_top
    select clear

    # Check the block against its reserved area
    if {$block_right > [lindex $reserved 0] || $block_top > [lindex $reserved 1]} {
        error "bias_block reaches $block_right x $block_top um, over its reserved $reserved"
    }

    # Run the stubs up to the tracks and rails
    set taps {}
    foreach {net x width} $block_stubs {
        set half [expr {$width / 2.0}]
        if {$net eq "vdd"} {
            rect m3 [expr {$x - $half}] $block_top [expr {$x + $half}] [lindex $vdd_rail 1]
            stack stub_vdd metal3 metal7 [expr {$x - $half}] [lindex $vdd_rail 0] [expr {$x + $half}] [lindex $vdd_rail 1]
            foreach layer {m6 m7} {rect $layer [expr {$x - $half}] [lindex $vdd_rail 0] $vdd_x [lindex $vdd_rail 1]}
        } elseif {$net eq "vss"} {
            rect m3 [expr {$x - $half}] $block_top [expr {$x + $half}] [lindex $vss_rail 1]
            stack stub_vss metal3 metal6 [expr {$x - $half}] [lindex $vss_rail 0] [expr {$x + $half}] [lindex $vss_rail 1]
        } else {
            drop $net m3 $x $block_top
            dict set taps $net $x
        }
    }

    # Pin the control inputs on the left edge
    foreach net {pd bias_code0 bias_code1 bias_code2} {
        extend $net 0.4
        set y [dict get $track $net]
        pin $net m4 0 [expr {$y - 0.4}] 1 [expr {$y + 0.4}]
    }
    return $taps
}

# Draw each channel track on Metal4 across all its drops
proc draw_tracks {} {
    global track spans
    dict for {net span} $spans {
        set y [dict get $track $net]
        rect m4 [expr {[lindex $span 0] - 0.4}] [expr {$y - 0.4}] [expr {[lindex $span 1] + 0.4}] [expr {$y + 0.4}]
    }
}

# Print the squares and resistance of each net's counted straps, from the
# sheet resistance of their layers in parallel, without vias
proc print_squares {nets} {
    global straps sheet
    foreach net $nets {
        set squares 0
        set ohms 0
        foreach entry $straps {
            lassign $entry name layers count
            if {$name ne $net} continue
            set conductance 0
            foreach layer $layers {set conductance [expr {$conductance + 1.0 / [dict get $sheet $layer]}]}
            set squares [expr {$squares + $count}]
            set ohms [expr {$ohms + $count / $conductance}]
        }
        puts [format "squares %-6s %6.2f  resistance %.4f ohm" $net $squares $ohms]
    }
}

# Print the core's size and write it to build/layout/NAME/NAME_magic.gds,
# with the Magic views beside it; fix_gds.py adds EXTBlock to the GDS
proc write_core {name} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s %.1f x %.1f um" $name [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    select clear
    file mkdir build/layout/$name
    cd build/layout/$name
    writeall force
    gds write ${name}_magic.gds
}

source [file join [file dirname [file normalize [info script]]] pa_bias.tcl]
