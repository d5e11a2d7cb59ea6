# Replica referenced to the collectors

## Design

The replica's collector target is the DC level of COLL. The collector-sense pin COLLSENSE of `sikbias_units` feeds a low-pass in `replica_load` (RF, 200 kOhm rppd, into CF, 2 pF MIM, 0.4 us). Its output FILTERED drives only a MOS gate, so no DC current is drawn from COLL. A two-stage buffer in the same cell copies FILTERED onto XREF. XREF is the far end of R_X (150 ohm) and the inverting input of servo_amp, which still holds X, the replica's collector, on its reference.

| Pin of `sikbias_units` | Product level | Benches |
|---|---|---|
| X (was XR) | tied to CR | `xr`, with the ammeter `vcr` to `cr` where a bench has one |
| COLLSENSE (new, last) | tied to COLL | `coll` |

The op-amp senses the drop across R_X itself, so the replica current equals IFEED less the op-amp offset over R_X, exactly as before. The buffer's own offset moves only the replica's VCE, which costs about 0.02% of unit current a millivolt. The fixed choke-drop copy (RLOW, RHIGH, MLOW and the mode inverter) is gone, and so is the MODE pin of `replica_load`.

The buffer takes its bias from the gate of the op-amp's bias diode (IAMP), so it draws no current from the mirror. It has a PMOS input pair (5 uA tail), an NMOS shunt output (MN4, 40/0.45 um) and a 20 uA PMOS pull-up. The shunt sinks all of IFEED through R_X while the replica is still off, which keeps the start-up clamp of R_X. Its inverting input is the pin FEEDBACK, tied to XREF in `sikbias_units`, so that the block bench can break the buffer loop. It adds 28 uA to the VDD current.

VCC now has no connection inside the macro. The pin is kept so that the pin order of both levels, the benches and the trim decks stay as they are.

## Choke model

`benches/loads.spice` models the choke as 10 nH with the DC resistance `{rchoke}` in series and 1.84 kOhm across the inductor (Q = 15 at 1.95 GHz). `.param rchoke = 8.2` is the default. signoff writes an `at` parameter as a `.param` both ahead of and after the deck, so the later one overrides the default (checked with `--at rchoke=0.2`, which moved the old design by the expected +1.3% at tt). The locked rows run at the default. The trim decks include the same file and run at 8.2 ohm.

The macro bench runs its 40 us transient at `{rchoke}`, then sets the other end (0.2 or 8.2 ohm) with `alterparam`, reruns to 30 us and prints `choke_shift_pct`, the unit current at 0.2 ohm against 8.2 ohm, for high and then low mode. The rerun adds about 20 s to the bench (50 s at tt). The run log names both resistances.

## Rows of the project's own

| Row | Figure | Limit | At |
|---|---|---|---|
| choke_function_typical | macro.unit_error_pct | within 4%, tt | rchoke 0.2 and 8.2 |
| choke_function_corners | macro.unit_error_pct | within 25% | rchoke 0.2 and 8.2 |
| choke_mode_match | macro.mode_delta_pct | within 3% | rchoke 0.2 and 8.2 |
| choke_shift | macro.choke_shift_pct | within 1% | default run |

The three rows with `at` add two macro runs per corner to the whole check.

## Results

Every figure is from the schematics with estimated wire loads. Before is commit 88e498c (the fixed copy), after is this branch.

Unit current at code 16 and mode match, `signoff sim signoff/sikbias.toml macro --corner CORNER` (with `--at rchoke=0.2` for the old design at 0.2 ohm):

| Corner | Choke | High mode before | Low mode before | Mode match before | High mode after | Low mode after | Mode match after |
|---|---|---|---|---|---|---|---|
| tt | 8.2 ohm | 1.0107 mA | 1.0126 mA | +0.19% | 1.0108 mA | 1.0108 mA | -0.001% |
| tt | 0.2 ohm | 1.0240 mA | 1.0162 mA | -0.76% | 1.0108 mA | 1.0108 mA | -0.0001% |
| slow | 8.2 ohm | 0.71286 mA | 0.71335 mA | +0.07% | 0.71261 mA | 0.71260 mA | -0.0005% |
| slow | 0.2 ohm | 0.71761 mA | 0.71451 mA | -0.43% | 0.71260 mA | 0.71260 mA | -0.00003% |
| fast | 8.2 ohm | 1.3351 mA | 1.3419 mA | +0.51% | 1.3375 mA | 1.3374 mA | -0.005% |
| fast | 0.2 ohm | 1.3758 mA | 1.3542 mA | -1.57% | 1.3374 mA | 1.3374 mA | -0.0004% |

Shift of the unit current from 8.2 to 0.2 ohm (limit 1%):

| Corner | High mode before | Low mode before | High mode after | Low mode after |
|---|---|---|---|---|
| tt | +1.32% | +0.36% | -0.0016% | -0.0007% |
| slow | +0.67% | +0.16% | -0.0008% | -0.0003% |
| fast | +3.05% | +0.92% | -0.0078% | -0.0032% |

Other benches after the change, `signoff sim signoff/sikbias.toml BENCH --corner CORNER`:

