// Lock monitor and watchdogs

`timescale 1ns/1ps

module lock_monitor #(
    parameter int SUM_WINDOW = 256,
    parameter int SUM_BOUND  = 64,
    parameter int STALL_CYCLES = 4,
    parameter int REF_MISSING_CYCLES = 4
) (
    input  logic              clk_ref,
    input  logic              clk_div,
    input  logic              rst_n,
    input  logic              late,
    input  logic              div_alive,
    input  logic              monitor_run,
    input  logic              run_armed,
    input  logic              run_hold,
    input  logic              clear_toggle,
    input  logic [7:0]        run_length,
    output logic              run_trip,
    output logic signed [9:0] phase_sum,
    output logic              sum_bounded,
    output logic              div_stalled,
    output logic              div_stall_event,
    output logic              ref_missing_div,
    output logic              reference_lost_div,
    output logic              ref_missing
);

    logic              sign_synced;
    logic              sign_previous;
    logic [7:0]        run;
    logic [7:0]        run_next;
    logic [7:0]        run_limit;
    logic signed [9:0] sum;
    logic [7:0]        sum_cycles;
    logic              window_bounded;
    logic              bounded_first;
    logic [2:0]        quiet_cycles;
    logic [1:0]        ref_gray;
    logic [1:0]        gray_synced;
    logic [1:0]        gray_previous;
    logic [2:0]        missing_cycles;
    logic              clear_synced;
    logic              clear_previous;

    // Bring the decision over to the reference clock. The trip is left
    // unregistered to keep the 64-cycle budget.
    synchronizer sign_sync (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .in    (late),
        .out   (sign_synced)
    );

    // Measure runs of one sign
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            sign_previous <= 1'b0;
            run           <= '0;
        end else begin
            sign_previous <= sign_synced;
            if (!monitor_run || run_hold)
                run <= '0;
            else
                run <= run_next;
        end
    end

    assign run_next = sign_synced != sign_previous ? 8'd1 : run == 8'hff ? run : run + 1'b1;

    // Judge the run with the decision that has just arrived, a cycle before
    // the counter holds it. The limit is kept one below the run length, so
    // the increment stays off the trip's path.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            run_limit <= '0;
        else
            run_limit <= run_length == 8'd0 ? 8'd0 : run_length - 1'b1;

    assign run_trip = monitor_run && run_armed && !run_hold
                      && (sign_synced != sign_previous ? run_length <= 8'd1 : run >= run_limit);

    // Sum the signs over a window, and call the sum bounded after two
    // bounded windows in a row
    assign window_bounded = sum <= SUM_BOUND && sum >= -SUM_BOUND;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            sum           <= '0;
            sum_cycles    <= '0;
            phase_sum     <= '0;
            sum_bounded   <= 1'b0;
            bounded_first <= 1'b0;
        end else if (!monitor_run) begin
            sum           <= '0;
            sum_cycles    <= '0;
            sum_bounded   <= 1'b0;
            bounded_first <= 1'b0;
        end else begin
            sum        <= sum + (sign_synced ? 10'sd1 : -10'sd1);
            sum_cycles <= sum_cycles + 1'b1;
            if (sum_cycles == 8'(SUM_WINDOW - 1)) begin
                sum           <= '0;
                phase_sum     <= sum;
                bounded_first <= window_bounded;
                sum_bounded   <= window_bounded && bounded_first;
            end
        end
    end

    // Watch for a stalled divider
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            quiet_cycles    <= '0;
            div_stalled     <= 1'b0;
            div_stall_event <= 1'b0;
        end else begin
            div_stall_event <= 1'b0;
            if (div_alive) begin
                quiet_cycles <= '0;
                div_stalled  <= 1'b0;
            end else if (quiet_cycles != 3'(STALL_CYCLES)) begin
                quiet_cycles <= quiet_cycles + 1'b1;
            end else begin
                div_stalled     <= 1'b1;
                div_stall_event <= !div_stalled;
            end
        end
    end

    // Count reference edges in Gray code for the divider side. A lone toggle
    // fails because two reference edges can fall in one divider cycle.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ref_gray <= 2'b00;
        else
            ref_gray <= {ref_gray[0], !ref_gray[1]};
    end

    synchronizer #(.WIDTH(2)) gray_sync (
        .clk   (clk_div),
        .rst_n (rst_n),
        .in    (ref_gray),
        .out   (gray_synced)
    );

    // Watch for a missing reference on the divider clock
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            gray_previous   <= 2'b00;
            missing_cycles  <= '0;
            ref_missing_div <= 1'b0;
        end else begin
            gray_previous <= gray_synced;
            if (gray_synced != gray_previous) begin
                missing_cycles  <= '0;
                ref_missing_div <= 1'b0;
            end else if (missing_cycles != 3'(REF_MISSING_CYCLES)) begin
                missing_cycles <= missing_cycles + 1'b1;
            end else begin
                ref_missing_div <= 1'b1;
            end
        end
    end

    // Raise and hold the status flag on the divider clock, since nothing on
    // the stopped reference clock can set it. A restart clears it.
    synchronizer clear_sync (
        .clk   (clk_div),
        .rst_n (rst_n),
        .in    (clear_toggle),
        .out   (clear_synced)
    );

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            clear_previous     <= 1'b0;
            reference_lost_div <= 1'b0;
        end else begin
            clear_previous <= clear_synced;
            if (ref_missing_div)
                reference_lost_div <= 1'b1;
            else if (clear_synced != clear_previous)
                reference_lost_div <= 1'b0;
        end
    end

    // Tell the sequencer once the reference is back
    synchronizer missing_sync (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .in    (ref_missing_div),
        .out   (ref_missing)
    );

endmodule
