# ladder_bias layout: beta multiplier, start-up, cascoded sinks, power-down and the buffers' release
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
#
# Run from the project root. Writes build/layout/ladder_bias.gds.

set out_dir build/layout
file mkdir $out_dir

units internal
snap internal
cellname rename (UNNAMED) ladder_bias
edit

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Every device is placed as single-finger units of one size per row, with the unit's origin
# at the centre of its gate. A unit is {name type w l left gate right}; for a resistor it is
# {name res w l bottom - top}. Matched devices are split into equal units and interleaved, and
# each matched row ends in dummies tied off to the row's rail.

# PMOS, body VDDA, from the top row down
set pmos_rows {
    {
        {dummy p 16 8 VDDA VDDA VDDA} {xmp1 p 16 8 VDDA vbp p1} {xmp2 p 16 8 VDDA vbp p2}
        {xmp5 p 16 8 VDDA vbp p5} {xmp3 p 16 8 VDDA vbp p3} {xmp5 p 16 8 p5 vbp VDDA}
        {xmp2 p 16 8 p2 vbp VDDA} {xmp1 p 16 8 p1 vbp VDDA} {dummy p 16 8 VDDA VDDA VDDA}
    }
    {
        {dummy p 8 1 VDDA VDDA VDDA} {xmpc1 p 8 1 p1 vcp vbn} {xmpc2 p 8 1 p2 vcp vbp}
        {xmpc5 p 8 1 p5 vcp vbs} {xmpc3 p 8 1 p3 vcp vcn} {xmpc5 p 8 1 vbs vcp p5}
        {xmpc2 p 8 1 vbp vcp p2} {xmpc1 p 8 1 vbn vcp p1} {dummy p 8 1 VDDA VDDA VDDA}
    }
    {
        {xms1a p 0.5 20 VDDA vcn s1} {xms1b p 0.5 20 s1 vcn s2} {xms1c p 0.5 20 s2 vcn s3}
        {xmhd p 1.2 6 detector VREF headroom} {xmhy p 0.5 6 VDDA VREF hyst}
    }
    {
        {xmbp p 2 5 VDDA vcp vcp} {xmdbp p 1 1 VDDA PDB vbp} {xmdcp p 1 1 VDDA PDB vcp}
        {xms0 p 1 1 s3 PD s} {xmru1 p 0.5 20 VDDA VSSA ru} {xmru2 p 0.5 20 ru VSSA ready_n}
        {xmhe p 1 0.5 VDDA PD detector} {xmhyp p 1 0.5 hyst BUFFER_PD headroom}
        {xmlp p 2 0.5 VDDA headroom low}
        {xmgp1 p 2 0.5 VDDA PD gate_mid} {xmgp2 p 2 0.5 gate_mid low BUFFER_PDB}
        {xmip p 2 0.5 VDDA BUFFER_PDB BUFFER_PD}
    }
}

