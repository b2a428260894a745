# LU.b, wide-metal spacing and pad guard rings on flattened geometry; run in Magic batch with the .mag paths
# in RULES_LAYOUT (space separated), and the pad net whose MOS need closed rings in RULES_RING_NET

# Magic types by mask layer, as Magic names them in a .mag file
set nwell_types {nwell}
set nplus_types {
    nmos hvnmos hvnmosesd ndiff ndiffc hvndiff hvndiffc nsubdiff nsubdiffcont
    hvnsubdiff hvnsubdiffcont ntapdiff ntapdiffcont hvntapdiff hvntapdiffcont
    ndiode ndiodecont hvndiffres
}
set pplus_types {
    pmos hvpmos hvpmosesd pdiff pdiffc hvpdiff hvpdiffc psubdiff psubdiffcont
    hvpsubdiff hvpsubdiffcont ptapdiff ptapdiffcont hvptapdiff hvptapdiffcont
    pdiode pdiodecont
}
set metal_types(Metal1) {
    metal1 rmetal1 iprobe via1 polycont ndiffc pdiffc nsubdiffcont psubdiffcont
    ndiodecont pdiodecont schottkycont nemitterc ntapdiffcont ptapdiffcont varcontact
    hvndiffc hvpdiffc hvnsubdiffcont hvpsubdiffcont hvntapdiffcont hvptapdiffcont hvnemitterc
}
set metal_types(Metal2) {metal2 rmetal2 via1 via2}
set metal_types(Metal3) {metal3 rmetal3 via2 via3}
set metal_types(Metal4) {metal4 rmetal4 via3 via4}
set metal_types(Metal5) {metal5 rm5 via4 via5}
set metal_types(TopMetal2) {metal7 rm7 via6}

# wide-line rules: layer, then rule, width above, run above, space (um)
# TopMetal1 has no wide-line rule in the kit, so it is not measured.
set wide_rules {
    Metal1 {{M1.e 0.3 1.0 0.22} {M1.f 10.0 10.0 0.6}}
    Metal2 {{M2.e 0.39 1.0 0.24} {M2.f 10.0 10.0 0.6}}
    Metal3 {{M3.e 0.39 1.0 0.24} {M3.f 10.0 10.0 0.6}}
    Metal4 {{M4.e 0.39 1.0 0.24} {M4.f 10.0 10.0 0.6}}
    Metal5 {{M5.e 0.39 1.0 0.24} {M5.f 10.0 10.0 0.6}}
    TopMetal2 {{TM2.bR 5.0 50.0 5.0}}
}
set lu_b_limit 20.0
set lu_b_tolerance 0.005

# guard rings of the MOS on a pad net: P+ substrate ties around an NMOS, N+ well taps around a PMOS
set substrate_tie_types {
    psubdiff psubdiffcont hvpsubdiff hvpsubdiffcont ptapdiff ptapdiffcont hvptapdiff hvptapdiffcont
}
set well_tap_types {
    nsubdiff nsubdiffcont hvnsubdiff hvnsubdiffcont ntapdiff ntapdiffcont hvntapdiff hvntapdiffcont
}
set channel_types(nmos) {nmos hvnmos}
set channel_types(pmos) {pmos hvpmos}
set diffusion_types(nmos) {ndiff ndiffc hvndiff hvndiffc}
set diffusion_types(pmos) {pdiff pdiffc hvpdiff hvpdiffc}

# a .mag file and its subcells line by line: Magic reads a garbled file in part and carries on
proc check_file {path} {
    global checked
    if {[info exists checked($path)]} return
    set checked($path) 1
    if {![file isfile $path]} { error "$path not found" }
    if {[catch {open $path r} channel]} { error "$path unreadable: $channel" }
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines 0] ne "magic"} { error "$path is not a Magic layout" }

    set int {-?\d+}
    set known [list {^(tech|magscale|timestamp|string|port|rlabel|flabel|parameters) } \
        "^(rect|box) $int $int $int $int\$" "^(transform|array) $int $int $int $int $int $int\$" \
        {^<< [\w+-]+ >>$} {^$}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$line eq "<< end >>"} return
        if {[regexp {^use +(\S+) +\S+(?: +(\S+))? *$} $line -> cell where]} {
            check_file [file join [file dirname $path] $where $cell.mag]
            continue
        }
        set fits 0
        foreach pattern $known {
            if {[regexp $pattern $line]} { set fits 1; break }
        }
        if {!$fits} { error "$path:$number: garbled line '[string range $line 0 40]'" }
    }
    error "$path has no end line, so it is truncated"
}

