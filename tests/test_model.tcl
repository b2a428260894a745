# tests of the real-number model, its testbench and the model bench's measurements and fits
set model_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $model_root benches model measure.tcl]
source [file join $model_root benches model fit.tcl]

proc model_folder {name} {
    set folder [file join $::model_root build tests model $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc model_compile {folder} {
    exec iverilog -g2012 -o [file join $folder tb.vvp] \
        [file join $::model_root model vcom_buffer_tb.sv] [file join $::model_root model vcom_buffer.sv]
}

# vvp's output, and whether it ended in an error
proc model_run {folder} {
    set failed [catch {exec sh -c "cd '$folder' && vvp -n tb.vvp" 2>@1} output]
    list $failed $output
}

# the self-checking testbench on parameters of known answer
proc test_model_testbench {} {
    set folder [model_folder known]
    exec tclsh [file join $::model_root tests cases model_known.tcl] [file join $folder model_known.par]
    model_compile $folder
    lassign [model_run $folder] failed output
    if {$failed || ![regexp {(\d+) checks, 0 failed} $output -> checks] || $checks != 28} {
        return "testbench: [join [lrange [split $output \n] end-12 end] \n]"
    }
    return ""
}

# a run on a parameter file that must stop with message; "" when it does
proc model_refusal {folder message} {
    model_compile $folder
    lassign [model_run $folder] failed output
    if {!$failed || ![string match $message $output]} { return "ran: $output" }
    return ""
}

proc test_model_missing_parameters {} {
    set result [model_refusal [model_folder missing] "*cannot open*"]
    expr {$result eq "" ? "" : "a missing parameter file $result"}
}

proc test_model_garbled_parameters {} {
    set folder [model_folder garbled]
    file copy [file join $::model_root tests cases model_garbled.par] [file join $folder model_known.par]
    set result [model_refusal $folder "*unreadable line*"]
    expr {$result eq "" ? "" : "a garbled parameter file $result"}
}

# one table entry left out
proc test_model_short_parameters {} {
    set folder [model_folder short]
    set path [file join $folder model_known.par]
    exec tclsh [file join $::model_root tests cases model_known.tcl] $path
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lsearch -all -inline -not -exact $lines "i_q 1 5 10e-6"] \n]
    close $channel
    set result [model_refusal $folder "*i_q given 47 times, expected 48*"]
    expr {$result eq "" ? "" : "a short parameter file $result"}
}

# lines of the known parameter file, written into folder
proc model_known_lines {folder} {
    set path [file join $folder model_known.par]
    exec tclsh [file join $::model_root tests cases model_known.tcl] $path
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc model_write_parameters {folder lines} {
    set channel [open [file join $folder model_known.par] w]
    puts $channel [join $lines \n]
    close $channel
}

# a parameter file without the sleep parameters, and one with a leakage point left out
proc test_model_sleep_parameters {} {
    foreach {case drop message} {
        none {^(release|leakage) } "*release given 0 times, expected 2*"
        one {^leakage 1 1 } "*leakage given 3 times, expected 4*"
    } {
        set folder [model_folder sleep_$case]
        set lines [model_known_lines $folder]
        model_write_parameters $folder [lsearch -all -inline -not -regexp $lines $drop]
        set result [model_refusal $folder $message]
        if {$result ne ""} { return "a parameter file short of $drop $result" }
    }
    return ""
}

# settling of an exponential of known time constant, rising and falling
proc model_exponential {from to t_edge tau t_end} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $t_end} {set t [expr {$t + $tau / 50.0}]} {
        lappend times $t
        lappend values [expr {$t < $t_edge ? $from : $to + ($from - $to) * exp(-($t - $t_edge) / $tau)}]
    }
    list $times $values
}

