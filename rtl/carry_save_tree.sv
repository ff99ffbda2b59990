// Carry-save adder tree

`timescale 1ns/1ps

module carry_save_tree #(
    parameter int ROWS  = 3,
    parameter int WIDTH = 8
) (
    input  logic [ROWS-1:0][WIDTH-1:0] rows,
    output logic [WIDTH-1:0]           sum,
    output logic [WIDTH-1:0]           carry
);

    localparam int GROUPS = ROWS / 3;
    localparam int LEFT   = ROWS - 3 * GROUPS;
    localparam int NEXT   = 2 * GROUPS + LEFT;

    if (ROWS <= 2) begin : last
        assign sum   = rows[0];
        assign carry = ROWS == 2 ? rows[ROWS-1] : '0;
    end else begin : level
        logic [NEXT-1:0][WIDTH-1:0] reduced;

        // Compress each group of three rows into a sum and a shifted carry
        for (genvar group = 0; group < GROUPS; group++) begin : compress
            logic [WIDTH-1:0] a, b, c;
            assign a = rows[3 * group];
            assign b = rows[3 * group + 1];
            assign c = rows[3 * group + 2];
            assign reduced[2 * group]     = a ^ b ^ c;
            assign reduced[2 * group + 1] = ((a & b) | (a & c) | (b & c)) << 1;
        end

        // Pass the rows left over to the next level
        for (genvar index = 0; index < LEFT; index++) begin : pass
            assign reduced[2 * GROUPS + index] = rows[3 * GROUPS + index];
        end

        carry_save_tree #(.ROWS(NEXT), .WIDTH(WIDTH)) next (
            .rows  (reduced),
            .sum   (sum),
            .carry (carry)
        );
    end

endmodule
