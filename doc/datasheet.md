# sikbias datasheet

sikbias is a trimmed PTAT bias macro for the ten-unit npn13G2 driver stage of a 1.92 to 1.98 GHz handset radio on IHP SG13G2. It sets a collector current of 1.00 mA per unit at 27 C, proportional to absolute temperature from -40 to 85 C. You trim it once in production through the ISENSE pin. The MODE pin turns eight of the ten units fully on or off, so every unit that is on keeps its current density and its fT. A unit that is off is held off through its ballast and its base floats at RF, so it takes almost nothing from the RF input.

A delta-Vbe reference sets IREF (10 uA at 27 C) through a 5-bit trim ladder. A cascoded mirror sends ten times IREF to ISENSE and 200 times IREF into a replica of two units. A two-stage op-amp holds the replica's collector X on the DC level of the array collectors, and a super source follower drives the base line of all the units. Each unit has its own base ballast, series switch, clamp and RF coupling capacitor, and the units share the replica's base line, ballast and collector voltage, so they carry the replica's current.

## Block diagram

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

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | bias ground and array emitters |
| VCC | analog in | collector supply of the stage, 1.2 V. It has no connection inside the macro, because the replica follows COLL |
| COLL | analog | array collectors, to the external 10 nH choke on VCC and the output match. Its DC level is the replica's target |
| RFIN | analog in | RF input, coupled to every unit base through 0.5 pF and returned to VSS through 50 kOhm |
| MODE | digital in, VDD level | 1: ten units on (high mode), 0: two units on (low mode) |
| TRIM[4:0] | digital in, VDD level | binary trim code. A higher code gives a higher current, and code 16 is nominal |
| ISENSE | analog out | 1:10 copy of IREF (100 uA at 27 C), into a pin held between 0.5 and 1.5 V |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VCC | | 1.2 | | V |
| Temperature | -40 | 27 | 85 | C |
| Choke inductance, Q at 1.95 GHz | | 10 nH, 15 | | |
| Choke DC resistance | 0.2 | 8.2 | 12 | ohm |
| ISENSE pin voltage | 0.5 | 1.0 | 1.5 | V |
| MODE and TRIM levels | | 0 and VDD | | V |
| Trim reading of ISENSE | | 27 C and 3.3 V | | |

Every bench drives MODE and TRIM through 1 kOhm with 10 ns edges, holds ISENSE at 1.0 V, feeds COLL from VCC through the choke (10 nH, its DC resistance, and 1.84 kOhm in parallel for Q = 15 at 1.95 GHz), loads COLL with a 10 pF block into 50 ohm, and terminates RFIN in 50 ohm through a 10 pF block. Those are the conditions of every figure below unless a figure names others.

## Absolute limits

| Parameter | Limit | Reason |
|---|---|---|
| VDD | 3.6 V | no sg13_hv device above 3.6 V |
| VCE of every unit and the replica | 1.6 V | the safe limit of the npn13G2 model |
| MODE and TRIM | 0 to VDD | CMOS inputs on VDD |
| RF input | -20 dBm available from 50 ohm | COLL reaches 1.57 V at -15 dBm and passes VCE 1.6 V above it, with the benches' collector load |

The RF input limit comes from the run in "Bias against RF input level" below. The macro has no ESD structures, so the pins must be protected at the pad ring.

## Application circuit

The macro sits beside the driver stage that it biases. The stage's collectors come out on COLL and take their supply from VCC through the choke, and the output match follows COLL. The replica inside the macro copies the DC level of COLL, so the choke's DC drop is followed without any connection to VCC.

```
        VDD 3.0 to 3.6 V                     VCC 1.2 V
          |                                     |
       ---+--- decoupling to VSS            ----+---- decoupling to VSS (RF ground)
          |                                     |
          |                                   10 nH choke, Q = 15, 0.2 to 12 ohm DC
   +------+--------------------------+          |
   |     VDD                     COLL|----------+----||---- output match, next stage
   |                                 |
   |  sikbias                   RFIN |----||---- RF input from the driver's source
   |                                 |
   |  MODE    TRIM[4:0]       ISENSE |----+
   |    VSS                      VCC |    |      open (no connection inside the macro)
   +----+--+--------+----------------+   10 kOhm
        |  |        |                     |
        |  |        '-- trim register    VSS
        |  '-- mode control
       VSS
```

| Pin | Connection | If left open |
|---|---|---|
| VDD | 3.0 to 3.6 V, decoupled to VSS beside the macro, because above the servo crossover the units follow ripple on VDD | not allowed |
| VSS | ground of the bias and of the array emitters, one low-inductance return | not allowed |
| VCC | may be left open or tied to the stage's VCC | allowed, as the pin has no connection inside the macro |
| COLL | to VCC through the 10 nH choke, and to the output match through a DC block | the units saturate, not allowed |
| RFIN | from the driver's source through a DC block (10 pF in the benches). Keep the source's real admittance positive and large near 0.7 GHz, where RFIN's own conductance is negative ("RF input and gain") | the units stay biased and RFIN is returned to VSS through 50 kOhm |
| MODE | a CMOS level on VDD from the mode control | not allowed, because the input inverters then draw supply current ("MODE and TRIM inputs") and the units are in no defined state |
| TRIM[4:0] | the stored trim code, CMOS levels on VDD, held for as long as the macro is biased | not allowed, for the same reason |
| ISENSE | in production, the tester's ammeter at 0.5 to 1.5 V (1.0 V in the benches). After trim, 10 kOhm to VSS, which holds the pin at about 0.8 to 1.2 V as ISENSE follows IREF from -40 to 85 C | not simulated, so it must not be left open |

## MODE and TRIM inputs

