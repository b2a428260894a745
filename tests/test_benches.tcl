# tests of the sign-off benches' own measurements, on stand-ins with known answers

# the datasheet tests' checks and the plot tests' runner
if {[info procs datasheet_tests::check] eq ""} {
    source [file join [file dirname [info script]] test_datasheet.tcl]
}

namespace eval bench_tests {}

proc bench_tests::run {deck stand_in {edits {}} {label ""}} {
    plot_tests::run $deck $stand_in "" $edits $label
}

# The stand-in's damping is 0.40 in low-power mode and 0.45 in fast mode, moved by the edge, the size
# of the step and the load, so the worst case is the 100 mV fall in low-power mode and the 10 mV rise
# in fast mode.
proc test_bench_step_known {} {
    foreach {cload load} {1n 1 100p -1} {
        lassign [bench_tests::run step bench_step [list cload=1n cload=$cload] _$cload] folder status
        if {$status != 0} { return "deck refused the stand-in at $cload, status $status" }
        set expected {}
        foreach {mode base edge size weight} {lp 0.40 0.05 -0.03 -0.02 fast 0.45 -0.05 0.03 0.02} {
            set worst 0
            foreach {case direction amplitude} {up_10mv 1 -1 down_10mv -1 -1 up_100mv 1 1 down_100mv -1 1} {
                set damping [expr {$base + $edge * $direction + $size * $amplitude + $weight * $load}]
                set want [datasheet_tests::overshoot $damping]
                lappend expected ${mode}_${case}_pct $want 0.15
                if {$want > $worst} { set worst $want }
            }
            lappend expected ${mode}_overshoot_pct $worst 0.15
        }
        set problem [datasheet_tests::check $folder $expected]
        if {$problem ne ""} { return "$cload: $problem" }
    }
    return ""
}

# Asleep one stand-in draws more in fast mode and leaks more at 2.8 V, the other more in low-power
# mode and at 0.2 V.
proc test_bench_sleep_known {} {
    foreach {stand_in leak} {bench_sleep 0.9 bench_sleep_swapped 0.8} {
        lassign [bench_tests::run sleep $stand_in] folder status
        if {$status != 0} { return "deck refused $stand_in, status $status" }
        set problem [datasheet_tests::check $folder [list idd_na 70 0.5 leak_na $leak 0.01]]
        if {$problem ne ""} { return "$stand_in: $problem" }
    }
    return ""
}

# Output stuck at VSS, and a netlist that is not there
proc test_bench_refusals {} {
    datasheet_tests::all_refused bench_tests::run {step plot_stuck {} step bench_missing {} sleep bench_missing {}}
}

# Deliberate test bugs: each edit moves one measure's window out of the run, on a stand-in that the
# deck otherwise passes, and the deck must then print no figure.
proc test_bench_failed_measures {} {
    set cases {
        step bench_step {"max v(vc) from=10u to=$t2" "max v(vc) from=300u to=400u"}
        sleep bench_sleep {"find charge at=300u\n  if" "find charge at=400u\n  if"}
        sleep bench_sleep {"find charge at=200u\n  meas tran q_late find charge at=250u\n  meas" "find charge at=350u\n  meas tran q_late find charge at=250u\n  meas"}
        sleep bench_sleep {"find charge at=250u\n    meas" "find charge at=450u\n    meas"}
        sleep bench_sleep {"find v(xdut.hold) at=300u" "find v(xdut.hold) at=400u"}
    }
    datasheet_tests::all_refused bench_tests::run $cases
}
