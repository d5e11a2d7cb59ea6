# Trim procedure library

source [file join [file dirname [info script]] settle_lib.tcl]

namespace eval trim {
    variable codes 32
    variable middle 16
    variable senseTarget 100e-6
    variable trimVdd 3.3

    # Widest distance of the trimmed reading from the target, as a share of the target (one step)
    variable window 0.016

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

# Check one reading of the sense current and return it
proc trim::checkReading {code current} {
    if {$current eq ""} {
        error "trim: reading of code $code is empty"
    }
    if {![string is double -strict $current] || [string match -nocase *nan* $current]
            || [string match -nocase *inf* $current]} {
        error "trim: reading of code $code is not a number: '$current'"
    }
    if {$current <= 0} {
        error "trim: reading of code $code is not positive: $current"
    }
    return $current
}

# Search the code by successive approximation from the top bit, then take the nearer of c and c+1
proc trim::search {reader target} {
    variable codes
    variable window
    set read [dict create]
    set order {}

    # Set each bit in turn and keep it while the reading stays at or below the target
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set current [trim::readOnce $reader $trial read order]
        if {$current <= $target} {
            set code $trial
        }
    }

    # Compare the code found with the one above it
    set candidates [list $code]
    if {$code < $codes - 1} {
        lappend candidates [expr {$code + 1}]
    }
    set best -1
    set bestDistance 0
    foreach candidate $candidates {
        set current [trim::readOnce $reader $candidate read order]
        set distance [expr {abs($current - $target)}]
        if {$best < 0 || $distance < $bestDistance} {
            set best $candidate
            set bestDistance $distance
        }
    }

    # Reject a part whose nearest code still misses the window
    set current [dict get $read $best]
    if {$bestDistance > $window * $target} {
        error [format "trim: code %d reads %.4g A, %.2f%% from the target %.4g A, outside the window of %.2f%%" \
            $best $current [expr {100 * ($current - $target) / $target}] $target [expr {100 * $window}]]
    }
    return [dict create code $best readings [dict size $read] current $current read $order]
}

# Read one code through the reader unless it was read already
proc trim::readOnce {reader code readName orderName} {
    upvar 1 $readName read $orderName order
    if {[dict exists $read $code]} {
        return [dict get $read $code]
    }
    if {[catch {{*}$reader $code} current]} {
        error "trim: reading of code $code failed: $current"
    }
    trim::checkReading $code $current
    dict set read $code $current
    lappend order [list $code $current]
    return $current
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

# Check that a verification run repeats the reading of its code
proc trim::verify {reading verified target tolerance} {
    set difference [expr {abs($verified - $reading) / $target}]
    if {$difference > $tolerance} {
        error [format "trim: verification gave %.4g A against %.4g A read" $verified $reading]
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

# Fail on anything but a code from 0 to 31
proc trim::checkCode {code} {
    variable codes
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "trim: code '$code' is outside 0 to [expr {$codes - 1}]"
    }
    return $code
}

# Trim inputs held at one code, following VDD
proc trim::staticSources {code} {
    trim::checkCode $code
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

# Control section of a run at one code, in high mode, then in low mode if asked
proc trim::measureControl {withLow} {
    set lines [list .control "save i(vsense) i(vcoll) i(vdd) v(tk)" \
        [expr {$withLow ? "tran 10n 15u" : "tran 10n 10u"}] \
        "meas tran sense avg i(vsense) from=9u to=10u" \
        "meas tran collector avg i(vcoll) from=9u to=10u" \
        "meas tran supply avg i(vdd) from=9u to=10u" \
        "let unit = collector/10" \
        "let idd = -supply" \
        "let kelvin = v(tk)\[0\]" \
        {echo "result isense = $&sense"} \
        {echo "result unit = $&unit"} \
        {echo "result idd = $&idd"} \
        {echo "result kelvin = $&kelvin"}]
    if {$withLow} {
        lappend lines "meas tran collector_low avg i(vcoll) from=14u to=15u" \
            "meas tran supply_low avg i(vdd) from=14u to=15u" \
            "let unit_low = collector_low/2" \
            "let idd_low = -supply_low" \
            {echo "result unit_low = $&unit_low"} \
            {echo "result idd_low = $&idd_low"}
    }
    lappend lines .endc
    return [join $lines \n]
}

# Supplies and pins of a DC reading at one code, each trim pin from a source of its own
# In run 1 every source that is high ramps with VDD from zero.
proc trim::readingFixture {loads code ramp} {
    trim::checkCode $code
    set high [settle::level vdd $ramp]
    set lines [list "* Supplies and mode pin" "vdd vdd 0 $high" \
        "vcc vcc 0 [settle::level vcc $ramp 0 $settle::supplyTime]" \
        "vmode mode_drive 0 $high" "rmode mode_drive mode 1k" "" "* Trim pins at code $code"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vtrim$bit trim_drive$bit 0 [expr {(($code >> $bit) & 1) ? $high : 0}]" \
            "rtrim$bit trim_drive$bit trim$bit 1k"
    }
    lappend lines "" $loads "" \
        "xdut vdd 0 vcc coll rfin mode trim0 trim1 trim2 trim3 trim4 isense sikbias" \
        ".options method=gear reltol=1e-4"
    return [join $lines \n]
}

# Measures at the end of a reading's ramp: the sense current and the mean of the ten units
proc trim::rampLines {stop} {
    set from [format %.9g [expr {$stop - 1e-6}]]
    set stop [format %.9g $stop]
    return [list "save i(vsense) i(vcoll) v(xdut.bl) v(xdut.x)" \
        "meas tran sense avg i(vsense) from=$from to=$stop" \
        "meas tran collector avg i(vcoll) from=$from to=$stop" \
        "let unit = collector/10" \
        {echo "result ramp_isense = $&sense"} \
        {echo "result ramp_unit = $&unit"}]
}

# Echo the sense current of the op at one code
proc trim::readingLines {code} {
    trim::checkCode $code
    return [list "let current = i(vsense)" "echo \"result isense_$code = \$&current\""]
}

# Read the sense current at each code of a list, one op a code after the op at the included state
proc trim::sweepLines {codeList level} {
    if {[llength $codeList] == 0} {
        error "trim: no codes to read"
    }
    set lines {}
    foreach code $codeList {
        trim::checkCode $code
        for {set bit 0} {$bit < 5} {incr bit} {
            set value [expr {(($code >> $bit) & 1) ? $level : 0}]
            lappend lines "alter vtrim$bit dc = $value"
        }
        lappend lines op "let current = i(vsense)" "echo \"result isense_$code = \$&current\""
    }
    return $lines
}

# Whole deck text
proc trim::deck {title header netlist topLevel loads modeWave sources control} {
    return [join [list "* $title" $header ".include $netlist" ".include $topLevel" ".include $loads" \
        [trim::fixture $modeWave] $sources $control ".end"] \n]
}
