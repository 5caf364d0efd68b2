set out build/layout
file mkdir $out
load ota -force
units microns
snap internal
drc off

source [file join [file dirname [info script]] draw.tcl]

# DEVICES

# A transistor is {name model finger_width length fingers d g s b} and a
# capacitor {name cap_mim_m3_1 w l top bottom}.
set gap 0.3
set pitch 0.6

proc family {device} {
    lassign $device name model - - - - - - body
    if {$model eq "cap_mim_m3_1"} {return cap}
    return $model:$body
}

proc generate {device} {
    lassign $device name model width length fingers
    box values 0 0 0 0
    if {$model eq "cap_mim_m3_1"} {
        magic::gencell sky130::sky130_fd_pr__$model $name w $width l $length
    } else {
        magic::gencell sky130::sky130_fd_pr__$model $name w $width l $length nf $fingers topc 1 botc 0
    }
}

# Devices of one family share a well or substrate, their guard rings 0.3 um
# apart. Other neighbours keep 1.5 um between their outlines, which clears the
# 1.27 um between wells of different potential.
proc place_row {name ytop items centre} {
    global gap
    upvar #0 row_$name row
    set x 0
    set previous ""
    set right 0
    set row(devices) {}
    foreach item $items {
        generate $item
        set cell [lindex $item 0]
        set bbox [place $cell $x $ytop]
        set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
        set bbox [place $cell $x [expr {$ytop - $height}]]
        set kind [family $item]
        if {$kind ne "cap"} {
            set ring [probe locali {*}$bbox]
            if {$kind eq $previous} {
                set x [expr {$x + $ringright + 0.3 - [lindex $ring 0]}]
            } elseif {$previous ne ""} {
                set x [expr {$x + $right + 1.5 - [lindex $bbox 0]}]
            }
            set bbox [place $cell $x [expr {$ytop - $height}]]
            set ringright [lindex [probe locali {*}$bbox] 2]
        } elseif {$previous ne ""} {
            set x [expr {$x + $right + 2.0 - [lindex $bbox 0]}]
            set bbox [place $cell $x [expr {$ytop - $height}]]
        }
        set previous $kind
        set right [lindex $bbox 2]
        lappend row(devices) [list $item $bbox]
        set x [expr {$right + $gap}]
    }

    # Centre the row on x = 0, or on the span of the named devices
    set left {}
    set right {}
    foreach entry $row(devices) {
        lassign $entry item bbox
        if {$centre eq "" || [lindex $item 0] in $centre} {
            if {$left eq ""} {set left [lindex $bbox 0]}
            set right [lindex $bbox 2]
        }
    }
    set shift [grid [expr {-($left + $right) / 2.0}]]
    set placed {}
    set bottom $ytop
    foreach entry $row(devices) {
        lassign $entry item bbox
        lassign $bbox x0 y0
        set bbox [place [lindex $item 0] [expr {$x0 + $shift}] $y0]
        lappend placed [list $item $bbox]
        set bottom [expr {min($bottom, [lindex $bbox 1])}]
    }
    set row(devices) $placed
    set row(top) $ytop
    set row(bottom) $bottom
}

# CHANNELS

# Channel a above a row carries the gates (or a capacitor row's plates) and
# channel b below it the sources, drains and bodies. A channel is a list of
# tracks on metal2, and every wiring point of a net adds an x to its track.
# The two sides' nets of a pair share one track, each on its own half, where
# all the devices of one lie left of the row's centre and all those of the
# other right of it, so the channel is a mirror image about the centre.
set partner {fp fn fn fp dp dn dn dp outp outn outn outp tp tn tn tp sap san san sap sbp sbn sbn sbp inp inn inn inp}

