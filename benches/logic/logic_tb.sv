// Self-checking testbench of bioslope_logic around the channel's real-number model
`timescale 1ns / 1ps

module logic_tb;
    import bioslope_model_pkg::*;

    localparam real PERIOD = PERIOD_NS;

    // conversion table, in cycles from the launch edge
    localparam int SEL_CYCLES   = 200;
    localparam int SHS_CYCLES   = 150;
    localparam int RST_CYCLES   = 100;
    localparam int SHR_CYCLES   = 150;
    localparam int STEP_CYCLES  = 20;
    localparam int DRAIN_CYCLES = 2;
    localparam int LATCH_HOLD   = 4;
    localparam int SHS_START  = SEL_CYCLES;
    localparam int RST_START  = SHS_START + SHS_CYCLES;
    localparam int SHR_START  = RST_START + RST_CYCLES;
    localparam int STEP_START = SHR_START + SHR_CYCLES;
    localparam int RUN_START  = STEP_START + STEP_CYCLES;

    // The tester moves VTINJ from the signal to the reset level halfway through RST.
    localparam int LEVEL_SWAP = RST_START + RST_CYCLES / 2;

    // Crossings closer than this to a clock edge may land in either period.
    localparam real EDGE_GUARD = 0.05;

    // Settling after power-down before the next start, the specification's wake-up time.
    localparam int WAKE_CYCLES = 400;

    // ---- the logic and the channel ----

    logic        clk = 1'b0, rst_n = 1'b0;
    logic        start = 1'b0, cfg_we = 1'b0;
    logic [1:0]  cfg_addr = '0;
    logic [10:0] cfg_wdata = '0;
    wire         cmp;
    wire         pd, sel, rst, shs, shr, tinj, rrst, step, run, lrst, eq, ovf, done;
    wire  [5:0]  ts;
    wire  [4:0]  to;
    wire  [10:0] code;

    always #(PERIOD / 2) clk = !clk;

    bioslope_logic dut (
        .clk, .rst_n, .start, .cmp, .cfg_we, .cfg_addr, .cfg_wdata,
        .pd, .sel, .rst, .shs, .shr, .tinj, .rrst, .step, .run, .lrst, .eq,
        .ts, .to, .code, .ovf, .done
    );

    real signal_level, reset_level, inject_level;

    bioslope_model channel (
        .pd, .sel, .rst, .shs, .shr, .tinj, .rrst, .step, .run, .lrst, .eq, .ts, .to,
        .v_pixel_reset(reset_level), .v_pixel_signal(signal_level), .v_tinj(inject_level), .cmp
    );

    // ---- cases ----

    int    cases = 0, failures = 0, conversions = 0, aborts = 0, overflows = 0, holds = 0, injects = 0;
    string case_name, first_problem;
    bit    case_failed;

    task automatic begin_case(string name);
        case_name = name;
        case_failed = 1'b0;
        first_problem = "";
        cases++;
    endtask

    task automatic end_case();
        if (case_failed) begin
            failures++;
            $display("fail %s: %s", case_name, first_problem);
        end
    endtask

    function automatic void problem(string text);
        if (!case_failed)
            first_problem = text;
        case_failed = 1'b1;
    endfunction

    // ---- reference of the logic, from its port behaviour ----

    bit [5:0]  ts_image;
    bit [4:0]  to_image;
    bit [10:0] rl_image;
    bit        inject_image, pd_image;

    bit        busy, done_expected;
    int        cycle, length;
    bit        inject_mode;
    int        code_low, code_high;
    bit        ovf_expected, ovf_either;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ts_image      = 6'd32;
            to_image      = 5'd16;
            rl_image      = 11'd1088;
            inject_image  = 1'b0;
            pd_image      = 1'b1;
            busy          = 1'b0;
            done_expected = 1'b0;
        end else begin
            // the sequence reads the registers as they were before this edge
            if (busy && pd_image) begin
                busy = 1'b0;
                done_expected = 1'b0;
                aborts++;
            end else if (busy) begin
                cycle++;
                if (cycle == RUN_START + length + DRAIN_CYCLES) begin
                    busy = 1'b0;
                    done_expected = 1'b1;
                    conversions++;
                end
            end else if (start && !pd_image) begin
                busy          = 1'b1;
                cycle         = 0;
                length        = rl_image;
                inject_mode   = inject_image;
                done_expected = 1'b0;
                injects += inject_mode;
                expect_code();
            end

            if (cfg_we) begin
                case (cfg_addr)
                    2'd0: ts_image = cfg_wdata[5:0];
                    2'd1: to_image = cfg_wdata[4:0];
                    2'd2: rl_image = cfg_wdata;
                    2'd3: {pd_image, inject_image} = cfg_wdata[1:0];
                endcase
            end
        end
    end

    // Code N means that CMP rose within period N after the edge that raises RUN, and with
    // no rise inside the run the code is RL - 1 with the overflow flag. The latch is held
    // in reset for the first LATCH_HOLD periods of RUN, so an earlier crossing reads as
    // code LATCH_HOLD. A crossing within EDGE_GUARD of a clock edge may land on either side.
    function automatic void expect_code();
        real periods;
        bit  held;
        periods = crossing_ns(ts_image, to_image, reset_level, signal_level) / PERIOD;
        held = periods < LATCH_HOLD;
        if (held)
            periods = LATCH_HOLD;
        code_low  = int'($floor(periods));
        code_high = code_low;
        if (!held && periods - code_low < EDGE_GUARD)
            code_low--;
        else if (!held && code_low + 1 - periods < EDGE_GUARD)
            code_high++;

        ovf_expected = code_low >= length;
        ovf_either   = !ovf_expected && code_high >= length;
        overflows += ovf_expected;
        holds += held;
        if (code_low >= length)
            code_low = length - 1;
        if (code_high >= length)
            code_high = length - 1;

        // the model's own reading, where no hold or edge blurs it
        if (!held && code_low == code_high
            && (code_low != expected_code(ts_image, to_image, reset_level, signal_level, length)
                || ovf_expected != expected_overflow(ts_image, to_image, reset_level, signal_level, length)))
            problem($sformatf("the model expects code %0d ovf %b where its crossing gives %0d ovf %b",
                              expected_code(ts_image, to_image, reset_level, signal_level, length),
                              expected_overflow(ts_image, to_image, reset_level, signal_level, length),
                              code_low, ovf_expected));
    endfunction

    // dV whose crossing falls in the middle of period TARGET
    function automatic real level_for_code(int target, int ts_word, int to_word);
        real low = -0.1, high = 1.0, middle;
        repeat (50) begin
            middle = (low + high) / 2;
            if (crossing_ns(ts_word, to_word, reset_level, reset_level - middle) / PERIOD < target + 0.5)
                low = middle;
            else
                high = middle;
        end
        return middle;
    endfunction

    function automatic bit [9:0] controls_expected();
        bit select, sample_signal, pixel_reset, sample_reset, pedestal, ramp, latch, ramp_held;
        // order: sel rst shs shr tinj rrst step run lrst eq
        if (!busy)
            return 10'b0000010000;
        select        = cycle < STEP_START + 1;
        sample_signal = cycle >= SHS_START && cycle < RST_START - 1;
        pixel_reset   = cycle >= RST_START && cycle < SHR_START;
        sample_reset  = cycle >= SHS_START && cycle < STEP_START;
        pedestal      = cycle >= STEP_START && cycle < RUN_START;
        ramp          = cycle >= RUN_START && cycle < RUN_START + length;
        latch         = (cycle >= SHS_START && cycle < RUN_START)
                        || (ramp && cycle < RUN_START + LATCH_HOLD);
        ramp_held     = !(cycle >= STEP_START - 1 && cycle < RUN_START + length);
        return {select && !inject_mode, pixel_reset && !inject_mode, sample_signal, sample_reset,
                select && inject_mode, ramp_held, pedestal, ramp, latch,
                cycle >= SHS_START && cycle < RUN_START};
    endfunction

    // ---- checks, between clock edges ----

    string control_names [10] = '{"sel", "rst", "shs", "shr", "tinj", "rrst", "step",
                                   "run", "lrst", "eq"};

    bit        checking = 1'b0, done_seen = 1'b0;
    bit [10:0] code_held;
    bit        ovf_held;

    always @(negedge clk) begin
        bit [9:0] controls, wanted;
        string    where;
        if (checking) begin
            controls = {sel, rst, shs, shr, tinj, rrst, step, run, lrst, eq};
            wanted = controls_expected();
            where = busy ? "the conversion" : "idle";

            // a reduction, because $isunknown of this long concatenation misreads in Icarus 13
            if ((^{sel, rst, shs, shr, tinj, rrst, step, run, lrst, eq, pd, ts, to, code, ovf, done}) === 1'bx)
                problem($sformatf("an output is unknown at cycle %0d", cycle));
            for (int i = 0; i < 10; i++)
                if (controls[9 - i] !== wanted[9 - i])
                    problem($sformatf("%s is %b at cycle %0d of %s", control_names[i], controls[9 - i], cycle, where));
            if (pd !== pd_image || ts !== ts_image || to !== to_image)
                problem($sformatf("pd ts to read %b %0d %0d where %b %0d %0d were written",
                                  pd, ts, to, pd_image, ts_image, to_image));
            if (done !== done_expected)
                problem($sformatf("done is %b at cycle %0d", done, cycle));

            // the code is judged as DONE rises and must then hold until the next launch
            if (done_expected && !done_seen) begin
                if (code < code_low || code > code_high || (ovf !== ovf_expected && !ovf_either))
                    problem($sformatf("code %0d ovf %b where %0d..%0d ovf %b", code, ovf,
                                      code_low, code_high, ovf_expected));
                code_held = code;
                ovf_held = ovf;
            end else if (done_expected) begin
                if (code !== code_held || ovf !== ovf_held)
                    problem($sformatf("code %0d ovf %b moved to %0d ovf %b after done", code_held, ovf_held, code, ovf));
            end else if (busy) begin
                if ((code != 0 && (code < code_low || code > code_high)) || (ovf && !ovf_expected && !ovf_either))
                    problem($sformatf("code %0d ovf %b at cycle %0d, before done, where %0d..%0d",
                                      code, ovf, cycle, code_low, code_high));
            end else if (code != 0 || ovf) begin
                problem($sformatf("code %0d ovf %b while idle without done", code, ovf));
            end
            done_seen = done_expected;
        end
    end

    // VTINJ
    always @(negedge clk)
        inject_level = (busy && cycle >= LEVEL_SWAP - 1) ? reset_level : signal_level;

    // ---- stimulus ----

    int unsigned seed = 1;

    task automatic write(logic [1:0] address, logic [10:0] data);
        cfg_we = 1'b1;
        cfg_addr = address;
        cfg_wdata = data;
        @(negedge clk);
        cfg_we = 1'b0;
    endtask

    task automatic setup(real dv, int ts_word, int to_word, int run_length, bit inject, bit power_down = 1'b0);
        write(2'd0, 11'(ts_word));
        write(2'd1, 11'(to_word));
        write(2'd2, 11'(run_length));
        write(2'd3, {9'd0, power_down, inject});
        signal_level = reset_level - dv;
    endtask

    task automatic pulse_start();
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic wait_idle(int extra = 3);
        int limit = 4000;
        while (busy && limit > 0) begin
            @(negedge clk);
            limit--;
        end
        if (busy)
            problem("the conversion never ended");
        repeat (extra) @(negedge clk);
    endtask

    // one whole conversion
    task automatic convert(string name, real dv, int ts_word, int to_word, int run_length, bit inject = 1'b0);
        string mode = inject ? ", inject" : "";
        begin_case($sformatf("%s: reset %.3f V, dV %.2f mV, TS %0d, TO %0d, RL %0d%s", name, reset_level,
                             dv * 1e3, ts_word, to_word, run_length, mode));
        setup(dv, ts_word, to_word, run_length, inject);
        pulse_start();
        if (!busy)
            problem("the start was not taken");
        wait_idle();
        end_case();
    endtask

    // A conversion with pd written in cycle STATE (-1: together with the start). The write
    // lands on the next edge and the controls drop on the one after, so the last cycle of
    // the conversion is STATE + 1. Starts while powered down must be ignored, and the
    // conversion after waking must read normally.
    task automatic power_down_at(string phase, int state, real dv, int run_length);
        begin_case($sformatf("power-down in %s, written in cycle %0d, RL %0d", phase, state, run_length));
        setup(dv, 32, 16, run_length, 1'b0);
        if (state < 0) begin
            cfg_we = 1'b1;
            cfg_addr = 2'd3;
            cfg_wdata = 11'b10;
            pulse_start();
            cfg_we = 1'b0;
        end else begin
            pulse_start();
            while (busy && cycle < state)
                @(negedge clk);
            if (!busy || cycle != state)
                problem($sformatf("cycle %0d was never reached", state));
            write(2'd3, 11'b10);
        end
        repeat (5) @(negedge clk);
        if (busy)
            problem("power-down did not end the conversion");
        pulse_start();
        repeat (20) @(negedge clk);
        if (busy)
            problem("a start was taken while powered down");
        write(2'd3, 11'b00);
        repeat (WAKE_CYCLES) @(negedge clk);
        signal_level = reset_level - dv;
        pulse_start();
        wait_idle();
        if (!done_expected)
            problem("no conversion after waking");
        end_case();
    endtask

    // Starts during a conversion are ignored, also on the edge that ends it.
    task automatic start_while_busy(int state, real dv, int run_length);
        begin_case($sformatf("start at cycle %0d of a conversion, RL %0d", state + 1, run_length));
        setup(dv, 32, 16, run_length, 1'b0);
        pulse_start();
        while (busy && cycle < state)
            @(negedge clk);
        pulse_start();
        wait_idle(0);
        pulse_start();
        if (!busy)
            problem("a start right after the conversion was not taken");
        wait_idle();
        end_case();
    endtask

    // ---- the test ----

    int trim_slope [4] = '{0, 31, 32, 63};
    int trim_start [4] = '{0, 15, 16, 31};
    int lengths [9] = '{1, 2, 3, 5, 64, 128, 1087, 1088, 2047};
    string phases [7] = '{"SEL", "SHS", "RST", "SHR", "STEP", "RUN", "DRAIN"};
    int bounds [8];

    real dv;

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        reset_level = 1.6;
        signal_level = reset_level;
        inject_level = reset_level;

        // reset
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        checking = 1'b1;
        repeat (4) @(negedge clk);

        // trim words at their ends and middles
        foreach (trim_slope[i])
            foreach (trim_start[j]) begin
                convert("trim", 0.0, trim_slope[i], trim_start[j], 1088);
                convert("trim", 0.4, trim_slope[i], trim_start[j], 1088);
                dv = 0.4 * ($urandom(seed) % 10000) / 10000.0;
                convert("trim", dv, trim_slope[i], trim_start[j], 1088);
            end

        // random column levels and trims
        for (int i = 0; i < 60; i++) begin
            reset_level = 1.28 + 0.67 * ($urandom(seed) % 10000) / 10000.0;
            dv = -0.01 + 0.42 * ($urandom(seed) % 10000) / 10000.0;
            convert("random", dv, $urandom(seed) % 64, $urandom(seed) % 32, 1088, i % 4 == 3);
        end
        reset_level = 1.6;

        // run lengths, crossing inside and past the run
        foreach (lengths[i]) begin
            convert("run length", 0.0, 32, 0, lengths[i]);
            convert("run length", 0.05, 32, 16, lengths[i]);
            convert("run length", 0.45, 32, 16, lengths[i]);
        end

        // crossings while the latch is still held, and at its release
        convert("latch hold", -0.02, 0, 0, 128);
        convert("latch hold", -0.005, 63, 0, 128);
        convert("latch hold", -0.005, 32, 0, 5);
        convert("latch hold", -0.005, 32, 0, 4);
        for (int k = 3; k <= 5; k++)
            convert("latch hold", level_for_code(k, 32, 0), 32, 0, 128);

        // overflow, and crossings in the last periods of the run
        convert("overflow", 0.5, 32, 16, 1088);
        convert("overflow", 0.42, 0, 31, 1088);
        for (int k = 1; k <= 3; k++) begin
            dv = level_for_code(1088 - k, 32, 16);
            convert("last periods", dv, 32, 16, 1088);
            dv = level_for_code(128 - k, 32, 16);
            convert("last periods", dv, 32, 16, 128);
        end

        // test inject
        for (int i = 0; i < 12; i++) begin
            dv = 0.4 * ($urandom(seed) % 10000) / 10000.0;
            convert("inject", dv, $urandom(seed) % 64, $urandom(seed) % 32, i < 6 ? 128 : 1088, 1'b1);
        end

        // power-down at the first, a middle and the last cycle of every phase
        bounds = '{0, SHS_START, RST_START, SHR_START, STEP_START, RUN_START,
                   RUN_START + 128, RUN_START + 128 + DRAIN_CYCLES};
        for (int p = 0; p < 7; p++) begin
            power_down_at(phases[p], bounds[p] - 1, 0.1, 128);
            power_down_at(phases[p], (bounds[p] + bounds[p + 1]) / 2 - 1, 0.1, 128);
            power_down_at(phases[p], bounds[p + 1] - 2, 0.1, 128);
        end
        power_down_at("DRAIN, landing as DONE rises", bounds[7] - 1, 0.1, 128);

        // starts while busy
        start_while_busy(0, 0.1, 128);
        start_while_busy(300, 0.1, 128);
        start_while_busy(RUN_START + 10, 0.1, 128);
        start_while_busy(RUN_START + 128 + DRAIN_CYCLES - 1, 0.1, 128);

        checking = 1'b0;
        $display("tally cases=%0d conversions=%0d overflows=%0d holds=%0d injects=%0d aborts=%0d failures=%0d",
                 cases, conversions, overflows, holds, injects, aborts, failures);
        $finish(0);
    end

endmodule
