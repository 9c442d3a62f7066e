// The logic around the channel model in Icarus, running a list of conversions (+conversions=FILE).
// Each line is: inject (0 or 1), reset level in V, dV in V, TS, TO and the run length.
// Every conversion prints its code, the overflow flag, the comparator's rise after RUN
// and the code that the model's own equations expect.
`timescale 1ns / 1ps

module model_top;
    import bioslope_model_pkg::*;

    logic clk = 0, rst_n = 0, start = 0, cfg_we = 0;
    logic [1:0]  cfg_addr = 0;
    logic [10:0] cfg_wdata = 0;
    logic        pd, sel, rst, shs, shr, tinj, rrst, step, run, lrst, eq, cmp, ovf, done;
    logic [5:0]  ts;
    logic [4:0]  to;
    logic [10:0] code;
    real         v_reset = 0.0, v_signal = 0.0, v_tinj = 0.0;

    always #(PERIOD_NS / 2) clk = !clk;

    bioslope_logic logic_core (
        .clk, .rst_n, .start, .cmp, .cfg_we, .cfg_addr, .cfg_wdata,
        .pd, .sel, .rst, .shs, .shr, .tinj, .rrst, .step, .run, .lrst, .eq,
        .ts, .to, .code, .ovf, .done
    );

    bioslope_model channel (
        .pd, .sel, .rst, .shs, .shr, .tinj, .rrst, .step, .run, .lrst, .eq, .ts, .to,
        .v_pixel_reset(v_reset), .v_pixel_signal(v_signal), .v_tinj(v_tinj), .cmp
    );

    // comparator rise after RUN in each conversion
    realtime run_rise, cmp_rise;
    always @(posedge run) begin
        run_rise = $realtime;
        cmp_rise = -1;
    end
    always @(posedge cmp) if (run && cmp_rise < 0) cmp_rise = $realtime;

    task automatic write(input logic [1:0] address, input int value);
        @(negedge clk);
        cfg_we = 1;
        cfg_addr = address;
        cfg_wdata = 11'(value);
        @(negedge clk);
        cfg_we = 0;
    endtask

    int file, count, index, inject, ts_word, to_word, run_length, expected;
    real level, dv;
    string path, line;

    initial begin
        if (!$value$plusargs("conversions=%s", path))
            $fatal(1, "model_top: no +conversions=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_top: cannot open %s", path);

        repeat (4) @(negedge clk);
        rst_n = 1;
        index = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            if ($sscanf(line, "%s", path) != 1)
                continue;
            count = $sscanf(line, "%d %f %f %d %d %d", inject, level, dv, ts_word, to_word, run_length);
            if (count != 6)
                $fatal(1, "model_top: unread conversion line: %s", line);

            write(2'd0, ts_word);
            write(2'd1, to_word);
            write(2'd2, run_length);
            write(2'd3, inject & 1);
            v_reset = level;
            v_signal = level - dv;
            v_tinj = level - dv;

            @(negedge clk);
            start = 1;
            @(negedge clk);
            start = 0;
            // tester on VTINJ: the signal level until the middle of RST, then the reset level
            if (inject) begin
                @(negedge shs);
                repeat (50) @(posedge clk);
                v_tinj = level;
            end
            @(posedge done);
            expected = expected_code(ts_word, to_word, level, level - dv, run_length);
            $display("conversion %0d: dv_v = %.9f code = %0d ovf = %0d expected = %0d expected_ovf = %0d crossing_ns = %.4f model_ns = %.4f",
                     index, dv, code, ovf, expected, expected_overflow(ts_word, to_word, level, level - dv, run_length),
                     cmp_rise < 0 ? -1.0 : cmp_rise - run_rise, crossing_ns(ts_word, to_word, level, level - dv));
            index = index + 1;
        end
        $fclose(file);
        $display("conversions done: %0d", index);
        $finish;
    end
endmodule
