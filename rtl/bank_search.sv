// Oscillator band search

`timescale 1ns/1ps

module bank_search #(
    parameter int SETTLE_CYCLES = 16,
    parameter int STALL_BLANK   = 8
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        count_done,
    input  logic [13:0] count,
    input  logic        stall,
    output logic        count_start,
    output logic        count_long,
    output logic [2:0]  bank,
    output logic        done,
    output logic        no_bracket
);

    localparam logic [13:0] SHORT_TARGET = 14'd256;
    localparam logic [13:0] LONG_TARGET  = 14'd1024;

    typedef enum logic [2:0] {
        IDLE, COARSE_SETTLE, COARSE_COUNT, LOWER_SETTLE, LOWER_COUNT, UPPER_SETTLE, UPPER_COUNT, DECIDE
    } state_t;

    state_t      state;
    logic [2:0]  result;
    logic [2:0]  trial_bit;
    logic [4:0]  settle_left;
    logic [13:0] lower_count;
    logic [13:0] upper_count;
    logic        lower_stalled;
    logic        upper_stalled;
    logic [13:0] lower_distance;
    logic [13:0] upper_distance;
    logic        stall_seen;

    assign count_long = state == LOWER_COUNT || state == UPPER_COUNT;

    // Believe the stall level only once the watchdog has had time to clear
    // after a band change
    assign stall_seen = stall && (state == COARSE_COUNT || state == LOWER_COUNT || state == UPPER_COUNT
                                  || settle_left <= 5'(SETTLE_CYCLES - STALL_BLANK));

    // Distance of each neighbour from the target
    assign lower_distance = lower_count > LONG_TARGET ? lower_count - LONG_TARGET : LONG_TARGET - lower_count;
    assign upper_distance = upper_count > LONG_TARGET ? upper_count - LONG_TARGET : LONG_TARGET - upper_count;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            result        <= '0;
            trial_bit     <= '0;
            settle_left   <= '0;
            bank          <= '0;
            count_start   <= 1'b0;
            done          <= 1'b0;
            no_bracket    <= 1'b0;
            lower_count   <= '0;
            upper_count   <= '0;
            lower_stalled <= 1'b0;
            upper_stalled <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            case (state)
                IDLE: if (start) begin
                    result        <= '0;
                    trial_bit     <= 3'b100;
                    bank          <= 3'b100;
                    no_bracket    <= 1'b0;
                    lower_stalled <= 1'b0;
                    upper_stalled <= 1'b0;
                    settle_left   <= 5'(SETTLE_CYCLES);
                    state         <= COARSE_SETTLE;
                end

                // Try each bit from the top; a higher code is a slower band.
                // A stalled divider counts as a band too fast for it, and the
                // search leaves that band at once so the divider comes back.
                COARSE_SETTLE, COARSE_COUNT: if (stall_seen || (state == COARSE_COUNT && count_done)) begin
                    if (stall_seen || count > SHORT_TARGET)
                        result <= result | trial_bit;
                    if (trial_bit == 3'b001) begin
                        state <= LOWER_SETTLE;
                    end else begin
                        trial_bit <= trial_bit >> 1;
                        bank      <= (stall_seen || count > SHORT_TARGET ? result | trial_bit : result)
                                     | (trial_bit >> 1);
                        state     <= COARSE_SETTLE;
                    end
                    settle_left <= 5'(SETTLE_CYCLES);
                end else if (state == COARSE_SETTLE) begin
                    if (settle_left == 0) begin
                        count_start <= 1'b1;
                        state       <= COARSE_COUNT;
                    end else begin
                        settle_left <= settle_left - 1'b1;
                    end
                end

                // Count the two neighbours on the long window
                LOWER_SETTLE: if (stall_seen) begin
                    lower_stalled <= 1'b1;
                    settle_left   <= 5'(SETTLE_CYCLES);
                    if (result == 3'b111)
                        state <= DECIDE;
                    else
                        state <= UPPER_SETTLE;
                end else begin
                    bank <= result;
                    if (settle_left == 0) begin
                        count_start <= 1'b1;
                        state       <= LOWER_COUNT;
                    end else begin
                        settle_left <= settle_left - 1'b1;
                    end
                end

                LOWER_COUNT: if (stall_seen || count_done) begin
                    lower_stalled <= stall_seen;
                    lower_count   <= count;
                    settle_left   <= 5'(SETTLE_CYCLES);
                    if (result == 3'b111)
                        state <= DECIDE;
                    else
                        state <= UPPER_SETTLE;
                end

                UPPER_SETTLE: if (stall_seen) begin
                    upper_stalled <= 1'b1;
                    state         <= DECIDE;
                end else begin
                    bank <= result + 1'b1;
                    if (settle_left == 0) begin
                        count_start <= 1'b1;
                        state       <= UPPER_COUNT;
                    end else begin
                        settle_left <= settle_left - 1'b1;
                    end
                end

                UPPER_COUNT: if (stall_seen || count_done) begin
                    upper_stalled <= stall_seen;
                    upper_count   <= count;
                    state         <= DECIDE;
                end

                // Keep the band whose vmid frequency lies nearest the target.
                // An end band that misses at vmid is kept too, because the
                // sequencer judges its reach at the window's end.
                DECIDE: begin
                    done  <= 1'b1;
                    state <= IDLE;
                    if (result == 3'b111) begin
                        bank       <= result;
                        no_bracket <= lower_stalled;
                    end else if (lower_stalled) begin
                        bank       <= result + 1'b1;
                        no_bracket <= upper_stalled;
                    end else if (upper_stalled || lower_distance <= upper_distance) begin
                        bank <= result;
                    end else begin
                        bank <= result + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
