# servo_amp layout

# Second stage and compensation
set mn6 {w 10 l 1 m 8}
set mp6 {w 2 l 10 m 12 parts 2}
set r7_length 25.52
set r8_length 30.68
set c1 {w 45.4 l 45.4}

# Ports, in the order of the schematic
set ports {VDD VSS INP INN OUT IBIAS}

random seed 1
drc off
snap internal
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load servo_amp -force

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y {size 0.29}} {
    set half [expr {$size/2.0}]
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Generated cells, made once for each parameter set
# Each gencell goes into a scratch cell first, so its cell name and geometry can be read.
set scratch_count 0
proc generate {device args} {
    global generated scratch_count
    set key "$device $args"
    if {[info exists generated($key)]} { return $generated($key) }
    incr scratch_count
    load servo_scratch$scratch_count -force
    box values 0 0 0 0
    magic::gencell sg13g2::$device dev {*}$args
    set cell [lindex [cellname list children servo_scratch$scratch_count] 0]
    load $cell
    select top cell
    set info [dict create cell $cell bbox [box values]]
    set names {}
    if {[string match *mos $device]} {
        set names [expr {[dict get $args nf] == 1 ? {D S G B} : {D0 S1 G0 B}}]
    }
    foreach name $names {
        findlabel $name
        set values [box values]
        dict set info $name [list [expr {([lindex $values 0]+[lindex $values 2])/2.0}] \
                                  [expr {([lindex $values 1]+[lindex $values 3])/2.0}]]
    }
    load servo_amp
    set generated($key) $info
    return $info
}

# Capacitor drawn straight from the kit's routine, because the gencell dialog stops at 30 um
proc mim_cell {w l} {
    set cell cmim_[string map {. p} ${w}_$l]
    load $cell -force
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l]]
    load servo_amp
    return $cell
}

# Row items
# An item is a width, a height, a drawing script and a list of terminals {x y net kind}, all
# relative to the item's lower left corner. A terminal's kind is the layer it is reached on.

# MOS with nf fingers
# Drains and sources leave upwards on Metal3 from the middle of their own column. The bottom gate
# bars are strapped on Metal3 and leave by a stub left of the guard ring, beside the bulk tab. Both
# gate ends keep their contacts, because without the top one the ring comes too near the gate (pSD.i).
proc mos {type w l nf drain gate source bulk} {
    set info [generate sg13_hv_$type w $w l $l nf $nf m 1 guard 1 topc 1 botc 1]
    lassign [dict get $info bbox] x1 y1 x2 y2
    if {$nf == 1} {
        set first [lindex [dict get $info D] 0]
        set pitch [expr {[lindex [dict get $info S] 0] - $first}]
        set gate_y [expr {-abs([lindex [dict get $info G] 1])}]
        set gate_x0 [lindex [dict get $info G] 0]
    } else {
        set first [lindex [dict get $info D0] 0]
        set pitch [expr {[lindex [dict get $info S1] 0] - $first}]
        set gate_y [expr {-abs([lindex [dict get $info G0] 1])}]
        set gate_x0 [lindex [dict get $info G0] 0]
    }
    set ring_y [lindex [dict get $info B] 1]
    set ring_x [expr {$x1 + ($ring_y - $y1)}]
    set left [expr {$ring_x - 1.6}]
    set width [expr {$x2 - $left}]
    set height [expr {$y2 - $y1}]
    set dx [expr {-$left}]
    set dy [expr {-$y1}]
    set terminals {}
    set narrow {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        set column_x [expr {$first + $k*$pitch + $dx}]
        if {$w < 1} {
            set side [expr {$k == 0 ? -1 : 1}]
            lappend narrow [list $column_x $side]
            set column_x [expr {$column_x + 0.1*$side}]
        }
        lappend terminals [list $column_x $dy $net m2]
    }
    set bar_y [expr {$gate_y + $dy}]
    set strap_y [expr {$bar_y - 0.3}]
    set stub_x [expr {$ring_x - 1.3 + $dx}]
    lappend terminals [list $stub_x $strap_y $gate m3]
    set tab_x [expr {$ring_x - 0.5 + $dx}]
    lappend terminals [list $tab_x $dy $bulk m1]
    set gates {}
    for {set k 0} {$k < $nf} {incr k} { lappend gates [expr {$gate_x0 + $k*$pitch + $dx}] }
    set draw [list mos_draw [dict get $info cell] $dx $dy $gates $bar_y $stub_x $tab_x [expr {$ring_x + $dx}] $narrow]
    return [list $width $height $draw $terminals]
}

