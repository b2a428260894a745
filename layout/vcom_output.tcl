source [file join [file dirname [info script]] draw.tcl]
open_cell vcom_output

# substrate tie row, one side of the kit's guard ring
proc tie_row {x1 y1 x2 y2} {
    tech unlock *
    box ${x1}um ${y1}um ${x2}um ${y2}um
    box grow c 0.08um
    paint m1
    pushbox
    if {$x1 == $x2} { box grow n -0.3um; box grow s -0.3um } else { box grow e -0.3um; box grow w -0.3um }
    paint hvpsc
    popbox
    box grow c 0.07um
    paint hvpsd
    tech revert
}

# Outline
set right 73.3
set top 54.96
set well_left 25.4
set well_right 45.1
set well_bottom 27.36
set well_top 51.96
set pad_x 70.5

# Gate resistor array
# Strips 1 to 10 are RGN and 11 to 20 RGP, each 50 um, with dummies 0 and 21.
# RGP starts and ends on the top heads, next to the PMOS, and RGN on the bottom heads.
set strip_count 22
set array_box [device rg rppd 1.5 2.05 w 0.5 l 50 nx $strip_count bar 0 guard 0 vias 0]
# Magic leaves EXTBlock out of the GDS around rppd, so we give it as a mask hint over the array.
lassign $array_box x1 y1 x2 y2
property MASKHINTS_EXTBLOCK [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
for {set i 0} {$i < $strip_count} {incr i} {
    lassign [terminal rg R1_$i] strip_x($i) head_top
    set head_bottom [lindex [terminal rg R2_$i] 1]
}
proc join_heads {a b y} {
    global strip_x
    rect m1 [expr {$strip_x($a) - 0.23}] [expr {$y - 0.145}] [expr {$strip_x($b) + 0.23}] [expr {$y + 0.145}]
}
foreach {a b} {1 2 3 4 5 6 7 8 9 10 12 13 14 15 16 17 18 19} { join_heads $a $b $head_top }
foreach {a b} {2 3 4 5 6 7 8 9 11 12 13 14 15 16 17 18 19 20} { join_heads $a $b $head_bottom }

# Dummy strips to the tie ring
foreach i {0 21} {
    wire m1 0.3 $strip_x($i) 0 $strip_x($i) $head_bottom
    wire m1 0.3 $strip_x($i) $head_top $strip_x($i) $top
}

# Channel lines at the array ends
set gp_y $head_top
set gpm_y [expr {$head_top + 0.7}]
set xp_y [expr {$head_top + 1.4}]
set gn_y $head_bottom
set gnm_y [expr {$head_bottom - 0.7}]
set xn_y [expr {$head_bottom - 1.4}]

via 1 3 $strip_x(20) $gp_y
# The fast-mode taps sit three strips in, on the far heads, so each rises or falls over the array on Metal2.
set x [expr {($strip_x(17) + $strip_x(18)) / 2.0}]
via 1 2 $x $head_bottom
wire m2 0.3 $x $head_bottom $x $gpm_y
via 2 3 $x $gpm_y
set gpm_start $x
wire m1 0.3 $strip_x(11) $head_top $strip_x(11) $xp_y
via 1 3 $strip_x(11) $xp_y

via 1 3 $strip_x(10) $gn_y
set x [expr {($strip_x(7) + $strip_x(8)) / 2.0}]
via 1 2 $x $head_top
wire m2 0.3 $x $head_top $x $gnm_y
via 2 3 $x $gnm_y
set gnm_start $x
wire m1 0.3 $strip_x(1) $head_bottom $strip_x(1) $xn_y
via 1 3 $strip_x(1) $xn_y

# Rings
tie_ring 0 0 $right $top
well_ring $well_left $well_bottom $well_right $well_top
tie_row 25.0 0 25.0 25.0

# Tie row under the well
# In the GDS the well reaches 0.62 um beyond its tap diffusion, and a substrate tie must stay 0.62 um
# from it (NW.f1). The short joint to the row at x = 25 leaves that row's contact cuts clear of the ring's.
set row_under_well [expr {$well_bottom - 1.6}]
tie_row 25.0 25.0 25.0 $row_under_well
tie_row 25.0 $row_under_well [expr {$well_right + 1.0}] $row_under_well

# PMOS row A: switch, replica and MOP, aligned at the top
set row_a_top [expr {$well_top - 0.7}]
set row_a [expr {$row_a_top - 13.24}]
device sgp sg13_hv_pmos 25.7 [expr {$row_a_top - 3.24}] w 2 l 0.5 nf 1
device rpd sg13_hv_pmos 28.6 $row_a w 12 l 0.5 nf 2 conn_gates 1
device mop sg13_hv_pmos 32.3 $row_a w 12 l 0.5 nf 8 conn_gates 1

# PMOS row B: MON replica current source
set row_b [expr {$well_bottom + 0.9}]
device rnf sg13_hv_pmos 25.7 $row_b w 8 l 4 nf 4 conn_gates 1

# NMOS rows: switch, replica, MON, then MOP replica current source
set row_n1 [expr {$head_bottom + 0.7}]
device sgn sg13_hv_nmos 26.0 $row_n1 w 2 l 0.5 nf 1
device rnd sg13_hv_nmos 27.8 $row_n1 w 10 l 1 nf 1
set mon_box [device mon sg13_hv_nmos 31.4 $row_n1 w 10 l 1 nf 4 conn_gates 1]
set row_n2 16.36
device rpf sg13_hv_nmos 26.0 $row_n2 w 8 l 4 nf 2 conn_gates 1

# Gate clamps, right of MON's ring and right of MOP in the well
device cgn sg13_hv_nmos 41.0 2.33 w 1 l 0.5 nf 1
device cgp sg13_hv_pmos 42.3 [expr {$row_a_top - 3.24}] w 1 l 0.5 nf 1

# Guard ring of MON
# MON drives the pad, so the SG13G2 layout rules (section 7.2.1, latch-up) ask for a ring of its own and a
# double ring towards the PMOS, which the top side of this ring makes with the tie row under the well.
# The free space right of this ring, and right of MOP in the well, is kept for the gate pull switches.
lassign $mon_box x1 y1 x2 y2
set mon_ring [list [expr {$x1 - 0.75}] [expr {$head_bottom - 1.0}] [expr {$x2 + 0.75}] [expr {$y2 + 1.2}]]
tie_ring {*}$mon_ring

# Vertical runs
set xp_x 23.6
set xn_x 24.4
set vout_x 63.0
set vdd_x 65.3
set vss_x 67.6

# Rails and output straps
set vdd_a 41.5
set vout_a 47.0
set vdd_b 30.5
set xn_b 35.5
set vss_n1 6.5
set vout_n1 11.0
set vss_n2 18.5
set xp_n2 23.5

# Discharge switch
# It sits right of the MOP replica source, between MON's ring and the tie row under the well, with
# its VSS pad under that source's VSS strap. The vertical runs and pads are beyond it.
set discharge_pads [cell_labels vcom_discharge]
set discharge_x 35.8
set discharge_y [expr {$vss_n2 - [lindex [dict get $discharge_pads VSS] 1]}]
box 0 0 0 0
getcell vcom_discharge child 0 0 parent [format %.3fum $discharge_x] [format %.3fum $discharge_y]
foreach name {VOUT DCHG} {
    lassign [dict get $discharge_pads $name] x y
    set discharge_pad($name) [list [expr {$discharge_x + $x}] [expr {$discharge_y + $y}]]
}
set vout_pad [lindex $discharge_pad(VOUT) 1]
set dchg_y [lindex $discharge_pad(DCHG) 1]
wire m4 0.4 [lindex $discharge_pad(DCHG) 0] $dchg_y $pad_x $dchg_y

# Straps
foreach x [strap mop S 8 $vdd_a 2.0] { via 2 3 $x $vdd_a 1 3 }
foreach x [strap rpd S 2 $vdd_a 2.0] { via 2 3 $x $vdd_a 1 3 }
wire m3 2.0 [lindex [strips rpd S 2] 0] $vdd_a [expr {$pad_x + 0.95}] $vdd_a
foreach x [strap mop D 8 $vout_a 2.0] { via 2 3 $x $vout_a 1 3 }
wire m3 2.0 [lindex [strips mop D 8] 0] $vout_a $vout_x $vout_a

foreach x [strap rnf S 4 $vdd_b 2.0] { via 2 3 $x $vdd_b 1 3 }
wire m3 2.0 [lindex [strips rnf S 4] 0] $vdd_b $vdd_x $vdd_b
strap rnf D 4 $xn_b 0.4
wire m3 0.4 $xn_x $xn_b [lindex [strips rnf D 4] end] $xn_b

foreach x [strap mon S 4 $vss_n1 2.0] { via 2 3 $x $vss_n1 1 3 }
foreach x [strap rnd S 1 $vss_n1 2.0] { via 2 3 $x $vss_n1 1 3 }
wire m3 2.0 [lindex [strips rnd S 1] 0] $vss_n1 [expr {$right - 0.8}] $vss_n1
foreach x [strap mon D 4 $vout_n1 2.0] { via 2 3 $x $vout_n1 1 3 }
wire m3 2.0 [lindex [strips mon D 4] 0] $vout_n1 $vout_x $vout_n1

foreach x [strap rpf S 2 $vss_n2 2.0] { via 2 3 $x $vss_n2 1 3 }
wire m3 2.0 [lindex [strips rpf S 2] 0] $vss_n2 $vss_x $vss_n2
strap rpf D 2 $xp_n2 0.4
wire m3 0.4 $xp_x $xp_n2 [lindex [strips rpf D 2] end] $xp_n2

wire m2 2.0 $vout_x $vout_n1 $vout_x $vout_a
foreach y [list $vout_n1 $vout_a $vout_pad] { via 2 3 $vout_x $y 3 3 }
wire m3 2.0 [lindex $discharge_pad(VOUT) 0] $vout_pad [expr {$pad_x + 0.95}] $vout_pad
wire m2 2.0 $vdd_x $vdd_b $vdd_x $vdd_a
foreach y [list $vdd_b $vdd_a] { via 2 3 $vdd_x $y 3 3 }
wire m2 2.0 $vss_x 1.0 $vss_x $vss_n2
foreach y [list $vss_n1 $vss_n2] { via 2 3 $vss_x $y 3 3 }
via 1 2 $vss_x 0 3 1

# Well and ring ties
foreach y [list $vdd_a $vdd_b] { via 1 3 $well_right $y 1 3 }
via 1 3 $right $vss_n1 1 3
foreach x [list [lindex $mon_ring 0] [lindex $mon_ring 2]] { via 1 3 $x $vss_n1 1 3 }

# Diode connections
lassign [terminal rpd D0] x y
set gate_y [lindex [terminal rpd G] 1]
rect m1 [expr {$x - 0.15}] [expr {$y + 5.8}] [expr {$x + 0.15}] [expr {$gate_y + 0.08}]
lassign [terminal rnd D] x y
set gate_y [lindex [terminal rnd G] 1]
rect m1 [expr {$x - 0.15}] [expr {$y + 4.8}] [expr {$x + 0.4}] [expr {$gate_y + 0.08}]

# Gate resistor nodes
proc drop_to_line {name side nf line_y} {
    global device_origin
    set y [lindex $device_origin($name) 1]
    foreach x [strips $name $side $nf] {
        via 2 3 $x $line_y
        wire m2 0.2 $x $line_y $x $y
    }
}
drop_to_line sgp D 1 $gpm_y
drop_to_line sgp S 1 $xp_y
drop_to_line rpd D 2 $xp_y
wire m3 0.4 $gpm_start $gpm_y [lindex [terminal sgp D] 0] $gpm_y
wire m3 0.4 $strip_x(11) $xp_y [lindex [strips rpd D 2] end] $xp_y
via 2 3 $xp_x $xp_y
wire m2 0.3 $xp_x $xp_n2 $xp_x $xp_y
via 2 3 $xp_x $xp_n2

drop_to_line sgn D 1 $gnm_y
drop_to_line sgn S 1 $xn_y
drop_to_line rnd D 1 $xn_y
wire m3 0.4 $gnm_start $gnm_y [lindex [terminal sgn D] 0] $gnm_y
wire m3 0.4 $strip_x(1) $xn_y [lindex [terminal rnd D] 0] $xn_y
via 2 3 $xn_x $xn_y
wire m2 0.3 $xn_x $xn_y $xn_x $xn_b
via 2 3 $xn_x $xn_b

drop_to_line cgn D 1 $gn_y
drop_to_line cgn S 1 $vss_n1
drop_to_line cgp D 1 $gp_y
drop_to_line cgp S 1 $vdd_a

# Output gates
# The via sits above the gate bar, because on the bar its pads come too close to the strips.
lassign [terminal mop G] x y
set x [lindex $device_origin(mop) 0]
set via_y [expr {$y + 0.45}]
rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $via_y
via 1 2 $x $via_y
wire m2 0.3 $x $via_y $x $gp_y
via 2 3 $x $gp_y
wire m3 0.4 $strip_x(20) $gp_y $pad_x $gp_y

set x [lindex $device_origin(mon) 0]
set y [expr {2 * [lindex $device_origin(mon) 1] - [lindex [terminal mon G] 1]}]
rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $gn_y
via 1 3 $x $gn_y
wire m3 0.4 $strip_x(10) $gn_y $pad_x $gn_y

# Spare gate contacts of the switches
# The unused contact of a one-finger gate is below the Metal1 minimum area on its own.
foreach {name side} {sgn -1 sgp 1 cgn -1 cgp -1} {
    lassign $device_origin($name) x oy
    set y [expr {$oy + $side * abs([lindex [terminal $name G] 1] - $oy)}]
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.08 * $side}] [expr {$x + 0.23}] [expr {$y + 0.28 * $side}]
}

