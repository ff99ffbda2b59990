// Register block

`timescale 1ns/1ps

module regs #(
    parameter int unsigned RATIO_RESET      = 15,
    parameter int unsigned FRACTION_RESET   = 40960,
    parameter int          GAIN_RESET       = 49648,
    parameter int unsigned OFFSET_RESET     = 254,
    parameter int unsigned BAND_RESET       = 4,
    parameter int unsigned ICP_RESET        = 3,
    parameter int unsigned BAL_RESET        = 32,
    parameter bit          START_LOCKED     = 0,
    parameter bit          LMS_RESET        = 1,
    parameter int unsigned RUN_LENGTH_RESET = 57,
    parameter int unsigned ICP_TARGET_RESET = 133
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,

    output logic [4:0]  ratio_integer,
    output logic [15:0] fraction,
    output logic [16:0] gain_preset,
    output logic [7:0]  offset,
    output logic [2:0]  band_preset,
    output logic [2:0]  icp_preset,
    output logic [5:0]  bal_preset,
    output logic        run_presets,
    output logic        lms_enable,
    output logic        restart,
    output logic [7:0]  run_length,
    output logic [7:0]  icp_target,

    input  logic [7:0]  status,
    input  logic [2:0]  bank,
    input  logic [2:0]  icp,
    input  logic [5:0]  bal,
    input  logic [15:0] gain,
    input  logic signed [9:0] phase_sum,
    input  logic [13:0] count
);

    localparam logic [3:0] RATIO      = 4'd0;
    localparam logic [3:0] FRACTION   = 4'd1;
    localparam logic [3:0] CONTROL    = 4'd2;
    localparam logic [3:0] PRESETS    = 4'd3;
    localparam logic [3:0] GAIN       = 4'd4;
    localparam logic [3:0] OFFSET     = 4'd5;
    localparam logic [3:0] RUN_LENGTH = 4'd6;
    localparam logic [3:0] ICP_TARGET = 4'd7;
    localparam logic [3:0] STATUS     = 4'd8;
    localparam logic [3:0] RESULTS    = 4'd9;
    localparam logic [3:0] GAIN_NOW   = 4'd10;
    localparam logic [3:0] PHASE_SUM  = 4'd11;
    localparam logic [3:0] COUNT      = 4'd12;

    // Write port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio_integer <= 5'(RATIO_RESET);
            fraction      <= 16'(FRACTION_RESET);
            gain_preset   <= 17'(GAIN_RESET);
            offset        <= 8'(OFFSET_RESET);
            band_preset   <= 3'(BAND_RESET);
            icp_preset    <= 3'(ICP_RESET);
            bal_preset    <= 6'(BAL_RESET);
            run_presets   <= START_LOCKED;
            lms_enable    <= LMS_RESET;
            restart       <= 1'b0;
            run_length    <= 8'(RUN_LENGTH_RESET);
            icp_target    <= 8'(ICP_TARGET_RESET);
        end else begin
            restart <= 1'b0;
            if (write) begin
                case (address)
                    RATIO:      ratio_integer <= write_data[4:0];
                    FRACTION:   fraction      <= write_data;
                    CONTROL:    {restart, lms_enable, run_presets} <= write_data[2:0];
                    PRESETS:    {bal_preset, icp_preset, band_preset} <= write_data[11:0];
                    GAIN:       gain_preset   <= {write_data, 1'b0};
                    OFFSET:     offset        <= write_data[7:0];
                    RUN_LENGTH: run_length    <= write_data[7:0];
                    ICP_TARGET: icp_target    <= write_data[7:0];
                    default: ;
                endcase
            end
        end
    end

    // Read port, registered. Gain and results from the divider clock are
    // quasi-static. Both gains are read and written in 1/128 code step.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                RATIO:      read_data <= {11'd0, ratio_integer};
                FRACTION:   read_data <= fraction;
                CONTROL:    read_data <= {14'd0, lms_enable, run_presets};
                PRESETS:    read_data <= {4'd0, bal_preset, icp_preset, band_preset};
                GAIN:       read_data <= 16'(gain_preset >> 1);
                OFFSET:     read_data <= {8'd0, offset};
                RUN_LENGTH: read_data <= {8'd0, run_length};
                ICP_TARGET: read_data <= {8'd0, icp_target};
                STATUS:     read_data <= {8'd0, status};
                RESULTS:    read_data <= {4'd0, bal, icp, bank};
                GAIN_NOW:   read_data <= gain;
                PHASE_SUM:  read_data <= 16'(phase_sum);
                COUNT:      read_data <= {2'd0, count};
                default:    read_data <= '0;
            endcase
        end
    end

endmodule
