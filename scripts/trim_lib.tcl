# Trim procedure library

namespace eval trim {
    variable codes 32
    variable middle 16
    variable senseTarget 100e-6
    variable stepTime 1.5e-6
    variable startTime 8e-6

    # Mode pin waves: high throughout, or high then low from 10 us
    variable highMode {0 0 2u {vdd}}
    variable stepMode {0 0 2u {vdd} 10u {vdd} 10.01u 0}
}

# Read the result lines that a trim deck echoes
proc trim::parseResults {text} {
    set results [dict create]
    foreach line [split $text \n] {
        if {![regexp {^result ([A-Za-z_][A-Za-z0-9_]*) = (.*)$} [string trim $line] -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "trim: result $name is not a number: '$value'"
        }
        dict set results $name $value
    }
    return $results
}

# Fetch one result or fail
proc trim::require {results name} {
    if {![dict exists $results $name]} {
        error "trim: ngspice printed no result $name"
    }
    return [dict get $results $name]
}

# Collect the sense current of every code from a sweep
proc trim::senseByCode {results} {
    variable codes
    set currents {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend currents [trim::require $results isense_$code]
    }
    return $currents
}

# Pick the code whose sense current lies nearest the target
proc trim::pickCode {currents target} {
    if {[llength $currents] == 0} {
        error "trim: no sense currents to pick from"
    }
    set best -1
    set bestError 0
    set code 0
    foreach current $currents {
        if {![string is double -strict $current]} {
            error "trim: sense current of code $code is not a number: '$current'"
        }
        set distance [expr {abs($current - $target)}]
        if {$best < 0 || $distance < $bestError} {
            set best $code
            set bestError $distance
        }
        incr code
    }
    return $best
}

# Largest step between adjacent codes, as a share of the target
proc trim::largestStep {currents target} {
    set largest 0.0
    for {set code 1} {$code < [llength $currents]} {incr code} {
        set step [expr {abs([lindex $currents $code] - [lindex $currents $code-1]) / $target}]
        if {$step > $largest} {set largest $step}
    }
    return $largest
}

# Check that a verification run repeats the swept current
proc trim::verify {swept verified target tolerance} {
    set difference [expr {abs($verified - $swept) / $target}]
    if {$difference > $tolerance} {
        error [format "trim: verification gave %.4g A against %.4g A swept" $verified $swept]
    }
    return $difference
}

# Header with the corner's models at the temperature and supply given
proc trim::header {headerText temp vdd} {
    set lines {}
    foreach line [split $headerText \n] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {continue}
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {continue}
        lappend lines $line
    }
    if {[llength [lsearch -all -regexp $lines {(?i)^\s*\.lib\s}]] == 0} {
        error "trim: the corner header has no model library"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

# Bench around the macro, shared by every trim deck
proc trim::fixture {modeWave} {
    return "
* Supplies from zero
vdd vdd 0 pwl(0 0 2u {vdd})
vcc vcc 0 pwl(0 0 0.5u {vcc})

* Mode pin
vmode mode_drive 0 pwl($modeWave)
rmode mode_drive mode 1k

xdut vdd 0 vcc coll rfin mode trim0 trim1 trim2 trim3 trim4 isense sikbias

btemp tk 0 v=temper+273.15
.options method=gear reltol=1e-4
"
}

# Trim inputs stepping through every code, one code a step
proc trim::sweepSources {} {
    variable stepTime
    variable startTime
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set width [expr {(1 << $bit) * $stepTime}]
        set delay [expr {$startTime + $width}]
        lappend lines [format "vtrim%d trim_drive%d 0 pulse(0 {vdd} %.6g 10n 10n %.6g %.6g)" \
            $bit $bit $delay [expr {$width - 10e-9}] [expr {2 * $width}]]
        lappend lines "rtrim$bit trim_drive$bit trim$bit 1k"
    }
    return [join $lines \n]
}

# Trim inputs held at one code, following VDD
proc trim::staticSources {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim: code '$code' is outside 0 to 31"
    }
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($code >> $bit) & 1} {
            lappend lines "rtrim$bit vdd trim$bit 1k"
        } else {
            lappend lines "rtrim$bit 0 trim$bit 1k"
        }
    }
    return [join $lines \n]
}

# Control section of the sweep
proc trim::sweepControl {} {
    variable codes
    variable stepTime
    variable startTime
    set stop [expr {$startTime + $codes * $stepTime}]
    set lines [list ".control" "save i(vsense)" [format "tran 10n %.6g" $stop]]
    for {set code 0} {$code < $codes} {incr code} {
        set to [expr {$startTime + ($code + 1) * $stepTime - 20e-9}]
        set from [expr {$to - 0.3e-6}]
        lappend lines [format "meas tran isense_%d avg i(vsense) from=%.6g to=%.6g" $code $from $to]
        lappend lines "echo \"result isense_$code = \$&isense_$code\""
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# Control section of a run at one code, in high mode, then in low mode if asked
proc trim::measureControl {withLow} {
    set lines [list .control "save i(vsense) i(vcoll) v(tk)" \
        [expr {$withLow ? "tran 10n 15u" : "tran 10n 10u"}] \
        "meas tran sense avg i(vsense) from=9u to=10u" \
        "meas tran collector avg i(vcoll) from=9u to=10u" \
        "let unit = collector/10" \
        "let kelvin = v(tk)\[0\]" \
        {echo "result isense = $&sense"} \
        {echo "result unit = $&unit"} \
        {echo "result kelvin = $&kelvin"}]
    if {$withLow} {
        lappend lines "meas tran collector_low avg i(vcoll) from=14u to=15u" \
            "let unit_low = collector_low/2" \
            {echo "result unit_low = $&unit_low"}
    }
    lappend lines .endc
    return [join $lines \n]
}

# Whole deck text
proc trim::deck {title header netlist topLevel loads modeWave sources control} {
    return [join [list "* $title" $header ".include $netlist" ".include $topLevel" ".include $loads" \
        [trim::fixture $modeWave] $sources $control ".end"] \n]
}
