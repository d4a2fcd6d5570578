// calfsm_cosim: calfsm with one input vector and one output vector, for ngspice's d_cosim (Icarus,
// simulation="ivlng"). Built into build/calfsm.vvp by `make build/calfsm.vvp`; the subcircuit
// calfsm_x in benches/calfsm_cosim.inc runs it. d_cosim lists a vector's bits MSB first (shown by
// benches/fsmcosim.sp: T3, not T1, rises at the first code change):
//   din  = {CLK, RST_N, CAL, Q}          ([3] first in the instance's input list)
//   dout = {T[4:0], CAL_DONE}            ([5] = T4 first in the output list)

`timescale 1ns/1ps

module calfsm_cosim (
    input  logic [3:0] din,   // CLK, RST_N, CAL, Q: timing as in calfsm
    output logic [5:0] dout   // T4 T3 T2 T1 T0 CAL_DONE: change just after CLK falling
);

    calfsm u_fsm (
        .CLK      (din[3]),
        .RST_N    (din[2]),
        .CAL      (din[1]),
        .Q        (din[0]),
        .T        (dout[5:1]),
        .CAL_DONE (dout[0])
    );

endmodule
