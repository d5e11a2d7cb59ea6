#!/usr/bin/env tclsh
# Production trim at 27 C

source [file join [file dirname [info script]] trim_lib.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "trim: $name is not set"
        exit 1
    }
    return $::env($name)
}

# Run one deck in the bench folder and return its results
proc simulate {name text} {
    return [trim::parseResults [settle::simulate [need SIGNOFF_DIR] $name $text trim]]
}

# Run the macro at one code and condition, with a low-mode step where withLow is set
proc measure {name headerText temp vdd code withLow} {
    set wave [expr {$withLow ? $trim::stepMode : $trim::highMode}]
    set text [trim::deck "sikbias trim $name" [trim::header $headerText $temp $vdd] \
        $::netlist $::topLevel $::loads $wave [trim::staticSources $code] [trim::measureControl $withLow]]
    return [simulate $name $text]
}

# Read one code for the search, as a tester would
# The first reading ramps the supply to a flat state at its code and solves its op from that state,
# checked against it on BL and X. Every later reading holds that state at its own code, so a part
# costs one ramp: held and ramped readings agreed to six digits at codes 8 to 15 at tt.
proc readCode {code} {
    set name [format reading_code%02d $code]
    set title "sikbias trim $name"
    set fixture [list trim::readingFixture $::loadsText $code]
    if {$::first eq ""} {
        lassign [settle::ramp $::folder $name $title $::header27 $::netlist $::topLevel $fixture \
            [trim::rampLines $settle::rampStop] trim] stateFile state rampOutput
        dict set ::ramps $code [dict create file $stateFile state $state results [trim::parseResults $rampOutput]]
        set ::first $code
        set probes $::probes
    } else {
        set ramp [dict get $::ramps $::first]
        set stateFile [dict get $ramp file]
        set state [dict get $ramp state]
        set probes {}
    }
    lassign [settle::solve $::folder $name $title $::header27 $::netlist $::topLevel $fixture $stateFile $state \
        [trim::readingLines $code] $probes hold trim] output shifts
    if {[dict size $shifts] > 0} {
        puts [settle::shiftFigures $shifts]
    }
    set current [trim::require [trim::parseResults $output] isense_$code]
    puts [format "trim: code %d reads %.4f uA" $code [expr {$current * 1e6}]]
    return $current
}

# Read every code from the middle code's settled state
# The op at the middle code starts from its own ramp, as in the search, and is checked against it.
# Every other code is an op held 10 us from that state at the new code, one to fifteen trim steps
# away, so no reading starts from zero and the sweep costs one ramp instead of 32.
# A DC sweep of the codes from that state cost less but failed its first point at tt (timestep too small).
proc readSweep {} {
    set middle $trim::middle
    if {![dict exists $::ramps $middle]} {
        error "trim: the search left no settled state at code $middle"
    }
    set ramp [dict get $::ramps $middle]
    set codeList {}
    for {set code 0} {$code < $trim::codes} {incr code} {
        if {$code != $middle} {lappend codeList $code}
    }
    set fixture [list trim::readingFixture $::loadsText $middle]
    set control [concat [trim::readingLines $middle] [trim::sweepLines $codeList $trim::trimVdd]]
    lassign [settle::solve $::folder sweep "sikbias trim sweep" $::header27 $::netlist $::topLevel $fixture \
        [dict get $ramp file] [dict get $ramp state] $control $::probes hold trim] output shifts
    puts [settle::shiftFigures $shifts]
    return [trim::senseByCode [trim::parseResults $output]]
}

proc main {} {
    set headerFile [need SIGNOFF_HEADER]
    set ::netlist [need SIGNOFF_NETLIST]
    set temp [need SIGNOFF_TEMP]
    set vdd [need SIGNOFF_VDD]
    set ::topLevel [file normalize design/sikbias.spice]
    set ::loads [file normalize benches/loads.spice]
    foreach file [list $headerFile $::netlist $::topLevel $::loads] {
        if {![file readable $file]} {error "trim: cannot read $file"}
    }
    set channel [open $headerFile]
    set ::headerText [read $channel]
    close $channel
    set ::folder [file normalize [need SIGNOFF_DIR]]
    set ::header27 [trim::header $::headerText 27 $trim::trimVdd]
    set ::loadsText [settle::readText $::loads]
    set ::probes {bl xdut.bl x xdut.x}

    # Ramp each reading in 1 us, as the startup bench's shortest ramp, which is flat well within 12 us
    set settle::rampTime 1e-6
    set settle::rampStop 14e-6
    set ::ramps [dict create]
    set ::first ""
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]

    # Search the code as a tester would
    set search [trim::search readCode $trim::senseTarget]
    set code [dict get $search code]
    puts "code = $code"
    puts "readings = [dict get $search readings]"

    # Characterise every code in the nominal run at 27 C
    if {$seed eq "" && $temp == 27} {
        set codeList {}
        for {set sweepCode 0} {$sweepCode < $trim::codes} {incr sweepCode} {
            lappend codeList $sweepCode
        }
        set currents [readSweep]
        foreach sweepCode $codeList current $currents {
            puts [format "isense_code%02d_ua = %.4f" $sweepCode [expr {$current * 1e6}]]
        }
        puts [format "largest_step_pct = %.3f" [expr {100 * [trim::largestStep $currents $trim::senseTarget]}]]
        set sweepCode [trim::pickCode $currents $trim::senseTarget]
        puts "code_sweep = $sweepCode"
        puts "code_difference = [expr {$code - $sweepCode}]"
    }

    # Verify the code in a fresh start-up
    set check [measure verify $::headerText 27 $trim::trimVdd $code 1]
    set verified [trim::require $check isense]
    trim::verify [dict get $search current] $verified $trim::senseTarget 0.005
    puts [format "isense_ua = %.4f" [expr {$verified * 1e6}]]
    puts [format "idd_ma = %.4f" [expr {[trim::require $check idd] * 1e3}]]
    puts [format "idd_low_ma = %.4f" [expr {[trim::require $check idd_low] * 1e3}]]

    # Units after trim at 27 C and this supply
    if {$vdd == $trim::trimVdd} {
        set at27 $check
    } else {
        set at27 [measure trimmed_27c $::headerText 27 $vdd $code 1]
    }
    set mean27 [trim::require $at27 unit]
    puts [format "mean_ma = %.5f" [expr {$mean27 * 1e3}]]
    puts [format "mean_low_ma = %.5f" [expr {[trim::require $at27 unit_low] * 1e3}]]

    # Units at the middle code before trim, from the search's ramp at that code where it ran at this supply
    if {$code == $trim::middle} {
        set untrimmed $mean27
    } elseif {$vdd == $trim::trimVdd} {
        set untrimmed [trim::require [dict get $::ramps $trim::middle results] ramp_unit]
    } else {
        set untrimmed [trim::require [measure untrimmed $::headerText 27 $vdd $trim::middle 0] unit]
    }
    puts [format "untrimmed_error_pct = %.3f" [expr {($untrimmed / 1e-3 - 1) * 100}]]

    # Units at this temperature against the PTAT target
    if {$temp == 27} {
        set atTemp $at27
    } else {
        set atTemp [measure trimmed_hot_cold $::headerText $temp $vdd $code 0]
    }
    set mean [trim::require $atTemp unit]
    set kelvin [trim::require $atTemp kelvin]
    set ratio [expr {$kelvin / 300.15}]
    puts [format "mean_error_pct = %.3f" [expr {($mean / (1e-3 * $ratio) - 1) * 100}]]
    puts [format "tracking_pct = %.3f" [expr {($mean / $mean27 / $ratio - 1) * 100}]]
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