proc test_measure_settle {} {
    lassign [model_exponential 0.2 2.8 10e-6 2e-6 100e-6] times values
    set rise [measure::settle $times $values 2.8 10e-6 100e-6]
    set expected [expr {2e-6 * log(2.6 / 0.01)}]
    if {abs($rise - $expected) > 0.01 * $expected} { return "rise $rise, expected $expected" }
    lassign [model_exponential 2.8 0.2 10e-6 5e-6 200e-6] times values
    set fall [measure::settle $times $values 0.2 10e-6 200e-6]
    set expected [expr {5e-6 * log(2.6 / 0.01)}]
    if {abs($fall - $expected) > 0.01 * $expected} { return "fall $fall, expected $expected" }

    # wake-up: EN rises at 20 us and the electrode leaves 0 V 8 us later, timed from EN as the
    # error against VIN, and as the electrode against 2.8 V
    lassign [model_exponential 0.0 2.8 28e-6 4e-6 140e-6] times values
    set expected [expr {8e-6 + 4e-6 * log(2.8 / 0.01)}]
    set errors [lmap value $values {expr {$value - 2.8}}]
    foreach wake [list [measure::settle $times $errors 0.0 20e-6 140e-6] [measure::settle $times $values 2.8 20e-6 140e-6]] {
        if {abs($wake - $expected) > 0.01 * $expected} { return "wake-up $wake, expected $expected" }
    }
    return ""
}

# an edge that is still outside the band at the end, or never left it, must not give a time
proc test_measure_settle_refuses {} {
    lassign [model_exponential 0.2 2.8 10e-6 20e-6 60e-6] times values
    if {![catch {measure::settle $times $values 2.8 10e-6 60e-6}]} { return "an unsettled edge gave a time" }
    lassign [model_exponential 0.2 0.2 10e-6 2e-6 60e-6] times values
    if {![catch {measure::settle $times $values 0.2 10e-6 60e-6}]} { return "a missing edge gave a time" }
    return ""
}

# the later edge on each side, with the later edge first and last
proc test_measure_settle_error {} {
    set first [measure::settle_error {10e-6 20e-6} {21e-6 9e-6}]
    set second [measure::settle_error {20e-6 10e-6} {9e-6 21e-6}]
    foreach value [list $first $second] {
        if {abs($value - 5.0) > 1e-9} { return "settle error $first and $second, expected 5 and 5" }
    }
    if {![catch {measure::settle_error {0 0} {1e-6 1e-6}}]} { return "a zero transistor time passed" }

    # a wake-up is one edge, either side of the transistors
    foreach model {30e-6 50e-6} {
        set value [measure::settle_error {40e-6} [list $model]]
        if {abs($value - 25.0) > 1e-9} { return "wake-up error $value for $model against 40 us, expected 25" }
    }
    if {![catch {measure::settle_error {40e-6} {30e-6 50e-6}}]} { return "one edge against two passed" }
    if {![catch {measure::settle_error {} {}}]} { return "no edges passed" }
    return ""
}

# HOLD falling through 1.5 V: a rise and an earlier fall are not taken, and a line that never
# falls after the edge gives no time
proc test_measure_falling {} {
    set times {0 10e-6 20e-6 21e-6 30e-6 32e-6 40e-6}
    set values {3.3 0.0 3.3 3.3 3.3 0.3 0.3}
    set fall [measure::falling $times $values 1.5 20e-6]
    set expected [expr {30e-6 + 1.8 / 3.0 * 2e-6}]
    if {abs($fall - $expected) > 1e-12} { return "fall at $fall, expected $expected" }
    set fall [measure::falling $times $values 1.5 0]
    set expected [expr {1.8 / 3.3 * 10e-6}]
    if {abs($fall - $expected) > 1e-12} { return "fall from 0 at $fall, expected $expected" }
    if {![catch {measure::falling $times $values 1.5 35e-6}]} { return "a low line after the edge gave a time" }
    if {![catch {measure::falling {0 1 2} {0.0 1.0 3.3} 1.5 0}]} { return "a rising line gave a fall" }
    return ""
}