MODE drives the first inverter of each of the eight switched unit switches (PMOS 2/0.45 um, NMOS 1/0.45 um), and each TRIM bit drives one inverter of the same size in the trim ladder. The inputs have no pull-up or pull-down. The block bench `benches/blocks/input_threshold.sp` sweeps both inputs from 0 V to VDD through their 1 kOhm and reads the threshold, where the first inverter's output crosses half the supply, and the VDD current of those inverters and the circuits they drive. The figures come from `make block BENCH=benches/blocks/input_threshold.sp CORNER=tt` and the same with `CORNER=slow` and `CORNER=fast`, on commit 328ebd0, with the unit switches biased from a copy of the switch bias and the base line held at 0.85 V.

| Figure | tt (3.3 V, 27 C) | slow (3.0 V, -40 C) | fast (3.6 V, 85 C) |
|---|---|---|---|
| Switching threshold, MODE and each TRIM bit | 1.49 V | 1.33 V | 1.64 V |
| VDD current of the eight MODE inputs at the threshold | 1.54 mA | 1.03 mA | 2.11 mA |
| The same with MODE at 1.8 V | 0.50 mA | 0.16 mA | 0.96 mA |
| The same with MODE at 0 V and at VDD | 1.94 uA and 0.001 uA | 1.52 uA and 0.001 uA | 2.34 uA and 0.002 uA |
| VDD current of one TRIM input at the threshold | 0.19 mA | 0.13 mA | 0.26 mA |
| The same with the bit at 1.8 V | 0.063 mA | 0.020 mA | 0.12 mA |

With MODE at 0 V the unit switches' own bias paths draw the few uA in the table, whatever the input. An input held between the rails costs supply current, so the mode control and the trim register must drive the pins to their rails.

## Electrical characteristics

Every figure in this table, and in every other table that is written between markers in this datasheet and in the README, comes from one run, the whole sign-off run that CI makes (`bash .ci/run` in a clean clone with an empty HOME, which calls `signoff run signoff/sikbias.toml`), on the commit that the README's verdict names. Min and Max are the least and greatest value over the corners tt, slow and fast and over every condition that the row adds, with the corner and condition in parentheses. Typ is the value at tt, or its range where the row takes more than one value there (both modes, several ramps or frequencies). The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, resistors, capacitors and HBT at wcs) and fast (ff, 3.6 V, 85 C, bcs). The rows above `off_units` are the specification's, and the others are the project's own.

The source "schematic" is what `signoff` prints for every transistor bench here: the drawn array_core and servo_amp are simulated from their extractions, and the other blocks are schematics with estimated wire loads. The tool labels such a run "schematic" because not every block is drawn. The source "model" compares the real-number model with those transistor runs. The drawn array alone gave a unit-to-unit sigma of 0.796% at tt, the mean of 30 mismatch samples of the extracted array at 1.00 mA a unit, against 4% (`signoff run signoff/array_core.toml` in the CI run on commit f7fd311).

The tables between markers are written by `make datasheet-table RUN=FOLDER` (`scripts/datasheet_table.tcl`) from the run's `spec/values.csv`, the benches' logs in the same folder and the rows of `signoff/sikbias.limits.toml` and `signoff/sikbias.toml`. Edit the rows there, not here.

