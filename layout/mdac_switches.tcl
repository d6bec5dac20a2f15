# ----------------------------------------------------------------
# mdac_switches.tcl : MDAC switch bank in mirrored rows
# ----------------------------------------------------------------
source [file join [file dirname [info script]] rows.tcl]

# ---------------- pieces ----------------
# {piece nmos_width dac_nmos_width bottom_width}, every PMOS twice as wide
set pieces {
    {0 2    2.4 1.2}
    {1 1    1.2 0.6}
    {2 0.5  0.6 0.3}
    {3 0.25 0.3 0.15}
    {4 0.25 0.3 0.15}
}

set south_ports {
    VDD VSS VINP VINN OUTP OUTN SUMP SUMN VREFP VREFN VCM VCMI CMPP CMPN
    SIN ORST MUXS DACP DACN DACZ
}
foreach k {0 1 2 3 4} {
    lappend south_ports ACMI$k ASUM$k AOUT$k ADAC$k AHLD$k BCMI$k BSUM$k BOUT$k BHLD$k
}
set north_ports {}
foreach k {0 1 2 3 4} {
    lappend north_ports TAP$k BAP$k TAN$k BAN$k TBP$k BBP$k TBN$k BBN$k
}
set ports [concat [lrange $south_ports 0 13] $north_ports [lrange $south_ports 14 end]]

# ---------------- dimensions (um) ----------------
set device_gap    1.0
set tap_width     0.6
set tap_height    2.0
set track_pitch   0.8
set track_width   0.4
set track_gap     0.5
set track_end     0.3
set stub_width    0.26
set via_size      0.26
set column_slot   0.5
set column_width  0.4
set column_space  0.6
set quiet_space   3.0
set strap_pitch   0.8
set power_width   2.0
set pin_length    1.2
set row_gap       2.5
set well_margin   0.6
set implant_reach 0.03

# ---------------- mirror helpers ----------------
# Side P nets map to their side N twins and back, shared nets to themselves.
proc twin {net} {
    foreach {p n} {VINP VINN OUTP OUTN CMPP CMPN SUMP SUMN DACP DACN
                   DACP_B DACN_B DAC_BUS_P DAC_BUS_N} {
        if {$net eq $p} {return $n}
        if {$net eq $n} {return $p}
    }
    if {[regexp {^([TB][AB])([PN])(\d)$} $net -> head side piece]} {
        return $head[expr {$side eq "P" ? "N" : "P"}]$piece
    }
    if {[regexp {^(.*)@([WE])$} $net -> base half]} {
        return $base@[expr {$half eq "W" ? "E" : "W"}]
    }
    return $net
}

# the port or net a half belongs to
proc base {net} {
    return [lindex [split $net @] 0]
}

# the east half of a row: the west half reversed, each device turned round
proc mirrored {entries names} {
    set result {}
    foreach entry [lreverse $entries] {
        if {$entry eq "tap"} {
            lappend result tap
            continue
        }
        lassign $entry name w l left gate right
        lappend result [list [dict get $names $name] $w $l [twin $right] [twin $gate] [twin $left]]
    }
    return $result
}

# {name w l left gate right} for count parallel copies of one device
proc copies {name count w l left gate right} {
    set result {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend result [list ${name}_$i $w $l $left $gate $right]
    }
    return $result
}

