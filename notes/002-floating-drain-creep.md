# 002 The frozen source kept creeping through the floating drain

Seen: benches/offset.sp at tt, nominal, waveforms of mdp/sp. After the storage ended, the input
device's drain (cut from Di) fell from 1.8 V to the source voltage within the access, and each
source rose by up to 60 mV, faster on the side with the higher gate: the source followed the input
(A = 0.75 to 0.84).

Cause: an open drain switch leaves the drain floating with about 6 fF at VDD; the device, stored
just at its threshold, keeps conducting until its drain reaches its source, and that charge lands on
the source.

Fix: a drain-source short per side while the drain switch is open (gate dsb). The drain's fixed
charge now lands at once, the same on both sides, and the device carries no current until
evaluation. A regular-threshold NMOS could not conduct with its source near 1.1 V (gate 1.8 V, body
effect); the short is nfet_01v8_lvt 0.84/0.35. A rose to 0.91 (32 mV step, tt).