<!-- electrical table: begin -->
| Row | Parameter | Min | Typ | Max | Unit | Limit | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| `function_typical` | Whole macro at the middle trim code (16): mean current of the units that are on, error against 1.00 mA * T / 300 K | 0.0148 (tt) | 0.0148 to 0.0257 | 0.0257 (tt) | % | within 4% | schematic | macro |
| `function_corners` | Whole macro at the middle trim code (16): mean current of the units that are on, within reach of the trim | -9.09 (slow) | 0.0148 to 0.0257 | 10.9 (fast) | % | within 25% | schematic | macro |
| `startup` | Mean unit current after supply ramps of 1 us, 10 us and 1 ms from zero, error against 1.00 mA * T / 300 K | -9.09 (slow) | 0.0148 | 10.9 (fast) | % | within 25% | schematic | startup |
| `trim_27c` | Mean current of the units that are on, after trim at 27 C and 3.3 V, at 27 C and the corner's supply | 0.992 (slow temp=27) | 1.00 | 1.00 (tt temp=27) | mA | 0.96 to 1.04 mA | schematic | trim |
| `trim_temperature` | The same mean at -40 C and 85 C, error against 1.00 mA * T / 300 K | -1.28 (slow temp=85) | -0.379 to 0.162 | 0.162 (tt temp=-40) | % | within 10% | schematic | trim |
| `untrimmed_error` | Mean unit current error before trim, at the middle code (16), against 1.00 mA, reported | -9.31 (slow temp=27) | 0.0150 | 11.3 (fast temp=27) | % | none | schematic | trim |
| `ptat_tracking` | Trimmed mean current divided by its 27 C value, error against T / 300.15 K (stretch, gates nothing) | -0.472 (slow temp=85) | -0.394 to 0.147 | 0.230 (slow temp=-40) | % | within 3% | schematic | trim |
| `unit_sigma` | Standard deviation of the ten unit currents over their mean, high mode, mean over 30 mismatch samples | 0.732 (tt, mean of 30 samples) | 0.732 | 0.905 (fast, mean of 30 samples) | % | at most 4% | schematic | mismatch |
| `mode_match` | Mean unit current in low mode against high mode | 0.00361 (slow) | 0.0109 | 0.0402 (fast) | % | within 3% | schematic | macro |
| `baseline_z` | Base-line impedance magnitude, DC to 5 MHz, high mode | 3.58 (fast) | 3.95 | 5.41 (slow) | ohm | at most 30 ohm | schematic | zbl |
| `baseline_z_stretch` | Base-line impedance magnitude, DC to 5 MHz, high mode (stretch, gates nothing) | 3.58 (fast) | 3.95 | 5.41 (slow) | ohm | at most 10 ohm | schematic | zbl |
| `servo_pm` | Servo loop phase margin, each mode, with the array as load | 67.1 (fast) | 72.0 to 72.3 | 73.2 (slow) | deg | at least 50 deg | schematic | loop |
| `settle_ramp` | Unit current within 2% of final, after the end of a 10 us supply ramp | 0 (fast) | 0.581 | 2.50 (slow) | us | at most 5 us | schematic | macro |
| `settle_mode` | Unit current within 2% of final, after a mode change in either direction | 0.784 (fast) | 1.07 to 1.08 | 1.58 (slow) | us | at most 2 us | schematic | macro |
| `supply_current` | Macro supply current with the replica, without the array, high mode |  | 2.92 |  | mA | at most 5 mA | schematic | macro |
| `model_agreement` | Largest difference of the model from the transistors in per-unit current, over all 32 trim codes and both modes | 0.242 (tt) | 0.242 | 0.386 (fast) | % | at most 2% | model | model |
| `off_units` | Current of each unit that is off, low mode | 0.0000865 (tt) | 0.0000865 | 0.000110 (fast) | uA | at most 1 uA | schematic | macro |
| `vce_mode_edges` | Peak collector voltage of the units that stay on, through both mode edges | 1.18 (fast) | 1.18 | 1.19 (slow) | V | at most 1.6 V | schematic | macro |
| `choke_function_typical` | Whole macro at code 16 with the choke's DC resistance at 0.2 ohm (8.2 ohm is the default of every bench): mean current of the units that are on, error against 1.00 mA * T / 300 K | 0.0287 (tt rchoke=0.2) | 0.0287 to 0.0290 | 0.0290 (tt rchoke=0.2) | % | within 4% | schematic | macro |
| `choke_function_corners` | Whole macro at code 16 with the choke's DC resistance at 0.2 ohm (8.2 ohm is the default of every bench): mean current of the units that are on, within reach of the trim | -9.09 (slow rchoke=0.2) | 0.0287 to 0.0290 | 10.9 (fast rchoke=0.2) | % | within 25% | schematic | macro |
| `choke_mode_match` | Mean unit current in low mode against high mode, with the choke's DC resistance at 0.2 ohm (8.2 ohm is the default of every bench) | 0.0000991 (slow rchoke=0.2) | 0.000300 | 0.00151 (fast rchoke=0.2) | % | within 3% | schematic | macro |
| `choke_shift` | Mean unit current with the choke at 0.2 ohm against 8.2 ohm DC resistance, each mode | 0.00101 (slow) | 0.00330 to 0.0139 | 0.0528 (fast) | % | within 1% | schematic | choke |
| `edge_peak` | Largest current of units 0 and 1 through each mode edge, against the value that unit settles to | 5.08 (tt) | 5.08 to 7.25 | 8.85 (fast) | % | within 25% | schematic | macro |
| `edge_dip` | Least current of units 0 and 1 through each mode edge, against the value that unit settles to | -12.3 (fast) | -9.36 to -6.75 | -5.43 (fast) | % | within 25% | schematic | macro |
| `edge_dip_cold_fast` | Least current of units 0 and 1 through each mode edge, against the value that unit settles to, process ff with bcs passives at -40 C, both supply ends | -18.5 (fast temp=-40 vdd=3.6) |  | -4.66 (fast temp=-40 vdd=3.6) | % | within 25% | schematic | macro |
| `edge_peak_cold_fast` | Largest current of units 0 and 1 through each mode edge, against the value that unit settles to, process ff with bcs passives at -40 C, both supply ends | 10.5 (fast temp=-40 vdd=3.0) |  | 16.6 (fast temp=-40 vdd=3.0) | % | within 25% | schematic | macro |
| `toggle_peak` | Largest current of units 0 and 1 through a MODE drop of 0.5, 1.0, 1.5 and 2.0 us, against the value that unit settles to, process ff with bcs passives at -40 C, both supply ends | | not measured in every run, see `signoff/pending` | | % | within 25% | | toggle |
| `toggle_dip` | Least current of units 0 and 1 through a MODE drop of 0.5, 1.0, 1.5 and 2.0 us, against the value that unit settles to, process ff with bcs passives at -40 C, both supply ends | | not measured in every run, see `signoff/pending` | | % | within 25% | | toggle |
| `toggle_coll` | Peak collector voltage through every MODE drop of the re-toggle bench, process ff with bcs passives at -40 C, both supply ends | | not measured in every run, see `signoff/pending` | | V | at most 1.6 V | | toggle |
| `supply_current_high` | Macro supply current from VDD in high mode at code 16, replica included and array excluded |  | 2.92 |  | mA | at most 3.0 mA | schematic | macro |
| `supply_current_low` | Macro supply current from VDD in low mode at code 16, replica included and array excluded |  | 2.65 |  | mA | at most 2.7 mA | schematic | macro |
| `settle_mode_mismatch` | Unit current within 2% of final after a mode change in either direction, 10 mismatch samples | 1.41 (slow sample 1) |  | 1.74 (slow sample 3) | us | at most 2 us | schematic | macro |
| `settle_mode_hot_slow` | Unit current within 2% of final after a mode change in either direction, process ss with wcs passives at 85 C, both supply ends | 0.926 (slow temp=85 vdd=3.6) |  | 1.36 (slow temp=85 vdd=3.0) | us | at most 2 us | schematic | macro |
| `servo_pm_cold_fast` | Servo loop phase margin, each mode, with the array as load, process ff with bcs passives at -40 C, both supply ends | 57.2 (fast temp=-40 vdd=3.6) |  | 58.4 (fast temp=-40 vdd=3.6) | deg | at least 50 deg | schematic | loop |
| `x_startup` | Peak voltage at X, the replica's feed node, through every start-up ramp | 1.22 (fast) | 1.26 to 1.42 | 1.42 (tt) | V | at most 1.6 V | schematic | startup |
| `x_startup_hot_wcs` | Peak voltage at X through every start-up ramp, process ss with wcs passives at 85 C, both supply ends, at the code that the trim picks there (22) and at the top code | 1.25 (slow code=22 temp=85 vdd=3.0) |  | 1.53 (slow code=31 temp=85 vdd=3.6) | V | at most 1.6 V | schematic | startup |
| `startup_unit_peak` | Largest mean unit current through every start-up ramp | 0.738 (slow) | 1.08 to 1.09 | 1.59 (fast) | mA | at most 2 mA | schematic | startup |
| `startup_unit_peak_cold_fast` | Largest mean unit current through every start-up ramp, process ff with bcs passives at -40 C | 1.05 (fast temp=-40) |  | 1.16 (fast temp=-40) | mA | at most 2 mA | schematic | startup |
| `vcc_idle` | Current drawn from VCC while VDD is still at zero | 0.0638 (fast) | 0.121 to 0.126 | 0.205 (slow) | uA | at most 1 uA | schematic | startup |
| `sequence_unit_peak` | Largest current of any unit when VCC arrives late, leaves and returns while VDD is up | 0.713 (slow) | 1.03 | 1.58 (fast) | mA | at most 2 mA | schematic | sequence |
| `sequence_vcc_peak` | Largest current drawn from VCC in the same sequence | 7.13 (slow) | 10.3 | 15.8 (fast) | mA | at most 25 mA | schematic | sequence |
| `sequence_recovery` | Mean unit current after VCC returns, error against 1.00 mA * T / 300 K | -9.09 (slow) | 0.0148 | 10.9 (fast) | % | within 25% | schematic | sequence |
| `trim_code_inside` | Code chosen by the trim, never an end of the range | 9 (fast temp=27) | 16 | 22 (slow temp=27) |  | 1 to 30 | schematic | trim |
| `trim_search_matches_sweep` | Code picked by the production search less the code picked by the sweep of all 32 codes | 0 (tt temp=27) | 0 | 0 (fast temp=27) |  | within 0 | schematic | trim |
| `trim_readings` | Readings of ISENSE taken by the production search | 5 (tt temp=27) | 5 | 5 (fast temp=27) |  | at most 6 | schematic | trim |
| `loop_reference` | Reference current at the loop bench's operating point, error against 10 uA * T / 300 K | -9.00 (slow) | 0.131 | 11.1 (fast) | % | within 25% | schematic | loop |
| `zbl_reference` | Reference current at the base-line bench's operating point, error against 10 uA * T / 300 K | -9.00 (slow) | 0.131 | 11.1 (fast) | % | within 25% | schematic | zbl |
| `trim_27c_low` | Mean current of units 0 and 1 in low mode, after trim at 27 C and 3.3 V, at 27 C and the corner's supply | 0.992 (slow temp=27) | 1.00 | 1.00 (tt temp=27) | mA | 0.96 to 1.04 mA | schematic | trim |
| `trim_mismatch` | Mean current of the units that are on after the whole trim procedure, high mode, mean and three sigma over 30 mismatch samples | 0.974 (tt temp=27, 3sigma of 30 samples) | 0.974 to 1.03 | 1.03 (tt temp=27, 3sigma of 30 samples) | mA | 0.96 to 1.04 mA | schematic | trim |
| `trim_mismatch_low` | Mean current of units 0 and 1 in low mode after the whole trim procedure, mean and three sigma over 30 mismatch samples | 0.967 (tt temp=27, 3sigma of 30 samples) | 0.967 to 1.03 | 1.03 (tt temp=27, 3sigma of 30 samples) | mA | 0.96 to 1.04 mA | schematic | trim |
| `supply_current_mismatch` | VDD current of the trimmed part in high mode, in the trim's verification transient at 27 C and 3.3 V, mean and three sigma over 30 mismatch samples | 2.85 (tt temp=27, 3sigma of 30 samples) | 2.85 to 2.96 | 2.96 (tt temp=27, 3sigma of 30 samples) | mA | at most 5 mA | schematic | trim |
| `mean_against_sense` | Mean unit current against ten times the sense current, high mode, mean and three sigma over 30 mismatch samples | -2.29 (fast, 3sigma of 30 samples) | -1.89 to 1.91 | 2.21 (fast, 3sigma of 30 samples) | % | within 3.2% | schematic | mismatch |
| `mean_against_sense_low` | Mean current of units 0 and 1 against ten times the sense current, low mode, mean and three sigma over 30 mismatch samples | -3.44 (fast, 3sigma of 30 samples) | -2.98 to 2.61 | 3.15 (fast, 3sigma of 30 samples) | % | within 3.2% | schematic | mismatch |
| `rf_low_conductance` | RFIN conductance in low mode at 1.92, 1.95 and 1.98 GHz, where off units must burn no RF | 0.960 (fast) | 1.08 to 1.20 | 1.32 (slow) | mS | at most 1 mS | schematic | rf |
| `rf_reference` | Reference current at the RF bench's operating point in each mode, error against 10 uA * T / 300 K | -9.00 (slow) | 0.131 | 11.1 (fast) | % | within 25% | schematic | rf |
<!-- electrical table: end -->

