# Fits the real-number model's parameters to the characterisation runs of one corner
source [file join [file dirname [file normalize [info script]]] .. .. scripts netlist_rules.tcl]

namespace eval fit {
    variable grid 0.15
    variable points 24
    variable boltzmann_over_q 8.617333e-5
}

# The netlist with every instance of a subcircuit that the netlist itself defines expanded into top,
# so that the schematic, whose devices sit in the blocks, can be metered like the flat extraction.
# An inner net is named after its instance path (xin/ns), and an inner device keeps its own first
# letter ahead of that path. A netlist whose top holds no such instance comes back as it was.
proc fit::flatten {text top} {
    set definitions {}
    set name ""
    foreach entry [netlist_rules::logical_text $text] {
        set line [lindex $entry 1]
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt]} {
            set name [string tolower [lindex $fields 1]]
            if {[lsearch -glob [lrange $fields 2 end] *=*] >= 0} { error "subcircuit $name has parameters" }
            dict set definitions $name [dict create header $line ports [lrange $fields 2 end] body {}]
        } elseif {[string equal -nocase [lindex $fields 0] .ends]} {
            set name ""
        } elseif {$name ne ""} {
            dict with definitions $name { lappend body $fields }
        }
    }
    set top [string tolower $top]
    if {![dict exists $definitions $top]} { error "no subcircuit $top to flatten" }
    set body [expand $definitions [dict get $definitions $top body] "" {}]
    if {$body eq [dict get $definitions $top body]} { return $text }

    set out {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$top\\s" $line]} {
            set inside 1
            lappend out [dict get $definitions $top header] {*}[lmap fields $body {join $fields " "}]
            continue
        }
        if {$inside} {
            if {[regexp -nocase {^\.ends} $line]} {
                set inside 0
                lappend out $line
            }
            continue
        }
        lappend out $line
    }
    join $out \n
}

# Element lines of one subcircuit body with its instances of defined subcircuits expanded, under
# an instance path and a map of its ports to the nets outside
proc fit::expand {definitions body path ports} {
    set result {}
    foreach fields $body {
        set element [lindex $fields 0]
        set kind [string tolower [string index $element 0]]
        if {$kind eq "x"} {
            set last [expr {[llength $fields] - 1}]
            while {$last > 0 && [string match *=* [lindex $fields $last]]} { incr last -1 }
            set nodes [lrange $fields 1 $last-1]
            set model [string tolower [lindex $fields $last]]
        } elseif {$kind in {r c}} {
            set nodes [lrange $fields 1 2]
            set last 3
            set model ""
        } elseif {$path eq ""} {
            lappend result $fields
            continue
        } else {
            error "cannot flatten the element $element"
        }
        set nodes [lmap node $nodes {rename $node $path $ports}]
        set name [expr {$path eq "" ? $element : "$kind$path/$element"}]
        if {$kind eq "x" && [dict exists $definitions $model]} {
            set inner [dict get $definitions $model]
            if {[llength [dict get $inner ports]] != [llength $nodes]} {
                error "$element has [llength $nodes] nodes for the [llength [dict get $inner ports]] ports of $model"
            }
            set map {}
            foreach port [dict get $inner ports] node $nodes { dict set map [string tolower $port] $node }
            set inner_path [expr {$path eq "" ? $element : "$path/$element"}]
            lappend result {*}[expand $definitions [dict get $inner body] $inner_path $map]
        } else {
            lappend result [list $name {*}$nodes {*}[lrange $fields $last end]]
        }
    }
    return $result
}

# A net of a subcircuit seen from outside: its port's net, ground, or its own name under the path
proc fit::rename {node path ports} {
    if {$path eq "" || $node eq "0"} { return $node }
    if {[dict exists $ports [string tolower $node]]} { return [dict get $ports [string tolower $node]] }
    return "$path/$node"
}

