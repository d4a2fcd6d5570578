// calfsm: start-up calibration of the sense amplifier's trim code (5-bit successive approximation,
// majority of three decisions a bit). Drives T[4:0] of trimdac and CAL_DONE; reads Q of sa_core.
// Ports in the plan's order: CLK RST_N CAL Q T[4:0] CAL_DONE.
//
// Everything acts on CLK's FALLING edge, when sa_core evaluates and its plates are grounded, so a
// new code reaches trimdac before the next storage starts (plates back on their taps 0.67 ns after
// CLK falls at tt). A code changed during CLK high would land while the plates hold their stored
// levels: one side would be re-stored and the other not, and the next decision would see part of
// the step.
//
// Pipeline of sa_core and its SR latch, by CLK fall number:
//   fall n     calfsm sets a code; the storage after fall n uses it
//   fall n+1   sa_core evaluates that stored threshold; the SR latch then holds the decision
//   fall n+2   calfsm reads that decision on Q
// While the code stays, the evaluations at falls n+1, n+2 and n+3 are read at falls n+2, n+3 and
// n+4. The Q read at fall n+1 is the previous code's decision and is discarded.
//
// Schedule after RST_N rises with CAL high (f1 = the first CLK fall after the release):
//   f1         CAL sampled; the Q read here is the first decision after reset: discarded (wait)
//   f2         code 10000 (trial bit 4) set                      (n = f2)
//   f3         stale decision discarded                          (n+1)
//   f4 f5 f6   three decisions read; at f6 bit 4 kept or cleared and trial bit 3 set (n+2..n+4)
//   f7 / f8-f10, f11 / f12-f14, f15 / f16-f18, f19 / f20-f22: bits 3, 2, 1, 0 likewise
//   f22        LSB decided; CAL_DONE rises and the code holds until the next reset
// So calibration takes 22 CLK falls (88 ns at 250 MHz). With CAL low at the release calfsm stays
// idle: T = 10000, CAL_DONE = 0. CAL is read only at f1.
//
// Decision polarity, from the circuits: trimdac puts VBP - VBN = (2*code - 31) mV on the plates, VBP
// on the INP side. At evaluation each plate steps from its Vb to ground and its source drops
// alpha*Vb, so a higher VBP gives the INP-side device more overdrive: it pulls its Di lower, the
// latch's `on` falls and the SR latch sets Q = 1, as a positive input on INP would. So, with the
// inputs equal, Q = 1 means the code is already too high: the trial bit is kept when the majority
// of Q is 0 and cleared otherwise (the search ends at the largest code whose decision is 0). An
// offset beyond the range thus ends at 11111 or 00000 by itself.

`timescale 1ns/1ps

module calfsm (
    input  logic       CLK,      // column clock; calfsm acts on its falling edge only
    input  logic       RST_N,    // asynchronous reset, active low; released between CLK falls
    input  logic       CAL,      // start request; sampled on the first CLK fall after RST_N rises
    input  logic       Q,        // sa_core decision (SR latch); sampled on CLK falling, before it changes
    output logic [4:0] T,        // trim code to trimdac; changes just after CLK falling, held otherwise
    output logic       CAL_DONE  // 1 after the LSB is decided (changes just after CLK falling)
);

    // The one polarity of the whole search: Q's level that says "the code is too high".
    localparam logic Q_TOO_HIGH = 1'b1;
    localparam logic [4:0] CODE_RESET = 5'b10000;   // mid-scale: a neutral trim before calibration

    typedef enum logic [1:0] {IDLE, START, RUN, HOLD} state_t;

    state_t     state;
    logic [4:0] trial;   // one-hot: the bit under trial
    logic [2:0] phase;   // 1: stale decision; 2, 3, 4: the three decisions
    logic [1:0] votes;   // decisions so far that asked for more code

    wire more = (Q != Q_TOO_HIGH);                // this decision asks for a higher code
    wire keep = ({1'b0, votes} + more) >= 3'd2;   // majority of three, at the third decision

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state    <= IDLE;
            T        <= CODE_RESET;
            trial    <= 5'b10000;
            phase    <= 3'd0;
            votes    <= 2'd0;
            CAL_DONE <= 1'b0;
        end else begin
            case (state)
                IDLE: if (CAL) state <= START; else state <= HOLD;  // f1: CAL read; Q (first decision after reset) ignored
                START: begin                        // f2: trial bit 4 on the cleared lower bits
                    T     <= trial;
                    phase <= 3'd1;
                    votes <= 2'd0;
                    state <= RUN;
                end
                RUN: begin
                    if (phase == 3'd1) begin        // n+1: the previous code's decision
                        phase <= 3'd2;
                    end else if (phase != 3'd4) begin  // n+2, n+3: count
                        votes <= votes + more;
                        phase <= phase + 3'd1;
                    end else begin                  // n+4: decide, and set the next trial bit
                        votes <= 2'd0;
                        phase <= 3'd1;
                        trial <= trial >> 1;
                        T     <= (keep ? T : (T & ~trial)) | (trial >> 1);
                        if (trial[0]) begin
                            state    <= HOLD;
                            CAL_DONE <= 1'b1;
                        end
                    end
                end
                default: ;                          // HOLD: the code holds until reset
            endcase
        end
    end

endmodule
