#!/usr/bin/env tclsh
# Model bench: fits the real-number model to the extracted buffer at one corner and compares them

set root [pwd]
source [file join $root benches model measure.tcl]
source [file join $root benches model fit.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

proc spice {folder deck} {
    set log [file join $folder [file rootname $deck].log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice $deck failed: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^Error|^ERROR|Error:} $line]} { error "ngspice $deck: $line" }
    }
}

proc settle_pair {path column low high t1 t2 t_end} {
    set table [measure::read_table $path]
    set times [dict get $table time]
    set values [dict get $table $column]
    list [measure::settle $times $values $high $t1 $t2] [measure::settle $times $values $low $t2 $t_end]
}

proc run {} {
    global root
    set folder [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    set temp [need SIGNOFF_TEMP]
    set kit [file join [need PDK_ROOT] ihp-sg13g2]
    cd $folder

    # kit start-up file and the metered netlist
    file copy -force [file join $kit libs.tech ngspice .spiceinit] .spiceinit
    set ::env(PDK) ihp-sg13g2
    set channel [open [need SIGNOFF_NETLIST] r]
    set netlist [read $channel]
    close $channel
    set channel [open metered.spice w]
    puts $channel [fit::meter [fit::flatten $netlist vcom_buffer] {ntail ntail VSS ptail ptail VDD mop gp VDD}]
    close $channel
    foreach deck {characterise.sp steps.sp supply.sp wake.sp discharge.sp} {
        file copy -force [file join $root benches model $deck] $deck
    }
    if {[file tail [need SIGNOFF_HEADER]] ne "header.spice" || [file tail [need SIGNOFF_NETLIST]] ne "cells.spice"} {
        file copy -force [need SIGNOFF_HEADER] header.spice
        file copy -force [need SIGNOFF_NETLIST] cells.spice
    }

    # transistors
    spice $folder characterise.sp
    spice $folder steps.sp
    spice $folder supply.sp
    spice $folder wake.sp
    spice $folder discharge.sp

    # fit, each mode
    set t_enable 20e-6
    set modes {}
    foreach mode {0 1} {
        lappend modes [dict merge [fit::mode $folder $mode $vdd $temp] [fit::sleep $folder $mode $t_enable]]
    }
    set discharge [fit::discharge $folder]
    fit::write vcom_buffer.par $vdd $temp $discharge $modes

    # the model on the same stimuli
    exec iverilog -g2012 -o model.vvp [file join $root model vcom_buffer_run.sv] [file join $root model vcom_buffer.sv]
    # each mode with its name and the times of its falling edge and end, each step with its top
    set modes_timing {0 lp 160e-6 310e-6 1 fast 60e-6 110e-6}
    set wake_ends {0 140e-6 1 60e-6}
    set step_tops {full 2.8 mid 1.65}
    set mid [expr {$vdd / 2.0}]
    foreach {mode name t2 t_end} $modes_timing {
        set runs {}
        foreach {step high} $step_tops {
            lappend runs ${step}_$mode "+mode=$mode +low=0.2 +high=$high +t2=$t2 +end=$t_end"
        }
        lappend runs ripple_$mode "+mode=$mode +low=$mid +ripple=0.05 +frequency=1e6 +end=30e-6"
        lappend runs wake_$mode "+mode=$mode +low=2.8 +wake=$t_enable +end=[dict get $wake_ends $mode]"
        foreach {run arguments} $runs {
            set output [exec vvp -n model.vvp {*}$arguments +vdd=$vdd +out=model_$run.dat 2>@1]
            if {[regexp -line {^(ERROR|FATAL|Error).*} $output line]} { error "model run $run: $line" }
        }
    }

    # the discharge bench's case, asleep in low-power mode from 2.8 V with DIS rising at t_dis. The
    # model falls asleep first, because it starts asleep only from a discharged electrode.
    set t_dis 20e-6
    set t_discharge_end 700e-6
    set output [exec vvp -n model.vvp +mode=0 +low=2.8 +sleep=10e-6 +discharge=$t_dis +end=$t_discharge_end \
        +vdd=$vdd +out=model_discharge.dat 2>@1]
    if {[regexp -line {^(ERROR|FATAL|Error).*} $output line]} { error "model run discharge: $line" }

    # settling by the settle bench's definition, the later of the two edges
    foreach {mode name t2 t_end} $modes_timing {
        foreach {step high} $step_tops {
            set transistors [settle_pair step_${mode}_$step.dat v(vc) 0.2 $high 10e-6 $t2 $t_end]
            set model [settle_pair model_${step}_$mode.dat electrode 0.2 $high 10e-6 $t2 $t_end]
            set prefix [expr {$step eq "full" ? "" : "mid_"}]
            puts [format "%s%s_error_pct = %.3f" $prefix $name [measure::settle_error $transistors $model]]
            foreach edge {rise fall} t $transistors m $model {
                puts [format "%s%s_%s_transistors_us = %.3f" $prefix $name $edge [expr {$t * 1e6}]]
                puts [format "%s%s_%s_model_us = %.3f" $prefix $name $edge [expr {$m * 1e6}]]
            }
        }

        # output ripple at 1 MHz over the last 10 us
        set table [measure::read_table ripple_$mode.dat]
        set transistors [measure::peak_to_peak [dict get $table time] [dict get $table v(vout)] 20e-6 30e-6]
        set table [measure::read_table model_ripple_$mode.dat]
        set model [measure::peak_to_peak [dict get $table time] [dict get $table vout] 20e-6 30e-6]
        puts [format "ripple_%s_error_db = %.3f" $name [expr {abs(20.0 * log10($model / $transistors))}]]
        puts [format "ripple_%s_transistors_mv = %.4f" $name [expr {$transistors * 1e3}]]
        puts [format "ripple_%s_model_mv = %.4f" $name [expr {$model * 1e3}]]

        # wake-up by the wake bench's definition: EN rising to the last crossing of 10 mV of error
        # at the capacitor node, which must still be discharged when EN rises
        set table [measure::read_table wake_$mode.dat]
        set times [dict get $table time]
        if {[fit::interpolate $times [dict get $table v(vc)] $t_enable] > 0.01} {
            error "mode $mode: the electrode was not discharged when EN rose"
        }
        set errors [lmap vc [dict get $table v(vc)] vin [dict get $table v(vin)] {expr {$vc - $vin}}]
        set transistors [measure::settle $times $errors 0.0 $t_enable [lindex $times end]]
        set table [measure::read_table model_wake_$mode.dat]
        set times [dict get $table time]
        set model [measure::settle $times [dict get $table electrode] 2.8 $t_enable [lindex $times end]]
        puts [format "wake_%s_error_pct = %.3f" $name [measure::settle_error [list $transistors] [list $model]]]
        puts [format "wake_%s_transistors_us = %.3f" $name [expr {$transistors * 1e6}]]
        puts [format "wake_%s_model_us = %.3f" $name [expr {$model * 1e6}]]

        # what the model took from the transistors
        set p [lindex $modes $mode]
        foreach table {tail_n tail_p i_q} {
            puts [format "%s_%s_mid_ua = %.4f" $name $table [expr {[fit::grid_value [dict get $p $table] $mid] * 1e6}]]
        }
        puts [format "%s_gain_mid_us = %.3f" $name [expr {[dict get $p gain_mid] * 1e6}]]
        puts [format "%s_a1_over_n_mid = %.3f" $name [dict get $p a1_over_n_mid]]
        puts [format "%s_gate_pole_mhz = %.4f" $name [expr {1e-6 / (2 * acos(-1) * [dict get $p tau_gate])}]]
        foreach side {source sink} {
            puts [format "%s_slew_%s_ua = %.3f" $name $side [expr {[dict get $p slew_$side] * 1e6}]]
            puts [format "%s_fit_rms_%s_pct = %.3f" $name $side [expr {[dict get $p fit_rms_$side] * 100}]]
        }
        puts [format "%s_n_cutoff_v = %.4f" $name [dict get $p n_cutoff]]
        puts [format "%s_p_cutoff_v = %.4f" $name [dict get $p p_cutoff]]
        puts [format "%s_supply_gain_dc_na_per_v = %.4f" $name [expr {[dict get $p supply_g] * 1e9}]]
        foreach section {0 1} zero [dict get $p supply_zero] pole [dict get $p supply_pole] {
            puts [format "%s_supply_zero_%d_khz = %.2f" $name $section [expr {$zero * 1e-3}]]
            puts [format "%s_supply_pole_%d_khz = %.2f" $name $section [expr {$pole * 1e-3}]]
        }
        puts [format "%s_supply_fit_rms_db = %.4f" $name [dict get $p supply_rms_db]]
        puts [format "%s_release_us = %.3f" $name [expr {[dict get $p release] * 1e6}]]
        puts [format "%s_leakage_0v2_pa = %.3f" $name [expr {[dict get $p leakage_low] * 1e12}]]
        puts [format "%s_leakage_2v8_pa = %.3f" $name [expr {[dict get $p leakage_high] * 1e12}]]
    }

    # discharge from 2.8 V to 10 mV at the capacitor node, from DIS rising
    set table [measure::read_table discharge.dat]
    set transistors [measure::discharge [dict get $table time] [dict get $table v(vc)] $t_dis $t_discharge_end]
    set table [measure::read_table model_discharge.dat]
    set model [measure::discharge [dict get $table time] [dict get $table electrode] $t_dis $t_discharge_end]
    puts [format "discharge_error_pct = %.3f" [measure::settle_error [list $transistors] [list $model]]]
    puts [format "discharge_transistors_us = %.3f" [expr {$transistors * 1e6}]]
    puts [format "discharge_model_us = %.3f" [expr {$model * 1e6}]]
    puts [format "discharge_kohm = %.4f" [expr {$discharge * 1e-3}]]
}

if {[catch run message]} {
    puts stderr "model bench: $message"
    exit 1
}
