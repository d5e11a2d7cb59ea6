#!/usr/bin/env tclsh
# Datasheet plots

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff sikbias]}]]
set curves {temperature trim impedance loop startup mode_step mismatch}
set chosen [lrange $argv 1 end]
foreach name $chosen {
    if {$name ni $curves} {
        puts stderr "plots: no curve $name; the curves are [join $curves {, }]"
        exit 1
    }
}
if {[llength $chosen] == 0} {
    set chosen $curves
}
set out [file join $root doc plots]
set work [file join $root build plots]
file mkdir $out $work
set corners {tt slow fast}
set colours {tt "#1f5fbf" slow "#c0392b" fast "#2e8b3a"}
set terminal "set terminal pngcairo size 900,520 font 'sans,10'"

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc need {path} {
    if {![file readable $path]} {
        fail "missing $path; give the folder of a whole signoff run"
    }
    return $path
}

proc slurp {path} {
    set channel [open [need $path]]
    set text [read $channel]
    close $channel
    return $text
}

# Read one figure that a bench printed as NAME = VALUE, exactly once
proc figure {path name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\$" [slurp $path]]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        fail "$path holds [expr {[llength $values] / 2}] readable values of $name, not one"
    }
    return [lindex $values 1]
}

proc gnuplot {name script} {
    puts "plots: $name"
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot failed on $name: $message"
    }
}

proc draw {name} {
    return [expr {$name in $::chosen}]
}

# Crossover and margin in each mode, as the loop bench printed them
proc loopFigures {path} {
    set figures [dict create]
    set mode ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^mode_high = ([01])$} $line -> high]} {
            set mode [expr {$high ? "high" : "low"}]
        } elseif {[regexp {^(crossover_mhz|pm_deg) = (\S+)$} $line -> name value]} {
            if {$mode eq "" || [dict exists $figures $mode $name] || ![string is double -strict $value]} {
                fail "$path gives $name = $value out of turn or twice"
            }
            dict set figures $mode $name $value
        }
    }
    foreach mode {high low} {
        foreach name {crossover_mhz pm_deg} {
            if {![dict exists $figures $mode $name]} {fail "$path has no $name in $mode mode"}
        }
    }
    return $figures
}

proc colour {corner} {
    return [dict get $::colours $corner]
}

proc bench {name corner {file ""}} {
    set folder [file join $::run spec $name $corner]
    return [expr {$file eq "" ? $folder : [need [file join $folder $file]]}]
}

# Log of a bench run: run.log for a deck, command.log for a command bench
proc benchLog {name corner} {
    set folder [bench $name $corner]
    set logs [lmap file {run.log command.log} {
        expr {[file exists [file join $folder $file]] ? [file join $folder $file] : [continue]}
    }]
    if {[llength $logs] != 1} {
        fail "missing [file join $folder run.log] (or command.log); give the folder of a whole signoff run"
    }
    return [lindex $logs 0]
}

# Start a pair of panels against log frequency
proc frequencyPanels {file title} {
    return "set terminal pngcairo size 1100,440 font 'sans,10'
set output '[file join $::out $file]'
set multiplot layout 1,2 title '$title'
set logscale x
set format x '10^{%L}'
set grid
set xlabel 'frequency (Hz)'"
}

