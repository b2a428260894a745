# tests of the datasheet benches, on stand-ins with known answers
namespace eval datasheet_tests {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable boltzmann 1.380649e-23
}

# printed and near come from the plot tests
if {[info procs plot_tests::printed] eq ""} {
    source [file join $datasheet_tests::root tests test_plots.tcl]
}

# a deck of benches/datasheet on a stand-in, as the plot tests run theirs
proc datasheet_tests::run {deck stand_in {edits {}} {label ""}} {
    plot_tests::run $deck $stand_in datasheet $edits $label
}

# every expected figure against the log, then no other figure
proc datasheet_tests::check {folder expected} {
    foreach {name want tolerance} $expected {
        set problem [plot_tests::near $name [plot_tests::printed $folder $name] $want $tolerance]
        if {$problem ne ""} { return $problem }
    }
    set names [lmap {name want tolerance} $expected {set name}]
    foreach name [datasheet_tests::figures $folder] {
        if {$name ni $names} { return "unexpected figure $name" }
    }
    return ""
}

# names of the "name = number" lines of a log
proc datasheet_tests::figures {folder} {
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {line name} [regexp -all -inline -line {^([a-z0-9_]+) = \S+$} $text] {
        lappend names $name
    }
    return $names
}

# each case of deck, stand-in and edits run with its own label, and every one refused
proc datasheet_tests::all_refused {runner cases} {
    set case 0
    foreach {deck stand_in edit} $cases {
        lassign [$runner $deck $stand_in $edit _failed[incr case]] folder status
        set problem [datasheet_tests::refused $deck $folder $status]
        if {$problem ne ""} { return $problem }
    }
    return ""
}

# refused: no figure, and a non-zero exit or the deck's own failure line
proc datasheet_tests::refused {deck folder status} {
    set names [datasheet_tests::figures $folder]
    if {[llength $names] > 0} { return "$deck printed [lindex $names 0] for [file tail $folder]" }
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    if {$status == 0 && ![regexp -line "^$deck: " $text]} {
        return "$deck gave neither an error nor its failure line for [file tail $folder]"
    }
    return ""
}

# VIN sits 0.15 V inside the rail opposite the short, so each short carries the stand-in's gm times 3.15 V.
proc test_datasheet_short_circuit_known {} {
    lassign [datasheet_tests::run short_circuit datasheet_short] folder status
    if {$status != 0} { return "deck refused the stand-in, status $status" }
    datasheet_tests::check $folder {
        lp_source_ua 315 0.5 lp_sink_ua 472.5 0.5
        fast_source_ua 945 0.5 fast_sink_ua 630 0.5
    }
}

# current of the slew stand-in on a limit of level + slope * VOUT, with the electrode at v and VOUT
# at v + drop * current (drop 200 ohm sourcing, -200 ohm sinking)
proc datasheet_tests::limited {level slope drop v} {
    expr {($level + $slope * $v) / (1 - $slope * $drop)}
}

# Known answers of the slew deck on its stand-in. On a limit the current is linear in the electrode
# voltage, so the edge is exponential. The rising edge is slower in low-power mode and the falling in
# fast mode. The current rises over the window on the low-power rising edge and falls on the other
# edges, and the peak of an edge lies at its start or where the limit meets the 0.1 S line near its
# end.
proc datasheet_tests::slew_expected {} {
    set low [expr {0.2 + 0.1 * 2.6}]
    set high [expr {0.2 + 0.9 * 2.6}]
    set expected {}
    foreach {mode limits} {
        lp {rise 250e-6 50e-6 1 0.2 2.8 fall 350e-6 60e-6 -1 2.8 0.2}
        fast {rise 1200e-6 -150e-6 1 0.2 2.8 fall 600e-6 80e-6 -1 2.8 0.2}
    } {
        set rates {}
        foreach {edge level slope direction start target} $limits {
            set drop [expr {200 * $direction}]
            set time [expr {1e-9 * (1 - $slope * $drop) / $slope \
                * log(($level + $slope * $high) / ($level + $slope * $low))}]
            set rate [expr {($high - $low) / $time / 1e6}]
            lappend rates $rate
            lappend expected ${mode}_${edge}_v_per_us $rate [expr {0.01 * $rate}]

            # gate nodes move by 1 kohm times the current
            set mid [datasheet_tests::limited $level $slope $drop 1.5]
            lappend expected ${mode}_${edge}_gate_v [expr {1e3 * $mid}] 0.003

            set ends [list [datasheet_tests::limited $level $slope $drop $low] \
                [datasheet_tests::limited $level $slope $drop $high]]
            set least [expr {[tcl::mathfunc::min {*}$ends] * 1e6}]
            set most [expr {[tcl::mathfunc::max {*}$ends] * 1e6}]
            set corner [expr {(0.1 * $target - $direction * $level) / (0.1 + $direction * $slope)}]
            set peak [expr {1e6 * max([datasheet_tests::limited $level $slope $drop $start], \
                $level + $slope * $corner)}]
            lappend expected ${mode}_${edge}_current_min_ua $least [expr {0.01 * $least}]
            lappend expected ${mode}_${edge}_current_max_ua $most [expr {0.01 * $most}]
            lappend expected ${mode}_${edge}_current_peak_ua $peak [expr {0.01 * $peak}]
        }
        set slower [tcl::mathfunc::min {*}$rates]
        lappend expected ${mode}_v_per_us $slower [expr {0.01 * $slower}]
    }
    return $expected
}

