#!/usr/bin/env tclsh
# Datasheet and README tables

source [file join [file dirname [info script]] datasheet_lib.tcl]

set usage "usage: datasheet_table.tcl RUN ?-datasheet FILE? ?-readme FILE? ?-yield FILE? ?-commit HASH? ?-keys {ROW LABEL ...}? ?-stretch {ROW SENTENCE ...}? ?-config FILE ...? ?-pending FILE?"

proc main {arguments} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[llength $arguments] % 2 != 1} {
        error $::usage
    }
    set run [file normalize [lindex $arguments 0]]
    set options [dict create -datasheet "" -readme "" -yield "" -commit "" -keys $datasheet::keyRows \
        -stretch $datasheet::stretchNotes -config {} \
        -pending [file join $root signoff pending]]
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key]} {
            error "unknown option $key; $::usage"
        }
        if {$key eq "-config"} {
            dict lappend options -config [file normalize $value]
        } else {
            dict set options $key $value
        }
    }
    set configs [dict get $options -config]
    if {[llength $configs] == 0} {
        set configs [list [file join $root signoff sikbias.limits.toml] [file join $root signoff sikbias.toml]]
    }

    # Read the rows, the corners and the run
    lassign [datasheet::readRows $configs] rows order
    set corners [datasheet::readCorners $configs]
    set values [datasheet::readValues $run]
    datasheet::acceptUnmeasured $order $values [dict get $options -pending]
    set electrical [datasheet::electricalTable $rows $order $values]

    # Print the electrical table alone when no document is named
    set datasheetFile [dict get $options -datasheet]
    set readmeFile [dict get $options -readme]
    if {$datasheetFile eq "" && $readmeFile eq ""} {
        puts [join $electrical \n]
        return
    }

    # Make every block before any document is written
    set blocks [dict create]
    if {$datasheetFile ne ""} {
        if {[dict get $options -yield] eq ""} {
            error "the datasheet's yield block needs -yield, the report of make yield"
        }
        dict set blocks $datasheetFile [list \
            "electrical table" $electrical \
            "power table" [datasheet::powerTable [datasheet::power $run $corners]] \
            "base line table" [datasheet::cornerTable $run $datasheet::baseLineFigures] \
            "rf table" [datasheet::cornerTable $run $datasheet::rfFigures] \
            "yield" [datasheet::yieldBlock [dict get $options -yield]]]
    }
    if {$readmeFile ne ""} {
        if {[dict get $options -commit] eq ""} {
            error "the README's verdict needs -commit, the commit of the run"
        }
        set specification {}
        set own {}
        foreach name $order {
            if {[dict get $rows $name origin] == 0} {
                lappend specification $name
            } else {
                lappend own $name
            }
        }
        dict set blocks $readmeFile [list \
            "verdict" [datasheet::verdict $rows $order $values [dict get $options -commit] [dict get $options -stretch]] \
            "key parameters" [datasheet::keyTable $rows $values $corners [dict get $options -keys]] \
            "specification results" [datasheet::resultsTable $rows $specification $values] \
            "own results" [datasheet::resultsTable $rows $own $values]]
    }
    set texts [dict create]
    dict for {file list} $blocks {
        set text [datasheet::slurp $file]
        foreach {marker lines} $list {
            if {[catch {datasheet::replace $text $marker $lines} text]} {
                error "$file: $text"
            }
        }
        dict set texts $file $text
    }

    # Write the documents
    dict for {file text} $texts {
        set channel [open $file w]
        puts -nonewline $channel $text
        close $channel
        puts "datasheet_table: [join [dict keys [dict get $blocks $file]] {, }] from $run written into $file"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "datasheet_table: $message"
    exit 1
}
