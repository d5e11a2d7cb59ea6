# Datasheet table tests

set ::tableScript [file join [file dirname $here] scripts datasheet_table.tcl]
set ::tableRows [file join $::cases datasheet_rows.toml]
set ::ownRows [file join $::cases datasheet_own_rows.toml]
set ::keys {unit_error "Unit error" edge_peak "Edge peak" supply_current "Supply current"}
source [file join [file dirname $here] scripts datasheet_lib.tcl]

proc table {run args} {
    exec tclsh $::tableScript [file join $::cases $run] -config $::tableRows {*}$args 2>@1
}

# Copy a case into build/tests, where the script may write it
proc scratch {name} {
    set copy [file join [file dirname $::here] build tests $name]
    file mkdir [file dirname $copy]
    file copy -force [file join $::cases $name] $copy
    return $copy
}

proc documents {run} {
    set datasheet [scratch datasheet_markers.md]
    set readme [scratch readme_markers.md]
    exec tclsh $::tableScript [file join $::cases $run] -config $::tableRows -config $::ownRows \
        -datasheet $datasheet -readme $readme -yield [file join $::cases yield_report.txt] \
        -commit 0123abc -keys $::keys -stretch {} 2>@1
    return [list [readCase ../../build/tests/datasheet_markers.md] [readCase ../../build/tests/readme_markers.md]]
}

proc verdictOf {run args} {
    set readme [scratch readme_markers.md]
    exec tclsh $::tableScript [file join $::cases $run] -config $::tableRows -config $::ownRows \
        -readme $readme -commit 0123abc -keys $::keys {*}$args 2>@1
    return [lineOf [readCase ../../build/tests/readme_markers.md] "In the sign-off run*"]
}

proc lineOf {text pattern} {
    foreach line [split $text \n] {
        if {[string match $pattern $line]} {return $line}
    }
    return "no line like $pattern"
}

# Rows of a good run
check "row over the corners" {
    lindex [split [table datasheet_run_good] \n] 2
} {| `unit_error` | Unit current error | -9.09 (slow) | 0.0104 to 0.0168 | 10.9 (fast) | % | within 4% | schematic | macro |}
check "lone value of a stretch row" {
    lindex [split [table datasheet_run_good] \n] 3
} {| `impedance_stretch` | Base-line impedance (stretch, gates nothing) |  | 19.3 |  | ohm | at most 10 ohm | extracted | zbl |}

# Runs that can't be read
checkError "garbled value fails" {table datasheet_run_garbled} "*gives 'n/a' for unit_error*"
checkError "row without values fails" {table datasheet_run_missing_row} "*no values in the run for impedance_stretch*"
check "row without values stands as not measured where the pending list holds it" {
    lindex [split [table datasheet_run_missing_row -pending [file join $::cases pending_impedance_stretch]] \n] 3
} {| `impedance_stretch` | Base-line impedance | | not measured in every run, see `signoff/pending` | | ohm | at most 10 ohm | | zbl |}
checkError "wrong header fails" {table datasheet_run_header} "*does not begin with*"
checkError "missing run fails" {table no_such_run} "*missing*values.csv*"

# Worst value and margin
check "worst value is the one nearest a limit" {
    lassign [datasheet::readRows [list $::tableRows $::ownRows]] rows order
    datasheet::worst [dict get $rows edge_peak] [dict get [datasheet::readValues [file join $::cases datasheet_run_good]] edge_peak]
} {{fast temp=-40 vdd=3.6} -14.1 schematic}
check "margin inside both limits" {datasheet::margin {min -25 max 25} -14.1} 10.9
check "margin of a miss is negative" {datasheet::margin {min -4 max 4} -9.09} -5.09
check "margin to a lone maximum" {datasheet::margin {max 5} 4.95} [expr {5 - 4.95}]

# Power in each mode from the macro bench's figures
check "power at tt" {
    set power [datasheet::power [file join $::cases datasheet_run_good] [datasheet::readCorners [list $::tableRows]]]
    set tt [dict get $power tt]
    lmap key {macro_high macro_low stage_high stage_low total_high total_low saved stage_saved macro_share_low} {
        format %.3f [dict get $tt $key]
    }
} {16.335 16.302 12.000 2.400 28.335 18.702 33.997 80.000 87.167}
check "power at fast takes the fast supply" {
    set power [datasheet::power [file join $::cases datasheet_run_good] [datasheet::readCorners [list $::tableRows]]]
    format %.2f [dict get $power fast macro_high]
} 19.80
check "power table row" {
    set power [datasheet::power [file join $::cases datasheet_run_good] [datasheet::readCorners [list $::tableRows]]]
    lindex [datasheet::powerTable $power] 2
} {| tt | 3.3 V, 1.2 V | 16.3 mW (4.95 mA) | 16.3 mW (4.94 mA) | 12.0 mW (10.0 mA) | 2.40 mW (2.00 mA) | 28.3 and 18.7 mW | 34.0% | 80.0% | 87.2% |}
checkError "missing power figure fails" {
    datasheet::power [file join $::cases datasheet_run_no_power] [datasheet::readCorners [list $::tableRows]]
} "*fast*run.log has no icc_high_ma*"
checkError "garbled power figure fails" {
    datasheet::power [file join $::cases datasheet_run_garbled_power] [datasheet::readCorners [list $::tableRows]]
} "*slow*gives 'nan' for idd_low_ma*"
checkError "corner without a supply fails" {
    datasheet::readCorners [list [file join $::cases datasheet_own_rows.toml] [file join $::cases yield_report.txt]]
    datasheet::power [file join $::cases datasheet_run_good] {}
} "*corner table has no tt*"