proc channel_nets {items centre} {
    set index 0
    set middle {}
    foreach item $items {
        incr index
        if {$centre eq "" || [lindex $item 0] in $centre} {lappend middle $index}
    }
    set middle [expr {([lindex $middle 0] + [lindex $middle end]) / 2.0}]
    set index 0
    foreach item $items {
        incr index
        if {[family $item] eq "cap"} {
            foreach net [lrange $item 4 5] {lappend users(a,$net) $index}
            continue
        }
        lassign $item - - - - - d g s body
        lappend users(a,$g) $index
        foreach net [list $body $s $d] {lappend users(b,$net) $index}
    }
    set result {}
    foreach channel {a b} {
        set nets {}
        foreach key [lsort -dictionary [array names users $channel,*]] {
            set net [lindex [split $key ,] 1]
            lappend nets [list [lindex $users($key) 0] $net]
        }
        set nets [lmap entry [lsort -integer -index 0 $nets] {lindex $entry 1}]
        lappend result [tracks $nets [array get users $channel,*] $channel $middle]
    }
    return $result
}

# The fold nodes, the pair's drains and the outputs take the tracks nearest
# the devices, so their risers are short.
proc tracks {nets users channel middle} {
    global partner
    set ordered {}
    foreach net {fp fn dp dn outp outn tp tn} {
        if {$net in $nets} {lappend ordered $net}
    }
    foreach net $nets {
        if {$net ni $ordered} {lappend ordered $net}
    }
    set slots {}
    set done {}
    foreach net $ordered {
        if {$net in $done} continue
        lappend done $net
        set other [expr {[dict exists $partner $net] ? [dict get $partner $net] : ""}]
        if {$other ne "" && $other in $nets} {
            set mine [lsort -integer [dict get $users $channel,$net]]
            set theirs [lsort -integer [dict get $users $channel,$other]]
            if {([lindex $mine end] < $middle && [lindex $theirs 0] > $middle) ||
                ([lindex $theirs end] < $middle && [lindex $mine 0] > $middle)} {
                lappend slots [list $net $other]
                lappend done $other
                continue
            }
        }
        lappend slots [list $net]
    }
    return $slots
}

proc track {name channel net} {
    global pitch
    upvar #0 row_$name row
    set index 0
    foreach slot $row($channel) {
        if {$net in $slot} break
        incr index
    }
    if {$index == [llength $row($channel)]} {error "$net has no track in channel $channel of row $name"}
    if {$channel eq "a"} {
        return [expr {$row(top) + $row(clear) + $index * $pitch}]
    }
    return [expr {$row(bottom) - 0.7 - $index * $pitch}]
}

# The net that shares a net's track in a channel, if any
proc sharer {name channel net} {
    upvar #0 row_$name row
    foreach slot $row($channel) {
        if {$net in $slot && [llength $slot] == 2} {
            return [lindex $slot [expr {1 - [lsearch $slot $net]}]]
        }
    }
    return ""
}

proc touch {name channel net x} {
    global spans
    lappend spans($name,$channel,$net) $x
}

# Vertical metal3 pieces, kept apart by x wherever their heights overlap
set verticals {}

proc free {x y0 y1 width} {
    global verticals
    foreach piece $verticals {
        lassign $piece px py0 py1 pwidth
        if {$y0 > $py1 + 0.3 || $y1 < $py0 - 0.3} continue
        if {abs($x - $px) < ($width + $pwidth) / 2.0 + 0.3} {return 0}
    }
    return 1
}

