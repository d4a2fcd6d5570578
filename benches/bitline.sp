* bitline: read, write and precharge of one column through the mux, 250 MHz timing, tt
* Cells: bitcol A and B (each 2 accessed rows + 62 held rows storing Q=1, opposing a read of 0 on
* BL), pch on each column, cmux (SEL=0: column A), wdrv on BLM/BLMB. BLM/BLMB carry an estimated
* 10 fF each for the sense amplifier's input gates (sa_core is not in this bench, so PCHB comes
* from the bench: an ideal pulse through 200 ohm with 60 ps edges, timed as sa_core makes it).
* Timing, T = 4 ns, CLK high 1.2 ns (CLK itself is not needed here; its edges set the others):
*   cycle 1 (read):  CLK rises 1 ns; PCHB rises 1.1 ns, falls 2.74 ns (0.54 ns after CLK falls);
*                    WL0A rises 1.15 ns (150 ps after CLK), falls 2.2 ns (CLK fall). Row 0 of A
*                    stores Q=0: BL falls, the held rows leak onto BLB against the read.
*   cycle 2 (write): CLK rises 5 ns; WE high 4.5 .. 6.2 ns (falls with the wordline), DIN=1;
*                    PCHB rises 5.1 ns, falls 6.74 ns; WL1A rises 5.15 ns, falls 6.2 ns. Row 1 of A
*                    stores Q=0 and is written to Q=1 (BLB pulled low).
* All wordline, WE, DIN and SEL sources have 100 ohm source impedance and 60 ps edges.
* Static part (operating points of separate instances, bitlines held at VDD by 0 V sources):
*   read current: one cell, WL at VDD, Q=0; leakage: a bitcol with both wordlines low and its
*   accessed rows at Q=0, whose BLB current is the 62 held rows' leakage (plus the accessed rows'
*   gate leakage).
* Figures (this simulation):
*   dv_read_mv   v(BLMB) - v(BLM) 1.05 ns after WL0A rises (at the sense amplifier's inputs), mV
*   dv_col_mv    the same split on column A's own bitlines, mV
*   i_read_ua    read current of one cell (BL at VDD), uA
*   i_leak_ua    leakage of the 62 held rows onto BLB (BLB at VDD), uA
*   leak_frac    i_leak_ua / i_read_ua
*   t_write_ns   WL1A rise (50%) to the written cell's Q crossing Q_bar, ns
*   t_pch_ns     PCHB fall (50%) to column A's split |BL - BLB| < 5 mV after the write (worst), ns
*   t_pch_read_ns  the same after the read, ns
*   v_pch_min_mv lower of BL, BLB of column A 1 ns after PCHB falls after the write, mV
Vdd vdd 0 {vdd}
* ---- bench drivers (ideal pulses through their source impedance) ----
Vpchs pchs 0 pwl(0 0 1.07n 0 1.13n {vdd} 2.71n {vdd} 2.77n 0 5.07n 0 5.13n {vdd} 6.71n {vdd} 6.77n 0)
Rpch pchs pchb 200
Vwl0s wl0s 0 pwl(0 0 1.12n 0 1.18n {vdd} 2.17n {vdd} 2.23n 0)
Rwl0 wl0s wl0a 100
Vwl1s wl1s 0 pwl(0 0 5.12n 0 5.18n {vdd} 6.17n {vdd} 6.23n 0)
Rwl1 wl1s wl1a 100
Vwes wes 0 pwl(0 0 4.47n 0 4.53n {vdd} 6.17n {vdd} 6.23n 0)
Rwe wes we 100
Vdins dins 0 {vdd}
Rdin dins din 100
Vsels sels 0 0
Rsel sels sel 100
* ---- the column's passive read path ----
xba bla blba wl0a wl1a vdd 0 bitcol
xbb blb blbb 0 0 vdd 0 bitcol
* CEQB high, CEQ low: the calibration equalizers off and their charge dummies on, as in every
* read and write (CALEQ low)
Rceqb vdd ceqb 1k
Rceq 0 ceq 1k
xpa bla blba pchb ceqb ceq vdd pch
xpb blb blbb pchb ceqb ceq vdd pch
xmux bla blba blb blbb blm blmb sel vdd 0 cmux
xwd blm blmb we din pchb vdd 0 wdrv
* sense-amplifier input load, an estimate (two w=4 l=0.5 gates with their overlap)
Csap blm 0 10f
Csan blmb 0 10f
* accessed rows: A0 and A1 store Q=0; B's rows Q=0
.ic v(xba.xc0.q)=0 v(xba.xc0.q_bar)={vdd} v(xba.xc1.q)=0 v(xba.xc1.q_bar)={vdd}
.ic v(xbb.xc0.q)=0 v(xbb.xc0.q_bar)={vdd} v(xbb.xc1.q)=0 v(xbb.xc1.q_bar)={vdd}
.ic v(bla)={vdd} v(blba)={vdd} v(blb)={vdd} v(blbb)={vdd} v(blm)={vdd} v(blmb)={vdd}
* ---- static read current and leakage ----
Vrbl rbl vdd 0
Vrbr rbr vdd 0
xr rbl rbr 0 vdd vdd 0 vdd bitcell
Vlbl lbl vdd 0
Vlbr lbr vdd 0
xl lbl lbr 0 0 vdd 0 bitcol
.ic v(xr.q)=0 v(xr.q_bar)={vdd}
.ic v(xl.xc0.q)=0 v(xl.xc0.q_bar)={vdd} v(xl.xc1.q)=0 v(xl.xc1.q_bar)={vdd}
.save v(vdd) v(bla) v(blba) v(blm) v(blmb) v(pchb) v(wl0a) v(wl1a) v(xba.xc1.q) v(xba.xc1.q_bar)
+ i(vrbl) i(vlbr)
.control
set num_threads=1
tran 5p 9n
* half the supply, from the supply node (the deck's parameter is not seen here)
let vh = v(vdd)[0]/2
meas tran vm find v(blm) at=2.2n
meas tran vmb find v(blmb) at=2.2n
meas tran vc find v(bla) at=2.2n
meas tran vcb find v(blba) at=2.2n
let dv_read_mv = (vmb - vm)*1e3
let dv_col_mv = (vcb - vc)*1e3
meas tran irr avg i(vrbl) from=8n to=9n
meas tran ill avg i(vlbr) from=8n to=9n
let i_read_ua = abs(irr)*1e6
let i_leak_ua = abs(ill)*1e6
let leak_frac = i_leak_ua / i_read_ua
meas tran twl1 when v(wl1a)=$&vh rise=1
let qd = v(xba.xc1.q) - v(xba.xc1.q_bar)
meas tran tflip when qd=0 cross=1 from=5n
let t_write_ns = (tflip - twl1)*1e9
let split = abs(v(bla) - v(blba))
meas tran tpf1 when v(pchb)=$&vh fall=1
meas tran tpd1 when split=5m fall=last from=2.7n to=4.9n
let t_pch_read_ns = (tpd1 - tpf1)*1e9
meas tran tpf2 when v(pchb)=$&vh fall=2
meas tran tpd2 when split=5m fall=last from=6.7n to=9n
let t_pch_ns = (tpd2 - tpf2)*1e9
let tp2 = tpf2 + 1n
meas tran vbl2 find v(bla) at=$&tp2
meas tran vblb2 find v(blba) at=$&tp2
let v_pch_min_mv = min(vbl2, vblb2)*1e3
print dv_read_mv dv_col_mv i_read_ua i_leak_ua leak_frac t_write_ns t_pch_ns t_pch_read_ns v_pch_min_mv
.endc
.end