# Figures of a bench at each corner
check "corner table gives each range" {
    lindex [datasheet::cornerTable [file join $::cases datasheet_run_good] {"G" rf g_high_ms mS "Z" zbl z_max_ohm ohm}] 2
} {| G | 1.75 to 2.02 mS | 1.75 to 2.02 mS | 1.75 to 2.02 mS |}
check "corner table reads a deck's log" {
    lindex [datasheet::cornerTable [file join $::cases datasheet_run_good] {"Z" zbl z_max_ohm ohm}] 2
} {| Z | 3.21 ohm | 4.06 ohm | 2.80 ohm |}
checkError "figure printed twice where one is read fails" {
    datasheet::benchFigure [file join $::cases datasheet_run_good] rf tt g_high_ms
} "*holds 2 values of g_high_ms, not one*"
checkError "bench without a log fails" {
    datasheet::cornerTable [file join $::cases datasheet_run_good] {"X" loop pm_deg deg}
} "*missing*loop*run.log*"

# Writing into the documents
check "electrical table between the markers" {
    set datasheet [lindex [documents datasheet_run_good] 0]
    list [string match "*| `unit_error` |*" $datasheet] [string match "*old*" $datasheet] [string match "*After the table.*" $datasheet]
} {1 0 1}
check "power table in the datasheet" {
    lineOf [lindex [documents datasheet_run_good] 0] "| fast |*"
} {| fast | 3.6 V, 1.2 V | 19.8 mW (5.50 mA) | 19.4 mW (5.40 mA) | 13.2 mW (11.0 mA) | 2.64 mW (2.20 mA) | 33.0 and 22.1 mW | 33.1% | 80.0% | 88.0% |}
check "yield report in the datasheet" {
    lineOf [lindex [documents datasheet_run_good] 0] "run: *"
} {run: make yield on commit 0123abc}
check "verdict names the open rows" {
    lineOf [lindex [documents datasheet_run_good] 1] "In the sign-off run*"
} {In the sign-off run on commit 0123abc, 2 of the 3 rows that gate the sign-off are met. Open: `unit_error` at +10.9% (fast, limit within 4%). Stretch rows missed: `impedance_stretch` at 19.3 ohm (tt, limit at most 10 ohm).}
check "verdict gives the corners of met stretch rows and their notes" {
    verdictOf datasheet_run_stretch_met -stretch {impedance_stretch "It misses at code 31."}
} {In the sign-off run on commit 0123abc, 2 of the 3 rows that gate the sign-off are met. Open: `unit_error` at +10.9% (fast, limit within 4%). The stretch row, which gates nothing, is met at tt, slow and fast. It misses at code 31.}
checkError "stretch note on a row that gates fails" {
    verdictOf datasheet_run_stretch_met -stretch {unit_error "It misses."}
} "*stretch note on unit_error names no stretch row*"
checkError "default stretch note fails on a configuration without its row" {
    verdictOf datasheet_run_stretch_met
} "*stretch note on baseline_z_stretch names no stretch row*"
check "specification results" {
    lineOf [lindex [documents datasheet_run_good] 1] "| `unit_error` |*"
} {| `unit_error` | Unit current error | within 4% | +10.9% | fast | missed by 6.90% | macro |}
check "own results" {
    lineOf [lindex [documents datasheet_run_good] 1] "| `edge_peak` |*"
} {| `edge_peak` | Largest current of units 0 and 1 through each mode edge | within 25% | -14.1% | fast temp=-40 vdd=3.6 | 10.9% | macro |}
check "key parameters" {
    set readme [lindex [documents datasheet_run_good] 1]
    list [lineOf $readme "| Supply VDD |*"] [lineOf $readme "| Unit error |*"] [lineOf $readme "| Supply current |*"]
} {{| Supply VDD | 3.0 | 3.3 | 3.6 | V |} {| Unit error | -9.09 | 0.0104 to 0.0168 | 10.9 | % |} {| Supply current | | 4.95 | | mA |}}
check "no document is written when a block fails" {
    catch {documents datasheet_run_no_power}
    string match "*old verdict*" [readCase ../../build/tests/readme_markers.md]
} 1
checkError "run without power figures fails" {documents datasheet_run_no_power} "*has no icc_high_ma*"
checkError "yield report without its run fails" {
    exec tclsh $::tableScript [file join $::cases datasheet_run_good] -config $::tableRows -config $::ownRows \
        -datasheet [scratch datasheet_markers.md] -yield [file join $::cases yield_report_no_run.txt] 2>@1
} "*is no report of make yield*"
checkError "datasheet without markers fails" {
    table datasheet_run_good -datasheet [scratch datasheet_no_markers.md] -yield [file join $::cases yield_report.txt]
} "*no single pair of markers 'electrical table'*"
checkError "README without markers fails" {
    exec tclsh $::tableScript [file join $::cases datasheet_run_good] -config $::tableRows -config $::ownRows \
        -readme [scratch datasheet_markers.md] -commit 0123abc -keys $::keys -stretch {} 2>@1
} "*no single pair of markers 'verdict'*"
checkError "unknown option fails" {table datasheet_run_good -chart x} "*unknown option -chart*"
