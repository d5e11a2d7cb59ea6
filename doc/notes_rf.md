# Notes on the RF input and the mode edges

An off unit is now held off at DC through its own ballast, and its base floats at RF. The clamp NMOS of each unit_switch sits on the ballast's line end T, the node between the series switch and the ballast, and no longer on the base. The base of an off unit is then the far plate of its 0.5 pF coupling capacitor behind 68 kOhm, so it burns almost none of the RF input, and what remains is a change of input capacitance between the modes. RFIN has a DC return inside the macro (a 50 kOhm rppd in each rf_couple, 5 kOhm in all), and the switch edges are slowed so that the units that stay on ride through a mode change.

unit_switch lost its B port, and rf_couple gained a VSS port. `design/sikbias.spice` and the block benches `switch_unit.sp` and `array_mismatch.sp` follow.

| Device | Before | Now | Reason |
|---|---|---|---|
| MN8, clamp | 4/0.45 um on B | 0.3/20 um on T | about 250 kOhm when on, so an off-going base falls over 200 ns or more |
| MN5, clamp gate pull-down | 2/0.45 um | 0.3/20 um | the clamp releases slowly, and its channel charge drains to VSS and not onto T |
| MP4, series gate pull-up | 0.3/20 um | 0.3/60 um | T rises over about 500 ns, so RFIN moves slowly at the low-to-high edge |
| rf_couple R1, DC return | none | rppd 0.5/97.1 um, 50 kOhm, one per unit | drains the charge that the mode edges push onto RFIN within about 70 ns, and adds 0.2 mS at RF |

## RF bench

`benches/rf.sp` runs each mode from its own operating point. RFIN is fed from 50 ohm through a 10 pF block, with an ammeter at the pin, and COLL carries the benches' choke and next stage. Gain is the transducer gain from the 50 ohm source to the 50 ohm of the next stage, 20 log(2 |V_next| / |V_source|), where V_next is taken from v(coll) through the 10 pF block of the next stage. The project's row holds the low-mode RFIN conductance at 1.92, 1.95 and 1.98 GHz to 1 mS or less. The other figures are reported.

Run with `signoff sim signoff/sikbias.toml rf --corner CORNER`. The range is over the three frequencies, and unit current per volt covers units 0 and 1.

| Figure | tt | slow | fast |
|---|---|---|---|
| RFIN conductance, low mode (row, at most 1 mS) | 0.36 to 0.44 mS | 0.48 to 0.57 mS | 0.24 to 0.32 mS |
| RFIN conductance, high mode | 0.26 to 0.45 mS | 0.50 to 0.72 mS | 0.017 to 0.18 mS |
| RFIN susceptance, high mode | 28.6 to 29.5 mS | 29.7 to 30.6 mS | 27.2 to 28.1 mS |
| RFIN susceptance, low mode | 12.7 to 13.1 mS | 13.3 to 13.7 mS | 12.1 to 12.5 mS |
| Input capacitance, high and low mode | 2.37 and 1.05 pF | 2.46 and 1.10 pF | 2.26 and 1.00 pF |
| Unit RF collector current per volt at RFIN, high mode | 18.6 mS | 17.7 mS | 19.6 mS |
| The same, low mode | 26.4 mS | 24.2 mS | 28.9 mS |
| Transducer gain, high mode | 19.3 to 19.5 dB | 18.6 to 18.8 dB | 20.0 to 20.2 dB |
| Transducer gain, low mode | 12.0 to 12.1 dB | 11.1 to 11.2 dB | 13.0 to 13.0 dB |
| Lowest RFIN conductance 0.1 to 10 GHz, high mode | -2.04 mS at 0.76 GHz | -2.18 mS at 0.74 GHz | -1.91 mS at 0.76 GHz |
| The same, low mode | -0.56 mS at 0.85 GHz | -0.56 mS at 0.83 GHz | -0.55 mS at 0.87 GHz |
| IREF error at the operating point (row, within 25%) | +0.13% | -9.0% | +11.1% |

The same deck on the design before this change (the clamp on the base, no DC return, at tt) gave a low-mode conductance of 13.7 to 13.9 mS, a low-mode gain of 8.3 dB, and the same lowest high-mode conductance (-2.23 mS at 0.76 GHz). The two modes' gains still differ by 7.3 dB (11.2 dB before). The gain moves with the input match, because the input capacitance halves in low mode, and the units' RF current per volt at RFIN is 3 dB higher in low mode through less Miller feedback.

Note that the gains in the review of the first landing (13.3 dB high and 2.1 dB low before the change) lie about 6 dB below the transducer gains of this deck (19.5 and 8.3 dB on the same design). They match the voltage ratio |V_next / V_source|, which is the transducer gain less 6.0 dB.

