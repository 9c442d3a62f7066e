// bioslope_logic behind one input and one output vector, for ngspice d_cosim
`timescale 1ns / 1ps

// ivlng moves each port as one 32-bit word and hangs on a wider one, so the 35 outputs
// are split over two ports. d_cosim still sees a single output vector, in port order.
//
// The 200 MHz clock is made here, not in the analog deck: an analog clock with real edges
// costs the transient some 60 time points a period, where an event clock costs two. The
// analog blocks never see the clock; only the logic's outputs and CMP cross over.
module cosim_top (
    input  logic [3:0]  inputs,
    output logic [21:0] controls,
    output logic [12:0] results
);

    logic clk = 1'b0, rst_n, start_in, pdn, cmp;
    assign {rst_n, start_in, pdn, cmp} = inputs;

    always #2.5 clk = !clk;

    logic        pd, sel, rst, shs, shr, tinj, rrst, step, run, lrst, eq, ovf, done;
    logic [5:0]  ts;
    logic [4:0]  to;
    logic [10:0] code;
    assign controls = {pd, sel, rst, shs, shr, tinj, rrst, step, run, lrst, eq, ts, to};
    assign results  = {code, ovf, done};

    // register values from plusargs; +rlK is the run length of conversion K (K < 8),
    // +rl the one of every conversion without its own
    localparam int CONVERSIONS = 8;
    int unsigned ts_value = 32, to_value = 16, rl_value = 1088, inject_value = 0;
    int unsigned rl_values [CONVERSIONS];
    int unsigned conversion = 0, value;

    initial begin
        void'($value$plusargs("ts=%d", ts_value));
        void'($value$plusargs("to=%d", to_value));
        void'($value$plusargs("rl=%d", rl_value));
        void'($value$plusargs("inject=%d", inject_value));
        for (int k = 0; k < CONVERSIONS; k++) begin
            value = rl_value;
            void'($value$plusargs($sformatf("rl%0d=%%d", k), value));
            rl_values[k] = value;
        end
    end

    // register load after reset, then mode rewrites whenever PDN moves
    logic        cfg_we, start, start_previous, start_edge, pd_written;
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
            start_edge     <= 1'b0;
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
            end else if (pdn != pd_written && !start_edge) begin
                cfg_we     <= 1'b1;
                cfg_addr   <= 2'd3;
                cfg_wdata  <= {9'd0, pdn, inject_value[0]};
                pd_written <= pdn;
            end

            // The rising edge of START first writes the run length of the coming conversion,
            // then gives a one-cycle start pulse. The conversion begins on the third clock
            // edge after START rises.
            start_previous <= start_in;
            start_edge     <= start_in && !start_previous && loaded;
            start          <= start_edge;
            if (start_edge) begin
                cfg_we     <= 1'b1;
                cfg_addr   <= 2'd2;
                cfg_wdata  <= 11'(rl_values[conversion % CONVERSIONS]);
                conversion <= conversion + 1;
            end
        end
    end

    bioslope_logic logic_core (
        .clk, .rst_n, .start, .cmp, .cfg_we, .cfg_addr, .cfg_wdata,
        .pd, .sel, .rst, .shs, .shr, .tinj, .rrst, .step, .run, .lrst, .eq,
        .ts, .to, .code, .ovf, .done
    );

endmodule
