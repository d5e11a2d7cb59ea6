# sikbias

sikbias is a trimmed PTAT bias macro for the ten-unit npn13G2 driver stage of a 1.92 to 1.98 GHz handset radio on IHP SG13G2. It sets a collector current of 1.00 mA per unit at 27 C, proportional to absolute temperature from -40 to 85 C, and is trimmed once in production through a sense pin. The MODE pin turns eight of the ten units fully on or off, so every unit that is on keeps its current density and its fT, and the stage gain stays nearly flat when the driver backs off. A unit that is off is held off through its ballast and its base floats at RF, so it burns almost none of the RF input.

A delta-Vbe reference sets IREF. A cascoded mirror feeds 200 x IREF into a replica of two units, and a two-stage op-amp servoes the replica's collector X to the DC level of the array collectors through a super source follower that drives the base line of all the units. The follower is an NMOS at a fixed 0.5 mA, and a PMOS shunt on its output takes the rest of the 2.53 mA sink, which holds the base line under 5 ohm to 5 MHz. Every unit has its own base ballast, series switch, clamp at the ballast's line end and RF coupling capacitor, and the replica has a ballast and a switch for each of its two halves. IFEED reaches X through a feed clamp, a switch in operation that holds X about 0.25 V above XREF while the loop is still open at start-up, so the replica stays below its VCE limit of 1.6 V.

```
 TRIM[4:0] -> ptat_trim --R-- ptat_core --IREF 10 uA--> bias_mirror --x10--> ISENSE (100 uA)
                                                          |  |  '--x200--> IFEED 2.00 mA --feed clamp--> X
                                                          |  '--> servo_amp bias, replica buffer bias
                                                          '--> follower bias
 COLL --200 kOhm--+--2 pF-- VSS
                  '--buffer--> XREF --R_X 120 ohm-- X = replica collector
 XREF ----------------------(-) servo_amp (+)---------- X
                                      |
                                      v  gate
                                  follower --> BL (base line)
                                                |
       unit_switch (x10, x2 for the replica): BL --series NMOS--> T --ballast 68 kOhm--> base
                                              T <-- clamp NMOS (off units)
       rf_couple (x10): RFIN --0.5 pF MIM--> base, RFIN --50 kOhm--> VSS
       array_core: 12 npn13G2 a unit (x10), replica of 24, dummies; collectors -> COLL
 MODE -> unit_switch drivers (units 2 to 9; units 0, 1 and the replica held on)
 bias_mirror PG --> switch_bias --> PB, NB, NC: gate ramp currents and pre-charge level of every unit_switch
```

## Results

The figures below, except where a row says otherwise, come from the whole sign-off run that CI makes (`bash .ci/run` in a clean clone with an empty HOME on commit f7fd311, which calls `signoff run signoff/sikbias.toml`, every bench at the corners tt, slow and fast). The [datasheet](doc/datasheet.md) gives the least, typical and greatest value of every row from the same run, and its curves. Every macro bench simulates the drawn array_core from its extraction, with the other blocks as schematics with estimated wire loads; the drawn servo_amp is signed off alone, because with its extraction the trim's DC operating point fails at fast (pending list). The tool labels these figures "on the schematic" because not every block is drawn. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, resistors, capacitors and HBT at wcs) and fast (ff, 3.6 V, 85 C, bcs). Each row gives the worst value over the corners, the corner where it occurs, the margin to the nearest limit and the bench.

