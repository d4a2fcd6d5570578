# 328 A code change kicks the plate lines by about 0.1 V

- Seen: dacsettle toggle case (code 31 -> 0 every other cycle, 0.35 ns after CLK falls), ff_hot:
  VBP swings to -27 mV and back up to +170 mV within 0.3 ns of the code change before settling
  on its 76 mV tap; 0.1 ns before phib returns the plates (0.4 ns after the code lands) it is still
  3.6 mV off (code_settle_mv: 0.24 tt, 0.09 ss_cold, 0.63 sf_hot). The unloaded twin does the same.
- Cause: each w=6 switch holds about 8 fC of channel charge; the switches turning off dump it
  into the group and plate lines (about 60 fF) and those turning on draw it, a few tens of ps
  apart; the lines then settle through the string's distributed RC.
- Effect: the plates come back to a line that is still settling at ff_hot, and the storage window
  finishes it: the differential at storage end in the toggle case is 0.144 mV at ff_hot (met).
- Open (signoff/pending trimdac_code_settle): an earlier code, or half-size dummy switches on
  complementary gates to cancel the channel charge, would settle the lines before the plates return.
