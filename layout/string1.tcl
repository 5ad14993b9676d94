# ladder_string1 layout: first string as a diagonal-shuffle array of res_high_po_2p85 units in a dummy ring
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/string1.tcl
#
# Run from the project root. Writes build/layout/ladder_string1.gds and build/layout/string1_placement.txt.

set out_dir build/layout
file mkdir $out_dir

# unit and array pitch, um
set unit_w 2.85
set unit_l 40
set pitch_x 3.33
set track_pitch 0.6
set bus_pitch 0.8
set array_rows 5
set array_cols 8
set foot_row 2

# String order, unit k as {row column} in the active array (row 2 is the foot). Each unit sits on
# another row and another column than the one before it, and 27 of the 31 steps run along a diagonal,
# some wrapping round the array's side. A path on diagonals alone keeps its checkerboard colour and
# cannot reach all 32 places. The order holds the running sum of the positions below every tap within
# one row and two columns of the array centre, so a linear gradient along either axis leaves a small
# residual at every tap.
set string_order {
    {1 3} {4 6} {0 2} {3 3} {1 5} {4 0} {0 4} {3 7}
    {1 1} {3 4} {1 2} {4 7} {0 3} {3 0} {1 6} {4 5}
    {0 1} {3 6} {1 0} {4 3} {0 7} {3 2} {1 4} {4 1}
    {0 5} {4 2} {0 6} {3 1} {1 7} {4 4} {0 0} {3 5}
}

# The foot fills the middle row, so its centroid sits on the array centre and one strap grounds it.

units internal
snap internal
cellname rename (UNNAMED) ladder_string1
edit

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tap_name {k} {
    if {$k == 32} { return VREF }
    return T$k
}

# unit cell from the kit's generator
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 generated w $unit_w l $unit_l guard 0
set unit_cell [lindex [lindex [lindex [what -list] 2] 0] 1]
select cell generated
delete
select clear

# Generator geometry: body 2.85 x 44.16 um with its origin at the lower left, a metal1 pad at each end.
set unit_h 44.16
set pad_lo 0.30
set pad_hi 1.80
set pad_top_lo [expr {$unit_h - $pad_hi}]
set pad_top_hi [expr {$unit_h - $pad_lo}]
set up_stub {0.35 0.75}
set down_stub {2.10 2.50}

# check the order
if {[llength $string_order] != 32} { error "string order holds [llength $string_order] units" }
set taken {}
foreach place $string_order {
    lassign $place row col
    if {$row == $foot_row || $row < 0 || $row >= $array_rows || $col < 0 || $col >= $array_cols} {
        error "string unit placed off the string rows: $place"
    }
    if {[lsearch -exact $taken $place] >= 0} { error "two units at $place" }
    lappend taken $place
}

# terminals: channel ch lies between physical rows ch and ch+1 (array rows ch-1 and ch)
set terminals {}
for {set k 0} {$k < 32} {incr k} {
    lassign [lindex $string_order $k] row col
    lappend terminals [list $row down [expr {$col + 1}] [tap_name $k]]
    lappend terminals [list [expr {$row + 1}] up [expr {$col + 1}] [tap_name [expr {$k + 1}]]]
}
lappend terminals [list [expr {$foot_row + 1}] up 1 T0]

# bus side and line of each net: even taps on the left, odd taps on the right
proc bus_of {net} {
    if {$net == "VREF"} { set k 32 } else { set k [string range $net 1 end] }
    if {$k % 2 == 0} { return [list left [expr {$k / 2}]] }
    return [list right [expr {($k - 1) / 2}]]
}

set col_count [expr {$array_cols + 2}]
set row_count [expr {$array_rows + 2}]
set array_right [expr {($col_count - 1) * $pitch_x + $unit_w}]
set ring_gap 1.0
set ring_w 1.0
set left_ring_out [expr {-$ring_gap - $ring_w}]
set right_ring_out [expr {$array_right + $ring_gap + $ring_w}]
proc bus_x {side line} {
    global left_ring_out right_ring_out bus_pitch
    if {$side == "left"} { return [expr {$left_ring_out - 1.0 - $line * $bus_pitch}] }
    return [expr {$right_ring_out + 1.0 + $line * $bus_pitch}]
}

