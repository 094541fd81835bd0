set root [file dirname [file dirname [file normalize [info script]]]]
set axis 140.0

# Cell, size, extent and pins of every device, written by devices.py from the netlist
source $root/build/gds/tia_devices.tcl

gds readonly true
gds read $root/build/gds/tia_devices.gds
cellname create tia
load tia

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Vias are painted last, because a metal painted later would cover the cut.
# The metals grow 0.06 um sideways for the end-cap rule and only 0.01 um up and down, so cuts sit close to device strips.
# A metal between two stacked cuts grows 0.04 um up and down to reach the minimum area.
set vias {}
proc via {layers x1 y1 x2 y2} {
    global vias
    set metal(via1) {m1 m2}
    set metal(via2) {m2 m3}
    set metal(via3) {m3 m4}
    set metal(via4) {m4 m5}
    set metal(via5) {m5 m6}
    set shared {}
    if {[llength $layers] > 1} {
        foreach layer [lrange $layers 1 end] {
            lappend shared [lindex $metal($layer) 0]
        }
    }
    foreach layer $layers {
        foreach m $metal($layer) {
            set grow [expr {$m eq "m6" ? 0.45 : 0.06}]
            set rise [expr {$m eq "m6" ? 0.45 : ($m in $shared ? 0.04 : 0.01)}]
            rect $m [expr {$x1 - $grow}] [expr {$y1 - $rise}] [expr {$x2 + $grow}] [expr {$y2 + $rise}]
        }
        lappend vias [list $layer $x1 $y1 $x2 $y2]
    }
}

proc flip {x} {
    global axis
    return [expr {$axis - $x}]
}

# A core wire and its mirror image in the other half
proc rect2 {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [flip $x2] $y1 [flip $x1] $y2
}

proc via2x {layers x1 y1 x2 y2} {
    via $layers $x1 $y1 $x2 $y2
    via $layers [flip $x2] $y1 [flip $x1] $y2
}

# A wire or via as given, or mirrored into the other half
proc side {mirrored command layer x1 y1 x2 y2} {
    if {$mirrored} {
        lassign [list [flip $x2] [flip $x1]] x1 x2
    }
    $command $layer $x1 $y1 $x2 $y2
}

proc place {name cell x y} {
    global placed
    getcell $cell child 0 0 parent $x $y
    identify $name
    set placed($name) [list $cell $x $y]
}

# A device from the netlist, by its instance name
proc device {name x y} {
    global cell
    place $name $cell($name) $x $y
}

# Place a device and its mirror image. Every device cell is symmetric about its bounding box's centre.
proc place2 {name mirrored x y} {
    global cell bbox
    lassign $bbox($cell($mirrored)) left bottom right top
    device $name $x $y
    device $mirrored [expr {[flip $x] - $left - $right}] $y
}

