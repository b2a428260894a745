# tests of the layout rule script on drawn cells of known answer
set tests_dir [file normalize [file dirname [info script]]]

namespace eval layout_rules_test {
    variable root [file dirname $::tests_dir]
    variable script [file join $root scripts layout_rules.tcl]
    variable cells [file join $root build rules_cases]

    # case, then {key margin} or {key margin x y}; margins in um, "none" where no rule applies
    variable expected {
        m1_width_029 {{wide_spacing_metal1 none} {wide_spacing_margin_um none}}
        m1_width_031 {{wide_spacing_metal1 -0.020}}
        m1_run_09 {{wide_spacing_metal1 none}}
        m1_run_11 {{wide_spacing_metal1 -0.020}}
        m1_space_023 {{wide_spacing_metal1 0.010}}
        m1_space_021 {{wide_spacing_metal1 -0.010} {lu_b_margin_um none}}
        m1_wide_right {{wide_spacing_metal1 -0.010 0.305 1.0}}
        m1_merged {{wide_spacing_metal1 -0.010 0.605 0.8}}
        m1_plate_width_99 {{wide_spacing_metal1 0.280}}
        m1_plate_width_101 {{wide_spacing_metal1 -0.100}}
        m1_plate_run_99 {{wide_spacing_metal1 0.280}}
        m1_plate_run_101 {{wide_spacing_metal1 -0.100}}
        m1_plate_space_061 {{wide_spacing_metal1 0.010}}
        m1_plate_space_059 {{wide_spacing_metal1 -0.010}}
        m1_pairs_near_first {{wide_spacing_metal1 -0.010 0.605 1.0}}
        m1_pairs_near_last {{wide_spacing_metal1 -0.010 5.605 1.0}}
        m1_across_y_worse {{wide_spacing_metal1 -0.010 4.0 0.605}}
        m1_across_x_worse {{wide_spacing_metal1 -0.010 0.605 1.0}}
        m2_width_039 {{wide_spacing_metal2 none}}
        m2_width_040 {{wide_spacing_metal2 -0.020}}
        m2_run_09 {{wide_spacing_metal2 none}}
        m2_run_11 {{wide_spacing_metal2 -0.020}}
        m2_space_025 {{wide_spacing_metal2 0.010}}
        m2_space_023 {{wide_spacing_metal2 -0.010}}
        m2_plate_width_99 {{wide_spacing_metal2 0.260}}
        m2_plate_width_101 {{wide_spacing_metal2 -0.100}}
        m2_plate_run_99 {{wide_spacing_metal2 0.260}}
        m2_plate_run_101 {{wide_spacing_metal2 -0.100}}
        metals_worst_m3 {
            {wide_spacing_metal3 -0.030} {wide_spacing_metal4 0.020} {wide_spacing_metal5 -0.010}
            {wide_spacing_margin_um -0.030} {wide_spacing_metal1 none} {wide_spacing_metal2 none}
        }
        metals_worst_m5 {
            {wide_spacing_metal3 -0.010} {wide_spacing_metal4 0.020} {wide_spacing_metal5 -0.030}
            {wide_spacing_margin_um -0.030}
        }
        tm2_width_49 {{wide_spacing_topmetal2 none} {wide_spacing_margin_um none}}
        tm2_width_51 {{wide_spacing_topmetal2 -0.100}}
        tm2_run_499 {{wide_spacing_topmetal2 none}}
        tm2_run_501 {{wide_spacing_topmetal2 -0.100}}
        tm2_space_51 {{wide_spacing_topmetal2 0.100} {wide_spacing_margin_um 0.100}}
        lub_199 {{lu_b_margin_um 0.100 12.94 16.92} {wide_spacing_margin_um none}}
        lub_201 {{lu_b_margin_um -0.100 13.06 17.08}}
        lub_well {{lu_b_margin_um 3.000}}
        lub_tap {{lu_b_margin_um -4.000}}
        lub_well_pplus {{lu_b_margin_um -4.000}}
        lub_ties_near_left {{lu_b_margin_um 11.000 10.0 0.0}}
        lub_ties_near_right {{lu_b_margin_um 11.000 31.0 0.0}}
        lub_between_ties {{lu_b_margin_um 0.500 20.5 0.5}}
        lub_far_right {{lu_b_margin_um 6.000 15.0 0.0}}
        lub_far_left {{lu_b_margin_um 4.000 -16.0 0.0}}
    }

