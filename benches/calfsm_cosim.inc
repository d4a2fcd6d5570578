* calfsm_x: the calibration FSM (rtl/calfsm.sv) in ngspice through d_cosim and Icarus Verilog.
* Drives trimdac's T4..T0 and the bench's CAL_DONE through kit-transistor inverters; reads CLK,
* RST_N, CAL and sa_core's Q. Needs build/calfsm.vvp (make build/calfsm.vvp).
.subckt calfsm_x CLK RST_N CAL Q T4 T3 T2 T1 T0 CAL_DONE VDD VSS vsup={vdd}
aadc [%vd(CLK VSS) %vd(RST_N VSS) %vd(CAL VSS) %vd(Q VSS)] [dclk drst dcal dq] calfsm_in
.model calfsm_in adc_bridge in_low={vsup/2} in_high={vsup/2} rise_delay=10p fall_delay=10p
adut [dclk drst dcal dq] [d4 d3 d2 d1 d0 ddone] calfsm_vvp
.model calfsm_vvp d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/calfsm.vvp"]
adac [d4 d3 d2 d1 d0 ddone] [u4 u3 u2 u1 u0 udone] calfsm_out
.model calfsm_out dac_bridge out_low=0 out_high={vsup} t_rise=50p t_fall=50p
.ends
