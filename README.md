# sikbias

sikbias is a trimmed PTAT bias macro for the ten-unit npn13G2 driver stage of a 1.92 to 1.98 GHz handset radio on IHP SG13G2. It sets a collector current of 1.00 mA per unit at 27 C, proportional to absolute temperature from -40 to 85 C, and is trimmed once in production through the ISENSE pin. The MODE pin turns eight of the ten units fully on or off, so every unit that is on keeps its current density and its fT. A delta-Vbe reference with a 5-bit trim ladder sets IREF, a replica of two units carries 200 x IREF, and a servo op-amp with a super source follower drives the shared base line so that every unit that is on carries the replica's current. The [datasheet](doc/datasheet.md) describes the design, its application circuit and every figure.

<!-- verdict: begin -->
In the sign-off run on commit fea8466, 47 of the 52 rows that gate the sign-off are met. Open: `toggle_peak` not measured in every run; `toggle_dip` not measured in every run; `toggle_coll` not measured in every run; `mean_against_sense_low` at -3.44% (fast, 3sigma of 30 samples, limit within 3.2%); `rf_low_conductance` at 1.32 mS (slow, limit at most 1 mS). The 2 stretch rows, which gate nothing, are met at tt, slow and fast. `baseline_z_stretch` is read at code 16 alone, and it fails at the slow process moved to 85 C and 3.0 V at the code that the trim picks there (the datasheet's "Base line and base node").
<!-- verdict: end -->

Open items that are not rows of the run are listed in `signoff/pending` and in the datasheet's "Open cases".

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

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Magic, a Python with the klayout module (`PYTHON_EXE`), Icarus Verilog 13, Tcl, GNU make and `signoff`, the sign-off tool that this project relies on. Two commands cover the normal flow:

| Command | What it does |
|---|---|
| `make run` | netlists the schematics, draws the layout and runs the whole macro at tt (`signoff sim signoff/sikbias.toml macro --corner tt`) |
| `make test` | the script tests (`tclsh tests/run.tcl`), then `signoff run` on each configuration in `signoff/` |

CI runs `.ci/run`, which calls `make run` and then `make test`. Only a verdict of SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The other targets run outside CI. Each one that starts several simulations runs at most `JOBS` ngspice runs at once (default 4). `make yield` needs `JOBS` of 2 or more for that, because its nominal model run holds two.

| Command | What it does |
|---|---|
| `make block BENCH=benches/blocks/NAME.sp CORNER=tt` | one block bench outside sign-off (`MISMATCH=N` draws mismatch sample N) |
| `make rf-drive` | bias of BASE0 and the mean unit current against RF input level at 1.95 GHz, high mode, tt |
| `make datasheet-table RUN=FOLDER` | every generated table of this README and the datasheet, from a whole sign-off run (default `build/signoff/sikbias`) and the report of `make yield` (`YIELD=FILE`, default `build/yield/yield.txt`); `COMMIT=HASH` names the run's commit (default the checked-out one) |
| `make plots RUN=FOLDER` | the datasheet's curves from the same run, into `doc/plots/`; installs Debian's gnuplot-nox when gnuplot is missing |
| `make layout-plot` | the pictures of the drawn cells, `doc/plots/array_core.png` and `doc/plots/servo_amp.png` |
| `make crossings` | the loop, macro, zbl, startup and toggle benches at the six crossings of process against passives, into `build/crossings/crossings.md`; it fails when a run stops before its end, after listing it there |
| `make mismatch-beta` | the mismatch bench with a base-current draw, 30 samples at tt and slow, into `build/mismatch_beta.txt` |
| `make trim-mismatch` | the whole trim with 30 mismatch samples at slow and fast |
| `make yield` | 1000 parts drawn on the model with the sigmas of 30 mismatch samples at tt, each trimmed by the production search, into `build/yield/yield.txt` |

## Results

The tables below are written by `make datasheet-table` from `spec/values.csv` of the whole sign-off run named in the verdict, so edit the rows in `signoff/`, not here. Each row gives the value nearest its limit over the corners tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, resistors, capacitors and HBT at wcs) and fast (ff, 3.6 V, 85 C, bcs) and every condition that the row adds, where it occurs, and its margin to that limit. Stretch rows gate nothing. The datasheet's electrical table gives the least, typical and greatest value of every row from the same run.

### Rows of the specification

