// DTC code from residue

`timescale 1ns/1ps

module dtc_code #(
    parameter int RESIDUE_WIDTH  = 16,
    parameter int GAIN_WIDTH     = 18,
    parameter int GAIN_FRACTION  = 8,
    parameter int RESET_GAIN     = 0,
    parameter int RESET_RESIDUE  = 0,
    parameter int RESET_OFFSET   = 0
) (
    input  logic                           clk,
    input  logic                           rst_n,
    input  logic        [RESIDUE_WIDTH-1:0] residue_ahead,
    input  logic        [7:0]               offset,
    input  logic signed [GAIN_WIDTH-1:0]    gain,
    output logic        [7:0]               code
);

    localparam int SHIFT  = GAIN_FRACTION + RESIDUE_WIDTH;
    localparam int SUM    = GAIN_WIDTH + RESIDUE_WIDTH + 1;
    localparam int DIGIT  = 3;
    localparam int DIGITS = (RESIDUE_WIDTH + DIGIT - 1) / DIGIT;
    localparam int ROWS   = DIGITS + 1;
    localparam int MULTIPLE = GAIN_WIDTH + DIGIT;
    localparam int HALF     = MULTIPLE / 2;

    // Odd multiples of the reset gain and their two terms
    function automatic longint reset_first(input int index);
        return index == 3 ? 8 * longint'(RESET_GAIN) : longint'(RESET_GAIN);
    endfunction

    function automatic longint reset_second(input int index);
        return index == 3 ? -longint'(RESET_GAIN) : (2 * index) * longint'(RESET_GAIN);
    endfunction

    // Residues standing in reset: the one in use and the next
    localparam int RESIDUE_MODULUS = 1 << RESIDUE_WIDTH;
    localparam longint RESET_NOW  = RESET_RESIDUE % RESIDUE_MODULUS;
    localparam longint RESET_NEXT = (2 * RESET_RESIDUE) % RESIDUE_MODULUS;
    localparam longint ROUNDING   = longint'(1) << (SHIFT - 1);

    logic signed [MULTIPLE-1:0] odd_multiples [4];
    logic [HALF-1:0]          low_half [4];
    logic                     low_carry [4];
    logic [MULTIPLE-HALF-1:0] high_first [4];
    logic [MULTIPLE-HALF-1:0] high_second [4];
    logic [MULTIPLE-HALF-1:0] high_sum [4];
    logic [MULTIPLE-1:0]      first_term [4];
    logic [MULTIPLE-1:0]      second_term [4];
    logic [7:0][SUM-1:0]      multiples;
    logic [DIGITS*DIGIT-1:0]  digits;
    logic [ROWS-1:0][SUM-1:0] rows;
    logic [SUM-1:0]           row_sum;
    logic [SUM-1:0]           row_carry;
    logic [SUM-1:0]           held_sum;
    logic [SUM-1:0]           held_carry;
    logic signed [SUM-1:0]    scaled;
    logic signed [SUM-1:0]    correction;
    logic signed [SUM-1:0]    difference;

    // Hold the gain's odd multiples, so each octal digit of the residue picks
    // its row without an adder. Each multiple is added in two halves over two
    // cycles, so the rows use the gain of two cycles before.
    assign first_term[0]  = MULTIPLE'(gain);
    assign second_term[0] = '0;
    assign first_term[1]  = MULTIPLE'(gain);
    assign second_term[1] = MULTIPLE'(gain) << 1;
    assign first_term[2]  = MULTIPLE'(gain);
    assign second_term[2] = MULTIPLE'(gain) << 2;
    assign first_term[3]  = MULTIPLE'(gain) << 3;
    assign second_term[3] = -MULTIPLE'(gain);

    // Add the high halves with a carry select, since a ripple over them
    // misses the cycle at slow
    for (genvar index = 0; index < 4; index++) begin : high_adders
        carry_select_adder #(.WIDTH(MULTIPLE-HALF)) adder (
            .a        (high_first[index]),
            .b        (high_second[index]),
            .carry_in (low_carry[index]),
            .sum      (high_sum[index])
        );
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < 4; index++) begin
                {low_carry[index], low_half[index]} <= (HALF+1)'(reset_first(index) % (longint'(1) << HALF))
                                                       + (HALF+1)'(reset_second(index) & ((longint'(1) << HALF) - 1));
                high_first[index]  <= (MULTIPLE-HALF)'(reset_first(index) >>> HALF);
                high_second[index] <= (MULTIPLE-HALF)'(reset_second(index) >>> HALF);
                odd_multiples[index] <= MULTIPLE'(reset_first(index) + reset_second(index));
            end
        end else begin
            for (int index = 0; index < 4; index++) begin
                {low_carry[index], low_half[index]} <= {1'b0, first_term[index][HALF-1:0]}
                                                       + {1'b0, second_term[index][HALF-1:0]};
                high_first[index]  <= first_term[index][MULTIPLE-1:HALF];
                high_second[index] <= second_term[index][MULTIPLE-1:HALF];
                odd_multiples[index] <= {high_sum[index], low_half[index]};
            end
        end
    end

    assign multiples[0] = '0;
    assign multiples[1] = SUM'(odd_multiples[0]);
    assign multiples[2] = SUM'(odd_multiples[0]) << 1;
    assign multiples[3] = SUM'(odd_multiples[1]);
    assign multiples[4] = SUM'(odd_multiples[0]) << 2;
    assign multiples[5] = SUM'(odd_multiples[2]);
    assign multiples[6] = SUM'(odd_multiples[1]) << 1;
    assign multiples[7] = SUM'(odd_multiples[3]);

    // Form one row for each octal digit of the residue two steps ahead, plus
    // the rounding half step, and add them without carries. A plain
    // multiplier maps to a ripple array that misses slow by far.
    assign digits = (DIGITS*DIGIT)'(residue_ahead);

    always_comb begin
        for (int digit = 0; digit < DIGITS; digit++)
            rows[digit] = multiples[digits[digit * DIGIT +: DIGIT]] << (digit * DIGIT);
        rows[DIGITS] = SUM'(ROUNDING);
    end

    carry_save_tree #(.ROWS(ROWS), .WIDTH(SUM)) tree (
        .rows  (rows),
        .sum   (row_sum),
        .carry (row_carry)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held_sum   <= SUM'(longint'(RESET_GAIN) * RESET_NEXT + ROUNDING);
            held_carry <= '0;
        end else begin
            held_sum   <= row_sum;
            held_carry <= row_carry;
        end
    end

    // Resolve the carries
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            scaled <= SUM'(longint'(RESET_GAIN) * RESET_NOW + ROUNDING);
        else
            scaled <= held_sum + held_carry;
    end

    // Keep whole code steps, subtract from the offset and clamp
    assign correction = scaled >>> SHIFT;
    assign difference = $signed({{(SUM-8){1'b0}}, offset}) - correction;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 8'(RESET_OFFSET);
        else
            code <= difference < 0 ? 8'd0 : difference > 255 ? 8'd255 : difference[7:0];
    end

endmodule