# Bias and mode gates, each straight to its pad on Metal4
proc gate_to_pad {name pad_y pad_x} {
    global device_origin
    lassign $device_origin($name) x oy
    set gate_y [lindex [terminal $name G] 1]
    if {$pad_y < $oy} { set gate_y [expr {2 * $oy - $gate_y}] }
    rect m1 [expr {$x - 0.2}] $gate_y [expr {$x + 0.2}] $pad_y
    via 1 4 $x $pad_y
    wire m4 0.4 $x $pad_y $pad_x $pad_y
}
set fast_y 11.5
set vbn_y [expr {$row_n2 - 0.3}]
set vbp_y [expr {$row_b - 0.05}]
set fast_b_y [expr {$row_a_top - 3.24 - 0.05}]
gate_to_pad sgn $fast_y $pad_x
gate_to_pad rpf $vbn_y $pad_x
gate_to_pad rnf $vbp_y $pad_x
gate_to_pad sgp $fast_b_y $pad_x

# Clamp gates up from their top contact to a via stack beside it, clear of both strips' risers
foreach {name dx dy} {cgn -0.14 0.33 cgp 0.14 0.44} {
    lassign [terminal $name G] x y
    set via_x [expr {$x + $dx}]
    set via_y [expr {$y + $dy}]
    rect m1 [expr {min($x, $via_x) - 0.2}] [expr {$y - 0.08}] [expr {max($x, $via_x) + 0.2}] [expr {$via_y + 0.2}]
    via 1 4 $via_x $via_y
    wire m4 0.4 $via_x $via_y $pad_x $via_y
    set clamp_y($name) $via_y
}

# Ports
foreach y [list $gn_y $gp_y] { via 3 4 $pad_x $y }
foreach {name y} [list GN $gn_y HOLD $clamp_y(cgn) FAST $fast_y VBN $vbn_y VBP $vbp_y FAST_B $fast_b_y HOLD_B $clamp_y(cgp) GP $gp_y DCHG $dchg_y] {
    pin $name m4 $pad_x $y 1.0
}
foreach {name y} [list VSS $vss_n1 VOUT $vout_pad VDD $vdd_a] {
    via 3 4 $pad_x $y 4 4
    pin $name m4 $pad_x $y 3.0
}

finish vcom_output
quit -noprompt
