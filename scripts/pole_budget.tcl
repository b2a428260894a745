#!/usr/bin/env tclsh
# Table of the pole budget deck's data file: tclsh scripts/pole_budget.tcl RUN/pole_budget.dat
set modes {lp "Low-power mode" fast "Fast mode"}
set states {low mid high up down}
set headings {"0.2 V" "VDD/2" "VDD - 0.2 V" "Step up, peak" "Step down, peak"}
set nodes {gp gn xp xn n1 n2 p1 p2 fp fn}
set groups {cascodes "Cascode sources, lowest" pairs "Pair sources, lowest"}
set kinds {pole above below off}

proc refuse {text} {
    puts stderr "pole_budget: $text"
    exit 1
}

proc number {value line} {
    if {![string is double -strict $value]} { refuse "'$value' is not a number in '$line'" }
    return $value
}

proc ratio_text {ratio} {
    if {$ratio < 10} { return [format %.2f $ratio] }
    format %.0f $ratio
}

proc pole_text {kind pole ratio} {
    switch $kind {
        pole { return "[format %.3g [expr {$pole / 1e6}]] MHz ([ratio_text $ratio])" }
        above { return "above [format %.3g [expr {$pole / 1e9}]] GHz" }
        below { return "below [format %.3g $pole] Hz" }
        off { return off }
    }
}

if {[llength $argv] != 1} { refuse "usage: tclsh scripts/pole_budget.tcl RUN/pole_budget.dat" }
set path [lindex $argv 0]
if {[catch {open $path r} channel]} { refuse "cannot read $path" }
set text [read $channel]
close $channel

# records of the deck
foreach line [split [string trim $text] \n] {
    set fields [regexp -all -inline {\S+} $line]
    switch -- [lindex $fields 0] {
        crossover {
            if {[llength $fields] != 5} { refuse "bad line '$line'" }
            lassign $fields - mode state frequency margin
            set cell($mode,$state,crossover) \
                "[format %.3g [expr {[number $frequency $line] / 1e6}]] MHz ([format %.1f [number $margin $line]] deg)"
        }
        peak {
            if {[llength $fields] != 5} { refuse "bad line '$line'" }
            lassign $fields - mode state current input
            set cell($mode,$state,peak) \
                "[format %.1f [expr {[number $current $line] * 1e6}]] uA at [format %.3f [number $input $line]] V"
        }
        node {
            if {[llength $fields] != 8} { refuse "bad line '$line'" }
            lassign $fields - mode state node kind pole ratio resistance
            if {$kind ni $kinds} { refuse "unknown kind in '$line'" }
            set cell($mode,$state,$node) [pole_text $kind [number $pole $line] [number $ratio $line]]
            number $resistance $line
            if {$kind eq "below" || ($kind eq "pole" && $ratio < 3)} {
                lappend close "$mode $state: [string toupper $node] $cell($mode,$state,$node)"
            }
        }
        lowest {
            if {[llength $fields] != 8} { refuse "bad line '$line'" }
            lassign $fields - mode state group node kind pole ratio
            if {$kind ni $kinds} { refuse "unknown kind in '$line'" }
            set cell($mode,$state,$group) "$node [pole_text $kind [number $pole $line] [number $ratio $line]]"
            if {$kind eq "off"} { set cell($mode,$state,$group) off }
        }
        default { refuse "bad line '$line'" }
    }
}

# one table a mode, every cell present
set run [file tail [file dirname [file normalize $path]]]
puts "Internal poles at $run, 100 pF with 200 ohm, schematic: pole (ratio to the crossover)"
set rows [list crossover Crossover]
foreach node $nodes { lappend rows $node [string toupper $node] }
lappend rows {*}$groups peak "Peak current"
foreach {mode title} $modes {
    puts "\n$title"
    puts [string trimright [format "%-24s%s" Node [join [lmap heading $headings {format %-22s $heading}] ""]]]
    foreach {key label} $rows {
        set line [format %-24s $label]
        foreach state $states {
            if {$key eq "peak" && $state ni {up down}} {
                append line [format %-22s -]
                continue
            }
            if {![info exists cell($mode,$state,$key)]} { refuse "no $key for $mode $state in $path" }
            append line [format %-22s $cell($mode,$state,$key)]
        }
        puts [string trimright $line]
    }
}

puts "\nBelow three times the crossover:"
if {![info exists close]} { set close none }
foreach line $close { puts "  $line" }