# Pin rectangle of a placed device, counted from the bottom or the left
proc pin {name index} {
    global placed pins
    lassign $placed($name) cell x y
    lassign [lindex $pins($cell) $index] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc pin_edge {name index edge} {
    return [lindex [pin $name $index] [lsearch {left bottom right top} $edge]]
}

# Origin y that puts the lower edge of a device's pin at y
proc align {name index y} {
    global cell pins
    return [expr {$y - [lindex $pins($cell($name)) $index 1]}]
}

# Finger width, length and count of a MOS device
proc fingers {name} {
    global size
    set ng [dict get $size($name) ng]
    return [list [expr {[dict get $size($name) w] / $ng}] [dict get $size($name) l] $ng]
}

# Right edge of a placed device
proc right_edge {name} {
    global placed bbox
    lassign $placed($name) cell x y
    return [expr {$x + [lindex $bbox($cell) 2]}]
}

proc snap {x} {
    return [expr {round($x * 100.0) / 100.0}]
}

# Half the widest box among the named devices
proc half_width {names} {
    global cell bbox
    set half 0.0
    foreach name $names {
        lassign $bbox($cell($name)) left bottom right top
        set half [expr {max($half, ($right - $left) / 2.0)}]
    }
    return $half
}

# Origin x that puts a device's box centre at x
proc centred {name x} {
    global cell bbox
    lassign $bbox($cell($name)) left bottom right top
    return [snap [expr {$x - ($left + $right) / 2.0}]]
}

# MOS WIRING
# Strips are at x + 0.07 + pitch * i. Even strips are sources and odd ones drains.
proc mos {x y ws l ng {side top}} {
    set pitch [expr {$l + 0.38}]
    set first [expr {$x + 0.34}]
    set last [expr {$first + ($ng - 1) * $pitch + $l}]
    if {$side eq "top"} {
        set poly [list [expr {$y + $ws + 0.1}] [expr {$y + $ws + 0.78}]]
        set cut [list [expr {$y + $ws + 0.33}] [expr {$y + $ws + 0.63}]]
    } else {
        set poly [list [expr {$y - 0.78}] [expr {$y - 0.1}]]
        set cut [list [expr {$y - 0.63}] [expr {$y - 0.33}]]
    }
    rect poly $first [lindex $poly 0] $last [lindex $poly 1]
    for {set i 0} {$i < $ng} {incr i} {
        set centre [expr {$first + $i * $pitch + $l / 2.0}]
        rect m1 [expr {$centre - 0.2}] [lindex $cut 0] [expr {$centre + 0.2}] [lindex $cut 1]
        rect pc [expr {$centre - 0.15}] [lindex $cut 0] [expr {$centre + 0.15}] [lindex $cut 1]
    }
    set c0 [expr {$first + $l / 2.0 - 0.2}]
    set c1 [expr {$first + ($ng - 1) * $pitch + $l / 2.0 + 0.2}]
    rect m1 $c0 [lindex $cut 0] $c1 [lindex $cut 1]
    return [list $c0 $c1 [lindex $cut 0] [lindex $cut 1]]
}

proc strip {x l i} {
    return [expr {$x + 0.07 + ($l + 0.38) * $i}]
}

# Drains joined by a Metal2 strap between y1 and y2
proc drains {x y l ng y1 y2} {
    set left 1e9
    set right -1e9
    for {set i 1} {$i <= $ng} {incr i 2} {
        set s [strip $x $l $i]
        via via1 [expr {$s - 0.07}] [expr {$y1 + 0.1}] [expr {$s + 0.23}] [expr {$y2 - 0.1}]
        set left [expr {min($left, $s - 0.13)}]
        set right [expr {max($right, $s + 0.29)}]
    }
    rect m2 $left $y1 $right $y2
    return [list $left $right]
}

# Sources joined by a Metal1 bar between y1 and y2, below or above the strips
proc sources {x y ws l ng y1 y2} {
    set left [expr {$x + 0.07}]
    set right [expr {[strip $x $l $ng] + 0.16}]
    rect m1 $left $y1 $right $y2
    for {set i 0} {$i <= $ng} {incr i 2} {
        set s [strip $x $l $i]
        if {$y2 <= $y} {
            rect m1 $s $y2 [expr {$s + 0.16}] [expr {$y + 0.1}]
        } else {
            rect m1 $s [expr {$y + $ws - 0.1}] [expr {$s + 0.16}] $y1
        }
    }
}

# BIAS CHANNEL
# Every bias net has its own Metal2 track, and pins reach it on Metal3.
set track_order {vb q2c q1c hb h2 h1 pg nb su vss}
set index 0
foreach net $track_order {
    set track($net) [expr {20.8 + 0.9 * $index}]
    set span($net) {}
    incr index
}

proc drop {net x y} {
    global track span
    set t $track($net)
    rect m3 [expr {$x - 0.15}] [expr {min($y, $t) - 0.21}] [expr {$x + 0.15}] [expr {max($y, $t) + 0.21}]
    via via2 [expr {$x - 0.15}] [expr {$t - 0.15}] [expr {$x + 0.15}] [expr {$t + 0.15}]
    lappend span($net) $x
}

# Via stack from Metal1 to Metal3 centred on x, y
proc up {x y} {
    via {via1 via2} [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# npn13G2 pins: base pad below the base strip, collector pad above the collector strip
proc base_pin {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 1.6}] [expr {$x + 0.2}] [expr {$y - 1.02}]
    up $x [expr {$y - 1.35}]
    return [expr {$y - 1.35}]
}

proc collector_pin {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y + 1.05}] [expr {$x + 0.2}] [expr {$y + 1.65}]
    up $x [expr {$y + 1.35}]
    return [expr {$y + 1.35}]
}

proc emitter_pin {x y} {
    via via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    return $y
}

