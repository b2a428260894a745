source [file join [file dirname [info script]] draw.tcl]
open_cell vcom_discharge

# Switch row, array start and pads
set switch_y 3.5
set strip_left 4.61
set pad_y(VSS) 1.6
set pad_y(VOUT) 4.1
set pad_y(DCHG) 6.5

# RDIS, 86 um as 20 strips of 4.3 um in series
# The generator rounds a strip's length to 10 nm, so the count is one that divides 86 um exactly.
# VOUT enters the right strip at its bottom head, and the left strip ends at the switches.
set strip_count 20
set last [expr {$strip_count - 1}]
set array_box [device rdis rppd $strip_left 1.0 w 0.5 l 4.3 nx $strip_count bar 0 guard 0 vias 0]
lassign $array_box x1 y1 x2 y2
property MASKHINTS_EXTBLOCK [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
for {set i 0} {$i < $strip_count} {incr i} {
    lassign [terminal rdis R1_$i] strip_x($i) head_top
    set head_bottom [lindex [terminal rdis R2_$i] 1]
}
for {set i 1} {$i < $strip_count} {incr i} {
    set y [expr {$i % 2 ? $head_top : $head_bottom}]
    rect m1 [expr {$strip_x([expr {$i - 1}]) - 0.23}] [expr {$y - 0.145}] [expr {$strip_x($i) + 0.23}] [expr {$y + 0.145}]
}

set pad_x [expr {$strip_x($last) + 1.2}]
set right [expr {$pad_x + 1.0}]
set top [expr {$y2 + 1.0}]

# Switches, sw1 on the resistor side
device sw2 sg13_hv_nmos 0.75 [expr {$switch_y - 1.37}] w 2 l 0.5 nf 1
device sw1 sg13_hv_nmos 2.43 [expr {$switch_y - 1.37}] w 2 l 0.5 nf 1

tie_ring 0 0 $right $top

# Inner nodes and VSS
set sw1_strip [lindex [terminal sw1 S] 0]
wire m1 0.3 $strip_x(0) $head_bottom $strip_x(0) $switch_y
wire m1 0.3 $sw1_strip $switch_y $strip_x(0) $switch_y
wire m1 0.3 [lindex [terminal sw2 S] 0] $switch_y [lindex [terminal sw1 D] 0] $switch_y
wire m1 0.3 0 $switch_y [lindex [terminal sw2 D] 0] $switch_y

# Gates up to the DCHG line
foreach name {sw2 sw1} {
    lassign [terminal $name G] x y
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.08}] [expr {$x + 0.2}] $pad_y(DCHG)
    via 1 2 $x $pad_y(DCHG)
}
wire m2 0.3 [lindex [terminal sw2 G] 0] $pad_y(DCHG) $pad_x $pad_y(DCHG)
via 2 4 $pad_x $pad_y(DCHG)

# Spare bottom gate contacts
# The unused contact of a one-finger gate is below the Metal1 minimum area on its own.
foreach name {sw2 sw1} {
    lassign $device_origin($name) x oy
    set y [expr {2 * $oy - [lindex [terminal $name G] 1]}]
    rect m1 [expr {$x - 0.23}] [expr {$y + 0.08}] [expr {$x + 0.23}] [expr {$y - 0.28}]
}

# VOUT from the bottom head of the right strip
via 1 2 $strip_x($last) $head_bottom
wire m2 0.3 $strip_x($last) $head_bottom $strip_x($last) $pad_y(VOUT)
wire m2 0.3 $strip_x($last) $pad_y(VOUT) $pad_x $pad_y(VOUT)
via 2 4 $pad_x $pad_y(VOUT)

# VSS from the ring's right side
wire m1 0.3 $pad_x $pad_y(VSS) $right $pad_y(VSS)
via 1 4 $pad_x $pad_y(VSS)

# Ports
foreach port {VSS VOUT DCHG} { pin $port m4 $pad_x $pad_y($port) 1.0 }

finish vcom_discharge
quit -noprompt