| Row | Limit | Worst | Corner | Margin | Bench |
|---|---|---|---|---|---|
| Unit current at code 16, error against 1.00 mA x T/300 K, tt | within 4% | +0.02% | tt | 3.98% | macro |
| Unit current at code 16, within reach of the trim | within 25% | +10.9% | fast | 14.1% | macro |
| Unit current after 1 us, 10 us and 1 ms supply ramps | within 25% | +10.9% | fast | 14.1% | startup |
| Mean unit current after trim, at 27 C | 0.96 to 1.04 mA | 0.992 mA | slow | 0.032 mA | trim |
| Mean unit current after trim, at -40 and 85 C, against 1.00 mA x T/300 K | within 10% | -1.28% | slow, 85 C | 8.72% | trim |
| Mean unit current error before trim, at code 16 (reported) | none | -9.3% to +11.3% | slow, fast | | trim |
| PTAT tracking after trim (stretch) | within 3% | -0.47% | slow, 85 C | 2.53% | trim |
| Unit-to-unit sigma, mean of 30 mismatch samples | at most 4% | 0.91% | fast | 3.09% | mismatch |
| Unit-to-unit sigma of the drawn array alone, mean of 30 samples | at most 4% | 0.80% | tt | 3.20% | array (`signoff/array_core.toml`) |
| Low mode against high mode | within 3% | +0.015% | fast | 2.98% | macro |
| Base-line impedance, DC to 5 MHz | at most 30 ohm | 4.06 ohm | slow | 25.9 ohm | zbl |
| Base-line impedance (stretch) | at most 10 ohm | 4.06 ohm | slow | 5.94 ohm | zbl |
| Servo phase margin, both modes | at least 50 deg | 68.3 deg | fast | 18.3 deg | loop |
| The same at ff with bcs passives, -40 C, 3.0 and 3.6 V | at least 50 deg | 55.6 deg | fast, -40 C, 3.0 V | 5.6 deg | loop |
| Settling after a 10 us supply ramp | under 5 us | 2.25 us | slow | 2.75 us | macro |
| Settling after a mode change | under 2 us | 1.87 us | slow | 0.13 us | macro |
| The same at ss with wcs passives, 85 C, 3.0 and 3.6 V | under 2 us | 1.62 us | slow, 85 C, 3.6 V | 0.38 us | macro |
| Supply current, replica included, array excluded, tt | at most 5 mA | 4.95 mA | tt | 0.05 mA | macro |
| Model against transistors, per unit, 32 codes, both modes | within 2% | 0.392% | fast | 1.61% | model |

The project adds rows of its own, from the same run:

| Row | Limit | Worst | Corner | Margin | Bench |
|---|---|---|---|---|---|
| Current of each unit that is off, low mode | under 1 uA | 0.11 nA | fast | | macro |
| Peak COLL through both mode edges | at most 1.6 V | 1.19 V | slow | 0.41 V | macro |
| Largest current of units 0 and 1 through each mode edge | within 25% | +7.1% | fast | 17.9% | macro |
| Least current of units 0 and 1 through each mode edge | within 25% | -9.0% | fast | 16.0% | macro |
| The same two at ff with bcs passives, -40 C, 3.0 and 3.6 V | within 25% | +14.1% and -15.0% | fast, -40 C, 3.6 V | 10.0% | macro |
| Unit error with a choke of 0.2 ohm DC resistance, tt | within 4% | +0.02% | tt | 3.98% | macro |
| Unit error with a choke of 0.2 ohm, every corner | within 25% | +10.9% | fast | 14.1% | macro |
| Mode match with a choke of 0.2 ohm | within 3% | +0.0005% | fast | 3.00% | macro |
| Unit current at 0.2 ohm against 8.2 ohm choke, each mode | within 1% | +0.020% | fast | 0.98% | macro |
| Peak X through every start-up ramp | at most 1.6 V | 1.42 V | slow | 0.18 V | startup |
| The same at ss with wcs passives, 85 C, 3.0 and 3.6 V, codes 22 and 31 | at most 1.6 V | 1.53 V | slow, 85 C, 3.6 V, code 31 | 0.07 V | startup |
| Largest mean unit current through every start-up ramp | at most 2 mA | 1.59 mA | fast | 0.41 mA | startup |
| The same at ff with bcs passives, -40 C | at most 2 mA | 1.17 mA | fast, -40 C | 0.83 mA | startup |
| VCC current while VDD is at zero | under 1 uA | 0.20 uA | slow | 0.80 uA | startup |
| Largest unit current, VCC late, removed and restored | at most 2 mA | 1.39 mA | fast | 0.61 mA | sequence |
| Largest VCC current in the same sequence | at most 25 mA | 13.9 mA | fast | 11.1 mA | sequence |
| Unit current after VCC returns | within 25% | +10.9% | fast | 14.1% | sequence |
| Code chosen by the trim | 1 to 30 | 9 to 22 | fast, slow | 8 codes | trim |
| Code of the production search less the code of the 32-code sweep | 0 | 0 | every corner | | trim |
| ISENSE readings of the production search | at most 6 | 5 | every corner | 1 | trim |
| Mean of units 0 and 1 after trim, low mode, at 27 C | 0.96 to 1.04 mA | 0.992 mA | slow | 0.032 mA | trim |
| Trimmed mean, high mode, mean and three sigma of 30 mismatch samples, tt | 0.96 to 1.04 mA | 0.973 to 1.024 mA | tt | 0.013 mA | trim |
| The same in low mode, tt | 0.96 to 1.04 mA | 0.976 to 1.022 mA | tt | 0.016 mA | trim |
| Mean unit current against 10 x ISENSE, high mode, mean and three sigma of 30 samples | within 3.2% | -2.97% to +2.46% | slow | 0.23% | mismatch |
| The same in low mode | within 3.2% | -3.50% to +2.96%, missed (out of reach) | fast | | mismatch |
| RFIN conductance in low mode, 1.92 to 1.98 GHz | at most 1 mS | 1.32 mS, missed (out of reach) | slow | | rf |
| IREF at the AC benches' operating point | within 25% | +11.1% | fast | 13.9% | loop, zbl, rf |

