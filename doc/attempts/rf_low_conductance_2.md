# Low-mode RFIN conductance, attempt 2

Every odd device row of array_core was mirrored, so no Metal3 channel holds both base and collector tracks, and the replica collector CR was moved clear of C8 and C9. The base-to-collector coupling fell from 85.7 fF to 14.5 fF and CR to the collectors from 74.5 fF to 13.6 fF.

The low-mode conductance at 1.92 to 1.98 GHz became 1.00 to 1.11 mS (fast), 1.11 to 1.23 mS (tt) and 1.22 to 1.35 mS (slow) on the extracted core, against 1 mS. This layout is built.

Run: `signoff sim signoff/sikbias.toml rf --corner CORNER` on the built core.
