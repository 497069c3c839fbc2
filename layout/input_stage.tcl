# run in the output folder: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc input_stage.tcl

# kit spaces beside wide lines
set metal1_wide_space 0.22
set metal_wide_space 0.24
set metal_huge_space 0.6

# an N+ area never lies further than this from its substrate tie (the rule allows 20 um)
set tie_reach 15.0

set signal_width 0.3
set rail_width 0.6
set trunk_width 0.3
set rail_trunk_width 2.0
set row_gap 2.5
set device_gap 1.0
set channel_gap 3.0

# gates of the units
set gate_of {
    M1 IP M2 IM M13 IP M14 IM
    M3 IP M4 IM M16 IP M17 IM
    M5 VBN M6 A M7 A M8 A M15 VBN M31 A M33 VBN M34 A M35 A M36 A
    M9 VBP M10 B M11 B M12 B M18 VBP M32 B M37 VBP M38 B M39 B M40 B
    M19 NREP M21 NREP M23 NREP M20 VBPC M22 VBPC M24 VBPC
    M25 PREP M27 PREP M29 PREP M26 VBNC M28 VBNC M30 VBNC
    M41 P_DISABLE M42 P_ENABLE
}

proc um {value} {
    return [expr {round($value * 200.0)}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc wide_space {layer width run} {
    global metal1_wide_space metal_wide_space metal_huge_space
    if {$width > 10.0 && $run > 10.0} {
        return $metal_huge_space
    }
    if {$layer eq "m1"} {
        return [expr {$width > 0.3 ? $metal1_wide_space : 0.18}]
    }
    return [expr {$width > 0.39 ? $metal_wide_space : 0.21}]
}

proc line_width {net} {
    global rail_width signal_width
    return [expr {$net in {VDD VSS} ? $rail_width : $signal_width}]
}

# wiring is collected first and painted at the end, vias last
set tracks [dict create]
set cuts {}
set patches {}

proc track_point {net y x} {
    global tracks
    dict lappend tracks [list $net [format %.3f $y]] $x
}

proc cut {layer x y} {
    global cuts
    lappend cuts [list $layer $x $y]
}

proc patch {layer x1 y1 x2 y2} {
    global patches
    lappend patches [list $layer $x1 $y1 $x2 $y2]
}

# one kit device, centred at x y
proc device {name type w l nf x y} {
    global tie_reach
    if {$type eq "sg13_hv_nmos" && $w / 2.0 + 0.59 > $tie_reach} {
        error "$name: its diffusion would lie beyond $tie_reach um of its ring"
    }
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 1 conn_gates 0 \
        viagate 100 viasrc 100 viadrn 100 doports 0
    set bbox [cellname list property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    move w [expr {-[lindex $bbox 0]}]
    move s [expr {-[lindex $bbox 1]}]
    select clear
}

# ring tie to the ring net's track, outside the ring at side -1 (left) or 1 (right)
proc ring_tap {x y side} {
    set outer [expr {$x + 0.4 * $side}]
    patch m1 [expr {$x - 0.08 * $side}] [expr {$y - 0.25}] $outer [expr {$y + 0.25}]
    patch m2 $x [expr {$y - 0.2}] $outer [expr {$y + 0.2}]
    set middle [expr {$x + 0.2 * $side}]
    cut via1 $middle $y
    cut via2 $middle $y
    return $middle
}

# One generator call: stripes lists the net of each source or drain stripe, units the unit (or dummy) of each finger.
# Dummy fingers take the net of their outer stripe through a Metal2 jog to their gate pad.
# The generator puts stripes l + 0.38 um apart, gate pads 0.22 um beyond the diffusion and the ring 0.51 um beyond the outer stripes.
proc part {spec x y tracks_of} {
    global gate_of
    dict with spec {}
    set pitch [expr {$l + 0.38}]
    set cell [string tolower $type]_[incr ::part_count]
    device $cell $type $w $l $nf $x $y

    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $stripes $k]
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set ys [expr {$y + [dict get $tracks_of $net]}]
        cut via2 $xs $ys
        track_point $net $ys $xs
    }

    set pad [expr {$w / 2.0 + 0.22}]
    for {set i 1} {$i <= $nf} {incr i} {
        set unit [lindex $units [expr {$i - 1}]]
        set xg [expr {$x + ($i - 0.5 - $nf / 2.0) * $pitch}]
        if {$unit eq "dummy"} {
            set inner [expr {$l / 2.0 - 0.11 - 0.1}]
            set top [expr {$y + $w / 2.0}]
            if {$i == 1} {
                patch m2 [expr {$xg - $pitch / 2.0 - 0.1}] [expr {$top - 0.2}] [expr {$xg - $inner}] [expr {$top + 0.365}]
            } else {
                patch m2 [expr {$xg + $pitch / 2.0 + 0.1}] [expr {$top - 0.2}] [expr {$xg + $inner}] [expr {$top + 0.365}]
            }
            continue
        }
        dict lappend ::fingers $unit [list $xg $y]
        set net [dict get $gate_of $unit]
        if {$net eq [dict get $spec top]} {
            set side 1
        } elseif {$net eq [dict get $spec bottom]} {
            set side -1
        } else {
            error "$unit: gate $net is on neither gate track of its part"
        }
        set yg [expr {$y + $side * $pad}]
        # a short gate's pads are below the minimum area and narrower than a via's enclosure, so both get a patch
        if {$l < 0.6} {
            set yg [expr {$y + $side * ($w / 2.0 + 0.4)}]
            foreach end {-1 1} {
                patch m2 [expr {$xg - 0.2}] [expr {$y + $end * ($w / 2.0 + 0.2)}] [expr {$xg + 0.2}] [expr {$y + $end * ($w / 2.0 + 0.6)}]
            }
        }
        cut via2 $xg $yg
        track_point $net $yg $xg
    }

    set ring_x [expr {$nf * $pitch / 2.0 + 0.51}]
    set ring_y [expr {$y + [dict get $tracks_of [dict get $spec ring]]}]
    foreach side {-1 1} {
        track_point [dict get $spec ring] $ring_y [ring_tap [expr {$x + $side * $ring_x}] $ring_y $side]
    }
}

proc part_width {spec} {
    dict with spec {}
    return [expr {$nf * ($l + 0.38) + 2 * 0.51 + 0.15}]
}

# A row of parts side by side, centred on x = 0, in one well for p rows.
# tracks gives the height of each net's Metal3 track over the diffusion.
proc row {name kind y parts tracks_of} {
    global device_gap rows
    set total [expr {-$device_gap}]
    set height 0
    foreach spec $parts {
        set total [expr {$total + [part_width $spec] + $device_gap}]
        set height [expr {max($height, [dict get $spec w])}]
    }
    set half [expr {$height / 2.0 + 0.74 + ($kind eq "p" ? 0.62 : 0.0)}]
    set x [expr {-$total / 2.0}]
    foreach spec $parts {
        set width [part_width $spec]
        part $spec [expr {$x + $width / 2.0}] $y $tracks_of
        set x [expr {$x + $width + $device_gap}]
    }
    if {$kind eq "p"} {
        paint_box nwell [expr {-$total / 2.0 - 0.62}] [expr {$y - $half}] [expr {$total / 2.0 + 0.62}] [expr {$y + $half}]
    }
    dict set rows $name [list $y $half [expr {$total / 2.0 + 0.62}]]
}

proc spec {type w l stripes units top bottom ring} {
    return [dict create type $type w $w l $l nf [llength $units] stripes $stripes units $units top $top bottom $bottom ring $ring]
}

proc nmos {args} { return [spec sg13_hv_nmos {*}$args] }
proc pmos {args} { return [spec sg13_hv_pmos {*}$args] }

load input_stage
units internal
set part_count 0
set rows [dict create]
set fingers [dict create]

# rows from the bottom, each placed above the last
# Each tail and its test copies fill two rows that hold one finger of every unit in each, the upper row
# turned about the centre, so a reference and its copies share a centroid in x and y.
# A unit with a drain of its own ends its diffusion, beside a dummy shorted to that drain.
set layout_rows {
    n_tail_lower n {
        {nmos 12.6 6 {A A VSS SN VSS ITN VSS SN VSS ITN VSS SNR SNR}
            {dummy M31 M6 M7 M33 M36 M8 M5 M35 M34 M15 dummy} VBN A VSS}
    } {SNR -2.4 A -1.2 VSS 0 SN 1.2 ITN 2.4}

    n_tail_upper n {
        {nmos 12.6 6 {SNR SNR VSS ITN VSS SN VSS ITN VSS SN VSS A A}
            {dummy M15 M34 M35 M5 M8 M36 M33 M7 M6 M31 dummy} VBN A VSS}
    } {SNR -2.4 A -1.2 VSS 0 SN 1.2 ITN 2.4}

    n_pair n {
        {nmos 7.25 8.3 {VSS VSS VSS} {dummy dummy} {} {} VSS}
        {nmos 7.25 8.3 {NREP SNR NREP} {M13 M14} IP IM VSS}
        {nmos 7.25 8.3 {TR SN TL SN TR} {M1 M2 M2 M1} IP IM VSS}
        {nmos 7.25 8.3 {NREP SNR NREP} {M14 M13} IP IM VSS}
        {nmos 7.25 8.3 {VSS VSS VSS} {dummy dummy} {} {} VSS}
    } {NREP -3.0 SNR -2.0 TR -1.0 VSS 0 SN 1.0 TL 2.0}

    n_compare n {
        {nmos 5.6 3 {XPA XPA VSS XPB XPB} {dummy M27 M29 dummy} PREP {} VSS}
        {nmos 5.6 3 {VSS VSS XP VSS VSS} {dummy M25 M25 dummy} PREP {} VSS}
        {nmos 5.6 3 {XPB XPB VSS XPA XPA} {dummy M29 M27 dummy} PREP {} VSS}
        {nmos 11.2 1 {XPA A} {M28} {} VBNC VSS}
        {nmos 11.2 1 {XP PREP} {M26} {} VBNC VSS}
        {nmos 11.2 1 {XPB B} {M30} {} VBNC VSS}
    } {B -4.0 A -3.0 XPA -1.8 XP -0.9 VSS 0 XPB 0.9 PREP 3.8}

    p_compare p {
        {pmos 14 3 {XNA XNA VDD XNB XNB} {dummy M21 M23 dummy} NREP {} VDD}
        {pmos 14 3 {VDD VDD XN VDD VDD} {dummy M19 M19 dummy} NREP {} VDD}
        {pmos 14 3 {XNB XNB VDD XNA XNA} {dummy M23 M21 dummy} NREP {} VDD}
        {pmos 14 1 {XNA A XNA} {M22 M22} {} VBPC VDD}
        {pmos 14 1 {XN NREP XN} {M20 M20} {} VBPC VDD}
        {pmos 14 1 {XNB B XNB} {M24 M24} {} VBPC VDD}
        {pmos 2 0.5 {VDD WP} {M42} P_ENABLE {} VDD}
    } {XNA -3.6 XN -2.8 XNB -2.0 VDD -0.45 WP 0.45 A 2.2 NREP 3.0 B 3.8}

    p_pair p {
        {pmos 13 4 {WP WP WP} {dummy dummy} {} {} WP}
        {pmos 13 4 {PREP SPR PREP} {M16 M17} IP IM WP}
        {pmos 13 4 {BR SP BL SP BR} {M3 M4 M4 M3} IP IM WP}
        {pmos 13 4 {PREP SPR PREP} {M17 M16} IP IM WP}
        {pmos 13 4 {WP WP WP} {dummy dummy} {} {} WP}
        {pmos 2 0.5 {SP WP} {M41} P_DISABLE {} WP}
    } {PREP -4.0 SPR -2.5 SP -0.45 WP 0.45 BR 2.5 BL 4.0}

    p_tail_lower p {
        {pmos 14 4 {VDD VDD ITP VDD SP VDD ITP VDD SP VDD B VDD SPR VDD SP VDD ITP VDD SP VDD ITP VDD VDD}
            {dummy M37 M38 M9 M10 M39 M40 M11 M12 M32 M32 M18 M18 M12 M11 M40 M39 M10 M9 M38 M37 dummy}
            VBP B VDD}
    } {B -3.0 SPR -1.5 VDD 0 SP 1.5 ITP 3.0}

    p_tail_upper p {
        {pmos 14 4 {VDD VDD ITP VDD SP VDD ITP VDD SP VDD SPR VDD B VDD SP VDD ITP VDD SP VDD ITP VDD VDD}
            {dummy M39 M40 M11 M12 M37 M38 M9 M10 M18 M18 M32 M32 M10 M9 M38 M37 M12 M11 M40 M39 dummy}
            VBP B VDD}
    } {B -3.0 SPR -1.5 VDD 0 SP 1.5 ITP 3.0}
}

# place the rows
set top_edge 0.0
foreach {name kind parts tracks_of} $layout_rows {
    set specs {}
    set height 0
    foreach entry $parts {
        lassign $entry maker w l stripes units top bottom ring
        set spec [$maker $w $l $stripes $units $top $bottom $ring]
        lappend specs $spec
        set height [expr {max($height, $w)}]
    }
    set half [expr {$height / 2.0 + 0.74 + ($kind eq "p" ? 0.62 : 0.0)}]
    set y [expr {$top_edge + ($top_edge == 0.0 ? 0.0 : $row_gap) + $half}]
    row $name $kind $y $specs $tracks_of
    set top_edge [expr {$y + $half}]
}

# references and the copies that must share their centroid
set centroid_tolerance 0.05
set matched_units {
    M5 M15
    M5 M33
    M31 {M6 M7 M8}
    M31 {M34 M35 M36}
    M9 M18
    M9 M37
    M32 {M10 M11 M12}
    M32 {M38 M39 M40}
    M19 M21
    M19 M23
    M25 M27
    M25 M29
    {M1 M2} {M13 M14}
    {M3 M4} {M16 M17}
}

proc centroid {units} {
    set points {}
    foreach unit $units {
        lappend points {*}[dict get $::fingers $unit]
    }
    set x 0.0
    set y 0.0
    foreach point $points {
        set x [expr {$x + [lindex $point 0]}]
        set y [expr {$y + [lindex $point 1]}]
    }
    return [list [expr {$x / [llength $points]}] [expr {$y / [llength $points]}]]
}

foreach {reference copies} $matched_units {
    lassign [centroid $reference] x1 y1
    lassign [centroid $copies] x2 y2
    set offset [expr {hypot($x2 - $x1, $y2 - $y1)}]
    puts [format "centroid of %s lies %.3f um from %s" $copies $offset $reference]
    if {$offset > $centroid_tolerance} {
        error "$copies: centroid $offset um from $reference"
    }
}

# trunks on Metal4 beside the rows, left for the n side and the inputs, right for the p side
set trunks_left {VSS IP IM TL TR SN SNR NREP VBN A ITN VBNC PREP}
set trunks_right {VDD BL BR SP SPR WP VBP B ITP VBPC P_ENABLE P_DISABLE}
set trunk_space 0.5

set core_half 0.0
dict for {name placed} $rows {
    set core_half [expr {max($core_half, [lindex $placed 2])}]
}
set trunk_x [dict create]
foreach side {-1 1} nets [list $trunks_left $trunks_right] {
    set x [expr {$side * ($core_half + $channel_gap)}]
    set last_width 0.0
    foreach net $nets {
        set width [expr {$net in {VDD VSS} ? $rail_trunk_width : $trunk_width}]
        set space [expr {max($trunk_space, [wide_space m4 $width $top_edge], [wide_space m4 $last_width $top_edge])}]
        set x [expr {$x + $side * ($last_width / 2.0 + ($last_width > 0 ? $space : 0.0) + $width / 2.0)}]
        dict set trunk_x $net [list $x $width]
        set last_width $width
    }
}

# Metal3 tracks, each from its farthest via to its trunk
set painted {}
set trunk_ends [dict create]
dict for {key xs} $tracks {
    lassign $key net y
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {[dict exists $trunk_x $net]} {
        set tx [lindex [dict get $trunk_x $net] 0]
        set x1 [expr {min($x1, $tx)}]
        set x2 [expr {max($x2, $tx)}]
        cut via3 $tx $y
        dict lappend trunk_ends $net $y
    } elseif {$x1 == $x2} {
        error "$net at y = $y has a single via and no trunk"
    }
    set half [expr {[line_width $net] / 2.0}]
    set box [list [expr {$x1 - 0.3}] [expr {$y - $half}] [expr {$x2 + 0.3}] [expr {$y + $half}]]
    foreach other $painted {
        lassign $other other_net other_box
        if {$other_net eq $net} {
            continue
        }
        set space [expr {max([wide_space m3 [expr {2 * $half}] 1.1], [wide_space m3 [expr {[lindex $other_box 3] - [lindex $other_box 1]}] 1.1])}]
        if {[lindex $box 0] < [lindex $other_box 2] + $space && [lindex $other_box 0] < [lindex $box 2] + $space
                && [lindex $box 1] < [lindex $other_box 3] + $space && [lindex $other_box 1] < [lindex $box 3] + $space} {
            error "Metal3 of $net at y = $y comes too near $other_net"
        }
    }
    lappend painted [list $net $box]
    paint_box m3 {*}$box
}

dict for {net placed} $trunk_x {
    lassign $placed x width
    if {![dict exists $trunk_ends $net]} {
        error "trunk $net reaches no track"
    }
    set ends [dict get $trunk_ends $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ends] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$ends] + 1.5}]
    paint_box m4 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
    dict set trunk_x $net [list $x $width $y2]
}

foreach item $patches {
    paint_box {*}$item
}
foreach item $cuts {
    lassign $item layer x y
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ports at the top of their trunks
set index 0
foreach net {VDD VSS IP IM TL TR BL BR VBN VBP VBPC VBNC ITN ITP P_ENABLE P_DISABLE} {
    lassign [dict get $trunk_x $net] x width y2
    box values [um [expr {$x - 0.15}]] [um [expr {$y2 - 0.8}]] [um [expr {$x + 0.15}]] [um [expr {$y2 - 0.5}]]
    label $net c metal4
    select area label
    port make [incr index]
    port class inout
    select clear
}

select top cell
writeall force
gds write input_stage.gds
quit -noprompt
