# pa405_core layout

# Device sizes (Magic's w is one finger, the schematic's w is the total)
set stage_nmos {w 2.5 l 0.13}
set stage_fingers 160
set stage_rows 2
set replica_fingers 8
set clamp_nmos {w 2.0 l 0.13 nf 2}
set driver_nmos {w 1.25 l 0.13 nf 96}
set rg2 {w 1 l 10}
set rg1 {w 1 l 20}
set rd {w 4 l 3.1}
set rcas {w 1 l 2}
set rterm {w 12 l 2}
set rdamp {w 20 l 0.5}
set decap_pa {w 30 l 30 nx 8 ny 3}
set decap_vdd {w 30 l 30 nx 8 ny 1}
set decap_damp {w 30 l 30 nx 8 ny 1}

# Capacitors over 30 um a side, one drawn device each. Magic's generator
# clips cap_cmim at 30 um unless its limits are raised, while the kit's rules
# allow 5625 um2 per device (MIM.g).
set large {wmax 75 lmax 75}
set cblock [dict merge $large {w 70 l 70 nx 3 ny 2}]
set cterm [dict merge $large {w 36.5 l 36.5}]
set ctank [dict merge $large {w 53.4 l 53.4 nx 2}]
set ccpl [dict merge $large {w 44.7 l 44.7}]
set cg2 [dict merge $large {w 63.25 l 63.25 nx 2 ny 2}]
set cfb [dict merge $large {w 63.25 l 63.25}]
set cstage [dict merge $large {w 67.7 l 67.7 nx 2 ny 2}]
set cdc [dict merge $large {w 66.67 l 66.67 ny 2}]
set cdc_columns 3

# Bias block: reserved area at the origin, as in pa_core
set bias_size {228 150}

source [file join [file dirname [file normalize [info script]]] paint.tcl]
drc off
snap internal
cellname rename (UNNAMED) pa405_core

# Floorplan: bias block and decoupling along the bottom as in pa_core, with
# the stage tank right of them on the south pins, and the channel and rails
# above. The input match fills the west, the driver tank the north, and the
# power stage with the output block above it the east. A vdd_pa spine on
# TopMetal1 runs up the east edge from the lc_top pin to the supply pin,
# under the rfout and vss_pa pins on TopMetal2.
# The channel carries the code bits in reverse order, so that pd comes
# first from the top of the west edge.
set track {bias_code2 147.4 bias_code1 149.4 bias_code0 151.4 pd 153.4 vrep_drv 155.4 gclamp 157.0 vcas 158.6 vrep_pa 160.2 rep_top 161.8}
set vss_rail {164 174.5}
set rail_gap {236 240}
set vdd_rail {176.5 179.5}
set rf_y 181.5
set core_top 405
set core_right 770
set decap_x 240
set vdd_x 8
set spine_x 746

# Power stage rows over the stage tank, the replica and its cascode at their end
set stage_x 640
set stage_y 187.5
set bus 9.5
set stage [draw_stage $stage_x $stage_y]
dict with stage {}
set clamp_cell [dict merge $clamp_nmos {conn_gates 1 viagate 0}]

# Stage tie to vss on a Metal4 line under the vss_pa rail. The replica's
# source lands on the tie and must reach vss on metal, because LVS reads a
# source fed only through the substrate as open.
set tie_line {168.5 172}
set tie_x [expr {$stage_right + 1.2}]
stack tie_up metal1 metal4 $tie_x [expr {$vss_y + 4.5}] [expr {$tie_x + 3}] $tie_top
rect m4 $tie_x [lindex $tie_line 0] [expr {$tie_x + 3}] $tie_top
rect m4 [expr {[lindex $rail_gap 0] - 6}] [lindex $tie_line 0] [expr {$tie_x + 3}] [lindex $tie_line 1]
stack tie_vss metal4 metal6 [expr {[lindex $rail_gap 0] - 6}] [lindex $tie_line 0] [lindex $rail_gap 0] [lindex $tie_line 1]

# Replica cascode gate to vcas on a line of its own, beside rep_top
set y [gate $rep_cas bottom [expr {$rep_top_x + 2.4}]]
stack vcas_replica metal1 metal3 [expr {$rep_top_x + 1.6}] [expr {$y - 0.4}] [expr {$rep_top_x + 2.4}] [expr {$y + 0.4}]
drop vcas m3 [expr {$rep_top_x + 2.0}] [expr {$y + 0.4}]

