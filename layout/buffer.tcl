# ladder_buffer layout: folded-cascode buffer with its Miller capacitor, bias and power-down switches
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/buffer.tcl
#
# Run from the project root. Writes build/layout/ladder_buffer.gds and build/layout/buffer_placement.txt.

set out_dir build/layout
file mkdir $out_dir

units internal
snap internal
cellname rename (UNNAMED) ladder_buffer
edit

# grid and pitches, um
set grid 0.005
set track_pitch 0.6
set device_gap 2.0
set ring_w 1.0
set ring_margin 2.0

# sheet and cut resistances for the return estimate, ohm, typical, from the kit's Magic extraction rules
set sheet_m2 0.125
set cut_via1 4.5
set cut_mcon 9.3
set cut_licon 185.0

proc snap_um {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap_um [expr {min($x1, $x2)}]]
    set xb [snap_um [expr {max($x1, $x2)}]]
    set ya [snap_um [expr {min($y1, $y2)}]]
    set yb [snap_um [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# contacts with their metal, centred on a point
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3c [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# generator cells, one for each size
array set generated {}
proc device_cell {model w l nf} {
    global generated
    set key "$model $w $l $nf"
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model generated w $w l $l nf $nf guard 0 topc 1 botc 0
        set generated($key) [lindex [lindex [lindex [what -list] 2] 0] 1]
        select cell generated
        delete
        select clear
    }
    return $generated($key)
}

# Devices
# Each row lists {instance model w l nf gate columns}, left to right. The columns are the nets of
# the nf+1 source/drain strips from the left; a two-net list alternates. Every gate is contacted on
# top only, so the strips run down in metal1 into the row's own channel and the gates up into the
# channel above.
set pfet pfet_g5v0d10v5
set nfet nfet_g5v0d10v5

proc expand_columns {columns nf} {
    if {[llength $columns] == $nf + 1} { return $columns }
    set out {}
    for {set k 0} {$k <= $nf} {incr k} { lappend out [lindex $columns [expr {$k % 2}]] }
    return $out
}

# Folding sinks, bias_n diode and quarter sink, one L=20 finger each. The order mirrors xmn1 onto
# xmn2 and xmn1s onto xmn2s about the row centre (common centroid along x), and each unit turns its
# drain toward the centre so that the two halves also mirror in current direction.
set sink_row [list \
    [list dsink0 $nfet 60 20 1 VSSA {VSSA VSSA}] \
    [list xmnb $nfet 90 20 1 bias_n {nb bias_n}] \
    [list xmn1s.0 $nfet 60 20 1 bias_n {VSSA n1}] \
    [list xmn1.0 $nfet 60 20 1 bias_n {n1 fold_left}] \
    [list xmn2s.0 $nfet 60 20 1 bias_n {VSSA n2}] \
    [list xmn2.0 $nfet 60 20 1 bias_n {n2 fold_right}] \
    [list xmnpc $nfet 30 20 1 bias_n {npc bias_pcasc}] \
    [list xmnpcs $nfet 30 20 1 bias_n {npc VSSA}] \
    [list xmn2.1 $nfet 60 20 1 bias_n {fold_right n2}] \
    [list xmn2s.1 $nfet 60 20 1 bias_n {n2 VSSA}] \
    [list xmn1.1 $nfet 60 20 1 bias_n {fold_left n1}] \
    [list xmn1s.1 $nfet 60 20 1 bias_n {n1 VSSA}] \
    [list xmnbs $nfet 90 20 1 bias_n {nb VSSA}] \
    [list dsink1 $nfet 60 20 1 VSSA {VSSA VSSA}]]

# cascodes, output stage and NMOS switches
set nmos_row [list \
    [list xpdn $nfet 1 0.5 1 PD {VSSA bias_n}] \
    [list xmnbc $nfet 3 8 1 bias_ncasc {VSSA bias_ncasc}] \
    [list xmnc1 $nfet 20 1 1 bias_ncasc {fold_left mirror}] \
    [list xmnc2 $nfet 20 1 1 bias_ncasc {stage1 fold_right}] \
    [list xmo $nfet 50 0.5 12 stage1 {VSSA OUT}] \
    [list xpdo $nfet 4 0.5 1 PD {OUT VSSA}]]

# Input pair, five fingers a unit, ABBA with a dummy at each end. All four units share one row, so
# a gradient along y moves both sides alike.
set pair_row [list \
    [list dpair0 $pfet 100 4 1 tail {tail tail}] \
    [list xm1.0 $pfet 100 4 5 INN {tail fold_left}] \
    [list xm2.0 $pfet 100 4 5 INP {tail fold_right}] \
    [list xm2.1 $pfet 100 4 5 INP {fold_right tail}] \
    [list xm1.1 $pfet 100 4 5 INN {fold_left tail}] \
    [list dpair1 $pfet 100 4 1 tail {tail tail}]]

# Mirror load as a cross-coupled quad in two rows with a dummy at each row end, its cascodes on the
# side of the NMOS cascodes
set mirror_top_row [list \
    [list xmpc3 $pfet 20 1 1 bias_pcasc {load_left mirror}] \
    [list xmpc4 $pfet 20 1 1 bias_pcasc {stage1 load_right}] \
    [list dload0 $pfet 10 20 1 VDDA {VDDA VDDA}] \
    [list xmp3.0 $pfet 10 20 1 mirror {VDDA load_left}] \
    [list xmp4.0 $pfet 10 20 1 mirror {load_right VDDA}] \
    [list dload1 $pfet 10 20 1 VDDA {VDDA VDDA}]]
set mirror_bottom_row [list \
    [list dload2 $pfet 10 20 1 VDDA {VDDA VDDA}] \
    [list xmp4.1 $pfet 10 20 1 mirror {VDDA load_right}] \
    [list xmp3.1 $pfet 10 20 1 mirror {load_left VDDA}] \
    [list dload3 $pfet 10 20 1 VDDA {VDDA VDDA}]]

# bias mirror from IBIAS and the PMOS switches
set bias_row [list \
    [list xpdfl $pfet 1 0.5 1 PDB {fold_left VDDA}] \
    [list xpdfr $pfet 1 0.5 1 PDB {VDDA fold_right}] \
    [list xpds $pfet 1 0.5 1 PDB {stage1 VDDA}] \
    [list xmpbc $pfet 2 10 1 bias_pcasc {VDDA bias_pcasc}] \
    [list xmpnc $pfet 5 2 1 IBIAS {bias_ncasc VDDA}] \
    [list xmpn $pfet 18 2 1 IBIAS {VDDA bias_n}] \
    [list xmpb $pfet 10 2 1 IBIAS {IBIAS VDDA}] \
    [list xmpt $pfet 20 2 1 IBIAS {VDDA tail}] \
    [list xmpl $pfet 25 2 2 IBIAS {VDDA OUT}] \
    [list xpdm $pfet 2 0.5 1 PDB {IBIAS VDDA}]]

# horizontal packing, device centres from a left edge
proc device_width {device} {
    lassign $device name model w l nf
    return [expr {$nf * ($l + 0.29) + 0.29}]
}
proc pack {devices x0 gap} {
    set centres {}
    set x $x0
    foreach device $devices {
        set width [device_width $device]
        lappend centres [snap_um [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width + $gap}]
    }
    return $centres
}

set rows [dict create]
proc add_row {name devices centres} {
    global rows
    dict set rows $name [dict create devices $devices centres $centres]
}
add_row sink $sink_row [pack $sink_row 0 $device_gap]
add_row nmos $nmos_row {60.0 75.0 112.0 120.0 150.0 95.0}
add_row pair $pair_row [pack $pair_row 2.0 $device_gap]
add_row mirror_top $mirror_top_row [pack $mirror_top_row 130.0 $device_gap]
add_row mirror_bottom $mirror_bottom_row [lrange [dict get $rows mirror_top centres] 2 end]
add_row bias $bias_row [pack $bias_row 130.0 2.0]

# Terminals, channel by channel
# A channel is ROW.sd below the row or ROW.gate above it. Each terminal is {net x}.
set terminals [dict create]
proc add_terminal {channel net x} {
    global terminals
    dict lappend terminals $channel [list $net $x]
}
dict for {row spec} $rows {
    foreach device [dict get $spec devices] centre [dict get $spec centres] {
        lassign $device name model w l nf gate columns
        set pitch [expr {$l + 0.29}]
        set columns [expand_columns $columns $nf]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $columns $k]
            # the output stage returns through its own plate
            if {$name == "xmo" && $net == "VSSA"} continue
            add_terminal $row.sd $net [expr {$centre + ($k - $nf / 2.0) * $pitch}]
        }
        add_terminal $row.gate $gate [expr {$centre + (0.5 - $nf / 2.0) * $pitch}]
    }
}

