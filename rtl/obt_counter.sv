// Oscillation test counter for both test settings, judging the count and the count ratio.
`timescale 1ns / 1ps

module obt_counter #(
    parameter int HOLDOFF_CYCLES = 2500,  // OSC ignored after start, and after QT rises, while the oscillation settles
    parameter int TIMEOUT_CYCLES = 1000,  // longest wait for an OSC rising edge
    parameter int PERIODS = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osc,
    input  logic [15:0] count_lo,
    input  logic [15:0] count_hi,
    input  logic [15:0] ratio_lo,  // units of 2^-12
    input  logic [15:0] ratio_hi,
    output logic        qt,
    output logic        busy,
    output logic        done,
    output logic        pass,
    output logic        fail,
    output logic        count_pass,
    output logic        ratio_pass,
    output logic [15:0] count1,
    output logic [15:0] count2
);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] HOLD = 2'd1;
    localparam logic [1:0] ARM = 2'd2;
    localparam logic [1:0] COUNT = 2'd3;

    logic [1:0] state;
    logic [11:0] timer;  // holdoff, then cycles since the last OSC rising edge
    logic [5:0] periods;
    logic [2:0] osc_sync;
    logic [2:0] start_sync;
    logic osc_rise;
    logic start_rise;
    logic [15:0] count;
    logic [15:0] count_next;
    logic [31:0] bound_lo;  // count1 * ratio_lo, built up cycle by cycle in setting 1
    logic [31:0] bound_hi;
    logic [31:0] scaled_count2;
    logic count_inside;
    logic ratio_inside;
    logic last_period;
    logic timed_out;
    logic overflow;

    // SYNCHRONISERS
    // Both inputs come from outside the CLK domain: two flip-flops each, then a third for the edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_sync <= '0;
            start_sync <= '0;
        end else begin
            osc_sync <= {osc_sync[1:0], osc};
            start_sync <= {start_sync[1:0], start};
        end
    end

    assign osc_rise = osc_sync[1] & ~osc_sync[2];
    assign start_rise = start_sync[1] & ~start_sync[2];

    // JUDGEMENT
    // qt selects the setting being counted, so one incrementer serves both counts.
    assign count = qt ? count2 : count1;
    assign count_next = count + 16'd1;
    assign last_period = osc_rise && periods == 6'(PERIODS - 1);
    assign count_inside = count_next >= count_lo && count_next <= count_hi;
    assign scaled_count2 = {4'd0, count_next, 12'd0};
    assign ratio_inside = scaled_count2 >= bound_lo && scaled_count2 <= bound_hi;

    assign timed_out = timer == 12'(TIMEOUT_CYCLES - 1);

    // A count that would wrap ends the test like a missing edge.
    assign overflow = &count;

    // SEQUENCE
    // A rising edge of start begins a new test from any state, so a tester never waits on a hang.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            qt <= 1'b0;
            timer <= '0;
            periods <= '0;
            count1 <= '0;
            count2 <= '0;
            bound_lo <= '0;
            bound_hi <= '0;
            done <= 1'b0;
            pass <= 1'b0;
            fail <= 1'b0;
            count_pass <= 1'b0;
            ratio_pass <= 1'b0;
        end else if (start_rise) begin
            state <= HOLD;
            qt <= 1'b0;
            timer <= '0;
            periods <= '0;
            count1 <= '0;
            count2 <= '0;
            bound_lo <= '0;
            bound_hi <= '0;
            done <= 1'b0;
            pass <= 1'b0;
            fail <= 1'b0;
            count_pass <= 1'b0;
            ratio_pass <= 1'b0;
        end else begin
            case (state)
                HOLD: begin
                    if (timer == 12'(HOLDOFF_CYCLES - 1)) begin
                        state <= ARM;
                        timer <= '0;
                    end else begin
                        timer <= timer + 12'd1;
                    end
                end

                ARM: begin
                    if (osc_rise) begin
                        state <= COUNT;
                        timer <= '0;
                    end else if (timed_out) begin
                        state <= IDLE;
                        qt <= 1'b0;
                        done <= 1'b1;
                        fail <= 1'b1;
                    end else begin
                        timer <= timer + 12'd1;
                    end
                end

                COUNT: begin
                    if (overflow) begin
                        state <= IDLE;
                        qt <= 1'b0;
                        done <= 1'b1;
                        fail <= 1'b1;
                    end else begin
                        if (qt) begin
                            count2 <= count_next;
                        end else begin
                            count1 <= count_next;
                            bound_lo <= bound_lo + 32'(ratio_lo);
                            bound_hi <= bound_hi + 32'(ratio_hi);
                        end

                        if (osc_rise) begin
                            timer <= '0;
                            periods <= periods + 6'd1;
                        end else begin
                            timer <= timer + 12'd1;
                        end

                        // Setting 1 ends in setting 2's holdoff, and setting 2 in the verdict.
                        if (last_period && !qt) begin
                            state <= HOLD;
                            qt <= 1'b1;
                            periods <= '0;
                            count_pass <= count_inside;
                        end else if (last_period) begin
                            state <= IDLE;
                            qt <= 1'b0;
                            done <= 1'b1;
                            ratio_pass <= ratio_inside;
                            pass <= count_pass && ratio_inside;
                            fail <= !(count_pass && ratio_inside);
                        end else if (!osc_rise && timed_out) begin
                            state <= IDLE;
                            qt <= 1'b0;
                            done <= 1'b1;
                            fail <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    assign busy = state != IDLE;

endmodule
