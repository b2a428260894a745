# tests of the datasheet plot decks, on stand-ins with known answers
namespace eval plot_tests {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Runs a deck of benches/KIND (plots or datasheet) on a stand-in of tests/cases in a fresh folder
# under build/, and returns the folder and the exit status. Each pair of edits is a string of the
# deck and what replaces it in the copy that is run. An ngspice that cannot be started is an
# error, never a refusal.
proc plot_tests::run {deck stand_in {kind plots} {edits {}} {label ""}} {
    variable root
    set folder [file join $root build tests $kind ${deck}_$stand_in$label]
    file delete -force $folder
    file mkdir $folder

    set channel [open [file join $root benches $kind $deck.sp] r]
    set body [read $channel]
    close $channel
    foreach {from to} $edits {
        if {[string first $from $body] < 0} { error "$deck has no '$from'" }
        set body [string map [list $from $to] $body]
    }

    # signoff drops a deck's own copy of the cells, so we do the same
    regsub -all -line {^\.include \$ROOT/cells/.*$} $body "" body

    set channel [open [file join $folder run.sp] w]
    puts $channel "* $deck deck on the stand-in $stand_in"
    puts $channel ".param vdd=3.3"
    puts $channel ".option method=gear reltol=1e-4 rshunt=1e12"
    puts $channel ".include [file join $root tests cases $stand_in.spice]"
    puts -nonewline $channel $body
    close $channel

    set here [pwd]
    cd $folder
    set status 0
    set failed [catch {exec ngspice -b run.sp >& run.log} message options]
    cd $here
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "ngspice did not run: $message" }
        set status [lindex $code 2]
    }
    list $folder $status
}

# numeric rows of a data file, the header line dropped
proc plot_tests::table {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows {}
    foreach line [lrange $lines 1 end] {
        foreach value $line {
            if {![string is double -strict $value]} { error "$path: '$value' is not a number" }
        }
        lappend rows $line
    }
    return $rows
}

# value of a "name = number" line in a log
proc plot_tests::printed {folder name} {
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} { error "no '$name =' in the log" }
    return $value
}

proc plot_tests::near {what got want tolerance} {
    if {abs($got - $want) > $tolerance} { return "$what: got $got, want $want" }
    return ""
}