# Group outlines in x: diffusion extent, ring inner edge beyond it
proc row_x_extent {row} {
    global rows
    set lo 1e9
    set hi -1e9
    set spec [dict get $rows $row]
    foreach device [dict get $spec devices] centre [dict get $spec centres] {
        set half [expr {[device_width $device] / 2.0}]
        set lo [expr {min($lo, $centre - $half)}]
        set hi [expr {max($hi, $centre + $half)}]
    }
    return [list $lo $hi]
}
proc group_x {rowlist} {
    global ring_margin ring_w
    set lo 1e9
    set hi -1e9
    foreach row $rowlist {
        lassign [row_x_extent $row] a b
        set lo [expr {min($lo, $a)}]
        set hi [expr {max($hi, $b)}]
    }
    return [list [expr {$lo - $ring_margin - $ring_w}] [expr {$hi + $ring_margin + $ring_w}]]
}
set nmos_ring_x [group_x {sink nmos}]
set pair_ring_x [group_x {pair}]
set vdda_ring_x [group_x {mirror_top mirror_bottom bias}]

# ring ties: a via onto the ring's left side in one channel
set ring_ties [list \
    [list sink.sd VSSA [expr {[lindex $nmos_ring_x 0] + $ring_w / 2.0}]] \
    [list pair.sd tail [expr {[lindex $pair_ring_x 0] + $ring_w / 2.0}]] \
    [list bias.sd VDDA [expr {[lindex $vdda_ring_x 0] + $ring_w / 2.0}]]]
