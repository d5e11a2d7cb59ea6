# sikbias

sikbias is a trimmed PTAT bias macro for the ten-unit npn13G2 driver stage of a 1.92 to 1.98 GHz handset radio on IHP SG13G2. It sets a collector current of 1.00 mA per unit at 27 C, proportional to absolute temperature from -40 to 85 C, and is trimmed once in production through the ISENSE pin. The MODE pin turns eight of the ten units fully on or off, so every unit that is on keeps its current density and its fT. A delta-Vbe reference with a 5-bit trim ladder sets IREF, a replica of two units carries 200 x IREF, and a servo op-amp with a super source follower drives the shared base line so that every unit that is on carries the replica's current. The [datasheet](doc/datasheet.md) describes the design, its application circuit and every figure.

<!-- verdict: begin -->
The verdict is written here by `make datasheet-table` from a whole sign-off run.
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
Written by `make datasheet-table` from a whole sign-off run.
<!-- specification results: end -->

### Rows of the project's own

<!-- own results: begin -->
Written by `make datasheet-table` from a whole sign-off run.
<!-- own results: end -->

### Key parameters

<!-- key parameters: begin -->
Written by `make datasheet-table` from a whole sign-off run.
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
