# Plot script tests
# These stop before gnuplot is called, so they run where gnuplot is not installed.

set ::plotScript [file join [file dirname $here] scripts plots.tcl]

proc plots {run args} {
    exec tclsh $::plotScript [file join $::cases $run] {*}$args 2>@1
}

checkError "unknown curve fails" {plots plots_run_loop_twice bode} "*no curve bode*"
checkError "margin printed twice in one mode fails" {plots plots_run_loop_twice loop} "*pm_deg = 74.0 out of turn or twice*"
checkError "loop log without the low mode fails" {plots plots_run_loop_no_low loop} "*has no crossover_mhz in low mode*"
checkError "run without a loop log fails" {plots datasheet_run_good loop} "*missing*loop*run.log*"