# CORE
# Left half carries in, the right half inr; each wire is drawn once for both.
place2 T1 T2 59.1 81
place2 D1 D2 60.95 88.7
place2 RC1 RC2 58.875 [align RC1 0 93.07]
place2 T3 T4 52.0 88.7
place2 R3 R4 51.0 [align R3 0 93.07]
place2 T5 T6 38.9 81
place2 D5 D6 40.75 88.7
place2 R5 R6 39.0 [align R5 0 93.07]

# supply rail
rect m1 3.5 99 136.5 102
rect m2 3.5 99 136.5 102
via via1 4.0 99.3 136.0 101.7

# input, short on Metal1
rect2 m1 53.52 79.74 58.3 80.04

# RF1 and RF2 hang from the input wire, so their lower pins move with their length.
proc feedback {name mirrored} {
    global cell bbox
    lassign $bbox($cell($name)) left bottom right top
    set width [expr {$left + $right}]
    device $name [expr {$mirrored ? [flip 53.5] - $width : 53.5}] [align $name 1 79.74]
    set y [pin_edge $name 0 top]
    side $mirrored rect m1 51.3 [expr {$y - 0.92}] [expr {53.48 + $width}] $y
    side $mirrored via via1 52.5 [expr {$y - 0.72}] 53.1 [expr {$y - 0.12}]
    side $mirrored rect m2 51.3 [expr {$y - 0.82}] 53.2 [expr {$y - 0.02}]
    side $mirrored via via2 51.4 [expr {$y - 0.72}] 52.0 [expr {$y - 0.12}]
}
feedback RF1 0
feedback RF2 1

# c1 and c2
rect2 m2 61.0 82.02 62.7 89.47
via2x via1 61.0 82.02 62.7 82.46

# a1 and a2
rect2 m1 54.8 87.44 60.0 87.68
rect2 m1 58.9 87.44 59.5 93.37
rect2 m1 58.9 89.72 60.1 90.16

# k3 and k4
rect2 m1 52.0 89.72 54.0 93.37

# resistor tops to the supply
rect2 m1 51.5 [pin_edge R3 1 bottom] 54.5 99.2
rect2 m1 59.5 [pin_edge RC1 1 bottom] 64.3 99.2
rect2 m1 39.5 [pin_edge R5 1 bottom] 42.5 99.2

# f1 and f2
rect2 m3 51.3 63.9 52.1 89.3
via2x via2 51.4 88.2 52.0 89.2
rect2 m1 45.4 79.0 46.7 79.98
via2x via1 45.8 79.1 46.6 79.9
rect2 m2 45.7 79.05 52.1 80.05
via2x via2 51.3 79.1 52.1 79.95

# k5 and k6
rect2 m2 40.8 82.02 42.5 89.47
via2x via1 40.8 82.02 42.5 82.46

# j5 and j6
rect2 m1 38.7 87.44 39.8 87.68
rect2 m1 38.7 87.44 39.3 93.37
rect2 m1 38.7 89.72 39.9 90.16

# outn and outp
rect2 m2 33.0 80.215 38.0 81.77
via2x via2 33.1 80.4 33.9 81.6
rect2 m3 33.0 63.9 34.0 81.7

# tail
rect m2 65.5 80.215 74.5 81.77
via via2 69.6 80.4 70.4 81.6
rect m3 69.5 63.9 70.5 81.7

# replica capacitor, top plate straight down onto T2's base strip and bottom plate down to vss
# The stack sits under the base strip, so CR sees no more wire than the photodiode sees at T1.
device CR 76.5 67.8
rect m1 77.8 78.75 81.8 79.98
via {via1 via2 via3 via4} 77.95 78.8 81.65 79.9
rect m5 77.7 77.5 81.9 79.94
via via5 77.9 77.6 81.7 78.9
rect m6 77.45 74.5 82.15 79.35
via {via3 via4} 76.2 67.4 77.0 68.2
rect m3 76.2 48.0 77.0 68.2
via via2 76.3 48.1 76.9 49.6

# SINKS
# Each sink shares a slot with its source resistor below it, and a slot is as wide as the wider of the two.
# M3 and M5 sit under their drain trunks unless the slot to their right pushes them out.
set sink_y 55.5
set sink_gap 2.0
set trunk(MT) [expr {$axis / 2.0}]
set trunk(M3) 51.7
set trunk(M5) 33.5

