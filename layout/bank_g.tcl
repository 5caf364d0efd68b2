set out build/layout
file mkdir $out
load bank_g -force
units microns
snap internal
drc off

source [file join [file dirname [info script]] draw.tcl]

# MIM ARRAY

set pitchx 5.3
set pitchy 3.4
set columns 24
set rows 18
set bits {6 6 1 0 5 5 6 6 3 2 4 4 2 3 6 6 5 5 0 1 6 6}  ;# inner columns, p first, then alternating
set topnets {top6p top6n top5p top5n top4p top4n top3p top3n top2p top2n top1p top1n top0p top0n}

# Inner columns alternate p and n, and a column and its mirror image hold the
# same bit, so each bit's units centre on the array with both sides together.
# A unit reaches its bit on the metal4 track in its left gap. The track sits
# midway between the p and n bottom plates on either side, so its coupling to
# them cancels in the differential charge. Dummies short their top plate to
# their own bottom plate.
proc bit_rows {bit} {
    switch $bit {
        3 {return {4 5 6 7 8 9 10 11}}
        2 {return {6 7 8 9}}
        1 {return {7 8}}
        0 {return {7}}
        default {return {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}
    }
}

# The dummy columns take the side opposite their neighbour, so the outermost
# tracks also sit between a p and an n bottom plate.
proc column_side {i} {
    global columns
    if {$i == 0} {return n}
    if {$i == $columns - 1} {return p}
    expr {$i % 2 == 1 ? "p" : "n"}
}

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_0_0 w 2.2 l 2.2
set unit [instance list celldef unit_0_0]

for {set i 0} {$i < $columns} {incr i} {
    set cx [expr {$i * $pitchx}]
    set inner [expr {$i >= 1 && $i <= $columns - 2}]
    set rowlist {}
    if {$inner} {
        set bit [lindex $bits [expr {$i - 1}]]
        set rowlist [bit_rows $bit]
        set column($i) [list top$bit[column_side $i] [expr {([lindex $rowlist end] + 1) * $pitchy}]]
    }
    for {set j 0} {$j < $rows} {incr j} {
        set cy [expr {$j * $pitchy}]
        if {$i || $j} {
            box values 0 0 0 0
            getcell $unit
            identify unit_${i}_$j
        }
        place unit_${i}_$j [expr {$cx - 1.3}] [expr {$cy - 1.3}]
        if {[expr {$j - 1}] in $rowlist} {
            rect metal4 [expr {$cx - 2.12}] [expr {$cy - 0.25}] [expr {$cx - 0.8}] [expr {$cy + 0.25}]
        } else {
            rect metal4 [expr {$cx + 0.8}] [expr {$cy - 0.25}] [expr {$cx + 2.35}] [expr {$cy + 0.25}]
        }
    }
}

# Bottom plates: p columns reach the metal3 bus on top, n columns drop through
# via3 onto the metal4 bus just below it. Metal3 is filled only between the
# units, because Magic flags metal3 painted over a unit's cap layer.
set arraytop [expr {($rows - 1) * $pitchy + 1.3}]
set left [expr {-1.3 - 1.2}]
set runp [list [expr {$left - 1.0}] $left]
set runn [list [expr {$left - 2.5}] [expr {$left - 1.5}]]
set right [expr {($columns - 1) * $pitchx + 2.76}]
rect metal4 [lindex $runn 0] [expr {$arraytop + 0.8}] $right [expr {$arraytop + 2.0}]
rect metal3 [lindex $runp 0] [expr {$arraytop + 3.4}] $right [expr {$arraytop + 4.6}]
for {set i 0} {$i < $columns} {incr i} {
    set cx [expr {$i * $pitchx}]
    set side [column_side $i]
    for {set j 0} {$j < $rows - 1} {incr j} {
        set cy [expr {$j * $pitchy}]
        rect metal3 [expr {$cx - 1.3}] [expr {$cy + 1.2}] [expr {$cx + 2.76}] [expr {$cy + $pitchy - 1.2}]
    }
    set top [expr {$arraytop + ($side eq "p" ? 4.6 : 2.0)}]
    rect metal3 [expr {$cx - 1.3}] [expr {$arraytop - 0.1}] [expr {$cx + 2.76}] $top
    if {$side eq "n"} {
        foreach dx {-0.6 0.7 2.0} {square via3 [expr {$cx + $dx}] [expr {$arraytop + 1.4}] 0.32}
    }
}

# TOP-PLATE BUSES

# Each bit's p and n buses lie side by side, and a vss shield separates one
# bit's pair from the next. An unselected bit's top plate floats with its
# bottom plate, so any coupling to another bit's bus would add to that bit.
set busy {}
set shieldy {}
set y -2.85
foreach net $topnets {
    if {[llength $busy] && [string index $net end] eq "p"} {
        lappend shieldy $y
        set y [expr {$y - 1.0}]
    }
    lappend busy $y
    set bus($net) $y
    set busx($net) {}
    set y [expr {$y - 1.0}]
}
foreach i [array names column] {
    lassign $column($i) net top
    set x [expr {$i * $pitchx - 1.92}]
    rect metal4 [expr {$x - 0.2}] [expr {$bus($net) - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.25}]
    square via3 $x $bus($net) 0.32
    lappend busx($net) $x
}

# Drop positions for the top-plate nets, clear of the gap tracks and of the
# shields between columns
set drops {}
for {set i 0} {$i < $columns} {incr i} {
    lappend drops [expr {$i * $pitchx}] [expr {$i * $pitchx + 1.0}]
}

# GATE ROWS

set gap 0.3
set pitcht 0.6
set globals {vss ph1 ph2 vdd vgp vcmi vgn}  ;# vgp and vgn lie between quiet nets

proc bit_slice {k width} {
    set g g$k
    set gb g${k}b
    set p1 ph1_$k
    set p2 ph2_$k
    set devices [list \
        [list inv_p$k pfet_01v8 0.84 0.2 vdd $g $gb vdd] \
        [list tg1_p$k pfet_01v8 0.84 0.15 ph1 $gb $p1 vdd] \
        [list tg2_p$k pfet_01v8 0.84 0.15 ph2 $gb $p2 vdd] \
        [list inv_n$k nfet_01v8 0.42 0.15 vss $g $gb vss] \
        [list tg1_n$k nfet_01v8 0.42 0.15 ph1 $g $p1 vss] \
        [list pull1_$k nfet_01v8 0.42 0.15 vss $gb $p1 vss] \
        [list tg2_n$k nfet_01v8 0.42 0.15 ph2 $g $p2 vss] \
        [list pull2_$k nfet_01v8 0.42 0.15 vss $gb $p2 vss] \
        [list sample_p$k nfet_01v8 $width 0.15 vcmi $p1 top${k}p vss] \
        [list hold_p$k nfet_01v8 $width 0.15 vgp $p2 top${k}p vss] \
        [list sample_n$k nfet_01v8 $width 0.15 vcmi $p1 top${k}n vss] \
        [list hold_n$k nfet_01v8 $width 0.15 vgn $p2 top${k}n vss]]
    return [list $devices [list $g $gb $p1 $p2] [list top${k}p top${k}n $gb $p1 $p2] [list $gb $p1 $p2] [list top${k}p top${k}n]]
}

proc plate_slice {} {
    set devices {}
    foreach side {p n} {
        lappend devices \
            [list sample_tg_p$side pfet_01v8_lvt 8 0.35 x$side ph1db bot$side vdd] \
            [list hold_tg_p$side pfet_01v8_lvt 8 0.35 bot$side ph2db vcm vdd]
    }
    foreach side {p n} {
        lappend devices \
            [list sample_tg_n$side nfet_01v8_lvt 4 0.35 x$side ph1d bot$side vss] \
            [list hold_tg_n$side nfet_01v8_lvt 4 0.35 bot$side ph2d vcm vss]
    }
    return [list $devices {ph1d ph1db ph2d ph2db} {botp botn xp vcm xn} {} {}]
}

# Top-plate switch width of bit k, the rule of the schematic script
# (xschem/draw/bank_g.py); LVS compares every width, so the two cannot part unseen.
proc widths {k} {expr {max(0.42, round(0.03 * 2 ** $k * 100) / 100.0)}}

# Devices of a row hang from ytop. Channel A above them carries the gate nets,
# channel B below carries sources, drains and bodies, and metal3 straps join the
# nets that appear in both.
proc place_row {name slices ytop x0} {
    global gap
    upvar #0 row_$name row
    set x $x0
    set row(devices) {}
    set row(straps) {}
    set row(slices) {}
    foreach slice $slices {
        lassign $slice devices localA localB straps droppers
        set start $x
        set first [llength $row(devices)]
        foreach net $straps {
            lappend row(straps) [list $net [expr {$x + 0.3}]]
            set x [expr {$x + 0.9}]
        }
        if {[llength $straps]} {set x [expr {$x + 0.5}]}
        set family ""
        foreach device $devices {
            lassign $device cell model width length
            box values [grid $x] [grid $ytop] [grid $x] [grid $ytop]
            magic::gencell sky130::sky130_fd_pr__$model $cell w $width l $length nf 1 topc 1 botc 0
            set bbox [place $cell $x $ytop]
            set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
            set bbox [place $cell $x [expr {$ytop - $height}]]

            # Devices of one type share a well, their guard rings 0.3 um apart
            set ring [probe locali {*}$bbox]
            if {[string index $model 0] eq $family} {
                set x [expr {$x + $ringright + 0.3 - [lindex $ring 0]}]
                set bbox [place $cell $x [expr {$ytop - $height}]]
                set ring [probe locali {*}$bbox]
            }
            set family [string index $model 0]
            set ringright [lindex $ring 2]
            lappend row(devices) [concat $device [list $bbox]]
            set x [expr {[lindex $bbox 2] + $gap}]
        }

        # First local track: over the top-plate switches' guard rings, or else
        # below the slice's devices
        set low $ytop
        set lift -0.7
        foreach device [lrange $row(devices) $first end] {
            if {[lindex $device 4] in $droppers || [lindex $device 6] in $droppers} {
                set low [expr {min($low, [lindex $device end 1])}]
                set lift 0.3
            }
        }
        if {$lift < 0} {
            foreach device [lrange $row(devices) $first end] {set low [expr {min($low, [lindex $device end 1])}]}
        }
        lappend row(slices) [list $start [expr {$x - $gap}] $localA $localB $droppers [expr {$low + $lift}]]
    }
    set row(end) [expr {$x - $gap}]
    set bottom $ytop
    foreach device $row(devices) {set bottom [expr {min($bottom, [lindex $device end 1])}]}
    set row(top) $ytop
    set row(bottom) $bottom
}

proc track_a {name index} {
    global pitcht
    upvar #0 row_$name row
    expr {$row(top) + 0.7 + $index * $pitcht}
}

proc track_b {name index} {
    global pitcht
    upvar #0 row_$name row
    expr {$row(bottom) - 0.7 - $index * $pitcht}
}

# Tracks are keyed by row and net; each wiring point adds an x to its track.
proc touch {name channel net x} {
    global spans
    lappend spans($name,$channel,$net) $x
}

# A slice's first two local nets take the tracks nearest its devices, and the
# rest go below the global tracks. The top-plate nets come first, which keeps
# their drain stubs short and clear of the vgp and vgn stubs.
proc index_b {slice net} {
    global globals
    set index [lsearch $globals $net]
    if {$index >= 0} {return [expr {2 + $index}]}
    set local [lsearch [lindex $slice 3] $net]
    if {$local < 2} {return $local}
    return [expr {[llength $globals] + $local}]
}

# The first two local tracks follow their own slice's devices rather than the
# row's tallest. Top-plate tracks cross the switches' guard rings, so that a
# drain stub runs beside its source stub for as short a length as it can.
proc track_net {name slice net} {
    global pitcht
    set index [index_b $slice $net]
    if {$index < 2} {return [expr {[lindex $slice 5] - $index * $pitcht}]}
    track_b $name $index
}

proc slice_of {name x} {
    upvar #0 row_$name row
    foreach slice $row(slices) {
        if {$x >= [lindex $slice 0] - 0.1 && $x <= [lindex $slice 1] + 0.1} {return $slice}
    }
    error "no slice at $x in row $name"
}

proc wire_row {name} {
    upvar #0 row_$name row
    foreach device $row(devices) {
        lassign $device cell model width length left gate right body bbox
        lassign $bbox x0 y0 x1 y1
        set slice [slice_of $name $x0]
        lassign [probe metal1 $x0 $y0 $x1 $y1] mx0 my0 mx1 my1
        set xc [expr {($mx0 + $mx1) / 2.0}]
        lassign [probe metal1 [expr {$xc - 0.005}] $y0 [expr {$xc + 0.005}] $y1] - gy0 - gy1

        # Source and drain down, gate up
        foreach {net lo hi} [list $left $mx0 [expr {$xc - 0.01}] $right [expr {$xc + 0.01}] $mx1] {
            lassign [probe metal1 $lo $my0 $hi [expr {$gy0 - 0.01}]] sx0 sy0 sx1 sy1
            set sx [expr {($sx0 + $sx1) / 2.0}]
            set y [track_net $name $slice $net]
            rect metal1 [expr {$sx - 0.13}] [expr {$y - 0.17}] [expr {$sx + 0.13}] [expr {$sy0 + 0.1}]
            square via1 $sx $y 0.26
            touch $name b $net $sx
        }
        set y [track_a $name [lsearch [lindex $slice 2] $gate]]
        rect metal1 [expr {$xc - 0.13}] $gy0 [expr {$xc + 0.13}] [expr {$y + 0.17}]
        square via1 $xc $y 0.26
        touch $name a $gate $xc

        # Body tie at the guard ring's lower left corner
        lassign [probe locali $x0 $y0 $x1 $y1] lx0 ly0
        square mcon [expr {$lx0 + 0.085}] [expr {$ly0 + 0.085}] 0.17
        set y [track_net $name $slice $body]
        rect metal1 [expr {$lx0 - 0.045}] [expr {$y - 0.17}] [expr {$lx0 + 0.215}] [expr {$ly0 + 0.23}]
        square via1 [expr {$lx0 + 0.085}] $y 0.26
        touch $name b $body [expr {$lx0 + 0.085}]
    }

    foreach strap $row(straps) {
        lassign $strap net x
        set slice [slice_of $name [expr {$x + 1.0}]]
        set ya [track_a $name [lsearch [lindex $slice 2] $net]]
        set yb [track_net $name $slice $net]
        rect metal3 [expr {$x - 0.17}] [expr {$yb - 0.17}] [expr {$x + 0.17}] [expr {$ya + 0.17}]
        square via2 $x $ya 0.28
        square via2 $x $yb 0.28
        touch $name a $net $x
        touch $name b $net $x
    }
}

# Top-plate drops: metal4 from each bus to its slice's track. Via2 and via3 sit
# side by side on a metal3 pad, because Magic refuses two contacts stacked on one plane.
proc drop_row {name} {
    global drops bus used busx
    upvar #0 row_$name row
    foreach slice $row(slices) {
        lassign $slice start end localA localB droppers
        foreach net $droppers {
            set x ""
            foreach candidate $drops {
                if {$candidate < $start + 0.5 || $candidate > $end - 0.5 || $candidate in $used} continue
                set clear 1
                foreach strap $row(straps) {
                    if {abs([lindex $strap 1] - $candidate) < 1.0} {set clear 0}
                }
                if {$clear} {set x $candidate; break}
            }
            if {$x eq ""} {error "no drop position for $net in $start..$end, used $used"}
            lappend used $x
            set y [track_net $name $slice $net]
            rect metal4 [expr {$x - 0.2}] [expr {$y + 0.25}] [expr {$x + 0.2}] [expr {$bus($net) + 0.2}]
            rect metal3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.75}]
            square via2 $x $y 0.28
            square via3 $x [expr {$y + 0.45}] 0.32
            square via3 $x $bus($net) 0.32
            touch $name b $net $x
            lappend busx($net) $x
        }
    }
}