# a ramp's mean is its value at the window's middle; a window with one sample gives no mean
proc test_measure_mean {} {
    set times {}
    set values {}
    for {set i 0} {$i <= 300} {incr i} {
        lappend times [expr {$i * 1e-6}]
        lappend values [expr {-2e-12 + 1e-14 * $i}]
    }
    set mean [measure::mean $times $values 250e-6 300e-6]
    if {abs($mean - 0.75e-12) > 1e-18} { return "mean $mean, expected 0.75e-12" }
    set mean [measure::mean $times $values 0 100e-6]
    if {abs($mean + 1.5e-12) > 1e-18} { return "mean $mean, expected -1.5e-12" }
    if {![catch {measure::mean $times $values 100.5e-6 100.9e-6}]} { return "a window with no samples gave a mean" }
    if {![catch {measure::mean $times $values 100e-6 100.5e-6}]} { return "a window with one sample gave a mean" }
    return ""
}

# Sleep parameters from a wake deck's files: release after EN, leakage sourced into the electrode
# at each end (the meter reads the current into VOUT), and a moving or awake leakage refused
proc model_sleep_files {folder low high drift hold} {
    set channel [open [file join $folder wake_0.dat] w]
    puts $channel "time v(vc) v(vin) v(xdut.hold)"
    foreach t {0 20e-6 25e-6 26e-6 40e-6} line {3.3 3.3 3.3 0.0 0.0} {
        puts $channel "$t 0 2.8 $line"
    }
    close $channel
    foreach level {0.2 2.8} current [list $low $high] {
        set channel [open [file join $folder leakage_0_$level.dat] w]
        puts $channel "time vheld#branch v(xdut.hold)"
        for {set i 0} {$i <= 300} {incr i} {
            set t [expr {$i * 1e-6}]
            puts $channel "$t [expr {-$current - ($t > 250e-6 ? $drift : 0.0)}] $hold"
        }
        close $channel
    }
}

proc test_fit_sleep {} {
    set folder [model_folder sleep_fit]
    model_sleep_files $folder 40e-12 -200e-12 0.0 3.3
    set p [fit::sleep $folder 0 20e-6]
    set release [expr {25e-6 + 1.8 / 3.3 * 1e-6 - 20e-6}]
    if {abs([dict get $p release] - $release) > 1e-12} { return "release [dict get $p release], expected $release" }
    if {abs([dict get $p leakage_low] - 40e-12) > 1e-16 || abs([dict get $p leakage_high] + 200e-12) > 1e-16} {
        return "leakage [dict get $p leakage_low] and [dict get $p leakage_high], expected 40e-12 and -200e-12"
    }
    model_sleep_files $folder 40e-12 -200e-12 100e-12 3.3
    if {![catch {fit::sleep $folder 0 20e-6}]} { return "a moving leakage passed" }
    model_sleep_files $folder 40e-12 -200e-12 0.0 0.2
    if {![catch {fit::sleep $folder 0 20e-6}]} { return "a leakage awake passed" }
    file delete [file join $folder leakage_0_2.8.dat]
    if {![catch {fit::sleep $folder 0 20e-6}]} { return "a missing leakage file passed" }
    return ""
}

proc test_measure_peak_to_peak {} {
    set times {}
    set values {}
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 10e-9}]
        lappend times $t
        lappend values [expr {1.65 + 0.003 * sin(2 * acos(-1) * 1e6 * $t) + ($t < 10e-6 ? 0.1 : 0.0)}]
    }
    set value [measure::peak_to_peak $times $values 20e-6 30e-6]
    if {abs($value - 0.006) > 1e-5} { return "peak to peak $value, expected 0.006" }
    return ""
}

proc test_measure_read_table {} {
    set folder [model_folder table]
    set path [file join $folder good.dat]
    set channel [open $path w]
    puts $channel " time v(vc)\n 0 0.2\n 1e-6 0.3"
    close $channel
    if {[dict get [measure::read_table $path] v(vc)] ne {0.2 0.3}} { return "good table misread" }
    set channel [open [file join $folder bad.dat] w]
    puts $channel " time v(vc)\n 0 0.2\n 1e-6 nan"
    close $channel
    if {![catch {measure::read_table [file join $folder bad.dat]}]} { return "a table with nan passed" }
    if {![catch {measure::read_table [file join $folder none.dat]}]} { return "a missing table passed" }
    return ""
}