# rectangles of a .mag file as type -> list of {x1 y1 x2 y2}, and its labels as {text layer x y}; returns the unit in um
proc read_shapes {path shapes_name {labels_name ""}} {
    upvar $shapes_name shapes
    if {$labels_name ne ""} { upvar $labels_name labels }
    set labels {}
    set channel [open $path r]
    set unit 0.01
    set type ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set unit [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> type]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend shapes($type) [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ (.+)$} $line -> layer x1 y1 x2 y2 text]} {
            lappend labels [list $text $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    close $channel
    return $unit
}

# flat copy of a layout, loaded in Magic and read back; returns the unit in um
proc flat_shapes {path number shapes_name labels_name} {
    global scratch loaded
    upvar $shapes_name shapes $labels_name labels
    set cell [file rootname [file tail $path]]
    set path [file normalize $path]
    # Magic keeps one cell per name and would quietly measure the first file again
    if {[info exists loaded($cell)] && $loaded($cell) ne $path} { error "a second layout named $cell in one run" }
    set loaded($cell) $path
    load $path -silent
    if {[cellname list self] ne $cell} { error "Magic did not load $path" }
    set flat rules_flat_$number
    flatten $flat
    load $flat -silent
    save [file join $scratch $flat.mag]
    read_shapes [file join $scratch $flat.mag] shapes labels
}

proc gather {shapes_name types} {
    upvar $shapes_name shapes
    set rects {}
    foreach type $types {
        if {[info exists shapes($type)]} { lappend rects {*}$shapes($type) }
    }
    return $rects
}

# parts of rectangles outside a set of holes
proc subtract {rects holes} {
    foreach hole $holes {
        lassign $hole hx1 hy1 hx2 hy2
        set pieces {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$hx1 >= $x2 || $hx2 <= $x1 || $hy1 >= $y2 || $hy2 <= $y1} {
                lappend pieces $rect
                continue
            }
            if {$hy1 > $y1} { lappend pieces [list $x1 $y1 $x2 $hy1] }
            if {$hy2 < $y2} { lappend pieces [list $x1 $hy2 $x2 $y2] }
            set bottom [expr {max($y1, $hy1)}]
            set top [expr {min($y2, $hy2)}]
            if {$hx1 > $x1} { lappend pieces [list $x1 $bottom $hx1 $top] }
            if {$hx2 < $x2} { lappend pieces [list $hx2 $bottom $x2 $top] }
        }
        set rects $pieces
    }
    return $rects
}

proc in_um {rects unit} {
    lmap rect $rects { lmap value $rect { expr {$value * $unit} } }
}

# distance from a point to the nearest rectangle
proc nearest {x y rects} {
    set best Inf
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set dx [expr {max($x1 - $x, 0.0, $x - $x2)}]
        set dy [expr {max($y1 - $y, 0.0, $y - $y2)}]
        set square [expr {$dx * $dx + $dy * $dy}]
        if {$square < $best} { set best $square }
    }
    return [expr {sqrt($best)}]
}

# farthest point of the regions from the ties, by branch and bound: exact to within the tolerance
proc farthest {regions ties tolerance} {
    set best -1.0
    set where {}
    foreach region $regions {
        lassign $region x1 y1 x2 y2
        foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            set distance [nearest $x $y $ties]
            if {$distance > $best} { set best $distance; set where [list $x $y] }
        }
    }
    set stack $regions
    while {[llength $stack]} {
        lassign [lindex $stack end] x1 y1 x2 y2
        set stack [lreplace $stack[set stack {}] end end]
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set distance [nearest $x $y $ties]
        if {$distance > $best} { set best $distance; set where [list $x $y] }
        if {$distance + hypot($x2 - $x1, $y2 - $y1) / 2.0 <= $best + $tolerance} continue
        if {$x2 - $x1 >= $y2 - $y1} {
            lappend stack [list $x1 $y1 $x $y2] [list $x $y1 $x2 $y2]
        } else {
            lappend stack [list $x1 $y1 $x2 $y] [list $x1 $y $x2 $y2]
        }
    }
    return [list $best {*}$where]
}