proc vertical {x y0 y1 width} {
    global verticals
    if {![free $x $y0 $y1 $width]} {error "metal3 at $x from $y0 to $y1 overlaps another"}
    lappend verticals [list $x $y0 $y1 $width]
    rect metal3 [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# WIRING

proc wire_transistor {name item bbox} {
    lassign $item cell model width length fingers d g s body
    lassign [probe locali {*}$bbox] rx0 ry0 rx1 ry1

    # Source and drain strips, counted from a line through their middles
    set ymid [expr {$ry0 + 0.56 + $width / 2.0}]
    lassign [probe allm1 $rx0 [expr {$ymid - 0.005}] $rx1 [expr {$ymid + 0.005}]] sx0 - sx1 -
    set step [expr {$fingers > 0 ? ($sx1 - $sx0 - 0.23) / $fingers : 0}]
    set first [expr {$sx0 + 0.115}]
    lassign [probe allm1 [expr {$first - 0.005}] $ry0 [expr {$first + 0.005}] $ry1] - sy0 - sy1

    # Drains on the inner strips, as the schematic's junction areas assume
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$first + $k * $step}]
        probe allm1 [expr {$x - 0.005}] $ymid [expr {$x + 0.005}] [expr {$ymid + 0.01}]
        if {$fingers == 1} {
            set net [expr {$k == 0 ? $d : $s}]
        } else {
            set net [expr {$k % 2 ? $d : $s}]
        }
        set y [track $name b $net]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$sy0 + 0.1}]
        square via1 $x $y 0.26
        touch $name b $net $x
    }

    # Gate contacts joined along the top, one riser to channel a
    set padx [expr {$first + $step / 2.0}]
    lassign [probe allm1 [expr {$padx - 0.005}] [expr {$sy1 + 0.05}] [expr {$padx + 0.005}] $ry1] - gy0 - gy1
    lassign [probe allm1 $rx0 [expr {($gy0 + $gy1) / 2.0 - 0.005}] $rx1 [expr {($gy0 + $gy1) / 2.0 + 0.005}]] gx0 - gx1 -
    rect metal1 $gx0 $gy0 $gx1 $gy1
    set x [expr {$fingers == 1 ? ($gx0 + $gx1) / 2.0 : $padx + ($fingers / 2) * $step}]
    set y [track $name a $g]
    rect metal1 [expr {$x - 0.13}] $gy0 [expr {$x + 0.13}] [expr {$y + 0.17}]
    square via1 $x $y 0.26
    touch $name a $g $x

    # Body tie at the guard ring's lower left corner
    square mcon [expr {$rx0 + 0.085}] [expr {$ry0 + 0.085}] 0.17
    set y [track $name b $body]
    rect metal1 [expr {$rx0 - 0.045}] [expr {$y - 0.17}] [expr {$rx0 + 0.215}] [expr {$ry0 + 0.23}]
    square via1 [expr {$rx0 + 0.085}] $y 0.26
    touch $name b $body [expr {$rx0 + 0.085}]
}

# A capacitor's bottom plate rises on metal3 from its top edge; the top plate
# rises on metal4 to a metal3 pad that carries via3 and via2 side by side,
# because Magic refuses two contacts stacked on one plane.
proc wire_capacitor {name item bbox} {
    lassign $item cell model width length top bottom
    lassign [probe metal3 {*}$bbox] px0 py0 px1 py1
    lassign [probe metal4 $px0 $py0 [expr {$px0 + $width + 0.7}] $py1] qx0 qy0 qx1 qy1

    set x [expr {($qx0 + $qx1) / 2.0}]
    set y [track $name a $top]
    rect metal4 [expr {$x - 0.2}] [expr {$qy1 - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.65}]
    vertical $x [expr {$y - 0.2}] [expr {$y + 0.75}] 0.5
    square via3 $x [expr {$y + 0.45}] 0.32
    square via2 $x $y 0.28
    touch $name a $top $x

    set x [expr {$px0 + 1.0}]
    set y [track $name a $bottom]
    vertical $x [expr {$py1 - 0.1}] [expr {$y + 0.17}] 0.34
    square via2 $x $y 0.28
    touch $name a $bottom $x
}

proc wire_row {name} {
    upvar #0 row_$name row
    foreach entry $row(devices) {
        lassign $entry item bbox
        if {[family $item] eq "cap"} {
            wire_capacitor $name $item $bbox
        } else {
            wire_transistor $name $item $bbox
        }
    }
}

