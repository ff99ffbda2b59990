// Carry-select adder

`timescale 1ns/1ps

module carry_select_adder #(
    parameter int WIDTH = 14
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    input  logic             carry_in,
    output logic [WIDTH-1:0] sum
);

    localparam int LOW  = WIDTH / 2;
    localparam int HIGH = WIDTH - LOW;

    logic [LOW:0]    low_sum;
    logic [HIGH-1:0] high_plain;
    logic [HIGH-1:0] high_carried;
    logic [HIGH-1:0] high_pick;

    // Add both halves side by side, the high half with and without a carry.
    // The second high sum is written as a - ~b (a + b + 1) and the pick in
    // gates, because yosys folds a mux of two sums that share an operand into
    // one ripple. Later mapping can still chain part of the high half.
    assign low_sum      = {1'b0, a[LOW-1:0]} + {1'b0, b[LOW-1:0]} + (LOW+1)'(carry_in);
    assign high_plain   = a[WIDTH-1:LOW] + b[WIDTH-1:LOW];
    assign high_carried = a[WIDTH-1:LOW] - ~b[WIDTH-1:LOW];

    // Pick the high half on the low carry
    assign high_pick = {HIGH{low_sum[LOW]}};
    assign sum = {high_plain & ~high_pick | high_carried & high_pick, low_sum[LOW-1:0]};

endmodule
