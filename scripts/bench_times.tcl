#!/usr/bin/env tclsh
# Wall time of every bench run of a sign-off run folder, from the times of each run's first and
# last file, summed by bench and corner, as a Markdown table for the design notes
# usage: tclsh scripts/bench_times.tcl RUN   (RUN is a folder that holds spec/BENCH/WHERE/)

if {[llength $argv] != 1} {
    puts stderr "usage: bench_times.tcl RUN"
    exit 1
}
set spec [file join [lindex $argv 0] spec]
if {![file isdirectory $spec]} {
    puts stderr "bench_times: no folder $spec"
    exit 1
}

set times [dict create]
foreach bench_dir [lsort [glob -nocomplain -type d [file join $spec *]]] {
    set bench [file tail $bench_dir]
    foreach run_dir [lsort [glob -nocomplain -type d [file join $bench_dir *]]] {
        set files [glob -nocomplain -type f [file join $run_dir *]]
        if {[llength $files] == 0} {
            puts stderr "bench_times: no files in $run_dir"
            exit 1
        }
        set stamps [lmap file $files {file mtime $file}]
        set seconds [expr {[tcl::mathfunc::max {*}$stamps] - [tcl::mathfunc::min {*}$stamps]}]
        # The corner is the folder name's first word: tt, slow, fast or a crossing
        set corner [lindex [split [file tail $run_dir] _] 0]
        dict lappend times [list $bench $corner] $seconds
    }
}
if {[dict size $times] == 0} {
    puts stderr "bench_times: no runs under $spec"
    exit 1
}

puts "| Bench | Corner | Runs | Each run | Summed |"
puts "|---|---|---|---|---|"
foreach key [lsort [dict keys $times]] {
    lassign $key bench corner
    set list [dict get $times $key]
    set sum [tcl::mathfunc::round [expr [join $list +]]]
    set least [tcl::mathfunc::min {*}$list]
    set most [tcl::mathfunc::max {*}$list]
    set each [expr {$least == $most ? "$least s" : "$least to $most s"}]
    puts "| $bench | $corner | [llength $list] | $each | $sum s |"
}
