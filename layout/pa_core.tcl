# pa_core layout

# Device sizes (Magic's w is one finger, the schematic's w is the total)
set stage_nmos {w 2.5 l 0.13}
set stage_fingers 160
set stage_rows 2
set replica_fingers 8
set clamp_nmos {w 2.0 l 0.13 nf 2}
set driver_nmos {w 1.25 l 0.13 nf 20}
set rg2 {w 1 l 11.3}
set rg1 {w 1 l 1.65}
set rd {w 2 l 5.0}
set rdamp {w 20 l 0.5}
set ccpl {w 25.8 l 25.8 ny 2}
set vcas_cap {w 25.8 l 25.8 ny 2}
set cin {w 25.8 l 25.8 ny 2}
set cgate {w 15.2 l 15.2}
set cd {w 30 l 30}
set cdc {w 28.85 l 28.85 ny 2}
set cdc_columns 4
set co {w 19 l 19}
set decap_pa {w 30 l 30 nx 8 ny 3}
set decap_vdd {w 30 l 30 nx 8 ny 1}
set decap_damp {w 30 l 30 nx 8 ny 1}

# Bias block: reserved area at the origin, up to the vss strip of the
# decoupling, with R_DAMP below its gm-setting pair. Its nets leave the top
# edge on Metal3 where the block puts its stubs.
set bias_size {228 150}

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

set layout_dir [file dirname [file normalize [info script]]]
drc off
snap internal
cellname rename (UNNAMED) pa_core

# Floorplan: bias block at the lower left, decoupling at the lower right,
# a routing channel above both (Metal4 tracks, ground and vdd rails on the top
# metals) and the RF chain along the top, rfin on the left and rfout on the right.
# The ground rail is vss left of the gap and vss_pa right of it.
set track {pd 151.4 bias_code0 153.4 bias_code1 155.4 bias_code2 157.4 vrep_drv 159.4 gclamp 161.0 vcas 162.6 vrep_pa 164.2 rep_top 165.8}
set vss_rail {167.5 172.5}
set rail_gap {156 160}
set vdd_rail {175 179.5}
set rf_y 181.5
set core_top 277
set decap_x 240
set vdd_x 45

# Power stage rows, bottom to top: lc bus, M2, d1, M1, vss bus, M1, d1, M2, lc bus
set stage_x 285
set stage_y 187.5
set bus 9.5
set row_fingers [expr {$stage_fingers / $stage_rows}]
set stage_cell [dict merge $stage_nmos [list nf $row_fingers conn_gates 1 viagate 0]]
set replica_cell [dict merge $stage_nmos [list nf $replica_fingers conn_gates 1 viagate 0]]
set clamp_cell [dict merge $clamp_nmos {conn_gates 1 viagate 0}]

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

# Replica of M1 and its cascode at the end of the lower rows
set rep_x [expr {$stage_right + 1.0}]
set rep_pa [place rep_pa sg13_lv_nmos $rep_x [lindex $m1a 1] $replica_cell]
set rep_cas [place rep_cas sg13_lv_nmos $rep_x [lindex $m2a 1] $replica_cell]
set rep_right [lindex $rep_pa 2]

# Sources and drains: odd strips are drains, even strips sources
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

# Buses: vss_pa from Metal2 up, d1 on Metal2 and Metal3, lc up to TopMetal2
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

# Stage tie and replica source to the vss rail. The tie's Metal1 must never
# reach the vss_pa bus above it, because Magic's extraction makes every
# substrate-tapped net one. The replica's source is vss in pa_bias.
set tie_top [expr {$vss_y + $bus - 2}]
tie [expr {$stage_x + 0.5}] [expr {$vss_y + 2}] [expr {$rep_right - 0.5}] $tie_top
rect m2 [expr {$stage_right + 0.5}] $vss_y $rep_right [expr {$vss_y + 4}]
stack rep_vss metal1 metal2 [expr {$stage_right + 0.5}] [expr {$vss_y + 2}] $rep_right [expr {$vss_y + 4}]
set tie_x [expr {[lindex $rail_gap 0] - 3}]
rect m1 [expr {$tie_x - 0.5}] [expr {$tie_top - 1}] [expr {$stage_x + 1}] $tie_top
rect m1 [expr {$tie_x - 0.5}] [lindex $vss_rail 0] [expr {$tie_x + 0.5}] $tie_top
stack tie_vss metal1 metal6 [expr {$tie_x - 3}] [lindex $vss_rail 0] [expr {$tie_x + 3}] [lindex $vss_rail 1]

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
gate $m2a bottom [expr {$rep_x + 0.3}]

