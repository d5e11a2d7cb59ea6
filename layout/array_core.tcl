# array_core layout

random seed 1
drc off
snap internal
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load array_core -force

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell x y {orientation ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}$orientation child 0 0
}

# Paint a rectangle given against an upright device at x, y
# A flipped device is mirrored about its ring centre, 0.225 um above its origin, and its wiring
# is turned half round about the same point, so a flipped row is the point image of an upright one.
proc device_rect {layer x y flip dx1 dy1 dx2 dy2} {
    if {$flip} {
        lassign [list [expr {-$dx2}] [expr {0.45-$dy2}] [expr {-$dx1}] [expr {0.45-$dy1}]] dx1 dy1 dx2 dy2
    }
    rect $layer [expr {$x+$dx1}] [expr {$y+$dy1}] [expr {$x+$dx2}] [expr {$y+$dy2}]
}

proc track_bottom {y flip d} {
    expr {$flip ? $y + 0.15 - $d : $y + $d}
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Placement table, active rows from the bottom, 0 to 9 for the units and R for the replica
# Row 11 - i is row i reversed, so every unit sits in point-symmetric pairs about the centre.
set table {
    {0 1 2 3 0 1 2 3 0 1 2 3}
    {4 5 6 7 4 5 6 7 4 5 6 7}
    {8 9 R R 8 9 R R 8 9 R R}
    {R R 8 9 R R 8 9 R R 8 9}
    {6 7 4 5 6 7 4 5 6 7 4 5}
    {2 3 0 1 2 3 0 1 2 3 0 1}
    {1 0 3 2 1 0 3 2 1 0 3 2}
    {5 4 7 6 5 4 7 6 5 4 7 6}
    {9 8 R R 9 8 R R 9 8 R R}
    {R R 9 8 R R 9 8 R R 9 8}
    {7 6 5 4 7 6 5 4 7 6 5 4}
    {3 2 1 0 3 2 1 0 3 2 1 0}
}
set nets {0 1 2 3 4 5 6 7 8 9 R}

# Pitches and channels
set pitch_x 6.7
set pitch_y 7.11
set left -3.35
set right [expr {13*$pitch_x + 3.35}]
set bottom -3.33
set top [expr {13*$pitch_y + 3.78}]
set track 0.52
foreach net $nets {
    set index [lsearch $nets $net]
    set c_x($net) [expr {$right + 0.6 + 0.6*$index}]
    set b_x($net) [expr {$left - 1.2 - 0.6*$index}]
}

# Keep the replica's collector line two pitches clear of the unit collectors
# CR carries X, not COLL, so any coupling to the unit lines puts the output swing on the replica.
set c_x(R) [expr {$c_x(R) + 1.2}]
set vss_x1 -12.0
set vss_x2 -11.2

# Flip every odd active row
# An upright row has its collectors at the top and its bases at the bottom, so with every other
# row flipped each channel between rows holds only collector tracks or only base tracks. Every unit
# spans two upright and two flipped rows, so the centroids stay common.
for {set row 0} {$row < 14} {incr row} {
    set flipped($row) [expr {$row >= 2 && $row <= 12 && $row % 2 == 0}]
}

# Place the devices, the outer ring as dummies with every terminal on one Metal1 strip
puts "array_core: placing 196 npn13G2"
for {set row 0} {$row < 14} {incr row} {
    set flip $flipped($row)
    for {set col 0} {$col < 14} {incr col} {
        set x [expr {$col*$pitch_x}]
        set y [expr {$row*$pitch_y}]
        if {$flip} {
            place npn13G2 $x [expr {$y+0.45}] v
        } else {
            place npn13G2 $x $y
        }
        if {$row == 0 || $row == 13 || $col == 0 || $col == 13} {
            device_rect metal1 $x $y $flip -0.35 -1.26 0.35 1.25
        }
    }
}

# Strap every row of emitters on Metal2
for {set row 0} {$row < 14} {incr row} {
    set y [expr {$row*$pitch_y + ($flipped($row) ? 0.45 : 0)}]
    set low [expr {$flipped($row) ? -0.77 : -0.785}]
    rect metal2 $vss_x1 [expr {$y+$low}] $right [expr {$y+$low+1.555}]
}
rect metal2 $vss_x1 -4.6 $vss_x2 [expr {$top + 1.2}]
set x13 [expr {13*$pitch_x}]
rect metal2 [expr {$x13-0.9}] -4.6 [expr {$x13+0.9}] [expr {$top + 1.2}]

# Tie the substrate below and above the array
foreach y [list [expr {$bottom - 1.27}] [expr {$top + 0.45}]] {
    for {set col 0} {$col < 14} {incr col} {
        place ptap1 [expr {$col*$pitch_x - 0.39}] $y
    }
    rect metal1 $vss_x1 [expr {$y+0.09}] $right [expr {$y+0.69}]
    foreach x [list $vss_x1 [expr {$x13-0.9}] [expr {$x13+0.61}]] {
        rect via1 $x [expr {$y+0.2}] [expr {$x+0.29}] [expr {$y+0.49}]
    }
}

# Wire collectors and bases to their row tracks
# Each unit of a row has one Metal3 track for its collectors and one for its bases. In a channel
# the tracks of the lower row lie below those of the upper row, and the two rows' stubs are on
# opposite sides of the device centre, so they never meet. The replica's collector track lies
# midway in its channel, as far from the unit tracks as it can, and both rows share it.
puts "array_core: wiring unit collectors and bases"
for {set i 0} {$i < 12} {incr i} {
    set y [expr {($i+1)*$pitch_y}]
    set flip $flipped([expr {$i+1}])
    set order {}
    foreach net [lindex $table $i] {
        if {$net ne "R" && [lsearch $order $net] < 0} { lappend order $net }
    }
    lappend order R
    foreach net $order {
        if {[lsearch [lindex $table $i] $net] < 0} continue
        set slot [lsearch $order $net]
        set dc [expr {$net eq "R" ? 3.63 : 1.45 + $track*$slot}]
        set db [expr {$flip ? -1.66 - $track*$slot : -3.22 + $track*$slot}]
        set yc [track_bottom $y $flip $dc]
        set yb [track_bottom $y $flip $db]
        set first 1e9
        set last -1e9
        for {set j 0} {$j < 12} {incr j} {
            if {[lindex $table $i $j] ne $net} continue
            set x [expr {($j+1)*$pitch_x}]
            set first [expr {min($first, $x)}]
            set last [expr {max($last, $x)}]

            # Collector pad to its track
            device_rect metal1 $x $y $flip 0.36 1.01 0.74 1.38
            device_rect metal2 $x $y $flip 0.40 1.05 0.70 [expr {$dc+0.3}]
            device_rect via1 $x $y $flip 0.40 1.05 0.69 1.34
            device_rect via2 $x $y $flip 0.40 $dc 0.69 [expr {$dc+0.29}]

            # Base pad to its track
            device_rect metal1 $x $y $flip -0.74 -1.38 -0.36 -1.01
            device_rect metal2 $x $y $flip -0.70 $db -0.40 -1.05
            device_rect via1 $x $y $flip -0.69 -1.34 -0.40 -1.05
            device_rect via2 $x $y $flip -0.69 $db -0.40 [expr {$db+0.29}]
        }

        # Run the tracks out to the side channels
        set c_start [expr {$flip ? $first-0.70 : $first+0.40}]
        set b_end [expr {$flip ? $last+0.70 : $last-0.40}]
        rect metal3 $c_start $yc [expr {$c_x($net)+0.3}] [expr {$yc+0.3}]
        rect via3 $c_x($net) $yc [expr {$c_x($net)+0.29}] [expr {$yc+0.29}]
        rect metal3 $b_x($net) $yb $b_end [expr {$yb+0.3}]
        rect via3 $b_x($net) $yb [expr {$b_x($net)+0.29}] [expr {$yb+0.29}]
        lappend c_y($net) $yc
        lappend b_y($net) $yb
    }
}

# Ballast bank: a dummy, the first segments, the second segments mirrored, a dummy
# Each 132.1 um ballast is two 66.05 um segments in series, so the bank is no taller than the
# array. LVS merges the pair, and the extra heads add 140 ohm (0.2%) to every ballast alike.
set ballasts {0 1 2 3 4 5 6 7 8 9 R R}
set bar_pitch 1.4
set bar_x0 [expr {-13.0 - 25*$bar_pitch}]
set bar_y 62.2
set head_top [expr {$bar_y + 33.305}]
set head_bottom [expr {$bar_y - 33.305}]
puts "array_core: drawing 26 rppd bars"
load ballast_scratch -force
magic::gencell sg13g2::rppd ballast w 0.5 l 66.05 bar 0 guard 0 vias 0
set bar_cell [lindex [cellname list children ballast_scratch] 0]
load array_core
for {set position 0} {$position < 26} {incr position} {
    place $bar_cell [expr {$bar_x0 + $position*$bar_pitch}] $bar_y
}

# Short the dummy bars to the bank's substrate tie
set tie_y [expr {$head_bottom - 7.8}]
foreach position {0 25} {
    set x [expr {$bar_x0 + $position*$bar_pitch}]
    rect metal1 [expr {$x-0.23}] $tie_y [expr {$x+0.23}] [expr {$head_top+0.08}]
}
for {set position 0} {$position < 26} {incr position 5} {
    place ptap1 [expr {$bar_x0 + $position*$bar_pitch - 0.39}] [expr {$tie_y - 0.09}]
}
rect metal1 [expr {$bar_x0-0.5}] $tie_y $vss_x2 [expr {$tie_y+0.6}]
rect via1 [expr {$vss_x1+0.25}] [expr {$tie_y+0.15}] [expr {$vss_x1+0.54}] [expr {$tie_y+0.44}]

# Join each ballast's two segments at the bottom
for {set k 0} {$k < 12} {incr k} {
    set xa [expr {$bar_x0 + ($k+1)*$bar_pitch}]
    set xb [expr {$bar_x0 + (24-$k)*$bar_pitch}]
    set yj [expr {$head_bottom - 0.7 - (11-$k)*$track}]
    foreach x [list $xa $xb] {
        rect metal1 [expr {$x-0.23}] $yj [expr {$x+0.23}] [expr {$head_bottom+0.08}]
        rect via1 [expr {$x-0.145}] $yj [expr {$x+0.145}] [expr {$yj+0.29}]
    }
    rect metal2 [expr {$xa-0.15}] $yj [expr {$xb+0.15}] [expr {$yj+0.3}]
}

# Label the line ends and take the base ends to the channel
set bank_y [expr {$top + 0.8}]
for {set k 0} {$k < 12} {incr k} {
    set net [lindex $ballasts $k]
    set index [lsearch $nets $net]
    set xt [expr {$bar_x0 + ($k+1)*$bar_pitch}]
    set xb [expr {$bar_x0 + (24-$k)*$bar_pitch}]
    rect metal1 [expr {$xt-0.23}] [expr {$head_top-0.08}] [expr {$xt+0.23}] [expr {$head_top+0.62}]

    # Join the replica's two line ends under the one TR pin
    if {$k == 10} {
        rect metal1 [expr {$xt-0.23}] [expr {$head_top+0.32}] [expr {$xt+$bar_pitch+0.23}] [expr {$head_top+0.62}]
    }
    if {$k != 11} {
        pin T$net metal1 [expr {$xt-0.23}] [expr {$head_top-0.08}] [expr {$xt+0.23}] [expr {$head_top+0.62}]
    }


    # Base end up to its track above the array, then across to the channel
    set yt [expr {$bank_y + $track*$index}]
    rect metal1 [expr {$xb-0.23}] [expr {$head_top-0.08}] [expr {$xb+0.23}] [expr {$head_top+0.45}]
    rect via1 [expr {$xb-0.145}] [expr {$head_top+0.12}] [expr {$xb+0.145}] [expr {$head_top+0.41}]
    rect metal2 [expr {$xb-0.15}] [expr {$head_top+0.12}] [expr {$xb+0.15}] [expr {$yt+0.3}]
    rect via2 [expr {$xb-0.145}] $yt [expr {$xb+0.145}] [expr {$yt+0.29}]
    rect metal3 [expr {$xb-0.15}] $yt [expr {$b_x($net)+0.3}] [expr {$yt+0.3}]
    rect via3 $b_x($net) $yt [expr {$b_x($net)+0.29}] [expr {$yt+0.29}]
    lappend b_y($net) $yt
}

# Channel lines and their pins
foreach net $nets {
    set c_low [tcl::mathfunc::min {*}$c_y($net)]
    set c_high [expr {[tcl::mathfunc::max {*}$c_y($net)] + 0.3}]
    rect metal4 $c_x($net) $c_low [expr {$c_x($net)+0.3}] $c_high
    pin C$net metal4 $c_x($net) [expr {$c_high-0.3}] [expr {$c_x($net)+0.3}] $c_high
    set b_low [tcl::mathfunc::min {*}$b_y($net)]
    set b_high [expr {[tcl::mathfunc::max {*}$b_y($net)] + 0.3}]
    rect metal4 $b_x($net) $b_low [expr {$b_x($net)+0.3}] $b_high
    pin B$net metal4 $b_x($net) [expr {$b_high-0.3}] [expr {$b_x($net)+0.3}] $b_high
}
pin VSS metal2 $vss_x1 0 $vss_x2 1

# Write the GDS for the EXTBlock step
puts "array_core: writing array_core_magic.gds"
select top cell
puts "array_core: bounding box [box values]"
gds write array_core_magic.gds
quit -noprompt
