// VCOM buffer, real-number model for full-chip simulation.
// The input pairs turn the error into a signal current, limited by the tails that still conduct at
// the present VIN and VOUT. The gate nodes turn that current into the class-AB output current
// 2 I_Q sinh(x), brought to the slew current that the steered tail allows, and the output drives
// the electrode's series R and C. Supply ripple adds a current through the measured supply
// transconductance. With EN low the output is high impedance and only its leakage moves the
// electrode. With EN low and DIS high the output is R_DIS to VSS, and the electrode decays as
// exp(-t / ((R_LOAD + R_DIS) C_LOAD)). On EN rising the discharge stops at once, the output stays
// off for the bias start-up, then the loop starts from rest gate nodes. Parameters are fitted to
// the transistors at one corner and read from a file.
`timescale 1ns/1ps

module vcom_buffer #(
    parameter real R_LOAD = 200.0,
    parameter real C_LOAD = 1.0e-9,
    parameter string PARAMETERS = "vcom_buffer.par"
) (
    input  real  vin,
    input  real  vdd,
    input  logic mode,
    input  logic en,
    input  logic dis,
    output real  vout,
    output real  electrode
);
    localparam real STEP = 10.0e-9;          // 50 steps in a period of 2 MHz
    localparam int POINTS = 24;              // VIN grid from 0 V in steps of GRID
    localparam real GRID = 0.15;
    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;
    localparam int SOURCE = 0;
    localparam int SINK = 1;
    localparam real LEAKAGE_LOW = 0.2;       // VOUT of the two leakage points, V
    localparam real LEAKAGE_HIGH = 2.8;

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
    real clip_slope [0:1][0:1];              // its rise with the output device's drain voltage, 1/V
    real n_cutoff [0:1], n_width [0:1];      // N pair stops below this higher gate voltage, V
    real p_cutoff [0:1], p_width [0:1];      // P pair stops above this lower gate voltage, V
    real supply_g [0:1];                     // supply transconductance at DC, A/V
    real supply_zero [0:1][0:1];             // zeros of its two sections, Hz
    real supply_pole [0:1][0:1];             // poles of its two sections, Hz
    real release_time [0:1];                 // EN rising to the gate clamps' release, s
    real leakage [0:1][0:1];                 // current sourced by the sleeping output at 0.2 V and 2.8 V, A
    real r_dis;                              // discharge path, VOUT to VSS, ohm
    real vdd_nominal;
    real temperature;

    // state
    real v_load;                             // load capacitor, V
    real i_signal;                           // signal current at the gate nodes, A
    real i_out;
    real section_in [0:1];                   // each supply section's input at the step before, V
    real section_out [0:1];                  // and its output, V
    real ut;
    int  m;
    bit  started;                            // the load starts at rest, or at 0 V if asleep
    bit  awake;                              // gate clamps released
    real since_enable;                       // time since EN rose, s

    // Parameter file: lines of "name mode index value". Each name must come as many times as its
    // tables, sides and modes need, so that a short or garbled file stops the run.
    localparam int NAMES = 23;
    function automatic string name_of(input int slot);
        case (slot)
            0: return "vdd";         1: return "temp";        2: return "tail_n";
            3: return "tail_p";      4: return "offset";      5: return "i_q";
            6: return "n_input";     7: return "gate_gain";   8: return "knee";
            9: return "clip_scale";  10: return "clip_power"; 11: return "tau_gate";
            12: return "n_cutoff";   13: return "n_width";    14: return "p_cutoff";
            15: return "p_width";    16: return "supply_g";   17: return "supply_zero";
            18: return "supply_pole"; 19: return "clip_slope"; 20: return "release";
            21: return "leakage";    default: return "discharge";
        endcase
    endfunction

    // modes and indices a name takes: vdd, temp and discharge once, the VIN tables per mode over
    // the grid, the per-side values per mode and side, the rest once per mode
    function automatic int mode_count(input int slot);
        return slot < 2 || slot == 22 ? 1 : 2;
    endfunction

    function automatic int index_limit(input int slot);
        if (slot < 2) return 1;
        if (slot < 6) return POINTS;
        if (slot < 11 || slot == 17 || slot == 18 || slot == 19 || slot == 21) return 2;
        return 1;
    endfunction

    function automatic int expected_count(input int slot);
        return mode_count(slot) * index_limit(slot);
    endfunction

    initial begin : read_parameters
        integer file, count, mode_index, index, slot;
        int seen [0:NAMES-1];
        string name;
        real value;
        foreach (seen[i]) seen[i] = 0;
        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "vcom_buffer: cannot open %0s", PARAMETERS);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %d %f\n", name, mode_index, index, value);
            if (count != 4) $fatal(1, "vcom_buffer: unreadable line in %0s", PARAMETERS);
            slot = -1;
            for (int i = 0; i < NAMES; i++) if (name == name_of(i)) slot = i;
            if (slot < 0) $fatal(1, "vcom_buffer: unknown parameter %0s", name);
            if (mode_index < 0 || mode_index >= mode_count(slot) || index < 0 || index >= index_limit(slot))
                $fatal(1, "vcom_buffer: %0s %0d %0d is out of range", name, mode_index, index);
            seen[slot]++;
            case (slot)
                0:  vdd_nominal = value;
                1:  temperature = value;
                2:  tail_n[mode_index][index] = value;
                3:  tail_p[mode_index][index] = value;
                4:  offset[mode_index][index] = value;
                5:  i_q[mode_index][index] = value;
                6:  n_input[mode_index][index] = value;
                7:  gate_gain[mode_index][index] = value;
                8:  knee[mode_index][index] = value;
                9:  clip_scale[mode_index][index] = value;
                10: clip_power[mode_index][index] = value;
                11: tau_gate[mode_index] = value;
                12: n_cutoff[mode_index] = value;
                13: n_width[mode_index] = value;
                14: p_cutoff[mode_index] = value;
                15: p_width[mode_index] = value;
                16: supply_g[mode_index] = value;
                17: supply_zero[mode_index][index] = value;
                18: supply_pole[mode_index][index] = value;
                19: clip_slope[mode_index][index] = value;
                20: release_time[mode_index] = value;
                21: leakage[mode_index][index] = value;
                22: r_dis = value;
            endcase
        end
        $fclose(file);
        foreach (seen[i])
            if (seen[i] != expected_count(i))
                $fatal(1, "vcom_buffer: %0s given %0d times, expected %0d", name_of(i), seen[i], expected_count(i));
        if (!(r_dis > 0.0)) $fatal(1, "vcom_buffer: discharge must be a positive resistance, got %g", r_dis);
        ut = BOLTZMANN_OVER_Q * (temperature + 273.15);
        i_signal = 0.0;
        i_out = 0.0;
        section_in = '{0.0, 0.0};
        section_out = '{0.0, 0.0};
        started = 1'b0;
        awake = 1'b0;
        since_enable = 0.0;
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

    // leakage of the sleeping output, a line through its two points, held beyond them
    function automatic real leakage_current(input real v_out);
        real fraction;
        fraction = (v_out - LEAKAGE_LOW) / (LEAKAGE_HIGH - LEAKAGE_LOW);
        if (fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;
        return leakage[m][0] + fraction * (leakage[m][1] - leakage[m][0]);
    endfunction

    // tail current that the pairs can steer, set by VIN, less the pair that has cut off
    function automatic real available(input real v_in, input real v_out);
        real n_share, p_share;
        n_share = logistic(((v_in > v_out ? v_in : v_out) - n_cutoff[m]) / n_width[m]);
        p_share = logistic((p_cutoff[m] - (v_in < v_out ? v_in : v_out)) / p_width[m]);
        return between(tail_n[m][grid_index], tail_n[m][grid_index+1]) * n_share
             + between(tail_p[m][grid_index], tail_p[m][grid_index+1]) * p_share;
    endfunction

    // Class-AB output current A(s) = 2 I_Q sinh(g s), brought to the slew current I_slew when the
    // whole tail is steered. I_slew follows the available tail current and the output device's
    // drain voltage. Where A(tail) passes I_slew it is clipped softly, as the output device leaves
    // weak inversion,
    //     1/I^k = 1/A(s)^k + 1/I_slew^k - 1/A(tail)^k,
    // and where it falls short it is raised towards I_slew as (s / tail)^k.
    function automatic real output_current(input real signal, input real quiescent, input real tail, input real v_out);
        real class_ab, class_ab_full, slew, k;
        int side;
        if (signal == 0.0) return 0.0;
        side = signal > 0.0 ? SOURCE : SINK;
        class_ab = 2.0 * quiescent * $sinh(gate_gain[m][side] * signal);
        class_ab_full = 2.0 * quiescent * $sinh(gate_gain[m][side] * tail);
        slew = clip_scale[m][side] * $pow(tail / 1.0e-6, clip_power[m][side])
             * $exp(clip_slope[m][side] * (side == SOURCE ? vdd_nominal - v_out : v_out));
        k = knee[m][side];
        if (class_ab_full >= slew)
            return class_ab / $pow(1.0 + $pow(magnitude(class_ab) / slew, k) - $pow(magnitude(class_ab) / class_ab_full, k), 1.0 / k);
        return class_ab * (1.0 + (slew / class_ab_full - 1.0) * $pow(magnitude(signal) / tail, k));
    endfunction

    // Supply transconductance g (1 + s/wz1)(1 + s/wz2) / ((1 + s/wp1)(1 + s/wp2)), two first-order
    // sections stepped in the bilinear form s = (2/T)(1 - 1/z)/(1 + 1/z). That form keeps the
    // response at 2 MHz within 0.3% at T = 10 ns wherever a corner lies, where a pole stepped as an
    // exponential is wrong by tens of percent above some 10 MHz.
    function automatic real supply_current(input real v_supply);
        real x, y, k, wz, wp;
        k = 2.0 / STEP;
        x = v_supply - vdd_nominal;
        for (int i = 0; i < 2; i++) begin
            wz = 2.0 * 3.141592653589793 * supply_zero[m][i];
            wp = 2.0 * 3.141592653589793 * supply_pole[m][i];
            y = ((1.0 + k / wz) * x + (1.0 - k / wz) * section_in[i] - (1.0 - k / wp) * section_out[i]) / (1.0 + k / wp);
            section_in[i] = x;
            section_out[i] = y;
            x = y;
        end
        return supply_g[m] * x;
    endfunction

    // One backward-Euler step. The signal current at the gate nodes is solved by bisection, because
    // the series resistor closes a stiff loop from the output current back to the error. The tail
    // current follows VOUT of the step before, since it moves slowly.
    always #(STEP * 1.0e9) begin : step
        real quiescent, shift, tail, low, high, trial, residual, ripple, v_out, error, a;
        int iteration;
        if (mode !== 1'b0 && mode !== 1'b1 || en !== 1'b0 && en !== 1'b1
                || en === 1'b0 && dis !== 1'b0 && dis !== 1'b1) begin
            // an unknown mode or enable, or an unknown discharge asleep, leaves the output unknown
            vout = 0.0 / 0.0;
            electrode = vout;
            disable step;
        end
        m = mode;
        place(vin);
        quiescent = between(i_q[m][grid_index], i_q[m][grid_index+1]);
        shift = between(offset[m][grid_index], offset[m][grid_index+1]);
        if (!started) begin
            v_load = en ? vin + shift : 0.0;
            vout = v_load;
            awake = en;
            started = 1'b1;
        end
        ripple = supply_current(vdd);

        // asleep or waiting for the bias: the discharge path or only the leakage
        if (!en) begin
            awake = 1'b0;
            since_enable = 0.0;
        end else if (!awake) begin
            since_enable = since_enable + STEP;
            if (since_enable >= release_time[m]) begin
                awake = 1'b1;
                i_signal = 0.0;
            end
        end
        if (!awake) begin
            if (!en && dis) begin
                v_load = v_load * $exp(-STEP / ((R_LOAD + r_dis) * C_LOAD));
                i_out = -v_load / (R_LOAD + r_dis);
            end else begin
                i_out = leakage_current(vout);
                v_load = v_load + i_out * STEP / C_LOAD;
            end
            electrode = v_load;
            vout = v_load + i_out * R_LOAD;
            disable step;
        end

        tail = available(vin, vout);
        a = STEP / tau_gate[m];
        low = -tail;
        high = tail;
        for (iteration = 0; iteration < 40; iteration++) begin
            trial = 0.5 * (low + high);
            i_out = output_current(trial, quiescent, tail, vout) + ripple;
            v_out = v_load + i_out * (R_LOAD + STEP / C_LOAD);
            error = vin + shift - v_out;
            residual = trial - (i_signal + a * tail * $tanh(error / (2.0 * n_input[m][error >= 0.0 ? SOURCE : SINK] * ut))) / (1.0 + a);
            if (residual > 0.0) high = trial;
            else low = trial;
        end
        i_signal = 0.5 * (low + high);
        i_out = output_current(i_signal, quiescent, tail, vout) + ripple;
        v_load = v_load + i_out * STEP / C_LOAD;
        electrode = v_load;
        vout = v_load + i_out * R_LOAD;
    end
endmodule
