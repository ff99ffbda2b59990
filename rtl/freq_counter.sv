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

    logic [WIDTH-1:0] edges;
    logic [WIDTH-1:0] edges_next;
    logic [WIDTH-1:0] edges_gray;
    logic [WIDTH-1:0] gray_synced;
    logic [WIDTH-1:0] edges_decoded;
    logic [WIDTH-1:0] edges_seen;
    logic [WIDTH-1:0] gray_previous;
    logic [WIDTH-1:0] edges_base;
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
            busy       <= 1'b0;
            done       <= 1'b0;
            timer      <= '0;
            edges_base <= '0;
            count      <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy       <= 1'b1;
                timer      <= window == SHORT ? 12'd256 : window == LONG ? 12'd1024 : 12'd2048;
                edges_base <= edges_seen;
            end else if (busy) begin
                timer <= timer - 1'b1;
                if (timer == 12'd1) begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    count <= edges_seen - edges_base;
                end
            end
        end
    end

endmodule
