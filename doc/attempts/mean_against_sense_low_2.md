# Low-mode mean against ten times ISENSE, attempt 2

The servo op-amp's input pair MP4 and MP5 went from 10/4 um to 20/8 um (m=8), four times the area at the same W/L, to lower the random offset.

At fast the low-mode figure was -3.75% to +2.88% and the high-mode figure -2.90% to +2.44%. The servo margin fell to 31.0 degrees at fast and 45.9 degrees at slow (limit 50), and settle_mode at slow rose to 2.25 us (limit 2). It was not kept.

Run: `signoff sim signoff/sikbias.toml mismatch --corner fast --samples 30` and `signoff sim signoff/sikbias.toml loop macro --corner fast,slow` on that design.
