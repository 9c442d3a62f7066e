// Reset test of bioslope_logic: every output known after reset, whatever the inputs did
`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUTS = 16;
    localparam int HELD_CYCLES = 12;
    localparam int CHECKS_AFTER = 8;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic        start = 1'bx, cmp = 1'bx, cfg_we = 1'bx;
    logic [1:0]  cfg_addr = 'x;
    logic [10:0] cfg_wdata = 'x;

    // wires, so an output that nothing drives reads z
    wire         pd, sel, rst, shs, shr, tinj, rrst, step, run, lrst, eq, ovf, done;
    wire  [5:0]  ts;
    wire  [4:0]  to;
    wire  [10:0] code;

    bioslope_logic dut (
        .clk, .rst_n, .start, .cmp, .cfg_we, .cfg_addr, .cfg_wdata,
        .pd, .sel, .rst, .shs, .shr, .tinj, .rrst, .step, .run, .lrst, .eq,
        .ts, .to, .code, .ovf, .done
    );

    // clock: running, stopped low or unknown
    typedef enum {RUNNING, STOPPED, UNKNOWN} clock_t;
    clock_t clock_mode = UNKNOWN;

    always #2.5 begin
        case (clock_mode)
            RUNNING: clk = (clk === 1'b0) ? 1'b1 : 1'b0;
            STOPPED: clk = 1'b0;
            UNKNOWN: clk = 1'bx;
        endcase
    end

    // outputs by name
    string names [OUTPUTS] = '{"pd", "sel", "rst", "shs", "shr", "tinj", "rrst", "step", "run",
                               "lrst", "eq", "ts", "to", "code", "ovf", "done"};
    bit    unknown [OUTPUTS];
    int    checks = 0;

    // x or z on any bit makes the reduction x
    function automatic bit is_unknown(int index);
        case (index)
            0:  return (^pd) === 1'bx;
            1:  return (^sel) === 1'bx;
            2:  return (^rst) === 1'bx;
            3:  return (^shs) === 1'bx;
            4:  return (^shr) === 1'bx;
            5:  return (^tinj) === 1'bx;
            6:  return (^rrst) === 1'bx;
            7:  return (^step) === 1'bx;
            8:  return (^run) === 1'bx;
            9:  return (^lrst) === 1'bx;
            10: return (^eq) === 1'bx;
            11: return (^ts) === 1'bx;
            12: return (^to) === 1'bx;
            13: return (^code) === 1'bx;
            14: return (^ovf) === 1'bx;
            15: return (^done) === 1'bx;
            default: return 1'b1;
        endcase
    endfunction

    task automatic check(string trial, string moment);
        checks++;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (is_unknown(i)) begin
                if (!unknown[i])
                    $display("unknown %s %s %s", names[i], trial, moment);
                unknown[i] = 1'b1;
            end
        end
    endtask

    // input drives
    int unsigned seed;

    function automatic logic random_bit();
        case ($urandom(seed) % 3)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    task automatic drive_unknown();
        {start, cmp, cfg_we} = 'x;
        cfg_addr  = 'x;
        cfg_wdata = 'x;
    endtask

    task automatic drive_random(bit with_unknown);
        if (with_unknown) begin
            start  = random_bit();
            cmp    = random_bit();
            cfg_we = random_bit();
            foreach (cfg_addr[i])  cfg_addr[i]  = random_bit();
            foreach (cfg_wdata[i]) cfg_wdata[i] = random_bit();
        end else begin
            {start, cmp, cfg_we} = 3'($urandom(seed));
            cfg_addr  = 2'($urandom(seed));
            cfg_wdata = 11'($urandom(seed));
        end
    endtask

    task automatic drive_idle();
        start     = 1'b0;
        cmp       = 1'($urandom(seed));
        cfg_we    = 1'b0;
        cfg_addr  = 2'($urandom(seed));
        cfg_wdata = 11'($urandom(seed));
    endtask

    task automatic wait_cycles(int cycles);
        repeat (cycles) #5;
    endtask

    // Known activity ahead of a reset: power up, a random trim, and a conversion cut short
    // at a random cycle, so the reset meets flops that are mid-sequence.
    task automatic convert_for(int cycles);
        clock_mode = RUNNING;
        start = 1'b0;
        cfg_we = 1'b0;
        @(negedge clk);
        cfg_we = 1'b1;
        cfg_addr = 2'd0; cfg_wdata = 11'($urandom(seed)); @(negedge clk);
        cfg_addr = 2'd1; cfg_wdata = 11'($urandom(seed)); @(negedge clk);
        cfg_addr = 2'd2; cfg_wdata = 11'(16 + $urandom(seed) % 64); @(negedge clk);
        cfg_addr = 2'd3; cfg_wdata = {9'd0, 1'b0, 1'($urandom(seed))}; @(negedge clk);
        cfg_we = 1'b0;
        start = 1'b1; @(negedge clk);
        start = 1'b0;
        repeat (cycles) begin
            cmp = 1'($urandom(seed));
            @(negedge clk);
        end
    endtask

    // One trial: reset asserted between clock edges, inputs unknown or random while it is
    // held, then released with idle inputs and a running clock.
    task automatic trial(string name, clock_t clock_during, bit random_inputs, bit with_unknown);
        #1.3;
        rst_n = 1'b0;
        clock_mode = clock_during;
        for (int cycle = 0; cycle < HELD_CYCLES; cycle++) begin
            if (random_inputs)
                drive_random(with_unknown);
            else
                drive_unknown();
            #5;
        end
        check(name, "in reset");

        if (clock_mode != RUNNING) begin
            clock_mode = RUNNING;
            wait_cycles(2);
        end
        @(negedge clk);
        drive_idle();
        rst_n = 1'b1;
        for (int cycle = 0; cycle < CHECKS_AFTER; cycle++) begin
            @(negedge clk);
            check(name, $sformatf("cycle %0d after reset", cycle + 1));
        end
    endtask

    int failures;

    initial begin
        seed = 1;

        // from power-up: nothing known but the reset itself
        #3;
        trial("power-up, clock unknown", UNKNOWN, 1'b0, 1'b0);

        convert_for(300);
        trial("clock stopped, inputs unknown", STOPPED, 1'b0, 1'b0);

        for (int i = 0; i < 8; i++) begin
            convert_for(1 + $urandom(seed) % 800);
            trial($sformatf("random inputs %0d", i), RUNNING, 1'b1, i[0]);
        end

        failures = 0;
        for (int i = 0; i < OUTPUTS; i++)
            failures += unknown[i];
        $display("tally checks=%0d outputs=%0d unknown_outputs=%0d", checks, OUTPUTS, failures);
        $finish(0);
    end

endmodule
