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

@@REPAIRS@@

## Bench run times

Wall time of each bench at each corner in the first whole run (`signoff run signoff/sikbias.toml` on 8 cores, one ngspice thread a run), from the start and end times of each run's deck and log. The mismatch bench runs 30 samples a corner and the trim bench three temperatures a corner.

| Bench | tt | slow | fast |
|---|---|---|---|
| macro | 27 s | 29 s | 31 s |
| startup | 89 s | 85 s | 95 s |
| trim (longest of three) | 77 s | 93 s | 101 s |
| mismatch (30 samples, summed) | 252 s | 249 s | 244 s |
| loop | 16 s | 19 s | 21 s |
| zbl | 10 s | 10 s | 13 s |
| sequence (single runs with `signoff sim`, three at once, added after the whole run) | 25 s | 20 s | 25 s |

The spec check took 259 s and the planted fault 25 s of wall time. The whole run needs about 36 minutes of CPU, so a 2-core machine would take about 18 minutes.
