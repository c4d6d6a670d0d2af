# Readout core layout: the four leaf cells and the top cell readout_core (IHP SG13G2, Magic)

namespace eval readout {
    variable tracks [dict create]
    variable stubs {}
    variable trunks [dict create]
    variable ports {}
}

# geometry helpers, all in microns

proc readout::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc readout::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc readout::via {level x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    # the kit's via procedures measure the box in internal units
    units internal
    sg13g2::via${level}_draw
    units microns
}

proc readout::hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc readout::vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# device placement

proc readout::device {inst type x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $inst {*}$args
    return $inst
}

# Matched units are copies of one template instance, drawn off to the side and
# deleted once the copies are placed.
proc readout::delete_unit {inst} {
    select cell $inst
    delete
    select clear
}

proc readout::place {inst source x y {orient ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell [instance list celldef $source]
    } else {
        getcell [instance list celldef $source] $orient
    }
    identify $inst
    return $inst
}

proc readout::bbox {inst} {
    select cell $inst
    set values [box values]
    select clear
    return $values
}

# one row of devices left to right, a gap after each; specs are {inst w l nf drain gate
# source}; returns the hookup list, the x after the last gap and the highest top
proc readout::device_row {type x y gap specs {options {}}} {
    set top 0
    set devices {}
    foreach spec $specs {
        lassign $spec inst w l nf drain gate source
        device $inst $type $x $y w $w l $l nf $nf guard 0 topc 1 botc 0 {*}$options
        lappend devices [list $inst $nf $drain $gate $source]
        lassign [bbox $inst] a b c d
        set x [expr {$c + $gap}]
        set top [expr {max($top, $d)}]
    }
    return [list $devices $x $top]
}

proc readout::pin {inst label} {
    box values -9999um -9999um -9999um -9999um
    findlabel $inst/$label
    lassign [box values] x1 y1 x2 y2
    if {$x1 < -9000} {
        error "no label $inst/$label"
    }
    # point labels sit on one grid square, so take their corner and not its middle
    if {$x2 - $x1 < 0.01 && $y2 - $y1 < 0.01} {
        return [list $x1 $y1]
    }
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# routing: vertical Metal2 stubs, horizontal Metal3 tracks, vertical Metal4 trunks

proc readout::reach {net y x} {
    variable tracks
    set key [list $net [format %.3f $y]]
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] low high
        dict set tracks $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set tracks $key [list $x $x]
    }
}

proc readout::drop {net x y track} {
    variable stubs
    # a stub shorter than 0.8 um is padded to reach Metal2's minimum area
    set middle [expr {($y + $track) / 2.0}]
    vwire m2 $x [expr {min($y, $track, $middle - 0.4)}] [expr {max($y, $track, $middle + 0.4)}] 0.2
    via 2 $x $track
    reach $net $track $x
    lappend stubs [list $net $x [expr {min($y, $track)}] [expr {max($y, $track)}]]
}

proc readout::connect {net inst label track} {
    lassign [pin $inst $label] x y
    drop $net $x $y $track
}

# ring side (Metal1) to a track below or above
proc readout::tap {net x y track} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    via 1 $x $y
    drop $net $x $y $track
}

# reach every track of the net; extra levels only stretch the Metal4
proc readout::trunk {net x {extra {}}} {
    variable tracks
    variable trunks
    set levels {}
    dict for {key span} $tracks {
        if {[lindex $key 0] eq $net} {
            lappend levels [lindex $key 1]
            reach $net [lindex $key 1] $x
        }
    }
    set ends [lsort -real [concat $levels $extra]]
    set low [expr {[lindex $ends 0] - 0.25}]
    set high [expr {[lindex $ends end] + 0.25}]
    vwire m4 $x $low $high
    foreach y $levels {
        via 3 $x $y
    }
    dict set trunks $net [list $x $low $high]
}

# Metal4 riser between two heights, joined to the net's tracks in between
proc readout::riser {net x low high} {
    variable tracks
    vwire m4 $x [expr {min($low, $high)}] [expr {max($low, $high)}]
    dict for {key span} $tracks {
        lassign $key name y
        if {$name eq $net && $y >= min($low, $high) - 0.01 && $y <= max($low, $high) + 0.01} {
            reach $net $y $x
            via 3 $x $y
        }
    }
}

# Metal2 port on a cell side carried out sideways to a riser
proc readout::side_exit {net x y riser_x low high} {
    hwire m2 $y $x [expr {$riser_x + 0.2}] 0.3
    rect m3 [expr {$riser_x - 0.2}] [expr {$y - 0.2}] [expr {$riser_x + 0.2}] [expr {$y + 0.2}]
    via 2 $riser_x $y
    via 3 $riser_x $y
    vwire m4 $riser_x [expr {min($low, $high)}] [expr {max($low, $high)}]
}

proc readout::finish {} {
    variable tracks
    variable trunks
    variable stubs
    variable ports
    set keys [dict keys $tracks]
    foreach key $keys {
        lassign $key net y
        lassign [dict get $tracks $key] low high
        hwire m3 $y [expr {$low - 0.3}] [expr {$high + 0.3}]
    }
    # shorts between tracks or stubs of different nets are not DRC errors, so look here
    for {set i 0} {$i < [llength $keys]} {incr i} {
        lassign [lindex $keys $i] net1 y1
        lassign [dict get $tracks [lindex $keys $i]] a1 b1
        for {set j [expr {$i + 1}]} {$j < [llength $keys]} {incr j} {
            lassign [lindex $keys $j] net2 y2
            lassign [dict get $tracks [lindex $keys $j]] a2 b2
            if {$net1 ne $net2 && abs($y1 - $y2) < 0.5 && $a1 < $b2 + 1.0 && $a2 < $b1 + 1.0} {
                puts stderr "track clash: $net1 and $net2 at y $y1 / $y2"
            }
        }
    }
    for {set i 0} {$i < [llength $stubs]} {incr i} {
        lassign [lindex $stubs $i] net1 x1 low1 high1
        for {set j [expr {$i + 1}]} {$j < [llength $stubs]} {incr j} {
            lassign [lindex $stubs $j] net2 x2 low2 high2
            # 0.2 um stubs need 0.41 um between centres for Metal2's 0.21 um space
            if {$net1 ne $net2 && abs($x1 - $x2) < 0.41 && $low1 < $high2 + 0.4 && $low2 < $high1 + 0.4} {
                puts stderr "stub clash: $net1 and $net2 at x $x1 / $x2"
            }
        }
    }
    foreach entry $ports {
        lassign $entry net index
        lassign [dict get $trunks $net] x low high
        port_label $net m4 [expr {$x - 0.15}] [expr {$high - 0.6}] [expr {$x + 0.15}] [expr {$high - 0.2}] $index
    }
    set tracks [dict create]
    set trunks [dict create]
    set stubs {}
    set ports {}
}

# guard rings, drawn on their contact centre lines
proc readout::nwell_ring {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::hvnwell_draw
    widen hvnsd $x1 $y1 $x2 $y2
}

proc readout::ptap_ring {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::hvsubconn_guard_draw
    widen hvpsd $x1 $y1 $x2 $y2
}

