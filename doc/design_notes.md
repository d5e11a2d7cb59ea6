# Design notes

These notes keep every design failure met on the way, as symptom, cause and fix, and the records that the sign-off rules ask for. Block figures come from the block benches in `benches/blocks/`, run with `make block BENCH=... CORNER=...` on schematics. Macro figures come from `signoff sim signoff/sikbias.toml BENCH --corner CORNER`. Up to the section "Review repairs" they are from schematics with estimated wire loads. Since the drawn core was wired in, every macro bench simulates the extracted array_core with the other blocks as schematics, and each later figure says which netlist it comes from.

## Reference chain

**Start-up overshoot.** With a 2/1 um start-up pull-down (MST), a 1 us supply ramp gave IREF +173% at tt, because MST kept pulling the mirror gate after the core was running. MST was lengthened to 0.5/10 um and the release device MSD widened to 4/1 um, which holds the overshoot under 2% at tt, slow and fast (`ptat_startup.sp`).

**Late start with a weaker start-up.** At L = 20 um for MST the overshoot was gone but the core started only at VDD of 2.3 to 2.45 V. L = 10 um is the compromise. At the crossings slow, -40 C, 3.6 V and fast, -40 C, 3.6 V a 1 us ramp still overshot 41% and 25% for about 30 ns, which a later clamp on START mended (see "Crossings").

**Singular matrix at the first iteration.** Block decks that solve from all zero reported a singular matrix inside the trim legs and at the array's off units, next to the HBT model's "temperature limiting function received NaN" message. gmin stepping recovers it. The benches set `rshunt=1e12`, which moves IREF by 0.001%.

**DC sweeps at loose tolerance.** A supply sweep at the slow corner jumped between IREF values 3.4% apart at ngspice's default tolerance, against a delta-Vbe of only 42 mV. Every deck now runs at `reltol=1e-4`.

**Trim ladder.** The parallel conductance legs of the plan's alternative were used, so code 16 lands on target and every step is 1.56% (`ptat_codes.sp` at tt, slow and fast).

## Servo op-amp and follower

**Offset at the fast corner.** The first stage ran its input pair and loads at unequal drain voltages, for 1.02 mV of systematic offset at fast. Self-cascoded loads, a second stage of L = 1 um at 30 uA and an input pair of L = 4 um bring it to 0.46 mV (`servo_loop.sp`).

**Phase margin after the cascode fix.** The mirror pole of the new load (about 130 kOhm and 0.7 pF) fell near the crossover and the margin dropped to 61 degrees. Halving the load width and a nulling resistor of 8 kOhm restored 64.6 to 71.5 degrees. 12 kOhm cost gain margin, because the zero then lifts the high-frequency gain.

**Soft gate clamp.** A clamp of a small NMOS and an npn13G2 from the op-amp output drew 0.34 uA at the working gate voltage but needed 4.5 V to sink 30 uA. It was replaced by a PMOS clamp whose gate sits on an NMOS-and-npn13G2 copy stack. Its margin above the working gate is 0.54 to 0.75 V, more than planned, so that the output still reaches 2.5 V at the slow corner.

**Loop gain by voltage injection alone.** It showed |T| rising above 20 MHz, because the op-amp output and the follower gate have comparable impedances there. Every loop deck now combines voltage and current injection.

## Array and unit switches

**Unit matching.** Eight instances a unit with 60 kOhm of ballast gave 1.03% sigma at tt and 1.34% at fast, where beta is high and the ballast drop small. Twelve instances with 68 kOhm give 0.74%, 0.70% and 0.99% at tt, slow and fast (`array_mismatch.sp`, 10 samples each).

**Abrupt turn-off.** The clamp gate rose at 27 mV/ns and cut the last third of the unit current in 6 ns. Weak 0.3/20 um pull-ups and 216 fF on both switch gates stretch the collector-current edges to 42 ns or more (`switch_unit.sp`).

**Base-line spike at turn-off.** The series gate fell in 1 ns and returned its gate charge to the base line as a 16 to 21 uA spike. A 0.3/1 um pull-down on the series gate cut it to 3 uA.

## Macro

**AC operating point.** The loop and base-line decks failed their operating point with a singular matrix at RFIN. RFIN has no DC path, only the coupling capacitors and the bench's DC block. `rshunt=1e12` in the configuration's ngspice options gives every node a 1 TOhm path, which changes no figure.

**X above VCE 1.6 V on the 10 us ramp.** The first fix for the VCC back-feed case put an NMOS switch, gated by VDD, in series with R_X. IFEED starts near VDD = 2.1 V, when that switch is barely on, and X rose to 2.25 V. The isolation moved into the IFEED and ISENSE outputs of the bias mirror (an NMOS with its gate on VDD in series with each), and R_X became a plain 300 ohm rppd. X now peaks at 1.50 V (1 us ramp) and 1.52 V (10 us ramp) at tt, and VCC draws 0.08 uA while VDD is at zero.

**Units below target and apart between modes.** At tt the units ran 1.3% below target in high mode and the modes differed by 1.0%. The choke's 8.2 ohm drops 82 mV at DC in high mode and 16 mV in low mode, so the units ran at a lower VCE than the replica. With the choke resistance set to 0.01 ohm in a copy of the macro deck the error fell to 0.03%. The replica's collector now passes through a copy of the choke's drop, 82 ohm in high mode and 16.4 ohm in low mode (an NMOS driven from MODE shorts the difference). The error is now +0.03% (high) and +0.13% (low), and the modes differ by 0.10% (`macro`, tt). The plan's alternative, a low-pass copy of COLL as the replica's target, was not used at first, because a 300 ohm DC path from X to COLL would load the driver's output at RF. It replaced the copy later, with a buffer in that path (see "Replica against the choke").

**Stalled 1 ms ramp.** The start-up transient with a 1 ms ramp stopped with "timestep too small" at 0.4 ms (VDD near 1.3 V) in a core npn13G2, with the kit's self-heating model. reltol of 1e-3, trapezoidal integration and a larger gmin did not help. A largest step of 100 ns lets it through in 80 s.

**Relational operators in control scripts.** `<` and `>` in a `let` line are taken as file redirection by ngspice, which silently lost a value. The decks use `lt` and `gt`.

**VCC late, removed and restored.** The sequencing bench (`sequence`) holds VCC at zero for 50 us after VDD, then removes it and brings it back. With VCC at zero, X sits at 0.3 V (IFEED into R_X) and the op-amp output rests at 5 mV, because its input pair is outside its common-mode range with INN at 0 V. The loop so rails low, the units start from zero when VCC arrives, and the gate clamp is not exercised in this sequence. The largest unit current was 1.05, 0.73 and 1.51 mA and the largest VCC current 10.5, 7.3 and 15.3 mA at tt, slow and fast (`signoff sim signoff/sikbias.toml sequence --corner CORNER`). At the slow corner the run first stopped at 7.5 us with "timestep too small" in the replica's self-heating model while its collector sat at 0 V. A vntol of 10 uV in this bench lets it through, as did an abstol of 1e-10 or a largest step of 10 ns.

## Review repairs

The review of the first landing (design review, cases 20 to 25) changed the unit switch, the RF coupling, the replica and its target, and the bias mirror. Unless a figure says otherwise, the figures in this section come from `signoff sim signoff/sikbias.toml BENCH --corner CORNER` on schematics with estimated wire loads, run while each change was made and before the drawn core was wired in. The figures on the extracted core are in the README and under "Drawn core" below.

### Off units and the RF input

**Off units burnt the RF input.** The clamp held an off unit's base at VSS, and that base is the far plate of its 0.5 pF coupling capacitor, so RFIN saw 13.7 to 13.9 mS in low mode at tt. The clamp now sits on the ballast's line end T, so an off unit is held off through its ballast and its base floats at RF. The low-mode conductance is 0.36 to 0.44 mS (tt), 0.48 to 0.57 mS (slow) and 0.24 to 0.32 mS (fast) on the schematic (`rf`), and the low-mode transducer gain rose from 8.3 dB to 12.1 dB at tt. unit_switch lost its B port.

**Units 0 and 1 dipped and surged at the mode edges.** When eight bases swing, the eight couplings move RFIN, which had no DC path, and RFIN pulls the bases of the units that stay on. Before the repair unit 0 dipped by 96.6% at the high-to-low edge and surged by 43.3% at the low-to-high edge (tt). The steps below were each run on a copy of the macro deck at tt.

| Change | High to low | Low to high |
|---|---|---|
| none | -96.6% | +43.3% |
| clamp moved to T | -73.9% | +43.3% |
| clamp on T, 5 kOhm return on RFIN | +21.3% and -60.3% | +19.3% and -19.2% |
| clamp on T, 2 kOhm return on RFIN | +20.6% and -48.1% | +11.2% and -14.9% |
| 5 kOhm return, clamp 0.3/20 um | +2.4% and -5.9% | +19.4% and -22.4% |
| as above, series pull-up 0.3/60 um | +2.4% and -5.9% | +5.8% and -23.4% |
| as above, clamp gate pull-down 0.3/1 um | +2.4% and -5.9% | +5.9% and -24.7% |
| as above, clamp gate pull-down 0.3/20 um (built) | +2.4% and -5.9% | +5.8% and -7.2% |

A return alone can't do it, because a strong clamp drops the off-going bases with the ballast's time constant of about 20 ns and RFIN follows them before any return of 2 kOhm or more acts. The built design has a 50 kOhm rppd return to VSS in each rf_couple (5 kOhm in all, about 0.2 mS at RF), a 0.3/20 um clamp (about 250 kOhm on), a 0.3/20 um clamp gate pull-down and a 0.3/60 um series-gate pull-up. On the schematic the edge rows read +5.8% and -7.3% (tt), +8.1% and -11.1% (slow) and +6.4% and -6.2% (fast), and the collector current of one unit turns on in 101 ns and off in 112 ns (`make block BENCH=benches/blocks/switch_unit.sp CORNER=tt`).

**Dip at the clamp's release.** With the weak clamp the low-to-high edge still dipped units 0 and 1 by 23%. The clamp gate fell in about 10 ns and its channel charge went onto T, which a weak clamp no longer holds, so T went to -0.22 V and RFIN fell by 15 mV. The slow 0.3/20 um pull-down drains that charge to VSS through the channel.

**Slower mode settling.** The slower edges took mode settling from 0.34 us to 1.19 us at tt and 1.42 us at slow (limit 2 us).

**Vector element in an echo.** `echo "name = $&vector[$index]"` inside a `foreach` gave "no such variable" and voided the macro run. Each element is copied into a scalar with `let` before it is echoed.

**Orphan RF termination.** The RF benches feed RFIN from their own source, so the termination that `benches/loads.spice` puts on rfin is left without a DC path. The configuration's `rshunt=1e12` covers it, and `benches/rf_drive.sp` sets the same option because the block runner does not.

**Negative input conductance below the band.** In high mode RFIN shows about -2 mS near 0.75 GHz at every corner, and in low mode about -0.56 mS near 0.85 GHz, the same as before the repair (-2.23 mS at tt). Below the band the benches' collector load is inductive and Miller feedback turns the input conductance negative. In the band it stays positive. No row covers it (design review, case 25).

**Distributed loss of the RF return.** The kit's rppd model lumps the body capacitance at the two ends, so the distributed RC of the 50 kOhm returns is not simulated, and extraction won't show it either. An estimate puts each return's real admittance at about 33 uS at 1.95 GHz rather than 20 uS, which adds about 0.13 mS to the low-mode conductance.

### Bias against RF drive

`make rf-drive` runs `benches/rf_drive.sp` at tt in high mode, one 500 ns transient a level from the operating point, with a 1.95 GHz sine from 50 ohm through a 10 pF block. The figures are averages over the last 100 ns, on the schematics with estimated wire loads. The first run, before the replica followed COLL, took 35 minutes and gave a mean unit current of 1.046 mA at -20 dBm and 1.271 mA at -10 dBm, with COLL at 1.58 V at -15 dBm. The run on commit d8e8b65 (`make rf-drive` in the CI clone, 63 minutes with other runs on the machine) gave:

| Available power | BASE0, DC | Shift of BASE0 | Mean unit current | Drift over the last 100 ns | Peak COLL |
|---|---|---|---|---|---|
| -30 dBm | 0.7844 V | -0.1 mV | 1.004 mA | +0.002% | 1.21 V |
| -25 dBm | 0.7842 V | -0.4 mV | 1.012 mA | -0.003% | 1.28 V |
| -20 dBm | 0.7832 V | -1.3 mV | 1.035 mA | +0.002% | 1.39 V |
| -15 dBm | 0.7795 V | -5.0 mV | 1.100 mA | -0.002% | 1.57 V |
| -10 dBm | 0.7645 V | -20.0 mV | 1.264 mA | -0.025% | 1.76 V |
| -5 dBm | 0.6991 V | -85.4 mV | 1.242 mA | -0.002% | 1.80 V |
| 0 dBm | 0.5282 V | -256.3 mV | 0.989 mA | -0.070% | 1.68 V |

The mean unit current rises by 26% up to -10 dBm through rectification in the base-emitter junctions, and then the ballast drop pulls BASE0 down, so the current falls back. Note that COLL swings above the model's VCE limit of 1.6 V above -15 dBm with the benches' collector load.

The run with the super source follower (`make rf-drive` in a clean clone of commit 1fd4c68, 66 minutes with other runs on the machine) gave the same BASE0 level, shift, mean unit current and COLL peak at every level to the digits above. Only the drift over the last 100 ns moved, by at most 0.014% (-0.011% at -10 dBm, was -0.025%). The datasheet quotes that run.

### Replica against the choke

**The units moved with the choke's DC resistance.** The fixed copy of the 8.2 ohm choke drop left the units +1.32% (tt), +0.67% (slow) and +3.05% (fast) high in high mode with a 0.2 ohm choke, and the modes 1.57% apart at fast. The replica's target is now the DC level of COLL. The pin COLLSENSE of `sikbias_units` feeds a 200 kOhm rppd into a 2 pF MIM capacitor (0.4 us) inside `replica_load`, and the filtered node drives only a MOS gate, so no DC current is drawn from COLL. A two-stage buffer copies it onto XREF, the far end of R_X and the op-amp's reference. The op-amp senses the drop across R_X, so the replica current is still IFEED less the offset over R_X. The buffer adds 28 uA. The choke shift from 8.2 to 0.2 ohm is now below 0.01% at every corner and the modes agree within 0.005%. VCC has no connection inside the macro any more, and the pin is kept so that the pin order stays as it is.

**Servo margin with the first buffer.** A buffer with 1 pF of Miller capacitance and a 10/2 um pair cut the servo margin from 69 to 52 degrees at tt, because its output impedance near the 1.3 MHz crossover fed back into the loop through XREF. A 0.3 pF, 20/1 um buffer (unity gain near 19 MHz) gives 65 degrees. A 20 pF decoupling capacitor on XREF was tried and gave 52 degrees, because the buffer then rang near 1.7 MHz. The buffer alone has 59 to 68 degrees of margin (`make block BENCH=benches/blocks/replica_buffer.sp CORNER=CORNER`).

**Loop operating point in low mode at fast.** With the buffer loop nested in the servo loop, gmin and source stepping failed. A `.nodeset` of X and XREF at 1.19 V in the loop bench let it through, and the solution had X 0.6 mV above XREF and IREF within 11.1% of target, as before. The loop bench now takes its nodesets from a settled supply ramp instead.

**A rerun's vectors.** After `alterparam` and a second `tran` in the macro bench, the first run's vectors belong to its own plot. They are read as `{$first_plot}.NAME`.

