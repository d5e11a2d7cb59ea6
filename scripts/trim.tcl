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
    set folder [need SIGNOFF_DIR]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set errors [file join $folder $name.stderr.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    puts "trim: running $name"

    # Keep stderr in its own file, because its notes land inside the buffered result lines of stdout
    if {[catch {exec ngspice -b $deck > $log 2> $errors} message]} {
        error "trim: ngspice failed on $name: $message"
    }
    set outputs {}
    foreach file [list $log $errors] {
        set channel [open $file]
        lappend outputs [read $channel]
        close $channel
    }
    foreach output $outputs {
        if {[regexp -line {^.*(Error|error:|Fatal|[Tt]imestep too small).*$} $output line]} {
            error "trim: ngspice reported on $name: $line"
        }
    }
    return [trim::parseResults [lindex $outputs 0]]
}

# Run the macro at one code and condition, with a low-mode step where withLow is set
proc measure {name headerText temp vdd code withLow} {
    set wave [expr {$withLow ? $trim::stepMode : $trim::highMode}]
    set text [trim::deck "sikbias trim $name" [trim::header $headerText $temp $vdd] \
        $::netlist $::topLevel $::loads $wave [trim::staticSources $code] [trim::measureControl $withLow]]
    return [simulate $name $text]
}

# Read the sense current at each code of a list in one DC run at 27 C
proc readCodes {name codeList} {
    set header [trim::header $::headerText 27 $trim::trimVdd]
    set text [trim::readingDeck "sikbias trim $name" $header $::netlist $::topLevel $::loads \
        $codeList $trim::trimVdd]
    set results [simulate $name $text]
    set currents {}
    foreach code $codeList {
        lappend currents [trim::require $results isense_$code]
    }
    return $currents
}

# Read one code for the search, as a tester would
proc readCode {code} {
    set current [lindex [readCodes [format reading_code%02d $code] [list $code]] 0]
    puts [format "trim: code %d reads %.4f uA" $code [expr {$current * 1e6}]]
    return $current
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
        set currents [readCodes sweep $codeList]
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

    # Units after trim at 27 C and this supply
    if {$vdd == $trim::trimVdd} {
        set at27 $check
    } else {
        set at27 [measure trimmed_27c $::headerText 27 $vdd $code 1]
    }
    set mean27 [trim::require $at27 unit]
    puts [format "mean_ma = %.5f" [expr {$mean27 * 1e3}]]
    puts [format "mean_low_ma = %.5f" [expr {[trim::require $at27 unit_low] * 1e3}]]

    # Units at the middle code before trim
    if {$code == $trim::middle} {
        set untrimmed $mean27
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
