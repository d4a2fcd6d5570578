// calfsm_tb: self-checking Icarus bench of rtl/calfsm.sv around a behavioural comparator with
// sa_core's pipeline. Run: make test-logic. Prints "failures = N" (failed cases) and exits
// non-zero on any failure.
//
// Comparator (inputs equal, as in a calibration cycle), evaluated at every CLK fall k:
//   decision(k) = (vos + g*(2*code_stored(k-1) - 31) mV > 0) xor flip(k)
// g is the input-referred trim gain (mV per half step), swept over 0.75, 0.85, 0.92, 0.96 and
// 1.0 (the design band is 0.75 to 0.95; 1.0 is the ideal plate, above the band). Offsets are
// fixed values of both signs, the edges of the range at each g (31g +- 0.3 mV: the last code
// inside, the first outside) and far beyond it, where the code must saturate at 00000 or 11111.
// code_stored(k-1) is T as it stands after fall k-1 (the storage between falls k-1 and k);
// Q takes decision(k) 0.8 ns after fall k and holds it (the SR latch). Before the first
// evaluation Q is unknown, and the first stored code is a power-up code on the wrong side, so an
// FSM that used the first or a stale decision errs. flip(k) = 1 on every fourth evaluation in the
// noise cases: at most one wrong decision in any three, which the majority must outvote.
// Expected code: the largest c with decision(c) = 0 (noise-free), 0 if there is none; for an offset
// inside the range the residual |vos + g*(2c - 31)| must also be at most 2g.
//
// Checks a case: T and CAL_DONE known at every fall after reset; T changes only while CLK is low;
// CAL_DONE low before fall 22 after the release and high from it; final code; code and CAL_DONE
// held for 12 more cycles while Q keeps toggling; residual within 2g (inside the range).

