// First-order fraction accumulator

`timescale 1ns/1ps

module mash1 #(
    parameter int          WIDTH          = 16,
    parameter int unsigned RESET_FRACTION = 0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] frac,
    output logic             carry,
    output logic [WIDTH-1:0] residue
);

    logic [WIDTH:0] sum;

    assign sum = {1'b0, residue} + {1'b0, frac};

    // Reset to the fraction rather than zero, because that agrees with the
    // modulus 15 and the offset code that stand at reset, and the first divider
    // edge is then corrected. The reset value is the fraction register's own
    // reset value, so the reset stays a constant.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            carry   <= 1'b0;
            residue <= WIDTH'(RESET_FRACTION);
        end else begin
            {carry, residue} <= sum;
        end
    end

endmodule
