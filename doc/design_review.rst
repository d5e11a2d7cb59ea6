Design review
=============

The plan was reviewed before any circuit was designed. Each reviewer had only the
specification, the plan, the limits and the kit notes, and worked concrete cases
through the plan by hand. A further review ran reduced ngspice decks of the servo
loop. A second reading of the plan later added two cases (17 and 18). The plan was
fixed for every case below, and no limit was eased.

The first circuits changed the plan in two places, and both changes went through
the same kind of review, by a reviewer who had only the specification, the plan and
a description of the changes and who ran reduced decks on the kit models. The
isolation of the mirror outputs (case 17) showed no fault: X feeds 0.13 nA at most
into an unpowered PMOS drain, and both isolation devices leave the PMOS cascodes at
least 1.6 V. The copy of the choke's drop (case 14) showed one minor fault, case 19.

A review of the first landed macro, held by running its decks and one added AC deck,
found cases 20 to 25. Their fixes changed the unit switch, the RF coupling, the
replica and its target, and the bias mirror. Those changes, and the start-up clamp of
the reference, were then reviewed by a reviewer who had only the specification, the
plan, the kit notes, the limits and the built netlists, and who ran reduced copies of
the start-up deck, a DC deck of the reference at 54 conditions and a DC deck of the
replica buffer. It found case 26 and no fault in the clamp at T, the RF return or the
start-up clamp. The feed clamp that mends case 26 was reviewed the same way by a reviewer who had
the specification, the plan, the kit notes, the limits and the built netlists, and who
ran 16 reduced copies of the start-up and macro decks at the crossings. It found cases
27 to 29.

The drawn core and the model were reviewed by running the project's own loop, macro
and zbl benches with the extracted core at crossings of process against passives
that the three sign-off corners don't reach, the model bench at other temperatures
and supplies, and a product-level deck of the macro with DC supplies. It found cases
30 to 32. Their mends (a stronger XREF buffer, switch gates ramped by bias
currents, and a clamp current set by a diode) were then run with the loop, macro,
zbl and startup benches at the six crossings (``make crossings``), and each case
has a row of the project's own at a crossing that ``at`` reaches. Two runs showed no
fault: a plain ``.op`` of the product macro finds its operating point at tt, slow
and fast in both modes, and the model held its per-unit error to 0.43% at -40 C,
0.22% at 85 C, 0.17% at 3.0 V and 0.31% at 3.6 V with parameters characterised at
27 C and 3.3 V (tt).

The choke's DC resistance range in the datasheet was set afterwards by macro runs at
0.2, 12, 20, 30 and 50 ohm (design notes, "Choke DC resistance range"). The replica
holds the DC current to 30 ohm at every corner, and the mode-edge dip at the fast
corner moved to -40 C and 3.0 V passes 25% from 20 ohm, so the datasheet gives 0.2
to 12 ohm. This is a limit of use, stated in the datasheet, and not a new case.

The super source follower that was built for the base-line stretch goal was run at the fast
corner moved to -40 C and the slow corner moved to 85 C, at both supply ends, with the
loop, zbl and macro benches, and at the first of the two with the startup, sequence
and rf benches (design notes, "Base-line impedance stretch goal"). It raised the margin of case 30 by 4 degrees, which still misses at
3.0 V, and left cases 31 and 32 as they were. No reviewer outside these runs has
read it.

