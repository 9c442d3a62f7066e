// bioslope_logic behind one input and one output vector, for ngspice d_cosim
`timescale 1ns / 1ps

// ivlng moves each port as one 32-bit word and hangs on a wider one, so the 35 outputs
// are split over two ports. d_cosim still sees a single output vector, in port order.
module cosim_top (
    input  logic [4:0]  inputs,
    output logic [21:0] controls,
    output logic [12:0] results
);

    logic clk, rst_n, start_in, pdn, cmp;
    assign {clk, rst_n, start_in, pdn, cmp} = inputs;

    logic        pd, sel, rst, shs, shr, tinj, rrst, step, run, lrst, eq, ovf, done;
    logic [5:0]  ts;
    logic [4:0]  to;
    logic [10:0] code;
    assign controls = {pd, sel, rst, shs, shr, tinj, rrst, step, run, lrst, eq, ts, to};
    assign results  = {code, ovf, done};

    // register values from plusargs
    int unsigned ts_value = 32, to_value = 16, rl_value = 1088, inject_value = 0;

    initial begin
        void'($value$plusargs("ts=%d", ts_value));
        void'($value$plusargs("to=%d", to_value));
        void'($value$plusargs("rl=%d", rl_value));
        void'($value$plusargs("inject=%d", inject_value));
    end

    // register load after reset, then mode rewrites whenever PDN moves
    logic        cfg_we, start, start_previous, pd_written;
    logic [1:0]  cfg_addr;
    logic [10:0] cfg_wdata;
    logic [2:0]  load_step;
    logic        loaded;

    assign loaded = load_step == 3'd4;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            load_step      <= 3'd0;
            cfg_we         <= 1'b0;
            cfg_addr       <= 2'd0;
            cfg_wdata      <= 11'd0;
            pd_written     <= 1'b1;
            start          <= 1'b0;
            start_previous <= 1'b0;
        end else begin
            cfg_we <= 1'b0;
            if (!loaded) begin
                cfg_we    <= 1'b1;
                cfg_addr  <= load_step[1:0];
                load_step <= load_step + 3'd1;
                case (load_step[1:0])
                    2'd0: cfg_wdata <= 11'(ts_value);
                    2'd1: cfg_wdata <= 11'(to_value);
                    2'd2: cfg_wdata <= 11'(rl_value);
                    2'd3: begin
                        cfg_wdata  <= {9'd0, pdn, inject_value[0]};
                        pd_written <= pdn;
                    end
                endcase
            end else if (pdn != pd_written) begin
                cfg_we     <= 1'b1;
                cfg_addr   <= 2'd3;
                cfg_wdata  <= {9'd0, pdn, inject_value[0]};
                pd_written <= pdn;
            end

            // One-cycle start pulse from the rising edge of START. The conversion begins
            // on the second clock edge after START rises.
            start_previous <= start_in;
            start          <= start_in && !start_previous && loaded;
        end
    end

    bioslope_logic logic_core (
        .clk, .rst_n, .start, .cmp, .cfg_we, .cfg_addr, .cfg_wdata,
        .pd, .sel, .rst, .shs, .shr, .tinj, .rrst, .step, .run, .lrst, .eq,
        .ts, .to, .code, .ovf, .done
    );

endmodule