foreach tie $ring_ties { add_terminal {*}$tie }

# Vertical buses in metal3, one for each net that leaves its channel. The fold and stage nets run
# in the gap between the pair's well and the load's well, next to their own devices. A quiet bias
# or supply bus separates each pair of signal buses that swing against each other.
set bus_x [dict create \
    fold_left 113.0 bias_n 114.0 fold_right 115.0 bias_pcasc 116.0 tail 117.0 \
    mirror 118.0 bias_ncasc 119.0 stage1 120.0 IBIAS 162.0 \
    load_left 123.0 VDDA 124.0 load_right 125.0 OUT [expr {[lindex $vdda_ring_x 1] + 3.0}]]

# The VSSA pin sits outside the NMOS ring's right side, where the output stage's plate ends.
set pin_x [expr {[lindex $nmos_ring_x 1] + 3.0}]
dict set bus_x VSSA [expr {$pin_x + 0.75}]

# tracks: intervals that do not overlap share a track
set track_of [dict create]
set track_count [dict create]
set track_span [dict create]
dict for {channel list} $terminals {
    set spans [dict create]
    foreach term $list {
        lassign $term net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set intervals {}
    dict for {net span} $spans {
        lassign $span lo hi
        if {[dict exists $bus_x $net]} {
            set bx [dict get $bus_x $net]
            set lo [expr {min($lo, $bx)}]
            set hi [expr {max($hi, $bx)}]
        }
        lappend intervals [list [expr {$lo - 0.35}] [expr {$hi + 0.35}] $net]
    }
    set ends {}
    foreach item [lsort -real -index 0 $intervals] {
        lassign $item lo hi net
        set track -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.3 < $lo} { set track $t; break }
        }
        if {$track < 0} { set track [llength $ends]; lappend ends $hi } else { lset ends $track $hi }
        dict set track_of $channel,$net $track
        dict set track_span $channel,$net [list $lo $hi]
    }
    dict set track_count $channel [llength $ends]
}