# spans {start end} joined where they overlap or touch, in order
proc merge_spans {spans} {
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span start end
        if {[llength $merged] && $start <= [lindex $merged end 1]} {
            if {$end > [lindex $merged end 1]} { lset merged end 1 $end }
        } else {
            lappend merged [list $start $end]
        }
    }
    return $merged
}

# merged horizontal bands of a rectangle set: {y1 y2 {x1 x2 x1 x2 ...}} from the bottom up
proc bands {rects} {
    set ys {}
    foreach rect $rects { lappend ys [lindex $rect 1] [lindex $rect 3] }
    set ys [lsort -integer -unique $ys]
    set rects [lsort -integer -index 1 $rects]
    set count [llength $rects]
    set next 0
    set active {}
    set result {}
    foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        set kept {}
        foreach rect $active {
            if {[lindex $rect 3] > $y1} { lappend kept $rect }
        }
        set active $kept
        while {$next < $count && [lindex $rects $next 1] <= $y1} {
            lappend active [lindex $rects $next]
            incr next
        }
        if {![llength $active]} continue
        set xs [concat {*}[merge_spans [lmap rect $active { list [lindex $rect 0] [lindex $rect 2] }]]]
        lappend result [list $y1 $y2 $xs]
    }
    return $result
}

# worst wide-line margin across gaps in x; rules in layout units; returns {margin rule gap run x y} or {}
proc wide_margin {rects rules} {
    set gaps [dict create]
    foreach band [bands $rects] {
        lassign $band y1 y2 xs
        for {set i 1} {$i < [llength $xs] - 2} {incr i 2} {
            set left [lindex $xs $i]
            set right [lindex $xs $i+1]
            set left_width [expr {$left - [lindex $xs $i-1]}]
            set right_width [expr {[lindex $xs $i+2] - $right}]
            dict lappend gaps "$left $right" [list $y1 $y2 $left_width $right_width]
        }
    }

    # a rule applies where one side stays wider than its width over a run longer than its run
    set worst {}
    dict for {key spans} $gaps {
        lassign $key left right
        foreach rule $rules {
            lassign $rule name width run space
            set longest 0
            foreach side {2 3} {
                set end ""
                foreach span $spans {
                    lassign $span y1 y2
                    if {[lindex $span $side] <= $width} {
                        set end ""
                        continue
                    }
                    if {$end != $y1} { set start $y1 }
                    set end $y2
                    if {$end - $start > $longest} {
                        set longest [expr {$end - $start}]
                        set middle [expr {($start + $end) / 2.0}]
                    }
                }
            }
            if {$longest <= $run} continue
            set margin [expr {$right - $left - $space}]
            if {![llength $worst] || $margin < [lindex $worst 0]} {
                set worst [list $margin $name [expr {$right - $left}] $longest [expr {($left + $right) / 2.0}] $middle]
            }
        }
    }
    return $worst
}

proc transpose {rects} {
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend result [list $y1 $x1 $y2 $x2]
    }
    return $result
}

# groups of rectangles joined by overlap or a shared edge; returns lists of indices
proc islands {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} { set parent($i) $i }
    set order [lsort -integer -index 0 -indices $rects]
    for {set a 0} {$a < $count} {incr a} {
        set i [lindex $order $a]
        lassign [lindex $rects $i] x1 y1 x2 y2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set j [lindex $order $b]
            lassign [lindex $rects $j] u1 v1 u2 v2
            if {$u1 > $x2} break
            if {$v1 > $y2 || $v2 < $y1} continue
            if {min($x2, $u2) == max($x1, $u1) && min($y2, $v2) == max($y1, $v1)} continue
            while {$parent($i) != $i} { set i $parent($i) }
            while {$parent($j) != $j} { set j $parent($j) }
            set parent($j) $i
            set i [lindex $order $a]
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {$parent($root) != $root} { set root $parent($root) }
        dict lappend groups $root $i
    }
    return [dict values $groups]
}