set slot(MT) $trunk(MT)
set edge [expr {$slot(MT) - [half_width {MT RT}]}]
foreach {name resistor} {M3 RS3 M5 RS5} {
    set half [half_width [list $name $resistor]]
    set slot($name) [expr {min($trunk($name), $edge - $sink_gap - $half)}]
    if {$trunk($name) + 0.5 > $edge - 0.5} {
        error "the drain trunk of $name runs into the sink to its right: move the trunk"
    }
    set edge [expr {$slot($name) - $half}]
}

place2 M5 M6 [centred M5 $slot(M5)] $sink_y
place2 M3 M4 [centred M3 $slot(M3)] $sink_y
device MT [centred MT $slot(MT)] $sink_y
place2 RS5 RS6 [centred RS5 $slot(M5)] 51.0
place2 RS3 RS4 [centred RS3 $slot(M3)] 51.0
device RT [centred RT $slot(MT)] 51.0
set sink_left [expr {$edge - 2.0}]
if {$sink_left < 3.0} {
    error "the sink row is wider than the block"
}
set sink_right [flip $sink_left]

# ground rail under the sinks
rect m1 0.5 47.0 139.5 50.0
rect m2 0.5 47.0 139.5 50.0
via via1 1.0 47.3 139.0 49.7

# gate bus nb
rect m2 $sink_left 65.75 $sink_right 66.21

foreach {name resistor} {M5 RS5 M6 RS6 M3 RS3 M4 RS4 MT RT} {
    lassign [fingers $name] ws l ng
    set x [lindex $placed($name) 1]
    set gate [mos $x $sink_y $ws $l $ng]
    via via1 [lindex $gate 0] [lindex $gate 2] [expr {[lindex $gate 0] + 0.3}] [lindex $gate 3]
    lassign [drains $x $sink_y $l $ng 63.8 65.2] left right
    sources $x $sink_y $ws $l $ng [pin_edge $resistor 1 bottom] 55.0

    # drain strap out to the trunk when the sink was pushed aside
    set base [string map {M6 M5 M4 M3} $name]
    set t $trunk($base)
    if {$name ne $base} {
        set t [flip $t]
    }
    rect m2 [expr {min($left, $t - 0.5)}] 63.8 [expr {max($right, $t + 0.5)}] 65.2
    via via2 [expr {$t - 0.3}] 64.0 [expr {$t + 0.3}] 65.1

    # source resistor to ground
    lassign [pin $resistor 0] x1 y1 x2 y2
    rect m1 $x1 50.0 $x2 $y2
}

# BIAS
device Q2 12.0 11.0
device RP 30.0 9.0
device Q1 37.0 11.0
device DH 45.0 11.0
device QH 53.0 11.0
device DS1 61.0 11.0
device DS2 69.0 11.0
device MC 75.5 8.5
device MN [snap [expr {[right_edge MC] + 3.41}]] 9.0
device RR [snap [expr {[right_edge MN] + 3.05}]] 8.6

# ground rail under the bias cell
rect m1 0.5 4.0 139.5 7.0
rect m2 0.5 4.0 139.5 7.0
via via1 1.0 4.3 139.0 6.7

# RH segments, stacked down from the rail and joined at alternate ends
set count $segments(RH)
for {set i 1} {$i <= $count} {incr i} {
    place RH$i $cell(RH) 5.0 [expr {2.3 - 1.8 * ($i - 1)}]
}
lassign [pin RH1 0] x1 y1 x2 y2
rect m1 $x1 $y1 $x2 4.2
for {set i 1} {$i < $count} {incr i} {
    set end [expr {$i % 2}]
    lassign [pin RH$i $end] x1 y1 x2 y2
    rect m1 $x1 [pin_edge RH[expr {$i + 1}] $end bottom] $x2 $y2
}
lassign [pin RH$count [expr {$count % 2}]] x1 y1 x2 y2
if {$count % 2} {
    set x [expr {$x2 + 1.27}]
    rect m1 $x1 $y1 [expr {$x2 + 1.57}] $y2
} else {
    set x [expr {$x1 - 1.27}]
    rect m1 [expr {$x1 - 1.57}] $y1 $x2 $y2
}
up $x [expr {($y1 + $y2) / 2}]
drop vb $x [expr {($y1 + $y2) / 2}]

# Q2 and RP
# RP's head takes four cuts. Every ohm here adds to RP's 540 Ohm and comes off the PTAT current.
drop vb 11.3 [base_pin 11.3 11.0]
drop q2c 24.0 [collector_pin 24.0 11.0]
rect m2 25.8 10.3 31.05 12.0
via via2 12.0 10.35 30.9 11.65
rect m1 29.95 11.07 31.05 12.0
via via1 30.1 11.15 30.9 11.95
rect m1 30.02 6.8 30.98 8.87