Rows that stay unmet are listed under "Open cases".

## DC power

The macro's own DC power counts against the efficiency that the mode switch gains, so it is given beside the stage's. The macro bench reads, at code 16 after a supply ramp, the macro's VDD current (`idd_high_ma`, `idd_low_ma`) and the VCC current that the array draws through the choke (`icc_high_ma`, `icc_low_ma`) in each mode. Power is each current times the corner's VDD or VCC. The saving of the mode switch is one less the total DC power in low mode over that in high mode.

<!-- power table: begin -->
| Corner | VDD, VCC | Macro, high mode | Macro, low mode | Stage, high mode | Stage, low mode | Total, high and low mode | Saved by the mode switch | Stage alone saves | Macro share, low mode |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.3 V, 1.2 V | 9.62 mW (2.92 mA) | 8.75 mW (2.65 mA) | 12.0 mW (10.0 mA) | 2.40 mW (2.00 mA) | 21.6 and 11.1 mW | 48.4% | 80.0% | 78.5% |
| slow | 3.0 V, 1.2 V | 6.18 mW (2.06 mA) | 5.62 mW (1.87 mA) | 8.47 mW (7.06 mA) | 1.69 mW (1.41 mA) | 14.7 and 7.32 mW | 50.1% | 80.0% | 76.8% |
| fast | 3.6 V, 1.2 V | 13.9 mW (3.85 mA) | 12.6 mW (3.50 mA) | 15.9 mW (13.2 mA) | 3.18 mW (2.65 mA) | 29.7 and 15.8 mW | 46.9% | 80.0% | 79.9% |
<!-- power table: end -->

