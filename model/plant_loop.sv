// Cold start of the logic around the plant

`timescale 1ns/1ps

module plant_loop;

    import plant_models::*;

    logic       rst_n = 1'b1;
    logic       reg_write = 1'b0;
    logic [3:0] reg_address = '0;
    logic [15:0] reg_data = '0;
    logic       clk_ref, clk_div, late;
    logic [4:0] ratio;
    logic [7:0] code;
    logic [2:0] bank, icp;
    logic [5:0] bal;
    logic [1:0] force_code;
    logic       late_used, gain_up, gain_down, locked, settle;
    logic [7:0] status;
    logic [15:0] read_data;

    string plant_file;
    real   total_ratio;
    int    cycles;
    int    failures = 0;
    int    fraction;
    int    ratio_integer;

    lobbyclock_logic dut (
        .clk_div (clk_div), .clk_ref (clk_ref), .rst_n (rst_n), .late (late),
        .reg_write (reg_write), .reg_address (reg_address), .reg_data (reg_data),
        .ratio (ratio), .code (code), .bank (bank), .icp (icp), .bal (bal),
        .force_code (force_code), .late_used (late_used), .gain_up (gain_up),
        .gain_down (gain_down), .locked (locked), .settle (settle), .status (status),
        .reg_read_data (read_data)
    );

    plant loop (
        .ratio (ratio), .code (code), .bank (bank), .icp (icp), .bal (bal),
        .force_code (force_code), .settle (settle), .locked (locked), .clk_ref (clk_ref), .clk_div (clk_div),
        .late (late)
    );

    task automatic write_register(input int address, input int data);
        @(negedge clk_ref);
        reg_address = 4'(address);
        reg_data = 16'(data);
        reg_write = 1'b1;
        @(negedge clk_ref);
        reg_write = 1'b0;
    endtask

    task automatic fail(input string message);
        failures++;
        $display("plant_loop: FAIL at %0t: %s", $realtime, message);
    endtask

    initial begin
        int  lock_cycle;
        int  cycle;
        real vtune_low, vtune_high;

        if (!$value$plusargs("plant=%s", plant_file))
            $fatal(1, "plant_loop: give the plant file as +plant=PATH");
        if (!$value$plusargs("ratio=%g", total_ratio))
            total_ratio = 31.25;
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 40000;
        load_plant(plant_file);

        // Split the ratio over the divide-by-2 and the MMD
        ratio_integer = int'($floor(total_ratio / 2));
        fraction = int'($floor((total_ratio / 2 - ratio_integer) * 65536 + 0.5));
        $display("plant_loop: ratio %.5f, MMD %0d + %0d/65536, %0d reference cycles", total_ratio,
                 ratio_integer, fraction, cycles);

        #1 rst_n = 1'b0;
        loop.expect_lock = 1'b1;
        #1 loop.running = 1'b1;
        #20 rst_n = 1'b1;
        write_register(0, ratio_integer);
        write_register(1, fraction);
        write_register(2, 3'b110);

        // Run to lock, then hold it
        lock_cycle = -1;
        vtune_low = 10;
        vtune_high = -10;
        for (cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk_ref);
            if (lock_cycle < 0 && locked) begin
                lock_cycle = cycle;
                $display("plant_loop: locked after %0d reference cycles (%.2f us), band %0d, icp %0d, vtune %.3f V",
                         cycle, cycle / f_ref() * 1e6, bank, icp, loop.vtune);
            end
            if (lock_cycle >= 0) begin
                if (loop.vtune < vtune_low) vtune_low = loop.vtune;
                if (loop.vtune > vtune_high) vtune_high = loop.vtune;
            end
            if (cycle % 5000 == 4999)
                $display("plant_loop: cycle %0d, state locked %0b, status %b, gain %0d, bal %0d, vtune %.3f V, error %.1f ps",
                         cycle + 1, locked, status, dut.gain, bal, loop.vtune, loop.error_s * 1e12);
            if (loop.assertion_failures > 20)
                break;
        end

        // Count the plant's assertions with the run's own checks
        if (lock_cycle < 0)
            fail("no lock");
        else
            $display("plant_loop: vtune %.3f to %.3f V in lock", vtune_low, vtune_high);
        failures += loop.assertion_failures;
        $display("lock_cycles = %0d", lock_cycle);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