# Netlist with a 0 V source in series with every device that a gate net drives from a rail, so
# that the tails and the output PMOS can be measured in the extracted buffer. A meter is given as
# name, gate net and rail; the source vmeter_NAME reads the current that flows from the rail
# through those devices into the net at their other end, which must be one net for them all.
proc fit::meter {text meters} {
    set lines [split $text \n]
    set inside 0
    set nodes {}
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+vcom_buffer\s} $line]} { set inside 1 }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            foreach {name gate rail} $meters {
                if {![dict exists $nodes $name]} { error "no device of gate $gate on $rail for meter $name" }
                set node [dict get $nodes $name]
                if {$rail eq "VSS"} {
                    lappend out "vmeter_$name $node ${name}_meter 0"
                } else {
                    lappend out "vmeter_$name ${name}_meter $node 0"
                }
            }
            set inside 0
        }
        if {$inside && [regexp -nocase {^x} $line]} {
            set fields [split $line " "]
            lassign $fields instance drain device_gate source
            foreach {name gate rail} $meters {
                if {![string equal -nocase $device_gate $gate]} continue
                if {[string equal -nocase $source $rail] && ![string equal -nocase $drain $gate]} {
                    set index 1
                } elseif {[string equal -nocase $drain $rail] && ![string equal -nocase $source $gate]} {
                    set index 3
                } else {
                    continue
                }
                set node [lindex $fields $index]
                if {[dict exists $nodes $name] && ![string equal -nocase [dict get $nodes $name] $node]} {
                    error "meter $name: devices of gate $gate end on [dict get $nodes $name] and on $node"
                }
                dict set nodes $name $node
                lset fields $index ${name}_meter
                set line [join $fields " "]
            }
        }
        lappend out $line
    }
    if {$inside || $nodes eq "" && $meters ne ""} { error "no subcircuit vcom_buffer to meter" }
    return [join $out \n]
}

# One column of a table read by measure::read_table
proc fit::column {table name} {
    if {![dict exists $table $name]} { error "no column $name" }
    dict get $table $name
}

# Linear interpolation in a list of ascending x
proc fit::interpolate {xs ys x} {
    if {$x <= [lindex $xs 0]} { return [lindex $ys 0] }
    if {$x >= [lindex $xs end]} { return [lindex $ys end] }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs $i-1]
            set y0 [lindex $ys $i-1]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($x - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
        }
    }
}

# Values on the model's VIN grid, held at the ends of the swept range
proc fit::on_grid {xs ys} {
    variable grid
    variable points
    set values {}
    for {set i 0} {$i < $points} {incr i} {
        lappend values [interpolate $xs $ys [expr {$i * $grid}]]
    }
    return $values
}

# Least-squares line y = a + b x
proc fit::line {xs ys} {
    set n [llength $xs]
    if {$n < 2} { error "a line needs two points, got $n" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set d [expr {$n * $sxx - $sx * $sx}]
    if {abs($d) < 1e-30} { error "a line through points of one x" }
    set b [expr {($n * $sxy - $sx * $sy) / $d}]
    return [list [expr {($sy - $b * $sx) / $n}] $b]
}

# Least-squares plane z = a + b x + c y through rows of {x y z}
proc fit::plane {rows} {
    if {[llength $rows] < 3} { error "a plane needs three points, got [llength $rows]" }
    set m [lrepeat 3 [lrepeat 4 0.0]]
    foreach row $rows {
        lassign $row x y z
        set v [list 1.0 $x $y]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $v $i] * [lindex $v $j]}]
            }
            lset m $i 3 [expr {[lindex $m $i 3] + [lindex $v $i] * $z}]
        }
    }
    # Gauss-Jordan with partial pivoting
    for {set col 0} {$col < 3} {incr col} {
        set pivot $col
        for {set i $col} {$i < 3} {incr i} {
            if {abs([lindex $m $i $col]) > abs([lindex $m $pivot $col])} { set pivot $i }
        }
        if {abs([lindex $m $pivot $col]) < 1e-12} { error "a plane through points that do not span it" }
        set swap [lindex $m $col]
        lset m $col [lindex $m $pivot]
        lset m $pivot $swap
        for {set i 0} {$i < 3} {incr i} {
            if {$i == $col} continue
            set factor [expr {[lindex $m $i $col] / [lindex $m $col $col]}]
            for {set j $col} {$j < 4} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] - $factor * [lindex $m $col $j]}]
            }
        }
    }
    lmap i {0 1 2} { expr {[lindex $m $i 3] / [lindex $m $i $i]} }
}

