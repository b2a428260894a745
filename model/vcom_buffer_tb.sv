// Self-checking testbench of the model on the parameters of known answer written by
// tests/cases/model_known.tcl: final value, small-signal settling against the hand calculation
// from those parameters, slew, a mode change, supply ripple at 100 kHz and an unknown mode.
`timescale 1ns/1ps

module vcom_buffer_tb;
    localparam real R_LOAD = 200.0;
    localparam real C_LOAD = 1.0e-9;
    localparam real UT = 8.617333e-5 * 300.15;
    localparam real PI = 3.141592653589793;

    real vin, vdd, vout, electrode;
    logic mode;
    int checks = 0;
    int failures = 0;
    real ripple_amplitude = 0.0;
    real ripple_frequency = 100e3;

    vcom_buffer #(.R_LOAD(R_LOAD), .C_LOAD(C_LOAD), .PARAMETERS("model_known.par")) buffer (
        .vin(vin), .vdd(vdd), .mode(mode), .vout(vout), .electrode(electrode)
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

    task automatic check(input string what, input real got, input real expected, input real tolerance);
        checks++;
        if (got != got || got > expected + tolerance || got < expected - tolerance) begin
            failures++;
            $display("FAIL %0s: %g, expected %g within %g", what, got, expected, tolerance);
        end else begin
            $display("ok   %0s: %g (expected %g)", what, got, expected);
        end
    endtask

    // any NaN on the outputs, outside the unknown-mode case, is a failure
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

    real t_settle, expected, t0, peak_high, peak_low, z_real, z_imag, loop_real, loop_imag;

    initial begin
        vin = 1.0;
        mode = 1'b0;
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

        // an unknown mode leaves the outputs unknown
        unknown_expected = 1;
        mode = 1'bx;
        #100;
        checks++;
        if (vout == vout) begin
            failures++;
            $display("FAIL an unknown mode gave a known output %g", vout);
        end else begin
            $display("ok   unknown mode gives an unknown output");
        end

        $display("%0d checks, %0d failed", checks, failures);
        if (failures != 0) $fatal(1, "vcom_buffer_tb failed");
        $finish;
    end
endmodule