# track assignment, channel by channel
# Intervals that do not overlap share a track. Every terminal gets its own interval, so the two ends
# of one tap that meet in a channel still reach the bus on their own tracks.
set track_count 0
set routes {}
for {set ch 0} {$ch < $array_rows + 1} {incr ch} {
    set intervals {}
    foreach term $terminals {
        lassign $term tch side col net
        if {$tch != $ch} continue
        set x0 [expr {$col * $pitch_x}]
        if {$side == "up"} { set sx [expr {$x0 + ([lindex $up_stub 0] + [lindex $up_stub 1]) / 2.0}] } \
        else { set sx [expr {$x0 + ([lindex $down_stub 0] + [lindex $down_stub 1]) / 2.0}] }
        lassign [bus_of $net] bside line
        set bx [bus_x $bside $line]
        if {$bx < $sx} { set lo [expr {$bx - 0.3}]; set hi [expr {$sx + 0.3}] } \
        else { set lo [expr {$sx - 0.3}]; set hi [expr {$bx + 0.3}] }
        lappend intervals [list $lo $hi $term $sx $bx]
    }
    set track_end {}
    foreach item [lsort -real -index 0 $intervals] {
        lassign $item lo hi term sx bx
        set track -1
        for {set t 0} {$t < [llength $track_end]} {incr t} {
            if {[lindex $track_end $t] + 0.6 < $lo} { set track $t; break }
        }
        if {$track < 0} { set track [llength $track_end]; lappend track_end $hi } \
        else { lset track_end $track $hi }
        lappend routes [list $ch $track $term $sx $bx]
    }
    if {[llength $track_end] > $track_count} { set track_count [llength $track_end] }
}
set channel_h [expr {$track_pitch * $track_count + 0.6}]
set pitch_y [expr {$unit_h + $channel_h}]
puts "string1: $track_count tracks a channel, row pitch $pitch_y um"

# units
proc place_unit {name pcol prow} {
    global unit_cell pitch_x pitch_y
    box values [expr {$pcol * $pitch_x}]um [expr {$prow * $pitch_y}]um \
        [expr {$pcol * $pitch_x}]um [expr {$prow * $pitch_y}]um
    getcell $unit_cell
    identify $name
}
set dummy 0
for {set prow 0} {$prow < $row_count} {incr prow} {
    for {set pcol 0} {$pcol < $col_count} {incr pcol} {
        if {$prow == 0 || $prow == $row_count - 1 || $pcol == 0 || $pcol == $col_count - 1} {
            place_unit dummy$dummy $pcol $prow
            incr dummy
        }
    }
}
for {set k 0} {$k < 32} {incr k} {
    lassign [lindex $string_order $k] row col
    place_unit unit$k [expr {$col + 1}] [expr {$row + 1}]
}
for {set k 0} {$k < $array_cols} {incr k} {
    place_unit foot$k [expr {$k + 1}] [expr {$foot_row + 1}]
}
select clear

