// Divider frequency counter

`timescale 1ns/1ps

module freq_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk_div,
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             start,
    input  logic             long_window,
    output logic             busy,
    output logic             done,
    output logic [WIDTH-1:0] count,
    output logic             div_alive
);

    localparam int LONG_CYCLES  = 1024;
    localparam int SHORT_CYCLES = 256;

    logic [WIDTH-1:0] edges;
    logic [WIDTH-1:0] edges_gray;
    logic [WIDTH-1:0] gray_synced;
    logic [WIDTH-1:0] edges_seen;
    logic [WIDTH-1:0] edges_previous;
    logic [WIDTH-1:0] edges_base;
    logic [10:0]      timer;

    // Count divider edges, published in Gray code
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            edges      <= '0;
            edges_gray <= '0;
        end else begin
            edges      <= edges + 1'b1;
            edges_gray <= (edges + 1'b1) ^ ((edges + 1'b1) >> 1);
        end
    end

    // Cross to the reference clock
    synchronizer #(.WIDTH(WIDTH)) gray_sync (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .in    (edges_gray),
        .out   (gray_synced)
    );

    // Convert back to binary
    always_comb begin
        edges_seen = '0;
        for (int shift = 0; shift < WIDTH; shift++)
            edges_seen = edges_seen ^ (gray_synced >> shift);
    end

    // Flag a divider edge seen since the last reference edge
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            edges_previous <= '0;
            div_alive      <= 1'b0;
        end else begin
            edges_previous <= edges_seen;
            div_alive      <= edges_seen != edges_previous;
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
                timer      <= long_window ? 11'(LONG_CYCLES) : 11'(SHORT_CYCLES);
                edges_base <= edges_seen;
            end else if (busy) begin
                timer <= timer - 1'b1;
                if (timer == 11'd1) begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    count <= edges_seen - edges_base;
                end
            end
        end
    end

endmodule
