# sikbias

sikbias is a trimmed PTAT bias macro for the ten-unit npn13G2 driver stage of a 1.92 to 1.98 GHz handset radio on IHP SG13G2. It sets a collector current of 1.00 mA per unit at 27 C, proportional to absolute temperature from -40 to 85 C, and is trimmed once in production through a sense pin. The MODE pin turns eight of the ten units fully on or off, so every unit that is on keeps its current density and its fT, and the stage gain stays nearly flat when the driver backs off.

A delta-Vbe reference sets IREF. A cascoded mirror feeds 100 x IREF into a replica unit, and a two-stage op-amp servoes the replica's collector through an NMOS source follower that drives the base line of all eleven units. Every unit has its own base ballast, series switch, clamp and RF coupling capacitor.

```
 TRIM[4:0] -> ptat_trim --R-- ptat_core --IREF 10 uA--> bias_mirror --x10--> ISENSE (100 uA)
                                                          |  |  '--x100--> IFEED 1.00 mA --> X
                                                          |  '--> servo_amp bias
                                                          '--> follower bias
 COLL --200 kOhm--+--2 pF-- VSS
                  '--buffer--> XREF --R_X 150 ohm-- X = replica collector
 XREF ----------------------(-) servo_amp (+)---------- X
                                      |
                                      v  gate
                                  follower --> BL (base line)
                                                |
             unit_switch (x11): BL --series NMOS--> ballast 68 kOhm --> base <-- clamp NMOS
             rf_couple (x10):   RFIN --0.5 pF MIM--> base       array_core: 12 npn13G2 a unit (x10) + replica
 MODE -> unit_switch drivers (units 2 to 9; units 0, 1 and the replica held on)   collectors -> COLL
```

## Results

Every figure below is from the schematics with estimated wire loads, made by `signoff run signoff/sikbias.toml` (all benches, corners tt, slow and fast), except the three sequencing rows, which come from `signoff sim signoff/sikbias.toml sequence --corner CORNER` at each corner. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, resistors, capacitors and HBT at wcs) and fast (ff, 3.6 V, 85 C, bcs). Each row gives the worst value over the corners, the corner where it occurs and the bench that made it.

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| Unit current at code 16, error against 1.00 mA x T/300 K, tt | within 4% | +0.13% | tt | macro |
| Unit current at code 16, within reach of the trim | within 25% | +11.1% | fast | macro |
| Unit current after 1 us, 10 us and 1 ms supply ramps | within 25% | +10.7% | fast | startup |
| Mean unit current after trim, at 27 C | 0.96 to 1.04 mA | 0.991 mA | fast | trim |
| Mean unit current after trim, at -40 and 85 C, against 1.00 mA x T/300 K | within 10% | -1.30% | fast, 85 C | trim |
| PTAT tracking after trim (stretch) | within 3% | -0.46% | slow, 85 C | trim |
| Unit-to-unit sigma, mean of 30 mismatch samples | at most 4% | 0.88% | fast | mismatch |
| Low mode against high mode | within 3% | +0.32% | fast | macro |
| Base-line impedance, DC to 5 MHz | at most 30 ohm | 21.3 ohm | slow | zbl |
| Base-line impedance (stretch) | at most 10 ohm | 21.3 ohm, missed | slow | zbl |
| Servo phase margin, both modes | at least 50 deg | 62.7 deg | fast | loop |
| Settling after a 10 us supply ramp | under 5 us | 0.60 us | slow | macro |
| Settling after a mode change | under 2 us | 0.42 us | slow | macro |
| Supply current, replica included, array excluded | at most 5 mA | 3.89 mA | tt | macro |
| Model against transistors | within 2% | not built | | model |

The project adds rows of its own, from the same run:

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| Current of each unit that is off, low mode | under 1 uA | 0.11 nA | fast | macro |
| Peak COLL through both mode edges | at most 1.6 V | 1.20 V | slow | macro |
| Peak X through every start-up ramp | at most 1.6 V | 1.56 V | fast | startup |
| VCC current while VDD is at zero | under 1 uA | 0.13 uA | fast | startup |
| Largest unit current, VCC late, removed and restored | at most 2 mA | 1.51 mA | fast | sequence |
| Largest VCC current in the same sequence | at most 25 mA | 15.3 mA | fast | sequence |
| Unit current after VCC returns | within 25% | +10.7% | fast | sequence |
| Code chosen by the trim | 1 to 30 | 9 to 22 | fast, slow | trim |
| IREF at the AC benches' operating point | within 25% | +11.1% | fast | loop, zbl |
| Mean unit current against 10 x ISENSE, mean and three sigma of 30 samples | within 3.2% | -2.74% to +2.61% | tt | mismatch |

