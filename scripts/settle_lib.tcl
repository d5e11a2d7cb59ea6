# Operating points from a settled supply ramp

namespace eval settle {
    # Supply ramp of run 1 (VDD from zero once VCC is up, as in the startup bench), its steps,
    # and the time at which its state is written, in seconds
    # Cap the step at 25 ns, because at 100 ns the self-heating HBT model stalled in low mode
    # at tt (core HBT, 6.8 us) and at tt moved to -40 C and 3.6 V (servo_amp's clamp HBT).
    variable supplyTime 0.5e-6
    variable rampStart 2e-6
    variable rampTime 10e-6
    variable rampStep 20e-9
    variable rampMax 25e-9
    variable rampStop 26e-6

    # Hold of the written state before the op of a DC reading, and the transient op
    # left to a Newton op from nodesets (a few steps, so that it can't stall)
    # The hold steps at 100 ns: at 10 ns it took twice as long and gave the same op within 0.1 uV at tt.
    variable hold {optran 0 0 0 100n 10u 0}
    variable fallback {optran 1 1 1 1n 2n 0}

    # Largest distance of an op from the settled state, in volts
    variable limit 1e-3

    # Lines of an ngspice log that void a run
    variable failures {(Error|error:|Fatal|[Tt]imestep too small|simulation\(s\) aborted|IC on non-existent node)}
}

proc settle::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# An environment value, or a default where it is unset
proc settle::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc settle::readText {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc settle::writeText {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Paths and texts that a command bench is given
proc settle::bench {} {
    set root [pwd]
    set folder [file normalize [settle::need SIGNOFF_DIR]]
    set header [settle::readText [settle::need SIGNOFF_HEADER]]
    set netlist [file normalize [settle::need SIGNOFF_NETLIST]]
    if {![file readable $netlist]} {
        error "cannot read $netlist"
    }
    set topLevel [file join $root design sikbias.spice]
    set loads [settle::withoutHeaderParameters [settle::readText [file join $root benches loads.spice]] $header]
    set ammeters [settle::readText [file join $root benches ammeters.spice]]
    if {![file readable $topLevel]} {
        error "cannot read $topLevel"
    }
    return [dict create folder $folder header $header netlist $netlist topLevel $topLevel loads $loads ammeters $ammeters]
}

# Source value that is held at DC, or ramps from zero in run 1
# VCC ramps from time zero over its own time, the other sources after VCC over the ramp time.
proc settle::level {expression ramp {start ""} {time ""}} {
    variable rampStart
    variable rampTime
    if {!$ramp} {
        return "{$expression}"
    }
    if {$start eq ""} {set start $rampStart}
    if {$time eq ""} {set time $rampTime}
    if {$start == 0} {
        return [format "pwl(0 0 %.9g {%s})" $time $expression]
    }
    return [format "pwl(0 0 %.9g 0 %.9g {%s})" $start [expr {$start + $time}] $expression]
}

# Leave out the .param lines of a file that the corner header sets itself
proc settle::withoutHeaderParameters {text header} {
    set names {}
    foreach {match name} [regexp -all -inline -line {^\s*\.param\s+(\w+)\s*=} $header] {
        lappend names [string tolower $name]
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.param\s+(\w+)\s*=} $line -> name] && [string tolower $name] in $names} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Supplies, MODE and the trim pins at code 16, as the AC benches drive them, ramped in run 1
# (ramp 1) and held at DC in run 2 (ramp 0); mode is 1 for high mode, 0 for low
proc settle::pinDrive {mode ramp} {
    return "* Supplies
vdd vdd 0 [settle::level vdd $ramp]
vcc vcc 0 [settle::level vcc $ramp 0 $settle::supplyTime]

* Mode and trim code 16
vmode mode_drive 0 [settle::level $mode*vdd $ramp]
rmode mode_drive mode 1k
vtrim trim_high 0 [settle::level vdd $ramp]
rtrim4 trim_high trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k"
}

# Control section of run 1: the ramp, its own measures, and the state at its end
# ngspice lowercases the words of a control line, so wrnodev gets the file's name alone, which
# lands in the run's folder (ngspice runs there); a folder path with capitals went elsewhere.
proc settle::rampControl {stateFile {lines {}}} {
    variable rampStep
    variable rampMax
    variable rampStop
    set name [file tail $stateFile]
    if {$name ne [string tolower $name]} {
        error "state file $name has capitals, which ngspice's wrnodev would lowercase"
    }
    set tran [format "tran %.9g %.9g 0 %.9g" $rampStep $rampStop $rampMax]
    return [join [list .control $tran {*}$lines "wrnodev $name" .endc] \n]
}

# Lines of run 2 that solve the op and echo the nodes probed
# A DC reading holds the included state with optran. The small-signal models that an ac
# takes from such an op depend on optran's last time step (loop gain 525, 855 and 1023 against
# 1132 at tt for steps of 10 ns, 1 us and 100 ns), so an ac bench solves its op by Newton from
# nodesets at the state instead, with a transient op too short to be mistaken for one.
proc settle::opLines {probes method} {
    variable hold
    variable fallback
    set lines [list [expr {$method eq "hold" ? $hold : $fallback}] op]
    foreach {key node} $probes {
        lappend lines "let settle_$key = v($node)" "echo \"result op_$key = \$&settle_$key\""
    }
    return $lines
}

# Nodesets at a state, for the nodes of at most depth levels of hierarchy, or for all
proc settle::nodesets {state depth} {
    set lines {}
    dict for {node value} $state {
        if {$depth ne "all" && [regexp -all {\.} $node] > $depth} {continue}
        lappend lines ".nodeset v($node) = $value"
    }
    return [join $lines \n]
}

# Node voltages of a state file that wrnodev wrote
proc settle::readState {path} {
    set state [dict create]
    foreach line [split [settle::readText $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {continue}
        if {![regexp -nocase {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)$} $line -> node value]
                || ![string is double -strict $value]
                || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "unreadable line in [file tail $path]: '$line'"
        }
        dict set state [string tolower $node] $value
    }
    if {[dict size $state] == 0} {
        error "[file tail $path] holds no node voltages"
    }
    return $state
}

# Read the result lines that a deck echoes
proc settle::results {text} {
    set results [dict create]
    foreach line [split $text \n] {
        if {![regexp {^result ([A-Za-z_][A-Za-z0-9_]*) =(.*)$} [string trim $line] -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "result $name is not a number: '$value'"
        }
        dict set results $name $value
    }
    return $results
}

# Distance of each probed node of the op from the state, in volts; fails past the limit
proc settle::shifts {state results probes} {
    variable limit
    set shifts [dict create]
    foreach {key node} $probes {
        set node [string tolower $node]
        if {![dict exists $state $node]} {
            error "the settled state holds no node $node"
        }
        if {![dict exists $results op_$key]} {
            error "the op printed no result op_$key"
        }
        set settled [dict get $state $node]
        set solved [dict get $results op_$key]
        set shift [expr {$solved - $settled}]
        if {abs($shift) > $limit} {
            error [format "the op puts %s at %.6f V, %.3f mV from the settled state's %.6f V, more than %.3g mV" \
                $node $solved [expr {$shift * 1e3}] $settled [expr {$limit * 1e3}]]
        }
        dict set shifts $key $shift
    }
    return $shifts
}

# Figure lines of the shifts, in mV
proc settle::shiftFigures {shifts} {
    set lines {}
    dict for {key shift} $shifts {
        lappend lines [format "op_shift_%s_mv = %.4f" $key [expr {$shift * 1e3}]]
    }
    return [join $lines \n]
}

# Whole deck from its parts
proc settle::deck {title header netlist topLevel body control} {
    return [join [list "* $title" $header ".include $netlist" ".include $topLevel" $body $control .end] \n]
}

# Run one deck in a folder and return its stdout
proc settle::simulate {folder name text {tag settle} {extra ""}} {
    variable failures
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set errors [file join $folder $name.stderr.log]
    settle::writeText $deck $text
    puts "$tag: running $name"

    # Keep stderr in its own file, because its notes land inside the buffered result lines of stdout
    # Run in the folder, so that the files a deck writes land there.
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2> $errors} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: $message"
    }
    set output [settle::readText $log]
    set pattern [expr {$extra eq "" ? $failures : "($failures|$extra)"}]
    foreach text [list $output [settle::readText $errors]] {
        if {[regexp -line "^.*$pattern.*\$" $text line]} {
            error "ngspice reported on $name: [string trim $line]"
        }
    }
    return $output
}

