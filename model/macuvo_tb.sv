`timescale 1ns / 1fs

module macuvo_tb;

    `include "params.svh"

    localparam real PI = 3.14159265358979323846;

    // start sequence, in clock periods
    localparam real SETTLE_END = 32.0;
    localparam real RELEASE_END = 160.0;
    localparam real ACQUIRE_START = 80.0;
    localparam real RECORD_START = 240.0;

    logic tick = 1'b0;
    logic clk;
    logic settle;
    logic release_on;
    logic acquire;
    logic transfer;
    real src;
    real ota_out;
    real out;
    real v_integ;
    real i_trim;

    macuvo_model #(
        .vref(vref),
        .r_series(r_series),
        .c_dl(c_dl),
        .r_leak(r_leak),
        .r_return(r_return),
        .cin(cin),
        .cf(cf),
        .c_par(c_par),
        .r_pseudo(r_pseudo),
        .r_settle(r_settle),
        .r_release(r_release),
        .r_sc(r_sc),
        .gm(gm),
        .g_run(g_run),
        .v_os(v_os),
        .c0(c0),
        .c_out(c_out),
        .r1(r1),
        .c1(c1),
        .r2(r2),
        .c2(c2),
        .c_load(c_load),
        .g_trim(g_trim),
        .c_s(c_s),
        .c_i(c_i),
        .c_p(c_p),
        .servo_sign(servo_sign),
        .noise_white(noise_white),
        .seed(seed),
        .dt(dt)
    ) model (.*);

    function automatic real source_at(input real t);
        if (stimulus == "step")
            return t >= start ? vref + amplitude : vref;
        return t > start ? vref + amplitude*$sin(2.0*PI*freq*(t - start)) : vref;
    endfunction

    initial begin
        string path;
        int table_file;
        int steps;
        int every;
        real t;
        real periods;
        int period;

        if (!$value$plusargs("table=%s", path))
            $fatal(1, "no +table=PATH given");
        table_file = $fopen(path, "w");
        if (table_file == 0)
            $fatal(1, "cannot write %s", path);
        $fdisplay(table_file, "time src ota_out out v_integ i_trim");

        steps = $rtoi(stop/dt + 0.5);
        every = $rtoi(sample/dt + 0.5);
        if (every < 1)
            every = 1;

        for (int k = 0; k <= steps; k++) begin
            t = k*dt;

            // a millionth of a period puts an edge that falls on a step onto that step,
            // whatever the rounding of k*dt
            periods = t*f_clk + 1e-6;
            clk = periods - $floor(periods) < 0.5;
            settle = periods < SETTLE_END;
            release_on = periods >= SETTLE_END && periods < RELEASE_END;
            acquire = periods >= ACQUIRE_START && periods < RECORD_START;
            period = $rtoi($floor(periods));
            transfer = acquire && (periods < RELEASE_END + 1.0 || (period - $rtoi(RELEASE_END)) % 4 == 0);
            src = source_at(t);

            #(0.5e9*dt) tick = 1'b1;
            #(0.5e9*dt) tick = 1'b0;
            if (k % every == 0 || k == steps)
                $fdisplay(table_file, "%.12e %.12e %.12e %.12e %.12e %.12e", t, src, ota_out, out, v_integ, i_trim);
        end
        $fclose(table_file);
    end

endmodule
