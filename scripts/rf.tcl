#!/usr/bin/env tclsh
# RF input and gain, high and low mode

source [file join [file dirname [info script]] settle_lib.tcl]

# Bench around the macro, ramped from zero supply in run 1 and held at DC in run 2
# The termination that loads.spice puts on rfin is left off the pin, so the source is the only one.
proc fixture {bench mode ramp} {
    return "
[settle::pinDrive $mode $ramp]

* Choke, next stage, RF termination and sense pin
[dict get $bench loads]

* Unit collectors through ammeters
[dict get $bench ammeters]
vcr xr cr 0

* RF source of 50 ohm through a block, with an ammeter at the pin
vsource source 0 dc 0 ac 1
rsource source source_block 50
csource source_block rf_probe 10p
vprobe rf_probe rf_pin 0

xdut vdd 0 vcc rf_pin mode trim0 trim1 trim2 trim3 trim4 isense
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cr xr gate gate bl base0 coll sikbias_units

btemp tk 0 v=temper+273.15
.options method=gear reltol=1e-4
"
}

# Admittance, unit current and gain in the band, then the input conductance from 0.1 to 10 GHz
proc rfControl {label} {
    set lines [list \
        "let iref_error = (i(vsense)/10/(10u*v(tk)/300.15) - 1)*100" \
        {echo "iref_error_pct = $&iref_error"} \
        "ac lin 3 1.92g 1.98g" \
        "let y_in = i(vprobe)/v(rf_pin)" \
        "let g_in = real(y_in)*1000" \
        "let b_in = imag(y_in)*1000" \
        "let c_in = imag(y_in)/(2*pi*real(frequency))*1e12" \
        "let unit0 = mag(i(vc0)/v(rf_pin))*1000" \
        "let unit1 = mag(i(vc1)/v(rf_pin))*1000" \
        "let gain = db(2*v(next)/v(source))"]
    foreach point {0 1 2} {
        lappend lines \
            "let freq_ghz = real(frequency\[$point\])/1e9" \
            "let g_now = g_in\[$point\]" \
            "let b_now = b_in\[$point\]" \
            "let c_now = c_in\[$point\]" \
            "let unit0_now = unit0\[$point\]" \
            "let unit1_now = unit1\[$point\]" \
            "let gain_now = gain\[$point\]" \
            "echo \"rf: $label mode at \$&freq_ghz GHz\"" \
            "echo \"g_${label}_ms = \$&g_now\"" \
            "echo \"b_${label}_ms = \$&b_now\"" \
            "echo \"c_${label}_pf = \$&c_now\"" \
            "echo \"unit_${label}_ms = \$&unit0_now\"" \
            "echo \"unit_${label}_ms = \$&unit1_now\"" \
            "echo \"gain_${label}_db = \$&gain_now\""
    }
    lappend lines \
        "ac dec 100 0.1g 10g" \
        "let g_wide = real(i(vprobe)/v(rf_pin))*1000" \
        "let g_least = vecmin(g_wide)" \
        "let f_least = vecmax((g_wide le g_least) * real(frequency))/1e9" \
        "echo \"g_least_${label}_ms = \$&g_least\"" \
        "echo \"f_least_${label}_ghz = \$&f_least\""
    return $lines
}

proc main {} {
    set bench [settle::bench]
    foreach mode {1 0} label {high low} {
        puts "rf: $label mode"
        lassign [settle::twoRuns [dict get $bench folder] rf_$label "sikbias RF input and gain, $label mode" \
            [dict get $bench header] [dict get $bench netlist] [dict get $bench topLevel] \
            [list fixture $bench $mode] {"save v(bl) v(xr)"} [rfControl $label] {bl bl x xr} nodeset rf] output shifts
        puts $output
        puts [settle::shiftFigures $shifts]
    }
}

if {[catch main message]} {
    puts stderr "rf: $message"
    exit 1
}
