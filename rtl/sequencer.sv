// Start-up and lock sequencer

`timescale 1ns/1ps

module sequencer #(
    parameter bit          START_LOCKED    = 0,
    parameter int unsigned BAND_RESET      = 4,
    parameter int unsigned ICP_RESET       = 3,
    parameter int          BIAS_CYCLES     = 64,
    parameter int          FORCE_CYCLES    = 64,
    parameter int          ALIGN_CYCLES    = 256,
    parameter int          RELEASE_CYCLES  = 512,
    parameter int          HOLD_CYCLES     = 256,
    parameter int          FREQUENCY_TRIES = 8
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        run_presets,
    input  logic        lms_enable,
    input  logic [2:0]  band_preset,
    input  logic [2:0]  icp_preset,
    input  logic [7:0]  icp_target,
    input  logic        fraction_zero,
    input  logic        fraction_rare,
    input  logic        count_done,
    input  logic [13:0] count,
    input  logic        search_done,
    input  logic        search_no_bracket,
    input  logic [2:0]  search_bank,
    input  logic        run_trip,
    input  logic        sum_bounded,
    input  logic        ref_missing,
    input  logic        div_stall_event,
    input  logic        gain_converged,
    input  logic        gain_limit,
    input  logic        aligned,
    output logic        count_start,
    output logic [1:0]  count_window,
    output logic        search_start,
    output logic        searching,
    output logic [1:0]  force_code,
    output logic        settle,
    output logic        align,
    output logic [2:0]  bank,
    output logic [2:0]  icp,
    output logic        offset_run,
    output logic        code_run,
    output logic        lms_run,
    output logic        monitor_run,
    output logic        run_armed,
    output logic        locked,
    output logic        cal_fail,
    output logic        lost_lock,
    output logic        divider_lost,
    output logic        clear_toggle
);

    localparam logic [1:0] RELEASED   = 2'b00;
    localparam logic [1:0] FORCE_MID  = 2'b01;
    localparam logic [1:0] FORCE_LOW  = 2'b10;
    localparam logic [1:0] FORCE_HIGH = 2'b11;

    localparam logic [1:0] WINDOW_1024 = 2'd1;
    localparam logic [1:0] WINDOW_2048 = 2'd2;

    localparam logic [13:0] LOCK_TARGET = 14'd1024;
    localparam logic [13:0] GAIN_TARGET = 14'd2048;

    typedef enum logic [3:0] {
        SETTLE, SEARCH, GAIN_MID, GAIN_SIDE, TRIM, RECENTRE, ALIGN, RELEASE, FREQUENCY, HOLD, LOCKED, FAIL
    } state_t;

    state_t      state;
    logic [10:0] wait_left;
    logic        counting;
    logic [13:0] mid_count;
    logic        lock_above;
    logic        side_moved;
    logic [13:0] side_count;
    logic signed [14:0] tuning_counts;
    logic [13:0] target_distance;
    logic [8:0]  difference_held;
    logic [11:0] target_scaled;
    logic [7:1][14:0] products;
    logic [7:1][14:0] products_held;
    logic [2:0]  code_picked;
    logic [7:1]  code_fits;
    logic [7:1]  fits_held;
    logic        reachable;
    logic        tuning_positive;
    logic [16:0] tuning_thrice;
    logic [2:0]  trim_code;
    logic        trim_ok;
    logic [2:0]  trim_wait;
    logic [3:0]  tries;
    logic        count_off;

    // Pick the Icp code from the count difference over the half window on
    // the lock point's side, both counts over 2048 cycles. Code c is taken
    // while (6 + 4c) x difference <= 5 x target, which rounds the wanted
    // multiplier to the trim's steps of 0.4 + 0.2c. A difference above 127
    // gives code 0 for any target, so 9 bits of it suffice.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            difference_held <= '0;
        else
            difference_held <= tuning_counts > 15'sd511 ? 9'd511 : tuning_counts[8:0];

    // Multiply the difference by 6 + 4c in shifts and adds
    function automatic logic [14:0] scaled_difference(input int code_step);
        logic [14:0] twice;
        logic [14:0] product;
        twice = 15'(difference_held) << 1;
        product = '0;
        for (int shift = 0; shift < 5; shift++)
            if (((3 + 2 * code_step) >> shift) & 1)
                product = product + (twice << shift);
        return product;
    endfunction

    always_comb begin
        for (int code_step = 1; code_step < 8; code_step++) begin
            products[code_step] = scaled_difference(code_step);
            code_fits[code_step] = products_held[code_step] <= 15'(target_scaled);
        end
        code_picked = '0;
        for (int code_step = 1; code_step < 8; code_step++)
            if (fits_held[code_step])
                code_picked = 3'(code_step);
    end

    // Judge the band's reach at the window's end, 1.5 times the tap's step
    // from vmid, by extrapolating the measured gain. The gain may come from
    // the other side where the divider stopped at the tap.
    assign reachable = 17'(target_distance) << 1 <= tuning_thrice;

    // Register the difference, the products, the comparisons and the code in
    // turn, because together they take several cycles at slow
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            tuning_counts   <= '0;
            target_distance <= '0;
            target_scaled   <= '0;
            products_held   <= '0;
            fits_held       <= '0;
            trim_code       <= '0;
            trim_ok         <= 1'b0;
            tuning_positive <= 1'b0;
            tuning_thrice   <= '0;
        end else begin
            tuning_counts   <= lock_above ? $signed({1'b0, side_count}) - $signed({1'b0, mid_count})
                                          : $signed({1'b0, mid_count}) - $signed({1'b0, side_count});
            target_distance <= mid_count < GAIN_TARGET ? GAIN_TARGET - mid_count : mid_count - GAIN_TARGET;
            target_scaled   <= (12'(icp_target) << 2) + 12'(icp_target);
            products_held   <= products;
            fits_held       <= code_fits;
            tuning_positive <= tuning_counts > 0;
            tuning_thrice   <= 17'(tuning_counts) + (17'(tuning_counts) << 1);
            trim_ok         <= tuning_positive && reachable;
            trim_code       <= code_picked;
        end
    end

    assign count_off = count > LOCK_TARGET + 14'd1 || count < LOCK_TARGET - 14'd1;

    assign searching   = state == SEARCH;
    assign align       = state == ALIGN;
    assign locked      = state == LOCKED && run_armed;
    assign offset_run  = state == RELEASE || state == FREQUENCY || state == HOLD || state == LOCKED;
    assign code_run    = offset_run || state == RECENTRE || state == ALIGN;
    assign lms_run     = state == LOCKED && lms_enable;
    assign monitor_run = state == LOCKED;
    assign count_window = state == GAIN_MID || state == GAIN_SIDE ? WINDOW_2048 : WINDOW_1024;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            if (START_LOCKED) begin
                state      <= LOCKED;
                force_code <= RELEASED;
            end else begin
                state      <= SETTLE;
                force_code <= FORCE_MID;
            end
            settle          <= !START_LOCKED;
            bank            <= 3'(BAND_RESET);
            icp             <= 3'(ICP_RESET);
            wait_left       <= 11'(BIAS_CYCLES);
            counting        <= 1'b0;
            count_start     <= 1'b0;
            search_start    <= 1'b0;
            mid_count       <= '0;
            lock_above      <= 1'b0;
            side_moved      <= 1'b0;
            side_count      <= '0;
            trim_wait       <= '0;
            tries           <= '0;
            run_armed       <= 1'b0;
            cal_fail        <= 1'b0;
            lost_lock       <= 1'b0;
            divider_lost    <= 1'b0;
            clear_toggle    <= 1'b0;
        end else begin
            count_start  <= 1'b0;
            search_start <= 1'b0;

            // Record what went wrong
            if (div_stall_event)
                divider_lost <= 1'b1;
            if (gain_limit && state == LOCKED)
                cal_fail <= 1'b1;

            if (restart) begin
                if (run_presets) begin
                    state      <= LOCKED;
                    force_code <= RELEASED;
                end else begin
                    state      <= SETTLE;
                    force_code <= FORCE_MID;
                end
                settle         <= !run_presets;
                bank           <= band_preset;
                icp            <= icp_preset;
                wait_left      <= 11'(BIAS_CYCLES);
                counting       <= 1'b0;
                run_armed      <= 1'b0;
                cal_fail       <= 1'b0;
                lost_lock      <= 1'b0;
                divider_lost   <= 1'b0;
                clear_toggle   <= !clear_toggle;
            end else if (div_stall_event && state == GAIN_SIDE && !side_moved) begin
                // Count on the other side when the divider stops at the
                // forced tap, since a new search would pick the same band
                side_moved <= 1'b1;
                lock_above <= !lock_above;
                force_code <= lock_above ? FORCE_LOW : FORCE_HIGH;
                wait_left  <= 11'(FORCE_CYCLES);
                counting   <= 1'b0;
            end else if (ref_missing || (div_stall_event && state != SEARCH)) begin
                // Restart from vmid after a lost clock
                if (locked)
                    lost_lock <= 1'b1;
                state      <= SETTLE;
                force_code <= FORCE_MID;
                wait_left  <= 11'(BIAS_CYCLES);
                counting   <= 1'b0;
                run_armed  <= 1'b0;
                cal_fail   <= 1'b0;
            end else begin
                case (state)
                    // Let the bias settle with vtune at vmid
                    SETTLE: begin
                        force_code <= FORCE_MID;
                        if (wait_left == 0) begin
                            search_start <= 1'b1;
                            settle       <= 1'b0;
                            state        <= SEARCH;
                        end else begin
                            wait_left <= wait_left - 1'b1;
                        end
                    end

                    SEARCH: if (search_done) begin
                        bank <= search_bank;
                        if (search_no_bracket) begin
                            cal_fail <= 1'b1;
                            state    <= FAIL;
                        end else begin
                            wait_left <= 11'(FORCE_CYCLES);
                            state     <= GAIN_MID;
                        end
                    end

                    // Count at vmid, then on the side of vmid where the lock
                    // point lies
                    GAIN_MID: if (!counting) begin
                        if (wait_left == 0) begin
                            count_start <= 1'b1;
                            counting    <= 1'b1;
                        end else begin
                            wait_left <= wait_left - 1'b1;
                        end
                    end else if (count_done) begin
                        mid_count  <= count;
                        lock_above <= count < GAIN_TARGET;
                        side_moved <= 1'b0;
                        counting   <= 1'b0;
                        force_code <= count < GAIN_TARGET ? FORCE_HIGH : FORCE_LOW;
                        wait_left  <= 11'(FORCE_CYCLES);
                        state      <= GAIN_SIDE;
                    end

                    GAIN_SIDE: if (!counting) begin
                        if (wait_left == 0) begin
                            count_start <= 1'b1;
                            counting    <= 1'b1;
                        end else begin
                            wait_left <= wait_left - 1'b1;
                        end
                    end else if (count_done) begin
                        counting        <= 1'b0;
                        side_count      <= count;
                        force_code      <= FORCE_MID;
                        trim_wait       <= '0;
                        state           <= TRIM;
                    end

                    // Set the Icp code, or stop where the band cannot reach
                    // the target inside the window
                    TRIM: if (trim_wait != 3'd6) begin
                        trim_wait <= trim_wait + 1'b1;
                    end else if (!trim_ok) begin
                        cal_fail <= 1'b1;
                        state    <= FAIL;
                    end else begin
                        icp       <= trim_code;
                        wait_left <= 11'(FORCE_CYCLES);
                        state     <= RECENTRE;
                    end

                    // Release from vmid, not from the last forced voltage,
                    // so the pull-in stays clear of the divider's top
                    RECENTRE: if (wait_left == 0) begin
                        wait_left <= 11'(ALIGN_CYCLES);
                        state     <= ALIGN;
                    end else begin
                        wait_left <= wait_left - 1'b1;
                    end

                    // Release once the divider edge sits on the delayed
                    // reference, or after a bounded wait
                    ALIGN: if (aligned || wait_left == 0) begin
                        force_code <= RELEASED;
                        wait_left  <= 11'(RELEASE_CYCLES);
                        tries      <= '0;
                        state      <= RELEASE;
                    end else begin
                        wait_left <= wait_left - 1'b1;
                    end

                    // Let the loop pull in with the offset loop running
                    RELEASE: if (wait_left == 0) begin
                        state <= FREQUENCY;
                    end else begin
                        wait_left <= wait_left - 1'b1;
                    end

                    // Qualify frequency lock by the counter
                    FREQUENCY: if (!counting) begin
                        count_start <= 1'b1;
                        counting    <= 1'b1;
                    end else if (count_done) begin
                        counting <= 1'b0;
                        if (!count_off) begin
                            wait_left <= 11'(HOLD_CYCLES);
                            state     <= HOLD;
                        end else if (tries == 4'(FREQUENCY_TRIES - 1)) begin
                            cal_fail   <= 1'b1;
                            force_code <= FORCE_MID;
                            state      <= FAIL;
                        end else begin
                            tries <= tries + 1'b1;
                        end
                    end

                    HOLD: if (wait_left == 0) begin
                        state <= LOCKED;
                    end else begin
                        wait_left <= wait_left - 1'b1;
                    end

                    // Arm the run criterion once the gain holds; lock is
                    // flagged from then on
                    LOCKED: begin
                        if (sum_bounded && (gain_converged || fraction_zero || fraction_rare || !lms_enable))
                            run_armed <= 1'b1;
                        if (!counting) begin
                            count_start <= 1'b1;
                            counting    <= 1'b1;
                        end else if (count_done) begin
                            counting <= 1'b0;
                        end
                        if (run_trip || (count_done && counting && count_off)) begin
                            lost_lock  <= run_armed;
                            run_armed  <= 1'b0;
                            counting   <= 1'b0;
                            force_code <= FORCE_MID;
                            wait_left  <= 11'(BIAS_CYCLES);
                            state      <= SETTLE;
                        end
                    end

                    FAIL: force_code <= FORCE_MID;

                    default: state <= SETTLE;
                endcase
            end
        end
    end

endmodule