# Q1
# Its emitter lands beside RP's ground end, at the vss port, so the bias rail's drop stays out of delta VBE.
drop vb 36.3 [base_pin 36.3 11.0]
drop q1c 37.7 [collector_pin 37.7 11.0]
rect m2 37.0 7.3 37.9 10.5
rect m2 31.2 7.3 37.9 8.5
rect m2 31.2 6.5 32.2 8.5

# DH
base_pin 44.3 11.0
drop hb 44.3 [collector_pin 44.3 11.0]
rect m3 44.15 9.45 44.45 12.5
drop q1c 45.0 [emitter_pin 45.0 11.0]

# QH
drop hb 52.3 [base_pin 52.3 11.0]
drop vb 53.0 [emitter_pin 53.0 11.0]
drop h2 53.7 [collector_pin 53.7 11.0]

# DS1
base_pin 60.3 11.0
drop h2 60.3 [collector_pin 60.3 11.0]
rect m3 60.15 9.45 60.45 12.5
drop h1 61.0 [emitter_pin 61.0 11.0]

# DS2
base_pin 68.3 11.0
drop h1 68.3 [collector_pin 68.3 11.0]
rect m3 68.15 9.45 68.45 12.5
rect m2 69.3 6.5 69.9 10.5

# MC
set gate [mos 75.5 8.5 10 0.5 4]
rect m1 [lindex $gate 1] [lindex $gate 2] 80.1 [lindex $gate 3]
up 79.8 [expr {([lindex $gate 2] + [lindex $gate 3]) / 2}]
drop h2 79.8 [expr {([lindex $gate 2] + [lindex $gate 3]) / 2}]
drains 75.5 8.5 0.5 4 16.8 18.2
via via2 77.2 17.0 77.5 17.3
drop pg 77.35 17.15
sources 75.5 8.5 10 0.5 4 7.6 8.0
rect m1 74.6 7.6 75.6 8.0
up 74.8 7.8
drop q2c 74.8 7.8

# MN, diode connected
lassign [fingers MN] ws l ng
set x [lindex $placed(MN) 1]
set gate [mos $x 9.0 $ws $l 1]
set drain [strip $x $l 1]
set riser [expr {[right_edge MN] + 0.75}]
set sense [expr {$riser + 1.2}]
set middle [expr {([lindex $gate 2] + [lindex $gate 3]) / 2}]
rect m1 $drain [expr {9.0 + $ws - 0.1}] [expr {$drain + 0.16}] [lindex $gate 3]
rect m1 [lindex $gate 0] [lindex $gate 2] $riser [lindex $gate 3]
rect m1 [expr {$riser - 0.45}] [expr {$middle - 0.45}] [expr {$sense + 0.45}] [expr {$middle + 0.45}]

# MP3 feeds MN up one riser, and the sinks' gate bus takes nb from MN on another that carries no current
foreach column [list $riser $sense] {
    via {via1 via2} [expr {$column - 0.4}] [expr {$middle - 0.4}] [expr {$column + 0.4}] [expr {$middle + 0.4}]
}
rect m3 [expr {$riser - 0.25}] [expr {$middle - 0.45}] [expr {$riser + 0.25}] [expr {$track(nb) + 0.25}]
via via2 [expr {$riser - 0.25}] [expr {$track(nb) - 0.15}] [expr {$riser + 0.25}] [expr {$track(nb) + 0.15}]
lappend span(nb) $riser
rect m3 [expr {$sense - 0.25}] [expr {$middle - 0.45}] [expr {$sense + 0.25}] 66.21
via via2 [expr {$sense - 0.25}] 65.83 [expr {$sense + 0.25}] 66.13

# MN's source to RR's head on Metal2, four cuts at each end
set source [strip $x $l 0]
rect m1 [expr {$source - 1.1}] 7.6 [expr {$source + 0.16}] 8.6
rect m1 $source 8.5 [expr {$source + 0.16}] 9.1
via via1 [expr {$source - 1.0}] 7.7 [expr {$source - 0.2}] 8.5
lassign [pin RR 1] x1 y1 x2 y2
rect m1 $x1 $y1 $x2 [expr {$y1 + 0.95}]
via via1 [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y1 + 0.88}]
rect m2 [expr {$source - 1.06}] 7.66 [expr {$source - 0.14}] [expr {$y1 + 0.92}]
rect m2 [expr {$source - 1.06}] [expr {$y1 + 0.04}] [expr {$x2 + 0.02}] [expr {$y1 + 0.92}]