## Current before and after trim

The nominal design lands within 0.02% of 1.00 mA at tt, and the process moves it by about 10% either way. The trim takes it back within one code step. All the figures are from the trim bench of the CI run on commit f7fd311, in high mode unless the column says otherwise. The trim reads ISENSE at 27 C and 3.3 V, and the units are then measured at 27 C at the corner's own supply.

| Corner | Error at code 16, 27 C | Code chosen | ISENSE at that code | Mean unit current after trim, 27 C, high and low mode | Error after trim, -40 C and 85 C | PTAT tracking, -40 C and 85 C |
|---|---|---|---|---|---|---|
| tt | +0.01% | 16 | 100.13 uA | 1.000 and 1.000 mA | +0.16% and -0.39% | +0.15% and -0.40% |
| slow | -9.31% | 22 | 99.35 uA | 0.992 and 0.992 mA | -0.59% and -1.28% | +0.23% and -0.47% |
| fast | +11.30% | 9 | 99.24 uA | 0.992 and 0.992 mA | -0.66% and -1.17% | +0.15% and -0.38% |

The error after trim is against 1.00 mA x T / 300 K, and the tracking is the trimmed current over its own 27 C value against T / 300.15 K.

With mismatch, the whole trim (search, check and measurement) runs on 30 samples at tt in CI, and the rows `trim_mismatch` and `trim_mismatch_low` give the trimmed mean in each mode (mean and three sigma) against 0.96 to 1.04 mA. `make trim-mismatch` runs the same at slow and fast outside CI. At fast it gives 0.959 to 1.039 mA in high mode and 0.964 to 1.036 mA in low mode (`signoff sim -j 7 signoff/sikbias.toml trim --corner fast --samples 30` on commit 1fd4c68), so the high mode misses by 1 uA. The run before the super source follower, on another draw set, gave 0.962 to 1.035 mA and 0.951 to 1.040 mA, missing in low mode instead. At slow the run before the feed clamp gave 0.976 to 1.019 mA.

## Trim procedure

The trim runs at 27 C and VDD = 3.3 V in high mode and reads only ISENSE, as a tester does. ISENSE rises with the code, and each code adds about 1.56% of the nominal current, so the trimmed current lies within 0.8% of 100 uA before mismatch. The search takes the code by successive approximation from TRIM4 down:

1. Power the part and set MODE high and the code to 0.
2. For each bit from TRIM4 to TRIM0, set the bit, read ISENSE, and keep the bit when ISENSE reads 100 uA or less.
3. Read the code above the code found (the search has already read one of the two), and choose the one nearer 100 uA, the lower one on a tie.
4. Reject the part when the chosen code reads more than 1.6% (one step) from 100 uA. That happens when 100 uA lies outside the trim range, or when a step of the transfer falls.
5. Store the code, power the part again at that code, and check that ISENSE repeats its reading within 0.5%.

A part takes five readings, or six when the search ends at code 0, and the check of step 5 is one more. The `trim` bench (`scripts/trim.tcl`) takes each reading as the DC operating point of the whole macro, with the trim pins and MODE driven through their 1 kOhm resistors, and runs step 5 as a fresh start-up transient. You can run the search with your own reader through `trim::search reader target` in `scripts/trim_lib.tcl`, where the reader is a command prefix that is called with a code and returns ISENSE in amperes.

In the CI run on commit f7fd311 the search took five readings at every corner and chose the same code as the 32-code sweep (16 at tt, 22 at slow and 9 at fast). The largest step between adjacent codes was 1.56% (tt), 1.42% (slow) and 1.74% (fast) of 100 uA, so the trimmed ISENSE lies within half a step of 100 uA. The test time is therefore five or six ISENSE readings and the check at the chosen code.

## RF input and gain

The rf bench drives RFIN from a 50 ohm source through a 10 pF block, loads COLL with the choke and a 10 pF block into the 50 ohm next stage, and reports the RFIN admittance and the transducer gain from that source to that load at 1.92, 1.95 and 1.98 GHz, at trim code 16. RFIN has no input match, so the gain includes the mismatch loss of the input. The table is written from the rf bench's logs, each cell the range over the three frequencies.

