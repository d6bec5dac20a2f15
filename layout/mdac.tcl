# ----------------------------------------------------------------
# mdac.tcl : MDAC top cell wiring OTA, switches and capacitors
# ----------------------------------------------------------------

# ---------------- floorplan (um) ----------------
# The switch bank sits under the capacitor array with the plate channel
# between them, the OTA east of the switch bank, and every port on the
# south edge across the port field.
set field_height  14.0
set field_pitch   1.6
set ota_gap       12.0
set channel_pitch 1.2
set channel_inset 2.0
set m3_track      0.5
set m4_wire       0.4
set m5_wire       0.4
set m6_wire       1.64
set pad           0.5
set cut           0.26

# nets of the port field shared by the switch bank, the OTA and the array
set field_nets {VSS VCM OUTP OUTN SUMP SUMN}

# the OTA's inputs are crossed because B feeds each output back to its own side
array set ota_net {
    VDD VDDA  INP SUMN  INN SUMP  VCS CMFB  VCTRL CMFB
}

# OTA pins that share an escape column with another pin step aside on Metal5
array set ota_jog {VBP 2.0  P1 -1.43}

# column tops that already carry the net's own Metal4 wire 0.2 um lower
array set ota_on_m4 {OUTP -0.2  VCTRL -0.2}

# track pins whose stack moves along the track, clear of other columns
array set ota_slide {P1B 0.65}

# free Metal5 column over the OTA for the common-mode loop, in OTA um, and
# the step east of VCTRL that centres its TopVia1 between P1B and P2
set cmfb_column 62.15
set cmfb_step   0.38

set ports {
    VDD VDDA VSS VINP VINN OUTP OUTN VREFP VREFN VCM VCMI
    VBP VBPC VBN VBNC CMPP CMPN SIN ORST MUXS DACP DACN DACZ BS1 BS0 P1 P1B P2 P2B
}
foreach set {0 1 2 3 4} {
    foreach control {ACMI ASUM AOUT ADAC AHLD BCMI BSUM BOUT BHLD} {
        lappend ports $control$set
    }
}

# ---------------- helpers ----------------
source [file join [file dirname [info script]] rows.tcl]

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# a via stack from layer index low to high (2 = Metal2), kept until the
# wires are painted because paint laid over a cut can replace it
proc stack {x y low high} {
    lappend ::stacks [list $x $y $low $high]
}

proc paint_stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level == 5} {
            square m5 $x $y 0.84
            square via5 $x $y 0.62
            square m6 $x $y $::m6_wire
        } else {
            foreach metal [list $level [expr {$level + 1}]] {
                if {$metal == 4} {
                    rect m4 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
                } elseif {$metal == 5} {
                    square m5 $x $y $::m5_wire
                } else {
                    square m$metal $x $y $::pad
                }
            }
            square via$level $x $y $::cut
        }
    }
}

# pins of a drawn cell: pin(cell,name) = {x1 y1 x2 y2}
proc read_pins {cell} {
    global pin bbox
    load $cell
    select top cell
    set bbox($cell) [box values]
    set index [port first]
    while {$index != -1} {
        set name [port $index name]
        findlabel $name
        set pin($cell,$name) [box values]
        set index [port $index next]
    }
}

# centre x and the edges of a pin, in top-cell um
proc pin_x {cell name} {
    global pin offset
    lassign $pin($cell,$name) x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0 + [lindex $offset($cell) 0]}]
}

proc pin_y {cell name {edge centre}} {
    global pin offset
    lassign $pin($cell,$name) x1 y1 x2 y2
    set dy [lindex $offset($cell) 1]
    switch $edge {
        low     {return [expr {$y1 + $dy}]}
        high    {return [expr {$y2 + $dy}]}
        default {return [expr {($y1 + $y2) / 2.0 + $dy}]}
    }
}

proc place_cell {cell dx dy} {
    global offset
    set offset($cell) [list $dx $dy]
    box values [um $dx] [um $dy] [um $dx] [um $dy]
    getcell $cell child 0 0 parent [um $dx] [um $dy]
    identify x$cell
}

# ---------------- read the leaves ----------------
set root [pwd]
cd build/layout
foreach cell {mdac_caps mdac_switches ota} {
    read_pins $cell
}
foreach old {mdac.mag mdac.gds} {
    file delete -force $old
}
load mdac
snap internal

# ---------------- placement ----------------
lassign $bbox(mdac_switches) sx1 sy1 sx2 sy2
set switch_dx [expr {-$sx1}]
set switch_dy [expr {$field_height - $sy1}]
set switch_top [expr {$sy2 + $switch_dy}]
set switch_right [expr {$sx2 + $switch_dx}]

lassign $bbox(mdac_caps) cx1 cy1 cx2 cy2
set plates [lsearch -all -inline -regexp [array names pin mdac_caps,*] {,[TB][AB][PN][0-4]$}]
set channel_top [expr {$switch_top + 2.0 * $channel_inset + [llength $plates] * $channel_pitch}]
set caps_dx [snap_grid [expr {($sx2 - $sx1) / 2.0 - ($cx2 + $cx1) / 2.0}]]
set caps_dy [expr {$channel_top - $cy1}]

lassign $bbox(ota) ox1 oy1 ox2 oy2
# the OTA stands under the overhang of the array when it is lower than the channel
set ota_dx [expr {$switch_right + $ota_gap - $ox1}]
if {$field_height + $oy2 - $oy1 > $switch_top} {
    set ota_dx [expr {max($switch_right, $cx2 + $caps_dx) + $ota_gap - $ox1}]
}
set ota_dy [expr {$field_height - $oy1}]

place_cell mdac_switches $switch_dx $switch_dy
place_cell mdac_caps $caps_dx $caps_dy
place_cell ota $ota_dx $ota_dy

