// Divider frequency counter

`timescale 1ns/1ps

module freq_counter #(
    parameter int WIDTH = 14
) (
    input  logic             clk_div,
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             start,
    input  logic [1:0]       window,
    output logic             busy,
    output logic             done,
    output logic [WIDTH-1:0] count,
    output logic             div_alive
);

    localparam logic [1:0] SHORT = 2'd0;
    localparam logic [1:0] LONG  = 2'd1;

    // Split the subtraction with the shorter half on top, since that half
    // also carries the Gray decode
    localparam int HIGH = WIDTH / 2 - 1;
    localparam int LOW  = WIDTH - HIGH;

    logic [WIDTH-1:0] edges;
    logic [WIDTH-1:0] edges_next;
    logic [WIDTH-1:0] edges_gray;
    logic [WIDTH-1:0] gray_synced;
    logic [WIDTH-1:0] edges_decoded;
    logic [WIDTH-1:0] edges_seen;
    logic [WIDTH-1:0] gray_previous;
    logic [WIDTH-1:0] edges_base;
    logic [HIGH-1:0]  base_high_next;
    logic [HIGH-1:0]  high_difference;
    logic [HIGH-1:0]  high_borrowed;
    logic [LOW:0]     low_difference;
    logic [WIDTH-1:0] difference;
    logic [11:0]      timer;

    // Count divider edges, published in Gray code
    assign edges_next = edges + 1'b1;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            edges      <= '0;
            edges_gray <= '0;
        end else begin
            edges      <= edges_next;
            edges_gray <= edges_next ^ (edges_next >> 1);
        end
    end

    // Cross to the reference clock
    synchronizer #(.WIDTH(WIDTH)) gray_sync (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .in    (edges_gray),
        .out   (gray_synced)
    );

    // Convert back to binary and register the result, since the XOR chain
    // is too long to feed the subtraction in the same cycle at slow
    for (genvar index = 0; index < WIDTH; index++) begin : decode
        assign edges_decoded[index] = ^gray_synced[WIDTH-1:index];
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            edges_seen <= '0;
        else
            edges_seen <= edges_decoded;
    end

    // Subtract the high half a cycle ahead, from the decoded count that
    // edges_seen takes at the same edge, both as it is and with a borrow. The
    // borrowed one subtracts base_high_next (the base's high half plus one,
    // held from the start), so no adder lies between the two results and
    // synthesis cannot chain them.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            high_difference <= '0;
            high_borrowed   <= '0;
        end else begin
            high_difference <= edges_decoded[WIDTH-1:LOW] - edges_base[WIDTH-1:LOW];
            high_borrowed   <= edges_decoded[WIDTH-1:LOW] - base_high_next;
        end
    end

    // Subtract the low half and pick the high half on its borrow
    assign low_difference = {1'b0, edges_seen[LOW-1:0]} - {1'b0, edges_base[LOW-1:0]};
    assign difference = {low_difference[LOW] ? high_borrowed : high_difference, low_difference[LOW-1:0]};

    // Flag a divider edge seen since the last reference edge, on the Gray
    // code itself so the flag keeps the synchroniser's latency alone
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_previous <= '0;
            div_alive     <= 1'b0;
        end else begin
            gray_previous <= gray_synced;
            div_alive     <= gray_synced != gray_previous;
        end
    end

    // Time the window in reference cycles
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            busy           <= 1'b0;
            done           <= 1'b0;
            timer          <= '0;
            edges_base     <= '0;
            base_high_next <= HIGH'(1);
            count          <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy           <= 1'b1;
                timer          <= window == SHORT ? 12'd256 : window == LONG ? 12'd1024 : 12'd2048;
                edges_base     <= edges_seen;
                base_high_next <= edges_seen[WIDTH-1:LOW] + 1'b1;
            end else if (busy) begin
                timer <= timer - 1'b1;
                if (timer == 12'd1) begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    count <= difference;
                end
            end
        end
    end

endmodule
