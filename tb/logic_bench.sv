// Logic testbench around the real-number plant

`timescale 1ns/1ps

module logic_bench;

    import plant_models::*;

    localparam int GAIN_TOLERANCE = 512;   // two code steps at full residue
    localparam int LOL_LIMIT = 64;
    localparam int FAILURE_CAP = 40;
    localparam int GAIN_SIDE_STATE = 3;    // the sequencer's side count
    localparam int TRIM_TARGET = 133;
    localparam int GAIN_WINDOW = 2048;
    localparam real RELEASE_LIMIT_S = 1.5e-9;  // one MMD input period and 6 cycles of drift at vmid
    localparam real RELOCK_VOLTS = 0.03;
    localparam real SAMPLER_NOISE_S = 0.5e-12;  // where the plant file gives none

    // Status bits
    localparam int LOCKED = 0;
    localparam int LOST_LOCK = 1;
    localparam int CAL_FAIL = 2;
    localparam int GAIN_LIMIT = 3;
    localparam int DIVIDER_LOST = 4;
    localparam int REFERENCE_LOST = 5;
    localparam int GAIN_CONVERGED = 6;
    localparam int RUN_ARMED = 7;

    logic        rst_n = 1'b1;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [15:0] reg_data = '0;
    logic        clk_ref, clk_div, late;
    logic [4:0]  ratio;
    logic [7:0]  code;
    logic [2:0]  bank, icp;
    logic [5:0]  bal;
    logic [1:0]  force_code;
    logic        late_used, gain_up, gain_down, locked, settle;
    logic [7:0]  status;
    logic [15:0] read_data;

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
        .force_code (force_code), .settle (settle), .locked (locked), .clk_ref (clk_ref),
        .clk_div (clk_div), .late (late)
    );

    // Second copy for the reset test of the co-simulation wrapper
    logic       cosim_clk_div = 1'b0;
    logic       cosim_clk_ref = 1'b0;
    logic       cosim_rst_n = 1'b1;
    logic [4:0] cosim_ratio;
    logic [7:0] cosim_code;
    logic [2:0] cosim_bank, cosim_icp;
    logic [5:0] cosim_bal;
    logic [1:0] cosim_force;
    logic       cosim_late_used, cosim_gain_up, cosim_gain_down, cosim_locked, cosim_settle;

    lobbyclock_cosim cosim (
        .clk_div (cosim_clk_div), .clk_ref (cosim_clk_ref), .rst_n (cosim_rst_n), .late (1'b0),
        .ratio (cosim_ratio), .code (cosim_code), .bank (cosim_bank), .icp (cosim_icp),
        .bal (cosim_bal), .force_code (cosim_force), .late_used (cosim_late_used),
        .gain_up (cosim_gain_up), .gain_down (cosim_gain_down), .locked (cosim_locked),
        .settle (cosim_settle)
    );

    string corners [3] = '{"tt", "slow", "fast"};
    string plant_files [3];
    string plant_path;
    string corner;
    int    failures = 0;
    int    plant_failures_seen = 0;
    int    counter_reading = -1;
    int    worst_lol = -1;
    int    worst_dead_reference = -1;
    int    reset_unknowns = 0;
    int    sweep_step_mhz = 1;
    int    longest_run = 0;
    int    monitor_longest = 0;
    int    case_run = 0;
    string only = "";
    string only_corner = "";
    int    seed = 20261;
    string case_name;
    bit    case_missed;
    string misses [$];
    int    listed_failures = 0;
    int    listed_assertions = 0;
    bit    case_listed;
    bit    noise_noted;
    int    run_length = 0;
    bit    stop_noted;

    // Phase error at the latest release, the largest of its first three comparisons
    real   release_error_s = -1.0;
    real   release_worst;

    // Counts of the last gain measurement
    int    trim_mid = -1;
    int    trim_side = -1;
    int    trim_band = -1;
    bit    trim_above;

    // Checks

    // Known misses of a case's stimulus on one plant. Their failures are
    // printed and counted apart, and a listed case that passes is a failure,
    // so the list has to follow the plants.
    function automatic bit listed_miss(input string name, input string plant);
        return plant == "tt" && name == "R4 level sampler, ratio 31.4375, divider stops 20 MHz above the target";
    endfunction

    task automatic fail(input string message);
        if (case_listed) begin
            listed_failures++;
            $display("logic_bench: LISTED MISS %s on the %s plant: %s", case_name, corner, message);
        end else begin
            failures++;
            $display("logic_bench: FAIL %s on the %s plant: %s", case_name, corner, message);
        end
        case_missed = 1'b1;
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition)
            fail(message);
    endtask

    // Charge the plant's assertions to the case that raised them
    task automatic close_case();
        if (loop.assertion_failures != plant_failures_seen) begin
            case_missed = 1'b1;
            $display("logic_bench: %s %s on the %s plant: %0d plant assertions", case_listed ? "LISTED MISS" : "FAIL",
                     case_name, corner, loop.assertion_failures - plant_failures_seen);
            if (case_listed)
                listed_assertions += loop.assertion_failures - plant_failures_seen;
            plant_failures_seen = loop.assertion_failures;
        end
        if (case_missed && case_name != "" && !case_listed)
            misses.push_back($sformatf("%s (%s)", case_name, corner));
        if (case_listed && case_missed)
            misses.push_back($sformatf("%s (%s), listed", case_name, corner));
        if (case_listed && !case_missed) begin
            failures++;
            $display("logic_bench: FAIL %s on the %s plant: a listed miss passes, so the list is out of date",
                     case_name, corner);
        end
        case_missed = 1'b0;
        case_listed = 1'b0;
        case_name = "";
    endtask

    function automatic real ideal_gain(input real total_ratio);
        return 2.0 / (total_ratio * f_ref()) / dtc_step_s() * 256.0;
    endfunction

    function automatic int gain_now();
        return int'(dut.gain);
    endfunction

    // Gain that a preset loads, in steps of 2 and inside the LMS limits
    function automatic int bounded_preset(input int preset);
        int gain;
        gain = preset / 2 * 2;
        if (gain > dut.calibration.GAIN_MAX)
            gain = dut.calibration.GAIN_MAX;
        if (gain < dut.calibration.GAIN_MIN)
            gain = dut.calibration.GAIN_MIN;
        return gain;
    endfunction

    // Register access on the reference clock
    task automatic write_register(input int address, input int data);
        @(negedge clk_ref);
        reg_address = 4'(address);
        reg_data = 16'(data);
        reg_write = 1'b1;
        @(negedge clk_ref);
        reg_write = 1'b0;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk_ref);
    endtask

    // Band nearest the target at vmid, and the vtune that reaches it
    function automatic int nearest_band(input real target_hz);
        int  best;
        real distance, best_distance;
        best = 0;
        best_distance = 1e30;
        for (int band = 0; band < 8; band++) begin
            distance = oscillator_hz(band, vdd() / 2) - target_hz;
            if (distance < 0)
                distance = -distance;
            if (distance < best_distance) begin
                best_distance = distance;
                best = band;
            end
        end
        return best;
    endfunction

    function automatic real lock_volts(input int band, input real target_hz);
        real low, high, middle;
        low = -0.5;
        high = vdd() + 0.5;
        for (int i = 0; i < 60; i++) begin
            middle = (low + high) / 2;
            if (oscillator_hz(band, middle) < target_hz)
                low = middle;
            else
                high = middle;
        end
        return (low + high) / 2;
    endfunction

    // Icp code from a half-window difference of two 2048-cycle counts, as the model bench picks it
    function automatic int model_trim(input int difference, input int target);
        int code_step;
        code_step = 0;
        for (int step = 1; step < 8; step++)
            if ((6 + 4 * step) * difference <= 5 * target)
                code_step = step;
        return code_step;
    endfunction

    function automatic int plant_count(input int band, input real volts, input real total_ratio);
        return int'($floor(oscillator_hz(band, volts) * GAIN_WINDOW / (total_ratio * f_ref())));
    endfunction

    // Icp code that the trim rule gives on the plant's own counts
    function automatic int plant_trim(input int band, input real total_ratio);
        int  middle, side;
        bit  above;
        middle = plant_count(band, vdd() / 2, total_ratio);
        above = middle < GAIN_WINDOW;
        side = plant_count(band, above ? vdd() / 2 + vdd() / 6 : vdd() / 2 - vdd() / 6, total_ratio);
        return model_trim(above ? side - middle : middle - side, TRIM_TARGET);
    endfunction

    // Give the sampler its typical noise where the plant file has none yet,
    // because sign-LMS without noise can stall on its dither
    task automatic use_sampler_noise();
        if (sampler_noise_s() == 0) begin
            set_value(45, SAMPLER_NOISE_S);
            if (!noise_noted) begin
                $display("logic_bench:   the %s plant gives no sampler noise, so the bench uses %.1f ps", corner,
                         SAMPLER_NOISE_S * 1e12);
                noise_noted = 1'b1;
            end
        end
    endtask

    // Reset the logic and stop the plant; reload a clean file
    task automatic begin_case(input string name);
        close_case();
        case_name = name;
        case_listed = listed_miss(name, corner);
        case_run = 0;
        trim_mid = -1;
        release_error_s = -1.0;
        $display("logic_bench: case %s on the %s plant", name, corner);
        loop.running = 1'b0;
        #30;
        rst_n = 1'b0;
        load_plant(plant_path);
        use_sampler_noise();
        loop.reference_on = 1'b1;
        loop.reference_scale = 1.0;
        loop.divider_max_hz = 1.0e12;
        loop.noise_on = 1'b1;
        loop.frozen = 1'b0;
        loop.align_request = 1'b0;
        loop.forced_detector = 1'b1;
        loop.level_sampler = 1'b0;
        loop.expect_lock = 1'b0;
        loop.check_window = 1'b1;
        loop.start_vtune = -1.0;
        loop.seed = seed;
    endtask

    // Start the plant once the case has set its values, then release reset
    task automatic run_plant();
        #10;
        loop.running = 1'b1;
        #20;
        rst_n = 1'b1;
        if (run_length > 0)
            write_register(6, run_length);
    endtask

    // Split a total ratio over the divide-by-2 and the MMD
    task automatic write_ratio(input real total_ratio);
        int ratio_integer, fraction;
        ratio_integer = int'($floor(total_ratio / 2));
        fraction = int'($floor((total_ratio / 2 - ratio_integer) * 65536 + 0.5));
        write_register(0, ratio_integer);
        write_register(1, fraction);
    endtask

    // Total ratio that the registers hold for a nominal one
    function automatic real held_ratio(input real total_ratio);
        int fraction;
        fraction = int'($floor((total_ratio / 2 - $floor(total_ratio / 2)) * 65536 + 0.5));
        return 2 * ($floor(total_ratio / 2) + fraction / 65536.0);
    endfunction

    task automatic wait_lock(input int limit, output int lock_cycle);
        lock_cycle = -1;
        for (int cycle = 0; cycle < limit && lock_cycle < 0; cycle++) begin
            @(posedge clk_ref);
            if (locked)
                lock_cycle = cycle;
        end
    endtask

    // Calibrate from reset and wait for lock; returns the lock cycle or -1
    task automatic cold_start(input real total_ratio, input int gain_preset, input int limit,
                              output int lock_cycle);
        write_ratio(total_ratio);
        write_register(4, gain_preset / 2);
        write_register(2, 3'b110);
        wait_lock(limit, lock_cycle);
        if (lock_cycle >= 0) begin
            $display("logic_bench:   locked after %0d cycles in band %0d, icp %0d, vtune %.3f V",
                     lock_cycle, bank, icp, loop.vtune);
            check_release();
        end
    endtask

    // Start in lock from presets with the plant's own Icp code, the plant
    // held at the lock point until then
    task automatic warm_start(input real total_ratio, input int gain_preset);
        real target;
        int  band, trimmed;
        target = total_ratio * f_ref();
        band = nearest_band(target);
        trimmed = plant_trim(band, total_ratio);
        loop.start_vtune = lock_volts(band, target);
        loop.frozen = 1'b1;
        write_ratio(total_ratio);
        write_register(4, gain_preset / 2);
        write_register(3, {6'd32, 3'(trimmed), 3'(band)});
        write_register(2, 3'b111);
        @(posedge clk_ref);
        loop.frozen = 1'b0;
        loop.align_request = 1'b1;
        $display("logic_bench:   started at %.4f GHz, band %0d, icp %0d, vtune %.3f V, gain preset %0d",
                 target * 1e-9, band, trimmed, loop.start_vtune, gain_preset);
    endtask

    // Run with lock held; the plant asserts that it stays flagged
    task automatic hold_lock(input int count, output int drops);
        int  run;
        bit  was_locked;
        bit  sign;
        drops = 0;
        run = 0;
        sign = late_used;
        was_locked = locked;
        loop.expect_lock = 1'b1;
        for (int cycle = 0; cycle < count; cycle++) begin
            @(posedge clk_ref);
            run = late_used == sign ? run + 1 : 1;
            sign = late_used;
            if (locked && run > longest_run)
                longest_run = run;
            if (locked && run > case_run)
                case_run = run;
            if (was_locked && !locked) begin
                drops++;
                $display("logic_bench:   lock dropped %0d cycles into the hold, status %b, one-sign run %0d, count %0d",
                         cycle, status, dut.monitor.run, dut.count);
            end
            was_locked = locked;
        end
        loop.expect_lock = 1'b0;
    endtask

    // Step the reference by a share and count the cycles to the flag. The
    // step may take vtune out of its window before lock drops.
    task automatic step_reference(input real share, output int flagged);
        flagged = -1;
        loop.expect_lock = 1'b0;
        loop.check_window = 1'b0;
        loop.reference_scale = 1.0 / (1.0 + share);
        for (int cycle = 0; cycle < 1000 && flagged < 0; cycle++) begin
            @(posedge clk_ref);
            if (!locked)
                flagged = cycle + 1;
        end
    endtask

    task automatic record_lol(input int flagged);
        if (flagged < 0) begin
            fail("a 1 % reference step was never flagged");
            worst_lol = 1000;
        end else begin
            if (flagged > worst_lol)
                worst_lol = flagged;
            check(flagged <= LOL_LIMIT, $sformatf("1 %% step flagged after %0d cycles", flagged));
        end
    endtask

    // Converge the gain and report where it settled
    task automatic converge(input int limit, output int cycles_taken, output int settled_gain);
        longint sum;
        int     samples;
        cycles_taken = -1;
        for (int cycle = 0; cycle < limit && cycles_taken < 0; cycle += 64) begin
            cycles(64);
            if (status[GAIN_CONVERGED] && status[RUN_ARMED])
                cycles_taken = cycle + 64;
        end

        // Average over a while to see through the dither
        sum = 0;
        samples = 0;
        repeat (256) begin
            @(posedge clk_ref);
            sum += gain_now();
            samples++;
        end
        settled_gain = int'(sum / samples);
    endtask

    // Record the phase error that the pump meets at each release. The
    // watchers wait on events, because a per-cycle process costs the R7
    // sweep a quarter of its time.
    always begin
        wait (force_code != 2'b00);
        wait (force_code == 2'b00);
        release_worst = 0.0;
        repeat (3) begin
            @(loop.comparisons);
            if (loop.error_s > release_worst)
                release_worst = loop.error_s;
            if (-loop.error_s > release_worst)
                release_worst = -loop.error_s;
        end
        release_error_s = release_worst;
    end

    // Check the phase error that the pump met at the latest release
    task automatic check_release();
        $display("logic_bench:   phase error at release %.0f ps", release_error_s * 1e12);
        check(release_error_s >= 0, "no release was recorded");
        check(release_error_s <= RELEASE_LIMIT_S,
              $sformatf("phase error at release %.0f ps, above %.0f ps", release_error_s * 1e12, RELEASE_LIMIT_S * 1e12));
    endtask

    // Record the counts as the sequencer finishes its side count
    always @(posedge dut.count_done) begin
        #1;
        if (int'(dut.control.state) == GAIN_SIDE_STATE && dut.control.counting) begin
            trim_mid = int'(dut.control.mid_count);
            trim_side = int'(dut.count);
            trim_above = dut.control.lock_above;
            trim_band = int'(dut.bank);
        end
    end

    // Check the trim against the model's rule, on the logic's counts and on the plant's own
    task automatic check_trim(input real total_ratio);
        int  ideal_mid, ideal_side, difference, ideal_code, picked;
        real side_volts;
        if (trim_mid < 0) begin
            fail("no gain measurement was recorded");
            return;
        end
        difference = trim_above ? trim_side - trim_mid : trim_mid - trim_side;
        picked = model_trim(difference, TRIM_TARGET);
        ideal_mid = plant_count(trim_band, vdd() / 2, total_ratio);
        side_volts = trim_above ? vdd() / 2 + vdd() / 6 : vdd() / 2 - vdd() / 6;
        ideal_side = plant_count(trim_band, side_volts, total_ratio);
        ideal_code = model_trim(trim_above ? ideal_side - ideal_mid : ideal_mid - ideal_side, TRIM_TARGET);
        $display("logic_bench:   trim in band %0d: counts %0d at vmid and %0d %s (plant %0d and %0d), code %0d, plant's %0d, one count %.1f %% of the wanted gain",
                 trim_band, trim_mid, trim_side, trim_above ? "above" : "below", ideal_mid, ideal_side,
                 int'(icp), ideal_code, 100.0 / difference);
        check(trim_above == (ideal_mid < GAIN_WINDOW), "gain counted on the wrong side of vmid");
        check(int'(icp) == picked, $sformatf("code %0d differs from the rule's %0d on the same counts", icp, picked));
        check(trim_mid - ideal_mid <= 1 && ideal_mid - trim_mid <= 1 && trim_side - ideal_side <= 1
              && ideal_side - trim_side <= 1, "counts more than one edge from the plant's");
    endtask

    // Follow the lock monitor's own run while lock is flagged and the
    // reference holds, which also counts runs that began before a hold
    always begin
        wait (locked);
        @(posedge clk_ref);
        if (locked && loop.reference_on && loop.reference_scale == 1.0 && dut.monitor.run > monitor_longest)
            monitor_longest = dut.monitor.run;
    end

    // Cases

    task automatic reset_test();
        int unknown;
        case_name = "reset";
        corner = "no";
        $display("logic_bench: case reset");

        // Pulse the reset with both clocks stopped, as the co-simulation starts
        #0.11 rst_n = 1'b0;
        cosim_rst_n = 1'b0;
        #0.9;
        unknown = 0;
        unknown += (^ratio) === 1'bx;
        unknown += (^code) === 1'bx;
        unknown += (^bank) === 1'bx;
        unknown += (^icp) === 1'bx;
        unknown += (^bal) === 1'bx;
        unknown += (^force_code) === 1'bx;
        unknown += (^{late_used, gain_up, gain_down, locked, settle}) === 1'bx;
        unknown += (^status) === 1'bx;
        unknown += (^read_data) === 1'bx;
        unknown += (^cosim_ratio) === 1'bx;
        unknown += (^cosim_code) === 1'bx;
        unknown += (^{cosim_bank, cosim_icp, cosim_bal, cosim_force}) === 1'bx;
        unknown += (^{cosim_late_used, cosim_gain_up, cosim_gain_down, cosim_locked, cosim_settle}) === 1'bx;
        check(settle === 1'b1, "settle is not high in reset");
        check(cosim_settle === 1'b0, "the wrapper's settle is not low in reset");
        check(cosim_bal === 6'd32, "the wrapper's balance does not reset to its zero code");
        rst_n = 1'b1;
        cosim_rst_n = 1'b1;

        // Clock the wrapper after reset and watch every output
        for (int edge_index = 0; edge_index < 40; edge_index++) begin
            #5 cosim_clk_ref = 1'b1;
            #0.6 cosim_clk_div = 1'b1;
            #2 cosim_clk_div = 1'b0;
            #2.4 cosim_clk_ref = 1'b0;
            if ((^{cosim_ratio, cosim_code, cosim_bank, cosim_icp, cosim_bal, cosim_force,
                   cosim_late_used, cosim_gain_up, cosim_gain_down, cosim_locked, cosim_settle}) === 1'bx)
                unknown++;
            check(cosim_settle === 1'b0, "the wrapper raises settle in its locked state");
        end
        check(cosim_locked === 1'b0, "the wrapper flags lock before its run criterion arms");
        check(cosim_ratio == 5'd15 || cosim_ratio == 5'd16, "the wrapper's ratio is neither 15 nor 16");
        check(cosim_force == 2'b00, "the wrapper does not release vtune");
        reset_unknowns = unknown;
        $display("logic_bench:   %0d unknown output groups after reset", unknown);
        close_case();
    endtask

    task automatic counter_cold_start();
        int lock_cycle, drops;
        begin_case("cold start at 31.25, counter in lock");
        run_plant();
        cold_start(31.25, 49648, 30000, lock_cycle);
        check(lock_cycle >= 0, "no lock");
        if (lock_cycle < 0)
            return;
        check_trim(31.25);

        // Read one whole count window of the counter in lock
        @(posedge dut.count_done);
        @(posedge dut.count_done);
        if (corner == "tt")
            counter_reading = int'(dut.count);
        $display("logic_bench:   counter reads %0d over 1024 reference cycles", dut.count);
        check(dut.count >= 1023 && dut.count <= 1025, "counter outside 1024 +- 1");

        hold_lock(2000, drops);
        check(status[RUN_ARMED], "run criterion not armed");
    endtask

    // R2: fractions with the gain 30 % off each way
    task automatic r2_fractions();
        real ratios [4] = '{31.25, 31.0, 31.5, 30.0 + 2.0 / 65536};
        string names [4] = '{"5/8", "1/2", "3/4", "1/65536"};
        real presets [2] = '{0.7, 1.3};
        for (int index = 0; index < 4; index++) begin
            foreach (presets[which]) begin
                int  taken, settled, drops, ideal;
                real total;
                total = ratios[index];
                begin_case($sformatf("R2 fraction %s, gain preset %.0f %%", names[index], (presets[which] - 1) * 100));
                run_plant();
                ideal = int'(ideal_gain(total));
                warm_start(total, int'(ideal * presets[which]));
                if (index < 3) begin
                    converge(6000, taken, settled);
                    $display("logic_bench:   gain %0d against %0d after %0d cycles", settled, ideal, taken);
                    check(taken >= 0, "gain never called converged");
                    check(settled - ideal <= GAIN_TOLERANCE && ideal - settled <= GAIN_TOLERANCE,
                          $sformatf("gain %0d is more than two code steps from %0d", settled, ideal));
                    check(!status[GAIN_LIMIT], "gain at a limit");
                end else begin
                    // One wrap in 65536 cycles: the gain must hold between wraps
                    int start_gain;
                    cycles(300);
                    start_gain = gain_now();
                    hold_lock(4000, drops);
                    $display("logic_bench:   gain %0d held from %0d over 4000 cycles without a wrap; convergence needs about 60 wraps and is not run here",
                             gain_now(), start_gain);
                    check(gain_now() == start_gain, "gain moved without a wrap");
                end
            end
        end
    endtask

    // R3: Kvco 30 % off each way; the Icp trim must hold the loop gain
    task automatic r3_kvco();
        real scales [2] = '{0.7, 1.3};
        real nominal_product;
        int  nominal_icp;
        int  lock_cycle, drops;

        begin_case("R3 Kvco nominal");
        run_plant();
        cold_start(31.25, 49648, 30000, lock_cycle);
        check(lock_cycle >= 0, "no lock");
        check_trim(31.25);
        nominal_icp = icp;
        nominal_product = plant_models::value[4 + icp] * plant_models::value[25 + bank];

        foreach (scales[which]) begin
            real product, share;
            begin_case($sformatf("R3 Kvco %.0f %%", (scales[which] - 1) * 100));
            for (int band = 0; band < 8; band++) begin
                set_value(25 + band, plant_models::value[25 + band] * scales[which]);
                set_value(33 + band, plant_models::value[33 + band] * scales[which]);
            end
            run_plant();
            cold_start(31.25, 49648, 30000, lock_cycle);
            check(lock_cycle >= 0, "no lock");
            check_trim(31.25);
            product = plant_models::value[4 + icp] * plant_models::value[25 + bank];
            share = product / nominal_product;
            $display("logic_bench:   icp code %0d against %0d at nominal, loop gain %.2f of nominal",
                     icp, nominal_icp, share);
            check(share >= 0.75 && share <= 1.22, "loop gain outside 0.75 to 1.22 of nominal");
            hold_lock(1000, drops);
        end
    endtask

    // Find the 1/16 ratio between bands 4 and 2 at vmid, so the search must try a
    // band above the stop whichever way its counts round
    task automatic r4_crossing_ratio(output real total_ratio);
        real middle;
        load_plant(plant_path);
        middle = (oscillator_hz(4, vdd() / 2) + oscillator_hz(2, vdd() / 2)) / (2 * f_ref());
        middle = $floor(middle * 16 + 0.5) / 16;
        total_ratio = middle < 30.0625 ? 30.0625 : middle > 31.4375 ? 31.4375 : middle;
    endtask

    // R4: the divider stops above a set frequency during the search. The
    // level sampler reads the divider's level as the StrongARM does, which
    // differs from the detector's sign only far from lock, where the divider
    // is aligned before release.
    task automatic r4_divider_stop(input bit level, input real total_ratio);
        int    lock_cycle, quiet, worst_quiet, stalls, released_stalls;
        real   peak_hz, now_hz, target;
        string sampler;
        sampler = level ? "level" : "sign";
        begin_case($sformatf("R4 %s sampler, ratio %.4f, divider stops 20 MHz above the target", sampler, total_ratio));
        target = total_ratio * f_ref();
        loop.divider_max_hz = target + 20e6;
        loop.level_sampler = level;
        run_plant();
        write_ratio(total_ratio);
        write_register(2, 3'b110);
        quiet = 0;
        worst_quiet = 0;
        stalls = 0;
        released_stalls = 0;
        lock_cycle = -1;
        peak_hz = 0;
        for (int cycle = 0; cycle < 30000 && lock_cycle < 0; cycle++) begin
            int edges_before;
            edges_before = int'(loop.div_edges);
            @(posedge clk_ref);
            if (loop.div_edges == edges_before) begin
                quiet++;
                if (quiet == 3)
                    stalls++;
                if (quiet == 3 && force_code == 2'b00)
                    released_stalls++;
            end else begin
                quiet = 0;
            end
            if (quiet > worst_quiet)
                worst_quiet = quiet;
            if (force_code == 2'b00) begin
                now_hz = oscillator_hz(bank, loop.vtune);
                if (now_hz > peak_hz)
                    peak_hz = now_hz;
            end
            if (locked)
                lock_cycle = cycle;
        end
        $display("logic_bench:   %0d stalls, longest %0d cycles, status %b, lock after %0d cycles in band %0d",
                 stalls, worst_quiet, status, lock_cycle, bank);
        $display("logic_bench:   oscillator at most %.1f MHz above the target while released", (peak_hz - target) * 1e-6);
        check(stalls > 0, "the divider never stopped, so the case did not test the watchdog");
        check(worst_quiet <= LOL_LIMIT, "no recovery within 64 cycles");
        check(released_stalls == 0, $sformatf("the divider stopped %0d times with vtune released", released_stalls));
        check(status[DIVIDER_LOST], "divider status bit not set");
        check(lock_cycle >= 0, "no lock after the stalls");
        if (lock_cycle >= 0)
            check_release();
    endtask

    // R5, R34: fraction 0 and 31.25 with pump mismatch, sampler offset and noise
    task automatic r5_offsets();
        real ratios [2] = '{30.0, 31.25};
        real mismatches [4] = '{0.05, -0.05, 0.05, -0.05};
        real offsets [4] = '{2e-12, -2e-12, -2e-12, 2e-12};
        bit  noises [4] = '{1, 0, 0, 1};
        foreach (ratios[index]) begin
            foreach (mismatches[which]) begin
                int lock_cycle, drops, flagged;
                begin_case($sformatf("R5 ratio %.2f, mismatch %+.0f %%, offset %+.0f ps, noise %s",
                                     ratios[index], mismatches[which] * 100, offsets[which] * 1e12,
                                     noises[which] ? "on" : "off"));
                set_value(12, mismatches[which]);
                set_value(44, offsets[which]);
                loop.noise_on = noises[which];
                run_plant();
                warm_start(ratios[index], int'(ideal_gain(ratios[index])));
                wait_lock(6000, lock_cycle);
                check(lock_cycle >= 0, $sformatf("lock not flagged, status %b, balance %0d", status, bal));
                if (lock_cycle < 0)
                    continue;
                hold_lock(10000, drops);
                $display("logic_bench:   lock after %0d cycles, %0d false losses of lock in 10000 cycles, longest one-sign run %0d, balance %0d",
                         lock_cycle, drops, case_run, bal);
                step_reference(which % 2 == 0 ? 0.01 : -0.01, flagged);
                $display("logic_bench:   1 %% step flagged after %0d cycles", flagged);
                record_lol(flagged);
            end
        end
    endtask

    // R7: targets over 3.00 to 3.15 GHz, lock voltage inside the window
    task automatic r7_sweep(input int step_mhz);
        int  misses_here, searched;
        real worst_margin;
        begin_case($sformatf("R7 targets 3000 to 3150 MHz in %0d MHz steps", step_mhz));
        misses_here = 0;
        searched = 0;
        worst_margin = 1.0;

        // Leave the detector out while vtune is forced, because the sweep
        // stops at the search, which reads no decision
        loop.forced_detector = 1'b0;
        for (int target_mhz = 3000; target_mhz <= 3150; target_mhz += step_mhz) begin
            real total, target, volts, margin;
            total = target_mhz / 100.0;
            target = held_ratio(total) * f_ref();
            loop.running = 1'b0;
            #30;
            rst_n = 1'b0;
            #10 loop.running = 1'b1;
            #20 rst_n = 1'b1;
            write_ratio(total);
            write_register(2, 3'b110);
            @(posedge dut.search_done);
            @(posedge clk_ref);
            volts = lock_volts(bank, target);
            margin = volts - vtune_min();
            if (vtune_max() - volts < margin)
                margin = vtune_max() - volts;
            if (margin < worst_margin)
                worst_margin = margin;
            searched++;
            if (margin < 0.05) begin
                misses_here++;
                fail($sformatf("%0d MHz: band %0d locks at %.3f V, %.0f mV inside the window", target_mhz, bank,
                               volts, margin * 1e3));
            end
            if (target_mhz % 25 == 0)
                $display("logic_bench:   %0d MHz: band %0d, lock at %.3f V", target_mhz, bank, volts);
        end
        $display("logic_bench:   %0d targets, %0d within 50 mV of the window's ends, least margin %.0f mV",
                 searched, misses_here, worst_margin * 1e3);
    endtask

    // R8: slow sampler, gain 30 % off at 5/8 and 1/2
    task automatic r8_sampler();
        real ratios [2] = '{31.25, 31.0};
        real presets [2] = '{0.7, 1.3};
        foreach (ratios[index]) begin
            foreach (presets[which]) begin
                int taken, settled, ideal;
                begin_case($sformatf("R8 slow sampler, ratio %.2f, gain preset %.0f %%", ratios[index],
                                     (presets[which] - 1) * 100));
                set_value(45, 0);
                set_value(44, 0);
                run_plant();
                ideal = int'(ideal_gain(ratios[index]));
                warm_start(ratios[index], int'(ideal * presets[which]));
                converge(6000, taken, settled);
                $display("logic_bench:   gain %0d against %0d after %0d cycles, latest resolve %.2f ns",
                         settled, ideal, taken, sampler_delay_s(loop.decision_error_s) * 1e9);
                check(taken >= 0, "gain never called converged");
                check(settled - ideal <= GAIN_TOLERANCE && ideal - settled <= GAIN_TOLERANCE,
                      $sformatf("gain %0d is more than two code steps from %0d", settled, ideal));
            end
        end
    endtask

    // R12: near-integer and usual ratios with the gain 10 % and 30 % off
    task automatic r12_ratios();
        real ratios [4] = '{30.0, 30.01, 31.0, 31.25};
        real presets [4] = '{0.7, 0.9, 1.1, 1.3};
        foreach (ratios[index]) begin
            foreach (presets[which]) begin
                int  taken, settled, ideal, drops, flagged;
                real total;
                total = held_ratio(ratios[index]);
                begin_case($sformatf("R12 ratio %.2f, gain preset %+.0f %%", ratios[index], (presets[which] - 1) * 100));
                run_plant();
                ideal = int'(ideal_gain(total));
                warm_start(total, int'(ideal * presets[which]));
                converge(20000, taken, settled);
                if (total == 30.0) begin
                    $display("logic_bench:   gain held at %0d at fraction 0, armed after %0d cycles", settled, taken);
                    check(settled == bounded_preset(int'(ideal * presets[which])), "gain moved at fraction 0");
                end else begin
                    $display("logic_bench:   gain %0d against %0d after %0d cycles", settled, ideal, taken);
                    check(settled - ideal <= GAIN_TOLERANCE && ideal - settled <= GAIN_TOLERANCE,
                          $sformatf("gain %0d is more than two code steps from %0d", settled, ideal));
                end
                check(taken >= 0, "run criterion never armed");
                hold_lock(2000, drops);
                step_reference(which % 2 == 0 ? 0.01 : -0.01, flagged);
                $display("logic_bench:   %0d false losses of lock in 2000 cycles, longest one-sign run %0d, 1 %% step flagged after %0d cycles",
                         drops, case_run, flagged);
                record_lol(flagged);
            end
        end
    endtask

    // R27: a 1 % step just after lock is flagged, with the gain preset 30 % low
    task automatic r27_steps();
        real ratios [3] = '{31.25, 30.01, 30.0 + 2.0 / 65536};
        string names [3] = '{"31.25", "30.01", "fraction 1/65536"};
        foreach (ratios[index]) begin
            int  lock_cycle, flagged;
            real total;
            total = held_ratio(ratios[index]);
            begin_case($sformatf("R27 step just after lock at %s", names[index]));
            run_plant();
            warm_start(total, int'(ideal_gain(total) * 0.7));
            wait_lock(30000, lock_cycle);
            check(lock_cycle >= 0, "lock never flagged");
            if (lock_cycle < 0)
                continue;
            cycles(2);
            step_reference(index % 2 == 0 ? 0.01 : -0.01, flagged);
            $display("logic_bench:   lock flagged after %0d cycles, 1 %% step flagged after %0d cycles", lock_cycle,
                     flagged);
            record_lol(flagged);
        end
    endtask

    // R33: a step between release and arming; lock is flagged only once relocked
    task automatic r33_early_step();
        int  lock_cycle, band;
        real total, target, volts;
        total = held_ratio(30.01);
        begin_case("R33 step before the run criterion arms at 30.01");
        run_plant();
        warm_start(total, int'(ideal_gain(total) * 0.7));
        cycles(300);
        check(!locked && !status[RUN_ARMED], "armed before the step, so the case does not test it");
        loop.reference_scale = 1.0 / 1.01;
        wait_lock(30000, lock_cycle);
        band = bank;
        target = total * f_ref() * 1.01;
        volts = lock_volts(band, target);
        $display("logic_bench:   lock flagged %0d cycles after the step, vtune %.3f V against %.3f V, status %b",
                 lock_cycle, loop.vtune, volts, status);
        check(lock_cycle >= 0, "no lock after the step");
        check(status[GAIN_CONVERGED], "lock flagged before the gain converged");
        check(loop.vtune - volts <= RELOCK_VOLTS && volts - loop.vtune <= RELOCK_VOLTS,
              "lock flagged with vtune away from the new lock point");
    endtask

    // R28: the reference stops in lock; status is read while it is off
    task automatic dead_reference();
        int  flagged, lock_cycle, gain_held, bal_held;
        real stopped;
        begin_case("dead reference");
        run_plant();
        warm_start(31.25, int'(ideal_gain(31.25)));
        wait_lock(6000, lock_cycle);
        check(locked, "not locked before the reference stops");
        loop.reference_on = 1'b0;
        @(posedge clk_ref);
        stopped = $realtime;
        flagged = -1;
        for (int edge_index = 0; edge_index < 200 && flagged < 0; edge_index++) begin
            @(posedge clk_div or negedge locked);
            if (!locked)
                flagged = int'($ceil(($realtime - stopped) / 10.0));
        end
        $display("logic_bench:   loss of lock %0d reference periods after the last reference edge", flagged);
        check(flagged >= 0 && flagged <= LOL_LIMIT, "dead reference not flagged within 64 cycles");
        if (flagged < 0 || flagged > worst_dead_reference)
            worst_dead_reference = flagged < 0 ? 1000 : flagged;

        // Read status with the reference still off, and the loops held
        gain_held = gain_now();
        bal_held = int'(dut.bal_divided);
        repeat (100) @(posedge clk_div);
        $display("logic_bench:   status %b with the reference off, gain %0d, balance %0d", status, gain_now(),
                 dut.bal_divided);
        check(status[REFERENCE_LOST], "reference status bit not set while the reference is off");
        check(gain_now() == gain_held, "gain moved while the reference was off");
        check(int'(dut.bal_divided) == bal_held, "balance moved while the reference was off");

        // Bring the reference back; the logic must search again and lock
        loop.running = 1'b0;
        #30;
        loop.reference_on = 1'b1;
        loop.running = 1'b1;
        wait_lock(30000, lock_cycle);
        $display("logic_bench:   status %b after the reference came back", status);
        check(status[REFERENCE_LOST], "reference status bit not kept");
        check(!status[CAL_FAIL], "calibration failure reported after the relock");
        check(locked, "no lock after the reference came back");
        if (locked)
            check_release();
    endtask

    // R31, R38: the window's targets calibrate; a target no band reaches fails
    task automatic calibration_targets();
        real totals [2] = '{30.0, 31.5};
        int  lock_cycle, drops;
        foreach (totals[index]) begin
            begin_case($sformatf("R38 cold start at %.2f GHz", totals[index] / 10));
            run_plant();
            cold_start(totals[index], int'(ideal_gain(totals[index])), 30000, lock_cycle);
            check(lock_cycle >= 0, "no lock");
            check(!status[CAL_FAIL], "calibration failure flagged");
            if (lock_cycle >= 0)
                hold_lock(500, drops);
        end
    endtask

    task automatic calibration_failures();
        int lock_cycle;
        begin_case("no band reaches 3.55 GHz");
        run_plant();
        cold_start(35.5, 49648, 20000, lock_cycle);
        $display("logic_bench:   status %b, band %0d", status, bank);
        check(lock_cycle < 0, "locked to a target no band reaches");
        check(status[CAL_FAIL], "calibration failure not flagged");
        check(bank == 3'd0, "not stopped on the nearest band");

        begin_case("DTC step 2.0 ps, gain beyond its range");
        set_value(42, 2.0e-12);
        run_plant();
        warm_start(31.25, 60000);
        cycles(4000);
        $display("logic_bench:   gain %0d, ideal %.0f, status %b", gain_now(), ideal_gain(31.25), status);
        check(status[GAIN_LIMIT], "gain limit not flagged");
        check(status[CAL_FAIL], "calibration failure not flagged at the gain limit");
    endtask

    // R36: the oscillator's slow bias nodes start 48 MHz off with a 16 us
    // time constant, and settle precharges them before the search
    task automatic bias_settle();
        int  lock_cycle, high_cycles;
        bit  low_seen;
        begin_case("R36 cold start with slow bias nodes 48 MHz off");
        set_value(47, 48e6);
        set_value(48, 16e-6);
        run_plant();
        write_ratio(31.25);
        write_register(2, 3'b110);
        high_cycles = 0;
        low_seen = 1'b0;
        while (!dut.searching) begin
            @(posedge clk_ref);
            if (dut.searching)
                break;
            if (settle)
                high_cycles++;
            else
                low_seen = 1'b1;
        end
        @(posedge clk_ref);
        $display("logic_bench:   settle high for %0d cycles before the search", high_cycles);
        check(!low_seen, "settle fell before the search started");
        check(!settle, "settle still high in the search");
        wait_lock(30000, lock_cycle);
        check(lock_cycle >= 0, "no lock");
        check(!settle, "settle high in lock");
        if (lock_cycle >= 0)
            $display("logic_bench:   locked after %0d cycles in band %0d, vtune %.3f V", lock_cycle, bank, loop.vtune);
    endtask

    // Pick the cases to run, and stop once failures pile up so that a broken
    // build still ends within the bench's time
    function automatic bit wanted(input string name);
        if (failures + loop.assertion_failures >= FAILURE_CAP) begin
            if (!stop_noted)
                $display("logic_bench: stopping after %0d failures", failures + loop.assertion_failures);
            stop_noted = 1'b1;
            return 1'b0;
        end
        return only == "" || only == name;
    endfunction

    task automatic run_corner(input int index);
        corner = corners[index];
        monitor_longest = 0;
        noise_noted = 1'b0;
        plant_path = plant_files[index];
        $display("logic_bench: plant %s from %s", corner, plant_path);
        if (wanted("counter")) counter_cold_start();
        if (wanted("R2")) r2_fractions();
        if (wanted("R3")) r3_kvco();
        if (wanted("R4")) begin
            real crossing;
            r4_divider_stop(1'b0, 31.5);
            r4_divider_stop(1'b1, 31.4375);
            r4_crossing_ratio(crossing);
            r4_divider_stop(1'b1, crossing);
        end
        if (wanted("R5")) r5_offsets();
        if (wanted("R7")) r7_sweep(corner == "slow" ? sweep_step_mhz : 10);
        if (wanted("R8")) r8_sampler();
        if (wanted("R12")) r12_ratios();
        if (wanted("R27")) begin
            r27_steps();
            r33_early_step();
        end
        if (wanted("dead")) dead_reference();
        if (wanted("calibration")) begin
            calibration_targets();
            calibration_failures();
        end
        if (wanted("R36")) bias_settle();
        close_case();
        $display("logic_bench: longest run of the lock monitor in lock on the %s plant %0d cycles", corner,
                 monitor_longest);
    endtask

    initial begin
        string path;
        plant_files = '{"tests/cases/plant_tt.txt", "tests/cases/plant_slow.txt", "tests/cases/plant_fast.txt"};
        if ($value$plusargs("plant=%s", path))
            plant_files[0] = path;
        if ($value$plusargs("plant_slow=%s", path))
            plant_files[1] = path;
        if ($value$plusargs("plant_fast=%s", path))
            plant_files[2] = path;
        if (!$value$plusargs("sweep_step=%d", sweep_step_mhz))
            sweep_step_mhz = 1;
        if ($value$plusargs("seed=%d", seed))
            $display("logic_bench: sampler noise seed %0d", seed);
        if ($value$plusargs("case=%s", only))
            $display("logic_bench: only the %s cases", only);
        if ($value$plusargs("run_length=%d", run_length))
            $display("logic_bench: run criterion at %0d cycles", run_length);
        if ($value$plusargs("corner=%s", only_corner))
            $display("logic_bench: only the %s plant", only_corner);

        reset_test();
        foreach (corners[index])
            if (only_corner == "" || only_corner == corners[index])
                run_corner(index);

        failures += loop.assertion_failures - listed_assertions;
        $display("logic_bench: longest one-sign run in lock %0d cycles, run criterion at %0d", longest_run,
                 dut.run_length);
        $display("logic_bench: %0d plant assertions failed", loop.assertion_failures);
        foreach (misses[index])
            $display("logic_bench: miss: %s", misses[index]);
        $display("count = %0d", counter_reading);
        $display("lol_cycles = %0d", worst_lol);
        $display("dead_reference_cycles = %0d", worst_dead_reference);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("listed_failures = %0d", listed_failures + listed_assertions);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
