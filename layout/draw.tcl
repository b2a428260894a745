# Placement and wiring steps shared by the block scripts
# Every device is a kit generator cell, unrotated; every wire is a straight rectangle.

drc off
units microns
set build_dir [pwd]
array set device_origin {}
array set device_cell {}

# a fresh cell: a .mag left by an earlier run would keep its old shapes under the new ones
proc open_cell {name} {
    file delete -force $name.mag
    load $name -silent
    units microns
    box 0 0 0 0
}

# device: kit cell with its lower-left corner at (x, y); returns its bbox
proc device {name type x y args} {
    global device_origin device_cell
    box ${x}um ${y}um ${x}um ${y}um
    # gate bars in Metal1 alone: the generator's Metal2 gate bar sits closer than M2.b to the strips
    magic::gencell sg13g2::$type $name viagate 0 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set cell [instance list celldef $name]
    # a generated cell need not be centred on its origin, so take the offset from its own shapes
    lassign [cell_centre $cell] cx cy
    set device_origin($name) [list [expr {($x1 + $x2) / 2.0 - $cx}] [expr {($y1 + $y2) / 2.0 - $cy}]]
    set device_cell($name) $cell
    return [list $x1 $y1 $x2 $y2]
}

# read a cell's .mag once: label centres, and the centre of its shapes (units of 0.01 um times magscale)
proc read_cell {cell} {
    global cell_labels_of cell_centre_of
    if {[info exists cell_labels_of($cell)]} return
    if {![file exists $cell.mag]} { writeall force $cell }
    set channel [open $cell.mag r]
    set scale 0.01
    set labels {}
    set xs {}
    set ys {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        } elseif {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> x1 y1 x2 y2 text]} {
            lappend labels $text [list [expr {($x1 + $x2) * $scale / 2.0}] [expr {($y1 + $y2) * $scale / 2.0}]]
        }
    }
    close $channel
    set cell_labels_of($cell) $labels
    set cell_centre_of($cell) [list \
        [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) * $scale / 2.0}] \
        [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) * $scale / 2.0}]]
}

proc cell_labels {cell} {
    global cell_labels_of
    read_cell $cell
    return $cell_labels_of($cell)
}

proc cell_centre {cell} {
    global cell_centre_of
    read_cell $cell
    return $cell_centre_of($cell)
}

# absolute position of a device terminal (first label of that name)
proc terminal {name label} {
    global device_origin device_cell
    lassign $device_origin($name) ox oy
    foreach {text position} [cell_labels $device_cell($name)] {
        if {$text eq $label} {
            lassign $position x y
            return [list [expr {$ox + $x}] [expr {$oy + $y}]]
        }
    }
    error "device $name has no terminal $label"
}

# x of every drain (D) or source (S) strip of a device with nf fingers
proc strips {name side nf} {
    if {$nf == 1} { return [list [lindex [terminal $name $side] 0]] }
    set x0 [lindex [terminal $name D0] 0]
    set pitch [expr {[lindex [terminal $name S1] 0] - $x0}]
    set first [expr {$side eq "D" ? 0 : 1}]
    set xs {}
    for {set k $first} {$k <= $nf} {incr k 2} { lappend xs [expr {$x0 + $k * $pitch}] }
    return $xs
}

# rectangle of a layer
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# straight wire of width w between two points on one axis
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        error "wire $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# via stack from metal `from` to metal `to` (1 to 6) centred at (x, y), cut count nx by ny
proc via {from to x y {nx 1} {ny 1}} {
    for {set level $from} {$level < $to} {incr level} {
        set size [expr {$level == 5 ? 0.62 : 0.2}]
        set pitch [expr {$level == 5 ? 1.06 : 0.5}]
        set h [expr {$size / 2.0}]
        for {set i 0} {$i < $nx} {incr i} {
            for {set j 0} {$j < $ny} {incr j} {
                set cx [expr {$x + ($i - ($nx - 1) / 2.0) * $pitch}]
                set cy [expr {$y + ($j - ($ny - 1) / 2.0) * $pitch}]
                rect via$level [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
            }
        }
        # landing pads large enough for the minimum metal area
        set ex [expr {($nx - 1) * $pitch / 2.0 + $h + 0.1}]
        set ey [expr {($ny - 1) * $pitch / 2.0 + $h + 0.1}]
        rect m$level [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
        if {$level == 5} {
            set ex [expr {max($ex + 0.3, 0.82)}]
            set ey [expr {max($ey + 0.3, 0.82)}]
        }
        set top [expr {$level + 1}]
        rect m$top [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    }
}

# Metal3 strap across the D or S strips of a device at height y, a via on each strip
proc strap {name side nf y {w 0.3}} {
    set xs [strips $name $side $nf]
    foreach x $xs { via 2 3 $x $y }
    wire m3 $w [lindex $xs 0] $y [lindex $xs end] $y
    return $xs
}

# labelled pin on metal, a square of side `size` centred at (x, y)
proc pin {name layer x y {size 1.0}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    label $name c $layer
    port make
}

# Metal2 riser from a terminal at y1 to a Metal3 track at y2; the track's left and right ends are kept
proc riser {x y1 y2} {
    wire m2 0.2 $x $y1 $x $y2
    via 2 3 $x $y2
    reach $y2 $x
}

# widens the kept ends of the Metal3 track at y to take in x
proc reach {y x} {
    global track_ends
    if {[info exists track_ends($y)]} {
        lassign $track_ends($y) left right
        set track_ends($y) [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    } else {
        set track_ends($y) [list $x $x]
    }
}

# strip joined to a ring on Metal1
proc drop {x y1 y2} {
    wire m1 0.3 $x $y1 $x $y2
}

# port pad of a block on Metal4, over a Metal3 landing; supply pads get a 3 x 3 via array
proc port_pad {name x y {size 1.0}} {
    set cuts [expr {$size > 1.0 ? 3 : 1}]
    via 3 4 $x $y $cuts $cuts
    pin $name m4 $x $y $size
}

# substrate tie ring (hvpsubdiff) whose contact centre-lines are the box x1 y1 x2 y2
proc tie_ring {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::hvsubconn_guard_draw
}

# N-well with its own tap ring; the ring's centre-lines are the box
proc well_ring {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::hvnwell_draw
}

proc finish {name {write_all 1}} {
    global build_dir
    units microns
    select top cell
    # one thick-oxide area over the whole cell, in place of the slivers grown around each diffusion
    lassign [box values] x1 y1 x2 y2
    set hint [list [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]]
    property MASKHINTS_THKOX {*}$hint
    if {$write_all} { writeall force } else { save $name }
    gds write $build_dir/$name.gds
}
