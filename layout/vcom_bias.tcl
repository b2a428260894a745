source [file join [file dirname [info script]] draw.tcl]
open_cell vcom_bias

# gate bar carried sideways on Metal1 to a Via1, clear of the strips of a short device
proc gate_tap {name dx} {
    lassign [terminal $name G] x y
    wire m1 0.16 $x $y [expr {$x + $dx}] $y
    via 1 2 [expr {$x + $dx}] $y
    return [list [expr {$x + $dx}] $y]
}

set nmos sg13_hv_nmos
set pmos sg13_hv_pmos
set unit {w 4 l 4 botc 0}

# rings and rows
set ring_left 0.8
set ring_right 73.5
set tie_bottom 0.6
set tie_middle 7.3
set tie_top 13.5
set tie_top_right 19.5
set well_bottom 17.6
set well_top 24.5
set well_right 31.5
set row1_y 1.8
set row2_y 8.3
set row3_y 18.4

# Metal3 tracks in row 1 and in the band between rows 2 and 3
array set track {IBIAS 5.5 leg4 4.7 VBP 3.9 MODE 3.1}
array set band {leg4 14.2 MODE 14.9 VBN 15.6 VBP 16.3 FAST_B 17.0 FAST 17.7}

# Metal4 columns and the pad column
array set column {leg4 35.0 MODE 36.0 VBP 37.0 VBN 38.0 FAST_B 39.0}
set pad_x 77.0
array set pad_y {VSS 1.3 IBIAS 5.5 MODE 9.5 VBP 13.5 FAST 17.7 VDD 21.7 FAST_B 25.7 VBN 29.7}

tie_ring $ring_left $tie_bottom $ring_right $tie_middle
tie_ring $ring_left $tie_middle $tie_top_right $tie_top
well_ring $ring_left $well_bottom $well_right $well_top

# Row 1: IBIAS mirror
# The weak pull-down sits at the left end with its gate on the IBIAS track height.
lassign [device xmpd $nmos 2.0 [expr {$track(IBIAS) - 0.9}] w 0.5 l 8 botc 0] - - mirror_left
set row1 {dummy_left xleg4_1 xleg4_2 xmref_1 xmref_2 xmref_3 xleg1 xmref_4 xmref_5 xleg4_3 xleg4_4 dummy_right}
set x [expr {$mirror_left + 0.52}]
foreach name $row1 {
    device $name $nmos $x $row1_y {*}$unit
    set x [expr {$x + 5.1}]
}

foreach name $row1 {
    set source [lindex [terminal $name S] 0]
    set drain [lindex [terminal $name D] 0]
    set strip_y [lindex [terminal $name S] 1]
    drop $source $tie_bottom [expr {$strip_y - 1.9}]
    switch -glob $name {
        dummy* { drop $drain $tie_bottom [expr {$strip_y - 1.9}] }
        xmref* { via 2 3 $drain $track(IBIAS) }
        xleg4* { via 2 3 $drain $track(leg4) }
        xleg1  { via 2 3 $drain $track(VBP) }
    }
}

# dummy gates to their outer strip
foreach {name side} {dummy_left D dummy_right S} {
    lassign [terminal $name $side] strip_x strip_y
    set gate_y [lindex [terminal $name G] 1]
    set outer [expr {$side eq "D" ? $strip_x - 0.15 : $strip_x + 0.15}]
    set inner [expr {$side eq "D" ? $strip_x + 0.6 : $strip_x - 0.6}]
    rect m1 $outer [expr {$strip_y + 1.6}] $inner [expr {$gate_y + 0.08}]
}

# common gate line, tapped to the diode drains in the middle
set gate_y [lindex [terminal xleg4_1 G] 1]
set line_left [expr {[lindex [terminal xleg4_1 G] 0] - 1.98}]
set line_right [expr {[lindex [terminal xleg4_4 G] 0] + 1.98}]
rect m1 $line_left [expr {$gate_y - 0.08}] $line_right [expr {$gate_y + 0.08}]
set tap_x [lindex [terminal xmref_3 G] 0]
via 1 3 $tap_x $gate_y
wire m3 0.3 $tap_x $track(IBIAS) $tap_x $gate_y

# pull-down: gate on IBIAS, drain down to MODE, source to the ring
lassign [terminal xmpd G] pulldown_x pulldown_gate
via 1 3 $pulldown_x $pulldown_gate
lassign [terminal xmpd D] drain_x drain_y
riser $drain_x $drain_y $track(MODE)
lassign [terminal xmpd S] source_x source_y
drop $source_x $tie_bottom $source_y
# the 0.5 um strip alone is short of the Metal2 minimum area
wire m2 0.2 $source_x [expr {$source_y - 0.4}] $source_x [expr {$source_y + 0.4}]

set leg4_strips {}
foreach name {xleg4_1 xleg4_2 xleg4_3 xleg4_4} { lappend leg4_strips [lindex [terminal $name D] 0] }
wire m3 0.3 $pulldown_x $track(IBIAS) $pad_x $track(IBIAS)
wire m3 0.3 [lindex $leg4_strips 0] $track(leg4) [lindex $leg4_strips end] $track(leg4)
wire m3 0.3 $column(VBP) $track(VBP) [lindex [terminal xleg1 D] 0] $track(VBP)
wire m3 0.3 $drain_x $track(MODE) $column(MODE) $track(MODE)

