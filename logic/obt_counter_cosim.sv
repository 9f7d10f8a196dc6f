// Counter for ngspice's d_cosim, with its one-bit ports gathered into vectors.
`timescale 1ns / 1ps

module obt_counter_cosim (
    input  logic [3:0]  control,  // clk, rst_n, start, osc
    input  logic [15:0] count_lo,
    input  logic [15:0] count_hi,
    input  logic [15:0] ratio_lo,
    input  logic [15:0] ratio_hi,
    output logic [6:0]  status,   // qt, busy, done, pass, fail, count_pass, ratio_pass
    output logic [15:0] count1,
    output logic [15:0] count2
);

    // The Icarus interface passes at most 32 bits a port, so the limits and counts keep their own ports.
    obt_counter counter (
        .clk(control[3]),
        .rst_n(control[2]),
        .start(control[1]),
        .osc(control[0]),
        .count_lo,
        .count_hi,
        .ratio_lo,
        .ratio_hi,
        .qt(status[6]),
        .busy(status[5]),
        .done(status[4]),
        .pass(status[3]),
        .fail(status[2]),
        .count_pass(status[1]),
        .ratio_pass(status[0]),
        .count1,
        .count2
    );

endmodule
