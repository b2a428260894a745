# Known-answer cells for the layout rule script, drawn into the working directory
drc off

proc case {name shapes {labels {}}} {
    file delete -force $name.mag
    load $name -silent
    units microns
    foreach {layer x1 y1 x2 y2} $shapes {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
    foreach {text layer x y} $labels {
        box values $x $y $x $y
        label $text c $layer
    }
    save $name
}

# Metal1 width and run at the M1.e limits, wide line on the left
case m1_width_029 {m1 0 0 0.29 2  m1 0.49 0 0.69 2}
case m1_width_031 {m1 0 0 0.31 2  m1 0.51 0 0.71 2}
case m1_run_09 {m1 0 0 0.5 2  m1 0.7 1.1 0.9 3.1}
case m1_run_11 {m1 0 0 0.5 2  m1 0.7 0.9 0.9 2.9}
case m1_space_023 {m1 0 0 0.5 2  m1 0.73 0 0.93 2}
case m1_space_021 {m1 0 0 0.5 2  m1 0.71 0 0.91 2}
case m1_wide_right {m1 0 0 0.2 2  m1 0.41 0 0.91 2}

# a wide line cut into tiles by a via and by a second metal type
case m1_merged {m1 0 0 0.5 0.8  via1 0.15 0.3 0.35 0.5  rm1 0 0.8 0.5 1.6  m1 0.71 0 0.91 1.6}

# M1.f: plate width and run at 10 um, then the space either side of 0.6 um
case m1_plate_width_99 {m1 0 0 9.9 12  m1 10.4 0 10.6 12}
case m1_plate_width_101 {m1 0 0 10.1 12  m1 10.6 0 10.8 12}
case m1_plate_run_99 {m1 0 0 12 12  m1 12.5 2.1 12.7 12}
case m1_plate_run_101 {m1 0 0 12 12  m1 12.5 1.9 12.7 12}
case m1_plate_space_061 {m1 0 0 12 12  m1 12.61 0 12.81 12}
case m1_plate_space_059 {m1 0 0 12 12  m1 12.59 0 12.79 12}

# worst of two pairs in either order, and gaps across x against gaps across y
case m1_pairs_near_first {m1 0 0 0.5 2  m1 0.71 0 0.91 2  m1 5 0 5.5 2  m1 5.75 0 5.95 2}
case m1_pairs_near_last {m1 0 0 0.5 2  m1 0.75 0 0.95 2  m1 5 0 5.5 2  m1 5.71 0 5.91 2}
case m1_across_y_worse {m1 0 0 0.5 2  m1 0.72 0 0.92 2  m1 3 0 5 0.5  m1 3 0.71 5 0.91}
case m1_across_x_worse {m1 0 0 0.5 2  m1 0.71 0 0.91 2  m1 3 0 5 0.5  m1 3 0.72 5 0.91}

# Metal2 at the Mn.e and Mn.f limits
case m2_width_039 {m2 0 0 0.39 2  m2 0.61 0 0.81 2}
case m2_width_040 {m2 0 0 0.40 2  m2 0.62 0 0.82 2}
case m2_run_09 {m2 0 0 0.5 2  m2 0.72 1.1 0.92 3.1}
case m2_run_11 {m2 0 0 0.5 2  m2 0.72 0.9 0.92 2.9}
case m2_space_025 {m2 0 0 0.5 2  m2 0.75 0 0.95 2}
case m2_space_023 {m2 0 0 0.5 2  m2 0.73 0 0.93 2}
case m2_plate_width_99 {m2 0 0 9.9 12  m2 10.4 0 10.6 12}
case m2_plate_width_101 {m2 0 0 10.1 12  m2 10.6 0 10.8 12}
case m2_plate_run_99 {m2 0 0 12 12  m2 12.5 2.1 12.7 12}
case m2_plate_run_101 {m2 0 0 12 12  m2 12.5 1.9 12.7 12}

# Metal3 to Metal5 side by side, the worst layer first and last
case metals_worst_m3 {
    m3 0 0 0.5 2  m3 0.71 0 0.91 2
    m4 0 0 0.5 2  m4 0.76 0 0.96 2
    m5 0 0 0.5 2  m5 0.73 0 0.93 2
}
case metals_worst_m5 {
    m3 0 0 0.5 2  m3 0.73 0 0.93 2
    m4 0 0 0.5 2  m4 0.76 0 0.96 2
    m5 0 0 0.5 2  m5 0.71 0 0.91 2
}

# TopMetal2 at the TM2.bR limits; a close TopMetal1 pair carries no wide-line rule
case tm2_width_49 {m7 0 0 4.9 60  m7 9.8 0 11.8 60}
case tm2_width_51 {m7 0 0 5.1 60  m7 10 0 12 60}
case tm2_run_499 {m7 0 0 6 60  m7 10.9 10.1 12.9 70}
case tm2_run_501 {m7 0 0 6 60  m7 10.9 9.9 12.9 69.9}
case tm2_space_51 {m7 0 0 6 60  m7 11.1 0 13.1 60  m6 20 0 26 60  m6 26.5 0 28.5 60}

# LU.b: tie in the corner, farthest N+ corner 19.9 or 20.1 um away on a diagonal
case lub_199 {psd 0 0 1 1  ndiff 8 10 12.94 16.92}
case lub_201 {psd 0 0 1 1  ndiff 8 10 13.06 17.08}

# N+ in a well counts only outside it, and a well tap never counts.
# The well goes first: Magic turns ndiff into pdiff where a well is painted over it.
case lub_well {nwell 18 -2 46 3  psd 0 0 1 1  ndiff 3 0 40 1  nsd 42 0 43 1}

# a tap outside any well counts, and P+ in a well is no tie
case lub_tap {psd 0 0 1 1  nsd 24 0 25 1}
case lub_well_pplus {nwell 25.5 -2 28 3  psd 0 0 1 1  ndiff 3 0 25 1  pdiff 26 0 27 1}

# nearest of two ties, and farthest of two N+ areas, in either order.
# Between two ties the worst point lies inside the N+ area, not on a corner.
case lub_ties_near_left {psd 0 0 1 1  psd 40 0 41 1  ndiff 3 0 10 1}
case lub_ties_near_right {psd 0 0 1 1  psd 40 0 41 1  ndiff 31 0 38 1}
case lub_between_ties {psd 0 0 1 1  psd 40 0 41 1  ndiff 3 0 38 1}
case lub_far_right {psd 0 0 1 1  ndiff -12 0 -2 1  ndiff 3 0 15 1}
case lub_far_left {psd 0 0 1 1  ndiff -16 0 -2 1  ndiff 3 0 11 1}

# MOS of 2.5 x 2 um at (x, y): source, channel and drain, left to right
proc mos {kind x y} {
    set diffusion [expr {$kind eq "nmos" ? "hvndiff" : "hvpdiff"}]
    list $diffusion $x $y [expr {$x + 1}] [expr {$y + 2}] \
        hv$kind [expr {$x + 1}] $y [expr {$x + 1.5}] [expr {$y + 2}] \
        $diffusion [expr {$x + 1.5}] $y [expr {$x + 2.5}] [expr {$y + 2}]
}

# the drain's VOUT label
proc drain {kind x y} {
    list VOUT [expr {$kind eq "nmos" ? "hvndiff" : "hvpdiff"}] [expr {$x + 2}] [expr {$y + 1}]
}

# ring 0.3 um wide, margin um beyond the MOS at (x, y); a 1 um gap in its bottom or left side
proc ring {layer x y {gap none} {margin 2}} {
    set x1 [expr {$x - $margin}]
    set y1 [expr {$y - $margin}]
    set x2 [expr {$x + 2.5 + $margin}]
    set y2 [expr {$y + 2 + $margin}]
    set shapes [list $layer $x1 [expr {$y2 - 0.3}] $x2 $y2 \
        $layer [expr {$x2 - 0.3}] [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]]
    if {$gap eq "bottom"} {
        lappend shapes $layer $x1 $y1 [expr {$x + 1}] [expr {$y1 + 0.3}] $layer [expr {$x + 2}] $y1 $x2 [expr {$y1 + 0.3}]
    } else {
        lappend shapes $layer $x1 $y1 $x2 [expr {$y1 + 0.3}]
    }
    set left_bottom [expr {$y1 + 0.3}]
    set left_top [expr {$y2 - 0.3}]
    if {$gap eq "left"} {
        lappend shapes $layer $x1 $left_bottom [expr {$x1 + 0.3}] [expr {$y + 0.5}] \
            $layer $x1 [expr {$y + 1.5}] [expr {$x1 + 0.3}] $left_top
    } else {
        lappend shapes $layer $x1 $left_bottom [expr {$x1 + 0.3}] $left_top
    }
    return $shapes
}

# Guard rings of the VOUT MOS: closed, with a gap in either axis, the open one of two in either order,
# an open ring inside a closed one, and rings of the wrong tie
case ring_closed [concat [mos nmos 0 0] [ring hvpsd 0 0]] [drain nmos 0 0]
case ring_gap_bottom [concat [mos nmos 0 0] [ring hvpsd 0 0 bottom]] [drain nmos 0 0]
case ring_gap_left [concat [mos nmos 0 0] [ring hvpsd 0 0 left]] [drain nmos 0 0]
case ring_pair_open_right [concat [mos nmos 0 0] [ring hvpsd 0 0] [mos nmos 10 0] [ring hvpsd 10 0 bottom]] \
    [concat [drain nmos 0 0] [drain nmos 10 0]]
case ring_pair_open_left [concat [mos nmos 0 0] [ring hvpsd 0 0 bottom] [mos nmos 10 0] [ring hvpsd 10 0]] \
    [concat [drain nmos 0 0] [drain nmos 10 0]]
case ring_outer_closes [concat [mos nmos 0 0] [ring hvpsd 0 0 bottom] [ring hvpsd 0 0 none 4]] [drain nmos 0 0]
case ring_well_tap_nmos [concat [mos nmos 0 0] [ring hvnsd 0 0] {psd 20 0 21 1}] [drain nmos 0 0]
case ring_pmos [concat {nwell -3 -3 5.5 5} [mos pmos 0 0] [ring hvnsd 0 0]] [drain pmos 0 0]
case ring_substrate_pmos [concat {nwell -1 -1 3.5 3} [mos pmos 0 0] [ring hvpsd 0 0]] [drain pmos 0 0]

# no device on VOUT: the label on a loose Metal1 strip, and no label at all
case ring_no_device [concat [mos nmos 0 0] [ring hvpsd 0 0] {m1 6 0 7 2}] {VOUT m1 6.5 1}
case ring_no_label [concat [mos nmos 0 0] [ring hvpsd 0 0]]

# cells that cannot be measured
case lub_no_tie {ndiff 0 0 5 1}
case no_layers {poly 0 0 5 1}

quit -noprompt