# Logistic share = 1 / (1 + exp(-(x - centre) / width)) through the 25% and 75% crossings, which
# follow the cut-off closely where a regression over the whole edge would be pulled by its tails.
# A pair that keeps more than a quarter of its tail over the whole sweep is fitted through its 50%
# and 85% crossings, and one that keeps more than half is taken to stay on: its centre is put ten
# widths beyond the end of the sweep where it is weakest.
proc fit::logistic {xs shares} {
    set weakest [lindex $xs [lsearch -exact -real $shares [tcl::mathfunc::min {*}$shares]]]
    foreach {low high} {0.25 0.75 0.5 0.85} {
        if {[catch {crossing $xs $shares $low} x_low] || [catch {crossing $xs $shares $high} x_high]} continue
        if {$x_low == $x_high} { error "a cut-off with no width" }
        set scale [expr {log($high / (1.0 - $high)) - log($low / (1.0 - $low))}]
        set width [expr {($x_high - $x_low) / $scale}]
        return [list [expr {$x_low - $width * log($low / (1.0 - $low))}] $width]
    }
    set width [expr {$weakest < [lindex $xs end] ? 0.05 : -0.05}]
    return [list [expr {$weakest - 10.0 * $width}] $width]
}

# First x at which ys crosses level, interpolated
proc fit::crossing {xs ys level} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set y0 [lindex $ys $i-1]
        set y1 [lindex $ys $i]
        if {($y0 - $level) * ($y1 - $level) <= 0 && $y0 != $y1} {
            set x0 [lindex $xs $i-1]
            return [expr {$x0 + ($level - $y0) / ($y1 - $y0) * ([lindex $xs $i] - $x0)}]
        }
    }
    error "never crosses $level"
}

# Frequency at which a magnitude first falls to a share of its first value, interpolated in log f
proc fit::corner {frequencies magnitudes share} {
    set target [expr {$share * [lindex $magnitudes 0]}]
    set logs [lmap f $frequencies {expr {log($f)}}]
    if {[catch {crossing $logs $magnitudes $target} x]} {
        error "the magnitude never reaches [expr {$share * 100}]% of its start"
    }
    expr {exp($x)}
}

# The model's own static output current, as model/vcom_buffer.sv computes it
proc fit::current {p vin vout} {
    set ut [dict get $p ut]
    set tail [tail $p $vin $vout]
    set error [expr {$vin + [grid_value [dict get $p offset] $vin] - $vout}]
    set side [expr {$error >= 0 ? "source" : "sink"}]
    set signal [expr {$tail * tanh($error / (2.0 * [dict get $p n_input_$side] * $ut))}]
    if {$signal == 0} { return 0.0 }
    set quiescent [grid_value [dict get $p i_q] $vin]
    set class_ab [expr {2.0 * $quiescent * sinh([dict get $p gate_gain_$side] * $signal)}]
    set class_ab_full [expr {2.0 * $quiescent * sinh([dict get $p gate_gain_$side] * $tail)}]
    set slew [slew $p $side $tail $vout]
    set k [dict get $p knee_$side]
    if {$class_ab_full >= $slew} {
        return [expr {$class_ab / pow(1.0 + pow(abs($class_ab) / $slew, $k) - pow(abs($class_ab) / $class_ab_full, $k), 1.0 / $k)}]
    }
    expr {$class_ab * (1.0 + ($slew / $class_ab_full - 1.0) * pow(abs($signal) / $tail, $k))}
}

# Slew current of one side from the tail current and the output device's drain voltage
proc fit::slew {p side tail vout} {
    set drain [expr {$side eq "source" ? [dict get $p vdd] - $vout : $vout}]
    expr {[dict get $p clip_scale_$side] * pow($tail / 1e-6, [dict get $p clip_power_$side]) * exp([dict get $p clip_slope_$side] * $drain)}
}