<!-- specification results: begin -->
| Row | Parameter | Limit | Worst | Where | Margin | Bench |
|---|---|---|---|---|---|---|
| `function_typical` | Whole macro at the middle trim code (16): mean current of the units that are on, error against 1.00 mA * T / 300 K | within 4% | +0.0257% | tt | 3.97% | macro |
| `function_corners` | Whole macro at the middle trim code (16): mean current of the units that are on, within reach of the trim | within 25% | +10.9% | fast | 14.1% | macro |
| `startup` | Mean unit current after supply ramps of 1 us, 10 us and 1 ms from zero, error against 1.00 mA * T / 300 K | within 25% | +10.9% | fast | 14.1% | startup |
| `trim_27c` | Mean current of the units that are on, after trim at 27 C and 3.3 V, at 27 C and the corner's supply | 0.96 to 1.04 mA | 0.992 mA | slow temp=27 | 0.0318 mA | trim |
| `trim_temperature` | The same mean at -40 C and 85 C, error against 1.00 mA * T / 300 K | within 10% | -1.28% | slow temp=85 | 8.71% | trim |
| `untrimmed_error` | Mean unit current error before trim, at the middle code (16), against 1.00 mA, reported (stretch) | none | -9.31 to +11.3% | slow temp=27 |  | trim |
| `ptat_tracking` | Trimmed mean current divided by its 27 C value, error against T / 300.15 K (stretch) | within 3% | -0.472% | slow temp=85 | 2.53% | trim |
| `unit_sigma` | Standard deviation of the ten unit currents over their mean, high mode, mean over 30 mismatch samples | at most 4% | +0.905% | fast, mean of 30 samples | 3.10% | mismatch |
| `mode_match` | Mean unit current in low mode against high mode | within 3% | +0.0402% | fast | 2.96% | macro |
| `baseline_z` | Base-line impedance magnitude, DC to 5 MHz, high mode | at most 30 ohm | 5.41 ohm | slow | 24.6 ohm | zbl |
| `baseline_z_stretch` | Base-line impedance magnitude, DC to 5 MHz, high mode (stretch) | at most 10 ohm | 5.41 ohm | slow | 4.59 ohm | zbl |
| `servo_pm` | Servo loop phase margin, each mode, with the array as load | at least 50 deg | 67.1 deg | fast | 17.1 deg | loop |
| `settle_ramp` | Unit current within 2% of final, after the end of a 10 us supply ramp | at most 5 us | 2.50 us | slow | 2.50 us | macro |
| `settle_mode` | Unit current within 2% of final, after a mode change in either direction | at most 2 us | 1.58 us | slow | 0.420 us | macro |
| `supply_current` | Macro supply current with the replica, without the array, high mode | at most 5 mA | 2.92 mA | tt | 2.08 mA | macro |
| `model_agreement` | Largest difference of the model from the transistors in per-unit current, over all 32 trim codes and both modes | at most 2% | +0.386% | fast | 1.61% | model |
<!-- specification results: end -->

### Rows of the project's own

