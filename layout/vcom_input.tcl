source [file join [file dirname [info script]] draw.tcl]
open_cell vcom_input

# NMOS tail, 4 x 5u/4u
device mbn sg13_hv_nmos 0 0 w 5 l 4 nf 4 conn_gates 1
strap mbn S 4 1.5
strap mbn D 4 4.2
lassign [terminal mbn G] x y
via 1 3 $x $y

# NMOS pair, common centroid A B B A between dummies, each finger 10u/1u
set row_n {dn0 mna1 mnb1 mnb2 mna2 dn1}
foreach name $row_n k {0 1 2 3 4 5} {
    device $name sg13_hv_nmos [expr {2.0 + 2.4 * $k}] 7.0 w 10 l 1 nf 1
}
foreach name {mna1 mnb1 mnb2 mna2} {
    strap $name S 1 9.0
}
foreach name {mna1 mna2} {
    strap $name D 1 14.5
    lassign [terminal $name G] x y
    via 1 3 $x $y
}
foreach name {mnb1 mnb2} {
    strap $name D 1 16.0
    # bottom gate contact, 5.22 um below the strip centre for w 10
    set x [lindex [terminal $name G] 0]
    via 1 3 $x 7.15
}

# PMOS pair, A B B A A B B A between dummies, each finger 10u/1u
set row_p {dp0 mpa1 mpb1 mpb2 mpa2 mpa3 mpb3 mpb4 mpa4 dp1}
foreach name $row_p k {0 1 2 3 4 5 6 7 8 9} {
    device $name sg13_hv_pmos [expr {0.5 + 2.4 * $k}] 22.5 w 10 l 1 nf 1
}
foreach name {mpa1 mpb1 mpb2 mpa2 mpa3 mpb3 mpb4 mpa4} {
    strap $name S 1 31.5
}
foreach name {mpa1 mpa2 mpa3 mpa4} {
    strap $name D 1 24.5
    set x [lindex [terminal $name G] 0]
    via 1 3 $x 22.9
}
foreach name {mpb1 mpb2 mpb3 mpb4} {
    strap $name D 1 26.0
    lassign [terminal $name G] x y
    via 1 3 $x $y
}

# PMOS tail, 4 x 10u/4u
device mbp sg13_hv_pmos 0.5 35.5 w 10 l 4 nf 4 conn_gates 1
strap mbp D 4 39.0
strap mbp S 4 43.5
lassign [terminal mbp G] x y
via 1 3 $x $y

# dummies shorted to their rail in Metal1, then to the ring beside them
foreach {name rail_x} {dn0 -1.2 dn1 19.0 dp0 -0.8 dp1 26.0} {
    lassign [terminal $name D] xd yc
    set xs [lindex [terminal $name S] 0]
    rect m1 [expr {$xd - 0.15}] [expr {$yc - 5.32}] [expr {$xs + 0.15}] [expr {$yc + 5.32}]
    wire m1 0.3 $rail_x $yc $xd $yc
}

# wells and ties
tie_ring -1.2 -1.2 19.0 19.0
well_ring -0.8 21.0 26.0 47.6

# tail to pair
via 3 4 0.15 4.2
via 3 4 0.15 9.0
wire m4 0.4 0.15 4.2 0.15 9.0
wire m3 0.3 0.15 9.0 [lindex [strips mna2 S 1] 0] 9.0
set x [lindex [strips mbp D 4] 0]
via 3 4 $x 39.0
via 3 4 $x 31.5
wire m4 0.4 $x 31.5 $x 39.0
wire m3 0.3 $x 31.5 [lindex [strips mpa4 S 1] 0] 31.5

# lanes at the right edge, one per port, each with its pad
set lanes {
    VSS   28.0  {1.5 1.5}                         2.0  3.0
    NTAIL 31.0  {5.59 [lindex [terminal mbn G] 0]} 6.5  1.0
    VFB   32.5  {7.15 2.0 33.34 0.5}              11.0 1.0
    VIN   34.0  {17.59 2.0 22.9 0.5}              15.5 1.0
    N1    35.5  {14.5 2.0}                        20.0 1.0
    N2    37.0  {16.0 2.0}                        24.5 1.0
    P1    38.5  {24.5 0.5}                        29.0 1.0
    P2    40.0  {26.0 0.5}                        33.5 1.0
    PTAIL 41.5  {46.34 0.5}                       38.0 1.0
    VDD   44.5  {43.5 0.5}                        43.5 3.0
}
foreach {net x lines pad_y pad_size} $lanes {
    set ys [list $pad_y]
    foreach {y x_from} [subst $lines] {
        wire m3 0.3 $x_from $y $x $y
        via 3 4 $x $y
        lappend ys $y
    }
    wire m4 0.4 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    if {$pad_size > 1.0} { via 3 4 $x $pad_y 3 3 }
    pin $net m4 $x $pad_y $pad_size
}

# rings to their supply lines
via 1 3 19.0 1.5
via 1 3 26.0 43.5

finish vcom_input
quit -noprompt
