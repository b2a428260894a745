source [file join [file dirname [info script]] draw.tcl]
open_cell vcom_summing

# Row geometry
set row_x0 0.0
set track_pitch 0.65
set diff_gap 0.6
# type, rail, well margin of the cell, rail below and first track above the widest finger's edge
array set row_style {
    pmos {sg13_hv_pmos VDD 0.62 0.8 0.8}
    nmos {sg13_hv_nmos VSS 0.0 0.75 0.8}
}
set tracks {}
set rails {}
array set track_y {}

# Mirror row from a pattern such as xDCDDCDCDx: every letter is one unit finger,
# x a dummy on the rail, the others looked up in roles as {instance drain}
proc mirror_row {kind w l gate pattern roles} {
    set rail [lindex $::row_style($kind) 1]
    set devices {}
    set index 0
    foreach letter [split $pattern ""] {
        incr index
        if {$letter eq "x"} {
            lappend devices [list dummy_$gate\_$index $w $l 1 $rail $rail $rail]
        } else {
            lassign [dict get $roles $letter] instance drain
            lappend devices [list $instance\_$index $w $l 1 $drain $gate $rail]
        }
    }
    return $devices
}

# One row above the height below: devices left to right, the rail in Metal2 under them,
# one Metal3 track per net above in the given order (- leaves a slot empty); returns the row's top
proc lay_row {row kind below nets devices} {
    global row_x0 track_pitch diff_gap tracks rails track_y row_right
    lassign $::row_style($kind) type rail margin rail_gap track_gap
    set half 0.0
    foreach entry $devices { set half [expr {max($half, [lindex $entry 1] / 2.0)}] }
    set rail_drop [expr {$half + $rail_gap}]
    set first_track [expr {$half + $track_gap}]
    set yc [expr {$below + 0.45 + 0.3 + $rail_drop}]
    set yr [expr {$yc - $rail_drop}]
    set k 0
    foreach net $nets {
        set track_y($row,$net) [expr {$yc + $first_track + $k * $track_pitch}]
        set x_min($net) 1e9
        set x_max($net) -1e9
        incr k
    }
    set nets [lsearch -all -inline -not -exact $nets -]
    set links {}
    set x $row_x0
    set run {}

    # devices and their rail side
    foreach entry $devices {
        lassign $entry name w l nf drain gate source
        set height [expr {$w + ($kind eq "pmos" ? 1.24 : 0.74)}]
        set box [device $name $type $x [expr {$yc - $height / 2.0}] w $w l $l nf $nf conn_gates 1]
        set x [expr {[lindex $box 2] - 2 * $margin + $diff_gap}]
        set row_right($row) [expr {[lindex $box 2] - $margin}]
        foreach side {D S} net [list $drain $source] {
            foreach sx [strips $name $side $nf] {
                # the generator's strips on a 0.4 um finger are below the Metal1 minimum area
                if {$w < 0.5} { rect m1 [expr {$sx - 0.2}] [expr {$yc - $w / 2 + 0.07}] [expr {$sx + 0.2}] [expr {$yc + $w / 2 - 0.07}] }
                if {$net eq $rail} {
                    wire m2 0.2 $sx $yc $sx $yr
                } else {
                    lappend links $net strip $sx $yc
                }
            }
        }
        lassign [terminal $name G] gx gy
        if {$gate eq $rail} {
            set bottom [expr {2 * $yc - $gy}]
            wire m1 0.2 $gx $bottom $gx $yr
            via 1 2 $gx $yr
            set gate ""
        }

        # neighbours with the same gate share one Metal1 gate line and one riser
        if {[llength $run] && ([lindex $run 0] ne $gate || [lindex $run 1] != $gy)} {
            lappend links {*}[close_run $run]
            set run {}
        }
        if {$gate ne ""} {
            if {![llength $run]} { set run [list $gate $gy] }
            lappend run $gx
        }
    }
    if {[llength $run]} { lappend links {*}[close_run $run] }

    # risers to the tracks
    foreach {net what lx ly} $links {
        set ty $track_y($row,$net)
        if {$what eq "strip"} {
            wire m2 0.2 $lx $ly $lx $ty
            via 2 3 $lx $ty
        } else {
            wire m1 0.2 $lx $ly $lx $ty
            via 1 3 $lx $ty
        }
        set x_min($net) [expr {min($x_min($net), $lx)}]
        set x_max($net) [expr {max($x_max($net), $lx)}]
    }
    foreach net $nets {
        lappend tracks [list $net $track_y($row,$net) $x_min($net) $x_max($net)]
    }
    lappend rails [list $kind $yr]
    return [expr {$yc + $first_track + ($k - 1) * $track_pitch + 0.2}]
}