# ---------------- plate channel ----------------
# One Metal3 track per plate. Switch pins rise on Metal2, switched plates
# drop on Metal4 and summing-node plates on TopMetal1, so no two nets meet.
set index 0
foreach key [lsort $plates] {
    set net [lindex [split $key ,] 1]
    set y [expr {$switch_top + $channel_inset + ($index + 0.5) * $channel_pitch}]
    set cap_x [pin_x mdac_caps $net]
    set switch_x [pin_x mdac_switches $net]
    horizontal m3 $y [expr {min($cap_x, $switch_x) - 0.3}] [expr {max($cap_x, $switch_x) + 0.3}] $m3_track

    vertical m2 $switch_x [pin_y mdac_switches $net high] $y 0.3
    stack $switch_x $y 2 3

    if {[string index $net 0] eq "B"} {
        vertical m6 $cap_x $y [pin_y mdac_caps $net low] $m6_wire
        stack $cap_x $y 3 6
    } else {
        vertical m4 $cap_x $y [pin_y mdac_caps $net low] 0.3
        stack $cap_x $y 3 4
    }
    incr index
}

# ---------------- port field ----------------
proc field_y {net} {
    return [expr {$::field_height - 2.0 - [lsearch $::field_nets $net] * $::field_pitch}]
}

# switch bank: every pin drops on Metal2 to the south edge or its field track
foreach key [array names pin mdac_switches,*] {
    set net [lindex [split $key ,] 1]
    if {[regexp {^[TB][AB][PN][0-4]$} $net]} continue
    set x [pin_x mdac_switches $net]
    lassign $pin(mdac_switches,$net) x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set bottom [expr {$net in $ports ? 0.0 : [field_y $net]}]
    vertical m2 $x $bottom [pin_y mdac_switches $net low] $width
    if {$net in $field_nets} {
        stack $x [field_y $net] 2 4
        lappend field_x1($net) $x
    }
}

# OTA: every pin climbs to Metal5 and drops over the OTA to the south edge
foreach key [array names pin ota,*] {
    set name [lindex [split $key ,] 1]
    set net [expr {[info exists ota_net($name)] ? $ota_net($name) : $name}]
    set x [pin_x ota $name]
    set y [pin_y ota $name]
    lassign $pin(ota,$name) x1 y1 x2 y2
    set low [expr {($x2 - $x1) > 0.3 ? 3 : 2}]
    if {[info exists ota_slide($name)]} {
        set x [expr {$x + $ota_slide($name)}]
    }
    if {[info exists ota_on_m4($name)]} {
        set y [expr {$y + $ota_on_m4($name)}]
        set low 4
    }
    stack $x $y $low 5
    if {$net eq "CMFB"} {
        set cmfb($name) [list $x $y]
        continue
    }
    if {[info exists ota_jog($name)]} {
        set jog [expr {$x + $ota_jog($name)}]
        horizontal m5 $y [expr {min($x, $jog) - 0.2}] [expr {max($x, $jog) + 0.2}] $m5_wire
        set x $jog
    }
    if {$net in $field_nets} {
        vertical m5 $x [field_y $net] $y $m5_wire
        stack $x [field_y $net] 4 5
        lappend field_x2($net) $x
    } else {
        vertical m5 $x 0.0 $y $m5_wire
        set port_layer($net) m5
        set port_x($net) $x
    }
}

# common-mode loop: VCTRL steps east on TopMetal1 across the clock
# escapes, rises on Metal5 in a column of its own and meets VCS, because a
# clock escape beside it puts its edges on the loop's floating node
set x_column [expr {$ota_dx + $cmfb_column}]
lassign $cmfb(VCTRL) x_gate y_gate
lassign $cmfb(VCS) x_sense y_sense
set x_step [expr {$x_gate + $cmfb_step}]
horizontal m5 $y_gate [expr {$x_gate - 0.2}] [expr {$x_step + 0.2}] $m5_wire
horizontal m6 $y_gate $x_step $x_column $m6_wire
stack $x_step $y_gate 5 6
stack $x_column $y_gate 5 6
vertical m5 $x_column $y_gate $y_sense $m5_wire
horizontal m5 $y_sense [expr {$x_column - 0.2}] [expr {$x_sense + 0.2}] $m5_wire

# capacitor array ground drops on Metal5 to the VSS track from its west
# corner, since the east one can stand over the OTA
set x [pin_x mdac_caps VSS]
vertical m5 $x [field_y VSS] [pin_y mdac_caps VSS high] 2.0
stack $x [field_y VSS] 4 5
lappend field_x2(VSS) $x

# field tracks on Metal4
foreach net $field_nets {
    set xs {}
    foreach side {field_x1 field_x2} {
        if {[info exists ${side}($net)]} {lappend xs {*}[set ${side}($net)]}
    }
    horizontal m4 [field_y $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $m4_wire
}

# ---------------- vias over the finished metal ----------------
foreach item $stacks {
    paint_stack {*}$item
}

# ---------------- port labels ----------------
set index 1
foreach name $ports {
    if {[info exists port_layer($name)]} {
        set x $port_x($name)
        box values [um [expr {$x - 0.2}]] [um 0] [um [expr {$x + 0.2}]] [um 0.4]
        label $name c m5
    } else {
        set x [pin_x mdac_switches $name]
        box values [um [expr {$x - 0.15}]] [um 0] [um [expr {$x + 0.15}]] [um 0.4]
        label $name c m2
    }
    port make $index
    incr index
}

# ---------------- write ----------------
# only the top cell is saved, because writing the leaves again would
# rewrite their generated devices
select clear
save mdac
gds write mdac.gds
cd $root
quit -noprompt