# RR's foot goes up to Metal4, which runs to the sinks' ground at the star and carries RR's current alone
lassign [pin RR 0] x1 y1 x2 y2
rect m1 $x1 [expr {$y2 - 0.97}] $x2 $y2
set foot [list [expr {$x1 + 0.08}] [expr {$y2 - 0.87}] [expr {$x2 - 0.08}] [expr {$y2 - 0.07}]]
via {via1 via2 via3} {*}$foot
set sense_line [list [expr {$x1 - 0.12}] [lindex $foot 1] [expr {$x2 + 0.12}] 51.6]

# Single finger NMOS with its gate contact on top, source to the rail and drain to its track
proc bias_nmos {name x y gate_net drain_net} {
    device $name $x $y
    lassign [fingers $name] ws l ng
    set gate [mos $x $y $ws $l 1]
    set centre [expr {$x + 0.34 + $l / 2.0}]
    set middle [expr {([lindex $gate 2] + [lindex $gate 3]) / 2}]
    up $centre $middle
    drop $gate_net $centre $middle
    set source [strip $x $l 0]
    rect m1 $source 6.8 [expr {$source + 0.16}] [expr {$y + 0.1}]
    set drain [strip $x $l 1]
    set middle [expr {$y + $ws / 2.0}]
    set reach [expr {min($ws / 2.0, 0.5)}]
    rect m1 $drain [expr {$middle - $reach}] [expr {$drain + 0.45}] [expr {$middle + $reach}]
    up [expr {$drain + 0.25}] $middle
    drop $drain_net [expr {$drain + 0.25}] $middle
}
bias_nmos MND [snap [expr {[right_edge RR] + 3.8}]] 9.0 nb su
bias_nmos MSU [expr {[right_edge MND] + 2.3}] 9.0 su pg

# PMOS row, sources up to the supply strap
foreach {name x} {MP1 40.0 MP2 51.0 MP3 62.0 MP4 73.0} {
    device $name $x 32.5
}
set gate_end [expr {73.0 + [lindex $gates($cell(MP4)) end 2]}]
rect poly 40.34 31.72 $gate_end 32.4
foreach name {MP1 MP2 MP3 MP4} {
    lassign [fingers $name] ws l ng
    set x [lindex $placed($name) 1]
    mos $x 32.5 $ws $l $ng bottom
    drains $x 32.5 $l $ng 32.7 34.1
    sources $x 32.5 $ws $l $ng 42.7 43.0
}
rect m1 40.0 31.87 [expr {$gate_end - 0.18}] 32.17
rect m2 41.0 31.77 47.5 34.1
via via1 41.19 31.87 41.49 32.17
via via1 43.0 31.87 43.3 32.17
rect m1 38.9 31.87 40.5 32.17
up 39.15 32.02
drop pg 39.15 32.02
foreach {name net offset} {MP2 hb 4.9 MP3 nb 4.9 MP4 h2 5.5} {
    set x [expr {[lindex $placed($name) 1] + $offset}]
    via via2 [expr {$x - 0.15}] 32.9 [expr {$x + 0.15}] 33.2
    drop $net $x 33.05
}

# MPU, gate to vss
set x [expr {[right_edge MP4] + 3.56}]
device MPU $x 32.5
lassign [fingers MPU] ws l ng
mos $x 32.5 $ws $l 1 bottom
set centre [expr {$x + 0.34 + $l / 2.0}]
up $centre 32.02
drop vss $centre 32.02
set source [strip $x $l 0]
rect m1 $source [expr {32.4 + $ws}] [expr {$source + 0.16}] 42.9
set drain [strip $x $l 1]
set middle [expr {32.5 + min($ws, 1.0) / 2.0}]
rect m1 $drain 32.5 [expr {$drain + 0.45}] [expr {32.5 + min($ws, 1.0)}]
up [expr {$drain + 0.25}] $middle
drop su [expr {$drain + 0.25}] $middle

