* sikbias top level

* Inner level with a pin for each collector, the loop break and the collector sense
.subckt sikbias_units VDD VSS VCC RFIN MODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ISENSE
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 CR X OPOUT GATE BL BASE0 COLLSENSE

* Reference and trim
xcore VDD VSS RE IREF ptat_core
xtrim VDD VSS RE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ptat_trim

* Distribution
xmirror VDD VSS IREF ISENSE FEED IAMP IFOL PC FEED_D PG bias_mirror

* Array, replica and ballast
xarray C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 CR
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 TR
+ BASE0 B1 B2 B3 B4 B5 B6 B7 B8 B9 BR VSS array_core

* Unit switches, units 0 and 1 and the replica held on
* The replica has a switch for each of its two ballasts, so each drops what a unit's switch does
xswitch0 VDD VSS VDD BL T0 PB NB NC unit_switch
xswitch1 VDD VSS VDD BL T1 PB NB NC unit_switch
xswitch2 VDD VSS MODE BL T2 PB NB NC unit_switch
xswitch3 VDD VSS MODE BL T3 PB NB NC unit_switch
xswitch4 VDD VSS MODE BL T4 PB NB NC unit_switch
xswitch5 VDD VSS MODE BL T5 PB NB NC unit_switch
xswitch6 VDD VSS MODE BL T6 PB NB NC unit_switch
xswitch7 VDD VSS MODE BL T7 PB NB NC unit_switch
xswitch8 VDD VSS MODE BL T8 PB NB NC unit_switch
xswitch9 VDD VSS MODE BL T9 PB NB NC unit_switch
xswitchr VDD VSS VDD BL TR PB NB NC unit_switch
xswitchr2 VDD VSS VDD BL TR PB NB NC unit_switch

* RF coupling to each unit base
xcouple0 RFIN BASE0 VSS rf_couple
xcouple1 RFIN B1 VSS rf_couple
xcouple2 RFIN B2 VSS rf_couple
xcouple3 RFIN B3 VSS rf_couple
xcouple4 RFIN B4 VSS rf_couple
xcouple5 RFIN B5 VSS rf_couple
xcouple6 RFIN B6 VSS rf_couple
xcouple7 RFIN B7 VSS rf_couple
xcouple8 RFIN B8 VSS rf_couple
xcouple9 RFIN B9 VSS rf_couple

* Replica target, servo op-amp, base-line follower and the switches' gate bias
* Keep these instances after the array, because mismatch is drawn in instance order and a change of their device count would otherwise redraw the array
xload VDD VSS IAMP COLLSENSE X XREF XREF FEED PC FEED_D replica_load
xfollower VDD VSS GATE BL IFOL MODE follower
xamp VDD VSS X XREF OPOUT IAMP servo_amp
xswbias VDD VSS PG PB NB NC switch_bias

* Wire-load estimates
* The base line runs past all eleven switches, about 400 um of Metal2
cwire_bl BL VSS 80f
* X runs from the replica to the mirror, the op-amp and R_X, about 200 um
cwire_x X VSS 40f
* Buffered collector level beside R_X and the op-amp, about 100 um
cwire_xref XREF VSS 20f
* Collector sense from the collector bus to the low-pass, about 200 um
cwire_collsense COLLSENSE VSS 40f
* Sense line to the pad, about 300 um
cwire_sense ISENSE VSS 60f
* Route from the op-amp output to the follower gate, about 100 um
* The op-amp output's own wiring is in the drawn op-amp's extraction, so OPOUT carries no estimate.
cwire_gate GATE VSS 20f
* Mode line to eight switch drivers, about 500 um
cwire_mode MODE VSS 100f
* Switch bias lines past all twelve switches, about 400 um each
cwire_pb PB VSS 80f
cwire_nb NB VSS 80f
cwire_nc NC VSS 80f
.ends sikbias_units

* Product level
.subckt sikbias VDD VSS VCC COLL RFIN MODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ISENSE
xunits VDD VSS VCC RFIN MODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ISENSE
+ COLL COLL COLL COLL COLL COLL COLL COLL COLL COLL X X GATE GATE BL BASE0 COLL sikbias_units
.ends sikbias