# Straps join a net's tracks in every channel that holds it. Each takes the
# first free x nearest the middle of its wiring points, on its own half of any
# track that it shares.
proc strap {net {near ""}} {
    global spans rownames
    set landings {}
    set xs {}
    foreach name $rownames {
        foreach channel {a b} {
            if {[info exists spans($name,$channel,$net)]} {
                lappend landings [list $name $channel [track $name $channel $net]]
                set xs [concat $xs $spans($name,$channel,$net)]
            }
        }
    }
    if {[llength $landings] < 2} return
    set ys [lsort -real [lmap landing $landings {lindex $landing 2}]]
    set y0 [expr {[lindex $ys 0] - 0.17}]
    set y1 [expr {[lindex $ys end] + 0.17}]
    if {$near eq ""} {
        set xs [lsort -real $xs]
        set near [lindex $xs [expr {[llength $xs] / 2}]]
    }
    for {set k 0} {$k < 4000} {incr k} {
        set x [grid [expr {$near + ($k % 2 ? 1 : -1) * ($k / 2) * 0.05}]]
        if {![free $x $y0 $y1 0.34]} continue
        set clear 1
        foreach landing $landings {
            lassign $landing name channel
            foreach point $spans($name,$channel,$net) {
                if {abs($point - $x) < 0.5} {set clear 0}
            }
            set other [sharer $name $channel $net]
            if {$other ne "" && [info exists spans($name,$channel,$other)]} {
                set mine [lsort -real $spans($name,$channel,$net)]
                set theirs [lsort -real $spans($name,$channel,$other)]
                if {[lindex $mine 0] < [lindex $theirs 0]} {
                    if {$x > [lindex $theirs 0] - 1.5} {set clear 0}
                } elseif {$x < [lindex $theirs end] + 1.5} {
                    set clear 0
                }
            }
        }
        if {$clear} break
    }
    if {$k == 4000} {error "no room for a strap on $net"}
    vertical $x $y0 $y1 0.34
    foreach landing $landings {
        lassign $landing name channel y
        square via2 $x $y 0.28
        touch $name $channel $net $x
    }
}

proc draw_tracks {} {
    global spans
    foreach key [array names spans] {
        lassign [split $key ,] name channel net
        set y [track $name $channel $net]
        set xs [lsort -real $spans($key)]
        set other [sharer $name $channel $net]
        if {$other ne ""} {
            set others [lsort -real $spans($name,$channel,$other)]
            if {[lindex $xs end] + 1.0 > [lindex $others 0] && [lindex $others end] + 1.0 > [lindex $xs 0]} {
                error "$net and $other overlap on their shared track in channel $channel of row $name"
            }
        }
        rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
    }
}

# ROWS

