// Counter and control of the bioslope channel
`timescale 1ns / 1ps

module bioslope_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cmp,
    input  logic        cfg_we,
    input  logic [1:0]  cfg_addr,
    input  logic [10:0] cfg_wdata,
    output logic        pd,
    output logic        sel,
    output logic        rst,
    output logic        shs,
    output logic        shr,
    output logic        tinj,
    output logic        rrst,
    output logic        step,
    output logic        run,
    output logic        lrst,
    output logic        eq,
    output logic [5:0]  ts,
    output logic [4:0]  to,
    output logic [10:0] code,
    output logic        ovf,
    output logic        done
);

    logic [10:0] rl;
    logic        inject, launch, abort, cmp_sync;

    registers registers (
        .clk, .rst_n, .cfg_we, .cfg_addr, .cfg_wdata,
        .ts, .to, .rl, .inject, .pd
    );

    sequencer sequencer (
        .clk, .rst_n, .start, .pd, .inject, .rl, .launch, .abort,
        .sel, .rst, .shs, .shr, .tinj, .rrst, .step, .run, .lrst, .eq
    );

    sync cmp_synchroniser (
        .clk, .rst_n, .d(cmp), .q(cmp_sync)
    );

    counter counter (
        .clk, .rst_n, .clear(launch || abort), .run, .cmp_sync, .code, .ovf, .done
    );

endmodule
