# sabreadpath: review table

One row for each finding of the plan's design review (DR1 to DR9) and for each case of its second
review (cases 1 to 4), with the run or test that shows its fix, or why it waits. "tt run" means
`signoff sim signoff/sabreadpath.toml BENCH --corner tt`; every figure here is schematic (no layout
is drawn yet). Open items stand in signoff/pending, which CI prints.

| id | finding, in short | fix in the design | shown by | state |
|---|---|---|---|---|
| DR1 | Di cannot fall far enough for a PMOS-input or Di-gated second stage | clocked NMOS-input latch on Di+/Di-, fired by phil after the transfer (cells/sa_core.spice) | offset bench prints g1 and di_drop_mv (rows first_stage_gain, di_common_drop); tt run: decisions right for +-20 mV | partly: CI run, schematic: G1 1.38 at tt (budget 4), -0.17 at ss_cold; Di drop 492 mV at tt, vicm = VDD (budget 450), 629 at sf_hot; the waveform plot waits for the corners work; listed |
| DR2 | the stored threshold keeps tracking after storage | storage ends after a fixed window (d25..d30); drain switch opens and a drain-source short holds each device off (notes/002) | offset bench prints a_gain (row small_input_gain); rw250 stops the clock 1 us in precharge before reading | CI run, schematic: A = 0.91 (vicm = VDD) and 0.93 (1.3 V) at tt, 0.43 at ss_cold (listed); rw250 reads back after the 1 us stop with 0 errors at tt, ff_hot, fs_cold, sf_hot, 4 at ss_cold (listed) |
| DR3 | trim gain is n*alpha/A, not alpha | Cs sized for g near 0.95; g window 0.92..1.0 (case 4) | trim bench prints g (row trim_gain_window) | CI run, schematic: g = 0.960 at tt (Cs 2.6 x 2.6 um), 0.974 fs_cold, 1.018 ff_hot (over 1.0, listed); no figure at ss_cold and sf_hot (listed) |
| DR4 | a new trim code lands after the threshold is stored | calfsm acts on CLK's falling edge; the code changes while the plates are grounded; first decision after reset discarded | calres prints t_code_ns, t_phib_ns and code_before_phib; fsmcosim prints the FSM's codes; calfsm_tb cases with the pipeline | CI run, schematic, calres tt: t_code 0.44 ns before phib at 1.59 ns (code_before_phib = 1) in every sample and corner printed |
| DR5 | the write driver fights the precharge | wdrv pulls only while WE and PCHB (PCHG) are high (cells/wdrv.spice) | rw250: read after write, and back-to-back read-write-read across both columns | CI run, schematic: rw250 at tt reads back all seven reads, read-after-write included, 0 errors |
| DR6 | sf and fs were swapped | corners fs_cold (fs, 1.62 V, -40 C) and sf_hot (sf, 1.98 V, 105 C) in the locked limits | rw250 and access run at both corners in CI | CI run, schematic: fs_cold rw250 0 errors, access 2.33 ns; sf_hot 0 errors, 2.01 ns |
| DR7 | the trim DAC can neither use a reservoir nor settle with narrow segments | no reservoir; two 5.73 um res_high_po a segment; tree switches 2 um; plate switches 3 um | dacsettle prints settle_diff_mv, tau_ns and the reference currents (row plate_settling) | CI run, schematic: differential error 0.28 mV tt, 0.72 ss_cold, 1.20 fs_cold, 0.098 ff_hot (budget 0.2): unmet, listed; tau 0.32 ns tt (sim) |
| DR8 | the access budget left out the phase generator | tCH = 1.2 ns; CLK-fall-to-Q share 1.0 ns at ss_cold | access prints t_wl_q_ns and both parts | CI run, schematic: tt 2.12 ns = 1.09 (tCH part) + 1.03 (CLK fall to Q); ss_cold 2.72 ns over 2.5: listed |
| DR9 | the CI time did not close | searches inside one transient (offset, calres, trim); one ngspice a point | .ci/run prints its own time; the README gives it | 27 min 36 s for the whole CI on a clean clone, SIGNOFF OPEN (README, CI) |
| case 1 | the frozen sources leak away in a long clock stop | rule (README, Clock stops): after a stop in precharge longer than 1 us, or after power-up, one cycle with every wordline low before the first read; the drift comes from the off drain switch (notes/201) | longstop: drift 140 mV/us at ff_hot, a 20 mV read first fails after 2.10 us (row long_stop_time, at least 1 us, ff_hot and sf_hot); both sources started at ground and at the supply, then one discarded cycle: 0 wrong of 8 reads at every corner (row long_stop_recovery); with no discarded cycle 2 to 5 of 8 wrong | fixed by the rule: sim, schematic, nominal, each corner |
| case 2 | SEL, WE and DIN timing not given; changing them at CLK fall corrupts the read | rule: SEL, WE and DIN change only while PCHB is low, and hold from before CLK rises until PCHB next falls (README, Ports) | rw250 runs back-to-back read-write-read across both columns | fixed: CI run, schematic, rw250 0 errors at tt, ff_hot, fs_cold, sf_hot; ss_cold's 4 errors come from the storage window (listed under readback_250mhz) |
| case 3 | calibration trims out the held-off cells' leakage as offset | CALEQ input of the column: PCHG = PCHB and not CALEQ keeps precharge and equalizer on through the calibration's evaluations (xschem/column.sch) | calcol: the column calibrates with every cell of both columns holding 1, then the trip point at the amplifier's inputs; false input during calibration 0.053 mV tt, 0.070 ff_hot, 0.17 sf_hot (2.1 mV at ff_hot with CALEQ held low), row calibration_false_input; residual 1.29 mV tt, 1.75 ff_hot (row column_residual) | fixed in the circuit (sim, schematic, nominal); the residual at sf_hot prints no figure because the first stage has no gain there (listed under column_residual) |
| case 4 | the allowed trim gain gives a range of only 2.9 sigma | g window raised to 0.92..1.0; own row trim_range_floor fails the trim bench under 28.5 mV | trim bench (rows trim_gain_window, trim_range_floor) | fixed at tt: CI run, schematic, g = 0.960, smaller half-range 28.8 mV; fs_cold 28.45 mV and ff_hot g = 1.018 miss: listed |
