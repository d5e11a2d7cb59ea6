#!/usr/bin/env tclsh
# Servo loop gain, high and low mode

source [file join [file dirname [info script]] settle_lib.tcl]

# Bench around the macro, ramped from zero supply in run 1 and held at DC in run 2
proc fixture {bench mode ramp} {
    return "
[settle::pinDrive $mode $ramp]

* Choke, next stage, RF termination and sense pin
[dict get $bench loads]

* Loop broken between the op-amp output and the follower gate
vinj gate opout dc 0 ac 1
iinj 0 gate dc 0 ac 0

xdut vdd 0 vcc rfin mode trim0 trim1 trim2 trim3 trim4 isense
+ coll coll coll coll coll coll coll coll coll coll xr xr opout gate bl base0 coll sikbias_units

btemp tk 0 v=temper+273.15
.options method=gear reltol=1e-4
"
}

# Loop gain from voltage and current injection at the op
proc loopControl {mode label} {
    return [list \
        "let iref_error = (i(vsense)/10/(10u*v(tk)/300.15) - 1)*100" \
        {echo "iref_error_pct = $&iref_error"} \
        "ac dec 40 1k 1g" \
        "set voltage_plot = \$curplot" \
        "let loop_voltage = -v(opout)/v(gate)" \
        "alter @vinj\[acmag\] = 0" \
        "alter @iinj\[acmag\] = 1" \
        "ac dec 40 1k 1g" \
        "let loop_current = i(vinj)/(1 - i(vinj))" \
        "let loop_voltage = {\$voltage_plot}.loop_voltage" \
        "let loop = (loop_voltage*loop_current - 1)/(loop_voltage + loop_current + 2)" \
        "let loop_mag = mag(loop)" \
        "let loop_phase = cph(loop)*180/pi" \
        "meas ac crossover when loop_mag=1 fall=1" \
        "meas ac phase_cross find loop_phase at=crossover" \
        "let margin = 180 + phase_cross" \
        "let loop_dc = loop_mag\[0\]" \
        "let sensitivity = vecmax(1/mag(1 + loop))" \
        "let crossover_mhz = crossover/1e6" \
        "let loop_db = db(loop)" \
        "wrdata loop_$label.dat loop_db loop_phase" \
        "echo \"mode_high = $mode\"" \
        {echo "loop_dc_gain = $&loop_dc"} \
        {echo "crossover_mhz = $&crossover_mhz"} \
        {echo "pm_deg = $&margin"} \
        {echo "sensitivity_peak = $&sensitivity"}]
}

proc main {} {
    set bench [settle::bench]
    set probes {bl bl x xr}
    foreach mode {1 0} label {high low} {
        puts "loop: $label mode"
        lassign [settle::twoRuns [dict get $bench folder] loop_$label "sikbias servo loop gain, $label mode" \
            [dict get $bench header] [dict get $bench netlist] [dict get $bench topLevel] \
            [list fixture $bench $mode] {"save v(bl) v(xr)"} [loopControl $mode $label] $probes nodeset loop] output shifts
        puts $output
        puts [settle::shiftFigures $shifts]
    }
}

if {[catch main message]} {
    puts stderr "loop: $message"
    exit 1
}
