# 142 Trim search read decisions the latch never made

- Seen: trim, tt, first cut: every code gave a trip point at the search's middle or end
  (vos 0 or +-48 mV), g = 0.0015. The bench read Q after the first evaluation, which follows the
  operating point (sources never stored), and the input stepped back to equal 0.5 ns after CLK
  fell, before sa_core's latch fires (~0.75 ns at tt). Also v(vdd) was not saved, so the code
  levels were empty.
- Fix: the input parts only while PCHB is high (the bitlines equalize when it falls); the 2nd
  evaluation is preset to Q = 1 with +0.1 V and the 3rd is read, so Q = 0 is always a real
  decision and a latch that does not decide ends the search at its low end, which prints no
  figure; v(vdd) saved.
- Run: trim tt, vos(0) = +36.7 mV, vos(31) = -25.0 mV, g = 0.995, 91 s.
