// Real-number block models of the loop

`timescale 1ns/1ps

package plant_models;

    localparam int NAMES = 49;
    localparam int REQUIRED = 46;
    localparam int BALANCE_ZERO = 32;
    localparam real FIT_SPAN = 0.3;   // the model bench fits each band at vmid and vmid +- 0.3 V

    // Plant file values, in SI units, in the order of plant_name()
    real value [NAMES];

    // Defaults of the fields that older plant files lack
    function automatic real default_value(input int index);
        case (index)
            46:      return 1e-12;
            default: return 0.0;
        endcase
    endfunction

    function automatic string plant_name(input int index);
        if (index < 4)
            return index == 0 ? "f_ref" : index == 1 ? "vdd" : index == 2 ? "vtune_min" : "vtune_max";
        if (index < 12)
            return $sformatf("icp_a_code%0d", index - 4);
        case (index)
            12: return "cp_mismatch";
            13: return "t_reset_s";
            14: return "r_ohm";
            15: return "c1_f";
            16: return "c2_f";
            default: ;
        endcase
        if (index < 25)
            return $sformatf("band_f_vmid_hz_%0d", index - 17);
        if (index < 33)
            return $sformatf("band_kvco_hz_per_v_%0d", index - 25);
        if (index < 41)
            return $sformatf("band_kvco2_hz_per_v2_%0d", index - 33);
        case (index)
            41: return "dtc_offset_s";
            42: return "dtc_step_s";
            43: return "dtc_inl_s";
            44: return "sampler_offset_s";
            45: return "sampler_noise_s";
            46: return "bal_step_s";
            47: return "bias_offset_hz";
            default: return "bias_tau_s";
        endcase
    endfunction

    // Read a plant file. The first REQUIRED names must stand, the later ones
    // take their defaults, and no other name may stand.
    task automatic load_plant(input string path);
        int    file;
        int    fields;
        int    line_number;
        int    index;
        string line;
        string name;
        string extra;
        real   number;
        bit    seen [NAMES];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "plant: cannot open %s", path);
        foreach (seen[i]) begin
            seen[i] = 1'b0;
            value[i] = default_value(i);
        end
        line_number = 0;

        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                continue;
            line_number++;

            // Drop the comment and skip blank lines
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            name = "";
            extra = "";
            fields = $sscanf(line, "%s %g %s", name, number, extra);
            if (fields <= 0 || name == "")
                continue;
            if (fields != 2)
                $fatal(1, "plant: %s line %0d does not read as one name and one number", path, line_number);

            index = -1;
            for (int i = 0; i < NAMES; i++)
                if (plant_name(i) == name)
                    index = i;
            if (index < 0)
                $fatal(1, "plant: %s line %0d has the unknown name %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "plant: %s gives %s twice", path, name);
            seen[index] = 1'b1;
            value[index] = number;
        end
        $fclose(file);

        for (int i = 0; i < REQUIRED; i++)
            if (!seen[i])
                $fatal(1, "plant: %s lacks %s", path, plant_name(i));
        if (value[0] <= 0 || value[1] <= 0 || value[14] <= 0 || value[15] <= 0 || value[16] <= 0 || value[42] <= 0)
            $fatal(1, "plant: %s has a reference, supply, filter or DTC step that is not positive", path);
        if (value[46] < 0 || value[48] < 0)
            $fatal(1, "plant: %s has a negative balance step or bias time constant", path);
        for (int band = 0; band < 8; band++)
            if (value[25 + band] - 2 * FIT_SPAN * (value[33 + band] < 0 ? -value[33 + band] : value[33 + band]) <= 0)
                $fatal(1, "plant: %s has band %0d falling with vtune within %.1f V of vmid", path, band, FIT_SPAN);
        $display("plant: read %0d values from %s", NAMES, path);
    endtask

    // Change one value after loading, for the bench's corner cases
    task automatic set_value(input int index, input real number);
        value[index] = number;
    endtask

    function automatic real f_ref();
        return value[0];
    endfunction

    function automatic real vdd();
        return value[1];
    endfunction

    function automatic real vtune_min();
        return value[2];
    endfunction

    function automatic real vtune_max();
        return value[3];
    endfunction

    function automatic real t_reset();
        return value[13];
    endfunction

    // Band curve about vdd / 2. The quadratic holds only between the fit's
    // outer points, and beyond them the curve keeps the slope it has there,
    // because the fitted curvature turns the frequency down inside the window
    // at slow, where the oscillator bench reads a curve that still rises.
    function automatic real curve_hz(input real center_hz, input real kvco, input real kvco2, input real offset);
        real inner;
        inner = offset > FIT_SPAN ? FIT_SPAN : offset < -FIT_SPAN ? -FIT_SPAN : offset;
        return center_hz + kvco * inner + kvco2 * inner * inner + (kvco + 2 * kvco2 * inner) * (offset - inner);
    endfunction

    // Curve as a polynomial in the offset on one piece: below, inside or above the fit's span
    task automatic curve_piece(input real center_hz, input real kvco, input real kvco2, input int piece,
                               output real a0, output real a1, output real a2);
        if (piece == 0) begin
            a0 = center_hz;
            a1 = kvco;
            a2 = kvco2;
        end else begin
            a0 = center_hz - kvco2 * FIT_SPAN * FIT_SPAN;
            a1 = kvco + 2 * kvco2 * FIT_SPAN * piece;
            a2 = 0.0;
        end
    endtask

    // Cycles over dt of one piece while the offset is settled + swing x exp(-t / tau)
    function automatic real piece_cycles(input real a0, input real a1, input real a2, input real dt,
                                         input real settled, input real swing, input real tau);
        real decay, first, second;
        decay = $exp(-dt / tau);
        first = tau * (1 - decay);
        second = tau / 2 * (1 - decay * decay);
        return a0 * dt + a1 * (settled * dt + swing * first)
             + a2 * (settled * settled * dt + 2 * settled * swing * first + swing * swing * second);
    endfunction

    // Cycles of the whole curve over dt, split where the decaying offset crosses the span's ends
    function automatic real curve_cycles(input real center_hz, input real kvco, input real kvco2, input real dt,
                                         input real settled, input real swing, input real tau);
        real start, crossing, total, a0, a1, a2, ratio, last;
        int  piece;

        // Take the quadratic alone while both ends stay inside the span, as they do in lock
        last = settled + swing * $exp(-dt / tau);
        if (settled + swing <= FIT_SPAN && settled + swing >= -FIT_SPAN && last <= FIT_SPAN && last >= -FIT_SPAN)
            return piece_cycles(center_hz, kvco, kvco2, dt, settled, swing, tau);

        start = 0.0;
        total = 0.0;
        while (start < dt) begin
            real offset;

            // Find the next crossing of a span end on the way towards settled
            crossing = dt;
            for (int side = -1; side <= 1; side += 2) begin
                ratio = swing != 0 ? (side * FIT_SPAN - settled) / swing : 0.0;
                if (ratio > 0 && ratio < 1 && -tau * $ln(ratio) > start && -tau * $ln(ratio) < crossing)
                    crossing = -tau * $ln(ratio);
            end

            // Take the piece from the middle of the stretch, since a stretch can start on a span end
            offset = settled + swing * $exp(-(start + crossing) / 2 / tau);
            piece = offset > FIT_SPAN ? 1 : offset < -FIT_SPAN ? -1 : 0;
            curve_piece(center_hz, kvco, kvco2, piece, a0, a1, a2);
            total += piece_cycles(a0, a1, a2, crossing - start, settled, swing * $exp(-start / tau), tau);
            start = crossing;
        end
        return total;
    endfunction

    // Oscillator frequency along vtune
    function automatic real oscillator_hz(input int band, input real vtune);
        return curve_hz(value[17 + band], value[25 + band], value[33 + band], vtune - value[1] / 2);
    endfunction

    // Filter: charge shares from C2 into C1 through R
    function automatic real filter_tau();
        return value[14] * value[15] * value[16] / (value[15] + value[16]);
    endfunction

    function automatic real c1();
        return value[15];
    endfunction

    function automatic real c2();
        return value[16];
    endfunction

    // Pump currents with the up and down mismatch
    function automatic real pump_up_a(input int icp);
        return value[4 + icp] * (1 + value[12] / 2);
    endfunction

    function automatic real pump_down_a(input int icp);
        return value[4 + icp] * (1 - value[12] / 2);
    endfunction

    // Balance trim as net up charge a cycle, each step worth bal_step_s of
    // detector error at every Icp code, because the trim's current is mirrored
    // from the pump's own code-scaled reference
    function automatic real balance_charge_c(input int bal, input int icp);
        return (bal - BALANCE_ZERO) * value[46] * value[4 + icp];
    endfunction

    // Slow bias nodes of the oscillator: frequency offset at power-up and its
    // time constant, zero for a plant without them
    function automatic real bias_offset_hz();
        return value[47];
    endfunction

    function automatic real bias_tau_s();
        return value[48];
    endfunction

    // Forced vtune from the pump's ladder taps
    function automatic real forced_volts(input logic [1:0] force_code);
        case (force_code)
            2'b01:   return value[1] / 2;
            2'b10:   return value[1] / 2 - value[1] / 6;
            default: return value[1] / 2 + value[1] / 6;
        endcase
    endfunction

    // DTC delay with a bow-shaped INL
    function automatic real dtc_delay_s(input int code);
        real centred;
        centred = 2.0 * code / 255.0 - 1.0;
        return value[41] + code * value[42] + value[43] * (1 - centred * centred);
    endfunction

    function automatic real dtc_step_s();
        return value[42];
    endfunction

    function automatic real sampler_offset_s();
        return value[44];
    endfunction

    function automatic real sampler_noise_s();
        return value[45];
    endfunction

    // Sampler resolve time, which grows as the input shrinks
    function automatic real sampler_delay_s(input real error);
        real size, delay;
        size = error < 0 ? -error : error;
        if (size >= 10e-12)
            return 100e-12;
        if (size < 1e-18)
            return 4e-9;
        delay = 100e-12 + 150e-12 * $ln(10e-12 / size);
        return delay > 4e-9 ? 4e-9 : delay;
    endfunction

endpackage