# Widen each gate bar away from the diffusion only, so that short gates keep their space to the
# columns and their Metal2 meets the minimum area. Narrow columns are widened outwards on Metal1
# and Metal2 for the same reason, and take their via beside the gate bars.
proc mos_draw {x y cell dx dy gates bar_y stub_x tab_x ring_x narrow} {
    place $cell [expr {$x+$dx}] [expr {$y+$dy}]
    set centre [expr {$y+$dy}]
    set top_y [expr {2*$centre - $y - $bar_y}]
    set bar_y [expr {$y+$bar_y}]
    foreach gate_x $gates {
        set gate_x [expr {$x+$gate_x}]
        rect metal2 [expr {$gate_x-0.145}] [expr {$bar_y-0.45}] [expr {$gate_x+0.145}] $bar_y
        rect metal2 [expr {$gate_x-0.145}] $top_y [expr {$gate_x+0.145}] [expr {$top_y+0.45}]
        square via2 $gate_x [expr {$bar_y-0.3}]
    }
    foreach column $narrow {
        lassign $column column_x side
        set column_x [expr {$x+$column_x}]
        set inner [expr {$column_x - 0.06*$side}]
        set outer [expr {$column_x + 0.24*$side}]
        rect metal1 [expr {min($inner,$outer)}] [expr {$centre-0.3}] [expr {max($inner,$outer)}] [expr {$centre+0.3}]
        set inner [expr {$column_x - 0.1*$side}]
        set outer [expr {$column_x + 0.41*$side}]
        rect metal2 [expr {min($inner,$outer)}] [expr {$centre-0.145}] [expr {max($inner,$outer)}] [expr {$centre+0.145}]
    }
    rect metal3 [expr {$x+$stub_x-0.15}] [expr {$bar_y-0.45}] [expr {$x+[lindex $gates end]+0.145}] [expr {$bar_y-0.15}]
    rect metal1 [expr {$x+$tab_x-0.23}] [expr {$y+$dy-0.23}] [expr {$x+$ring_x+0.08}] [expr {$y+$dy+0.23}]
}

# Resistor bars, one segment each, at a pitch of 2 um with their tops level
# A segment's top end leaves straight up, its bottom end by a jog into the gap on its right.
set bar_pitch 2.0
proc bars {segments} {
    global bar_pitch
    set longest 0
    foreach segment $segments { set longest [expr {max($longest, [lindex $segment 2])}] }
    set top [expr {$longest + 2.2}]
    set terminals {}
    set draw {}
    set x [expr {$bar_pitch/2.0}]
    foreach segment $segments {
        lassign $segment upper lower length
        set info [generate rppd w 1 l $length bar 0 guard 0 vias 0]
        set centre [expr {$top - 1.1 - $length/2.0}]
        lappend draw [list $x $centre $length [dict get $info cell]]
        lappend terminals [list $x [expr {$top - 0.4}] $upper m1]
        lappend terminals [list [expr {$x + $bar_pitch/2.0}] [expr {$centre - $length/2.0 - 0.87}] $lower m1]
        set x [expr {$x + $bar_pitch}]
    }
    return [list [expr {[llength $segments]*$bar_pitch}] $top [list bars_draw $draw] $terminals]
}

proc bars_draw {x y draw} {
    global bar_pitch
    foreach bar $draw {
        lassign $bar bx centre length cell
        set bx [expr {$x + $bx}]
        set cy [expr {$y + $centre}]
        place $cell $bx $cy
        set head [expr {$length/2.0 + 0.2}]
        rect metal1 [expr {$bx-0.23}] [expr {$cy+$head}] [expr {$bx+0.23}] [expr {$cy+$head+0.9}]
        rect metal1 [expr {$bx-0.23}] [expr {$cy-$head-0.9}] [expr {$bx+0.23}] [expr {$cy-$head}]
        rect metal1 [expr {$bx-0.23}] [expr {$cy-$head-0.9}] [expr {$bx+$bar_pitch/2.0+0.23}] [expr {$cy-$head-0.44}]
    }
}

# Split a resistor into segments in series, naming the joints after it
proc segments {name upper lower length count} {
    set piece [expr {round($length/$count/0.005)*0.005}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set a [expr {$k == 0 ? $upper : "${name}_$k"}]
        set b [expr {$k == $count-1 ? $lower : "${name}_[expr {$k+1}]"}]
        lappend result [list $a $b $piece]
    }
    return $result
}

