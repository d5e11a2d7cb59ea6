# Low-mode RFIN conductance, attempt 1

The clamp of each off unit was moved from its base to the ballast's line end T, so an off unit is held off through its ballast and its base floats at RF.

On the schematic with a 150 fF collector estimate the low-mode conductance at 1.92 to 1.98 GHz was 0.24 to 0.32 mS (fast), 0.36 to 0.44 mS (tt) and 0.48 to 0.57 mS (slow). On the first extracted array_core it was 1.49 to 1.65 mS (fast), 1.64 to 1.81 mS (tt) and 1.78 to 1.95 mS (slow), against 1 mS.

Run: `signoff sim signoff/sikbias.toml rf --corner CORNER`, before and after the drawn core was wired in. The design notes ("Low-mode RF input conductance") hold the analysis.