# Gates and d1 joined on the left: d1 on Metal3, vcas and g1 on Metal2
set d1_x [expr {$stage_x - 1.2}]
rect m3 $d1_x $d1_a [expr {$d1_x + 0.8}] [expr {$d1_b + 1.6}]
set vcas_x [expr {$stage_x - 2.6}]
set g1_x [expr {$stage_x - 4.0}]
foreach row [list $m2a $m2b] side {bottom top} {
    set y [gate $row $side $vcas_x]
    stack vcas_$side metal1 metal2 $vcas_x [expr {$y - 0.4}] [expr {$vcas_x + 0.8}] [expr {$y + 0.4}]
}
foreach row [list $m1a $m1b] side {top bottom} {
    set y [gate $row $side $g1_x]
    stack g1_$side metal1 metal2 $g1_x [expr {$y - 0.4}] [expr {$g1_x + 0.8}] [expr {$y + 0.4}]
}
rect m2 $g1_x [lindex $m1a 1] [expr {$g1_x + 0.8}] [lindex $m1b 3]
drop vcas m2 [expr {$vcas_x + 0.4}] [lindex $m2b 3]

# Stage vss_pa: the bus on both top metals out to a column on the left
set column_x 255
set column_right [expr {$stage_x - 5}]
strap vss_pa {m6 m7} $column_right $vss_y $stage_right [expr {$vss_y + $bus}] x
strap vss_pa {m6 m7} $column_x [lindex $vss_rail 0] $column_right $vss_y
strap vss_pa {m6 m7} $column_x $vss_y $column_right $core_top y

# Stage lc: both buses on both top metals into a joiner at the right. The
# joiner stands a fixed 6.82 um right of the rows, over the replica's
# Metal3 lines, so that the output match keeps its place whatever the
# replica's width.
set joiner_x [expr {$stage_right + 6.82}]
set joiner_right [expr {$joiner_x + 12}]
strap lc {m6 m7} $stage_x $stage_y $joiner_x [expr {$stage_y + $bus}]
strap lc {m6 m7} $stage_x $lc_b $joiner_x $stage_top x
strap lc {m6 m7} $joiner_x $stage_y $joiner_right $stage_top

# Coupling capacitor: ld on the top plate, g1 on the bottom plate
set g1_y [expr {$vss_y + $bus / 2}]
set ccpl_box [place ccpl cap_cmim [expr {$column_x - 29}] [expr {$g1_y - 27.3}] $ccpl]
lassign $ccpl_box x1 y1 x2 y2
rect m5 [expr {$x2 - 1}] [expr {$g1_y - 0.7}] [expr {$x2 + 2.4}] [expr {$g1_y + 0.7}]
stack g1_ccpl metal3 metal5 [expr {$x2 + 0.4}] [expr {$g1_y - 0.5}] [expr {$x2 + 2.2}] [expr {$g1_y + 0.5}]
rect m3 [expr {$x2 + 0.4}] [expr {$g1_y - 0.4}] [expr {$g1_x + 0.8}] [expr {$g1_y + 0.4}]
stack g1_joiner metal2 metal3 $g1_x [expr {$g1_y - 0.4}] [expr {$g1_x + 0.8}] [expr {$g1_y + 0.4}]

# Gate feed Rg2 from vrep_pa
set rg2_box [resistor rg2 $rg2 [expr {$column_x + 3}] top $g1_y]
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