# Gates and d1 joined on the left: d1 on Metal3, g2 and g1 on Metal2
set d1_x [expr {$stage_x - 1.2}]
rect m3 $d1_x $d1_a [expr {$d1_x + 0.8}] [expr {$d1_b + 1.6}]
set g2_x [expr {$stage_x - 2.6}]
set g1_x [expr {$stage_x - 4.0}]
set g2_y [expr {$stage_top + 1.5}]
foreach row [list $m2a $m2b] side {bottom top} {
    set y [gate $row $side $g2_x]
    stack g2_$side metal1 metal2 $g2_x [expr {$y - 0.4}] [expr {$g2_x + 0.8}] [expr {$y + 0.4}]
}
rect m2 $g2_x [lindex $m2a 1] [expr {$g2_x + 0.8}] [expr {$g2_y + 0.4}]
stack g2_stage metal2 metal3 $g2_x [expr {$g2_y - 0.4}] [expr {$g2_x + 0.8}] [expr {$g2_y + 0.4}]
foreach row [list $m1a $m1b] side {top bottom} {
    set y [gate $row $side $g1_x]
    stack g1_$side metal1 metal2 $g1_x [expr {$y - 0.4}] [expr {$g1_x + 0.8}] [expr {$y + 0.4}]
}
rect m2 $g1_x [lindex $m1a 1] [expr {$g1_x + 0.8}] [lindex $m1b 3]

# Stage vss_pa: east to its pin, TopMetal1 alone under the lc joiner and
# TopMetal2 alone over the vdd_pa spine, and west down a column to the rail
set joiner_x [expr {$stage_right + 6.82}]
set joiner_right [expr {$joiner_x + 12}]
set vss_top [expr {$vss_y + $bus}]
set east_x [expr {$joiner_right + 2}]
strap vss_pa {m6} $stage_right $vss_y $east_x $vss_top x
strap vss_pa {m6 m7} $east_x $vss_y [expr {$spine_x - 2}] $vss_top x
stack vss_pa_tm2 metal6 metal7 $east_x $vss_y [expr {$east_x + 6}] $vss_top
strap vss_pa {m7} [expr {$spine_x - 2}] $vss_y $core_right $vss_top x
pin vss_pa m7 [expr {$core_right - 2}] $vss_y $core_right $vss_top
set column_x 606
set column_right [expr {$stage_x - 9}]
strap vss_pa {m6 m7} $column_right $vss_y $stage_x $vss_top
strap vss_pa {m6 m7} $column_x [lindex $vss_rail 0] $column_right $vss_top

# Stage lc: both buses on both top metals, joined right of the rows over
# the replica's lines on TopMetal2 alone, where vss_pa passes under it
strap lc {m6 m7} $stage_x $stage_y $joiner_x [expr {$stage_y + $bus}]
strap lc {m6 m7} $stage_x $lc_b $joiner_x $stage_top
strap lc {m7} $joiner_x $stage_y $joiner_right $stage_top y

# Coupling capacitor: ld on the top plate, g1 on the bottom plate, with
# Rg2 and M1's gate clamp along g1 under the column
set g1_y [expr {$vss_y + $bus / 2}]
set ccpl_box [place ccpl cap_cmim 540 [expr {$rf_y + 2.5}] $ccpl]
lassign [draw_stage_gate $ccpl_box $g1_x $g1_y [expr {$column_x + 3}]] rg2_box clamp_box

# Output block above the stage: C6 from lc to g2, then the Cdc columns.
# lc runs on a strap over their lower plates, rfout from the bottom plates
# in the gaps to a strap over the upper row and on to the east pin.
set gap 4.0
set block_y [expr {$stage_top + 6}]
set cfb_box [place cfb cap_cmim 462 $block_y $cfb]
set x [expr {[lindex $cfb_box 2] + $gap}]
set cdc_boxes {}
for {set column 0} {$column < $cdc_columns} {incr column} {
    lappend cdc_boxes [place cdc$column cap_cmim $x $block_y $cdc]
    set x [expr {[lindex $cdc_boxes end 2] + $gap}]
}
set block_right [lindex $cdc_boxes end 2]
set block_top [lindex $cdc_boxes 0 3]
set strip 0
set lc_y1 [expr {$block_y + 2}]
set lc_y2 [expr {$block_y + 62}]
set strips [bars {m7} [expr {[lindex $cfb_box 0] + 2}] $lc_y1 [expr {$block_right - 2}] $lc_y2 x]
tally lc {m7} [expr {($block_right - $joiner_x) / [strips_width $strips]}]
foreach span $strips {
    plates cfb_[incr strip] $cfb_box 1 {*}$span
    foreach box $cdc_boxes column {0 1 2} {
        plates cdc${column}_$strip $box 1 {*}$span
    }
}
set strips [bars {m6 m7} $stage_x $stage_top $joiner_right $lc_y1 y]
tally lc {m6 m7} [expr {($lc_y1 - $stage_top) / [strips_width $strips]}]