    # guard-ring cases, measured with VOUT as the ring net: every line expected, word for word
    variable ring_net VOUT
    variable expected_rings {
        ring_closed {
            {vout_device {nmos at 1.250 1.000 closed by a ring of 6.500 x 6.000 um}}
            {vout_guard_rings {1 of 1 closed}}
        }
        ring_gap_bottom {
            {vout_device {nmos at 1.250 1.000 open}}
            {vout_gap {1.000 um at 1.500 -2.000 (nmos at 1.250 1.000)}}
            {vout_guard_rings {0 of 1 closed}}
        }
        ring_gap_left {
            {vout_device {nmos at 1.250 1.000 open}}
            {vout_gap {1.000 um at -2.000 1.000 (nmos at 1.250 1.000)}}
            {vout_guard_rings {0 of 1 closed}}
        }
        ring_pair_open_right {
            {vout_device {nmos at 1.250 1.000 closed by a ring of 6.500 x 6.000 um}}
            {vout_device {nmos at 11.250 1.000 open}}
            {vout_gap {1.000 um at 11.500 -2.000 (nmos at 11.250 1.000)}}
            {vout_guard_rings {1 of 2 closed}}
        }
        ring_pair_open_left {
            {vout_device {nmos at 1.250 1.000 open}}
            {vout_gap {1.000 um at 1.500 -2.000 (nmos at 1.250 1.000)}}
            {vout_device {nmos at 11.250 1.000 closed by a ring of 6.500 x 6.000 um}}
            {vout_guard_rings {1 of 2 closed}}
        }
        ring_outer_closes {
            {vout_device {nmos at 1.250 1.000 closed by a ring of 10.500 x 10.000 um}}
            {vout_guard_rings {1 of 1 closed}}
        }
        ring_well_tap_nmos {
            {vout_unguarded {nmos at 1.250 1.000}}
            {vout_guard_rings {0 of 1 closed}}
        }
        ring_pmos {
            {vout_device {pmos at 1.250 1.000 closed by a ring of 6.500 x 6.000 um}}
            {vout_guard_rings {1 of 1 closed}}
        }
        ring_substrate_pmos {
            {vout_unguarded {pmos at 1.250 1.000}}
            {vout_guard_rings {0 of 1 closed}}
        }
    }
}

# Magic batch run of a script with RULES_LAYOUT and RULES_RING_NET set; returns {exit status, output}
proc layout_rules_test::magic {script layouts {ring_net ""}} {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]/ihp-sg13g2
    set ::env(RULES_LAYOUT) $layouts
    set ::env(RULES_RING_NET) $ring_net
    set status 0
    set failed [catch {
        exec magic -dnull -noconsole -rcfile $kit/libs.tech/magic/ihp-sg13g2.magicrc $script < /dev/null 2>@1
    } output options]
    unset ::env(RULES_LAYOUT) ::env(RULES_RING_NET)
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "magic did not run: $output" }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# result lines by layout name: name -> key -> text after "="
proc layout_rules_test::parse {output} {
    set results [dict create]
    set name ""
    foreach line [split $output \n] {
        if {[regexp {^layout = (\S+)} $line -> path]} {
            set name [file rootname [file tail $path]]
        } elseif {$name ne "" && [regexp {^(lu_b_margin_um|wide_spacing_\w+|error) = (.*)$} $line -> key text]} {
            dict set results $name $key $text
        }
    }
    return $results
}

# guard-ring lines by layout name, in their order: name -> {{key text} ...}
proc layout_rules_test::ring_lines {output} {
    set results [dict create]
    set name ""
    foreach line [split $output \n] {
        if {[regexp {^layout = (\S+)} $line -> path]} {
            set name [file rootname [file tail $path]]
            dict set results $name {}
        } elseif {$name ne "" && [regexp {^(vout_\w+|error) = (.*)$} $line -> key text]} {
            dict lappend results $name [list $key $text]
        }
    }
    return $results
}

