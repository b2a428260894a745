#!/usr/bin/env tclsh
# Runs each datasheet bench at each corner, one run at a time, and gathers the printed figures in one log
set benches {short_circuit slew noise power_on power_loss}
set corners {tt ss_3v0_85c ss_3v0_m20c ff_3v6_m20c}
set log_path build/datasheet.log
set failed 0

file mkdir build/sim/datasheet
set log [open $log_path w]
proc note {text} {
    puts $::log $text
    puts $text
}

foreach bench $benches {
    foreach corner $corners {
        set out build/sim/datasheet/${bench}_$corner
        set command [list signoff sim datasheet/vcom_datasheet.toml $bench --corner $corner -j 1 --out $out]
        note "# [join $command]"
        if {[catch {exec {*}$command > $out.log 2>@1}]} {
            note "$bench $corner: signoff sim failed, see $out.log"
            set failed 1
        }

        # a deck prints "BENCH: ..." when a measure fails, and its figures only when all succeeded
        set runs [glob -nocomplain -directory $out/spec/$bench */run.log]
        if {$runs eq ""} {
            note "$bench $corner: no run folder under $out"
            set failed 1
        }
        foreach path [lsort $runs] {
            set run [file tail [file dirname $path]]
            set channel [open $path r]
            set text [read $channel]
            close $channel
            set figures [regexp -all -inline -line {^[a-z][a-z0-9_]* = \S+$} $text]
            if {[regexp -line "^$bench: " $text] || $figures eq ""} {
                note "$bench $run: no figures, see $path"
                set failed 1
            }
            foreach line $figures { puts $log "$bench $run $line" }
            foreach line [regexp -all -inline -line {^note: .*$} $text] { puts $log "$bench $run $line" }
        }
    }
}
close $log
puts "figures in $log_path"
exit $failed
