// Counter bench that drives OSC with periods of whole CLK cycles adding up to an exact count.
`timescale 1ns / 1ps

module exact_count_bench;

    localparam int HOLDOFF_CYCLES = 2500;
    localparam int PERIODS = 64;
    localparam real EDGE_DELAY = 7.0;  // OSC edges after the CLK rising edge, clear of sampling

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic osc = 1'b0;
    logic [15:0] count_lo;
    logic [15:0] count_hi;
    logic busy;
    logic done;
    logic pass;
    logic fail;
    logic [15:0] count;

    int target;
    int low;
    int high;
    int unknowns = 0;
    int done_rises = 0;
    realtime done_time = 0;
    realtime counted_edge_time = 0;  // the 64th rising edge after the arming edge

    obt_counter dut (.*);

    always #10 clk = ~clk;

    // OUTPUT CHECKS
    // Icarus 13 can answer 1 to $isunknown of a concatenation of known bits once $value$plusargs
    // has run, so an unknown bit is found by the reduction instead.
    always @(negedge clk) begin
        if (rst_n && ^{busy, done, pass, fail, count} === 1'bx)
            unknowns++;
    end

    always @(posedge done) begin
        done_rises++;
        done_time = $realtime;
    end

    // ONE OSC PERIOD
    // The rising edge comes first, so consecutive rising edges lie exactly length cycles apart.
    task automatic period(input int length);
        osc = 1'b1;
        repeat (length / 2) @(posedge clk);
        #(EDGE_DELAY) osc = 1'b0;
        repeat (length - length / 2) @(posedge clk);
        #(EDGE_DELAY);
    endtask

    initial begin
        if (!$value$plusargs("count_lo=%d", low) || !$value$plusargs("count_hi=%d", high)
                || !$value$plusargs("count=%d", target))
            $fatal(1, "count_lo, count_hi and count are needed as plusargs");
        if (target < 4 * PERIODS || target > 65535 || low < 0 || high > 65535)
            $fatal(1, "count %0d or limits %0d and %0d out of range", target, low, high);
        count_lo = 16'(low);
        count_hi = 16'(high);

        // RESET AND START
        repeat (5) @(posedge clk);
        #(EDGE_DELAY) rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #(EDGE_DELAY) start = 1'b1;
        repeat (3) @(posedge clk);
        #(EDGE_DELAY) start = 1'b0;

        // HOLDOFF WITH OSC LOW
        repeat (HOLDOFF_CYCLES + 20) @(posedge clk);
        #(EDGE_DELAY);

        // ARMING EDGE AND 64 COUNTED PERIODS
        // Periods of base and base + 1 cycles are spread evenly and add up to the target.
        for (int k = 0; k < PERIODS; k++)
            period(target / PERIODS + (k + 1) * (target % PERIODS) / PERIODS - k * (target % PERIODS) / PERIODS);
        counted_edge_time = $realtime;
        for (int k = 0; k < 4; k++)
            period(target / PERIODS);
        repeat (20) @(posedge clk);

        // RESULTS
        $display("count = %0d", count);
        $display("done = %0d", done);
        $display("busy = %0d", busy);
        $display("pass = %0d", pass);
        $display("fail = %0d", fail);
        $display("done_rises = %0d", done_rises);
        $display("unknowns = %0d", unknowns);
        $display("done_delay_cycles = %0d", $rtoi((done_time - counted_edge_time) / 20.0));
        $finish;
    end

endmodule
