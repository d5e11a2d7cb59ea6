#!/usr/bin/env tclsh
# Block bench runner
#
# Runs one plain ngspice block deck at one corner, outside signoff, with the
# same kit libraries that signoff gives the macro benches.
# Usage: tclsh scripts/blocksim.tcl DECK ?CORNER? ?TEMP? ?VDD?
# With MISMATCH=N in the environment it draws mismatch sample N.

proc fail {message} {
    puts stderr "blocksim: $message"
    exit 1
}

set corners {
    tt   {mos_tt res_typ cap_typ hbt_typ dio_tt 3.3 27}
    slow {mos_ss res_wcs cap_wcs hbt_wcs dio_ss 3.0 -40}
    fast {mos_ff res_bcs cap_bcs hbt_bcs dio_ff 3.6 85}
    ss_bcs {mos_ss res_bcs cap_bcs hbt_bcs dio_ss 3.0 27}
    ff_wcs {mos_ff res_wcs cap_wcs hbt_wcs dio_ff 3.6 27}
}

if {[llength $argv] < 1 || [llength $argv] > 4} {
    fail "usage: blocksim.tcl DECK ?CORNER? ?TEMP? ?VDD?"
}
lassign $argv deck corner temp vdd
if {$corner eq ""} {set corner tt}
if {![dict exists $corners $corner]} {fail "unknown corner $corner"}
lassign [dict get $corners $corner] mos res cap hbt dio cornerVdd cornerTemp
if {$temp eq ""} {set temp $cornerTemp}
if {$vdd eq ""} {set vdd $cornerVdd}
if {![file readable $deck]} {fail "no deck $deck"}

set root [file normalize [file dirname [file dirname [info script]]]]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]

# Pick the mismatch sections when a seed is given
set seed 1
set suffix ""
if {[info exists ::env(MISMATCH)] && $::env(MISMATCH) ne ""} {
    set seed $::env(MISMATCH)
    if {![string is integer -strict $seed] || $seed < 1} {fail "MISMATCH must be a positive seed"}
    set suffix _mismatch
}

# Make the run folder
set name [file rootname [file tail $deck]]
set folder [file join $root build blocks "${name}_${corner}_${temp}_${vdd}[expr {$suffix eq {} ? {} : "_seed$seed"}]"]
file delete -force $folder
file mkdir $folder

# Write the ngspice init with the kit's compiled models
set init [open [file join $folder .spiceinit] w]
foreach model [lsort [glob -directory $osdi *.osdi]] {
    puts $init "osdi '$model'"
}
close $init

# Write the header, netlists and deck
set run [open [file join $folder run.sp] w]
puts $run "* $name at $corner, $vdd V, $temp C"
foreach {file section} [list cornerMOSlv.lib $mos$suffix cornerMOShv.lib $mos$suffix cornerRES.lib $res$suffix \
        cornerCAP.lib $cap$suffix cornerHBT.lib $hbt$suffix cornerDIO.lib $dio] {
    puts $run ".lib $models/$file $section"
}
if {$suffix ne ""} {puts $run ".param mm_ok=1"}
puts $run ".option seed=$seed num_threads=1"
puts $run ".temp $temp"
puts $run ".param vdd=$vdd vcc=1.2"
foreach netlist [lsort [glob -nocomplain -directory [file join $root build netlist] *.spice]] {
    puts $run ".include $netlist"
}
set source [open $deck]
set body [read $source]
close $source
regsub {^[^\n]*\n} $body {} body

# Resolve the deck's own includes against its folder
set deckFolder [file dirname [file normalize $deck]]
set lines {}
foreach line [split $body \n] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
        set line ".include [file normalize [file join $deckFolder $path]]"
    }
    lappend lines $line
}
set body [join $lines \n]
puts -nonewline $run $body
close $run

# Run ngspice in the folder
puts "blocksim: $name at $corner ($vdd V, $temp C) in $folder"
set ::env(SPICE_USERINIT_DIR) $folder
set ::env(PDK) ihp-sg13g2
cd $folder
if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
    puts [exec tail -n 30 run.log]
    fail "ngspice failed: $message"
}
set log [open run.log]
set text [read $log]
close $log
if {[regexp -line {^.*(Error|error:|Fatal|Timestep too small).*$} $text line]} {
    puts [exec tail -n 30 run.log]
    fail "ngspice reported: $line"
}
foreach line [split $text \n] {
    if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+0-9.eE]+} $line]} {
        puts $line
    }
}