The macro as landed with its datasheet (drawn array_core in every macro bench,
servo_amp drawn and signed off alone) was reviewed by a clean-clone CI run with an
empty HOME, by reading the netlists, benches, documents and plots, by short runs of
the project's own decks with added stimuli, and by running the README's commands as
a new user would. It found cases 35 to 41. The plan then gained a section on the
macro's own power, and its split of the follower's current is the fix of cases 36
and 37.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Servo loop at tt. The replica adds about 25 dB after the op-amp, so the
       op-amp's unity-gain frequency falls far below the loop crossover and the
       Miller right-half-plane zero lands below it. The loop oscillates.
     - serious
     - Degenerated input pair for gm2/gm1 of 30 or more at every corner, and a
       nulling resistor above 1/gm2 at the weakest corner.
     - ``loop`` in both modes at every corner; mode steps in ``macro``
   * - 2
     - 10 us supply ramp at the slow corner. The reference starts near VDD = 2 V
       and a plain op-amp slews too slowly to bring the follower gate to 2.4 V
       within 5 us.
     - serious
     - Slew rate of 0.5 V/us or more at the slow corner, and a pre-charge of the
       follower gate during start-up.
     - ``settle_ramp`` at every corner
   * - 3
     - Base-line impedance at tt. The closed loop peaks at 1.34 to 1.5 times the
       follower's own impedance near crossover, inside the 5 MHz band, so 40 mS of
       follower gm gives more than 30 ohm.
     - serious
     - Follower open-loop impedance of 20 ohm or less at the weakest corner, and
       the loop bench prints the peak of 1/\|1+T\|.
     - ``baseline_z`` with a dense sweep; ``loop`` sensitivity peak
   * - 4
     - Trimmed mean with mismatch. The trim reads a copy of IREF and can't see the
       replica's own area draw, so a unit sigma of 3% leaves one part in five
       outside 4% after trim.
     - serious
     - Unit sigma held to 1% (several instances a unit and a base ballast).
     - ``unit_sigma``; ``mean_against_sense`` (mismatch bench)
   * - 5
     - Trim ladder at the middle code. A series ladder is linear in R while IREF
       goes as 1/R, so codes 15 and 16 miss the target by 5 to 7%. A 1 : 8 pair of
       single devices gives IREF a 5% sigma that the trim range can't cover.
     - serious
     - Ladder centred on R0 with code 16 on target (or parallel conductance legs),
       and a 4 : 32 pair.
     - ``function_typical``; the code sweep in ``trim`` at every corner
   * - 6
     - VCC absent or late while VDD is up. The loop rails, the base line rises near
       1.9 V, and every unit takes 15 mA or more when VCC arrives.
     - serious
     - Gate clamp a few hundred millivolts above the working gate voltage.
     - ``sequence``: VDD first, VCC at 50 us in 1 us, removed at 80 us and back
       in 10 us, with the peak unit current, the peak VCC current and the
       recovery as rows
   * - 7
     - Mode change from high to low at the fast corner. The clamps stop 9.5 mA in
       under a nanosecond and the 10 nH choke lifts COLL above VCE 1.6 V.
     - serious
     - Slowed switch edges so that no collector current changes in under 20 ns,
       and COLL loaded with its next stage in every bench.
     - ``vce_mode_edges`` (macro)
   * - 8
     - AC benches. ngspice linearises at the operating point, which can be the
       reference's zero-current state, and the figure is then void.
     - serious
     - Start-up leg that acts at DC. Every AC deck prints IREF from its own
       operating point and fails outside 25% of target.
     - ``loop_reference``, ``zbl_reference``
   * - 9
     - CI time. A 1 ms start-up ramp and faults aimed at the matching row would
       take CI past its 30-minute aim.
     - serious for CI
     - Each ramp is its own transient with a bounded step count, and faults aim at
       short rows.
     - Bench times in the design notes
   * - 10
     - Start-up at the fast corner with a 1 us ramp. With 1 kOhm from X to VCC, X
       reaches 2.3 V before the loop acts and the replica exceeds VCE 1.6 V.
     - serious
     - R_X near 300 ohm, with the op-amp offset held to 1 mV.
     - ``x_startup`` (startup)
   * - 11
     - Trim switches. A 10 um switch is 140 ohm, larger than the smallest ladder
       segment, so one code step becomes 5.5%.
     - serious
     - Switches of 15 ohm or less at the ground end, or parallel legs with a
       switch each.
     - Largest step printed by ``trim`` at every corner
   * - 12
     - Benches can't reach unit currents or the loop break, because the
       collectors join inside the array and the tool probes only labelled nets.
     - serious
     - One collector pin a unit, and an inner level ``sikbias_units`` with the
       loop break and each collector as pins.
     - ``mismatch`` and ``loop`` built on ``sikbias_units``
   * - 13
     - Replica against units. The units pass a series switch that the replica
       lacks, so they sit 0.3 to 0.45% below it.
     - minor
     - The replica gets the same switch, held on, and the same clamp, held off.
     - ``trim_27c``, ``mode_match``
   * - 14
     - Choke resistance. The 8.2 ohm of the choke drops 82 mV in high mode and
       moves the units 0.5 to 1.25% from the replica.
     - minor
     - The replica's collector passes through a copy of each unit's share of the
       choke drop (82 ohm in high mode, 16.4 ohm in low mode), so it runs at the
       units' VCE. A filtered copy of COLL as the target was not used, because a
       300 ohm DC path to COLL loads the driver output at RF.
     - ``function_typical``, ``trim_27c`` at the fast corner, ``mode_match``
   * - 15
     - Baseband impedance at the unit bases is kilohms through the ballast, not
       the near-zero termination of the reference paper (Section III-C).
     - minor
     - Matching comes first. The impedance at a unit base is reported beside the
       base-line figure.
     - ``zbl`` prints ``z_base_max_kohm``
   * - 16
     - Device figures. Beta of npn13G2 is 611 at 1 mA and 27 C, not near 1000, so
       the ballast values and the replica gm in the plan were off.
     - minor
     - Plan corrected from a DC sweep of one device.
     - None beyond the benches above
   * - 17
     - VCC present while VDD is at zero. R_X ties X to VCC, and X is the drain of
       the IFEED PMOS whose n-well sits on VDD, so 1.7 to 4 mA flows from VCC into
       the unpowered VDD rail (a latch-up hazard).
     - serious
     - An NMOS with its gate on VDD in series with each of the IFEED and ISENSE
       outputs, open while VDD is down. A switch in series with R_X was tried
       first and let X reach 2.25 V on a 10 us ramp.
     - ``vcc_idle`` (startup, VCC up 1.5 us before VDD); ``x_startup``
   * - 18
     - Op-amp offset from first-stage mismatch. With I_tail/gm1 of 1 V, a 1%
       mismatch in the load mirror or the degeneration gives 5 mV of offset, or
       1.7% of unit current, which the trim can't see.
     - serious
     - I_tail/gm1 of 0.40 V, and the whole first stage sized for 1 mV sigma
       (0.70 mV over 20 seeds in the block bench).
     - ``mean_against_sense`` (three sigma of the mean unit current against the
       sense current over 30 mismatch samples)
   * - 19
     - A choke with less DC resistance than the 8.2 ohm of the series model, for
       example a parallel-loss choke of the same Q. The copy of the choke drop
       then holds the replica up to 82 mV below the units, and the units run up
       to 2.3% high in high mode at the fast corner, 1.7% apart between modes.
     - minor (no row fails with the specified choke)
     - Fixed by case 22. A filtered copy of COLL as the op-amp's reference alone
       is no fix, because R_X would then carry (VCC - COLL)/R_X, about a quarter
       of the unit current, so R_X's far end moved to a buffered copy as well.
     - The rows of case 22
   * - 20
     - Low mode at 1.95 GHz. An off unit's base is clamped to VSS and is the far
       plate of its 0.5 pF coupling capacitor, so the eight off units load RFIN with
       13.8 mS and burn about 99% of the input power. The gain falls by 11 dB
       between modes.
     - serious
     - The clamp moved to the ballast's line end T, so an off unit is held off at
       DC through its ballast and its base floats at RF. What remains is a change
       of input capacitance (2.4 pF high, 1.1 pF low).
     - ``rf_low_conductance`` (``rf``, at most 1 mS at every corner); gain and
       admittance reported by ``rf``
   * - 21
     - Mode edges. The eight bases swing 0.8 V within nanoseconds and RFIN has no DC
       path, so units 0 and 1 dip by 97% at the high-to-low edge and surge by 44%
       at the low-to-high edge. The settling row averages all ten units and hides
       it.
     - serious
     - A 50 kOhm return to VSS in each rf_couple (5 kOhm on RFIN), a 0.3/20 um
       clamp with a slow gate pull-down, and a slower series-gate pull-up. Mode
       settling grew from 0.34 to about 1.2 us.
     - ``edge_peak`` and ``edge_dip`` (``macro``, within 25% at every corner)
   * - 22
     - Choke with another DC resistance. The fixed copy of the 8.2 ohm drop (case
       14) leaves the units 3.0% high at the fast corner with a 0.2 ohm choke, and
       the modes 1.6% apart. The trim can't see it. This closes case 19.
     - serious
     - The replica's target is the DC level of COLL, through a 200 kOhm and 2 pF
       low-pass that drives only a gate, and a buffer that copies it onto the far
       end of R_X and the op-amp's reference. The fixed copy is gone.
     - ``choke_function_typical``, ``choke_function_corners``,
       ``choke_mode_match`` at 0.2 and 8.2 ohm, and ``choke_shift`` (``macro``)
   * - 23
     - Trimmed mean with mismatch at the fast process. The mean of the units
       against ten times ISENSE spreads to 4.1% (three sigma), because the
       replica's own area draw is damped least where beta is highest. The row ran
       at tt alone.
     - serious
     - The replica is two units in parallel (24 instances, a ballast and a series
       switch for each half) fed with 2 mA, which halves the variance of its own
       draw. The mean-against-sense rows run at every corner in both modes, and
       the whole trim runs with 30 mismatch samples.
     - ``mean_against_sense`` and ``mean_against_sense_low`` (``mismatch``, every
       corner); ``trim_mismatch`` and ``trim_mismatch_low`` (``trim``, tt);
       ``make trim-mismatch`` at slow and fast, recorded in the design notes
   * - 24
     - Base node under RF drive. Each base sees about 20 kOhm through its ballast,
       so rectified base current moves the bias. The ballast drop ranges from 16 to
       277 mV over the corners.
     - minor (no row fails)
     - No redesign, because the ballast serves matching. The bias against RF input
       level is recorded for the datasheet.
     - ``make rf-drive`` (recorded in the design notes); ``zbl`` reports the unit
       base impedance
   * - 25
     - Driver stability. With the benches' collector load the RFIN conductance is
       negative below the band (about -2 mS near 0.75 GHz in high mode), so some
       source impedances would make the stage oscillate.
     - minor (no row fails)
     - No redesign. The lowest conductance from 0.1 to 10 GHz is reported in each
       mode so that the datasheet can name the source admittances to avoid.
     - ``rf`` prints ``g_least_high_ms`` and ``g_least_low_ms``
   * - 26
     - Start-up at ss with resistors, capacitors and HBT at wcs, 85 C, trim code 22,
       1 us supply ramp with VCC already up. Before the loop closes X sits at
       XREF + IFEED x R_X (2.39 mA into 167 ohm, 0.39 V), and the replica buffer,
       whose output stage is driven from a 5 uA first stage, lets XREF overshoot to
       1.40 V while it takes all of IFEED. X reaches 1.64 V for about 55 ns, above
       the VCE limit of 1.6 V. None of the three sign-off corners reaches it.
     - serious
     - A feed clamp in ``replica_load``. IFEED reaches X through an NMOS that is a
       closed switch in operation and a follower before the loop closes, with its
       gate one Vgs of a 1/80 copy plus 12.5 uA through rhigh above XREF. It holds X
       about 0.25 V above XREF, mainly hot. With R_X of 120 ohm (case 27) X now peaks
       at 1.420 V (3.0 V) and 1.487 V (3.6 V). R_X of 125 ohm alone, without the
       clamp, had given 1.603 V.
     - ``x_startup_hot_wcs``: ``startup`` at the slow corner moved to 85 C, both
       supply ends, codes 22 and 31
   * - 27
     - The feed clamp at code 31, 85 C, 3.6 V, 1 us ramp, wcs passives. The clamp
       current is a copy of IREF through rhigh, so it follows the trim code and the
       rhigh spread of 25%. X reached 1.603 V at ss and 1.618 V at ff.
     - serious
     - R_X 120 ohm instead of 150 ohm, so IFEED x R_X is a fifth lower, and RD 14 um
       instead of 19 um. X now peaks at 1.526 V at ss and code 31. The servo offset
       is under 1% of the mismatch spread, so the lower R_X costs 0.05% of the
       mean-against-sense figure.
     - ``x_startup_hot_wcs`` at code 31
   * - 28
     - The feed clamp acting cold, at ff with bcs passives, -40 C. MNS throttles
       IFEED and drives the feed mirror into triode. Its recovery makes the loop
       overshoot: the mean unit current peaked at 1.61 mA against 0.87 mA settled
       (1.21 mA with the clamp shorted), and X fell to 0.1 V.
     - minor (no row fails)
     - A feed diverter, a PMOS from the mirror's feed output ahead of its isolation
       switch to VSS, with its gate on the mirror's cascode gate PC, keeps the mirror
       in saturation. In the startup bench the peak at ff with bcs passives and -40 C
       is now 1.22 mA (1.12 mA without the clamp). The rest is older than the clamp,
       because the loop slews and the buffer can source only 20 uA.
     - ``startup_unit_peak`` at every corner and ``startup_unit_peak_cold_fast``
       at the fast corner moved to -40 C
   * - 29
     - Mode edge at ff with bcs passives, -40 C, 3.0 V, a crossing that the crossings
       run covers only with block benches. ``edge_dip`` reads -27.7% against 25%, the
       same with the clamp shorted.
     - minor
     - The switch gate capacitors grew from 12 to 13.5 um square, so the eight bases
       move more slowly. ``edge_dip`` at the crossing is now -23.5%, and settle_mode
       at slow rose from 1.51 to 1.76 us. The cause is not the feed clamp.
     - ``edge_dip_cold_fast`` and ``edge_peak_cold_fast``: ``macro`` at the fast
       corner moved to -40 C and 3.0 V
   * - 30
     - Servo loop at ff with bcs passives, -40 C, 3.0 and 3.6 V, and at ss with bcs
       passives, -40 C, 3.0 V. The phase margin is 44.1 to 46.4 deg in both modes
       against 50. The replica stage's gain falls as the ballast drop D grows
       against VT, and D runs from 16 mV (cold, bcs) to 277 mV (hot, wcs), so the
       crossover moves from 0.4 to 2.5 MHz and, cold, meets the pole of the
       ballast and the base node. The reduced servo deck of ``make crossings``
       read 53.5 deg at the same crossing, so it does not stand in for the loop.
     - serious
     - The XREF buffer runs at 80 uA with a 15 uA tail, and the follower's sink
       gives up the current (2.53 mA), so the supply current stays. The margin is
       56.2 deg at ss with bcs passives, -40 C, 3.0 V, and at least 66 deg at
       the other crossings where the loop bench finds its operating point. The
       crossover still runs from 0.40 to 2.15 MHz over the crossings, so the
       plan's narrow band stays open in the pending list, as does the loop's
       operating point at ff, 85 C, 3.0 V (design notes, "Crossings").
     - ``servo_pm_cold_fast``: ``loop`` at the fast corner moved to -40 C at
       3.0 and 3.6 V; ``make crossings``
   * - 31
     - Mode change at ss with wcs passives, 85 C, 3.0 V. ``settle_mode`` is
       2.90 us against 2 us. Each switch gate is charged through a 0.3/60 um PMOS
       into a 13.5 um MIM capacitor, so the units that turn on start about 1 us
       after MODE, and the loop is slowest there.
     - serious
     - A new cell, switch_bias, copies IREF into the gate currents of every
       unit switch, and each gate is pre-charged to one Vgs, so the ramp starts
       without a dead time. The units that turn on reach half their current
       0.60 to 1.44 us after MODE over the crossings, and settle_mode at ss with
       wcs passives and 85 C is at most 1.62 us.
     - ``settle_mode_hot_slow``: ``macro`` at the slow corner moved to 85 C at
       3.0 and 3.6 V; ``mode_delay_us`` printed by ``macro``
   * - 32
     - Mode edges at ff with bcs passives, -40 C, 3.6 V. Units 0 and 1 reach
       +30.1% and -30.5% against 25%. ``edge_peak_cold_fast`` and
       ``edge_dip_cold_fast`` run at 3.0 V alone, and the gate drive and the edges
       are larger at 3.6 V.
     - serious
     - The controlled edges of case 31. The macro bench at ff with bcs passives,
       -40 C reads +14.1% and -15.0% at 3.6 V. The cold turn-off then settled
       late (3.12 us at tt, -40 C), because the eight off-going bases fell fast
       at the end of the clamp's square-law turn-on and kicked units 0 and 1
       through RFIN. The clamp now sinks a current that a diode on its gate sets,
       and settle_mode is at most 1.93 us at every corner and crossing.
     - ``edge_peak_cold_fast`` and ``edge_dip_cold_fast``: ``macro`` at the
       fast corner moved to -40 C at 3.0 and 3.6 V
   * - 33
     - Product-level deck with DC supplies at the slow corner, MODE and TRIM driven
       from 3.3 V logic through 1 kOhm while VDD is 3.0 V, RFIN from a 50 ohm source
       through 10 pF. A plain ``.op`` finds the operating point at tt, slow and fast
       in both modes, with the untrimmed errors of the macro bench (+0.01%, -9.09%,
       +10.86%). It failed at slow only after four transients with ``alterparam``
       and ``reset`` in one ngspice session, which is a property of that session.
     - no fault
     - None. The datasheet's section "Simulating the macro" gives the options and
       corner sections that the benches use.
     - a plain ``.op`` deck of the product macro at the next review
   * - 34
     - Model at conditions that it was not compared at: parameters characterised at
       27 C and 3.3 V (tt), transistors at -40 and 85 C and at 3.0 and 3.6 V, all 32
       codes, both modes. The largest per-unit error is 0.43% (-40 C), 0.22% (85 C),
       0.17% (3.0 V) and 0.31% (3.6 V), so the model's temperature and supply terms
       hold.
     - no fault
     - None
     - ``model_agreement`` at every corner; this run repeated at the next review

   * - 35
     - MODE dropped and raised again about 1 us later at ff with bcs passives,
       -40 C, code 9. Unit 0 peaks at +33% at both supply ends against 25%. The
       off-going ballast line ends fall at the clamp's set rate and hold RFIN near
       -23 mV through the couplings. When MODE returns, the clamp path opens within
       nanoseconds, RFIN snaps back and base 0 rises 6.5 mV in 30 ns.
     - serious
     - The clamp is released at a set rate as well, so that no edge of the series
       switch or the clamp is abrupt, whatever state the other edge left. Built:
       the clamp gate falls through a 0.15 uA release sink when MODE returns
       (design notes, "Mode re-toggle"). The three re-toggle rows stay in the
       pending list, because one of their four runs stops at a MODE fall (case 39).
     - ``toggle`` (MODE dropped and raised after 0.5, 1.0, 1.5 and 2.0 us) at the
       fast corner moved to -40 C at 3.0 and 3.6 V, codes 9 and 16: units 0 and 1
       within 25% and COLL under 1.6 V
   * - 36
     - Supply current with mismatch at tt. Twelve trimmed draws give 4.81 to
       5.05 mA, and two exceed 5 mA. The follower's sink mirrors one 5/1 um diode
       253 times, so its current has a 3.3% sigma.
     - serious
     - The sink is cut (case 37) and its reference is built of several instances,
       so that its ratio averages. Built (design notes, "Macro supply current").
     - ``supply_current_mismatch``: ``trim`` with 30 mismatch samples at tt, mean
       and three sigma within 5 mA
   * - 37
     - The macro's own DC power at tt, code 16: 4.95 mA from VDD (16.3 mW) in both
       modes, against the stage's 12.0 mW in high mode and 2.4 mW in low mode. The
       macro is 87% of the low-mode power, so the mode switch saves 34% of the total
       DC power instead of 80%. The follower's 2.53 mA sink, sized for a plain
       follower, is most of it.
     - serious for the mission
     - The follower's feed to MN1 stays the same in both modes, only the sink and
       with it MP2's share is switched with MODE, MP2 keeps the least share that
       holds the base line at the cold-fast crossing, and the feed and sink come
       from one reference of several instances. The replica's 2 mA feed stays.
       Built: feed 0.2 mA behind a cascode, sink 0.25 and 0.5 mA, four-instance
       reference (design notes, "Macro supply current").
     - ``supply_current_high`` (3.0 mA) and ``supply_current_low`` (2.7 mA) at
       tt on ``macro``; the datasheet's table of macro and stage DC power
   * - 38
     - Operating points. The loop and zbl benches find none at ff, 85 C, 3.0 V
       with either passives, and with the extracted servo_amp the trim's reading
       at code 8 fails at fast. An operating point exists at both: a supply sweep
       down from 3.6 V and a ramp transient reach the same state. The solver's
       start from zero fails in the self-heating of a dummy HBT.
     - serious
     - The loop, zbl and rf benches and the trim's readings take their operating
       point from the settled state of a supply-ramp transient run on its own,
       read back in a second run, and check the operating point against that
       state on BL and X within 1 mV. Built (design notes, "Operating points from
       the settled state").
     - servo_amp's extraction in every macro bench; ``loop`` and ``zbl`` at ff
       with bcs and wcs passives, 85 C, 3.0 V; ``make crossings`` to its end
   * - 39
     - A macro transient stopped with "timestep too small" at a mode edge in
       servo_amp's clamp HBT Q1, cold at 3.0 V, at a combination of process and
       passives that neither the sign-off corners nor the crossings hold. Q1 is fed
       about 3 uA, where the kit's self-heating model stalls cold.
     - moderate
     - Q1 is fed about 12 uA (MP8 1.2/10 um). That was not enough. Gate
       capacitors on the stack, a wider current tolerance and an NMOS diode in
       place of Q1 only moved the stop to other runs, the last one naming a unit's
       HBT: the stop comes where the MODE inverters switch. Open, in the pending
       list (design notes, "Clamp copy stack at a mode edge").
     - ``macro`` at the combinations of process and passives at opposite ends,
       cold at 3.0 V; every macro transient of ``make crossings``
   * - 40
     - Mode-change settling margin. settle_mode is 1.87 us at slow, 1.935 us at ss
       with wcs passives, -40 C, 3.6 V, and 1.68 to 1.98 us over six mismatch
       draws at code 22, against 2 us.
     - moderate
     - settle_mode of 1.6 us or less at every corner and crossing. Built: the
       clamp gate pre-charges through the release sink, and the series gate falls
       faster and ramps 25% faster (design notes, "Mode-change settling margin").
     - ``settle_mode_mismatch``: ``macro`` with 10 mismatch samples at slow, at
       most 2 us; settle_mode in ``make crossings``
   * - 41
     - Documents against the run they cite. About twelve README figures differ
       from the run they name, five of seven curves are stale, ``make plots`` needs
       a gnuplot that nothing installs, ``make run`` prints a current in amperes
       under a name in mA, ``make yield`` does not give the datasheet's yield
       figures, the README's verdict and pins come after its results, and the
       datasheet has no application circuit and no input thresholds.
     - moderate
     - Every table of figures in the README and the datasheet is written from the
       run's values.csv by the datasheet's script, the curves are redrawn by a
       target that installs gnuplot-nox, and figures print in the units their
       names say. Built (design notes, "Datasheet and its curves").
     - script tests of the table writer; the run named in the README
   * - 42
     - At slow, 85 C, 3.0 V, MN1 loses headroom under its cascode as the code
       rises, so BL misses the 10 ohm stretch goal at the trimmed code.
     - minor
     - Stated in the datasheet.
     - ``zbl`` at code 16 only