set rfout_y1 [expr {$block_top - 64}]
set rfout_y2 [expr {$block_top - 2}]
set first_gap [lindex $cdc_boxes 0 2]
foreach box [lrange $cdc_boxes 0 end-1] next [lrange $cdc_boxes 1 end] column {0 1} {
    set x1 [lindex $box 2]
    set x2 [lindex $next 0]
    rect m5 [expr {$x1 - 1}] $rfout_y1 [expr {$x2 + 1}] $rfout_y2
    stack rfout_gap$column metal5 metal7 [expr {$x1 + 0.84}] $rfout_y1 [expr {$x2 - 0.84}] $rfout_y2
}
set strips [bars {m7} $first_gap $rfout_y1 $core_right $rfout_y2 x]
set middle [expr {([lindex $cdc_boxes 1 0] + [lindex $cdc_boxes 1 2]) / 2}]
tally rfout {m7} [expr {($core_right - $middle) / [strips_width $strips]}]
pin rfout m7 [expr {$core_right - 2}] $rfout_y1 $core_right $rfout_y2

# RF ground of g2 west of C6: four plates to vss_pa, strapped over their
# lower row on TopMetal2 to C6's bottom plate, which leaves its west side
# on a tab
set cg2_box [place cg2 cap_cmim 326 214 $cg2]
lassign $cg2_box x1 y1 x2 y2
set g2_strap [list [expr {$y1 + 4}] [expr {$y1 + 30}]]
plates cg2 $cg2_box 2 {*}$g2_strap
set tab_x [expr {[lindex $cfb_box 0] - 5.5}]
set tab_left [expr {$tab_x + 0.34}]
set tab_right [expr {[lindex $cfb_box 0] - 0.84}]
rect m5 $tab_x [expr {$y1 + 2}] [expr {[lindex $cfb_box 0] + 1}] [expr {$block_y + 32}]
stack g2_tab metal5 metal7 $tab_left [lindex $g2_strap 0] $tab_right [lindex $g2_strap 1]
rect m7 [expr {$x1 + 2}] [lindex $g2_strap 0] $tab_right [lindex $g2_strap 1]
stack g2_line metal3 metal5 $tab_left [expr {$g2_y - 0.5}] $tab_right [expr {$g2_y + 0.5}]
rect m3 $tab_left [expr {$g2_y - 0.4}] [expr {$g2_x + 0.8}] [expr {$g2_y + 0.4}]

# Bottom plates of the g2 ground down to the vss_pa rail on TopMetal1
rect m5 $x1 [expr {$y1 - 6}] $x2 [expr {$y1 + 1}]
foreach x [list [expr {$x1 + 6}] [expr {($x1 + $x2) / 2 - 6}] [expr {$x2 - 18}]] name {a b c} {
    stack cg2_vss_$name metal5 metal6 $x [expr {$y1 - 6}] [expr {$x + 12}] [expr {$y1 - 2}]
    rect m6 $x [lindex $vss_rail 0] [expr {$x + 12}] [expr {$y1 - 2}]
}

# Cascode feed Rcas from vcas to g2, its upper end on the g2 line
lassign [resistor rcas $rcas [expr {$column_x - 12}] top $g2_y] x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2}]
stack g2_rcas metal2 metal3 [expr {$x - 0.4}] [expr {$g2_y - 0.4}] [expr {$x + 0.4}] [expr {$g2_y + 0.4}]
drop vcas m2 $x [expr {$y1 + 1.4}]