# ---------------- plate switch rows ----------------
# Piece k of side P uses M(19+36k) onwards and side N the 18 devices after.
set names {}
foreach row {nmos pmos bottom} {
    set west($row) {}
}
foreach piece [lreverse $pieces] {
    lassign $piece k wn wd wb
    set base [expr {19 + 36 * $k}]
    set m {}
    for {set i 0} {$i < 18} {incr i} {
        lappend m M[expr {$base + $i}]
        dict set names M[expr {$base + $i}] M[expr {$base + 18 + $i}]
    }
    set wp [expr {2 * $wn}]
    set wdp [expr {2 * $wd}]
    lappend west(nmos) tap \
        [list [lindex $m 0]  $wn 0.5 VINP SIN TAP$k] \
        [list [lindex $m 2]  $wn 0.5 OUTP AOUT$k TAP$k] \
        [list [lindex $m 4]  $wd 0.5 DAC_BUS_P ADAC$k TAP$k] \
        [list [lindex $m 6]  $wn 0.5 VCM AHLD$k TAP$k] \
        [list [lindex $m 10] $wn 0.5 VINP SIN TBP$k] \
        [list [lindex $m 12] $wn 0.5 OUTP BOUT$k TBP$k] \
        [list [lindex $m 14] $wn 0.5 VCM BHLD$k TBP$k]
    lappend west(pmos) tap \
        [list [lindex $m 1]  $wp 0.5 VINP SIN_B TAP$k] \
        [list [lindex $m 3]  $wp 0.5 OUTP AOUT${k}_B TAP$k] \
        [list [lindex $m 5]  $wdp 0.5 DAC_BUS_P ADAC${k}_B TAP$k] \
        [list [lindex $m 7]  $wp 0.5 VCM AHLD${k}_B TAP$k] \
        [list [lindex $m 11] $wp 0.5 VINP SIN_B TBP$k] \
        [list [lindex $m 13] $wp 0.5 OUTP BOUT${k}_B TBP$k] \
        [list [lindex $m 15] $wp 0.5 VCM BHLD${k}_B TBP$k]
    lappend west(bottom) tap \
        [list [lindex $m 8]  $wb 0.13 VCMI ACMI$k BAP$k] \
        [list [lindex $m 9]  $wb 0.13 SUMP ASUM$k BAP$k] \
        [list [lindex $m 17] $wb 0.13 SUMP BSUM$k BBP$k] \
        [list [lindex $m 16] $wb 0.13 VCMI BCMI$k BBP$k]
}

# ---------------- DAC buses and comparator multiplexer ----------------
# Wide devices are drawn as parallel copies of at most 5 um, which LVS
# merges back into the schematic's single device.
foreach {p n} {M1 M5 M2 M6 M3 M7 M4 M8 M11 M15 M12 M16 M13 M17 M14 M18} {
    foreach i {{} _1 _2 _3 _4 _5 _6 _7 _8} {
        dict set names $p$i $n$i
    }
}
set west(driver_nmos) [concat tap \
    [list {M11 1 0.5 VINP MUXS CMPP} {M13 1 0.5 OUTP MUXS_B CMPP}] tap \
    [list {M2 4 0.13 VREFN DACN DAC_BUS_P}] \
    [copies M3 4 5 0.5 VCM DACZ DAC_BUS_P] tap]
set west(driver_pmos) [concat tap \
    [list {M12 2 0.5 VINP MUXS_B CMPP} {M14 2 0.5 OUTP MUXS CMPP}] tap \
    [copies M1 3 4 0.13 VREFP DACP_B DAC_BUS_P] tap \
    [copies M4 4 5 0.5 VCM DACZ_B DAC_BUS_P] tap \
    [lrange [copies M4 8 5 0.5 VCM DACZ_B DAC_BUS_P] 4 end] tap]

# ---------------- inverters ----------------
# The inverter on input n of this list is M(197+2n) and M(198+2n) in the
# schematic. The two-finger pairs (SIN, DACZ) are drawn as two halves.
set inputs {SIN ORST MUXS DACP DACN DACZ}
foreach k {0 1 2 3 4} {
    lappend inputs AOUT$k ADAC$k AHLD$k BOUT$k BHLD$k
}
foreach side {west east} {
    set inverters(nmos,$side) {}
    set inverters(pmos,$side) {}
}
set index 1
foreach input $inputs {
    set side [expr {$index <= 16 ? "west" : "east"}]
    set count [expr {$input in {SIN DACZ} ? 2 : 1}]
    if {$index % 6 == 1} {
        lappend inverters(nmos,$side) tap
        lappend inverters(pmos,$side) tap
    }
    lappend inverters(nmos,$side) {*}[copies M[expr {197 + 2 * $index}] $count 0.74 0.13 ${input}_B $input VSS]
    lappend inverters(pmos,$side) {*}[copies M[expr {198 + 2 * $index}] $count 1.12 0.13 ${input}_B $input VDD]
    incr index
}

# ---------------- rows, bottom to top ----------------
set rows [list \
    [list drivers_nmos nmos VSS [concat $west(driver_nmos) $inverters(nmos,west) tap \
        [list {M9 4 0.5 OUTP ORST OUTN}] tap $inverters(nmos,east) \
        [mirrored $west(driver_nmos) $names]]] \
    [list drivers_pmos pmos VDD [concat $west(driver_pmos) $inverters(pmos,west) tap \
        [copies M10 2 4 0.5 OUTP ORST_B OUTN] tap $inverters(pmos,east) \
        [mirrored $west(driver_pmos) $names]]] \
    [list top_plate_pmos pmos VDD [concat $west(pmos) tap [mirrored $west(pmos) $names]]] \
    [list top_plate_nmos nmos VSS [concat $west(nmos) tap [mirrored $west(nmos) $names]]] \
    [list bottom_plate_nmos nmos VSS [concat $west(bottom) tap [mirrored $west(bottom) $names]]] \
]
set row_count [llength $rows]

