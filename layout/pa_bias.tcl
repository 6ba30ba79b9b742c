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
    variable dropped {}
    # Each row holds one kind and wires down or up into one channel
    variable row_kind {nmos nmos pmos pmos mirror pmos pair_low nmos pair_high nmos}
    variable row_channel {nmos main pmos main mirror upper pair_low pair pair_high pair}
    variable row_above {nmos 0 pmos 1 mirror 1 pair_low 0 pair_high 1}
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

# Lay out one channel's tracks from y upwards, vdd and vss wide
proc bias::channel {channel order y} {
    variable track
    foreach net $order {
        set width [expr {$net in {vdd vss} ? 2.0 : 0.4}]
        set y [expr {$y + $width / 2.0}]
        dict set track $channel $net [list [snap $y] $width]
        set y [expr {$y + $width / 2.0 + 0.6}]
    }
    return $y
}

proc bias::track_y {channel net} {
    variable track
    return [lindex [dict get $track $channel $net] 0]
}

# Note where a net meets its channel track
proc bias::land {channel net x {half 0.3}} {
    variable reach
    set lo [expr {$x - $half}]
    set hi [expr {$x + $half}]
    if {[dict exists $reach $channel $net]} {
        lassign [dict get $reach $channel $net] old_lo old_hi
        set lo [expr {min($lo, $old_lo)}]
        set hi [expr {max($hi, $old_hi)}]
    }
    dict set reach $channel $net [list $lo $hi]
}

# Join each net's tracks in two channels with a Metal5 riser, the supply 1 um
# wide and the rest 0.3 um, stepping from x in direction (1 right, -1 left)
proc bias::link {low high nets x direction supply} {
    foreach net $nets {
        set width [expr {$net eq $supply ? 1.0 : 0.3}]
        set x [expr {$x + $direction * $width / 2.0}]
        set y_low [track_y $low $net]
        set y_high [track_y $high $net]
        rect m5 [expr {$x - $width / 2.0}] $y_low [expr {$x + $width / 2.0}] $y_high
        foreach channel [list $low $high] y [list $y_low $y_high] {
            if {$net eq $supply} {
                via $x $y metal4 metal5 2 2
            } else {
                via $x $y metal4 metal5
            }
            land $channel $net $x [expr {max($width / 2.0, 0.3)}]
        }
        set x [expr {$x + $direction * ($width / 2.0 + 0.9)}]
    }
}

# Run a 0.2 um wire from x y to the net's track and drop a via onto it.
# Metal3 comes down from above a channel, Metal5 comes up from below. Rows
# on both sides of one channel share the via where their wires meet.
proc bias::drop {channel net x y layer} {
    variable dropped
    set y_track [track_y $channel $net]
    rect $layer [expr {$x - 0.1}] [expr {min($y, $y_track)}] [expr {$x + 0.1}] [expr {max($y, $y_track)}]
    set key [list $channel $net [snap $x] $layer]
    if {$key in $dropped} {
        return
    }
    lappend dropped $key
    if {$layer eq "m3"} {
        via $x $y_track metal3 metal4
    } else {
        via $x $y_track metal4 metal5
    }
    land $channel $net $x
}

proc bias::label_xy {label} {
    findlabel $label
    lassign [box values] x y
    return [list $x $y]
}

