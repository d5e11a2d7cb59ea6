# Low-mode mean against ten times ISENSE, attempt 1

The replica became two units in parallel (24 npn13G2 instances, two 68 kOhm ballasts and two series switches), fed with 2 mA, with R_X of 150 ohm. Before it, the high-mode mean against ten times ISENSE spread to 4.1% (three sigma of 12 samples) at fast.

On the extracted core, 30 samples a corner, the low-mode figure was -3.09% to +2.44% (tt), -3.38% to +2.54% (slow) and -3.80% to +2.89% (fast), against 3.2%. This replica is built.

Run: the mismatch bench in the whole sign-off run, `signoff run signoff/sikbias.toml`.
