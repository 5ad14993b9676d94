# ladder_enable layout: fail-safe level shifter, OUT clamp, MIM hold capacitor and reference switch
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/enable.tcl
#
# Run from the project root. Writes build/layout/ladder_enable.gds.

set out_dir build/layout
file mkdir $out_dir

units internal
snap internal
cellname rename (UNNAMED) ladder_enable
edit

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Devices are single-finger units, each {name type w l left gate right} with the unit's origin at
# the centre of its gate. Regions run from the bottom up, each in its own tap ring: the NMOS above
# the reference switch, the PMOS on VDDA, and the inverter's PMOS in an n-well of its own on VDDL.
set regions {
    {p VSSA {
        {{xmnc n 10 0.5 VSSA runb OUT}}
        {{xmnr n 1 1 x RUN r} {xmnl n 1 1 r VDDL VSSA} {xmnb n 0.5 0.5 VSSA RUN runb}
         {xmnf n 1 1 x runb VDDA} {xmn1 n 3 0.5 VSSA x PDB} {xmn2 n 2 0.5 VSSA PDB PD}}
    }}
    {n VDDA {
        {{xmp1 p 6 0.5 VDDA x PDB} {xmp2 p 4 0.5 VDDA PDB PD}}
        {{xmpl p 0.5 15 s VDDL x} {xmpk p 0.5 16 VDDA PDB x}}
        {{xmpd p 0.5 15 VDDA s s} {xmpr p 0.5 15 s RUN x}}
    }}
    {n VDDL {
        {{xmpb p 1 0.5 VDDL RUN runb}}
    }}
}

set ports {RUN VDDL VDDA VSSA PD PDB VREF TOP OUT}

# geometry, um
set unit_gap 1.0
set track_pitch 0.6
set bus_pitch 0.8
set ring_w 1.0
set ring_gap 1.2
set well_gap 3.0

# reference switch: W=100 L=0.5 m=2 as 40 fingers of 5 um
set switch_fingers 40
set switch_w 5
set switch_l 0.5
set finger_pitch [expr {$switch_l + 0.29}]
set switch_half [expr {($switch_fingers * $finger_pitch + 0.29) / 2.0}]
set bar_h 5.0

# sheet and via resistance of the kit's extraction rules, ohm
set sheet_m1 0.125
set sheet_m2 0.125
set sheet_m3 0.047
set via1_ohm 4.5
set via2_ohm 3.41

# unit cells from the kit's generators
set unit_cells [dict create]
proc generate {device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device generated {*}$args
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    select cell generated
    delete
    select clear
    return $cell
}
proc unit_cell {type w l} {
    global unit_cells
    set key "$type $w $l"
    if {![dict exists $unit_cells $key]} {
        if {$type == "n"} { set device sky130_fd_pr__nfet_g5v0d10v5 } else { set device sky130_fd_pr__pfet_g5v0d10v5 }
        dict set unit_cells $key [generate $device w $w l $l nf 1 guard 0 topc 1 botc 0]
    }
    return [dict get $unit_cells $key]
}

# Generator geometry about a unit's origin: diffusion from -w/2-0.155 to w/2-0.155, source and
# drain strips at +-(l/2+0.145), gate contact just above the diffusion.
proc unit_width {unit} { return [expr {[lindex $unit 3] + 0.58}] }
proc row_width {row} {
    global unit_gap
    set width 0
    foreach unit $row { set width [expr {$width + [unit_width $unit] + $unit_gap}] }
    return $width
}
proc row_height {row} {
    set height 0
    foreach unit $row { set height [expr {max($height, [lindex $unit 2] + 0.6)}] }
    return $height
}

set all_rows {}
set row_region {}
for {set g 0} {$g < [llength $regions]} {incr g} {
    foreach row [lindex [lindex $regions $g] 2] {
        lappend all_rows $row
        lappend row_region $g
    }
}
set core_width [expr {2 * $switch_half + 2.0}]
foreach row $all_rows { set core_width [expr {max($core_width, [row_width $row])}] }