# draw every case once, then measure every measurable one in a single run
proc layout_rules_test::results {} {
    variable root
    variable script
    variable cells
    variable expected
    variable results
    if {[info exists results]} { return $results }
    file delete -force $cells
    file mkdir $cells
    set here [pwd]
    cd $cells
    try {
        lassign [magic [file join $root tests cases layout_rules_cases.tcl] ""] status output
    } finally {
        cd $here
    }
    if {$status} { error "drawing the cases failed: [string range $output end-400 end]" }
    set paths [lmap name [dict keys $expected] { file join $cells $name.mag }]
    lassign [magic $script $paths] status output
    set parsed [parse $output]
    if {$status != 2} {
        set errors [dict values [dict filter $parsed script {name lines} { dict exists $lines error }]]
        error "expected exit status 2 from the cases, got $status $errors"
    }
    set results $parsed
}

# the guard-ring cases in one run with the ring net set; the open rings give exit status 2
proc layout_rules_test::ring_results {} {
    variable script
    variable cells
    variable expected_rings
    variable ring_net
    variable ring_results
    if {[info exists ring_results]} { return $ring_results }
    results
    set paths [lmap name [dict keys $expected_rings] { file join $cells $name.mag }]
    lassign [magic $script $paths $ring_net] status output
    set lines [ring_lines $output]
    if {$status != 2} {
        set errors [lmap {name found} $lines { lsearch -inline -index 0 $found error }]
        error "expected exit status 2 from the ring cases, got $status [string trim [join $errors]]"
    }
    set ring_results $lines
}

# every expectation of the cases whose name matches a pattern
proc layout_rules_test::check {pattern} {
    variable expected
    set results [results]
    set faults {}
    dict for {name checks} $expected {
        if {![string match $pattern $name]} continue
        if {![dict exists $results $name]} {
            lappend faults "$name: no result"
            continue
        }
        foreach check $checks {
            lassign $check key margin x y
            if {![dict exists $results $name $key]} {
                lappend faults "$name: no $key"
                continue
            }
            set text [dict get $results $name $key]
            set got [lindex $text 0]
            set tolerance [expr {$key eq "lu_b_margin_um" ? 0.006 : 0.001}]
            if {$margin eq "none" || $got eq "none"} {
                if {$got ne $margin} { lappend faults "$name: $key = $text, expected $margin" }
                continue
            }
            if {![string is double -strict $got] || abs($got - $margin) > $tolerance} {
                lappend faults "$name: $key = $text, expected $margin"
                continue
            }
            if {$x ne "" && !([regexp {at (\S+) (\S+)} $text -> at_x at_y]
                    && abs($at_x - $x) < 0.01 && abs($at_y - $y) < 0.01)} {
                lappend faults "$name: $key = $text, expected at $x $y"
            }
        }
    }
    return [join $faults \n]
}

# status and error line of a run on layouts that cannot be measured
proc layout_rules_test::refused {paths} {
    variable script
    set faults {}
    foreach path $paths {
        lassign [magic $script [list $path]] status output
        set error [dict exists [parse $output] [file rootname [file tail $path]] error]
        if {$status != 1 || !$error} {
            lappend faults "[file tail $path] gave status $status[expr {$error ? "" : " and no error line"}]"
        }
    }
    return [join $faults \n]
}

proc test_rules_metal1 {} { layout_rules_test::check m1_* }

# each ring case prints exactly its expected lines
proc test_rules_guard_rings {} {
    set results [layout_rules_test::ring_results]
    set faults {}
    dict for {name lines} $layout_rules_test::expected_rings {
        if {![dict exists $results $name]} {
            lappend faults "$name: no result"
            continue
        }
        set got [dict get $results $name]
        if {$got ne [lmap line $lines { lrange $line 0 end }]} { lappend faults "$name: got [join $got {, }]" }
    }
    join $faults \n
}

