// Reset test: every input unknown while rst_n is low, then a full test after release.
`timescale 1ns / 1ps

module reset_bench;

    logic clk;
    logic rst_n;
    logic start;
    logic osc;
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

    int unknowns = 0;
    int checks = 0;

    obt_counter dut (.*);

    // Icarus 13 can answer 1 to $isunknown of a wide concatenation of known bits, so an unknown bit
    // is found by the reduction instead.
    task automatic check(input string phase);
        checks++;
        if (^{qt, busy, done, pass, fail, count_pass, ratio_pass, count1, count2} === 1'bx) begin
            unknowns++;
            $display("unknown output in %s at %0t ns: qt=%b busy=%b done=%b pass=%b fail=%b screens=%b%b counts=%h %h",
                     phase, $time, qt, busy, done, pass, fail, count_pass, ratio_pass, count1, count2);
        end
    endtask

    task automatic cycles(input int number, input string phase);
        repeat (number) begin
            clk = 1'b0;
            #10;
            clk = 1'b1;
            #1;
            check(phase);
            #9;
        end
    endtask

    // OSC AT 1 MHZ ONCE ENABLED
    logic osc_enable = 1'b0;
    always begin
        #500;
        if (osc_enable) osc = ~osc;
    end

    initial begin
        // RESET WITH EVERY INPUT UNKNOWN
        rst_n = 1'b0;
        clk = 1'bx;
        start = 1'bx;
        osc = 1'bx;
        count_lo = 'x;
        count_hi = 'x;
        ratio_lo = 'x;
        ratio_hi = 'x;
        #1;
        check("reset, clock unknown");

        cycles(20, "reset, clock running");

        // RELEASE MID-CYCLE WITH KNOWN INPUTS
        start = 1'b0;
        osc = 1'b0;
        count_lo = 16'd3000;
        count_hi = 16'd3400;
        ratio_lo = 16'd5816;
        ratio_hi = 16'd6062;
        clk = 1'b0;
        #5;
        rst_n = 1'b1;
        #5;
        check("release");
        cycles(50, "idle");

        // ONE WHOLE TEST
        osc_enable = 1'b1;
        start = 1'b1;
        cycles(2, "start");
        start = 1'b0;
        cycles(2 * (2500 + 80 * 50), "test");
        if (!done)
            $fatal(1, "test after reset did not finish");

        // RESET IN SETTING 2
        start = 1'b1;
        cycles(2500 + 80 * 50 + 1000, "second test");
        if (!qt)
            $fatal(1, "second test not in setting 2 when reset");
        rst_n = 1'b0;
        #3;
        check("reset in a test");
        if ({qt, busy, done, pass, fail, count_pass, ratio_pass} != 0 || count1 != 0 || count2 != 0)
            $fatal(1, "reset in a test left qt=%b busy=%b done=%b pass=%b fail=%b screens=%b%b counts=%0d %0d",
                   qt, busy, done, pass, fail, count_pass, ratio_pass, count1, count2);

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