# Interleave the segments of two resistors as ABBA ABBA
proc interleave {first second} {
    set result {}
    foreach {a1 a2} $first {b1 b2} $second {
        lappend result $a1 $b1 $b2 $a2
    }
    return $result
}

# npn13G2 as a diode, base strapped to the collector on Metal1, with its own substrate tie
proc diode_npn {node ground} {
    set dx 6.0
    set dy 3.3
    set terminals [list [list [expr {0.545+$dx}] [expr {1.195+$dy}] $node m1] \
                        [list [expr {-0.5+$dx}] [expr {0.5+$dy}] $ground m2] \
                        [list [expr {-5.0+$dx}] [expr {0.0+$dy}] $ground m1]]
    return [list [expr {3.3+$dx}] [expr {3.75+$dy}] [list diode_draw $dx $dy] $terminals]
}

proc diode_draw {x y dx dy} {
    set cx [expr {$x+$dx}]
    set cy [expr {$y+$dy}]
    place npn13G2 $cx $cy
    rect metal1 [expr {$cx+0.36}] [expr {$cy+1.01}] [expr {$cx+0.74}] [expr {$cy+1.38}]
    rect metal1 [expr {$cx-2.6}] [expr {$cy-1.38}] [expr {$cx-0.36}] [expr {$cy-1.01}]
    rect metal1 [expr {$cx-2.6}] [expr {$cy-1.38}] [expr {$cx-2.23}] [expr {$cy+1.38}]
    rect metal1 [expr {$cx-2.6}] [expr {$cy+1.01}] [expr {$cx+0.74}] [expr {$cy+1.38}]
    place ptap1 [expr {$cx-5.39}] [expr {$cy-0.39}]
}

# Miller capacitor with a tab on each plate
# The top plate leaves on TopMetal1 and comes down beside the bottom plate, which has its own tab.
proc mim {size top bottom} {
    set cell [mim_cell [dict get $size w] [dict get $size l]]
    set half [expr {[dict get $size w]/2.0 + 0.6}]
    set dx [expr {$half + 3.0}]
    set dy [expr {[dict get $size l]/2.0 + 0.6}]
    set tab_y [expr {2*$dy - 2.0}]
    set terminals [list [list [expr {$dx + $half + 1.6}] $tab_y $top m5] \
                        [list [expr {$dx - $half - 1.6}] $tab_y $bottom m5]]
    return [list [expr {2*$dx}] [expr {2*$dy}] [list mim_draw $cell $dx $dy $half $tab_y] $terminals]
}

proc mim_draw {x y cell dx dy half tab_y} {
    set cx [expr {$x+$dx}]
    set ty [expr {$y+$tab_y}]
    place $cell $cx [expr {$y+$dy}]
    rect metal6 [expr {$cx+$half-2.0}] [expr {$ty-1.0}] [expr {$cx+$half+2.6}] [expr {$ty+1.0}]
    square via5 [expr {$cx+$half+1.6}] $ty 0.62
    rect metal5 [expr {$cx-$half-2.0}] [expr {$ty-0.5}] [expr {$cx-$half+0.2}] [expr {$ty+0.5}]
}

# Dummies, every terminal on the rail
proc dummy_p {w l nf} { return [mos pmos $w $l $nf VDD VDD VDD VDD] }
proc dummy_n {w l nf} { return [mos nmos $w $l $nf VSS VSS VSS VSS] }

# Rows from the bottom
set bank [list {*}[segments dummy_left VSS VSS 51.545 1] \
               {*}[interleave [segments r2 VDD TAIL1 309.27 6] [segments r3 VDD TAIL2 309.27 6]] \
               {*}[segments dummy_a VSS VSS 51.545 1] \
               {*}[interleave [segments r5 LOAD2 VSS 309.27 6] [segments r6 LOAD1 VSS 309.27 6]] \
               {*}[segments dummy_b VSS VSS 51.545 1] \
               {*}[segments r4 SOURCE1 SOURCE2 386.65 8] \
               {*}[segments r1 VDD DIODE 154.5 3] \
               {*}[segments r9 PRECHARGE OUT 193.19 4] \
               {*}[segments dummy_right VSS VSS 51.545 1]]