proc writeData {name lines} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Mean unit current against temperature, model curves with the transistor trim points
if {[draw temperature]} {
    set model [file join $work curves.vvp]
    if {[catch {exec iverilog -g2012 -o $model [file join $root model sikbias_model.sv] \
            [file join $root model sikbias_model_curves.sv]} message]} {
        fail "iverilog failed on the curves harness: $message"
    }
    set panels {}
    foreach corner $corners {
        set params [bench model $corner model_params.txt]
        set vdd [lindex [regexp -inline -line {^char_vdd\s+(\S+)} [slurp $params]] 1]
        set log27 [bench trim ${corner}_temp_27 command.log]
        set code [figure $log27 code]
        if {[catch {exec vvp -n $model +params=$params +vdd=$vdd +code=$code} output]} {
            fail "the model failed at $corner: $output"
        }

        # Split the output into its four curves, which come in the harness's order even when both codes are 16
        set curves {}
        set previous ""
        foreach {line mode curveCode temp current} [regexp -all -inline -line {^curve (high|low) (\d+) (-?\d+) (\S+)$} $output] {
            if {"$mode $curveCode" ne $previous} {
                lappend curves {}
                set previous "$mode $curveCode"
            }
            lset curves end [concat [lindex $curves end] [list "$temp [expr {$current / 1000.0}]"]]
        }
        if {[llength $curves] != 4} {fail "the model gave [llength $curves] curves at $corner, not 4"}
        set series {}
        foreach curve $curves name {high_16 low_16 high_trimmed low_trimmed} style {
            "lw 2 dt 2" "lw 1 dt 3" "lw 2" "lw 1 dt 4"} title [list "high mode, code 16" "low mode, code 16" \
            "high mode, code $code" "low mode, code $code"] {
            if {[llength $curve] != 26} {fail "the model gave [llength $curve] temperatures at $corner, not 26"}
            set file [writeData temperature_${corner}_$name.dat $curve]
            lappend series "'$file' using 1:2 with lines $style lc rgb '[colour $corner]' title '$title'"
        }

        # Transistor points: trimmed mean at -40, 27 and 85 C, and code 16 at 27 C
        set points {}
        foreach temp {-40 27 85} {
            set log [bench trim ${corner}_temp_$temp command.log]
            set error [figure $log mean_error_pct]
            lappend points "$temp [expr {(1 + $error / 100.0) * ($temp + 273.15) / 300.15}]"
        }
        set untrimmed [expr {1 + [figure $log27 untrimmed_error_pct] / 100.0}]
        set trimmedFile [writeData temperature_${corner}_trimmed.dat $points]
        set untrimmedFile [writeData temperature_${corner}_untrimmed.dat [list "27 $untrimmed"]]
        lappend series "'$trimmedFile' using 1:2 with points pt 7 ps 1.2 lc rgb 'black' title 'transistors, code $code, high'"
        lappend series "'$untrimmedFile' using 1:2 with points pt 6 ps 1.2 lc rgb 'black' title 'transistors, code 16, high'"
        lappend series "(x + 273.15)/300.15 with lines dt 1 lc rgb 'gray' title 'target T/300 K'"
        lappend panels "set title '$corner, [format %.1f $vdd] V'
    plot \[-40:85\] [join $series {, }]"
    }
    gnuplot "unit current against temperature" "set terminal pngcairo size 1200,440 font 'sans,9'
    set output '[file join $out temperature.png]'
    set multiplot layout 1,3 title 'Mean unit current against temperature, before trim (code 16) and after trim'
    set xlabel 'temperature (C)'
    set ylabel 'mean unit current (mA)'
    set yrange \[0.65:1.45\]
    set grid
    set key bottom right font 'sans,8'
    [join $panels \n]
    unset multiplot"
}

# ISENSE against code at 27 C and 3.3 V
if {[draw trim]} {
    set series {}
    foreach corner $corners {
        set log [bench trim ${corner}_temp_27 command.log]
        set points [regexp -all -inline -line {^isense_code(\d+)_ua = (\S+)$} [slurp $log]]
        if {[llength $points] != 96} {
            fail "$log holds [expr {[llength $points] / 3}] codes, not 32"
        }
        set lines {}
        foreach {line code current} $points {
            lappend lines "[scan $code %d] $current"
        }
        set file [writeData trim_$corner.dat $lines]
        lappend series "'$file' using 1:2 with linespoints pt 7 ps 0.6 lc rgb '[colour $corner]' title '$corner, code [figure $log code]'"
    }
    gnuplot "trim transfer" "$terminal
    set output '[file join $out trim_transfer.png]'
    set title 'ISENSE against trim code at 27 C and 3.3 V, each process corner'
    set xlabel 'trim code'
    set ylabel 'ISENSE (uA)'
    set grid
    set key top left
    set arrow from 0,100 to 31,100 nohead dt 2
    set label 'target 100 uA' at 0.5,100 offset 0,0.7 left
    plot [join $series {, }]"
}

# Base-line and base-node impedance against frequency
if {[draw impedance]} {
    set line {}
    set base {}
    foreach corner $corners {
        set line_file [bench zbl $corner zbl_wave.dat]
        set base_file [bench zbl $corner zbase_wave.dat]
        lappend line "'$line_file' using 1:2 with lines lw 2 lc rgb '[colour $corner]' title '$corner'"
        lappend base "'$base_file' using 1:(\$2/1000) with lines lw 2 lc rgb '[colour $corner]' title '$corner'"
    }
    gnuplot "impedance" "[frequencyPanels impedance.png {Impedance against frequency, high mode, trim code 16}]
    set key top left
    set title 'base line BL'
    set ylabel '|Z| (ohm)'
    set yrange \[0:45\]
    set arrow 1 from 1,30 to 5e6,30 nohead dt 2
    set arrow 2 from 1,10 to 5e6,10 nohead dt 3
    set label 1 'limit 30 ohm' at 2,30 offset 0,0.7 left
    set label 2 'stretch goal 10 ohm' at 2,10 offset 0,0.7 left
    plot \[1:5e6\] [join $line {, }]
    unset arrow
    unset label
    set title 'unit base BASE0'
    set ylabel '|Z| (kOhm)'
    set autoscale y
    set key bottom left
    plot \[1:5e6\] [join $base {, }]
    unset multiplot"
}

