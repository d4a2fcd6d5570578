# 181 sa_core's decision follows its previous decision for inputs of several mV

- Seen: calres, tt, nominal: the search ends at +0.0625 mV (its last step), code 15, but with the
  code held the input alternating +2.5 / -2.5 mV gives Q = 1 six times (n_alt_wrong = 3). offset
  (tt) also ends on its last step (+0.125 mV) while trim (tt, previous decision preset to Q = 1)
  puts the code-15.5 centre at -5.8 mV: a symmetric, mismatch-free circuit should give 0 in both.
- Evidence (private run, code 15 static, three reads each at -5, +0.3, +5, +0.3, -5, +1.2, +5,
  +1.2 mV): Q = 0 for all 24, although Di- minus Di+ at phil rising is +4.8 mV at +5 mV input;
  op falls (0.16 V), on stays (1.65 V). In calres Q stays 1 until Di differs by -14 mV.
- Cause (likely): the SR latch loads op and on by state. With Q = 0, QB = 1, on's NMOS XMS1N sits
  in a conducting stack (xq1 grounded through XMS2N): full channel capacitance on on; op's XMS3N
  has a floating xq2 (XMS4N off): little load on op. The lighter node falls first, so the latch
  repeats the last decision unless the Di difference beats the load mismatch (G1 is only ~1.3).
  A smaller part: Di at fire moves by about -0.1 of the previous input (first stage memory).
- Fix (sa_core, not done here): equal, state-independent loads on op/on (an inverter on each
  before the SR latch, or the op/on-gated NMOS at the VSS end of each NAND stack); rerun calres
  (n_alt_wrong = 0), offset and trim.