# Output stage, placed right above C1, R7 and R8 at the end of the bank
set output [list [mos nmos [dict get $mn6 w] [dict get $mn6 l] [dict get $mn6 m] OUT FIRST VSS VSS]]
set parts [dict get $mp6 parts]
for {set part 0} {$part < $parts} {incr part} {
    set fingers [expr {[dict get $mp6 m]/$parts + ($part < [dict get $mp6 m] % $parts)}]
    lappend output [mos pmos [dict get $mp6 w] [dict get $mp6 l] $fingers OUT BIASP TAIL3 VDD]
}
set rows [list \
    [list [bars $bank] [bars [list [list VDD TAIL3 $r7_length] [list FIRST ZERO $r8_length]]] \
          [mim $c1 OUT ZERO]] \
    $output \
    [list [dummy_n 2 10 1] \
          [mos nmos 2 10 2 CASCODE2 MIRROR LOAD2 VSS] [mos nmos 2 10 2 CASCODE1 MIRROR LOAD1 VSS] \
          [mos nmos 2 10 2 CASCODE1 MIRROR LOAD1 VSS] [mos nmos 2 10 2 CASCODE2 MIRROR LOAD2 VSS] \
          [dummy_n 2 10 1] \
          [mos nmos 2 4 4 IBIAS IBIAS VSS VSS] [mos nmos 2 4 2 BIASP IBIAS VSS VSS] \
          [mos nmos 2 4 4 RELEASE IBIAS VSS VSS]] \
    [list [dummy_n 10 1 1] \
          [mos nmos 10 1 2 MIRROR MIRROR CASCODE2 VSS] [mos nmos 10 1 2 FIRST MIRROR CASCODE1 VSS] \
          [mos nmos 10 1 2 FIRST MIRROR CASCODE1 VSS] [mos nmos 10 1 2 MIRROR MIRROR CASCODE2 VSS] \
          [dummy_n 10 1 1] \
          [mos nmos 10 0.45 3 CLAMP CLAMP COPY VSS] [mos nmos 2 0.45 1 VDD RELEASE PRECHARGE VSS] \
          [diode_npn COPY VSS]] \
    [list [dummy_p 10 4 1] \
          [mos pmos 10 4 4 FIRST INP SOURCE1 SOURCE1] [mos pmos 10 4 4 MIRROR INN SOURCE2 SOURCE2] \
          [dummy_p 10 4 1] \
          [mos pmos 2 10 2 BIASP BIASP DIODE VDD] [mos pmos 2 10 1 SOURCE1 BIASP TAIL1 VDD] \
          [mos pmos 2 10 1 SOURCE2 BIASP TAIL2 VDD]] \
    [list [dummy_p 10 4 1] \
          [mos pmos 10 4 4 MIRROR INN SOURCE2 SOURCE2] [mos pmos 10 4 4 FIRST INP SOURCE1 SOURCE1] \
          [dummy_p 10 4 1] \
          [mos pmos 1.2 10 1 CLAMP VSS VDD VDD] [mos pmos 0.3 10 1 RELEASE VSS VDD VDD] \
          [mos pmos 10 0.45 1 VSS CLAMP OUT OUT]]]

# Item positions in each row
set gap 3.0
set track 0.6
set row_count [llength $rows]
set keep_out {}
for {set r 0} {$r < $row_count} {incr r} {
    set x 0
    set positions {}
    foreach item [lindex $rows $r] {
        lappend positions $x
        foreach terminal [lindex $item 3] {
            dict lappend seen [lindex $terminal 2] $r
            dict lappend seen_x [lindex $terminal 2] [expr {$x + [lindex $terminal 0]}]
        }
        if {[lindex $item 2 0] eq "mim_draw"} {
            lappend keep_out [list [expr {$x - 1.0}] [expr {$x + [lindex $item 0] + 1.0}]]
        }
        set x [expr {$x + [lindex $item 0] + $gap}]
    }
    lappend row_positions $positions
}

# Nets that leave their channel: ports and every net seen in two rows
set trunk_nets {}
dict for {net found} $seen {
    if {[lsearch $ports $net] >= 0 || [llength [lsort -unique $found]] > 1} { lappend trunk_nets $net }
}
puts "servo_amp: [llength $trunk_nets] trunk nets: $trunk_nets"

# Put each trunk near the middle of its terminals, clear of the others and of the Miller capacitor
# The trunks are on Metal5, which the capacitor's bottom plate also uses.
set wanted {}
foreach net $trunk_nets {
    set xs [dict get $seen_x $net]
    lappend wanted [list $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2.0}]]
}
set last -1e9
foreach entry [lsort -real -index 1 $wanted] {
    lassign $entry net x
    set x [expr {max($x, $last + $track)}]
    foreach span $keep_out {
        lassign $span low high
        if {$x > $low - 0.3 && $x < $high} { set x $high }
    }
    set trunk_x($net) [expr {round($x/0.005)*0.005}]
    set last $x
}