# Loop gain and phase in both modes
if {[draw loop]} {
    set gain {}
    set phase {}
    set marks {}
    foreach corner $corners {
        set figures [loopFigures [benchLog loop $corner]]
        foreach mode {high low} style {"lw 2" "lw 1 dt 2"} {
            set file [bench loop $corner loop_$mode.dat]
            set crossover [dict get $figures $mode crossover_mhz]
            set margin [dict get $figures $mode pm_deg]
            set title [format "%s, %s: %.2f MHz, %.1f deg" $corner $mode $crossover $margin]
            lappend gain "'$file' using 1:2 with lines $style lc rgb '[colour $corner]' title '$title'"
            lappend phase "'$file' using 3:4 with lines $style lc rgb '[colour $corner]' notitle"

            # Mark the crossover at 0 dB and the phase there, margin above -180 deg
            set markFile [writeData loop_${corner}_$mode.dat [list "[expr {$crossover * 1e6}] 0 [expr {$margin - 180}]"]]
            lappend marks $markFile [colour $corner]
        }
    }
    set gainMarks {}
    set phaseMarks {}
    foreach {file markColour} $marks {
        lappend gainMarks "'$file' using 1:2 with points pt 7 ps 1 lc rgb '$markColour' notitle"
        lappend phaseMarks "'$file' using 1:3:(0):(-180-\$3) with vectors nohead dt 3 lc rgb '$markColour' notitle"
        lappend phaseMarks "'$file' using 1:3 with points pt 7 ps 1 lc rgb '$markColour' notitle"
    }
    gnuplot "loop gain" "[frequencyPanels loop.png {Servo loop gain, trim code 16: crossover and phase margin of each curve}]
    set key bottom left font 'sans,8'
    set title 'gain, dots at the crossover'
    set ylabel 'loop gain (dB)'
    set arrow 1 from 1e3,0 to 1e8,0 nohead lc rgb 'black'
    plot \[1e3:1e8\] [join [concat $gain $gainMarks] {, }]
    unset arrow 1
    set title 'phase, the margin from -180 deg at each crossover'
    set ylabel 'phase (deg)'
    set arrow 1 from 1e3,-180 to 1e8,-180 nohead dt 2 lc rgb 'black'
    set label 1 '-180 deg' at 1.5e3,-180 offset 0,0.7 left
    plot \[1e3:1e8\] [join [concat $phase $phaseMarks] {, }]
    unset multiplot"
}

# Start-up on the three ramps
if {[draw startup]} {
    set panels {}
    foreach ramp {1us 10us 1ms} scale {1e6 1e6 1e3} unit {us us ms} {
        set series {}
        foreach corner $corners {
            set file [bench startup $corner startup_$ramp.dat]
            lappend series "'$file' using (\$1*$scale):2 with lines lw 2 lc rgb '[colour $corner]' title '$corner'"
        }
        set file [bench startup tt startup_$ramp.dat]
        lappend series "'$file' using (\$3*$scale):4 axes x1y2 with lines dt 2 lc rgb 'gray' title 'VDD, tt'"
        lappend panels "set title '[string map {us " us" ms " ms"} $ramp] ramp'
    set xlabel 'time ($unit)'
    plot [join $series {, }]"
    }
    gnuplot "start-up" "set terminal pngcairo size 1200,420 font 'sans,9'
    set output '[file join $out startup.png]'
    set multiplot layout 1,3 title 'Mean unit current through supply ramps from zero, high mode, trim code 16'
    set ylabel 'mean unit current (mA)'
    set y2label 'VDD (V)'
    set ytics nomirror
    set y2tics
    set yrange \[0:1.8\]
    set y2range \[0:4\]
    set grid
    set key bottom right font 'sans,8'
    [join $panels \n]
    unset multiplot"
}