<!-- rf table: begin -->
| Figure | tt | slow | fast |
|---|---|---|---|
| RFIN conductance, high mode | 1.75 to 2.02 mS | 2.09 to 2.39 mS | 1.40 to 1.63 mS |
| RFIN capacitance, high mode | 2.43 pF | 2.52 pF | 2.32 to 2.33 pF |
| RFIN conductance, low mode | 1.08 to 1.20 mS | 1.20 to 1.32 mS | 0.960 to 1.07 mS |
| RFIN capacitance, low mode | 1.18 pF | 1.22 pF | 1.13 pF |
| Transducer gain, high mode | 18.4 to 18.6 dB | 17.7 to 17.9 dB | 19.1 to 19.3 dB |
| Transducer gain, low mode | 11.1 to 11.2 dB | 10.2 to 10.3 dB | 12.0 to 12.1 dB |
| Lowest RFIN conductance from 0.1 to 10 GHz, high mode | -1.75 mS | -1.88 mS | -1.63 mS |
| The same, low mode | -0.404 mS | -0.413 mS | -0.399 mS |
<!-- rf table: end -->

The low-mode conductance is judged by the row `rf_low_conductance` against the project's own limit of 1 mS (see "Open cases"). The gain between modes follows the number of units on (20 log 5 = 14 dB) only in part, because the input match and the collector load move with the mode as well. The RFIN conductance is negative below the band, near 0.7 GHz, so a source whose real admittance there lies under the magnitude of the lowest conductance in the table can make the stage oscillate. You must keep the source conductance above that at those frequencies.

## Base line and base node

The base line BL is the follower's output, shared by every unit switch. The zbl bench injects an AC current into BL, or into the base of unit 0 (BASE0), in high mode at code 16, and reads the impedance from 1 Hz to 5 MHz. The table is written from the zbl bench's logs. The limit on BL is 30 ohm, and 10 ohm as a stretch goal. At the slow process moved to 85 C and 3.0 V, the impedance at 5 MHz rises with the trim code, because the follower's MN1 loses its drain headroom under the cascode MN10, so at the code that the trim picks there the part misses the 10 ohm stretch goal and still meets the 30 ohm limit.

<!-- base line table: begin -->
| Figure | tt | slow | fast |
|---|---|---|---|
| BL, largest from DC to 5 MHz | 3.95 ohm | 5.41 ohm | 3.58 ohm |
| BL at 5 MHz | 3.95 ohm | 5.41 ohm | 3.58 ohm |
| BASE0, least from DC to 5 MHz | 16.9 kOhm | 18.8 kOhm | 18.3 kOhm |
| BASE0, largest from DC to 5 MHz | 18.4 kOhm | 21.3 kOhm | 20.0 kOhm |
<!-- base line table: end -->

The servo loop holds BL near zero ohm at low frequency. Above the loop's crossover the super source follower takes over, whose local loop divides the follower's own output impedance, so the impedance rises steadily to its value at 5 MHz. The base node sees the 68 kOhm ballast in parallel with the unit's own input resistance, and it falls above 1 MHz with the unit's input capacitance.

### Bias against RF input level

`make rf-drive` drives RFIN with a 1.95 GHz sine from 50 ohm through a 10 pF block, in high mode at tt and code 16, one 500 ns transient a level from the operating point, and averages the last 100 ns. It runs on the schematics, the array_core schematic included, with estimated wire loads (`make rf-drive`, which runs `tclsh scripts/blocksim.tcl benches/rf_drive.sp tt`, on commit 1fd4c68, 66 minutes of wall time with other runs on the machine).

| Available power | BASE0, DC | Shift of BASE0 | Mean unit current | Drift over the last 100 ns | Peak COLL |
|---|---|---|---|---|---|
| -30 dBm | 0.7844 V | -0.1 mV | 1.004 mA | -0.002% | 1.21 V |
| -25 dBm | 0.7842 V | -0.4 mV | 1.012 mA | -0.005% | 1.28 V |
| -20 dBm | 0.7832 V | -1.3 mV | 1.035 mA | -0.001% | 1.39 V |
| -15 dBm | 0.7795 V | -5.0 mV | 1.100 mA | +0.001% | 1.57 V |
| -10 dBm | 0.7645 V | -20.0 mV | 1.264 mA | -0.011% | 1.76 V |
| -5 dBm | 0.6991 V | -85.4 mV | 1.242 mA | -0.004% | 1.80 V |
| 0 dBm | 0.5282 V | -256.3 mV | 0.989 mA | -0.071% | 1.68 V |

The mean unit current rises with drive through rectification in the base-emitter junctions, by 3.5% at -20 dBm and 26% at -10 dBm. Beyond that the rectified base current through the 68 kOhm ballast pulls BASE0 down, so the current falls back. COLL reaches 1.57 V at -15 dBm and passes the VCE limit of 1.6 V above it, so -20 dBm is given as the absolute limit. The peak depends on the collector load, and a stage with a lower load impedance can take more drive.

## Choke DC resistance

The replica's target is the DC level of COLL, taken through a 200 kOhm and 2 pF low-pass and a buffer, so the drop across the choke's DC resistance moves the replica's collector with the units' collectors. Every row of the table runs at 8.2 ohm, and the choke rows repeat the unit error and the mode match at 0.2 ohm. The covered range is 0.2 to 12 ohm, where every row that was run holds. These runs were made on commit d8e8b65, before the super source follower, whose change moved none of the macro bench's DC figures by more than 0.01% and the cold-fast edge figures by under 1% in the CI runs. Above it the DC current still holds to 30 ohm, but the mode edges at the cold-fast crossing miss first.