Two rows are missed after three recorded attempts and stay in `signoff/pending`. Each names the records of its attempts in `out_of_reach`, so it may stand at a release as unmet. The low-mode RFIN conductance meets its row on the schematic but not on the extracted core (design notes, "Low-mode RF input conductance"). The low-mode mean of units 0 and 1 against ten times ISENSE reads -3.50% to +2.96% at fast in this run against 3.2%. It met the row in one of the five draw sets that the netlist order of the blocks has given so far, and missed it in four (design notes, "Mismatch draws and the low-mode mean"). The whole trim with mismatch at fast, which runs outside CI as `make trim-mismatch`, gave 0.959 to 1.039 mA in high mode and 0.964 to 1.036 mA in low mode on an earlier draw set, and reached 0.951 mA in low mode on another (design notes, "Whole trim with mismatch"); it was not rerun on the present one. X at start-up, hot with wcs resistors, reached 1.64 V before the feed clamp (design review, case 26), and the row that now covers that case is met.

The review of the drawn core ran the loop and macro benches at the crossings of the corners and found three cases (design review, cases 30 to 32): the servo margin at -40 C with bcs passives, settle_mode hot with wcs passives, and the mode edges at ff with bcs passives, -40 C, 3.6 V. Each is mended and has a row at a crossing (`servo_pm_cold_fast`, `settle_mode_hot_slow`, and the two cold-fast edge rows at both supply ends), all met in this run. `make crossings` runs the loop, macro, zbl and startup benches at the six crossings of process against passives, and there every judged row meets its limit where it was measured (design notes, "Crossings"). The loop and zbl benches find no operating point at ff with 85 C and 3.0 V, so the servo margin and base-line impedance are not measured there, and the servo crossover still moves from 0.40 to 2.15 MHz over the crossings, where the plan asks for a narrow band. Both stay open in the pending list.

Without trim the unit current sits -9.3% (slow), +0.01% (tt) and +11.3% (fast) from 1.00 mA at 27 C (`trim`). The trim chose codes 22, 16 and 9.

The RF bench reports the RFIN admittance and the transducer gain from a 50 ohm source to the 50 ohm next stage in each mode, on the extracted core, from the same run. The range is over 1.92, 1.95 and 1.98 GHz. The gain between modes also moves with the input match and the collector load, so no row is put on it.

