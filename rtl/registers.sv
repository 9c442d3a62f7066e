// Trim, run-length and mode registers behind a parallel write port
`timescale 1ns / 1ps

module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cfg_we,
    input  logic [1:0]  cfg_addr,
    input  logic [10:0] cfg_wdata,
    output logic [5:0]  ts,
    output logic [4:0]  to,
    output logic [10:0] rl,
    output logic        inject,
    output logic        pd
);

    localparam logic [1:0] ADDR_TS   = 2'd0;
    localparam logic [1:0] ADDR_TO   = 2'd1;
    localparam logic [1:0] ADDR_RL   = 2'd2;
    localparam logic [1:0] ADDR_MODE = 2'd3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ts     <= 6'd32;
            to     <= 5'd16;
            rl     <= 11'd1088;
            inject <= 1'b0;
            pd     <= 1'b1;
        end else if (cfg_we) begin
            case (cfg_addr)
                ADDR_TS: ts <= cfg_wdata[5:0];
                ADDR_TO: to <= cfg_wdata[4:0];
                ADDR_RL: rl <= cfg_wdata;
                ADDR_MODE: begin
                    inject <= cfg_wdata[0];
                    pd     <= cfg_wdata[1];
                end
            endcase
        end
    end

endmodule
