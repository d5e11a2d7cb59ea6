#!/usr/bin/env tclsh
# Datasheet plots

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root doc plots]
file mkdir $out

proc need {path} {
    if {![file readable $path]} {
        puts stderr "plots: missing $path; run the benches first (make plots does)"
        exit 1
    }
    return $path
}

proc gnuplot {script} {
    puts "plots: gnuplot"
    if {[catch {exec gnuplot << $script} message]} {
        puts stderr "plots: gnuplot failed: $message"
        exit 1
    }
}

set sim [file join $root build signoff]
set terminal "set terminal pngcairo size 800,480 font 'sans,10'"

# Plot start-up and mode steps at tt
set wave [need [file join $sim sikbias.sim.macro spec macro tt macro_wave.dat]]
puts "plots: macro waveforms"
gnuplot "$terminal
set output '[file join $out macro_tt.png]'
set title 'Start-up, high, low and high mode at tt (3.3 V, 27 C), trim code 16'
set xlabel 'time (us)'
set ylabel 'unit current (mA)'
set y2label 'VDD, MODE (V)'
set ytics nomirror
set y2tics
set yrange \[0:1.2\]
set y2range \[0:4\]
set key bottom right
plot '$wave' using (\$1*1e6):2 with lines lw 2 title 'mean of ten units', \
     '' using (\$3*1e6):4 with lines lw 2 title 'mean of units 0 and 1', \
     '' using (\$5*1e6):6 axes x1y2 with lines dt 2 title 'VDD', \
     '' using (\$7*1e6):8 axes x1y2 with lines dt 3 title 'MODE'"

# Plot loop gain in both modes at tt
set high [need [file join $sim sikbias.sim.loop spec loop tt loop_high.dat]]
set low [need [file join $sim sikbias.sim.loop spec loop tt loop_low.dat]]
puts "plots: loop gain"
gnuplot "$terminal
set output '[file join $out loop_tt.png]'
set title 'Servo loop gain at tt (3.3 V, 27 C)'
set logscale x
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB)'
set y2label 'phase (deg)'
set ytics nomirror
set y2tics
set grid
plot '$high' using 1:2 with lines lw 2 title 'gain, high mode', \
     '$low' using 1:2 with lines dt 2 title 'gain, low mode', \
     '$high' using 3:4 axes x1y2 with lines lw 2 title 'phase, high mode', \
     '$low' using 3:4 axes x1y2 with lines dt 2 title 'phase, low mode'"

# Plot the trim transfer at every corner from the last whole run
set series {}
foreach corner {tt slow fast} {
    set log [need [file join $sim sikbias spec trim ${corner}_temp_27 command.log]]
    set data [file join $root build plots trim_$corner.dat]
    file mkdir [file dirname $data]
    set channel [open $log]
    set text [read $channel]
    close $channel
    set points [regexp -all -inline -line {^isense_code(\d+)_ua = (\S+)$} $text]
    if {[llength $points] != 96} {
        puts stderr "plots: $log holds [expr {[llength $points] / 3}] codes, not 32"
        exit 1
    }
    set channel [open $data w]
    foreach {line code current} $points {
        puts $channel "[scan $code %d] $current"
    }
    close $channel
    lappend series "'$data' using 1:2 with linespoints title '$corner'"
}
puts "plots: trim transfer"
gnuplot "$terminal
set output '[file join $out trim_transfer.png]'
set title 'ISENSE against trim code at 27 C and 3.3 V, each process corner'
set xlabel 'trim code'
set ylabel 'ISENSE (uA)'
set grid
set key top left
set arrow from 0,100 to 31,100 nohead dt 2
plot [join $series {, }]"
puts "plots: written to $out"