# Units 0 and 1 through both mode edges
if {[draw mode_step]} {
    set fall {}
    set rise {}
    foreach corner $corners {
        set file [bench macro $corner macro_wave.dat]
        foreach unit {0 1} column {10 12} style {"lw 2" "lw 1 dt 2"} {
            set x [expr {$column - 1}]
            lappend fall "'$file' using ((\$$x-20e-6)*1e6):(\$$column) with lines $style lc rgb '[colour $corner]' title '$corner, unit $unit'"
            lappend rise "'$file' using ((\$$x-30e-6)*1e6):(\$$column) with lines $style lc rgb '[colour $corner]' title '$corner, unit $unit'"
        }
    }
    gnuplot "mode step" "set terminal pngcairo size 1100,440 font 'sans,10'
    set output '[file join $out mode_step.png]'
    set multiplot layout 1,2 title 'Units 0 and 1 through the mode edges, trim code 16'
    set grid
    set xlabel 'time after the MODE edge (us)'
    set ylabel 'unit current (mA)'
    set yrange \[0.5:1.5\]
    set key bottom right font 'sans,8'
    set title 'high to low'
    plot \[-0.5:4\] [join $fall {, }]
    set title 'low to high'
    plot \[-0.5:4\] [join $rise {, }]
    unset multiplot"
}

# Mismatch spread of the units and of the trimmed mean
if {[draw mismatch]} {
    set series {}
    foreach corner $corners {
        set lines {}
        set folders [glob -nocomplain -types d [file join $run spec mismatch ${corner}_sample_*]]
        foreach folder $folders {
            set units [regexp -all -inline -line {^mismatch: unit (\d) (\S+)$} [slurp [file join $folder run.log]]]
            if {[llength $units] != 30} {fail "$folder holds [expr {[llength $units] / 3}] unit currents, not 10"}
            set sum 0.0
            foreach {line unit current} $units {set sum [expr {$sum + $current}]}
            set mean [expr {$sum / 10}]
            foreach {line unit current} $units {lappend lines [expr {($current / $mean - 1) * 100}]}
        }
        if {[llength $folders] < 2} {fail "the run holds [llength $folders] mismatch samples at $corner"}
        set file [writeData units_$corner.dat $lines]
        lappend series "'$file' using (bin(\$1)):(1) smooth frequency with steps lw 2 lc rgb '[colour $corner]' title '$corner, [llength $folders] samples'"
    }
    set trimmed {}
    set folders [glob -nocomplain -types d [file join $run spec trim tt_temp_27_sample_*]]
    foreach folder $folders {
        set log [file join $folder command.log]
        lappend trimmed "[figure $log mean_ma] [figure $log mean_low_ma]"
    }
    if {[llength $folders] < 2} {fail "the run holds [llength $folders] trim mismatch samples at tt"}
    set trimmedFile [writeData trimmed_tt.dat $trimmed]
    gnuplot "mismatch" "set terminal pngcairo size 1100,440 font 'sans,10'
    set output '[file join $out mismatch.png]'
    set multiplot layout 1,2 title 'Mismatch spread'
    set grid
    set style fill transparent solid 0.2
    set title 'each unit against its sample mean, high mode, code 16'
    set xlabel 'unit current error (%)'
    set ylabel 'units'
    set key top left
    binwidth = 0.5
    bin(x) = binwidth*floor(x/binwidth) + binwidth/2
    plot [join $series {, }]
    set title 'trimmed mean at 27 C, tt, [llength $folders] samples'
    set xlabel 'trimmed mean (mA)'
    set ylabel 'samples'
    set yrange \[0:10\]
    binwidth = 0.005
    set boxwidth binwidth
    set arrow 1 from 0.96, graph 0 to 0.96, graph 1 nohead dt 2
    set arrow 2 from 1.04, graph 0 to 1.04, graph 1 nohead dt 2
    set label 1 'limit 0.96 mA' at 0.96, graph 0.96 offset 0.5,0 left
    set label 2 'limit 1.04 mA' at 1.04, graph 0.96 offset -0.5,0 right
    plot \[0.95:1.05\] '$trimmedFile' using (bin(\$1)):(1) smooth frequency with boxes lc rgb '#1f5fbf' title 'ten units, high mode', \
         '' using (bin(\$2)):(1) smooth frequency with steps lw 2 lc rgb '#c0392b' title 'units 0 and 1, low mode'
    unset multiplot"
}

puts "plots: written to $out from $run"
