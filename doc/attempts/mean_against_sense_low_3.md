# Low-mode mean against ten times ISENSE, attempt 3

The servo op-amp's R6 went from 309.27 um to 308.45 um, which cancels its systematic offset (0.19 mV left at fast, from 0.59 mV).

At fast the low-mode figure was -3.68% to +3.02% and the high-mode figure -2.83% to +2.56%. settle_mode at slow rose from 1.51 us to 1.89 us. It still missed and was not kept. A split of the 30 fast samples showed that the draws of units 0 and 1 and of the replica alone give -3.71% to +3.10%, so only more instances a unit can meet the row.

Run: `signoff sim signoff/sikbias.toml mismatch --corner fast --samples 30` and `signoff sim signoff/sikbias.toml loop macro --corner tt,slow,fast` on that design.