# NMOS, body VSSA, from the top row down
# The core pair is two rows of xmn2 xmn2 xmn1 xmn2 xmn2, so xmn1 sits on the centroid of the
# four xmn2 units. The sink mirror is xmr xmoa xmob xmoo over xmoo xmob xmoa xmr, which puts every
# one of the four on the same centroid.
set nmos_rows {
    {
        {xms2 n 16 2 VSSA vbn s} {xms3 n 1 2 VSSA s vbp} {xms4 n 1 2 VSSA s vcp}
        {xmdbn n 1 1 VSSA PD vbn} {xmdcn n 1 1 VSSA PD vcn} {xmdbs n 1 1 VSSA PD vbs}
        {xmds n 0.42 0.5 VSSA PD s}
    }
    {
        {xmnc1 n 4 2 n1 vcn vbn} {xmnc2 n 4 2 n2 vcn vbp} {xmn4 n 8 2 VSSA vbn n4}
        {xmnc4 n 2 2 n4 vcn vcp} {xmbn n 1 5 VSSA vcn vcn} {xmrs n 12 8 VSSA vbs ready_n}
        {xmgn1 n 1 0.5 VSSA PD BUFFER_PDB} {xmgn2 n 1 0.5 BUFFER_PDB low VSSA}
        {xmin n 1 0.5 VSSA BUFFER_PDB BUFFER_PD} {xmhr n 1 0.5 VSSA ready_n headroom}
        {xmhs n 0.5 2 headroom vbs VSSA} {xmhc n 2 2 VSSA headroom VSSA} {xmln n 0.42 1 VSSA headroom low}
    }
    {
        {dummy n 16 4 VSSA VSSA VSSA} {xmn2 n 16 4 rs vbn n2} {xmn2 n 16 4 rs vbn n2}
        {xmn1 n 16 4 VSSA vbn n1} {xmn2 n 16 4 n2 vbn rs} {xmn2 n 16 4 n2 vbn rs}
        {dummy n 16 4 VSSA VSSA VSSA}
    }
    {
        {dummy n 16 4 VSSA VSSA VSSA} {xmn2 n 16 4 rs vbn n2} {xmn2 n 16 4 rs vbn n2}
        {xmn1 n 16 4 VSSA vbn n1} {xmn2 n 16 4 n2 vbn rs} {xmn2 n 16 4 n2 vbn rs}
        {dummy n 16 4 VSSA VSSA VSSA}
    }
    {
        {xmcr n 16 1 r5 vcn vbs} {xmca n 16 1 oa vcn IBA} {xmcb n 16 1 ob vcn IBB}
        {xmco n 16 1 oo vcn IBO}
    }
    {
        {dummy n 12 8 VSSA VSSA VSSA} {xmr n 12 8 VSSA vbs r5} {xmoa n 12 8 VSSA vbs oa}
        {xmob n 12 8 ob vbs VSSA} {xmoo n 12 8 oo vbs VSSA} {dummy n 12 8 VSSA VSSA VSSA}
    }
    {
        {dummy n 12 8 VSSA VSSA VSSA} {xmoo n 12 8 VSSA vbs oo} {xmob n 12 8 VSSA vbs ob}
        {xmoa n 12 8 oa vbs VSSA} {xmr n 12 8 r5 vbs VSSA} {dummy n 12 8 VSSA VSSA VSSA}
    }
    {
        {dummy res 2.85 32 VSSA - VSSA} {xr1 res 2.85 32 rs - r12} {xr2 res 2.85 32 r23 - r12}
        {xr3 res 2.85 32 r23 - VSSA} {dummy res 2.85 32 VSSA - VSSA}
    }
}

set ports {VDDA VSSA VREF IBA IBB IBO PD PDB BUFFER_PD BUFFER_PDB}

# geometry, um
set unit_gap 1.0
set res_pitch 3.6
set track_pitch 0.6
set bus_pitch 0.8
set ring_w 1.0
set ring_gap 1.2
set well_gap 3.0

# unit cells from the kit's generators
set unit_cells [dict create]
proc unit_cell {type w l} {
    global unit_cells
    set key "$type $w $l"
    if {[dict exists $unit_cells $key]} { return [dict get $unit_cells $key] }
    box values 0 0 0 0
    switch $type {
        n { magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 generated w $w l $l nf 1 guard 0 topc 1 botc 0 }
        p { magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 generated w $w l $l nf 1 guard 0 topc 1 botc 0 }
        res { magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 generated w $w l $l guard 0 }
    }
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    select cell generated
    delete
    select clear
    dict set unit_cells $key $cell
    return $cell
}

# Generator geometry about the unit's origin: a MOS unit's diffusion runs from -w/2-0.155 to
# w/2-0.155 with its source and drain strips at +-(l/2+0.145) and its gate contact above it; a
# res_high_po_2p85 of l=32 is 36.56 um tall with its metal1 pads within 2 um of either end.
proc unit_width {unit} {
    lassign $unit name type w l
    if {$type == "res"} { return 3.25 }
    return [expr {$l + 0.58}]
}
proc unit_height {unit} {
    lassign $unit name type w l
    if {$type == "res"} { return 36.56 }
    return [expr {$w + 0.6}]
}

# row placement, terminals and channels
# Each row has a channel below it for source, drain and resistor bottom nets, and one above it
# for gate and resistor top nets. Stubs run in metal1, tracks in metal2 with one track a net,
# and nets that leave a channel run on metal3 buses at the left.
proc row_width {row} {
    global unit_gap res_pitch
    set width 0
    foreach unit $row {
        if {[lindex $unit 1] == "res"} { set width [expr {$width + $res_pitch}] } \
        else { set width [expr {$width + [unit_width $unit] + $unit_gap}] }
    }
    return $width
}

