# 245 Interlocked phase decoders: the orderings hold, the cycle and the limits do not; not committed

- Seen (notes/244, measured again here with a scratch copy of benches/phases.sp that times every
  phase line through half supply): on the extracted core of 07dd2f8 at tt, dpb rises 83 ps after
  dsb falls (the source switches close while Di is precharged), ds falls 171 ps after phir rises
  (the reset runs while the NMOS switch is on), and the latch never completes (phl2 reaches 0.55 V:
  a minimum inverter on 21 fF of wiring); Q is 1 for both signs of a 100 mV read. At ss_cold the
  same two orderings miss by 319 and 333 ps, phib falls only 6 ps before phig rises, and phil fires
  69 ps after the evaluation has ended. The schematic itself misses two of them narrowly: dpb/dsb
  +1 / -15 ps (tt / ss_cold), ds/phir -56 / -96 ps.
- Cause: the decoders take chain taps only, so each phase line's own delay on its drawn load
  (15 to 35 fF) decides its order against the others; nothing makes a phase wait for the one it
  depends on.
- Fix tried (candidate, cells/sa_core.spice not changed): every ordering below held by a gate that
  takes the phase line it follows (the net itself, so its far end):
  I1 dsb = NOT(dpb.d13 + st); I2, I3 phig = NOT(d18 + phib + dsb.d13); I4 phil = phig delayed by
  three chain-row stages (slow-fall first) and an inverter; I5 phir = NOR(NAND(d14, d17), ds);
  I6 st = NOR4(CLK, d24, d19, phir); I7 phib = NOT(c.d13 + phig); I8 dpb = NOT(CLK + d16.(phl2 +
  phib)); ck removed; chain links at minimum size (0.42/0.42), tap stages sized for their
  decoders, two links added after d14 so that d17 leaves the reset its length once it waits for ds.
- Result of the candidate (`signoff run signoff/sa_core.toml`: SIGNOFF PASS, 2338 um2):
  - schematic, scratch timing deck: I1..I8 hold at tt and ss_cold with 83 to 531 ps; the chain-timed
    ones: phil before dsb rises +45 / +67 ps, phir before phig opens +64 / +30, the taps before the
    storage switches -24 / +47 (the old order is lost at tt).
  - extracted at tt: I1 +155, I2 +716, I3 +443, I4 +601, I7 +515, I8 +244 ps; but ds falls 50 ps
    before d17, so phir never rises (I5, I6 hold only vacuously: the sources are not reset), phil
    fires 426 ps after the evaluation ends, storage starts 209 ps before the Di precharge is back;
    Q right for both signs. At ss_cold dsb never falls before d13 (the chain is still resetting
    when CLK falls, notes/244) and phig rises at 2.17 ns with the switches open: I3's hold lets go
    at d13, so it holds only when the evaluation happens at all.
  - phases bench: extracted tt evaluation 1.572 ns (was 1.013), storage 1.016 (1.221), spare
    -0.069 (-0.035); ss_cold no figure (was 1.748 / 0.436 / -0.117); schematic tt 0.750 (0.593:
    evaluation_time now missed), storage 0.904 (0.994), spare 0.657 (0.750); ss_cold 1.208 /
    0.876 (1.345: storage_window now missed) / -0.064 (-0.115).
  - offset bench, schematic: tt vicm 1.3 vos -0.70 mV (was -0.27), G1 2.97 (2.89), A 1.001 (1.000),
    hysteresis 0.079 (0.003); vicm vdd -0.62 (-0.72), G1 3.26 (3.16); ss_cold vicm 1.3 no figure
    (4 reads unsettled: near the trip point the latch resolved within 0.3 ns of CLK rising; Di fell
    about 480 mV at fire against 230, storage being 0.4 ns shorter), vicm vdd hysteresis 40 mV (2.0).
    Extracted tt: no trip point in +-40 mV (18 hand-over reads wrong), A 0.71, G1 0.29; before
    this work also none (A 0.80, G1 0.35).
  - power (sa_core alone, phases bench stimulus, VDD plus the CLK pin, two cycles): schematic tt
    419.2 uW (416.5 before); extracted tt 698.1 (722.7 before; the Di precharge no longer draws
    current through closed switches).