| Figure | tt | slow | fast |
|---|---|---|---|
| RFIN conductance, high mode | 1.75 to 2.02 mS | 2.09 to 2.39 mS | 1.40 to 1.63 mS |
| RFIN capacitance, high mode | 2.43 pF | 2.52 pF | 2.32 pF |
| RFIN conductance, low mode | 1.08 to 1.20 mS | 1.20 to 1.32 mS | 0.96 to 1.07 mS |
| RFIN capacitance, low mode | 1.17 pF | 1.22 pF | 1.13 pF |
| Transducer gain, high mode | 18.4 to 18.6 dB | 17.7 to 17.9 dB | 19.1 to 19.3 dB |
| Transducer gain, low mode | 11.1 to 11.2 dB | 10.2 to 10.3 dB | 12.0 to 12.1 dB |
| Lowest RFIN conductance, 0.1 to 10 GHz, high mode | -1.75 mS | -1.88 mS | -1.63 mS |
| The same, low mode | -0.40 mS | -0.41 mS | -0.40 mS |

The RFIN conductance is negative below the band, near 0.66 to 0.74 GHz, so a source whose real admittance there lies under about 2 mS can make the stage oscillate.

The replica's target is the DC level of COLL. A 200 kOhm and 2 pF low-pass takes it from the collectors without DC current, and a buffer copies it onto XREF, the far end of R_X and the op-amp's reference. The op-amp senses the drop across R_X, but X still moves with XREF and reaches the replica's base through its collector-base capacitance, so the buffer runs at 80 uA with a 50 MHz crossover to hold XREF low-ohmic well above the servo crossover. The benches model the choke as 10 nH with its DC resistance as the deck parameter `rchoke` (8.2 ohm unless a row sets it, and 0.2 ohm in the choke rows) and 1.84 kOhm in parallel for Q = 15 at 1.95 GHz. The rows of the specification run at 8.2 ohm, and the choke rows repeat the unit error and mode match at 0.2 ohm. The macro bench also runs the other resistance itself and prints the shift between them.

## Key parameters

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 3.0 | 3.3 | 3.6 | V |
| Collector supply VCC, through the choke | | 1.2 | | V |
| Temperature | -40 | 27 | 85 | C |
| Unit current at 27 C after trim, every corner | 0.992 | 1.000 | 1.000 | mA |
| Unit current after trim, -40 to 85 C, tt | 0.778 | 1.000 | 1.19 | mA |
| Supply current, high mode, replica included, array excluded | 3.48 | 4.94 | 6.53 | mA |

The unit currents are from the trim bench of the CI run, and the range over temperature follows 1.00 mA x T / 300 K within -0.39% to +0.16% at tt. The supply current is 4.95 mA at tt in the CI run on commit f7fd311, and the specification's 5 mA limit applies at tt. The least and greatest supply currents are from the macro bench at slow and fast at code 16, where the untrimmed current is -9% and +11% (`signoff sim signoff/sikbias.toml macro --corner slow,fast --at rchoke=20,30` on commit d8e8b65, before the super source follower, whose supply current does not move with the choke).

## Cells

| Cell | Contents |
|---|---|
| `ptat_core` | delta-Vbe PTAT reference with its start-up, IREF 10 uA at 27 C |
| `ptat_trim` | 5-bit ladder of parallel conductance legs that sets the reference's resistor, 1.56% a code |
| `bias_mirror` | cascoded mirror of IREF into ISENSE (x10), IFEED (x200) and the bias of the other blocks, with the supply isolation switches |
| `servo_amp` | two-stage op-amp that holds the replica's collector X on XREF, with its soft gate clamp, drawn in Magic |
| `follower` | super source follower that drives the base line BL, with its PTAT sink |
| `replica_load` | R_X, the COLL low-pass and buffer that make XREF, the feed clamp and the feed diverter |
| `array_core` | the ten units of 12 npn13G2 each with their 68 kOhm ballasts, the replica of 24 with two ballasts, and the dummies, drawn in Magic |
| `unit_switch` | series switch and clamp of one unit's ballast line, with gate ramps from the switch bias, a pre-charge of both gates, and a clamp current that a diode sets |
| `switch_bias` | copy of IREF into the gate bias lines of the unit switches, about 1.9 uA |
| `rf_couple` | 0.5 pF MIM coupling from RFIN to one unit's base, and RFIN's 50 kOhm return |
| `sikbias_units` | the macro with a pin for each collector, the loop break and the collector sense, for the benches |
| `sikbias` | the product macro, with every collector on COLL |