# The kit's ring diffusion is 0.30 um wide, so its thick-oxide strip comes out 0.84 um
# where nothing merges with it (TGO.f asks 0.86); widen the diffusion inwards by 0.1 um.
proc readout::widen {type x1 y1 x2 y2} {
    rect $type [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y1 + 0.25}]
    rect $type [expr {$x1 - 0.15}] [expr {$y2 - 0.25}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect $type [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.25}] [expr {$y2 + 0.15}]
    rect $type [expr {$x2 - 0.25}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

# Metal1 strap from a source or drain contact to a ring side
proc readout::strap {inst label y} {
    lassign [pin $inst $label] x yc
    vwire m1 $x $yc $y 0.3
}

# dummy gates tied to one of the diffusion contacts in Metal2
proc readout::tie_gate {inst label {nf 1}} {
    lassign [pin $inst $label] x y
    foreach gate [gates $inst $nf] {
        lassign [pin $inst $gate] gx gy
        set end [expr {$x > $gx ? $x + 0.1 : $x - 0.1}]
        hwire m2 $gy $gx $end 0.29
    }
    vwire m2 $x $y $gy 0.2
}

proc readout::port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

# port on the top end of the net's trunk, labelled once the tracks are drawn
proc readout::trunk_port {net index} {
    variable ports
    lappend ports [list $net $index]
}

proc readout::start {cell} {
    variable tracks
    variable stubs
    set tracks [dict create]
    set stubs {}
    load $cell
    box values 0um 0um 1um 1um
}

# ---------------------------------------------------------------------------
# pass_mirror

proc draw_pass_mirror {} {
    readout::pass_mirror
}

proc readout::pass_mirror {} {
    start pass_mirror

    # mirror array, rows ABBA and BAAB between end dummies
    set pitch 11.7
    set rows {{dummy a b b a dummy} {dummy b a a b dummy}}
    set x0 2.0
    set y0 4.0
    device pm_unit sg13_hv_pmos -100 -100 w 13 l 10.4 nf 1 guard 0 topc 1 botc 0
    lassign [bbox pm_unit] ux1 uy1 ux2 uy2
    set unit_height [expr {$uy2 - $uy1}]
    set row_gap 1.4
    set units {}
    for {set r 0} {$r < 2} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            set kind [lindex $rows $r $c]
            set x [expr {$x0 + $c * $pitch}]
            if {$r == 0} {
                place mm_${r}_$c pm_unit $x $y0
            } else {
                place mm_${r}_$c pm_unit $x [expr {$y0 + $unit_height + $row_gap}] v
            }
            lappend units [list mm_${r}_$c $r $kind]
        }
    }
    delete_unit pm_unit
    set array_x2 [expr {$x0 + 5 * $pitch + ($ux2 - $ux1)}]
    set array_y2 [expr {$y0 + 2 * $unit_height + $row_gap}]

    # avdd ring
    set ring_bottom [expr {$y0 - 0.6}]
    set ring_top [expr {$array_y2 + 0.6}]
    nwell_ring [expr {$x0 - 0.6}] $ring_bottom [expr {$array_x2 + 0.6}] $ring_top

    set gate_track [expr {$y0 + $unit_height + $row_gap / 2.0}]
    foreach unit $units {
        lassign $unit inst r kind
        set ring [expr {$r == 0 ? $ring_bottom : $ring_top}]
        set side [expr {$r == 0 ? -1 : 1}]
        strap $inst S $ring
        if {$kind eq "dummy"} {
            strap $inst D $ring
            tie_gate $inst S
            continue
        }
        connect n2 $inst G $gate_track
        set net [expr {$kind eq "a" ? "n2" : "n3"}]
        set offset [expr {$kind eq "a" ? 1.0 : 1.6}]
        connect $net $inst D [expr {$ring + $side * $offset}]
    }
    set high_n2 [expr {$ring_top + 1.0}]
    set high_n3 [expr {$ring_top + 1.6}]

    # cascode islands A B B A, each with its own well and dummies
    set island_y [expr {$ring_top + 4.6}]
    device pc_unit sg13_hv_pmos -100 -100 w 12 l 1 nf 1 guard 0 topc 1 botc 0
    lassign [bbox pc_unit] cx1 cy1 cx2 cy2
    set cw [expr {$cx2 - $cx1}]
    set cpitch [expr {$cw - 0.6}]
    set island_width [expr {2 * $cpitch + $cw}]
    set island_step [expr {$island_width + 5.0}]
    set islands {{a n2 force} {b n3 copy} {b n3 copy} {a n2 force}}
    set island_total [expr {3 * $island_step + $island_width}]
    set ix0 [expr {($x0 + $array_x2 - $island_total) / 2.0}]
    set force_track [expr {$ring_top + 2.4}]
    set copy_track [expr {$ring_top + 3.0}]
    set cas_gate [expr {$island_y + $cy2 - $cy1 + 1.6}]
    set i 0
    foreach island $islands {
        lassign $island kind well drain
        set ix [expr {$ix0 + $i * $island_step}]
        set bottom [expr {$island_y - 0.6}]
        set top [expr {$island_y + $cy2 - $cy1 + 0.6}]
        nwell_ring [expr {$ix - 0.6}] $bottom [expr {$ix + $island_width + 0.6}] $top
        for {set k 0} {$k < 3} {incr k} {
            set inst mc_${i}_$k
            place $inst pc_unit [expr {$ix + $k * $cpitch}] $island_y
            strap $inst S $bottom
            if {$k != 1} {
                strap $inst D $bottom
                tie_gate $inst S
            } else {
                connect gate $inst G $cas_gate
                connect $drain $inst D [expr {$drain eq "force" ? $force_track : $copy_track}]
            }
        }
        tap $well [expr {$ix + $island_width}] $bottom \
            [expr {$well eq "n2" ? $high_n2 : $high_n3}]
        incr i
    }
    delete_unit pc_unit

    # hold pull-ups in an avdd island of their own, drains down to n2, n3 and copy
    set hx [expr {$ix0 + 3 * $island_step + $island_width + 3.0}]
    set en_track [expr {$cas_gate + 0.6}]
    set avdd_track [expr {$ring_top + 3.6}]
    lassign [device_row sg13_hv_pmos [expr {$hx + 0.4}] [expr {$island_y - 0.2}] 0 {
        {xmphn2 1 0.5 1 n2 en avdd}
        {xmphn3 1 0.5 1 n3 en avdd}
        {xmphcopy 1 0.5 1 copy en avdd}
    }] hold_devices x top
    set hold_tracks [dict create n2 $high_n2 n3 $high_n3 copy $copy_track]
    foreach device $hold_devices {
        hookup {*}$device $hold_tracks [dict create en $en_track] avdd [expr {$island_y - 0.6}]
    }
    nwell_ring $hx [expr {$island_y - 0.6}] [expr {$x + 0.4}] [expr {$top + 0.4}]
    tap avdd [expr {$x + 0.4}] [expr {$island_y - 0.6}] $avdd_track

    # trunks at the sides, ring tap for avdd
    set left [expr {$x0 - 3.0}]
    set right [expr {$array_x2 + 3.0}]
    tap avdd [expr {$x0 + 1.0}] $ring_bottom [expr {$ring_bottom - 2.2}]
    trunk n2 $left
    trunk n3 [expr {$left - 0.7}]
    set top_edge [expr {$en_track + 0.5}]
    trunk avdd $right $top_edge
    trunk gate [expr {$right + 0.7}] $top_edge
    trunk force [expr {$right + 1.4}] $top_edge
    trunk copy [expr {$right + 2.1}] $top_edge
    trunk en [expr {$right + 2.8}] $top_edge
    trunk_port avdd 1
    trunk_port gate 2
    trunk_port force 3
    trunk_port copy 4
    trunk_port en 5
    finish
}

# ---------------------------------------------------------------------------
# we_amp

proc draw_we_amp {} {
    readout::we_amp
}

# contact centres of a generated device, drains at even positions
proc readout::contacts {inst nf} {
    if {$nf == 1} {
        return [list [pin $inst D] [pin $inst S]]
    }
    lassign [pin $inst D0] x0 y
    lassign [pin $inst S1] x1
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [list [expr {$x0 + $i * ($x1 - $x0)}] $y]
    }
    return $result
}

# drains and sources down or up to tracks, the ring's own net strapped to the ring
proc readout::hookup {inst nf drain gate source sd_tracks gate_tracks ring_net ring_y} {
    set index 0
    foreach contact [contacts $inst $nf] {
        lassign $contact x y
        set net [expr {$index % 2 == 0 ? $drain : $source}]
        if {$net eq $ring_net} {
            vwire m1 $x $y $ring_y 0.3
        } else {
            drop $net $x $y [dict get $sd_tracks $net]
        }
        incr index
    }
    foreach label [gates $inst $nf] {
        lassign [pin $inst $label] x y
        drop $gate $x $y [dict get $gate_tracks $gate]
    }
}

# the generator's Metal2 gate strip (conn_gates) sits too close to the drain and source
# vias for the KLayout deck, so every finger keeps its own gate contact
proc readout::gates {inst nf} {
    if {$nf == 1} {
        return G
    }
    set result {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend result G$i
    }
    return $result
}

