* leak62 trial
Vdd vdd 0 {vdd}
Vbl2 bl2 vdd 0
Vbr2 br2 vdd 0
xh bl2 br2 0 vdd vdd 0 0 sky130_fd_bd_sram__sram_sp_cell_opt1
.ic v(xh.q)=1.8 v(xh.q_bar)=0
.control
tran 10p 1n
let i_one_pa = i(vbr2)[50]*1e12
print i_one_pa
.endc
