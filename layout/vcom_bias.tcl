source [file join [file dirname [info script]] draw.tcl]
open_cell vcom_bias

set nmos sg13_hv_nmos
set pmos sg13_hv_pmos
set gate_low {botc 1 topc 0}
set gate_high {botc 0 topc 1}

# gate bar carried sideways on Metal1 to a Via1, clear of the strips of a short device
proc gate_tap {name dx} {
    lassign [terminal $name G] x y
    wire m1 0.16 $x $y [expr {$x + $dx}] $y
    via 1 2 [expr {$x + $dx}] $y
    return [list [expr {$x + $dx}] $y]
}

# gate of a long device straight to a track, dx along the bar from its middle
proc gate_riser {name track_y {dx 0}} {
    lassign [terminal $name G] x y
    set x [expr {$x + $dx}]
    via 1 2 $x $y
    riser $x $y $track_y
}

# strip to a ring edge on Metal2, which also covers the Metal2 minimum area of a short strip
proc tie {x y ring_y} {
    wire m2 0.2 $x $y $x $ring_y
    via 1 2 $x $ring_y
}

# a device's strip, by its terminal, to a ring edge or to a track
proc tie_strip {name side ring_y} { tie {*}[terminal $name $side] $ring_y }
proc riser_strip {name side track_y} { riser {*}[terminal $name $side] $track_y }

# Via2 of a strip onto the track that crosses it
proc land {x y} {
    via 2 3 $x $y
    reach $y $x
}

# Metal4 column from a via stack at (x, y1) up or down to a track at y2
proc column {x y1 y2 {from 3}} {
    via $from 4 $x $y1
    if {$from == 3} { reach $y1 $x }
    wire m4 0.3 $x $y1 $x $y2
    via 3 4 $x $y2
    reach $y2 $x
}

# neighbouring strips of one net joined on Metal2
proc bridge {left right} {
    lassign [terminal {*}$left] x1 y
    set x2 [lindex [terminal {*}$right] 0]
    rect m2 [expr {$x1 - 0.1}] [expr {$y - 0.15}] [expr {$x2 + 0.1}] [expr {$y + 0.15}]
}

# dummy gate to its outer strip (up is 1 for a gate above the strips, -1 below)
proc dummy_gate {name side up reach_y} {
    lassign [terminal $name $side] strip_x strip_y
    set gate_y [lindex [terminal $name G] 1]
    set outer [expr {$side eq "D" ? $strip_x - 0.15 : $strip_x + 0.15}]
    set inner [expr {$side eq "D" ? $strip_x + 0.6 : $strip_x - 0.6}]
    rect m1 $outer [expr {$strip_y + $up * $reach_y}] $inner [expr {$gate_y + $up * 0.08}]
}

# rings
set ring_left 0.8
set ring_right 112.3
set tie_bottom 0.6
set tie_low 20.4
set tie_high 44.6
set tie_top 48.25
set tie_keepers 51.4
set well_left 2.8
set well_right 110.3
set well_bottom 24.5
set well_top 35.5

# rows: mirror units, NMOS bias with the cascodes, PMOS, logic NMOS, keepers
set row_a_y 1.8
set row_b_top 19.5
set pmos_bottom 25.3
set pmos_top 34.54
set logic_bottom 45.8
set keeper_bottom 49.45

# Metal3 tracks over row A and row B, and in the bands below and above the N-well
array set over_a {VBN 4.6 VBP 6.6 leg4 7.6 ref 8.6}
array set over_b {leg1 16.7 ref 17.4 IBIAS 18.1 legs 18.8}
array set band1 {VBN 21.1 DET 21.8 VBP 22.5}
array set band2 {SLEEP_B 36.2 FAST 36.9 FAST_B 37.6 MODE 38.3 SLEEP 39.0 EN 39.7 DET 40.4 HOLD_B 41.1 HOLD 41.8 DIS 42.5 DIS_B 43.2 DCHG 43.9}

# pads on the right edge and the Metal4 columns of the logic pads
set pad_x 115.8
array set pad_y {VSS 1.3 VBN 4.6 VBP 6.6 IBIAS 18.1 DCHG 22.6 DIS 24.6 VDD 28.0 EN 31.2 MODE 33.2 FAST_B 35.0 FAST 45.3 HOLD_B 47.1 HOLD 48.9}
array set pad_column {EN 100.0 MODE 101.0 FAST_B 102.0 FAST 103.0 HOLD_B 104.0 HOLD 105.0 DIS 106.0 DCHG 107.0}

tie_ring $ring_left $tie_bottom $ring_right $tie_low
tie_ring $ring_left $tie_low $ring_right $tie_high
tie_ring $ring_left $tie_high $ring_right $tie_top
tie_ring $ring_left $tie_top $ring_right $tie_keepers
well_ring $well_left $well_bottom $well_right $well_top

