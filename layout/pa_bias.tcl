# Bias cell layout

namespace eval bias {
    variable via_size {}
    variable serial 0
    variable track {}
    variable reach {}
    variable cursor
    variable row_y
    variable top
    variable stubs {}
}

# Snap to the 5 nm grid
proc bias::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint one rectangle in microns
proc bias::rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc bias::name {prefix} {
    variable serial
    incr serial
    return ${prefix}_$serial
}

# Centre a via stack on x y
proc bias::via {x y bottom top {nx 1} {ny 1}} {
    variable via_size
    set key "$bottom $top $nx $ny"
    set params [list metalbot $bottom metaltop $top nxcuts $nx nycuts $ny orient vertical]
    if {![dict exists $via_size $key]} {
        set probe [name via]
        box values 0 0 0 0
        magic::gencell sg13g2::via $probe {*}$params
        select cell $probe
        lassign [box values] x1 y1 x2 y2
        dict set via_size $key [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
        delete
        select clear
    }
    lassign [dict get $via_size $key] half_w half_h
    set llx [snap [expr {$x - $half_w}]]
    set lly [snap [expr {$y - $half_h}]]
    box values $llx $lly $llx $lly
    magic::gencell sg13g2::via [name via] {*}$params
    select clear
}

# Note where a net meets its channel track
proc bias::land {net x {half 0.3}} {
    variable reach
    set lo [expr {$x - $half}]
    set hi [expr {$x + $half}]
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] old_lo old_hi
        set lo [expr {min($lo, $old_lo)}]
        set hi [expr {max($hi, $old_hi)}]
    }
    dict set reach $net [list $lo $hi]
}

# Run a 0.2 um wire from x y to the net's track and drop a via onto it.
# Metal3 comes down from above the channel, Metal5 comes up from below.
proc bias::drop {net x y layer} {
    variable track
    set track_y [lindex [dict get $track $net] 0]
    rect $layer [expr {$x - 0.1}] [expr {min($y, $track_y)}] [expr {$x + 0.1}] [expr {max($y, $track_y)}]
    if {$layer eq "m3"} {
        via $x $track_y metal3 metal4
    } else {
        via $x $track_y metal4 metal5
    }
    land $net $x
}

proc bias::label_xy {label} {
    findlabel $label
    lassign [box values] x y
    return [list $x $y]
}

# Place one MOS at the row cursor and wire every stripe and gate to the channel.
# stripes lists the nf+1 diffusion strips left to right. gates is one net, or
# one net per finger, and fingers of one net are strapped together.
proc bias::mos {kind name w l nf stripes gates} {
    variable cursor
    variable row_y
    if {[llength $stripes] != $nf + 1} {
        error "$name: [llength $stripes] strips for $nf fingers"
    }
    if {[llength $gates] != 1 && [llength $gates] != $nf} {
        error "$name: [llength $gates] gate nets for $nf fingers"
    }
    set split [expr {[llength $gates] > 1}]
    set conn [expr {$nf > 1 && !$split}]
    if {$kind eq "nmos"} {
        set contacts {topc 1 botc 0}
        set wire m5
        set stripe_top metal5
    } else {
        set contacts {topc 0 botc 1}
        set wire m3
        set stripe_top metal3
    }
    set params [dict merge [sg13g2::sg13_lv_${kind}_defaults] $contacts \
        [list w $w l $l nf $nf conn_gates $conn viagate 0]]

    box values $cursor($kind) $row_y($kind) $cursor($kind) $row_y($kind)
    magic::gencell sg13g2::sg13_lv_$kind $name {*}$params
    select cell $name
    lassign [box values] - - right upper
    select clear
    variable top
    set top($kind) [expr {max($top($kind), $upper)}]

    # Find the strips and the gate contacts
    if {$nf == 1} {
        lassign [label_xy $name/D] x0 mid
        set pitch [expr {[lindex [label_xy $name/S] 0] - $x0}]
        set gate_y [lindex [label_xy $name/G] 1]
    } else {
        lassign [label_xy $name/D0] x0 mid
        set pitch [expr {[lindex [label_xy $name/S1] 0] - $x0}]
        set gate_y [lindex [label_xy $name/[expr {$split ? "G0" : "G"}]] 1]
    }

    # Wire the strips
    for {set i 0} {$i <= $nf} {incr i} {
        set x [snap [expr {$x0 + $i * $pitch}]]
        # Pad narrow strips out to the Metal2 minimum area
        rect m2 [expr {$x - 0.1}] [expr {$mid - 0.36}] [expr {$x + 0.1}] [expr {$mid + 0.36}]
        via $x $mid metal2 $stripe_top
        drop [lindex $stripes $i] $x $mid $wire
    }
    set last [expr {$x0 + $nf * $pitch}]

    # Wire the gates: long gates take their via between the strips, short
    # ones are led out on Metal1 to a column right of the device, because a
    # via between strips 0.51 um apart would crowd them.
    if {$l >= 0.44} {
        if {!$split} {
            set gates [lrepeat $nf $gates]
        }
        set runs {}
        set start 0
        for {set i 1} {$i <= $nf} {incr i} {
            if {$i == $nf || [lindex $gates $i] ne [lindex $gates $start]} {
                lappend runs [list $start [expr {$i - 1}] [lindex $gates $start]]
                set start $i
            }
        }
        foreach run $runs {
            lassign $run first final net
            set x_first [expr {$x0 + ($first + 0.5) * $pitch}]
            set x_final [expr {$x0 + ($final + 0.5) * $pitch}]
            if {$final > $first} {
                rect m1 [expr {$x_first - 0.1}] [expr {$gate_y - 0.08}] \
                    [expr {$x_final + 0.1}] [expr {$gate_y + 0.08}]
            }
            set x [snap [expr {$x0 + (($first + $final) / 2 + 0.5) * $pitch}]]
            via $x $gate_y metal1 $stripe_top
            drop $net $x $gate_y $wire
        }
    } else {
        if {$split} {
            error "$name: split gates need a long channel"
        }
        set x [snap [expr {$last + 0.5}]]
        rect m1 [expr {$x0 + 0.5 * $pitch}] [expr {$gate_y - 0.08}] $x [expr {$gate_y + 0.08}]
        via $x $gate_y metal1 $stripe_top
        drop $gates $x $gate_y $wire
        set right [expr {max($right, $x + 0.2)}]
    }

    set cursor($kind) [snap [expr {$right + 0.6}]]
}