proc draw_tracks {name} {
    global spans
    foreach key [array names spans $name,*] {
        lassign [split $key ,] - channel net
        set slice [slice_of_net $name $net]
        if {$channel eq "a"} {
            set y [track_a $name [lsearch [lindex $slice 2] $net]]
        } else {
            set y [track_net $name $slice $net]
        }
        set xs [lsort -real $spans($key)]
        rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
    }
}

proc slice_of_net {name net} {
    upvar #0 row_$name row
    foreach slice $row(slices) {
        if {$net in [lindex $slice 2] || $net in [lindex $slice 3]} {return $slice}
    }
    return [lindex $row(slices) 0]
}

set used {}
set rownames {upper lower}
set rowslices [list \
    [list [plate_slice] [bit_slice 0 [widths 0]] [bit_slice 1 [widths 1]] [bit_slice 2 [widths 2]]] \
    [list [bit_slice 3 [widths 3]] [bit_slice 4 [widths 4]] [bit_slice 5 [widths 5]] [bit_slice 6 [widths 6]]]]
set rowtop [expr {[lindex $busy end] - 0.25 - 1.0 - 4 * $pitcht - 0.8}]
foreach name $rownames slices $rowslices {
    place_row $name $slices $rowtop 0
    set rowtop [expr {[track_b $name 11] - 1.0 - 4 * $pitcht - 0.8}]
}

