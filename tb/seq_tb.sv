// Self-checking bench of the sequencer inside the real-number model
`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD = 4.0;
    localparam int SEED = 7411;
    localparam int BURSTS = 200;
    localparam int WAKE_LIMIT_CYCLES = 16;
    localparam int POWER_DOWN_LIMIT_CYCLES = 24;
    localparam int SETTLE_DOWN_CYCLES = 30;
    localparam real READY_LIMIT_NS = 40.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic ready;
    real in = 0.0;
    real vcc = 2.5;
    real out;

    int failures = 0;
    integer seed = SEED;

    // The model steps at 10 ps here, not its 1 ps default. The checks read its gain, which
    // is exact at every step, and the run takes seconds instead of minutes.
    pulda #(.STEP_PS(10.0)) dut (
        .in(in),
        .out(out),
        .vcc(vcc),
        .en(en),
        .clk(clk),
        .rst_n(rst_n),
        .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    // unknown outputs after the first reset
    logic [6:0] seen_unknown = '0;
    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            check_known(0, dut.u_seq.bias_en, "bias_en");
            check_known(1, dut.u_seq.start, "start");
            check_known(2, dut.u_seq.cascode, "cascode");
            check_known(3, dut.u_seq.clamp, "clamp");
            check_known(4, ready, "ready");
            check_known(5, dut.u_seq.busy, "busy");
            check_known(6, dut.gclk, "gclk");
        end
    end

    task automatic check_known(input int index, input logic value, input string name);
        if ($isunknown(value) && !seen_unknown[index]) begin
            seen_unknown[index] = 1'b1;
            fail({name, " unknown"});
        end
    endtask

    // start: exactly one cycle, with bias_en, once a wake-up
    int start_cycles = 0;
    int starts = 0;
    logic bias_before = 1'b0;
    always @(negedge clk) begin
        if (dut.u_seq.start === 1'b1) begin
            start_cycles++;
            if (start_cycles == 2) fail("start high for more than one cycle");
        end else begin
            start_cycles = 0;
        end

        if (dut.u_seq.bias_en === 1'b1 && bias_before !== 1'b1 && dut.u_seq.start !== 1'b1)
            fail("bias_en rose without a start pulse");
        bias_before = dut.u_seq.bias_en;
    end

    always @(posedge dut.u_seq.start) begin
        starts++;
        if (starts == 2) fail("second start pulse in one wake-up");
    end

    always @(negedge dut.u_seq.bias_en) starts = 0;

    // ready only once the gain is within 1 dB of its settled value
    real error_db;
    always @(posedge ready) begin
        if (!(dut.gain_final > 0.0)) begin
            fail($sformatf("ready rose with gain_final at %g", dut.gain_final));
        end else if (!(dut.gain > 0.0)) begin
            fail("ready rose with no gain");
        end else begin
            error_db = 20.0 * $log10(dut.gain / dut.gain_final);
            if (error_db > 1.0 || error_db < -1.0)
                fail($sformatf("ready rose with the gain %0.2f dB from its final value", error_db));
        end
    end

    // power-down order: ready low and clamp high before bias_en falls
    real clamp_rise = -1.0;
    real ready_fall = -1.0;
    always @(posedge dut.u_seq.clamp) clamp_rise = $realtime;
    always @(negedge ready) ready_fall = $realtime;

    // The order is judged a picosecond after bias_en falls, so that a clamp or ready
    // edge in the same time step has been recorded whatever the event order.
    real bias_fall_order;
    always @(negedge dut.u_seq.bias_en) begin
        if (rst_n === 1'b1) begin
            bias_fall_order = $realtime;
            #0.001;
            if (dut.u_seq.clamp !== 1'b1 || !(clamp_rise < bias_fall_order))
                fail("bias_en fell before the cells were clamped");
            if (ready !== 1'b0 || !(ready_fall < bias_fall_order))
                fail("bias_en fell before ready was low");
        end
    end

    // clock gate closed in OFF with en low
    real en_fall = 0.0;
    real bias_fall = 0.0;
    bit gate_flagged = 1'b0;
    always @(negedge en) en_fall = $realtime;
    always @(negedge dut.u_seq.bias_en) bias_fall = $realtime;
    always @(posedge en) gate_flagged = 1'b0;

    // en needs two gated edges to leave the synchroniser, and busy then closes the
    // gate for the edge after bias_en falls. The check waits a picosecond so that an
    // en edge in the same time step has been recorded.
    always @(posedge dut.gclk) begin
        #0.001;
        if (!gate_flagged && en === 1'b0 && dut.u_seq.bias_en === 1'b0
                && dut.u_seq.state.name() == "OFF"
                && $realtime >= en_fall + 3.0 * PERIOD
                && $realtime > bias_fall + PERIOD / 2.0) begin
            gate_flagged = 1'b1;
            fail("gclk still running in OFF with en low");
        end
    end

    // ready within READY_LIMIT_NS of every rising en that stays high
    real en_rise = 0.0;
    real ready_max_ns = 0.0;
    int en_rises = 0;
    always @(posedge en) begin
        en_rise = $realtime;
        en_rises++;
    end

    always @(posedge en) begin : ready_bound
        int rise;
        rise = en_rises;
        #(READY_LIMIT_NS);
        if (rise == en_rises && en === 1'b1 && rst_n === 1'b1 && ready !== 1'b1)
            fail($sformatf("no ready %0.1f ns after en rose", READY_LIMIT_NS));
    end

    always @(posedge ready) begin
        if (rst_n === 1'b1 && en === 1'b1 && $realtime - en_rise > ready_max_ns)
            ready_max_ns = $realtime - en_rise;
    end

    // bias_en off for one cycle is a pulse that the level shifters follow only part-way
    int bias_low_cycles = 0;
    int late_wakes = 0;
    always @(negedge clk) begin
        if (dut.u_seq.bias_en === 1'b0) begin
            bias_low_cycles++;
        end else begin
            if (bias_low_cycles == 1 && rst_n === 1'b1) fail("bias_en off for a single cycle");
            if (bias_low_cycles == 2 && rst_n === 1'b1) late_wakes++;
            bias_low_cycles = 0;
        end
    end

    // every wake-up reaches ready
    int high_cycles = 0;
    always @(negedge clk) begin
        if (rst_n === 1'b1 && en === 1'b1) begin
            high_cycles++;
            if (high_cycles == WAKE_LIMIT_CYCLES && ready !== 1'b1)
                fail($sformatf("no ready %0d cycles after en rose", WAKE_LIMIT_CYCLES));
        end else begin
            high_cycles = 0;
        end
    end

    // every power-down reaches OFF
    bit down_flagged = 1'b0;
    always @(posedge en) down_flagged = 1'b0;
    always @(negedge clk) begin
        #0.001;
        if (rst_n === 1'b1 && en === 1'b0 && !down_flagged && dut.u_seq.bias_en !== 1'b0
                && $realtime >= en_fall + POWER_DOWN_LIMIT_CYCLES * PERIOD) begin
            down_flagged = 1'b1;
            fail($sformatf("bias_en still high %0d cycles after en fell", POWER_DOWN_LIMIT_CYCLES));
        end
    end

    // cycle counts against the sequencer's parameters
    typedef enum int {
        START_RISE,
        START_FALL,
        BIAS_RISE,
        BIAS_FALL,
        CASCODE_RISE,
        CASCODE_FALL,
        CLAMP_RISE,
        CLAMP_FALL,
        READY_RISE,
        READY_FALL
    } transition_t;

    typedef struct packed {
        logic en_sync, start, bias_en, cascode, clamp, ready;
    } outputs_t;

    localparam int TRANSITIONS = 10;

    string transition_name[TRANSITIONS] = '{
        "start rise", "start fall", "bias_en rise", "bias_en fall", "cascode rise",
        "cascode fall", "clamp rise", "clamp fall", "ready rise", "ready fall"
    };

    // Each expected transition holds the cycle it is due at (-1 when none is due, as
    // under reset), the cycle and name of the edge it is counted from, and whether its
    // cycle has passed.
    int due_cycle[TRANSITIONS];
    int counted_from[TRANSITIONS];
    string counted_name[TRANSITIONS];
    bit overdue[TRANSITIONS];

    int cycle = 0;
    int sync_cycle = 0;
    bit rewake = 1'b0;
    outputs_t sampled, previous = 'x;
    int timed_wakes = 0;
    int timed_rewakes = 0;
    int timed_power_downs = 0;
    int held_falls = 0;

    task automatic expect_transition(input int key, input int delay, input string from);
        due_cycle[key] = cycle + delay;
        counted_from[key] = cycle;
        counted_name[key] = from;
        overdue[key] = 1'b0;
    endtask

    task automatic arrived(input int key);
        if (due_cycle[key] < 0) begin
            if (key == START_RISE && rewake && previous.en_sync)
                fail($sformatf("start rise at cycle %0d after en_sync rise in STOP, expected none",
                               cycle - sync_cycle));
            else
                fail($sformatf("%s at cycle %0d after en_sync %s, expected none", transition_name[key],
                               cycle - sync_cycle, previous.en_sync ? "rise" : "fall"));
        end else if (cycle != due_cycle[key]) begin
            fail($sformatf("%s at cycle %0d after %s, expected at cycle %0d", transition_name[key],
                           cycle - counted_from[key], counted_name[key],
                           due_cycle[key] - counted_from[key]));
        end else begin
            if (key == READY_RISE && rewake) timed_rewakes++;
            else if (key == READY_RISE) timed_wakes++;
            if (key == BIAS_FALL) timed_power_downs++;
        end
        due_cycle[key] = -1;
    endtask

    // A transition whose cycle passed and which can no longer come is reported here.
    task automatic cancel(input int key);
        if (due_cycle[key] >= 0 && overdue[key])
            fail($sformatf("no %s by cycle %0d after %s, expected at cycle %0d", transition_name[key],
                           cycle - counted_from[key], counted_name[key],
                           due_cycle[key] - counted_from[key]));
        due_cycle[key] = -1;
    endtask

    task automatic check_edges(input int rise, input int fall, input logic was, input logic is);
        if (was === 1'b0 && is === 1'b1) arrived(rise);
        if (was === 1'b1 && is === 1'b0) arrived(fall);
    endtask

    // The outputs change only on gclk rising edges, so the free-running clock's falling
    // edge samples them settled, and counting its cycles also catches a gate that stops
    // the sequencer's clock in the middle of a count.
    always @(negedge clk) begin
        cycle++;
        sampled = {dut.u_seq.en_sync, dut.u_seq.start, dut.u_seq.bias_en, dut.u_seq.cascode,
                   dut.u_seq.clamp, ready};

        if (rst_n !== 1'b1 || $isunknown(sampled) || $isunknown(previous)) begin
            foreach (due_cycle[key]) due_cycle[key] = -1;
        end else begin

            // transitions seen this cycle
            check_edges(START_RISE, START_FALL, previous.start, sampled.start);
            check_edges(BIAS_RISE, BIAS_FALL, previous.bias_en, sampled.bias_en);
            check_edges(CASCODE_RISE, CASCODE_FALL, previous.cascode, sampled.cascode);
            check_edges(CLAMP_RISE, CLAMP_FALL, previous.clamp, sampled.clamp);
            check_edges(READY_RISE, READY_FALL, previous.ready, sampled.ready);
            if (sampled.start && !previous.start) expect_transition(START_FALL, 1, "start rise");

            // transitions whose cycle has passed
            foreach (due_cycle[key])
                if (due_cycle[key] >= 0 && due_cycle[key] <= cycle) overdue[key] = 1'b1;

            // An edge at cycle n acts on en_sync as sampled at cycle n - 1, so a change of
            // en_sync cancels only the transitions due after it.
            // An edge that finds en_meta high holds bias_en for a cycle, so a fall of
            // bias_en due at the cycle where en_sync rises is withheld, and one that comes
            // anyway is the single-cycle pulse that the hold prevents.
            if (sampled.en_sync && !previous.en_sync) begin
                if (previous.bias_en && !sampled.bias_en)
                    fail($sformatf("bias_en fell at cycle %0d after en_sync fall, with en through the first synchroniser stage",
                                   cycle - sync_cycle));
                if (due_cycle[BIAS_FALL] == cycle) begin
                    due_cycle[BIAS_FALL] = -1;
                    held_falls++;
                end
                cancel(CLAMP_RISE);
                cancel(READY_FALL);
                cancel(CASCODE_FALL);
                cancel(BIAS_FALL);
                rewake = sampled.bias_en;
                if (rewake) begin
                    if (!sampled.cascode) expect_transition(CASCODE_RISE, 1, "en_sync rise in STOP");
                    expect_transition(CLAMP_FALL, 1 + dut.u_seq.CASCODE_CYCLES, "en_sync rise in STOP");
                    expect_transition(READY_RISE, 1 + dut.u_seq.CASCODE_CYCLES + dut.u_seq.READY_CYCLES,
                                      "en_sync rise in STOP");
                end else begin
                    expect_transition(START_RISE, 1, "en_sync rise");
                    expect_transition(BIAS_RISE, 1, "en_sync rise");
                    expect_transition(CASCODE_RISE, 1 + dut.u_seq.SETTLE_CYCLES, "en_sync rise");
                    expect_transition(CLAMP_FALL, 1 + dut.u_seq.SETTLE_CYCLES + dut.u_seq.CASCODE_CYCLES,
                                      "en_sync rise");
                    expect_transition(READY_RISE, 1 + dut.u_seq.SETTLE_CYCLES + dut.u_seq.CASCODE_CYCLES
                                      + dut.u_seq.READY_CYCLES, "en_sync rise");
                end
                sync_cycle = cycle;
            end

            if (!sampled.en_sync && previous.en_sync) begin
                cancel(START_RISE);
                cancel(BIAS_RISE);
                cancel(CASCODE_RISE);
                cancel(CLAMP_FALL);
                cancel(READY_RISE);
                if (!sampled.clamp) expect_transition(CLAMP_RISE, 1, "en_sync fall");
                if (sampled.ready) expect_transition(READY_FALL, 1, "en_sync fall");
                if (sampled.cascode) expect_transition(CASCODE_FALL, 2, "en_sync fall");
                expect_transition(BIAS_FALL, 1 + dut.u_seq.OFF_CYCLES, "en_sync fall");
                sync_cycle = cycle;
            end
        end

        previous = sampled;
    end

    // states in which a falling en was seen, and wake-ups from STOP
    string state_name = "";
    string next_name;
    int dropped_settle = 0;
    int dropped_cascode = 0;
    int dropped_release = 0;
    int dropped_on = 0;
    int stop_rewakes = 0;
    always @(negedge clk) begin
        next_name = dut.u_seq.state.name();
        if (next_name == "STOP" && state_name != "STOP") begin
            if (state_name == "SETTLE") dropped_settle++;
            if (state_name == "CASCODE") dropped_cascode++;
            if (state_name == "RELEASE") dropped_release++;
            if (state_name == "ON") dropped_on++;
        end
        if (state_name == "STOP" && next_name == "CASCODE") stop_rewakes++;
        state_name = next_name;
    end

    // stimulus
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic after_edge(input real phase);
        @(posedge clk);
        if (phase > 0.0) #(phase);
    endtask

    real phases[6] = '{0.0, 0.1, 1.0, 2.0, 3.0, 3.9};
    real sweep_phases[14] = '{0.0, 0.05, 0.3, 0.6, 0.9, 1.2, 1.5, 1.95, 2.05, 2.5, 3.0, 3.5, 3.9, 3.95};

    initial begin
        cycles(3);
        #1.3 rst_n = 1'b1;
        cycles(4);

        // full wake-ups, en raised and dropped at several clock phases
        foreach (phases[i]) begin
            after_edge(phases[i]);
            en = 1'b1;
            cycles(25);
            after_edge(phases[(i + 3) % 6]);
            en = 1'b0;
            cycles(SETTLE_DOWN_CYCLES);
        end

        // en dropped at every cycle of the wake-up
        for (int hold = 1; hold <= 14; hold++) begin
            for (int side = 0; side < 2; side++) begin
                after_edge(0.7);
                en = 1'b1;
                cycles(hold);
                #(side == 0 ? 0.5 : 2.5);
                en = 1'b0;
                cycles(SETTLE_DOWN_CYCLES);
            end
        end

        // en raised again at every cycle of the power-down count and a few past it, at
        // every phase of the clock, after falls at two phases
        for (int gap = 0; gap <= dut.u_seq.OFF_CYCLES + 8; gap++) begin
            foreach (sweep_phases[i]) begin
                for (int side = 0; side < 2; side++) begin
                    after_edge(1.6);
                    en = 1'b1;
                    cycles(20);
                    after_edge(side == 0 ? 0.1 : 2.4);
                    en = 1'b0;
                    cycles(gap);
                    #(sweep_phases[i]);
                    en = 1'b1;
                    cycles(20);
                    after_edge(0.9);
                    en = 1'b0;
                    cycles(SETTLE_DOWN_CYCLES);
                end
            end
        end

        // bursts of random length and phase
        for (int burst = 0; burst < BURSTS; burst++) begin
            after_edge(0.1 * ($unsigned($random(seed)) % 40));
            en = 1'b1;
            cycles(1 + $unsigned($random(seed)) % 30);
            #(0.1 * ($unsigned($random(seed)) % 40));
            en = 1'b0;
            cycles(1 + $unsigned($random(seed)) % 30);
        end
        cycles(SETTLE_DOWN_CYCLES);

        // coverage of the stimulus itself
        if (dropped_settle == 0) fail("en never fell in SETTLE");
        if (dropped_cascode == 0) fail("en never fell in CASCODE");
        if (dropped_release == 0) fail("en never fell in RELEASE");
        if (dropped_on == 0) fail("en never fell in ON");
        if (stop_rewakes == 0) fail("en never rose again in STOP");
        if (held_falls == 0) fail("en never rose in the power-down count's last cycle");
        if (late_wakes == 0) fail("en never rose just after the power-down count");
        $display("en fell in SETTLE %0d, CASCODE %0d, RELEASE %0d, ON %0d times; rose in STOP %0d times",
                 dropped_settle, dropped_cascode, dropped_release, dropped_on, stop_rewakes);

        // counts left open and counts checked
        foreach (due_cycle[key])
            if (due_cycle[key] >= 0)
                fail($sformatf("%s still due at the end, expected at cycle %0d after %s",
                               transition_name[key], due_cycle[key] - counted_from[key],
                               counted_name[key]));
        if (timed_wakes == 0) fail("no wake-up reached ready at its count");
        if (timed_rewakes == 0) fail("no re-enable from STOP reached ready at its count");
        if (timed_power_downs == 0) fail("no power-down dropped bias_en at its count");
        $display("counts met: ready in %0d wake-ups and %0d re-enables, bias_en off in %0d power-downs",
                 timed_wakes, timed_rewakes, timed_power_downs);
        $display("bias_en held in the count's last cycle %0d times, on again two cycles after falling %0d times",
                 held_falls, late_wakes);
        $display("ready_max_ns = %0.3f", ready_max_ns);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