proc test_datasheet_slew_known {} {
    lassign [datasheet_tests::run slew datasheet_slew] folder status
    if {$status != 0} { return "deck refused the stand-in, status $status" }
    datasheet_tests::check $folder [datasheet_tests::slew_expected]
}

# thermal noise of the stand-in's resistor and of the deck's 1 kohm on VIN, through one pole
proc test_datasheet_noise_known {} {
    lassign [datasheet_tests::run noise datasheet_noise] folder status
    if {$status != 0} { return "deck refused the stand-in, status $status" }
    set expected {}
    foreach {name resistance pole} {lp 4e3 1e4 fast 1e3 5e4} {
        set density [expr {4 * $datasheet_tests::boltzmann * 300.15 * ($resistance + 1e3)}]
        set total [expr {sqrt($density * $pole * (atan(1e6 / $pole) - atan(10 / $pole))) * 1e6}]
        set at_1k [expr {sqrt($density / (1 + (1e3 / $pole) ** 2)) * 1e9}]
        set at_100k [expr {sqrt($density / (1 + (1e5 / $pole) ** 2)) * 1e9}]
        lappend expected ${name}_small_signal_noise_uv_rms $total [expr {0.005 * $total}]
        lappend expected ${name}_small_signal_density_1k_nv $at_1k [expr {0.005 * $at_1k}]
        lappend expected ${name}_small_signal_density_100k_nv $at_100k [expr {0.005 * $at_100k}]
    }
    datasheet_tests::check $folder $expected
}

# overshoot of a second-order step, in percent
proc datasheet_tests::overshoot {damping} {
    expr {100 * exp(-acos(-1) * $damping / sqrt(1 - $damping ** 2))}
}

# The stand-in wakes when EN is high and VDD passes 2.9 V (87.88 us into the 100 us ramp), slews the
# electrode at its current limit, then settles with C (200 ohm + 1 / gm) onto VIN plus its offset. With
# EN low the electrode at 1.65 V falls through the junction towards VDD + 0.5 V, which rises at
# 33 mV/us, until the two meet.
proc test_datasheet_power_on_known {} {
    lassign [datasheet_tests::run power_on datasheet_power_on] folder status
    if {$status != 0} { return "deck refused the stand-in, status $status" }
    set expected {}
    set wake [expr {2.9 / 3.3 * 100e-6}]
    set rate 0.033e6
    foreach {mode limit gm offset junction quiet} {lp 100e-6 1e-3 3e-3 10e3 330e3 fast 300e-6 3e-3 6e-3 40e3 165e3} {
        set error [expr {$limit * (200 + 1 / $gm)}]
        set slewed [expr {$wake + (1.65 + $offset - $error) * 1e-9 / $limit}]
        set tau [expr {1e-9 * (200 + 1 / $gm)}]
        set settled [expr {$slewed + $tau * log($error / ($offset + 0.01))}]
        set supply [expr {3.3 * min(1.0, $slewed / 100e-6)}]
        lappend expected ${mode}_on_settle_us [expr {($settled - 90e-6) * 1e6}] 0.02
        lappend expected ${mode}_on_settle_vdd_v [expr {3.3 * min(1.0, $settled / 100e-6)}] 2e-3
        lappend expected ${mode}_on_overshoot_mv [expr {$offset * 1e3}] 0.01
        lappend expected ${mode}_on_peak_ua [expr {($limit + $supply / $quiet) * 1e6}] 0.1
        lappend expected ${mode}_on_reverse_peak_ua 0 0.01

        set drop [expr {1.65 - 0.5}]
        set tau [expr {1e-9 * ($junction + 200)}]
        set met [expr {$tau * log(($drop + $rate * $tau) / ($rate * $tau))}]
        lappend expected ${mode}_off_move_mv [expr {(1.65 - 0.5 - $rate * $met) * 1e3}] 0.2
        lappend expected ${mode}_off_peak_ua [expr {3.3 / $quiet * 1e6}] 0.01
        lappend expected ${mode}_off_reverse_peak_ua [expr {$drop / ($junction + 200) * 1e6}] 0.1
    }
    datasheet_tests::check $folder $expected
}