# width of a device row before it is placed, drawn once off to the side
proc readout::row_width {type gap specs {options {}}} {
    lassign [device_row $type -900 -900 $gap $specs $options] devices x
    foreach device $devices {
        delete_unit [lindex $device 0]
    }
    return [expr {$x + 900 - $gap}]
}

# Metal1 pad and via on each gate contact of a device drawn with viagate 0, kept
# above the contact so that it clears the drain and source Metal1 of a short gate
proc readout::gate_vias {inst nf} {
    foreach gate [gates $inst $nf] {
        lassign [pin $inst $gate] x y
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.08}] [expr {$x + 0.15}] [expr {$y + 0.32}]
        via 1 $x [expr {$y + 0.07}]
    }
}

# one track per net, stacked upwards from base; nets grouped in braces share a track
# height and must keep clear of each other along it
proc readout::channel {base nets} {
    set result [dict create]
    set y $base
    foreach row $nets {
        foreach net $row {
            dict set result $net $y
        }
        set y [expr {$y + 0.6}]
    }
    return $result
}

proc readout::we_amp {} {
    start we_amp

    # compensation sizes, and the square that XCC may grow to
    set cc_size 22
    set cc_room 40
    set rz_length 16

    # XRL, 48 strips of 53.75 um in series between two dummies
    set rl_strips 48
    set rl_length 53.75

    # column from the input pair at the bottom to the PMOS loads on top, port trunks on the left
    set x0 5.5
    device sink_unit sg13_hv_nmos -300 -300 w 4 l 16 nf 1 guard 0 topc 1 botc 0
    lassign [bbox sink_unit] ux1 uy1 ux2 uy2
    set sink_height [expr {$uy2 - $uy1}]
    set sink_pitch [expr {$ux2 - $ux1 + 0.5}]
    set right [expr {$x0 + 1.0 + 7 * $sink_pitch - 0.5 + 1.0}]

    # input pair XMP1A/B, ABBAABBA with end dummies, gates down to vn and vp
    set pair_gates [channel 0.6 {vn vp}]
    device pair_unit sg13_hv_pmos -300 -300 w 12 l 3 nf 2 guard 0 topc 1 botc 0
    lassign [bbox pair_unit] px1 py1 px2 py2
    set pair_width [expr {$px2 - $px1}]
    set pair_height [expr {$py2 - $py1}]
    set pattern {dummy a b b a a b b a dummy}
    set xb [expr {$x0 + 2.0}]
    set ring_pp 1.5
    set ring_pn [expr {$ring_pp + 1.8}]
    set ring_pn_top [expr {$ring_pn + 0.8 + $pair_height}]
    set ring_pp_top [expr {$ring_pn_top + 1.8}]
    set fold_low [channel [expr {$ring_pp_top + 1.0}] {avdd tail vbp fa vss fb}]
    set px [expr {$xb + 2.2}]
    for {set c 0} {$c < [llength $pattern]} {incr c} {
        set inst xmp1_$c
        place $inst pair_unit [expr {$px + $c * $pair_width}] [expr {$ring_pn + 0.4}] v
        set kind [lindex $pattern $c]
        if {$kind eq "dummy"} {
            foreach contact [contacts $inst 2] {
                lassign $contact x y
                vwire m1 $x $y $ring_pn_top 0.3
            }
            tie_gate $inst S1 2
            continue
        }
        if {$kind eq "a"} {
            hookup $inst 2 fa vp tail $fold_low $pair_gates tail $ring_pn_top
        } else {
            hookup $inst 2 fb vn tail $fold_low $pair_gates tail $ring_pn_top
        }
    }
    delete_unit pair_unit
    set pair_right [expr {$px + [llength $pattern] * $pair_width + 0.4}]
    nwell_ring [expr {$xb + 1.8}] $ring_pn $pair_right $ring_pn_top
    ptap_ring $xb $ring_pp [expr {$pair_right + 1.8}] $ring_pp_top
    tap tail [expr {$pair_right - 0.1}] $ring_pn_top [dict get $fold_low tail]
    tap vss [expr {$xb + 0.5}] $ring_pp_top [dict get $fold_low vss]

    # tail source XMPT in its own avdd well right of the pair, drains up to tail
    set t_left [expr {$pair_right + 3.6}]
    lassign [device_row sg13_hv_pmos [expr {$t_left + 0.4}] [expr {$ring_pn + 0.4}] 0 {
        {xmpt 8 4 4 tail vbp avdd}
    } {viagate 0}] tail_devices x top
    foreach device $tail_devices {
        gate_vias {*}[lrange $device 0 1]
        hookup {*}$device $fold_low $fold_low avdd $ring_pn
    }
    nwell_ring $t_left $ring_pn [expr {$x + 0.4}] [expr {$top + 0.4}]
    tap avdd [expr {$x + 0.4}] [expr {$top + 0.4}] [dict get $fold_low avdd]
    lassign [bbox xmpt] a b c d
    set vbp_x [expr {($a + $c) / 2.0}]

    # fold sinks XMN1A/B, two interleaved rows with end dummies, drains out to fa and fb
    set ring_n [expr {[dict get $fold_low fb] + 1.4}]
    set row_y [list [expr {$ring_n + 0.7}] [expr {$ring_n + 0.7 + $sink_height + 1.4}]]
    set ib_track [expr {$ring_n + 0.7 + $sink_height + 0.7}]
    set ring_n_top [expr {[lindex $row_y 1] + $sink_height + 0.7}]
    set fold_high [channel [expr {$ring_n_top + 1.0}] {fa vss fb}]
    set rows {{dummy a b a b a dummy} {dummy b a b a b dummy}}
    for {set r 0} {$r < 2} {incr r} {
        set ring_y [expr {$r == 0 ? $ring_n : $ring_n_top}]
        set drains [expr {$r == 0 ? $fold_low : $fold_high}]
        for {set c 0} {$c < 7} {incr c} {
            set inst xmn1_${r}_$c
            place $inst sink_unit [expr {$x0 + 1.0 + $c * $sink_pitch}] [lindex $row_y $r] \
                [expr {$r == 0 ? "" : "v"}]
            strap $inst S $ring_y
            set kind [lindex $rows $r $c]
            if {$kind eq "dummy"} {
                strap $inst D $ring_y
                tie_gate $inst S
                continue
            }
            connect ib $inst G $ib_track
            set net [expr {$kind eq "a" ? "fa" : "fb"}]
            connect $net $inst D [dict get $drains $net]
        }
    }
    delete_unit sink_unit
    ptap_ring $x0 $ring_n $right $ring_n_top
    tap vss [expr {$x0 + 0.6}] $ring_n [dict get $fold_low vss]
    tap vss [expr {$x0 + 0.6}] $ring_n_top [dict get $fold_high vss]

    # The supply track between fa and fb shields them over their whole common run.
    foreach tracks [list $fold_low $fold_high] {
        reach vss [dict get $tracks vss] [expr {$right - 1.0}]
    }

    # cascodes XMN2A/B right above the sinks, NMOS bias and enable on their left
    set ring3 [expr {[dict get $fold_high fb] + 1.0}]
    set cascodes {
        {xmn2a 4 2 1 da vcn fa}
        {xmn2b 4 2 1 out vcn fb}
    }
    # The generator's Metal2 gate pads sit 0.2 um from a drain stub that passes them
    # upwards, so these gates get their own via on the contact instead.
    set cascode_x [expr {$right - 1.0 - [row_width sg13_hv_nmos 0.6 $cascodes {viagate 0}]}]
    lassign [device_row sg13_hv_nmos $cascode_x [expr {$ring3 + 0.7}] 0.6 $cascodes {viagate 0}] \
        cascode_devices x top3
    lassign [device_row sg13_hv_nmos [expr {$x0 + 1.0}] [expr {$ring3 + 0.7}] 0.6 {
        {xmni 1 0.5 1 enb en vss}
        {xmnsw 1 0.5 1 ib enb vss}
        {xmncn 1 20 1 vcn vcn vss}
        {xmnb 4 16 1 ib ib vss}
        {xmnp 2 16 1 vbp ib vss}
        {xmnc 2 16 1 vcp ib vss}
        {xmnhtail 1 0.5 1 tail enb vss}
        {xmnhfa 1 0.5 1 fa enb vss}
        {xmnhfb 1 0.5 1 fb enb vss}
        {xmnhda 1 0.5 1 da enb vss}
        {xmnhvcn 1 0.5 1 vcn enb vss}
    } {viagate 0}] bias_devices x top
    set ring3_top [expr {max($top, $top3) + 0.7}]
    set gates3 [channel [expr {$ring3_top + 1.0}] {ib {vcn en} enb}]
    set loads [channel [expr {[dict get $gates3 enb] + 0.8}] {{enb vcn} vbp vcp da out {pa pb} tail}]
    set nmos_tracks [dict merge $loads [dict remove $fold_high vss] [dict remove $gates3 en]]
    foreach device [concat $bias_devices $cascode_devices] {
        gate_vias {*}[lrange $device 0 1]
        hookup {*}$device $nmos_tracks $gates3 vss $ring3
    }
    ptap_ring $x0 $ring3 $right $ring3_top
    tap vss [expr {$x0 + 0.6}] $ring3 [dict get $fold_high vss]

    # PMOS bias, tail source and loads in the avdd well, loads and XMPSW1 at the out end
    set pmos {
        {xmpi 1 0.5 1 enb en avdd}
        {xmpsw2 1 0.5 1 vbp en avdd}
        {xmpb 2 4 1 vbp vbp avdd}
        {xmpn 2 4 1 vcn vbp avdd}
        {xmpcp 1.5 8 1 vcp vcp avdd}
        {xmp3a 4 4 2 pa da avdd}
        {xmp4a 4 2 2 da vcp pa}
        {xmp4b 4 2 2 out vcp pb}
        {xmp3b 4 4 2 pb da avdd}
        {xmpsw1 2 0.5 1 out en avdd}
    }
    set ring_p [expr {[dict get $loads tail] + 1.0}]
    set p_left [expr {$right - 0.8 - [row_width sg13_hv_pmos 0 $pmos]}]
    lassign [device_row sg13_hv_pmos [expr {$p_left + 0.4}] [expr {$ring_p + 0.4}] 0 $pmos] \
        pmos_devices x top
    set ring_p_top [expr {$top + 0.4}]
    set gates4 [channel [expr {$ring_p_top + 1.0}] {en da vbp vcp avdd}]
    foreach device $pmos_devices {
        hookup {*}$device $loads $gates4 avdd $ring_p
    }
    nwell_ring $p_left $ring_p [expr {$x + 0.4}] $ring_p_top
    tap avdd [expr {$x - 0.1}] $ring_p_top [dict get $gates4 avdd]
    set top_edge [expr {[dict get $gates4 avdd] + 1.0}]

    # bias risers over their PMOS devices
    foreach {net inst low high} [list vcn xmpn $gates3 $loads \
            vcp xmpcp $loads $gates4 da xmp4a $loads $gates4] {
        lassign [bbox $inst] a b c d
        riser $net [expr {($a + $c) / 2.0}] [dict get $low $net] [dict get $high $net]
    }
    riser vbp $vbp_x [dict get $fold_low vbp] [dict get $gates4 vbp]
    lassign [bbox xmnhda] a b c d
    riser tail [expr {$c + 3.0}] [dict get $fold_low tail] [dict get $loads tail]

    # XRL in its own guard ring, its top below the PMOS gate tracks. It is generated once
    # off its place to learn its height, then again where it belongs.
    set rail_x [expr {$right + 0.8}]
    set out_x [expr {$right + 1.6}]
    set xz [expr {$right + 3.0}]
    set xr [expr {$xz + 3.0}]
    set count [expr {$rl_strips + 2}]
    device xrl rhigh $xr 0 w 0.5 l $rl_length nx $count bar 0 guard 1 vias 0
    lassign [bbox xrl] rx1 ry1 rx2 ry2
    delete_unit xrl
    set yr [expr {[dict get $gates4 en] - 1.0 - $ry2}]
    device xrl rhigh $xr $yr w 0.5 l $rl_length nx $count bar 0 guard 1 vias 0
    lassign [bbox xrl] rx1 ry1 rx2 ry2

    # the generator's ring runs on the middle of its 0.92 um wide tap
    set ring_left [expr {$rx1 + 0.46}]
    set ring_right [expr {$rx2 - 0.46}]
    foreach {strip ring_x} [list 0 $ring_left [expr {$count - 1}] $ring_right] {
        foreach end {R1 R2} {
            lassign [pin xrl ${end}_$strip] x y
            hwire m1 $y $x $ring_x 0.26
        }
    }
    for {set i 1} {$i < $rl_strips} {incr i} {
        set end [expr {$i % 2 == 1 ? "R2" : "R1"}]
        lassign [pin xrl ${end}_$i] xa1 ya
        lassign [pin xrl ${end}_[expr {$i + 1}]] xa2
        hwire m1 $ya $xa1 $xa2 0.26
    }
    lassign [pin xrl R1_1] x head_y
    tap out $x $head_y $head_y
    lassign [pin xrl R1_$rl_strips] x y
    tap vcp $x $y [dict get $gates4 vcp]
    tap vss $ring_left [expr {[dict get $fold_low vss] - 0.8}] [dict get $fold_low vss]

    # XRZ between the column and XRL, its out end about level with that of XRL
    device xrz rhigh $xz [expr {$head_y - $rz_length - 0.71}] w 0.5 l $rz_length nx 1 bar 0 guard 0 vias 0
    lassign [pin xrz R1] x y
    tap out $x $y $head_y
    lassign [pin xrz R2] xz yz

    # XCC in the top right corner, free to grow left and down into its room
    set cx [expr {$rx2 + 3.0 + $cc_room - $cc_size}]
    device xcc cap_cmim $cx [expr {$top_edge - 1.5 - $cc_size - 1.2}] w $cc_size l $cc_size guard 0
    lassign [bbox xcc] cx1 cy1 cx2 cy2

    # cz: XRZ foot up to Metal5, then over XRL on TopMetal1 into the top plate
    foreach layer {m1 m2 m3 m4} {
        rect $layer [expr {$xz - 0.2}] [expr {$yz - 0.2}] [expr {$xz + 0.2}] [expr {$yz + 0.2}]
    }
    foreach level {1 2 3 4} {
        via $level $xz $yz
    }
    rect m5 [expr {$xz - 0.5}] [expr {$yz - 0.5}] [expr {$xz + 2.0}] [expr {$yz + 0.5}]
    via 5 [expr {$xz + 1.2}] $yz 0.62
    rect m6 [expr {$xz + 0.3}] [expr {$yz - 0.9}] [expr {$cx1 + 3.0}] [expr {$yz + 0.9}]
    set middle [expr {($cy1 + $cy2) / 2.0}]
    rect m6 [expr {$cx1 + 1.2}] [expr {min($yz, $middle) - 0.9}] [expr {$cx1 + 3.0}] \
        [expr {max($yz, $middle) + 0.9}]

    # avdd to the bottom plate on a Metal5 rail along the top edge
    set rail_y [expr {$top_edge - 0.6}]
    rect m5 [expr {$rail_x - 0.3}] [expr {$rail_y - 0.4}] [expr {$cx2 - 1.0}] [expr {$rail_y + 0.4}]
    rect m5 $cx1 [expr {$cy2 - 0.5}] [expr {$cx2 - 1.0}] $rail_y
    via 4 $rail_x $rail_y

    # trunks: ports on the left, fa and fb at the column ends, avdd and out on the right
    set x 0.5
    foreach net {vss vp vn ib en enb} {
        switch $net {
            vss {trunk $net $x $top_edge}
            vp - vn {trunk $net $x [expr {[dict get $pair_gates $net] + 1.0}]}
            default {trunk $net $x}
        }
        set x [expr {$x + 0.7}]
    }
    trunk fa [expr {$x0 + 2.0}]
    trunk fb [expr {$right - 2.0}]
    trunk avdd $rail_x $top_edge
    trunk out $out_x $top_edge
    set index 1
    foreach net {avdd vss vp vn out ib en} {
        trunk_port $net $index
        incr index
    }
    finish
}

