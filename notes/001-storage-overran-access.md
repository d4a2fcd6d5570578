# 001 Storage ran into the access phase

Seen: benches/offset.sp at tt, nominal. The drain switches stayed closed from the storage start
until the delay chain reset after CLK rose, so the sources followed the read input (A about 0.5).

Cause: two faults in the phase generator of cells/sa_core.spice. The chain was slow (weak devices at
l = 0.5 / 0.3, about 130 ps a stage), and the storage decoder ended on an odd tap: NOR2 of two odd
taps is high from the later tap until CLK rises, not for a fixed window.

Fix: fast stages at minimum length (about 50 ps a stage), five slow stages for the storage window
only, and the window ends on an even tap (NOR2(d25, d30)). At tt the storage now ends 2.3 ns after
CLK falls, 0.45 ns before CLK rises at 250 MHz. At ss_cold it still reaches CLK rise: listed in
signoff/pending.