- Why not committed: it misses the task's own limits (schematic power +2.7 uW; the ss_cold
  schematic offset prints no figure; vos at tt -0.70 mV against -0.27) and makes two met
  schematic rows fail (evaluation_time tt, storage_window ss_cold), for orderings that the
  extracted core then still loses by timing (the reset and the latch against the evaluation's end).
- What it costs, in one line: every interlock puts a heavy line in series. The start path CLK ->
  dpb -> dsb -> phig is 0.43 ns at tt on the schematic against 0.29 (three lines in parallel
  before), the latch must then fire 0.3 ns later still for G1, d13 must follow the latch, and the
  reset that waits for ds needs 0.13 ns more before d17. All of it moves storage later, about
  0.4 ns at ss_cold, where CLK already ends storage. Speed bought by width costs power on lines
  that switch twice a cycle (dsb, ds: 1.6 uW per fF), and the only power found to pay for it is
  the chain's (minimum links save 40 uW), whose slower ripple and forward edges again cost
  storage at ss_cold.
- Needs, from these figures: drawn phase lines of a few fF (the phase generator beside the rows
  it drives), so the interlocked path costs gate delays rather than wire delays; a chain reset at
  CLK rising (two-input chain stages, which layout/sa_core_layout.py draws wrongly, notes/244),
  so ss_cold does not start a cycle with d16, d18, d19 still resetting; and, for I3 to hold when
  an evaluation is skipped, a latch (set by dsb, reset by d18) rather than the d13 window.
- Layout script limits found (layout/sa_core_layout.py, not changed here): a decoder gate whose
  PMOS differ in width, or any decoder device wider than 3 um, is drawn with an mcon outside
  first metal (KLayout m1.4, Magic met1.4 at the decoder row's channel line); three extra XD<n>
  cells beside d18 put an mcon and first/second-metal pads 0.1 um apart at a third-metal
  feedthrough (ct.2, m1.2, m2.2). Both vanish with uniform PMOS of at most 3 um and the extra
  cells at the row's end. The chain row sets the core's width: each two cells added there cost
  2.7 um (35.23 -> 40.67 um for five).
- Runs: layout/extraction rounds, drawn and extracted: 4 (1: the committed core as a baseline;
  2: a first candidate; 3: the candidate, DRC failed; 4: the candidate, DRC clean, SIGNOFF PASS).
  Besides these, 17 drawings of scratch netlists were checked by DRC alone to find the script's
  limits above (not extracted). About 90 scratch netlists were simulated on the schematic and on
  the schematic with each net's extracted wiring capacitance lumped to ground (it follows the
  extracted chain within 5 %); ngspice one thread, two at a time. Nothing of the candidate is
  committed; cells/sa_core.spice, its layout and signoff are as at 07dd2f8.

| attempt (scratch, schematic unless said) | figures at tt (ss_cold) |
|---|---|
| a1 interlocks I1-I4, I7 with the old sizes, dpb from ck | extracted-lumped: dpb before dsb +207 ps, phil not reached, phir none; the plate switches were dropped by a scratch script (invalid) |
| a2 dpb from CLK, decoders about 2x | power 551 uW (416.5); lumped extraction: phil 22 ps after dsb rises, phl2 67 ps after dpb falls |
| a3 phig without d3, phib on c.d13, dpb on phib | phig 0.40 ns, phir 37 ps wide; power 404 |
| a4 chain links 0.84/0.42, tap stages sized | power 432; G1 1.95, hysteresis 0.47 mV (transfer 0.21 ns before the latch) |
| a5 slow chain stages (l=0.3..1.3) for the windows | power +7 to +45 uW from their slow edges; ss_cold storage 0.5 to 1.1 ns |
| a6 phil from a slow-fall phig delay (one cell) | G1 2.82, ss_cold hysteresis 1.87 mV; width +2.7 um |
| a7 phil = phig delayed by three cells (candidate) | G1 2.97-3.02; power 415.7 with unequal PMOS (DRC failed), 419.2 with equal PMOS |
| a8 reset length from a slower xR (PMOS 0.63) | phir 142 ps; with 1.26 it was 89 ps and the hysteresis 0.15 mV |
| a9 storage from d17 and phir instead of d19 | ss_cold st 1.99 ns (1.96 with d19), still no figure at ss_cold |
| a10 only the cheap interlocks, old chain sizes, reset as before | power 446 uW, G1 1.0 |