## Status

| Stage | State |
|---|---|
| Schematic | every block, met at tt |
| Corners | tt, slow and fast in CI, with rows at the crossings that `at` reaches; the six crossings of process against passives outside CI (`make crossings`), every judged row met where measured, no AC operating point at ff, 85 C, 3.0 V |
| Mismatch | 30 samples at every corner in CI; the whole trim with mismatch at tt in CI and at slow and fast outside CI; a run with a base-current draw outside CI (`make mismatch-beta`) |
| Layout | array_core and servo_amp drawn in Magic Tcl, common centroid with dummies; the other blocks not drawn |
| DRC | zero errors (array_core, servo_amp) |
| LVS | match (array_core, servo_amp) |
| Extracted runs | every macro bench on the extracted array_core, the other blocks as schematics; servo_amp's extraction in its own sign-off, and in the macro outside CI (its trim operating point fails at fast, see the pending list) |
| Model | real-number model with a self-checking testbench in `make test`, compared with the transistors at every corner by the `model` bench, and a yield run on it (`make yield`) |
| Datasheet | [written](doc/datasheet.md), its table from the CI run on commit f7fd311, its curves from the CI run on commit 1fd4c68 (no gnuplot on the present machine) |

![Unit current against temperature](doc/plots/temperature.png)

![Drawn array_core](doc/plots/array_core.png)

![Drawn servo_amp](doc/plots/servo_amp.png)

`make plots RUN=FOLDER` draws the datasheet's curves (`scripts/plots.tcl` with gnuplot) from the folder of a whole sign-off run, and `make layout-plot` draws the layouts. The datasheet lists every curve.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | bias ground and array emitters |
| VCC | analog in | collector supply of the stage, 1.2 V; no connection inside the macro since the replica follows COLL |
| COLL | analog | array collectors, to the external 10 nH choke (Q = 15) on VCC and the output match; its DC level is the replica's target |
| RFIN | analog in | RF input, coupled to every unit base through 0.5 pF, returned to VSS through 50 kOhm |
| MODE | digital in, VDD level | 1: ten units on (high mode), 0: two units on (low mode) |
| TRIM[4:0] | digital in, VDD level | binary trim code, a higher code gives a higher current, code 16 nominal |
| ISENSE | analog out | 1:10 copy of IREF (100 uA at 27 C), into a pin held between 0.5 and 1.5 V |

## Trim

The trim runs at 27 C and 3.3 V and reads only ISENSE, as a tester would. Each reading is the DC operating point of the whole macro, with the trim pins and MODE driven through their 1 kOhm resistors from DC sources and the choke and loads of the transient benches. ISENSE rises with the code, and each code adds about 1.56% of the nominal current, so the trimmed current lies within 0.8% of 100 uA before mismatch.

### Production search

`scripts/trim.tcl` finds the code by successive approximation from TRIM4 down. Each bit is set in turn and kept when ISENSE reads at or below 100 uA. The code found this way and the code above it are then compared, and the one nearer 100 uA is chosen (the lower one on a tie). Only one of the two is new to the search, so a part takes five readings, or six when the search ends at code 0. A part is rejected when the chosen code reads more than 1.6% (one step) from 100 uA. That happens when 100 uA lies outside the trim range, or when a step of the transfer falls instead of rising.

The chosen code is then verified in a fresh start-up transient, which must repeat its reading within 0.5%, and the units are measured there in high mode and then in low mode. A failed simulation or verification stops the bench.

You can run the search with your own reader through `trim::search reader target` in `scripts/trim_lib.tcl`. The reader is a command prefix that is called with a code and returns ISENSE in amperes. The result is a dict:

