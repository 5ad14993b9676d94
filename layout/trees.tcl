# ladder_tree_a, ladder_tree_b and ladder_tree_f layout: binary trees of transmission-gate muxes
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/trees.tcl
#
# Run from the project root. Writes build/layout/ladder_tree_a.gds, ladder_tree_b.gds and ladder_tree_f.gds.

set out_dir build/layout
file mkdir $out_dir

units internal
snap internal

# Three columns: the first level, every level above it, and the top mux of a tree with an odd input.
# Inputs enter on the left edge in tap order from the bottom, selects on the bottom edge. Each mux
# sits halfway between its two children, so the upper levels interleave in one column in the order of
# an in-order walk, and each inner node is one metal1 jog in the channel right of its column, on a
# track of its level.
set col_pitch 10.2
set slot_pitch 5.4
set channel_x 9.5
set track_pitch 0.8

# column, left to right: VSSA tap, the two NMOS, the two PMOS in the VDDL n-well, VDDL tap
set ptap_x {0.0 1.0}
set n0_x 1.75
set n1_x 2.85
set well_x {3.6 8.8}
set p0_x 4.6
set p1_x 6.5
set ntap_x {7.6 8.6}

# select lines on metal3, S and SB of each level in the column, over the gate straps
set line_x 2.0
set line_pitch 0.68
set strap_x {1.6 7.0}

# mux tracks on metal2 against the slot centre
set a0_y -1.3
set y_y 0.0
set a1_y 1.3

# inverter rows under the first slots, and the rails
set inverter_pitch 3.2
set rail_h 1.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Metal1 and metal2 run 0.04 um past the cut's metal on two opposite sides (via.5a, met2.5).
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect m2 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
    rect m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal1 to metal3, for the select lines