proc test_fit_line_and_plane {} {
    lassign [fit::line {1 2 3 4} {5 7 9 11}] a b
    if {abs($a - 3) > 1e-9 || abs($b - 2) > 1e-9} { return "line $a $b, expected 3 2" }
    set rows {}
    foreach x {0 1 2 0 1} y {0 0 1 2 3} { lappend rows [list $x $y [expr {1.5 - 2.0 * $x + 0.25 * $y}]] }
    lassign [fit::plane $rows] a b c
    if {abs($a - 1.5) > 1e-9 || abs($b + 2.0) > 1e-9 || abs($c - 0.25) > 1e-9} { return "plane $a $b $c, expected 1.5 -2 0.25" }
    if {![catch {fit::plane {{1 1 1} {2 2 2} {3 3 3}}}]} { return "a plane through a line passed" }
    return ""
}

# cut-offs of known centre and width, on a rising and a falling edge
proc test_fit_logistic {} {
    foreach centre {0.55 2.4} width {0.04 -0.06} {
        set xs {}
        set shares {}
        for {set x 0.0} {$x <= 3.0} {set x [expr {$x + 0.025}]} {
            lappend xs $x
            lappend shares [expr {1.0 / (1.0 + exp(-($x - $centre) / $width))}]
        }
        lassign [fit::logistic $xs $shares] got_centre got_width
        if {abs($got_centre - $centre) > 0.005 || abs($got_width - $width) > 0.05 * abs($width)} {
            return "logistic $got_centre $got_width, expected $centre $width"
        }
    }
    return ""
}

proc test_fit_corner {} {
    set frequencies {}
    set magnitudes {}
    foreach exponent {3 4 5 5.5 6 6.2 6.4 6.6 7} {
        set f [expr {pow(10, $exponent)}]
        lappend frequencies $f
        lappend magnitudes [expr {1e-3 / hypot(1.0, $f / 2e6)}]
    }
    set corner [fit::corner $frequencies $magnitudes [expr {sqrt(0.5)}]]
    if {abs($corner - 2e6) > 0.1e6} { return "corner $corner, expected 2 MHz" }
    return ""
}

proc test_fit_meter {} {
    set channel [open [file join $::model_root tests cases model_meter.spice] r]
    set text [read $channel]
    close $channel
    set lines [split [fit::meter $text {ntail ntail VSS mop gp VDD}] \n]
    foreach want {
        "X1 ntail_meter ntail VSS VSS sg13_hv_nmos w=5u l=4u"
        "X2 VSS ntail ntail_meter VSS sg13_hv_nmos w=5u l=4u"
        "X3 ntail ntail VSS VSS sg13_hv_nmos w=4u l=4u"
        "X4 mop_meter gp VDD VDD sg13_hv_pmos w=12u l=0.5u"
        "X5 VDD gp mop_meter VDD sg13_hv_pmos w=12u l=0.5u"
        "Cw1 ns VSS 1f"
        "vmeter_ntail ns ntail_meter 0"
        "vmeter_mop mop_meter VOUT 0"
    } {
        if {[lsearch -exact $lines $want] < 0} { return "missing '$want' in:\n[join $lines \n]" }
    }
    if {![catch {fit::meter $text {ptail ptail VDD}}]} { return "a meter with no device passed" }
    set channel [open [file join $::model_root tests cases model_meter_split.spice] r]
    set text [read $channel]
    close $channel
    if {![catch {fit::meter $text {ntail ntail VSS}}]} { return "a meter over two nets passed" }
    return ""
}