# ---------------------------------------------------------------------------
# readout_core: trim_mirror along the bottom with out_res in its free corner, we_amp and
# pass_mirror above it

proc readout::put {cell inst x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $inst
    return [bbox $inst]
}

# top-level port on a small patch over a leaf's port
proc readout::patch_port {name inst label layer index} {
    lassign [pin $inst $label] x y
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    port_label $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $index
}

proc readout::readout_core {} {
    start readout_core
    set gap 4.0

    # out_res fills the free corner right of the trim array's rows
    lassign [put trim_mirror trim 0 0] tx1 ty1 tx2 ty2
    set low [expr {$ty2 + 1.2}]
    set row_y [expr {$low + 2.2}]
    lassign [put we_amp amp 0 $row_y] ax1 ay1 ax2 ay2
    lassign [put pass_mirror pass [expr {$ax2 + $gap}] $row_y] px1 py1 px2 py2
    lassign [put out_res res 0 [expr {$ty1 + 3.0}]] rx1 ry1 rx2 ry2
    select cell res
    move e [um [expr {$tx2 - 2.0 - $rx2}]]
    select clear
    lassign [bbox res] rx1 ry1 rx2 ry2
    set row_top [expr {max($ay2, $py2)}]
    set high [expr {$row_top + 1.2}]
    set bottom [expr {$ty1 - 1.2}]
    set right [expr {$tx2 + 1.5}]

    # tracks: lower channel, top channel, one under trim_mirror and one over out_res
    set lower [dict create copy $low vss [expr {$low + 0.6}]]
    # the pass-gate track keeps a free track height between it and copy
    set upper [channel $high {gate {} copy avdd vss en}]
    set corner [expr {$ry2 + 1.0}]
    dict for {net y} $lower { reach $net $y [expr {$ax2 + $gap / 2.0}] }
    dict for {net y} $upper { reach $net $y [expr {$ax2 + $gap / 2.0}] }
    reach vss $bottom $right

    # our leaves: port trunks end at their top edges
    foreach {inst label net} {amp out gate amp avdd avdd amp vss vss amp en en pass gate gate pass avdd avdd pass copy copy pass en en} {
        lassign [pin $inst $label] x y
        riser $net $x $y [dict get $upper $net]
    }

    # copy: trim_mirror input up through the gap next to we_amp
    lassign [pin trim in] x y
    drop copy $x $y [dict get $lower copy]
    set x [expr {$ax2 + $gap / 2.0}]
    riser copy $x [dict get $lower copy] [dict get $upper copy]

    # out_res: vss down to the track under trim_mirror, out and vtop up
    lassign [pin res vss] x y
    drop vss $x $y $bottom
    lassign [pin res out] x y
    drop out $x $y $corner
    lassign [pin res vtop] x y
    vwire m2 $x $y [expr {$ry2 + 0.6}] 0.3

    # trim_mirror: vss from its bottom edge, the rest from its right edge
    lassign [pin trim vss] x y
    drop vss $x $y $bottom
    set riser_x [dict create avdd $right out [expr {$right + 0.7}] vss [expr {$right + 1.4}]]
    lassign [pin trim avdd] x y
    side_exit avdd $x $y [dict get $riser_x avdd] $y $y
    riser avdd [dict get $riser_x avdd] $y [dict get $upper avdd]
    lassign [pin trim out] x y
    side_exit out $x $y [dict get $riser_x out] $y $y
    riser out [dict get $riser_x out] $corner $y
    riser vss [dict get $riser_x vss] $bottom [dict get $upper vss]
    set label_x [expr {$right + 3.0}]
    foreach label {ib code0 code1 code2 code3 code4 code5 half} {
        lassign [pin trim $label] x y
        hwire m2 $y $x $label_x 0.3
    }

    # ports in the order of the subcircuit
    set index 1
    foreach {name kind where} {
        avdd track avdd
        vss track vss
        vwe leaf {amp vn}
        sense leaf {amp vp}
        force leaf {pass force}
        vtop res vtop
        out corner out
        ib_we leaf {amp ib}
        ib_trim trim ib
        en leaf {amp en}
        t0 trim code0
        t1 trim code1
        t2 trim code2
        t3 trim code3
        t4 trim code4
        t5 trim code5
        half trim half
    } {
        switch $kind {
            track {
                set y [dict get $upper $where]
                lassign [dict get $readout::tracks [list $where [format %.3f $y]]] a b
                port_label $name m3 [expr {$b - 0.5}] [expr {$y - 0.1}] [expr {$b - 0.3}] [expr {$y + 0.1}] $index
            }
            corner {
                lassign [dict get $readout::tracks [list $where [format %.3f $corner]]] a b
                port_label $name m3 [expr {$b - 0.5}] [expr {$corner - 0.1}] [expr {$b - 0.3}] [expr {$corner + 0.1}] $index
            }
            leaf {
                patch_port $name {*}$where m4 $index
            }
            res {
                lassign [pin res $where] x y
                port_label $name m2 [expr {$x - 0.1}] [expr {$ry2 + 0.3}] [expr {$x + 0.1}] [expr {$ry2 + 0.5}] $index
            }
            trim {
                lassign [pin trim $where] x y
                port_label $name m2 [expr {$label_x - 0.5}] [expr {$y - 0.1}] [expr {$label_x - 0.3}] [expr {$y + 0.1}] $index
            }
        }
        incr index
    }
    finish
}

