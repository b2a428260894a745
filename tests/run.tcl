#!/usr/bin/env tclsh
# Own tests, then the whole sign-off run
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0

proc report {name message} {
    global passed failed
    if {$message eq ""} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name: $message"
    }
}

# own tests
foreach file [lsort [glob tests/test_*.tcl]] {
    source $file
}
foreach name [lsort [info procs test_*]] {
    if {[catch {$name} message]} { set message "error: $message" }
    report $name $message
}

# sign-off, every configuration
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    set last ""
    set channel [open "|signoff run $config 2>@1" r]
    while {[gets $channel line] >= 0} {
        puts $line
        if {[string trim $line] ne ""} { set last $line }
    }
    set status [catch {close $channel}]
    if {[regexp {^SIGNOFF (PASS|OPEN)} $last] && !$status} {
        report "signoff $config" ""
    } else {
        report "signoff $config" "last line '$last'"
    }
}

puts "\nPending (signoff/pending):"
if {[file exists signoff/pending]} {
    set channel [open signoff/pending r]
    puts [string trimright [read $channel]]
    close $channel
} else {
    report "pending list" "signoff/pending is missing"
}

puts "\n$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
