# 353 Drawn core: a chain that resets in parallel, a driver for every phase line, a latch sized for its wire

- Seen (notes/244, 352): on the extracted core the chain reset by ripple took longer than CLK high
  (at tt extracted d19 was still low when CLK fell, so phib = NAND(c, d19) fell 0.31 ns late and
  at ss_cold 1.1 ns late, together with phig); each decoder drove its phase line (19 to 27 fF of
  wire) itself, so phil rose 0.34 ns after its tap and reached 1.3 V; the latch (cross pair 2 / 1)
  sat at its trip point on op / on (16 fF of wire each, 4 fF between them): no decision.
- Fix (cells/sa_core.spice; layout/sa_core_layout.py draws two-input chain stages and buffered
  decoders since ea6fad1): the chain's odd stages d3..d13 and d19 are NAND2 with the reset cr
  (= CLK inverted), so every tap is idle two gate delays after CLK rises; each phase line has
  an inverter of its own (NMOS 1.68 to 2.52, PMOS 3.36 to 5.04, folded) after a small decoder of
  the complementary taps; the taps that drive decoders are stages of twice the width; the source
  switches' two lines (ds, dsb) are driven apart from one AOI21; st = NOR2(NAND2(d14, d19), CLK);
  the latch: inputs 2 / 0.35, cross pair 6 / 3, tail 3, resets 1, phl2's pull-downs 2 and its
  inverter 1.68 / 3.36. The taps were moved so that the evaluation ends (d7) just before phil
  fires (d8) and the source reset, the plates' return and the storage start follow within six
  stages (d10 to d14): at ss_cold the transfer runs further per stage than at tt (the chain slows
  1.5 times, the devices less), and with the old taps (phil at d10, storage from d19) Di fell to
  0.73 V at ss_cold before the latch fired, below its inputs' threshold.
- Result (signoff sim signoff/sabreadpath.toml phases / offset --samples 0, extracted core of this
  commit): storage_window 0.99 (ff_hot) to 1.41 ns, met at every corner; cycle_spare 0.30 tt,
  0.91 ff_hot, 0.53 sf_hot, -0.09 ss_cold, -0.08 fs_cold; evaluation_time 0.76 ns at tt (0.6);
  the latch decides at tt, ff_hot and sf_hot: vos -1.4 to -2.0 mV, G1 1.1 to 1.5, hysteresis
  1.6 to 8.4 mV (0.25); at ss_cold and fs_cold the searches do not complete. Core 61.1 x 68.4 um
  (4174 um2), signoff/sa_core.toml SIGNOFF PASS (idle 0.14 uA at ff_hot).
- Still open, each measured on this core: (1) op / on keep 16 fF of wire and 4.2 fF between them,
  Q / QB 4.4 fF between them: an isolated copy of the extracted cross pair with that load takes
  more than 0.4 ns to resolve 10 mV at tt (under 0.1 ns without the wire), so small reads leave
  the SR latch on its previous decision (the hysteresis; grounding the latch nets' couplings
  alone brings it from 7.3 to 2.1 mV at tt, all signal couplings to 1.3); (2) s1p / s1n carry
  13 fF of wire (the switches' PMOS sit in another row), so Di goes on falling after the source
  switches open; (3) at ss_cold, 1.62 V and -40 C, the cross pair's trip point leaves both
  devices near threshold. Next: a compact latch with op / on, ap / an and Q / QB local, and the
  source switches beside the input pair.