proc bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect u1 v1 u2 v2
        set x1 [expr {min($x1, $u1)}]
        set y1 [expr {min($y1, $v1)}]
        set x2 [expr {max($x2, $u2)}]
        set y2 [expr {max($y2, $v2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc overlaps {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    expr {$u1 < $x2 && $x1 < $u2 && $v1 < $y2 && $y1 < $v2}
}

# space left free by the ties in a frame that holds them clear of its edges, as bands
# {y1 y2 {x1 x2 x1 x2 ...}} from the bottom up: the gaps between the ties' own bands
proc free_bands {ties frame} {
    lassign $frame fx1 fy1 fx2 fy2
    foreach band [bands $ties] {
        lassign $band y1 y2 xs
        set covered($y1) $xs
    }
    set ys [list $fy1 $fy2]
    foreach rect $ties { lappend ys [lindex $rect 1] [lindex $rect 3] }
    set ys [lsort -integer -unique $ys]
    set result {}
    foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        set xs [list $fx1]
        if {[info exists covered($y1)]} { lappend xs {*}$covered($y1) }
        lappend xs $fx2
        lappend result [list $y1 $y2 $xs]
    }
    return $result
}

# Flood of the free space from the start rectangles; returns {escaped reached}, reached as rectangles.
# Free pieces that meet only at a corner count as joined, so a ring closed only at a corner is open.
proc flood {ties starts} {
    lassign [bbox [concat $ties $starts]] x1 y1 x2 y2
    set frame [list [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]]
    set bands [free_bands $ties $frame]
    set last [expr {[llength $bands] - 1}]

    set queue {}
    set k 0
    foreach band $bands {
        lassign $band y1 y2 xs
        set i 0
        foreach {a b} $xs {
            foreach start $starts {
                if {[overlaps [list $a $y1 $b $y2] $start]} {
                    lappend queue [list $k $i]
                    break
                }
            }
            incr i
        }
        incr k
    }

    set escaped 0
    set reached {}
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {[info exists seen($node)]} continue
        set seen($node) 1
        lassign $node k i
        lassign [lindex $bands $k] y1 y2 xs
        set a [lindex $xs [expr {2 * $i}]]
        set b [lindex $xs [expr {2 * $i + 1}]]
        lappend reached [list $a $y1 $b $y2]
        if {$k == 0 || $k == $last || $a == [lindex $frame 0] || $b == [lindex $frame 2]} { set escaped 1 }
        foreach next [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$next < 0 || $next > $last} continue
            set j 0
            foreach {c d} [lindex $bands $next 2] {
                if {$c <= $b && $a <= $d && ![info exists seen([list $next $j])]} { lappend queue [list $next $j] }
                incr j
            }
        }
    }
    return [list $escaped $reached]
}

# where reached free space crosses the outline of a ring's bounding box; returns {x y length}
proc gaps {reached ring} {
    lassign $ring x1 y1 x2 y2
    set found {}
    foreach x [list $x1 $x2] {
        set spans {}
        foreach rect $reached {
            lassign $rect a v1 b v2
            if {$a < $x && $b > $x && $v1 >= $y1 && $v2 <= $y2} { lappend spans [list $v1 $v2] }
        }
        foreach span [merge_spans $spans] {
            lassign $span start end
            lappend found [list $x [expr {($start + $end) / 2.0}] [expr {$end - $start}]]
        }
    }
    foreach y [list $y1 $y2] {
        set below {}
        set above {}
        foreach rect $reached {
            lassign $rect a v1 b v2
            if {$v2 == $y} { lappend below [list $a $b] }
            if {$v1 == $y} { lappend above [list $a $b] }
        }
        set spans {}
        foreach low [merge_spans $below] {
            foreach high [merge_spans $above] {
                set start [expr {max([lindex $low 0], [lindex $high 0], $x1)}]
                set end [expr {min([lindex $low 1], [lindex $high 1], $x2)}]
                if {$end > $start} { lappend spans [list $start $end] }
            }
        }
        foreach span [merge_spans $spans] {
            lassign $span start end
            lappend found [list [expr {($start + $end) / 2.0}] $y [expr {$end - $start}]]
        }
    }
    return $found
}

