power: column power reading alternating data at 250 MHz, wordline driver and trim string excluded
* The whole column (build/column.spice) at a fixed trim code 10000 (T pins through 1 kohm from a
* bench supply of their own), CALEQ low, SEL = 0 (column A). A0 stores 1, A1 stores 0 (.ic).
* The column's VDD pin has its own source (Vddc); the wordlines, the trim references
* (VREFL/VREFH) and the T, SEL, WE, DIN pins are driven by other bench sources, so they are not
* counted. The clock input is counted: the charge the CLK pin draws while it rises, times VDD,
* is what a clock driver would take from the supply for this load.
* Clock: T = 4 ns, CLK high 1.2 ns, 70 ps edges, through 200 ohm; cycle k rises at k*T.
* Wordlines rise 150 ps after CLK rises, fall at CLK fall (50 ps edges, 200 ohm).
*   k = 0, 1   no wordline (start-up; the first evaluation is meaningless)
*   k = 2..8   reads A0, A1, A0, A1, A0, A1, A0: Q alternates 1, 0, 1, ...
*   window     k = 4..7, four whole cycles from CLK rising (16 ns to 32 ns)
*   k = 9      write A1 <- 1 (WE and DIN rise 2 ns after the k = 8 CLK fall): write peak current
* Figures (this simulation):
*   p_col_uw        p_vdd_uw + p_clk_uw: column power, alternating reads (only if every read
*                   in the run is right)
*   p_vdd_uw        VDD times the mean current of the column's VDD pin over the window
*   p_clk_uw        VDD times the mean charge a cycle the CLK pin draws while rising, over the window
*   reads_ok        reads k = 2..8 that gave the stored bit (expect 7), Q read at the next CLK rise
*   n_read_fail     7 - reads_ok; p_col_uw is printed only if it is 0
*   i_write_peak_ua peak current of the column's VDD pin in the write cycle k = 9
* Ideal elements are the bench's stimulus only; none is in the IP.
.include $ROOT/build/column.spice
.param tper=4n tch=1.2n tedge=70p tchg=2.0n
.func rk(k) {k*tper}
.func wu(r) {r + 125p}
.func wd(r) {r + tch + 10p}
.func cs(r) {r - tper + tch + tedge/2 + tchg}
Vddc vddc 0 {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clks 0 pulse(0 {vdd} 0 {tedge} {tedge} {tch-tedge} {tper})
Rclk clks clk 200
* trim string references: vbmid 0.09 V +- 16 mV (32 segments of 1 mV) through 20 ohm (not counted)
Vrl rl 0 {0.09 - 16m}
Rrl rl vrefl 20
Vrh rh 0 {0.09 + 16m}
Rrh rh vrefh 20
* trim code 10000 and static controls through 1 kohm from the bench supply (not counted)
Rt4 vdd t4 1k
Rt3 vss t3 1k
Rt2 vss t2 1k
Rt1 vss t1 1k
Rt0 vss t0 1k
Rceq vss caleq 1k
Rsel vss sel 1k
* write enable and data for k = 9, changed 2 ns after the k = 8 CLK fall, 70 ps edges, 200 ohm
Vwe wes 0 pwl(0 0 {cs(rk(9))} 0 {cs(rk(9))+tedge} {vdd})
Rwe wes we 200
Vdin dins 0 pwl(0 0 {cs(rk(9))} 0 {cs(rk(9))+tedge} {vdd})
Rdin dins din 200
* wordlines: A0 in k = 2, 4, 6, 8; A1 in k = 3, 5, 7, 9 (the write); B held low
Vwl0a wl0as 0 pwl(0 0 {wu(rk(2))} 0 {wu(rk(2))+50p} {vdd} {wd(rk(2))} {vdd} {wd(rk(2))+50p} 0
+ {wu(rk(4))} 0 {wu(rk(4))+50p} {vdd} {wd(rk(4))} {vdd} {wd(rk(4))+50p} 0
+ {wu(rk(6))} 0 {wu(rk(6))+50p} {vdd} {wd(rk(6))} {vdd} {wd(rk(6))+50p} 0
+ {wu(rk(8))} 0 {wu(rk(8))+50p} {vdd} {wd(rk(8))} {vdd} {wd(rk(8))+50p} 0)
Rwl0a wl0as wl0a 200
Vwl1a wl1as 0 pwl(0 0 {wu(rk(3))} 0 {wu(rk(3))+50p} {vdd} {wd(rk(3))} {vdd} {wd(rk(3))+50p} 0
+ {wu(rk(5))} 0 {wu(rk(5))+50p} {vdd} {wd(rk(5))} {vdd} {wd(rk(5))+50p} 0
+ {wu(rk(7))} 0 {wu(rk(7))+50p} {vdd} {wd(rk(7))} {vdd} {wd(rk(7))+50p} 0
+ {wu(rk(9))} 0 {wu(rk(9))+50p} {vdd} {wd(rk(9))} {vdd} {wd(rk(9))+50p} 0)
Rwl1a wl1as wl1a 200
Rwl0b vss wl0b 200
Rwl1b vss wl1b 200
Xcol wl0a wl1a wl0b wl1b sel we din clk t4 t3 t2 t1 t0 vrefl vrefh caleq q qb vddc vss column
* Q and QB: the calibration logic's input and a few fF of wire
Cq q 0 5f
Cqb qb 0 5f
.ic v(xcol.xbca.xc0.q)={vdd} v(xcol.xbca.xc0.q_bar)=0 v(xcol.xbca.xc1.q)=0 v(xcol.xbca.xc1.q_bar)={vdd}
.ic v(xcol.xbcb.xc0.q)=0 v(xcol.xbcb.xc0.q_bar)={vdd} v(xcol.xbcb.xc1.q)=0 v(xcol.xbcb.xc1.q_bar)={vdd}
.save v(vddc) v(clk) v(q) v(wl0a) v(wl1a) i(vddc) i(vclk) v(xcol.xbca.xc1.q)
.control
set num_threads=1
* TSTEP 50 ps, the error control sets the step (against 10 ps at tt: p_col_uw 470.4 against 468.8)
tran 50p 40.5n
let vsup = v(vddc)[0]
let hv = vsup/2
* window: CLK rising k = 4 (rise 5) to k = 8 (rise 9)
let tw0 = -1
let tw1 = -1
meas tran tw0 when v(clk)=$&hv rise=5
meas tran tw1 when v(clk)=$&hv rise=9
let icol = -i(vddc)
let iclk = -i(vclk)
let iclkp = iclk*(iclk gt 0)
let ia = -1
let ic = -1
meas tran ia avg icol from=$&tw0 to=$&tw1
meas tran ic avg iclkp from=$&tw0 to=$&tw1
let p_vdd_uw = vsup*ia*1e6
let p_clk_uw = vsup*ic*1e6
* reads k = 2..8: Q where it has settled, at the next CLK rise (rise k + 2; sa_core's SR latch
* holds the decision until the next evaluation); expected 1 0 1 0 1 0 1
let reads_ok = 0
let kr = 4
let ex = 1
repeat 7
  let tn = -1
  meas tran tn when v(clk)=$&hv rise=$&kr
  let qv = -9
  if tn gt 0
    meas tran qv find v(q) at=$&tn
  end
  if qv gt -5
    let reads_ok = reads_ok + ((qv gt hv) eq ex)
  end
  let kr = kr + 1
  let ex = 1 - ex
end
let n_read_fail = 7 - reads_ok
* write cycle k = 9: CLK rise 10 to the end
let tr9 = -1
meas tran tr9 when v(clk)=$&hv rise=10
let iw = -1
meas tran iw max icol from=$&tr9 to=40.4n
let i_write_peak_ua = iw*1e6
* the power of a column that reads right: no figure if any read is wrong or unread
if (tw0 gt 0) and (tw1 gt tw0) and (ia gt 0) and (n_read_fail eq 0)
  let p_col_uw = p_vdd_uw + p_clk_uw
  print p_col_uw
else
  echo "power: $&n_read_fail of 7 reads wrong or unread, or the window or current not measured: no p_col_uw"
end
print n_read_fail
print p_vdd_uw
print p_clk_uw
print reads_ok
print i_write_peak_ua
.endc
.end
