// pulda model testbench, run by model/run.py
`timescale 1ns / 1ps

module tb_model #(
    parameter real STEP_PS = 1.0
);

    localparam real VCC = 2.5;
    localparam real CLOCK_NS = 4.0;
    localparam real UI_NS = 0.025;
    localparam real EDGE_NS = 0.008;
    localparam real SWING_V = 0.1;
    localparam int PRBS_LENGTH = 32767;
    // bits ahead of the whole pattern for the eye's skip, and after it for the latency search
    localparam int LEAD_BITS = 64;
    localparam int TAIL_BITS = 16;
    localparam real WAKE_LIMIT_NS = 40.0;

    real in, out, vcc;
    logic en, clk, rst_n, ready;

    pulda #(.STEP_PS(STEP_PS)) u_dut (
        .in,
        .out,
        .vcc,
        .en,
        .clk,
        .rst_n,
        .ready
    );

    // 250 MHz clock, rising at 1 ns
    initial begin
        clk = 1'b0;
        #1.0;
        forever begin
            clk = 1'b1;
            #(CLOCK_NS / 2.0);
            clk = 1'b0;
            #(CLOCK_NS / 2.0);
        end
    end

    function automatic logic within_1db(real gain, real final_gain);
        return gain >= final_gain * 10.0 ** (-1.0 / 20.0) && gain <= final_gain * 10.0 ** (1.0 / 20.0);
    endfunction

    task automatic wake();
        en = 1'b1;
        repeat (25) begin
            if (ready !== 1'b1) #(CLOCK_NS);
        end
        if (ready !== 1'b1) begin
            $display("error: ready is still low 100 ns after en");
            $fatal(1);
        end
        #20.0;
    endtask

    // S21 at 1 GHz from a small tone, over whole periods once the response has settled
    task automatic tone_s21();
        localparam real FREQ_GHZ = 1.0;
        localparam real PEAK_V = 0.005;
        real t0, phase, in_i, in_q, out_i, out_q, s21_db;
        in_i = 0.0;
        in_q = 0.0;
        out_i = 0.0;
        out_q = 0.0;
        t0 = $realtime;
        while ($realtime - t0 < 12.0) begin
            phase = 2.0 * 3.141592653589793 * FREQ_GHZ * ($realtime - t0);
            in = PEAK_V * $sin(phase);
            if ($realtime - t0 >= 2.0) begin
                in_i += in * $cos(phase);
                in_q += in * $sin(phase);
                out_i += out * $cos(phase);
                out_q += out * $sin(phase);
            end
            #(STEP_PS * 1.0e-3);
        end
        in = 0.0;
        s21_db = 20.0 * $log10($sqrt(out_i * out_i + out_q * out_q) / $sqrt(in_i * in_i + in_q * in_q));
        $display("s21_model_db = %.6f", s21_db);
    endtask

    // PRBS15 (x^15 + x^14 + 1) at 40 Gbit/s, 0.2 Vpp with 8 ps edges; the output and the
    // input sent are written as wrdata's time/value pairs, in seconds
    task automatic prbs_eye(string path);
        int file, bits, index;
        logic [14:0] state;
        real level, previous, t0, t_bit;
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end
        state = '1;
        bits = LEAD_BITS + PRBS_LENGTH + TAIL_BITS;
        previous = -SWING_V;
        t0 = $realtime;
        for (index = 0; index < bits; index++) begin
            level = state[14] ? SWING_V : -SWING_V;
            state = {state[13:0], state[14] ^ state[13]};
            t_bit = t0 + index * UI_NS;
            while ($realtime < t_bit + UI_NS - 1.0e-6) begin
                if ($realtime - t_bit < EDGE_NS)
                    in = previous + (level - previous) * ($realtime - t_bit) / EDGE_NS;
                else
                    in = level;
                #(STEP_PS * 1.0e-3);
                $fwrite(file, "%.6e %.6e %.6e %.6e\n", $realtime * 1e-9, out, $realtime * 1e-9, in);
            end
            previous = level;
        end
        $fclose(file);
        in = 0.0;
        $display("eye_skip_s = %.6e", (LEAD_BITS - 1) * UI_NS * 1e-9);
    endtask

    // Bursts: en falls for a random sleep, half of them shorter than the sequencer's
    // power-down count, and rises at a random phase of the clock. A burst fails if the gain
    // is not within 1 dB of final 40 ns after en rises, if ready is high while it is not,
    // or if ready is still low when en falls again.
    task automatic bursts(int count, int seed);
        int failures, rewakes, sleep_ps, on_ps, burst;
        real t_en, t_settled, latest_ns;
        logic late, early, settled;
        failures = 0;
        rewakes = 0;
        latest_ns = 0.0;
        for (burst = 0; burst < count; burst++) begin
            if (burst % 2 == 0)
                sleep_ps = 1000 + {$random(seed)} % 63000;
            else
                sleep_ps = 64000 + {$random(seed)} % 336000;
            on_ps = 60000 + {$random(seed)} % 60000;

            en = 1'b0;
            #(sleep_ps * 1.0e-3);
            if (u_dut.bias_en === 1'b1) rewakes++;
            en = 1'b1;
            t_en = $realtime;
            late = 1'b0;
            early = 1'b0;
            settled = 1'b0;
            t_settled = 0.0;

            while ($realtime - t_en < on_ps * 1.0e-3) begin
                if (within_1db(u_dut.gain, u_dut.gain_final)) begin
                    if (!settled) t_settled = $realtime - t_en;
                    settled = 1'b1;
                end else begin
                    settled = 1'b0;
                    if (ready === 1'b1) early = 1'b1;
                    if ($realtime - t_en >= WAKE_LIMIT_NS) late = 1'b1;
                end
                #(STEP_PS * 1.0e-3);
            end

            if (settled && t_settled > latest_ns) latest_ns = t_settled;
            if (late || early || ready !== 1'b1 || !settled) begin
                failures++;
                $display("burst %0d at %.3f ns: sleep %.3f ns, late %b, ready early %b, ready %b",
                         burst, t_en, sleep_ps * 1.0e-3, late, early, ready);
            end
        end
        $display("burst_count = %0d", count);
        $display("burst_rewakes = %0d", rewakes);
        $display("burst_latest_ns = %.4f", latest_ns);
        $display("burst_failures = %0d", failures);
    endtask

    string eye_path;
    int burst_count, seed;

    initial begin
        in = 0.0;
        vcc = VCC;
        en = 1'b0;
        rst_n = 1'b0;
        #10.0;
        rst_n = 1'b1;
        #10.0;

        $display("model GAIN_DB = %.9g FN_GHZ = %.9g ZETA = %.9g OUT_LIMIT_V = %.9g OUT_DROP_V = %.9g WAKE_SETTLE_NS = %.9g",
                 u_dut.GAIN_DB, u_dut.FN_GHZ, u_dut.ZETA, u_dut.OUT_LIMIT_V, u_dut.OUT_DROP_V,
                 u_dut.WAKE_SETTLE_NS);

        if ($test$plusargs("s21") || $value$plusargs("eye=%s", eye_path)) begin
            wake();
            if ($test$plusargs("s21")) tone_s21();
            if ($value$plusargs("eye=%s", eye_path)) prbs_eye(eye_path);
        end

        if ($value$plusargs("bursts=%d", burst_count)) begin
            if (!$value$plusargs("seed=%d", seed)) seed = 1;
            bursts(burst_count, seed);
        end

        $finish;
    end

endmodule