# Guard rings of every MOS with a diffusion on the net, which Magic selects from the net's labels.
# A device is closed when no path from its drains reaches the outside without crossing tie diffusion, and a
# gap is placed where such a path crosses the outline of the smallest tie group around the device.
# Prints a line a device; returns 1 if one is not closed.
proc guard_rings {net shapes_name labels unit number} {
    global scratch nwell_types substrate_tie_types well_tap_types channel_types diffusion_types
    upvar $shapes_name shapes
    set key [string tolower $net]

    # the net
    select clear
    set found 0
    foreach label $labels {
        lassign $label text layer x y
        if {$text ne $net} continue
        incr found
        set x [format %.4fum [expr {$x * $unit}]]
        set y [format %.4fum [expr {$y * $unit}]]
        box values $x $y $x $y
        select more net $layer
    }
    if {!$found} { error "no label $net" }
    set selection [file join $scratch rules_net_$number]
    select save $selection
    select clear
    if {[read_shapes $selection.mag on_net] != $unit} { error "selection of $net saved at another scale" }

    # devices: islands of MOS active holding a channel and a diffusion of the net
    set devices {}
    foreach kind {nmos pmos} {
        set drains [gather on_net $diffusion_types($kind)]
        if {![llength $drains]} continue
        set channels [gather shapes $channel_types($kind)]
        set active [concat $channels [gather shapes $diffusion_types($kind)]]
        foreach island [islands $active] {
            if {[tcl::mathfunc::min {*}$island] >= [llength $channels]} continue
            set rects [lmap i $island { lindex $active $i }]
            set box [bbox $rects]
            set own {}
            foreach drain $drains {
                if {![overlaps $drain $box]} continue
                foreach rect $rects {
                    if {[overlaps $drain $rect]} { lappend own $drain; break }
                }
            }
            if {![llength $own]} continue

            # name from the terminal labels of a flattened instance, if any
            set name ""
            foreach label [lsort -index 0 $labels] {
                lassign $label text - x y
                if {![string match *.* $text]} continue
                foreach rect $rects {
                    lassign $rect x1 y1 x2 y2
                    if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                        set name " [string range $text 0 [string last . $text]-1]"
                        break
                    }
                }
                if {$name ne ""} break
            }
            lassign $box x1 y1 x2 y2
            lappend devices [list $kind $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $box $own]
        }
    }
    if {![llength $devices]} { error "no MOS diffusion on $net" }

    # ties of each kind, and their connected groups from the smallest outline up
    set nwell [gather shapes $nwell_types]
    set ties(nmos) [subtract [gather shapes $substrate_tie_types] $nwell]
    set taps [gather shapes $well_tap_types]
    set ties(pmos) [subtract $taps [subtract $taps $nwell]]
    foreach kind {nmos pmos} {
        set groups {}
        foreach group [islands $ties($kind)] {
            set rects [lmap i $group { lindex $ties($kind) $i }]
            lassign [bbox $rects] x1 y1 x2 y2
            lappend groups [list [expr {double($x2 - $x1) * ($y2 - $y1)}] [list $x1 $y1 $x2 $y2] $rects]
        }
        set rings($kind) [lsort -real -index 0 $groups]
    }

    set closed 0
    set broken 0
    foreach device [lsort -index 0 [lsort -real -index 3 [lsort -real -index 2 $devices]]] {
        lassign $device kind name x y box drains
        lassign $box x1 y1 x2 y2
        set where [format "%s%s at %.3f %.3f" $kind $name [expr {$x * $unit}] [expr {$y * $unit}]]
        set around {}
        foreach ring $rings($kind) {
            lassign [lindex $ring 1] u1 v1 u2 v2
            if {$u1 <= $x1 && $v1 <= $y1 && $u2 >= $x2 && $v2 >= $y2} { lappend around $ring }
        }
        if {![llength $ties($kind)] || [lindex [set flooded [flood $ties($kind) $drains]] 0]} {
            set broken 1
            if {![llength $around]} {
                puts "${key}_unguarded = $where"
                continue
            }
            puts "${key}_device = $where open"
            foreach gap [gaps [lindex $flooded 1] [lindex $around 0 1]] {
                lassign $gap gx gy length
                puts [format "%s_gap = %.3f um at %.3f %.3f (%s)" $key [expr {$length * $unit}] \
                    [expr {$gx * $unit}] [expr {$gy * $unit}] $where]
            }
            continue
        }
        incr closed

        # the smallest ring that closes on its own
        set size ""
        foreach ring $around {
            if {![lindex [flood [lindex $ring 2] $drains] 0]} {
                lassign [lindex $ring 1] u1 v1 u2 v2
                set size [format " by a ring of %.3f x %.3f um" [expr {($u2 - $u1) * $unit}] [expr {($v2 - $v1) * $unit}]]
                break
            }
        }
        puts "${key}_device = $where closed$size"
    }
    puts "${key}_guard_rings = $closed of [llength $devices] closed"
    return $broken
}