<!-- own results: begin -->
| Row | Parameter | Limit | Worst | Where | Margin | Bench |
|---|---|---|---|---|---|---|
| `off_units` | Current of each unit that is off, low mode | at most 1 uA | 0.000110 uA | fast | 1.000 uA | macro |
| `vce_mode_edges` | Peak collector voltage of the units that stay on, through both mode edges | at most 1.6 V | 1.19 V | slow | 0.411 V | macro |
| `choke_function_typical` | Whole macro at code 16 with the choke's DC resistance at 0.2 ohm (8.2 ohm is the default of every bench): mean current of the units that are on, error against 1.00 mA * T / 300 K | within 4% | +0.0290% | tt rchoke=0.2 | 3.97% | macro |
| `choke_function_corners` | Whole macro at code 16 with the choke's DC resistance at 0.2 ohm (8.2 ohm is the default of every bench): mean current of the units that are on, within reach of the trim | within 25% | +10.9% | fast rchoke=0.2 | 14.1% | macro |
| `choke_mode_match` | Mean unit current in low mode against high mode, with the choke's DC resistance at 0.2 ohm (8.2 ohm is the default of every bench) | within 3% | +0.00151% | fast rchoke=0.2 | 3.00% | macro |
| `choke_shift` | Mean unit current with the choke at 0.2 ohm against 8.2 ohm DC resistance, each mode | within 1% | +0.0528% | fast | 0.947% | choke |
| `edge_peak` | Largest current of units 0 and 1 through each mode edge, against the value that unit settles to | within 25% | +8.85% | fast | 16.1% | macro |
| `edge_dip` | Least current of units 0 and 1 through each mode edge, against the value that unit settles to | within 25% | -12.3% | fast | 12.7% | macro |
| `edge_dip_cold_fast` | Least current of units 0 and 1 through each mode edge, against the value that unit settles to, process ff with bcs passives at -40 C, both supply ends | within 25% | -18.5% | fast temp=-40 vdd=3.6 | 6.45% | macro |
| `edge_peak_cold_fast` | Largest current of units 0 and 1 through each mode edge, against the value that unit settles to, process ff with bcs passives at -40 C, both supply ends | within 25% | +16.6% | fast temp=-40 vdd=3.0 | 8.37% | macro |
| `toggle_peak` | Largest current of units 0 and 1 through a MODE drop of 0.5, 1.0, 1.5 and 2.0 us, against the value that unit settles to, process ff with bcs passives at -40 C, both supply ends | within 25% | not measured in every run | | | toggle |
| `toggle_dip` | Least current of units 0 and 1 through a MODE drop of 0.5, 1.0, 1.5 and 2.0 us, against the value that unit settles to, process ff with bcs passives at -40 C, both supply ends | within 25% | not measured in every run | | | toggle |
| `toggle_coll` | Peak collector voltage through every MODE drop of the re-toggle bench, process ff with bcs passives at -40 C, both supply ends | at most 1.6 V | not measured in every run | | | toggle |
| `supply_current_high` | Macro supply current from VDD in high mode at code 16, replica included and array excluded | at most 3.0 mA | 2.92 mA | tt | 0.0849 mA | macro |
| `supply_current_low` | Macro supply current from VDD in low mode at code 16, replica included and array excluded | at most 2.7 mA | 2.65 mA | tt | 0.0487 mA | macro |
| `settle_mode_mismatch` | Unit current within 2% of final after a mode change in either direction, 10 mismatch samples | at most 2 us | 1.74 us | slow sample 3 | 0.262 us | macro |
| `settle_mode_hot_slow` | Unit current within 2% of final after a mode change in either direction, process ss with wcs passives at 85 C, both supply ends | at most 2 us | 1.36 us | slow temp=85 vdd=3.0 | 0.644 us | macro |
| `servo_pm_cold_fast` | Servo loop phase margin, each mode, with the array as load, process ff with bcs passives at -40 C, both supply ends | at least 50 deg | 57.2 deg | fast temp=-40 vdd=3.6 | 7.18 deg | loop |
| `x_startup` | Peak voltage at X, the replica's feed node, through every start-up ramp | at most 1.6 V | 1.42 V | tt | 0.183 V | startup |
| `x_startup_hot_wcs` | Peak voltage at X through every start-up ramp, process ss with wcs passives at 85 C, both supply ends, at the code that the trim picks there (22) and at the top code | at most 1.6 V | 1.53 V | slow code=31 temp=85 vdd=3.6 | 0.0690 V | startup |
| `startup_unit_peak` | Largest mean unit current through every start-up ramp | at most 2 mA | 1.59 mA | fast | 0.414 mA | startup |
| `startup_unit_peak_cold_fast` | Largest mean unit current through every start-up ramp, process ff with bcs passives at -40 C | at most 2 mA | 1.16 mA | fast temp=-40 | 0.840 mA | startup |
| `vcc_idle` | Current drawn from VCC while VDD is still at zero | at most 1 uA | 0.205 uA | slow | 0.795 uA | startup |
| `sequence_unit_peak` | Largest current of any unit when VCC arrives late, leaves and returns while VDD is up | at most 2 mA | 1.58 mA | fast | 0.419 mA | sequence |
| `sequence_vcc_peak` | Largest current drawn from VCC in the same sequence | at most 25 mA | 15.8 mA | fast | 9.19 mA | sequence |
| `sequence_recovery` | Mean unit current after VCC returns, error against 1.00 mA * T / 300 K | within 25% | +10.9% | fast | 14.1% | sequence |
| `trim_code_inside` | Code chosen by the trim, never an end of the range | 1 to 30 | 22 | slow temp=27 | 8 | trim |
| `trim_search_matches_sweep` | Code picked by the production search less the code picked by the sweep of all 32 codes | within 0 | 0 | tt temp=27 | 0 | trim |
| `trim_readings` | Readings of ISENSE taken by the production search | at most 6 | 5 | tt temp=27 | 1 | trim |
| `loop_reference` | Reference current at the loop bench's operating point, error against 10 uA * T / 300 K | within 25% | +11.1% | fast | 13.9% | loop |
| `zbl_reference` | Reference current at the base-line bench's operating point, error against 10 uA * T / 300 K | within 25% | +11.1% | fast | 13.9% | zbl |
| `trim_27c_low` | Mean current of units 0 and 1 in low mode, after trim at 27 C and 3.3 V, at 27 C and the corner's supply | 0.96 to 1.04 mA | 0.992 mA | slow temp=27 | 0.0319 mA | trim |
| `trim_mismatch` | Mean current of the units that are on after the whole trim procedure, high mode, mean and three sigma over 30 mismatch samples | 0.96 to 1.04 mA | 0.974 mA | tt temp=27, 3sigma of 30 samples | 0.0138 mA | trim |
| `trim_mismatch_low` | Mean current of units 0 and 1 in low mode after the whole trim procedure, mean and three sigma over 30 mismatch samples | 0.96 to 1.04 mA | 0.967 mA | tt temp=27, 3sigma of 30 samples | 0.00694 mA | trim |
| `supply_current_mismatch` | VDD current of the trimmed part in high mode, in the trim's verification transient at 27 C and 3.3 V, mean and three sigma over 30 mismatch samples | at most 5 mA | 2.96 mA | tt temp=27, 3sigma of 30 samples | 2.04 mA | trim |
| `mean_against_sense` | Mean unit current against ten times the sense current, high mode, mean and three sigma over 30 mismatch samples | within 3.2% | -2.29% | fast, 3sigma of 30 samples | 0.909% | mismatch |
| `mean_against_sense_low` | Mean current of units 0 and 1 against ten times the sense current, low mode, mean and three sigma over 30 mismatch samples | within 3.2% | -3.44% | fast, 3sigma of 30 samples | missed by 0.245% | mismatch |
| `rf_low_conductance` | RFIN conductance in low mode at 1.92, 1.95 and 1.98 GHz, where off units must burn no RF | at most 1 mS | 1.32 mS | slow | missed by 0.324 mS | rf |
| `rf_reference` | Reference current at the RF bench's operating point in each mode, error against 10 uA * T / 300 K | within 25% | +11.1% | fast | 13.9% | rf |
<!-- own results: end -->

