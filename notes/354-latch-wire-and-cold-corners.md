# 354 The latch on its drawn wire: hysteresis from undecided reads; the cold corners' storage

- Seen (offset bench, signoff sim --samples 0, extracted core of 4e51259): trip-point hysteresis
  7.3 / 8.4 mV at tt (limit 0.25), 1.6 to 3.0 at ff_hot and sf_hot. In the bench's record a read
  within a few mV of the trip point repeats the previous Q: the latch's outputs op / on (16 fF of
  wire, 4.2 fF between them) sit at their trip point for longer than phil lasts, so the SR latch
  gets no pulse and keeps its previous decision. A copy of the extracted netlist with every
  coupling between signal nets put to ground: 1.3 mV; with only the latch's own nets' couplings
  grounded: 2.1; an isolated copy of the extracted cross pair resolves 10 mV in more than 0.4 ns
  with its wire, under 0.1 ns without.
- Fix: the latch redrawn (layout/sa_core_layout.py, 8683e2d and a7a7eae: the cross pair's PMOS
  over its NMOS with one poly a finger across the channel, the tail within the input pair, no
  VSS shields of their own in the latch channel): op / on 16.1 -> 12.8 fF, op-on 4.2 -> 0.6 fF,
  ap / an 9.3 -> 7.5 fF, Di 8.4 -> 7.6 fF; hysteresis at tt 0.86 / 0.94 mV, 0.16 sf_hot, 0.09
  ff_hot. Then the latch's output inverters 0.84 / 0.42 -> 1.68 / 0.84 (0e5ee7e): 0.39 / 0.63 mV at
  tt, 0.14 / 0.002 ff_hot, 0.005 / 0.08 sf_hot. Three times the width gave 0.47; the SR latch's
  NOR gates twice as wide gave nothing more.
- Not fixed: Q-QB keep 4.2 fF between them and s1p / s1n 12 fF of wire (the switches' PMOS sit in
  the latch's PMOS row; a strip of their own beside the input pair needs an n-well island there).
- The cold corners (ss_cold, fs_cold): the searches do not complete or show 4 to 9 mV of
  hysteresis. Two causes. (a) The latch: on the schematic of 9498eb8 (no wire, storage complete:
  A 1.0, cycle_spare 0.40 ns at ss_cold) the offset bench still shows 5.2 / 6.8 mV of hysteresis at
  ss_cold and 7.0 / 8.7 at fs_cold (1.3 V / vdd), against 0.3 / 0.4 at tt: at -40 C the cross
  pair's trip point leaves its devices near threshold and a small decision outlasts phil; a copy
  of the drawn netlist with the cross NMOS in nfet_01v8_lvt resolved faster at ss_cold (scratch),
  which the layout script cannot draw yet in a strip shared with regular devices. (b) On the
  drawn core, the storage, from an ss_cold waveform (phases bench stimulus, 3 mV, extracted): storage
  starts 1.85 ns after CLK falls and CLK rising ends it 0.95 ns later, with the sources still
  0.2 V below the level where their devices turn off (stored source 0.66 V, the device's own
  source node at 0.87); at the next evaluation each device is on before the plates step, Di
  falls 0.7 V to about 0.85 V by the latch's fire, below where its inputs conduct at -40 C, and
  the decision follows the previous cycle. Attempts, each drawn, extracted and run (offset at
  tt, ss_cold, fs_cold, ff_hot; the phases stimulus at tt and ss_cold):
  1. vbmid 0.09 -> 0.06 and 0.045 V (a smaller transfer): no change at ss_cold (the drop is the
     unfinished storage, not the plate step).
  2. every phase after the fire two stages earlier (phil at d6, storage from d12): A at ss_cold
     0.894 -> 0.909, but the searches still do not complete there, fs_cold's hysteresis rose to
     8.8 mV and G1 fell below 1 at ff_hot and fs_cold; not adopted.
  3. the storage window from an RC (poly resistor, MIM): the kit's corners move both high at ss
     and low at ff (each about 11 %), so its spread (about 1.5) is no better than the slow
     stages'; not drawn.
  The cycle (evaluation, reset, storage of at least 0.9 ns at ff_hot) does not fit in CLK low at
  ss_cold on the drawn loads, and the latch is slow at -40 C: rows cycle_spare and the cold-corner
  offset rows stay open.
