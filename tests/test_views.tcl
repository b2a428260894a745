# xschem symbol and LEF abstract of the buffer against the subcircuit's port order
namespace eval views_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable symbol [file join $root cells vcom_buffer.sym]
    variable lef [file join $root build layout vcom_buffer.lef]

    # LEF direction and use of every pin
    variable pin_kinds {
        VDD {INOUT POWER}  VSS {INOUT GROUND}  VIN {INPUT ANALOG}  VFB {INPUT ANALOG}
        VOUT {OUTPUT ANALOG}  IBIAS {INPUT ANALOG}  MODE {INPUT SIGNAL}  EN {INPUT SIGNAL}  DIS {INPUT SIGNAL}
    }
}

proc views_test::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc views_test::subckt_ports {} {
    variable root
    foreach line [split [read_file [file join $root cells vcom_buffer.spice]] \n] {
        if {[regexp -nocase {^\.subckt\s+vcom_buffer\s+(.*)$} $line -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "cells/vcom_buffer.spice has no .subckt vcom_buffer line"
}

proc views_test::scratch {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base views_test_[pid]_[clock microseconds]]
    file mkdir $folder
    return $folder
}

# netlist of tests/cases/views_buffer.sch with the given symbol, written in folder
proc views_test::netlist {symbol folder} {
    variable cases
    file mkdir [file join $folder .xschem]
    file copy -force $symbol [file join $folder vcom_buffer.sym]
    file copy -force [file join $cases views_buffer.sch] $folder
    # xschem runs with its HOME in the folder and reads no xschemrc (-i), so that neither the
    # user's settings nor the kit's change the netlist. It exits with 10 after a clean batch
    # netlist here, so the netlist itself is what is judged.
    catch {
        exec env -C $folder HOME=$folder timeout 60 xschem -i -n -s -q -x -o $folder \
            --tcl {set undo_type memory} views_buffer.sch < /dev/null
    } output
    set netlist [file join $folder views_buffer.spice]
    if {![file exists $netlist]} { error "xschem wrote no netlist: $output" }
    return $netlist
}

# Each wire of the test schematic is named w_PIN after the pin it meets, so the
# instance line gives the symbol's pins in the order that xschem netlists them.
proc views_test::instance_pins {netlist} {
    if {![file exists $netlist]} { error "no netlist $netlist" }
    set text [read_file $netlist]
    set lines [lsearch -all -inline -regexp [split $text \n] {^x1\s}]
    if {[llength $lines] != 1} { error "[llength $lines] instance lines of x1 in $netlist" }
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $words end] ne "vcom_buffer"} { error "x1 is no vcom_buffer: [lindex $lines 0]" }
    set pins {}
    foreach net [lrange $words 1 end-1] {
        if {![regexp {^w_(\w+)$} $net -> pin]} { error "net $net of x1 is no named wire" }
        lappend pins $pin
    }
    # an empty definition from the symbol would hide the real subcircuit in a deck
    if {[regexp -line -nocase {^\.subckt\s+vcom_buffer\M} $text]} {
        error "the netlist defines vcom_buffer itself"
    }
    return $pins
}

proc views_test::order_fault {pins} {
    set ports [subckt_ports]
    if {$pins ne $ports} { return "pins in the order {$pins}, the subcircuit has {$ports}" }
    return ""
}

# pins of a LEF macro in the order written, each as {name direction use}
proc views_test::lef_pins {path} {
    if {![file exists $path]} { error "no LEF $path" }
    set pins {}
    set name ""
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> name]} {
            set direction ""
            set use ""
        } elseif {$name ne "" && [regexp {^\s*DIRECTION\s+(\w+)} $line -> direction]} {
        } elseif {$name ne "" && [regexp {^\s*USE\s+(\w+)} $line -> use]} {
        } elseif {$name ne "" && [regexp {^\s*END\s+(\S+)} $line -> end] && $end eq $name} {
            if {$direction eq "" || $use eq ""} { error "pin $name of $path lacks its direction or use" }
            lappend pins [list $name $direction $use]
            set name ""
        }
    }
    if {$name ne ""} { error "pin $name of $path has no END" }
    if {[llength $pins] == 0} { error "no pins in $path" }
    return $pins
}

