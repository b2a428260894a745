# tests of the netlist rules
set tests_dir [file normalize [file dirname [info script]]]
source [file join $tests_dir .. scripts netlist_rules.tcl]

proc cases {name} { file join $::tests_dir cases $name }

proc test_good {} {
    set path [cases netlist_good.spice]
    set faults [netlist_rules::check $path [netlist_rules::defined [list $path]]]
    expr {[llength $faults] == 0 ? "" : "good netlist gave: $faults"}
}

# each of the five faults found once, on the right line
proc test_bad {} {
    set path [cases netlist_bad.spice]
    set faults [netlist_rules::check $path [netlist_rules::defined [list $path]]]
    set expected {
        {:3: m= on xp}
        {:4: sg13_lv_nmos is neither}
        {:5: element cwire}
        {:8: m= on xa}
        {:10: element outside}
    }
    if {[llength $faults] != [llength $expected]} {
        return "expected 5 faults, got [llength $faults]: $faults"
    }
    foreach want $expected got $faults {
        if {[string first $want $got] < 0} { return "expected '$want' in '$got'" }
    }
    return ""
}

proc test_unpaired {} {
    set path [cases netlist_unpaired.spice]
    set faults [netlist_rules::check $path {}]
    expr {[string match "*do not pair*" [lindex $faults end]] ? "" : "unpaired subckt passed: $faults"}
}

proc test_missing {} {
    if {[catch {netlist_rules::check [cases no_such_cell.spice] {}}]} { return "" }
    return "a missing file passed"
}

# the product cells themselves
proc test_cells {} {
    set paths [glob [file join $::tests_dir .. cells *.spice]]
    set own [netlist_rules::defined $paths]
    set faults {}
    foreach path $paths { lappend faults {*}[netlist_rules::check $path $own] }
    expr {[llength $faults] == 0 ? "" : [join $faults \n]}
}
