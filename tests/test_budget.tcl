# tests of the pole budget deck and its table, on stand-ins with known poles
if {[info procs plot_tests::run] eq ""} {
    source [file join [file dirname [info script]] test_plots.tcl]
}

namespace eval budget_tests {}

# records of the deck's data file, keyed by their leading words
proc budget_tests::records {folder} {
    set path [file join $folder pole_budget.dat]
    if {![file exists $path]} { error "no pole_budget.dat in $folder" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set records {}
    foreach line $lines {
        switch [lindex $line 0] {
            crossover - peak { dict set records [lrange $line 0 2] [lrange $line 3 end] }
            node - lowest { dict set records [lrange $line 0 3] [lrange $line 4 end] }
        }
    }
    return $records
}

# relative error within a fraction
proc budget_tests::close_to {what got want fraction} {
    if {![string is double -strict $got] || abs($got - $want) > $fraction * abs($want)} {
        return "$what: got $got, want $want"
    }
    return ""
}

# refused: a non-zero exit, the deck's failure line and no data file
proc budget_tests::refused {folder status label} {
    if {$status == 0} { return "$label accepted" }
    if {[file exists [file join $folder pole_budget.dat]]} { return "$label wrote data" }
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^pole_budget: } $text]} { return "$label refused without the failure line" }
    return ""
}

# Crossovers of 1 and 3 MHz at rest, doubled with the peak up and 1.5 times with the peak down. The
# lowest cascode and pair sources are the first of their group in low-power mode and the last in fast.
proc test_budget_known {} {
    lassign [plot_tests::run pole_budget plot_poles] folder status
    if {$status != 0} { return "deck refused the stand-in, status $status" }
    set records [budget_tests::records $folder]

    set expected {
        {crossover lp mid} 0 1e6
        {crossover lp down} 0 1.5e6
        {crossover fast up} 0 6e6
        {node lp mid gp} {1 2} {4e6 4}
        {node lp up gp} {1 2} {4e6 2}
        {node fast mid gp} {1 2} {7.5e6 2.5}
        {node fast up gp} 2 1.25
        {node fast down gn} {1 2} {15e6 3.333}
        {node lp mid xn} 1 20e6
        {node lp mid fp} 1 8e6
        {node fast mid n2} {1 2} {10e6 3.333}
        {lowest lp mid cascodes} {2 3} {50e6 50}
        {lowest lp up cascodes} 3 25
        {lowest fast mid cascodes} {2 3} {60e6 20}
        {lowest fast up cascodes} 3 10
        {lowest lp mid pairs} {2 3} {30e6 30}
        {lowest fast down pairs} {2 3} {40e6 8.889}
    }
    foreach {key indices wants} $expected {
        if {![dict exists $records $key]} { return "no record '$key'" }
        set fields [dict get $records $key]
        foreach index $indices want $wants {
            set problem [budget_tests::close_to "$key, field $index" [lindex $fields $index] $want 0.01]
            if {$problem ne ""} { return $problem }
        }
    }

    set kinds {
        {node lp mid gp} pole {node lp up gn} off {node fast up gn} off {node lp low n1} off
        {node lp mid n1} pole {node lp down xn} pole {node fast down xn} pole
        {node lp mid xp} above {node fast up xp} above {node lp high p2} below
        {lowest lp mid cascodes} {fpc pole} {lowest fast mid cascodes} {gnb pole}
        {lowest lp mid pairs} {ns pole} {lowest fast mid pairs} {ps pole}
    }
    foreach {key want} $kinds {
        set fields [dict get $records $key]
        set got [lrange $fields 0 [expr {[llength $want] - 1}]]
        if {$got ne $want} { return "$key: got '$got', want '$want'" }
    }

    set peak [dict get $records {peak lp up}]
    if {[lindex $peak 0] <= 0 || abs([lindex $peak 1] - 1.75) > 0.01} { return "peak up: got '$peak'" }
    set peak [dict get $records {peak lp down}]
    if {[lindex $peak 0] >= 0 || abs([lindex $peak 1] - 1.65) > 0.01} { return "peak down: got '$peak'" }
    return ""
}

# output stuck at VSS, and a netlist that is not there (tests/cases has no plot_missing.spice)
proc test_budget_refusals {} {
    lassign [plot_tests::run pole_budget plot_stuck] folder status
    set problem [budget_tests::refused $folder $status plot_stuck]
    if {$problem ne ""} { return $problem }
    lassign [plot_tests::run pole_budget plot_missing] folder status
    if {$status == 0} { return "deck accepted plot_missing" }
    if {[file exists [file join $folder pole_budget.dat]]} { return "deck wrote data for plot_missing" }
    return ""
}

# Deliberate test bugs: each edit garbles one measure or moves its window out of the run, on the
# stand-in that the deck otherwise passes.
proc test_budget_failed_measures {} {
    set cases {
        {"when relative=-3.0103" "when relativ=-3.0103"}
        {"when magnitude=0 fall=1" "when magnitud=0 fall=1"}
        {"max_at iout from=10u to=40u" "max_at iout from=100u to=140u"}
        {"find v(vc) at=69.9u" "find v(vc) at=99.9u"}
    }
    set index 0
    foreach edit $cases {
        lassign [plot_tests::run pole_budget plot_poles plots $edit _failed[incr index]] folder status
        set problem [budget_tests::refused $folder $status "edit $index"]
        if {$problem ne ""} { return $problem }
    }
    return ""
}

# the table of the known run, and a data file with a row missing or garbled
proc test_budget_table {} {
    lassign [plot_tests::run pole_budget plot_poles plots {} _table] folder status
    if {$status != 0} { return "deck refused the stand-in, status $status" }
    set script [file join $plot_tests::root scripts pole_budget.tcl]
    set data [file join $folder pole_budget.dat]
    if {[catch {exec tclsh $script $data} table]} { return "table refused the known run: $table" }
    foreach want {
        {GP                      4 MHz (4.00)          4 MHz (4.00)          4 MHz (4.00)          4 MHz (2.00)          4 MHz (2.67)}
        {GN                      5 MHz (5.00)          5 MHz (5.00)          5 MHz (5.00)          off                   5 MHz (3.33)}
        {Cascode sources, lowest gnb 60 MHz (20)       gnb 60 MHz (20)       gnb 60 MHz (20)       gnb 60 MHz (10)       gnb 60 MHz (13)}
        {  lp high: P2 below 10 Hz}
        {  fast up: GP 7.5 MHz (1.25)}
    } {
        if {[string first $want $table] < 0} { return "table has no line '$want'" }
    }

    set channel [open $data r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach {label edited} [list \
        missing [lsearch -all -inline -not $lines "node fast mid fn *"] \
        garbled [lmap line $lines {string map {"node lp low gp pole" "node lp low gp pole x"} $line}] \
        word [lmap line $lines {regsub {^(node lp mid gn pole) \S+} $line {\1 fast}}]] {
        set path [file join $folder pole_budget_$label.dat]
        set channel [open $path w]
        puts $channel [join $edited \n]
        close $channel
        if {![catch {exec tclsh $script $path}]} { return "table accepted the $label data" }
    }
    return ""
}