# Stage tank on the south pins: lc on the top plates from the lc pin, vdd_pa
# on the bottom plates out to the spine and over to the decoupling
set tank_box [place tank cap_cmim 600 4 $cstage]
lassign $tank_box x1 y1 x2 y2
rect m5 [expr {$x1 - 6}] 0.5 [expr {$spine_x + 4}] [expr {$y1 + 1}]
rect m5 [expr {$x1 - 6}] 0.5 $x1 $y2
rect m5 $x2 0.5 [expr {$spine_x + 4}] $y2
stack tank_spine metal5 metal6 [expr {$spine_x - 1.5}] [expr {$y1 + 1}] [expr {$spine_x + 4}] [expr {$y2 - 1}]
stack tank_decap metal5 metal7 [expr {$x1 - 5.6}] [expr {$y2 - 24}] [expr {$x1 - 1.2}] $y2
set strips [bars {m7} [expr {$x1 + 2}] [expr {$y1 + 2}] [expr {$x2 - 2}] [expr {$y2 - 2}] y]
plates_under tank $tank_box 2 $strips [expr {$y1 + 2}] [expr {$y2 - 2}]
tally lc {m7} [expr {($y2 - $y1 - 4) / [strips_width $strips]}]
strap lc {m7} [expr {$x1 + 6}] 0 [expr {$x1 + 22}] [expr {$y1 + 2}] y
pin lc m7 [expr {$x1 + 6}] 0 [expr {$x1 + 22}] 2
set strips [bars {m6 m7} $stage_x [expr {$y2 - 6}] $stage_right $stage_y y]
tally lc {m6 m7} [expr {($stage_y - $y2 + 6) / [strips_width $strips]}]

# vdd_pa spine from the lc_top pin to the supply pin
strap vdd_pa {m6} $spine_x 0 $core_right $core_top
pin vdd_pa m6 [expr {$spine_x + 4}] 0 [expr {$core_right - 4}] 2
pin vdd_pa m6 [expr {$core_right - 2}] [expr {$core_top - 10}] $core_right [expr {$core_top - 2}]

# Driver rows, the clamp M5 beside M4 and Rg1 above it; the vss bus on
# Metal5 west past the gap in the rail, and down to the rail on both top
# metals
set driver_x 250
set driver_y [expr {$rf_y + 4.5}]
set driver [draw_driver $driver_x $driver_y g3]
dict with driver {}
set driver_tap [expr {[lindex $rail_gap 0] - 14}]
rect m5 $driver_tap $driver_y $driver_right [expr {$driver_y + 2.5}]
stack driver_rail metal5 metal7 $driver_tap $driver_y [lindex $rail_gap 0] [expr {$driver_y + 2.5}]
strap vss {m6 m7} $driver_tap [lindex $vss_rail 0] [lindex $rail_gap 0] [expr {$driver_y + 2.5}] y

# Rg1 from vrep_drv, standing on the g3 strap; vrep_drv comes down beside it
lassign [resistor rg1 $rg1 [expr {$g3_x - 6.5}] bottom [expr {$g3_top + 0.25}]] x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2}]
rect m2 [expr {$x - 0.4}] $g3_top $g3_x [expr {$g3_top + 0.5}]
rect m2 [expr {$x1 - 2.5}] [expr {$y2 - 1.6}] [expr {$x + 0.4}] [expr {$y2 - 0.8}]
drop vrep_drv m2 [expr {$x1 - 2.1}] [expr {$y2 - 0.8}]

# ld from the bus up to the driver tank and east to Ccpl, on TopMetal2 past
# the g2 ground
set ld_x [expr {$driver_right - 1.3}]
set ld_right [expr {$ld_x + 10}]
set ld_branch [list [expr {$rf_y + 2.5}] [expr {$rf_y + 10.5}]]
strap ld {m6 m7} $ld_x $ld_y $ld_right [expr {$core_top - 62}]
rect m7 $ld_x $ld_y $ld_right [expr {$core_top - 50}]
rect m7 $ld_x [lindex $ld_branch 0] $ld_right $ld_y
rect m7 $ld_x [lindex $ld_branch 0] [expr {[lindex $ccpl_box 2] - 2}] [lindex $ld_branch 1]
plates ccpl $ccpl_box 1 [expr {[lindex $ccpl_box 1] + 1}] [lindex $ld_branch 1]