# substrate ring, tied to VSSA
set ring_bottom [expr {-$ring_gap - $ring_w}]
set ring_top [expr {($row_count - 1) * $pitch_y + $unit_h + $ring_gap + $ring_w}]
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    set inset 0.2
    rect li [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect m1 [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    set inset 0.38
    rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}
set left_ring_in [expr {$left_ring_out + $ring_w}]
set right_ring_in [expr {$right_ring_out - $ring_w}]
ring_side $left_ring_out $ring_bottom $left_ring_in $ring_top
ring_side $right_ring_in $ring_bottom $right_ring_out $ring_top
ring_side $left_ring_in $ring_bottom $right_ring_in [expr {$ring_bottom + $ring_w}]
ring_side $left_ring_in [expr {$ring_top - $ring_w}] $right_ring_in $ring_top

# dummies to VSSA: bars across the dummy rows, jogs from the dummy columns to the ring
set ring_m1_left [expr {$left_ring_out + 0.2}]
set ring_m1_right [expr {$right_ring_out - 0.2}]
foreach prow [list 0 [expr {$row_count - 1}]] {
    set y0 [expr {$prow * $pitch_y}]
    rect m1 $ring_m1_left [expr {$y0 + $pad_lo}] $ring_m1_right [expr {$y0 + $pad_hi}]
    rect m1 $ring_m1_left [expr {$y0 + $pad_top_lo}] $ring_m1_right [expr {$y0 + $pad_top_hi}]
}
set right_col_x [expr {($col_count - 1) * $pitch_x}]
for {set prow 1} {$prow < $row_count - 1} {incr prow} {
    set y0 [expr {$prow * $pitch_y}]
    foreach {lo hi} [list $pad_lo $pad_hi $pad_top_lo $pad_top_hi] {
        rect m1 $ring_m1_left [expr {$y0 + $lo}] 1.5 [expr {$y0 + $hi}]
        rect m1 [expr {$right_col_x + 1.3}] [expr {$y0 + $lo}] $ring_m1_right [expr {$y0 + $hi}]
    }
}

# foot: one VSSA strap across its bottom pads, one T0 bar across its top pads
set foot_y [expr {($foot_row + 1) * $pitch_y}]
rect m1 $ring_m1_left [expr {$foot_y + $pad_lo}] $ring_m1_right [expr {$foot_y + $pad_hi}]
rect m1 [expr {$pitch_x + 0.3}] [expr {$foot_y + $pad_top_lo}] \
    [expr {$array_cols * $pitch_x + $unit_w - 0.3}] [expr {$foot_y + $pad_top_hi}]

# tap routing: metal1 stub, via1, metal2 track, via2 onto the net's metal3 bus
set bus_span [dict create]
foreach route $routes {
    lassign $route ch track term sx bx
    lassign $term tch side col net
    set base [expr {$ch * $pitch_y + $unit_h}]
    set ty [expr {$base + 0.6 + $track * $track_pitch}]
    if {$side == "up"} {
        set x1 [expr {$col * $pitch_x + [lindex $up_stub 0]}]
        set x2 [expr {$col * $pitch_x + [lindex $up_stub 1]}]
        rect m1 $x1 [expr {$base - 1.0}] $x2 [expr {$ty + 0.2}]
    } else {
        set x1 [expr {$col * $pitch_x + [lindex $down_stub 0]}]
        set x2 [expr {$col * $pitch_x + [lindex $down_stub 1]}]
        rect m1 $x1 [expr {$ty - 0.2}] $x2 [expr {$base + $channel_h + 1.0}]
    }
    rect m2c [expr {$sx - 0.13}] [expr {$ty - 0.13}] [expr {$sx + 0.13}] [expr {$ty + 0.13}]
    if {$bx < $sx} { set lo [expr {$bx - 0.25}]; set hi [expr {$sx + 0.25}] } \
    else { set lo [expr {$sx - 0.25}]; set hi [expr {$bx + 0.25}] }
    rect m2 $lo [expr {$ty - 0.15}] $hi [expr {$ty + 0.15}]
    rect m3c [expr {$bx - 0.14}] [expr {$ty - 0.14}] [expr {$bx + 0.14}] [expr {$ty + 0.14}]
    if {[dict exists $bus_span $net]} {
        lassign [dict get $bus_span $net] bxs ylo yhi
        dict set bus_span $net [list $bx [expr {min($ylo, $ty)}] [expr {max($yhi, $ty)}]]
    } else {
        dict set bus_span $net [list $bx $ty $ty]
    }
}

# buses and port labels, numbered in the schematic's port order
proc port_number {net} {
    if {$net == "VREF"} { return 1 }
    if {$net == "VSSA"} { return 34 }
    return [expr {[string range $net 1 end] + 2}]
}
dict for {net span} $bus_span {
    lassign $span bx ylo yhi
    rect m3 [expr {$bx - 0.2}] [expr {$ylo - 0.5}] [expr {$bx + 0.2}] [expr {$yhi + 0.5}]
    box values [expr {$bx - 0.2}]um [expr {$yhi + 0.1}]um [expr {$bx + 0.2}]um [expr {$yhi + 0.5}]um
    label $net FreeSans 0.3um 90 0 0 c m3
    port make [port_number $net]
}
box values [expr {$left_ring_out + 0.2}]um 0um [expr {$left_ring_in - 0.2}]um 1um
label VSSA FreeSans 0.3um 90 0 0 c m1
port make [port_number VSSA]
select clear

# placement record
set place_file [open $out_dir/string1_placement.txt w]
puts $place_file "# ladder_string1 placement: unit, array row (0 at the bottom), array column (0 at the left)"
puts $place_file [format "pitch_um %.3f %.3f" $pitch_x $pitch_y]
puts $place_file [format "array %d %d" $array_rows $array_cols]
for {set k 0} {$k < 32} {incr k} {
    lassign [lindex $string_order $k] row col
    puts $place_file "unit$k $row $col"
}
for {set k 0} {$k < $array_cols} {incr k} {
    puts $place_file "foot$k $foot_row $k"
}
close $place_file

# layout out
select top cell
drc check
drc catchup
set drc_count 0
foreach cell_count [drc listall count] { incr drc_count [lindex $cell_count 1] }
puts "string1: $drc_count Magic DRC errors"
gds write $out_dir/ladder_string1.gds
quit -noprompt
