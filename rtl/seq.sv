// pulda power-up sequencer.
// On a synchronised rising en we assert bias_en with a one-cycle start pulse and
// hold the cells clamped for SETTLE_CYCLES while the bias settles. The cascode
// rail then joins the bias CASCODE_CYCLES before the clamp releases, and ready follows
// READY_CYCLES later, once the cells have turned on. A falling en clamps the
// cells and drops ready at once, returns the cascode rail to its hold a cycle
// later, and drops bias_en after OFF_CYCLES. An en that returns during that
// count finds the bias still on, so the sequence goes straight back to CASCODE,
// with no start pulse or settle count. busy keeps the clock gate open until the
// sequence is back in OFF.
`timescale 1ns / 1ps

module seq #(
    parameter int SETTLE_CYCLES = 3,
    parameter int CASCODE_CYCLES = 2,
    parameter int READY_CYCLES = 1,
    parameter int OFF_CYCLES = 15
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic start,
    output logic cascode,
    output logic clamp,
    output logic ready,
    output logic busy
);

    typedef enum logic [2:0] {
        OFF,
        SETTLE,
        CASCODE,
        RELEASE,
        ON,
        STOP
    } state_t;

    localparam int COUNT_BITS = 4;

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic en_meta, en_sync;

    // en synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // state and outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= OFF;
            count   <= '0;
            bias_en <= 1'b0;
            start   <= 1'b0;
            cascode <= 1'b0;
            clamp   <= 1'b1;
            ready   <= 1'b0;
        end else begin
            start <= 1'b0;

            // the cascode rail goes back to its hold a cycle after the clamp
            if (state == STOP) cascode <= 1'b0;

            if (!en_sync && (state == SETTLE || state == CASCODE || state == RELEASE || state == ON)) begin
                state <= STOP;
                count <= COUNT_BITS'(OFF_CYCLES - 1);
                clamp <= 1'b1;
                ready <= 1'b0;
            end else if (en_sync && state == STOP) begin
                state   <= CASCODE;
                count   <= COUNT_BITS'(CASCODE_CYCLES - 1);
                cascode <= 1'b1;
            end else if (count != 0) begin
                count <= count - 1'b1;
            end else begin
                case (state)
                    OFF: begin
                        if (en_sync) begin
                            state   <= SETTLE;
                            count   <= COUNT_BITS'(SETTLE_CYCLES - 1);
                            bias_en <= 1'b1;
                            start   <= 1'b1;
                        end
                    end

                    SETTLE: begin
                        state   <= CASCODE;
                        count   <= COUNT_BITS'(CASCODE_CYCLES - 1);
                        cascode <= 1'b1;
                    end

                    CASCODE: begin
                        state <= RELEASE;
                        count <= COUNT_BITS'(READY_CYCLES - 1);
                        clamp <= 1'b0;
                    end

                    RELEASE: begin
                        state <= ON;
                        ready <= 1'b1;
                    end

                    ON: ;

                    // An en already through the first synchroniser stage holds the bias
                    // on for one more cycle and takes the short path, so a re-enable in
                    // the count's last cycle never pulses bias_en off for a single cycle,
                    // which the level shifters follow only part-way. en_meta has the
                    // cycle less this gate's delay to settle before it is used.
                    STOP: begin
                        if (!en_meta) begin
                            state   <= OFF;
                            bias_en <= 1'b0;
                        end
                    end

                    default: begin
                        state   <= OFF;
                        bias_en <= 1'b0;
                        cascode <= 1'b0;
                        clamp   <= 1'b1;
                        ready   <= 1'b0;
                    end
                endcase
            end
        end
    end

    // keeps the clock gate open until the sequence is back in OFF
    assign busy = en_meta | en_sync | bias_en;

endmodule