# no device on VOUT, or no VOUT label at all, cannot be measured
proc test_rules_guard_rings_refused {} {
    layout_rules_test::results
    set faults {}
    foreach name {ring_no_device ring_no_label} {
        set path [file join $layout_rules_test::cells $name.mag]
        lassign [layout_rules_test::magic $layout_rules_test::script [list $path] VOUT] status output
        set lines [dict get [layout_rules_test::ring_lines $output] $name]
        if {$status != 1 || [lsearch -index 0 $lines error] < 0} {
            lappend faults "$name gave status $status and [join $lines {, }]"
        }
    }
    join $faults \n
}

proc test_rules_metal2_to_metal5 {} {
    string trim [join [list [layout_rules_test::check m2_*] [layout_rules_test::check metals_*]] \n]
}

proc test_rules_topmetal2 {} { layout_rules_test::check tm2_* }

proc test_rules_lu_b {} { layout_rules_test::check lub_* }

# exit status 0 on a pass and 2 on a broken rule
proc test_rules_status {} {
    layout_rules_test::results
    set faults {}
    foreach {name want net} {m1_space_023 0 "" m1_space_021 2 "" lub_199 0 "" lub_201 2 "" ring_closed 0 VOUT ring_gap_bottom 2 VOUT} {
        set path [file join $layout_rules_test::cells $name.mag]
        set status [lindex [layout_rules_test::magic $layout_rules_test::script [list $path] $net] 0]
        if {$status != $want} { lappend faults "$name gave status $status, expected $want" }
    }
    join $faults \n
}

proc test_rules_missing {} {
    layout_rules_test::refused [list [file join $::tests_dir cases no_such_layout.mag]]
}

# a garbled file, and a drawn case cut short before its end line
proc test_rules_garbled {} {
    layout_rules_test::results
    set source [open [file join $layout_rules_test::cells m1_space_021.mag] r]
    set lines [split [string trimright [read $source]] \n]
    close $source
    set truncated [file join $layout_rules_test::cells truncated.mag]
    set channel [open $truncated w]
    puts $channel [join [lrange $lines 0 end-2] \n]
    close $channel
    layout_rules_test::refused [list [file join $::tests_dir cases layout_garbled.mag] $truncated]
}

# no diffusion or metal at all, and N+ with no tie
proc test_rules_nothing_to_measure {} {
    layout_rules_test::results
    layout_rules_test::refused [lmap name {no_layers lub_no_tie} { file join $layout_rules_test::cells $name.mag }]
}

# the drawn buffer keeps both rules, and MON and MOP are each closed in a ring
proc test_rules_buffer {} {
    set path [file join $layout_rules_test::root build layout vcom_buffer.mag]
    if {![file exists $path]} { return "no $path, run make layout" }
    lassign [layout_rules_test::magic $layout_rules_test::script [list $path] VOUT] status output
    set results [dict get [layout_rules_test::parse $output] vcom_buffer]
    set rings [dict get [layout_rules_test::ring_lines $output] vcom_buffer]
    set faults {}
    if {$status != 0} { lappend faults "exit status $status" }
    foreach key {lu_b_margin_um wide_spacing_margin_um} {
        if {![dict exists $results $key]} {
            lappend faults "no $key"
            continue
        }
        set margin [lindex [dict get $results $key] 0]
        if {![string is double -strict $margin] || $margin < 0} {
            lappend faults "$key = [dict get $results $key]"
        }
    }
    if {[lsearch -inline -index 0 $rings vout_guard_rings] ne {vout_guard_rings {2 of 2 closed}}} {
        lappend faults "guard rings: [join $rings {, }]"
    }
    foreach device {{nmos vcom_output_0.mon} {pmos vcom_output_0.mop}} {
        if {![llength [lsearch -inline -index 1 -glob $rings "$device at * closed by a ring of *"]]} {
            lappend faults "no closed ring around $device"
        }
    }

    # MON's own ring, not the ring of the whole output block
    set mon [lindex [lsearch -inline -index 1 -glob $rings "nmos vcom_output_0.mon *"] 1]
    if {![regexp {ring of (\S+) x (\S+) um} $mon -> width height] || $width > 15 || $height > 15} {
        lappend faults "MON is not in a ring of its own: $mon"
    }
    join $faults \n
}