set all_rows [concat $pmos_rows $nmos_rows]
set core_width 0
foreach row $all_rows { set core_width [expr {max($core_width, [row_width $row])}] }

# channels as lists of {x net}, keyed by row index and side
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
        if {$type == "res"} {
            set cx [expr {$x + $res_pitch / 2.0}]
            set x [expr {$x + $res_pitch}]
            add_terminal "$r below" $cx $left
            add_terminal "$r above" $cx $right
        } else {
            set cx [expr {$x + [unit_width $unit] / 2.0}]
            set x [expr {$x + [unit_width $unit] + $unit_gap}]
            set strip [expr {$l / 2.0 + 0.145}]
            add_terminal "$r below" [expr {$cx - $strip}] $left
            add_terminal "$r below" [expr {$cx + $strip}] $right
            add_terminal "$r above" $cx $gate
        }
        lappend placements [list $r $cx $unit]
    }
}

# buses: every port, and every net that meets more than one channel
set bus_nets $ports
dict for {net keys} $net_channels {
    if {[llength $keys] > 1 && [lsearch -exact $bus_nets $net] < 0} { lappend bus_nets $net }
}
proc bus_x {net} {
    global bus_nets bus_pitch ring_gap ring_w
    set index [lsearch -exact $bus_nets $net]
    return [expr {-$ring_gap - $ring_w - 2.0 - $index * $bus_pitch}]
}

# vertical stack, bottom row first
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
proc row_height {row} {
    set height 0
    foreach unit $row { set height [expr {max($height, [unit_height $unit])}] }
    return $height
}