| Bench | Figure | tt | slow | fast | Before |
|---|---|---|---|---|---|
| macro | supply current | 4.922 mA | 3.475 mA | 6.511 mA | 4.894 mA at tt |
| macro | settling after the ramp | 0.64 us | 1.00 us | 0 us | 0 us at tt, 1.03 us at slow |
| macro | settling after a mode change | 0.37 us | 0.42 us | 0.39 us | 0.34 us at tt |
| loop | phase margin, both modes | 65.1 to 66.2 deg | 66.6 to 67.2 deg | 55.9 (low) and 58.1 (high) deg | 69.4 to 69.9 deg at tt, 63.2 to 64.5 deg at fast |
| loop | crossover | 1.27 to 1.30 MHz | 1.17 MHz | 1.62 to 1.75 MHz | 1.25 to 1.26 MHz at tt, 1.63 to 1.68 MHz at fast |
| startup | peak X, every ramp | 1.533 V | 1.456 V | 1.565 V | |
| trim | code, mean after trim at 27 C | 16, 1.0108 mA | not run | not run | |
| sequence | largest unit current, recovery | 1.046 mA, +1.08% | not run | not run | |
| zbl | base-line impedance | 20.4 ohm | 22.8 ohm | 20.5 ohm | |

Replica buffer alone, `make block BENCH=benches/blocks/replica_buffer.sp CORNER=CORNER`, with COLL at 1.118 and 1.2 V and 1 pF on X:

| Figure | tt | slow | fast |
|---|---|---|---|
| buffer loop phase margin | 64.3 deg | 67.8 deg | 59.4 deg |
| buffer crossover | 19.4 MHz | 18.0 MHz | 20.6 MHz |
| XREF against COLL | -0.72 mV | -0.48 mV | -1.07 mV |
| real part of the sense-pin admittance at 1.95 GHz | 8.6 uS | 8.4 uS | 9.0 uS |
| residue of COLL at FILTERED, 1.95 GHz | -74 dB | -75 dB | -72 dB |

The sense pin's conductance is 1.6% of the choke's loss conductance (543 uS), so Q falls from 15 to about 14.8.

Note that `--corner slow` and `--corner fast` also apply the rows limited to tt (function_typical, supply_current and choke_function_typical), which then read as missed. At tt they are met.

## Failures met

| Symptom | Cause | Fix |
|---|---|---|
| Servo phase margin fell from 69 to 52 deg at tt with the first buffer (1 pF Miller capacitor, 10/2 um input pair) | the buffer's output impedance near the 1.3 MHz crossover was several hundred ohms and rising, and its slow response fed back into the servo loop through XREF | a faster buffer: 0.3 pF and a 20/1 um pair (unity gain near 19 MHz), which gave 65 deg. A 20 pF decoupling capacitor on XREF with a 5 pF Miller capacitor was tried and gave 52 deg, because the buffer then rang near 1.7 MHz |
| `choke_shift_pct` was not printed | the first run's vectors belong to its own plot, and `ion` had to be defined again after the rerun | read them as `{$first_plot}.NAME` and define `ion` and `ilow` again |
| The loop bench's operating point failed in low mode at fast (gmin and source stepping, then the transient operating point, all failed) | the buffer loop nested in the servo loop gives the homotopy no easy path | `.nodeset` of X and XREF at 1.19 V in the loop bench; the solution it finds has X 0.6 mV above XREF and XREF 1.1 mV below COLL, and IREF within 11.1% as before |
| Two `signoff sim` runs of the same bench at once share one output folder | the folder is emptied by each run | run one bench at a time, or give each its own `--out` |

## Open

- The RF bench of review findings 17 and 22 must tie COLLSENSE to `coll` as the other benches do.
- The servo phase margin at fast fell from 63.2 to 55.9 deg in low mode. It meets the specification's 50 deg but has less to spare, so the extracted array may need it back (a faster buffer or a smaller R_X far-end impedance).
- The row mean_against_sense (limit 3.2%, 3 sigma of 30 samples at tt) is missed, before and after the change. See the next section.

## Mismatch and the draw order

Mismatch is drawn in instance order, so the new devices of `replica_load` redrew every instance after it, the array included. With `xload` in its old place, `signoff sim signoff/sikbias.toml mismatch --corner tt` gave a 3 sigma spread of the mean against ten times ISENSE of 3.00% (mean 0.78%) before and 3.75% (mean 0.96%) after. The replica and sense currents of every sample were identical in both runs, and only the array's draws differed.

`xload` is now the last instance of `sikbias_units`, so the array keeps its draws whatever the load contains. The same move in a copy of the old design gives the same parts in both runs:

| Design | Unit sigma, mean of 30 | Mean against ten times ISENSE, 3 sigma of 30 |
|---|---|---|
| old, `xload` last | 0.758% | 3.24% (-1.12% to 3.24%), missed |
| new, `xload` last | 0.758% | 3.27% (-1.12% to 3.27%), missed |

Sample by sample the new design reads 0.01% to 0.04% higher, which is about what the buffer's offset costs through the replica's VCE. The row sits at its limit in both designs and passes or fails with the draw, which is review finding 20. This change neither causes nor cures it.
- VCC is unused inside the macro. Whether the pin stays is an interface decision.
