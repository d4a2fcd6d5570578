* leak62: the 62 held-off rows of bitcol leak 62 times one kit cell
* One kit 6T cell (bitcol's bitcell, the kit's sky130_fd_bd_sram__sram_sp_cell_opt1 transcribed) with its wordline at VSS and both bitlines held
* at VDD, storing Q = 1 / Q_bar = 0, so its BR pass gate leaks from the bitline into Q_bar (the
* data that opposes a read of 0 on BL); beside it a whole bitcol with both wordlines at VSS, its
* held rows storing the same data and its two accessed cells storing Q = 0 / Q_bar = 1, whose BR
* pass gates then see no drain-source voltage (their small gate leakage is measured on a cell
* stored alike and subtracted): what is left of BLB's current is the 62 held rows' leakage.
* (The held rows are 62 instances of the cell: one instance at m=62 does not run in ngspice; see
* cells/bitcol.spice. The ratio shows the 62 rows load the line as 62 cells.)
* Each bitline is fed by its own 0 V source in series with VDD, whose current is the leakage.
* Cells are set by .ic on their inner nodes; leakage is the mean over the end of a 2 ns transient.
* Figures (this simulation):
*   i_one_pa            BR leakage of one cell, pA
*   i_acc_pa            BR current of one cell stored as the accessed cells (Q = 0), pA
*   i_held62_pa         BLB leakage of bitcol's 62 held rows: bitcol's BLB current less twice
*                       i_acc_pa, pA
*   leak_ratio          i_held62_pa / i_one_pa (62 expected; within 1%)
*   leak_ratio_err_pct  |leak_ratio/62 - 1| in percent
*   held_mv             worst Q_bar of the single cell and of bitcol's held rows 1 and 62 at the
*                       end, mV (near 0: the cells still hold their data)
Vdd vdd 0 {vdd}
Vbl1 bl1 vdd 0
Vbr1 br1 vdd 0
x1 bl1 br1 0 vdd vdd 0 0 bitcell
* one cell stored as bitcol's accessed cells are here (Q = 0): what they add on BLB, subtracted
Vbl2 bl2 vdd 0
Vbr2 br2 vdd 0
x2 bl2 br2 0 vdd vdd 0 0 bitcell
Vblc blc vdd 0
Vbrc brc vdd 0
xb blc brc 0 0 vdd 0 bitcol
.ic v(x1.q)={vdd} v(x1.q_bar)=0 v(x2.q)=0 v(x2.q_bar)={vdd}
.ic v(xb.xc0.q)=0 v(xb.xc0.q_bar)={vdd} v(xb.xc1.q)=0 v(xb.xc1.q_bar)={vdd}
.save i(vbr1) i(vbr2) i(vbrc) v(x1.q_bar) v(xb.xh01.q_bar) v(xb.xh62.q_bar)
.control
set num_threads=1
tran 10p 2n
meas tran i1 avg i(vbr1) from=1.5n to=2n
meas tran ic avg i(vbrc) from=1.5n to=2n
meas tran i2 avg i(vbr2) from=1.5n to=2n
meas tran vqb1 find v(x1.q_bar) at=2n
meas tran vqbh1 find v(xb.xh01.q_bar) at=2n
meas tran vqbh62 find v(xb.xh62.q_bar) at=2n
* the source's current is negative when the cells draw from it: print magnitudes
let i_one_pa = abs(i1)*1e12
let i_acc_pa = abs(i2)*1e12
let i_held62_pa = abs(ic)*1e12 - 2*i_acc_pa
let leak_ratio = i_held62_pa / i_one_pa
let leak_ratio_err_pct = abs(leak_ratio/62 - 1)*100
let held_mv = max(max(abs(vqb1), abs(vqbh1)), abs(vqbh62))*1e3
print i_one_pa i_acc_pa i_held62_pa leak_ratio leak_ratio_err_pct held_mv
.endc
.end
