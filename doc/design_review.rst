Design review
=============

The result of the design review of sabreadpath's plan: findings DR1 to DR9 on its first version,
DR10 to DR14 on its revision 2, the four cases met while the first cut was built (C1 to C4), and
the findings of a reading of each bench against its row on the first cut (B1 to B8) and later ones (B9, B10). Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it, with what that run printed.

Severity: *serious* (a row of the specification fails, or a figure is not what it claims),
*major* (a row fails at some corners or a margin is gone), *minor* (a figure or bench detail).

Runs are named as follows. "Extracted" is the sign-off (``signoff run signoff/sabreadpath.toml``,
the command CI runs) in CI's run on a clean clone of commit 74358ab, named in the README's Results
section; its figures are on sa_core's extracted netlist (the other cells schematics with estimated
wire loads). "schematic" figures come from one run of every bench on sa_core's schematic, nominal, every corner a row names (``signoff sim signoff/sabreadpath.toml BENCH... --schematic --samples 0``, the command in the README's Results section; the benches that hold pch on 74358ab, the others on 9498eb8). "sim BENCH CORNER" is
``signoff sim signoff/sabreadpath.toml BENCH --corner CORNER --samples 0`` on 9498eb8 unless the row names another commit,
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
     - offset bench at every corner and both common modes: rows first_stage_gain (g1), di_common_drop, di_room (own). Schematic: G1 2.89 tt (1.3 V) to 1.85 fs_cold (vdd), budget 4: unmet (notes/242); Di drop 130..469 mV (over 450 only at sf_hot, vdd); Di room 253 mV or more. The waveform plot of Di and the latch outputs is not made yet (it belongs in the datasheet, which is not written yet: pending row datasheet). Since the rework of the drawn core (notes/353, 354): schematic G1 1.71 (fs_cold, vdd) to 2.99 (ss_cold, 1.3 V), Di drop at most 165 mV, Di room 604 mV or more. Extracted: G1 1.04 (ff_hot, 1.3 V) to 2.92, Di drop at most 400 mV (ss_cold, vdd), Di room 497 mV or more (met); G1 listed.
   * - DR2
     - the stored threshold keeps tracking after storage: drift in a stop, and a small input attenuated by ts/(ts + ta)
     - serious
     - storage ends after a fixed window from the chain (st = NOR2(NAND2(d14, d19), CLK)): the source switches open and freeze both sources until the evaluation; CLK rising also ends it, so a read is never stored
     - offset bench: row small_input_gain (A); rw250 with its 1 us stop in precharge; longstop. Schematic: A 1.0 at tt, 0.859 at ss_cold 1.3 V (storage is cut short by CLK rising there; row cycle_spare); rw250 reads back after its 1 us stop with 0 errors at all five corners. Reworked core: schematic A 1.0 at every corner; extracted A 0.993 tt, 0.897 at ss_cold 1.3 V (storage cut short by CLK there, notes/354; listed), 0.929 or more elsewhere; rw250 0 errors at all five corners on both.
   * - DR3
     - trim gain is n\*alpha/A, not alpha
     - major
     - own rows trim_gain_window (0.92 .. 1.0) and trim_range_floor; Cc five units and Cs one a side. Not met: the device's own source node joins the source capacitors in the evaluation and alpha falls to about 0.68 (notes/243, three attempts)
     - trim bench at every corner (g, range, quantization measured from trip points). Reworked core: schematic g 0.900 tt, 1.12 ss_cold, 0.774 ff_hot, 0.872 sf_hot, fs_cold no figure; extracted g 0.742 tt, 0.582 ff_hot, 0.652 sf_hot, no figure at ss_cold and fs_cold (the drawn source wire lowers alpha; the searches at the cold corners meet the latch's hysteresis): unmet, listed.
   * - DR4
     - a new trim code lands after the threshold is stored
     - serious
     - calfsm acts on CLK's falling edge; T[4:0] changes while the plates are grounded (phig); the first decision after reset is discarded
     - calres prints t_code_ns, t_phib_ns and code_before_phib; fsmcosim; tb/calfsm_tb.sv with the pipeline (make test). CI: make test (calfsm_tb) passes; fsmcosim codes 31 and 0 at saturation (schematic). calres prints the code before phib in every run.
   * - DR5
     - the write driver fights the precharge
     - serious
     - wdrv pulls only while WE and PCHG are high, its WE device on top so no inner node touches a line with WE low (notes/302); PCHG also low from CLK falling in a write cycle (notes/301)
     - rw250: read after write and read-write-read across both columns; power bench prints the write cycle's peak current. Reworked core: rw250 0 errors at all five corners, schematic and extracted; the write cycle's peak 2.50 mA (schematic) and 2.42 mA (extracted) at tt; write_time 0.18..0.35 ns (met).
   * - DR6
     - sf and fs were swapped
     - major
     - corners fs_cold (fs, 1.62 V, -40 C) and sf_hot (sf, 1.98 V, 105 C) in the locked limits
     - rw250 and access at both corners in CI. Reworked core: access 2.06 ns fs_cold, 1.81 sf_hot (schematic), 2.91 and 2.41 (extracted, fs_cold over 2.5: listed); rw250 0 errors at both; bitline rows at both corners met.
   * - DR7
     - the trim DAC can neither use a reservoir nor settle with narrow segments
     - serious
     - no reservoir; a string of 32 res_high_po segments of 1 mV; a predecoded path of two switches from each tap, the first level tapered (notes/321, 322, 326); the references sink the plates' charge and their currents are printed
     - dacsettle at every corner, codes 0, 15, 16 and 31, several cycles, on sa_core's own plates: rows plate_settling, plate_tap_tau, plate_tap_distance (own). Reworked core, extracted: plate_settling 0.015..0.124 mV, 0.517 at ss_cold (storage cut short; listed), plate_tap_tau 0.096..0.171 (met), plate_tap_distance 9.2..46.1 mV (limit 10, unmet at four corners, notes/325; listed). Schematic (no wire, its storage shorter at the hot corners): plate_settling 0.09..2.9 mV, tau 0.11..0.14, distance 10.4..31.3. Crossings (drawn core, b6f3857): plate_settling 0.66 mV at ss 1.62 V -40 C with the low passives and 0.33 at ff with the high passives (listed).
   * - DR8
     - the access budget left out the phase generator
     - major
     - tCH = 1.2 ns and a CLK-fall-to-Q share of 1.0 ns at ss_cold
     - access prints both parts at every corner. Reworked core: schematic 1.89 ns tt (CLK fall to Q 0.80), 2.29 ss_cold (1.20), met at every corner; extracted 2.58 tt (1.48), 3.46 ss_cold (2.37), 2.91 fs_cold: unmet at three corners, the drawn phase lines and latch wire (notes/353, 354); listed.
   * - DR9
     - the CI time did not close
     - major
     - every search inside one transient (offset, calres, calcol, trim); one ngspice a point; the whole CI timed on a clean clone
     - .ci/run prints its own time; the README gives it. The sign-off of signoff/sabreadpath.toml alone took 56 min 38 s on 9498eb8; CI's time on a clean clone is in the README's CI section; over the 30 minute aim: listed as ci_time.
   * - DR10
     - the half step that the residual budget needs had no mechanism: the search ends on the floor code
     - serious
     - trimdac takes CALEQ: while it is high VBP sits one 1 mV segment lower (32 segments, references vbmid -+ 16 mV), so the held code is the nearest
     - calhalf (a calibration whose trip point lies just under a code boundary; row half_step_residual, tt); fsmcosim (row fsm_half_step_nearest); trim (row trim_half_step); residual rows at every corner. Reworked core: calhalf residual 0.147 mV (schematic) and 0.213 mV (extracted) at tt (limit 1, met); fsm_half_step_nearest 0; trim_half_step 0.485..0.514 on the schematic, 0.500..0.505 extracted where the trim searches complete (tt, ff_hot, sf_hot).
   * - DR11
     - G1 >= 4 cannot come from the first cut's capacitor ratio, and the drain's charge dumped onto Di moves with the common mode
     - serious
     - the drain switch is gone: a source switch (transmission gate) freezes the storage, the drain stays on Di at VDD, so nothing is dumped; no C_Di capacitor (C_src/C_Di about 12 on the schematic). G1 >= 4 is not reached: four attempts in notes/242
     - offset bench's g1 and di_room, both common modes, every corner. Reworked core: schematic G1 1.71..2.99 (budget 4), Di room 604 mV or more (met); extracted G1 1.04..2.92, Di room 497 mV or more; Di carries 7.6 fF of wire and the latch's inputs (notes/347, 353); listed.
   * - DR12
     - the plates cannot settle with the tap path as built, and a partial reset stores the previous read (the trip point follows the search)
     - serious
     - sources reset fully to VSS every cycle (phir), so no split survives; the tap path of two predecoded switches (tau/window 0.10 to 0.13); the offset and residual searches run from both sides and print their difference as hysteresis. Plates still 11 to 29 mV above their taps at storage end: the sources still pump when storage ends (notes/325)
     - offset and calres hysteresis rows (own, at most 0.25 mV, every corner); dacsettle at every corner and the end codes; prevdata. Reworked core: schematic offset hysteresis 0.31 / 0.39 mV tt, 5.2 / 6.8 ss_cold, 7.0 / 8.7 fs_cold, at most 0.16 at the hot corners; calres (in the column) 1.66 tt, 11.5 ss_cold, 13.3 fs_cold, 0.29 sf_hot. Extracted: offset 1.0 / 0.95 tt, 0.46 / 0.22 ff_hot, 0.07 / 0.15 sf_hot, 5.8 / 8.2 fs_cold, no figure at ss_cold; calres 1.38 tt, 0.73 ff_hot, 0.59 sf_hot, 8.71 fs_cold. Small reads leave the SR latch on its previous decision where the latch is slow (its wire; -40 C), notes/354; listed. Plates: see DR7.
   * - DR13
     - the bitline budget measured the end of storage; what counts is the split at its start and the shift of the next read
     - serious
     - pch precharge w=4, equalizer w=3, a third pch on BLM/BLMB, PCHG low from CLK falling in a write cycle (notes/301); wdrv's WE device on top (notes/302)
     - prevdata at every corner: own rows prev_data_shift (at most 0.5 mV) and bitline_split_storage (at most 3 mV). Reworked core, extracted: bitline split at storage start 0.81..2.63 mV (met); prev_data_shift 0.34 mV tt, 0.20 ff_hot, 0.05 sf_hot, 2.81 fs_cold, no figure at ss_cold (a small read's Q still moving in its window; listed). Schematic (its storage starts 0.7 ns after CLK falls, before the bitlines have equalized: the taps are set for the drawn core): split 1.39..13.1 mV, prev_data_shift 0.09..4.3 mV.
   * - DR14
     - frozen sources and long stops (accepted in part)
     - major
     - the stop rule stands (one cycle with every wordline low after a stop over 1 us or after power-up; README, Clock stops); long_stop_time measured again on the reworked cell
     - longstop: rows long_stop_time (ff_hot, sf_hot) and long_stop_recovery (every corner). Reworked core: drift -5.1 mV/us ff_hot, -3.3 sf_hot on the schematic, -1.0 and -0.5 extracted; a 20 mV read passes after the whole 20 us simulated at both, on both (met); recovery 0 wrong at every corner on both (met).
   * - C1
     - the frozen sources leak away in a long clock stop, so the first read after it is decided by chance
     - major
     - the stop rule (README, Clock stops), with the limit measured
     - longstop (rows long_stop_time, long_stop_recovery). As DR14.
   * - C2
     - SEL, WE and DIN had no timing; changing them at CLK fall corrupts the read
     - major
     - rule: SEL, WE and DIN change only while PCHB is low, and hold from before CLK rises until PCHB next falls (README, Ports)
     - rw250: back-to-back read-write-read across both columns, every corner. Reworked core: rw250 0 errors at all five corners, schematic and extracted (met).
   * - C3
     - calibration trims the held cells' leakage out as offset
     - serious
     - each pch's calibration equalizer (PMOS w=2, gate CEQB = not (CALEQ and CLK), with charge dummies) holds the lines together while CLK is high in calibration, while the precharge releases them as in a read (PCHG = PCHB and not (WE and not CLK)); notes/356, 357
     - calcol: the column calibrates with every held cell alike, then the trip point at the amplifier's inputs as its first phase starts; rows calibration_false_input and column_residual (tt, ff_hot, sf_hot). Schematic false input 0.00004 mV tt, 0.035 ff_hot, 0.047 sf_hot, residual 1.83 / 2.08 / 1.82 mV (met); extracted false input 0.044 mV tt, 0.040 ff_hot, 0.015 sf_hot, residual 1.80 / 1.25 / 0.89 mV (met).
   * - C4
     - the allowed trim gain gave a range of only 2.9 sigma
     - major
     - g window 0.92 .. 1.0 and own row trim_range_floor (at least 28.5 mV); not met on the reworked amplifier (notes/243)
     - trim (rows trim_gain_window, trim_range_floor). Reworked core: schematic range 27.9 mV tt (floor 28.5), 34.8 ss_cold, 24.0 ff_hot, 27.0 sf_hot; extracted 22.9 tt, 18.0 ff_hot, 20.1 sf_hot, no figure at the cold corners: unmet, listed.
   * - B1
     - offset, calres and calcol took the input away at a fixed 0.81 ns after CLK falls and read Q in a fixed window from 1.165 ns, both of which the slow corner outruns
     - serious
     - each read input is gated by sa_core's own PCHB, on one side only (bitlines only fall); Q is read in windows that end 20 ps before the next CLK rise, and a Q that moves inside them gives no figure
     - offset, calres, calcol, calhalf, trim, prevdata at every corner they name. The first cut rerun with these benches (its sa_core on today's cells and benches, vbmid 0.09 V; signoff sim offset rw250 --schematic --corner ss_cold,sf_hot, outside the project): ss_cold no offset figure (a decision still moving at the CLK rise), A 0.36 / 0.82, G1 0.19 / 0.86; sf_hot vos 0.39 / -0.58 mV, hysteresis 0.71 / 1.12 mV, A 0.92 / 0.85, G1 0.89 / 1.33 (vicm 1.3 V / vdd); rw250 0 errors at both.
   * - B2
     - offset printed the end of its range (+-63.9 mV) as an offset: ss_cold's 60.8 mV sigma was mostly that bound
     - serious
     - benches/search2.inc: no figure for a search that ends at its range or whose hand-over read decides the wrong way; its tests in tests/test_search2.py with cases in tests/cases/search2
     - make test; offset at every corner. make test (tests/test_search2.py) in CI; the offset bench prints no figure where a search ends at its range or does not complete (extracted core: 47 of 200 samples, all at ss_cold and fs_cold).
   * - B3
     - rw_column read Q at CLK fall + 1.3 ns and returned the previous decision at ss_cold (its 4 errors)
     - serious
     - rw_column.inc reads Q 50 ps before the next CLK fall (Q settled, the SR latch holding it)
     - rw250 and rw400. First cut with these benches: rw250 0 errors at ss_cold (the 4 errors were the bench's). Reworked core: 0 errors at every corner, schematic and extracted.
   * - B4
     - dacsettle modelled an older sa_core (Cc 5x5, input 4/0.5, references 0.12 V) for one cycle
     - serious
     - dacsettle drives sa_core's own plates and measures them where storage ends (st falling), over several cycles, at codes 0, 15, 16 and 31
     - dacsettle at every corner. Reworked core, extracted: dacsettle at every corner (figures in DR7); code_settle 0.41..1.46 mV (listed as trimdac_code_settle).
   * - B5
     - trim_quantization was computed from static steps times a mean gain, not measured
     - major
     - trim measures held trip points by search and prints half the largest difference between adjacent codes (0/1, 15/16, 30/31); it refuses a transfer that is not monotonic (notes/327)
     - trim at every corner. Reworked core: schematic quantization 0.931 mV tt, 1.15 ss_cold, 0.837 ff_hot, 1.03 sf_hot (limit 1), fs_cold no figure; extracted 0.754 tt, 0.582 ff_hot, 0.656 sf_hot, no figure at the cold corners (listed).
   * - B6
     - calres searched from one side only, so it inherited the previous decision's error
     - major
     - calres runs two interleaved searches (after a 1, after a 0) and prints their mean and their difference (own row calres_hysteresis)
     - calres at every corner, 20 samples, in the column since B9. Extracted residual worst of 20 samples 1.35 mV tt (met); at ff_hot and sf_hot 18 of 20 within 0.86 mV, two beyond the trim range (3.1 to 10 mV); 4.33 fs_cold, no figure at ss_cold; hysteresis 1.38 mV tt, 0.59 sf_hot, 8.71 fs_cold (listed).
   * - B7
     - power printed a figure even when its reads were wrong
     - major
     - power prints p_col_uw only when all seven reads are right
     - power at tt. Reworked core: 720 uW (schematic) and 1217 uW (extracted) at tt with 0 wrong reads (limit 400, unmet, listed): the drawn core's wire and the phase lines' drivers.
   * - B8
     - no schematic outside bitcol carried estimated wire loads
     - major
     - pch, cmux, wdrv, trimdac and the column top carry estimated wire loads, each with its fF a micron and planned length in a comment; sa_core is drawn and every row simulates its extraction
     - every column bench; signoff run signoff/sa_core.toml. The column benches at every corner; signoff run signoff/sa_core.toml (DRC, LVS, extraction).
   * - B9
     - calres fed sa_core from supply sources; calibration held the precharge on, so reads' 70 mV release went untrimmed
     - serious
     - calibration releases the lines as reads; a CEQB equalizer holds them; calres runs in the column (notes/356)
     - calres: residual_offset, read_residual
   * - B10
     - calres took inputs after sa_core's kick; the calibration equalizer shorted that kick
     - major
     - equalizer off from CLK fall, charge dummies; inputs read at phib's start (notes/357)
     - calres: read_residual; calcol: calibration_false_input