# Place one MOS at the row cursor and wire every stripe and gate to the channel.
# stripes lists the nf+1 diffusion strips left to right. gates is one net, or
# one net per finger, and fingers of one net are strapped together.
proc bias::mos {row name w l nf stripes gates} {
    variable cursor
    variable row_y
    variable top
    variable row_kind
    variable row_channel
    variable row_above
    set kind [dict get $row_kind $row]
    set channel [dict get $row_channel $row]
    if {[llength $stripes] != $nf + 1} {
        error "$name: [llength $stripes] strips for $nf fingers"
    }
    if {[llength $gates] != 1 && [llength $gates] != $nf} {
        error "$name: [llength $gates] gate nets for $nf fingers"
    }
    set split [expr {[llength $gates] > 1}]
    set conn [expr {$nf > 1 && !$split}]
    if {[dict get $row_above $row]} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    if {$kind eq "nmos"} {
        set wire m5
        set stripe_top metal5
    } else {
        set wire m3
        set stripe_top metal3
    }
    set params [dict merge [sg13g2::sg13_lv_${kind}_defaults] $contacts \
        [list w $w l $l nf $nf conn_gates $conn viagate 0]]

    box values $cursor($row) $row_y($row) $cursor($row) $row_y($row)
    magic::gencell sg13g2::sg13_lv_$kind $name {*}$params
    select cell $name
    lassign [box values] - - right upper
    select clear
    set top($row) [expr {max($top($row), $upper)}]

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
        # and, below 0.5 um of width, their Metal1 too, away from the gate
        # contacts
        if {$w < 0.5} {
            if {[dict get $contacts topc]} {
                rect m1 [expr {$x - 0.15}] [expr {$mid - 0.3}] [expr {$x + 0.15}] $mid
            } else {
                rect m1 [expr {$x - 0.15}] $mid [expr {$x + 0.15}] [expr {$mid + 0.3}]
            }
        }
        via $x $mid metal2 $stripe_top
        drop $channel [lindex $stripes $i] $x $mid $wire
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
            drop $channel $net $x $gate_y $wire
        }
    } else {
        if {$split} {
            error "$name: split gates need a long channel"
        }
        set x [snap [expr {$last + 0.5}]]
        rect m1 [expr {$x0 + 0.5 * $pitch}] [expr {$gate_y - 0.08}] $x [expr {$gate_y + 0.08}]
        via $x $gate_y metal1 $stripe_top
        drop $channel $gates $x $gate_y $wire
        set right [expr {max($right, $x + 0.2)}]
    }

    set cursor($row) [snap [expr {$right + 0.6}]]
}

proc bias::nmos {args} { mos nmos {*}$args }
proc bias::pmos {args} { mos pmos {*}$args }
proc bias::mirror {args} { mos mirror {*}$args }

# Step the nMOS row and the first pMOS row to a common start, so a group
# sits in one column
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
# the centre x, the top and bottom contact heights and the right edge
proc bias::rppd {name w l x y} {
    set params [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0]]
    box values $x $y $x $y
    magic::gencell sg13g2::rppd $name {*}$params
    select cell $name
    set right [lindex [box values] 2]
    select clear
    lassign [label_xy $name/R1] xc top
    set bottom [lindex [label_xy $name/R2] 1]
    # Pad both contacts out to the Metal2 minimum area
    foreach y [list $top $bottom] {
        rect m2 [expr {$xc - 0.18}] [expr {$y - 0.25}] [expr {$xc + 0.18}] [expr {$y + 0.25}]
    }
    return [list $xc $top $bottom $right]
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

# Place one row of the gm-setting pair and its cascodes, each device with
# its own centroid at the row's middle: MN_REF1's two islands at a quarter
# and three quarters of MN_REF2's 64 fingers, MN_CAS1's halves around MN_CAS2
proc bias::pair_row {row tag} {
    set unit {2.5 0.13}
    set ref2_quarter [concat [lrepeat 8 ref_source ref2_drain] ref_source]
    set ref2_half [concat [lrepeat 16 ref_source ref2_drain] ref_source]
    set ref1 {vss ref1_drain vss}
    mos $row MN_REF_DUM_${tag}1 {*}$unit 1 {vss vss} vss
    mos $row MN_REF2_${tag}1 {*}$unit 16 $ref2_quarter ngate
    mos $row MN_REF1_${tag}1 {*}$unit 2 $ref1 ngate
    mos $row MN_REF2_${tag}2 {*}$unit 32 $ref2_half ngate
    mos $row MN_REF1_${tag}2 {*}$unit 2 $ref1 ngate
    mos $row MN_REF2_${tag}3 {*}$unit 16 $ref2_quarter ngate
    mos $row MN_REF_DUM_${tag}2 {*}$unit 1 {vss vss} vss

    set cas1 {ref1_drain ngate ref1_drain}
    mos $row MN_CAS_DUM_${tag}1 {*}$unit 1 {vss vss} vss
    mos $row MN_CAS1_${tag}1 {*}$unit 2 $cas1 vcn
    mos $row MN_CAS2_$tag {*}$unit 4 {ref2_drain ref_drain ref2_drain ref_drain ref2_drain} vcn
    mos $row MN_CAS1_${tag}2 {*}$unit 2 $cas1 vcn
    mos $row MN_CAS_DUM_${tag}2 {*}$unit 1 {vss vss} vss
}