# a pair that never cuts off inside the sweep, on either end, and one that only half cuts off
proc test_fit_logistic_partial {} {
    set xs {}
    for {set x 0.15} {$x <= 3.2} {set x [expr {$x + 0.025}]} { lappend xs $x }
    foreach centre {-0.3 3.6} width {0.05 -0.05} {
        set shares [lmap x $xs {expr {1.0 / (1.0 + exp(-($x - $centre) / $width))}}]
        lassign [fit::logistic $xs $shares] got_centre got_width
        set edge [expr {$width > 0 ? 0.15 : 3.2}]
        set share [expr {1.0 / (1.0 + exp(-($edge - $got_centre) / $got_width))}]
        if {$share < 0.99} { return "a pair that stays on was given a share of $share at $edge" }
    }
    set shares [lmap x $xs {expr {1.0 / (1.0 + exp(-($x - 0.2) / 0.05))}}]
    lassign [fit::logistic $xs $shares] got_centre got_width
    if {abs($got_centre - 0.2) > 0.005 || abs($got_width - 0.05) > 0.0025} {
        return "half cut-off fitted as $got_centre $got_width, expected 0.2 0.05"
    }
    return ""
}

# the supply transconductance back from the closed-loop response that it gives through a loop of
# known gain and pole on the electrode load
proc test_fit_loop_supply {} {
    set frequencies {1e3 1e5 1e6 2e6}
    set g0 3e-4
    set tau 1.5e-7
    set h_real {}
    set h_imag {}
    set wanted {}
    foreach f $frequencies {
        set w [expr {2 * acos(-1) * $f}]
        # g = 1 uA/V (1 + jf/100 kHz), Z = 200 - j/(w C), G = G0 / (1 + j w tau)
        set gr 1e-6
        set gi [expr {1e-6 * $f / 1e5}]
        set zi [expr {-1.0 / ($w * 1e-9)}]
        set d [expr {1.0 + ($w * $tau) ** 2}]
        set lr [expr {$g0 / $d}]
        set li [expr {-$g0 * $w * $tau / $d}]
        set ar [expr {1.0 + $lr * 200.0 - $li * $zi}]
        set ai [expr {$lr * $zi + $li * 200.0}]
        set nr [expr {$gr * 200.0 - $gi * $zi}]
        set ni [expr {$gr * $zi + $gi * 200.0}]
        set aa [expr {$ar * $ar + $ai * $ai}]
        lappend h_real [expr {($nr * $ar + $ni * $ai) / $aa}]
        lappend h_imag [expr {($ni * $ar - $nr * $ai) / $aa}]
        lappend wanted $gr $gi
    }
    set got [fit::loop_supply $frequencies $h_real $h_imag $g0 $tau 200.0 1e-9]
    foreach g $got w $wanted {
        if {abs($g - $w) > 1e-6 * 1e-3 * (1 + abs($w) / 1e-6)} { return "loop supply $got, expected $wanted" }
    }
    return ""
}

# two sections of known corners, one of them a zero with no pole below 100 MHz, then inputs that
# must be refused
proc test_fit_sections {} {
    set frequencies {}
    set magnitudes {}
    for {set exponent 1.0} {$exponent <= 6.3} {set exponent [expr {$exponent + 0.1}]} {
        set f [expr {10 ** $exponent}]
        lappend frequencies $f
        lappend magnitudes [expr {2.4e-7 * hypot(1, $f / 2e4) * hypot(1, $f / 8e5) / hypot(1, $f / 2.5e5) / hypot(1, $f / 1e8)}]
    }
    set fitted [fit::sections $frequencies $magnitudes]
    if {[dict get $fitted rms_db] > 0.05} { return "sections fitted with [dict get $fitted rms_db] dB rms" }
    lassign [dict get $fitted zeros] z1 z2
    lassign [dict get $fitted poles] p1 p2
    foreach f {1e3 1e5 1e6 2e6} {
        set want [expr {2.4e-7 * hypot(1, $f / 2e4) * hypot(1, $f / 8e5) / hypot(1, $f / 2.5e5) / hypot(1, $f / 1e8)}]
        set got [expr {[dict get $fitted g] * hypot(1, $f / $z1) * hypot(1, $f / $z2) / hypot(1, $f / $p1) / hypot(1, $f / $p2)}]
        if {abs(20 * log10($got / $want)) > 0.1} { return "sections at $f Hz: $got, expected $want ($fitted)" }
    }
    if {![catch {fit::sections [lrange $frequencies 0 5] [lrange $magnitudes 0 5]}]} { return "six frequencies passed" }
    if {![catch {fit::sections $frequencies [lreplace $magnitudes 3 3 0.0]}]} { return "a zero magnitude passed" }
    return ""
}

