# settling and ripple measurements shared by the model bench and its tests

namespace eval measure {}

# Columns of a data file written by ngspice's wrdata (single scale) or by the model's testbench:
# a header line of names, then rows of numbers. Returns a dict of name -> list.
proc measure::read_table {path} {
    set channel [open $path r]
    set names {}
    set columns {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$names eq ""} {
            set names $line
            foreach name $names { dict set columns $name {} }
            continue
        }
        if {[llength $line] != [llength $names]} {
            close $channel
            error "$path:$line_number: [llength $line] fields, expected [llength $names]"
        }
        foreach name $names value $line {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                close $channel
                error "$path:$line_number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    close $channel
    if {$names eq "" || [llength [dict get $columns [lindex $names 0]]] < 2} {
        error "$path: no data"
    }
    return $columns
}

# Settling time of one edge: from the edge at t_edge to the last time, before t_end, that
# |value - target| crosses band, interpolated between samples as ngspice's 'meas ... cross=last' does.
proc measure::settle {times values target t_edge t_end {band 0.01}} {
    set last -1
    set previous_time ""
    foreach time $times value $values {
        if {$time > $t_end} break
        set error [expr {abs($value - $target) - $band}]
        if {$previous_time ne "" && $time >= $t_edge} {
            if {($previous_error < 0) != ($error < 0) || $error == 0} {
                set fraction [expr {$previous_error == $error ? 0.0 : $previous_error / ($previous_error - $error)}]
                set last [expr {$previous_time + $fraction * ($time - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_error $error
    }
    if {$previous_time eq ""} { error "no samples before $t_end" }
    if {$last < $t_edge} { error "the edge at $t_edge never crossed the $band band about $target" }
    if {$previous_error > 0} { error "the edge at $t_edge had not settled by $t_end" }
    return [expr {$last - $t_edge}]
}

# Discharge time, as the discharge bench takes it: from DIS rising at t_dis to the last time, before
# t_end, that the electrode crosses 10 mV. The electrode must still be within 20 mV of 2.8 V when
# DIS rises.
proc measure::discharge {times values t_dis t_end} {
    set start ""
    foreach time $times value $values {
        if {$time > $t_dis} break
        set start $value
    }
    if {$start eq ""} { error "no samples before DIS rose at $t_dis" }
    if {abs($start - 2.8) > 0.02} { error "the electrode was at $start V, not 2.8 V, when DIS rose" }
    settle $times $values 0.0 $t_dis $t_end
}

# First time after t_from that a waveform falls through level, interpolated between samples as
# ngspice's 'meas ... fall=1 from=t_from' does
proc measure::falling {times values level t_from} {
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $t_from && $previous_value > $level && $value <= $level} {
            set start [expr {max($previous_time, $t_from)}]
            set fraction [expr {($previous_value - $level) / ($previous_value - $value)}]
            set crossing [expr {$previous_time + $fraction * ($time - $previous_time)}]
            if {$crossing >= $start} { return $crossing }
        }
        set previous_time $time
        set previous_value $value
    }
    error "never falls through $level after $t_from"
}

# Time average of a waveform between two times, by the trapezoid rule over the samples inside
proc measure::mean {times values t_from t_to} {
    set area 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$time < $t_from || $time > $t_to} continue
        if {$previous_time ne ""} {
            set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        } else {
            set first $time
        }
        set previous_time $time
        set previous_value $value
    }
    if {$previous_time eq "" || $previous_time == $first} { error "fewer than two samples between $t_from and $t_to" }
    expr {$area / ($previous_time - $first)}
}

# Peak-to-peak of a waveform between two times
proc measure::peak_to_peak {times values t_from t_to} {
    set low ""
    set high ""
    foreach time $times value $values {
        if {$time < $t_from || $time > $t_to} continue
        if {$low eq "" || $value < $low} { set low $value }
        if {$high eq "" || $value > $high} { set high $value }
    }
    if {$low eq ""} { error "no samples between $t_from and $t_to" }
    return [expr {$high - $low}]
}

# Settling error of the model in percent, each side taken as the latest of its edges as the
# settle bench does: |max(model) - max(transistors)| / max(transistors). A wake-up is one edge.
proc measure::settle_error {transistors model} {
    if {[llength $transistors] < 1 || [llength $transistors] != [llength $model]} {
        error "as many edges expected on each side, got [llength $transistors] and [llength $model]"
    }
    set reference [tcl::mathfunc::max {*}$transistors]
    if {$reference <= 0} { error "transistor settling time $reference is not positive" }
    expr {100.0 * abs([tcl::mathfunc::max {*}$model] - $reference) / $reference}
}