# Tail current that the pairs can steer: set by VIN, less the pair that has cut off
proc fit::tail {p vin vout} {
    set share_n [expr {1.0 / (1.0 + exp(-(max($vin, $vout) - [dict get $p n_cutoff]) / [dict get $p n_width]))}]
    set share_p [expr {1.0 / (1.0 + exp(-([dict get $p p_cutoff] - min($vin, $vout)) / [dict get $p p_width]))}]
    expr {[grid_value [dict get $p tail_n] $vin] * $share_n + [grid_value [dict get $p tail_p] $vin] * $share_p}
}

proc fit::grid_value {values v} {
    variable grid
    variable points
    set position [expr {min(max($v / $grid, 0.0), $points - 1.001)}]
    set index [expr {int($position)}]
    set fraction [expr {$position - $index}]
    set low [lindex $values $index]
    expr {$low + $fraction * ([lindex $values $index+1] - $low)}
}

# Parameters with the slope factor, gate-gain scale and knee of a search point
proc fit::with {p side point} {
    lassign $point n scale knee
    dict set p n_input_$side $n
    dict set p gate_gain_$side [expr {$scale * $n * [dict get $p gain_scale]}]
    dict set p knee_$side $knee
    return $p
}

# Squared relative errors of the model's static current over the samples, each weighted by the
# time that a settling edge spends there, which goes as one over the current
proc fit::cost {p side samples point} {
    set p [with $p $side $point]
    set cost 0.0
    foreach sample $samples {
        lassign $sample vin vout measured
        set weight [expr {1e-6 / (abs($measured) + 1e-6)}]
        set cost [expr {$cost + $weight * (([current $p $vin $vout] - $measured) / (abs($measured) + 1e-7))**2}]
    }
    return $cost
}

# The three sweeps of one kind and mode, kind_MODE_V.dat, as a dict of V -> table
proc fit::sweep_set {folder kind mode} {
    set tables {}
    foreach path [glob -nocomplain -directory $folder ${kind}_${mode}_*.dat] {
        regexp {_\d_([0-9.]+)\.dat$} $path -> v
        dict set tables $v [measure::read_table $path]
    }
    if {[dict size $tables] != 3} { error "expected three files ${kind}_${mode}_*.dat, found [dict size $tables]" }
    return $tables
}

# Supply transconductance that a loop of transconductance G = G0 / (1 + s tau) on the load
# R + 1/(sC) needs to give the closed-loop supply response h, g = h (1 + G Z) / Z, as a flat list
# of real and imaginary parts at each frequency
proc fit::loop_supply {frequencies h_real h_imag g0 tau r c} {
    set result {}
    foreach f $frequencies hr $h_real hi $h_imag {
        set w [expr {2 * acos(-1) * $f}]
        set zi [expr {-1.0 / ($w * $c)}]
        set d [expr {1.0 + ($w * $tau) ** 2}]
        set gr [expr {$g0 / $d}]
        set gi [expr {-$g0 * $w * $tau / $d}]
        set ar [expr {1.0 + $gr * $r - $gi * $zi}]
        set ai [expr {$gr * $zi + $gi * $r}]
        set nr [expr {$hr * $ar - $hi * $ai}]
        set ni [expr {$hr * $ai + $hi * $ar}]
        set zz [expr {$r * $r + $zi * $zi}]
        lappend result [expr {($nr * $r + $ni * $zi) / $zz}] [expr {($ni * $r - $nr * $zi) / $zz}]
    }
    return $result
}

