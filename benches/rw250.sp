rw250: start-up calibration, checkerboard write, 1 us clock stop in precharge, read-back at 250 MHz
* The whole column (build/column.spice: bitcol A and B, pch, cmux, wdrv, sa_core, trimdac) with
* the calibration FSM (rtl/calfsm.sv in ngspice through d_cosim, benches/calfsm_cosim.inc) on its
* trim pins, in one transient. Run `make build/column.spice build/calfsm.vvp` first.
* Clock: T = 4 ns, CLK high 1.2 ns between half-supply points, 70 ps edges, through 200 ohm.
* Cycle k rises at k*T (CLK falls through half supply at k*T + tch + 35 ps).
*   k = 0..23  calibration: RST_N released in CLK low of k = 1, CAL high; the FSM decides at the
*              falls of k = 2..23 (22 falls) and raises CAL_DONE; CALEQ = NOT CAL_DONE through a
*              kit inverter turns each pch's calibration equalizer on while CLK is high in the
*              calibration (the precharge releases the lines at CLK rise as in a read; the
*              equalizer holds them together until CLK falls, then they float through sa_core's
*              evaluation as in a read), every wordline low.
*   k = 24..27 writes (WE = 1): A0 <- 1, A1 <- 0 (SEL = 0), B0 <- 0, B1 <- 1 (SEL = 1); each cell
*              starts (.ic) holding the opposite bit, so a read-back proves the write.
*   then the clock stops low (precharge) for tgap = 1 us; the sources stored after the k = 27
*   fall hold their thresholds across the stop.
*   m = 0..7   from tr0 = 28 T + tgap, read cycle m rises at tr0 + m*T:
*              m0 read A0, m1 A1, m2 B0, m3 B1 (the checkerboard), then read-write-read across
*              both columns: m4 read A0 (a0b), m5 write B0 <- 1, m6 read A1 (a1b), m7 read B0
*              (b0w, expects the new 1).
* Wordlines: rise 150 ps after CLK rises, fall at CLK fall, 50 ps edges, through 200 ohm.
* SEL, WE and DIN change tchg = 2 ns after the CLK fall before their cycle (PCHB low, bitlines
* precharging) and hold until the next; 70 ps edges through 200 ohm.
* Reads: Q 50 ps before the CLK fall after the read's (sa_core's SR latch holds it until then).
* Cell polarity: a cell storing 1 has its node Q (BL side) high; reading it pulls BLB down, so
* BLM (INP) > BLMB (INN) and Q = 1. DIN = 1 writes BL high.
* Output: reads.txt in the run folder for benches/readback.py (vdd, cells, one line a read), and
* the figures printed here from the same values:
*   errors     wrong reads plus unread ones (Q not measured)
*   cal_code   trim code T[4:0] the FSM holds after CAL_DONE (at the pins of the trim DAC)
*   cal_done_ns  CAL_DONE rising, ns from the start (about 94 ns)
* Ideal elements are the bench's stimulus only (sources, the clock gate below); none is in the IP.
.include $ROOT/build/column.spice
.include $ROOT/benches/calfsm_cosim.inc
.param tper=4n tch=1.2n tedge=70p tchg=2.0n tgap=1000n
.param tstop=1145.3n
.include $ROOT/benches/rw_column.inc
.end