proc close_run {run} {
    lassign $run net gy
    set xs [lrange $run 2 end]
    if {[llength $xs] > 1} { wire m1 0.16 [lindex $xs 0] $gy [lindex $xs end] $gy }
    return [list $net gate [lindex $xs [expr {[llength $xs] / 2}]] $gy]
}

# NMOS rows, bottom up
set y_tie_bottom -2.5
set top [lay_row bias nmos [expr {$y_tie_bottom + 1.0}] {cf VCP VCN nb} {
    {xcfd 0.8 4 1 cf cf VSS}
    {xcs0 0.8 4 1 VCP cf VSS}
    {xcnb 0.8 4 2 nb nb VSS}
    {xcnt 0.8 1 2 VCN VCN nb}
}]

set top [lay_row p1_load nmos $top {P1 fpc FP VCN VCP} [concat \
    [mirror_row nmos 0.8 4 P1 xDCDDCDCDx {D {xdp1 P1} C {xfpm fpc}}] {
    {xcs1 0.4 4 1 VCP P1 VSS}
    {xfpc 0.8 1 3 FP VCN fpc}
}]]

set top [lay_row fn_fold nmos $top {GP - FN gpc VCN - GN} [concat \
    [mirror_row nmos 0.4 2 FN xFGHHFGGHFx {F {xfnd FN} G {xgpc gpc} H {xgnc GN}}] {
    {xgpcc 0.8 1 3 GP VCN gpc}
}]]

set top [lay_row p2_load nmos $top {P2 gpd VCN VCP - GP - GN} [concat \
    [mirror_row nmos 0.8 4 P2 xADBDADBDBDAx {D {xdp2 P2} A {xgpd gpd} B {xgnd GN}}] {
    {xcs2 0.4 4 1 VCP P2 VSS}
    {xgpdc 0.8 1 3 GP VCN gpd}
}]]
set y_tie_top [expr {$top + 1.0}]

# PMOS rows in one N-well
set y_well_bottom [expr {$y_tie_top + 2.5}]
set top [lay_row n2_load pmos [expr {$y_well_bottom + 1.0}] {N2 gna cf VCP - GP - GN} [concat \
    [mirror_row pmos 1.6 2 N2 xADBDADBDBDAx {D {xdn2 N2} A {xgpa GP} B {xgna gna}}] {
    {xcf2 0.8 2 1 cf N2 VDD}
    {xgnac 1.6 1 3 GN VCP gna}
}]]

set top [lay_row fp_fold pmos $top {FP gnb VCP pb VCN - GP - GN} [concat \
    [mirror_row pmos 0.8 1 FP xFGHHFGGHFx {F {xfpd FP} G {xgpb GP} H {xgnb gnb}}] {
    {xgnbc 1.6 1 3 GN VCP gnb}
    {xcpt 1.6 1 2 VCP VCP pb}
    {xcpb 1.6 2 2 pb pb VDD}
    {xcnf 1.6 2 2 VCN pb VDD}
}]]

set top [lay_row n1_load pmos $top {N1 fnc cf FN VCP} [concat \
    [mirror_row pmos 1.6 2 N1 xDCDDCDCDx {D {xdn1 N1} C {xfnm fnc}}] {
    {xcf1 0.8 2 1 cf N1 VDD}
    {xfnc 1.6 1 3 FN VCP fnc}
}]]
set y_well_top [expr {$top + 1.0}]