# Each side's fold devices sit below its output cascodes, the input pair is
# interdigitated as ABBA in the middle, and the CMFB switches and capacitors
# of each side sit on that side. MT, the pair and the vbp diode are drawn as
# several instances, which LVS merges. The diode's two halves flank the pair
# with MT's 16 um finger, where the schematic has four 32 um fingers.
set rows {
    top {
        {MUP pfet_01v8 10 2 16 tp vbp vdd vdd}
        {MT1 pfet_01v8 16 2 11 tail vbp vdd vdd}
        {MT2 pfet_01v8 16 2 11 tail vbp vdd vdd}
        {MUN pfet_01v8 10 2 16 tn vbp vdd vdd}
    } {}
    middle {
        {MLP pfet_01v8 10 1 16 outp vbpc tp vdd}
        {MT3 pfet_01v8 16 2 11 tail vbp vdd vdd}
        {MT4 pfet_01v8 16 2 11 tail vbp vdd vdd}
        {MLN pfet_01v8 10 1 16 outn vbpc tn vdd}
    } {}
    pair {
        {MZC pfet_01v8 1 0.2 1 vbpc en vdd vdd}
        {MBCD pfet_01v8 2 1 1 vbpc vbpc vdd vdd}
        {MBM pfet_01v8 16 2 1 vsink vbp vdd vdd}
        {MBPD1 pfet_01v8 16 2 4 vbp vbp vdd vdd}
        {MIP1 pfet_01v8_lvt 15 0.5 14 dp inp tail vdd}
        {MIN1 pfet_01v8_lvt 15 0.5 14 dn inn tail vdd}
        {MIN2 pfet_01v8_lvt 15 0.5 14 dn inn tail vdd}
        {MIP2 pfet_01v8_lvt 15 0.5 14 dp inp tail vdd}
        {MBPD2 pfet_01v8 16 2 4 vbp vbp vdd vdd}
        {MBN pfet_01v8 16 2 1 vbnc vbp vdd vdd}
        {MZP pfet_01v8 1 0.2 1 vbp en vdd vdd}
    } {MIP1 MIN1 MIN2 MIP2}
    cascode {
        {MQP nfet_01v8 7.5 2 4 fp cmsink vss vss}
        {MKP nfet_01v8 6 0.6 6 outp vbnc fp vss}
        {MCN pfet_01v8_lvt 10 0.5 16 fp xcg dn tail}
        {MBI pfet_01v8_lvt 1 1 1 xcg xcg tail tail}
        {MCP pfet_01v8_lvt 10 0.5 16 fn xcg dp tail}
        {MKN nfet_01v8 6 0.6 6 outn vbnc fn vss}
        {MQN nfet_01v8 7.5 2 4 fn cmsink vss vss}
    } {MCN MBI MCP}
    sink {
        {MSP nfet_01v8 3.75 2 28 fp vsink vss vss}
        {MSN nfet_01v8 3.75 2 28 fn vsink vss vss}
    } {}
    bias {
        {MZB nfet_01v8 0.5 0.15 1 ib enb vss vss}
        {MZN nfet_01v8 0.5 0.15 1 vbnc enb vss vss}
        {MZS nfet_01v8 0.5 0.15 1 vsink enb vss vss}
        {MZI nfet_01v8 0.5 0.15 1 xcg enb vss vss}
        {MBD nfet_01v8 7.5 2 1 ib ib vss vss}
        {MBP nfet_01v8 7.5 2 8 vbp ib vss vss}
        {MBC nfet_01v8 7.5 2 2 vbpc ib vss vss}
        {MBJ nfet_01v8 3.75 2 1 xcg ib vss vss}
        {MBS nfet_01v8 3.75 2 1 vsink vsink vss vss}
        {MBND nfet_01v8 1 2.8 1 vbnc vbnc vss vss}
    } {}
    switches {
        {MWA1P nfet_01v8 0.5 0.15 1 sap s1 vcm vss}
        {MWB1P nfet_01v8 0.5 0.15 1 sbp s1 ib vss}
        {MWA2P nfet_01v8 0.5 0.15 1 sap s2 outp vss}
        {MWB2P nfet_01v8 0.5 0.15 1 sbp s2 cmsense vss}
        {MXA1P pfet_01v8 1 0.15 1 sap s1b vcm vdd}
        {MXB1P pfet_01v8 1 0.15 1 sbp s1b ib vdd}
        {MXA2P pfet_01v8 1 0.15 1 sap s2b outp vdd}
        {MXB2P pfet_01v8 1 0.15 1 sbp s2b cmsense vdd}
        {MEP pfet_01v8 1 0.2 1 enb en vdd vdd}
        {MG1A pfet_01v8 1 0.5 1 g1a ph1 vdd vdd}
        {MG1B pfet_01v8 1 0.5 1 g1b rst g1a vdd}
        {MG1C pfet_01v8 1 0.5 1 s1b enb g1b vdd}
        {MI1P pfet_01v8 1 0.2 1 s1 s1b vdd vdd}
        {MI2P pfet_01v8 1 0.2 1 s2 s2b vdd vdd}
        {MG2C pfet_01v8 1 0.5 1 s2b enb g2b vdd}
        {MG2B pfet_01v8 1 0.5 1 g2b rst g2a vdd}
        {MG2A pfet_01v8 1 0.5 1 g2a ph2 vdd vdd}
        {MEN nfet_01v8 0.5 0.15 1 enb en vss vss}
        {MH1A nfet_01v8 0.5 0.15 1 s1b ph1 vss vss}
        {MH1B nfet_01v8 0.5 0.15 1 s1b rst vss vss}
        {MH1C nfet_01v8 0.5 0.15 1 s1b enb vss vss}
        {MI1N nfet_01v8 0.5 0.15 1 s1 s1b vss vss}
        {MI2N nfet_01v8 0.5 0.15 1 s2 s2b vss vss}
        {MH2C nfet_01v8 0.5 0.15 1 s2b enb vss vss}
        {MH2B nfet_01v8 0.5 0.15 1 s2b rst vss vss}
        {MH2A nfet_01v8 0.5 0.15 1 s2b ph2 vss vss}
        {MXB2N pfet_01v8 1 0.15 1 sbn s2b cmsense vdd}
        {MXA2N pfet_01v8 1 0.15 1 san s2b outn vdd}
        {MXB1N pfet_01v8 1 0.15 1 sbn s1b ib vdd}
        {MXA1N pfet_01v8 1 0.15 1 san s1b vcm vdd}
        {MWB2N nfet_01v8 0.5 0.15 1 sbn s2 cmsense vss}
        {MWA2N nfet_01v8 0.5 0.15 1 san s2 outn vss}
        {MWB1N nfet_01v8 0.5 0.15 1 sbn s1 ib vss}
        {MWA1N nfet_01v8 0.5 0.15 1 san s1 vcm vss}
    } {}
    capacitors {
        {COP cap_mim_m3_1 6 6 outp vss}
        {CSP cap_mim_m3_1 11 11 sap sbp}
        {CCP cap_mim_m3_1 11 11 outp cmsense}
        {CCN cap_mim_m3_1 11 11 outn cmsense}
        {CSN cap_mim_m3_1 11 11 san sbn}
        {CON cap_mim_m3_1 6 6 outn vss}
    } {}
}