`timescale 1ns/1ps

module calfsm_tb;

    localparam real TCLK = 4.0;    // 250 MHz
    localparam real TCH  = 1.2;    // access phase (CLK high)
    real            G    = 0.85;   // input-referred trim gain, mV; set by each sweep step
    localparam int  FALLS_TO_DONE = 22;

    logic       CLK = 1'b0, RST_N = 1'b0, CAL = 1'b0, Q = 1'bx;
    logic [4:0] T;
    logic       CAL_DONE;

    calfsm dut (.CLK(CLK), .RST_N(RST_N), .CAL(CAL), .Q(Q), .T(T), .CAL_DONE(CAL_DONE));

    // ---- clock: rises at k*TCLK, falls TCH later
    bit running = 1'b0;
    always begin
        #(TCLK - TCH) if (running) CLK = 1'b1;
        #(TCH)        CLK = 1'b0;
    end

    // ---- behavioural comparator with the pipeline
    real    vos = 0.0;
    int     stored = 0;          // code held by the last storage
    bit     noise = 1'b0;
    int     flip_phase = 0;
    int     evals = 0;
    bit     comparing = 1'b0;

    function automatic bit decide(real v, int code);
        return (v + G * (2.0 * code - 31.0)) > 0.0;
    endfunction

    bit d_next;
    always @(negedge CLK) if (comparing) begin
        d_next = decide(vos, stored) ^ (noise && (evals % 4 == flip_phase));
        evals++;
        #0.8 Q = d_next;
    end
    always @(negedge CLK) if (comparing) begin
        #0.3 stored = T;         // T has settled after the fall: the next storage uses it
    end

    // ---- monitors
    int  falls = 0;              // CLK falls since RST_N rose
    int  fails_case = 0, passes_case = 0;
    bit  bad_edge = 1'b0, bad_x = 1'b0;

    always @(T) if (RST_N && running && CLK !== 1'b0) bad_edge = 1'b1;
    always @(negedge CLK) if (RST_N) begin
        falls++;
        #0.5 if ((^{T, CAL_DONE}) === 1'bx) bad_x = 1'b1;   // any X or Z bit makes the XOR X
    end

    task automatic check(input bit ok, input string what);
        if (ok) passes_case++;
        else begin
            fails_case++;
            $display("  FAIL: %s", what);
        end
    endtask

    int total_pass = 0, total_fail = 0, failed_cases = 0, cases = 0;

    // One calibration: reset, release with CAL, run to done and on; then judge.
    task automatic run_case(input real v, input bit with_noise, input int fphase, input string name);
        int  expect_code, done_fall, c;
        real resid;
        bit  in_range, held;
        logic [4:0] t_done;

        // expected code from the noise-free comparator
        expect_code = 0;
        for (c = 0; c < 32; c++) if (!decide(v, c)) expect_code = c;
        in_range = decide(v, 31) && !decide(v, 0);

        fails_case = 0; passes_case = 0; bad_edge = 0; bad_x = 0;
        vos = v; noise = with_noise; flip_phase = fphase; evals = 0;
        comparing = 1'b0; Q = 1'bx; CAL = 1'b0;
        stored = (v > 0.0) ? 31 : 0;      // power-up code on the wrong side
        RST_N = 1'b0; running = 1'b1;
        repeat (2) @(negedge CLK);
        comparing = 1'b1;                 // first evaluation at the next fall
        #1.0 CAL = 1'b1;
        #0.9 RST_N = 1'b1;                // released between falls, inside CLK low
        falls = 0;
        done_fall = -1;
        while (falls < FALLS_TO_DONE + 4) begin
            @(negedge CLK); #0.5;
            if (CAL_DONE === 1'b1 && done_fall < 0) done_fall = falls;
        end
        t_done = T;
        held = 1'b1;
        repeat (12) begin
            @(negedge CLK); #0.5;
            if (T !== t_done || CAL_DONE !== 1'b1) held = 1'b0;
        end
        resid = v + G * (2.0 * t_done - 31.0);
        if (resid < 0.0) resid = -resid;

        check(!bad_x, "T or CAL_DONE unknown after reset");
        check(!bad_edge, "T changed while CLK was high");
        check(done_fall == FALLS_TO_DONE, $sformatf("CAL_DONE at fall %0d, expected %0d", done_fall, FALLS_TO_DONE));
        check(t_done == expect_code, $sformatf("code %0d, expected %0d", t_done, expect_code));
        check(held, "code or CAL_DONE moved after the end");
        check(!in_range || resid <= 2.0 * G, $sformatf("residual %.3f mV above 2g", resid));
        $display("case %-22s g %.2f vos %+8.2f mV: %0d passed, %0d failed (code %0d, expected %0d, residual %.2f mV)",
                 name, G, v, passes_case, fails_case, t_done, expect_code, resid);
        total_pass += passes_case; total_fail += fails_case;
        cases++; if (fails_case != 0) failed_cases++;
        running = 1'b0; comparing = 1'b0;
        #(2 * TCLK);
    endtask

    // CAL low at the release: nothing moves.
    task automatic run_idle();
        bit still = 1'b1;
        fails_case = 0; passes_case = 0; bad_x = 0; bad_edge = 0;
        vos = 5.0; noise = 0; comparing = 1'b0; Q = 1'bx; CAL = 1'b0;
        RST_N = 1'b0; running = 1'b1;
        repeat (2) @(negedge CLK);
        comparing = 1'b1;
        #1.9 RST_N = 1'b1;
        repeat (40) begin
            @(negedge CLK); #0.5;
            CAL = 1'b1;                   // a late CAL is ignored: read only at the first fall
            if (T !== 5'b10000 || CAL_DONE !== 1'b0) still = 1'b0;
        end
        check(!bad_x, "T or CAL_DONE unknown after reset");
        check(still, "T left 10000 or CAL_DONE rose with CAL low at the release");
        $display("case %-22s                  : %0d passed, %0d failed (code %0d)", "cal_low_at_release",
                 passes_case, fails_case, T);
        total_pass += passes_case; total_fail += fails_case;
        cases++; if (fails_case != 0) failed_cases++;
        running = 1'b0; comparing = 1'b0; CAL = 1'b0;
        #(2 * TCLK);
    endtask

    real offsets [] = '{0.0, 0.4, -0.4, 0.85, -0.85, 5.1, -5.1, 13.3, -13.3, 20.7, -20.7,
                        25.9, -25.9, 26.35, -26.35, 27.0, -27.0, 40.0, -40.0, 200.0, -200.0};

    real gains [] = '{0.75, 0.85, 0.92, 0.96, 1.0};
    real edges [] = '{-0.3, 0.3};     // 31g - 0.3: last code inside; 31g + 0.3: beyond, saturates

    initial begin
        foreach (gains[j]) begin
            G = gains[j];
            foreach (offsets[i]) run_case(offsets[i], 1'b0, 0, "clean");
            foreach (edges[e]) begin
                run_case( 31.0 * G + edges[e], 1'b0, 0, "range_edge");
                run_case(-31.0 * G - edges[e], 1'b0, 0, "range_edge");
            end
            foreach (offsets[i]) if (i % 3 == 0) begin
                for (int p = 0; p < 4; p++) run_case(offsets[i], 1'b1, p, $sformatf("one_flip_in_4_phase%0d", p));
            end
        end
        run_idle();
        $display("calfsm_tb: %0d cases, %0d checks passed, %0d failed", cases, total_pass, total_fail);
        $display("failures = %0d", failed_cases);
        if (failed_cases != 0) $fatal(1, "calfsm_tb: failures");
        $finish;
    end

endmodule