# Driver tank on the north pins: ld on the top plates, vdd on the bottom
# plates out to the ld_top pin at the west end; ld_1 and ld_2 land between
set dtank_box [place dtank cap_cmim [expr {$driver_x + 2}] [expr {$core_top - 57.6}] $ctank]
lassign $dtank_box x1 y1 x2 y2
set strips [bars {m7} [expr {$x1 + 2}] [expr {$y1 + 4}] [expr {$x2 - 2}] [expr {$y2 - 8}] x]
foreach span $strips {plates dtank_[incr strip] $dtank_box 2 {*}$span}
tally ld {m7} [expr {($x2 - $x1 - 4) / [strips_width $strips]}]
strap ld {m7} [expr {$x2 - 10}] [expr {$y2 - 8}] $x2 $core_top y
pin ld m7 [expr {$x2 - 10}] [expr {$core_top - 2}] $x2 $core_top
foreach net {ld_1 ld_2} x [list [expr {$x1 + 35}] [expr {$x1 + 70}]] {
    pin $net m7 $x [expr {$core_top - 4}] [expr {$x + 4}] $core_top
}
rect m5 [expr {$x1 - 6}] [expr {$y1 - 3}] $x2 $y1
rect m5 [expr {$x1 - 6}] [expr {$y1 - 3}] $x1 $y2
stack dtank_vdd metal5 metal7 [expr {$x1 - 6}] [expr {$y1 - 3}] [expr {$x1 - 1.2}] $y2
foreach layer {m6 m7} {rect $layer [expr {$x1 - 6}] $y1 [expr {$x1 - 1.2}] $core_top}
pin vdd m7 [expr {$x1 - 6}] [expr {$core_top - 2}] [expr {$x1 - 1.2}] $core_top

# Drain load Rd from the tank's vdd plates to the ld riser
lassign [resistor rd $rd [expr {$ld_x - 12}] top [expr {$y1 - 4}]] x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2}]
rect m2 [expr {$x - 0.4}] [expr {$y2 - 1.3}] [expr {$x + 0.4}] [expr {$y2 + 0.5}]
stack rd_vdd metal2 metal5 [expr {$x - 1}] [expr {$y2 - 0.5}] [expr {$x + 1}] [expr {$y2 + 1.5}]
rect m2 [expr {$x - 0.4}] [expr {$y1 + 0.6}] [expr {$ld_x + 2}] [expr {$y1 + 1.6}]
stack rd_ld metal2 metal7 [expr {$ld_x + 0.5}] [expr {$y1 + 0.1}] [expr {$ld_x + 4}] [expr {$y1 + 2.1}]

# vdd: the ld_top pin west along the north edge to the supply pin, down the
# west edge on TopMetal1 to the vdd rail, under the rfin pin. The rail is
# TopMetal1 alone, because TopMetal2 beside the wide vss rail would need
# 5 um of space (TM2.bR).
set vdd_top [list [expr {$core_top - 8}] $core_top]
foreach layer {m6 m7} {rect $layer 0 [lindex $vdd_top 0] [expr {$driver_x - 3}] [lindex $vdd_top 1]}
pin vdd m7 0 [expr {$core_top - 7}] 2 [expr {$core_top - 1}]
rect m6 0 [lindex $vdd_rail 0] $vdd_x $core_top
rect m6 0 [lindex $vdd_rail 0] [expr {$decap_x - 31}] [lindex $vdd_rail 1]
stack vdd_damp metal6 metal7 [expr {$decap_x - 37}] [lindex $vdd_rail 0] [expr {$decap_x - 31}] [lindex $vdd_rail 1]

# Input match: the DC block (XC1 to XC6) from rfin to term, XC7 from term
# to g3, and the termination from term to vss
set block_x [expr {$vdd_x + 4}]
set cblock_box [place cblock cap_cmim $block_x 230 $cblock]
lassign $cblock_box x1 y1 x2 y2
foreach span [bars {m7} [expr {$x1 + 2}] [expr {$y1 + 2}] [expr {$x2 - 2}] [expr {$y2 - 2}] x] {
    plates cblock_[incr strip] $cblock_box 3 {*}$span
}
rect m7 [expr {$vdd_x + 1.5}] [expr {$y1 + 2}] [expr {$x1 + 3}] [expr {$y2 - 2}]
set rfin_y [expr {($y1 + $y2) / 2}]
rect m7 0 [expr {$rfin_y - 5}] [expr {$x1 + 3}] [expr {$rfin_y + 5}]
pin rfin m7 0 [expr {$rfin_y - 5}] 2 [expr {$rfin_y + 5}]
# The term strip on Metal5 under the DC block starts 0.7 um above Cterm's
# bottom plate (g3): both plates are over 10 um wide and run side by side
# for more than 10 um, which needs 0.6 um (M5.f).
set term_y [list [expr {$y1 - 7.6}] [expr {$y1 - 2.2}]]
rect m5 $x1 [lindex $term_y 0] $x2 [expr {$y1 + 0.5}]

