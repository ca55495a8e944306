// Self-checking Icarus bench of the controller's sequences, around a phase model of the biquad.

`timescale 1ns / 1ps

module rodqf_ctrl_tb;

    localparam real REF_LO_NS = 1000.0 / 38.05;
    localparam real F1 = 38.05, F2 = 42.05;

    logic ref_lo = 1'b0, reset_n = 1'b0, pd = 1'b0, tune = 1'b0, phase;
    logic ref_run = 1'b1;
    logic sel, tuning, lock;
    logic [6:0] fcode, qcode;

    int failures = 0, checks = 0;
    int q_far[4] = '{94, 34, 124, 4};
    int f_lock = 66, q_lock = 62;
    logic phase_frozen = 1'b0, phase_hold;

    rodqf_ctrl #(.FCODE_RESET(7'd64), .QCODE_RESET(7'd64)) dut (.*);

    always #(REF_LO_NS / 2.0) if (ref_run) ref_lo = ~ref_lo;

    // biquad phase model: 0.5% of f0 and 1% of Q per code
    function automatic real lp_phase_deg(real f, int fc, int qc);
        real f0, q, x;
        f0 = 40.0 * $pow(1.005, real'(fc - f_lock));
        q  = 10.0 * $pow(1.01, real'(qc - q_lock));
        x  = f / f0;
        return -$atan2(x / q, 1.0 - x * x) * 180.0 / 3.14159265358979;
    endfunction

    // PHASE is 1 when LP leads the reference copy
    logic phase_model;
    always @(sel or fcode or qcode or negedge ref_lo) begin
        if (!sel) phase_model = lp_phase_deg(F1, fcode, qcode) > -45.0;
        else      phase_model = lp_phase_deg(F2, fcode, qcode) > -135.0;
    end
    always @(phase_model or phase_frozen) if (!phase_frozen) phase_hold = phase_model;
    assign #2 phase = phase_hold;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0t ns: %s (fcode %0d qcode %0d lock %b tuning %b sel %b)", $time, what,
                     fcode, qcode, lock, tuning, sel);
        end
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge ref_lo);
    endtask

    // codes and LOCK are never unknown once reset has been applied
    always @(fcode or qcode or lock or tuning or sel)
        if (reset_n && $time > 0 && (^{fcode, qcode, lock, tuning, sel}) === 1'bx)
            check(0, "unknown output after reset");

    // code moves of more than one step, counted while a case watches
    int jumps = 0;
    bit watch = 1'b0;
    logic [6:0] f_seen, q_seen;
    always @(fcode or qcode) begin
        if (watch && (int'(fcode) - int'(f_seen) > 1 || int'(f_seen) - int'(fcode) > 1 ||
                      int'(qcode) - int'(q_seen) > 1 || int'(q_seen) - int'(qcode) > 1))
            jumps++;
        f_seen = fcode;
        q_seen = qcode;
    end

    task automatic restart(input int f_target, input int q_target);
        f_lock = f_target;
        q_lock = q_target;
        tune = 1'b0;
        reset_n = 1'b0;
        #10 reset_n = 1'b1;
        f_seen = fcode;
        q_seen = qcode;
        jumps = 0;
        watch = 1'b1;
        cycles(2);
        tune = 1'b1;
    endtask

    // 80 updates of 32 cycles after the 80 settling cycles
    task automatic run_to_rail(input int f_target, input int q_target, input bit frequency, input int rail,
                               input string what);
        restart(f_target, q_target);
        cycles(80 + 80 * 32);
        check((frequency ? fcode : qcode) == rail && jumps == 0,
              $sformatf("%s: ends at %0d with %0d jumps", what, frequency ? fcode : qcode, jumps));
        watch = 1'b0;
    endtask

    function automatic int distance(input logic [6:0] a, input logic [6:0] b);
        return int'(a) > int'(b) ? int'(a) - int'(b) : int'(b) - int'(a);
    endfunction

    int updates, rise_cycle, first_window_ns;
    logic [6:0] f_at_lock, q_at_lock;
    logic [6:0] f_before, q_before;
    realtime pd_fell, tuning_rose;

    initial begin
        // reset
        #100 reset_n = 1'b1;
        #1;
        check(fcode == 64 && qcode == 64 && lock == 0 && tuning == 0 && sel == 0, "reset values");

        // lock from two codes off in each loop
        pd_fell = 0.0;
        cycles(5);
        tune = 1'b1;
        @(posedge tuning);
        tuning_rose = $realtime;
        check(tuning_rose >= 2100.0, "first window at least 2.1 us after PD fell");
        updates = 0;
        f_before = fcode;
        q_before = qcode;
        repeat (12) begin
            @(fcode or qcode or lock);
            #1;
            if (fcode != f_before || qcode != q_before) updates++;
            f_before = fcode;
            q_before = qcode;
            if (lock) break;
        end
        check(lock == 1, "LOCK rises from two codes off");
        check(updates <= 8, $sformatf("lock within 8 updates (took %0d)", updates));
        check(fcode >= f_lock - 1 && fcode <= f_lock + 1 && qcode >= q_lock - 1 && qcode <= q_lock + 1,
              "codes at the lock point");

        // R6: PD raised mid-window with TUNE high, then released with TUNE still high
        @(posedge sel);
        cycles(5);
        #3 pd = 1'b1;
        phase_frozen = 1'b1;
        #0.1;
        check(tuning == 0 && sel == 0, "PD clears TUNING and SEL without a clock");
        f_before = fcode;
        q_before = qcode;
        cycles(2000);
        check(fcode == f_before && qcode == q_before, "codes frozen through PD with TUNE high");
        check(lock == 1, "LOCK held through PD");
        pd = 1'b0;
        phase_frozen = 1'b0;
        cycles(400);
        check(tuning == 0 && fcode == f_before && qcode == q_before, "TUNE held through PD does not restart tuning");

        // TUNE rising during PD: LOCK clears and no run starts
        tune = 1'b0;
        cycles(10);
        pd = 1'b1;
        cycles(10);
        tune = 1'b1;
        cycles(10);
        check(lock == 0, "TUNE rising during PD clears LOCK");
        pd = 1'b0;
        pd_fell = $realtime;
        cycles(400);
        check(tuning == 0, "TUNE rising during PD starts no run");

        // a new TUNE edge after PD fell runs after the settling time
        tune = 1'b0;
        cycles(4);
        pd = 1'b1;
        cycles(4);
        pd = 1'b0;
        pd_fell = $realtime;
        cycles(4);
        tune = 1'b1;
        @(posedge tuning);
        check($realtime - pd_fell >= 2100.0, "first window no earlier than 2.1 us after PD fell");
        wait (lock == 1);
        check(1, "relock");

        // R7: REF_LO stopped one cycle after TUNE falls
        @(posedge sel);
        tune = 1'b0;
        #0.1;
        check(tuning == 0 && sel == 0, "TUNE low clears TUNING and SEL without a clock");
        @(posedge ref_lo);
        ref_run = 1'b0;
        #500;
        check(tuning == 0 && sel == 0, "TUNING stays low with REF_LO stopped");
        ref_run = 1'b1;
        cycles(10);

        // TUNE falling around a code update keeps the old or the new code
        for (int offset = -3; offset <= 3; offset++) begin
            f_lock = 30;
            tune = 1'b0;
            reset_n = 1'b0;
            #10 reset_n = 1'b1;
            cycles(2);
            tune = 1'b1;
            @(fcode);
            f_before = fcode;
            // the next update falls 32 cycles after this one
            cycles(30);
            @(negedge ref_lo);
            #((0.5 + offset * 0.05) * REF_LO_NS);
            tune = 1'b0;
            cycles(10);
            check(fcode == f_before || fcode == f_before - 1, $sformatf("TUNE fall at offset %0d keeps a whole code", offset));
        end
        f_lock = 66;

        // QCODE far from its lock code: LOCK rises with Q inside its dead band (five codes of 1% at
        // 0.5% FCODE steps), and the codes at LOCK hold for 8 more updates
        foreach (q_far[index]) begin
            restart(66, q_far[index]);
            fork
                wait (lock == 1);
                cycles(80 + 100 * 32);
            join_any
            disable fork;
            check(lock == 1, $sformatf("LOCK rises with QCODE lock at %0d", q_far[index]));
            f_at_lock = fcode;
            q_at_lock = qcode;
            check(distance(fcode, 7'(f_lock)) <= 1 && distance(qcode, 7'(q_lock)) <= 5,
                  $sformatf("codes at LOCK %0d %0d near %0d %0d", fcode, qcode, f_lock, q_lock));
            cycles(8 * 32);
            check(distance(fcode, f_at_lock) <= 1 && distance(qcode, q_at_lock) <= 5 && jumps == 0,
                  $sformatf("codes 8 updates after LOCK %0d %0d against %0d %0d", fcode, qcode,
                            f_at_lock, q_at_lock));
            watch = 1'b0;
        end

        // both counters run into both ends and saturate there
        run_to_rail(-60, 64, 1'b1, 0, "FCODE into 0");
        run_to_rail(200, 64, 1'b1, 127, "FCODE into 127");
        run_to_rail(64, -60, 1'b0, 0, "QCODE into 0");
        run_to_rail(64, 200, 1'b0, 127, "QCODE into 127");
        f_lock = 66;
        q_lock = 62;

        // RESET_N
        reset_n = 1'b0;
        #1;
        check(fcode == 64 && qcode == 64 && lock == 0 && tuning == 0 && sel == 0, "RESET_N restores codes 64, LOCK 0");
        #10 reset_n = 1'b1;

        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

    // guard against a hang
    initial begin
        #3000000;
        $display("FAIL: time-out");
        $display("%0d passed, %0d failed", checks - failures, failures + 1);
        $finish;
    end

endmodule
