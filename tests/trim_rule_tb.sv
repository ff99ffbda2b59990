// Icp trim rule of the sequencer

`timescale 1ns/1ps

module trim_rule_tb;

    logic [7:0]  icp_target = '0;
    logic [11:0] count = '0;

    int targets [6] = '{100, 108, 133, 144, 168, 255};

    sequencer control (
        .clk_ref (1'b0), .rst_n (1'b1), .restart (1'b0), .run_presets (1'b0), .lms_enable (1'b0),
        .band_preset (3'd0), .icp_preset (3'd0), .icp_target (icp_target), .fraction_zero (1'b0),
        .count_done (1'b0), .count (count), .search_done (1'b0), .search_no_bracket (1'b0),
        .search_bank (3'd0), .run_trip (1'b0), .sum_bounded (1'b0), .ref_missing (1'b0),
        .div_stall_event (1'b0), .gain_converged (1'b0), .gain_limit (1'b0),
        .count_start (), .search_start (), .searching (), .force_code (), .bank (), .icp (),
        .offset_run (), .lms_run (), .monitor_run (), .run_armed (), .locked (), .cal_fail (),
        .lost_lock (), .divider_lost (), .reference_lost ()
    );

    // Print the code for each difference, target and side of vmid
    initial begin
        foreach (targets[which]) begin
            icp_target = 8'(targets[which]);
            for (int difference = 1; difference <= 64; difference++) begin
                force control.lock_above = 1'b1;
                force control.mid_count = 12'd1000;
                count = 12'(1000 + difference);
                #1 $display("trim above %0d %0d %0d", difference, targets[which], control.icp_trimmed);
                force control.lock_above = 1'b0;
                force control.mid_count = 12'd1040;
                count = 12'(1040 - difference);
                #1 $display("trim below %0d %0d %0d", difference, targets[which], control.icp_trimmed);
            end
        end
        $finish;
    end

endmodule