# Two first-order sections g |1 + jf/z1| |1 + jf/z2| / (|1 + jf/p1| |1 + jf/p2|) through
# magnitudes, in log magnitude. Corners lie from 100 Hz to 100 MHz. A grid of quarter decades over
# every pair of zeros and pair of poles, then a simplex search from its best point, restarted
# once, because a zero and the next pole trade along narrow valleys that a search along each
# axis in turn does not follow.
proc fit::sections {frequencies magnitudes} {
    if {[llength $frequencies] < 8 || [llength $frequencies] != [llength $magnitudes]} {
        error "a supply fit needs eight or more frequencies with a magnitude each"
    }
    set logs {}
    foreach m $magnitudes {
        if {!($m > 0)} { error "a supply magnitude of $m" }
        lappend logs [expr {log($m)}]
    }
    set axes {}
    for {set i 0} {$i <= 24} {incr i} { lappend axes [expr {2.0 + 0.25 * $i}] }
    set corners [section_grid $frequencies $logs [list $axes $axes $axes $axes]]
    foreach size {0.25 0.05} {
        set corners [simplex [list fit::section_cost $frequencies $logs] $corners $size 2.0 8.0]
    }
    set residuals [lmap f $frequencies y $logs {expr {$y - [section_log $f $corners]}}]
    lassign $corners z1 z2 p1 p2
    dict create g [expr {exp([tcl::mathop::+ {*}$residuals] / [llength $residuals])}] \
        zeros [lsort -real [list [expr {10 ** $z1}] [expr {10 ** $z2}]]] \
        poles [lsort -real [list [expr {10 ** $p1}] [expr {10 ** $p2}]]] \
        rms_db [expr {20.0 / log(10) * sqrt([spread $residuals] / [llength $residuals])}]
}

# best corners {z1 z2 p1 p2}, as exponents, on a grid of four axes, z1 <= z2 and p1 <= p2
proc fit::section_grid {frequencies logs axes} {
    foreach axis $axes {
        foreach e $axis {
            if {![info exists shape($e)]} {
                set shape($e) [lmap f $frequencies {expr {0.5 * log(1.0 + ($f / 10 ** $e) ** 2)}}]
            }
        }
    }
    lassign $axes zeros_1 zeros_2 poles_1 poles_2
    set best ""
    foreach z1 $zeros_1 {
        foreach z2 $zeros_2 {
            if {$z2 < $z1} continue
            set rise [lmap y $logs a $shape($z1) b $shape($z2) {expr {$y - $a - $b}}]
            foreach p1 $poles_1 {
                foreach p2 $poles_2 {
                    if {$p2 < $p1} continue
                    set cost [spread [lmap r $rise a $shape($p1) b $shape($p2) {expr {$r + $a + $b}}]]
                    if {$best eq "" || $cost < $best} { set best $cost; set corners [list $z1 $z2 $p1 $p2] }
                }
            }
        }
    }
    return $corners
}

# sum of squares about the mean
proc fit::spread {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + ($v - $mean) ** 2}] }
    return $sum
}

# log of the sections' shape at f, corners given as exponents {z1 z2 p1 p2}
proc fit::section_log {f corners} {
    lassign $corners z1 z2 p1 p2
    expr {0.5 * (log(1.0 + ($f / 10 ** $z1) ** 2) + log(1.0 + ($f / 10 ** $z2) ** 2)
        - log(1.0 + ($f / 10 ** $p1) ** 2) - log(1.0 + ($f / 10 ** $p2) ** 2))}
}

# squared log error of the sections with their best gain
proc fit::section_cost {frequencies logs corners} {
    spread [lmap f $frequencies y $logs {expr {$y - [section_log $f $corners]}}]
}

# Nelder-Mead minimum of the command prefix cost over a point, from a simplex of the given size,
# each coordinate held between low and high; 400 evaluations at most
proc fit::simplex {cost start size low high} {
    set n [llength $start]
    set points [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set point $start
        set value [expr {[lindex $start $i] + $size}]
        lset point $i [expr {$value > $high ? [lindex $start $i] - $size : $value}]
        lappend points $point
    }
    set values [lmap point $points {{*}$cost $point}]
    set evaluations [llength $points]
    while {$evaluations < 400} {
        set order [lsort -real -indices $values]
        set points [lmap i $order {lindex $points $i}]
        set values [lmap i $order {lindex $values $i}]
        if {[lindex $values end] - [lindex $values 0] < 1e-12} break
        set centroid [lrepeat $n 0.0]
        foreach point [lrange $points 0 end-1] {
            set centroid [lmap c $centroid x $point {expr {$c + $x / $n}}]
        }
        set worst [lindex $points end]
        set reflected [clamp [lmap c $centroid w $worst {expr {2.0 * $c - $w}}] $low $high]
        set reflected_value [{*}$cost $reflected]
        incr evaluations
        if {$reflected_value < [lindex $values 0]} {
            set expanded [clamp [lmap c $centroid w $worst {expr {3.0 * $c - 2.0 * $w}}] $low $high]
            set expanded_value [{*}$cost $expanded]
            incr evaluations
            if {$expanded_value < $reflected_value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $reflected_value
        } else {
            set contracted [lmap c $centroid w $worst {expr {0.5 * ($c + $w)}}]
            set contracted_value [{*}$cost $contracted]
            incr evaluations
            if {$contracted_value < [lindex $values end]} {
                lset points end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $points 0]
                for {set i 1} {$i <= $n} {incr i} {
                    lset points $i [lmap b $best x [lindex $points $i] {expr {0.5 * ($b + $x)}}]
                    lset values $i [{*}$cost [lindex $points $i]]
                    incr evaluations
                }
            }
        }
    }
    lindex $points [lsearch -exact -real $values [tcl::mathfunc::min {*}$values]]
}

