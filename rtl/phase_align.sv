// Divider phase alignment before release

`timescale 1ns/1ps

module phase_align #(
    parameter int STEP_CYCLES = 3
) (
    input  logic              clk_div,
    input  logic              rst_n,
    input  logic              run,
    input  logic              late,
    output logic signed [1:0] slip,
    output logic              aligned
);

    logic [1:0] wait_left;
    logic       sign_stepped;
    logic       stepped;

    // Walk the divider edge one MMD input period at a time against the
    // sampler's decision, and stop at the first decision of the other sign.
    // A slip taken at edge k moves edge k + 2, whose decision is read at
    // edge k + 3.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            wait_left    <= '0;
            sign_stepped <= 1'b0;
            stepped      <= 1'b0;
            slip         <= '0;
            aligned      <= 1'b0;
        end else begin
            slip <= '0;
            if (!run) begin
                wait_left <= '0;
                stepped   <= 1'b0;
                aligned   <= 1'b0;
            end else if (!aligned) begin
                if (wait_left != 0) begin
                    wait_left <= wait_left - 1'b1;
                end else if (stepped && late != sign_stepped) begin
                    aligned <= 1'b1;
                end else begin
                    slip         <= late ? -2'sd1 : 2'sd1;
                    sign_stepped <= late;
                    stepped      <= 1'b1;
                    wait_left    <= 2'(STEP_CYCLES - 1);
                end
            end
        end
    end

endmodule
