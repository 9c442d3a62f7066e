// Conversion counter. The count window is RUN delayed by the synchroniser's two flops, so
// its latency drops out and code N means that CMP rose within clock period N after the
// edge that raises RUN (N = 0 for the first period). The first synchronised high in the
// window loads the code, and with none the code is RL - 1 and ovf is set.
`timescale 1ns / 1ps

module counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        run,
    input  logic        cmp_sync,
    output logic [10:0] code,
    output logic        ovf,
    output logic        done
);

    logic        run_delayed, window, captured;
    logic [10:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {run_delayed, window, captured, count, code, ovf, done} <= '0;
        end else if (clear) begin
            {run_delayed, window, captured, count, code, ovf, done} <= '0;
        end else begin
            run_delayed <= run;
            window      <= run_delayed;

            if (window) begin
                count <= count + 11'd1;

                // the last window edge comes when the delayed RUN has already fallen
                if (!captured && (cmp_sync || !run_delayed)) begin
                    code     <= count;
                    ovf      <= !cmp_sync;
                    captured <= 1'b1;
                end
                // done rises two cycles after RUN falls, once a CMP rise in the last
                // period of RUN has come through the synchroniser
                if (!run_delayed)
                    done <= 1'b1;
            end else begin
                count <= 11'd0;
            end
        end
    end

endmodule
