// Drives the model with the benches' stimuli and writes its electrode and output against time.
// Plusargs: +mode, +low, +high, +t1, +t2, +end (s) for a step up at t1 and back at t2 through
// 100 ns edges; +ripple and +frequency for a sine on VDD with VIN at +low; +wake for EN rising at
// that time from sleep, with the electrode discharged, where EN is otherwise high throughout;
// +sleep for EN falling at that time and +discharge for DIS rising at that time; +out for the file.
`timescale 1ns/1ps

module vcom_buffer_run;
    real vin, vdd, vout, electrode;
    logic mode, en, dis;
    real low, high, t1, t2, t_end, ripple, frequency, vdd_nominal, now, t_wake, t_sleep, t_discharge;
    integer file, mode_value;
    reg [8*256-1:0] out;

    vcom_buffer #(.PARAMETERS("vcom_buffer.par")) buffer (
        .vin(vin), .vdd(vdd), .mode(mode), .en(en), .dis(dis), .vout(vout), .electrode(electrode)
    );

    function automatic real ramp(input real t, input real start, input real from, input real to);
        if (t <= start) return from;
        if (t >= start + 100e-9) return to;
        return from + (to - from) * (t - start) / 100e-9;
    endfunction

    initial begin
        if (!$value$plusargs("mode=%d", mode_value)) mode_value = 0;
        if (!$value$plusargs("low=%f", low)) low = 0.2;
        if (!$value$plusargs("high=%f", high)) high = low;
        if (!$value$plusargs("t1=%f", t1)) t1 = 10e-6;
        if (!$value$plusargs("t2=%f", t2)) t2 = 160e-6;
        if (!$value$plusargs("end=%f", t_end)) t_end = 310e-6;
        if (!$value$plusargs("ripple=%f", ripple)) ripple = 0.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 1e6;
        if (!$value$plusargs("wake=%f", t_wake)) t_wake = 0.0;
        if (!$value$plusargs("sleep=%f", t_sleep)) t_sleep = 0.0;
        if (!$value$plusargs("discharge=%f", t_discharge)) t_discharge = 0.0;
        if (!$value$plusargs("vdd=%f", vdd_nominal)) $fatal(1, "vcom_buffer_run: +vdd is needed");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "vcom_buffer_run: +out is needed");
        mode = mode_value[0];
        en = t_wake <= 0.0;
        dis = 1'b0;
        vin = low;
        vdd = vdd_nominal;
        file = $fopen(out, "w");
        $fwrite(file, "time electrode vout\n");
        forever begin
            #5;
            now = $realtime * 1e-9;
            vin = ramp(now, t2, ramp(now, t1, low, high), low);
            vdd = vdd_nominal + ripple * $sin(2.0 * 3.141592653589793 * frequency * now);
            if (t_wake > 0.0 && now >= t_wake) en = 1'b1;
            if (t_sleep > 0.0 && now >= t_sleep) en = 1'b0;
            if (t_discharge > 0.0 && now >= t_discharge) dis = 1'b1;
            #5;
            if (electrode != electrode || vout != vout) $fatal(1, "vcom_buffer_run: NaN at %g s", now);
            if ($rtoi($realtime) % 20 == 0) $fwrite(file, "%.6e %.7e %.7e\n", $realtime * 1e-9, electrode, vout);
            if ($realtime * 1e-9 >= t_end) begin
                $fclose(file);
                $finish;
            end
        end
    end
endmodule
