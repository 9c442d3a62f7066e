// Conversion sequencer. A start pulse, taken only when idle and powered up, walks the
// phases SEL, SHS, RST, SHR, STEP and RUN on one phase timer, then waits two cycles while
// the last comparator edge comes through the synchroniser. SHR closes with SHS, so both
// stores sit at the column level with the comparator equalized when the signal is taken,
// whatever they held before. Every control is a flop loaded from the next state, so the
// analog switches never see a decode glitch, and setting pd drops a conversion at once.
`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        pd,
    input  logic        inject,
    input  logic [10:0] rl,
    output logic        launch,
    output logic        abort,
    output logic        sel,
    output logic        rst,
    output logic        shs,
    output logic        shr,
    output logic        tinj,
    output logic        rrst,
    output logic        step,
    output logic        run,
    output logic        lrst,
    output logic        eq
);

    localparam logic [10:0] SEL_CYCLES   = 11'd200;
    localparam logic [10:0] SHS_CYCLES   = 11'd150;
    localparam logic [10:0] RST_CYCLES   = 11'd100;
    localparam logic [10:0] SHR_CYCLES   = 11'd150;
    localparam logic [10:0] STEP_CYCLES  = 11'd20;
    localparam logic [10:0] DRAIN_CYCLES = 11'd2;
    localparam logic [10:0] LATCH_HOLD   = 11'd4;

    typedef enum logic [2:0] {
        IDLE,
        SELECT,
        SAMPLE_SIGNAL,
        PIXEL_RESET,
        SAMPLE_RESET,
        PEDESTAL,
        RAMP,
        DRAIN
    } phase_t;

    phase_t      phase, phase_next;
    logic [10:0] timer, timer_next;
    logic [10:0] length;
    logic        inject_held, inject_next;

    // phase lengths
    always_comb begin
        case (phase)
            SELECT:        length = SEL_CYCLES;
            SAMPLE_SIGNAL: length = SHS_CYCLES;
            PIXEL_RESET:   length = RST_CYCLES;
            SAMPLE_RESET:  length = SHR_CYCLES;
            PEDESTAL:      length = STEP_CYCLES;
            RAMP:          length = (rl == 11'd0) ? 11'd1 : rl;
            DRAIN:         length = DRAIN_CYCLES;
            default:       length = 11'd1;
        endcase
    end

    // next state
    assign launch = (phase == IDLE) && start && !pd;
    assign abort  = (phase != IDLE) && pd;

    always_comb begin
        phase_next  = phase;
        timer_next  = timer + 11'd1;
        inject_next = inject_held;
        if (pd || phase == IDLE) begin
            phase_next = IDLE;
            timer_next = 11'd0;
            if (launch) begin
                phase_next  = SELECT;
                inject_next = inject;
            end
        end else if (timer == length - 11'd1) begin
            if (phase == DRAIN)
                phase_next = IDLE;
            else
                phase_next = phase_t'(phase + 3'd1);
            timer_next = 11'd0;
        end
    end

    // state and controls
    logic pixel_phase, column_phase, store_phase, hold_phase;
    assign pixel_phase = phase_next >= SELECT && phase_next <= SAMPLE_RESET;
    assign store_phase = phase_next >= SAMPLE_SIGNAL && phase_next <= SAMPLE_RESET;
    assign hold_phase  = phase_next >= SAMPLE_SIGNAL && phase_next <= PEDESTAL;

    // The level shifters pass a rising edge faster than a falling one, so a switch opened on
    // the edge on which another control rises still sees that control's kick on the column.
    // SHS therefore opens one cycle before RST rises, and SEL (or TINJ) stays on for the
    // first cycle of the pedestal, after SHR has opened.
    assign column_phase = pixel_phase || (phase_next == PEDESTAL && timer_next == 11'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            timer       <= 11'd0;
            inject_held <= 1'b0;
            sel         <= 1'b0;
            rst         <= 1'b0;
            shs         <= 1'b0;
            shr         <= 1'b0;
            tinj        <= 1'b0;
            rrst        <= 1'b1;
            step        <= 1'b0;
            run         <= 1'b0;
            lrst        <= 1'b0;
            eq          <= 1'b0;
        end else begin
            phase       <= phase_next;
            timer       <= timer_next;
            inject_held <= inject_next;
            sel         <= column_phase && !inject_next;
            tinj        <= column_phase && inject_next;
            rst         <= (phase_next == PIXEL_RESET) && !inject_next;
            shs         <= (phase_next == SAMPLE_SIGNAL) && timer_next != SHS_CYCLES - 11'd1;
            shr         <= store_phase;
            step        <= phase_next == PEDESTAL;
            run         <= phase_next == RAMP;
            eq          <= hold_phase;

            // RRST opens one cycle before SHR does, so the reset level is taken against
            // the floating ramp node and its rest level V_A never has to settle.
            rrst <= !((phase_next == SAMPLE_RESET && timer_next == SHR_CYCLES - 11'd1)
                      || phase_next == PEDESTAL || phase_next == RAMP);

            // The latch stays in reset 4 cycles past EQ, so a second-stage offset
            // left over from equalization cannot set it on release.
            lrst <= hold_phase || (phase_next == RAMP && timer_next < LATCH_HOLD);
        end
    end

endmodule