### Negative input conductance

In high mode RFIN shows a negative conductance of about -2 mS near 0.75 GHz at every corner, and in low mode about -0.56 mS near 0.85 GHz. In the 1.92 to 1.98 GHz band it stays positive. Below the band the benches' collector load (the 10 nH choke beside the 10 pF block into 50 ohm) is inductive, and Miller feedback through the collector-base capacitance then turns the input conductance negative. A source whose admittance has a real part below about 2 mS at those frequencies can make the stage oscillate. The datasheet must name these source impedances. No row covers this, and the design is unchanged.

## Mode edges

The macro bench prints the largest and least current of units 0 and 1 through each mode edge (high to low at 20 us, low to high at 30 us) against the value that unit settles to (`edge_peak_pct`, `edge_dip_pct`). The project's rows hold both within 25% at every corner. Run with `signoff sim signoff/sikbias.toml macro --corner CORNER`.

| Figure | tt | slow | fast |
|---|---|---|---|
| Largest current of units 0 and 1 through the edges (row, within 25%) | +5.8% | +8.1% | +6.4% |
| Least current of units 0 and 1 through the edges (row, within 25%) | -7.3% | -11.1% | -6.2% |
| Settling after a mode change (limit 2 us) | 1.19 us | 1.42 us | 1.00 us |
| Low mode against high mode (limit 3%) | +0.19% | +0.07% | +0.51% |
| Current of each unit that is off | 0.09 nA | 0.09 nA | 0.11 nA |
| Peak COLL through both mode edges (at most 1.6 V) | 1.18 V | 1.19 V | 1.18 V |

Before the change the same figures were +43.3% and -96.6% at tt, with settling after a mode change of 0.34 us. The slower edges cost settling time, and the slow corner keeps 0.58 us of margin.

The block bench of one unit (`make block BENCH=benches/blocks/switch_unit.sp CORNER=tt`) gives these edges at tt:

| Figure | Value |
|---|---|
| Collector current rise, 10 to 90% | 101 ns |
| Collector current fall, 90 to 10% | 112 ns |
| Turn-on to 98% | 1.18 us |
| Turn-off to 1 uA | 0.32 us |
| Largest overlap of series and clamp gate drive | 0.19 V |
| Peak base-line current at turn-off | 3.1 uA |
| Ballast drop when on | 82 mV |

### How the edge figures came down

Each step below was run on a copy of the macro deck at tt with added probes, and gives the largest and least current of unit 0 through the high-to-low and then the low-to-high edge.

| Change | High to low | Low to high |
|---|---|---|
| none (clamp on the base, RFIN without DC return), units 0 and 1 | least -96.6% | largest +43.3% |
| clamp moved to T | 0% and -73.9% | +43.3% and -2.5% |
| clamp on T, 5 kOhm return on RFIN | +21.3% and -60.3% | +19.3% and -19.2% |
| clamp on T, 2 kOhm return on RFIN | +20.6% and -48.1% | +11.2% and -14.9% |
| 5 kOhm return, clamp 0.3/20 um | +2.4% and -5.9% | +19.4% and -22.4% |
| as above, series pull-up 0.3/60 um | +2.4% and -5.9% | +5.8% and -23.4% |
| as above, clamp gate pull-down 0.3/1 um | +2.4% and -5.9% | +5.9% and -24.7% |
| as above, clamp gate pull-down 0.3/20 um (built) | +2.4% and -5.9% | +5.8% and -7.2% |

A DC return alone can't do it. The off-going bases fall with the ballast's time constant of about 20 ns once a strong clamp shorts T, and RFIN follows them through the eight coupling capacitors before any return of 2 kOhm or more acts. Because the base of a unit that stays on follows RFIN through its own 0.5 pF and recovers only through its ballast and its input resistance (about 13 kOhm together), a slope of about 0.6 V/us at RFIN already moves its current by 25% (an estimate from these runs).

## Bias against RF drive

`make rf-drive` runs `benches/rf_drive.sp` through the block runner at tt, high mode. Each level is a transient of 500 ns from the operating point, with a 1.95 GHz sine from 50 ohm through a 10 pF block and a largest step of 20 ps. The figures are averages over the last 100 ns, and the drift of the mean unit current against the 100 ns before shows that the bias has settled. With no drive, BASE0 sits at 0.7849 V and IREF is 0.13% off its target. The current at -30 dBm (1.014 mA) lies 0.36% above the macro bench's high-mode figure (1.011 mA), which comes from the end of a transient from zero supply and not from an operating point.