set y 0
for {set r 0} {$r < $row_count} {incr r} {
    set row [lindex $rows $r]
    puts "servo_amp: row $r, [llength $row] items"
    set height 0
    set terminals {}
    foreach item $row x [lindex $row_positions $r] {
        lassign $item width item_height draw item_terminals
        {*}[lindex $draw 0] $x $y {*}[lrange $draw 1 end]
        foreach terminal $item_terminals {
            lassign $terminal tx ty net kind
            lappend terminals [list [expr {$x+$tx}] [expr {$y+$ty}] $net $kind]
        }
        set height [expr {max($height, $item_height)}]
    }

    # Pack the channel's tracks, nets with a trunk running out to it
    set spans {}
    foreach terminal $terminals {
        lassign $terminal tx ty net
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $tx)}] [expr {max($high, $tx)}]]
        } else {
            dict set spans $net [list $tx $tx]
        }
    }
    dict for {net span} $spans {
        lassign $span low high
        if {[info exists trunk_x($net)]} {
            set low [expr {min($low, $trunk_x($net))}]
            set high [expr {max($high, $trunk_x($net))}]
        }
        dict set spans $net [list [expr {$low - 0.15}] [expr {$high + 0.3}]]
    }
    set levels {}
    foreach entry [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]] {
        set net [lindex $entry 0]
        lassign [dict get $spans $net] low high
        set level 0
        while {$level < [llength $levels] && [lindex $levels $level] > $low - 0.6} { incr level }
        if {$level == [llength $levels]} { lappend levels $high } else { lset levels $level $high }
        set track_level($net) $level
        set track_span($net) [list $low $high]
    }
    set base [expr {$y + $height + 1.5}]

    # Draw the landings, the Metal3 stubs and the Metal4 tracks
    foreach terminal $terminals {
        lassign $terminal tx ty net kind
        set ty_track [expr {$base + $track*$track_level($net)}]
        switch $kind {
            m1 {
                square via1 $tx $ty
                rect metal2 [expr {$tx-0.145}] [expr {$ty-0.145}] [expr {$tx+0.145}] [expr {$ty+0.45}]
                square via2 $tx [expr {$ty+0.3}]
                set ty [expr {$ty+0.3}]
            }
            m2 { square via2 $tx $ty }
            m5 {
                square via4 $tx $ty
                rect metal4 [expr {$tx-0.145}] [expr {$ty-0.145}] [expr {$tx+0.145}] [expr {$ty+0.45}]
                square via3 $tx [expr {$ty+0.3}]
                set ty [expr {$ty+0.3}]
            }
        }
        rect metal3 [expr {$tx-0.15}] [expr {$ty-0.15}] [expr {$tx+0.15}] [expr {$ty_track+0.3}]
        rect via3 [expr {$tx-0.145}] $ty_track [expr {$tx+0.145}] [expr {$ty_track+0.29}]
    }
    foreach net [dict keys $spans] {
        set ty_track [expr {$base + $track*$track_level($net)}]
        lassign $track_span($net) low high
        rect metal4 $low $ty_track [expr {max($high, $low+0.6)}] [expr {$ty_track+0.3}]
        if {[info exists trunk_x($net)]} {
            rect via4 $trunk_x($net) $ty_track [expr {$trunk_x($net)+0.29}] [expr {$ty_track+0.29}]
            lappend trunk_y($net) $ty_track
        }
    }
    set y [expr {$base + $track*[llength $levels] + 1.5}]
}

# Metal5 trunks and pins
foreach net $trunk_nets {
    set low [tcl::mathfunc::min {*}$trunk_y($net)]
    set high [expr {max([tcl::mathfunc::max {*}$trunk_y($net)] + 0.3, $low + 0.6)}]
    rect metal5 $trunk_x($net) $low [expr {$trunk_x($net)+0.3}] $high
    if {[lsearch $ports $net] >= 0} {
        pin $net metal5 $trunk_x($net) [expr {$high-0.3}] [expr {$trunk_x($net)+0.3}] $high
    }
}

# Write the GDS for the EXTBlock step
puts "servo_amp: writing servo_amp_magic.gds"
select top cell
puts "servo_amp: bounding box [box values]"
gds write servo_amp_magic.gds
quit -noprompt