### Key parameters

<!-- key parameters: begin -->
| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 3.0 | 3.3 | 3.6 | V |
| Collector supply VCC, through the choke | | 1.2 | | V |
| Temperature | -40 | 27 | 85 | C |
| Unit current at 27 C after trim, high mode | 0.992 | 1.00 | 1.00 | mA |
| Unit current at 27 C after trim, low mode | 0.992 | 1.00 | 1.00 | mA |
| Unit current after trim at -40 and 85 C, error against 1.00 mA x T / 300 K | -1.28 | -0.379 to 0.162 | 0.162 | % |
| Unit-to-unit sigma, mean of 30 mismatch samples | 0.732 | 0.732 | 0.905 | % |
| Low mode against high mode | 0.00361 | 0.0109 | 0.0402 | % |
| Base-line impedance, DC to 5 MHz | 3.58 | 3.95 | 5.41 | ohm |
| Servo phase margin | 67.1 | 72.0 to 72.3 | 73.2 | deg |
| Settling after a mode change | 0.784 | 1.07 to 1.08 | 1.58 | us |
| VDD current, high mode, tt | | 2.92 | | mA |
<!-- key parameters: end -->

![Unit current against temperature](doc/plots/temperature.png)

![Drawn array_core](doc/plots/array_core.png)

## Cells

| Cell | Contents |
|---|---|
| `ptat_core` | delta-Vbe PTAT reference with its start-up, IREF 10 uA at 27 C |
| `ptat_trim` | 5-bit ladder of parallel conductance legs that sets the reference's resistor, 1.56% a code |
| `bias_mirror` | cascoded mirror of IREF into ISENSE (x10), IFEED (x200) and the bias of the other blocks, with the supply isolation switches |
| `servo_amp` | two-stage op-amp that holds the replica's collector X on XREF, with its soft gate clamp, drawn in Magic |
| `follower` | super source follower that drives the base line BL, with a fixed 0.2 mA feed and a PTAT sink of 0.5 mA in high mode and 0.25 mA in low mode, switched by MODE |
| `replica_load` | R_X, the COLL low-pass and buffer that make XREF, the feed clamp and the feed diverter |
| `array_core` | the ten units of 12 npn13G2 each with their 68 kOhm ballasts, the replica of 24 with two ballasts, and the dummies, drawn in Magic |
| `unit_switch` | series switch and clamp of one unit's ballast line, with gate ramps from the switch bias, a pre-charge of both gates, a clamp current that a diode sets, and a clamp released at a set rate |
| `switch_bias` | copy of IREF into the gate bias lines of the unit switches, about 1.9 uA |
| `rf_couple` | 0.5 pF MIM coupling from RFIN to one unit's base, and RFIN's 50 kOhm return |
| `sikbias_units` | the macro with a pin for each collector, the loop break and the collector sense, for the benches |
| `sikbias` | the product macro, with every collector on COLL |