# terminals: a channel below each row for sources and drains, one above for gates
set channels [dict create]
set placements {}
set net_channels [dict create]
proc add_terminal {key x net} {
    global channels net_channels
    dict lappend channels $key [list $x $net]
    if {![dict exists $net_channels $net] || [lsearch -exact [dict get $net_channels $net] $key] < 0} {
        dict lappend net_channels $net $key
    }
}
set row_count [llength $all_rows]
for {set r 0} {$r < $row_count} {incr r} {
    set row [lindex $all_rows $r]
    set x [expr {($core_width - [row_width $row]) / 2.0}]
    foreach unit $row {
        lassign $unit name type w l left gate right
        set cx [expr {$x + [unit_width $unit] / 2.0}]
        set x [expr {$x + [unit_width $unit] + $unit_gap}]
        set strip [expr {$l / 2.0 + 0.145}]
        add_terminal "$r below" [expr {$cx - $strip}] $left
        add_terminal "$r below" [expr {$cx + $strip}] $right
        add_terminal "$r above" $cx $gate
        lappend placements [list $r $cx $unit]
    }
}

# buses at the left: every port but the reference pair, and every net that leaves a channel
set bus_nets [lsearch -all -inline -not -regexp $ports {^(VREF|TOP)$}]
dict for {net keys} $net_channels {
    if {[llength $keys] > 1 && [lsearch -exact $bus_nets $net] < 0} { lappend bus_nets $net }
}
proc bus_x {net} {
    global bus_nets bus_pitch ring_gap ring_w
    return [expr {-$ring_gap - $ring_w - 2.0 - [lsearch -exact $bus_nets $net] * $bus_pitch}]
}
set cell_left [expr {[bus_x [lindex $bus_nets end]] - 1.5}]
set ring_left [expr {-$ring_gap - $ring_w}]
set ring_right [expr {$core_width + $ring_gap + $ring_w}]
set cell_right [expr {$ring_right + 1.0}]