**Mismatch drawn in instance order.** The kit's mismatch draws follow instance order, so the new devices of `replica_load` redrew every instance after it, the array included, and moved the mean-against-sense figure from 3.00% to 3.75% with identical replica and sense draws. `xload` is now the last instance of `sikbias_units`, so the array keeps its draws whatever the load contains.

### Replica of two units

**Trimmed mean with mismatch at the fast process.** With a replica of one unit, the mean of the units against ten times ISENSE spread to 4.1% (three sigma) at fast, against 3.2%, because the trim can't see the replica's own area draw and beta is highest there. The replica is now two units in parallel (24 instances and two 68 kOhm ballasts), fed with 2 mA (80 PMOS units on IFEED), and R_X is 150 ohm, so X still rises no more than 0.3 V above its target before the loop acts. The supply current at tt rose from 3.89 to 4.92 mA with the buffer (limit 5 mA).

**Units 1% high with the two-unit replica.** The first cut gave the doubled replica one series switch, which then carried twice a unit's base current and dropped 2 mV where a unit's switch drops 1 mV. The units sat +1.07% above target at tt. The replica now has a series switch for each ballast, and the error is +0.04% (`macro`, tt).

**Spread at every corner.** On the extracted core, 30 samples a corner, from the mismatch runs of the last CI run (`signoff run signoff/sikbias.toml`, commit 1a02fbd, with the feed clamp and R_X of 120 ohm):

| Corner | Unit sigma, mean | Mean against 10 x ISENSE, high mode, mean and three sigma | The same, low mode |
|---|---|---|---|
| tt | 0.78% | -2.55% to +2.19% | -3.12% to +2.45% |
| slow | 0.79% | -2.66% to +2.35% | -3.17% to +2.51% |
| fast | 0.97% | -3.00% to +2.42% | -3.84% to +2.86% |

The high-mode row holds at every corner. The low-mode row, which the project adds, misses at fast (before the feed clamp it missed at slow too, at -3.38%). It stays in the pending list after three attempts, each with a record of its own that the row names in `out_of_reach`.

**What spreads the low-mode mean.** A copy of the mismatch bench with an ammeter in IFEED, which gives the same 30 draws as the bench, split the fast figure (mean -0.46%, sigma 1.12%) by sample. The replica's own draw is 0.84% sigma (59% of the variance) and the draw of units 0 and 1 is 0.71% (37%). The servo offset over R_X (0.74 mV sigma) and the mirror's IFEED against ISENSE (0.16%) are 1% between them. With those two taken out of every sample the figure would still read -3.71% to +3.10%. Of the mean, -0.14% is the servo's systematic offset of 0.59 mV at fast, and the rest is the seed set, whose draws put units 0 and 1 low at every corner.

| Attempt | What was changed | Low mode, fast | High mode, fast | Side effect | Run |
|---|---|---|---|---|---|
| 1 | replica of two units (24 instances), IFEED 2 mA, R_X 150 ohm | -3.80% to +2.89% | -2.95% to +2.44% | supply current 4.92 mA at tt | the CI run |
| 2 | op-amp input pair 20/8 um instead of 10/4 um (four times the area) | -3.75% to +2.88% | -2.90% to +2.44% | servo margin 31.0 deg at fast, settle_mode 2.25 us at slow | `signoff sim signoff/sikbias.toml mismatch --corner fast --samples 30`, and `loop macro --corner fast,slow` |
| 3 | op-amp R6 308.45 um instead of 309.27 um, which cancels the systematic offset (0.19 mV left at fast) | -3.68% to +3.02% | -2.83% to +2.56% | settle_mode 1.89 us at slow (was 1.51 us) | the same, and `loop macro --corner tt,slow,fast` |

Neither the second nor the third attempt was kept. The second fails the servo margin, because the larger pair loads the first stage. The third still misses, and it spends most of the settle_mode margin at slow on a fixed imbalance that tracks the offset only partly from corner to corner. Since the array's own draws alone miss, only more instances a unit can meet the row, at the cost of array area and of collector and base capacitance at RF, where the low-mode RFIN conductance already misses.

## Low-mode RF input conductance

The project's row `rf_low_conductance` holds the low-mode RFIN conductance at 1.92, 1.95 and 1.98 GHz to 1 mS or less at every corner (`rf.g_low_ms`). It is met on the schematic and missed on the extracted core after three attempts, so it stays in the pending list with its best figure.

In low mode the off units' bases float at RF, so each off unit's base-collector capacitance and its 0.5 pF coupling form a feedback capacitance C_f from COLL back to RFIN. The input conductance is then +omega C_f Im(Av), where Av is the voltage gain from RFIN to COLL. At 1.95 GHz and fast Av is -2.72 + 0.23j. Im(Av) is positive because COLL carries more capacitance than resonates with the 10 nH choke, so every femtofarad on COLL adds about 3 uS. Edited copies of the fast low-mode deck split the 1.05 mS at 1.95 GHz into about 0.55 mS from the off units' feedback, 0.2 mS from the ten 50 kOhm RFIN returns and 0.4 mS from the on units' own input loss.

| Attempt | What was changed | fast | tt | slow | Run |
|---|---|---|---|---|---|
| 1 | clamp moved from the base to the ballast's line end T (schematic, 150 fF collector estimate) | 0.24 to 0.32 mS | 0.36 to 0.44 mS | 0.48 to 0.57 mS | `signoff sim signoff/sikbias.toml rf --corner CORNER` before the core was wired in |
| 1 | the same design on the first extracted core | 1.49 to 1.65 mS | 1.64 to 1.81 mS | 1.78 to 1.95 mS | the same on the first extraction |
| 2 | odd device rows mirrored, so no Metal3 channel holds both base and collector tracks, and CR moved clear of C8 and C9 (base-to-collector coupling 85.7 fF to 14.5 fF, CR to collectors 74.5 fF to 13.6 fF) | 1.00 to 1.11 mS | 1.11 to 1.23 mS | 1.22 to 1.35 mS | the same on the built core |
| 3 | RFIN returns of 200 kOhm in rhigh instead of 50 kOhm in rppd | 0.84 to 0.95 mS | 0.95 to 1.07 mS | 1.06 to 1.19 mS | the same, trial copy |

The third attempt still missed at tt and slow, and it failed two other rows at slow (`signoff sim signoff/sikbias.toml macro loop --corner slow`): `edge_dip` read -27.7% against 25% and `settle_mode` 2.21 us against 2 us, because the weaker returns drain the charge that a mode edge pushes onto RFIN four times more slowly. It was not kept. Collector tracks on Metal5 instead of Metal3 took the collector lines' capacitance to VSS only from 112.3 to 109.7 fF, because most of it sits at the devices, where the collector pads and stubs run beside the Metal2 emitter straps. Trials on edited decks show what would be needed at slow: about 110 fF less on COLL with the present returns, or about 60 fF less with 200 kOhm returns. The off units' feedback is the largest share, and no lossless way was found to hold an off unit's base at RF. A clamp in series with a capacitor would need well under 1 ohm to stay below 0.1 mS across eight units.

**Confusing trial.** A first deck without returns lengthened the return bar to 97.1 mm instead of deleting it, and read 141 mS through the bar's body capacitance.

**Longer rppd return.** A 200 kOhm rppd return is 388 um long, and its body capacitance gave back about 0.05 mS of the 0.15 mS it saved. The same resistance in rhigh is 73.5 um long.

## Mismatch with a base-current draw

The kit draws the emitter area of every npn13G2 instance and nothing for beta, so its mismatch runs can't see the part of the unit spread that the ballast makes out of beta mismatch (a share D / (VT + D) of it, where D is the ballast drop). `make mismatch-beta` runs the mismatch bench once more with a seeded draw at each unit's base and the replica's base, a current of 13% / sqrt(n) of that base current for n instances (3.75% for a unit, 2.65% for the replica), and writes `build/mismatch_beta.txt`. It runs 30 samples at tt and at slow through the block runner, on schematics with estimated wire loads, and takes about 7 minutes with three runs at once. The spread of the mean against ten times ISENSE is the spread of the trimmed mean less the trim step, because the trim reads only ISENSE.

| Corner | Draw | Unit sigma, mean of 30 | Mean against 10 x ISENSE, high mode, mean and three sigma | The same, low mode |
|---|---|---|---|---|
| tt | area only (`mismatch` bench in the CI run, extracted core) | 0.78% | -2.50% to +2.18% | -3.09% to +2.44% |
| tt | area and base current | 2.88% | -5.89% to +5.70% | -8.64% to +8.82% |
| slow | area and base current | 3.11% | -6.25% to +6.12% | -9.26% to +9.53% |

With the proposed beta draw the unit sigma still meets 4%, but the trimmed mean would spread to about 6% in high mode and 9% in low mode, well past the 4% of the trim row. The two draws pull the ballast in opposite directions. The area term falls as VT / (VT + D) and the beta term rises as D / (VT + D), so the combined spread is least near D = 0.6 VT (about 16 mV at 27 C), where it is still about 7.9% / sqrt(n) for one unit. The built ballast drops about 80 mV at tt. A ballast near 16 mV would lower the combined unit spread from 2.9% to about 2.3% but raise the area-only spread from 0.78% to about 1.8%, which fails the mean-against-sense rows that the kit's own model judges. So the 68 kOhm ballast and the two-unit replica stay. More instances a unit is the lever that serves both draws, at the cost of the array's area and of collector and base capacitance at RF. This run is recorded and gates nothing.

## Whole trim with mismatch

The rows `trim_mismatch` and `trim_mismatch_low` run the whole trim procedure (choice of the code, verification and the units at 27 C) on 30 mismatch samples at tt in CI, and judge the mean and three sigma of the trimmed mean of the units that are on. `make trim-mismatch` runs the same at slow and fast (`signoff sim -j 4 signoff/sikbias.toml trim --corner slow,fast --samples 30`), on the extracted core, and took 49 minutes of wall time with other work on the machine. Its results, the miss at fast included:

| Corner | High mode, mean minus and plus three sigma | Low mode | Within 0.96 to 1.04 mA | Run |
|---|---|---|---|---|
| tt | 0.968 to 1.027 mA | 0.962 to 1.031 mA | yes | the CI run (`signoff run signoff/sikbias.toml`) |
| slow | 0.976 to 1.019 mA | 0.975 to 1.020 mA | yes | `make trim-mismatch` |
| fast | 0.958 to 1.037 mA | 0.958 to 1.037 mA | no, by 2 uA at the low end | `make trim-mismatch` |

The fast corner spreads most because beta is highest there, so the ballast damps the replica's own area draw least. The trimmed mean adds the trim's half step of up to 0.8% to the spread of the mean against ten times ISENSE, and the three attempts on that spread (see "Spread at every corner") are the attempts on this miss as well.

| Attempt | What was changed | High mode, fast | Low mode, fast | Run |
|---|---|---|---|---|
| 1 | replica of two units (24 instances), IFEED 2 mA, R_X 150 ohm | 0.958 to 1.037 mA | 0.958 to 1.037 mA | `make trim-mismatch` |
| 2 | op-amp input pair of four times the area | not run | not run | failed the servo margin (31 deg at fast) first, so no whole trim was run |
| 3 | op-amp load trimmed to cancel the systematic offset | 0.964 to 1.036 mA | 0.952 to 1.041 mA | `signoff sim signoff/sikbias.toml trim --corner fast --samples 30` on that design |
| built | the design as landed, with the feed clamp, the diverter and R_X of 120 ohm | 0.962 to 1.035 mA | 0.951 to 1.040 mA | `signoff sim -j 8 signoff/sikbias.toml trim --corner fast --samples 30` |
| built, present draws | the super source follower placed after the array, which gives the array other mismatch draws | 0.959 to 1.039 mA | 0.964 to 1.036 mA | `signoff sim -j 7 signoff/sikbias.toml trim --corner fast --samples 30` on commit 1fd4c68, 422 s of wall time |

The design as landed also meets the range in high mode at fast and misses it in low mode, where the same seeds put units 0 and 1 low. Slow was not rerun after the feed clamp. The third attempt meets the range in high mode and misses further in low mode, where the mean of units 0 and 1 carries their own draw beside the replica's, and it spends the settle_mode margin at slow. It was not kept, and the miss stays in the pending list. On the present draws the miss moved from low mode to high mode, by about 1 uA, which is within the scatter of a three-sigma estimate from 30 samples (see "Mismatch draws and the low-mode mean").

## Base-line impedance stretch goal

