Design review
=============

The result of the design review of sabreadpath's plan: findings DR1 to DR9 on its first version,
DR10 to DR14 on its revision 2, the four cases met while the first cut was built (C1 to C4), and
the findings of a reading of each bench against its row on the first cut (B1 to B8). Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it, with what that run printed.

Severity: *serious* (a row of the specification fails, or a figure is not what it claims),
*major* (a row fails at some corners or a margin is gone), *minor* (a figure or bench detail).

Runs are named as follows. "CI" is the sign-off inside ``.ci/run`` on a clean clone
(``signoff run signoff/sabreadpath.toml`` and ``signoff run signoff/sa_core.toml``) of the commit
named in the README's Results section; its figures are on sa_core's extracted netlist (the other cells schematics with estimated wire loads). "schematic" figures come from one run of every bench on sa_core's schematic, nominal, every corner a row names (``signoff sim signoff/sabreadpath.toml BENCH... --schematic --samples 0``, the command in the README's Results section). "sim BENCH CORNER" is
``signoff sim signoff/sabreadpath.toml BENCH --corner CORNER --samples 0`` on the same commit,
nominal devices. "scratch" is a deck of sa_core alone outside the project, run once, named in the
note it comes from. Open items stand in ``signoff/pending``, which CI prints; design failures met
on the way are in ``notes/``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR1
     - Di cannot fall far enough for a classic second stage: the stored source sits near VDD - Vth, so G1 x Vb drives Di onto its floor; Di-gated PMOS never turn on
     - serious
     - a clocked NMOS-input latch on Di+/Di- fired by phil after the transfer; Di precharged by its own PMOS (dpb); vbmid 0.09 V; the latch's inner nodes grounded two gate delays after it fires (phl2, notes/241), so a half-resolved latch completes its decision
     - offset bench at every corner and both common modes: rows first_stage_gain (g1), di_common_drop, di_room (own). Schematic: G1 2.89 tt (1.3 V) to 1.85 fs_cold (vdd), budget 4: unmet (notes/242); Di drop 130..469 mV (over 450 only at sf_hot, vdd); Di room 253 mV or more. The waveform plot of Di and the latch outputs is not made yet (it belongs in the datasheet, which is not written yet: pending row datasheet). Extracted (CI): G1 -0.11 to 1.99, no Di figure: the latch does not decide (notes/352); listed.
   * - DR2
     - the stored threshold keeps tracking after storage: drift in a stop, and a small input attenuated by ts/(ts + ta)
     - serious
     - storage ends after a fixed window from the chain (st = NOR3(d19, d24, CLK)): the source switches open and freeze both sources until the evaluation; CLK rising also ends it, so a read is never stored
     - offset bench: row small_input_gain (A); rw250 with its 1 us stop in precharge; longstop. Schematic: A 1.0 at tt, 0.859 at ss_cold 1.3 V (storage is cut short by CLK rising there; row cycle_spare); rw250 reads back after its 1 us stop with 0 errors at all five corners. Extracted (CI): A 0.80 tt (1.3 V), 0.60 ss_cold and fs_cold: the drawn chain lets storage run into the read (notes/244); rw250 3 or 4 of 7 wrong (the latch); listed.
   * - DR3
     - trim gain is n\*alpha/A, not alpha
     - major
     - own rows trim_gain_window (0.92 .. 1.0) and trim_range_floor; Cc five units and Cs one a side. Not met: the device's own source node joins the source capacitors in the evaluation and alpha falls to about 0.68 (notes/243, three attempts)
     - trim bench at every corner (g, range, quantization measured from trip points). Schematic: g 0.705 tt, 1.226 ss_cold, 1.086 fs_cold; ff_hot and sf_hot no figure (transfer folds, notes/327): unmet, listed. Extracted (CI): no figure (the latch); listed.
   * - DR4
     - a new trim code lands after the threshold is stored
     - serious
     - calfsm acts on CLK's falling edge; T[4:0] changes while the plates are grounded (phig); the first decision after reset is discarded
     - calres prints t_code_ns, t_phib_ns and code_before_phib; fsmcosim; tb/calfsm_tb.sv with the pipeline (make test). CI: make test (calfsm_tb) passes; fsmcosim codes 31 and 0 at saturation (schematic). calres prints the code before phib in every run.
   * - DR5
     - the write driver fights the precharge
     - serious
     - wdrv pulls only while WE and PCHG are high, its WE device on top so no inner node touches a line with WE low (notes/302); PCHG also low from CLK falling in a write cycle (notes/301)
     - rw250: read after write and read-write-read across both columns; power bench prints the write cycle's peak current. Schematic: rw250 0 errors at all five corners; power's write-cycle peak 1.93 mA at tt. Extracted (CI): rw250 wrong reads come from the latch, not the write (bitline rows, write_time 0.23..0.35 ns, met).
   * - DR6
     - sf and fs were swapped
     - major
     - corners fs_cold (fs, 1.62 V, -40 C) and sf_hot (sf, 1.98 V, 105 C) in the locked limits
     - rw250 and access at both corners in CI. Schematic: access 2.28 ns fs_cold, 1.96 sf_hot; rw250 0 errors at both. Extracted (CI): access prints no figure (the latch); bitline rows at both corners met.
   * - DR7
     - the trim DAC can neither use a reservoir nor settle with narrow segments
     - serious
     - no reservoir; a string of 32 res_high_po segments of 1 mV; a predecoded path of two switches from each tap, the first level tapered (notes/321, 322, 326); the references sink the plates' charge and their currents are printed
     - dacsettle at every corner, codes 0, 15, 16 and 31, several cycles, on sa_core's own plates: rows plate_settling, plate_tap_tau, plate_tap_distance (own). Schematic: plate_settling 0.033..0.145 mV (met, every corner), plate_tap_tau 0.107..0.130 (met); plate_tap_distance 11.1..28.6 mV (limit 10, unmet, notes/325). Crossings: 0.21 mV at ff 1.62 V and 0.86 mV with the high passives (listed).
   * - DR8
     - the access budget left out the phase generator
     - major
     - tCH = 1.2 ns and a CLK-fall-to-Q share of 1.0 ns at ss_cold
     - access prints both parts at every corner. Schematic: tt 2.07 ns (CLK fall to Q 0.98); ss_cold 2.59 ns (1.50), unmet; the chain at ss_cold (notes/244). Extracted (CI): no figure (the latch); listed.
   * - DR9
     - the CI time did not close
     - major
     - every search inside one transient (offset, calres, calcol, trim); one ngspice a point; the whole CI timed on a clean clone
     - .ci/run prints its own time; the README gives it. CI on a clean clone: 53 min 06 s (README, CI section), over the 30 minute aim: listed as ci_time.
   * - DR10
     - the half step that the residual budget needs had no mechanism: the search ends on the floor code
     - serious
     - trimdac takes CALEQ: while it is high VBP sits one 1 mV segment lower (32 segments, references vbmid -+ 16 mV), so the held code is the nearest
     - calhalf (a calibration whose trip point lies just under a code boundary; row half_step_residual, tt); fsmcosim (row fsm_half_step_nearest); trim (row trim_half_step); residual rows at every corner. Schematic: calhalf residual 0.206 mV at tt (limit 1); fsm_half_step_nearest 0; trim_half_step 0.49..0.51 where measured (tt, ss_cold, fs_cold). Extracted (CI): no figure (the latch); fsm_half_step_nearest 0 (met).
   * - DR11
     - G1 >= 4 cannot come from the first cut's capacitor ratio, and the drain's charge dumped onto Di moves with the common mode
     - serious
     - the drain switch is gone: a source switch (transmission gate) freezes the storage, the drain stays on Di at VDD, so nothing is dumped; no C_Di capacitor (C_src/C_Di about 12 on the schematic). G1 >= 4 is not reached: four attempts in notes/242
     - offset bench's g1 and di_room, both common modes, every corner. Schematic: G1 1.85..3.67 over the corners (budget 4), Di room 253 mV or more (met). Extracted (CI): G1 -0.11 to 1.99; the Di wiring was cut from 16 to 7 fF a side (notes/347), the latch's load remains (notes/352); listed.
   * - DR12
     - the plates cannot settle with the tap path as built, and a partial reset stores the previous read (the trip point follows the search)
     - serious
     - sources reset fully to VSS every cycle (phir), so no split survives; the tap path of two predecoded switches (tau/window 0.10 to 0.13); the offset and residual searches run from both sides and print their difference as hysteresis. Plates still 11 to 29 mV above their taps at storage end: the sources still pump when storage ends (notes/325)
     - offset and calres hysteresis rows (own, at most 0.25 mV, every corner); dacsettle at every corner and the end codes; prevdata. Schematic: offset hysteresis 0.003 mV tt, up to 2.0 mV at ss_cold and 0.86 at fs_cold (storage cut short by the chain there); calres hysteresis 0.045 tt, 2.13 ss_cold; plates: see DR7. Extracted (CI): no hysteresis figure (the latch); plate_settling 4.88 mV and plate_tap_tau 0.385 at ss_cold, where storage is 0.43 ns on the drawn chain; listed.
   * - DR13
     - the bitline budget measured the end of storage; what counts is the split at its start and the shift of the next read
     - serious
     - pch precharge w=4, equalizer w=3, a third pch on BLM/BLMB, PCHG low from CLK falling in a write cycle (notes/301); wdrv's WE device on top (notes/302)
     - prevdata at every corner: own rows prev_data_shift (at most 0.5 mV) and bitline_split_storage (at most 3 mV). Schematic: bitline split at storage start 0.15..0.34 mV (met, every corner); prev_data_shift 0.06 mV tt, 1.15 sf_hot, 0.67 ss_cold (limit 0.5: unmet at two corners, listed). Extracted (CI): bitline split at storage start 0.02..0.14 mV (met); prev_data_shift no figure (the latch); listed.
   * - DR14
     - frozen sources and long stops (accepted in part)
     - major
     - the stop rule stands (one cycle with every wordline low after a stop over 1 us or after power-up; README, Clock stops); long_stop_time measured again on the reworked cell
     - longstop: rows long_stop_time (ff_hot, sf_hot) and long_stop_recovery (every corner). Schematic: drift -5.1 mV/us ff_hot, -3.3 sf_hot; a 20 mV read passes after the whole 20 us simulated at both (met); recovery 0 wrong at every corner. Extracted (CI): recovery 4 of 8 wrong, no stop-time figure (the latch); listed.
   * - C1
     - the frozen sources leak away in a long clock stop, so the first read after it is decided by chance
     - major
     - the stop rule (README, Clock stops), with the limit measured
     - longstop (rows long_stop_time, long_stop_recovery). As DR14.
   * - C2
     - SEL, WE and DIN had no timing; changing them at CLK fall corrupts the read
     - major
     - rule: SEL, WE and DIN change only while PCHB is low, and hold from before CLK rises until PCHB next falls (README, Ports)
     - rw250: back-to-back read-write-read across both columns, every corner. Schematic: rw250 0 errors at all five corners. Extracted (CI): 3 or 4 of 7 wrong at every corner (the latch); listed.
   * - C3
     - calibration trims the held cells' leakage out as offset
     - serious
     - CALEQ keeps the bitline precharge and equalizer on through calibration (PCHG = PCHB and not CALEQ, and not in a write at CLK low)
     - calcol: the column calibrates with every held cell alike, then the trip point at the amplifier's inputs; rows calibration_false_input and column_residual (tt, ff_hot, sf_hot). Schematic: false input 0.009 mV tt, 0.068 ff_hot, 0.070 sf_hot (met); residual 0.88 mV tt, 1.79 ff_hot, no figure at sf_hot (listed). Extracted (CI): false input 0.38..1.34 mV (the calibration's evaluations never decide); residual no figure; listed.
   * - C4
     - the allowed trim gain gave a range of only 2.9 sigma
     - major
     - g window 0.92 .. 1.0 and own row trim_range_floor (at least 28.5 mV); not met on the reworked amplifier (notes/243)
     - trim (rows trim_gain_window, trim_range_floor). Schematic: range 21.8 mV tt (floor 28.5), 38.0 ss_cold, 33.6 fs_cold; unmet at tt, listed. Extracted (CI): no figure (the latch); listed.
   * - B1
     - offset, calres and calcol took the input away at a fixed 0.81 ns after CLK falls and read Q in a fixed window from 1.165 ns, both of which the slow corner outruns
     - serious
     - each read input is gated by sa_core's own PCHB, on one side only (bitlines only fall); Q is read in windows that end 20 ps before the next CLK rise, and a Q that moves inside them gives no figure
     - offset, calres, calcol, calhalf, trim, prevdata at every corner they name. The first cut rerun with these benches (its sa_core on today's cells and benches, vbmid 0.09 V; signoff sim offset rw250 --schematic --corner ss_cold,sf_hot, outside the project): ss_cold no offset figure (a decision still moving at the CLK rise), A 0.36 / 0.82, G1 0.19 / 0.86; sf_hot vos 0.39 / -0.58 mV, hysteresis 0.71 / 1.12 mV, A 0.92 / 0.85, G1 0.89 / 1.33 (vicm 1.3 V / vdd); rw250 0 errors at both.
   * - B2
     - offset printed the end of its range (+-63.9 mV) as an offset: ss_cold's 60.8 mV sigma was mostly that bound
     - serious
     - benches/search2.inc: no figure for a search that ends at its range or whose hand-over read decides the wrong way; its tests in tests/test_search2.py with cases in tests/cases/search2
     - make test; offset at every corner. make test (tests/test_search2.py) in CI; the offset bench prints no figure where a search ends at its range (extracted core: every offset sample prints no figure, since no search finds a trip point in range).
   * - B3
     - rw_column read Q at CLK fall + 1.3 ns and returned the previous decision at ss_cold (its 4 errors)
     - serious
     - rw_column.inc reads Q 50 ps before the next CLK fall (Q settled, the SR latch holding it)
     - rw250 and rw400. First cut with these benches: rw250 0 errors at ss_cold (the 4 errors were the bench's). Schematic now: 0 errors at every corner.
   * - B4
     - dacsettle modelled an older sa_core (Cc 5x5, input 4/0.5, references 0.12 V) for one cycle
     - serious
     - dacsettle drives sa_core's own plates and measures them where storage ends (st falling), over several cycles, at codes 0, 15, 16 and 31
     - dacsettle at every corner. Schematic: dacsettle at every corner (figures in DR7); code_settle 0.07..3.6 mV (ff_hot, listed as trimdac_code_settle).
   * - B5
     - trim_quantization was computed from static steps times a mean gain, not measured
     - major
     - trim measures held trip points by search and prints half the largest difference between adjacent codes (0/1, 15/16, 30/31); it refuses a transfer that is not monotonic (notes/327)
     - trim at every corner. Schematic: quantization 0.712 mV tt, 1.29 ss_cold, 1.11 fs_cold (limit 1); ff_hot and sf_hot refused as folded. Extracted (CI): no figure (the latch).
   * - B6
     - calres searched from one side only, so it inherited the previous decision's error
     - major
     - calres runs two interleaved searches (after a 1, after a 0) and prints their mean and their difference (own row calres_hysteresis)
     - calres at every corner, 20 samples. Schematic: calres hysteresis 0.025..0.045 mV at tt, ff_hot, sf_hot; 1.33 fs_cold and 2.13 ss_cold (listed). Extracted (CI): no figure (the latch).
   * - B7
     - power printed a figure even when its reads were wrong
     - major
     - power prints p_col_uw only when all seven reads are right
     - power at tt. Schematic: 512 uW at tt with 0 wrong reads (limit 400, unmet, listed). Extracted (CI): no figure: reads wrong, as the bench requires.
   * - B8
     - no schematic outside bitcol carried estimated wire loads
     - major
     - pch, cmux, wdrv, trimdac and the column top carry estimated wire loads, each with its fF a micron and planned length in a comment; sa_core is drawn and every row simulates its extraction
     - every column bench; signoff run signoff/sa_core.toml. The column benches at every corner; signoff run signoff/sa_core.toml (DRC, LVS, extraction).