# Run 1 of an operating point: the ramp to a flat state, written into NAME.ic
proc settle::ramp {folder name title header netlist topLevel fixture rampLines {tag settle}} {
    set stateFile [file join [file normalize $folder] $name.ic]
    set rampDeck [settle::deck "$title, supply ramp" $header $netlist $topLevel \
        [{*}$fixture 1] [settle::rampControl $stateFile $rampLines]]
    set output [settle::simulate $folder ${name}_ramp $rampDeck $tag]
    return [list $stateFile [settle::readState $stateFile] $output]
}

# Run 2 of an operating point, from the state of run 1; returns its stdout and the shifts of its op
# The nodesets cover every node, thermal nodes included: with the nodes of the block levels alone
# the op failed at tt moved to -40 C and 3.6 V and at ff with bcs passives, 85 C, 3.0 V.
proc settle::solve {folder name title header netlist topLevel fixture stateFile state opControl probes method {tag settle}} {
    if {$method eq "hold"} {
        set include ".include $stateFile"
        set extra ""
    } else {
        set file [file join [file normalize $folder] $name.nodeset]
        settle::writeText $file [settle::nodesets $state all]
        set include ".include $file"
        set extra "Transient op started"
    }
    set body [join [list [{*}$fixture 0] $include] \n]
    set control [join [list .control {*}[settle::opLines $probes $method] {*}$opControl .endc] \n]
    set deck [settle::deck $title $header $netlist $topLevel $body $control]
    set output [settle::simulate $folder $name $deck $tag $extra]
    return [list $output [settle::shifts $state [settle::results $output] $probes]]
}

# Run 1 and run 2 of one operating point
proc settle::twoRuns {folder name title header netlist topLevel fixture rampLines opControl probes method {tag settle}} {
    lassign [settle::ramp $folder $name $title $header $netlist $topLevel $fixture $rampLines $tag] stateFile state
    return [settle::solve $folder $name $title $header $netlist $topLevel $fixture $stateFile $state \
        $opControl $probes $method $tag]
}
