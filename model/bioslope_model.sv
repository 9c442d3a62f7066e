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
    localparam int  MAX_POINTS   = 32;

    // INN slope per slope unit, I_RAMP = I_u (124 + TS)
    real slope_unit_uv_ns;
    // pedestal in clock periods of the ramp that it rides on: P = S T (base + step TO)
    real pedestal_base_periods, pedestal_step_periods;
    // comparator: it trips offset/S past the crossing and answers delay later
    real comparator_offset_mv, comparator_delay_ns;
    // at each fitted level of dV, in rising order: the stores' difference less dV, the input
    // pair's kick on INP at the crossing, and what the straight ramp leaves over (its bow)
    int  points = 0;
    int  point_mv [MAX_POINTS];
    real store_mv [MAX_POINTS];
    real kick_mv [MAX_POINTS];
    real bow_mv [MAX_POINTS];

    bit loaded = 0;

    localparam int STORE = 0, KICK = 1, BOW = 2;

    function automatic real term(input int which, input int k);
        case (which)
            STORE: return store_mv[k];
            KICK: return kick_mv[k];
            default: return bow_mv[k];
        endcase
    endfunction

    // linear between the fitted levels, extended along the end segments beyond them
    function automatic real interpolate(input int which, input real x);
        real low, high;
        int k;
        k = 0;
        while (k < points - 2 && x > point_mv[k + 1])
            k = k + 1;
        low = term(which, k);
        high = term(which, k + 1);
        return low + (high - low) * (x - point_mv[k]) / (point_mv[k + 1] - point_mv[k]);
    endfunction

    function automatic real store_error_mv(input real dv_mv);
        return interpolate(STORE, dv_mv);
    endfunction

    function automatic real kick_on_inp_mv(input real dv_mv);
        return interpolate(KICK, dv_mv);
    endfunction

    function automatic real ramp_bow_mv(input real dv_mv);
        return interpolate(BOW, dv_mv);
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

    // parameter file: one "name = value" a line, # starts a comment line. The level terms
    // are store_N_mv, kick_N_mv and bow_N_mv at each fitted level of N mV.
    localparam int FIXED = 5;

    function automatic string fixed_name(input int index);
        case (index)
            0: return "slope_unit_uv_ns";
            1: return "pedestal_base_periods";
            2: return "pedestal_step_periods";
            3: return "comparator_offset_mv";
            default: return "comparator_delay_ns";
        endcase
    endfunction

    // the level of a level term's name in mV, or -1 for another name
    function automatic int level_of(input string name, input string prefix);
        string digits;
        int k, level;
        if (name.len() <= prefix.len() + 3 || name.substr(0, prefix.len() - 1) != prefix
                || name.substr(name.len() - 3, name.len() - 1) != "_mv")
            return -1;
        digits = name.substr(prefix.len(), name.len() - 4);
        if (digits.len() > 6)
            return -1;
        level = 0;
        for (k = 0; k < digits.len(); k++) begin
            if (digits[k] < "0" || digits[k] > "9")
                return -1;
            level = level * 10 + (digits[k] - "0");
        end
        return level;
    endfunction

    task automatic load(input string path);
        int file, count, index, which, level, found, k;
        string line, name, equals, extra;
        string prefixes [3];
        real value, swap;
        real fixed [FIXED];
        bit fixed_seen [FIXED];
        bit term_seen [MAX_POINTS][3];

        prefixes[STORE] = "store_";
        prefixes[KICK] = "kick_";
        prefixes[BOW] = "bow_";
        points = 0;
        for (index = 0; index < FIXED; index++)
            fixed_seen[index] = 0;
        for (index = 0; index < MAX_POINTS; index++)
            for (which = 0; which < 3; which++)
                term_seen[index][which] = 0;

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
            for (index = 0; index < FIXED; index++)
                if (name == fixed_name(index))
                    found = index;
            if (found >= 0) begin
                if (fixed_seen[found])
                    $fatal(1, "model parameters: %s: %s is given twice", path, name);
                fixed_seen[found] = 1;
                fixed[found] = value;
                continue;
            end

            which = -1;
            level = -1;
            for (index = 0; index < 3; index++)
                if (level_of(name, prefixes[index]) >= 0) begin
                    which = index;
                    level = level_of(name, prefixes[index]);
                end
            if (which < 0)
                $fatal(1, "model parameters: %s: unknown parameter %s", path, name);
            found = -1;
            for (index = 0; index < points; index++)
                if (point_mv[index] == level)
                    found = index;
            if (found < 0) begin
                if (points == MAX_POINTS)
                    $fatal(1, "model parameters: %s: more than %0d levels", path, MAX_POINTS);
                found = points;
                point_mv[found] = level;
                points = points + 1;
            end
            if (term_seen[found][which])
                $fatal(1, "model parameters: %s: %s is given twice", path, name);
            term_seen[found][which] = 1;
            case (which)
                STORE: store_mv[found] = value;
                KICK: kick_mv[found] = value;
                default: bow_mv[found] = value;
            endcase
        end
        $fclose(file);

        for (index = 0; index < FIXED; index++)
            if (!fixed_seen[index])
                $fatal(1, "model parameters: %s: %s is missing", path, fixed_name(index));
        for (index = 0; index < points; index++)
            for (which = 0; which < 3; which++)
                if (!term_seen[index][which])
                    $fatal(1, "model parameters: %s: %s%0d_mv is missing", path, prefixes[which], point_mv[index]);
        if (points < 2)
            $fatal(1, "model parameters: %s: level terms at %0d levels, two or more needed", path, points);

        // levels in rising order
        for (index = 1; index < points; index++)
            for (k = index; k > 0 && point_mv[k - 1] > point_mv[k]; k--) begin
                level = point_mv[k]; point_mv[k] = point_mv[k - 1]; point_mv[k - 1] = level;
                swap = store_mv[k]; store_mv[k] = store_mv[k - 1]; store_mv[k - 1] = swap;
                swap = kick_mv[k]; kick_mv[k] = kick_mv[k - 1]; kick_mv[k - 1] = swap;
                swap = bow_mv[k]; bow_mv[k] = bow_mv[k - 1]; bow_mv[k - 1] = swap;
            end

        slope_unit_uv_ns      = fixed[0];
        pedestal_base_periods = fixed[1];
        pedestal_step_periods = fixed[2];
        comparator_offset_mv  = fixed[3];
        comparator_delay_ns   = fixed[4];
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