# Row A: reference mirror, 8u/8u units
set row_a {unit_dummy_left xleg4_1 xleg4_2 xmref_1 xmref_2 xmref_3 xleg1 xmref_4 xmref_5 xleg4_3 xleg4_4 unit_dummy_right}
set x 2.0
foreach name $row_a {
    device $name $nmos $x $row_a_y w 8 l 8 botc 0
    set x [expr {$x + 9.1}]
}

foreach name $row_a {
    lassign [terminal $name D] drain strip_y
    set source [lindex [terminal $name S] 0]
    set bottom [expr {$strip_y - 3.9}]
    drop $source $tie_bottom $bottom
    switch -glob $name {
        unit_dummy* { drop $drain $tie_bottom $bottom }
        xmref*      { land $drain $over_a(ref) }
        xleg4*      { land $drain $over_a(leg4) }
    }
}
dummy_gate unit_dummy_left D 1 3.6
dummy_gate unit_dummy_right S 1 3.6

# common gate line on ref, the diode tap in the middle unit
set row_a_gate [lindex [terminal xleg4_1 G] 1]
set line_left [expr {[lindex [terminal xleg4_1 G] 0] - 3.98}]
set line_right [expr {[lindex [terminal xleg4_4 G] 0] + 3.98}]
rect m1 $line_left [expr {$row_a_gate - 0.08}] $line_right [expr {$row_a_gate + 0.08}]
gate_riser xmref_3 $over_a(ref)

# Row B: NMOS master diode as two units in series, detector sink, switches and clamp, gates below
set x 2.0
foreach {name width length gap} {xmbn 8 4 0.42 xmbn2 8 4 0.42 xdetn 4 4 0.42 xcvn 1 0.5 1.52 xsleep 2 0.5 1.52 xsw4 2 0.5 0} {
    lassign [device $name $nmos $x [expr {$row_b_top - $width - 0.55}] w $width l $length {*}$gate_low] - - right
    set x [expr {$right + $gap}]
}

foreach {name drain} {xmbn VBN xdetn DET xcvn VBN xsleep VBP} {
    riser_strip $name D $band1($drain)
}
foreach name {xmbn xmbn2 xdetn} {
    gate_riser $name $band1(VBN)
}
foreach name {xmbn2 xdetn} {
    lassign [terminal $name S] strip_x strip_y
    drop $strip_x [expr {$strip_y + 1.9}] $tie_low
}
bridge {xmbn S} {xmbn2 D}
tie_strip xcvn S $tie_low
land [lindex [terminal xsleep S] 0] $over_b(legs)
land [lindex [terminal xsw4 D] 0] $over_b(legs)

# Switch gates rise on Metal4 straight to the logic band, which keeps SLEEP, SLEEP_B and FAST off the VBP and VBN tracks.
foreach {name net} {xcvn SLEEP xsleep SLEEP_B xsw4 FAST} {
    lassign [gate_tap $name 1.3] tap_x tap_y
    column $tap_x $tap_y $band2($net) 2
}
# leg4 leaves the switch below the legs track
set x [lindex [terminal xsw4 S] 0]
column $x 17.7 $over_a(leg4) 2

# cascode row, the xleg1 cascode among the reference cascodes, as in row A
set cascodes {cascode_dummy_left xmrc_1 xmrc_2 xmrc_3 xlc1 xmrc_4 xmrc_5 cascode_dummy_right}
set x 36.2
foreach name $cascodes {
    device $name $nmos $x [expr {$row_b_top - 4.55}] w 4 l 4 {*}$gate_low
    set x [expr {$x + 5.1}]
}

foreach name $cascodes {
    lassign [terminal $name D] drain strip_y
    set source [lindex [terminal $name S] 0]
    switch -glob $name {
        cascode_dummy* {
            drop $drain [expr {$strip_y + 1.9}] $tie_low
            drop $source [expr {$strip_y + 1.9}] $tie_low
        }
        xmrc* {
            land $drain $over_b(IBIAS)
            land $source $over_b(ref)
        }
        xlc1 {
            land $drain $over_b(legs)
            land $source $over_b(leg1)
        }
    }
}
dummy_gate cascode_dummy_left D -1 1.6
dummy_gate cascode_dummy_right S -1 1.6

# common gate line on IBIAS, the diode tap in xmrc_2
set gate_y [lindex [terminal xmrc_1 G] 1]
set line_left [expr {[lindex [terminal xmrc_1 G] 0] - 1.98}]
set line_right [expr {[lindex [terminal xmrc_5 G] 0] + 1.98}]
rect m1 $line_left [expr {$gate_y - 0.08}] $line_right [expr {$gate_y + 0.08}]
gate_riser xmrc_2 $over_b(IBIAS)

