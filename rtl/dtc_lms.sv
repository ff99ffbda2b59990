// DTC code, gain LMS and offset loop

`timescale 1ns/1ps

module dtc_lms #(
    parameter int          GAIN_RESET   = 49648,
    parameter int unsigned BAL_RESET    = 32,
    parameter int unsigned RESIDUE_RESET = 0,
    parameter int unsigned OFFSET_RESET = 254,
    parameter int          GAIN_STEP    = 64,
    parameter int          GAIN_MIN     = 8192,
    // 253 code steps at full residue, so offset 254 keeps the code at 1 or more
    parameter int          GAIN_MAX     = 64768,
    parameter int          WINDOW       = 4,
    parameter int          BAL_RUN      = 8,
    parameter int          BAL_TURN     = 2,
    parameter int          WRAP_BLANK   = 128
) (
    input  logic                clk_div,
    input  logic                rst_n,
    input  logic [15:0]         residue,
    input  logic [15:0]         residue_ahead,
    input  logic                fraction_zero,
    input  logic [7:0]          offset,
    input  logic [16:0]         gain_preset,
    input  logic [5:0]          bal_preset,
    input  logic                lms_run,
    input  logic                offset_run,
    input  logic                hold,
    input  logic                late,
    output logic [7:0]          code,
    output logic signed [17:0]  gain,
    output logic                late_used,
    output logic                gain_up,
    output logic                gain_down,
    output logic                gain_limit,
    output logic                gain_converged,
    output logic                run_hold,
    output logic [5:0]          bal
);

    localparam int BLOCK = 32;
    localparam int BLOCK_SPREAD = 8;
    localparam int SIGN_SPREAD = 32;
    localparam int STEP_BITS = $clog2(GAIN_STEP);

    logic [15:0]        residue_previous;
    logic               wrap;
    logic [2:0][1:0]    history;
    logic               paired_high;
    logic               paired_wrap;
    logic [2:0]         window_left;
    logic               window_open;
    logic               update;
    logic               lower;
    logic [17-STEP_BITS:0] gain_steps;
    logic               room_up;
    logic               room_down;
    logic signed [17:0] gain_bounded;
    logic [4:0]         block_updates;
    logic signed [6:0]  block_net;
    logic signed [6:0]  block_net_next;
    logic signed [6:0]  block_signs;
    logic signed [6:0]  block_signs_next;
    logic               block_ended;
    logic signed [6:0]  last_net;
    logic signed [6:0]  last_signs;
    logic signed [6:0]  signs_back;
    logic signed [7:0]  signs_pair;
    logic signed [8:0]  signs_older;
    logic signed [8:0]  signs_window;
    logic [1:0]         blocks_seen;
    logic               sign_previous;
    logic [3:0]         sign_run;
    logic               run_stepped;
    logic               turn_due;
    logic               bal_step;
    logic [7:0]         blank_left;

    // Map each residue to its code over the three cycles after it is known
    dtc_code #(
        .RESIDUE_WIDTH (16),
        .GAIN_WIDTH    (18),
        .GAIN_FRACTION (8),
        .RESET_GAIN    (GAIN_RESET),
        .RESET_RESIDUE (RESIDUE_RESET),
        .RESET_OFFSET  (OFFSET_RESET)
    ) mapper (
        .clk           (clk_div),
        .rst_n         (rst_n),
        .residue_ahead (residue_ahead),
        .offset        (offset),
        .gain          (gain),
        .code          (code)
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

    // Keep the update window open for a few cycles after each wrap. Near an
    // integer ratio the loop tracks the ramp between wraps, so only the
    // decisions just after a wrap carry the gain error.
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
    assign update       = lms_run && !hold && !fraction_zero && window_open;
    assign lower        = late_used == paired_high;

    // Step the gain on its upper bits alone, which keeps the carry chain
    // short. The step must be a power of two.
    assign gain_steps = gain[17:STEP_BITS];
    assign room_up    = 18'(gain) <= 18'(GAIN_MAX - GAIN_STEP);
    assign room_down  = 18'(gain) >= 18'(GAIN_MIN + GAIN_STEP);

    // Clamp the preset to the LMS limits, or the code parks at 0 for high residues
    assign gain_bounded = gain_preset > 17'(GAIN_MAX) ? 18'(GAIN_MAX)
                        : gain_preset < 17'(GAIN_MIN) ? 18'(GAIN_MIN)
                        : $signed({1'b0, gain_preset});

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            gain       <= 18'(GAIN_RESET);
            gain_up    <= 1'b0;
            gain_down  <= 1'b0;
        end else begin
            gain_up   <= 1'b0;
            gain_down <= 1'b0;
            if (!lms_run) begin
                gain <= gain_bounded;
            end else if (update && lower) begin
                if (!room_down) begin
                    gain <= 18'(GAIN_MIN);
                end else begin
                    gain      <= {gain_steps - 1'b1, gain[STEP_BITS-1:0]};
                    gain_down <= 1'b1;
                end
            end else if (update) begin
                if (!room_up) begin
                    gain <= 18'(GAIN_MAX);
                end else begin
                    gain    <= {gain_steps + 1'b1, gain[STEP_BITS-1:0]};
                    gain_up <= 1'b1;
                end
            end
        end
    end

    // Call the gain converged once a block of updates nets out small and the
    // decisions balance, in that block or over the last four. A net of zero
    // alone is not enough, since a detector stuck on one side during a slew
    // also nets out at fraction 1/2.
    assign block_net_next   = block_net + (lower ? -7'sd1 : 7'sd1);
    assign block_signs_next = block_signs + (late_used ? 7'sd1 : -7'sd1);
    assign signs_window     = 9'(last_signs) + signs_older;

    // Judge each finished block in the cycle after it ends, which keeps the
    // decision's path to the flag short. The gain is at a limit once a whole
    // block pushes it there, so a preset clamped to a limit is no failure
    // while the gain can still leave it.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            block_updates  <= '0;
            block_net      <= '0;
            block_signs    <= '0;
            block_ended    <= 1'b0;
            last_net       <= '0;
            last_signs     <= '0;
            signs_back     <= '0;
            signs_pair     <= '0;
            signs_older    <= '0;
            blocks_seen    <= '0;
            gain_converged <= 1'b0;
            gain_limit     <= 1'b0;
        end else if (!lms_run) begin
            block_updates  <= '0;
            block_net      <= '0;
            block_signs    <= '0;
            block_ended    <= 1'b0;
            signs_back     <= '0;
            signs_pair     <= '0;
            signs_older    <= '0;
            blocks_seen    <= '0;
            gain_converged <= 1'b0;
            gain_limit     <= 1'b0;
        end else if (fraction_zero) begin
            gain_converged <= 1'b1;
        end else begin
            block_ended <= 1'b0;
            if (update) begin
                block_updates <= block_updates + 1'b1;
                block_net     <= block_net_next;
                block_signs   <= block_signs_next;
                if (block_updates == 5'(BLOCK - 1)) begin
                    block_updates <= '0;
                    block_net     <= '0;
                    block_signs   <= '0;
                    block_ended   <= 1'b1;
                    last_net      <= block_net_next;
                    last_signs    <= block_signs_next;
                end
            end
            if (block_ended) begin
                if (last_net > 0 && gain == 18'(GAIN_MAX) || last_net < 0 && gain == 18'(GAIN_MIN))
                    gain_limit <= 1'b1;
                signs_back  <= last_signs;
                signs_pair  <= 8'(last_signs) + 8'(signs_back);
                signs_older <= 9'(last_signs) + 9'(signs_pair);
                if (blocks_seen != 2'd3)
                    blocks_seen <= blocks_seen + 1'b1;
                if (last_net <= BLOCK_SPREAD && last_net >= -BLOCK_SPREAD
                    && (last_signs <= BLOCK_SPREAD && last_signs >= -BLOCK_SPREAD
                        || blocks_seen == 2'd3 && signs_window <= SIGN_SPREAD && signs_window >= -SIGN_SPREAD))
                    gain_converged <= 1'b1;
            end
        end
    end

    // Hold the run criterion off after each wrap until the gain converges,
    // because a wrap with the gain off kicks the loop into a long one-sign
    // run where wraps are too rare for the gain to converge first
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            blank_left <= '0;
        else if (paired_wrap)
            blank_left <= 8'(WRAP_BLANK);
        else if (blank_left != 0)
            blank_left <= blank_left - 1'b1;
    end

    assign run_hold = blank_left != 0 && !gain_converged && !fraction_zero;

    // Trim the pump balance a step after each run of BAL_RUN equal decisions.
    // The phase answers a step only over the loop's settling time, so a long
    // run overshoots the balance point. Step back once after BAL_TURN decisions
    // of the other sign to cut the overshoot (zero turns this off).
    assign bal_step = late_used == sign_previous
                      && (sign_run == 4'(BAL_RUN - 1) || turn_due && sign_run == 4'(BAL_TURN - 1));

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            bal           <= 6'(BAL_RESET);
            sign_previous <= 1'b0;
            sign_run      <= '0;
            run_stepped   <= 1'b0;
            turn_due      <= 1'b0;
        end else if (!offset_run) begin
            bal           <= bal_preset;
            sign_previous <= late_used;
            sign_run      <= '0;
            run_stepped   <= 1'b0;
            turn_due      <= 1'b0;
        end else if (hold) begin
            sign_previous <= late_used;
            sign_run      <= '0;
            run_stepped   <= 1'b0;
            turn_due      <= 1'b0;
        end else begin
            sign_previous <= late_used;
            if (late_used != sign_previous) begin
                sign_run    <= 4'd1;
                run_stepped <= 1'b0;
                turn_due    <= run_stepped && BAL_TURN != 0;
            end else if (sign_run == 4'(BAL_RUN - 1)) begin
                sign_run    <= '0;
                run_stepped <= 1'b1;
                turn_due    <= 1'b0;
            end else begin
                sign_run <= sign_run + 1'b1;
                if (bal_step)
                    turn_due <= 1'b0;
            end
            if (bal_step && late_used && bal != 6'd63)
                bal <= bal + 1'b1;
            else if (bal_step && !late_used && bal != 6'd0)
                bal <= bal - 1'b1;
        end
    end

endmodule