# Row 2: VBN master, FAST switch, NMOS of the mode inverters
set x 2.0
foreach {name width length} {xmbn 4 4 xsw4 2 0.5 xinv1n 1 0.5 xinv2n 1 0.5} {
    lassign [device $name $nmos $x $row2_y w $width l $length botc 0] - - right
    set x [expr {$right + ($length > 1 ? 1.3 : 2.8)}]
}

lassign [terminal xmbn D] drain_x drain_y
riser $drain_x $drain_y $band(VBN)
lassign [terminal xmbn G] gate_x gate_y
via 1 2 $gate_x $gate_y
riser $gate_x $gate_y $band(VBN)

lassign [terminal xsw4 D] drain_x drain_y
riser $drain_x $drain_y $band(VBP)
lassign [terminal xsw4 S] source_x source_y
riser $source_x $source_y $band(leg4)
lassign [gate_tap xsw4 1.3] gate_x gate_y
riser $gate_x $gate_y $band(FAST)

foreach {name output input} {xinv1n FAST_B MODE xinv2n FAST FAST_B} {
    lassign [terminal $name D] drain_x drain_y
    riser $drain_x $drain_y $band($output)
    lassign [gate_tap $name 1.3] gate_x gate_y
    riser $gate_x $gate_y $band($input)
}

foreach name {xmbn xinv1n xinv2n} {
    lassign [terminal $name S] source_x source_y
    drop $source_x $tie_middle $source_y
}

# Row 3: PMOS master mirror side by side, PMOS of the mode inverters
# Gates face the band below, so the generator is asked for the bottom contact only.
device xmbp $pmos 2.0 $row3_y w 4 l 4 nf 2 conn_gates 1 topc 0 botc 1
device xfeed $pmos 12.8 $row3_y w 4 l 4 nf 2 conn_gates 1 topc 0 botc 1
device xinv1p $pmos 23.7 $row3_y w 2 l 0.5 topc 0 botc 1
device xinv2p $pmos 27.3 $row3_y w 2 l 0.5 topc 0 botc 1

foreach {name drain} {xmbp VBP xfeed VBN} {
    foreach strip_x [strips $name D 2] {
        riser $strip_x [lindex [terminal $name D0] 1] $band($drain)
    }
}
lassign [terminal xmbp G] gate_x gate_y
via 1 2 $gate_x $gate_y
riser $gate_x $gate_y $band(VBP)
# xfeed takes VBP on its right-hand gate, away from the riser of xinv2n
set gate_x [expr {[lindex [terminal xfeed S1] 0] + 2.19}]
via 1 2 $gate_x $gate_y
riser $gate_x $gate_y $band(VBP)

foreach {name output input} {xinv1p FAST_B MODE xinv2p FAST FAST_B} {
    lassign [terminal $name D] drain_x drain_y
    riser $drain_x $drain_y $band($output)
    lassign [gate_tap $name 1.3] gate_x gate_y
    riser $gate_x $gate_y $band($input)
}

foreach {name side} {xmbp S1 xfeed S1 xinv1p S xinv2p S} {
    lassign [terminal $name $side] source_x source_y
    drop $source_x $source_y $well_top
}

# band tracks
foreach net {leg4 MODE VBN VBP FAST_B} {
    wire m3 0.3 [lindex $track_ends($band($net)) 0] $band($net) $column($net) $band($net)
}
wire m3 0.3 [lindex $track_ends($band(FAST)) 0] $band(FAST) $pad_x $band(FAST)

# Metal4 columns joining row 1, the band and the pad links
foreach net {leg4 MODE VBP} { lappend stops($net) $track($net) }
foreach net {leg4 MODE VBP VBN FAST_B} { lappend stops($net) $band($net) }
foreach net {MODE VBP VBN FAST_B} {
    lappend stops($net) $pad_y($net)
    wire m3 0.3 $column($net) $pad_y($net) $pad_x $pad_y($net)
}
foreach net [array names stops] {
    set ys [lsort -real $stops($net)]
    wire m4 0.3 $column($net) [lindex $ys 0] $column($net) [lindex $ys end]
    foreach y $ys { via 3 4 $column($net) $y }
}

# supplies from the ring edges
via 1 3 $ring_right $pad_y(VSS) 3 3
wire m3 1.4 $ring_right $pad_y(VSS) $pad_x $pad_y(VSS)
via 1 3 $well_right $pad_y(VDD) 3 3
wire m3 1.4 $well_right $pad_y(VDD) $pad_x $pad_y(VDD)

# ports
foreach port {VSS VDD} { port_pad $port $pad_x $pad_y($port) 3.0 }
foreach port {IBIAS MODE VBP FAST FAST_B VBN} { port_pad $port $pad_x $pad_y($port) }

finish vcom_bias
quit -noprompt
