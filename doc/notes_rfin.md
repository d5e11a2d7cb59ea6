# RF input conductance in low mode

The row `rf_low_conductance` holds the low-mode RFIN conductance (`rf.g_low_ms`, 1.92, 1.95 and 1.98 GHz) to at most 1 mS at every corner. This note records what sets that figure on the extracted array_core and the change that was built. Figures are given as the range over the three frequencies.

## What sets the conductance

In low mode units 2 to 9 are off and their bases float at RF, so each off unit's base-collector capacitance and its 0.5 pF coupling form a feedback capacitance from COLL back to RFIN. With a feedback admittance jωC_f, the input conductance is +ωC_f Im(Av), where Av is the voltage gain from RFIN to COLL. Note the sign. At 1.95 GHz and fast, Av is -2.72 + 0.23j, so Im(Av) is positive and the conductance is positive. Im(Av) is positive because COLL carries more capacitance than resonates with the 10 nH choke, so the collector load is capacitive. Any capacitance added to COLL therefore raises the conductance, and a smaller COLL capacitance lowers it.

The model was checked on the RF bench's own deck at fast, in low mode only, with elements added to or removed from the netlist. The decks were plain ngspice runs of the netlist that `signoff sim` writes into its run folder.

| Change at fast | g_low_ms | Im(Av) at 1.95 GHz |
|---|---|---|
| none (extracted core) | 1.00 to 1.11 | 0.229 |
| 10 fF added from COLL to RFIN | 1.06 to 1.18 | 0.248 |
| 50 fF added from COLL to VSS | 1.14 to 1.26 | 0.299 |
| the ten 50 kOhm RFIN returns removed | 0.77 to 0.88 | 0.229 |
| collectors of units 2 to 9 held at COLL's DC level, no RF | 0.49 to 0.50 | -0.233 |
| every collector held at COLL's DC level | 0.60 | 0 |
| couplings of units 2 to 9 taken off RFIN | 0.15 to 0.17 | 0.112 |

From these runs you can split the 1.05 mS at 1.95 GHz and fast into three parts:

- The feedback through the off units' base-collector capacitance gives about 0.55 mS. It follows Im(Av) at about 3 uS per fF of COLL capacitance, the same as the 0.3 mS that taking out the collector lines' 110 fF to VSS gave.
- The ten DC returns of rf_couple give 0.2 mS, as their 5 kOhm in parallel predicts.
- The on units' own input loss through their couplings gives about 0.4 mS with no feedback at all.

The 10 fF feedback trial raised the conductance by 0.07 mS, more than ωΔC Im(Av) (0.03 mS). The rest comes from the load that the added capacitor puts on COLL, which raises Im(Av).

## Trials

Each trial was run on an edited copy of the RF deck (slow, tt or fast) or through `signoff sim`. A `signoff sim` run reads the netlists in `build/`, so each change was built first with `make netlist layout` and `signoff extract signoff/array_core.toml`.

| Trial | fast | tt | slow | Command |
|---|---|---|---|---|
| extracted core as landed | 1.00 to 1.11 | 1.11 to 1.23 | 1.22 to 1.35 | `signoff sim -j 2 signoff/sikbias.toml rf --corner tt,slow,fast --out /tmp/runs/rfin/base_*` |
| no RFIN returns (deck edit) | 0.77 to 0.88 | 0.91 to 1.03 | 1.03 to 1.16 | `ngspice -b` on the edited deck |
| returns of 200 kOhm in rppd (l 388.4 um, deck edit) | | | 1.11 to 1.24 | `ngspice -b` on the edited deck |
| same, collector lines' capacitance to VSS halved (deck edit) | | | 0.95 to 1.07 | `ngspice -b` on the edited deck |
| same, collector lines' capacitance to VSS taken out (deck edit) | | | 0.78 to 0.89 | `ngspice -b` on the edited deck |
| collector tracks on Metal5 instead of Metal3 (layout) | | | | `make layout`, `signoff extract signoff/array_core.toml` |
| returns of 200 kOhm in rppd (rf_couple.sch) | 0.86 to 0.97 | 0.99 to 1.12 | 1.11 to 1.24 | `signoff sim -j 2 signoff/sikbias.toml rf --corner tt,slow,fast --out /tmp/runs/rfin/ret200_rf` |
| returns of 200 kOhm in rhigh (l 73.5 um, deck edit) | | | 1.06 to 1.19 | `ngspice -b` on the edited deck |
| returns of 500 kOhm in rhigh (l 184 um, deck edit) | | | 1.06 to 1.19 | `ngspice -b` on the edited deck |
| returns of 200 kOhm in rhigh (rf_couple.sch) | 0.84 to 0.95 | 0.95 to 1.07 | 1.06 to 1.19 | `signoff sim -j 2 signoff/sikbias.toml rf --corner tt,slow,fast --out /tmp/runs/rfin/rhigh_rf` |

