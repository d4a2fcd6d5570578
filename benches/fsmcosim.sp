* fsmcosim probe
.include $ROOT/benches/calfsm_cosim.inc
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 70p 70p 1.2n 4n)
Vrst rst 0 pwl(0 0 8.5n 0 8.57n {vdd})
Vcal cal 0 {vdd}
Vq q 0 0
x1 clk rst cal q t4 t3 t2 t1 t0 done vdd 0 calfsm_x
.control
tran 10p 100n
meas tran tdone when v(x1.udone)=0.9 rise=1
.endc
.end