# Row heights
proc row_max_w {row} {
    global rows
    set top 0
    foreach device [dict get [dict get $rows $row] devices] { set top [expr {max($top, [lindex $device 2])}] }
    return $top
}
proc channel_depth {channel} {
    global track_count track_pitch
    if {![dict exists $track_count $channel]} { return 0 }
    return [expr {1.0 + [dict get $track_count $channel] * $track_pitch}]
}
proc sd_track_y {row track} {
    global row_y track_pitch
    return [expr {[dict get $row_y $row] - 1.0 - $track * $track_pitch}]
}
proc gate_track_y {row track} {
    global row_y track_pitch
    return [expr {[dict get $row_y $row] + [row_max_w $row] + 1.4 + $track * $track_pitch}]
}
proc row_bottom {row} {
    global row_y
    return [expr {[dict get $row_y $row] - [channel_depth $row.sd]}]
}
proc row_top {row} {
    global row_y
    return [expr {[dict get $row_y $row] + [row_max_w $row] + 0.8 + [channel_depth $row.gate]}]
}

# Rows from the bottom: sinks, the NMOS row, then the two wells side by side
set row_y [dict create]
# The gap between the NMOS ring and the wells carries the Miller line and the resistor.
set well_gap 12.0
dict set row_y sink [snap_um [expr {$ring_margin + $ring_w + [channel_depth sink.sd]}]]
dict set row_y nmos [snap_um [expr {[row_top sink] + 1.0 + [channel_depth nmos.sd]}]]
set nmos_top [expr {[row_top nmos] + $ring_margin + $ring_w}]
dict set row_y pair [snap_um [expr {$nmos_top + $well_gap + $ring_margin + $ring_w + [channel_depth pair.sd]}]]
dict set row_y bias [snap_um [expr {$nmos_top + $well_gap + $ring_margin + $ring_w + [channel_depth bias.sd]}]]
dict set row_y mirror_bottom [snap_um [expr {[row_top bias] + 1.0 + [channel_depth mirror_bottom.sd]}]]
# a tap rail in local interconnect between the two mirror rows
set rail_y [expr {[row_top mirror_bottom] + 1.0}]
dict set row_y mirror_top [snap_um [expr {$rail_y + 1.0 + [channel_depth mirror_top.sd]}]]

# place the devices
set placement {}
dict for {row spec} $rows {
    set y0 [dict get $row_y $row]
    foreach device [dict get $spec devices] centre [dict get $spec centres] {
        lassign $device name model w l nf gate columns
        set cell [device_cell $model $w $l $nf]
        # The generator centres its cell on the poly, which reaches further on the contacted top.
        if {$model == $nfet} { set shift 0.155 } else { set shift 0.1775 }
        set cy [snap_um [expr {$y0 + $w / 2.0 + $shift}]]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${centre}um ${cy}um
        identify [string map {. _} $name]
        select clear
        lappend placement [list $name $row $centre $cy $w $l $nf]
    }
}

