// Real-number loop plant around the logic

`timescale 1ns/1ps

// Loop filter: R in series with C1, and C2 across, where the pump's charge lands
module plant_filter (
    output real vtune
);

    import plant_models::*;

    real v1;
    real v2;
    real vmid;
    real rail;
    real tau;
    real share_c1;
    real c2_over_c1;
    real c2_farad;

    task automatic setup(input real volts);
        rail = vdd();
        vmid = rail / 2;
        tau = filter_tau();
        share_c1 = c1() / (c1() + c2());
        c2_over_c1 = c2() / c1();
        c2_farad = c2();
        hold(volts);
    endtask

    // Split vtune into the level it settles to and the part that decays
    function automatic real settled_offset();
        return v1 + (v2 - v1) * (1 - share_c1) - vmid;
    endfunction

    function automatic real decaying();
        return share_c1 * (v2 - v1);
    endfunction

    task automatic advance(input real dt);
        real settled, swing, decay;
        settled = settled_offset();
        swing = decaying();
        decay = $exp(-dt / tau);
        v2 = vmid + settled + swing * decay;
        v1 = vmid + settled - c2_over_c1 * swing * decay;
        vtune = v2;
    endtask

    task automatic add_charge(input real charge);
        v2 = v2 + charge / c2_farad;
        v2 = v2 < 0 ? 0 : v2 > rail ? rail : v2;
        v1 = v1 < 0 ? 0 : v1 > rail ? rail : v1;
        vtune = v2;
    endtask

    task automatic hold(input real volts);
        v1 = volts;
        v2 = volts;
        vtune = volts;
    endtask

endmodule

// Oscillator: band table, gain along vtune and the slow bias nodes
module plant_oscillator (
    output real hz
);

    import plant_models::*;

    real vmid;
    real band_hz;
    real kvco;
    real kvco2;
    real bias_hz;
    real bias_tau;

    task automatic setup(input int band);
        vmid = vdd() / 2;
        bias_hz = bias_offset_hz();
        bias_tau = bias_tau_s();
        select(band);
    endtask

    task automatic select(input int band);
        band_hz = plant_models::value[17 + band];
        kvco = plant_models::value[25 + band];
        kvco2 = plant_models::value[33 + band];
    endtask

    // Work the quadratic out in place inside the fit's span, because a call
    // into the package costs the slow plant's runs about a quarter of their time
    function automatic real at(input real volts);
        real offset;
        offset = volts - vmid;
        if (offset > FIT_SPAN || offset < -FIT_SPAN)
            return curve_hz(band_hz + bias_hz, kvco, kvco2, offset);
        return band_hz + bias_hz + kvco * offset + kvco2 * offset * offset;
    endfunction

    // Cycles over dt while vtune = vmid + settled + swing x exp(-t / tau)
    function automatic real cycles(input real dt, input real settled, input real swing, input real tau);
        real decay, first, second, last;
        decay = $exp(-dt / tau);
        last = settled + swing * decay;
        if (settled + swing > FIT_SPAN || settled + swing < -FIT_SPAN || last > FIT_SPAN || last < -FIT_SPAN)
            return curve_cycles(band_hz + bias_hz, kvco, kvco2, dt, settled, swing, tau);
        first = tau * (1 - decay);
        second = tau / 2 * (1 - decay * decay);
        return (band_hz + bias_hz) * dt + kvco * (settled * dt + swing * first)
             + kvco2 * (settled * settled * dt + 2 * settled * swing * first + swing * swing * second);
    endfunction

    // Let the bias offset decay, or clear it while the precharge switches are
    // on. A zero time constant means the nodes settle at once.
    task automatic advance_bias(input real dt, input bit precharged);
        if (precharged || bias_tau <= 0)
            bias_hz = 0.0;
        else
            bias_hz = bias_hz * $exp(-dt / bias_tau);
    endtask

    task automatic show(input real volts);
        hz = at(volts);
    endtask

endmodule

// Dividers: the divide-by-2 and the MMD, counted in oscillator cycles
module plant_dividers (
    output logic clk_div
);

    localparam real HIGH_NS = 2.0;

    real    cycles_left;
    real    rise = -1.0e9;
    real    last_rise = -1.0e9;
    real    previous_rise = -1.0e9;
    longint edges = 0;

    initial clk_div = 1'b0;

    task automatic reload(input int ratio);
        cycles_left = 2.0 * ratio;
    endtask

    task automatic count(input real cycles);
        cycles_left -= cycles;
    endtask

    task automatic edge_out(input real t, input int ratio);
        reload(ratio);
        clk_div = 1'b1;
        clk_div <= #(HIGH_NS) 1'b0;
        edges++;
        previous_rise = last_rise;
        last_rise = t;
    endtask

endmodule

// Detector: tristate flip-flops with a reset delay
module plant_detector;

    import plant_models::*;

    bit  up_on;
    bit  down_on;
    real up_start;
    real down_start;
    real reset_time;

    task automatic clear(input real never);
        up_on = 1'b0;
        down_on = 1'b0;
        reset_time = never;
    endtask

    task automatic reference_edge(input real t);
        if (down_on && !up_on)
            reset_time = t + t_reset();
        if (!up_on) begin
            up_on = 1'b1;
            up_start = t;
        end
    endtask

    task automatic divider_edge(input real t);
        if (up_on && !down_on)
            reset_time = t + t_reset();
        if (!down_on) begin
            down_on = 1'b1;
            down_start = t;
        end
    endtask

    // Pulse widths up to the reset, and the error that the pair of edges made
    task automatic reset(input real t, input real never, output real up_s, output real down_s);
        up_s = up_on ? t - up_start : 0.0;
        down_s = down_on ? t - down_start : 0.0;
        clear(never);
    endtask

endmodule

// Pump: charge a cycle from the pulse widths, the mismatch and the balance trim
module plant_pump;

    import plant_models::*;

    function automatic real charge(input real up_s, input real down_s, input int icp, input int bal);
        return pump_up_a(icp) * up_s - pump_down_a(icp) * down_s + balance_charge_c(bal, icp);
    endfunction

endmodule

// DTC: offset, gain and a bow-shaped INL
module plant_dtc;

    import plant_models::*;

    function automatic real delay(input int code);
        return dtc_delay_s(code);
    endfunction

endmodule

// Sampler: offset, noise and a resolve time that grows as the input shrinks
module plant_sampler (
    output logic late
);

    import plant_models::*;

    localparam real DIV_HIGH_S = 2e-9;

    bit  noise_on = 1'b1;
    int  seed = 1;
    real decision_error_s;

    initial late = 1'b0;

    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic real noise();
        return noise_on ? sampler_noise_s() * gaussian() : 0.0;
    endfunction

    // Decide on the detector's pair of edges, held from the falling edge of
    // the delayed reference
    task automatic decide(input real t, input real error_s, input real held_from);
        real resolved;
        decision_error_s = error_s - sampler_offset_s() - noise();
        resolved = held_from + sampler_delay_s(decision_error_s);
        if (resolved < t)
            resolved = t;
        late <= #((resolved - t) * 1e9) decision_error_s > 0;
    endtask

    // Sample the divider's level on the delayed reference instead. It agrees
    // with the detector's sign in lock, but far from lock it reads late
    // except in the divider's high time.
    task automatic sample_level(input real t, input real held_from, input real rise, input real last_rise,
                                input real previous_rise);
        real sampled, edge_time, fall, margin;
        bit  high;
        sampled = t + sampler_offset_s() + noise();
        edge_time = rise <= sampled ? rise : last_rise <= sampled ? last_rise : previous_rise;
        high = sampled - edge_time <= DIV_HIGH_S;
        fall = edge_time + DIV_HIGH_S;
        margin = sampled - edge_time;
        if (rise > sampled && rise - sampled < margin)
            margin = rise - sampled;
        if (fall > sampled && fall - sampled < margin)
            margin = fall - sampled;
        if (sampled > fall && sampled - fall < margin)
            margin = sampled - fall;
        decision_error_s = high ? -margin : margin;
        late <= #((held_from + sampler_delay_s(margin) - t) * 1e9) !high;
    endtask

endmodule

// Plant: the blocks above in one event loop
module plant (
    input  logic [4:0] ratio,
    input  logic [7:0] code,
    input  logic [2:0] bank,
    input  logic [2:0] icp,
    input  logic [5:0] bal,
    input  logic [1:0] force_code,
    input  logic       settle,
    input  logic       locked,
    output logic       clk_ref,
    output logic       clk_div,
    output logic       late
);

    import plant_models::*;

    localparam real NEVER = 1.0e9;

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
    bit  expect_lock = 1'b0;
    bit  check_window = 1'b1;
    bit  debug;

    // Read by the bench
    real    vtune;
    real    oscillator_hz;
    real    error_s;
    real    decision_error_s;
    longint comparisons = 0;
    longint div_edges;
    longint ref_edges = 0;
    int     assertion_failures = 0;

    // Event state, times in seconds
    real now;
    real period;
    real ref_rise;
    real delayed_rise;
    real div_rise;
    bit  stalled;
    bit  stale;
    bit  lock_seen;
    bit  holding;
    real window_low;
    real window_high;
    logic [1:0] force_seen;
    logic [2:0] bank_seen;

    plant_filter filter (.vtune (vtune));
    plant_oscillator oscillator (.hz (oscillator_hz));
    plant_dividers dividers (.clk_div (clk_div));
    plant_detector detector ();
    plant_pump pump ();
    plant_dtc dtc ();
    plant_sampler sampler (.late (late));

    initial debug = $test$plusargs("plant_debug");

    assign decision_error_s = sampler.decision_error_s;
    assign div_edges = dividers.edges;

    // Hold vtune while the pump's force is on or the bench freezes it
    task automatic follow_force();
        holding = force_seen != 2'b00 || frozen;
    endtask

    // Time of the next divider edge, by Newton's method on the oscillator's
    // cycles along the filter's decay
    function automatic real next_div_time();
        real guess, settled, swing, volts;
        if (stalled)
            return NEVER;
        guess = dividers.cycles_left / oscillator.at(vtune);
        if (holding)
            return now + guess;
        settled = filter.settled_offset();
        swing = filter.decaying();
        for (int i = 0; i < 2; i++) begin
            volts = filter.vmid + settled + swing * $exp(-guess / filter.tau);
            guess = guess - (oscillator.cycles(guess, settled, swing, filter.tau) - dividers.cycles_left)
                          / oscillator.at(volts);
        end
        return now + guess;
    endfunction

    // Move the oscillator, dividers and filter on to time t
    task automatic advance(input real t);
        real dt;
        dt = t - now;
        if (dt > 0) begin
            if (!stalled)
                dividers.count(holding ? oscillator.at(vtune) * dt
                                       : oscillator.cycles(dt, filter.settled_offset(), filter.decaying(), filter.tau));
            if (!holding)
                filter.advance(dt);
            if (oscillator.bias_hz != 0)
                oscillator.advance_bias(dt, settle);
            now = t;
        end
        if (frozen)
            filter.hold(start_vtune);
        else if (force_seen != 2'b00)
            filter.hold(forced_volts(force_seen));
        oscillator.show(vtune);
        stalled = oscillator_hz > divider_max_hz;
    endtask

    // Close the pump pulses and put their charge on the filter
    task automatic detector_reset(input real t);
        real up_s, down_s;
        error_s = detector.down_start - detector.up_start;
        comparisons++;
        detector.reset(t, NEVER, up_s, down_s);
        if (!holding)
            filter.add_charge(pump.charge(up_s, down_s, icp, bal));
    endtask

    task automatic wait_until(input real t);
        real delay_ns;
        delay_ns = t * 1e9 - $realtime;
        if (delay_ns > 0)
            #(delay_ns);
    endtask

    // Count a failed check; the bench adds the count to its failures
    task automatic fail(input string message);
        assertion_failures++;
        $display("plant: FAIL at %0t: %s", $realtime, message);
    endtask

    // Check the loop at each reference edge
    task automatic check_loop();
        if (locked) begin
            lock_seen = 1'b1;
            if (check_window && (vtune < window_low || vtune > window_high))
                fail($sformatf("vtune %.3f V outside its window in lock", vtune));
            if (code == 8'd0 || code == 8'd255)
                fail($sformatf("code %0d at an end of its range in lock", code));
        end else if (lock_seen && expect_lock) begin
            fail("lock dropped where the case holds it");
            lock_seen = 1'b0;
        end
        if ((^{code, bank, icp, bal, force_code, settle}) === 1'bx)
            $fatal(1, "plant: unknown control at a reference edge: code %b bank %b icp %b bal %b force %b settle %b",
                   code, bank, icp, bal, force_code, settle);
    endtask

    initial begin
        clk_ref = 1'b0;
        forever begin
            wait (running);

            // Start from the present time with vtune where the bench put it
            now = $realtime * 1e-9;
            period = 1.0 / f_ref();
            window_low = vtune_min();
            window_high = vtune_max();
            filter.setup(start_vtune >= 0 ? start_vtune : vdd() / 2);
            oscillator.setup(bank);
            sampler.noise_on = noise_on;
            sampler.seed = seed;
            if ((^ratio) === 1'bx)
                $fatal(1, "plant: the ratio is unknown at the start");
            dividers.reload(ratio);
            ref_rise = now + period;
            delayed_rise = NEVER;
            detector.clear(NEVER);
            stalled = 1'b0;
            error_s = 0;
            lock_seen = 1'b0;
            dividers.rise = NEVER;
            dividers.last_rise = -NEVER;
            dividers.previous_rise = -NEVER;
            force_seen = force_code;
            bank_seen = bank;
            follow_force();
            stale = 1'b1;

            while (running) begin
                real t;
                int  kind;

                // Follow a freeze set by the bench
                if (frozen != holding && force_seen == 2'b00)
                    follow_force();

                if (stale) begin
                    div_rise = next_div_time();
                    dividers.rise = div_rise;
                    stale = 1'b0;
                end

                // Take the earliest event
                t = ref_rise;
                kind = 0;
                if (delayed_rise < t)        begin t = delayed_rise;        kind = 1; end
                if (detector.reset_time < t) begin t = detector.reset_time; kind = 2; end
                if (div_rise < t)            begin t = div_rise;            kind = 3; end
                if (t >= NEVER)
                    $fatal(1, "plant: no event left");

                if (debug)
                    $display("plant: t %.4f ns kind %0d vtune %.4f cycles left %.4f", t * 1e9, kind, vtune,
                             dividers.cycles_left);
                if (kind >= 2) begin
                    advance(t);
                    stale = 1'b1;
                end
                wait_until(t);

                case (kind)
                    // Reference edge; the DTC takes the code standing now
                    0: begin
                        clk_ref = 1'b1;
                        clk_ref <= #(0.5e9 * period * reference_scale) 1'b0;
                        ref_edges++;
                        check_loop();

                        // Follow the controls that the logic set a cycle ago
                        if (force_code != force_seen || bank != bank_seen) begin
                            advance(t);
                            force_seen = force_code;
                            bank_seen = bank;
                            follow_force();
                            oscillator.select(bank_seen);
                            advance(t);
                            stale = 1'b1;
                        end

                        // Run the detector and sampler while vtune is forced
                        // too, because the logic aligns the divider on the
                        // sampler's decisions then. A case that reads no
                        // decision while forced may leave them out.
                        if (!holding || frozen || forced_detector) begin
                            delayed_rise = t + dtc.delay(code);
                        end else begin
                            delayed_rise = NEVER;
                            detector.clear(NEVER);
                        end
                        ref_rise = reference_on ? t + reference_scale * period : NEVER;

                        // Put the next divider edge on the delayed reference
                        if (align_request) begin
                            advance(t);
                            dividers.cycles_left = oscillator.at(vtune) * (delayed_rise - t);
                            detector.clear(NEVER);
                            stale = 1'b1;
                            align_request = 1'b0;
                        end
                    end

                    // Delayed reference at the detector
                    1: begin
                        delayed_rise = NEVER;
                        if (level_sampler)
                            sampler.sample_level(t, t + 0.5 * period * reference_scale, div_rise,
                                                 dividers.last_rise, dividers.previous_rise);
                        detector.reference_edge(t);
                    end

                    // Detector reset: the charge goes on the filter and the
                    // sampler resolves the same pair of edges
                    2: begin
                        detector_reset(t);
                        if (!level_sampler)
                            sampler.decide(t, error_s, detector.up_start + 0.5 * period * reference_scale);
                    end

                    // Divider edge; the modulus standing now governs the next cycle
                    3: begin
                        if ((^ratio) === 1'bx || ratio < 8)
                            $fatal(1, "plant: ratio %b at a divider edge", ratio);
                        dividers.edge_out(t, ratio);
                        if (!holding || frozen || forced_detector)
                            detector.divider_edge(t);
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
