# Low-mode RFIN conductance, attempt 3

The ten RFIN returns of 50 kOhm in rppd were replaced with 200 kOhm in rhigh, in a trial copy.

The low-mode conductance became 0.84 to 0.95 mS (fast), 0.95 to 1.07 mS (tt) and 1.06 to 1.19 mS (slow), still above 1 mS at tt and slow. At slow the same change failed edge_dip (-27.7% against 25%) and settle_mode (2.21 us against 2 us), because the weaker returns drain the charge of a mode edge four times more slowly. It was not kept.

Run: `signoff sim signoff/sikbias.toml rf --corner CORNER` and `signoff sim signoff/sikbias.toml macro loop --corner slow` on the trial copy.