# strips down to their tracks, gate bars and stubs up to theirs
set pads {}
dict for {row spec} $rows {
    set y0 [dict get $row_y $row]
    foreach device [dict get $spec devices] centre [dict get $spec centres] {
        lassign $device name model w l nf gate columns
        set pitch [expr {$l + 0.29}]
        set columns [expand_columns $columns $nf]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $columns $k]
            set x [expr {$centre + ($k - $nf / 2.0) * $pitch}]
            if {$name == "xmo" && $net == "VSSA"} {
                rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y0 + $w}]
                rect m2c [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y0 + $w - 0.1}]
                continue
            }
            set ty [sd_track_y $row [dict get $track_of $row.sd,$net]]
            rect m1 [expr {$x - 0.115}] [expr {$ty}] [expr {$x + 0.115}] [expr {$y0 + 0.1}]
            via1 $x $ty
        }
        set first [expr {$centre - $nf / 2.0 * $pitch + 0.165}]
        set last [expr {$centre + $nf / 2.0 * $pitch - 0.165}]
        rect m1 $first [expr {$y0 + $w + 0.21}] $last [expr {$y0 + $w + 0.38}]
        set gx [expr {$centre + (0.5 - $nf / 2.0) * $pitch}]
        set ty [gate_track_y $row [dict get $track_of $row.gate,$gate]]
        rect m1 [expr {$gx - 0.15}] [expr {$y0 + $w + 0.21}] [expr {$gx + 0.15}] $ty
        via1 $gx $ty
    }
}

foreach tie $ring_ties {
    lassign $tie channel net x
    lassign [split $channel .] row
    via1 $x [sd_track_y $row [dict get $track_of $channel,$net]]
}