# ---------------------------------------------------------------------------
# build: .mag of every cell and the GDS of $LAYOUT_TOP (default readout_core) into
# $LAYOUT_DIR (default build/layout)

proc readout::build {} {
    set out_dir build/layout
    if {[info exists ::env(LAYOUT_DIR)]} {
        set out_dir $::env(LAYOUT_DIR)
    }
    set top readout_core
    if {[info exists ::env(LAYOUT_TOP)]} {
        set top $::env(LAYOUT_TOP)
    }
    file mkdir $out_dir
    cd $out_dir
    foreach cell {we_amp pass_mirror trim_mirror out_res readout_core} {
        file delete -force $cell.mag
    }
    file delete -force $top.gds

    draw_pass_mirror
    draw_we_amp
    if {$top ni {we_amp pass_mirror}} {
        draw_trim_mirror
        draw_out_res
        if {$top eq "readout_core"} {
            readout_core
        }
    }
    writeall force

    # A second "gds write" in one session drops the pSD that Magic derives for rhigh
    # bodies, so every run writes one GDS only: the cell named by LAYOUT_TOP.
    load $top
    gds write $top
}

# ---------------------------------------------------------------------------
# trim_mirror and out_res

namespace eval trim {}

# box helpers, all in um
proc trim::paint_box {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc trim::label_port {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $index
}

proc trim::label_center {instance label} {
    findlabel $instance/$label
    lassign [box values] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

proc trim::instance_box {instance} {
    select cell $instance
    set area [box values]
    select clear
    return $area
}

# draw into a new cell and hand the caller's cell back afterwards
proc trim::begin {cell} {
    set caller [lindex [cellname list window] 0]
    load $cell

    # start empty, even when an older copy was read from disk
    select top cell
    select area
    delete
    box values 0 0 0 0
    return $caller
}

proc trim::finish {caller} {
    select clear
    if {$caller ne "" && $caller ne "(UNNAMED)"} {
        load $caller
    }
}

proc trim::place {x y device instance args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $instance {*}$args
}

# square via stack between two metals, centred on x y
proc trim::via_stack {x y bottom top} {
    set half 0.9
    for {set level $bottom} {$level <= $top} {incr level} {
        trim::paint_box metal$level [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        set cut [expr {$level == 5 ? 0.5 : 0.3}]
        trim::paint_box via$level [expr {$x - $cut}] [expr {$y - $cut}] \
            [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

#----------------------------------------------------------------
# out_res: XR1 rhigh 2 x 282.6 um as six 47.1 um strips in series,
# one dummy strip each side, and XC1 cmim 57.7 x 57.7 um
#----------------------------------------------------------------

proc draw_out_res {} {
    set caller [trim::begin out_res]

    # resistor strips
    # strips 1 to 6 form XR1, strips 0 and 7 are dummies
    trim::place 0 0 rhigh xr1 w 2 l 47.1 nx 8 bar 0 guard 1
    lassign [trim::instance_box xr1] rx0 ry0 rx1 ry1

    # capacitor
    # the kit's cmim generator stops at 30 um unless its limits are raised
    set cap_x [expr {$rx1 + 4.0}]
    trim::place $cap_x [expr {($ry0 + $ry1) / 2.0 - 29.45}] \
        cap_cmim xc1 w 57.7 l 57.7 wmax 60 lmax 60 guard 0
    lassign [trim::instance_box xc1] cx0 cy0 cx1 cy1

    # head metal size around each label
    set head_x 0.98
    set head_y 0.145

    # series links, alternating bottom and top heads
    foreach {first second end} {1 2 R2 2 3 R1 3 4 R2 4 5 R1 5 6 R2} {
        lassign [trim::label_center xr1 ${end}_$first] xa ya
        lassign [trim::label_center xr1 ${end}_$second] xb
        trim::paint_box metal1 [expr {$xa - $head_x}] [expr {$ya - $head_y}] \
            [expr {$xb + $head_x}] [expr {$ya + $head_y}]
    }

    # dummy strips to the guard ring
    foreach {strip side} {0 left 7 right} {
        foreach end {R1 R2} {
            lassign [trim::label_center xr1 ${end}_$strip] x y
            if {$side == "left"} {
                trim::paint_box metal1 $rx0 [expr {$y - $head_y}] $x [expr {$y + $head_y}]
            } else {
                trim::paint_box metal1 $x [expr {$y - $head_y}] $rx1 [expr {$y + $head_y}]
            }
        }
    }

    set top $cy1
    set bottom $cy0

    # vtop up to the top edge
    lassign [trim::label_center xr1 R1_1] x y
    trim::paint_box metal2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $top
    trim::label_port vtop metal2 [expr {$x - 0.3}] [expr {$top - 0.6}] \
        [expr {$x + 0.3}] $top 1

    # out: resistor end, via stack beside the cap, top plate on Metal6
    lassign [trim::label_center xr1 R1_6] x y
    set stack_x [expr {$rx1 + 1.6}]
    set stack_y [expr {$ry1 + 2.0}]
    trim::paint_box metal2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$stack_y + 0.3}]
    trim::paint_box metal2 [expr {$x - 0.3}] [expr {$stack_y - 0.3}] $stack_x [expr {$stack_y + 0.3}]
    trim::via_stack $stack_x $stack_y 2 6
    trim::paint_box metal6 $stack_x [expr {$stack_y - 0.9}] \
        [expr {$cx0 + 3.0}] [expr {$stack_y + 0.9}]
    trim::paint_box metal2 [expr {$stack_x - 0.3}] $stack_y [expr {$stack_x + 0.3}] $top
    trim::label_port out metal2 [expr {$stack_x - 0.3}] [expr {$top - 0.6}] \
        [expr {$stack_x + 0.3}] $top 2

    # vss: bottom plate and guard ring on one Metal2 rail below the cap
    set rail_y0 [expr {$bottom - 2.2}]
    set rail_y1 [expr {$rail_y0 + 0.8}]
    trim::paint_box metal2 $rx0 $rail_y0 $cx1 $rail_y1
    set plate_x [expr {$cx1 - 0.9}]
    set plate_y [expr {$rail_y0 + 0.9}]
    trim::via_stack $plate_x $plate_y 2 5
    trim::paint_box metal5 [expr {$plate_x - 0.9}] $plate_y $cx1 [expr {$bottom + 0.3}]
    set ring_y [expr {$ry0 + 0.18}]
    foreach x [list [expr {$rx0 + 3.0}] [expr {$rx1 - 3.0}]] {
        trim::paint_box metal1 [expr {$x - 0.25}] [expr {$ring_y - 0.25}] \
            [expr {$x + 0.25}] [expr {$ring_y + 0.25}]
        trim::paint_box via1 [expr {$x - 0.13}] [expr {$ring_y - 0.13}] \
            [expr {$x + 0.13}] [expr {$ring_y + 0.13}]
        trim::paint_box metal2 [expr {$x - 0.3}] $rail_y0 [expr {$x + 0.3}] [expr {$ring_y + 0.3}]
    }
    trim::label_port vss metal2 $rx0 $rail_y0 [expr {$rx0 + 0.8}] $rail_y1 3

    trim::finish $caller
}

#----------------------------------------------------------------
# trim_mirror
#----------------------------------------------------------------

# contact columns of a generated sg13_hv_nmos placed with its corner at x y:
# column i sits at x + 0.15 + i * (l + 0.38), drains on even columns
proc trim::mos {instance x y w l nf} {
    trim::place $x $y sg13_hv_nmos $instance w $w l $l nf $nf guard 0 \
        viagate 0 conn_gates 1
    set pitch [expr {$l + 0.38}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$x + 0.15 + $i * $pitch}]
    }
    set center [expr {$y + ($w + 0.74) / 2.0}]
    return [dict create columns $columns center $center w $w \
        gate [expr {$center + $w / 2.0 + 0.22}]]
}

# right edge of a device's Activ, and its bottom (side -1) or top (side 1) edge
proc trim::activ_right {device} {
    return [expr {[lindex [dict get $device columns] end] + 0.15}]
}

proc trim::activ_edge {device side} {
    return [expr {[dict get $device center] + $side * [dict get $device w] / 2.0}]
}

# vertical Metal2 from a contact column to y, with a via at the far end
# The stub runs on 0.15 um past its via, which is the Metal2 endcap rule.
proc trim::stub {x y0 y1 via} {
    trim::paint_box metal2 [expr {$x - 0.1}] [expr {min($y0, $y1) - 0.15}] \
        [expr {$x + 0.1}] [expr {max($y0, $y1) + 0.15}]
    if {$via != ""} {
        trim::paint_box $via [expr {$x - 0.1}] [expr {$y1 - 0.1}] \
            [expr {$x + 0.1}] [expr {$y1 + 0.1}]
    }
}

# Metal2 to Metal4 landing
proc trim::land {x y} {
    trim::paint_box metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] \
        [expr {$x + 0.25}] [expr {$y + 0.25}]
    trim::paint_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    trim::paint_box via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 gate bar to a Metal2 pad at x
proc trim::gate_pad {x y} {
    trim::paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.17}] \
        [expr {$x + 0.15}] [expr {$y + 0.17}]
    trim::paint_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    trim::paint_box metal2 [expr {$x - 0.15}] [expr {$y - 0.17}] \
        [expr {$x + 0.15}] [expr {$y + 0.17}]
}

