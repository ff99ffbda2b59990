// Real-number loop plant around the logic

`timescale 1ns/1ps

module plant (
    input  logic [4:0] ratio,
    input  logic [7:0] code,
    input  logic [2:0] bank,
    input  logic [2:0] icp,
    input  logic [3:0] bal,
    input  logic [1:0] force_code,
    output logic       clk_ref,
    output logic       clk_div,
    output logic       late
);

    import plant_models::*;

    localparam real NEVER = 1.0e9;
    localparam real DIV_HIGH_S = 2e-9;

    // Set by the bench
    bit  running = 1'b0;
    bit  reference_on = 1'b1;
    bit  noise_on = 1'b1;
    real reference_scale = 1.0;
    real divider_max_hz = 1.0e12;
    real start_vtune = -1.0;
    int  seed = 1;
    bit  frozen = 1'b0;
    bit  align_request = 1'b0;
    bit  forced_detector = 1'b1;
    bit  level_sampler = 1'b0;
    bit  debug;

    initial debug = $test$plusargs("plant_debug");

    // Loop state, times in seconds
    real now;
    real v1;
    real v2;
    real phase_left;
    real ref_rise;
    real delayed_rise;
    real div_rise;
    real last_div_rise;
    real previous_div_rise;
    real reset_time;
    bit  up_on;
    bit  down_on;
    real up_start;
    real down_start;
    bit  stalled;
    bit  stale;
    logic [1:0] force_seen;
    logic [2:0] bank_seen;

    // Read by the bench
    real    vtune;
    real    error_s;
    longint comparisons = 0;
    longint div_edges = 0;
    longint ref_edges = 0;
    real    decision_error_s;

    // Plant constants, copied once because function calls are slow in Icarus
    // and the divider edge is solved twice a cycle
    real period;
    real t_reset_local;
    real vmid;
    real vdd_local;
    real tau;
    real share_c1;
    real c2_over_c1;
    real c2_local;
    real f0;
    real k1;
    real k2;
    real sampler_offset;
    real sampler_noise;

    task automatic copy_constants();
        period = 1.0 / f_ref();
        t_reset_local = t_reset();
        vdd_local = vdd();
        vmid = vdd_local / 2;
        tau = filter_tau();
        share_c1 = c1() / (c1() + c2());
        c2_over_c1 = c2() / c1();
        c2_local = c2();
        sampler_offset = sampler_offset_s();
        sampler_noise = sampler_noise_s();
    endtask

    task automatic select_band();
        f0 = plant_models::value[17 + bank_seen];
        k1 = plant_models::value[25 + bank_seen];
        k2 = plant_models::value[33 + bank_seen];
    endtask

    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // Time to the next divider edge from the present state. The oscillator's
    // cycles follow vtune = settled + swing x exp(-t / tau) in closed form.
    function automatic real next_div_time();
        real a, b, u, guess, decay, settled_part, square_part, cycles;
        if (stalled)
            return NEVER;
        u = v2 - vmid;
        guess = phase_left / (f0 + k1 * u + k2 * u * u);
        if (force_seen != 2'b00 || frozen)
            return now + guess;
        a = v1 + (v2 - v1) * (1 - share_c1) - vmid;
        b = share_c1 * (v2 - v1);
        for (int i = 0; i < 2; i++) begin
            decay = $exp(-guess / tau);
            settled_part = tau * (1 - decay);
            square_part = tau / 2 * (1 - decay * decay);
            cycles = f0 * guess + k1 * (a * guess + b * settled_part)
                   + k2 * (a * a * guess + 2 * a * b * settled_part + b * b * square_part);
            u = a + b * decay;
            guess = guess - (cycles - phase_left) / (f0 + k1 * u + k2 * u * u);
        end
        return now + guess;
    endfunction

    // Move the oscillator and filter on to time t
    task automatic advance(input real t);
        real dt, a, b, u, decay, settled_part, square_part;
        dt = t - now;
        if (dt > 0) begin
            if (force_seen != 2'b00 || frozen) begin
                u = v2 - vmid;
                if (!stalled)
                    phase_left -= (f0 + k1 * u + k2 * u * u) * dt;
            end else begin
                a = v1 + (v2 - v1) * (1 - share_c1) - vmid;
                b = share_c1 * (v2 - v1);
                decay = $exp(-dt / tau);
                if (!stalled) begin
                    settled_part = tau * (1 - decay);
                    square_part = tau / 2 * (1 - decay * decay);
                    phase_left -= f0 * dt + k1 * (a * dt + b * settled_part)
                                + k2 * (a * a * dt + 2 * a * b * settled_part + b * b * square_part);
                end
                v2 = vmid + a + b * decay;
                v1 = vmid + a - c2_over_c1 * b * decay;
            end
            now = t;
        end
        if (frozen) begin
            v1 = start_vtune;
            v2 = start_vtune;
        end else if (force_seen != 2'b00) begin
            v1 = forced_volts(force_seen);
            v2 = v1;
        end
        u = v2 - vmid;
        stalled = f0 + k1 * u + k2 * u * u > divider_max_hz;
        vtune = v2;
    endtask

    // Close the pump pulses and put their charge on C2
    task automatic detector_reset();
        real charge;
        charge = 0;
        if (up_on)
            charge += pump_up_a(icp, bal) * (now - up_start);
        if (down_on)
            charge -= pump_down_a(icp) * (now - down_start);
        if (force_seen == 2'b00 && !frozen) begin
            v2 = v2 + charge / c2_local;
            v2 = v2 < 0 ? 0 : v2 > vdd_local ? vdd_local : v2;
            v1 = v1 < 0 ? 0 : v1 > vdd_local ? vdd_local : v1;
        end
        up_on = 1'b0;
        down_on = 1'b0;
        vtune = v2;
    endtask

    // Sample the divider's level on the delayed reference, as the StrongARM
    // sampler does. It agrees with the sign of the detector's error in lock,
    // but far from lock it reads late except in the divider's high time.
    task automatic sample_level(input real t);
        real noise, sampled, rise, fall, margin, resolved;
        bit  high;
        noise = noise_on ? sampler_noise * gaussian() : 0.0;
        sampled = t + sampler_offset + noise;
        rise = div_rise <= sampled ? div_rise : last_div_rise <= sampled ? last_div_rise : previous_div_rise;
        high = sampled - rise <= DIV_HIGH_S;

        // Resolve from the nearest divider edge
        fall = rise + DIV_HIGH_S;
        margin = sampled - rise;
        if (div_rise > sampled && div_rise - sampled < margin)
            margin = div_rise - sampled;
        if (fall > sampled && fall - sampled < margin)
            margin = fall - sampled;
        if (sampled > fall && sampled - fall < margin)
            margin = sampled - fall;
        decision_error_s = high ? -margin : margin;
        resolved = t + 0.5 * period * reference_scale + sampler_delay_s(margin);
        late <= #((resolved - t) * 1e9) !high;
    endtask

    task automatic wait_until(input real t);
        real delay_ns;
        delay_ns = t * 1e9 - $realtime;
        if (delay_ns > 0)
            #(delay_ns);
    endtask

    initial begin
        clk_ref = 1'b0;
        clk_div = 1'b0;
        late = 1'b0;
        forever begin
            wait (running);

            // Start from the present time with vtune where the bench put it
            copy_constants();
            now = $realtime * 1e-9;
            v1 = start_vtune >= 0 ? start_vtune : vdd() / 2;
            v2 = v1;
            vtune = v2;
            if ((^ratio) === 1'bx)
                $fatal(1, "plant: the ratio is unknown at the start");
            phase_left = 2.0 * ratio;
            ref_rise = now + 1.0 / f_ref();
            delayed_rise = NEVER;
            reset_time = NEVER;
            up_on = 1'b0;
            down_on = 1'b0;
            stalled = 1'b0;
            error_s = 0;
            last_div_rise = -NEVER;
            previous_div_rise = -NEVER;
            force_seen = force_code;
            bank_seen = bank;
            select_band();
            stale = 1'b1;

            while (running) begin
                real t;
                int  kind;

                if (stale) begin
                    div_rise = next_div_time();
                    stale = 1'b0;
                end

                // Take the earliest event
                t = ref_rise;
                kind = 0;
                if (delayed_rise < t) begin t = delayed_rise; kind = 1; end
                if (reset_time < t)   begin t = reset_time;   kind = 2; end
                if (div_rise < t)     begin t = div_rise;     kind = 3; end
                if (t >= NEVER)
                    $fatal(1, "plant: no event left");

                if (debug)
                    $display("plant: t %.4f ns kind %0d v2 %.4f phase_left %.4f", t * 1e9, kind, v2, phase_left);
                if (kind >= 2) begin
                    advance(t);
                    stale = 1'b1;
                end
                wait_until(t);

                case (kind)
                    // Reference edge; the DTC takes the code standing now
                    0: begin
                        if ((^{code, bank, icp, bal, force_code}) === 1'bx)
                            $fatal(1, "plant: unknown control at a reference edge: code %b bank %b icp %b bal %b force %b",
                                   code, bank, icp, bal, force_code);
                        clk_ref = 1'b1;
                        clk_ref <= #(0.5e9 * period * reference_scale) 1'b0;
                        ref_edges++;

                        // Follow the controls that the logic set a cycle ago
                        if (force_code != force_seen || bank != bank_seen) begin
                            advance(t);
                            force_seen = force_code;
                            bank_seen = bank;
                            select_band();
                            advance(t);
                            stale = 1'b1;
                        end

                        // Run the detector and sampler while vtune is forced
                        // too, since only the pump is held off then and the
                        // logic aligns the divider on the sampler's decisions.
                        // A bench that reads no decision while forced may
                        // leave them out to save time.
                        if (force_seen == 2'b00 || frozen || forced_detector) begin
                            delayed_rise = t + dtc_delay_s(code);
                        end else begin
                            delayed_rise = NEVER;
                            up_on = 1'b0;
                            down_on = 1'b0;
                            reset_time = NEVER;
                        end
                        ref_rise = reference_on ? t + reference_scale * period : NEVER;

                        // Put the next divider edge on the delayed reference
                        if (align_request) begin
                            real u;
                            advance(t);
                            u = v2 - vmid;
                            phase_left = (f0 + k1 * u + k2 * u * u) * (delayed_rise - t);
                            up_on = 1'b0;
                            down_on = 1'b0;
                            reset_time = NEVER;
                            stale = 1'b1;
                            align_request = 1'b0;
                        end
                    end

                    // Delayed reference at the detector
                    1: begin
                        delayed_rise = NEVER;
                        if (level_sampler)
                            sample_level(t);
                        if (down_on && !up_on)
                            reset_time = t + t_reset_local;
                        if (!up_on) begin
                            up_on = 1'b1;
                            up_start = t;
                        end
                    end

                    // Detector reset: the charge goes on C2 and the sampler
                    // resolves the same pair of edges, held from the falling
                    // edge of the delayed reference
                    2: begin
                        real noise, resolved;
                        error_s = down_start - up_start;
                        comparisons++;
                        detector_reset();
                        reset_time = NEVER;
                        if (!level_sampler) begin
                            noise = noise_on ? sampler_noise * gaussian() : 0.0;
                            decision_error_s = error_s - sampler_offset - noise;
                            resolved = up_start + 0.5 * period * reference_scale + sampler_delay_s(decision_error_s);
                            if (resolved < t)
                                resolved = t;
                            late <= #((resolved - t) * 1e9) decision_error_s > 0;
                        end
                    end

                    // Divider edge; the modulus standing now governs the next cycle
                    3: begin
                        if ((^ratio) === 1'bx || ratio < 8)
                            $fatal(1, "plant: ratio %b at a divider edge", ratio);
                        phase_left = 2.0 * ratio;
                        clk_div = 1'b1;
                        clk_div <= #(DIV_HIGH_S * 1e9) 1'b0;
                        div_edges++;
                        previous_div_rise = last_div_rise;
                        last_div_rise = t;
                        if (force_seen == 2'b00 || frozen || forced_detector) begin
                            if (up_on && !down_on)
                                reset_time = t + t_reset_local;
                            if (!down_on) begin
                                down_on = 1'b1;
                                down_start = t;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
