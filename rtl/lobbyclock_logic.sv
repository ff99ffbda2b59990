// lobbyclock logic top

`timescale 1ns/1ps

module lobbyclock_logic #(
    parameter int unsigned RATIO        = 15,
    parameter int unsigned FRAC         = 40960,
    // 1/256 code steps per unit residue, 49648 being 640 ps over 3.3 ps
    parameter int          GAIN         = 49648,
    parameter int unsigned OFFSET       = 254,
    parameter int unsigned BAND         = 4,
    parameter int unsigned ICP          = 3,
    parameter int unsigned BAL          = 32,
    parameter bit          START_LOCKED = 0,
    parameter bit          LMS          = 1,
    parameter int unsigned RUN_LENGTH   = 57,
    parameter int unsigned ICP_TARGET   = 133
) (
    input  logic        clk_div,
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        late,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_data,
    output logic [4:0]  ratio,
    output logic [7:0]  code,
    output logic [2:0]  bank,
    output logic [2:0]  icp,
    output logic [5:0]  bal,
    output logic [1:0]  force_code,
    output logic        late_used,
    output logic        gain_up,
    output logic        gain_down,
    output logic        locked,
    output logic        settle,
    output logic [7:0]  status,
    output logic [15:0] reg_read_data
);

    // Registers
    logic [4:0]  ratio_integer;
    logic [15:0] fraction;
    logic [16:0] gain_preset;
    logic [7:0]  offset;
    logic [2:0]  band_preset;
    logic [2:0]  icp_preset;
    logic [5:0]  bal_preset;
    logic        run_presets;
    logic        lms_enable;
    logic        restart;
    logic [7:0]  run_length;
    logic [7:0]  icp_target;
    logic        fraction_zero;
    logic        fraction_rare;

    // Reference-clock side
    logic        count_start;
    logic        search_count_start;
    logic        sequencer_count_start;
    logic [1:0]  count_window;
    logic [1:0]  sequencer_count_window;
    logic        search_count_long;
    logic        count_busy;
    logic        count_done;
    logic [13:0] count;
    logic        div_alive;
    logic        search_start;
    logic        search_done;
    logic        search_no_bracket;
    logic [2:0]  search_bank;
    logic        searching;
    logic [2:0]  chosen_bank;
    logic        offset_run;
    logic        code_run;
    logic        lms_run;
    logic        monitor_run;
    logic        run_armed;
    logic        run_trip;
    logic signed [9:0] phase_sum;
    logic        sum_bounded;
    logic        div_stalled;
    logic        div_stall_event;
    logic        ref_missing;
    logic        locked_ref;
    logic        cal_fail;
    logic        lost_lock;
    logic        divider_lost;
    logic        clear_toggle;
    logic        gain_converged_ref;
    logic        gain_limit_ref;
    logic        align;
    logic        aligned_ref;
    logic        run_hold_ref;

    // Divider-clock side
    logic        carry_next;
    logic [15:0] residue;
    logic [15:0] residue_ahead;
    logic [15:0] residue_code;
    logic [4:0]  ratio_div;
    logic [15:0] fraction_div;
    logic        fraction_zero_div;
    logic [7:0]  code_divided;
    logic signed [17:0] gain;
    logic        gain_limit;
    logic        gain_converged;
    logic [5:0]  bal_divided;
    logic        run_hold;
    logic        reference_lost_div;
    logic        lms_run_div;
    logic        offset_run_div;
    logic        code_run_div;
    logic        ref_missing_div;
    logic        align_div;
    logic        aligned;
    logic signed [1:0] slip;
    logic [4:0]  ratio_next;
    logic [4:0]  ratio_standard;
    logic [4:0]  ratio_up;
    logic [4:0]  ratio_down;
    logic [13:0] handover;

    regs #(
        .RATIO_RESET    (RATIO),
        .FRACTION_RESET (FRAC),
        .GAIN_RESET     (GAIN),
        .OFFSET_RESET   (OFFSET),
        .BAND_RESET     (BAND),
        .ICP_RESET      (ICP),
        .BAL_RESET      (BAL),
        .START_LOCKED   (START_LOCKED),
        .LMS_RESET      (LMS),
        .RUN_LENGTH_RESET (RUN_LENGTH),
        .ICP_TARGET_RESET (ICP_TARGET)
    ) registers (
        .clk           (clk_ref),
        .rst_n         (rst_n),
        .write         (reg_write),
        .address       (reg_address),
        .write_data    (reg_data),
        .read_data     (reg_read_data),
        .ratio_integer (ratio_integer),
        .fraction      (fraction),
        .gain_preset   (gain_preset),
        .offset        (offset),
        .band_preset   (band_preset),
        .icp_preset    (icp_preset),
        .bal_preset    (bal_preset),
        .run_presets   (run_presets),
        .lms_enable    (lms_enable),
        .restart       (restart),
        .run_length    (run_length),
        .icp_target    (icp_target),
        .status        (status),
        .bank          (bank),
        .icp           (icp),
        .bal           (bal),
        .gain          (gain[16:1]),
        .phase_sum     (phase_sum),
        .count         (count)
    );

    // Treat fractions below 64/65536 as rare wraps, where the gain cannot
    // converge before the run criterion is needed
    assign fraction_zero = fraction == 16'd0;
    assign fraction_rare = fraction < 16'd64;

    // Counter shared by the search and the sequencer
    assign count_start  = searching ? search_count_start : sequencer_count_start;
    assign count_window = searching ? {1'b0, search_count_long} : sequencer_count_window;

    freq_counter #(.WIDTH(14)) counter (
        .clk_div     (clk_div),
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .start       (count_start),
        .window      (count_window),
        .busy        (count_busy),
        .done        (count_done),
        .count       (count),
        .div_alive   (div_alive)
    );

    bank_search search (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .start       (search_start),
        .count_done  (count_done),
        .count       (count),
        .stall       (div_stalled),
        .count_start (search_count_start),
        .count_long  (search_count_long),
        .bank        (search_bank),
        .done        (search_done),
        .no_bracket  (search_no_bracket)
    );

    sequencer #(
        .START_LOCKED (START_LOCKED),
        .BAND_RESET   (BAND),
        .ICP_RESET    (ICP)
    ) control (
        .clk_ref           (clk_ref),
        .rst_n             (rst_n),
        .restart           (restart),
        .run_presets       (run_presets),
        .lms_enable        (lms_enable),
        .band_preset       (band_preset),
        .icp_preset        (icp_preset),
        .icp_target        (icp_target),
        .fraction_zero     (fraction_zero),
        .fraction_rare     (fraction_rare),
        .count_done        (count_done),
        .count             (count),
        .search_done       (search_done),
        .search_no_bracket (search_no_bracket),
        .search_bank       (search_bank),
        .run_trip          (run_trip),
        .sum_bounded       (sum_bounded),
        .ref_missing       (ref_missing),
        .div_stall_event   (div_stall_event),
        .gain_converged    (gain_converged_ref),
        .gain_limit        (gain_limit_ref),
        .aligned           (aligned_ref),
        .count_start       (sequencer_count_start),
        .count_window      (sequencer_count_window),
        .search_start      (search_start),
        .searching         (searching),
        .force_code        (force_code),
        .settle            (settle),
        .align             (align),
        .bank              (chosen_bank),
        .icp               (icp),
        .offset_run        (offset_run),
        .code_run          (code_run),
        .lms_run           (lms_run),
        .monitor_run       (monitor_run),
        .run_armed         (run_armed),
        .locked            (locked_ref),
        .cal_fail          (cal_fail),
        .lost_lock         (lost_lock),
        .divider_lost      (divider_lost),
        .clear_toggle      (clear_toggle)
    );

    assign bank = searching ? search_bank : chosen_bank;

    lock_monitor monitor (
        .clk_ref         (clk_ref),
        .clk_div         (clk_div),
        .rst_n           (rst_n),
        .late            (late),
        .div_alive       (div_alive),
        .monitor_run     (monitor_run),
        .run_armed       (run_armed),
        .run_hold        (run_hold_ref),
        .clear_toggle    (clear_toggle),
        .run_length      (run_length),
        .run_trip        (run_trip),
        .phase_sum       (phase_sum),
        .sum_bounded     (sum_bounded),
        .div_stalled     (div_stalled),
        .div_stall_event (div_stall_event),
        .ref_missing_div (ref_missing_div),
        .reference_lost_div (reference_lost_div),
        .ref_missing     (ref_missing)
    );

    // Bring the divider side's flags to the reference clock
    synchronizer #(.WIDTH(4)) flag_sync (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .in    ({gain_converged, gain_limit, aligned, run_hold}),
        .out   ({gain_converged_ref, gain_limit_ref, aligned_ref, run_hold_ref})
    );

    // Bring the run enables to the divider clock. They reset high when the
    // presets start the logic in lock, so the loops run from the first edge.
    synchronizer #(.WIDTH(3), .RESET_VALUE({START_LOCKED && LMS, START_LOCKED, START_LOCKED})) run_sync (
        .clk   (clk_div),
        .rst_n (rst_n),
        .in    ({lms_run, offset_run, code_run}),
        .out   ({lms_run_div, offset_run_div, code_run_div})
    );

    // Capture the ratio on the divider clock; it changes only while the loop
    // is forced, so the registers are quasi-static here
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            ratio_div         <= 5'(RATIO);
            fraction_div      <= 16'(FRAC);
            fraction_zero_div <= FRAC == 0;
        end else begin
            ratio_div         <= ratio_integer;
            fraction_div      <= fraction;
            fraction_zero_div <= fraction_zero;
        end
    end

    // Accumulate the fraction
    mash1 #(.WIDTH(16), .RESET_FRACTION(FRAC)) accumulator (
        .clk           (clk_div),
        .rst_n         (rst_n),
        .frac          (fraction_div),
        .code_run      (code_run_div),
        .carry_next    (carry_next),
        .residue       (residue),
        .residue_ahead (residue_ahead),
        .residue_code  (residue_code)
    );

    // Bring the alignment request to the divider clock
    synchronizer align_sync (
        .clk   (clk_div),
        .rst_n (rst_n),
        .in    (align),
        .out   (align_div)
    );

    // Align the divider phase before release
    phase_align aligner (
        .clk_div (clk_div),
        .rst_n   (rst_n),
        .run     (align_div),
        .late    (late),
        .slip    (slip),
        .aligned (aligned)
    );

    // Take a slip only where it keeps the ratio inside 8 to 31
    function automatic logic [4:0] slipped(input logic [4:0] standard, input logic signed [1:0] step);
        logic [5:0] moved;
        moved = {1'b0, standard} + {{4{step[1]}}, step};
        return moved >= 6'd8 && moved <= 6'd31 ? moved[4:0] : standard;
    endfunction

    // Select modulus 16 on carry, else 15. The sum and both slipped ratios
    // are registered a cycle ahead from the early carry, so the ratio port
    // sees a flop and a select on the slip. A written ratio therefore reaches
    // the divider one cycle after ratio_div takes it.
    assign ratio_next = ratio_div + 5'(carry_next);

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            ratio_standard <= 5'(RATIO);
            ratio_up       <= slipped(5'(RATIO), 2'sd1);
            ratio_down     <= slipped(5'(RATIO), -2'sd1);
        end else begin
            ratio_standard <= ratio_next;
            ratio_up       <= slipped(ratio_next, 2'sd1);
            ratio_down     <= slipped(ratio_next, -2'sd1);
        end
    end

    assign ratio = slip == 2'sd1 ? ratio_up : slip == -2'sd1 ? ratio_down : ratio_standard;

    dtc_lms #(
        .GAIN_RESET    (GAIN),
        .BAL_RESET     (BAL),
        .RESIDUE_RESET (FRAC),
        .OFFSET_RESET  (OFFSET)
    ) calibration (
        .clk_div        (clk_div),
        .rst_n          (rst_n),
        .residue        (residue),
        .residue_ahead  (residue_code),
        .fraction_zero  (fraction_zero_div),
        .offset         (offset),
        .gain_preset    (gain_preset),
        .bal_preset     (bal_preset),
        .lms_run        (lms_run_div),
        .offset_run     (offset_run_div),
        .hold           (ref_missing_div),
        .late           (late),
        .code           (code_divided),
        .gain           (gain),
        .late_used      (late_used),
        .gain_up        (gain_up),
        .gain_down      (gain_down),
        .gain_limit     (gain_limit),
        .gain_converged (gain_converged),
        .run_hold       (run_hold),
        .bal            (bal_divided)
    );

    // Hand the code and balance over on the falling edge of clk_ref, because
    // the DTC takes a new code only while the reference is low. In lock this
    // edge comes about 4 ns after clk_div, which is the margin of this crossing.
    // The flops hold the difference from the reset values so that all of them
    // reset to 0. sky130hd has no falling-edge flop with a set, and the inverted
    // clock and set flop that replace it cost about 0.2 ns of this half cycle.
    localparam logic [13:0] HANDOVER_RESET = {8'(OFFSET), 6'(BAL)};

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            handover <= '0;
        else
            handover <= {code_divided, bal_divided} ^ HANDOVER_RESET;
    end

    assign {code, bal} = handover ^ HANDOVER_RESET;

    // Drop lock at once when the reference stops, since clk_ref then stands,
    // and on the run criterion's trip, a cycle ahead of the sequencer
    assign locked = locked_ref && !ref_missing_div && !run_trip;

    assign status = {run_armed, gain_converged_ref, reference_lost_div, divider_lost,
                     gain_limit_ref, cal_fail, lost_lock, locked};

endmodule