proc fit::clamp {point low high} {
    lmap x $point {expr {min(max($x, $low), $high)}}
}

# Every parameter of one mode from the files of the characterisation deck in folder
proc fit::mode {folder mode vdd temp} {
    variable boltzmann_over_q
    dict set p ut [expr {$boltzmann_over_q * ($temp + 273.15)}]
    dict set p vdd $vdd

    # tails set by VIN, rest point
    set table [measure::read_table [file join $folder tail_n_$mode.dat]]
    set vins [column $table v-sweep]
    set tail_n [column $table i(v.xdut.vmeter_ntail)]
    set tail_p [column [measure::read_table [file join $folder tail_p_$mode.dat]] i(v.xdut.vmeter_ptail)]
    set table [measure::read_table [file join $folder rest_$mode.dat]]
    set offsets {}
    foreach vin $vins vout [column $table v(out2)] { lappend offsets [expr {$vout - $vin}] }
    dict set p tail_n [on_grid $vins $tail_n]
    dict set p tail_p [on_grid $vins $tail_p]
    dict set p offset [on_grid $vins $offsets]
    dict set p i_q [on_grid $vins [column $table i(v.xloop.vmeter_mop)]]

    # the far pair's cut-off, from the step ends at 0.2 V and 2.8 V
    set sweeps [sweep_set $folder sweep $mode]
    set low [lindex [lsort -real [dict keys $sweeps]] 0]
    set high [lindex [lsort -real [dict keys $sweeps]] end]
    foreach pair {n p} vin [list $low $high] {
        set table [dict get $sweeps $vin]
        set set_current [grid_value [dict get $p tail_$pair] $vin]
        set xs {}
        set shares {}
        foreach vx [column $table v-sweep] flow [column $table i(v.xdut.vmeter_${pair}tail)] {
            lappend xs [expr {$pair eq "n" ? max($vin, $vx) : min($vin, $vx)}]
            lappend shares [expr {$flow / $set_current}]
        }
        lassign [logistic $xs $shares] centre width
        dict set p ${pair}_cutoff $centre
        dict set p ${pair}_width [expr {$pair eq "n" ? $width : -$width}]
    }

    # slew current against the tail current and the output device's drain voltage, each side,
    # from points far from balance
    foreach side {source sink} { set clip_rows($side) {} }
    dict for {vin table} $sweeps {
        foreach vx [column $table v-sweep] current [column $table i(vx)] {
            if {abs($vin - $vx) < 0.25} continue
            set side [expr {$vin > $vx ? "source" : "sink"}]
            set drain [expr {$side eq "source" ? $vdd - $vx : $vx}]
            lappend clip_rows($side) [list [expr {log([tail $p $vin $vx] / 1e-6)}] $drain [expr {log(abs($current))}]]
        }
    }
    foreach side {source sink} {
        lassign [plane $clip_rows($side)] a b c
        dict set p clip_scale_$side [expr {exp($a)}]
        dict set p clip_power_$side $b
        dict set p clip_slope_$side $c
    }

    # gate-node pole and small-signal gain, mid-range
    set table [measure::read_table [file join $folder gain_$mode.dat]]
    set magnitudes {}
    foreach re [column $table g_real] im [column $table g_imag] { lappend magnitudes [expr {hypot($re, $im)}] }
    set g0 [lindex $magnitudes 0]
    dict set p tau_gate [expr {1.0 / (2 * acos(-1) * [corner [column $table frequency] $magnitudes [expr {sqrt(0.5)}]])}]

    # input slope factor, gate gain and the knee into the clip, each side from its half of the error
    # sweeps: a coarse grid and then a pattern search. The gate gain is held as a scale on the value
    # that gives the mid-range gain for each slope factor.
    set errors [sweep_set $folder error $mode]
    set vmid [expr {$vdd / 2.0}]
    dict set p gain_scale [expr {$g0 * [dict get $p ut] / ([grid_value [dict get $p i_q] $vmid] \
        * ([grid_value [dict get $p tail_n] $vmid] + [grid_value [dict get $p tail_p] $vmid]))}]
    foreach side {source sink} sign {1 -1} {
        set samples {}
        dict for {vx table} $errors {
            foreach vin [column $table v-sweep] current [column $table i(vx)] {
                set e [expr {$sign * ($vin - $vx)}]
                if {$e > 0.004 && $e <= 0.3} { lappend samples [list $vin $vx $current] }
            }
        }
        set best ""
        foreach n {1.0 1.15 1.3 1.5 1.8 2.2} {
            foreach scale {0.6 0.75 0.9 1.05 1.2 1.4} {
                foreach knee {1.5 2.5 4 7 12 20} {
                    set cost [cost $p $side $samples [list $n $scale $knee]]
                    if {$best eq "" || $cost < $best} { set best $cost; set point [list $n $scale $knee] }
                }
            }
        }
        set steps {0.05 0.05 1.0}
        for {set round 0} {$round < 6} {incr round} {
            foreach axis {0 1 2} {
                foreach step_sign {-1 1} {
                    set trial $point
                    lset trial $axis [expr {max([lindex $point $axis] + $step_sign * [lindex $steps $axis], 0.5)}]
                    set cost [cost $p $side $samples $trial]
                    if {$cost < $best} { set best $cost; set point $trial }
                }
            }
            set steps [lmap step $steps {expr {$step / 2.0}}]
        }
        set p [with $p $side $point]
        dict set p fit_rms_$side [expr {sqrt($best / [llength $samples])}]
    }
    dict set p gain_mid $g0
    dict set p a1_over_n_mid [expr {$g0 * [dict get $p ut] / (2.0 * [grid_value [dict get $p i_q] $vmid])}]
    foreach side {source sink} vin {2.8 0.2} vout {0.2 2.8} {
        dict set p slew_$side [slew $p $side [tail $p $vin $vout] $vout]
    }

    # supply path up to 2 MHz: the transconductance that gives the closed-loop response through the
    # model's own loop, since the loop's feedback side lags otherwise than its input side
    set table [measure::read_table [file join $folder closed_$mode.dat]]
    set frequencies {}
    set h_real {}
    set h_imag {}
    foreach f [column $table frequency] re [column $table h_real] im [column $table h_imag] {
        if {$f > 2.1e6} break
        lappend frequencies $f
        lappend h_real $re
        lappend h_imag $im
    }
    set rest [expr {$vmid + [grid_value [dict get $p offset] $vmid]}]
    set step 1e-4
    set g_model [expr {([current $p $vmid [expr {$rest - $step}]] - [current $p $vmid [expr {$rest + $step}]]) / (2 * $step)}]
    set supply [loop_supply $frequencies $h_real $h_imag $g_model [dict get $p tau_gate] 200.0 1e-9]
    set magnitudes {}
    foreach {re im} $supply { lappend magnitudes [expr {hypot($re, $im)}] }
    set fitted [sections $frequencies $magnitudes]
    dict set p supply_g [expr {[lindex $supply 0] >= 0 ? [dict get $fitted g] : -[dict get $fitted g]}]
    dict set p supply_zero [dict get $fitted zeros]
    dict set p supply_pole [dict get $fitted poles]
    dict set p supply_rms_db [dict get $fitted rms_db]
    dict set p loop_gain_model $g_model
    return $p
}