proc bias::nmos {args} { mos nmos {*}$args }
proc bias::pmos {args} { mos pmos {*}$args }

# Step both rows to a common start, so a group sits in one column
proc bias::column {{gap 1.0}} {
    variable cursor
    set x [snap [expr {max($cursor(nmos), $cursor(pmos)) + $gap}]]
    set cursor(nmos) $x
    set cursor(pmos) $x
}

# Draw a substrate or n-well tie strip: 0.16 um contacts in 0.3 um of diffusion
proc bias::tie {kind x1 x2 y} {
    if {$kind eq "ptap"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    rect $diff $x1 $y $x2 [expr {$y + 0.3}]
    rect m1 $x1 $y $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.23}]
}

# Place an rppd with the lower-left corner of its boundary at x y; return
# the centre x and the top and bottom contact heights
proc bias::rppd {name w l x y} {
    set params [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0]]
    box values $x $y $x $y
    magic::gencell sg13g2::rppd $name {*}$params
    lassign [label_xy $name/R1] xc top
    set bottom [lindex [label_xy $name/R2] 1]
    # Pad both contacts out to the Metal2 minimum area
    foreach y [list $top $bottom] {
        rect m2 [expr {$xc - 0.18}] [expr {$y - 0.25}] [expr {$xc + 0.18}] [expr {$y + 0.25}]
    }
    return [list $xc $top $bottom]
}