| Available power | BASE0, DC | Shift of BASE0 | Mean unit current | Drift over the last 100 ns | Peak COLL |
|---|---|---|---|---|---|
| -30 dBm | 0.7847 V | -0.1 mV | 1.014 mA | -0.005% | 1.21 V |
| -25 dBm | 0.7845 V | -0.4 mV | 1.022 mA | -0.001% | 1.28 V |
| -20 dBm | 0.7836 V | -1.2 mV | 1.046 mA | -0.007% | 1.40 V |
| -15 dBm | 0.7801 V | -4.7 mV | 1.111 mA | -0.028% | 1.58 V |
| -10 dBm | 0.7654 V | -19.4 mV | 1.271 mA | -0.038% | 1.78 V |
| -5 dBm | 0.7038 V | -81.0 mV | 1.267 mA | -0.014% | 1.84 V |
| 0 dBm | 0.5400 V | -244.9 mV | 1.021 mA | +0.14% | 1.71 V |

The mean unit current rises by 27% up to -10 dBm through rectification in the base-emitter junctions, and then the ballast drop pulls BASE0 down (245 mV at 0 dBm), so the current falls back to its idle value. Note that COLL swings above the model's VCE limit of 1.6 V from about -15 dBm with the benches' collector load, since the stage's gain of about 19 dB puts +4 dBm into the next stage there.

## Failures met on the way

**Vector element in an echo.** `echo "name = $&vector[$index]"` inside a `foreach` gave "no such variable" and voided the macro run. Each element is now copied into a scalar with `let` before it is echoed.

**Two runs of one bench at once.** A second `signoff sim` of the same bench stopped with "another run is using build/signoff/sikbias.sim.macro". Give each parallel run its own `--out` folder.

**Dip at the clamp's release.** With a weak clamp (0.3/20 um) the low-to-high edge still dipped units 0 and 1 by 23%. The clamp gate fell in about 10 ns, and the clamp's channel charge went onto T, which a weak clamp no longer holds: T went to -0.22 V and the eight bases to -60 mV, which pulled RFIN down by 15 mV. A 0.3/1 um pull-down was not slow enough (the gate still fell in 12 ns). A 0.3/20 um pull-down lets the charge drain to VSS through the channel, and the dip fell to -7.2%.

**Orphan RF termination.** The RF benches feed RFIN from their own source and leave the termination that `benches/loads.spice` puts on rfin unconnected, so that node has no DC path. The sign-off configuration's `rshunt=1e12` covers it, and `benches/rf_drive.sp` sets the same option because the block runner does not.

## Other benches after the change

Every bench that reads unit_switch still meets its rows at tt (`signoff sim signoff/sikbias.toml BENCH --corner tt`).

The mismatch figures are the same as on the design before this change, to the fourth digit (the same bench run on the previous commit). The three-sigma figure of +3.00% against the limit of 3.2% comes from the replica of two units, not from the switches.

| Bench | Figures at tt |
|---|---|
| macro | unit error +1.07% and +1.26%, mode match +0.19%, settling 0 us after the ramp and 1.19 us after a mode change, supply current 4.89 mA |
| loop | phase margin 69.4 and 69.9 degrees, crossover 1.25 and 1.26 MHz, IREF +0.13% |
| zbl | base-line impedance 19.1 ohm at most, unit base 17.2 to 18.3 kOhm |
| startup | unit error +1.07%, X at most 1.55 V, VCC current 0.087 uA with VDD at zero |
| sequence | largest unit current 1.06 mA, largest VCC current 10.6 mA, recovery +1.07% |
| mismatch, 30 samples | unit sigma 0.77% (mean), mean against ten times ISENSE -1.44% to +3.00% (three sigma) |
| trim | code 16, 1.011 mA at 27 C, +0.83% and +1.00% at -40 and 85 C against 1.00 mA x T/300 K |

## Run times

Wall time of the RF bench (`signoff sim signoff/sikbias.toml rf --corner CORNER`), one ngspice thread, with other work on the machine: 16.5 s at tt (alone), 21.2 s at slow and 21.1 s at fast (the two at once). The macro bench took 27 to 29 s at each corner, and `make rf-drive` took 35 minutes for its seven levels at tt.

## Open points

- The kit's rppd model lumps the body capacitance at the two ends, so the distributed RC of the 50 kOhm returns is not simulated. With about 9 fF a resistor, each return is about 2.3 RC time constants long at 1.95 GHz and its real admittance there is about 33 uS rather than 20 uS, so the ten returns add about 0.13 mS more than simulated. The worst low-mode conductance would then be about 0.70 mS (slow). Extraction won't show it either, because the extracted rppd body capacitance reaches neither end. An rhigh return of the same value would be about one fifth as long.
- The review table in the project's design review does not yet carry the results of this change.
- `benches/blocks/array_mismatch.sp` runs (unit sigma 0.52% for seed 1 at tt), but its replica figure now reads +100%, because it compares a replica of two units with one unit.