The Metal5 trial moved every collector track of the array from Metal3 to Metal5, with a via stack at each collector stub. The collector lines' capacitance to VSS went from 112.3 fF to 109.7 fF, so it was not simulated and the layout was left as it was. The capacitance to VSS is not on the channel tracks. It sits at the devices, where the collector pads and stubs run beside the Metal2 emitter straps of every row.

## Failures met

**A trial without returns read 141 mS.** Its first deck lengthened the bar to 97.1 mm instead of deleting it, and the body capacitance of that bar loaded RFIN. The bar was deleted instead.

**A longer rppd return gave back part of what it saved.** The 200 kOhm rppd bar is 388 um long, and its body capacitance added 0.14 pF to RFIN and about 0.05 mS of loss. The same resistance in rhigh is 73.5 um long, shorter than the 50 kOhm rppd bar.

**The hand model's sign.** The model in the form -ωC_f Im(Av) gives a negative conductance for the measured Av. The feedback admittance seen at the input is jωC_f(1 - Av), whose real part is +ωC_f Im(Av).

**The 200 kOhm return fails the mode edges at slow.** With the rhigh returns, `signoff sim -j 2 signoff/sikbias.toml macro loop --corner slow --out /tmp/runs/rfin/rhigh_macro` gave an `edge_dip_pct` of -27.7% (limit 25%) and a `settle_mode_us` of 2.21 us (limit 2 us). The other figures of that run held: `edge_peak_pct` 11.0 to 21.1%, `off_unit_ua` below 0.001 uA and a phase margin of 65.9 to 66.9 degrees. The returns drain the charge that a mode edge pushes onto RFIN four times slower, so units 0 and 1 dip deeper and settle later. The change was reverted.

## What was built

Nothing was built. `design/rf_couple.sch` and `layout/array_core.tcl` are as they were, and the figures of the landed macro stand (1.00 to 1.11, 1.11 to 1.23 and 1.22 to 1.35 mS at fast, tt and slow).

The best figure reached with every other row still met is the landed one. The best figure of any trial is 0.84 to 0.95 (fast), 0.95 to 1.07 (tt) and 1.06 to 1.19 mS (slow), with the 200 kOhm rhigh returns, which fail `edge_dip` and `settle_mode` at slow.

## Open

- Return resistance between 50 and 200 kOhm. The edge rows set the upper bound. A return of about 100 kOhm in rhigh would save about 0.1 mS at every corner, which on its own leaves tt and slow above 1 mS.
- Collector capacitance to VSS at the devices. At about 3 uS per fF, the slow corner needs about 60 fF less on COLL together with a 200 kOhm return, or about 110 fF with the present return. Moving the channel tracks to Metal5 saves only 2.6 fF. A trial should take the collector stubs and pads away from the emitter straps, for example by narrowing the emitter straps next to each collector stub, and measure the capacitance with `signoff extract`.
- The off units' feedback (about 0.55 mS at fast) is the largest part. A lossless way to hold an off unit's base at RF, or to lower its base-collector capacitance, was not found. A clamp in series with a capacitor needs well under 1 ohm to stay below 0.1 mS across eight units.
- The baseline `macro` figures at slow were not rerun in this work, so the margin that the landed returns leave on `edge_dip` and `settle_mode` is not recorded here.
