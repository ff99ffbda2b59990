// Icp trim rule of the sequencer

`timescale 1ns/1ps

module trim_rule_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] icp_target = '0;

    int targets [6] = '{100, 108, 133, 144, 168, 255};

    sequencer control (
        .clk_ref (clk_ref), .rst_n (rst_n), .restart (1'b0), .run_presets (1'b0), .lms_enable (1'b0),
        .band_preset (3'd0), .icp_preset (3'd0), .icp_target (icp_target), .fraction_zero (1'b0),
        .fraction_rare (1'b0), .count_done (1'b0), .count (14'd0), .search_done (1'b0),
        .search_no_bracket (1'b0), .search_bank (3'd0), .run_trip (1'b0), .sum_bounded (1'b0),
        .ref_missing (1'b0), .div_stall_event (1'b0), .gain_converged (1'b0), .gain_limit (1'b0),
        .aligned (1'b0), .count_start (), .count_window (), .search_start (), .searching (),
        .force_code (), .settle (), .align (), .bank (), .icp (), .offset_run (), .code_run (), .lms_run (),
        .monitor_run (), .run_armed (), .locked (), .cal_fail (), .lost_lock (), .divider_lost (),
        .clear_toggle ()
    );

    // Print the code for each difference of two 2048-cycle counts, each
    // target and each side of vmid, after the register stages of the trim
    task automatic show(input string side, input int difference, input int target);
        control.state = control.TRIM;
        control.trim_wait = '0;
        repeat (6) begin
            #5 clk_ref = 1'b1;
            #5 clk_ref = 1'b0;
        end
        $display("trim %s %0d %0d %0d", side, difference, target, control.trim_code);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        foreach (targets[which]) begin
            icp_target = 8'(targets[which]);
            for (int difference = 1; difference <= 160; difference++) begin
                control.lock_above = 1'b1;
                control.mid_count = 14'd4000;
                control.side_count = 14'(4000 + difference);
                show("above", difference, targets[which]);
                control.lock_above = 1'b0;
                control.mid_count = 14'd4200;
                control.side_count = 14'(4200 - difference);
                show("below", difference, targets[which]);
            end
        end
        $finish;
    end

endmodule
