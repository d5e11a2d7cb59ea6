# Settled-state tests

source [file join [file dirname $here] scripts settle_lib.tcl]

# Sources of the two runs
check "DC level" {settle::level vdd 0} "{vdd}"
check "VDD ramps after VCC" {settle::level vdd 1 2e-6 10e-6} "pwl(0 0 2e-06 0 1.2e-05 {vdd})"
check "VCC ramps from zero" {settle::level vcc 1 0 0.5e-6} "pwl(0 0 5e-07 {vcc})"
check "the ramp of run 1 ends at its stop with its state" {
    set text [settle::rampControl /tmp/state.ic {"save v(bl)"}]
    list [regexp -line {^tran 2e-08 2.6e-05 0 2.5e-08$} $text] [lindex [split $text \n] end-1]
} {1 {wrnodev state.ic}}
check "the state file keeps to the run's folder, as ngspice lowercases a control line" {
    lindex [split [settle::rampControl /tmp/Run/state.ic] \n] end-1
} {wrnodev state.ic}
check "a state file with capitals is refused" {
    catch {settle::rampControl /tmp/State.ic} message
    set message
} {state file State.ic has capitals, which ngspice's wrnodev would lowercase}

# Loads without the parameters that the corner sets
check "a corner's rchoke replaces the loads' default" {
    settle::withoutHeaderParameters ".param rchoke = 8.2\nrchoke_dc a b {rchoke}" ".param vdd=3.3\n.param rchoke=0.2"
} "rchoke_dc a b {rchoke}"
check "the loads' default stays where the corner sets none" {
    settle::withoutHeaderParameters ".param rchoke = 8.2" ".param vdd=3.3"
} ".param rchoke = 8.2"

# Reading the state
check "state nodes and values" {
    set state [settle::readState [file join $::cases state_good.ic]]
    list [dict size $state] [dict get $state bl] [dict get $state xr] [dict get $state xdut.xarray.xq1.t]
} {5 0.869211 1.11715 0.0195346}
checkError "a value that is not a number fails" {settle::readState [file join $::cases state_garbled.ic]} "*unreadable line*v(bl) = nan*"
checkError "a line without its equals sign fails" {settle::readState [file join $::cases state_unparsed.ic]} "*unreadable line*"
checkError "a state without nodes fails" {settle::readState [file join $::cases state_empty.ic]} "*no node voltages*"
checkError "a missing state fails" {settle::readState [file join $::cases no_such_state.ic]} "*cannot read*"

# Nodesets at the state
check "nodesets of the block levels" {
    set state [settle::readState [file join $::cases state_good.ic]]
    regexp -all -line {^\.nodeset v\((vdd|bl|xr)\) = } [settle::nodesets $state 1]
} 3
check "nodesets at every node" {
    set state [settle::readState [file join $::cases state_good.ic]]
    list [regexp -all -line {^\.nodeset v\(} [settle::nodesets $state all]] \
        [regexp -line {^\.nodeset v\(bl\) = 0.869211$} [settle::nodesets $state all]]
} {5 1}

# Op lines
check "a DC reading holds the state before its op" {
    lrange [settle::opLines {bl bl} hold] 0 1
} {{optran 0 0 0 100n 10u 0} op}
check "an ac op leaves only a short transient op" {
    lindex [settle::opLines {bl bl} nodeset] 0
} {optran 1 1 1 1n 2n 0}
check "each probe echoes its node" {
    lrange [settle::opLines {x xdut.x} hold] 2 end
} {{let settle_x = v(xdut.x)} {echo "result op_x = $&settle_x"}}

# Distance of the op from the state
check "shifts in volts with their sign" {
    set state [settle::readState [file join $::cases state_good.ic]]
    set shifts [settle::shifts $state [dict create op_bl 0.8694 op_x 1.1168] {bl bl x xr}]
    list [format %.6f [dict get $shifts bl]] [format %.6f [dict get $shifts x]]
} {0.000189 -0.000350}
check "shift figures in mV" {
    settle::shiftFigures [dict create bl 0.000189 x -0.00035]
} "op_shift_bl_mv = 0.1890\nop_shift_x_mv = -0.3500"
checkError "an op 2 mV off fails" {
    set state [settle::readState [file join $::cases state_good.ic]]
    settle::shifts $state [dict create op_bl 0.871211 op_x 1.11715] {bl bl x xr}
} "*bl at 0.871211 V, 2.000 mV from*"
checkError "an op 1.2 mV low fails" {
    set state [settle::readState [file join $::cases state_good.ic]]
    settle::shifts $state [dict create op_bl 0.869211 op_x 1.11595] {bl bl x xr}
} "*xr at 1.115950 V, -1.200 mV from*"
checkError "a probe the op did not print fails" {
    set state [settle::readState [file join $::cases state_good.ic]]
    settle::shifts $state [dict create op_bl 0.869211] {bl bl x xr}
} "*no result op_x*"
checkError "a probe outside the state fails" {
    set state [settle::readState [file join $::cases state_good.ic]]
    settle::shifts $state [dict create op_g 1.0] {g gate}
} "*no node gate*"

# Results
check "result lines alone" {settle::results "result op_bl = 0.869\nop_x = 1.1\nresult isense_16 = 1.0013e-04"} \
    {op_bl 0.869 isense_16 1.0013e-04}
checkError "an empty result fails" {settle::results "result op_bl = "} "*op_bl is not a number*"
checkError "a nan result fails" {settle::results "result op_x = -nan"} "*op_x is not a number*"