# Cascode gate RF ground: two columns left of Ccpl, strapped on TopMetal2
# and brought to the vcas joiner on a Metal3 line under Ccpl
lassign $ccpl_box ccpl_x1 ccpl_y1 ccpl_x2 ccpl_y2
set vcas_a [place vcas_a cap_cmim [expr {$ccpl_x1 - 62}] [expr {$rf_y + 1.5}] $vcas_cap]
set vcas_b [place vcas_b cap_cmim [expr {[lindex $vcas_a 2] + 1}] [expr {$rf_y + 1.5}] $vcas_cap]
set vcas_y [expr {$rf_y + 2.9}]
rect m7 [lindex $vcas_a 0] $vcas_y [expr {$ccpl_x1 - 2.5}] [expr {$vcas_y + 16}]
plates vcas_a $vcas_a 1 [expr {$vcas_y + 4}] [expr {$vcas_y + 16}]
plates vcas_b $vcas_b 1 [expr {$vcas_y + 4}] [expr {$vcas_y + 16}]
stack vcas_down metal3 metal7 [expr {[lindex $vcas_b 2] + 0.84}] $vcas_y [expr {$ccpl_x1 - 0.84}] [expr {$vcas_y + 4}]
rect m3 [expr {[lindex $vcas_b 2] + 0.84}] $vcas_y [expr {$vcas_x + 0.8}] [expr {$vcas_y + 0.8}]
stack vcas_joiner metal2 metal3 $vcas_x $vcas_y [expr {$vcas_x + 0.8}] [expr {$vcas_y + 0.8}]
rect m5 [lindex $vcas_a 2] [expr {$rf_y + 20}] [lindex $vcas_b 0] [expr {$rf_y + 40}]
set x [expr {([lindex $vcas_a 0] + [lindex $vcas_a 2]) / 2}]
rect m5 [expr {$x - 3}] [lindex $vss_rail 0] [expr {$x + 3}] [expr {$rf_y + 3}]
stack vcas_vss metal5 metal6 [expr {$x - 3}] [lindex $vss_rail 0] [expr {$x + 3}] [lindex $vss_rail 1]

# Driver rows, bottom to top: vss bus over a tie, M3, d3, M4, ld bus;
# the clamp M5 beside M4 and Rg1 left of both
set driver_x 110
set driver_y [expr {$rf_y + 4.5}]
set driver_cell [dict merge $driver_nmos {conn_gates 1 viagate 0}]
set m3 [place m3 sg13_lv_nmos $driver_x [expr {$driver_y + 2.8}] $driver_cell]
set d3_y [expr {[lindex $m3 3] + 0.1}]
set m4 [place m4 sg13_lv_nmos $driver_x [expr {$d3_y + 1.1}] $driver_cell]
set ld_y [expr {[lindex $m4 3] + 0.3}]
set m5 [place m5 sg13_lv_nmos [expr {$driver_x - 3.5}] [lindex $m4 1] $clamp_cell]
lassign $m5 m5_x1 m5_y1 m5_x2 m5_y2
set driver_right [lindex $m3 2]

fingers $m3 $driver_cell 0 [expr {$driver_y + 2.5}]
fingers $m3 $driver_cell 1 $d3_y
fingers $m4 $driver_cell 0 [expr {$d3_y + 1}]
fingers $m4 $driver_cell 1 $ld_y
fingers $m5 $clamp_cell 0 [expr {$driver_y + 2.5}]
fingers $m5 $clamp_cell 1 [expr {$m5_y2 + 0.8}]
rect m2 $driver_x $d3_y $driver_right [expr {$d3_y + 1}]

