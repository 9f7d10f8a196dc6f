// Counter bench that drives OSC in both settings with periods of whole CLK cycles adding up to exact counts.
`timescale 1ns / 1ps

module exact_count_bench;

    localparam int HOLDOFF_CYCLES = 2500;
    localparam int PERIODS = 64;
    localparam int QT_WAIT_CYCLES = 100;  // longest wait for qt after setting 1's last edge
    localparam real EDGE_DELAY = 7.0;     // OSC edges after the CLK rising edge, clear of sampling

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic osc = 1'b0;
    logic [15:0] count_lo;
    logic [15:0] count_hi;
    logic [15:0] ratio_lo;
    logic [15:0] ratio_hi;
    logic qt;
    logic busy;
    logic done;
    logic pass;
    logic fail;
    logic count_pass;
    logic ratio_pass;
    logic [15:0] count1;
    logic [15:0] count2;

    int target1;
    int target2;
    int low;
    int high;
    int ratio_low;
    int ratio_high;
    int unknowns = 0;
    int done_rises = 0;
    int qt_rises = 0;
    realtime done_time = 0;
    realtime qt_time = 0;
    realtime counted_edge_time = 0;  // the 64th rising edge after the arming edge, in each setting
    realtime qt_delay = 0;

    obt_counter dut (.*);

    always #10 clk = ~clk;

    // OUTPUT CHECKS
    // Icarus 13 can answer 1 to $isunknown of a concatenation of known bits once $value$plusargs
    // has run, so an unknown bit is found by the reduction instead.
    always @(negedge clk) begin
        if (rst_n && ^{qt, busy, done, pass, fail, count_pass, ratio_pass, count1, count2} === 1'bx)
            unknowns++;
    end

    always @(posedge done) begin
        done_rises++;
        done_time = $realtime;
    end

    always @(posedge qt) begin
        qt_rises++;
        qt_time = $realtime;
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

    // ARMING EDGE AND 64 COUNTED PERIODS
    // Periods of base and base + 1 cycles are spread evenly and add up to the target.
    task automatic counted_periods(input int target);
        for (int k = 0; k < PERIODS; k++)
            period(target / PERIODS + (k + 1) * (target % PERIODS) / PERIODS - k * (target % PERIODS) / PERIODS);
        counted_edge_time = $realtime;
    endtask

    initial begin
        if (!$value$plusargs("count_lo=%d", low) || !$value$plusargs("count_hi=%d", high)
                || !$value$plusargs("ratio_lo=%d", ratio_low) || !$value$plusargs("ratio_hi=%d", ratio_high)
                || !$value$plusargs("count1=%d", target1) || !$value$plusargs("count2=%d", target2))
            $fatal(1, "count_lo, count_hi, ratio_lo, ratio_hi, count1 and count2 are needed as plusargs");
        if (low < 0 || high > 65535 || ratio_low < 0 || ratio_high > 65535)
            $fatal(1, "limits %0d, %0d, %0d and %0d out of range", low, high, ratio_low, ratio_high);
        if (target1 < 4 * PERIODS || target1 > 65535 || target2 < 4 * PERIODS || target2 > 65535)
            $fatal(1, "counts %0d and %0d out of range", target1, target2);
        count_lo = 16'(low);
        count_hi = 16'(high);
        ratio_lo = 16'(ratio_low);
        ratio_hi = 16'(ratio_high);

        // RESET AND START
        repeat (5) @(posedge clk);
        #(EDGE_DELAY) rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #(EDGE_DELAY) start = 1'b1;
        repeat (3) @(posedge clk);
        #(EDGE_DELAY) start = 1'b0;

        // SETTING 1 AFTER ITS HOLDOFF WITH OSC LOW
        repeat (HOLDOFF_CYCLES + 20) @(posedge clk);
        #(EDGE_DELAY);
        counted_periods(target1);
        period(target1 / PERIODS);

        // SETTING 2 ONCE QT HAS RISEN
        repeat (QT_WAIT_CYCLES) @(posedge clk);
        if (qt) begin
            qt_delay = qt_time - counted_edge_time;
            repeat (HOLDOFF_CYCLES + 20 - QT_WAIT_CYCLES) @(posedge clk);
            #(EDGE_DELAY);
            counted_periods(target2);
            for (int k = 0; k < 4; k++)
                period(target2 / PERIODS);
        end
        repeat (20) @(posedge clk);

        // RESULTS
        $display("count1 = %0d", count1);
        $display("count2 = %0d", count2);
        $display("done = %0d", done);
        $display("busy = %0d", busy);
        $display("qt = %0d", qt);
        $display("pass = %0d", pass);
        $display("fail = %0d", fail);
        $display("count_pass = %0d", count_pass);
        $display("ratio_pass = %0d", ratio_pass);
        $display("done_rises = %0d", done_rises);
        $display("qt_rises = %0d", qt_rises);
        $display("unknowns = %0d", unknowns);
        $display("qt_delay_cycles = %0d", $rtoi(qt_delay / 20.0));
        $display("done_delay_cycles = %0d", $rtoi((done_time - counted_edge_time) / 20.0));
        $finish;
    end

endmodule