# Rows hang one below another, each clear of the channels between them
proc stack {rows} {
    global pitch rownames
    set rownames {}
    set ytop 0
    set previous ""
    foreach {name items centre} $rows {
        upvar #0 row_$name row
        lassign [channel_nets $items $centre] row(a) row(b)
        set capacitors [expr {[lindex $items 0 1] eq "cap_mim_m3_1"}]
        set row(clear) [expr {$capacitors ? 2.0 : 0.7}]
        if {$capacitors} {set row(b) {}}
        if {$previous ne ""} {
            upvar #0 row_$previous above
            set lowest [expr {$above(bottom) - 0.7 - ([llength $above(b)] - 1) * $pitch}]
            set ytop [expr {$lowest - 1.0 - $row(clear) - ([llength $row(a)] - 1) * $pitch}]
        }
        place_row $name $ytop $items $centre
        lappend rownames $name
        set previous $name
    }
}

proc edge {} {
    global rownames
    set edge 0
    foreach name $rownames {
        upvar #0 row_$name row
        foreach entry $row(devices) {
            set edge [expr {max($edge, abs([lindex $entry 1 0]), abs([lindex $entry 1 2]))}]
        }
    }
    return $edge
}

stack $rows
foreach name $rownames {wire_row $name}

# Supplies also run down both edges
set edge [edge]
strap vdd [expr {-$edge - 1.0}]
strap vss [expr {-$edge - 2.0}]
strap vdd [expr {$edge + 1.0}]
strap vss [expr {$edge + 2.0}]

set nets {}
foreach key [array names spans] {
    set net [lindex [split $key ,] 2]
    if {$net ni $nets} {lappend nets $net}
}
foreach net [lsort $nets] {strap $net}

draw_tracks

# PORTS

set order {vdd vss inp inn outp outn vcm ib en rst ph1 ph2 cmsense cmsink}

foreach net $order {
    set found 0
    foreach name $rownames {
        foreach channel {a b} {
            if {$found || ![info exists spans($name,$channel,$net)]} continue
            set x [lindex [lsort -real $spans($name,$channel,$net)] 0]
            set y [track $name $channel $net]
            box values [grid [expr {$x - 0.3}]] [grid [expr {$y - 0.15}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.15}]]
            label $net c metal2
            port make [expr {[lsearch $order $net] + 1}]
            set found 1
        }
    }
    if {!$found} {error "port $net has no track"}
}

select top cell
gds write $out/ota.gds
puts "ota: [box values]"
quit -noprompt