foreach layer {m1 m2} {rect $layer [expr {$m5_x1 - 0.3}] $driver_y $driver_right [expr {$driver_y + 2.5}]}
tie [expr {$m5_x1 - 0.2}] [expr {$driver_y + 0.4}] [expr {$driver_right - 0.1}] [expr {$driver_y + 2.1}]
stack driver_vss metal1 metal5 [expr {$m5_x1 - 0.3}] $driver_y $driver_right [expr {$driver_y + 2.5}]
rect m5 [expr {$m5_x1 - 0.3}] [lindex $vss_rail 0] $driver_right [expr {$driver_y + 2.5}]
stack driver_rail metal5 metal6 [expr {$m5_x1 - 0.3}] [lindex $vss_rail 0] $driver_right [lindex $vss_rail 1]

stack ld_bus metal2 metal7 $driver_x $ld_y $driver_right [expr {$ld_y + 2.5}]
rect m2 $driver_x $ld_y $driver_right [expr {$ld_y + 2.5}]

# Driver gates: lg2 and gclamp to the left, vcas to the right
set lg2_x [expr {$m5_x1 - 2.9}]
set gclamp_x [expr {$m5_x1 - 1.5}]
set lg2_y [gate $m3 bottom $lg2_x]
set lg2_top [expr {$m5_y2 + 0.3}]
rect m2 [expr {$lg2_x - 3}] $lg2_top [expr {$m5_x1 + 0.76}] [expr {$lg2_top + 0.5}]
stack lg2_gate metal1 metal3 $lg2_x [expr {$lg2_y - 0.4}] [expr {$lg2_x + 0.8}] [expr {$lg2_y + 0.4}]
stack lg2_clamp metal2 metal3 $lg2_x [expr {$lg2_top - 0.15}] [expr {$lg2_x + 0.8}] [expr {$lg2_top + 0.65}]
rect m3 $lg2_x [expr {$lg2_y - 0.4}] [expr {$lg2_x + 0.8}] [expr {$lg2_top + 0.65}]
set y [gate $m5 bottom $gclamp_x]
stack gclamp_driver metal1 metal3 $gclamp_x [expr {$y - 0.4}] [expr {$gclamp_x + 0.8}] [expr {$y + 0.4}]
drop gclamp m3 [expr {$gclamp_x + 0.4}] [expr {$y + 0.4}]
set vcas_driver_x [expr {$driver_right + 1.2}]
set y [gate $m4 bottom [expr {$vcas_driver_x + 0.8}]]
stack vcas_driver metal1 metal3 $vcas_driver_x [expr {$y - 0.4}] [expr {$vcas_driver_x + 0.8}] [expr {$y + 0.4}]
drop vcas m3 [expr {$vcas_driver_x + 0.4}] [expr {$y + 0.4}]

# Rg1 from vrep_drv, its upper end on the lg2 strap
lassign [resistor rg1 $rg1 [expr {$lg2_x - 6.5}] top [expr {$lg2_top + 0.25}]] x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2}]
rect m2 [expr {$x - 0.4}] $lg2_top $lg2_x [expr {$lg2_top + 0.5}]
drop vrep_drv m2 $x [expr {$y1 + 1.4}]

# Drain load Rd from vdd, beside the ld bus
lassign [resistor rd $rd [expr {$vcas_driver_x + 2.2}] bottom [expr {$ld_y + 1.25}]] x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2}]
rect m2 $driver_right $ld_y [expr {$x + 0.4}] [expr {$ld_y + 2.5}]
rect m2 [expr {$x - 0.4}] [expr {$y2 - 1.3}] [expr {$x + 0.4}] [expr {$y2 + 2.3}]
stack rd_vdd metal2 metal6 [expr {$x - 1}] [expr {$y2 + 0.3}] [expr {$x + 1}] [expr {$y2 + 2.3}]
rect m6 $vdd_x [expr {$y2 + 0.3}] [expr {$x + 1}] [expr {$y2 + 2.3}]
stack vdd_driver metal6 metal7 $vdd_x [expr {$y2 + 0.3}] [expr {$vdd_x + 5}] [expr {$y2 + 2.3}]