proc bias::cmim {name size x y} {
    set params [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size]]
    box values $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name {*}$params
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# Draw bias_block with its lower-left corner at 0 0 and return its pins as
# {net centre_x width} triples, also kept in bias::stubs
proc draw_bias_block {} {
    namespace eval bias {
        variable track {}
        variable reach {}
        variable stubs {}
        variable cursor
        variable row_y
        variable top
        array set top {nmos 0 pmos 0}
    }
    load bias_block -force
    units microns
    box values 0 0 0 0

    # Set the floorplan heights
    set cap_y 0.6
    set line_y 31.0
    set ptap_y 45.0
    set bias::row_y(nmos) 46.0
    set channel_y 54.0
    set left 40.0

    # Assign channel tracks, vss at the bottom and vdd at the top
    set order {
        vss gclamp gc_mid vcas_ok ok_top vcas_low vcas vcas_off dly_n dly dly_top
        vrep_drv boost_gate vrep_pa leg2 leg1 leg0 kick ref_source ref_drain ngate
        pgate code2_n bias_code2 code1_n bias_code1 code0_n bias_code0 pdi en pd vdd
    }
    set y $channel_y
    foreach net $order {
        set width [expr {$net in {vdd vss} ? 2.0 : 0.4}]
        set y [expr {$y + $width / 2.0}]
        dict set bias::track $net [list [bias::snap $y] $width]
        set y [expr {$y + $width / 2.0 + 0.6}]
    }
    set bias::row_y(pmos) [bias::snap [expr {$y + 1.0}]]
    set bias::cursor(nmos) [expr {$left + 1.5}]
    set bias::cursor(pmos) [expr {$left + 1.5}]

    # Place the local inverters for pd and the code bits
    bias::pmos MP_PD1 1 0.18 1 {en vdd} pd
    bias::nmos MN_PD1 0.5 0.13 1 {en vss} pd
    bias::pmos MP_PD2 1 0.18 1 {pdi vdd} en
    bias::nmos MN_PD2 0.5 0.13 1 {pdi vss} en
    foreach bit {0 1 2} {
        bias::pmos MP_CODE$bit 0.5 0.18 1 [list code${bit}_n vdd] bias_code$bit
        bias::nmos MN_CODE$bit 0.5 0.13 1 [list code${bit}_n vss] bias_code$bit
    }

    # Place the beta multiplier: MN_REF2 in two 4-finger islands either side
    # of MN_REF1, with a dummy island at each end
    bias::column
    set ref {2 1}
    set unit2 {ref_source ref_drain ref_source}
    bias::nmos MN_REF_DUM1 {*}$ref 1 {vss vss} vss
    bias::nmos MN_REF2_A {*}$ref 4 [concat $unit2 [lrange $unit2 1 end]] ngate
    bias::nmos MN_REF1 {*}$ref 2 {vss ngate vss} ngate
    bias::nmos MN_REF2_B {*}$ref 4 [concat $unit2 [lrange $unit2 1 end]] ngate
    bias::nmos MN_REF_DUM2 {*}$ref 1 {vss vss} vss
    bias::nmos MN_REF_EN 2 0.13 2 {pgate ref_drain pgate} en

    # Place the start-up and power-down hold devices
    bias::pmos MP_HOLD 1 0.13 1 {pgate vdd} en
    bias::pmos MP_KICK 0.5 4 1 {kick vdd} pdi
    bias::nmos MN_HOLD 1 0.13 1 {ngate vss} pdi
    bias::nmos MN_KICK 2 0.13 1 {pgate ngate} kick
    bias::nmos MN_SENSE 2 1 1 {kick vss} ngate
    bias::nmos MN_KICK_HOLD 0.5 0.13 1 {kick vss} pdi

    # Interleave the mirror ABBA with a dummy at each end (A = MP_REF1,
    # B = MP_REF2), then place the legs that copy it in the same orientation
    bias::column
    bias::pmos MP_REF 1 0.5 10 {vdd vdd pgate vdd ngate vdd ngate vdd pgate vdd vdd} \
        {vdd pgate pgate pgate pgate pgate pgate pgate pgate vdd}
    bias::pmos MP_LEG_DRV 1 0.5 17 [lrepeat 9 vdd vrep_drv] pgate
    # Share one diffusion: MP_LEG_FIX (4), MP_LEG1 (2), MP_LEG2 (4), MP_LEG0 (1)
    set leg {0.87 0.5}
    bias::pmos MP_LEG {*}$leg 11 {vdd vrep_pa vdd vrep_pa vdd leg1 vdd leg2 vdd leg2 vdd leg0} pgate
    bias::pmos MP_SW0 1 0.13 1 {vrep_pa leg0} code0_n
    bias::pmos MP_SW1 1 0.13 1 {vrep_pa leg1} code1_n
    bias::pmos MP_SW2 1 0.13 2 {vrep_pa leg2 vrep_pa} code2_n
    bias::nmos MN_REP_DRV 1.25 0.13 1 {vrep_drv vss} vrep_drv

    # Place the vcas delay: pull-up, discharge and the two squaring inverters
    bias::column
    bias::pmos MP_DLY 1 0.18 1 {dly_top vdd} en
    bias::nmos MN_DLY 2 0.13 2 {dly vss dly} en
    bias::pmos MP_DLYB1 1 0.18 1 {dly_n vdd} dly
    bias::nmos MN_DLYB1 0.5 0.13 1 {dly_n vss} dly
    bias::pmos MP_DLYB2 2 0.18 1 {vcas_off vdd} dly_n
    bias::nmos MN_DLYB2 2 0.13 1 {vcas_off vss} dly_n

    # Place the vcas switch and its detector
    bias::column
    bias::pmos MP_VCAS 3 0.25 10 [concat [lrepeat 5 vdd vcas] vdd] vcas_off
    bias::nmos MN_VCAS 1 0.13 2 {vcas vss vcas} vcas_off
    bias::pmos MP_VOK1 0.5 0.5 1 {vcas_low vdd} vcas
    bias::nmos MN_VOK1 2 0.13 1 {vcas_low vss} vcas
    bias::pmos MP_VOK2 1 0.18 1 {ok_top vdd} vcas_low
    bias::nmos MN_VOK2 1 0.13 1 {vcas_ok vss} vcas_low

    # Place the clamp gate
    bias::column
    bias::pmos MP_GC1 2 0.13 1 {gclamp vdd} en
    bias::pmos MP_GC2 2 0.13 1 {gclamp vdd} vcas_ok
    bias::nmos MN_GC1 2 0.13 1 {gclamp gc_mid} en
    bias::nmos MN_GC2 2 0.13 1 {gc_mid vss} vcas_ok

    # Place the vrep_pa start-up boost
    bias::column
    bias::pmos MP_BOOST_REF 1 0.5 1 {boost_gate vdd} pgate
    bias::nmos MN_BOOST_SENSE 2.5 0.13 1 {boost_gate vss} vrep_pa
    bias::nmos MN_BOOST 2 0.13 1 {vdd vrep_pa} boost_gate
    bias::nmos MN_BOOST_HOLD 0.5 0.13 1 {boost_gate vss} pdi

    # Tie the substrate under the nMOS row
    set nmos_end $bias::cursor(nmos)
    bias::tie ptap [expr {$left + 0.2}] $nmos_end $ptap_y
    bias::via [expr {$left + 0.5}] [expr {$ptap_y + 0.15}] metal1 metal5
    bias::drop vss [expr {$left + 0.5}] [expr {$ptap_y + 0.15}] m5

    # Draw the n-well and its ties over the pMOS row
    set pmos_end $bias::cursor(pmos)
    set ntap_y [bias::snap [expr {$bias::top(pmos) + 1.0}]]
    bias::rect nwell $left $bias::row_y(pmos) $pmos_end [expr {$ntap_y + 0.9}]
    bias::tie ntap [expr {$left + 0.3}] [expr {$pmos_end - 0.3}] $ntap_y
    bias::via [expr {$left + 0.5}] [expr {$ntap_y + 0.15}] metal1 metal3
    bias::drop vdd [expr {$left + 0.5}] [expr {$ntap_y + 0.15}] m3
    set top_y [bias::snap [expr {$ntap_y + 2.0}]]

    # Place the resistors right of the nMOS row, R_OK and R_DLY1..8 abutted so that
    # neighbours share one guard-ring side, then R_REF apart. R_REF has
    # another contact pitch, and shared contacts would merge into bars.
    set dly {0.5 48.0}
    set res_x [expr {$nmos_end + 2.0}]
    set res_y 1.0
    lassign [bias::rppd R_OK 0.5 48.0 $res_x $res_y] x_ok ok_top ok_bottom
    set chain {}
    for {set i 1} {$i <= 8} {incr i} {
        lappend chain [bias::rppd R_DLY$i {*}$dly [expr {$res_x + 1.62 * $i}] $res_y]
    }
    set ref_x [expr {$res_x + 1.62 * 8 + 3.0}]
    lassign [bias::rppd R_REF 1.0 19.6 $ref_x $res_y] x_ref ref_top ref_bottom

    # Bridge the ring of R_REF to the shared ring
    bias::rect m1 [expr {$ref_x - 1.5}] 6.0 [expr {$ref_x + 0.3}] 7.0

    # Chain R_DLY1..8 end to end, alternating bottom and top straps
    for {set i 0} {$i < 7} {incr i} {
        lassign [lindex $chain $i] x_a top_a bottom_a
        lassign [lindex $chain [expr {$i + 1}]] x_b
        set y [expr {$i % 2 == 0 ? $bottom_a : $top_a}]
        bias::rect m2 $x_a [expr {$y - 0.15}] $x_b [expr {$y + 0.15}]
    }
    lassign [lindex $chain 0] x_first y_first
    lassign [lindex $chain 7] x_final y_final
    foreach {net x y} [list dly_top $x_first $y_first dly $x_final $y_final \
                           ok_top $x_ok $ok_top ref_source $x_ref $ref_top] {
        bias::via $x $y metal2 metal5
        bias::drop $net $x $y m5
    }

    # Lead the bottom of R_OK out over its own ring to vcas_ok
    set x [expr {$x_ok - 0.81}]
    bias::rect m2 $x [expr {$ok_bottom - 0.15}] $x_ok [expr {$ok_bottom + 0.15}]
    bias::via $x $ok_bottom metal2 metal5
    bias::drop vcas_ok $x $ok_bottom m5

    # Tie the bottom of R_REF to its ring, and the shared ring to vss
    bias::rect m1 [expr {$x_ref - 0.1}] [expr {$ref_bottom - 0.7}] [expr {$x_ref + 0.1}] $ref_bottom
    set x [expr {$x_ok + 0.81}]
    set y [expr {$ok_top + 0.71}]
    bias::via $x $y metal1 metal5
    bias::drop vss $x $y m5

    # Place the capacitors along the bottom and bridge their bottom plates
    set caps {
        C_REP_PA vrep_pa 25.8
        C_REP_DRV1 vrep_drv 25.8
        C_REP_DRV2 vrep_drv 25.8
        C_DLY dly 21.6
        C_OK vcas_ok 11.5
    }
    set x 0.0
    set plates {}
    foreach {name net size} $caps {
        lassign [bias::cmim $name $size $x 0.0] x1 y1 x2 y2
        if {$x > 0} {
            bias::rect m5 [expr {$x - 0.4}] 0 $x 2.0
        }
        lappend plates $net [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.8}]
        set x [expr {$x2 + 0.4}]
    }

    # Lead each top plate up on TopMetal1 to a riser in the free column left
    # of the rows. A plate further right takes a higher line and a riser
    # further right, so that no line crosses another riser.
    set riser_x 2.0
    set line $line_y
    set done {}
    foreach {net x_tab y_plate} $plates {
        if {$net in $done} {
            # Bridge to the neighbouring plate of the same net
            bias::rect m6 [expr {$x_tab - 16.0}] [expr {$y_plate - 2.0}] $x_tab $y_plate
            continue
        }
        lappend done $net
        set track_y [lindex [dict get $bias::track $net] 0]
        if {$riser_x == 2.0} {
            bias::rect m6 $riser_x [expr {$y_plate - 1.0}] [expr {$riser_x + 2.0}] $track_y
        } else {
            bias::rect m6 [expr {$x_tab - 1.0}] [expr {$y_plate - 1.0}] [expr {$x_tab + 1.0}] [expr {$line + 2.0}]
            bias::rect m6 $riser_x $line [expr {$x_tab + 1.0}] [expr {$line + 2.0}]
            bias::rect m6 $riser_x $line [expr {$riser_x + 2.0}] $track_y
            set line [expr {$line + 4.0}]
        }
        bias::via [expr {$riser_x + 1.0}] $track_y metal4 metal6
        bias::land $net [expr {$riser_x + 1.0}]
        set riser_x [expr {$riser_x + 6.0}]
    }

    # Tie the capacitor plate to the vss track
    set vss_y [lindex [dict get $bias::track vss] 0]
    bias::rect m5 32.0 26.0 33.0 $vss_y
    bias::via 32.5 $vss_y metal4 metal5 2 3
    bias::land vss 32.5

    # Run the pin stubs on Metal3 from the tracks to the top edge
    set x 1.0
    foreach {net width} {
        vdd 4.0 vss 4.0 pd 1.0 bias_code0 1.0 bias_code1 1.0 bias_code2 1.0
        vrep_drv 1.0 vrep_pa 1.0 vcas 1.0 gclamp 1.0
    } {
        set centre [expr {$x + $width / 2.0}]
        set track_y [lindex [dict get $bias::track $net] 0]
        bias::rect m3 $x $track_y [expr {$x + $width}] $top_y
        if {$width > 1.0} {
            bias::via $centre $track_y metal3 metal4 6 3
        } else {
            bias::via $centre $track_y metal3 metal4
        }
        bias::land $net $centre [expr {$width / 2.0}]
        box values [bias::snap $x] [bias::snap [expr {$top_y - 0.5}]] [bias::snap [expr {$x + $width}]] [bias::snap $top_y]
        label $net n m3
        lappend bias::stubs $net $centre $width
        set x [expr {$x + $width + 2.0}]
    }

    # Draw the channel tracks on Metal4
    dict for {net span} $bias::reach {
        lassign [dict get $bias::track $net] y width
        lassign $span lo hi
        bias::rect m4 $lo [expr {$y - $width / 2.0}] $hi [expr {$y + $width / 2.0}]
    }

    select top cell
    puts "bias_block: [box values]"
    select clear
    return $bias::stubs
}