proc views_test::lef_fault {pins} {
    variable pin_kinds
    set expected {}
    foreach port [subckt_ports] { lappend expected [list $port {*}[dict get $pin_kinds $port]] }
    if {$pins ne $expected} { return "LEF pins {$pins}, expected {$expected}" }
    return ""
}

# symbol as committed
proc test_views_symbol_pin_order {} {
    set folder [views_test::scratch]
    try {
        if {[catch {views_test::instance_pins [views_test::netlist $views_test::symbol $folder]} pins]} {
            return $pins
        }
        return [views_test::order_fault $pins]
    } finally {
        file delete -force $folder
    }
}

# a copy of the symbol with VIN and VFB exchanged must netlist and fail the comparison
proc test_views_symbol_swap_caught {} {
    set patch [file join $views_test::root tests faults symbol_pin_swap.patch]
    set before [views_test::read_file $views_test::symbol]
    set folder [views_test::scratch]
    try {
        file mkdir [file join $folder cells]
        file copy $views_test::symbol [file join $folder cells]
        if {[catch {exec patch -p1 -s -d $folder -i $patch} message]} { return "patch failed: $message" }
        set copy [file join $folder cells vcom_buffer.sym]
        if {[catch {views_test::instance_pins [views_test::netlist $copy [file join $folder run]]} pins]} {
            return "swapped symbol: $pins"
        }
        if {[views_test::order_fault $pins] eq ""} { return "swapped symbol passed the comparison" }
        if {$pins ne {VDD VSS VFB VIN VOUT IBIAS MODE EN DIS}} { return "swapped symbol gave {$pins}" }
    } finally {
        file delete -force $folder
    }
    if {[views_test::read_file $views_test::symbol] ne $before} { return "the product symbol was changed" }
    return ""
}

# known netlists: pins in their own order, and inputs that must not parse
proc test_views_netlist_cases {} {
    set cases $views_test::cases
    set pins [views_test::instance_pins [file join $cases views_netlist_good.spice]]
    if {$pins ne {VSS VDD VIN VFB VOUT IBIAS MODE EN DIS}} { return "good netlist gave {$pins}" }
    if {[views_test::order_fault $pins] eq ""} { return "VDD and VSS exchanged passed" }
    set faults {}
    foreach {name pattern} {
        views_netlist_missing.spice {no netlist*}
        views_netlist_no_instance.spice {0 instance lines*}
        views_netlist_unnamed.spice {net net3 of x1*}
        views_netlist_own_subckt.spice {*defines vcom_buffer itself}
    } {
        if {![catch {views_test::instance_pins [file join $cases $name]} message]} {
            lappend faults "$name parsed as {$message}"
        } elseif {![string match $pattern $message]} {
            lappend faults "$name: $message"
        }
    }
    return [join $faults \n]
}

# LEF written by make lef
proc test_views_lef_pins {} {
    if {[catch {views_test::lef_pins $views_test::lef} pins]} { return $pins }
    return [views_test::lef_fault $pins]
}

proc test_views_lef_cases {} {
    set cases $views_test::cases
    set pins [views_test::lef_pins [file join $cases views_pins_swapped.lef]]
    if {[lrange [lmap pin $pins {lindex $pin 0}] 2 3] ne {VFB VIN}} { return "swapped LEF read as {$pins}" }
    if {[views_test::lef_fault $pins] eq ""} { return "swapped LEF passed" }
    set faults {}
    foreach {name pattern} {
        views_missing.lef {no LEF*}
        views_pin_no_use.lef {pin VOUT of * lacks its direction or use}
    } {
        if {![catch {views_test::lef_pins [file join $cases $name]} message]} {
            lappend faults "$name parsed as {$message}"
        } elseif {![string match $pattern $message]} {
            lappend faults "$name: $message"
        }
    }
    return [join $faults \n]
}
