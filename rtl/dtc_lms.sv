// DTC code, gain LMS and offset loop

`timescale 1ns/1ps

module dtc_lms #(
    parameter int          GAIN_RESET   = 49648,
    parameter int unsigned BAL_RESET    = 8,
    parameter int          GAIN_STEP    = 64,
    parameter int          GAIN_MIN     = 8192,
    // 253 code steps at full residue, so offset 254 keeps the code at 1 or more
    parameter int          GAIN_MAX     = 64768,
    parameter int          WINDOW       = 4,
    parameter int          BAL_RUN      = 8
) (
    input  logic                clk_div,
    input  logic                rst_n,
    input  logic [15:0]         residue,
    input  logic                fraction_zero,
    input  logic [7:0]          offset,
    input  logic [16:0]         gain_preset,
    input  logic [3:0]          bal_preset,
    input  logic                lms_run,
    input  logic                offset_run,
    input  logic                late,
    output logic [7:0]          code_next,
    output logic signed [17:0]  gain,
    output logic                late_used,
    output logic                gain_up,
    output logic                gain_down,
    output logic                gain_limit,
    output logic                gain_converged,
    output logic [3:0]          bal
);

    localparam int BLOCK = 32;
    localparam int BLOCK_SPREAD = 8;
    localparam int SIGN_SPREAD = 32;

    logic [15:0]        residue_previous;
    logic               wrap;
    logic [2:0][1:0]    history;
    logic               paired_high;
    logic               paired_wrap;
    logic [2:0]         window_left;
    logic               window_open;
    logic               update;
    logic               lower;
    logic signed [18:0] gain_raised;
    logic signed [18:0] gain_lowered;
    logic signed [17:0] gain_bounded;
    logic [4:0]         block_updates;
    logic signed [6:0]  block_net;
    logic signed [6:0]  block_net_next;
    logic signed [6:0]  block_signs;
    logic signed [6:0]  block_signs_next;
    logic signed [6:0]  signs_back1;
    logic signed [6:0]  signs_back2;
    logic signed [6:0]  signs_back3;
    logic signed [8:0]  signs_window;
    logic [1:0]         blocks_seen;
    logic               sign_previous;
    logic [3:0]         sign_run;

    // Map the residue held before this edge to the next code
    dtc_code #(
        .RESIDUE_WIDTH (16),
        .GAIN_WIDTH    (18),
        .GAIN_FRACTION (8)
    ) mapper (
        .residue (residue),
        .offset  (offset),
        .gain    (gain),
        .code    (code_next)
    );

    // Flag a residue step of half a period or more
    assign wrap = (residue > residue_previous) ? (residue - residue_previous) >= 16'h8000
                                               : (residue_previous - residue) >= 16'h8000;

    // Delay the residue's half bit and wrap flag to the decision's latency.
    // The code mapped from a residue at edge k meets the detector at edge k + 1,
    // its decision is captured at edge k + 2 and used at edge k + 3.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            residue_previous <= '0;
            history          <= '0;
            late_used        <= 1'b0;
        end else begin
            residue_previous <= residue;
            history          <= {history[1:0], {residue[15], wrap}};
            late_used        <= late;
        end
    end

    assign paired_high = history[2][1];
    assign paired_wrap = history[2][0];

    // Keep the update window open for a few cycles after each wrap, because
    // near an integer ratio the loop tracks the ramp between wraps and the
    // decision carries the gain error only just after one.
    assign window_open = paired_wrap || window_left != 0;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            window_left <= '0;
        else if (paired_wrap)
            window_left <= 3'(WINDOW - 1);
        else if (window_left != 0)
            window_left <= window_left - 1'b1;
    end

    // Correlate the decision with the sign of (residue - 1/2)
    assign update       = lms_run && !fraction_zero && window_open;
    assign lower        = late_used == paired_high;
    assign gain_raised  = 19'(gain) + 19'(GAIN_STEP);
    assign gain_lowered = 19'(gain) - 19'(GAIN_STEP);

    // Hold the preset inside the LMS limits. A preset beyond them asks for
    // more than the DTC's 255 steps and parks the code at 0 for high residues.
    assign gain_bounded = gain_preset > 17'(GAIN_MAX) ? 18'(GAIN_MAX)
                        : gain_preset < 17'(GAIN_MIN) ? 18'(GAIN_MIN)
                        : $signed({1'b0, gain_preset});

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            gain       <= 18'(GAIN_RESET);
            gain_up    <= 1'b0;
            gain_down  <= 1'b0;
            gain_limit <= 1'b0;
        end else begin
            gain_up   <= 1'b0;
            gain_down <= 1'b0;
            if (!lms_run) begin
                gain       <= gain_bounded;
                gain_limit <= 1'b0;
            end else if (update && lower) begin
                if (gain_lowered < GAIN_MIN) begin
                    gain       <= 18'(GAIN_MIN);
                    gain_limit <= 1'b1;
                end else begin
                    gain      <= gain_lowered[17:0];
                    gain_down <= 1'b1;
                end
            end else if (update) begin
                if (gain_raised > GAIN_MAX) begin
                    gain       <= 18'(GAIN_MAX);
                    gain_limit <= 1'b1;
                end else begin
                    gain    <= gain_raised[17:0];
                    gain_up <= 1'b1;
                end
            end
        end
    end

    // Call the gain converged once a block of updates nets out small while
    // the decisions themselves are balanced. A detector stuck on one side
    // during a slew also nets out at fraction 1/2, so both are needed. The
    // decisions may also balance over the last four blocks instead, because
    // the offset loop's dither has runs of 30 to 50 cycles and can lock in
    // phase with single blocks.
    assign block_net_next   = block_net + (lower ? -7'sd1 : 7'sd1);
    assign block_signs_next = block_signs + (late_used ? 7'sd1 : -7'sd1);
    assign signs_window     = 9'(block_signs_next) + 9'(signs_back1) + 9'(signs_back2) + 9'(signs_back3);

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            block_updates  <= '0;
            block_net      <= '0;
            block_signs    <= '0;
            signs_back1    <= '0;
            signs_back2    <= '0;
            signs_back3    <= '0;
            blocks_seen    <= '0;
            gain_converged <= 1'b0;
        end else if (!lms_run) begin
            block_updates  <= '0;
            block_net      <= '0;
            block_signs    <= '0;
            signs_back1    <= '0;
            signs_back2    <= '0;
            signs_back3    <= '0;
            blocks_seen    <= '0;
            gain_converged <= 1'b0;
        end else if (fraction_zero) begin
            gain_converged <= 1'b1;
        end else if (update) begin
            block_updates <= block_updates + 1'b1;
            block_net     <= block_net_next;
            block_signs   <= block_signs_next;
            if (block_updates == 5'(BLOCK - 1)) begin
                block_updates <= '0;
                block_net     <= '0;
                block_signs   <= '0;
                signs_back1   <= block_signs_next;
                signs_back2   <= signs_back1;
                signs_back3   <= signs_back2;
                if (blocks_seen != 2'd3)
                    blocks_seen <= blocks_seen + 1'b1;
                if (block_net_next <= BLOCK_SPREAD && block_net_next >= -BLOCK_SPREAD
                    && (block_signs_next <= BLOCK_SPREAD && block_signs_next >= -BLOCK_SPREAD
                        || blocks_seen == 2'd3 && signs_window <= SIGN_SPREAD && signs_window >= -SIGN_SPREAD))
                    gain_converged <= 1'b1;
            end
        end
    end

    // Trim the pump balance a step after each run of one decision, so the
    // balance dithers on short runs and the run criterion stays quiet in lock
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            bal           <= 4'(BAL_RESET);
            sign_previous <= 1'b0;
            sign_run      <= '0;
        end else if (!offset_run) begin
            bal           <= bal_preset;
            sign_previous <= late_used;
            sign_run      <= '0;
        end else begin
            sign_previous <= late_used;
            if (late_used != sign_previous) begin
                sign_run <= 4'd1;
            end else if (sign_run == 4'(BAL_RUN - 1)) begin
                sign_run <= '0;
                if (late_used && bal != 4'd15)
                    bal <= bal + 1'b1;
                else if (!late_used && bal != 4'd0)
                    bal <= bal - 1'b1;
            end else begin
                sign_run <= sign_run + 1'b1;
            end
        end
    end

endmodule