proc model_bowl {point} {
    lassign $point x y
    expr {($x - 1.0) ** 2 + 10.0 * ($y + 2.0) ** 2}
}

# a bowl of known minimum, and the same bowl with the minimum beyond the upper bound
proc test_fit_simplex {} {
    lassign [fit::simplex model_bowl {3.0 3.0} 0.5 -5.0 5.0] x y
    if {abs($x - 1.0) > 1e-3 || abs($y + 2.0) > 1e-3} { return "simplex ended at $x $y, expected 1 -2" }
    lassign [fit::simplex model_bowl {-3.0 -4.0} 0.5 -5.0 0.5] x y
    if {abs($x - 0.5) > 1e-3 || abs($y + 2.0) > 1e-3} { return "bounded simplex ended at $x $y, expected 0.5 -2" }
    return ""
}

# the discharge parameter must come exactly once, for both modes, and be a positive resistance
proc test_model_discharge_parameters {} {
    foreach {case edit message} {
        missing {drop}                          "*discharge given 0 times, expected 1*"
        twice {add "discharge 0 0 40e3"}        "*discharge given 2 times, expected 1*"
        garbled {add "discharge 0 0 forty"}     "*unreadable line*"
        mode {add "discharge 1 0 40e3"}         "*discharge 1 0 is out of range*"
        negative {replace "discharge 0 0 -40e3"} "*discharge must be a positive resistance*"
    } {
        set folder [model_folder discharge_$case]
        set lines [model_known_lines $folder]
        set kept [lsearch -all -inline -not -regexp $lines {^discharge }]
        if {[llength $kept] != [llength $lines] - 1} { return "the known parameters hold no single discharge line" }
        switch [lindex $edit 0] {
            drop { set lines $kept }
            add { lappend lines [lindex $edit 1] }
            replace { set lines [linsert $kept 0 [lindex $edit 1]] }
        }
        model_write_parameters $folder $lines
        set result [model_refusal $folder $message]
        if {$result ne ""} { return "a parameter file with the discharge $case $result" }
    }
    return ""
}

# discharge time of a known exponential from 2.8 V, and electrodes that must give no time
proc test_measure_discharge {} {
    lassign [model_exponential 2.8 0.0 20e-6 45e-6 700e-6] times values
    set time [measure::discharge $times $values 20e-6 700e-6]
    set expected [expr {45e-6 * log(280.0)}]
    if {abs($time - $expected) > 0.002 * $expected} { return "discharge $time, expected $expected" }

    # already falling before DIS, charging instead, and stopping short of 10 mV
    lassign [model_exponential 2.8 0.0 10e-6 45e-6 700e-6] times values
    if {![catch {measure::discharge $times $values 20e-6 700e-6}]} { return "an electrode not held until DIS gave a time" }
    lassign [model_exponential 0.0 2.8 20e-6 45e-6 700e-6] times values
    if {![catch {measure::discharge $times $values 20e-6 700e-6}]} { return "a charging electrode gave a time" }
    lassign [model_exponential 2.8 0.05 20e-6 45e-6 700e-6] times values
    if {![catch {measure::discharge $times $values 20e-6 700e-6}]} { return "a discharge that stops at 50 mV gave a time" }

    # the row's figure, with the model slower and faster
    foreach model {240e-6 270e-6} {
        set value [measure::settle_error {255e-6} [list $model]]
        if {abs($value - 100.0 * 15.0 / 255.0) > 1e-9} { return "discharge error $value for $model against 255 us" }
    }
    return ""
}