# Sleep parameters of one mode from the files of the wake deck in folder: the release of the gate
# clamps after EN rises at t_enable, and the current that the sleeping output sources into the
# electrode at 0.2 V and 2.8 V
proc fit::sleep {folder mode t_enable} {
    set table [measure::read_table [file join $folder wake_$mode.dat]]
    set release [measure::falling [column $table time] [column $table v(xdut.hold)] 1.5 $t_enable]
    dict set p release [expr {$release - $t_enable}]

    # the two windows must agree to 10% or 50 pA, as in the sleep bench
    foreach level {0.2 2.8} name {leakage_low leakage_high} {
        set table [measure::read_table [file join $folder leakage_${mode}_$level.dat]]
        set times [column $table time]
        set hold [column $table v(xdut.hold)]
        if {[lindex $hold end] < 1.5} { error "mode $mode, output at $level V: not asleep" }
        set sourced [lmap current [column $table vheld#branch] {expr {-$current}}]
        set late [measure::mean $times $sourced 250e-6 300e-6]
        set early [measure::mean $times $sourced 200e-6 250e-6]
        if {abs($late - $early) > max(50e-12, 0.1 * abs($late))} {
            error "mode $mode, output at $level V: leakage still moving"
        }
        dict set p $name $late
    }
    return $p
}

# Mean of ys over ln xs from one x to another, by the trapezoid rule in ln x with both ends
# interpolated; xs must rise and span the range
proc fit::log_mean {xs ys from to} {
    if {!($from > 0) || !($to > $from)} { error "a log mean from $from to $to" }
    if {[llength $xs] < 2 || [lindex $xs 0] > $from || [lindex $xs end] < $to} {
        error "the samples do not span $from to $to"
    }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        if {!($x1 > $x0)} { error "the samples do not rise at $x0" }
    }
    set points [list [list $from [interpolate $xs $ys $from]]]
    foreach x $xs y $ys {
        if {$x > $from && $x < $to} { lappend points [list $x $y] }
    }
    lappend points [list $to [interpolate $xs $ys $to]]
    set area 0.0
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first x0 y0
        lassign $second x1 y1
        set area [expr {$area + 0.5 * ($y0 + $y1) * log($x1 / $x0)}]
    }
    expr {$area / log(double($to) / $from)}
}

