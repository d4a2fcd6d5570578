* calfsm_x: the calibration FSM (rtl/calfsm.sv) in ngspice through d_cosim and Icarus Verilog.
* Reads CLK, RST_N, CAL and sa_core's Q; drives trimdac's T4..T0 and CAL_DONE through two kit
* inverters each, so no ideal source drives the trim DAC. Runs $ROOT/build/calfsm.vvp, built by
* `make build/calfsm.vvp` from rtl/calfsm.sv and rtl/calfsm_cosim.sv (signoff expands $ROOT).
* Vector order of rtl/calfsm_cosim.sv, first listed = MSB: din = {CLK, RST_N, CAL, Q},
* dout = {T4, T3, T2, T1, T0, CAL_DONE}.
* Every delay is set (XSPICE's default is 1 ns):
*   input bridge 10 ps; logic tcq (clock to output of the synthesised flip-flops, 0.3 ns at tt
*   for the kit's standard cells: T changes 0.3 to 0.4 ns after CLK falls, before sa_core's
*   plates return to their taps at 0.67 ns); output bridge edges 50 ps; inverters about 40 ps.
* Parameters: vsup (logic supply, input threshold vsup/2), tcq.
.subckt calfsm_x CLK RST_N CAL Q T4 T3 T2 T1 T0 CAL_DONE VDD VSS vsup={vdd} tcq=0.3n
aadc [%vd(CLK VSS) %vd(RST_N VSS) %vd(CAL VSS) %vd(Q VSS)] [dclk drst dcal dq] calfsm_in
.model calfsm_in adc_bridge in_low={vsup/2} in_high={vsup/2} rise_delay=10p fall_delay=10p
adut [dclk drst dcal dq] [d4 d3 d2 d1 d0 ddone] calfsm_vvp
.model calfsm_vvp d_cosim simulation="ivlng" delay={tcq} sim_args=["$ROOT/build/calfsm.vvp"]
adac [d4 d3 d2 d1 d0 ddone] [u4 u3 u2 u1 u0 udone] calfsm_out
.model calfsm_out dac_bridge out_low=0 out_high={vsup} out_undef={vsup/2} t_rise=50p t_fall=50p
* first inverter of each output: minimum, a fan-out of about 4 into the second
XMA4P b4 u4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4N b4 u4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA3P b3 u3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3N b3 u3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA2P b2 u2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2N b2 u2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA1P b1 u1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1N b1 u1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA0P b0 u0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA0N b0 u0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMADP bd udone VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMADN bd udone VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* second inverter of each code bit: 4/2, drives trimdac's 32 tap switches and its complement
* inverter (about 100 fF) with edges near 60 ps at tt
XMB4P T4 b4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4N T4 b4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3P T3 b3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3N T3 b3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2P T2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2N T2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1P T1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1N T1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB0P T0 b0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB0N T0 b0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CAL_DONE drives a few gates of the column's control: minimum 2:1
XMBDP CAL_DONE bd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBDN CAL_DONE bd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends calfsm_x