# ---------------- start a clean cell ----------------
set root [pwd]
file mkdir build/layout
cd build/layout
file delete -force mdac_switches.mag mdac_switches.gds
load mdac_switches
snap internal

# ---------------- x placement ----------------
# Channel 2i lies under row i and holds its diffusion nets, channel 2i+1
# lies over it and holds its gate nets. Stubs keep their height above the
# row centre until the rows are stacked. The rows are centred so that the
# outermost well or tie implant (0.03 um past a tie in the GDS) is at x = 0.
set center 0.0
for {set index 0} {$index < $row_count} {incr index} {
    set cursor 0.0
    set tallest $tap_height
    set items {}
    foreach entry [lindex $rows $index 3] {
        if {$entry eq "tap"} {
            lappend items [list tap [expr {$cursor + $tap_width / 2.0}]]
            set cursor [expr {$cursor + $tap_width + $device_gap}]
            continue
        }
        lassign $entry name w l
        set width [expr {$w < 0.3 ? $l + 0.74 : $l + 0.68}]
        lappend items [list device [expr {$cursor + $width / 2.0}] {*}$entry]
        set cursor [expr {$cursor + $width + $device_gap}]
        set tallest [expr {max($tallest, $w)}]
    }
    set row_items($index) $items
    set row_width($index) [expr {$cursor - $device_gap}]
    set row_tallest($index) $tallest
    set reach [expr {[lindex $rows $index 1] eq "pmos" ? $well_margin : $implant_reach}]
    set center [expr {max($center, $row_width($index) / 2.0 + $reach)}]
}
set center [snap_grid $center]

array set stubs {}
for {set index 0} {$index < $row_count} {incr index} {
    lassign [lindex $rows $index] row_name type well
    set offset [expr {$center - $row_width($index) / 2.0}]
    set row_left($index) $offset
    set placed {}
    foreach item $row_items($index) {
        set x [expr {[lindex $item 1] + $offset}]
        if {[lindex $item 0] eq "tap"} {
            lappend placed [list tap $x]
            lappend stubs([expr {2 * $index}]) [list $well $x [expr {-0.095 - $tap_height / 2.0 + 0.3}]]
            continue
        }
        # Diffusion strips sit l/2 + 0.19 um from the gate centre, 0.03 um
        # further out on the dog-bone devices under 0.3 um.
        lassign $item kind - name w l left gate right
        lappend placed [list device $x $name $w $l]
        set reach [expr {$w < 0.3 ? $l / 2.0 + 0.22 : $l / 2.0 + 0.19}]
        set strip_top [expr {min(-$w / 2.0 + 0.175, $w / 2.0 - 0.165)}]
        lappend stubs([expr {2 * $index}]) [list $left [expr {$x - $reach}] $strip_top]
        lappend stubs([expr {2 * $index}]) [list $right [expr {$x + $reach}] $strip_top]
        lappend stubs([expr {2 * $index + 1}]) [list $gate $x [expr {max($w / 2.0 + 0.045, 0.155)}]]
    }
    set row_items($index) $placed
}
set channel_count [expr {2 * $row_count}]

# ---------------- halves of shared nets ----------------
# A net that is its own twin and reaches both halves is drawn as NET@W and
# NET@E, each with its own column, mirrored, and a Metal4 strap in the south
# field joins them. Otherwise one column on one half would run past the
# plates of that half only and couple its edges into one side.
foreach channel [array names stubs] {
    foreach stub $stubs($channel) {
        lassign $stub net x
        if {$net in {VDD VSS} || [twin $net] ne $net} continue
        lappend halves($net) [expr {$x < $center ? "W" : "E"}]
    }
}
set split {}
foreach net [lsort [array names halves]] {
    if {[llength [lsort -unique $halves($net)]] == 2} {lappend split $net}
}
foreach channel [array names stubs] {
    set renamed {}
    foreach stub $stubs($channel) {
        lassign $stub net x dy
        if {$net in $split} {set net $net@[expr {$x < $center ? "W" : "E"}]}
        lappend renamed [list $net $x $dy]
    }
    set stubs($channel) $renamed
}