# a sweep of the discharge deck, current against VOUT, with R = r0 (1 + slope V)
proc model_discharge_sweep {folder r0 slope {first 0.005} {last 2.815}} {
    set channel [open [file join $folder discharge_sweep.dat] w]
    puts $channel "v-sweep v(vout) vheld#branch"
    for {set i 0} {$first + $i * 0.01 <= $last + 1e-9} {incr i} {
        set v [expr {$first + $i * 0.01}]
        puts $channel "$v $v [expr {$v / ($r0 * (1.0 + $slope * $v))}]"
    }
    close $channel
}

# The resistance is the mean of V / I over ln V from 10 mV to 2.8 V, on a rising and a falling
# resistance. A sweep short of either end, a current that flows out of VOUT, and a missing sweep
# give none.
proc test_fit_discharge {} {
    set folder [model_folder discharge_fit]
    foreach slope {0.1 -0.1} {
        model_discharge_sweep $folder 40e3 $slope
        set got [fit::discharge $folder]
        set expected [expr {40e3 * (1.0 + $slope * 2.79 / log(280.0))}]
        if {abs($got - $expected) > 1e-4 * $expected} { return "discharge $got ohm for a slope of $slope, expected $expected" }
    }
    model_discharge_sweep $folder 40e3 0.0 0.02 2.815
    if {![catch {fit::discharge $folder}]} { return "a sweep from 20 mV passed" }
    model_discharge_sweep $folder 40e3 0.0 0.005 2.7
    if {![catch {fit::discharge $folder}]} { return "a sweep to 2.7 V passed" }
    model_discharge_sweep $folder -40e3 0.0
    if {![catch {fit::discharge $folder}]} { return "a sourcing discharge path passed" }
    file delete [file join $folder discharge_sweep.dat]
    if {![catch {fit::discharge $folder}]} { return "a missing sweep passed" }
    return ""
}

# a hierarchy flattened into vcom_buffer and metered as the extraction is; a flat netlist passes
# unchanged, and a wrong port count or an element that cannot be renamed is refused
proc test_fit_flatten {} {
    set channel [open [file join $::model_root tests cases model_hierarchy.spice] r]
    set text [read $channel]
    close $channel
    set lines [split [fit::meter [fit::flatten $text vcom_buffer] {ntail ntail VSS mop gp VDD}] \n]
    set top [lsearch -exact $lines ".subckt vcom_buffer VDD VSS VIN VFB VOUT IBIAS MODE"]
    set body [lrange $lines $top+1 [lsearch -start $top -regexp $lines {^\.ends}]-1]
    set want {
        "xxstage/xpair/xtail ntail_meter NTAIL VSS VSS sg13_hv_nmos w=5u l=4u"
        "xxstage/xpair/xin xstage/mid VIN xstage/xpair/ns VSS sg13_hv_nmos w=2u l=1u"
        "rxstage/rload VDD xstage/mid 10k"
        "xdiode NTAIL NTAIL VSS VSS sg13_hv_nmos w=4u l=4u"
        "xxdrive/xmop mop_meter GP VDD VDD sg13_hv_pmos w=12u l=0.5u"
        "vmeter_ntail xstage/xpair/ns ntail_meter 0"
        "vmeter_mop mop_meter VOUT 0"
    }
    if {$top < 0 || $body ne [list {*}$want]} { return "flattened and metered:\n[join $body \n]" }

    set channel [open [file join $::model_root tests cases model_meter.spice] r]
    set flat [read $channel]
    close $channel
    if {[fit::flatten $flat vcom_buffer] ne $flat} { return "a flat netlist was changed" }
    if {![catch {fit::flatten [string map {"IN TAIL mid pair" "IN TAIL pair"} $text] vcom_buffer}]} {
        return "an instance short of a port passed"
    }
    if {![catch {fit::flatten [string map {"rload VDD mid 10k" "vload VDD mid 1"} $text] vcom_buffer}]} {
        return "a source inside a block passed"
    }
    if {![catch {fit::flatten $text vcom_top}]} { return "a missing top passed" }
    return ""
}
