#!/usr/bin/env tclsh
# Trimmed yield on the model

source [file join [file dirname [info script]] yield_lib.tcl]

proc main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: yield.tcl NOMINAL_PARAMETERS SAMPLE_FOLDER REPORT"
    }
    lassign $arguments nominal samples report
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [file dirname [file normalize $report]]
    file mkdir $folder

    # Measure the sigmas from the mismatch samples of the block characterisation
    set runs [lsort -dictionary [glob -nocomplain -type d -directory $samples *_sample_*]]
    puts "yield: reading [llength $runs] mismatch samples from $samples"
    set records {}
    foreach run $runs {
        lappend records [yield::readSample $run]
    }
    set sigmas [yield::sigmas $records]
    dict for {name value} $sigmas {puts [format "yield: sigma of %s = %.4g" $name $value]}

    # Draw the parts
    set parts [yield::drawParts $sigmas $yield::parts $yield::seed]
    set partFile [file join $folder parts.txt]
    yield::writeParts $partFile $parts

    # Run the model over every part
    set build [file join $folder yield.vvp]
    puts "yield: compiling the model"
    if {[catch {exec iverilog -g2012 -o $build [file join $root model sikbias_model.sv] \
            [file join $root model sikbias_model_yield.sv] 2>@1} message]} {
        error "yield: iverilog failed: $message"
    }
    puts "yield: running the model on [llength $parts] parts"
    if {[catch {exec vvp -n $build +params=[file normalize $nominal] +parts=$partFile} output]} {
        error "yield: vvp failed: $output"
    }
    set curves [yield::parseCurves $output [llength $parts]]

    # Name the commit, so the datasheet can cite the run
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "yield: can't read the commit: $commit"
    }
    set run "make yield on commit $commit"
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append run ", with uncommitted changes"
    }

    # Trim every part by the production search and judge it
    set results [yield::judgeAll $curves]
    set text [yield::report $results $sigmas [llength $runs] $nominal $run]
    set channel [open $report w]
    puts $channel $text
    close $channel
    puts $text
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
