source [file join [file dirname [info script]] draw.tcl]

# blocks from the output upwards, each with its pads in Metal4
set blocks {vcom_output vcom_summing vcom_input vcom_adaptive_bias vcom_bias}
set gap 2.0

# trunks in TopMetal1 to the right of the blocks: net, width
# The mode and enable lines run beyond the VDD trunk, so that their edges do not couple into VBN and VBP.
set trunks {
    VSS 5.0  VOUT 5.0  GN 1.64  GP 1.64  VBN 1.64  VBP 1.64  N1 1.64  N2 1.64  P1 1.64  P2 1.64
    NTAIL 1.64  PTAIL 1.64  VIN 1.64  VFB 1.64  IBIAS 1.64  VDD 5.0
    FAST 1.64  FAST_B 1.64  HOLD 1.64  HOLD_B 1.64  MODE 1.64  EN 1.64  DIS 1.64  DCHG 1.64
}

# pins of the buffer in the subcircuit's order, with their class and use
set top_pins {
    VDD {inout power}  VSS {inout ground}  VIN {input analog}  VFB {input analog}
    VOUT {output analog}  IBIAS {input analog}  MODE {input signal}  EN {input signal}  DIS {input signal}
}

foreach block $blocks {
    load $block
    units microns
    select top cell
    set bbox($block) [box values]
}

open_cell vcom_buffer

# Stack the blocks with their right edges in line. The pads sit on each block's right edge, so the
# Metal5 stubs to the trunks stay short, which keeps wiring capacitance off the gate nodes and mirrors.
set right 0.0
foreach block $blocks {
    lassign $bbox($block) x1 y1 x2 y2
    set right [expr {max($right, $x2 - $x1)}]
}
set y 0.0
foreach block $blocks {
    lassign $bbox($block) x1 y1 x2 y2
    set dx [expr {$right - $x2}]
    set origin($block) [list $dx [expr {$y - $y1}]]
    box 0 0 0 0
    getcell $block child 0 0 parent [format %.3fum $dx] [format %.3fum [expr {$y - $y1}]]
    set y [expr {$y + $y2 - $y1 + $gap}]
}

# trunk positions
set x [expr {$right + 3.0}]
foreach {net width} $trunks {
    set x [expr {$x + $width / 2.0}]
    set trunk_x($net) $x
    set trunk_w($net) $width
    set trunk_y($net) {}
    set x [expr {$x + $width / 2.0 + 2.4}]
}

# a Metal5 stub from every pad to its trunk
foreach block $blocks {
    lassign $origin($block) ox oy
    foreach {net position} [cell_labels $block] {
        if {![info exists trunk_x($net)]} { error "pad $net of $block has no trunk" }
        lassign $position px py
        set px [expr {$px + $ox}]
        set py [expr {$py + $oy}]
        if {$trunk_w($net) > 2} {
            via 4 5 $px $py 3 3
            wire m5 2.5 $px $py $trunk_x($net) $py
            via 5 6 $trunk_x($net) $py 1 2
        } else {
            via 4 5 $px $py
            wire m5 0.5 $px $py $trunk_x($net) $py
            via 5 6 $trunk_x($net) $py
        }
        lappend trunk_y($net) $py
    }
}

# trunks, and the pins of the buffer on them
foreach {net width} $trunks {
    if {[llength $trunk_y($net)] == 0} { error "trunk $net reaches no pad" }
    set y1 [tcl::mathfunc::min {*}$trunk_y($net)]
    set y2 [tcl::mathfunc::max {*}$trunk_y($net)]
    wire m6 $width $trunk_x($net) [expr {$y1 - 1.0}] $trunk_x($net) [expr {$y2 + 1.0}]
    if {[dict exists $top_pins $net]} {
        pin $net m6 $trunk_x($net) [expr {($y1 + $y2) / 2.0}] $width
        lassign [dict get $top_pins $net] class use
        port class $class
        port use $use
        port index [expr {[lsearch [dict keys $top_pins] $net] + 1}]
    }
}

finish vcom_buffer 0
quit -noprompt