# phase margin of the plot_loop stand-in: 1000 with a 1 kHz pole, then unity with the second pole
proc plot_tests::two_pole_margin {cload mode point} {
    set c2 [expr {$cload * 0.5 * ($mode ? 3 - $point : 1 + $point)}]
    set w1 [expr {1.0 / (1e6 * 159.155e-12)}]
    set w2 [expr {1.0 / (1e3 * $c2)}]
    set a [expr {1.0 / ($w1 * $w1 * $w2 * $w2)}]
    set b [expr {1.0 / ($w1 * $w1) + 1.0 / ($w2 * $w2)}]
    set c [expr {1.0 - 1e6}]
    set w [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    expr {180 - (atan($w / $w1) + atan($w / $w2)) * 180 / acos(-1)}
}

# rejection of the plot_supply stand-in, whose share of a rail passes a 1 kHz low-pass
proc plot_tests::low_pass_rejection {share frequency} {
    expr {-20 * log10($share) + 10 * log10(1 + ($frequency / 1e3) ** 2)}
}

# every margin against load, and the worst input last in low-power mode but first in fast mode
proc test_plot_phase_margin_known {} {
    lassign [plot_tests::run phase_margin plot_loop] folder status
    if {$status != 0} { return "deck refused the stand-in, status $status" }
    set rows [plot_tests::table [file join $folder phase_margin.dat]]
    if {[llength $rows] != 11} { return "expected 11 loads, got [llength $rows]" }

    set worst {1000 1000}
    set k 0
    foreach row $rows {
        if {[llength $row] != 7} { return "row $k has [llength $row] columns" }
        set cload [expr {100e-12 * 10 ** ($k / 10.0)}]
        set problem [plot_tests::near "load $k" [lindex $row 0] [expr {$cload * 1e12}] 1e-3]
        if {$problem ne ""} { return $problem }
        foreach mode {0 1} {
            foreach point {0 1 2} {
                set want [plot_tests::two_pole_margin $cload $mode $point]
                set got [lindex $row [expr {1 + 3 * $mode + $point}]]
                set problem [plot_tests::near "mode $mode, point $point, load $k" $got $want 0.5]
                if {$problem ne ""} { return $problem }
                if {$want < [lindex $worst $mode]} { lset worst $mode $want }
            }
        }
        incr k
    }

    set problem [plot_tests::near "lp_pm_min_deg" [plot_tests::printed $folder lp_pm_min_deg] [lindex $worst 0] 0.5]
    if {$problem ne ""} { return $problem }
    plot_tests::near "fast_pm_min_deg" [plot_tests::printed $folder fast_pm_min_deg] [lindex $worst 1] 0.5
}

# VSS is the worse rail in low-power mode and VDD in fast mode
proc test_plot_psrr_known {} {
    lassign [plot_tests::run psrr plot_supply] folder status
    if {$status != 0} { return "deck refused the stand-in, status $status" }
    set shares {lp_vdd 1e-3 lp_vss 3e-3 fast_vdd 4e-3 fast_vss 1e-3}

    foreach {name share} $shares {
        set want [plot_tests::low_pass_rejection $share 1e4]
        set problem [plot_tests::near ${name}_db [plot_tests::printed $folder ${name}_db] $want 0.05]
        if {$problem ne ""} { return $problem }
    }
    set problem [plot_tests::near lp_db [plot_tests::printed $folder lp_db] \
        [plot_tests::low_pass_rejection 3e-3 1e4] 0.05]
    if {$problem ne ""} { return $problem }
    set problem [plot_tests::near fast_db [plot_tests::printed $folder fast_db] \
        [plot_tests::low_pass_rejection 4e-3 1e4] 0.05]
    if {$problem ne ""} { return $problem }

    set rows [plot_tests::table [file join $folder psrr.dat]]
    if {[llength $rows] != 121} { return "expected 121 frequencies, got [llength $rows]" }
    foreach index {0 60 100 120} {
        set row [lindex $rows $index]
        set frequency [lindex $row 0]
        set column 1
        foreach {name share} $shares {
            set want [plot_tests::low_pass_rejection $share $frequency]
            set problem [plot_tests::near "$name at $frequency Hz" [lindex $row $column] $want 0.05]
            if {$problem ne ""} { return $problem }
            incr column
        }
    }
    return ""
}

# 7 and 35 uA drawn by the stand-in, plus IBIAS and 0.33 nA through the 10 Gohm beside it
proc test_plot_quiescent_known {} {
    lassign [plot_tests::run quiescent plot_quiescent] folder status
    if {$status != 0} { return "deck refused the stand-in, status $status" }
    set channel [open [file join $folder quiescent.dat] r]
    set row [string trim [read $channel]]
    close $channel
    if {[llength $row] != 2} { return "expected two currents, got '$row'" }
    set problem [plot_tests::near "low-power" [lindex $row 0] 7.500 0.01]
    if {$problem ne ""} { return $problem }
    plot_tests::near "fast" [lindex $row 1] 35.500 0.01
}

# An output stuck at VSS, an input offset of 60 mV and a netlist that is not there (tests/cases has no
# plot_missing.spice) are refused by every deck.
proc test_plot_refusals {} {
    foreach deck {psrr phase_margin quiescent} {
        foreach stand_in {plot_stuck plot_offset plot_missing} {
            lassign [plot_tests::run $deck $stand_in] folder status
            if {$status == 0} { return "$deck accepted $stand_in" }
            if {[file exists [file join $folder $deck.dat]]} { return "$deck wrote data for $stand_in" }
        }
    }
    return ""
}

# supply current still falling at the end of the run
proc test_plot_quiescent_unsettled {} {
    lassign [plot_tests::run quiescent plot_drift] folder status
    if {$status == 0} { return "unsettled current accepted" }
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    if {[string first "not settled" $text] < 0} { return "refused, but not for settling" }
    return ""
}