# cascode sources down to the mirror drains
column [lindex [terminal xmrc_2 S] 0] $over_b(ref) $over_a(ref)
set x [lindex [terminal xleg1 D] 0]
column $x 5.6 $over_b(leg1) 2

# Weak pull-downs over units of row A, each gate straight down to the ref line
foreach {name x net} {xmpd 83.9 MODE xepd 93.0 EN} {
    device $name $nmos $x [expr {$row_b_top - 1.05}] w 0.5 l 8 {*}$gate_low
    lassign [terminal $name G] gate_x gate_y
    via 1 2 $gate_x $gate_y
    wire m2 0.2 $gate_x $gate_y $gate_x $row_a_gate
    via 1 2 $gate_x $row_a_gate
    lassign [terminal $name D] strip_x strip_y
    column $strip_x $strip_y $band2($net) 2
    tie_strip $name S $tie_low
}

# PMOS row, analog part: PMOS master diodes side by side, detector source and clamps, gates below
set x 4.22
foreach {name width length fingers gap} {xmbp 8 8 2 0.42 xfeed 8 8 2 0.42 xdetp 4 4 1 0.42 xdets 1 0.5 1 0.42 xcvp 1 0.5 1 0} {
    lassign [device $name $pmos [expr {$x - 0.62}] $pmos_bottom w $width l $length nf $fingers conn_gates 1 {*}$gate_low] - - right
    set x [expr {$right - 0.62 + $gap}]
}

foreach {name drain width fingers} {xmbp VBP 8 2 xfeed VBN 8 2 xdetp DET 4 1} {
    set strip_y [lindex [terminal $name [expr {$fingers > 1 ? "D0" : "D"}]] 1]
    foreach strip_x [strips $name D $fingers] {
        riser $strip_x $strip_y $band1($drain)
    }
    gate_riser $name $band1(VBP)
    foreach strip_x [strips $name S $fingers] {
        drop $strip_x [expr {$strip_y + $width / 2.0 - 0.1}] $well_top
    }
}
foreach {name drain} {xdets DET xcvp VBP} {
    riser_strip $name D $band1($drain)
    tie_strip $name S $well_top
}
lassign [terminal xdets G] left gate_y
set right [lindex [terminal xcvp G] 0]
wire m1 0.16 $left $gate_y $right $gate_y
lassign [gate_tap xcvp 1.3] tap_x tap_y
column $tap_x $tap_y $band2(SLEEP_B) 2

# DET up to the logic band
column [lindex [terminal xdets D] 0] $band1(DET) $band2(DET)

# VBN and VBP down the left edge to their pad tracks over row A
column 1.1 $band1(VBN) $over_a(VBN)
column 1.9 $band1(VBP) $over_a(VBP)

# PMOS row, logic part: Schmitt trigger PMOS, then the inverters and the NOR, gates above
set x 48.6
set logic_p {
    xstp1  0.5 4    0.42
    xstp2  0.5 4    0.42
    xstfp  0.5 10   1.52
    xslp   2   0.5  1.42
    xinv1p 2   0.5  1.42
    xinv2p 2   0.5  2.22
    xhp1   2   0.5  0.42
    xhp2   2   0.5  1.62
    xhip   2   0.5  1.42
    xdin1p 2   0.5  2.22
    xdcp1  2   0.5  0.42
    xdcp2  2   0.5  0
}
foreach {name width length gap} $logic_p {
    set y [expr {$pmos_top - $width - 1.24}]
    lassign [device $name $pmos [expr {$x - 0.62}] $y w $width l $length {*}$gate_high] - - right
    set x [expr {$right - 0.62 + $gap}]
}

# Logic NMOS row: Schmitt trigger NMOS, then the inverters and the NOR, gates below
set x 3.0
set logic_n {
    xstfn  0.5 40   0.42
    xstn2  0.5 12   0.42
    xstn1  0.5 12   1.12
    xsln   1   0.5  1.42
    xinv1n 1   0.5  1.42
    xinv2n 1   0.5  2.22
    xhn1   1   0.5  0.42
    xhn2   1   0.5  1.62
    xhin   1   0.5  1.42
    xdin1n 1   0.5  2.22
    xdcn1  1   0.5  0.42
    xdcn2  1   0.5  0
}
foreach {name width length gap} $logic_n {
    lassign [device $name $nmos $x $logic_bottom w $width l $length {*}$gate_low] - - right
    set x [expr {$right + $gap}]
}

# stp and stn as bridged neighbours, and a Metal3 jumper over the middle device to the third strip
bridge {xstp1 S} {xstp2 D}
bridge {xstfn S} {xstn2 D}
foreach {from to} {{xstp2 D} {xstfp D} {xstn2 D} {xstn1 D}} {
    lassign [terminal {*}$from] x1 y
    set x2 [lindex [terminal {*}$to] 0]
    via 2 3 $x1 $y
    via 2 3 $x2 $y
    wire m3 0.3 $x1 $y $x2 $y
}