proc via_stack {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m3c [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc tap_strip {type contact x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    set inset 0.2
    rect li [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect m1 [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    set inset 0.38
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# devices from the kit's generator, one cell for each size and gate-contact side
proc device {dev params} {
    box values 0 0 0 0
    eval magic::gencell sky130::$dev generated $params
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    select cell generated
    delete
    select clear
    return $cell
}

cellname rename (UNNAMED) ladder_trees_scratch
set nmos_top [device sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set nmos_bottom [device sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.15 nf 1 guard 0 topc 0 botc 1}]
set pmos_top [device sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 nf 2 guard 0 topc 1 botc 0}]
set pmos_bottom [device sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 nf 2 guard 0 topc 0 botc 1}]
set inverter_nmos [device sky130_fd_pr__nfet_01v8_lvt {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set inverter_pmos [device sky130_fd_pr__pfet_01v8_lvt {w 2 l 0.35 nf 1 guard 0 topc 1 botc 0}]

# Generator geometry against each cell's origin, um: the 4 um devices' diffusion is centred 0.155
# (NMOS) or 0.18 (PMOS) off the origin, away from the gate contact. Source and drain strips on
# metal1 sit at x = -0.22 and 0.22 (NMOS), -0.64, 0 and 0.64 (PMOS, two fingers of 4 um), and
# -0.32 and 0.32 (2 um PMOS). The gate contacts stand 0.16 to 0.44 um beyond the diffusion.
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# one two-input mux around slot centre (x0, y0), A0 passing with S low; the tracks reach the given x
proc draw_mux {name x0 y0 a_from a_to y_to s_x sb_x} {
    global nmos_top nmos_bottom pmos_top pmos_bottom n0_x n1_x p0_x p1_x strap_x a0_y y_y a1_y
    place $nmos_bottom ${name}_n0 [expr {$x0 + $n0_x}] [expr {$y0 - 0.155}]
    place $nmos_top ${name}_n1 [expr {$x0 + $n1_x}] [expr {$y0 + 0.155}]
    place $pmos_top ${name}_p0 [expr {$x0 + $p0_x}] [expr {$y0 + 0.18}]
    place $pmos_bottom ${name}_p1 [expr {$x0 + $p1_x}] [expr {$y0 - 0.18}]

    # gates: S on the top strap (n1, p0), SB on the bottom strap (n0, p1)
    lassign $strap_x left right
    rect m1 [expr {$x0 + $left}] [expr {$y0 + 2.15}] [expr {$x0 + $right}] [expr {$y0 + 2.45}]
    via_stack $s_x [expr {$y0 + 2.3}]
    rect m1 [expr {$x0 + $left}] [expr {$y0 - 2.45}] [expr {$x0 + $right}] [expr {$y0 - 2.15}]
    via_stack $sb_x [expr {$y0 - 2.3}]

    # sources and drains onto the metal2 tracks
    via1 [expr {$x0 + $n0_x - 0.22}] [expr {$y0 + $a0_y}]
    via1 [expr {$x0 + $p0_x - 0.64}] [expr {$y0 + $a0_y}]
    via1 [expr {$x0 + $p0_x + 0.64}] [expr {$y0 + $a0_y}]
    via1 [expr {$x0 + $n1_x - 0.22}] [expr {$y0 + $a1_y}]
    via1 [expr {$x0 + $p1_x - 0.64}] [expr {$y0 + $a1_y}]
    via1 [expr {$x0 + $p1_x + 0.64}] [expr {$y0 + $a1_y}]
    foreach x [list [expr {$n0_x + 0.22}] [expr {$n1_x + 0.22}] $p0_x $p1_x] {
        via1 [expr {$x0 + $x}] [expr {$y0 + $y_y}]
    }
    set a0_left [expr {min($a_from, $x0 + $n0_x - 0.39)}]
    set a0_right [expr {max($a_to, $x0 + $p0_x + 0.77)}]
    set a1_left [expr {min($a_from, $x0 + $n1_x - 0.39)}]
    set a1_right [expr {max($a_to, $x0 + $p1_x + 0.77)}]
    rect m2 $a0_left [expr {$y0 + $a0_y - 0.15}] $a0_right [expr {$y0 + $a0_y + 0.15}]
    rect m2 $a1_left [expr {$y0 + $a1_y - 0.15}] $a1_right [expr {$y0 + $a1_y + 0.15}]
    rect m2 [expr {$x0 + $n0_x + 0.09}] [expr {$y0 + $y_y - 0.15}] $y_to [expr {$y0 + $y_y + 0.15}]
}

# select complement, diffusion tops at y_top
proc draw_inverter {name x0 y_top s_x sb_x} {
    global inverter_nmos inverter_pmos n0_x p0_x ptap_x ntap_x
    place $inverter_nmos ${name}_n [expr {$x0 + $n0_x}] [expr {$y_top - 0.345}]
    place $inverter_pmos ${name}_p [expr {$x0 + $p0_x}] [expr {$y_top - 0.82}]
    rect m1 [expr {$x0 + $n0_x - 0.15}] [expr {$y_top + 0.15}] [expr {max($x0 + $p0_x + 0.16, $s_x + 0.25)}] [expr {$y_top + 0.45}]
    via_stack $s_x [expr {$y_top + 0.3}]

    # output on metal2 to the SB line
    via1 [expr {$x0 + $n0_x + 0.22}] [expr {$y_top - 0.5}]
    via1 [expr {$x0 + $p0_x - 0.32}] [expr {$y_top - 0.5}]
    rect m2 [expr {$x0 + $n0_x + 0.09}] [expr {$y_top - 0.65}] [expr {max($x0 + $p0_x - 0.15, $sb_x + 0.2)}] [expr {$y_top - 0.35}]
    rect m3c [expr {$sb_x - 0.14}] [expr {$y_top - 0.64}] [expr {$sb_x + 0.14}] [expr {$y_top - 0.36}]

    # sources to the tap straps
    rect m1 [expr {$x0 + [lindex $ptap_x 1] - 0.5}] [expr {$y_top - 0.8}] [expr {$x0 + $n0_x - 0.2}] [expr {$y_top - 0.2}]
    rect m1 [expr {$x0 + $p0_x + 0.2}] [expr {$y_top - 1.5}] [expr {$x0 + [lindex $ntap_x 0] + 0.5}] [expr {$y_top - 0.9}]
}

proc label_port {name number layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $number
}

# Tree over any number of inputs: a full tree over the largest power of two, and, for one input more,
# a top mux that picks the last input against the full tree's output, as the schematics do.
proc draw_tree {cell inputs selects output} {
    global out_dir col_pitch slot_pitch channel_x track_pitch ptap_x well_x ntap_x line_x line_pitch
    global a0_y a1_y y_y inverter_pitch rail_h

    set count [llength $inputs]
    set levels [llength $selects]
    set full [expr {1 << ($levels - 1)}]
    if {$count == 2 * $full} {
        set odd 0
        set tree_levels $levels
    } elseif {$count == $full + 1} {
        set odd 1
        set tree_levels [expr {$levels - 1}]
    } else {
        error "$cell: $count inputs do not fit $levels selects"
    }
    if {$tree_levels < 2} { error "$cell: fewer than four inputs" }
    set leaves [expr {1 << $tree_levels}]

    load $cell -silent

    # columns, their levels, and the tracks of the second channel: one a level, one for the top mux
    set tracks [expr {$tree_levels - 2 + $odd}]
    set column_x [list 0 $col_pitch [expr {2 * $col_pitch + ($tracks - 1) * $track_pitch}]]
    set column_levels [list 0 {}]
    for {set level 1} {$level < $tree_levels} {incr level} { lset column_levels 1 [concat [lindex $column_levels 1] $level] }
    if {$odd} { lappend column_levels $tree_levels }
    foreach x $column_x levels_here $column_levels {
        if {$levels_here == ""} continue
        set i 0
        foreach level $levels_here {
            dict set s_line $level [expr {$x + $line_x + 2 * $i * $line_pitch}]
            dict set sb_line $level [expr {$x + $line_x + (2 * $i + 1) * $line_pitch}]
            dict set column_of $level $x
            dict set row_of $level $i
            incr i
        }
    }
    set upper_count [expr {$tree_levels - 1}]
    set y_inverter [expr {$rail_h + 2.8}]
    set y_first [expr {$y_inverter + max(3.2, ($upper_count - 1) * $inverter_pitch + 0.5)}]
    set y_last [expr {$y_first + ($leaves / 2 - 1) * $slot_pitch}]
    set col_top [expr {$y_last + 2.8}]
    set odd_y [expr {$y_last + 3.3}]
    set rail_bottom [expr {$y_last + 3.8}]
    if {$odd} {
        set width [expr {[lindex $column_x 2] + $channel_x + 0.6}]
    } else {
        set width [expr {$col_pitch + $channel_x + ($tracks - 1) * $track_pitch + 0.6}]
    }
    set root_level [expr {$tree_levels - 1}]

    # muxes; slot centres kept for the channel jogs
    set centres {}
    for {set level 0} {$level < $tree_levels} {incr level} {
        set x0 [dict get $column_of $level]
        set span [expr {1 << $level}]
        if {$level == 0} {
            set a_from -1.0
            set a_to 0
        } elseif {$level == 1} {
            set a_from [expr {$channel_x - 0.2}]
            set a_to 0
        } else {
            set a_from $x0
            set a_to [expr {[track_x $col_pitch $channel_x $track_pitch [expr {$level - 1}]] + 0.2}]
        }
        if {$level == 0} {
            set y_to [expr {$channel_x + 0.2}]
        } elseif {$level < $root_level || $odd} {
            set y_to [expr {[track_x $col_pitch $channel_x $track_pitch $level] + 0.2}]
        } else {
            set y_to $width
        }
        set row {}
        for {set j 0} {$j < $leaves / (2 * $span)} {incr j} {
            set y0 [expr {$y_first + ($j * $span + ($span - 1) / 2.0) * $slot_pitch}]
            draw_mux mux${level}_$j $x0 $y0 $a_from $a_to $y_to [dict get $s_line $level] [dict get $sb_line $level]
            lappend row $y0
        }
        lappend centres $row
    }
    if {$odd} {
        set root_y [lindex $centres end 0]
        set x0 [lindex $column_x 2]
        set a_from [expr {[track_x $col_pitch $channel_x $track_pitch $root_level] - 0.2}]
        draw_mux mux_top $x0 $root_y $a_from 0 $width [dict get $s_line $tree_levels] [dict get $sb_line $tree_levels]
        lappend centres [list $root_y]
    }

    # channel jogs on metal1: each child's output to its parent's input
    for {set level 0} {$level < [llength $centres] - 1} {incr level} {
        if {$level == 0} { set x $channel_x } else { set x [track_x $col_pitch $channel_x $track_pitch $level] }
        set row [lindex $centres $level]
        set parents [lindex $centres [expr {$level + 1}]]
        for {set j 0} {$j < [llength $row]} {incr j} {
            set y_child [expr {[lindex $row $j] + $y_y}]
            set y_parent [lindex $parents [expr {$j / 2}]]
            if {$j % 2 == 0} { set y_in [expr {$y_parent + $a0_y}] } else { set y_in [expr {$y_parent + $a1_y}] }
            rect m1 [expr {$x - 0.15}] [expr {min($y_child, $y_in) - 0.2}] [expr {$x + 0.15}] [expr {max($y_child, $y_in) + 0.2}]
            via1 $x $y_child
            via1 $x $y_in
        }
    }

    # odd input: over the columns on metal2, down the top mux's track
    if {$odd} {
        set x [track_x $col_pitch $channel_x $track_pitch $root_level]
        set y_in [expr {$root_y + $a1_y}]
        rect m2 -1.0 [expr {$odd_y - 0.15}] [expr {$x + 0.25}] [expr {$odd_y + 0.15}]
        rect m1 [expr {$x - 0.15}] [expr {$y_in - 0.2}] [expr {$x + 0.15}] [expr {$odd_y + 0.2}]
        via1 $x $odd_y
        via1 $x $y_in
    }

    # wells, ties, inverters and select lines of each column
    foreach x0 $column_x levels_here $column_levels {
        if {$levels_here == ""} continue
        rect nwell [expr {$x0 + [lindex $well_x 0]}] [expr {$y_inverter - 2.45}] [expr {$x0 + [lindex $well_x 1]}] [expr {$col_top + 0.4}]
        tap_strip psd psc [expr {$x0 + [lindex $ptap_x 0]}] 0 [expr {$x0 + [lindex $ptap_x 1]}] $col_top
        tap_strip nsd nsc [expr {$x0 + [lindex $ntap_x 0]}] [expr {$y_inverter - 2.2}] [expr {$x0 + [lindex $ntap_x 1]}] $col_top
        rect m1 [expr {$x0 + [lindex $ntap_x 0] + 0.2}] [expr {$col_top - 0.4}] [expr {$x0 + [lindex $ntap_x 1] - 0.2}] [expr {$rail_bottom + 0.2}]
        foreach level $levels_here {
            set s_x [dict get $s_line $level]
            set sb_x [dict get $sb_line $level]
            set y_top [expr {$y_inverter + [dict get $row_of $level] * $inverter_pitch}]
            draw_inverter inv$level $x0 $y_top $s_x $sb_x
            rect m3 [expr {$s_x - 0.18}] 0 [expr {$s_x + 0.18}] [expr {$col_top - 0.2}]
            rect m3 [expr {$sb_x - 0.18}] [expr {$y_top - 0.7}] [expr {$sb_x + 0.18}] [expr {$col_top - 0.2}]
        }
    }

    # Rails: VSSA tap along the bottom, VDDL strap along the top. No DC current flows in a tree, so they
    # only tie the wells and the substrate and carry no drop that a level depends on.
    tap_strip psd psc 0 0 [expr {$width - 0.6}] $rail_h
    rect m1 0.2 $rail_bottom [expr {$width - 0.8}] [expr {$rail_bottom + 0.8}]

    # ports in the schematic's order
    set number 1
    for {set k 0} {$k < $count} {incr k} {
        if {$odd && $k == $count - 1} {
            set y $odd_y
        } else {
            set y [expr {[lindex $centres 0 [expr {$k / 2}]] + ($k % 2 == 0 ? $a0_y : $a1_y)}]
        }
        label_port [lindex $inputs $k] $number m2 -1.0 [expr {$y - 0.15}] -0.6 [expr {$y + 0.15}]
        incr number
    }
    for {set k 0} {$k < $levels} {incr k} {
        set x [dict get $s_line [expr {$levels - 1 - $k}]]
        label_port [lindex $selects $k] $number m3 [expr {$x - 0.18}] 0 [expr {$x + 0.18}] 0.4
        incr number
    }
    set out_y [expr {[lindex $centres end 0] + $y_y}]
    label_port $output $number m2 [expr {$width - 0.4}] [expr {$out_y - 0.15}] $width [expr {$out_y + 0.15}]
    incr number
    label_port VDDL $number m1 0.2 $rail_bottom 1.0 [expr {$rail_bottom + 0.8}]
    incr number
    label_port VSSA $number m1 0.2 0.2 1.0 [expr {$rail_h - 0.2}]
    select clear

    # layout out
    select top cell
    drc check
    drc catchup
    set drc_count 0
    foreach cell_count [drc listall count] { incr drc_count [lindex $cell_count 1] }
    puts [format "%s: %d inputs, %d levels, %.2f x %.2f um, %d Magic DRC errors" $cell $count $levels \
        [expr {$width + 1.0}] [expr {$rail_bottom + 0.8}] $drc_count]
    gds write $out_dir/$cell.gds
}

# jog track of a level in the second channel
proc track_x {col_pitch channel_x track_pitch level} {
    return [expr {$col_pitch + $channel_x + ($level - 1) * $track_pitch}]
}

proc names {prefix from to step} {
    set out {}
    for {set k $from} {$step > 0 ? $k <= $to : $k >= $to} {incr k $step} { lappend out $prefix$k }
    return $out
}

draw_tree ladder_tree_a [names T 0 32 2] [names SA 4 0 -1] OUTA
draw_tree ladder_tree_b [names T 1 31 2] [names SB 3 0 -1] OUTB
draw_tree ladder_tree_f [names F 0 32 1] [names SF 5 0 -1] OUTF
quit -noprompt
