// VCOM buffer, real-number model for full-chip simulation.
// The input pairs turn the error into a signal current, limited by the tails that still conduct at
// the present VIN and VOUT. The gate nodes turn that current into the class-AB output current
// 2 I_Q sinh(x), clipped at the slew current that the same signal current allows, and the output
// drives the electrode's series R and C. Supply ripple adds a current through the measured supply
// transconductance. Parameters are fitted to the transistors at one corner and read from a file.
`timescale 1ns/1ps

module vcom_buffer #(
    parameter real R_LOAD = 200.0,
    parameter real C_LOAD = 1.0e-9,
    parameter string PARAMETERS = "vcom_buffer.par"
) (
    input  real  vin,
    input  real  vdd,
    input  logic mode,
    output real  vout,
    output real  electrode
);
    localparam real STEP = 10.0e-9;          // 50 steps in a period of 2 MHz
    localparam int POINTS = 24;              // VIN grid from 0 V in steps of GRID
    localparam real GRID = 0.15;
    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;
    localparam int SOURCE = 0;
    localparam int SINK = 1;

    // fitted parameters, [mode] with 0 for low-power and 1 for fast, [side] with 0 where the output
    // sources current (MOP) and 1 where it sinks (MON)
    real tail_n [0:1][0:POINTS-1];           // N pair tail against VIN, A
    real tail_p [0:1][0:POINTS-1];           // P pair tail against VIN, A
    real offset [0:1][0:POINTS-1];           // VOUT - VIN at rest, V
    real i_q    [0:1][0:POINTS-1];           // output quiescent current against VIN, A
    real n_input [0:1][0:1];                 // slope factor of the input pairs
    real gate_gain [0:1][0:1];               // R_T / (n UT) of the gate nodes, 1/A
    real knee [0:1][0:1];                    // sharpness of the clip
    real tau_gate [0:1];                     // gate-node pole, s
    real clip_scale [0:1][0:1];              // slew current at 1 uA of tail current, A
    real clip_power [0:1][0:1];              // its power of the tail current
    real n_cutoff [0:1], n_width [0:1];      // N pair stops below this higher gate voltage, V
    real p_cutoff [0:1], p_width [0:1];      // P pair stops above this lower gate voltage, V
    real supply_g [0:1];                     // supply transconductance at DC, A/V
    real supply_zero [0:1], supply_pole [0:1];   // its zero and pole, Hz
    real vdd_nominal;
    real temperature;

    // state
    real v_load;                             // load capacitor, V
    real i_signal;                           // signal current at the gate nodes, A
    real i_out;
    real supply_low;                         // supply ripple through the pole, V
    real ut;
    int  m;
    bit  started;                            // the load starts at rest on the first step

    // parameter file: lines of "name mode index value"
    initial begin : read_parameters
        integer file, count, mode_index, index;
        reg [8*32-1:0] name;
        real value;
        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "vcom_buffer: cannot open %0s", PARAMETERS);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %d %f\n", name, mode_index, index, value);
            if (count != 4) $fatal(1, "vcom_buffer: unreadable line in %0s", PARAMETERS);
            case (name)
                "vdd":        vdd_nominal = value;
                "temp":       temperature = value;
                "tail_n":     tail_n[mode_index][index] = value;
                "tail_p":     tail_p[mode_index][index] = value;
                "offset":     offset[mode_index][index] = value;
                "i_q":        i_q[mode_index][index] = value;
                "n_input":    n_input[mode_index][index] = value;
                "gate_gain":  gate_gain[mode_index][index] = value;
                "knee":       knee[mode_index][index] = value;
                "tau_gate":   tau_gate[mode_index] = value;
                "clip_scale": clip_scale[mode_index][index] = value;
                "clip_power": clip_power[mode_index][index] = value;
                "n_cutoff":   n_cutoff[mode_index] = value;
                "n_width":    n_width[mode_index] = value;
                "p_cutoff":   p_cutoff[mode_index] = value;
                "p_width":    p_width[mode_index] = value;
                "supply_g":   supply_g[mode_index] = value;
                "supply_zero": supply_zero[mode_index] = value;
                "supply_pole": supply_pole[mode_index] = value;
                default: $fatal(1, "vcom_buffer: unknown parameter %0s", name);
            endcase
        end
        $fclose(file);
        ut = BOLTZMANN_OVER_Q * (temperature + 273.15);
        i_signal = 0.0;
        i_out = 0.0;
        supply_low = vdd_nominal;
        started = 1'b0;
    end

    // place of VIN on the grid, held at its ends
    int  grid_index;
    real grid_fraction;
    function automatic void place(input real v);
        real position;
        position = v / GRID;
        if (position < 0.0) position = 0.0;
        if (position > POINTS - 1.001) position = POINTS - 1.001;
        grid_index = $rtoi(position);
        grid_fraction = position - grid_index;
    endfunction

    function automatic real between(input real low, input real high);
        return low + grid_fraction * (high - low);
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real logistic(input real x);
        return 1.0 / (1.0 + $exp(-x));
    endfunction

    // tail current that the pairs can steer, set by VIN, less the pair that has cut off
    function automatic real available(input real v_in, input real v_out);
        real n_share, p_share;
        n_share = logistic(((v_in > v_out ? v_in : v_out) - n_cutoff[m]) / n_width[m]);
        p_share = logistic((p_cutoff[m] - (v_in < v_out ? v_in : v_out)) / p_width[m]);
        return between(tail_n[m][grid_index], tail_n[m][grid_index+1]) * n_share
             + between(tail_p[m][grid_index], tail_p[m][grid_index+1]) * p_share;
    endfunction

    // Class-AB output current, clipped at the slew current that the available tail current allows.
    // The clip is soft, as the output device leaves weak inversion, and reaches the slew current
    // exactly when the whole tail is steered: 1/I^k = 1/A(s)^k + 1/I_slew^k - 1/A(tail)^k.
    function automatic real output_current(input real signal, input real quiescent, input real tail);
        real class_ab, class_ab_full, slew, k;
        int side;
        if (signal == 0.0) return 0.0;
        side = signal > 0.0 ? SOURCE : SINK;
        class_ab = 2.0 * quiescent * $sinh(gate_gain[m][side] * signal);
        class_ab_full = 2.0 * quiescent * $sinh(gate_gain[m][side] * tail);
        slew = clip_scale[m][side] * $pow(tail / 1.0e-6, clip_power[m][side]);
        k = knee[m][side];
        return class_ab / $pow(1.0 + $pow(magnitude(class_ab) / slew, k) - $pow(magnitude(class_ab) / class_ab_full, k), 1.0 / k);
    endfunction

    // supply transconductance g (1 + s/wz) / (1 + s/wp), written as g (wp/wz) v + g (1 - wp/wz) v_low,
    // where v_low is the supply through the pole
    function automatic real supply_current(input real v_supply, input real v_low);
        real ratio;
        ratio = supply_pole[m] / supply_zero[m];
        return supply_g[m] * (ratio * (v_supply - vdd_nominal) + (1.0 - ratio) * (v_low - vdd_nominal));
    endfunction

    // One backward-Euler step. The signal current at the gate nodes is solved by bisection, because
    // the series resistor closes a stiff loop from the output current back to the error. The tail
    // current follows VOUT of the step before, since it moves slowly.
    always #(STEP * 1.0e9) begin : step
        real quiescent, shift, tail, low, high, trial, residual, ripple, v_out, error, a;
        int iteration;
        m = mode === 1'b1 ? 1 : 0;
        place(vin);
        quiescent = between(i_q[m][grid_index], i_q[m][grid_index+1]);
        shift = between(offset[m][grid_index], offset[m][grid_index+1]);
        if (!started) begin
            v_load = vin + shift;
            vout = v_load;
            started = 1'b1;
        end
        tail = available(vin, vout);
        a = STEP / tau_gate[m];
        supply_low = supply_low + (vdd - supply_low) * (1.0 - $exp(-2.0 * 3.141592653589793 * supply_pole[m] * STEP));
        ripple = supply_current(vdd, supply_low);
        low = -tail;
        high = tail;
        for (iteration = 0; iteration < 40; iteration++) begin
            trial = 0.5 * (low + high);
            i_out = output_current(trial, quiescent, tail) + ripple;
            v_out = v_load + i_out * (R_LOAD + STEP / C_LOAD);
            error = vin + shift - v_out;
            residual = trial - (i_signal + a * tail * $tanh(error / (2.0 * n_input[m][error >= 0.0 ? SOURCE : SINK] * ut))) / (1.0 + a);
            if (residual > 0.0) high = trial;
            else low = trial;
        end
        i_signal = 0.5 * (low + high);
        i_out = output_current(i_signal, quiescent, tail) + ripple;
        v_load = v_load + i_out * STEP / C_LOAD;
        electrode = v_load;
        vout = v_load + i_out * R_LOAD;
    end
endmodule
