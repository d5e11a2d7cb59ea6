#!/usr/bin/env tclsh
# Base-line impedance, high mode

source [file join [file dirname [info script]] settle_lib.tcl]

# Bench around the macro, ramped from zero supply in run 1 and held at DC in run 2
proc fixture {bench ramp} {
    return "
* Supplies
vdd vdd 0 [settle::level vdd $ramp]
vcc vcc 0 [settle::level vcc $ramp 0 $settle::supplyTime]

* Mode high and trim code 16
vmode mode_drive 0 [settle::level vdd $ramp]
rmode mode_drive mode 1k
rtrim4 mode_drive trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* Choke, next stage, RF termination and sense pin
[dict get $bench loads]

* Test currents into the base line and into one unit base
ibl 0 bl dc 0 ac 1
ibase 0 base0 dc 0 ac 0

xdut vdd 0 vcc rfin mode trim0 trim1 trim2 trim3 trim4 isense
+ coll coll coll coll coll coll coll coll coll coll xr xr gate gate bl base0 coll sikbias_units

btemp tk 0 v=temper+273.15
.options method=gear reltol=1e-4
"
}

# Impedance of the base line, then of one unit base, at the op
set impedanceControl {
    {let iref_error = (i(vsense)/10/(10u*v(tk)/300.15) - 1)*100}
    {echo "iref_error_pct = $&iref_error"}
    {ac dec 100 1 5meg}
    {let z_bl = mag(v(bl))}
    {let z_max = vecmax(z_bl)}
    {let z_5mhz = z_bl[length(z_bl)-1]}
    {wrdata zbl_wave.dat z_bl}
    {echo "z_max_ohm = $&z_max"}
    {echo "z_5mhz_ohm = $&z_5mhz"}
    {alter @ibl[acmag] = 0}
    {alter @ibase[acmag] = 1}
    {ac dec 100 1 5meg}
    {let z_base = mag(v(base0))}
    {wrdata zbase_wave.dat z_base}
    {let z_base_max = vecmax(z_base)/1000}
    {let z_base_min = vecmin(z_base)/1000}
    {echo "z_base_max_kohm = $&z_base_max"}
    {echo "z_base_min_kohm = $&z_base_min"}
}

proc main {} {
    set bench [settle::bench]
    lassign [settle::twoRuns [dict get $bench folder] zbl "sikbias base-line impedance, high mode" \
        [dict get $bench header] [dict get $bench netlist] [dict get $bench topLevel] \
        [list fixture $bench] {"save v(bl) v(xr)"} $::impedanceControl {bl bl x xr} nodeset zbl] output shifts
    puts $output
    puts [settle::shiftFigures $shifts]
}

if {[catch main message]} {
    puts stderr "zbl: $message"
    exit 1
}
