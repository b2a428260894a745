# Writes the model parameters of known answer that model/vcom_buffer_tb.sv checks against:
# flat tables, no cut-off, a supply transconductance with one zero and one pole, and a fast gate node.
# Low-power mode has no output leakage, and fast mode a leakage far above the transistors' so that
# the droop is quick. The discharge path is 40 kohm.
# Usage: tclsh model_known.tcl OUTPUT
set channel [open [lindex $argv 0] w]
puts $channel "vdd 0 0 3.3"
puts $channel "temp 0 0 27"
puts $channel "discharge 0 0 40e3"
foreach mode {0 1} tail {0.5e-6 1.0e-6} offset {0.002 -0.003} quiescent {2e-6 10e-6} gain {1e6 5e5} clip {100e-6 200e-6} \
        release {5e-6 1e-6} leakage_low {0 40e-9} leakage_high {0 -20e-9} {
    for {set index 0} {$index < 24} {incr index} {
        puts $channel "tail_n $mode $index $tail"
        puts $channel "tail_p $mode $index $tail"
        puts $channel "offset $mode $index $offset"
        puts $channel "i_q $mode $index $quiescent"
    }
    foreach side {0 1} {
        puts $channel "n_input $mode $side 1.0"
        puts $channel "gate_gain $mode $side $gain"
        puts $channel "knee $mode $side 4"
        puts $channel "clip_scale $mode $side $clip"
        puts $channel "clip_power $mode $side 1.0"
        puts $channel "clip_slope $mode $side 0.0"
    }
    foreach {name value} {tau_gate 1e-9 n_cutoff -10 n_width 0.1 p_cutoff 10 p_width 0.1 supply_g 1e-6} {
        puts $channel "$name $mode 0 $value"
    }
    foreach {name first second} {supply_zero 2e5 1e5 supply_pole 1e6 1e5} {
        puts $channel "$name $mode 0 $first"
        puts $channel "$name $mode 1 $second"
    }
    puts $channel "release $mode 0 $release"
    puts $channel "leakage $mode 0 $leakage_low"
    puts $channel "leakage $mode 1 $leakage_high"
}
close $channel