# ld up to its pin and across to the top plate of Ccpl
set ld_route [expr {$core_top - 15}]
rect m7 $driver_x $ld_y $driver_right $core_top
rect m7 $driver_x $ld_route [expr {$column_x - 2.5}] [expr {$ld_route + 8}]
rect m7 [expr {$ccpl_x1 + 3}] [expr {$ccpl_y2 - 24}] [expr {$column_x - 2.5}] [expr {$ld_route + 8}]
plates ccpl $ccpl_box 1 [expr {$ccpl_y2 - 24}] [expr {$ccpl_y2 - 4}]

# Input match: Cin (XC2) from lg2 to vss, then the series pair XC1, XC3
# from rfin to lg1; pins on the left edge
set cgate_box [place cgate cap_cmim 4 [expr {$rf_y + 1.5}] $cgate]
lassign $cgate_box x1 y1 x2 y2
pin lg2 m6 0 [expr {$y1 + 4}] [expr {$x1 + 3}] [expr {$y1 + 7}]
rect m6 [expr {$x2 - 3}] [expr {$lg2_y - 1}] [expr {$x2 + 3.5}] [expr {$lg2_y + 1}]
stack lg2_cap metal3 metal6 [expr {$x2 + 0.84}] [expr {$lg2_y - 1}] [expr {$x2 + 3.5}] [expr {$lg2_y + 1}]
rect m3 [expr {$x2 + 0.84}] [expr {$lg2_y - 0.4}] [expr {$lg2_x + 0.8}] [expr {$lg2_y + 0.4}]
set x [expr {($x1 + $x2) / 2}]
rect m5 [expr {$x - 3}] [lindex $vss_rail 0] [expr {$x + 3}] [expr {$y1 + 3}]
stack cgate_vss metal5 metal6 [expr {$x - 3}] [lindex $vss_rail 0] [expr {$x + 3}] [lindex $vss_rail 1]

set cin_box [place cin cap_cmim 4 [expr {$y2 + 4}] $cin]
lassign $cin_box x1 y1 x2 y2
pin lg1 m5 0 [expr {$y1 + 2}] [expr {$x1 + 3}] [expr {$y1 + 6}]
pin rfin m6 0 [expr {$y2 - 10}] [expr {$x1 + 4}] [expr {$y2 - 6}]

# Output match: Cd, then the Cdc columns; lc on a strap over their lower
# plates, lo1 from their bottom plates in the gaps to a strap over the upper
# row, vss of Cd up through its gap
set gap 4.0
set cd_box [place cd cap_cmim [expr {$joiner_right + 3}] $rf_y $cd]
set x [expr {[lindex $cd_box 2] + $gap}]
set cdc_boxes {}
for {set column 0} {$column < $cdc_columns} {incr column} {
    lappend cdc_boxes [place cdc$column cap_cmim $x $rf_y $cdc]
    set x [expr {[lindex $cdc_boxes end 2] + $gap}]
}
set core_right $x

set lc_y [expr {$rf_y + 2}]
strap lc {m6 m7} $joiner_right $lc_y $core_right [expr {$lc_y + 24}] x
strap lc {m6 m7} $joiner_x [expr {$lc_y + 24}] $joiner_right [expr {$lc_b + $bus / 2}] y
plates cd $cd_box 1 [expr {$lc_y + 1}] [expr {$lc_y + 23}]
foreach box $cdc_boxes column {0 1 2 3} {
    plates cdc$column $box 1 [expr {$lc_y + 1}] [expr {$lc_y + 23}]
}
pin lc m7 [expr {$core_right - 2}] $lc_y $core_right [expr {$lc_y + 24}]

set lo1_y [expr {$rf_y + 33}]
set first [lindex $cdc_boxes 0 2]
foreach box $cdc_boxes next [lrange $cdc_boxes 1 end] column {0 1 2 3} {
    set x1 [lindex $box 2]
    set x2 [expr {$next eq "" ? $core_right : [lindex $next 0]}]
    rect m5 [expr {$x1 - 1}] $lo1_y [expr {$x2 + ($next eq "" ? 0 : 1)}] [expr {$lo1_y + 20}]
    stack lo1_gap$column metal5 metal7 [expr {$x1 + 0.84}] $lo1_y [expr {$x2 - 0.84}] [expr {$lo1_y + 20}]
}
strap lo1 {m5} $first $lo1_y [expr {$first + $gap / 2}] [expr {$lo1_y + 20}] x
strap lo1 {m7} $first $lo1_y $core_right [expr {$lo1_y + 20}] x
pin lo1 m7 [expr {$core_right - 2}] $lo1_y $core_right [expr {$lo1_y + 20}]