# measure one layout and print its lines; returns 1 if a rule is broken
proc measure {path number} {
    global nwell_types nplus_types pplus_types metal_types wide_rules lu_b_limit lu_b_tolerance ring_net
    check_file [file normalize $path]
    set unit [flat_shapes $path $number shapes labels]

    set nwell [gather shapes $nwell_types]
    set nplus [gather shapes $nplus_types]
    set pplus [gather shapes $pplus_types]
    set found [expr {[llength $nplus] + [llength $pplus]}]
    foreach layer [dict keys $wide_rules] {
        set metal($layer) [gather shapes $metal_types($layer)]
        incr found [llength $metal($layer)]
    }
    if {!$found} { error "$path holds no diffusion and no metal" }
    set broken 0

    # LU.b
    set nplus [in_um [subtract $nplus $nwell] $unit]
    set ties [in_um [subtract $pplus $nwell] $unit]
    if {![llength $nplus]} {
        puts "lu_b_margin_um = none (no N+ active outside an N-well)"
    } elseif {![llength $ties]} {
        error "$path has N+ active outside an N-well but no substrate tie"
    } else {
        lassign [farthest $nplus $ties $lu_b_tolerance] distance x y
        set margin [expr {$lu_b_limit - $distance}]
        if {$margin < 0} { set broken 1 }
        puts [format "lu_b_margin_um = %.3f at %.3f %.3f (nearest tie %.3f um away)" $margin $x $y $distance]
    }

    # wide-metal spacing, gaps across x and then across y
    set worst {}
    dict for {layer rules} $wide_rules {
        set units {}
        foreach rule $rules {
            lassign $rule name width run space
            lappend units [list $name [expr {round($width / $unit)}] [expr {round($run / $unit)}] [expr {round($space / $unit)}]]
        }
        set result [wide_margin $metal($layer) $units]
        set across [wide_margin [transpose $metal($layer)] $units]
        if {[llength $across] && (![llength $result] || [lindex $across 0] < [lindex $result 0])} {
            lassign $across margin name gap run y x
            set result [list $margin $name $gap $run $x $y]
        }
        set key "wide_spacing_[string tolower $layer]"
        if {![llength $result]} {
            puts "$key = none"
            continue
        }
        lassign $result margin name gap run x y
        set line [format "%.3f rule %s gap %.3f run %.3f at %.3f %.3f" [expr {$margin * $unit}] \
            $name [expr {$gap * $unit}] [expr {$run * $unit}] [expr {$x * $unit}] [expr {$y * $unit}]]
        puts "$key = $line"
        if {$margin < 0} { set broken 1 }
        if {![llength $worst] || $margin < [lindex $worst 0]} { set worst [list $margin "$line layer $layer"] }
    }
    if {[llength $worst]} {
        puts "wide_spacing_margin_um = [lindex $worst 1]"
    } else {
        puts "wide_spacing_margin_um = none"
    }

    # guard rings on the pad net
    if {$ring_net ne "" && [guard_rings $ring_net shapes $labels $unit $number]} { set broken 1 }
    return $broken
}

# every layout named, then exit 0 when all pass, 2 when a rule is broken, 1 when a layout could not be measured
drc off
set status 0
if {![info exists env(RULES_LAYOUT)] || ![llength $env(RULES_LAYOUT)]} {
    puts "error = RULES_LAYOUT names no layout"
    exit 1
}
set ring_net [expr {[info exists env(RULES_RING_NET)] ? $env(RULES_RING_NET) : ""}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout_rules_[pid]]
file mkdir $scratch
set number 0
foreach path $env(RULES_LAYOUT) {
    incr number
    puts "layout = $path"
    if {[catch {measure $path $number} broken]} {
        puts "error = $broken"
        set status 1
    } elseif {$broken && !$status} {
        set status 2
    }
}
file delete -force $scratch
exit $status