# Schmitt trigger strips and gates
tie_strip xstp1 D $well_top
riser_strip xstp2 S $band2(SLEEP)
# xstfp sinks to VSS, so its Metal2 crosses the logic band to the tie edge above
tie_strip xstfp S $tie_high
foreach name {xstp1 xstp2} { gate_riser $name $band2(EN) }
gate_riser xstfp $band2(SLEEP)

# xstfn's drain is VDD, taken down across the logic band to the N-well edge
lassign [terminal xstfn D] strip_x strip_y
tie $strip_x $strip_y $well_top
# the via sits near the ring corner, so its pad is run out to the corner to avoid a Metal1 notch
rect m1 [expr {$well_left - 0.08}] [expr {$well_top - 0.2}] $strip_x [expr {$well_top + 0.2}]
riser_strip xstn2 S $band2(SLEEP)
tie_strip xstn1 S $tie_top
# xstn2 takes EN off the middle of its bar, where xstp1's riser lands on the same track
gate_riser xstn2 $band2(EN) -1.0
gate_riser xstn1 $band2(EN)
set gate_y [lindex [terminal xstfn G] 1]
via 1 2 30.0 $gate_y
riser 30.0 $gate_y $band2(SLEEP)

# inverters, whose P and N drains share an x as do their gate taps
foreach {p n output input} {xslp xsln SLEEP_B SLEEP xinv1p xinv1n FAST_B MODE xinv2p xinv2n FAST FAST_B xhip xhin HOLD HOLD_B xdin1p xdin1n DIS_B DIS} {
    foreach name [list $p $n] rail [list $well_top $tie_top] {
        riser_strip $name D $band2($output)
        tie_strip $name S $rail
        lassign [gate_tap $name 1.3] tap_x tap_y
        riser $tap_x $tap_y $band2($input)
    }
}

# NOR with the series node and the output bridged between the halves, first input tapped left
proc nor_gate {p1 p2 n1 n2 output left right} {
    global band2 well_top tie_top
    bridge [list $p1 S] [list $p2 D]
    bridge [list $n1 S] [list $n2 D]
    tie_strip $p1 D $well_top
    riser_strip $p2 S $band2($output)
    tie_strip $n1 D $tie_top
    riser_strip $n1 S $band2($output)
    tie_strip $n2 S $tie_top
    foreach {name dx net} [list $p1 -1.3 $left $n1 -1.3 $left $p2 1.3 $right $n2 1.3 $right] {
        lassign [gate_tap $name $dx] tap_x tap_y
        riser $tap_x $tap_y $band2($net)
    }
}
nor_gate xhp1 xhp2 xhn1 xhn2 HOLD_B SLEEP DET
nor_gate xdcp1 xdcp2 xdcn1 xdcn2 DCHG SLEEP_B DIS_B

# The logic NMOS row has no room for the two 20 um keepers, so they get a row of their own above it
# and reach the band on Metal4 columns that pass over that row.
foreach {name x source drain net gate} {xekp 55.0 S D EN SLEEP xdkp 78.0 D S DIS DIS_B} {
    device $name $nmos $x $keeper_bottom w 0.5 l 20 {*}$gate_low
    tie_strip $name $source $tie_keepers
    lassign [terminal $name $drain] strip_x strip_y
    column $strip_x $strip_y $band2($net) 2
    lassign [terminal $name G] gate_x gate_y
    via 1 2 $gate_x $gate_y
    column $gate_x $gate_y $band2($gate) 2
}

# logic pads through their own columns, clear of the band
foreach net {EN MODE FAST_B FAST HOLD_B HOLD DIS DCHG} {
    column $pad_column($net) $band2($net) $pad_y($net)
    reach $pad_y($net) $pad_x
}

# analog pads at the ends of their tracks
foreach y [list $over_a(VBN) $over_a(VBP) $over_b(IBIAS)] { reach $y $pad_x }

# tracks
foreach {y ends} [array get track_ends] {
    lassign $ends left right
    wire m3 0.3 $left $y $right $y
}

# supplies from the ring edges
via 1 3 $ring_right $pad_y(VSS) 3 3
wire m3 1.4 $ring_right $pad_y(VSS) $pad_x $pad_y(VSS)
via 1 3 $well_right $pad_y(VDD) 3 3
wire m3 1.4 $well_right $pad_y(VDD) $pad_x $pad_y(VDD)

# ports
foreach port {VSS VDD} { port_pad $port $pad_x $pad_y($port) 3.0 }
foreach port {IBIAS MODE EN VBP VBN FAST FAST_B HOLD HOLD_B DIS DCHG} { port_pad $port $pad_x $pad_y($port) }

finish vcom_bias
quit -noprompt