set cterm_box [place cterm cap_cmim 180 [expr {$rf_y + 2.5}] $cterm]
lassign $cterm_box x1 y1 x2 y2
set strips [bars {m7} [expr {$x1 + 2}] [expr {$y1 + 2}] [expr {$x2 - 2}] [lindex $term_y 1] y]
plates_under cterm $cterm_box 1 $strips [expr {$y1 + 2}] [expr {$y2 - 2}]
stack term_cap metal5 metal7 [expr {$x1 + 2}] [lindex $term_y 0] [expr {$x2 - 2}] [lindex $term_y 1]
rect m5 [expr {$x2 - 1}] [expr {$g3_y - 0.7}] [expr {$x2 + 2.4}] [expr {$g3_y + 0.7}]
stack g3_cap metal3 metal5 [expr {$x2 + 0.4}] [expr {$g3_y - 0.5}] [expr {$x2 + 2.2}] [expr {$g3_y + 0.5}]
rect m3 [expr {$x2 + 0.4}] [expr {$g3_y - 0.4}] [expr {$g3_x + 0.8}] [expr {$g3_y + 0.4}]

lassign [resistor rterm $rterm 150 bottom [expr {$rf_y + 3.7}]] x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2}]
rect m2 [expr {$x - 3}] [expr {$y2 - 1.3}] [expr {$x + 3}] [lindex $term_y 1]
stack term_res metal2 metal5 [expr {$x - 3}] [lindex $term_y 0] [expr {$x + 3}] [lindex $term_y 1]
rect m2 [expr {$x - 3}] [lindex $vss_rail 0] [expr {$x + 3}] [expr {$y1 + 1.3}]
stack term_vss metal2 metal6 [expr {$x - 3}] [lindex $vss_rail 0] [expr {$x + 3}] [lindex $vss_rail 1]

# Decoupling, its vdd_pa strap on to the stage tank's bottom plates
set decap [draw_decap $decap_x]
dict with decap {}
rect m7 $decap_right [lindex $vdd_pa_strap 0] [expr {[lindex $tank_box 0] - 1.2}] [lindex $vdd_pa_strap 1]

# Rails: vss on both top metals from its pin to the driver tap, TopMetal1
# alone where R_DAMP's vdd crosses it; vss_pa on both, from the gap to the
# stage column
strap vss {m6 m7} 0 [lindex $vss_rail 0] [expr {$decap_x - 40}] [lindex $vss_rail 1] x
strap vss {m6} [expr {$decap_x - 40}] [lindex $vss_rail 0] $driver_tap [lindex $vss_rail 1] x
rect m6 $driver_tap [lindex $vss_rail 0] [lindex $rail_gap 0] [lindex $vss_rail 1]
stack vss_pin_tm2 metal6 metal7 0 [lindex $vss_rail 0] 6 [lindex $vss_rail 1]
stack vss_rail_tm2 metal6 metal7 [expr {$decap_x - 46}] [lindex $vss_rail 0] [expr {$decap_x - 40}] [lindex $vss_rail 1]
pin vss m6 0 [lindex $vss_rail 0] 2 [lindex $vss_rail 1]
foreach layer {m6 m7} {rect $layer [lindex $rail_gap 1] [lindex $vss_rail 0] $column_right [lindex $vss_rail 1]}
stack vss_pa_rail_tm2 metal6 metal7 [lindex $rail_gap 1] [lindex $vss_rail 0] [expr {[lindex $rail_gap 1] + 6}] [lindex $vss_rail 1]

# Bias block in its reserved area
set bias_taps [place_bias_block pa405_core $bias_size]
draw_tracks

# Inner nets probed by the benches
probe g1 m3 [expr {$g1_x - 2}] [expr {$g1_y - 0.4}] [expr {$g1_x - 1}] [expr {$g1_y + 0.4}]
probe g2 m3 [expr {$g2_x - 2}] [expr {$g2_y - 0.4}] [expr {$g2_x - 1}] [expr {$g2_y + 0.4}]
probe g3 m3 [expr {$g3_x - 10}] [expr {$g3_y - 0.4}] [expr {$g3_x - 9}] [expr {$g3_y + 0.4}]
probe d1 m3 $d1_x [expr {$d1_a + 2}] [expr {$d1_x + 0.8}] [expr {$d1_a + 3}]
probe d3 m2 [expr {$driver_x + 1}] $d3_y [expr {$driver_x + 2}] [expr {$d3_y + 1}]
foreach net {vcas gclamp vrep_pa vrep_drv} {
    set x [dict get $bias_taps $net]
    set y [dict get $track $net]
    probe $net m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# Squares of the high-current nets and of vss from the driver to its pin
print_squares {vss vss_pa ld lc rfout}

# Write the layout
write_core pa405_core
quit -noprompt
