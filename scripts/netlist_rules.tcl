# Netlist rules for the hand-written cells
namespace eval netlist_rules {
    variable kit_devices {sg13_hv_nmos sg13_hv_pmos rppd cap_cmim}
}

# SPICE lines of a file with continuations joined and comments removed, each with its line number
proc netlist_rules::logical_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    logical_text $text $path
}

# the same for netlist text, where names the text in an error
proc netlist_rules::logical_text {text {where netlist}} {
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim [lindex [split $raw ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$where:$number: continuation with nothing before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# subcircuit names defined in a set of files
proc netlist_rules::defined {paths} {
    set names {}
    foreach path $paths {
        foreach entry [logical_lines $path] {
            set words [lindex $entry 1]
            if {[string tolower [lindex $words 0]] eq ".subckt"} {
                lappend names [string tolower [lindex $words 1]]
            }
        }
    }
    return $names
}

# list of "file:line: message" for one file; own is the list of our subcircuits
proc netlist_rules::check {path own} {
    variable kit_devices
    set faults {}
    set depth 0
    foreach entry [logical_lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        set where "$path:$number"
        switch -glob -- $first {
            .subckt { incr depth; continue }
            .ends { incr depth -1; continue }
            .* { lappend faults "$where: control line $first in a cell"; continue }
        }
        if {$depth != 1} {
            lappend faults "$where: element outside a subcircuit"
            continue
        }
        if {[string index $first 0] ne "x"} {
            lappend faults "$where: element $first is not a kit device or an own block"
            continue
        }
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            set model [string tolower $word]
        }
        if {$model ni $kit_devices && $model ni $own} {
            lappend faults "$where: $model is neither a kit device of this design nor an own block"
        }
        foreach word $words {
            if {[regexp -nocase {^m=} $word]} {
                lappend faults "$where: m= on $first, repeat the instance instead"
            }
        }
    }
    if {$depth != 0} {
        lappend faults "$path: .subckt and .ends do not pair"
    }
    return $faults
}