set vss_top [expr {[lindex $cdc_boxes 0 3] + 2.2}]
lassign $cd_box x1 y1 x2 y2
set x3 [lindex $cdc_boxes 0 0]
rect m5 [expr {$x2 - 1}] [expr {$lc_y + 26.5}] [expr {$x3 - 0.6}] [expr {$lc_y + 31.5}]
stack cd_vss metal5 metal6 [expr {$x2 + 0.84}] [expr {$lc_y + 26.5}] [expr {$x3 - 0.84}] [expr {$lc_y + 31.5}]
rect m6 [expr {$x2 + 0.84}] [expr {$lc_y + 26.5}] [expr {$x3 - 0.84}] [expr {$vss_top + 8}]

# Shunt Co at rfout, above a vss_pa strap from the stage column
strap vss_pa {m6 m7} $column_right $vss_top $core_right [expr {$vss_top + 8}]
set co_box [place co cap_cmim [expr {$core_right - 22}] [expr {$vss_top + 10.5}] $co]
lassign $co_box x1 y1 x2 y2
rect m5 [expr {$x1 + 3}] [expr {$vss_top + 1}] [expr {$x2 - 3}] [expr {$y1 + 1}]
stack co_vss metal5 metal7 [expr {$x1 + 3}] [expr {$vss_top + 1}] [expr {$x2 - 3}] [expr {$vss_top + 7}]
plates co $co_box 1 [expr {$y1 + 3}] [expr {$y2 - 3}]
rect m7 [expr {$x1 + 2}] [expr {$y1 + 3}] $core_right [expr {$y2 - 3}]
strap rfout {m7} [expr {($x1 + $x2) / 2}] [expr {$y1 + 3}] $core_right [expr {$y2 - 3}] x
pin rfout m7 [expr {$core_right - 2}] [expr {$y1 + 3}] $core_right [expr {$y2 - 3}]

# Decoupling: vdd_damp row, vdd row and three vdd_pa rows; each column's
# vdd_pa plates tied up to the vss_pa rail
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

# vdd and vdd_damp plates to vss: a Metal5 strip between their rows, then
# TopMetal1 up the left of the array and over the bias block to the vss rail
set strip_x [expr {$decap_x - 11}]
set strip_y [expr {[lindex $vdd_box 1] - 0.5}]
set over_y 125
rect m5 $strip_x [expr {$strip_y - 1}] $decap_right [expr {$strip_y + 1}]
stack decap_vss metal5 metal6 $strip_x [expr {$strip_y - 4}] [expr {$strip_x + 8}] [expr {$strip_y + 4}]
rect m6 $strip_x [expr {$strip_y - 4}] [expr {$strip_x + 8}] [expr {$over_y + 10}]
rect m6 [expr {[lindex $rail_gap 0] - 10}] $over_y [expr {$strip_x + 8}] [expr {$over_y + 10}]
rect m6 [expr {[lindex $rail_gap 0] - 10}] $over_y [lindex $rail_gap 0] [lindex $vss_rail 0]

