// Start-up and lock sequencer

`timescale 1ns/1ps

module sequencer #(
    parameter bit          START_LOCKED   = 0,
    parameter int unsigned BAND_RESET     = 4,
    parameter int unsigned ICP_RESET      = 3,
    parameter int          BIAS_CYCLES    = 64,
    parameter int          FORCE_CYCLES   = 64,
    parameter int          ALIGN_CYCLES   = 256,
    parameter int          RELEASE_CYCLES = 512,
    parameter int          HOLD_CYCLES    = 256,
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
    input  logic        count_done,
    input  logic [11:0] count,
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
    output logic        search_start,
    output logic        searching,
    output logic [1:0]  force_code,
    output logic        align,
    output logic [2:0]  bank,
    output logic [2:0]  icp,
    output logic        offset_run,
    output logic        lms_run,
    output logic        monitor_run,
    output logic        run_armed,
    output logic        locked,
    output logic        cal_fail,
    output logic        lost_lock,
    output logic        divider_lost,
    output logic        reference_lost
);

    localparam logic [1:0] RELEASED    = 2'b00;
    localparam logic [1:0] FORCE_MID   = 2'b01;
    localparam logic [1:0] FORCE_LOW   = 2'b10;
    localparam logic [1:0] FORCE_HIGH  = 2'b11;
    localparam logic [11:0] LONG_TARGET = 12'd1024;

    typedef enum logic [3:0] {
        SETTLE, SEARCH, GAIN_MID, GAIN_SIDE, RECENTRE, ALIGN, RELEASE, FREQUENCY, HOLD, LOCKED, FAIL
    } state_t;

    state_t      state;
    logic [10:0] wait_left;
    logic        counting;
    logic [11:0] mid_count;
    logic        lock_above;
    logic        side_moved;
    logic [11:0] tuning_counts;
    logic [2:0]  icp_trimmed;
    logic [3:0]  tries;
    logic        count_off;

    // Pick the Icp code that brings the measured gain nearest the target.
    // The target is in eighths of a count, and code c is taken while
    // (3 + 2c) x 8 x counts <= 10 x target.
    always_comb begin
        icp_trimmed = '0;
        for (int code_step = 1; code_step < 8; code_step++)
            if (24'((3 + 2 * code_step) * 8) * 24'(tuning_counts) <= 24'(10) * 24'(icp_target))
                icp_trimmed = 3'(code_step);
    end

    // Count difference over the half window on the lock point's side
    assign tuning_counts = lock_above ? count - mid_count : mid_count - count;
    assign count_off     = count > LONG_TARGET + 12'd1 || count < LONG_TARGET - 12'd1;

    assign searching   = state == SEARCH;
    assign align       = state == ALIGN;
    assign locked      = state == LOCKED;
    assign offset_run  = state == RELEASE || state == FREQUENCY || state == HOLD || state == LOCKED;
    assign lms_run     = state == LOCKED && lms_enable;
    assign monitor_run = state == LOCKED;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            if (START_LOCKED) begin
                state      <= LOCKED;
                force_code <= RELEASED;
            end else begin
                state      <= SETTLE;
                force_code <= FORCE_MID;
            end
            bank           <= 3'(BAND_RESET);
            icp            <= 3'(ICP_RESET);
            wait_left      <= 11'(BIAS_CYCLES);
            counting       <= 1'b0;
            count_start    <= 1'b0;
            search_start   <= 1'b0;
            mid_count      <= '0;
            lock_above     <= 1'b0;
            side_moved     <= 1'b0;
            tries          <= '0;
            run_armed      <= 1'b0;
            cal_fail       <= 1'b0;
            lost_lock      <= 1'b0;
            divider_lost   <= 1'b0;
            reference_lost <= 1'b0;
        end else begin
            count_start  <= 1'b0;
            search_start <= 1'b0;

            // Record what went wrong
            if (div_stall_event)
                divider_lost <= 1'b1;
            if (ref_missing)
                reference_lost <= 1'b1;
            if (gain_limit)
                cal_fail <= 1'b1;

            if (restart) begin
                if (run_presets) begin
                    state      <= LOCKED;
                    force_code <= RELEASED;
                end else begin
                    state      <= SETTLE;
                    force_code <= FORCE_MID;
                end
                bank      <= band_preset;
                icp       <= icp_preset;
                wait_left <= 11'(BIAS_CYCLES);
                counting  <= 1'b0;
                run_armed <= 1'b0;
                cal_fail  <= 1'b0;
                lost_lock <= 1'b0;
                divider_lost   <= 1'b0;
                reference_lost <= 1'b0;
            end else if (div_stall_event && state == GAIN_SIDE && !side_moved) begin
                // Count on the other side when the divider stops at the
                // forced tap. A new search would come back to the same tap.
                side_moved <= 1'b1;
                lock_above <= !lock_above;
                force_code <= lock_above ? FORCE_LOW : FORCE_HIGH;
                wait_left  <= 11'(FORCE_CYCLES);
                counting   <= 1'b0;
            end else if (ref_missing || (div_stall_event && state != SEARCH)) begin
                // Restart from vmid after a lost clock
                if (state == LOCKED)
                    lost_lock <= 1'b1;
                state      <= SETTLE;
                force_code <= FORCE_MID;
                wait_left  <= 11'(BIAS_CYCLES);
                counting   <= 1'b0;
                run_armed  <= 1'b0;
            end else begin
                case (state)
                    // Let the bias settle with vtune at vmid
                    SETTLE: begin
                        force_code <= FORCE_MID;
                        if (wait_left == 0) begin
                            search_start <= 1'b1;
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

                    // Count at vmid, then on the side of vmid where the
                    // lock point lies, so the gain is measured near it
                    GAIN_MID: if (!counting) begin
                        if (wait_left == 0) begin
                            count_start <= 1'b1;
                            counting    <= 1'b1;
                        end else begin
                            wait_left <= wait_left - 1'b1;
                        end
                    end else if (count_done) begin
                        mid_count  <= count;
                        lock_above <= count < LONG_TARGET;
                        side_moved <= 1'b0;
                        counting   <= 1'b0;
                        force_code <= count < LONG_TARGET ? FORCE_HIGH : FORCE_LOW;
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
                        counting <= 1'b0;
                        if (lock_above ? count <= mid_count : count >= mid_count) begin
                            cal_fail   <= 1'b1;
                            force_code <= FORCE_MID;
                            state      <= FAIL;
                        end else begin
                            icp        <= icp_trimmed;
                            force_code <= FORCE_MID;
                            wait_left  <= 11'(FORCE_CYCLES);
                            state      <= RECENTRE;
                        end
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
                    // reference. A phase error of several ns at release puts
                    // 0.3 V on vtune at once and can push the oscillator past
                    // the divider's top. The bound releases a stuck alignment.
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

                    // Watch the lock, arming the run criterion once the gain holds
                    LOCKED: begin
                        if (sum_bounded && (gain_converged || fraction_zero || !lms_enable))
                            run_armed <= 1'b1;
                        if (!counting) begin
                            count_start <= 1'b1;
                            counting    <= 1'b1;
                        end else if (count_done) begin
                            counting <= 1'b0;
                        end
                        if (run_trip || (count_done && counting && count_off)) begin
                            lost_lock  <= 1'b1;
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
