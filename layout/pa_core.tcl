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

source [file join [file dirname [file normalize [info script]]] paint.tcl]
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

# Power stage rows at the upper right, the replica and its cascode at their end
set stage_x 285
set stage_y 187.5
set bus 9.5
set stage [draw_stage $stage_x $stage_y]
dict with stage {}
set clamp_cell [dict merge $clamp_nmos {conn_gates 1 viagate 0}]

# Stage tie to the vss rail
set tie_x [expr {[lindex $rail_gap 0] - 3}]
rect m1 [expr {$tie_x - 0.5}] [expr {$tie_top - 1}] [expr {$stage_x + 1}] $tie_top
rect m1 [expr {$tie_x - 0.5}] [lindex $vss_rail 0] [expr {$tie_x + 0.5}] $tie_top
stack tie_vss metal1 metal6 [expr {$tie_x - 3}] [lindex $vss_rail 0] [expr {$tie_x + 3}] [lindex $vss_rail 1]

# Replica cascode gate on the lower M2 gate strap, both on vcas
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

# Coupling capacitor: ld on the top plate, g1 on the bottom plate, with
# Rg2 and M1's gate clamp along g1
set g1_y [expr {$vss_y + $bus / 2}]
set ccpl_box [place ccpl cap_cmim [expr {$column_x - 29}] [expr {$g1_y - 27.3}] $ccpl]
lassign [draw_stage_gate $ccpl_box $g1_x $g1_y [expr {$column_x + 3}]] rg2_box clamp_box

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

# Driver rows, the clamp M5 beside M4 and Rg1 left of both; the vss bus
# down to the rail on Metal5
set driver_x 110
set driver_y [expr {$rf_y + 4.5}]
set driver [draw_driver $driver_x $driver_y lg2]
dict with driver {}
rect m5 [expr {$m5_x1 - 0.3}] [lindex $vss_rail 0] $driver_right [expr {$driver_y + 2.5}]
stack driver_rail metal5 metal6 [expr {$m5_x1 - 0.3}] [lindex $vss_rail 0] $driver_right [lindex $vss_rail 1]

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

# ld up to its pin and across to the top plate of Ccpl. Its plate over Ccpl
# ends 5 um short of the vss_pa column, since both are over 5 um wide and
# run side by side for more than 50 um on TopMetal2 (TM2.bR). The TopVia2
# stack to Ccpl's top plate ends with it, 3 um inside Ccpl's east edge.
set ld_route [expr {$core_top - 15}]
set ld_east [expr {$column_x - 5}]
rect m7 $driver_x $ld_y $driver_right $core_top
rect m7 $driver_x $ld_route $ld_east [expr {$ld_route + 8}]
rect m7 [expr {$ccpl_x1 + 3}] [expr {$ccpl_y2 - 24}] $ld_east [expr {$ld_route + 8}]
stack ccpl0 metal6 metal7 [expr {$ccpl_x1 + 2}] [expr {$ccpl_y2 - 24}] $ld_east [expr {$ccpl_y2 - 4}]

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

# Decoupling, its vdd_pa strap on to the pin beside lc
set decap [draw_decap $decap_x]
dict with decap {}
rect m7 $decap_right [lindex $vdd_pa_strap 0] $core_right [lindex $vdd_pa_strap 1]
pin vdd_pa m7 [expr {$core_right - 4}] [lindex $vdd_pa_strap 0] $core_right [expr {$rf_y - 3.5}]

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
set bias_taps [place_bias_block pa_core $bias_size]
draw_tracks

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

# Squares of the high-current nets and of vss from the driver to its pin
print_squares {vss vss_pa lc lo1 rfout}

# Write the layout
write_core pa_core
quit -noprompt