| Key | Contents |
|---|---|
| `code` | the chosen code |
| `readings` | the number of readings taken |
| `current` | ISENSE at the chosen code |
| `read` | each code read and its ISENSE, in the order read |

### Characterisation sweep

In the nominal run at 27 C, the bench also reads all 32 codes with the same DC deck in one ngspice run, and picks the code nearest 100 uA over the whole sweep. Mismatch samples run the search alone. The trim log keeps ISENSE at every code.

| Figure | Meaning |
|---|---|
| `code`, `readings` | the code chosen by the search and its number of readings |
| `code_sweep` | the code chosen by the sweep |
| `code_difference` | `code` less `code_sweep`, which the row `trim_search_matches_sweep` holds at 0 |
| `isense_codeNN_ua`, `largest_step_pct` | ISENSE at each code, and the largest step between adjacent codes as a share of 100 uA |

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Magic, a Python with the klayout module (`PYTHON_EXE`), Icarus Verilog 13, Tcl, GNU make and `signoff`, the sign-off tool that this project relies on. Only a verdict of SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | netlists the schematics and runs the whole macro at tt (`signoff sim signoff/sikbias.toml macro --corner tt`) |
| `make test` | the script tests (`tclsh tests/run.tcl`), then `signoff run` on each configuration in `signoff/` |
| `make block BENCH=benches/blocks/NAME.sp CORNER=tt` | one block bench outside sign-off (`MISMATCH=N` draws mismatch sample N) |
| `make rf-drive` | the DC bias of BASE0 and the mean unit current against RF input level at 1.95 GHz, high mode, tt (`benches/rf_drive.sp`) |
| `make plots RUN=FOLDER` | the datasheet's curves from a whole sign-off run (default `build/signoff/sikbias`), into `doc/plots/`; needs gnuplot |
| `make datasheet-table RUN=FOLDER` | the datasheet's electrical table from the same run |
| `make layout` | draws array_core and servo_amp with Magic and KLayout into `build/layout/` |
| `make layout-plot` | the pictures of the drawn cells, `doc/plots/array_core.png` and `doc/plots/servo_amp.png` |
| `make crossings` | the loop, macro, zbl and startup benches at the six crossings of process against passives (`signoff/crossings/sikbias_crossings.toml`), each at -40 or 85 C and at 3.0 and 3.6 V, into `build/crossings/crossings.md` (`JOBS=N` cores) |
| `make mismatch-beta` | the mismatch bench with a base-current draw, 30 samples at tt and slow, into `build/mismatch_beta.txt` |
| `make trim-mismatch` | the whole trim with 30 mismatch samples at slow and fast (`JOBS=N` cores) |
| `make yield` | 1000 parts drawn on the model with the sigmas of 30 mismatch samples at tt, each trimmed by the production search, into `build/yield/yield.txt` |

CI runs `.ci/run`, which calls `make run` and then `make test`. A whole run took 26.9 minutes on 8 cores on commit f7fd311 (`bash .ci/run` in a clean clone with an empty HOME), most of it in the 30 whole trims with mismatch.

## Model

`model/sikbias_model.sv` is a real-number model of the macro (module `sikbias_model`) for system simulations and yield studies. It sets IREF from the trim ladder, the temperature and the supply, copies it through the mirror ratios into ISENSE and the replica feed, takes the servo offset across R_X off the feed, and gives every unit that is on its share of the replica current. The outputs follow the inputs without delay. An X or Z on TRIM or MODE, or a NaN on any real input, clears `valid`, sets `units_on` to -1 and makes every current NaN.

| Port | Direction | Meaning |
|---|---|---|
| `trim` (`logic [4:0]`), `mode` (`logic`) | in | TRIM[4:0] and MODE |
| `vdd`, `temp_c` (`real`) | in | supply in V and temperature in C |
| `unit_dev[0:9]`, `replica_dev`, `ref_dev`, `sense_dev`, `feed_dev` (`real`) | in | relative mismatch of each unit, the replica, IREF, the sense copy and the feed copy, 0.0 for none |
| `offset_mv` (`real`) | in | op-amp offset in mV, added to the characterised one |
| `unit_ua[0:9]` (`real`) | out | current of each unit in uA, 0.0 when the unit is off |
| `units_on` (`int`) | out | 10 in high mode, 2 in low mode |
| `unit_mean_ua`, `isense_ua`, `iref_ua` (`real`) | out | mean of the units that are on, ISENSE and IREF, in uA |
| `valid` (`logic`) | out | 1 when every input is known |