# Straps on the top plates: vdd_pa to its pin beside lc, vdd and vdd_damp to R_DAMP
set y [expr {$decap_top - 31.2}]
rect m7 $decap_x [expr {$y + 4}] $core_right [expr {$decap_top - 4}]
plates decap_pa $pa_box $columns [expr {$y + 4}] [expr {$decap_top - 4}]
pin vdd_pa m7 [expr {$core_right - 4}] [expr {$y + 4}] $core_right [expr {$rf_y - 3.5}]
lassign $vdd_box x1 y1 x2 y2
rect m7 [expr {$decap_x - 37}] [expr {$y1 + 4}] [expr {$x2 - 2}] [expr {$y2 - 4}]
plates decap_vdd $vdd_box $columns [expr {$y1 + 4}] [expr {$y2 - 4}]
lassign $damp_box x1 y1 x2 y2
rect m7 [expr {$decap_x - 20}] [expr {$y1 + 4}] [expr {$x2 - 2}] [expr {$y2 - 4}]
plates decap_damp $damp_box $columns [expr {$y1 + 4}] [expr {$y2 - 4}]

# Metal1 shields on vss_pa under lc, lo1, rfout and vdd_pa, so that those
# nets see vss_pa instead of the substrate. Keep every shield clear of the
# stage tie's Metal1 between the M1 rows, because it is vss and would join
# the two grounds.
set shield_x [expr {$column_right - 13}]
set shield_right [expr {$vrep_pa_x + 1.4}]

# Under lc_a
shield $shield_x $rf_y $shield_right [expr {$stage_y + $bus - 0.3}]
stack shield_lc_a metal1 metal6 [expr {$column_right - 12}] [expr {$stage_y + 0.5}] [expr {$column_right - 1}] [expr {$stage_y + $bus - 0.5}]

# Under lc_b
shield $shield_x [expr {$lc_b + 0.35}] $shield_right [expr {$vss_top + 8}]
stack shield_lc_b metal1 metal6 [expr {$column_right - 12}] [expr {$lc_b + 0.5}] [expr {$column_right - 1}] [expr {$stage_top - 0.5}]

# Under the joiner, Cd and Cdc
shield $shield_right $rf_y $core_right [expr {$vss_top + 8}]
stack shield_cd metal1 metal5 [expr {[lindex $cd_box 2] + 0.84}] [expr {$lc_y + 26.5}] [expr {[lindex $cdc_boxes 0 0] - 0.84}] [expr {$lc_y + 31.5}]
stack shield_joiner metal1 metal6 [expr {$joiner_x + 0.5}] [expr {$vss_top + 1}] [expr {$joiner_right - 0.5}] [expr {$vss_top + 7}]

# Under Co and rfout
lassign $co_box x1 y1 x2 y2
shield [expr {$x1 - 2}] [expr {$vss_top + 8}] $core_right $y2
stack shield_co metal1 metal5 [expr {$x1 + 3}] [expr {$vss_top + 1}] [expr {$x2 - 3}] [expr {$vss_top + 7}]

# Under the vdd_pa strap and pin
shield [expr {$decap_right + 0.7}] [expr {$decap_top - 28}] $core_right $rf_y
stack shield_vdd_pa metal1 metal7 [expr {$decap_right + 2}] [lindex $vss_rail 0] [expr {$core_right - 12}] [lindex $vss_rail 1]

# R_DAMP from vdd to vdd_damp, left of the decoupling
lassign [resistor rdamp $rdamp [expr {$decap_x - 37}] bottom 13.21] x1 y1 x2 y2
rect m2 [expr {$x1 + 1.5}] [expr {$y2 - 1.3}] [expr {$x1 + 4.5}] [expr {$y2 + 3}]
stack rdamp_vdd metal2 metal7 [expr {$x1 + 1}] [expr {$y2 + 0.5}] [expr {$x1 + 5}] [expr {$y2 + 4.5}]
rect m2 [expr {$x2 - 4.5}] [expr {$y1 - 3}] [expr {$x2 - 1.5}] [expr {$y1 + 1.3}]
stack rdamp_damp metal2 metal7 [expr {$x2 - 5}] [expr {$y1 - 4.5}] [expr {$x2 - 1}] [expr {$y1 - 0.5}]
rect m7 $x1 [expr {$y2 + 0.5}] [expr {$x1 + 6}] [lindex $vdd_rail 1]

