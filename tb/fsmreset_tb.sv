// fsmreset_tb: reset test of rtl/calfsm.sv in Icarus, run by benches/fsmreset.sh.
// For CAL = 0 and CAL = 1: power up with every input unknown, pull RST_N low with CLK stopped
// (the reset is asynchronous, so outputs must be known before any clock edge), run the clock in
// reset, release RST_N between CLK falls with Q still unknown for the first falls (those
// decisions are discarded), then drive Q with a known pattern for 40 cycles. Each output bit
// (T4..T0, CAL_DONE) is checked for X or Z at every check point from RST_N low onward.
// Prints "unknown_outputs = N": the number of outputs that were ever unknown after reset, over
// both runs; then "fsmreset_tb: finished" so the script knows the run completed.

`timescale 1ns/1ps

module fsmreset_tb;

    logic       CLK = 1'bx, RST_N = 1'bx, CAL = 1'bx, Q = 1'bx;
    logic [4:0] T;
    logic       CAL_DONE;
    logic [5:0] unknown_ever = '0;   // per output: T4 T3 T2 T1 T0 CAL_DONE

    calfsm dut (.CLK(CLK), .RST_N(RST_N), .CAL(CAL), .Q(Q), .T(T), .CAL_DONE(CAL_DONE));

    task automatic sample();
        logic [5:0] outs = {T, CAL_DONE};
        for (int i = 0; i < 6; i++)
            if (outs[i] === 1'bx || outs[i] === 1'bz) unknown_ever[i] = 1'b1;
    endtask

    task automatic cycle(input logic q);   // one 4 ns cycle: CLK high 1.2 ns, check after the fall
        #1.0 CLK = 1'b1;
        #1.2 CLK = 1'b0;
        #0.8 Q = q;                         // the SR latch's new decision
        #0.5 sample();
        #0.5;
    endtask

    initial begin
        for (int cal = 0; cal < 2; cal++) begin
            // power-up: every input unknown, then the reset with the clock stopped
            CLK = 1'bx; RST_N = 1'bx; CAL = 1'bx; Q = 1'bx;
            #2 CLK = 1'b0; RST_N = 1'b0;
            #1 sample();                    // asynchronous reset, no clock edge yet
            CAL = cal[0];
            repeat (3) cycle(1'bx);         // clock running in reset, Q unknown
            #1.5 RST_N = 1'b1;              // release inside CLK low
            repeat (2) cycle(1'bx);         // Q read at f1, f2, f3 unknown: calfsm must not read it
            for (int k = 0; k < 40; k++) cycle(k % 3 == 0);
            sample();
        end
        $display("unknown_outputs = %0d", $countones(unknown_ever));
        $display("fsmreset_tb: finished");
        $finish;
    end

endmodule