proc channel_nets {key} {
    global channels
    set nets {}
    if {![dict exists $channels $key]} { return $nets }
    foreach term [lsort -real -index 0 [dict get $channels $key]] {
        set net [lindex $term 1]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    return $nets
}

# reference switch and its two bars at the bottom of the p-tap ring
# TOP's bar lies below VREF's. Every even strip (VREF) drops onto the upper bar and every odd one
# (TOP) runs on under it to the lower bar, each through five via1. The bars are metal2 and metal3
# joined by via2 arrays and run out to the left edge (VREF) and the right edge (TOP) as the pins.
set switch_x [expr {$core_width / 2.0}]
set top_bar_lo [expr {$ring_w + $ring_gap}]
set vref_bar_lo [expr {$top_bar_lo + $bar_h + 0.6}]
set diff_lo [expr {$vref_bar_lo + $bar_h + 0.8}]
set diff_hi [expr {$diff_lo + $switch_w}]
set switch_y [expr {$diff_lo + $switch_w / 2.0 + 0.155}]

box values 0 0 0 0
set switch_cell [generate sky130_fd_pr__nfet_g5v0d10v5 w $switch_w l $switch_l nf $switch_fingers \
    guard 0 topc 1 botc 0]
box values ${switch_x}um ${switch_y}um ${switch_x}um ${switch_y}um
getcell $switch_cell child 0 0
identify xmsw
select clear

proc via1 {x y} { rect m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} { rect m3c [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

set strip_x0 [expr {$switch_x - $switch_half + 0.145}]
set vias_per_stub 5
for {set k 0} {$k <= $switch_fingers} {incr k} {
    set sx [expr {$strip_x0 + $k * $finger_pitch}]
    if {$k % 2 == 0} { set bar_lo $vref_bar_lo } else { set bar_lo $top_bar_lo }
    rect m1 [expr {$sx - 0.2}] [expr {$bar_lo + 0.1}] [expr {$sx + 0.2}] [expr {$diff_lo + 0.2}]
    for {set i 0} {$i < $vias_per_stub} {incr i} {
        via1 $sx [expr {$bar_lo + 0.5 + $i * 0.9}]
    }
}
set comb_lo [expr {$strip_x0 - 0.4}]
set comb_hi [expr {$strip_x0 + $switch_fingers * $finger_pitch + 0.4}]
set vref_lo $cell_left
set top_hi $cell_right
set via2_counts {}
foreach {lo hi bar_lo} [list $vref_lo $comb_hi $vref_bar_lo $comb_lo $top_hi $top_bar_lo] {
    set bar_hi [expr {$bar_lo + $bar_h}]
    rect m2 $lo $bar_lo $hi $bar_hi
    rect m3 $lo $bar_lo $hi $bar_hi
    set via2_count 0
    for {set vx [expr {$lo + 0.5}]} {$vx < $hi - 0.45} {set vx [expr {$vx + 0.6}]} {
        for {set vy [expr {$bar_lo + 0.5}]} {$vy < $bar_hi - 0.45} {set vy [expr {$vy + 0.6}]} {
            via2 $vx $vy
            incr via2_count
        }
    }
    lappend via2_counts $via2_count
}

# gate bar across the finger contacts, on to the PDB bus
set gate_lo [expr {$diff_hi + 0.16}]
set gate_first [expr {$switch_x - $switch_half + 0.29 + $switch_l / 2.0}]
set gate_last [expr {$gate_first + ($switch_fingers - 1) * $finger_pitch}]
rect m1 [expr {$gate_first - 0.23}] $gate_lo [expr {$gate_last + 0.23}] [expr {$gate_lo + 0.6}]
set switch_gate_y [expr {$gate_lo + 0.35}]
via1 [expr {$gate_first}] $switch_gate_y
set switch_top [expr {$gate_lo + 1.2}]

# return resistance of the reference path
# The lead is the bar from the pin to the comb's near end. The comb then hands the current to its
# stubs along its length, and we count half its length, more than the third that a uniform draw
# gives. Each stub counts from the bar's far edge and each strip over half the diffusion, in
# parallel over the strips of a side.
proc bar_ohm {length} {
    global sheet_m2 sheet_m3 bar_h
    set sheet [expr {1.0 / (1.0 / $sheet_m2 + 1.0 / $sheet_m3)}]
    return [expr {$sheet * $length / $bar_h}]
}
proc side_ohm {lead strips via2_count stub_length} {
    global sheet_m1 via1_ohm via2_ohm vias_per_stub switch_fingers finger_pitch switch_w
    set comb [expr {$switch_fingers * $finger_pitch}]
    set stub [expr {$sheet_m1 * $stub_length / 0.4 + $sheet_m1 * $switch_w / 0.23 / 2.0 + $via1_ohm / $vias_per_stub}]
    return [expr {[bar_ohm $lead] + [bar_ohm [expr {$comb / 2.0}]] + $stub / $strips + $via2_ohm / $via2_count}]
}
set vref_ohm [side_ohm [expr {$comb_lo - $vref_lo}] [expr {$switch_fingers / 2 + 1}] \
    [lindex $via2_counts 0] [expr {$diff_lo - $vref_bar_lo}]]
set top_ohm [side_ohm [expr {$top_hi - $comb_hi}] [expr {$switch_fingers / 2}] \
    [lindex $via2_counts 1] [expr {$diff_lo - $top_bar_lo}]]
puts [format "enable: metal from the VREF pin to the switch %.3f ohm, from the switch to the TOP pin %.3f ohm" \
    $vref_ohm $top_ohm]

# vertical stack of the rows, region by region
proc ring_side {type a b c d} {
    if {$type == "p"} { set tap mvpsd; set contact mvpsc } else { set tap mvnsd; set contact mvnsc }
    rect $tap $a $b $c $d
    rect li [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    rect $contact [expr {$a + 0.38}] [expr {$b + 0.38}] [expr {$c - 0.38}] [expr {$d - 0.38}]
}

set y [expr {$switch_top + 0.3}]
set tap_bars [list [list p $y]]
set y [expr {$y + $ring_w + 0.3}]
set ring_boxes {}
set region_lo 0
set row_base [dict create]
set track_y [dict create]
for {set r 0} {$r < $row_count} {incr r} {
    set g [lindex $row_region $r]
    if {$r > 0 && $g != [lindex $row_region [expr {$r - 1}]]} {
        # close the region below and open the next ring
        lappend ring_boxes [list [lindex $regions [expr {$g - 1}]] $region_lo [expr {$y + $ring_gap + $ring_w}]]
        set region_lo [expr {$y + $ring_gap + $ring_w + $well_gap}]
        set y [expr {$region_lo + $ring_w + $ring_gap}]
    } elseif {$r > 0} {
        # tap bar between rows, for the latch-up distance
        lappend tap_bars [list [lindex [lindex $regions $g] 0] [expr {$y + 0.3}]]
        set y [expr {$y + 0.6 + $ring_w}]
    }
    set nets [channel_nets "$r below"]
    set y [expr {$y + 0.6}]
    for {set t [expr {[llength $nets] - 1}]} {$t >= 0} {incr t -1} {
        dict set track_y "$r below [lindex $nets $t]" $y
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y + 0.6}]
    dict set row_base $r $y
    set y [expr {$y + [row_height [lindex $all_rows $r]] + 0.8}]
    foreach net [channel_nets "$r above"] {
        dict set track_y "$r above $net" $y
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y + 0.3}]
}
lappend ring_boxes [list [lindex $regions end] $region_lo [expr {$y + $ring_w}]]
set stack_top [expr {$y + $ring_w}]

# units
foreach place $placements {
    lassign $place r cx unit
    lassign $unit name type w l
    set cy [expr {[dict get $row_base $r] + $w / 2.0 + 0.155}]
    set cell [unit_cell $type $w $l]
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    getcell $cell child 0 0
    identify $name
}
select clear

# stubs and vias onto the tracks
foreach place $placements {
    lassign $place r cx unit
    lassign $unit name type w l left gate right
    set base [dict get $row_base $r]
    set strip [expr {$l / 2.0 + 0.145}]
    foreach {sx net} [list [expr {$cx - $strip}] $left [expr {$cx + $strip}] $right] {
        set ty [dict get $track_y "$r below $net"]
        rect m1 [expr {$sx - 0.2}] [expr {$ty - 0.2}] [expr {$sx + 0.2}] [expr {$base + min(0.2, $w / 2.0)}]
        via1 $sx $ty
    }
    set ty [dict get $track_y "$r above $gate"]
    rect m1 [expr {$cx - 0.2}] [expr {$base + $w + 0.21}] [expr {$cx + 0.2}] [expr {$ty + 0.2}]
    via1 $cx $ty
}

# tracks, and their via2 onto the buses
set bus_span [dict create]
proc bus_reach {net y_reach} {
    global bus_span
    if {[dict exists $bus_span $net]} {
        lassign [dict get $bus_span $net] ylo yhi
        dict set bus_span $net [list [expr {min($ylo, $y_reach)}] [expr {max($yhi, $y_reach)}]]
    } else {
        dict set bus_span $net [list $y_reach $y_reach]
    }
}
dict for {key terms} $channels {
    foreach net [channel_nets $key] {
        set xs {}
        foreach term $terms { if {[lindex $term 1] == $net} { lappend xs [lindex $term 0] } }
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        set ty [dict get $track_y "$key $net"]
        if {[lsearch -exact $bus_nets $net] >= 0} {
            set bx [bus_x $net]
            set lo [expr {$bx - 0.25}]
            via2 $bx $ty
            bus_reach $net $ty
        }
        rect m2 $lo [expr {$ty - 0.15}] $hi [expr {$ty + 0.15}]
    }
}
set bx [bus_x PDB]
rect m2 [expr {$bx - 0.25}] [expr {$switch_gate_y - 0.15}] [expr {$gate_first + 0.25}] [expr {$switch_gate_y + 0.15}]
via2 $bx $switch_gate_y
bus_reach PDB $switch_gate_y

# tap rings and bars, wells
# Rings and bars are tap under locali only, so that stubs cross them in metal1. Each track of a
# ring's own rail drops onto the ring's left side where it crosses it.
foreach box_item $ring_boxes {
    lassign $box_item region lo hi
    lassign $region type rail
    ring_side $type $ring_left $lo [expr {$ring_left + $ring_w}] $hi
    ring_side $type [expr {$ring_right - $ring_w}] $lo $ring_right $hi
    ring_side $type $ring_left $lo $ring_right [expr {$lo + $ring_w}]
    ring_side $type $ring_left [expr {$hi - $ring_w}] $ring_right $hi
    if {$type == "n"} {
        rect nwell [expr {$ring_left - 0.5}] [expr {$lo - 0.5}] [expr {$ring_right + 0.5}] [expr {$hi + 0.5}]
    }
    set ring_x [expr {$ring_left + $ring_w / 2.0}]
    dict for {key y_track} $track_y {
        if {[lindex $key 2] != $rail || $y_track < $lo || $y_track > $hi} continue
        via1 $ring_x $y_track
        rect m1 [expr {$ring_x - 0.25}] [expr {$y_track - 0.25}] [expr {$ring_x + 0.25}] [expr {$y_track + 0.25}]
        rect mcon [expr {$ring_x - 0.12}] [expr {$y_track - 0.12}] [expr {$ring_x + 0.12}] [expr {$y_track + 0.12}]
    }
}
foreach bar $tap_bars {
    lassign $bar type y_bar
    ring_side $type $ring_left $y_bar $ring_right [expr {$y_bar + $ring_w}]
}

# hold capacitor above the rings
# Its top plate (x) and its bottom plate's metal4 strip (VDDA) reach their buses in metal4.
set cap_side 3
set cap_half [expr {$cap_side / 2.0}]
set cap_x [expr {$core_width / 2.0}]
set cap_y [expr {$stack_top + $well_gap + $cap_half + 0.2}]
set cap_cell [generate sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side]
box values ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
getcell $cap_cell child 0 0
identify xcx
select clear
set bx [bus_x x]
rect m4 [expr {$bx - 0.25}] [expr {$cap_y - 0.2}] [expr {$cap_x - $cap_half}] [expr {$cap_y + 0.2}]
via3 $bx $cap_y
bus_reach x $cap_y
set bx [bus_x VDDA]
set strip_x [expr {$cap_x + $cap_half + 0.67}]
set wire_y [expr {$cap_y + $cap_half + 1.2}]
rect m4 [expr {$strip_x - 0.24}] [expr {$cap_y + $cap_half - 0.5}] [expr {$strip_x + 0.24}] [expr {$wire_y + 0.2}]
rect m4 [expr {$bx - 0.25}] [expr {$wire_y - 0.2}] [expr {$strip_x + 0.24}] [expr {$wire_y + 0.2}]
via3 $bx $wire_y
bus_reach VDDA $wire_y
set cell_top [expr {$wire_y + 1.5}]

# buses and port labels, numbered in the schematic's port order
# Ports run on to the top edge; VREF and TOP are labelled at the ends of their bars.
foreach net $bus_nets {
    lassign [dict get $bus_span $net] ylo yhi
    set bx [bus_x $net]
    set index [lsearch -exact $ports $net]
    if {$index >= 0} { set yhi [expr {$cell_top - 0.5}] }
    rect m3 [expr {$bx - 0.2}] [expr {$ylo - 0.5}] [expr {$bx + 0.2}] [expr {$yhi + 0.5}]
    if {$index >= 0} {
        box values [expr {$bx - 0.2}]um [expr {$cell_top - 0.4}]um [expr {$bx + 0.2}]um ${cell_top}um
        label $net FreeSans 0.3um 90 0 0 c m3
        port make [expr {$index + 1}]
    }
}
box values ${vref_lo}um ${vref_bar_lo}um [expr {$vref_lo + 1.0}]um [expr {$vref_bar_lo + $bar_h}]um
label VREF FreeSans 0.3um 0 0 0 c m3
port make [expr {[lsearch -exact $ports VREF] + 1}]
box values [expr {$top_hi - 1.0}]um ${top_bar_lo}um ${top_hi}um [expr {$top_bar_lo + $bar_h}]um
label TOP FreeSans 0.3um 0 0 0 c m3
port make [expr {[lsearch -exact $ports TOP] + 1}]
select clear

puts [format "enable: %d units, %d buses, %.1f x %.1f um" [expr {[llength $placements] + 1}] \
    [llength $bus_nets] [expr {$cell_right - $cell_left}] $cell_top]

# layout out
select top cell
drc check
drc catchup
set drc_count 0
foreach cell_count [drc listall count] { incr drc_count [lindex $cell_count 1] }
puts "enable: $drc_count Magic DRC errors"
gds write $out_dir/ladder_enable.gds
quit -noprompt