# supply strap over the PMOS row, with its well ties
set right [right_edge MPU]
rect m1 39.4 42.7 $right 46.0
rect m2 3.5 44.3 136.5 46.0
via via1 40.0 44.5 [expr {$right - 0.3}] 45.8
rect nwell 39.38 42.9 $right 44.9
rect nwell [expr {$x + [lindex $bbox($cell(MPU)) 0]}] [expr {32.5 + [lindex $bbox($cell(MPU)) 1]}] $right 44.9
for {set tie 44} {$tie < $right - 1.5} {incr tie 11} {
    place NT$tie ntap_1x1 $tie 43.5
}

# CSU, the start-up's compensation, right of the bias cell
# Top plate down onto the bias rail, bottom plate up onto the su track
device CSU 110.0 8.0
rect m6 111.5 3.9 126.5 9.0
via via5 112.0 4.4 126.0 6.1
via {via1 via2 via3 via4} 112.0 4.4 126.0 6.1
rect m5 111.5 26.0 113.5 28.4
via {via2 via3 via4} 112.2 27.85 112.8 28.15
lappend span(su) 112.5

# vss track to the bias rail
via via2 0.6 [expr {$track(vss) - 0.15}] 2.4 [expr {$track(vss) + 0.15}]
lappend span(vss) 0.6 2.4

foreach net $track_order {
    if {[llength $span($net)] == 0} continue
    set left [expr {[tcl::mathfunc::min {*}$span($net)] - 0.21}]
    set right [expr {[tcl::mathfunc::max {*}$span($net)] + 0.21}]
    rect m2 $left [expr {$track($net) - 0.2}] $right [expr {$track($net) + 0.2}]
}

# SUBSTRATE TIES
foreach x {8 32 50 66 80 91 104 120} {
    place PA$x ptap_1x1 $x 5.0
}
foreach x {8 25 42 58 82 97 115 131} {
    place PB$x ptap_1x1 $x 48.0
}

# GROUND RETURN
# The sinks' rail meets vss only at the star in its middle. From there TopMetal1 takes the sink current
# down to the stack where Q1's emitter and RP's foot land on the bias rail, so no sink current runs
# along the bias rail. The two rails touch nowhere else. The vss label sits on the strap above that
# stack, so the sink current reaches the port without crossing it.
# RR senses the rail's Metal1 in the gap between the star's two halves, right under RT.
set stars {56.0 47.4 68.0 49.6 72.0 47.4 84.0 49.6}
set port {20.0 4.4 44.0 6.6}
foreach {x1 y1 x2 y2} [concat $stars $port] {
    via {via2 via3 via4} $x1 $y1 $x2 $y2
    rect m5 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    via via5 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
rect m6 26.0 44.0 84.5 50.5
rect m6 26.0 3.5 38.0 50.5
rect m6 19.5 3.5 44.5 7.5

# Metal3 doubles the sinks' rail, open where MN's two risers cross it
via via2 20.0 47.4 [expr {$riser - 0.8}] 49.6
via via2 [expr {$sense + 0.8}] 47.4 120.0 49.6

# RR's sense line, over the sinks' resistors and down to the rail
lassign $sense_line x1 y1 x2 y2
rect m4 $x1 $y1 $x2 51.6
rect m4 69.4 50.8 $x2 51.6
rect m4 69.4 47.4 70.6 51.6
via {via1 via2 via3} 69.4 47.4 70.6 49.6

# vss track down to the bias rail
rect m3 0.5 4.0 2.5 [expr {$track(vss) + 0.2}]
via via2 0.6 4.2 2.4 6.8

# SUPPLY RISERS
foreach {x1 x2} {3.5 5.5 134.5 136.5} {
    rect m3 $x1 44.3 $x2 102.0
    via via2 [expr {$x1 + 0.1}] 44.4 [expr {$x2 - 0.1}] 45.9
    via via2 [expr {$x1 + 0.1}] 99.2 [expr {$x2 - 0.1}] 101.8
}

foreach cut $vias {
    lassign $cut layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# PORTS
proc port_label {name layer x1 y1 x2 y2 index} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
port_label in m1 54.0 79.74 55.0 80.04 1
port_label inr m1 [flip 55.0] 79.74 [flip 54.0] 80.04 2
port_label outp m3 [flip 34.0] 70.0 [flip 33.0] 71.0 3
port_label outn m3 33.0 70.0 34.0 71.0 4
port_label vcc m2 10.0 99.5 12.0 101.5 5
port_label vss m6 31.0 24.0 33.0 26.0 6

select top cell
file mkdir $root/build/gds
gds write $root/build/gds/tia.gds
quit -noprompt
