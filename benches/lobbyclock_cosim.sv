// Logic wrapper for ngspice co-simulation

`timescale 1ns/1ps

module lobbyclock_cosim #(
    parameter int unsigned FRAC = 40960,   // fraction of P = 15 + FRAC/65536 (31.25 gives 40960)
    parameter int          GAIN = 49648,   // DTC gain preset, 1/256 code steps per unit residue
    parameter int unsigned OFFSET = 254,   // DTC offset code
    parameter int unsigned BAND = 4,
    parameter int unsigned ICP = 3,
    parameter int unsigned BAL = 32,     // balance trim, 32 is zero trim
    parameter bit          START_LOCKED = 1, // 1: overrides put the logic straight into its running, locked state
    parameter bit          LMS = 1          // 1: gain LMS runs; 0: gain held at GAIN
) (
    input  logic       clk_div, clk_ref, rst_n, late,
    output logic [4:0] ratio,
    output logic [7:0] code,
    output logic [2:0] bank,
    output logic [2:0] icp,
    output logic [5:0] bal,
    output logic [1:0] force_code, // force0 is bit 0 (force is a keyword)
    output logic       late_used,  // decision latched at clk_div edge k: late = 1 when div came after ref_dly at detector comparison k - 1
    output logic       gain_up,    // one clk_div cycle high when the LMS raises the gain
    output logic       gain_down,  // one clk_div cycle high when the LMS lowers it
    output logic       locked,
    output logic       settle      // high through reset and bias settle; 0 from the first edge when START_LOCKED
);

    logic [7:0]  status;
    logic [15:0] read_data;

    // Load the presets as the registers' reset values, which is where
    // firmware writes would leave them, so they stand from the first edge
    lobbyclock_logic #(
        .RATIO        (15),
        .FRAC         (FRAC),
        .GAIN         (GAIN),
        .OFFSET       (OFFSET),
        .BAND         (BAND),
        .ICP          (ICP),
        .BAL          (BAL),
        .START_LOCKED (START_LOCKED),
        .LMS          (LMS)
    ) logic_top (
        .clk_div       (clk_div),
        .clk_ref       (clk_ref),
        .rst_n         (rst_n),
        .late          (late),
        .reg_write     (1'b0),
        .reg_address   (4'd0),
        .reg_data      (16'd0),
        .ratio         (ratio),
        .code          (code),
        .bank          (bank),
        .icp           (icp),
        .bal           (bal),
        .force_code    (force_code),
        .late_used     (late_used),
        .gain_up       (gain_up),
        .gain_down     (gain_down),
        .locked        (locked),
        .settle        (settle),
        .status        (status),
        .reg_read_data (read_data)
    );

    // Report progress to the bench every 10 reference cycles
    int unsigned reference_cycles = 0;

    always @(posedge clk_ref) begin
        reference_cycles <= reference_cycles + 1;
        if (reference_cycles % 10 == 9) begin
            $display("progress: %0d reference cycles", reference_cycles + 1);
            $fflush;
        end
    end

endmodule