set y 0
set row_base [dict create]
set track_y [dict create]
set nmos_count [llength $nmos_rows]
set region_edges {}
set tap_bars {}
for {set r [expr {$row_count - 1}]} {$r >= 0} {incr r -1} {
    if {$r == [llength $pmos_rows] - 1} {
        # step from the p-tap ring to the n-well and its ring
        lappend region_edges [expr {$y + $ring_gap}]
        set y [expr {$y + 2 * $ring_gap + 2 * $ring_w + $well_gap}]
        lappend region_edges [expr {$y - $ring_gap - $ring_w}]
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

    # tap bar to the next row of the same region, for the latch-up distance
    if {$r > 0 && $r != [llength $pmos_rows]} {
        if {$r < [llength $pmos_rows]} { set type n } else { set type p }
        lappend tap_bars [list $type [expr {$y + 0.3}]]
        set y [expr {$y + 0.6 + $ring_w}]
    }
}
set stack_top $y

# units
# A MOS unit's diffusion bottom sits on the row base, and a resistor's centre sits half its
# height above it.
set unit_index 0
foreach place $placements {
    lassign $place r cx unit
    lassign $unit name type w l
    set base [dict get $row_base $r]
    if {$type == "res"} { set cy [expr {$base + 18.28}] } else { set cy [expr {$base + $w / 2.0 + 0.155}] }
    set cell [unit_cell $type $w $l]
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    getcell $cell child 0 0
    identify ${name}_$unit_index
    incr unit_index
}
select clear

# stubs and vias onto the tracks
proc via1 {x y} {
    rect m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m3c [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
foreach place $placements {
    lassign $place r cx unit
    lassign $unit name type w l left gate right
    set base [dict get $row_base $r]
    if {$type == "res"} {
        set bottom_y [dict get $track_y "$r below $left"]
        rect m1 [expr {$cx - 0.2}] [expr {$bottom_y - 0.2}] [expr {$cx + 0.2}] [expr {$base + 1.0}]
        via1 $cx $bottom_y
        set top_y [dict get $track_y "$r above $right"]
        rect m1 [expr {$cx - 0.2}] [expr {$base + 35.5}] [expr {$cx + 0.2}] [expr {$top_y + 0.2}]
        via1 $cx $top_y
        continue
    }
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
            if {[dict exists $bus_span $net]} {
                lassign [dict get $bus_span $net] ylo yhi
                dict set bus_span $net [list [expr {min($ylo, $ty)}] [expr {max($yhi, $ty)}]]
            } else {
                dict set bus_span $net [list $ty $ty]
            }
        }
        rect m2 $lo [expr {$ty - 0.15}] $hi [expr {$ty + 0.15}]
    }
}

# guard rings
# Both rings are p+ or n+ tap under locali only, so that the stubs cross them in metal1. Each
# VSSA or VDDA track that crosses the left side of its ring drops onto it there.
proc ring_side {type a b c d} {
    if {$type == "p"} { set tap mvpsd; set contact mvpsc } else { set tap mvnsd; set contact mvnsc }
    rect $tap $a $b $c $d
    rect li [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    rect $contact [expr {$a + 0.38}] [expr {$b + 0.38}] [expr {$c - 0.38}] [expr {$d - 0.38}]
}
proc ring {type x1 y1 x2 y2} {
    global ring_w
    ring_side $type $x1 $y1 [expr {$x1 + $ring_w}] $y2
    ring_side $type [expr {$x2 - $ring_w}] $y1 $x2 $y2
    ring_side $type $x1 $y1 $x2 [expr {$y1 + $ring_w}]
    ring_side $type $x1 [expr {$y2 - $ring_w}] $x2 $y2
}
set ring_left [expr {-$ring_gap - $ring_w}]
set ring_right [expr {$core_width + $ring_gap + $ring_w}]
lassign $region_edges nmos_top pmos_bottom
ring p $ring_left [expr {-$ring_w}] $ring_right [expr {$nmos_top + $ring_w}]
ring n $ring_left $pmos_bottom $ring_right [expr {$stack_top + $ring_w}]
foreach bar $tap_bars {
    lassign $bar type y_bar
    ring_side $type $ring_left $y_bar $ring_right [expr {$y_bar + $ring_w}]
}
rect nwell [expr {$ring_left - 0.5}] [expr {$pmos_bottom - 0.5}] \
    [expr {$ring_right + 0.5}] [expr {$stack_top + $ring_w + 0.5}]

set ring_x [expr {$ring_left + $ring_w / 2.0}]
dict for {key y_track} $track_y {
    lassign $key r side net
    if {($net == "VSSA" && $y_track < $nmos_top) || ($net == "VDDA" && $y_track > $pmos_bottom)} {
        via1 $ring_x $y_track
        rect m1 [expr {$ring_x - 0.25}] [expr {$y_track - 0.25}] [expr {$ring_x + 0.25}] [expr {$y_track + 0.25}]
        rect mcon [expr {$ring_x - 0.12}] [expr {$y_track - 0.12}] [expr {$ring_x + 0.12}] [expr {$y_track + 0.12}]
    }
}

# buses and port labels, numbered in the schematic's port order
# Ports run on to the bottom edge, each on its own bus.
set cell_bottom [expr {-$ring_w - 1.0}]
foreach net $bus_nets {
    lassign [dict get $bus_span $net] ylo yhi
    set bx [bus_x $net]
    set index [lsearch -exact $ports $net]
    if {$index >= 0} { set ylo [expr {$cell_bottom + 0.5}] }
    rect m3 [expr {$bx - 0.2}] [expr {$ylo - 0.5}] [expr {$bx + 0.2}] [expr {$yhi + 0.5}]
    if {$index >= 0} {
        box values [expr {$bx - 0.2}]um ${cell_bottom}um [expr {$bx + 0.2}]um [expr {$cell_bottom + 0.4}]um
        label $net FreeSans 0.3um 90 0 0 c m3
        port make [expr {$index + 1}]
    }
}
select clear

puts [format "bias: %d units, %d buses, %.1f x %.1f um" $unit_index [llength $bus_nets] \
    [expr {$ring_right - [bus_x [lindex $bus_nets end]] + 0.2}] [expr {$stack_top + 2 * $ring_w + 1.0}]]

# layout out
select top cell
drc check
drc catchup
set drc_count 0
foreach cell_count [drc listall count] { incr drc_count [lindex $cell_count 1] }
puts "bias: $drc_count Magic DRC errors"
gds write $out_dir/ladder_bias.gds
quit -noprompt