# Rings
set x_ring_left [expr {$row_x0 - 1.5}]
set x_tie_right [expr {max($row_right(bias), $row_right(p1_load), $row_right(fn_fold), $row_right(p2_load)) + 1.5}]
set x_well_right [expr {max($row_right(n2_load), $row_right(fp_fold), $row_right(n1_load)) + 1.5}]
tie_ring $x_ring_left $y_tie_bottom $x_tie_right $y_tie_top
well_ring $x_ring_left $y_well_bottom $x_well_right $y_well_top

# Spines, supply column and pads
# GP and GN rise right beside the PMOS rows, over the longer NMOS rows, to keep the gate nodes light
set spine_x [dict create GP [expr {$x_well_right + 1.8}] GN [expr {$x_well_right + 2.8}]]
set x_spine [expr {max($x_tie_right, $x_well_right + 0.77) + 1.5}]
foreach net {VCP VCN cf FN FP} {
    dict set spine_x $net $x_spine
    set x_spine [expr {$x_spine + 1.0}]
}
set x_supply [expr {$x_spine + 1.0}]
set x_pad [expr {$x_supply + 3.0}]
set pad_tracks {P1 p1_load GP fn_fold P2 p2_load N2 n2_load N1 n1_load}

# tracks out to their spine or pad
foreach track $tracks {
    lassign $track net ty x1 x2
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        via 3 4 $sx $ty
        set x1 [expr {min($x1, $sx)}]
        set x2 [expr {max($x2, $sx)}]
        lappend spine_span($net) $ty
    }
    foreach {port row} $pad_tracks {
        if {$port eq $net && $track_y($row,$net) == $ty} {
            set x2 $x_pad
            via 3 4 $x_pad $ty
            pin $net m4 $x_pad $ty 1.0
        }
    }
    wire m3 0.3 $x1 $ty $x2 $ty
}

# GN leaves its spine through the gap between the rings
set y_gn [expr {($y_tie_top + $y_well_bottom) / 2.0}]
set sx [dict get $spine_x GN]
via 3 4 $sx $y_gn
wire m3 0.3 $sx $y_gn $x_pad $y_gn
via 3 4 $x_pad $y_gn
pin GN m4 $x_pad $y_gn 1.0
lappend spine_span(GN) $y_gn

dict for {net sx} $spine_x {
    set ys [lsort -real $spine_span($net)]
    wire m4 0.4 $sx [lindex $ys 0] $sx [lindex $ys end]
}

# rails, ring taps and supply pads
set y_vss [expr {$y_tie_bottom - 0.5}]
set y_vdd [expr {$y_well_top + 1.0}]
set vss_top $y_vss
set vdd_bottom $y_vdd
foreach item $rails {
    lassign $item kind yr
    set x_right [expr {$kind eq "nmos" ? $x_tie_right : $x_well_right}]
    wire m2 0.6 $x_ring_left $yr $x_supply $yr
    via 1 2 $x_ring_left $yr
    via 1 2 $x_right $yr
    via 2 4 $x_supply $yr 3 1
    if {$kind eq "nmos"} {
        set vss_top [expr {max($vss_top, $yr)}]
    } else {
        set vdd_bottom [expr {min($vdd_bottom, $yr)}]
    }
}
wire m4 2.0 $x_supply $y_vss $x_supply $vss_top
wire m4 2.0 $x_supply $vdd_bottom $x_supply $y_vdd
rect m4 [expr {$x_supply - 1.0}] [expr {$y_vss - 1.5}] $x_pad [expr {$y_vss + 1.5}]
rect m4 [expr {$x_supply - 1.0}] [expr {$y_vdd - 1.5}] $x_pad [expr {$y_vdd + 1.5}]
pin VSS m4 $x_pad $y_vss 3.0
pin VDD m4 $x_pad $y_vdd 3.0

finish vcom_summing
quit -noprompt