| DC resistance | Unit current shift against 8.2 ohm, worst mode | Low mode against high mode | Units 0 and 1 through the mode edges, ff with bcs passives at -40 C and 3.0 V | Run |
|---|---|---|---|---|
| 0.2 ohm | 0.019% (fast) | 0.0005% (fast) | +21.2% and -22.9% | CI run; `signoff sim signoff/sikbias.toml macro --corner fast --at rchoke=0.2,12` |
| 12 ohm | 0.027% (fast) | 0.020% (fast) | +21.1% and -24.1% | `signoff sim signoff/sikbias.toml macro --corner fast --at rchoke=0.2,12` |
| 20 ohm | 0.041% (fast) | 0.031% (fast) | +20.9% and -25.3%, missed | `signoff sim signoff/sikbias.toml macro --corner slow,fast --at rchoke=20,30` |
| 30 ohm | 0.068% (fast) | 0.053% (fast) | +20.5% and -26.6%, missed | the same |
| 50 ohm | 6.80% (fast) | 6.78% (fast) | not run | `signoff sim signoff/sikbias.toml macro --corner slow,fast --at rchoke=50` |

At 50 ohm and the fast corner the ten units draw 13 mA at code 16, COLL falls to about 0.58 V and the units saturate, while tt and slow still hold (0.044% and 0.013% between modes). The high end of the range is set by the largest collector current, which is at the hot corner before trim. Note that all these runs are at code 16, so the fast corner carries its untrimmed +11% there. The runs at 12, 20 and 30 ohm covered slow and fast with the cold-fast crossing, and tt was run at 20 and 50 ohm only.

## Mismatch and yield

The mismatch bench draws the kit's mismatch 30 times at each corner with fixed seeds. The row `unit_sigma` gives the standard deviation of the ten unit currents over their mean. In the CI run on commit f7fd311 the mean unit current against ten times ISENSE, which decides how well the trim through ISENSE sets the units, spreads as follows (mean and three sigma of 30 samples):

| Corner | High mode | Low mode (units 0 and 1) |
|---|---|---|
| tt | -2.16% to +1.92% | -2.97% to +2.51% |
| slow | -2.97% to +2.46% | -3.04% to +2.91% |
| fast | -2.51% to +2.20% | -3.50% to +2.96% |

The project's own limit is 3.2%. The high mode met it, and the low mode missed it at fast in that run. Note that the three-sigma figure of 30 samples moves with the draw set. Two earlier runs of the same circuit, whose netlists differed only in the place of the follower and so drew other values for the array, gave -3.83% to +2.86% and -4.24% to +3.60% in low mode at fast. The low-mode figure stands as unmet (see "Open cases").

`make yield` draws 1000 parts on the model with the sigmas of 30 schematic mismatch samples at tt (the reference as the trim sees it through the sense copy, the feed copy against the sense copy, the replica, each unit about its own sample's mean, and the op-amp offset), trims each part by the production search, and judges its trimmed mean in both modes within 4% at 27 C and within 10% of the PTAT target at -40 and 85 C. The yield comes from the model at tt only, not from transistor runs, and it does not cover the fast corner, where the transistor runs show the widest spread. The report below is the one that `make yield` writes into `build/yield/yield.txt`, with the commit it ran on, set here by `make datasheet-table`.

<!-- yield: begin -->
```
Trimmed yield on the model, 1000 parts
run: make yield on commit 7065f24
parameters: build/yield/runs/spec/model/tt/model_params.txt
sigmas from 30 mismatch samples of the block characterisation:
  reference  3.134%
  copy       0.1854%
  offset_mv  0.5946 mV
  unit       0.7445%
  replica    0.6322%
parts rejected by the trim: 0
most readings a part: 5
error of the trimmed mean, mean and three sigma:
  -40_high         -2.74% to +2.59% (worst part +2.61%)
  -40_low          -3.08% to +2.88% (worst part -3.40%)
  27_high          -2.69% to +2.50% (worst part -2.56%)
  27_low           -3.04% to +2.80% (worst part -3.45%)
  85_high          -2.96% to +2.15% (worst part -2.87%)
  85_low           -3.32% to +2.46% (worst part -3.76%)
yield = 100.0% (1000 of 1000 within 4% at 27 C and 10% at -40 and 85 C, both modes)
```
<!-- yield: end -->

## Simulating the macro

The product cell is `sikbias` in `design/sikbias.spice`, and its xschem symbol is `design/sikbias.sym`. Include the cell netlists that `make netlist` writes into `build/netlist/` beside it, and the kit's ngspice models with the corner sections that you need (`mos_tt`, `res_typ`, `cap_typ`, `hbt_typ` and their `ss`, `ff`, `wcs` and `bcs` forms). The benches run with `num_threads=1`, `rshunt=1e12` (a 1 TOhm path from every node, which gives RFIN and the off units' bases a DC solution), `method=gear` and `reltol=1e-4`. At the default tolerance a DC sweep of the reference jumps between solutions a few percent apart. Take operating points from the end of a transient that starts from zero supply, or check IREF at the operating point, because a self-biased reference can settle at zero current. A plain operating point of the whole macro from zero can fail (at ff with 85 C and 3.0 V, and with the extracted servo_amp), so the loop, base-line, RF and trim benches take theirs in two ngspice runs: a supply-ramp transient to a flat state that ends with `wrnodev`, and then the DC or AC deck from that state. A DC reading holds the state with `.include` of the file and `optran 0 0 0 100n 10u 0` before `op`. An AC deck must not use the op of `optran`, because its small-signal models keep the transient's last step (the loop gain at tt read 525 to 1023 against 1132), so it loads the state as `.nodeset` lines at every node and solves the op by Newton. `scripts/settle_lib.tcl` writes both runs, and each bench checks its op against the settled state on BL and X within 1 mV.

## Model

