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

# Asleep one stand-in draws most in fast mode and leaks more at 2.8 V, the other most with its pins
# open and leaks more at 0.2 V.
proc test_bench_sleep_known {} {
    foreach {stand_in leak} {bench_sleep 0.9 bench_sleep_swapped 0.8} {
        lassign [bench_tests::run sleep $stand_in] folder status
        if {$status != 0} { return "deck refused $stand_in, status $status" }
        set problem [datasheet_tests::check $folder [list idd_na 70 0.5 leak_na $leak 0.01]]
        if {$problem ne ""} { return "$stand_in: $problem" }
    }
    return ""
}

# Discharge through 40 kohm from both starts, and a stand-in whose largest current comes from the
# first run while its longest time comes from the second
proc test_bench_discharge_known {} {
    foreach {stand_in expected} {
        bench_discharge {time_us 226.5 1.0 top_time_us 231.2 1.0 peak_ua 78.36 0.3}
        bench_discharge_swapped {time_us 113.8 0.8 top_time_us 231.2 1.0 peak_ua 138.6 0.5}
    } {
        lassign [bench_tests::run discharge $stand_in] folder status
        if {$status != 0} { return "deck refused $stand_in, status $status" }
        set problem [datasheet_tests::check $folder $expected]
        if {$problem ne ""} { return "$stand_in: $problem" }
    }
    return ""
}

# Output stuck at VSS, and a netlist that is not there
proc test_bench_refusals {} {
    datasheet_tests::all_refused bench_tests::run {
        step plot_stuck {} step bench_missing {} sleep bench_missing {}
        discharge plot_stuck {} discharge bench_missing {}
    }
}

# Deliberate test bugs: each edit moves one measure's window out of the run, on a stand-in that the
# deck otherwise passes, and the deck must then print no figure.
proc test_bench_failed_measures {} {
    set cases {
        step bench_step {"max v(vc) from=10u to=$t2" "max v(vc) from=300u to=400u"}
        sleep bench_sleep {"q_end find charge at=300u\n  if" "q_end find charge at=400u\n  if"}
        sleep bench_sleep {"q_early find charge at=200u\n  meas tran q_late find charge at=250u\n  meas tran q_end find charge at=300u\n  if" "q_early find charge at=350u\n  meas tran q_late find charge at=250u\n  meas tran q_end find charge at=300u\n  if"}
        sleep bench_sleep {"q_late find charge at=250u\n  meas tran q_end find charge at=300u\n  meas tran qref_late" "q_late find charge at=450u\n  meas tran q_end find charge at=300u\n  meas tran qref_late"}
        sleep bench_sleep {"find v(xdut.hold) at=300u" "find v(xdut.hold) at=400u"}
        sleep bench_sleep {"find v(en) at=300u" "find v(en) at=400u"}
        sleep bench_sleep {"find v(dis) at=300u" "find v(dis) at=400u"}
        sleep bench_sleep {"find v(xdut.dchg) at=300u" "find v(xdut.dchg) at=400u"}
        discharge bench_discharge {"find v(vc) at=$&t_dis" "find v(vc) at=800u"}
        discharge bench_discharge {"find v(xdut.hold) at=$&t_dis" "find v(xdut.hold) at=800u"}
        discharge bench_discharge {"fall=1 from=$&t_dis" "fall=1 from=800u"}
        discharge bench_discharge {"max iout from=$&t_dis to=$&t_end" "max iout from=800u to=900u"}
    }
    datasheet_tests::all_refused bench_tests::run $cases
}
