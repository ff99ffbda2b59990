// First-order fraction accumulator

`timescale 1ns/1ps

module mash1 #(
    parameter int          WIDTH          = 16,
    parameter int unsigned RESET_FRACTION = 0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] frac,
    input  logic             code_run,
    output logic             carry_next,
    output logic [WIDTH-1:0] residue,
    output logic [WIDTH-1:0] residue_ahead,
    output logic [WIDTH-1:0] residue_code
);

    localparam int LOW  = WIDTH / 2;
    localparam int HIGH = WIDTH - LOW;

    // Residues from reset on, the reset one being the fraction itself
    localparam longint MODULUS = longint'(1) << WIDTH;
    localparam longint RESIDUE_1 = (2 * longint'(RESET_FRACTION)) % MODULUS;
    localparam longint RESIDUE_2 = (3 * longint'(RESET_FRACTION)) % MODULUS;
    localparam longint RESIDUE_3 = (4 * longint'(RESET_FRACTION)) % MODULUS;
    localparam bit     CARRY_1   = 2 * longint'(RESET_FRACTION) >= MODULUS;
    localparam bit     CARRY_2   = RESIDUE_1 + RESET_FRACTION >= MODULUS;
    localparam bit     CARRY_LOW_3 = RESIDUE_2 % (1 << LOW) + RESET_FRACTION % (1 << LOW) >= (1 << LOW);

    logic [LOW:0]     low_sum;
    logic [HIGH:0]    high_sum;
    logic [LOW-1:0]   low_ahead;
    logic             low_carry;
    logic [LOW-1:0]   low_held;
    logic [HIGH-1:0]  high_ahead;
    logic             carry_ahead;
    logic [WIDTH-1:0] residue_next;
    logic [LOW-1:0]   low_code;
    logic [HIGH-1:0]  high_code;

    // Run the accumulator ahead of the residue in use, so the DTC code can be
    // computed over the cycles before its residue stands. The low half runs
    // a step before the high half, which takes its carry from a flop.
    assign low_sum  = {1'b0, low_ahead} + {1'b0, frac[LOW-1:0]};
    assign high_sum = {1'b0, high_ahead} + {1'b0, frac[WIDTH-1:LOW]} + (HIGH+1)'(low_carry);
    assign residue_ahead = {high_ahead, low_held};
    assign residue_code  = {high_code, low_code};

    // Keep a copy for the DTC product that stands still while the code is
    // not in use, which saves its toggling
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low_code  <= LOW'(RESIDUE_2);
            high_code <= HIGH'(RESIDUE_2 >> LOW);
        end else if (code_run) begin
            low_code  <= low_ahead;
            high_code <= high_sum[HIGH-1:0];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low_ahead    <= LOW'(RESIDUE_3);
            low_carry    <= CARRY_LOW_3;
            low_held     <= LOW'(RESIDUE_2);
            high_ahead   <= HIGH'(RESIDUE_2 >> LOW);
            carry_ahead  <= CARRY_2;
            carry_next   <= CARRY_1;
            residue_next <= WIDTH'(RESIDUE_1);
            residue      <= WIDTH'(RESET_FRACTION);
        end else begin
            {low_carry, low_ahead}    <= low_sum;
            low_held                  <= low_ahead;
            {carry_ahead, high_ahead} <= high_sum;
            carry_next                <= carry_ahead;
            residue_next              <= residue_ahead;
            residue                   <= residue_next;
        end
    end

endmodule
