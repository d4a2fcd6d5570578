# 103: leak62 ratio 63.2 instead of 62

- Failed: leak62 at tt, first run with a whole bitcol: leak_ratio = 63.23 (2% over).
- Cause: bitcol's two accessed rows sit on BLB too; stored Q=0 their BR pass gates see no drain-source voltage, but their gate leakage still adds 1.8 pA each (3.6 pA on 182 pA).
- Fix: the bench measures one cell stored like the accessed rows (i_acc_pa) and subtracts twice it from bitcol's BLB current.
- Shown by: leak62 at tt, i_acc_pa = 1.81, i_held62_pa = 181.82, leak_ratio = 62.000.
