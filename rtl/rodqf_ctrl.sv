// RODQF tuning controller.
// It runs the digital phase comparison: windows of 16 REF_LO cycles, first with SEL low (A, lower band
// edge) and then with SEL high (B, upper band edge), and after each pair it moves one of two saturating
// 7-bit counters by Table I (AB = 11 raises FCODE, 00 lowers it, 10 raises QCODE, 01 lowers it).
// TUNE and PD reach the sequencer and the counters only through synchronisers; TUNE low or PD high
// clears the TUNING and SEL outputs at once, without a clock, so the IF input returns even if REF_LO stops.

`timescale 1ns / 1ps

module rodqf_ctrl #(
    parameter logic [6:0] FCODE_RESET = 7'd64,
    parameter logic [6:0] QCODE_RESET = 7'd64
) (
    input  logic       ref_lo,
    input  logic       reset_n,
    input  logic       pd,
    input  logic       tune,
    input  logic       phase,
    output logic       sel,
    output logic       tuning,
    output logic [6:0] fcode,
    output logic [6:0] qcode,
    output logic       lock
);

    localparam int WINDOW_CYCLES = 16;
    // five windows after PD falls, 2.1 us at 38.05 MHz
    localparam int SETTLE_CYCLES = 5 * WINDOW_CYCLES;

    // synchronisers
    logic [1:0] tune_sync, pd_sync, phase_sync;

    always_ff @(posedge ref_lo or negedge reset_n) begin
        if (!reset_n) begin
            tune_sync  <= 2'b00;
            pd_sync    <= 2'b11;
            phase_sync <= 2'b00;
        end else begin
            tune_sync  <= {tune_sync[0], tune};
            pd_sync    <= {pd_sync[0], pd};
            phase_sync <= {phase_sync[0], phase};
        end
    end

    logic tune_s, pd_s, phase_s, tune_seen;
    assign tune_s  = tune_sync[1];
    assign pd_s    = pd_sync[1];
    assign phase_s = phase_sync[1];

    // TUNE rising edge
    logic tune_last;
    always_ff @(posedge ref_lo or negedge reset_n) begin
        if (!reset_n) tune_last <= 1'b0;
        else          tune_last <= tune_s;
    end
    assign tune_seen = tune_s & ~tune_last;

    // settling time after PD falls (and after reset)
    logic [6:0] settle_count;
    logic       settled;
    assign settled = (settle_count == 7'(SETTLE_CYCLES));

    always_ff @(posedge ref_lo or negedge reset_n) begin
        if (!reset_n)      settle_count <= '0;
        else if (pd_s)     settle_count <= '0;
        else if (!settled) settle_count <= settle_count + 7'd1;
    end

    // sequencer
    typedef enum logic [1:0] {IDLE, WAIT, RUN} state_t;
    state_t state;
    logic [3:0] cycle;
    logic [1:0] window;   // 0 settling, 1 A (SEL low), 2 B (SEL high)
    logic       a_bit;
    logic       run_sel;
    logic       window_end;

    assign window_end = (cycle == 4'(WINDOW_CYCLES - 1));
    assign run_sel    = (state == RUN) && (window == 2'd2);

    // the update at the end of each B window
    logic       update;
    logic       b_bit;
    logic       move_q, move_up;
    assign update  = (state == RUN) && (window == 2'd2) && window_end && tune_s && !pd_s;
    // PHASE high means LP's square was already high at the reference copy's rising edge: LP leads
    assign b_bit   = ~phase_s;
    assign move_q  = a_bit ^ b_bit;
    assign move_up = a_bit;

    always_ff @(posedge ref_lo or negedge reset_n) begin
        if (!reset_n) begin
            state  <= IDLE;
            cycle  <= '0;
            window <= '0;
            a_bit  <= 1'b0;
        end else if (pd_s || !tune_s) begin
            // abort: the window in progress is discarded
            state  <= IDLE;
            cycle  <= '0;
            window <= '0;
        end else begin
            case (state)
                IDLE: if (tune_seen) state <= WAIT;
                WAIT: if (settled) begin
                    state  <= RUN;
                    cycle  <= '0;
                    window <= 2'd0;
                end
                RUN: begin
                    cycle <= cycle + 4'd1;
                    if (window_end) begin
                        case (window)
                            2'd0: window <= 2'd1;
                            2'd1: begin
                                a_bit  <= ~phase_s;
                                window <= 2'd2;
                            end
                            default: window <= 2'd1;
                        endcase
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    // code counters
    always_ff @(posedge ref_lo or negedge reset_n) begin
        if (!reset_n) begin
            fcode <= FCODE_RESET;
            qcode <= QCODE_RESET;
        end else if (update) begin
            if (!move_q) begin
                if (move_up && fcode != 7'd127)      fcode <= fcode + 7'd1;
                else if (!move_up && fcode != 7'd0)  fcode <= fcode - 7'd1;
            end else begin
                if (move_up && qcode != 7'd127)      qcode <= qcode + 7'd1;
                else if (!move_up && qcode != 7'd0)  qcode <= qcode - 7'd1;
            end
        end
    end

    // LOCK: the first reversal of the loop that moved last
    logic last_valid, last_q, last_up;
    always_ff @(posedge ref_lo or negedge reset_n) begin
        if (!reset_n) begin
            lock       <= 1'b0;
            last_valid <= 1'b0;
            last_q     <= 1'b0;
            last_up    <= 1'b0;
        end else if (tune_seen) begin
            // every TUNE rising edge clears LOCK, one seen during PD too
            lock       <= 1'b0;
            last_valid <= 1'b0;
        end else if (update) begin
            if (last_valid && last_q == move_q && last_up != move_up) lock <= 1'b1;
            last_valid <= 1'b1;
            last_q     <= move_q;
            last_up    <= move_up;
        end
    end

    // outputs to the analog blocks, cleared without a clock
    logic tuning_q, sel_q;
    always_ff @(posedge ref_lo or negedge reset_n) begin
        if (!reset_n) begin
            tuning_q <= 1'b0;
            sel_q    <= 1'b0;
        end else begin
            tuning_q <= (state == RUN) || (state == WAIT && settled && tune_s && !pd_s);
            sel_q    <= (state == RUN) && (window == 2'd1) && window_end;
            if (state == RUN && window == 2'd2 && !window_end) sel_q <= 1'b1;
            if (pd_s || !tune_s) begin
                tuning_q <= 1'b0;
                sel_q    <= 1'b0;
            end
        end
    end

    assign tuning = tuning_q & tune & ~pd;
    assign sel    = sel_q & tune & ~pd;

endmodule
