source [file join [file dirname [info script]] draw.tcl]
open_cell vcom_adaptive_bias

set nmos sg13_hv_nmos
set pmos sg13_hv_pmos

# rings and rows
set ring_left 0.8
set ring_right 58.5
set tie_bottom 0.6
set tie_top 11.2
set well_bottom 17.0
set well_top 28.0
set nmos_top 10.3
set pmos_bottom 17.8

# Metal3 band between the rows, NMOS-side nets low and PMOS-side nets high
# Internal nets take the heights of the VBP and NTAIL pad links, because their tracks stop short of the columns.
array set band {VBN 11.9 NTAIL 12.6 psen 13.3 nsrc 14.0 VIN 14.7 PTAIL 15.4 VBP 16.1 nsen 16.8 psrc 17.5}

# Metal4 columns and the pad column
array set column {VIN 60.0 VBN 61.0 VBP 62.0 NTAIL 63.0 PTAIL 64.0}
set pad_x 67.5
array set pad_y {VSS 1.3 VIN 5.5 VBN 9.5 VBP 13.5 NTAIL 17.5 PTAIL 21.5 VDD 25.5}

tie_ring $ring_left $tie_bottom $ring_right $tie_top
well_ring $ring_left $well_bottom $ring_right $well_top

# NMOS row, tops aligned: P-sense diode and its NTAIL copy interdigitated, then the tail
# diode, the N sense path and the PTAIL source
# name  x  width length fingers  drain gate source
set nmos_row {
    ndummy_left   2.0 2 4 1  VSS   VSS   VSS
    xnsubm_1      7.1 2 4 1  NTAIL line  VSS
    xpsd_1       12.2 2 4 1  psen  line  VSS
    xpsd_2       17.3 2 4 1  psen  line  VSS
    xnsubm_2     22.4 2 4 1  NTAIL line  VSS
    ndummy_right 27.5 2 4 1  VSS   VSS   VSS
    xntd         33.0 4 4 1  NTAIL NTAIL VSS
    xnst         38.1 4 4 1  nsrc  VBN   VSS
    xnse         44.6 8 1 1  nsen  VIN   nsrc
    xpsub2       46.7 8 4 1  PTAIL VBN   VSS
}

# PMOS row, bottoms aligned: N-sense diode and its PTAIL copy, the tail diode, the NTAIL
# source and the P sense path. The x is that of the diffusion; every PMOS cell carries
# 0.62 um of N-well on each side.
set pmos_row {
    pdummy_left   2.0 4 4 1  VDD   VDD   VDD
    xpsubm_1      7.1 4 4 1  PTAIL line  VDD
    xnsd_1       12.2 4 4 1  nsen  line  VDD
    xnsd_2       17.3 4 4 1  nsen  line  VDD
    xpsubm_2     22.4 4 4 1  PTAIL line  VDD
    pdummy_right 27.5 4 4 1  VDD   VDD   VDD
    xptd         33.0 8 4 1  PTAIL PTAIL VDD
    xpst         38.1 8 4 1  psrc  VBP   VDD
    xnsub2       43.6 8 4 2  NTAIL VBP   VDD
    xpse         53.5 8 1 2  psen  VIN   psrc
}

# placement
# The sense pairs sit under the other row's NTAIL source, so that no riser rising to nsen
# or PTAIL shares an x with one falling to psen.
foreach {name x width length fingers drain gate source} $nmos_row {
    device $name $nmos $x [expr {$nmos_top - $width - 0.55}] w $width l $length nf $fingers conn_gates 1 botc 0
}
foreach {name x width length fingers drain gate source} $pmos_row {
    device $name $pmos [expr {$x - 0.62}] $pmos_bottom w $width l $length nf $fingers conn_gates 1 topc 0 botc 1
}

# strips and gates to the band or the rail
foreach {row rail rail_y} [list $nmos_row VSS $tie_bottom $pmos_row VDD $well_top] {
    foreach {name x width length fingers drain gate source} $row {
        set strip_y [lindex [terminal $name [expr {$fingers > 1 ? "D0" : "D"}]] 1]
        foreach side {D S} net [list $drain $source] {
            foreach strip_x [strips $name $side $fingers] {
                if {$net eq $rail} {
                    drop $strip_x $rail_y $strip_y
                } else {
                    riser $strip_x $strip_y $band($net)
                }
            }
        }
        if {$gate ne $rail && $gate ne "line"} {
            lassign [terminal $name G] gate_x gate_y
            via 1 2 $gate_x $gate_y
            riser $gate_x $gate_y $band($gate)
        }
    }
}

# dummy gates to their outer strip
foreach {name side} {ndummy_left D ndummy_right S pdummy_left D pdummy_right S} {
    lassign [terminal $name $side] strip_x strip_y
    set gate_y [lindex [terminal $name G] 1]
    set reach [expr {$gate_y > $strip_y ? 0.08 : -0.08}]
    set outer [expr {$side eq "D" ? $strip_x - 0.15 : $strip_x + 0.15}]
    set inner [expr {$side eq "D" ? $strip_x + 0.6 : $strip_x - 0.6}]
    rect m1 $outer [expr {($strip_y + $gate_y) / 2.0}] $inner [expr {$gate_y + $reach}]
}

# common gate lines of the matched mirrors, each tapped in the middle of a diode unit
foreach {first last diode net} {xnsubm_1 xnsubm_2 xpsd_1 psen xpsubm_1 xpsubm_2 xnsd_1 nsen} {
    lassign [terminal $first G] left gate_y
    set right [lindex [terminal $last G] 0]
    rect m1 [expr {$left - 1.98}] [expr {$gate_y - 0.08}] [expr {$right + 1.98}] [expr {$gate_y + 0.08}]
    set tap_x [lindex [terminal $diode G] 0]
    via 1 2 $tap_x $gate_y
    riser $tap_x $gate_y $band($net)
}

# band tracks: internal nets end at their last riser, port nets run on to their column
foreach {net y} [array get band] {
    lassign $track_ends($y) left right
    if {[info exists column($net)]} { set right $column($net) }
    wire m3 0.3 $left $y $right $y
}

# Metal4 columns to the pad links
foreach net {VIN VBN VBP NTAIL PTAIL} {
    wire m4 0.3 $column($net) $band($net) $column($net) $pad_y($net)
    via 3 4 $column($net) $band($net)
    via 3 4 $column($net) $pad_y($net)
    wire m3 0.3 $column($net) $pad_y($net) $pad_x $pad_y($net)
}

# supplies from the ring edges
via 1 3 $ring_right $pad_y(VSS) 3 3
wire m3 1.4 $ring_right $pad_y(VSS) $pad_x $pad_y(VSS)
via 1 3 $ring_right $pad_y(VDD) 3 3
wire m3 1.4 $ring_right $pad_y(VDD) $pad_x $pad_y(VDD)

# ports
foreach port {VSS VDD} { port_pad $port $pad_x $pad_y($port) 3.0 }
foreach port {VIN VBN VBP NTAIL PTAIL} { port_pad $port $pad_x $pad_y($port) }

finish vcom_adaptive_bias
quit -noprompt