The model needs Icarus Verilog 13, because earlier releases do not pass real arrays through ports. You compile and run its testbench from the project root with:

```
mkdir -p build/model_test
iverilog -g2012 -o build/model_test/sikbias_model_tb.vvp model/sikbias_model.sv model/sikbias_model_tb.sv
vvp build/model_test/sikbias_model_tb.vvp +params=tests/cases/model_params_known.txt
```

The testbench picks its hand-worked answers by the corner that the parameter file names, so it also runs on `tests/cases/model_params_known_offset.txt`. It prints a line for every check and exits non-zero if any fails. `tclsh tests/run.tcl` runs both files and the broken ones.

The parameters are read at time 0 from the file given by `+params=FILE`, or by the module parameter `PARAMS` when no plusarg is given. Each line holds a key and a value, and `#` starts a comment. A missing file, a value that is not a number, or a key that is unknown, repeated or missing stops the simulation with `$fatal`, and vvp exits non-zero. The `model` bench (`scripts/model.tcl`) writes a parameter file at each corner, `model_params.txt` in its run folder, from the blocks simulated alone, and compares the model with the whole macro on transistors at every code in both modes. On schematics the largest per-unit error was 0.234% at tt, 0.242% at slow and 0.391% at fast against the specification's 2% (`signoff sim signoff/sikbias.toml model --corner CORNER`). `make yield` draws 1000 parts on the model and trims each by the production search (see the design notes, "Yield on the model").

| Key | Meaning | Unit |
|---|---|---|
| `corner` | name of the corner the file describes | word |
| `char_temp_c`, `char_vdd` | temperature and supply at which the file was characterised | C, V |
| `iref_ua_00` to `iref_ua_31` | IREF at each trim code, at `char_temp_c` and `char_vdd` | uA |
| `iref_a1`, `iref_a2` | first- and second-order departure of IREF from PTAT, in the difference from `char_temp_c` | 1/K, 1/K² |
| `iref_vdd_per_v` | relative change of IREF with the supply | 1/V |
| `sense_ratio`, `feed_ratio` | ISENSE and IFEED over IREF | |
| `servo_offset_mv` | characterised input offset of the servo op-amp | mV |
| `r_x_ohm` | R_X, which turns the offset into current taken off the replica | ohm |
| `replica_units` | units in the replica | |
| `replica_char_ua` | replica current per unit at which the unit ratios were characterised | uA |
| `unit_ratio_high`, `unit_ratio_low` | unit current over the replica current per unit, in each mode | |
| `unit_ratio_slope` | relative change of the unit ratio for a relative change of the replica current | |

## Files

| Path | Contents |
|---|---|
| `design/*.sch` | leaf cells in xschem |
| `design/sikbias.spice` | the top level, `sikbias_units` (a pin for each collector, the loop break and the collector sense) and the product `sikbias` |
| `benches/` | the sign-off benches, and `benches/blocks/` for the blocks alone |
| `scripts/` | trim procedure, block runner, crossings and base-current draw runs, plots |
| `layout/` | the array_core and servo_amp layout scripts, their EXTBlock step and their plots; `doc/layout.md` describes the drawn cells |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `model/` | the real-number model, its testbench and the harnesses that the model bench, the yield run and the temperature curves use |
| `design/sikbias.sym` | xschem symbol of the product `sikbias`, whose netlist includes `design/sikbias.spice`; you include the cell netlists from `build/netlist/` beside it |
| `LICENSE` | Apache License 2.0 |
| `tests/` | script tests, their cases and the planted faults |
| `doc/` | design review, design notes, layout guide and plots |