# hv p+ tap strip tied on Metal1
proc trim::tap {x0 y0 x1 y1} {
    trim::paint_box hvpsd $x0 $y0 $x1 $y1
    set inset 0.15
    trim::paint_box hvpsc [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    trim::paint_box metal1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] \
        [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# switch or bias device with drains up to one bar and sources down to another
proc trim::finger_group {instance x ytop w l nf drain_end source_end} {
    set y [expr {$ytop - 1.1 - $w - 0.37}]
    set device [trim::mos $instance $x $y $w $l $nf]
    set center [dict get $device center]
    set columns [dict get $device columns]
    set drain_y [expr {$center + $w / 2.0 + 0.9}]
    set source_y [expr {$center - $w / 2.0 - 0.9}]
    set first [lindex $columns 0]
    set last [lindex $columns end]
    set i 0
    foreach column $columns {
        if {$i % 2 == 0} {
            trim::stub $column $center $drain_y ""
        } else {
            trim::stub $column $center $source_y ""
        }
        incr i
    }
    trim::paint_box metal2 [expr {min($first - 0.1, $drain_end - 0.3)}] [expr {$drain_y - 0.2}] \
        [expr {max($last + 0.1, $drain_end + 0.3)}] [expr {$drain_y + 0.2}]
    trim::paint_box metal2 [expr {min($first - 0.1, $source_end)}] [expr {$source_y - 0.2}] \
        [expr {max($last + 0.1, $source_end + 0.3)}] [expr {$source_y + 0.2}]

    # gate pad right of the last column
    set gate_x [expr {$last + 1.0}]
    set gate_y [dict get $device gate]
    trim::paint_box metal1 $last [expr {$gate_y - 0.08}] $gate_x [expr {$gate_y + 0.08}]
    trim::gate_pad $gate_x $gate_y
    dict set device drain $drain_y
    dict set device source $source_y
    dict set device gate_x $gate_x
    return $device
}

proc draw_trim_mirror {} {
    set caller [trim::begin trim_mirror]

    # unit slots of the mirror array, two dummies per row
    # A dd, B dB, 5..0 d5..d0, H dh (one 60 um device over two slots)
    # rows 14 to 27 repeat rows 13 to 0 turned end for end, except that
    # the centre slots under H hold the odd dd unit and d0
    set top_half {
        {A B 4 A 4 B A} {A 5 B A B 5 A} {B A 3 5 3 A B} {A 5 B 5 A 5 A}
        {A B 4 A 4 B A} {A 5 B A B 5 A} {B A 2 1 2 A B} {A B 4 A 4 B A}
        {A 5 B 5 A 5 A} {B A 3 5 3 A B} {A 5 B A B 5 A} {A B 4 A 4 B A}
        {B A B 5 B A A} {B A 5 H H A B}
    }
    set rows $top_half
    for {set r 13} {$r >= 0} {incr r -1} {
        set row [lreverse [lindex $top_half $r]]
        if {$r == 13} {
            set row [lreplace $row 2 3 A 0]
        }
        lappend rows $row
    }
    set nets {A dd B dB 5 d5 4 d4 3 d3 2 d2 1 d1 0 d0 H dh}

    set pitch 31.88
    set row_pitch 6.0
    set x0 0.0
    set y0 0.0
    set slots 9
    set nrows [llength $rows]
    set array_x1 [expr {$x0 + $slots * $pitch - 1.2}]
    set ring_left [expr {$x0 - 1.8}]
    set ring_right [expr {$array_x1 + 1.8}]
    set ring_top [expr {$y0 + 4.4}]
    set ring_bottom [expr {$y0 - ($nrows - 1) * $row_pitch - 1.6}]

    # net spines on Metal4 right of the ring
    set spine_x [expr {$ring_right + 2.0}]
    set spines {}
    foreach {code net} $nets {
        dict set spines $code $spine_x
        set spine_x [expr {$spine_x + 1.2}]
    }
    set spine_span [dict create]

    # guard ring
    trim::tap [expr {$ring_left - 0.3}] [expr {$ring_top - 0.3}] \
        [expr {$ring_right + 0.3}] [expr {$ring_top + 0.3}]
    trim::tap [expr {$ring_left - 0.3}] [expr {$ring_bottom - 0.3}] \
        [expr {$ring_right + 0.3}] [expr {$ring_bottom + 0.3}]
    trim::tap [expr {$ring_left - 0.3}] [expr {$ring_bottom - 0.3}] \
        [expr {$ring_left + 0.3}] [expr {$ring_top + 0.3}]
    trim::tap [expr {$ring_right - 0.3}] [expr {$ring_bottom - 0.3}] \
        [expr {$ring_right + 0.3}] [expr {$ring_top + 0.3}]

    # gate spines, symmetric about the array centre
    set gate_spines [list [expr {$x0 + 3 * $pitch - 0.6}] [expr {$x0 + 6 * $pitch - 0.6}]]

    # unit rows
    set r 0
    foreach row $rows {
        set yc [expr {$y0 - $r * $row_pitch}]
        set ybase [expr {$yc - 0.87}]

        # tap strip below the row
        if {$r < $nrows - 1} {
            trim::tap [expr {$ring_left - 0.3}] [expr {$yc - 1.9}] \
                [expr {$ring_right + 0.3}] [expr {$yc - 1.3}]
        }

        set cells [concat D $row D]
        set tracks {}
        set first_x [dict create]
        set slot 0
        foreach code $cells {
            set xs [expr {$x0 + $slot * $pitch}]
            if {$code == "H" && [lindex $cells [expr {$slot - 1}]] == "H"} {
                incr slot
                continue
            }
            if {$code == "H"} {
                set length 60
            } else {
                set length 30
            }
            trim::place $xs $ybase sg13_hv_nmos xmu_${r}_$slot w 1 l $length nf 1 \
                guard 0 viagate 0
            set drain_x [expr {$xs + 0.15}]
            set source_x [expr {$xs + 0.15 + $length + 0.38}]

            # source down to the tap strip
            trim::stub $source_x $yc [expr {$yc - 1.6}] via1

            if {$code == "D"} {
                # dummy: drain, gate and source tied on Metal1
                trim::paint_box metal1 [expr {$drain_x - 0.15}] [expr {$yc - 0.43}] \
                    [expr {$drain_x + 0.15}] [expr {$yc + 0.8}]
                trim::paint_box metal1 [expr {$source_x - 0.15}] [expr {$yc - 0.43}] \
                    [expr {$source_x + 0.15}] [expr {$yc + 0.8}]
                trim::paint_box metal1 [expr {$drain_x - 0.15}] [expr {$yc + 0.64}] \
                    [expr {$source_x + 0.15}] [expr {$yc + 0.8}]
            } else {
                if {[lsearch $tracks $code] < 0} {
                    lappend tracks $code
                    dict set first_x $code $drain_x
                }
                set track_y [expr {$yc + 1.2 + 0.8 * [lsearch $tracks $code]}]
                trim::stub $drain_x $yc $track_y via2
            }
            incr slot
        }

        # drain tracks on Metal3 out to the net spines
        foreach code $tracks {
            set track_y [expr {$yc + 1.2 + 0.8 * [lsearch $tracks $code]}]
            set xs [dict get $spines $code]
            trim::paint_box metal3 [expr {[dict get $first_x $code] - 0.15}] \
                [expr {$track_y - 0.15}] [expr {$xs + 0.2}] [expr {$track_y + 0.15}]
            trim::paint_box via3 [expr {$xs - 0.1}] [expr {$track_y - 0.1}] \
                [expr {$xs + 0.1}] [expr {$track_y + 0.1}]
            dict lappend spine_span $code $track_y
        }

        # row gate bar, from the first to the last mirror unit
        trim::paint_box metal1 [expr {$x0 + $pitch + 0.36}] [expr {$yc + 0.64}] \
            [expr {$x0 + 8 * $pitch - 1.56}] [expr {$yc + 0.8}]
        foreach x $gate_spines {
            trim::gate_pad $x [expr {$yc + 0.72}]
        }
        incr r
    }

    # switches, cascodes and bias right of the spines
    # each switch drain bar sits in a gap between array tracks
    set switch_x [expr {$spine_x + 2.0}]
    set y_spine [expr {$switch_x + 112.0}]
    set x_spine [expr {$y_spine + 1.5}]
    set avdd_x [expr {$x_spine + 1.5}]
    set ib_x [expr {$avdd_x + 1.5}]
    set right [expr {$ib_x + 2.0}]

    set cascode_top [expr {$y0 + 7.0 + 0.2}]
    set group [trim::finger_group xmcd $switch_x $cascode_top 5 2 8 $switch_x $y_spine]
    set tied [list $group]
    set in_y [dict get $group drain]
    trim::land $y_spine [dict get $group source]
    dict lappend spine_span y [dict get $group source]
    set cd_gate [dict get $group gate]
    set cd_gate_x [dict get $group gate_x]

    set switches {
        xmsd  1 77 dd avdd  y
        xmslb 1 54 dB avdd  x
        xmsl5 1 32 d5 code5 x
        xmsl4 1 16 d4 code4 x
        xmsl3 1 8  d3 code3 x
        xmsl2 1 4  d2 code2 x
        xmsl1 1 2  d1 code1 x
        xmsl0 1 1  d0 code0 x
        xmslh 2 1  dh half  x
    }
    set index 0
    set gate_rows {}
    foreach {instance l nf net gate source} $switches {
        set drain_y [expr {$y0 - $index * $row_pitch - 0.6}]
        set code [lindex $nets [expr {[lsearch $nets $net] - 1}]]
        set xs [dict get $spines $code]
        set group [trim::finger_group $instance $switch_x [expr {$drain_y + 0.2}] \
            1 $l $nf [expr {$xs - 0.2}] [set ${source}_spine]]
        trim::land $xs $drain_y
        dict lappend spine_span $code $drain_y
        trim::land [set ${source}_spine] [dict get $group source]
        dict lappend spine_span $source [dict get $group source]
        lappend gate_rows $gate [dict get $group gate] [dict get $group gate_x]
        lappend tied $group
        incr index
    }
    set last_source [dict get $group source]

    # out cascode and the bias pair
    set group [trim::finger_group xmco $switch_x [expr {$last_source - 0.8}] 5 2 8 \
        [expr {$right - 0.3}] $x_spine]
    lappend tied $group
    trim::land $x_spine [dict get $group source]
    dict lappend spine_span x [dict get $group source]
    set out_y [dict get $group drain]
    set co_gate [dict get $group gate]
    set co_gate_x [dict get $group gate_x]

    set group [trim::finger_group xmba $switch_x [expr {[dict get $group source] - 0.8}] \
        5 2 2 [expr {$switch_x + 20.0}] [expr {$switch_x + 20.0}]]
    set ba_gate [dict get $group gate]
    set ba_gate_x [dict get $group gate_x]
    trim::paint_box metal2 [expr {$ba_gate_x - 0.15}] $ba_gate \
        [expr {$ba_gate_x + 0.15}] [dict get $group drain]
    set nb_y [dict get $group source]

    set group [trim::finger_group xmbb $switch_x [expr {$nb_y + 0.2}] \
        10 4 3 [expr {$switch_x + 20.0}] [expr {$switch_x + 20.0}]]
    set bb_gate_x [dict get $group gate_x]
    trim::paint_box metal2 [expr {$bb_gate_x - 0.15}] [dict get $group gate] \
        [expr {$bb_gate_x + 0.15}] $nb_y
    set vss_y [dict get $group source]

    # substrate ties on vss for the devices right of the array's ring, so that every part
    # of their N+ Activ lies within 20 um of a tie (the kit's LU.b: xmsd alone is 106 um
    # long): a strip down the left side, one over xmcd, one under each switch row and
    # one between xmslh and xmco. Each keeps 0.8 um from the Activ beside it, as the
    # array's strips do; the one over xmcd keeps 0.7 um and stays inside the cell.
    set tie_x0 [expr {$switch_x - 1.4}]
    set tie_x1 [expr {$switch_x - 0.8}]
    set tie_top [expr {$cascode_top + 0.2}]
    trim::tap $tie_x0 [expr {$tie_top - 0.6}] \
        [expr {[trim::activ_right [lindex $tied 0]] + 0.8}] $tie_top
    foreach upper [lrange $tied 1 end-1] lower [lrange $tied 2 end] {
        # midway between the upper row's gate poly (0.37 um under its Activ) and the
        # lower row's (0.37 um over its Activ)
        set y [expr {([trim::activ_edge $upper -1] - 0.37 + [trim::activ_edge $lower 1] + 0.37) / 2.0}]
        set x1 [expr {max([trim::activ_right $upper], [trim::activ_right $lower]) + 0.8}]
        trim::tap $tie_x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    }
    trim::tap $tie_x0 [expr {$vss_y - 0.3}] $tie_x1 $tie_top
    # the left strip joins xmbb's source bar on Metal2
    trim::paint_box via1 [expr {$tie_x0 + 0.2}] [expr {$vss_y - 0.1}] \
        [expr {$tie_x0 + 0.4}] [expr {$vss_y + 0.1}]
    trim::paint_box metal2 [expr {$tie_x0 + 0.1}] [expr {$vss_y - 0.2}] \
        [expr {$switch_x + 0.2}] [expr {$vss_y + 0.2}]

    # spines of the drain nets and of x and y
    dict set spines x $x_spine
    dict set spines y $y_spine
    dict for {code span} $spine_span {
        set xs [dict get $spines $code]
        set span [lsort -real $span]
        trim::paint_box metal4 [expr {$xs - 0.2}] [expr {[lindex $span 0] - 0.25}] \
            [expr {$xs + 0.2}] [expr {[lindex $span end] + 0.25}]
    }

    # gate routes to the right edge
    set cell_top [expr {$cascode_top + 0.2}]
    set avdd_rows {}
    foreach {gate y x} $gate_rows {
        if {$gate == "avdd"} {
            trim::paint_box metal2 $x [expr {$y - 0.15}] [expr {$avdd_x + 0.2}] [expr {$y + 0.15}]
            trim::paint_box via2 [expr {$avdd_x - 0.1}] [expr {$y - 0.1}] \
                [expr {$avdd_x + 0.1}] [expr {$y + 0.1}]
            lappend avdd_rows $y
        } else {
            trim::paint_box metal2 $x [expr {$y - 0.15}] $right [expr {$y + 0.15}]
            set number [expr {$gate == "half" ? 12 : 6 + [string index $gate end]}]
            trim::label_port $gate metal2 [expr {$right - 0.6}] [expr {$y - 0.15}] \
                $right [expr {$y + 0.15}] $number
        }
    }
    trim::paint_box metal3 [expr {$avdd_x - 0.15}] [expr {[lindex $avdd_rows 1] - 0.15}] \
        [expr {$avdd_x + 0.15}] [expr {[lindex $avdd_rows 0] + 0.15}]
    set y [lindex $avdd_rows 0]
    trim::paint_box metal2 $avdd_x [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    trim::label_port avdd metal2 [expr {$right - 0.6}] [expr {$y - 0.15}] \
        $right [expr {$y + 0.15}] 1

    # ib: cascode gates and the bias diode
    foreach {y x} [list $cd_gate $cd_gate_x $co_gate $co_gate_x $ba_gate $ba_gate_x] {
        trim::paint_box metal2 $x [expr {$y - 0.15}] [expr {$ib_x + 0.2}] [expr {$y + 0.15}]
        trim::paint_box via2 [expr {$ib_x - 0.1}] [expr {$y - 0.1}] \
            [expr {$ib_x + 0.1}] [expr {$y + 0.1}]
    }
    trim::paint_box metal3 [expr {$ib_x - 0.15}] [expr {$ba_gate - 0.15}] \
        [expr {$ib_x + 0.15}] [expr {$cd_gate + 0.15}]
    trim::paint_box metal2 $ib_x [expr {$cd_gate - 0.15}] $right [expr {$cd_gate + 0.15}]
    trim::label_port ib metal2 [expr {$right - 0.6}] [expr {$cd_gate - 0.15}] \
        $right [expr {$cd_gate + 0.15}] 5

    # out
    trim::label_port out metal2 [expr {$right - 0.6}] [expr {$out_y - 0.2}] \
        $right [expr {$out_y + 0.2}] 4

    # in: gate spines up to the top edge, joined to the cascode drain
    foreach x $gate_spines {
        trim::paint_box metal2 [expr {$x - 0.15}] [expr {$ring_bottom + 1.6 + 0.72 - 0.17}] \
            [expr {$x + 0.15}] $cell_top
    }
    trim::paint_box metal2 [lindex $gate_spines 0] [expr {$in_y - 0.2}] $switch_x \
        [expr {$in_y + 0.2}]
    set x [lindex $gate_spines 0]
    trim::label_port in metal2 [expr {$x - 0.15}] [expr {$cell_top - 0.6}] \
        [expr {$x + 0.15}] $cell_top 3

    # vss: bias source and guard ring on Metal2 along the bottom
    set vss_x [expr {$switch_x + 1.0}]
    set cell_bottom [expr {$ring_bottom - 1.0}]
    trim::paint_box metal2 [expr {$vss_x - 0.3}] $cell_bottom [expr {$vss_x + 0.3}] $vss_y
    trim::paint_box metal2 $ring_right $cell_bottom [expr {$vss_x + 0.3}] [expr {$cell_bottom + 0.6}]
    trim::paint_box metal2 [expr {$ring_right - 0.3}] $cell_bottom [expr {$ring_right + 0.3}] \
        [expr {$ring_bottom + 0.3}]
    trim::paint_box via1 [expr {$ring_right - 0.1}] [expr {$ring_bottom - 0.1}] \
        [expr {$ring_right + 0.1}] [expr {$ring_bottom + 0.1}]
    trim::label_port vss metal2 [expr {$vss_x - 0.3}] $cell_bottom [expr {$vss_x + 0.3}] \
        [expr {$cell_bottom + 0.6}] 2

    trim::finish $caller
}

if {[catch readout::build]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