`model/sikbias_model.sv` is a real-number SystemVerilog model of the macro (module `sikbias_model`) for system simulations and yield studies. It sets IREF from the trim ladder, the temperature and the supply, copies it through the mirror ratios into ISENSE and the replica feed, takes the servo offset across R_X off the feed, and gives each unit that is on its share of the replica current. Its outputs follow its inputs without delay. An X or Z on TRIM or MODE, or a NaN on a real input, clears `valid`, sets `units_on` to -1 and makes every current NaN.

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

The model reads its parameters at time 0 from the file given by `+params=FILE`, or by the module parameter `PARAMS`. The `model` bench writes one at each corner (`model_params.txt` in its run folder, `build/signoff/sikbias/spec/model/CORNER/` after `make test`), from the blocks simulated alone, never from the macro sweep that it is compared with. It needs Icarus Verilog 13, because earlier releases do not pass real arrays through ports:

```
iverilog -g2012 -o sikbias.vvp model/sikbias_model.sv YOUR_TESTBENCH.sv
vvp sikbias.vvp +params=build/signoff/sikbias/spec/model/tt/model_params.txt
```

The model bench compares the model with the whole macro on transistors at all 32 codes in both modes, and the row `model_agreement` gives the largest per-unit error against the specification's 2%. The residue grows toward codes 0 and 31, because the model holds the mirror and unit ratios at their code-16 values. The model knows no dynamics, mismatch beyond its inputs, RF drive or choke resistance.

## Open cases

These cases are unmet on the design as it stands, and each stays in `signoff/pending`, so `signoff run` ends in SIGNOFF OPEN and not SIGNOFF PASS. The rows of the run that are open, with their figures, are listed in the README's verdict and marked in the results there.

| Case | Figure | Limit | State |
|---|---|---|---|
| RFIN conductance in low mode (`rf_low_conductance`) | row of the run | at most 1 mS | unmet after three recorded attempts, met on the schematic alone |
| Mean of units 0 and 1 against ten times ISENSE, low mode (`mean_against_sense_low`) | row of the run, which moves with the draw set | within 3.2% | unmet after three recorded attempts |
| Whole trim with 30 mismatch samples at fast (`make trim-mismatch`) | 0.959 to 1.039 mA in high mode and 0.964 to 1.036 mA in low mode (`signoff sim -j 7 signoff/sikbias.toml trim --corner fast --samples 30` on commit 1fd4c68) | 0.96 to 1.04 mA | unmet after three recorded attempts |
| Servo crossover within a narrow band (the plan's) | the crossover moves with the ballast drop over the corners and crossings | | three recorded attempts, with every margin row met |
| Re-toggle rows (`toggle_peak`, `toggle_dip`, `toggle_coll`) | three of four runs within +17.2% and -17.5% and COLL at 1.19 V; the run at fast moved to -40 C, 3.6 V, code 16 stops at its fourth MODE drop | within 25%, COLL under 1.6 V | not measured in every run, for the stop below |
| Every macro transient of `make crossings` to its end | cold runs at ss with bcs passives and 3.0 V stop with "timestep too small" at a MODE fall or late in the 1 ms supply ramp, naming a self-heating HBT whose state has not moved (design notes, "Clamp copy stack at a mode edge") | every run to its end | seven recorded attempts; the runs that stop give no figure, and the others are in the design notes |

The mode edges, the hot settling and the cold servo margin that the review of the drawn core found unmet at the crossings are mended, and each has a row of the run (`edge_peak_cold_fast`, `edge_dip_cold_fast`, `settle_mode_hot_slow`, `servo_pm_cold_fast`). The loop and zbl benches now take their operating point from the settled state of a supply ramp, so they measure at ff with 85 C and 3.0 V too, and the macro benches simulate the drawn servo_amp from its extraction.

## Curves

`make plots RUN=FOLDER` draws every curve below with gnuplot (`scripts/plots.tcl`) from the folder of a whole sign-off run, and installs Debian's gnuplot-nox first when gnuplot is missing. `tclsh scripts/plots.tcl FOLDER CURVE ...` draws only the curves that you name (temperature, trim, impedance, loop, startup, mode_step, mismatch). The pictures here were drawn from the CI run on commit fea8466 (`bash .ci/run` in a clean clone with an empty HOME) and are redrawn from each new CI run. `make layout-plot` draws the layouts, each with a scale bar.

Mean unit current against temperature in both modes at every corner, before trim (code 16) and after trim (the code that the corner's trim chose). The lines are the model with the parameters that the model bench characterised at that corner, and the dots are the transistor runs of the trim bench.

![Unit current against temperature](plots/temperature.png)

ISENSE against the trim code at 27 C and 3.3 V, from the trim bench's 32-code sweep, with the 100 uA target.

![Trim transfer](plots/trim_transfer.png)

Impedance of the base line and of the base of unit 0 against frequency, high mode, with the 30 ohm limit and the 10 ohm stretch goal on the base line.

![Base-line and base-node impedance](plots/impedance.png)

Servo loop gain and phase in both modes, with the array as load. A dot marks each curve's crossover, and the key gives its frequency and phase margin, which the phase panel shows as the dotted line from -180 deg up to the phase at the crossover.

![Servo loop](plots/loop.png)

Mean unit current through supply ramps of 1 us, 10 us and 1 ms from zero.

![Start-up](plots/startup.png)

Units 0 and 1 through a mode step in each direction.

![Mode step](plots/mode_step.png)

Spread of each unit about its sample's mean at every corner, and of the trimmed mean of 30 whole trims at tt against the limits of 0.96 and 1.04 mA.

![Mismatch spread](plots/mismatch.png)

The drawn array_core, common centroid with dummies (see the layout guide).

![Drawn array_core](plots/array_core.png)

The drawn servo_amp, its input pair a cross-coupled quad with dummies (see the layout guide).

![Drawn servo_amp](plots/servo_amp.png)