# Draw bias_block with its lower-left corner at 0 0 and return its pins as
# {net centre_x width} triples, also kept in bias::stubs
proc draw_bias_block {} {
    namespace eval bias {
        variable track {}
        variable reach {}
        variable stubs {}
        variable dropped {}
        variable cursor
        variable row_y
        variable top
        array set top {nmos 0 pmos 0 mirror 0 pair_low 0 pair_high 0}
    }
    load bias_block -force
    units microns
    box values 0 0 0 0

    # Set the floorplan: capacitors along the bottom, the resistors in the
    # left column under the stubs, the gm-setting pair right of the
    # capacitors, then the nMOS row, the main channel, the first pMOS row,
    # the upper channel and the mirror row
    set line_y 31.0
    set pair_x 160.0
    set pair_ptap_y 23.5
    set ptap_y 53.0
    set bias::row_y(nmos) 54.0
    set left 33.5
    set res_x 1.0
    set res_y 1.0

    # Assign the main channel, vss at the bottom and vdd at the top. The
    # resistor nets sit lowest, then the capacitor nets, so that no resistor
    # lead passes a riser's via. The nets shared with the upper channel sit
    # highest, so that their links pass neither.
    set main {
        vss ref_source vc_low bp_top vbp dly_top ok_top vcas_ok dly vrep_pa vrep_drv
        gclamp gc_mid vcas_low vcas vcas_off dly_n kick running bp_low
        drv_mid boostd_gate boost_gate ref_drain vcn
        code2_n bias_code2 code1_n bias_code1 code0_n bias_code0 pdi en pd
        ngate pgate drv_top rep_top leg0 leg1 leg2 sink_gate vdd
    }
    set upper {ngate pgate drv_top rep_top leg0 leg1 leg2 sink_gate vdd}
    set y [bias::channel main $main 61.0]
    set bias::row_y(pmos) [bias::snap [expr {$y + 1.0}]]
    set bias::cursor(nmos) [expr {$left + 1.5}]
    set bias::cursor(pmos) [expr {$left + 1.5}]
    set bias::cursor(mirror) [expr {$left + 1.5}]

    # Place the local inverters for pd and the code bits
    bias::pmos MP_PD1 1 0.18 1 {en vdd} pd
    bias::nmos MN_PD1 0.5 0.13 1 {en vss} pd
    bias::pmos MP_PD2 1 0.18 1 {pdi vdd} en
    bias::nmos MN_PD2 0.5 0.13 1 {pdi vss} en
    foreach bit {0 1 2} {
        bias::pmos MP_CODE$bit 0.5 0.18 1 [list code${bit}_n vdd] bias_code$bit
        bias::nmos MN_CODE$bit 0.5 0.13 1 [list code${bit}_n vss] bias_code$bit
    }

    # Place the enable switch and the cascode bias
    bias::column
    bias::nmos MN_REF_EN 2 0.13 4 {pgate ref_drain pgate ref_drain pgate} en
    bias::nmos MN_VC 2.5 0.13 1 {vcn vc_low} vcn
    bias::nmos MN_HOLD_VC 1 0.13 1 {vcn vss} pdi

    # Place the start-up and power-down hold devices
    bias::column
    bias::pmos MP_HOLD 1 0.13 1 {pgate vdd} en
    bias::pmos MP_KICK 0.5 4 1 {kick vdd} pdi
    bias::nmos MN_HOLD 1 0.13 1 {ngate vss} pdi
    bias::nmos MN_KICK 2 0.13 1 {pgate vss} kick
    bias::nmos MN_SENSE 2.5 0.13 1 {kick vss} running
    bias::nmos MN_KICK_HOLD 0.5 0.13 1 {kick vss} pdi
    bias::nmos MN_RUN_LOAD 0.3 14 1 {running vss} en
    bias::nmos MN_RUN_HOLD 0.5 0.13 1 {running vss} pdi

    # Place the mirror legs of the cascode bias, the start-up and the driver
    # boost in one diffusion with a dummy at each end. The seventh finger of
    # MP_BOOSTD_REF shares its source with MP_BOOST_REF in a second diffusion,
    # whose end dummies take the drain's net as their gate, because LVS drops
    # a dummy only when its gate and both strips share one net.
    bias::column
    set leg {5.2 1.5}
    bias::pmos MP_LEG_AUX {*}$leg 12 \
        [concat vdd vdd [lrepeat 3 boostd_gate vdd] vcn vdd running vdd vdd] \
        [concat vdd [lrepeat 10 pgate] vdd]
    bias::pmos MP_LEG_BOOST {*}$leg 4 {boostd_gate boostd_gate vdd boost_gate boost_gate} \
        {boostd_gate pgate pgate boost_gate}

    # Place the sinks, the pull-up bias and the common-gate pull-ups
    bias::nmos MN_SD 1 2 1 {sink_gate vss} sink_gate
    bias::nmos MN_BP_SINK 1 2 2 {bp_low vss bp_low} sink_gate
    bias::nmos MN_BP_EN 1 0.13 1 {vbp bp_low} en
    bias::nmos MN_SINK_PA 1 2 1 {vrep_pa vss} sink_gate
    bias::nmos MN_SINK_DRV 1 2 1 {vrep_drv vss} sink_gate
    bias::pmos MP_BD 2 0.25 4 {vdd bp_top vdd bp_top vdd} bp_top
    bias::pmos MP_CG 2 0.25 2 {rep_top vrep_pa rep_top} vbp
    bias::pmos MP_CG_DRV 2 0.25 2 {drv_top vrep_drv drv_top} vbp

    # Place the code switches and the driver replica under its cascode
    bias::pmos MP_SW0 1 0.13 2 {rep_top leg0 rep_top} code0_n
    bias::pmos MP_SW1 2 0.13 2 {rep_top leg1 rep_top} code1_n
    bias::pmos MP_SW2 2 0.13 4 {rep_top leg2 rep_top leg2 rep_top} code2_n
    bias::nmos MN_REP_DCAS 1.25 0.13 2 {drv_top drv_mid drv_top} vcas
    bias::nmos MN_REP_DRV 1.25 0.13 2 {vss drv_mid vss} vrep_drv

    # Place the start-up boosts of vrep_pa and vrep_drv
    bias::nmos MN_BOOST_SENSE 2.5 0.13 2 {boost_gate vss boost_gate} vrep_pa
    bias::nmos MN_BOOST 2 0.13 1 {vdd vrep_pa} boost_gate
    bias::nmos MN_BOOST_HOLD 0.5 0.13 1 {boost_gate vss} pdi
    bias::nmos MN_BOOSTD_SENSE 1.25 0.13 1 {boostd_gate vss} vrep_drv
    bias::nmos MN_BOOSTD 2 0.13 1 {vdd vrep_drv} boostd_gate
    bias::nmos MN_BOOSTD_HOLD 0.5 0.13 1 {boostd_gate vss} pdi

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

    # Tie the substrate under the nMOS row
    set nmos_end $bias::cursor(nmos)
    bias::tie ptap [expr {$left + 0.2}] $nmos_end $ptap_y
    bias::via [expr {$left + 0.5}] [expr {$ptap_y + 0.15}] metal1 metal5
    bias::drop main vss [expr {$left + 0.5}] [expr {$ptap_y + 0.15}] m5

    # Place the gm-setting pair and its cascodes in M1's unit finger, in two
    # equal rows around a channel of their own, with a dummy at each end of
    # each group
    set bias::row_y(pair_low) [expr {$pair_ptap_y + 1.0}]
    set bias::cursor(pair_low) [expr {$pair_x + 1.5}]
    set pair {vss ref_source ngate ref1_drain ref2_drain ref_drain vcn}
    set y [bias::channel pair $pair [expr {$pair_ptap_y + 6.0}]]
    bias::pair_row pair_low A
    set bias::row_y(pair_high) [bias::snap [expr {$y + 1.0}]]
    set bias::cursor(pair_high) [expr {$pair_x + 1.5}]
    bias::pair_row pair_high B
    set pair_end [expr {max($bias::cursor(pair_low), $bias::cursor(pair_high))}]

    # Tie the substrate under and over the pair
    set pair_ptap_high [bias::snap [expr {$bias::top(pair_high) + 1.0}]]
    foreach y [list $pair_ptap_y $pair_ptap_high] {
        bias::tie ptap [expr {$pair_x + 0.2}] [expr {$pair_end - 0.3}] $y
        bias::via [expr {$pair_x + 0.5}] [expr {$y + 0.15}] metal1 metal5
        bias::drop pair vss [expr {$pair_x + 0.5}] [expr {$y + 0.15}] m5
    }

    # Link the pair's channel up to the main one on Metal5, right of the nMOS row
    set x [expr {$pair_end + 0.5}]
    if {$x < $nmos_end + 1.0} {
        error "pair links at x = $x would cross the nMOS row, which ends at $nmos_end"
    }
    bias::link pair main {vss ref_source ngate ref_drain vcn} $x 1 vss

    # Tie the n-well above the first pMOS row, then lay out the upper channel
    set ntap_low [bias::snap [expr {$bias::top(pmos) + 1.0}]]
    bias::tie ntap [expr {$left + 0.3}] [expr {$bias::cursor(pmos) - 0.3}] $ntap_low
    bias::via [expr {$left + 0.5}] [expr {$ntap_low + 0.15}] metal1 metal3
    bias::drop main vdd [expr {$left + 0.5}] [expr {$ntap_low + 0.15}] m3
    set y [bias::channel upper $upper [expr {$ntap_low + 1.3}]]
    set bias::row_y(mirror) [bias::snap [expr {$y + 1.0}]]

    # Interleave the mirror ABBA (A = MP_REF1, B = MP_REF2) in 16 fingers of
    # each with a dummy at each end
    set abba {vdd pgate vdd ngate vdd ngate vdd pgate}
    bias::mirror MP_REF {*}$leg 34 [concat vdd [lrepeat 4 {*}$abba] vdd vdd] \
        [concat vdd [lrepeat 32 pgate] vdd]

    # Place the legs that copy it beside it: the code legs MP_LEG_FIX (8 of
    # its 9 fingers), MP_LEG0, MP_LEG1 and MP_LEG2 in one diffusion, then the
    # ninth finger of MP_LEG_FIX with MP_SD, end dummies on the drains as in
    # MP_LEG_BOOST, then the driver's leg
    bias::mirror MP_LEG_CODE {*}$leg 24 \
        [concat vdd vdd [lrepeat 4 rep_top vdd] leg0 vdd [lrepeat 2 leg1 vdd] [lrepeat 4 leg2 vdd] vdd] \
        [concat vdd [lrepeat 22 pgate] vdd]
    bias::mirror MP_LEG_ODD {*}$leg 4 {rep_top rep_top vdd sink_gate sink_gate} \
        {rep_top pgate pgate sink_gate}
    bias::mirror MP_LEG_DRV {*}$leg 22 [concat vdd vdd [lrepeat 10 drv_top vdd] vdd] \
        [concat vdd [lrepeat 20 pgate] vdd]

    # Tie the n-well above the mirror row and draw the well over both rows
    set pmos_end [expr {max($bias::cursor(pmos), $bias::cursor(mirror))}]
    set ntap_high [bias::snap [expr {$bias::top(mirror) + 1.0}]]
    bias::tie ntap [expr {$left + 0.3}] [expr {$bias::cursor(mirror) - 0.3}] $ntap_high
    bias::via [expr {$left + 0.5}] [expr {$ntap_high + 0.15}] metal1 metal3
    bias::drop upper vdd [expr {$left + 0.5}] [expr {$ntap_high + 0.15}] m3
    bias::rect nwell $left $bias::row_y(pmos) $pmos_end [expr {$ntap_high + 0.9}]
    set top_y [bias::snap [expr {$ntap_high + 2.0}]]

    # Link each net of the upper channel down to its main track on Metal5
    bias::link main upper $upper [expr {$left - 2.0}] -1 vdd

    # Place the resistors in the left column: R_OK and R_DLY1..8 abutted so
    # that neighbours share one guard-ring side, then R_VC, R_BP and R_REF
    # apart, each ring bridged to the one before. R_REF has another contact
    # pitch, and shared contacts would merge into bars.
    set dly {0.5 48.0}
    lassign [bias::rppd R_OK {*}$dly $res_x $res_y] x_ok ok_top ok_bottom
    set chain {}
    for {set i 1} {$i <= 8} {incr i} {
        lappend chain [bias::rppd R_DLY$i {*}$dly [expr {$res_x + 1.62 * $i}] $res_y]
    }
    set edge [lindex $chain end 3]
    set apart {}
    foreach {name w l} {R_VC 0.5 32.0 R_BP 0.5 42.6 R_REF 2.0 9.0} {
        set x [expr {$edge + 2.5}]
        set placed [bias::rppd $name $w $l $x $res_y]
        bias::rect m1 [expr {$edge - 0.5}] 6.0 [expr {$x + 0.3}] 7.0
        dict set apart $name $placed
        set edge [lindex $placed 3]
    }
    if {$edge > $left - 1.0} {
        error "resistors reach x = $edge, into the rows at $left"
    }

    # Chain R_DLY1..8 end to end, alternating bottom and top straps
    for {set i 0} {$i < 7} {incr i} {
        lassign [lindex $chain $i] x_a top_a bottom_a
        lassign [lindex $chain [expr {$i + 1}]] x_b
        set y [expr {$i % 2 == 0 ? $bottom_a : $top_a}]
        bias::rect m2 $x_a [expr {$y - 0.15}] $x_b [expr {$y + 0.15}]
    }
    lassign [lindex $chain 0] x_first y_first
    lassign [lindex $chain 7] x_final y_final
    lassign [dict get $apart R_VC] x_vc vc_top vc_bottom
    lassign [dict get $apart R_BP] x_bp bp_top bp_bottom
    lassign [dict get $apart R_REF] x_ref ref_top ref_bottom
    foreach {net x y} [list dly_top $x_first $y_first dly $x_final $y_final \
                           ok_top $x_ok $ok_top vc_low $x_vc $vc_top \
                           bp_top $x_bp $bp_top ref_source $x_ref $ref_top] {
        bias::via $x $y metal2 metal5
        bias::drop main $net $x $y m5
    }

    # Lead the bottoms of R_OK and R_BP out over their rings to their tracks
    foreach {net x_res y_res} [list vcas_ok $x_ok $ok_bottom vbp $x_bp $bp_bottom] {
        set x [expr {$x_res - 0.81}]
        bias::rect m2 $x [expr {$y_res - 0.15}] $x_res [expr {$y_res + 0.15}]
        bias::via $x $y_res metal2 metal5
        bias::drop main $net $x $y_res m5
    }

    # Tie the bottoms of R_VC and R_REF to their rings, and the shared ring to vss
    foreach {x y} [list $x_vc $vc_bottom $x_ref $ref_bottom] {
        bias::rect m1 [expr {$x - 0.1}] [expr {$y - 0.7}] [expr {$x + 0.1}] $y
    }
    set x [expr {$x_ok + 0.81}]
    set y [expr {$ok_top + 0.71}]
    bias::via $x $y metal1 metal5
    bias::drop main vss $x $y m5

    # Place the capacitors along the bottom right of the resistors and
    # bridge their bottom plates. The plates are over 10 um wide and run
    # side by side for more than 10 um, so they stand 0.6 um apart (M5.f).
    set plate_gap 0.6
    set caps {
        C_REP_PA vrep_pa 25.8
        C_REP_DRV1 vrep_drv 25.8
        C_REP_DRV2 vrep_drv 25.8
        C_DLY dly 21.6
        C_OK vcas_ok 11.5
    }
    set x $left
    set plates {}
    foreach {name net size} $caps {
        lassign [bias::cmim $name $size $x 0.0] x1 y1 x2 y2
        if {$x > $left} {
            bias::rect m5 [expr {$x - $plate_gap}] 0 $x 2.0
        }
        lappend plates $net [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.8}]
        set x [expr {$x2 + $plate_gap}]
    }
    if {$x > $pair_x} {
        error "capacitors reach x = $x, into the pair at $pair_x"
    }

    # Lead each top plate up on TopMetal1 to a riser over the resistors.
    # A plate further right takes a higher line and a riser further right,
    # so that no line crosses another riser.
    set riser_x 0.5
    set line $line_y
    set done {}
    foreach {net x_tab y_plate} $plates {
        if {$net in $done} {
            # Bridge to the neighbouring plate of the same net
            bias::rect m6 [expr {$x_tab - 16.0}] [expr {$y_plate - 2.0}] $x_tab $y_plate
            continue
        }
        lappend done $net
        set y_track [bias::track_y main $net]
        bias::rect m6 [expr {$x_tab - 1.0}] [expr {$y_plate - 1.0}] [expr {$x_tab + 1.0}] [expr {$line + 2.0}]
        bias::rect m6 $riser_x $line [expr {$x_tab + 1.0}] [expr {$line + 2.0}]
        bias::rect m6 $riser_x $line [expr {$riser_x + 2.0}] $y_track
        bias::via [expr {$riser_x + 1.0}] $y_track metal4 metal6
        bias::land main $net [expr {$riser_x + 1.0}]
        set riser_x [expr {$riser_x + 3.7}]
        set line [expr {$line + 4.0}]
    }

    # Tie the capacitors' bottom plates to the vss track beside the ptap lead
    set y_vss [bias::track_y main vss]
    bias::rect m5 [expr {$left + 0.2}] 26.0 [expr {$left + 0.8}] $y_vss
    bias::via [expr {$left + 0.5}] $y_vss metal4 metal5 1 3
    bias::land main vss [expr {$left + 0.5}]

    # Run the pin stubs on Metal3 from the main tracks to the top edge
    set x 1.0
    foreach {net width} {
        vdd 4.0 pd 1.0 bias_code0 1.0 bias_code1 1.0 bias_code2 1.0
        vrep_drv 1.0 gclamp 1.0 vcas 1.0 vrep_pa 1.0 rep_top 1.0 vss 4.0
    } {
        set centre [expr {$x + $width / 2.0}]
        set y_track [bias::track_y main $net]
        bias::rect m3 $x $y_track [expr {$x + $width}] $top_y
        if {$width > 1.0} {
            bias::via $centre $y_track metal3 metal4 6 3
        } else {
            bias::via $centre $y_track metal3 metal4
        }
        bias::land main $net $centre [expr {$width / 2.0}]
        box values [bias::snap $x] [bias::snap [expr {$top_y - 0.5}]] [bias::snap [expr {$x + $width}]] [bias::snap $top_y]
        label $net n m3
        lappend bias::stubs $net $centre $width
        set x [expr {$x + $width + 1.0}]
    }

    # Draw the channel tracks on Metal4
    dict for {channel nets} $bias::reach {
        dict for {net span} $nets {
            lassign [dict get $bias::track $channel $net] y width
            lassign $span lo hi
            bias::rect m4 $lo [expr {$y - $width / 2.0}] $hi [expr {$y + $width / 2.0}]
        }
    }

    puts [format "bias_block rows end at x = %.2f (nMOS), %.2f (pMOS), %.2f (mirror), %.2f and %.2f (pair)" \
        $bias::cursor(nmos) $bias::cursor(pmos) $bias::cursor(mirror) \
        $bias::cursor(pair_low) $bias::cursor(pair_high)]
    select top cell
    puts "bias_block: [box values]"
    select clear
    return $bias::stubs
}