# ---------------- nets ----------------
foreach channel [array names stubs] {
    foreach stub $stubs($channel) {
        lassign $stub net x
        lappend net_xs($net) $x
        if {![info exists net_low($net)] || $channel < $net_low($net)} {set net_low($net) $channel}
        if {![info exists net_high($net)] || $channel > $net_high($net)} {set net_high($net) $channel}
    }
}
foreach net $south_ports {
    if {$net ni $split} {set net_low($net) -1}
}
foreach net $split {
    set net_low($net@W) -1
    set net_low($net@E) -1
}
foreach net $north_ports {set net_high($net) $channel_count}

# ---------------- Metal3 columns ----------------
# A net that spans channels or has a pin gets one column near the middle
# of its stubs. Twin nets are placed as a mirrored pair, so both sides are
# wired alike. Longer columns are placed first.
# The summing-node columns keep the wider quiet_space from every other
# column, because a control edge coupled onto them is a residue error.
proc column_free {net x width low high} {
    global columns column_space quiet_space
    foreach {other_net other_x other_width other_low other_high} $columns {
        set space $column_space
        if {$net in {SUMP SUMN} || $other_net in {SUMP SUMN}} {set space $quiet_space}
        if {$other_low <= $high && $other_high >= $low &&
            abs($other_x - $x) < ($width + $other_width) / 2.0 + $space - 0.001} {
            return 0
        }
    }
    return 1
}

set wanted {}
foreach net [array names net_low] {
    if {$net_high($net) > $net_low($net)} {
        lappend wanted [list $net [expr {$net_high($net) - $net_low($net)}]]
    }
}
set columns {}
foreach entry [lsort -integer -decreasing -index 1 [lsort -index 0 $wanted]] {
    set net [lindex $entry 0]
    if {[info exists column_x($net)]} continue
    set partner [twin $net]
    set width [expr {$net in {VDD VSS} ? $power_width : $column_width}]
    set xs [lsort -real $net_xs($net)]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set slot [expr {round(($middle - $center) / $column_slot)}]
    set low $net_low($net)
    set high $net_high($net)
    for {set step 0} {$step < 2000} {incr step} {
        set x [expr {$center + ($slot + (($step % 2) ? -1 : 1) * (($step + 1) / 2)) * $column_slot}]
        if {![column_free $net $x $width $low $high]} continue
        if {$partner eq $net} break
        set mirror [expr {2 * $center - $x}]
        if {abs($mirror - $x) >= $width + $column_space && [column_free $partner $mirror $width $low $high]} break
    }
    set column_x($net) [snap_grid $x]
    lappend columns $net $column_x($net) $width $low $high
    if {$partner ne $net} {
        set column_x($partner) [snap_grid [expr {2 * $center - $x}]]
        lappend columns $partner $column_x($partner) $width $low $high
    }
}

# ---------------- track levels ----------------
# Nets of one channel share a level where their spans do not overlap.
for {set channel 0} {$channel < $channel_count} {incr channel} {
    foreach stub $stubs($channel) {
        lassign $stub net x
        if {![info exists span($channel,$net)]} {
            set span($channel,$net) [list $x $x]
            if {[info exists column_x($net)]} {
                set span($channel,$net) [list $column_x($net) $column_x($net)]
            }
        }
        lassign $span($channel,$net) left right
        set span($channel,$net) [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    }
    set order {}
    foreach key [array names span $channel,*] {
        lassign $span($key) left right
        lappend order [list [lindex [split $key ,] 1] $left $right]
    }
    set ends {}
    foreach entry [lsort -real -index 1 [lsort -index 0 $order]] {
        lassign $entry net left right
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] + 2 * $track_end + $track_gap > $left} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $level $right
        }
        set track_level($channel,$net) $level
    }
    set levels($channel) [llength $ends]
}

# ---------------- y placement ----------------
# Level 0 of a channel lies next to its row.
set strap_bottom [expr {$pin_length + 0.8}]
set cursor [expr {$strap_bottom + [llength $split] * $strap_pitch + 0.4}]
for {set index 0} {$index < $row_count} {incr index} {
    set below [expr {2 * $index}]
    set above [expr {$below + 1}]
    set row_bottom [expr {$cursor + 0.6 + $levels($below) * $track_pitch}]
    set half [expr {$row_tallest($index) / 2.0}]
    set row_y($index) [snap_grid [expr {$row_bottom + $half + 0.4}]]
    set row_top [expr {$row_y($index) + $half + 0.4}]
    foreach key [array names track_level $below,*] {
        set track_y($key) [expr {$row_bottom - ($track_level($key) + 1) * $track_pitch}]
    }
    foreach key [array names track_level $above,*] {
        set track_y($key) [expr {$row_top + ($track_level($key) + 1) * $track_pitch}]
    }
    set cursor [expr {$row_top + ($levels($above) + 1) * $track_pitch}]
    if {$index < $row_count - 1} {
        set cursor [expr {$cursor + $row_gap}]
    }
}
set cell_top [snap_grid [expr {$cursor + 0.4 + $pin_length}]]

