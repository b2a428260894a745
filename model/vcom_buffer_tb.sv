// Self-checking testbench of the model on the parameters of known answer written by
// tests/cases/model_known.tcl: final value, small-signal settling against the hand calculation
// from those parameters, slew, a mode change, supply ripple at 100 kHz, sleep and wake-up, the
// discharge, and an unknown mode, enable or discharge.
`timescale 1ns/1ps

module vcom_buffer_tb;
    localparam real R_LOAD = 200.0;
    localparam real C_LOAD = 1.0e-9;
    localparam real UT = 8.617333e-5 * 300.15;
    localparam real PI = 3.141592653589793;
    localparam real R_DIS = 40e3;

    real vin, vdd, vout, electrode;
    logic mode, en, dis;
    int checks = 0;
    int failures = 0;
    real ripple_amplitude = 0.0;
    real ripple_frequency = 100e3;

    vcom_buffer #(.R_LOAD(R_LOAD), .C_LOAD(C_LOAD), .PARAMETERS("model_known.par")) buffer (
        .vin(vin), .vdd(vdd), .mode(mode), .en(en), .dis(dis), .vout(vout), .electrode(electrode)
    );

    // Two copies asleep from the start, discharged, for an unknown and a floating DIS. Each has its
    // own, because a model's outputs stay NaN after an unknown input.
    logic sleeper_dis [0:1] = '{1'b0, 1'b0};
    real sleeper_vout [0:1], sleeper_electrode [0:1];
    vcom_buffer #(.R_LOAD(R_LOAD), .C_LOAD(C_LOAD), .PARAMETERS("model_known.par")) unknown_sleeper (
        .vin(vin), .vdd(vdd), .mode(1'b0), .en(1'b0), .dis(sleeper_dis[0]),
        .vout(sleeper_vout[0]), .electrode(sleeper_electrode[0])
    );
    vcom_buffer #(.R_LOAD(R_LOAD), .C_LOAD(C_LOAD), .PARAMETERS("model_known.par")) floating_sleeper (
        .vin(vin), .vdd(vdd), .mode(1'b0), .en(1'b0), .dis(sleeper_dis[1]),
        .vout(sleeper_vout[1]), .electrode(sleeper_electrode[1])
    );

    // small-signal transconductance and load time constant, from the known parameters
    function automatic real gain(input int m);
        real quiescent, gate, tail;
        quiescent = m ? 10e-6 : 2e-6;
        gate = m ? 5e5 : 1e6;
        tail = m ? 2e-6 : 1e-6;
        return 2.0 * quiescent * gate * tail / (2.0 * UT);
    endfunction

    function automatic real time_constant(input int m);
        return C_LOAD * (1.0 + gain(m) * R_LOAD) / gain(m);
    endfunction

    // known release times, and the sleeping output's leakage in fast mode as a line from 0.2 V to 2.8 V
    function automatic real release_time(input int m);
        return m ? 1e-6 : 5e-6;
    endfunction

    function automatic real fast_leakage(input real v);
        return 40e-9 + (v - 0.2) / 2.6 * (-60e-9);
    endfunction

    task automatic check(input string what, input real got, input real expected, input real tolerance);
        checks++;
        if (got != got || got > expected + tolerance || got < expected - tolerance) begin
            failures++;
            $display("FAIL %0s: %g, expected %g within %g", what, got, expected, tolerance);
        end else begin
            $display("ok   %0s: %g (expected %g)", what, got, expected);
        end
    endtask

    task automatic unknown(input string what);
        checks++;
        if (vout == vout || electrode == electrode) begin
            failures++;
            $display("FAIL %0s gave a known output %g, electrode %g", what, vout, electrode);
        end else begin
            $display("ok   %0s gives unknown outputs", what);
        end
    endtask

    // any NaN on the outputs, outside the unknown-input cases, is a failure
    bit unknown_expected = 0;
    always #10 begin
        if (!unknown_expected && (vout != vout || electrode != electrode)) begin
            failures++;
            $display("FAIL NaN on the outputs at %0t", $realtime);
            $finish;
        end
    end

    always #5 vdd = 3.3 + ripple_amplitude * $sin(2.0 * PI * ripple_frequency * $realtime * 1e-9);

    // time until the electrode stays within band of target, sampled every 10 ns
    task automatic settle(input real target, input real band, input real window, output real t_settle);
        real start, last;
        start = $realtime;
        last = start;
        while ($realtime - start < window * 1e9) begin
            #10;
            if (electrode - target > band || target - electrode > band) last = $realtime;
        end
        t_settle = (last - start) * 1e-9;
    endtask

    task automatic ramp(input real to);
        real from;
        from = vin;
        for (int i = 1; i <= 10; i++) begin
            #10 vin = from + (to - from) * i / 10.0;
        end
    endtask

    // From EN rising: the first time that the electrode leaves its sleeping value by more than
    // moved, and the time until it stays within band of target, sampled every 10 ns
    task automatic wake(input real target, input real band, input real moved, input real window,
                        output real t_move, output real t_settle);
        real start, last, held;
        start = $realtime;
        last = start;
        held = electrode;
        t_move = -1.0;
        en = 1'b1;
        while ($realtime - start < window * 1e9) begin
            #10;
            if (t_move < 0.0 && (electrode - held > moved || held - electrode > moved)) t_move = ($realtime - start) * 1e-9;
            if (electrode - target > band || target - electrode > band) last = $realtime;
        end
        t_settle = (last - start) * 1e-9;
    endtask

    real t_settle, expected, t0, peak_high, peak_low, z_real, z_imag, loop_real, loop_imag;
    real held, t_move, t1;

    initial begin
        vin = 1.0;
        mode = 1'b0;
        en = 1'b1;
        dis = 1'b0;
        #20000;

        // final value at rest
        check("rest, low-power", electrode, 1.002, 50e-6);

        // small step, low-power: exponential with the load time constant
        ramp(1.002);
        settle(1.004, 0.2e-3, 120e-6, t_settle);
        expected = time_constant(0) * $ln(2.0 / 0.2);
        check("small-step settling, low-power (s)", t_settle, expected, 0.02 * expected);

        // slew on a large step: 100 uA into 1 nF
        ramp(2.0);
        while (electrode < 1.2) #10;
        t0 = $realtime;
        while (electrode < 1.7) #10;
        check("slew, low-power (V/us)", 0.5 / (($realtime - t0) * 1e-3), 0.1, 0.003);
        #200000;
        check("final value after the large step", electrode, 2.002, 50e-6);

        // mode change: the new offset and the fast time constant
        mode = 1'b1;
        #50000;
        check("final value in fast mode", electrode, 1.997, 50e-6);
        ramp(2.002);
        settle(1.999, 0.2e-3, 40e-6, t_settle);
        expected = time_constant(1) * $ln(2.0 / 0.2);
        check("small-step settling, fast (s)", t_settle, expected, 0.02 * expected);

        // 50 mV of 100 kHz on VDD, low-power: |VOUT| = g |1 + jf/200 kHz| / |1 + jf/1 MHz| A |Z / (1 + G0 Z)|,
        // Z = R + 1/(j w C)
        mode = 1'b0;
        #100000;
        ripple_amplitude = 0.05;
        #100000;
        peak_high = -1.0;
        peak_low = 10.0;
        repeat (2000) begin
            #10;
            if (vout > peak_high) peak_high = vout;
            if (vout < peak_low) peak_low = vout;
        end
        z_real = R_LOAD;
        z_imag = -1.0 / (2.0 * PI * ripple_frequency * C_LOAD);
        loop_real = 1.0 + gain(0) * z_real;
        loop_imag = gain(0) * z_imag;
        expected = 2.0 * 1e-6 * 0.05 * $sqrt((z_real * z_real + z_imag * z_imag) / (loop_real * loop_real + loop_imag * loop_imag))
                 * $sqrt((1.0 + (ripple_frequency / 2e5) ** 2) / (1.0 + (ripple_frequency / 1e6) ** 2));
        check("ripple at 100 kHz, peak to peak (V)", peak_high - peak_low, expected, 0.05 * expected);
        ripple_amplitude = 0.0;

        // asleep with no leakage, low-power: the electrode holds while VIN moves, and no current flows
        vin = 1.0;
        #150000;
        held = electrode;
        en = 1'b0;
        #1000;
        vin = 2.5;
        #200000;
        check("held asleep with no leakage (V)", electrode, held, 1e-9);
        check("no load current asleep (V)", vout - electrode, 0.0, 1e-12);

        // fast-mode leakage: dV/dt = I_leak / C_LOAD at the sleeping electrode's voltage
        mode = 1'b1;
        held = electrode;
        #100000;
        expected = fast_leakage(held) / C_LOAD;
        check("droop asleep, fast (V/s)", (electrode - held) / 100e-6, expected, 0.03 * expected);

        // small-signal wake-up, low-power: the release delay, then the load time constant
        mode = 1'b0;
        vin = electrode;
        wake(electrode + 0.002, 0.2e-3, 1e-6, 120e-6, t_move, t_settle);
        check("release, low-power (s)", t_move, release_time(0), 30e-9);
        expected = release_time(0) + time_constant(0) * $ln(2.0 / 0.2);
        check("small-signal wake-up, low-power (s)", t_settle, expected, 0.02 * expected);

        // large wake-up, fast: the release delay, then the slew of 400 uA into 1 nF
        en = 1'b0;
        mode = 1'b1;
        vin = 2.0;
        #10000;
        fork
            wake(1.997, 1e-3, 1e-3, 20e-6, t_move, t_settle);
            begin
                while (electrode < 1.2) #10;
                t0 = $realtime;
                while (electrode < 1.7) #10;
                t1 = $realtime;
            end
        join
        check("release, fast (s)", t_move, release_time(1), 30e-9);
        check("slew on wake-up, fast (V/us)", 0.5 / ((t1 - t0) * 1e-3), 0.4, 0.012);

        // awake, DIS is ignored
        mode = 1'b0;
        vin = 2.798;
        dis = 1'b1;
        #200000;
        check("awake with DIS high (V)", electrode, 2.8, 50e-6);

        // asleep with DIS low, low-power: held, as with no discharge
        dis = 1'b0;
        en = 1'b0;
        #50000;
        held = electrode;
        #100000;
        check("held asleep with DIS low (V)", electrode, held, 1e-9);

        // DIS rising asleep: the electrode falls as exp(-t / ((R_LOAD + R_DIS) C_LOAD)) and VOUT
        // sits at R_DIS / (R_LOAD + R_DIS) of it
        held = electrode;
        dis = 1'b1;
        t0 = $realtime;
        #50000;
        check("VOUT over the electrode while discharging", vout / electrode, R_DIS / (R_LOAD + R_DIS), 1e-9);
        while (electrode > 0.01 && $realtime - t0 < 1e6) #10;
        expected = (R_LOAD + R_DIS) * C_LOAD * $ln(held / 0.01);
        check("discharge to 10 mV (s)", ($realtime - t0) * 1e-9, expected, 1e-3 * expected);

        // asleep with DIS already high, the discharge starts at once and stops the moment EN rises,
        // well inside the release time
        vin = 1.0;
        en = 1'b1;
        #150000;
        held = electrode;
        en = 1'b0;
        #20000;
        expected = held * $exp(-20e-6 / ((R_LOAD + R_DIS) * C_LOAD));
        check("discharge from entering sleep (V)", electrode, expected, 1e-3 * expected);
        held = electrode;
        en = 1'b1;
        #4000;
        check("discharge stopped by EN (V)", electrode, held, 1e-9);

        // an unknown DIS is ignored awake
        #150000;
        dis = 1'bx;
        #100000;
        check("awake with an unknown DIS (V)", electrode, 1.002, 50e-6);
        dis = 1'b0;

        // an unknown enable or mode leaves the outputs unknown
        unknown_expected = 1;
        en = 1'bx;
        #100;
        unknown("an unknown enable");
        en = 1'bz;
        #100;
        unknown("a floating enable");
        en = 1'b1;
        mode = 1'bx;
        #100;
        unknown("an unknown mode");

        // asleep, an unknown or floating DIS leaves the outputs unknown
        foreach (sleeper_dis[i]) begin
            checks++;
            if (sleeper_vout[i] != 0.0 || sleeper_electrode[i] != 0.0) begin
                failures++;
                $display("FAIL sleeping copy %0d before its DIS test: %g, electrode %g", i, sleeper_vout[i], sleeper_electrode[i]);
            end else begin
                $display("ok   sleeping copy %0d at 0 V before its DIS test", i);
            end
        end
        sleeper_dis[0] = 1'bx;
        sleeper_dis[1] = 1'bz;
        #100;
        foreach (sleeper_dis[i]) begin
            checks++;
            if (sleeper_vout[i] == sleeper_vout[i] || sleeper_electrode[i] == sleeper_electrode[i]) begin
                failures++;
                $display("FAIL a DIS of %b asleep gave a known output %g, electrode %g", sleeper_dis[i], sleeper_vout[i], sleeper_electrode[i]);
            end else begin
                $display("ok   a DIS of %b asleep gives unknown outputs", sleeper_dis[i]);
            end
        end

        $display("%0d checks, %0d failed", checks, failures);
        if (failures != 0) $fatal(1, "vcom_buffer_tb failed");
        $finish;
    end
endmodule