# Discharge resistance from the sweep of the discharge deck in folder. A capacitor discharged by the
# measured current I(V) from 2.8 V to 10 mV takes C times the integral of dV / I, which is C ln(280)
# times the mean of V / I over ln V, so that mean is the resistance that gives the same time.
proc fit::discharge {folder} {
    set table [measure::read_table [file join $folder discharge_sweep.dat]]
    set volts [column $table v(vout)]
    set resistances {}
    foreach v $volts current [column $table vheld#branch] {
        if {!($current > 0)} { error "the discharge path sinks no current at $v V" }
        lappend resistances [expr {$v / $current}]
    }
    log_mean $volts $resistances 0.01 2.8
}

# The parameter file that model/vcom_buffer.sv reads: lines of "name mode index value"
proc fit::write {path vdd temp discharge modes} {
    set channel [open $path w]
    puts $channel "vdd 0 0 $vdd"
    puts $channel "temp 0 0 $temp"
    puts $channel "discharge 0 0 $discharge"
    foreach mode {0 1} {
        set p [lindex $modes $mode]
        foreach name {tail_n tail_p offset i_q} {
            set index 0
            foreach value [dict get $p $name] { puts $channel "$name $mode $index $value"; incr index }
        }
        foreach name {tau_gate n_cutoff n_width p_cutoff p_width supply_g release} {
            puts $channel "$name $mode 0 [dict get $p $name]"
        }
        foreach name {supply_zero supply_pole} {
            foreach index {0 1} value [dict get $p $name] { puts $channel "$name $mode $index $value" }
        }
        puts $channel "leakage $mode 0 [dict get $p leakage_low]"
        puts $channel "leakage $mode 1 [dict get $p leakage_high]"
        foreach side {source sink} index {0 1} {
            foreach name {n_input gate_gain knee clip_scale clip_power clip_slope} {
                puts $channel "$name $mode $index [dict get $p ${name}_$side]"
            }
        }
    }
    close $channel
}