The plain source follower (400 x 10/0.45 um on a 2.6 mA PTAT sink) gave 16.2 ohm open-loop, and the servo loop, whose sensitivity peaks near 2.5 MHz, raised that to 19.3 ohm (tt), 21.5 ohm (slow) and 18.9 ohm (fast) at the largest, against 30 ohm and the stretch goal of 10 ohm. A follower's output conductance can't exceed Id/Vt, about 9.8 ohm at 2.65 mA at every corner because the bias is PTAT, and the supply row leaves only about 65 uA to spare. The follower is now a super source follower: MN1 (100 x 10/0.45 um) runs at a fixed 0.5 mA from MP1 (50 x 4/1 um, mirrored from a 10 uA copy of the sink's reference), and MP2 (100 x 10/0.45 um PMOS, gate on MN1's drain D) shunts the rest of the sink current from VDD into BL. A 5 pF MIM from D to VDD sets the local loop at a gain of 34 to 44 at 5 MHz, a crossover of 180 to 256 MHz and 77 to 79 degrees of margin (loop broken at MP2's gate in copies of the sign-off decks). A weak 0.3/10 um PMOS from VDD to D holds MP2 off until the sink's bias arrives. The three attempts, each run with `signoff sim -j 2 signoff/sikbias.toml zbl loop --corner tt,slow,fast` and `signoff sim signoff/sikbias.toml macro --corner tt` on its own copy of the design:

| Attempt | What was changed | Base-line impedance, tt, slow, fast | Servo margin, least of both modes, tt, slow, fast | Supply current, tt | Result |
|---|---|---|---|---|---|
| 1 | MN1 800 instead of 400, sink 265 instead of 260 units (the spare supply current) | 17.3, 19.3, 17.2 ohm | 67.6, 68.9, 59.4 deg | 4.985 mA | missed, at the Id/Vt floor |
| 2 | super source follower as above, without the pull-up on D | 3.11, 3.92, 2.74 ohm | 71.3, 72.7, 64.1 deg | 4.944 mA | met, but `startup_unit_peak` read 2.91 mA at fast on the 1 us ramp, because D floated low before the bias arrived and MP2 drove BL to 1.97 V |
| 3 | attempt 2 with the 0.3/10 um pull-up on D | 3.12, 3.92, 2.75 ohm | 71.3, 72.7, 64.1 deg | 4.944 mA | met; every start-up row met (unit peak 1.589 mA at fast, 1.174 mA at fast moved to -40 C), model row 0.234% at tt; kept |

At the crossings, with `signoff sim signoff/sikbias.toml loop zbl macro --corner fast --at temp=-40 --at vdd=3.0,3.6` and the same at `--corner slow --at temp=85`, attempt 3 against the design before it: base-line impedance 3.97 to 4.12 ohm at fast moved to -40 C (was 26.4 to 26.7 ohm) and 3.32 to 3.41 ohm at slow moved to 85 C; servo margin 48.1 to 50.4 degrees at fast moved to -40 C (was 44.1 to 46.4) and 82.4 degrees at slow moved to 85 C; settle_mode 2.89 us at slow moved to 85 C and 3.0 V, as before (design review, case 31); units 0 and 1 through the mode edges +29.9% and -30.6% at fast moved to -40 C and 3.6 V (was +30.1% and -30.5%, case 32). The margin at the cold-fast crossing improved by 4 degrees and still misses 50 degrees at 3.0 V (case 30). The startup, sequence and rf benches at fast moved to -40 C (both supplies) met every start-up and sequence row (unit peak 1.17 mA, X 1.37 V), and the low-mode RFIN conductance read 1.045 mS there, a row already open. The block benches of the follower and the servo loop in `benches/blocks/` were not rerun, and they still build an older array (see `signoff/pending`), so the crossings table below holds the follower's figures from before.

**Whole run with the new follower.** The first CI run with the super source follower (`bash .ci/run` in a clean clone, commit c309d19) met every row of the follower, but it stopped on one trim sample: the DC operating point of the whole macro failed at code 17 of sample 8 at tt ("Transient op failed, timestep too small" in the reference core's HBT, after gmin and source stepping). The same run read the low-mode mean against ISENSE at -4.24% to +3.60% at fast. The follower had been placed before the array in `sikbias_units`, and the kit draws mismatch in instance order, so its five new devices redrew the array and every instance after it. The follower is now the last instance, after `xload`. The failing deck, rerun by hand with that order, converged (ISENSE 99.41 uA), and the next whole run (commit 1fd4c68) passed every trim sample. The failure was not traced further than that the draws changed, so a DC reading of the whole macro can still fail on some other draw set.

## Mismatch draws and the low-mode mean

Three whole CI runs of the same circuit, which differed only in where the follower sits in the netlist, gave three draw sets for the array, and the low-mode mean of units 0 and 1 against ten times ISENSE (mean and three sigma of 30 samples at fast) read:

| Run | Follower in the netlist | Low mode, fast | High mode, fast | Unit sigma, fast |
|---|---|---|---|---|
| commit d8e8b65 | plain follower, three devices, before the array | -3.83% to +2.86% | -3.00% to +2.42% | 0.97% |
| commit c309d19 | super source follower, eight devices, before the array | -4.24% to +3.60% | -2.89% to +2.29% | 0.96% |
| commit 1fd4c68 | super source follower, after the array | -2.70% to +2.43% | -2.97% to +2.51% | 0.99% |
| commit be4568f | servo op-amp placed after the array | -3.25% to +2.73% | -2.13% to +1.88% | 0.91% |
| commit 88b5880 | servo op-amp drawn and placed after the array, switch bias and clamp current added after it | -3.39% to +3.19% | -2.47% to +2.47% | 0.90% |

The follower is inside the servo loop and sets no current ratio, so the spread between these runs is the scatter of a three-sigma estimate from 30 samples. The low-mode row rests on two units and a replica of two, so it scatters most. The last row is from `signoff sim -j 1 signoff/sikbias.toml mismatch --corner fast` on the design as it now stands; the array's draws are those of the two rows above, and the blocks after it drew new ones. Four of the five draw sets miss the row, so it stands in the pending list as unmet, under its own key, with the best figure of the present draw set. The three recorded attempts on the miss (see "Spread at every corner", and `doc/attempts/`) still stand. More samples would settle the figure, at about 20 s of CPU a sample and corner.

## Crossings

`make crossings` runs the product's loop, macro, zbl and startup benches at the six crossings of process against passives that the three sign-off corners don't reach. They are corners of `signoff/crossings/sikbias_crossings.toml`, a configuration of the project's own that includes `signoff/sikbias.toml`: ss with wcs passives (3.6 V), ss with bcs passives and ff with wcs passives, run at -40 C, and ff with bcs passives (3.0 V), ss with bcs passives and ff with wcs passives, run at 85 C. `scripts/crossings.tcl` runs each group at both supply ends (`--at vdd=3.0,3.6`), reads the runs' values.csv, and prints and writes `build/crossings/crossings.md` with the least and greatest value of every locked row at each crossing, the loop's crossover and the macro's mode delay. A row whose corners are tt alone is printed but not judged there. CI does not run it.

The table below is from `JOBS=7 make crossings` on commit 88b5880, where the hot group was rerun by hand with the same command after the script had stopped on the cold group's exit status (it now goes on when only rows held at tt miss). The cold group took 25 minutes with seven runs at once, and the hot group about 70 minutes with six, about 20 of them in the two loop runs at ff, 85 C, 3.0 V, which hung in their transient operating point until they were stopped by hand (see below).

| Row | Limit | ss, wcs, -40 C | ff, bcs, 85 C | ss, bcs, -40 C | ss, bcs, 85 C | ff, wcs, -40 C | ff, wcs, 85 C |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_typical | min -4 max 4 %, tt alone | -9.093 to -8.975 | 10.75 to 10.92 | 11.18 to 11.34 | 10.66 to 10.85 | -9.028 to -8.903 | -9.69 to -9.583 |
| function_corners | min -25 max 25 % | -9.093 to -8.975 | 10.75 to 10.92 | 11.18 to 11.34 | 10.66 to 10.85 | -9.028 to -8.903 | -9.69 to -9.583 |
| startup | min -25 max 25 % | -9.093 to -8.979 | 10.75 to 10.88 | 11.18 to 11.33 | 10.66 to 10.82 | -9.028 to -8.906 | -9.69 to -9.595 |
| mode_match | min -3 max 3 % | 0.003625 to 0.003691 | 0.04029 to 0.04056 | 0.008604 to 0.008753 | 0.03373 to 0.03378 | 0.004175 to 0.004226 | 0.01316 to 0.01327 |
| baseline_z | max 30 ohm | 3.796 to 3.934 | 2.686 (3.6 V only) | 3.358 to 3.469 | 2.832 to 2.913 | 3.553 to 3.695 | 3.215 (3.6 V only) |
| baseline_z_stretch | max 10 ohm | 3.796 to 3.934 | 2.686 (3.6 V only) | 3.358 to 3.469 | 2.832 to 2.913 | 3.553 to 3.695 | 3.215 (3.6 V only) |
| servo_pm | min 50 deg | 72.01 to 72.52 | 66.30 to 66.73 (3.6 V only) | 56.17 to 60.32 | 66.63 to 67.13 | 71.9 to 72.41 | 81.53 to 81.64 (3.6 V only) |
| settle_ramp | max 5 us | 1.112 to 2.421 | 0 to 0.5553 | 1.082 to 2.455 | 0.03696 to 1.213 | 0.4491 to 1.573 | 0 to 0.9767 |
| settle_mode | max 2 us | 1.766 to 1.933 | 0.9272 to 0.954 | 1.182 to 1.398 | 0.9589 to 1.018 | 1.595 to 1.85 | 1.077 to 1.498 |
| supply_current | max 5 mA, tt alone | 3.494 to 3.503 | 6.522 to 6.534 | 4.245 to 4.256 | 6.482 to 6.495 | 3.523 to 3.533 | 5.4 to 5.409 |
| off_units | max 1 uA | 8.675e-05 to 8.675e-05 | 0.0001097 to 0.0001097 | 8.656e-05 to 8.657e-05 | 0.0001097 to 0.0001097 | 8.675e-05 to 8.675e-05 | 0.0001099 to 0.0001099 |
| vce_mode_edges | max 1.6 V | 1.189 to 1.189 | 1.179 to 1.179 | 1.187 to 1.187 | 1.179 | 1.189 to 1.189 | 1.183 to 1.183 |
| choke_function_typical | min -4 max 4 %, tt alone | -9.089 to -8.974 | 10.81 to 10.94 | 11.19 to 11.35 | 10.71 to 10.87 | -9.023 to -8.901 | -9.675 to -9.579 |
| choke_function_corners | min -25 max 25 % | -9.089 to -8.974 | 10.81 to 10.94 | 11.19 to 11.35 | 10.71 to 10.87 | -9.023 to -8.901 | -9.675 to -9.579 |
| choke_mode_match | min -3 max 3 % | 9.9e-05 to 9.913e-05 | 0.001511 to 0.001513 | 0.0002663 to 0.0002775 | 0.001209 to 0.001211 | 0.0001132 to 0.0001272 | 0.0003711 to 0.0004634 |
| choke_shift | min -1 max 1 % | 0.001005 to 0.004611 | 0.01413 to 0.05335 | 0.002594 to 0.01112 | 0.01149 to 0.04423 | 0.001174 to 0.0053 | 0.003986 to 0.01689 |
| edge_peak | min -25 max 25 % | 4.136 to 6.588 | 5.35 to 7.123 | 7.857 to 12.6 | 4.57 to 6.632 | 5.149 to 7.396 | 2.029 to 2.715 |
| edge_dip | min -25 max 25 % | -7.455 to -5.326 | -9.032 to -4.127 | -14.14 to -5.082 | -8.576 to -4.118 | -8.177 to -5.37 | -3.896 to -2.213 |
| edge_dip_cold_fast | min -25 max 25 % | -7.455 to -5.326 | -9.032 to -4.127 | -14.14 to -5.082 | -8.576 to -4.118 | -8.177 to -5.37 | -3.896 to -2.213 |
| edge_peak_cold_fast | min -25 max 25 % | 4.136 to 6.588 | 5.35 to 7.123 | 7.857 to 12.6 | 4.57 to 6.632 | 5.149 to 7.396 | 2.029 to 2.715 |
| settle_mode_hot_slow | max 2 us | 1.766 to 1.933 | 0.9272 to 0.954 | 1.182 to 1.398 | 0.9589 to 1.018 | 1.595 to 1.85 | 1.077 to 1.498 |
| servo_pm_cold_fast | min 50 deg | 72.01 to 72.52 | 66.30 to 66.73 (3.6 V only) | 56.17 to 60.32 | 66.63 to 67.13 | 71.9 to 72.41 | 81.53 to 81.64 (3.6 V only) |
| x_startup | max 1.6 V | 1.214 to 1.433 | 1.207 to 1.398 | 1.21 to 1.356 | 1.207 to 1.39 | 1.214 to 1.438 | 1.209 to 1.475 |
| x_startup_hot_wcs | max 1.6 V | 1.214 to 1.494 | 1.207 to 1.448 | 1.21 to 1.399 | 1.207 to 1.438 | 1.214 to 1.497 | 1.209 to 1.545 |
| startup_unit_peak | max 2 mA | 0.7069 to 0.7442 | 1.322 to 1.584 | 0.8639 to 1.166 | 1.321 to 1.575 | 0.7068 to 0.7438 | 1.078 to 1.09 |
| startup_unit_peak_cold_fast | max 2 mA | 0.7069 to 0.7442 | 1.322 to 1.584 | 0.8639 to 1.166 | 1.321 to 1.575 | 0.7068 to 0.7438 | 1.078 to 1.09 |
| vcc_idle | max 1 uA | 0.2003 to 0.2054 | 0.06381 to 0.0689 | 0.05267 to 0.05737 | 0.06211 to 0.06694 | 0.2034 to 0.2084 | 0.2214 to 0.226 |
| loop_reference | min -25 max 25 % | -9.004 to -8.889 | 11.09 (3.6 V only) | 11.28 to 11.44 | 10.82 to 10.98 | -8.94 to -8.817 | -9.418 (3.6 V only) |
| zbl_reference | min -25 max 25 % | -9.004 to -8.889 | 11.09 (3.6 V only) | 11.28 to 11.44 | 10.82 to 10.98 | -8.94 to -8.817 | -9.418 (3.6 V only) |
| loop crossover, no row | MHz | 0.902 to 0.911 | 1.29 to 1.35 | 1.82 to 2.15 | 1.25 to 1.33 | 0.92 to 0.929 | 0.397 to 0.402 |
| mode delay, both edges, no row | us | 0.191 to 1.44 | 0.113 to 0.621 | 0.156 to 0.997 | 0.106 to 0.686 | 0.207 to 1.29 | 0.139 to 0.986 |

Every row that is judged at the crossings meets its limit wherever it was measured, and the rows held at tt alone (the unit error at code 16 and the supply current) are printed for reference. In this run the loop and zbl benches found no operating point at ff with 85 C and 3.0 V, with bcs and with wcs passives, so their cells there hold the 3.6 V runs alone (read from the run logs, because `signoff sim` leaves a row that some run could not measure out of values.csv). The attempts on that operating point, each on a copy of the loop run deck at ff with bcs passives, 85 C, 3.0 V (`ngspice -b`), were the deck without the base-line nodesets, nodesets at the -40 C levels (BL 0.88 V, gate 1.7 V), nodesets at estimated 85 C levels (BL 0.66 V, gate 1.45 V), and an `.optran` supply ramp of 20 us to 40 us. Each failed in gmin stepping, source stepping and the transient operating point, with a NaN in the self-heating of a core npn13G2 (`The temperature limiting function received NaN`). A supply ramp to a flat state in a run of its own then found the op, and the benches now take it that way (see "Operating points from the settled state").

The two crossings were run again with the loop and zbl benches from the settled state, the extracted servo_amp in the macro (`signoff sim -j 2 signoff/crossings/sikbias_crossings.toml loop zbl --corner ff_bcs_hot,ff_wcs_hot --at temp=85 --at vdd=3.0`, commit c7e1939). Each op matched its ramp's end on BL and on X to the 1 uV to which wrnodev writes the state.

| Figure at 85 C, 3.0 V | ff, bcs | ff, wcs |
|---|---|---|
| servo margin, high and low mode | 66.8 and 66.3 deg | 81.9 and 81.8 deg |
| crossover, high and low mode | 1.33 and 1.28 MHz | 0.381 and 0.377 MHz |
| base-line impedance, largest to 5 MHz | 2.77 ohm | 3.32 ohm |
| IREF error at the op | +10.95% | -9.51% |

The loop bench took 507 s and 406 s and the zbl bench 247 s and 201 s there (ff with bcs passives, then with wcs), most of it in the source stepping of each Newton op from the nodesets. `scripts/crossings.tcl` now also reads the loop's crossover from the command bench's `command.log`, and it was not run whole here.

The least servo margin is 56.2 degrees at ss with bcs passives, -40 C, 3.0 V. The loop's crossover runs from 0.40 MHz (ff with wcs passives, 85 C) to 2.15 MHz (ss with bcs passives, -40 C) over the crossings; over the sign-off corners, in the CI run on commit f7fd311 with the schematic op-amp, it is 0.94 MHz (slow) to 1.43 MHz (fast), and 2.38 to 2.44 MHz at fast moved to -40 C (`servo_pm_cold_fast`), the greatest anywhere. settle_mode is at most 1.93 us (ss with wcs passives, -40 C, 3.6 V, which is also the slow corner at 3.6 V), and the edges reach +12.6% and -14.1% (ss with bcs passives, -40 C, 3.6 V). The mode delay, from MODE's edge to half the final current of the units that switch, is 0.11 to 0.29 us when they turn off and 0.60 to 1.44 us when they turn on, the longest at ss with wcs passives, -40 C, 3.0 V.

Supply current, from the same runs (mA, least to greatest over both supply ends and both choke values):

| | ss, wcs, -40 C | ff, bcs, 85 C | ss, bcs, -40 C | ss, bcs, 85 C | ff, wcs, -40 C | ff, wcs, 85 C |
|---|---|---|---|---|---|---|
| supply current | 3.49 to 3.50 | 6.52 to 6.53 | 4.25 to 4.26 | 6.48 to 6.50 | 3.52 to 3.53 | 5.40 to 5.41 |

The specification's 5 mA limit applies at tt, where the CI run on commit f7fd311 reads 4.95 mA; the current is PTAT by design and follows the untrimmed code-16 error, so it is highest hot with bcs passives.

**Drawn op-amp in the macro.** These crossings runs simulated the extracted servo_amp in every macro bench. The whole CI run of that design (commit 83e819d, `bash .ci/run` in a clean clone with an empty HOME) failed: the trim bench's DC operating point at code 8 found no solution at the fast corner, at 27 C and -40 C, with a NaN in a core npn13G2's self-heating, and it took 36 minutes. On a copy of that reading deck (`ngspice -b`), gmin and source steps, reltol 1e-3, `.optran` first or as fallback, the extraction's floating-net resistors at 1e9 ohm or left out, and nodesets at the schematic op-amp's own solution all failed, and the old unit switch did not help either; the schematic op-amp alone let it through (97.51 uA). Since every trim reading is taken from the settled state of a ramp at its code, the macro benches simulate the extracted servo_amp again, and OPOUT has lost its wire-load estimate, whose wiring is in the extraction.

The block decks of `benches/blocks/` stay for quick work on one block. Their crossings table, which the first crossings run made, is not repeated here: its reduced servo loop read 53.5 degrees at ss with bcs passives and -40 C, where the whole loop read 44.1 to 46.4 degrees (design review, case 30), so it did not stand in for the loop. The decks that build the array from array_core and twelve unit switches found no operating point until they were given `rshunt=1e12`, which the configuration gives the macro benches: the clamp path's enable and pre-charge nodes of an off switch float in DC (`make block BENCH=benches/blocks/servo_loop.sp CORNER=tt` reads 75.1 degrees and 1.05 MHz in both modes).

**Reference overshoot at -40 C and 3.6 V.** The first crossings run showed IREF overshooting by 40.8% (ss, wcs) and 46.0% (ff, wcs) for about 30 ns after a 1 us ramp (`ptat_startup`). At -40 C the core starts only when VDD has reached 3.6 V, and by then START has followed VDD to 3.0 V, so MST pulls PG far down before MSD can release it. A longer MST (14 um) cut it to 25%, a wider MSD to 33% and a 25 fF capacitor on START to 33%. A diode-connected 0.5/40 um NMOS (MSC) from START to N3 now holds START one Vgs above N3, so MST mirrors about four times the pull-up current and the kick is bounded. The overshoot is 0.03 to 0.05% at every crossing. The price is a later start: the core reaches 90% at VDD = 2.51 V (was 2.34 V) at slow and -40 C with a 10 us ramp, and settling after the ramp at the slow corner grew from 1.0 to 1.5 us (`macro`, limit 5 us).

## Servo loop at the crossings

**Margin at -40 C with bcs passives (design review, case 30).** The review of the drawn core read 44.1 to 46.4 degrees in both modes at ff with bcs passives, -40 C (3.0 and 3.6 V), and at ss with bcs passives, -40 C, 3.0 V. There the ballast drop D is about 16 mV, so the replica stage has its full gain, the crossover moves up to 2.5 MHz, and it meets the pole that the XREF buffer's output impedance makes with the replica's collector-base capacitance: X moves with XREF and reaches the replica's base. A probe of the loop's stages at ss with bcs passives, -40 C against ff with wcs passives, 85 C gave an op-amp gain of 8.08 against 4.93 at 100 kHz, a ballast divider of 0.545 against 0.125 and a replica stage, (X - XREF) over BR, of 8.0 against 7.7, and XREF over BR reached 13.7 at 2.5 MHz cold. Each attempt below ran the loop bench at the six crossings (`signoff sim -j 6 signoff/crossings/sikbias_crossings.toml loop`, with `--at temp=-40` and `--at temp=85` for the cold and the hot crossings and `--at vdd=3.0,3.6`), on the schematic op-amp.

| Attempt | What was changed | Least margin at the crossings | Crossover, least to greatest | Side effect |
|---|---|---|---|---|
| 1 | Miller capacitor split between the op-amp output and the replica's base | 47.5 to 52.4 deg (ss with bcs passives, -40 C) | 0.47 to 2.23 MHz | |
| 2 | XREF buffer at 80 uA (MP3 m = 32, was 8) with a 15 uA tail (MP2 m = 6, was 2), and the follower's sink cut from 2.60 to 2.53 mA (MN3 m = 253) so that the supply current stays (built) | 56.0 deg (ss with bcs passives, -40 C) | 0.38 to 2.44 MHz | none on the macro rows |
| 3 | 20 to 30 pF across each replica ballast | 74 deg | 1.1 to 2.3 MHz | loop gain 13.7 dB higher near 40 MHz, which filters on the op-amp and a 2 kOhm or 5 kOhm nulling resistor did not bring down |
| 4 | 30 pF and 5 kOhm across each replica ballast, nulling resistor 7.7 um, Miller capacitor 61 um square | 55.7 deg | 0.73 to 2.15 MHz | settling after the 10 us ramp 7.75 us at slow and 5.14 us at tt against 5 us, and edge_dip_cold_fast -27.2%, from the slow doublet of the bypass; taken out again |

Attempt 2 holds the margin without narrowing the crossover band. Attempts 1, 3 and 4 aimed at a narrower band, and the one that narrowed it most (attempt 4) broke the settling rows, so the plan's crossover band stays open in the pending list. With the drawn op-amp the loop bench reads 56.1 degrees at fast moved to -40 C and 3.0 V (`servo_pm_cold_fast`, `signoff sim signoff/sikbias.toml loop --corner fast --at temp=-40 --at vdd=3.0,3.6`), and the crossings run (see "Crossings") gives the margins and crossovers of the loop with the drawn op-amp.

**Operating point at ss with bcs passives, -40 C, 3.0 V.** The first crossings run of the whole macro found no operating point for the loop bench there: gmin stepping, source stepping and the transient operating point all failed, with a NaN in a core npn13G2's self-heating. More gmin and source steps (`gminsteps=200 srcsteps=200 itl1=500`) did not help, with or without new nodesets. Nodesets for the base line (0.88 V), the follower gate and the op-amp output (1.7 V), beside those for X and XREF, let it through (59.4 and 56.2 degrees in the two modes). These guesses are gone since the loop bench solves its op from nodesets at the settled state of a supply ramp (see "Operating points from the settled state"). The zbl deck's claim that its options are needed was checked by taking them out of two of its run decks at fast moved to -40 C: both then failed their operating point.

## Mode switch timing at the crossings

**Late start, hot and slow (design review, case 31).** Each switch gate was charged through a 0.3/60 um PMOS into its 13.5 um MIM capacitor, so at ss with wcs passives, 85 C and 3.0 V the units that turn on started about 1 us after MODE and settle_mode read 2.90 us. **Edges at 3.6 V, cold and fast (case 32).** At ff with bcs passives, -40 C and 3.6 V units 0 and 1 moved +29.9% and -30.6% through the mode edges, because the gates moved fastest there and the edge rows ran at 3.0 V alone.

The switch gates now ramp at a rate set by current, not by a long channel. A new cell, switch_bias, copies IREF from the mirror gate PG into three lines: PB and NB, the gates of the PMOS and NMOS current sources in each unit switch, and NC, a level two Vgs up. The series gate is charged by a copy of about 0.3 uA at 27 C into C1, after a fast pre-charge (MP6, cut off by MN9 from NC) that brings it to one Vgs at once, so the ramp starts without a dead time. The macro bench prints `mode_delay_us`, the time from MODE's edge to half of the final current of the units that switch, once for each direction. Every attempt was a copy of the macro run decks with the cell edited, or the macro bench at the named corner (`signoff sim signoff/sikbias.toml macro --corner CORNER --at ...`).

| Attempt | What was changed | Edges at ff, bcs, -40 C, 3.0 V and 3.6 V | settle_mode, ss, wcs, 85 C |
|---|---|---|---|
| before | 0.3/60 um pull-up into each gate | +20.5%, -23.5% and +29.9%, -30.6% | 2.89 us (3.0 V), 2.01 us (3.6 V) |
| 1 | gate ramps from a 25 uA bias | +154%, -58.6% | |
| 2 | bias legs of 0.6 uA | +42.7%, -41.6% | |
| 3 | ENB switch of the clamp path 0.3/2 um | +40.4%, -27.1% | |
| 4, 5 | two intermediate sizings of the ramp currents and the pre-charge, not kept | +26.5%, -14.5% and +27.6%, -15.3% (4); dip -41.8% and -44.2% (5) | 1.47 us (4) |
| 6 | the clamp gate pulled down through an NB sink (MN12), and MP3 and MN4 of the unit switch taken out | +15.6%, -14.6% and +16.8%, -15.2% | 1.60 and 1.61 us; at ss, wcs, -40 C the turn-off took 2.85 us |
| 7 | half the ramp current into the clamp gate (MP9 0.5/2 um) | +15.3%, -14.9% (3.6 V) | 1.61 us; 1.80 us at ss, wcs, -40 C |

**Turn-off, cold, after attempt 7.** The macro bench at tt and at fast moved to -40 C read 3.12 us and 2.60 us after MODE falls (`signoff sim signoff/sikbias.toml macro --corner tt,fast --at temp=-40 --at vdd=3.0,3.6`), and the first whole-macro crossings run read 2.83 us at ss with bcs passives, -40 C, 3.6 V. Units 0 and 1 dipped by 1.5%, then rose 2.2 to 3% about 2.3 us after the edge, while the series switches of the other eight were long open. A probe of the run deck at tt, -40 C, 3.6 V showed the cause. The clamp MN11 (0.3/20 um) is a square-law device whose gate ramps linearly, so the eight off-going bases fell slowly at first and then fast, from 0.6 to 0.1 V in the 0.7 us after 1.6 us. Each drags RFIN through its 0.5 pF, and RFIN, which has only its 5 kOhm return and the source's 10 pF, fell to -15.5 mV and came back. Units 0 and 1 see RFIN through their own 0.5 pF against 68 kOhm of ballast, so their bases moved by about 34 ns x dRFIN/dt, 0.8 mV or 4% of the current at -40 C. The replica has no RF coupling, so the servo doesn't see it.

| Attempt | What was changed | settle_mode after MODE falls, tt, -40 C | fast, -40 C | Run |
|---|---|---|---|---|
| 1 | a fast pre-charge of the clamp gate (MP10 4/0.5 um from the clamp enable, cut off by MN13 0.5/8 um from NC), as for the series gate | 2.45 to 2.49 us | 2.12 to 2.14 us | `signoff sim -j 3 signoff/sikbias.toml macro --corner tt,fast --at temp=-40 --at vdd=3.0,3.6` |
| 2 | as 1, with a diode MN14 (1/4 um) on the clamp gate, so the gate stops one Vgs up, and MN11 4/4 um as its mirror at four times its current (built) | 1.57 to 1.61 us | 1.30 to 1.34 us | the same at tt, slow and fast, each at -40 and 85 C and 3.0 and 3.6 V |
| 2a, 2b | MN11 3/4 um and 2/4 um | 1.77 us and 2.07 us | | a copy of the run deck at tt, -40 C, 3.6 V with the cell edited, `ngspice -b` |

With the diode the off-going base falls at a set rate from about 0.6 us after MODE, and the bases are down by about 1.4 us, so their coupling through RFIN is over before 2 us. The run of attempt 2 at tt, slow and fast, each moved to -40 C and 85 C at 3.0 and 3.6 V (24 runs with both choke values, `signoff sim -j 7 signoff/sikbias.toml macro --corner tt,slow,fast --at temp=-40,85 --at vdd=3.0,3.6`), gave settle_mode of 0.93 to 1.93 us, the greatest at slow, -40 C, 3.6 V, and units 0 and 1 within +14.1% and -15.0% through the edges, the greatest at fast, -40 C, 3.6 V. The switch block bench at tt reads a collector-current rise of 178 ns and a fall of 123 ns, above the 20 ns floor (`make block BENCH=benches/blocks/switch_unit.sp CORNER=tt`).

## Clamp copy stack at a mode edge

**Symptom.** The macro transient stopped with "Timestep too small" at 20.0005 us, the first MODE edge, in servo_amp's clamp copy HBT Q1 (`q.xdut.xamp.xq1`), at three combinations of ff process, -40 C and 3.0 V with mixed passives: wcs resistors and capacitors with bcs HBT, wcs resistors with bcs capacitors and HBT, and bcs resistors and capacitors with wcs HBT (design review, case 39). The run was `signoff sim -j 1 signoff/crossings/sikbias_mixed.toml macro --corner ...` over the twelve mixed corners of that configuration (ss and ff, each mix of resistors, capacitors and HBT at opposite ends, -40 C, 3.0 V), with the circuits of commit dcbb7fc. The nine others ran to their end.

**Cause.** Q1 is the diode at the foot of the MN7 and Q1 stack that sets the gate clamp level. It was fed by MP8, a 0.3/10 um PMOS with its gate at VSS, which gives about 3 uA at tt and less at ss and -40 C. The kit's self-heating model stalls at low current and cold, and the mode edge couples onto the clamp node through MP9.

**Fix.** MP8 is 1.2/10 um, about 12 uA, in the schematic and in the drawn cell. Q1's Vbe rises by about 36 mV, and the clamp level with it, which moved the largest unit current of the sequence bench at fast from 1.5544 to 1.5548 mA (`signoff sim -j 1 signoff/sikbias.toml sequence --corner fast`, old and new op-amp netlist). The three stalled combinations then ran to their end (`signoff sim -j 1 signoff/crossings/sikbias_mixed.toml macro --corner ff_rw_cw_hb,ff_rw_cb_hb,ff_rb_cw_hw,ff_rb_cw_hb,ff_rb_cb_hw` on commit b162f57), with settle_mode at most 1.83 us (ff, wcs resistors and capacitors, bcs HBT) and edges within +14.5% and -14.6%. The macro's VDD current at tt rose from 4.947 to 4.954 mA (`macro --corner tt`). `signoff run signoff/servo_amp.toml` gave SIGNOFF PASS on the drawn cell with the wider MP8.

**12 uA was not enough, and the stall is the solver's.** The first `JOBS=8 make crossings` on the new follower and unit switch (commit ee673ab) stopped in its cold group with the same stall at two more places, both at ss with bcs passives, -40 C and 3.0 V: the re-toggle bench at code 9 at 26.03 us, the second MODE drop, and the startup bench at code 31 at 535 us into its 1 ms supply ramp. The extracted op-amp has 11 fF of wire from OUT to the clamp node, and MP9's gate adds its own overlap, so the first guess was that OUT's edges upset a clamp node that only Q1's and MN7's small-signal resistance holds. Attempts 2 to 4 below ran on copies of the stalled run decks (`ngspice -b`), or on the benches where the table names a command; each whole run that the table names went through `make crossings` with `JOBS=7` or `JOBS=8`.

| Attempt | What was changed | Result | Cost |
|---|---|---|---|
| 1 | MP8 1.2/10 um, about 12 uA (commit b162f57) | the re-toggle and startup runs above stopped | 9 uA of VDD current |
| 2 | as 1, MP8 4.8/10 um, about 48 uA | the re-toggle deck ran past 26.03 us; the run was cut off by a machine shutdown before its end | 36 uA more, of the 56 uA left to the low-mode limit |
| 3 | as 1, a 0.6 pF gate capacitor on the clamp node (MN11, 4 x 10/10 um NMOS, commit 2d6216f) | both runs above ran to their end (`signoff sim -j 2 signoff/crossings/sikbias_crossings.toml toggle --corner ss_bcs_cold --at temp=-40 --at vdd=3.0 --at code=9 --samples 0`, and `startup` at code 31); `make crossings` then stopped in the re-toggle bench at ff with wcs passives, -40 C, 3.6 V, code 9, at 38.0047 us | none |
| 4 | as 3, a 0.2 pF gate capacitor on Q1's node as well (MN12, commit e851759) | that run went through; `make crossings` stopped in the same bench at 3.0 V, at 20.0047 us | none |
| 5 | as 1, MN11 and MN12 taken out again (commits a52ed65, 503da0d), and the solver's absolute current tolerance at 10 pA in the transient benches with mode edges and ramps | `make crossings` stopped in three cold runs: the macro bench at ss with bcs passives, 3.0 V, at 20.026 us; the startup bench at ss with wcs passives, 3.6 V, at 455 us; the re-toggle bench at ss with bcs passives, 3.0 V, code 9, at 38.028 us | none; taken out again |
| 6 | as 1, the re-toggle deck run again from zero with a largest step of 7 ns and then 5 ns when it stopped | signoff reads the first run's "timestep too small" and gives the run no value (`signoff sim -j 1 signoff/sikbias.toml toggle` at ss with bcs passives, -40 C, 3.0 V, code 9, in the crossings configuration); taken out again | none |
| 7 | as 1, Q1 replaced by an NMOS diode, 20/1 um (MN11, two fingers of 10/1 um), so the stack holds no HBT (commit 6647502) | `make crossings` stopped in two cold runs at ss with bcs passives, 3.0 V, the startup bench at 535.25 us and the re-toggle bench at code 9 at 20.0028 us, and the re-toggle bench at tt moved to -40 C, 3.0 V, code 9 at 38.0048 us (`signoff sim -j 1 signoff/sikbias.toml toggle --corner tt --at temp=-40 --at vdd=3.0 --at code=9 --samples 0`); each now names unit 6's HBT in array_core (`xarray.x221`), 3 to 5 ns into a MODE fall, long before unit 6's current moves | the clamp level follows the NMOS threshold with the process; taken out again (commit b4eb6e3) |

**Where the solver stops.** A probe run of the stalled deck of attempt 3, with the clamp node, Q1's node and Q1's thermal node saved, showed all three unchanged to seven digits up to the stop (1.5779 V, 0.8196 V and a rise of 0.146 K), while MODE passed 1.96 V, 4.7 ns into its 10 ns fall. Both stops of attempts 3 and 4 came at that point of a MODE fall. Q1 is not starved there: it carries about 15 uA and heats itself by 0.15 K. On copies of the deck of attempt 4, cut at 21 us with the same largest step, the stop came again unchanged; it went away with Q1's self-heating switched off on that one instance (`selft=0`, which the drawn cell's extraction cannot carry), with the solver's absolute current tolerance at 10 pA instead of 1 pA (`abstol=1e-11`), and with MP8 at 24, 48 or 96 uA. A different stop time alone also let the deck of attempt 3 through. So the Newton iteration that fails is the one at the MODE inverters' switching, and the test that it fails is Q1's, on a current near zero, at the kit's self-heating HBT model cold; each change of the circuit moves the trajectory, and the stop moves to another run.

**Outcome.** Attempt 7 shows that the stop is not Q1's alone: with no HBT in the stack, the same runs stop at the same instants of a MODE fall and name the next self-heating HBT in the netlist's order, a switched unit whose current has not yet begun to move. The name is that of the device whose own convergence test failed. ngspice's VBIC convergence test, as read in its source (`vbicconv.c`), predicts each branch current from the junction voltages alone and leaves out the device's temperature node, so a self-heating HBT whose temperature moves between iterations can fail it while every node voltage passes; a larger temperature rise and the cold end, where the current's temperature slope is steepest, make that likelier. Why the iteration keeps moving at the instant that the MODE inverters switch was not found. servo_amp is back to the cell of attempt 1 (MP8 1.2/10 um and Q1), which keeps the clamp level on a Vbe. The case stays open in `signoff/pending` (`crossings_cold_mode_edge`); `make crossings` now writes its table of what was measured, lists the runs that stopped under it and then fails.

## Mode re-toggle

**Snap of RFIN when MODE returns during a fall (design review, case 35).** With MODE dropped and raised again about 1 us later, unit 0 peaked at +32.7% (3.0 V) and +32.9% (3.6 V) at ff with bcs passives, -40 C and code 9 (`signoff sim -j 2 signoff/sikbias.toml toggle --corner fast --at temp=-40 --at vdd=3.0,3.6 --at code=9`, the new re-toggle bench on the design of commit dcbb7fc). The eight off-going bases fall at the clamp's set rate, and their displacement current through the 0.5 pF couplings holds RFIN about 20 mV below VSS on its 5 kOhm return. When MODE returned, ENB opened MN8 in the clamp path within nanoseconds, the fall stopped at once and RFIN snapped back into the bases of units 0 and 1. The clamp now lets go at a set rate. MN11 sits on T directly, MN8 has become a switch that parts the clamp diode MN14 from the clamp gate when MODE returns, and the clamp gate then falls through a 0.15 uA release sink (MN12, 0.5/4 um), so the clamp current dies away over about 100 ns. MN6, which holds the clamp gate down while SERIES is up, sinks through the same release sink, so a rising series gate can't collapse the clamp gate either. While the series gate ramps up to where it takes T, the clamp current has mostly gone, and the base turns from falling to rising without a step.

The re-toggle bench (`benches/toggle.sp`, bench `toggle`) ramps the supply as the macro bench does, then drops MODE at 20, 26, 32 and 38 us and raises it again after 0.5, 1.0, 1.5 and 2.0 us. It prints, for each drop and for units 0 and 1, the largest and least current against the high-mode value that unit settles to before the next drop (`toggle_peak_pct`, `toggle_dip_pct`), and the peak of COLL (`coll_peak_v`). The rows `toggle_peak`, `toggle_dip` and `toggle_coll` hold them at fast moved to -40 C, at both supply ends and at codes 9 and 16. The attempts below ran on copies of the bench's run deck at fast moved to -40 C, 3.6 V and code 9, with the cell edited (`ngspice -b`); the macro figures come from copies of the macro bench's run deck at slow moved to 3.6 V.

| Attempt | What was changed | Units 0 and 1 through the re-toggles | Side effect |
|---|---|---|---|
| before | MN8 (gate ENB) in series with the clamp | +32.9% at 1.0 us | |
| 1 | MN11 on T, MN8 as the diode's switch, MN6 into the release sink, release sink 0.5/8 um (0.06 uA) | +13.3% at 1.0 us, +23.2% at 0.5 us | the series switch took T while the clamp still sank 40% of its current, so the base turned from falling to rising within 50 ns |
| 2 | as 1, with the series pull-up held by a NAND of EN and a detector of the clamp gate until the clamp had let go, release sink 0.5/4 um | +14.2% and -14.1% | settle_mode after MODE rises 2.31 us (was 1.77 us), because every turn-on waited for the release; with a 1/4 um sink the run stopped at 33.8 us with "timestep too small" in servo_amp's Q1 |
| 3 | as 1, release sink 0.5/4 um (0.15 uA) | +16.3% and -14.1% | settle_mode 1.67 and 1.71 us |
| 4 | as 3, with the series ramp of the next section (built) | +17.2% and -17.2% | settle_mode 1.54 and 1.48 us |

On the built design (commit e66fda1, whose devices are those of the final commit ab4b279, `signoff sim -j 3 signoff/sikbias.toml toggle --corner fast --at temp=-40 --at vdd=3.0,3.6 --at code=9,16 --samples 0`), units 0 and 1 stay within +17.1% and -17.1% at code 9 and within +20.1% and -18.2% at code 16, the largest at 3.6 V, and COLL peaks at 1.19 V. At tt and at slow, each moved to -40 C at both supply ends, the bench read at most +17.4% and -14.0% (`signoff sim -j 3 signoff/sikbias.toml toggle --corner tt,slow --samples 0` on commit e66fda1).

**Stalled op-amp clamp HBT in the re-toggle bench.** The same run at tt moved to -40 C, 3.0 V and code 9 stopped at 26.0 us, at the second drop of MODE, with "timestep too small" in servo_amp's clamp HBT Q1, the stall of design review case 39. No row runs the bench there, and the other seven runs of that command went through. servo_amp was not changed there. The attempts on that stop, none of which is built, are in the section "Clamp copy stack at a mode edge"; the re-toggle rows stay listed in the pending list, as their run at fast moved to -40 C, 3.6 V and code 16 stops at the fourth MODE drop.

## Macro supply current

**The follower's sink against the macro's power (design review, cases 36, 37 and 45).** The macro drew 4.95 mA from VDD in both modes, 2.53 mA of it in the follower's sink, which a single 5/1 um diode at 10 uA mirrored 253 times. The follower now runs MN1 at a fixed 0.2 mA from MP1 in both modes, behind a cascode MN10, and sinks 0.25 mA in low mode and 0.5 mA in high mode, so MP2 carries 0.05 mA and 0.3 mA. MODE reaches the follower through a static inverter on VDD, and a second, current-starved inverter ramps the gate of the sink switch MN6 at about 1 V/us into 0.3 pF. The reference is four repeated 5/1 um devices, and the feed's copy, the fixed sink (five devices of 20 fingers of 5/1 um) and the switched sink (five more) are mirrored from it. MN1 is a quarter of its old width (25 x 10/0.45 um), which lowers the capacitance on D, and the 5 pF on D is gone, because MP2's own gate (about 1 pF) already sets the local loop.

Every attempt on the base line ran on copies of the zbl run deck at fast moved to -40 C and 3.6 V (`ngspice -b`), and each edge figure on copies of the macro run deck there.

| Attempt | What was changed | Base-line impedance | Side effect |
|---|---|---|---|
| 1 | feed 0.15 mA, sink 0.2 and 0.45 mA, MN1 and MP2 as before (100 x 10/0.45 um), 5 pF, 1.3 pF and 0.6 pF on D | 22.4, 16.8 and 15.7 ohm | |
| 2 | feed 0.2 mA, sink 0.25 and 0.5 mA, sink devices of one 100 um finger | 11.7 ohm (0.6 pF) | the sink read 20% under its ratio to the 5 um reference, so fingers of 5 um |
| 3 | as 2 with fingers, MP2 200 or 50 instances, MN1 50 or 25, capacitor down to 0.04 pF | 8.1 to 11.5 ohm; MN1 25 and MP2 100: 8.5 ohm (8.3 ohm at slow) | 0.2 and 0.6 pF on D gave 8.2 and 8.6 ohm and the same local peak of 267 ohm near 280 MHz, so the capacitor was left out |
| 4 | as 3, MN6 driven from a plain inverter | | edges +73.1% and -38.3%: cut at once, the sink lifted BL by 55 mV and kicked the reference by -39 mV |
| 5 | as 4, MN6's gate ramped by about 0.3 uA into 0.3 pF | | edges +14.1% and -19.5%, but settle_mode after MODE falls 2.91 us |
| 6 | as 5, with the cascode MN10 on MN1 (built) | 4.6 ohm, 5.6 ohm at slow | edges +15.5% and -18.6%, settle_mode 1.06 and 0.91 us |
| 7 | as 6, cascode gate raised by 0.29 V (MP8 10/1 um at 1 uA, commit 2dfea4a) | 4.3 ohm at slow moved to 85 C and 3.0 V (8.1 ohm with 6) | the re-toggle bench at fast moved to -40 C and 3.0 V (codes 9 and 16) and the macro bench at ff with wcs passives, -40 C, 3.0 V stopped at a MODE fall (see below); taken out again (commit ab4b279) |

**Late settling from MN1's drain.** In attempt 5 units 0 and 1 rose by 4.4% about 2.8 us after MODE fell. D steps by 0.35 V between the modes, as MP2's share changes, and MN1's drain-induced shift moved its Vgs by 10 mV, which the servo loop removed over the next microsecond. The cascode MN10 holds MN1's drain, so MN1's Vgs no longer follows MODE, and it also halved the base-line impedance, which MN1's output conductance had been limiting. **Cascode headroom.** With the cascode gate one 2/1 um PMOS Vgs at 2.5 uA below VDD, MN1 keeps only 0.12 V at slow moved to 85 C and 3.0 V, and the base line reads 8.1 ohm there, the greatest of the zbl runs at code 16. A 10/1 um PMOS at 1 uA raised the gate by 0.29 V and the base line to 4.3 ohm (attempt 7), but it was taken out again. **Stall at a MODE edge, cold, 3.0 V.** With attempt 7, three runs stopped about 0.5 ns into a MODE fall with "timestep too small" in servo_amp's clamp HBT Q1, the stall of design review case 39: the re-toggle bench at fast moved to -40 C and 3.0 V at codes 9 and 16, and the choke rerun of the macro bench at ff with wcs passives, -40 C, 3.0 V. The same runs had gone through with the lower cascode gate. On copies of the failing run decks (`ngspice -b`), a vntol of 10 uV or a largest step of 10 ns still stopped at the same instant; 0.15 pF from the cascode gate to VDD let two of the three through but not code 16; the lower cascode gate let all three through, and so did the unit switch's MN10 at 4/2 um for code 9. The stall lies in the op-amp's clamp stack, which this change does not touch, so the lower gate is built and case 39 stays open.

On the built design (commit e66fda1, the devices of commit ab4b279), with `signoff sim -j 3 signoff/sikbias.toml macro --corner tt,slow,fast --at rchoke=8.2 --samples 0` (which also runs each corner at -40 and 85 C and both supply ends), the macro's own currents at code 16 are:

| Current | tt | slow | fast |
|---|---|---|---|
| VDD, high mode (`idd_high_ma`, `idd_ma`) | 2.908 mA | 2.054 mA | 3.842 mA |
| VDD, low mode (`idd_low_ma`) | 2.644 mA | 1.868 mA | 3.497 mA |
| VCC, array, high mode (`icc_high_ma`) | 10.00 mA | 7.06 mA | 13.23 mA |
| VCC, array, low mode (`icc_low_ma`) | 2.00 mA | 1.41 mA | 2.65 mA |

The base line reads 4.10, 5.61 and 3.75 ohm at tt, slow and fast, 4.58 to 4.69 ohm at fast moved to -40 C and 4.18 to 8.11 ohm at slow moved to 85 C, where it was 2.80 to 4.06 ohm before (`signoff sim -j 3 signoff/sikbias.toml loop zbl --corner tt,slow,fast --samples 0`, and the same with `--corner fast --at temp=-40` and with `--corner slow --at temp=85`, each `--at vdd=3.0,3.6`, on commit e66fda1). The servo margin is at least 74.4, 75.4 and 69.2 degrees at tt, slow and fast, 56.9 degrees at fast moved to -40 C (`servo_pm_cold_fast`, 55.6 degrees in the CI run on commit f7fd311) and 83.6 degrees at slow moved to 85 C. The edges of units 0 and 1 reach +16.7% and -18.6%, both at fast moved to -40 C.

At tt the macro takes 9.60 mW in high mode and 8.73 mW in low mode at 3.3 V, against the stage's 12.0 and 2.4 mW at 1.2 V, so the mode switch cuts the total from 21.6 to 11.1 mW (49%, was 34%). The low-mode figure has 56 uA to its 2.7 mA limit, of which the trim's half step takes about 21 uA; the sink's mismatch was not measured here. The replica's 2 mA feed is unchanged and is now 76% of the macro's low-mode current.

The follower's new devices sit before xamp and xswbias in the netlist, so the mismatch draws of those two blocks have changed.

## Mode-change settling margin

**settle_mode near its limit at slow (design review, case 40).** settle_mode read 1.87 us at slow in the CI run on commit f7fd311 and 1.93 us at slow moved to 3.6 V (`signoff sim signoff/sikbias.toml macro --corner tt,slow` on commit dcbb7fc), against 2 us. After MODE falls, units 0 and 1 move while the eight off-going bases fall, through their couplings to RFIN, and the fall began only about 0.7 us after MODE. After MODE rises, the series ramp had to lift T from 0 to a Vbe at 0.66 V/us, and the units that turn on reached half their current 1.44 us after MODE. Three changes shorten both. MN6 now sinks through the release sink, so the clamp gate pre-charges as soon as the series gate is below VDD less a PMOS threshold and waits there until SERIES is low, instead of starting its pre-charge at 0.8 V. MN10 is twice as wide (8/2 um), so the series gate falls about thirteen times faster than it rises. MP5 is 1.25/2 um, so the series gate ramps 25% faster. The attempts ran on copies of the macro bench's run deck at slow moved to 3.6 V (`ngspice -b`):

| Attempt | What was changed | settle_mode, MODE falling and rising | Edges at fast moved to -40 C, 3.6 V |
|---|---|---|---|
| before | | 1.93 and 1.77 us | +14.1% and -15.0% |
| 1 | the clamp release of the section "Mode re-toggle" with a series interlock | 1.93 and 2.31 us | |
| 2 | the clamp release without the interlock, MN6 into the release sink | 1.67 and 1.71 us | |
| 3 | as 2, with MP5 1.25/2 um and MN10 8/2 um (built) | 1.54 and 1.48 us | +17.1% and -18.2% |

On the built design, settle_mode is at most 1.08 us at tt, 1.58 us at slow (3.0 V) and 0.80 us at fast, 1.09 us at fast moved to -40 C and 1.35 us at slow moved to 85 C (`signoff sim -j 3 signoff/sikbias.toml macro --corner tt,slow,fast --at rchoke=8.2 --samples 0` on commit e66fda1, which runs each corner at -40 and 85 C and both supply ends as well). The row `settle_mode_mismatch` holds it at 2 us over ten mismatch samples at slow, where the samples read 1.45 to 1.80 us, the greatest on sample 10 after MODE falls (`signoff sim -j 3 signoff/sikbias.toml macro --corner slow --samples 10 --at rchoke=8.2 --at temp=-40 --at vdd=3.0` on commit ab4b279). The 20% margin that the review asks for holds at the corners and crossings without mismatch, and not on three of the ten draws, which read 1.69 to 1.80 us.

## Crossings after the power and switch changes

`JOBS=6 make crossings`, started on commit 1634956, whose circuits and decks are those of the CI run on commit b55ea76 (its hot group read the loop script of commit 7be7e43, which writes the same decks), ran the loop, macro, zbl, startup and toggle benches at the six crossings of `signoff/crossings/sikbias_crossings.toml`, each group at its temperature and both supply ends. The table and the list of stopped runs under it are `build/crossings/crossings.md` as the script wrote it; the script then failed, because two cold runs stopped (pending list, `crossings_cold_mode_edge`). The loop and zbl benches now measure at ff with bcs and with wcs passives, 85 C, 3.0 V, from the settled state. A row whose corners are tt alone is printed but not judged.

| Row | Limit | ss_wcs_cold | ff_bcs_hot | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| function_typical | min -4 max 4 %, tt alone | -9.093 to -8.975 | 10.75 to 10.92 | 11.18 to 11.34 | 10.66 to 10.85 | -9.028 to -8.903 | -9.686 to -9.581 |
| function_corners | min -25 max 25 % | -9.093 to -8.975 | 10.75 to 10.92 | 11.18 to 11.34 | 10.66 to 10.85 | -9.028 to -8.903 | -9.686 to -9.581 |
| startup | min -25 max 25 % | -9.093 to -8.979 | 10.75 to 10.87 | 11.18 to 11.33 | 10.66 to 10.81 | -9.028 to -8.907 | -9.686 to -9.593 |
| mode_match | min -3 max 3 % | 0.003611 to 0.003691 | 0.04021 to 0.04049 | 0.008604 to 0.008753 | 0.03365 to 0.03378 | 0.004175 to 0.004226 | 0.01316 to 0.01318 |
| baseline_z | max 30 ohm | 4.715 to 5.407 | | 4.289 to 4.798 | | 4.536 to 4.657 | |
| baseline_z_stretch | max 10 ohm | 4.715 to 5.407 | | 4.289 to 4.798 | | 4.536 to 4.657 | |
| servo_pm | min 50 deg | 72.62 to 73.19 | | 57.05 to 58.55 | | 72.67 to 72.95 | |
| settle_ramp | max 5 us | 1.193 to 2.499 | 0 to 0.6199 | 1.169 to 2.507 | 0.09998 to 1.312 | 0.5125 to 1.65 | 0 to 1.054 |
| settle_mode | max 2 us | 1.485 to 1.58 | 0.784 to 0.8072 | 1.006 to 1.166 | 0.8197 to 0.8786 | 1.352 to 1.475 | 0.8909 to 1.252 |
| supply_current | max 5 mA, tt alone | 2.06 to 2.071 | 3.837 to 3.85 | 2.503 to 2.515 | 3.82 to 3.833 | 2.072 to 2.084 | 3.174 to 3.185 |
| off_units | max 1 uA | 8.675e-05 to 8.675e-05 | 0.0001097 to 0.0001097 | 8.656e-05 to 8.657e-05 | 0.0001097 to 0.0001097 | 8.675e-05 to 8.675e-05 | 0.0001099 to 0.0001099 |
| vce_mode_edges | max 1.6 V | 1.189 to 1.189 | 1.179 to 1.179 | 1.187 to 1.187 | 1.179 to 1.179 | 1.189 to 1.189 | 1.183 to 1.183 |
| choke_function_typical | min -4 max 4 %, tt alone | -9.089 to -8.975 | 10.8 to 10.93 | 11.19 to 11.35 | 10.71 to 10.86 | -9.023 to -8.902 | -9.671 to -9.577 |
| choke_function_corners | min -25 max 25 % | -9.089 to -8.975 | 10.8 to 10.93 | 11.19 to 11.35 | 10.71 to 10.86 | -9.023 to -8.902 | -9.671 to -9.577 |
| choke_mode_match | min -3 max 3 % | 9.9e-05 to 9.913e-05 | 0.001511 to 0.001513 | 0.0002663 to 0.0002775 | 0.00121 to 0.001211 | 0.0001272 to 0.0001274 | 0.0004634 to 0.0005567 |
| edge_peak | min -25 max 25 % | 5.475 to 7.98 | 6.24 to 8.853 | 9.452 to 15.85 | 5.812 to 7.963 | 6.04 to 8.566 | 2.225 to 3.501 |
| edge_dip | min -25 max 25 % | -10.02 to -7.214 | -12.32 to -5.428 | -17.49 to -4.29 | -11.49 to -5.409 | -10.95 to -7.244 | -7.921 to -3.178 |
| edge_dip_cold_fast | min -25 max 25 % | -10.02 to -7.214 | -12.32 to -5.428 | -17.49 to -4.29 | -11.49 to -5.409 | -10.95 to -7.244 | -7.921 to -3.178 |
| edge_peak_cold_fast | min -25 max 25 % | 5.475 to 7.98 | 6.24 to 8.853 | 9.452 to 15.85 | 5.812 to 7.963 | 6.04 to 8.566 | 2.225 to 3.501 |
| supply_current_high | max 3.0 mA, tt alone | 2.06 to 2.071 | 3.837 to 3.85 | 2.503 to 2.515 | 3.82 to 3.833 | 2.072 to 2.084 | 3.174 to 3.185 |
| supply_current_low | max 2.7 mA, tt alone | 1.874 to 1.885 | 3.493 to 3.505 | 2.283 to 2.295 | 3.481 to 3.493 | 1.882 to 1.894 | 2.867 to 2.878 |
| settle_mode_hot_slow | max 2 us | 1.485 to 1.58 | 0.784 to 0.8072 | 1.006 to 1.166 | 0.8197 to 0.8786 | 1.352 to 1.475 | 0.8909 to 1.252 |
| servo_pm_cold_fast | min 50 deg | 72.62 to 73.19 | | 57.05 to 58.55 | | 72.67 to 72.95 | |
| x_startup | max 1.6 V | 1.319 to 1.433 | 1.221 to 1.398 | 1.297 to 1.356 | 1.243 to 1.39 | 1.291 to 1.438 | 1.222 to 1.475 |
| startup_unit_peak | max 2 mA | 0.7384 to 0.8269 | 1.322 to 1.586 | 1.051 to 1.175 | 1.321 to 1.579 | 0.7305 to 0.8168 | 1.078 to 1.12 |
| startup_unit_peak_cold_fast | max 2 mA | 0.7384 to 0.8269 | 1.322 to 1.586 | 1.051 to 1.175 | 1.321 to 1.579 | 0.7305 to 0.8168 | 1.078 to 1.12 |
| vcc_idle | max 1 uA | 0.2004 to 0.2054 | 0.06381 to 0.0689 | 0.05268 to 0.05738 | 0.06212 to 0.06694 | 0.2034 to 0.2084 | 0.2214 to 0.226 |
| loop_reference | min -25 max 25 % | -9.004 to -8.889 | | 11.28 to 11.44 | | -8.94 to -8.817 | |
| zbl_reference | min -25 max 25 % | -9.004 to -8.889 | | 11.28 to 11.44 | | -8.94 to -8.817 | |
| toggle_peak | min -25 max 25 % | | 7.156 to 14.92 | | 6.717 to 13.38 | | 2.538 to 5.469 |
| toggle_dip | min -25 max 25 % | | -12.29 to -10.02 | | -11.48 to -9.441 | | -8.015 to -6.391 |
| toggle_coll | max 1.6 V | | 1.179 to 1.181 | | 1.179 to 1.181 | | 1.183 to 1.185 |
| x_startup_hot_wcs | max 1.6 V | | 1.226 to 1.448 | | 1.249 to 1.438 | | 1.227 to 1.545 |
| loop crossover, no row | MHz | 0.888 to 0.908 | 1.28 to 1.35 | 2.1 to 2.17 | 1.24 to 1.33 | 0.912 to 0.926 | 0.406 to 0.411 |
| mode delay, both edges, no row | us | 0.0781 to 1.18 | 0.0534 to 0.509 | 0.0798 to 0.819 | 0.0513 to 0.561 | 0.0818 to 1.06 | 0.0584 to 0.799 |

Runs that stopped before their end, whose figures are not in the table:

- startup ss_bcs_cold_code_31_temp_-40.0_vdd_3.0: doAnalyses: TRAN:  Timestep too small; time = 0.00053525, timestep = 1.25e-19: trouble with xdut.xamp.xq1:npn13g2_nx_vbic-instance q.xdut.xamp.xq1.qnpn13g2
- toggle ss_bcs_cold_code_9_temp_-40.0_vdd_3.0: doAnalyses: TRAN:  Timestep too small; time = 2.60279e-05, timestep = 1.25e-20: trouble with xdut.xamp.xq1:npn13g2_nx_vbic-instance q.xdut.xamp.xq1.qnpn13g2

The cold columns of the re-toggle rows, and `x_startup_hot_wcs` there, are empty because signoff gives a row no value in a group where one of its runs stopped. No judged figure that was measured misses its limit (`crossings: 0 missed figures`).

## Replica collector at start-up, hot with wcs resistors

**X above 1.6 V at ss, wcs and 85 C.** The review of the repairs (design review, case 26) ran a copy of the startup deck with the extracted core at ss with wcs passives, 85 C and code 22, with a 1 us ramp and VCC already up. X peaked at 1.638 V (3.0 V) and 1.642 V (3.6 V) for about 55 ns. At that corner the reference starts about 2 us after the ramp, and IFEED arrives within 0.3 us, long before the op-amp has slewed the gate up to turn the replica on. Until then all of IFEED flows through R_X into the buffer, so X sits at XREF + IFEED x R_X, which is 0.39 V hot with wcs resistors. On top of that the buffer let XREF overshoot to 1.40 V while it took up IFEED. Once the buffer had settled X still sat at 1.577 V for about 0.9 us at code 22, so a faster buffer alone would leave almost no margin, and none at the codes that the trim can pick with mismatch.

**Feed clamp.** IFEED now reaches X through MNS, a 160/0.45 um NMOS in `replica_load`. Its gate CLAMPGATE sits one Vgs of a 1/80 copy (MNR, 12.5 uA from the buffer's bias) plus 12.5 uA through 14 um of rhigh above XREF. While the loop holds X on XREF, MNS is a closed switch that drops 40 to 80 mV, and the unit current moved by less than 0.001%. Before the loop closes MNS becomes a follower and holds X about 0.25 V above XREF. It adds 12.5 uA of supply current. R_X is now 120 ohm. A feed diverter, an 80/0.45 um PMOS from the mirror's feed output ahead of its isolation switch (FEED_D) to VSS, with its gate on PC, the gate of the feed mirror's output cascodes, takes the excess of IFEED while MNS holds X. It turns on where those cascodes leave saturation, so it is off by about 0.5 V or more in operation. A row of the project's own, `x_startup_hot_wcs`, runs the startup bench at the slow corner moved to 85 C, at both supply ends, at code 22 (the code that the trim picks at slow) and at code 31, and the startup bench took a `code` parameter for it.

| Attempt | What was changed | X, case 26, 3.0 V | X, case 26, 3.6 V | Side effect | Run |
|---|---|---|---|---|---|
| 1 | R_X 125 ohm instead of 150 | 1.603 V | | none measured | `ngspice -b` on the review's copy of the startup deck |
| 2 | feed clamp with RD of 14.4 kOhm in rppd (clamp 0.18 V above XREF at 27 C) | 1.429 V | | settling after the 10 us ramp 4.17 us at slow (was 1.29 us) | `signoff sim signoff/sikbias.toml startup --corner slow --at temp=85 --at code=22` on a one-ramp copy, and `macro --corner slow` |
| 3 | the same with RD in rhigh, 17 um, MNR 1 um | 1.471 V | 1.602 V | settling 1.47 us at slow | a copy of each run deck with the cell edited, `ngspice -b` |
| 4 | rhigh 13 to 15.5 um, MNR 2 um | 1.44 V | 1.44 to 1.50 V | settling 3.4 to 3.6 us at slow, replica collector down to 0.14 V | the same |
| 5 | rhigh 19 um, MNR 2 um | 1.460 V | 1.560 V | settling 1.51 us at slow; 1.603 V at code 31 (design review, case 27) | `signoff sim signoff/sikbias.toml startup --corner slow,fast,tt` and `macro sequence --corner slow,fast` |
| 6 | rhigh 16 um and R_X 120 ohm | 1.425 V (code 22), 1.433 V (code 31) | 1.492 V (code 22), 1.528 V (code 31) | settling 1.66 us at slow | `signoff sim signoff/sikbias.toml startup --corner slow` |
| 7 | the same with a feed diverter on FEED, after the isolation switch | 1.425 V (code 22) | 1.528 V (code 31) | start-up unit peak 1.91 mA at fast (1.83 mA without the clamp) and 1.51 mA at fast moved to -40 C (1.12 mA without the clamp), because the isolation switch, whose gate is VDD, still separates the diverter from the mirror while VDD ramps | `signoff run signoff/sikbias.toml` in a clean clone, and `ngspice -b` on copies of its startup decks with MNS's gate on VDD |
| 8 | the diverter on FEED_D, ahead of the isolation switch, and rhigh 14 um (built) | 1.420 V (code 22), 1.429 V (code 31) | 1.487 V (code 22), 1.526 V (code 31) | start-up unit peak 1.61 mA at fast and 1.22 mA at fast moved to -40 C; settling after the 10 us ramp 2.13 us at slow | `signoff sim signoff/sikbias.toml startup --corner fast,slow` and `macro --corner slow,fast,tt` |

A clamp that acts cold made the loop overshoot at start-up. With X held, MNS throttles IFEED, and the feed mirror's 80 output devices are driven into triode at their compliance (FEED near 1.72 V at slow). When the replica then takes over, the mirror recovers with a surge, the gate overshoots to 1.83 V, the replica draws 1.86 mA against 1.41 mA, and the buffer, which can source only 20 uA into R_X, lets X and XREF fall to 0.14 V for about 1 us. A trial with FEED held at 1.56 V by an ideal bias on a PMOS diverter removed the overshoot completely (settling 1.54 us, unit peak +1%). A diverter biased from the clamp's own reference leaked 0.2 to 0.5% of IFEED in operation at fast, and was not kept. The built diverter takes its gate from PC, so its threshold tracks the mirror cascodes' own, it leaks nothing in operation, and the unit current at fast was unchanged to four digits. It must sit ahead of the isolation switch: behind it, the switch is still weak while VDD ramps and the diverter helped little (attempt 7). The falling TC of rhigh keeps the clamp near 0.25 V from -40 to 85 C, while IFEED x R_X rises with T, so the clamp acts mainly hot. The price is the rhigh spread of 25%. The clamp current also follows the trim code, as IFEED does.

R_X of 120 ohm lowers IFEED x R_X by a fifth, so the clamp acts less often, and it costs little accuracy because the servo offset is under 1% of the mismatch spread. The rows that moved, from the last whole CI run (`signoff run signoff/sikbias.toml` in a clean clone, commit 1a02fbd), against the run before the feed clamp: servo margin at fast 62.0 degrees (was 55.1), settling after the 10 us ramp 2.13 us at slow (was 1.29), base-line impedance 21.5 ohm at slow (was 22.9), supply current 4.93 mA at tt (was 4.92), and the mean against ten times ISENSE at fast -3.00% to +2.42% in high mode and -3.84% to +2.86% in low mode (was -2.95% to +2.44% and -3.80% to +2.89%).

**Start-up overshoot.** The review of the clamp (design review, cases 27 and 28) ran copies of the startup deck at the crossings. At ff with bcs passives, -40 C and 3.6 V, the clamp of attempt 5 acted and the mean unit current peaked at 1.61 mA against 0.87 mA settled on the 10 us ramp (1.21 mA with MNS shorted), and X and XREF fell to 0.1 V once the replica turned on. The overshoot is older than the clamp: the loop slews the gate until the replica takes IFEED, and the buffer can source only its 20 uA bias into R_X when the replica overshoots, so XREF falls with X. The clamp made it worse where it acts, because it drives the feed mirror into triode. Two rows of the project's own now hold the mean unit peak through every start-up ramp to 2 mA, the limit of the VCC sequence: `startup_unit_peak` at every corner and `startup_unit_peak_cold_fast` at the fast corner moved to -40 C. Their figures in the startup bench, with MNS's gate on VDD as the design without a clamp, are below. A catch follower from the filtered collector level onto XREF was also tried on the review's copies and cut the fall of X only partly (to 0.58 V), and was not kept.

| Start-up unit peak, 1 us and 10 us ramps | without the clamp | clamp, diverter on FEED | clamp, diverter on FEED_D (built) |
|---|---|---|---|
| fast | 1.41 and 1.83 mA | 1.89 and 1.91 mA | 1.58 and 1.61 mA |
| fast moved to -40 C | 1.08 and 1.12 mA | 1.47 and 1.51 mA | 1.17 and 1.22 mA |

The first two columns have R_X of 120 ohm and RD of 16 um, the last RD of 14 um. Each comes from a copy of the startup run deck of a clean-clone sign-off run with the cell edited (`ngspice -b`), or from `signoff sim signoff/sikbias.toml startup --corner fast`.

Note that the review's lowest-X figures after a ramp include the time before the reference starts, when X sits at 0.3 to 0.4 V because IFEED is still zero. At the slow corner that plateau, not a fall, gave the 0.34 to 0.41 V it reported.

**Mode edge at ff with bcs passives, cold.** The same review ran the macro bench at ff with bcs passives, -40 C and 3.0 V, a crossing that `make crossings` runs only as block benches. `edge_dip` read -27.7% against 25%, and -27.65% with MNS shorted, so the clamp is not its cause. At that crossing the switch gates move fastest. On the low-to-high edge the eight units that turn on draw their base charge from BL, and on the high-to-low edge their bases pull RFIN through the couplings, and either moves the base of units 0 and 1 by 5 to 7 mV. Each attempt below changed the unit switch in copies of that run deck (`signoff sim signoff/sikbias.toml macro --corner fast --at temp=-40 --at vdd=3.0`, then `ngspice -b` on the copies), and the last was run at slow for settle_mode.

| Attempt | What was changed | edge_dip at the crossing | settle_mode at slow |
|---|---|---|---|
| baseline | 12 um square gate capacitors | -28.95% | 1.51 us |
| 1 | series-gate capacitor 17 um square | -25.96% | |
| 2 | RFIN returns of 31 kOhm instead of 50 kOhm | -25.77% | |
| 3 | series-gate pull-up 0.3/90 um instead of 0.3/60 um | -25.96% | |
| 4 | both gate capacitors 17 um square | -15.37% | 2.57 us, fails |
| 5 | both gate capacitors 15 um, 14 um and 13 um square | -19.06%, -21.25% and -25.31% | 2.08 us, 1.86 us and 1.67 us |
| 6 | both gate capacitors 13.5 um square (built) | -23.50% | 1.76 us |

Both gate capacitors are now 13.5 um square (about 270 fF each). Rows of the project's own, `edge_dip_cold_fast` and `edge_peak_cold_fast`, run the macro bench at the fast corner moved to -40 C and 3.0 V. The price is settle_mode at slow, 1.76 us against 2 us.
## Drawn core

The layout of array_core and its sign-off are described in the array_core layout guide (`doc/layout.md`). `signoff run signoff/array_core.toml` gives zero DRC errors, an LVS match and a unit sigma of 0.796% (mean of 30 samples at tt) on the extracted core.

**First ballast bar off its place.** The bar that `magic::gencell` places is put with its lower-left corner on the box, not with its origin, so the first bar sat 33.5 um high and the cell reached 129 um. The bar is now generated in a scratch cell, and every bar is placed with `getcell ... child 0 0`.

**Replica 3.5% below its target in the array bench.** The bench's first servo fed the base line straight from the integrator's current source, so the base current of all twelve ballasts (about 20 uA) had to come from the error term, and the replica settled at 1.93 mA. A unity buffer between the integrator node and the base line removed the error (2.000 mA).

**Magic log of 600 kB.** Setting the box with `box x1 y1 x2 y2` prints the box in three units at every call. The script uses `box values`, which is silent.

**Base and collector tracks in one channel.** The first layout put each row's collector tracks in the Metal3 channel above the row and its base tracks in the channel below, so every channel held one row's collectors beside the next row's bases, and CR ran beside C8 and C9. On the first extraction the low-mode RF input conductance rose from about 0.5 mS to 1.5 to 1.95 mS. Every odd row is now mirrored, so a channel holds only collector or only base tracks, and CR stands clear of the unit lines. Trials on edited extractions at fast (`signoff sim` with `extracted = "path"` in a copy of the configuration) showed what each coupling cost:

| Netlist at fast | g_low_ms | g_high_ms |
|---|---|---|
| schematic (`--schematic`) | 0.44 to 0.53 | 0.47 to 0.65 |
| first extraction | 1.49 to 1.65 | 2.15 to 2.44 |
| same, base-to-collector capacitors taken out | 1.04 to 1.15 | 1.66 to 1.91 |
| same, CR-to-collector capacitors also taken out | 0.88 to 0.98 | 1.23 to 1.45 |
| same, collector-to-VSS capacitors also taken out | 0.58 to 0.66 | 0.52 to 0.70 |
| extraction with the rows mirrored (built) | 1.00 to 1.11 | 1.41 to 1.65 |

| Coupling in the extraction | First layout | Built |
|---|---|---|
| all base lines to all collector lines | 85.7 fF | 14.5 fF |
| one base line to all collector lines | 2.0 to 9.6 fF | 0.4 to 2.2 fF |
| CR to the unit collector lines | 74.5 fF | 13.6 fF |
| collector lines to VSS | 109 fF | 112 fF |

A VSS shield track beside each collector track was not used, because it would add about as much collector capacitance to VSS as it removes coupling, and that capacitance raises the conductance too.

## Trim readings

The first tt run of the DC sweep of all 32 codes stopped with "ngspice printed no result isense_9". ngspice writes its notes on gmin stepping to stderr, and the bench sent stderr into the same log as the buffered stdout, so a note landed inside a result line. The bench now writes stderr to a log of its own (`NAME.stderr.log`), checks both logs for errors and reads the results from stdout alone.

## Operating points from the settled state

The loop, zbl, rf and trim benches no longer let the solver find their operating point from zero. Each operating point takes two ngspice runs, which `scripts/settle_lib.tcl` writes and checks for the command benches `scripts/loop.tcl`, `scripts/zbl.tcl`, `scripts/rf.tcl` and `scripts/trim.tcl`. Run 1 is the bench's own fixture as a supply-ramp transient: VCC rises in 0.5 us, VDD and every pin that follows it rise from zero after 2 us (over 10 us in the AC benches and 1 us in the trim readings), the run goes on to a flat state at 26 us (14 us in the trim readings) with steps of at most 25 ns, and it ends with `wrnodev`, which writes every node and HBT thermal node as `.ic` lines. Run 2 is the DC or AC deck, started from that state. Each bench prints the distance of its op from the ramp's end on the base line and on X (`op_shift_bl_mv`, `op_shift_x_mv`) and stops with an error past 1 mV. The nodesets of the loop deck are gone.

The two kinds of run 2 differ, because the small-signal models that an `ac` takes from an op found by `optran` are wrong. On the loop bench at tt, high mode, with the op from `.include` of the state and `optran 0 0 0 STEP 10u 0`, the op matched the state to 1 uV, but the loop gain at 1 kHz read 525, 1023 and 855 for steps of 10 ns, 100 ns and 1 us, against 1132 from a Newton op, and the margin 81.7 degrees at the 10 ns step against 71.7 degrees. So the AC benches load the state as `.nodeset` lines at every node and solve the op by Newton with gmin and source stepping, and a transient op, which ngspice would otherwise try last, is limited to 2 ns and voids the run. The trim's DC readings keep the state as `.ic` and hold it 10 us with `optran 0 0 0 100n 10u 0`, because only node voltages and ISENSE are read there. A step of 10 ns gave the same op within 0.1 uV at tt and took twice as long (15 s against 7.6 s).

The production search ramps once, at code 16, which it always reads first, and checks that op against the ramp's end. Every later reading is an op held 10 us from that state with the trim pins at its own code. On commit c7e1939 the search ramped at every code it read, and at tt those readings (codes 8, 12, 14, 15 and 16) agreed with the held ops of the sweep to the six digits that ngspice prints (`signoff sim signoff/sikbias.toml trim --corner tt --at temp=27 --samples 0`). With one ramp a part, a mismatch sample at tt took 86 and 93 s, against 157 s with a ramp a reading, and the nominal run at 27 C with the sweep 366 s (`signoff sim -j 3 signoff/sikbias.toml trim --corner tt --at temp=27 --samples 2`, on the commit that made the change). The 32-code sweep starts from the ramp of code 16, which the search always reads first: the op at code 16 is checked against its ramp, and every other code is an op held 10 us from that state with the trim pins at the new code, at most fifteen steps of 1.56% away. That costs one ramp instead of 32. The unit current before trim at code 16 is taken from the end of that ramp where the corner's supply is the trim supply of 3.3 V, so a part whose code is not 16 no longer runs a transient for it. The verification transient now also gives the supply current of the trimmed part, averaged over the same windows as the unit currents (`idd_ma` in high mode and `idd_low_ma` in low mode), which the row `supply_current_mismatch` judges on 30 mismatch samples at tt.

| Failure | Symptom | Cause | Fix |
|---|---|---|---|
| Ramp with 100 ns steps | "timestep too small" in run 1, rf bench in low mode at tt at 6.8 us (core HBT), and loop bench in low mode at tt moved to -40 C and 3.6 V at 1.7 us (servo_amp's clamp HBT) | the self-heating HBT model stalls at low current when the steps are long | VDD after VCC, as in the startup bench, and steps of at most 25 ns |
| AC after `optran` | loop gain 525 where a Newton op gives 1132, tt | the small-signal models keep the transient op's last step | AC benches solve a Newton op from nodesets at the state |
| Nodesets of the block levels alone (56 nodes) | no op at tt moved to -40 C and 3.6 V, and at ff with bcs passives, 85 C, 3.0 V (gmin and source stepping failed) | the NaN in the dummy HBTs' temperature limiting at the first iteration | nodesets at every node, thermal nodes included; at ff, bcs, 85 C, 3.0 V source stepping then finds the op (BL 0.803782 V, X 1.09013 V, as the ramp) |
| DC sweep of the codes from the settled state | the sweep's first point failed with "Transient op failed, timestep too small" in a core HBT at tt | not found | one held op a code from the code-16 state |

Wall times at tt on a machine shared with other work, one ngspice thread a run (`signoff sim signoff/sikbias.toml BENCH --corner tt`, commit c7e1939 for the new benches):

| Bench at tt | Before | After |
|---|---|---|
| trim at 27 C, with the sweep (`--at temp=27 --samples 0`) | 121 s (commit dcbb7fc) | 445 s: 128 s for five readings, 285 s for the sweep, 28 s for the verification |
| loop, both modes | 36 s (commit dcbb7fc) | 262 s, and 58 to 60 s at tt moved to -40 C |
| zbl | 15 s (CI run on commit d8e8b65) | 128 s |

A Newton op from the nodesets at tt passes through dynamic gmin stepping, because of the NaN at the first iteration, and takes about 35 s, and every `ac` solves its op again, so the loop bench solves six ops and the zbl bench three. One mismatch sample of the trim (search, verification and the units, no sweep) took 157 s (sample 1 of `signoff sim -j 1 signoff/sikbias.toml trim --corner tt --at temp=27 --samples 2`, commit c7e1939), against 53 s a sample (1576 s for 30) in the CI run on commit d8e8b65. Thirty samples then add about 3100 s of simulation, the AC benches about 1800 s over the three corners, and the nine nominal trim runs about 1600 s (five ramps each, and a sweep 200 s longer in the three at 27 C), so a whole CI run on 8 cores would take about 13 minutes more than the 26.9 minutes on commit f7fd311, past the 30 minutes it must stay within. This is an estimate from the times above; no whole CI run was made.

That sample also read a supply current of 5.025 mA in high mode and 5.017 mA in low mode after trim to code 15, against the specification's 5 mA. At tt and code 16 without mismatch the trim bench reads 4.947 mA in high mode and 4.939 mA in low mode (`idd_ma`, `idd_low_ma`, `signoff sim signoff/sikbias.toml trim --corner tt --at temp=27 --samples 0`, commit c7e1939). With the cut follower sink (section "Macro supply current"), the row `supply_current_mismatch` reads 2.854 to 2.964 mA (mean and three sigma of 30 trimmed samples at tt) against 5 mA, and the nominal part 2.915 mA in high mode and 2.651 mA in low mode (`supply_current_high`, `supply_current_low`), in the CI run on commit b55ea76.

### Figures with the extracted op-amp

The benches that this change touches were run once each at the sign-off corners on commit c7e1939, with the extracted servo_amp and array_core (`signoff sim signoff/sikbias.toml BENCH --corner CORNER`, the trim with `--at temp=27 --samples 0`). Every op lay on its ramp's end to the 1 uV that wrnodev writes. The CI run on commit f7fd311, with the schematic op-amp, is given for comparison.

| Figure | tt | slow | fast | CI run on commit f7fd311 |
|---|---|---|---|---|
| servo margin, high and low mode | 71.7 and 71.2 deg | 72.5 and 72.0 deg | 66.7 and 66.3 deg | 68.3 deg least, at fast |
| the same at -40 C, 3.0 and 3.6 V | 64.1 to 65.1 deg | 72.0 to 72.5 deg | 56.0 to 57.5 deg | 55.6 deg least, fast at -40 C, 3.0 V |
| servo crossover | 1.00 to 1.01 MHz | 0.90 MHz | 1.29 to 1.35 MHz | 0.94 to 1.43 MHz |
| base-line impedance, largest to 5 MHz | 3.12 ohm | 3.93 ohm | 2.69 ohm | 4.06 ohm greatest, at slow |
| code chosen by the trim | 16 | 22 | 9 | 16, 22 and 9 |
| mean unit current after trim at 27 C, high and low mode | 1.00015 and 1.00026 mA | 0.99183 and 0.99190 mA | 0.99207 and 0.99224 mA | 0.992 mA least, at slow |
| error before trim, code 16 | +0.015% | -9.31% | +11.31% | -9.3% to +11.3% |
| RFIN conductance in the band, high and low mode | 1.75 to 2.02 and 1.08 to 1.20 mS | 2.09 to 2.39 and 1.20 to 1.32 mS | 1.40 to 1.63 and 0.96 to 1.07 mS | the same |
| supply current after trim, high and low mode, 3.3 V | 4.947 and 4.939 mA | 4.926 and 4.910 mA | 4.899 and 4.896 mA | 4.95 mA at tt (macro) |

The macro bench at tt (`signoff sim -j 1 signoff/sikbias.toml macro --corner tt`) gives a unit error of +0.015% to +0.026%, the modes 0.011% apart, settling 0.52 us after the supply ramp and 1.29 us after a mode change, a supply current of 4.947 mA, and edges within +5.9% and -6.8%, and -11.4% at -40 C, 3.6 V. At slow and fast (`signoff sim -j 1 signoff/sikbias.toml macro --corner slow,fast`, stopped before its two runs at fast moved to 85 C) the unit error is -9.09% and +10.92%, the modes within 0.040%, settling after the supply ramp 2.42 us at slow, settling after a mode change 1.88 us at slow and 1.93 us at slow moved to 3.6 V, the supply current 3.49 and 6.53 mA, and the edges at fast moved to -40 C reach +14.1% and -15.0% (3.6 V). The CI run on commit f7fd311 gave 2.25 us, 1.87 us, +14.1% and -15.0%.

## Model against the transistors

The `model` bench characterises the blocks alone at each corner (the reference, ladder and mirror over every code, temperature and supply, the array with its switches and RF couplings over the base line in each mode, the follower at the working base line, and the servo op-amp at that gate level), writes the model's parameters, then steps all 32 codes in one 72 us transient a mode on the whole macro and runs the model in Icarus at the same codes. The largest per-unit error was 0.234% at tt, 0.242% at slow and 0.391% at fast, at code 0 or 31 (`signoff sim signoff/sikbias.toml model --corner CORNER`, on schematics, about 110 s of wall time a corner). The residue follows the code, because the model holds the mirror and unit ratios at their code-16 values. The whole CI run (`bash .ci/run` in a clean clone on commit f2d919f) gave 0.234%, 0.240% and 0.391% on the extracted core.

**Servo offset read at the wrong output level.** The first fast run gave 2.40% against 2%. The op-amp offset was read where its output crossed 2.0 V, and at fast the output stage tops out near 2.02 V, so the bench read 5.56 mV where the loop works at 0.61 mV. The bench now finds the follower gate that holds the base line where the replica carries IFEED, and reads the offset at that level (1.48 V at fast), which gave the 0.391% above.

**Planted fault.** Trim bits 1 and 2 swapped at the top level leave code 16 untouched, so the function rows and the 32-code trim still pass, but codes such as 2 and 4 trade places. The model row read 3.99% at tt on the patched copy (`signoff sim signoff/sikbias.toml model --corner tt` in a copy with `tests/faults/trim_bits_middle_swapped.patch` applied).

## Yield on the model

`make yield` runs the model bench at tt with 30 mismatch samples, in which each sample characterises the blocks alone and skips the macro sweep, and takes the sigmas from those samples: ISENSE at code 16 3.13% (the reference as the trim sees it through the sense copy), the feed copy against the sense copy 0.19%, the replica 0.68%, each unit about its own sample's mean 0.71%, and the op-amp offset 0.66 mV. It draws 1000 parts with these sigmas on the tt parameters, trims each by the production search, and judges the trimmed mean of the units that are on in both modes. On the run made here (`tclsh scripts/yield.tcl` on `signoff sim -j 4 signoff/sikbias.toml model --corner tt --samples 30`), every part was trimmed in 5 readings, the trimmed mean at 27 C spread from -2.81% to +2.62% in high mode and from -3.11% to +2.87% in low mode (three sigma), and 1000 of 1000 parts lay within 4% at 27 C and within 10% of the PTAT target at -40 and 85 C. These figures come from the model, on schematic sigmas at tt alone.

`make yield` writes the commit it ran on into its report (`run: make yield on commit HASH`), and `make datasheet-table` copies that report into the datasheet, so the datasheet's yield figures are exactly what the target wrote. The figures above were not rerun on the present design. The nominal model run holds two ngspice runs at once (its high-mode and low-mode macro sweeps run side by side in `scripts/model.tcl`) while signoff counts it as one core, so `make yield` gives signoff one core less than `JOBS`, which bounds the ngspice runs to `JOBS` for `JOBS` of 2 or more. The first attempt here (`make yield JOBS=1` on commit dcbb7fc) showed the two sweeps running together and was stopped, because only one ngspice run at a time was free on the machine.

## Choke DC resistance range

The datasheet gives the range of the choke's DC resistance over which the replica keeps the units on target. The macro bench was run at code 16 with `--at rchoke=...`, on the extracted core, and the runs show where the range ends.

| Run | Resistance | Result |
|---|---|---|
| `signoff sim signoff/sikbias.toml macro --corner tt --at rchoke=20,50` | 20 and 50 ohm, tt | unit error within 0.04% and the modes within 0.044%, supply current 4.935 mA |
| `signoff sim signoff/sikbias.toml macro --corner slow,fast --at rchoke=50` | 50 ohm | slow holds (modes 0.013% apart); fast misses, with the modes 6.78% apart and the shift against 8.2 ohm 6.80%, because the ten units draw 13 mA at the untrimmed +11% and COLL falls to about 0.58 V, so the units saturate |
| `signoff sim -j 4 signoff/sikbias.toml macro --corner slow,fast --at rchoke=20,30` (in the CI clone, commit d8e8b65) | 20 and 30 ohm | the DC rows hold at slow and fast (shift at most 0.068%, modes at most 0.053%, at fast 30 ohm), but the mode-edge dip at the fast corner moved to -40 C and 3.0 V reads -25.3% at 20 ohm and -26.6% at 30 ohm against 25% |
| `signoff sim -j 4 signoff/sikbias.toml macro --corner fast --at rchoke=0.2,12` (the same clone) | 0.2 and 12 ohm | every row holds; the cold-fast dip reads -22.9% at 0.2 ohm and -24.1% at 12 ohm (-23.5% at 8.2 ohm in the CI run) |

The dip at the cold-fast crossing grows by about 0.15% an ohm, because the choke's drop lowers COLL and so the headroom of units 0 and 1 while the other units turn on or off. The datasheet gives 0.2 to 12 ohm as the covered range. That crossing at 3.6 V already misses at 8.2 ohm (design review, case 32), so the range is set at 3.0 V and is open with that case.

## Datasheet and its curves

`make datasheet-table RUN=FOLDER` writes every generated table of the README and the datasheet at once (`scripts/datasheet_table.tcl` with `scripts/datasheet_lib.tcl`): the README's verdict, its results for the specification's rows and the project's own, and its key parameters, from `spec/values.csv`; the datasheet's electrical table from the same file; its base-line, RF and DC power tables from the zbl, rf and macro benches' logs in the same folder; and its yield block from the report of `make yield` (`YIELD=FILE`). `values.csv` holds only the figures that a row judges, so the tables of figures without a row at every corner (the VCC currents, the slow and fast VDD currents in each mode, the impedance at BASE0, the RF capacitance and gain) are read from the logs that the same run left. Every block is made before any document is written, so a missing row, figure or marker leaves both documents as they were and the command fails. The verdict names the commit given as `COMMIT`, which is the checked-out commit unless you set it.

The power table needs `idd_high_ma`, `idd_low_ma`, `icc_high_ma` and `icc_low_ma` in the macro bench's log at tt, slow and fast, and fails while the bench does not print them. The figures of the README and the datasheet that are not generated either name their command and commit or were removed.

The curves are drawn by `make plots`, which installs Debian's gnuplot-nox when gnuplot is missing. The temperature curves are the model at each corner's characterised parameters, because the transistor trim runs cover only -40, 27 and 85 C, and the transistor points are drawn over them. The impedance plot carries the 30 ohm limit and the 10 ohm stretch line, the loop plot marks each curve's crossover and margin from the loop bench's own `crossover_mhz` and `pm_deg`, and the layout plots carry a scale bar. The loop and impedance curves were drawn once to check their look from `signoff sim -j 1 signoff/sikbias.toml loop zbl --corner tt,slow,fast --out build/docs_ac` on commit dcbb7fc (`tclsh scripts/plots.tcl build/docs_ac impedance loop`), and the layout plots from `make layout-plot`'s GDS; none of these pictures was committed.

## MODE and TRIM input thresholds

MODE reaches the first inverter of each of the eight switched unit switches, and each TRIM bit one inverter of the same size (PMOS 2/0.45 um, NMOS 1/0.45 um) in `ptat_trim`. `benches/blocks/input_threshold.sp` sweeps both through their 1 kOhm from 0 V to VDD in a DC sweep, with the unit switches biased by `switch_bias` from a PTAT copy of the mirror gate and the base line held at 0.85 V. It prints the threshold where the first inverter's output crosses half the supply, and each input's VDD current at both rails, at the threshold and at 1.8 V. The runs were `make block BENCH=benches/blocks/input_threshold.sp CORNER=tt` and the same at slow and fast, on commit 328ebd0.

| Figure | tt | slow | fast |
|---|---|---|---|
| threshold (`mode_threshold_v`, `trim_threshold_v`) | 1.485 V | 1.334 V | 1.639 V |
| MODE, VDD current at the threshold (`mode_idd_threshold_ma`) | 1.538 mA | 1.026 mA | 2.106 mA |
| MODE at 1.8 V (`mode_idd_1v8_ma`) | 0.501 mA | 0.162 mA | 0.963 mA |
| MODE at 0 V and at VDD (`mode_idd_low_ua`, `mode_idd_high_ua`) | 1.94 and 0.0012 uA | 1.52 and 0.0011 uA | 2.34 and 0.0025 uA |
| one TRIM bit at the threshold (`trim_idd_threshold_ma`) | 0.190 mA | 0.126 mA | 0.261 mA |
| one TRIM bit at 1.8 V (`trim_idd_1v8_ma`) | 0.0626 mA | 0.0203 mA | 0.120 mA |

The two thresholds are the same, because the inverters are the same. The few uA with MODE at 0 V are the switches' own bias paths. The bench covers the unit switches' inputs only, so an input stage added on MODE elsewhere must be added to it.

**Figures in amperes under names in uA and mA.** The first run printed each `meas` result under the name of the converted figure, so the log held `mode_idd_low_ua = 1.94e-06` beside `mode_idd_low_ua = 1.94`. The `meas` results now carry names ending in `_a`, and only the converted figures carry `_ua` and `_ma`.

## Bench run times

Wall time of each run of each bench at each corner in the last whole CI run (`bash .ci/run` in a clean clone with an empty HOME on commit b55ea76, `signoff run` on 8 cores, one ngspice thread a run), from the times of each run's first and last file. The table is written by `tclsh scripts/bench_times.tcl RUN` from that run's folder (`build/signoff/sikbias`); a corner's runs include its moved corners, mismatch samples and, for the trim, its three temperatures.

| Bench | Corner | Runs | Each run | Summed |
|---|---|---|---|---|
| choke | fast | 1 | 104 s | 104 s |
| choke | slow | 1 | 98 s | 98 s |
| choke | tt | 1 | 115 s | 115 s |
| loop | fast | 3 | 67 to 351 s | 495 s |
| loop | slow | 1 | 81 s | 81 s |
| loop | tt | 1 | 350 s | 350 s |
| macro | fast | 4 | 55 to 88 s | 270 s |
| macro | slow | 14 | 55 to 78 s | 875 s |
| macro | tt | 2 | 51 to 99 s | 150 s |
| mismatch | fast | 30 | 24 to 32 s | 839 s |
| mismatch | slow | 30 | 23 to 29 s | 764 s |
| mismatch | tt | 30 | 22 to 29 s | 743 s |
| model | fast | 1 | 241 s | 241 s |
| model | slow | 1 | 233 s | 233 s |
| model | tt | 1 | 234 s | 234 s |
| rf | fast | 1 | 277 s | 277 s |
| rf | slow | 1 | 67 s | 67 s |
| rf | tt | 1 | 281 s | 281 s |
| sequence | fast | 1 | 42 s | 42 s |
| sequence | slow | 1 | 46 s | 46 s |
| sequence | tt | 1 | 55 s | 55 s |
| startup | fast | 2 | 170 to 208 s | 378 s |
| startup | slow | 5 | 160 to 217 s | 1007 s |
| startup | tt | 1 | 162 s | 162 s |
| toggle | fast | 4 | 79 to 84 s | 329 s |
| trim | fast | 3 | 168 to 510 s | 854 s |
| trim | slow | 3 | 148 to 390 s | 692 s |
| trim | tt | 33 | 103 to 367 s | 4002 s |
| zbl | fast | 1 | 191 s | 191 s |
| zbl | slow | 1 | 38 s | 38 s |
| zbl | tt | 1 | 190 s | 190 s |

The spec check of `signoff/sikbias.toml` took 1948 s and its two planted faults 146 s, and the whole CI run took 2305 s (38.4 minutes), over the 30 minutes that it must stay within. The runs add up to about 14,200 s of simulation on 8 cores. Against the run on commit 4935386 (1095 s), the new rows and benches added the 30 trimmed samples of `supply_current_mismatch` at tt (about 3,200 s), ten macro samples at slow for `settle_mode_mismatch` (about 700 s), the re-toggle bench (329 s) and the choke bench (317 s), and the settled-state operating points made the loop, zbl, rf and trim benches longer: a Newton op from the state's nodesets passes through gmin stepping, and the loop bench takes 350 s at tt and fast against 81 s at slow. This stays in `signoff/pending` (`ci_wall_time`); the next step is to solve each AC bench's op once for all its `ac` runs, and to share the trim's ramp between its readings and the sweep at each temperature. The earlier CI run on commit 8529bd4 took 1188 s because every command bench stopped at its first ramp (a clone in a folder with capitals, see below).

**State file in a folder with capitals.** That CI run failed: every loop, zbl, rf and trim run stopped with "cannot read .../loop_high.ic". ngspice lowercases the words of a control line, and `mktemp` had given the clone a folder with capitals, so `wrnodev` wrote its state into a folder that did not exist. The ramp deck now gives `wrnodev` the file's name alone, as ngspice runs in the run's folder, and refuses a name with capitals (`tests/settle_test.tcl`). Every earlier run had used folders in lower case.
