// Real-number model of the bioslope channel: column, CDS stores, ramp and comparator
//
// The two stores take the column level when SHS and SHR open. The ramp adds the pedestal
// during STEP and falls at the trimmed slope during RUN, and CMP rises once INN has fallen
// past INP by the comparator's offset plus its delay. Every figure comes from a parameter
// file made by the block simulations at one corner (+model_params=FILE).
`timescale 1ns / 1ps

package bioslope_model_pkg;

    localparam real PERIOD_NS    = 5.0;
    localparam int  SLOPE_BASE   = 124;
    localparam int  POINTS       = 4;

    // dV of the four points in mV
    function automatic real point_mv(input int k);
        case (k)
            0: return 0.0;
            1: return 75.0;
            2: return 150.0;
            default: return 400.0;
        endcase
    endfunction

    // INN slope per slope unit, I_RAMP = I_u (124 + TS)
    real slope_unit_uv_ns;
    // pedestal in clock periods of the ramp that it rides on: P = S T (base + step TO)
    real pedestal_base_periods, pedestal_step_periods;
    // comparator: it trips offset/S past the crossing and answers delay later
    real comparator_offset_mv, comparator_delay_ns;
    // at each point of dV: the stores' difference less dV, the input pair's kick on INP
    // at the crossing, and what the straight ramp leaves over (its bow)
    real store_mv [POINTS];
    real kick_mv [POINTS];
    real bow_mv [POINTS];

    bit loaded = 0;

    function automatic real interpolate(input real x, input real y0, input real y1, input real y2, input real y3);
        real low, high;
        int k;
        k = 0;
        while (k < POINTS - 2 && x > point_mv(k + 1))
            k = k + 1;
        case (k)
            0: begin low = y0; high = y1; end
            1: begin low = y1; high = y2; end
            default: begin low = y2; high = y3; end
        endcase
        return low + (high - low) * (x - point_mv(k)) / (point_mv(k + 1) - point_mv(k));
    endfunction

    function automatic real store_error_mv(input real dv_mv);
        return interpolate(dv_mv, store_mv[0], store_mv[1], store_mv[2], store_mv[3]);
    endfunction

    function automatic real kick_on_inp_mv(input real dv_mv);
        return interpolate(dv_mv, kick_mv[0], kick_mv[1], kick_mv[2], kick_mv[3]);
    endfunction

    function automatic real ramp_bow_mv(input real dv_mv);
        return interpolate(dv_mv, bow_mv[0], bow_mv[1], bow_mv[2], bow_mv[3]);
    endfunction

    // INN slope in uV/ns
    function automatic real slope_uv_ns(input int ts);
        return slope_unit_uv_ns * (SLOPE_BASE + ts);
    endfunction

    // pedestal on INN in mV
    function automatic real pedestal_mv(input int ts, input int to);
        return slope_uv_ns(ts) * 1e-3 * PERIOD_NS * (pedestal_base_periods + pedestal_step_periods * to);
    endfunction

    // INN falls through INP at S t0 = dV + store error + pedestal - kick + bow
    function automatic real zero_crossing_ns(input int ts, input int to, input real v_reset, input real v_signal);
        real dv_mv;
        dv_mv = (v_reset - v_signal) * 1e3;
        return (dv_mv + store_error_mv(dv_mv) + pedestal_mv(ts, to) - kick_on_inp_mv(dv_mv) + ramp_bow_mv(dv_mv))
               / (slope_uv_ns(ts) * 1e-3);
    endfunction

    // CMP rising, from the edge that raises RUN
    function automatic real crossing_ns(input int ts, input int to, input real v_reset, input real v_signal);
        return zero_crossing_ns(ts, to, v_reset, v_signal) + comparator_offset_mv / (slope_uv_ns(ts) * 1e-3)
               + comparator_delay_ns;
    endfunction

    // Code N means CMP rose within clock period N of RUN, which is what the counter
    // gives once the synchroniser's two flops are taken off. The logic holds the latch in
    // reset for the first 4 periods of RUN, so an earlier crossing reads at its release.
    // With no rise in the run the code is the run length less one and the overflow flag is set.
    localparam int LATCH_HOLD_PERIODS = 4;

    function automatic int counted_periods(input int ts, input int to, input real v_reset, input real v_signal);
        real periods;
        periods = $floor(crossing_ns(ts, to, v_reset, v_signal) / PERIOD_NS);
        return periods < LATCH_HOLD_PERIODS ? LATCH_HOLD_PERIODS : int'(periods);
    endfunction

    function automatic bit expected_overflow(input int ts, input int to, input real v_reset, input real v_signal,
                                             input int run_length);
        return counted_periods(ts, to, v_reset, v_signal) >= run_length;
    endfunction

    function automatic int expected_code(input int ts, input int to, input real v_reset, input real v_signal,
                                         input int run_length);
        int periods;
        periods = counted_periods(ts, to, v_reset, v_signal);
        return periods >= run_length ? run_length - 1 : periods;
    endfunction

    // parameter file: one "name = value" a line, # starts a comment line
    localparam int NAMES = 5 + 3 * POINTS;

    function automatic string parameter_name(input int index);
        case (index)
            0: return "slope_unit_uv_ns";
            1: return "pedestal_base_periods";
            2: return "pedestal_step_periods";
            3: return "comparator_offset_mv";
            4: return "comparator_delay_ns";
            default: begin
                index = index - 5;
                case (index / POINTS)
                    0: return $sformatf("store_%0d_mv", int'(point_mv(index % POINTS)));
                    1: return $sformatf("kick_%0d_mv", int'(point_mv(index % POINTS)));
                    default: return $sformatf("bow_%0d_mv", int'(point_mv(index % POINTS)));
                endcase
            end
        endcase
    endfunction

    task automatic load(input string path);
        int file, count, index, found;
        string line, name, equals, extra;
        real value;
        real values [NAMES];
        bit seen [NAMES];

        for (index = 0; index < NAMES; index++)
            seen[index] = 0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model parameters: cannot open %s", path);

        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            name = "";
            if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#")
                continue;
            extra = "";
            count = $sscanf(line, "%s %s %f %s", name, equals, value, extra);
            if (count != 3 || equals != "=" || value != value)
                $fatal(1, "model parameters: %s: unread line: %s", path, line);
            found = -1;
            for (index = 0; index < NAMES; index++)
                if (name == parameter_name(index))
                    found = index;
            if (found < 0)
                $fatal(1, "model parameters: %s: unknown parameter %s", path, name);
            if (seen[found])
                $fatal(1, "model parameters: %s: %s is given twice", path, name);
            seen[found] = 1;
            values[found] = value;
        end
        $fclose(file);

        for (index = 0; index < NAMES; index++)
            if (!seen[index])
                $fatal(1, "model parameters: %s: %s is missing", path, parameter_name(index));

        slope_unit_uv_ns      = values[0];
        pedestal_base_periods = values[1];
        pedestal_step_periods = values[2];
        comparator_offset_mv  = values[3];
        comparator_delay_ns   = values[4];
        for (index = 0; index < POINTS; index++) begin
            store_mv[index] = values[5 + index];
            kick_mv[index]  = values[5 + POINTS + index];
            bow_mv[index]   = values[5 + 2 * POINTS + index];
        end
        if (slope_unit_uv_ns <= 0)
            $fatal(1, "model parameters: %s: slope_unit_uv_ns must be positive", path);
        loaded = 1;
    endtask

    task automatic load_from_plusarg();
        string path;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "model parameters: no +model_params=FILE");
        load(path);
    endtask

endpackage

module bioslope_model (
    input  logic       pd,
    input  logic       sel,
    input  logic       rst,
    input  logic       shs,
    input  logic       shr,
    input  logic       tinj,
    input  logic       rrst,
    input  logic       step,
    input  logic       run,
    input  logic       lrst,
    input  logic       eq,
    input  logic [5:0] ts,
    input  logic [4:0] to,
    input  real        v_pixel_reset,
    input  real        v_pixel_signal,
    input  real        v_tinj,
    output logic       cmp
);
    import bioslope_model_pkg::*;

    initial load_from_plusarg();

    // Column: the pixel's signal level until its soft reset, then its reset level. With
    // neither SEL nor TINJ it keeps its last level, because SHR opens on the same clock
    // edge that drops them.
    logic pixel_reset = 0;
    real  column = 0.0;

    always @(posedge rst) if (sel) pixel_reset = 1;
    always @(negedge sel) pixel_reset = 0;

    always @*
        if (tinj) column = v_tinj;
        else if (sel) column = pixel_reset ? v_pixel_reset : v_pixel_signal;

    // stores
    real v_signal = 0.0, v_reset = 0.0;

    always @(negedge shs) v_signal = column;
    always @(negedge shr) v_reset = column;

    // ramp and comparator: the crossing is scheduled from the RUN edge
    logic crossed = 0;
    real  crossing;

    initial forever begin
        @(posedge run);
        crossed = 0;
        if (^{ts, to} === 1'bx)
            $fatal(1, "bioslope_model: trim words unknown at RUN");
        crossing = crossing_ns(int'(ts), int'(to), v_reset, v_signal);
        if (crossing < 0)
            crossing = 0;
        fork : ramp
            #(crossing) crossed = 1;
            @(negedge run or posedge pd);
        join_any
        disable ramp;
    end

    always @(posedge lrst or posedge pd) crossed = 0;

    assign cmp = crossed && !lrst && !pd;

endmodule
