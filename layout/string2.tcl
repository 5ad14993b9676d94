# ladder_string2 layout: second string as one row of res_high_po_0p69 units with dummies at both ends
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/string2.tcl
#
# Run from the project root. Writes build/layout/ladder_string2.gds.

set out_dir build/layout
file mkdir $out_dir

# unit and row, um
set unit_w 0.69
set unit_l 5.3
set pitch_x 1.29
set units 32
set dummies 2
set tap_track_w 0.3
set edge_gap 3.0

units internal
snap internal
cellname rename (UNNAMED) ladder_string2
edit

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# unit cell from the kit's generator
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 generated w $unit_w l $unit_l guard 0
set unit_cell [lindex [lindex [lindex [what -list] 2] 0] 1]
select cell generated
delete
select clear

# Generator geometry: body 0.69 x 9.46 um with its origin at the lower left, a metal1 pad at each end.
set unit_h 9.46
set pad_lo 0.03
set pad_hi 2.135
set pad_top_lo [expr {$unit_h - $pad_hi}]
set pad_top_hi [expr {$unit_h - $pad_lo}]
set pad_x_lo 0.05
set pad_x_hi 0.64

# Slot 0 and the last slots hold the dummies, active unit k sits in slot k + dummies.
proc slot_x {slot} {
    global pitch_x
    return [expr {$slot * $pitch_x}]
}
set slots [expr {$units + 2 * $dummies}]
for {set slot 0} {$slot < $slots} {incr slot} {
    set k [expr {$slot - $dummies}]
    if {$k < 0 || $k >= $units} { set name dummy$slot } else { set name unit$k }
    box values [slot_x $slot]um 0um [slot_x $slot]um 0um
    getcell $unit_cell
    identify $name
}
select clear

# Series chain. Tap k joins units k-1 and k in the gap between them, at the top for odd k and at the
# bottom for even k, so every gap holds exactly one joint and one tap track.
proc joint_y {k} {
    global pad_lo pad_hi pad_top_lo pad_top_hi
    if {$k % 2} { return [list $pad_top_lo $pad_top_hi] }
    return [list $pad_lo $pad_hi]
}
proc gap_x {k} {
    global dummies pitch_x unit_w
    return [expr {[slot_x [expr {$k + $dummies}]] - ($pitch_x - $unit_w) / 2.0}]
}
for {set k 1} {$k < $units} {incr k} {
    lassign [joint_y $k] y1 y2
    set x1 [expr {[slot_x [expr {$k - 1 + $dummies}]] + $pad_x_lo}]
    set x2 [expr {[slot_x [expr {$k + $dummies}]] + $pad_x_hi}]
    rect m1 $x1 $y1 $x2 $y2
}

# Tap tracks, metal2 in each gap up to the pins on the top edge in tap order. FA and FB leave from the
# bottom pads of the end units through the gaps next to the dummies.
set pin_y [expr {$unit_h + $edge_gap}]
proc tap_track {net x y_from} {
    global tap_track_w pin_y
    set half [expr {$tap_track_w / 2.0}]
    rect m2c [expr {$x - 0.13}] [expr {$y_from - 0.13}] [expr {$x + 0.13}] [expr {$y_from + 0.13}]
    rect m2 [expr {$x - $half}] [expr {$y_from - 0.2}] [expr {$x + $half}] $pin_y
    box values [expr {$x - $half}]um [expr {$pin_y - 0.4}]um [expr {$x + $half}]um ${pin_y}um
    label $net FreeSans 0.2um 90 0 0 c m2
}
set port 1
set x_fa [expr {[slot_x $dummies] + ($pad_x_lo + $pad_x_hi) / 2.0}]
tap_track FA $x_fa [expr {($pad_lo + $pad_hi) / 2.0}]
port make $port
for {set k 1} {$k < $units} {incr k} {
    lassign [joint_y $k] y1 y2
    tap_track F$k [gap_x $k] [expr {($y1 + $y2) / 2.0}]
    port make [incr port]
}
set x_fb [expr {[slot_x [expr {$units - 1 + $dummies}]] + ($pad_x_lo + $pad_x_hi) / 2.0}]
tap_track FB $x_fb [expr {($pad_lo + $pad_hi) / 2.0}]
port make [incr port]

# substrate ring, tied to VSSA, with the dummies' pads strapped to it
set ring_gap 1.0
set ring_w 1.0
set row_right [expr {[slot_x [expr {$slots - 1}]] + $unit_w}]
set ring_left [expr {-$ring_gap - $ring_w}]
set ring_right [expr {$row_right + $ring_gap + $ring_w}]
set ring_bottom [expr {-$ring_gap - $ring_w}]
set ring_top [expr {$pin_y + 0.5 + $ring_w}]
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    set inset 0.2
    rect li [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect m1 [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    set inset 0.38
    rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}
ring_side $ring_left $ring_bottom [expr {$ring_left + $ring_w}] $ring_top
ring_side [expr {$ring_right - $ring_w}] $ring_bottom $ring_right $ring_top
ring_side $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_w}]
ring_side $ring_left [expr {$ring_top - $ring_w}] $ring_right $ring_top
for {set slot 0} {$slot < $slots} {incr slot} {
    if {$slot >= $dummies && $slot < $dummies + $units} continue
    set x [slot_x $slot]
    foreach {y1 y2} [list $pad_lo $pad_hi $pad_top_lo $pad_top_hi] {
        if {$slot < $dummies} { rect m1 [expr {$ring_left + 0.2}] $y1 [expr {$x + $pad_x_hi}] $y2 } \
        else { rect m1 [expr {$x + $pad_x_lo}] $y1 [expr {$ring_right - 0.2}] $y2 }
    }
}
box values [expr {$ring_left + 0.2}]um 0um [expr {$ring_left + $ring_w - 0.2}]um 1um
label VSSA FreeSans 0.3um 90 0 0 c m1
port make [incr port]
select clear

# layout out
select top cell
drc check
drc catchup
set drc_count 0
foreach cell_count [drc listall count] { incr drc_count [lindex $cell_count 1] }
puts "string2: $drc_count Magic DRC errors"
gds write $out_dir/ladder_string2.gds
quit -noprompt