The replica's target is the DC level of COLL. A 200 kOhm and 2 pF low-pass takes it from the collectors without DC current, and a buffer copies it onto XREF, the far end of R_X and the op-amp's reference. The op-amp senses the drop across R_X, so the buffer's output impedance stays out of the servo loop. The benches model the choke as 10 nH with its DC resistance as the deck parameter `rchoke` (8.2 ohm unless a row sets it, and 0.2 ohm in the choke rows) and 1.84 kOhm in parallel for Q = 15 at 1.95 GHz. The macro bench runs both resistances and reports the shift of the unit current between them in each mode (`choke_shift_pct`).

Without trim the unit current sits -9.3% (slow), +0.03% (tt) and +11.2% (fast) from 1.00 mA at 27 C (`trim`). The trim chose codes 22, 16 and 9.

![Start-up and mode steps at tt](doc/plots/macro_tt.png)

![Servo loop gain at tt](doc/plots/loop_tt.png)

![Trim transfer](doc/plots/trim_transfer.png)

The plots are made by `make plots` (`scripts/plots.tcl` with gnuplot), from `signoff sim signoff/sikbias.toml macro --corner tt`, `signoff sim signoff/sikbias.toml loop --corner tt` and the trim logs of the last whole run.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | bias ground and array emitters |
| VCC | analog in | collector supply, 1.2 V, and the replica's reference |
| COLL | analog | array collectors, to the external 10 nH choke (Q = 15) on VCC and the output match |
| RFIN | analog in | RF input, coupled to every unit base through 0.5 pF |
| MODE | digital in, VDD level | 1: ten units on (high mode), 0: two units on (low mode) |
| TRIM[4:0] | digital in, VDD level | binary trim code, a higher code gives a higher current, code 16 nominal |
| ISENSE | analog out | 1:10 copy of IREF (100 uA at 27 C), into a pin held between 0.5 and 1.5 V |

## Trim

The trim runs at 27 C and 3.3 V and reads only ISENSE. `scripts/trim.tcl` steps the code through all 32 values in one transient, picks the code whose ISENSE lies nearest 100 uA, and verifies it in a fresh start-up. Each code adds 1.56% of the nominal current, so the trimmed current lies within 0.8% of target before mismatch. ISENSE at every code is kept in the trim log.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Magic, a Python with the klayout module (`PYTHON_EXE`), Tcl, GNU make and `signoff`, the sign-off tool that this project relies on. Only a verdict of SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | netlists the schematics and runs the whole macro at tt (`signoff sim signoff/sikbias.toml macro --corner tt`) |
| `make test` | the script tests (`tclsh tests/run.tcl`), then `signoff run` on each configuration in `signoff/` |
| `make block BENCH=benches/blocks/NAME.sp CORNER=tt` | one block bench outside sign-off (`MISMATCH=N` draws mismatch sample N) |
| `make rf-drive` | the DC bias of BASE0 and the mean unit current against RF input level at 1.95 GHz, high mode, tt (`benches/rf_drive.sp`) |
| `make plots` | the plots above |
| `make layout` | draws array_core with Magic and KLayout into `build/layout/array_core.gds` |
| `make layout-plot` | the picture of the drawn core, `doc/plots/array_core.png` |

CI runs `.ci/run`, which calls `make test`. A whole run takes about 5 minutes on 8 cores.

## Files

| Path | Contents |
|---|---|
| `design/*.sch` | leaf cells in xschem |
| `design/sikbias.spice` | the top level, `sikbias_units` (a pin for each collector and the loop break) and the product `sikbias` |
| `benches/` | the sign-off benches, and `benches/blocks/` for the blocks alone |
| `scripts/` | trim procedure, block runner, plots |
| `layout/` | the array_core layout script, its EXTBlock step and its plot |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | script tests, their cases and the planted faults |
| `doc/` | design review, design notes and plots |