foreach name $rownames {
    wire_row $name
    drop_row $name
}

# Bottom-plate runs down the left side to the plate slice
foreach net {botp botn} run [list $runp $runn] layer {metal3 metal4} top {4.6 2.0} {
    set y [track_net upper [slice_of_net upper $net] $net]
    set x [expr {([lindex $run 0] + [lindex $run 1]) / 2.0}]
    rect $layer [lindex $run 0] [expr {$y - 0.3}] [lindex $run 1] [expr {$arraytop + $top}]
    if {$layer eq "metal4"} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.75}]
        square via3 $x [expr {$y + 0.45}] 0.32
    }
    square via2 $x $y 0.28
    touch upper b $net $x
}

# Global nets join the rows at their right ends
set joinx 0
foreach name $rownames {set joinx [expr {max($joinx, [set row_${name}(end)] + 1.0)}]}
foreach net $globals {
    set index [index_b {} $net]
    set x [expr {$joinx + [lsearch $globals $net] * 0.9}]
    set ya [track_b upper $index]
    set yb [track_b lower $index]
    rect metal3 [expr {$x - 0.17}] [expr {$yb - 0.17}] [expr {$x + 0.17}] [expr {$ya + 0.17}]
    foreach name $rownames {
        square via2 $x [track_b $name $index] 0.28
        touch $name b $net $x
    }
}

