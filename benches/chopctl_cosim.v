`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, most significant bit first, so the
// order of the flow's ports does not matter
module chopctl_cosim (
    input  wire [2:0] controls,
    output wire [5:0] strobes
);

    wire clk_gated;
    wire settle;

    chopctl chopctl (
        .clk(controls[2]),
        .rst_n(controls[1]),
        .en(controls[0]),
        .clk_gated(clk_gated),
        .settle(settle),
        .release_on(strobes[3]),
        .acquire(strobes[2]),
        .transfer(strobes[1]),
        .record(strobes[0]),
        .record_transfer()
    );

    // d_cosim holds its outputs low until Icarus first runs, so the two that reset holds
    // high leave inverted, and the deck's bridge inverts them back
    assign strobes[5] = !clk_gated;
    assign strobes[4] = !settle;

endmodule
