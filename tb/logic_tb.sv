// Fractional divider logic testbench

`timescale 1ns/1ps

module logic_tb;

    localparam int OFFSET = 254;
    localparam int GAIN   = 49648;
    localparam int CYCLES = 400;

    int failures = 0;
    int checks   = 0;

    logic clk_ref = 1'b0;
    logic clk_div = 1'b0;
    logic rst_n;
    logic late    = 1'b0;

    // Reference at 100 MHz, divider 0.5 ns behind it as in lock
    always #5 clk_ref = ~clk_ref;

    initial begin
        #5.5;
        forever begin
            clk_div = 1'b1;
            #1.3 clk_div = 1'b0;
            #8.7;
        end
    end

    // Alternate the detector decision so the recorded copy can be checked
    always @(negedge clk_ref) late <= ~late;

    // Logic at three fractions, gain held at its preset
    logic [4:0] ratio_58, ratio_12, ratio_tiny;
    logic [7:0] code_58, code_12, code_tiny;
    logic       late_58, late_12, late_tiny;

    lobbyclock_logic #(.FRAC(40960), .OFFSET(OFFSET), .GAIN(GAIN), .START_LOCKED(1), .LMS(0)) dut_58 (
        .clk_div (clk_div), .clk_ref (clk_ref), .rst_n (rst_n), .late (late),
        .reg_write (1'b0), .reg_address (4'd0), .reg_data (16'd0),
        .ratio (ratio_58), .code (code_58), .late_used (late_58),
        .bank (), .icp (), .bal (), .force_code (), .gain_up (), .gain_down (), .locked (), .settle (),
        .status (), .reg_read_data ()
    );

    lobbyclock_logic #(.FRAC(32768), .OFFSET(OFFSET), .GAIN(GAIN), .START_LOCKED(1), .LMS(0)) dut_12 (
        .clk_div (clk_div), .clk_ref (clk_ref), .rst_n (rst_n), .late (late),
        .reg_write (1'b0), .reg_address (4'd0), .reg_data (16'd0),
        .ratio (ratio_12), .code (code_12), .late_used (late_12),
        .bank (), .icp (), .bal (), .force_code (), .gain_up (), .gain_down (), .locked (), .settle (),
        .status (), .reg_read_data ()
    );

    lobbyclock_logic #(.FRAC(1), .OFFSET(OFFSET), .GAIN(GAIN), .START_LOCKED(1), .LMS(0)) dut_tiny (
        .clk_div (clk_div), .clk_ref (clk_ref), .rst_n (rst_n), .late (late),
        .reg_write (1'b0), .reg_address (4'd0), .reg_data (16'd0),
        .ratio (ratio_tiny), .code (code_tiny), .late_used (late_tiny),
        .bank (), .icp (), .bal (), .force_code (), .gain_up (), .gain_down (), .locked (), .settle (),
        .status (), .reg_read_data ()
    );

    // Code mapper alone, clocked by hand
    logic               map_clk = 1'b0;
    logic [15:0]        map_residue;
    logic [7:0]         map_offset;
    logic signed [16:0] map_gain;
    logic [7:0]         map_code;

    dtc_code #(.GAIN_WIDTH(17)) mapper (
        .clk           (map_clk),
        .rst_n         (rst_n),
        .residue_ahead (map_residue),
        .offset        (map_offset),
        .gain          (map_gain),
        .code          (map_code)
    );

    // Take a vector through the mapper, whose gain is held two cycles before its three stages
    task automatic map_clock();
        repeat (5) begin
            #0.5 map_clk = 1'b1;
            #0.5 map_clk = 1'b0;
        end
    endtask

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, message);
        end
    endtask

    function automatic bit outputs_known();
        return (^{ratio_58, code_58, late_58,
                  ratio_12, code_12, late_12,
                  ratio_tiny, code_tiny, late_tiny}) !== 1'bx;
    endfunction

    // Expected code, rounded half up and clamped
    function automatic int expected_code(input int offset, input int gain, input real residue);
        real value;
        int  rounded;
        value   = offset - $floor(gain / 256.0 * residue + 0.5);
        rounded = int'(value);
        if (rounded < 0)   rounded = 0;
        if (rounded > 255) rounded = 255;
        return rounded;
    endfunction

    // Apply one mapper vector
    task automatic map_vector(input int offset, input int gain, input int residue, input int want);
        map_offset  = 8'(offset);
        map_gain    = 17'(gain);
        map_residue = 16'(residue);
        map_clock();
        check(map_code == 8'(want),
              $sformatf("offset %0d gain %0d residue %0d gave %0d, expected %0d",
                        offset, gain, residue, map_code, want));
    endtask

    // Follow one instance over the run: ratio encoding, carry density and
    // the code that meets each reference edge. The residue of edge k is
    // rebuilt from the ratios alone, so no internal signal is trusted.
    task automatic follow(input int frac, input string name);
        longint phase;
        int     carries_in_window;
        int     carries_total;
        int     ratio_value;
        int     code_value;
        real    residue;

        phase = 0;
        carries_in_window = 0;
        carries_total = 0;

        for (int k = 0; k < CYCLES; k++) begin
            @(posedge clk_ref);
            #0.1;
            if (frac == 40960) begin
                ratio_value = ratio_58;
                code_value  = code_58;
            end else if (frac == 32768) begin
                ratio_value = ratio_12;
                code_value  = code_12;
            end else begin
                ratio_value = ratio_tiny;
                code_value  = code_tiny;
            end

            // Check the code against the accumulated divider error
            residue = -phase / 65536.0;
            check(residue >= 0.0 && residue < 1.0,
                  $sformatf("%s cycle %0d: divider error %f periods is outside one period", name, k, residue));
            check(code_value == expected_code(OFFSET, GAIN, residue),
                  $sformatf("%s cycle %0d: code %0d, expected %0d for residue %f",
                            name, k, code_value, expected_code(OFFSET, GAIN, residue), residue));

            // Check the ratio encoding and count carries
            check(ratio_value == 5'b01111 || ratio_value == 5'b10000,
                  $sformatf("%s cycle %0d: ratio %b is neither 15 nor 16", name, k, ratio_value));
            if (ratio_value == 16) begin
                carries_in_window++;
                carries_total++;
            end
            if (frac == 40960 && k % 8 == 7) begin
                check(carries_in_window == 5,
                      $sformatf("%s cycles %0d to %0d: %0d carries, expected 5", name, k - 7, k, carries_in_window));
                carries_in_window = 0;
            end

            // Advance the divider error by this cycle's ratio
            phase += longint'(ratio_value) * 65536 - (15 * 65536 + frac);
        end

        $display("%s: %0d cycles followed, %0d carries", name, CYCLES, carries_total);
    endtask

    // Watch every output for unknowns once reset is asserted
    initial begin
        #0.15;
        forever begin
            #0.25;
            if (!outputs_known()) begin
                failures++;
                $display("FAIL at %0t: unknown output %b %b %b %b %b %b %b %b %b", $realtime, ratio_58, code_58, late_58, ratio_12, code_12, late_12, ratio_tiny, code_tiny, late_tiny);
                #10;
            end
        end
    end

    initial begin
        $timeformat(-9, 2, " ns", 0);
        $display("Reset");
        #0.1 rst_n = 1'b0;
        #0.1;
        check(outputs_known(), "unknown output during reset");
        check(ratio_58 == 5'b01111, "ratio is not 15 in reset");
        check(code_58 == 8'(OFFSET), "code is not the offset in reset");
        #3 rst_n = 1'b1;
        check(outputs_known(), "unknown output after reset");

        $display("Carries, codes and latency at 5/8, 1/2 and 1/65536");
        fork
            follow(40960, "5/8");
            follow(32768, "1/2");
            follow(1,     "1/65536");
        join

        $display("Code mapper, fixed vectors");
        map_vector(240, 49664, 0,     240);
        map_vector(240, 49664, 32768, 143);
        map_vector(240, 49664, 40960, 119);
        map_vector(240, 49664, 65535, 46);
        map_vector(240, 49648, 57344, 70);
        map_vector(10,  51200, 32768, 0);
        map_vector(0,   49664, 65535, 0);
        map_vector(200, -25600, 49152, 255);
        map_vector(255, 0,     65535, 255);
        map_vector(255, -1,    65535, 255);
        map_vector(0,   0,     12345, 0);

        $display("Code mapper, random vectors against a real model");
        for (int i = 0; i < 4000; i++) begin
            int  offset, gain, residue;
            real exact;
            offset  = $urandom_range(0, 255);
            gain    = $urandom_range(0, 131071) - 65536;
            residue = $urandom_range(0, 65535);
            map_offset  = 8'(offset);
            map_gain    = 17'(gain);
            map_residue = 16'(residue);
            map_clock();
            exact = offset - gain / 256.0 * residue / 65536.0;
            if (exact < 0.0)   exact = 0.0;
            if (exact > 255.0) exact = 255.0;
            check(map_code - exact <= 0.5 + 1e-9 && exact - map_code <= 0.5 + 1e-9,
                  $sformatf("offset %0d gain %0d residue %0d gave %0d against %f",
                            offset, gain, residue, map_code, exact));
        end

        $display("Recorded decision");
        for (int k = 0; k < 20; k++) begin
            @(posedge clk_div);
            #0.1;
            check(late_58 == late && late_12 == late && late_tiny == late,
                  "recorded decision is not the one held at the divider edge");
        end

        $display("%0d checks, %0d failures", checks, failures);
        if (failures != 0)
            $fatal(1, "logic testbench failed");
        $finish;
    end

endmodule