# ---------------- devices, ties and wells ----------------
for {set index 0} {$index < $row_count} {incr index} {
    set type [lindex $rows $index 1]
    set y $row_y($index)
    foreach item $row_items($index) {
        if {[lindex $item 0] eq "tap"} {
            set middle [expr {$y - 0.095}]
            well_tie $type [lindex $item 1] [expr {$middle - $tap_height / 2.0}] \
                [expr {$middle + $tap_height / 2.0}] $tap_width
            continue
        }
        lassign $item kind x name w l
        place $name $type $w $l $x $y
    }
    if {$type eq "pmos"} {
        set half [expr {$row_tallest($index) / 2.0 + $well_margin}]
        rect nwell [expr {$row_left($index) - $well_margin}] [expr {$y - $half}] \
            [expr {$row_left($index) + $row_width($index) + $well_margin}] [expr {$y + $half}]
    }
}

# ---------------- stubs and tracks ----------------
foreach key [array names track_level] {
    lassign [split $key ,] channel net
    set y $track_y($key)
    set row_center $row_y([expr {$channel / 2}])
    set half [expr {$stub_width / 2.0}]
    foreach stub $stubs($channel) {
        lassign $stub stub_net x dy
        if {$stub_net ne $net} continue
        set from [expr {$row_center + $dy}]
        if {$from > $y} {
            rect m1 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] $from
        } else {
            rect m1 [expr {$x - $half}] $from [expr {$x + $half}] [expr {$y + 0.2}]
        }
        square via1 $x $y $via_size
    }
    lassign $span($key) left right
    set half [expr {$track_width / 2.0}]
    rect m2 [expr {$left - $track_end}] [expr {$y - $half}] [expr {$right + $track_end}] [expr {$y + $half}]
    if {[info exists column_x($net)]} {
        square via2 $column_x($net) $y $via_size
        lappend column_ys($net) $y
    }
}

# ---------------- columns and pins ----------------
set south_via [expr {$pin_length - 0.4}]
set north_via [expr {$cell_top - $pin_length + 0.4}]
set level 0
foreach net $split {
    set y [expr {$strap_bottom + ($level + 0.5) * $strap_pitch}]
    set x_west $column_x($net@W)
    set x_east $column_x($net@E)
    rect m4 [expr {$x_west - 0.2}] [expr {$y - 0.2}] [expr {$x_east + 0.2}] [expr {$y + 0.2}]
    square via3 $x_west $y $via_size
    square via3 $x_east $y $via_size
    lappend column_ys($net@W) $y
    lappend column_ys($net@E) $y
    incr level
}
foreach net [array names column_x] {
    set x $column_x($net)
    set width [expr {$net in {VDD VSS} ? $power_width : $column_width}]
    set half [expr {$width / 2.0}]
    if {$net in $south_ports || ([base $net] in $south_ports && [string match *@W $net])} {
        set port [base $net]
        rect m2 [expr {$x - $half}] 0 [expr {$x + $half}] $pin_length
        square via2 $x $south_via $via_size
        lappend column_ys($net) $south_via
        set pin($port) [list [expr {$x - $half}] 0 [expr {$x + $half}] $pin_length]
    }
    if {$net in $north_ports} {
        rect m2 [expr {$x - $half}] [expr {$cell_top - $pin_length}] [expr {$x + $half}] $cell_top
        square via2 $x $north_via $via_size
        lappend column_ys($net) $north_via
        set pin($net) [list [expr {$x - $half}] [expr {$cell_top - $pin_length}] [expr {$x + $half}] $cell_top]
    }
    set low [tcl::mathfunc::min {*}$column_ys($net)]
    set high [tcl::mathfunc::max {*}$column_ys($net)]
    rect m3 [expr {$x - $half}] [expr {$low - 0.3}] [expr {$x + $half}] [expr {$high + 0.3}]
}

# ---------------- port labels ----------------
set index 1
foreach name $ports {
    lassign $pin($name) x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c m2
    port make $index
    puts [format "pin %-6s m2 %8.3f %8.3f %8.3f %8.3f" $name {*}[lmap value $pin($name) {snap_grid $value}]]
    incr index
}

# ---------------- write ----------------
select clear
writeall force
gds write mdac_switches.gds
cd $root
quit -noprompt