# The stand-in's divider is a Thevenin source that falls from 2.8 V to 0 V in 10 us with the supply,
# behind a resistance that gives the electrode a time constant of 20 us in low-power mode and 40 us
# in fast mode.
proc test_datasheet_power_loss_known {} {
    lassign [datasheet_tests::run power_loss datasheet_power_loss] folder status
    if {$status != 0} { return "deck refused the stand-in, status $status" }
    set expected {}
    set fall 10e-6
    foreach {mode tau upper} {lp 20e-6 23.3357e3 fast 40e-6 46.9071e3} {
        set decay [expr {1 - exp(-$fall / $tau)}]
        set at_zero [expr {2.8 * $tau / $fall * $decay}]
        set after_10u [expr {$at_zero * exp(-10e-6 / $tau)}]
        set after_100u [expr {$at_zero * exp(-100e-6 / $tau)}]

        # VDD pin current through the upper resistor, with VOUT = v(vc) + 200 ohm C dv(vc)/dt
        set electrode_area [expr {2.8 * ($fall / 2 + $tau - $tau ** 2 / $fall * $decay) \
            + $at_zero * $tau * (1 - exp(-100e-6 / $tau))}]
        set vout_area [expr {$electrode_area + 200e-9 * ($after_100u - 2.8)}]
        set pin_charge [expr {(3.3 * $fall / 2 - $vout_area) / $upper}]

        lappend expected ${mode}_electrode_10us_v $after_10u 1e-3
        lappend expected ${mode}_electrode_100us_v $after_100u 1e-3
        lappend expected ${mode}_electrode_charge_nc [expr {(2.8 - $after_100u)}] 2e-3
        lappend expected ${mode}_vdd_pin_charge_nc [expr {$pin_charge * 1e9}] 2e-3
        lappend expected ${mode}_vout_peak_ua [expr {2.8e-9 / $fall * $decay * 1e6}] 0.1
    }
    datasheet_tests::check $folder $expected
}

# An output stuck at VSS and a netlist that is not there (tests/cases has no datasheet_missing.spice)
# are refused by every deck.
proc test_datasheet_refusals {} {
    foreach deck {short_circuit slew noise power_on power_loss} {
        foreach stand_in {plot_stuck datasheet_missing} {
            lassign [datasheet_tests::run $deck $stand_in] folder status
            set problem [datasheet_tests::refused $deck $folder $status]
            if {$problem ne ""} { return $problem }
        }
    }
    return ""
}

# Deliberate test bugs: each edit makes one measure of a deck fail on a stand-in that it otherwise
# passes, by moving its window or level out of the run, and the deck must then print no figure.
proc test_datasheet_failed_measures {} {
    set cases {
        short_circuit datasheet_short {"from=$late to=$end" "from=400u to=500u"}
        slew datasheet_slew {"when v(vc)=$&high rise=1" "when v(vc)=3.5 rise=1"}
        slew datasheet_slew {"find v(xdut.gn) at=$&fall_mid" "find v(xdut.gn) at=400u"}
        slew datasheet_slew {"max drive from=$t2" "max drive from=400u"}
        noise datasheet_noise {"dec 20 10 1meg" "dec 19 10 1meg"}
        power_on datasheet_power_on {"v(vdd)=$&supply_90 rise=1" "v(vdd)=$&supply_90 rise=2"}
        power_loss datasheet_power_loss {"find v(vc) at=150u" "find v(vc) at=400u"}
    }
    datasheet_tests::all_refused datasheet_tests::run $cases
}

# Deliberate test bugs: each edit mixes up a sign, an edge, a window or an extreme of the slew deck's
# gate and current measures, and the known answers must then fail.
proc test_datasheet_slew_mixups {} {
    set edits {
        {"let rise_move = rise_rest - rise_gate" "let rise_move = rise_gate - rise_rest"}
        {"v(xdut.gp) at=" "v(xdut.gn) at="}
        {"fall_least min drive" "fall_least max drive"}
        {"rise_most max drive from=$&rise_low to=$&rise_high" "rise_most max drive from=$&fall_high to=$&fall_low"}
        {"max drive from=10u to=$t2" "max drive from=$&rise_low to=$&rise_high"}
    }
    set case 0
    foreach edit $edits {
        lassign [datasheet_tests::run slew datasheet_slew $edit _mixup[incr case]] folder status
        if {$status != 0} { return "deck refused the stand-in with '[lindex $edit 1]', status $status" }
        if {[datasheet_tests::check $folder [datasheet_tests::slew_expected]] eq ""} {
            return "known answers passed with '[lindex $edit 1]'"
        }
    }
    return ""
}
