// Reset test of the sequencer: no output may be unknown once rst_n has been asserted
`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD = 4.0;
    localparam int PHASES = 6;
    localparam int CASES = 4 * PHASES + 2;
    localparam int CHECK_SAMPLES = 160;
    localparam real SAMPLE_STEP = 0.7;

    logic clk = 1'b0;
    logic stopped_clk = 1'b0;
    logic [5:0] unknown_mask [CASES];
    int done = 0;

    always #(PERIOD / 2) clk = ~clk;

    function automatic real phase_of(input int index);
        case (index % PHASES)
            0: return 0.0;
            1: return 0.1;
            2: return 1.0;
            3: return 2.0;
            4: return 3.0;
            default: return 3.9;
        endcase
    endfunction

    // Cases 0 to 11 come out of power-up (rst_n unknown, then asserted) with en low and
    // high. Cases 12 to 23 are reset in the middle of a wake-up (en high) or of the
    // power-down count (en low). The last two are reset with the clock stopped, as the
    // clock gate leaves it.
    for (genvar c = 0; c < CASES; c++) begin : cases
        localparam bit POWER_UP = c < 2 * PHASES;
        localparam bit STOPPED = c >= 4 * PHASES;
        localparam bit EN_LEVEL = STOPPED ? c % 2 == 1 : (c / PHASES) % 2 == 1;

        logic rst_n;
        logic en;
        logic bias_en, start, cascode, clamp, ready, busy;
        logic case_clk;

        assign case_clk = STOPPED ? stopped_clk : clk;

        seq u_seq (
            .clk(case_clk),
            .rst_n(rst_n),
            .en(en),
            .bias_en(bias_en),
            .start(start),
            .cascode(cascode),
            .clamp(clamp),
            .ready(ready),
            .busy(busy)
        );

        initial begin
            unknown_mask[c] = '0;
            en = EN_LEVEL;

            // a known state first, then a wake-up or power-down under way
            if (!POWER_UP && !STOPPED) begin
                #1 rst_n = 1'b0;
                #8 rst_n = 1'b1;
                @(posedge clk) #0.5 en = 1'b1;
                repeat (EN_LEVEL ? 4 + c % PHASES : 12) @(posedge clk);
                if (!EN_LEVEL) begin
                    en = 1'b0;
                    repeat (3 + 2 * (c % PHASES)) @(posedge clk);
                end
            end

            // Power-up cases assert rst_n within the first cycle, half of them before the
            // first clock edge, because an unknown state falls into the case default and
            // clears some outputs, which would hide a flop left out of the reset.
            if (STOPPED) #(1.3 + c % 2);
            else if (POWER_UP) #(0.05 + phase_of(c));
            else @(posedge clk) #(phase_of(c));
            rst_n = 1'b0;
            fork
                begin
                    repeat (3) @(posedge clk);
                    #(phase_of(c + 2));
                    rst_n = 1'b1;
                end
                repeat (CHECK_SAMPLES) begin
                    #(SAMPLE_STEP);
                    unknown_mask[c] |= {$isunknown(bias_en), $isunknown(start), $isunknown(cascode),
                                        $isunknown(clamp), $isunknown(ready), $isunknown(busy)};
                end
            join
            done++;
        end
    end

    // tally
    string names[6] = '{"busy", "ready", "clamp", "cascode", "start", "bias_en"};
    int unknowns = 0;
    initial begin
        wait (done == CASES);
        for (int c = 0; c < CASES; c++) begin
            for (int bit_index = 0; bit_index < 6; bit_index++) begin
                if (unknown_mask[c][bit_index]) begin
                    unknowns++;
                    $display("UNKNOWN case %0d: %s after reset", c, names[bit_index]);
                end
            end
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