foreach name $rownames {draw_tracks $name}

set busleft $joinx
foreach net $topnets {
    set xs [lsort -real $busx($net)]
    rect metal3 [expr {[lindex $xs 0] - 0.4}] [expr {$bus($net) - 0.25}] [expr {[lindex $xs end] + 0.4}] [expr {$bus($net) + 0.25}]
    set busleft [expr {min($busleft, [lindex $xs 0] - 0.4)}]
}

# The bus shields reach vss through the upper row's vss join strap, carried up
# past the row. Only the bit 6 buses reach that far right, and they lie above
# the first shield.
set ya [track_b upper [index_b {} vss]]
foreach y $shieldy {
    rect metal3 $busleft [expr {$y - 0.25}] [expr {$joinx + 0.17}] [expr {$y + 0.25}]
}
rect metal3 [expr {$joinx - 0.17}] $ya [expr {$joinx + 0.17}] [expr {[lindex $shieldy 0] + 0.25}]

# Metal4 shields stand between neighbouring columns from the array's edge to
# below the last bus, where the gap tracks and drops of different bits would
# otherwise run side by side with nothing between them.
set shieldtop [expr {-1.3 - 0.3}]
set shieldbottom [expr {[lindex $busy end] - 1.5}]
for {set i 1} {$i < $columns - 2} {incr i} {
    set x [expr {$i * $pitchx + 2.5}]
    rect metal4 [expr {$x - 0.2}] $shieldbottom [expr {$x + 0.2}] $shieldtop
    foreach y $shieldy {square via3 $x $y 0.32}
}

# PORTS

set order {vdd vss xp xn vcm vcmi vgp vgn ph1 ph2 ph1d ph1db ph2d ph2db g0 g1 g2 g3 g4 g5 g6}

proc pin {name row channel index} {
    global spans order
    set xs [lsort -real $spans($row,$channel,$name)]
    set x [lindex $xs 0]
    set y [expr {$channel eq "a" ? [track_a $row $index] : [track_b $row $index]}]
    box values [grid [expr {$x - 0.3}]] [grid [expr {$y - 0.15}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.15}]]
    label $name c metal2
    port make [expr {[lsearch $order $name] + 1}]
}

foreach net $globals {pin $net upper b [index_b {} $net]}
foreach net {xp vcm xn} {pin $net upper b [index_b [slice_of_net upper $net] $net]}
foreach net {ph1d ph1db ph2d ph2db} {pin $net upper a [lsearch {ph1d ph1db ph2d ph2db} $net]}
foreach k {0 1 2} {pin g$k upper a 0}
foreach k {3 4 5 6} {pin g$k lower a 0}


select top cell
gds write $out/bank_g.gds
puts "bank_g: [box values]"
quit -noprompt