## Status

| Stage | State |
|---|---|
| Schematic | every block |
| Corners | tt, slow and fast in CI, with rows at the crossings of temperature and supply that `at` reaches; the six crossings of process against passives outside CI (`make crossings`) |
| Mismatch | 30 samples at every corner in CI; the whole trim with mismatch at tt in CI and at slow and fast outside CI (`make trim-mismatch`); a base-current draw outside CI (`make mismatch-beta`) |
| Layout | array_core and servo_amp drawn in Magic Tcl, common centroid with dummies; the other blocks not drawn |
| DRC and LVS | each drawn cell in its own sign-off configuration (`signoff/array_core.toml`, `signoff/servo_amp.toml`) |
| Extracted runs | every macro bench on the extracted array_core and servo_amp, the other blocks as schematics with estimated wire loads |
| Model | real-number model with a self-checking testbench in `make test`, compared with the transistors at every corner by the `model` bench, and a yield run on it (`make yield`) |

## Trim

The trim runs at 27 C and 3.3 V and reads only ISENSE, as a tester would. `scripts/trim.tcl` finds the code by successive approximation from TRIM4 down, and the datasheet's "Trim procedure" gives the steps. You can run the search with your own reader through `trim::search reader target` in `scripts/trim_lib.tcl`. The reader is a command prefix that is called with a code and returns ISENSE in amperes. The result is a dict:

| Key | Contents |
|---|---|
| `code` | the chosen code |
| `readings` | the number of readings taken |
| `current` | ISENSE at the chosen code |
| `read` | each code read and its ISENSE, in the order read |

Every reading is the operating point of the whole macro, solved in an ngspice run of its own from the settled state of a supply-ramp transient. The search's first reading, at code 16, ramps the supply at that code and is checked against the ramp's end on BL and X within 1 mV, and every later reading holds that state at its own code. In the nominal run at 27 C, the bench also reads all 32 codes from the same state and picks the code nearest 100 uA over the whole sweep. Mismatch samples run the search alone. The trim log keeps ISENSE at every code.

| Figure | Meaning |
|---|---|
| `code`, `readings` | the code chosen by the search and its number of readings |
| `code_sweep` | the code chosen by the sweep |
| `code_difference` | `code` less `code_sweep`, which the row `trim_search_matches_sweep` holds at 0 |
| `isense_codeNN_ua`, `largest_step_pct` | ISENSE at each code, and the largest step between adjacent codes as a share of 100 uA |

## Model

`model/sikbias_model.sv` is a real-number model of the macro (module `sikbias_model`) for system simulations and yield studies. The datasheet's "Model" lists its ports. It needs Icarus Verilog 13, because earlier releases do not pass real arrays through ports. You compile and run its testbench from the project root with:

```
mkdir -p build/model_test
iverilog -g2012 -o build/model_test/sikbias_model_tb.vvp model/sikbias_model.sv model/sikbias_model_tb.sv
vvp build/model_test/sikbias_model_tb.vvp +params=tests/cases/model_params_known.txt
```

The testbench picks its hand-worked answers by the corner that the parameter file names, so it also runs on `tests/cases/model_params_known_offset.txt`. It prints a line for every check and exits non-zero if any fails. `tclsh tests/run.tcl` runs both files and the broken ones.

The parameters are read at time 0 from the file given by `+params=FILE`, or by the module parameter `PARAMS` when no plusarg is given. Each line holds a key and a value, and `#` starts a comment. A missing file, a value that is not a number, or a key that is unknown, repeated or missing stops the simulation with `$fatal`, and vvp exits non-zero. The `model` bench (`scripts/model.tcl`) writes a parameter file at each corner, `model_params.txt` in its run folder, from the blocks simulated alone.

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