# m2 tracks
proc track_y {channel net} {
    global track_of
    lassign [split $channel .] row side
    set t [dict get $track_of $channel,$net]
    if {$side == "sd"} { return [sd_track_y $row $t] }
    return [gate_track_y $row $t]
}
set bus_span [dict create]
proc bus_reach {net y} {
    global bus_span
    if {[dict exists $bus_span $net]} {
        lassign [dict get $bus_span $net] lo hi
        dict set bus_span $net [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        dict set bus_span $net [list $y $y]
    }
}
dict for {key span} $track_span {
    lassign [split $key ,] channel net
    lassign $span lo hi
    set y [track_y $channel $net]
    rect m2 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
    if {[dict exists $bus_x $net]} {
        via2 [dict get $bus_x $net] $y
        bus_reach $net $y
    }
}

# Guard rings and wells
proc ring {x1 y1 x2 y2 diff contact} {
    global ring_w
    foreach side [list \
        [list $x1 $y1 [expr {$x1 + $ring_w}] $y2] [list [expr {$x2 - $ring_w}] $y1 $x2 $y2] \
        [list $x1 $y1 $x2 [expr {$y1 + $ring_w}]] [list $x1 [expr {$y2 - $ring_w}] $x2 $y2]] {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect li [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        rect m1 [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        rect $contact [expr {$a + 0.38}] [expr {$b + 0.38}] [expr {$c - 0.38}] [expr {$d - 0.38}]
        rect mcon [expr {$a + 0.38}] [expr {$b + 0.38}] [expr {$c - 0.38}] [expr {$d - 0.38}]
    }
}

# Well and substrate taps beside every device, within the latch-up distance of its diffusion. Each
# tap column joins the group's ring in local interconnect, away from the metal1 strips.
set taps {}
proc tap_column {x ylo yhi ring_y diff contact} {
    rect $diff [expr {$x - 0.265}] $ylo [expr {$x + 0.265}] $yhi
    rect $contact [expr {$x - 0.085}] [expr {$ylo + 0.2}] [expr {$x + 0.085}] [expr {$yhi - 0.2}]
    rect li [expr {$x - 0.165}] [expr {min($ylo, $ring_y)}] [expr {$x + 0.165}] [expr {max($yhi, $ring_y)}]
}
proc row_taps {row ring_y diff contact} {
    global rows row_y
    set y0 [dict get $row_y $row]
    set spec [dict get $rows $row]
    foreach device [dict get $spec devices] centre [dict get $spec centres] {
        set half [expr {[device_width $device] / 2.0}]
        set w [lindex $device 2]
        foreach x [list [expr {$centre - $half - 1.0}] [expr {$centre + $half + 1.0}]] {
            tap_column $x $y0 [expr {$y0 + $w}] $ring_y $diff $contact
        }
    }
}

set nmos_ring [list [lindex $nmos_ring_x 0] 0.0 [lindex $nmos_ring_x 1] $nmos_top]
ring {*}$nmos_ring mvpsd mvpsc
row_taps sink 0.5 mvpsd mvpsc
row_taps nmos [expr {$nmos_top - 0.5}] mvpsd mvpsc

set well_bottom [expr {$nmos_top + $well_gap}]
set pair_top [expr {[row_top pair] + $ring_margin + $ring_w}]
set pair_ring [list [lindex $pair_ring_x 0] $well_bottom [lindex $pair_ring_x 1] $pair_top]
rect nwell [expr {[lindex $pair_ring 0] - 0.5}] [expr {$well_bottom - 0.5}] \
    [expr {[lindex $pair_ring 2] + 0.5}] [expr {$pair_top + 0.5}]
ring {*}$pair_ring mvnsd mvnsc
row_taps pair [expr {$well_bottom + 0.5}] mvnsd mvnsc

set vdda_top [expr {[row_top mirror_top] + $ring_margin + $ring_w}]
set vdda_ring [list [lindex $vdda_ring_x 0] $well_bottom [lindex $vdda_ring_x 1] $vdda_top]
rect nwell [expr {[lindex $vdda_ring 0] - 0.5}] [expr {$well_bottom - 0.5}] \
    [expr {[lindex $vdda_ring 2] + 0.5}] [expr {$vdda_top + 0.5}]
ring {*}$vdda_ring mvnsd mvnsc
row_taps bias [expr {$well_bottom + 0.5}] mvnsd mvnsc
row_taps mirror_bottom $rail_y mvnsd mvnsc
row_taps mirror_top [expr {$vdda_top - 0.5}] mvnsd mvnsc
rect li [lindex $vdda_ring 0] [expr {$rail_y - 0.165}] [lindex $vdda_ring 2] [expr {$rail_y + 0.165}]

# Output stage return
# xmo carries up to 216 uA, and its source sets code 0, so its source strips join an m2 plate that
# runs on its own to the VSSA pin outside the ring. The rest of VSSA meets it only at the pin.
set xmo [lsearch -inline -index 0 $placement xmo]
lassign $xmo name row xmo_x xmo_y xmo_w xmo_l xmo_nf
set xmo_y0 [dict get $row_y nmos]
set xmo_pitch [expr {$xmo_l + 0.29}]
set xmo_first [expr {$xmo_x - $xmo_nf / 2.0 * $xmo_pitch}]
set plate_lo [expr {$xmo_y0 + 0.1}]
set plate_hi [expr {$xmo_y0 + $xmo_w - 0.1}]
rect m2 [expr {$xmo_first - 0.2}] $plate_lo [expr {$pin_x + 1.5}] $plate_hi
bus_reach VSSA [expr {$plate_lo + 1.0}]
bus_reach VSSA [expr {$plate_hi - 1.0}]
for {set y [expr {$plate_lo + 1.0}]} {$y < $plate_hi - 1.0} {set y [expr {$y + 1.0}]} {
    via2 [expr {$pin_x + 0.75}] $y
}

# resistance of the return: plate from the device centre to the pin, strips, contacts
set strips [expr {$xmo_nf / 2 + 1}]
set plate_r [expr {$sheet_m2 * ($pin_x - $xmo_x) / ($plate_hi - $plate_lo)}]
set via1_cuts [expr {$strips * int(($xmo_w - 0.2 - 0.11) / 0.32)}]
set mcon_cuts [expr {$strips * int(($xmo_w - 0.1) / 0.36)}]
set licon_cuts [expr {$strips * int(($xmo_w - 0.1) / 0.36)}]
set return_r [expr {$plate_r + $cut_via1 / $via1_cuts + $cut_mcon / $mcon_cuts + $cut_licon / $licon_cuts}]
puts [format "buffer: output return to VSSA %.3f ohm (plate %.3f, via1 %d cuts, mcon %d, licon %d), %.3f mV at 216 uA" \
    $return_r $plate_r $via1_cuts $mcon_cuts $licon_cuts [expr {$return_r * 216e-3}]]

# Miller capacitor and its resistor
# Nine 27.83 um units (the generator's limit is 30 um) make the 83.5 um square, beside the load's
# well. The top plates (miller) join in metal4 under the array, on the line from the resistor; the
# bottom plates (OUT) join above it.
set mim_units 3
set mim_unit 27.83
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 generated w $mim_unit l $mim_unit nx $mim_units ny $mim_units
set mim_cell [lindex [lindex [lindex [what -list] 2] 0] 1]
select cell generated
delete
select clear
set mim_half_y 44.145
set miller_y [snap_um [expr {$nmos_top + 3.0}]]
set mim_x [snap_um [expr {[lindex $vdda_ring 2] + 6.0 + 45.74}]]
set mim_y [snap_um [expr {$miller_y + 1.0 + $mim_half_y}]]
box values 0 0 0 0
getcell $mim_cell child 0 0 parent ${mim_x}um ${mim_y}um
identify xcc
select clear

set top_stubs {-31.88 -0.99 29.90}
set bottom_stubs {-16.565 14.325 45.215}
set out_y [expr {$mim_y + $mim_half_y + 1.0}]
foreach stub $top_stubs {
    rect m4 [expr {$mim_x + $stub}] [expr {$miller_y - 0.5}] [expr {$mim_x + $stub + 0.52}] [expr {$mim_y - $mim_half_y + 0.1}]
}
foreach stub $bottom_stubs {
    rect m4 [expr {$mim_x + $stub}] [expr {$mim_y + $mim_half_y - 0.1}] [expr {$mim_x + $stub + 0.52}] [expr {$out_y + 0.5}]
}
set miller_left [expr {$mim_x + [lindex $top_stubs 0]}]
rect m4 $miller_left [expr {$miller_y - 0.5}] [expr {$mim_x + [lindex $top_stubs 2] + 0.52}] [expr {$miller_y + 0.5}]
set out_bus [dict get $bus_x OUT]
rect m4 [expr {min($out_bus - 0.3, $mim_x + [lindex $bottom_stubs 0])}] [expr {$out_y - 0.5}] \
    [expr {max($out_bus + 0.3, $mim_x + [lindex $bottom_stubs 2] + 0.52)}] [expr {$out_y + 0.5}]
via3 $out_bus $out_y
bus_reach OUT $out_y

# xrc beside the fold_right bus in the gap above the NMOS ring: upper end fold_right, lower end on
# the miller line
set rc_x [snap_um [expr {[dict get $bus_x fold_right] + 4.0}]]
set rc_y [snap_um [expr {$miller_y + 2.5}]]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 generated l 3 guard 0
set rc_cell [lindex [lindex [lindex [what -list] 2] 0] 1]
select cell generated
delete
select clear
box values 0 0 0 0
getcell $rc_cell child 0 0 parent ${rc_x}um ${rc_y}um
identify xrc
select clear
via1 $rc_x $miller_y
set miller_stack [expr {$miller_left + 0.26}]
rect m2 [expr {$rc_x - 0.2}] [expr {$miller_y - 0.15}] [expr {$miller_stack + 0.2}] [expr {$miller_y + 0.15}]
via2 $miller_stack $miller_y
via3 $miller_stack $miller_y
set fold_right_y [expr {$rc_y + 2.5}]
via1 $rc_x $fold_right_y
set fold_right_bus [dict get $bus_x fold_right]
rect m2 [expr {$fold_right_bus - 0.2}] [expr {$fold_right_y - 0.15}] [expr {$rc_x + 0.2}] [expr {$fold_right_y + 0.15}]
via2 $fold_right_bus $fold_right_y
bus_reach fold_right $fold_right_y

# buses, and a check that no two overlap
set bus_list {}
dict for {net span} $bus_span {
    lassign $span lo hi
    set x [dict get $bus_x $net]
    foreach other $bus_list {
        lassign $other other_net ox olo ohi
        if {abs($ox - $x) < 0.8 && $lo < $ohi + 0.5 && $olo < $hi + 0.5} {
            error "buses $net and $other_net overlap"
        }
    }
    lappend bus_list [list $net $x $lo $hi]
    rect m3 [expr {$x - 0.2}] [expr {$lo - 0.5}] [expr {$x + 0.2}] [expr {$hi + 0.5}]
}
dict for {net x} $bus_x {
    if {![dict exists $bus_span $net]} { error "bus $net reaches no track" }
}

# Ports, numbered in the schematic's order, on the bus where a net has one, else on its track
set port_order {INP INN OUT IBIAS VDDA VSSA PD PDB}
foreach net $port_order {
    set number [expr {[lsearch $port_order $net] + 1}]
    if {$net == "VSSA"} {
        box values [snap_um $pin_x]um [snap_um [expr {$plate_lo + 1.5}]]um \
            [snap_um [expr {$pin_x + 1.5}]]um [snap_um [expr {$plate_hi - 1.5}]]um
        label $net FreeSans 0.3um 90 0 0 c m2
    } elseif {[dict exists $bus_span $net]} {
        set x [dict get $bus_x $net]
        set hi [lindex [dict get $bus_span $net] 1]
        box values [snap_um [expr {$x - 0.2}]]um [snap_um [expr {$hi + 0.1}]]um [snap_um [expr {$x + 0.2}]]um [snap_um [expr {$hi + 0.5}]]um
        label $net FreeSans 0.3um 90 0 0 c m3
    } else {
        set found ""
        dict for {key span} $track_span {
            lassign [split $key ,] channel track_net
            if {$track_net == $net} { set found $key; break }
        }
        if {$found == ""} { error "port $net has no track" }
        lassign [split $found ,] channel
        set y [track_y $channel $net]
        set lo [lindex [dict get $track_span $found] 0]
        box values [snap_um $lo]um [snap_um [expr {$y - 0.15}]]um [snap_um [expr {$lo + 0.4}]]um [snap_um [expr {$y + 0.15}]]um
        label $net FreeSans 0.3um 0 0 0 c m2
    }
    port make $number
}
select clear

# Pair placement record: every finger of xm1, xm2 and the dummies beside them
set place_file [open $out_dir/buffer_placement.txt w]
puts $place_file "# ladder_buffer input pair: finger, device, x and y of its gate centre in um"
foreach item $placement {
    lassign $item name row cx cy w l nf
    if {$row != "pair"} continue
    set device [expr {[string match d* $name] ? "dummy" : [lindex [split $name .] 0]}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$cx + ($k + 0.5 - $nf / 2.0) * ($l + 0.29)}]
        puts $place_file [format "%s.%d %s %.3f %.3f" $name $k $device $x [expr {[dict get $row_y pair] + $w / 2.0}]]
    }
}
close $place_file

# layout out
select top cell
set bbox [box values]
puts [format "buffer: %.1f x %.1f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]]
drc check
drc catchup
set drc_count 0
foreach cell_count [drc listall count] { incr drc_count [lindex $cell_count 1] }
puts "buffer: $drc_count Magic DRC errors"
if {$drc_count > 0} {
    foreach {rule boxes} [drc listall why] {
        puts "buffer: [llength $boxes] x $rule, first at [lmap v [lindex $boxes 0] {expr {$v * 0.005}}] um"
    }
}
gds write $out_dir/ladder_buffer.gds
quit -noprompt