# Rails: vss on both top metals from its pin to the driver, vss_pa on
# TopMetal1 (TopMetal2 too right of the vdd column), vdd on both
set driver_tap [expr {($m5_x1 + $driver_right) / 2}]
strap vss {m6 m7} 0 [lindex $vss_rail 0] $driver_tap [lindex $vss_rail 1] x
rect m6 $driver_tap [lindex $vss_rail 0] [lindex $rail_gap 0] [lindex $vss_rail 1]
stack vss_pin_tm2 metal6 metal7 0 [lindex $vss_rail 0] 6 [lindex $vss_rail 1]
stack vss_driver_tm2 metal6 metal7 [expr {$driver_tap - 6}] [lindex $vss_rail 0] $driver_tap [lindex $vss_rail 1]
pin vss m6 0 [lindex $vss_rail 0] 2 [lindex $vss_rail 1]
rect m6 [lindex $rail_gap 1] [lindex $vss_rail 0] $decap_right [lindex $vss_rail 1]
rect m7 [expr {$decap_x - 15}] [lindex $vss_rail 0] [expr {$core_right - 10}] [lindex $vss_rail 1]
foreach layer {m6 m7} {rect $layer $vdd_x [lindex $vdd_rail 0] [expr {$decap_x - 31}] [lindex $vdd_rail 1]}
rect m7 $vdd_x [lindex $vdd_rail 0] [expr {$vdd_x + 5}] $core_top
pin vdd m7 $vdd_x [expr {$core_top - 2}] [expr {$vdd_x + 5}] $core_top
pin ld m7 $driver_x [expr {$core_top - 2}] $driver_right $core_top
pin vss_pa m7 $column_x [expr {$core_top - 2}] $column_right $core_top

# Bias block in its reserved area
source [file join $layout_dir pa_bias.tcl]
set bias_taps {}
set block_stubs [draw_bias_block]
load pa_core
getcell bias_block child 0 0 parent 0 0
identify bias
select cell bias
lassign [box values] - - block_right block_top
select clear

# Check the block against its reserved area
if {$block_right > [lindex $bias_size 0] || $block_top > [lindex $bias_size 1]} {
    error "bias_block reaches $block_right x $block_top um, over its reserved $bias_size"
}

# Bias nets: Metal3 up from the stubs to the channel tracks, vss to its
# rail, and vdd to its rail, which runs on left to meet it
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
        dict set bias_taps $net $x
    }
}
foreach net {pd bias_code0 bias_code1 bias_code2} {
    extend $net 0.4
    set y [dict get $track $net]
    pin $net m4 0 [expr {$y - 0.4}] 1 [expr {$y + 0.4}]
}
dict for {net span} $spans {
    set y [dict get $track $net]
    rect m4 [expr {[lindex $span 0] - 0.4}] [expr {$y - 0.4}] [expr {[lindex $span 1] + 0.4}] [expr {$y + 0.4}]
}

# Inner nets probed by the benches
probe g1 m3 [expr {$g1_x - 2}] [expr {$g1_y - 0.4}] [expr {$g1_x - 1}] [expr {$g1_y + 0.4}]
probe d1 m3 $d1_x [expr {$d1_a + 2}] [expr {$d1_x + 0.8}] [expr {$d1_a + 3}]
probe d3 m2 [expr {$driver_x + 1}] $d3_y [expr {$driver_x + 2}] [expr {$d3_y + 1}]
probe vcas m2 $vcas_x $stage_y [expr {$vcas_x + 0.8}] [expr {$stage_y + 1}]
foreach net {gclamp vrep_pa vrep_drv} {
    set x [dict get $bias_taps $net]
    set y [dict get $track $net]
    probe $net m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# Squares and resistance of the high-current nets and of vss from the
# driver to its pin, TopMetal and Metal5 only
foreach net {vss vss_pa lc lo1 rfout} {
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

# Write the layout; fix_gds.py adds EXTBlock to it
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pa_core %.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
select clear
file mkdir build/layout
cd build/layout
writeall force
gds write pa_core_magic.gds
quit -noprompt
