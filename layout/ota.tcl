# ----------------------------------------------------------------
# ota.tcl : folded-cascode Miller OTA, rows and capacitor column
# ----------------------------------------------------------------

# ---------------- rows, bottom to top ----------------
# Each row is one well with its devices left to right. A device is
# {name w l left gate right} with the nets of its left diffusion, gate
# and right diffusion. "tap" ties the row's well, and a name starting
# with DUM is a dummy with every terminal on the well's net.
set rows {
    {first_nmos nmos VSS {
        tap
        {DUM3 4.2 2 VSS VSS VSS}
        {MBP0 4.2 2 FP VBN VSS} {MBN0 4.2 2 FN VBN VSS}
        {MBN1 4.2 2 FN VBN VSS} {MBP1 4.2 2 FP VBN VSS}
        {MBP2 4.2 2 FP VBN VSS} {MBN2 4.2 2 FN VBN VSS}
        {MBN3 4.2 2 FN VBN VSS} {MBP3 4.2 2 FP VBN VSS}
        {DUM4 4.2 2 VSS VSS VSS}
        tap
        {DUM5 2.6 2 VSS VSS VSS}
        {MC0 2.6 2 VTOP VCTRL VSS} {MC1 2.6 2 VTOP VCTRL VSS}
        {MC2 2.6 2 VTOP VCTRL VSS} {MC3 2.6 2 VTOP VCTRL VSS}
        {DUM6 2.6 2 VSS VSS VSS}
        tap
        {DUM7 4 1 VSS VSS VSS}
        {MCNP 4 1 XP VBNC FP} {MCNN 4 1 XN VBNC FN}
        {DUM8 4 1 VSS VSS VSS}
        tap
    }}
    {input_pair pmos TAIL {
        tap
        {DUM17 12 2 TAIL TAIL TAIL}
        {M1A 12 2 FN INP TAIL} {M2A 12 2 FP INN TAIL}
        {M2B 12 2 FP INN TAIL} {M1B 12 2 FN INP TAIL}
        {DUM18 12 2 TAIL TAIL TAIL}
        tap
    }}
    {first_pmos pmos VDD {
        tap
        {DUM9 7.6 2 VDD VDD VDD}
        {MT0 7.6 2 TAIL VBP VDD} {MT1 7.6 2 TAIL VBP VDD}
        {MT2 7.6 2 TAIL VBP VDD} {MT3 7.6 2 TAIL VBP VDD}
        {DUM10 7.6 2 VDD VDD VDD}
        tap
        {DUM11 4 2 VDD VDD VDD}
        {MUP0 4 2 UP VTOP VDD} {MUN0 4 2 UN VTOP VDD} {MD0 4 2 VTOP VTOP VDD}
        {MUN1 4 2 UN VTOP VDD} {MUP1 4 2 UP VTOP VDD} {MD1 4 2 VTOP VTOP VDD}
        tap
        {MD2 4 2 VTOP VTOP VDD} {MUP2 4 2 UP VTOP VDD} {MUN2 4 2 UN VTOP VDD}
        {MD3 4 2 VTOP VTOP VDD} {MUN3 4 2 UN VTOP VDD} {MUP3 4 2 UP VTOP VDD}
        {DUM12 4 2 VDD VDD VDD}
        tap
    }}
    {second_pmos pmos VDD {
        tap
        {DUM15 15 0.5 VDD VDD VDD}
        {MOP0 15 0.5 OUTP XN SQ0} {MON0 15 0.5 OUTN XP SQ0}
        {MON1 15 0.5 OUTN XP SQ1} {MOP1 15 0.5 OUTP XN SQ1}
        {MOP2 15 0.5 OUTP XN SQ2} {MON2 15 0.5 OUTN XP SQ2}
        {MON3 15 0.5 OUTN XP SQ3} {MOP3 15 0.5 OUTP XN SQ3}
        {DUM16 15 0.5 VDD VDD VDD}
        tap
        {DUM13 8 1 VDD VDD VDD}
        {MCPP 8 1 XP VBPC UP} {MCPN 8 1 XN VBPC UN}
        {DUM14 8 1 VDD VDD VDD}
        tap
        {MSQ0 4 0.13 SQ0 VSS VDD}  {MSQ1 4 0.13 SQ1 BS0B VDD}
        {MSQ2 4 0.13 SQ2 BS1B VDD} {MSQ3 4 0.13 SQ3 BS1B VDD}
        tap
        {MR7 1 0.5 RTP P2B OUTP} {MR8 1 0.5 RTN P2B OUTN}
        {MR11 1 0.5 RTP P1B VCM} {MR12 1 0.5 RTN P1B VCM}
        {X1P 1.12 0.13 BS0B BS0 VDD} {X2P 1.12 0.13 BS1B BS1 VDD}
        tap
    }}
    {second_nmos nmos VSS {
        tap
        {DUM1 11.3 2 VSS VSS VSS}
        {MLP0 11.3 2 OUTP VBN SO0} {MLN0 11.3 2 OUTN VBN SO0}
        {MLN1 11.3 2 OUTN VBN SO1} {MLP1 11.3 2 OUTP VBN SO1}
        {MLP2 11.3 2 OUTP VBN SO2} {MLN2 11.3 2 OUTN VBN SO2}
        {MLN3 11.3 2 OUTN VBN SO3} {MLP3 11.3 2 OUTP VBN SO3}
        {DUM2 11.3 2 VSS VSS VSS}
        tap
        {MSO0 4 0.13 SO0 VDD VSS} {MSO1 4 0.13 SO1 BS0 VSS}
        {MSO2 4 0.13 SO2 BS1 VSS} {MSO3 4 0.13 SO3 BS1 VSS}
        tap
        {MR1 1 0.5 RTP P1 VCM}    {MR2 1 0.5 RTN P1 VCM}
        {MR5 1 0.5 RTP P2 OUTP}   {MR6 1 0.5 RTN P2 OUTN}
        {MR3 0.3 0.13 RBP P1 VBN} {MR4 0.3 0.13 RBN P1 VBN}
        {MR9 0.3 0.13 RBP P2 VCS} {MR10 0.3 0.13 RBN P2 VCS}
        {X1N 0.74 0.13 BS0B BS0 VSS} {X2N 0.74 0.13 BS1B BS1 VSS}
        tap
    }}
}

# ---------------- capacitor column, bottom to top ----------------
# {name side top bottom}, with the MIM top plate (TopMetal1) first
set capacitors {
    {CCM  30 VCTRL VSS}
    {CR2   7 RBN RTN}
    {CR1   7 RBP RTP}
    {CS2   7 VCS OUTN}
    {CS1   7 VCS OUTP}
    {CCN  22 XP OUTN}
    {CCP  22 XN OUTP}
}

set ports {
    VDD VSS INP INN OUTP OUTN VCM VBP VBPC VBN VBNC BS1 BS0 P1 P1B P2 P2B VCS VCTRL
}

# ---------------- dimensions (um) ----------------
set device_gap    1.0
set tap_width     0.6
set tap_height    2.0
set track_pitch   0.9
set track_width   0.4
set stub_width    0.26
set via_size      0.26
set column_pitch  1.0
set column_width  0.4
set row_gap       2.5
set well_margin   0.6
set cap_gap       4.0
set cap_margin    8.0

# ---------------- helpers ----------------
source [file join [file dirname [info script]] rows.tcl]

# a terminal: a Metal1 stub from y_from to the track of net in channel
proc terminal {channel net x y_from} {
    global terminals
    lappend terminals($channel) [list $net $x $y_from]
}

# ---------------- start a clean cell ----------------
set root [pwd]
file mkdir build/layout
cd build/layout
foreach old {ota.mag ota.gds} {
    file delete -force $old
}
load ota
snap internal

# ---------------- x placement and channel nets ----------------
# Channels are sd_ROW below a row and gate_ROW above it.
set row_index 0
foreach row $rows {
    lassign $row row_name type well entries
    set cursor 0.0
    set tallest $tap_height
    set items {}
    set sd_nets {}
    set gate_nets {}
    foreach entry $entries {
        if {$entry eq "tap"} {
            set x [expr {$cursor + $tap_width / 2.0}]
            set cursor [expr {$cursor + $tap_width + $device_gap}]
            lappend items [list tap $x]
            if {$well ni $sd_nets} {lappend sd_nets $well}
            continue
        }
        lassign $entry name w l left gate right
        if {[string match DUM* $name]} {
            set left $well; set gate $well; set right $well
        }
        set width [expr {$l + 0.68}]
        set x [expr {$cursor + $width / 2.0}]
        set cursor [expr {$cursor + $width + $device_gap}]
        set tallest [expr {max($tallest, $w)}]
        lappend items [list device $x $name $w $l $left $gate $right]
        foreach net [list $left $right] {
            if {$net ni $sd_nets} {lappend sd_nets $net}
        }
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
    }
    set row_items($row_index) $items
    set row_tallest($row_index) $tallest
    set row_width($row_index) [expr {$cursor - $device_gap}]
    set channel_nets(sd_$row_index) $sd_nets
    set channel_nets(gate_$row_index) $gate_nets
    incr row_index
}
set row_count $row_index

# ---------------- y placement ----------------
# Track 0 of a channel lies next to its row.
set cursor 0.0
for {set index 0} {$index < $row_count} {incr index} {
    set count [llength $channel_nets(sd_$index)]
    set row_bottom [expr {$cursor + 0.6 + $count * $track_pitch}]
    for {set i 0} {$i < $count} {incr i} {
        set track_y(sd_$index,[lindex $channel_nets(sd_$index) $i]) \
            [expr {$row_bottom - ($i + 1) * $track_pitch}]
    }
    set half [expr {$row_tallest($index) / 2.0}]
    set row_y($index) [snap_grid [expr {$row_bottom + $half + 0.4}]]
    set row_top [expr {$row_y($index) + $half + 0.4}]
    set count [llength $channel_nets(gate_$index)]
    for {set i 0} {$i < $count} {incr i} {
        set track_y(gate_$index,[lindex $channel_nets(gate_$index) $i]) \
            [expr {$row_top + ($i + 1) * $track_pitch}]
    }
    set cursor [expr {$row_top + ($count + 1) * $track_pitch + $row_gap}]
}

# ---------------- devices, taps and wells ----------------
array set terminals {}
set index 0
foreach row $rows {
    lassign $row row_name type well entries
    set y $row_y($index)
    set center [expr {$y - 0.095}]
    foreach item $row_items($index) {
        if {[lindex $item 0] eq "tap"} {
            set x [lindex $item 1]
            set top [expr {$center + $tap_height / 2.0}]
            set bottom [expr {$center - $tap_height / 2.0}]
            well_tie $type $x $bottom $top $tap_width
            terminal sd_$index $well $x [expr {$bottom + 0.3}]
            continue
        }
        # The generator centres a device 0.095 um above its diffusion, with
        # its diffusion strips l/2 + 0.19 um either side and the gate contact
        # on top. Stubs stop at the strip top, which a 0.3 um device lowers.
        lassign $item kind x name w l left gate right
        place $name $type $w $l $x $y
        set offset [expr {$l / 2.0 + 0.19}]
        set strip_top [expr {min($y - $w / 2.0 + 0.175, $y + $w / 2.0 - 0.165)}]
        terminal sd_$index $left [expr {$x - $offset}] $strip_top
        terminal sd_$index $right [expr {$x + $offset}] $strip_top
        terminal gate_$index $gate $x [expr {$y + $w / 2.0 + 0.045}]
    }
    if {$type eq "pmos"} {
        set half [expr {$row_tallest($index) / 2.0}]
        rect nwell -$well_margin [expr {$y - $half - $well_margin}] \
            [expr {$row_width($index) + $well_margin}] [expr {$y + $half + $well_margin}]
    }
    incr index
}

# ---------------- capacitor column ----------------
set rows_right 0.0
for {set index 0} {$index < $row_count} {incr index} {
    set rows_right [expr {max($rows_right, $row_width($index))}]
}
set cap_x [expr {$rows_right + $cap_margin}]
set cursor 0.0
set wires {}
foreach capacitor $capacitors {
    lassign $capacitor name side top_net bottom_net
    set plate [expr {$side / 2.0 + 0.6}]
    set cx [expr {$cap_x + $plate}]
    set cy [expr {$cursor + $plate}]
    box values [um [expr {$cx - $plate}]] [um [expr {$cy - $plate}]] \
        [um [expr {$cx - $plate}]] [um [expr {$cy - $plate}]]
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    set left [expr {$cx - $plate}]

    # bottom plate: Metal5 tab, Via4 down to its Metal4 wire
    set y [expr {$cy - 2.0}]
    rect m5 [expr {$left - 2.0}] [expr {$y - 0.5}] [expr {$left + 0.5}] [expr {$y + 0.5}]
    square via4 [expr {$left - 1.5}] $y $via_size
    lappend wires [list $bottom_net [expr {$left - 1.5}] $y]

    # top plate: TopMetal1 tab, TopVia1 to a Metal5 island, Via4 to Metal4
    set y [expr {$cy + 2.0}]
    set island [expr {$left - 4.5}]
    rect m6 [expr {$island - 0.82}] [expr {$y - 0.82}] [expr {$cx - $side / 2.0 + 3.5}] [expr {$y + 0.82}]
    rect m5 [expr {$island - 0.5}] [expr {$y - 1.3}] [expr {$island + 0.5}] [expr {$y + 0.5}]
    square via5 $island $y 0.62
    square via4 $island [expr {$y - 0.95}] $via_size
    lappend wires [list $top_net $island [expr {$y - 0.95}]]

    set cursor [expr {$cursor + 2.0 * $plate + $cap_gap}]
}

# ---------------- Metal3 columns ----------------
# A net that reaches more than one channel or a capacitor gets one Metal3
# column, put at the middle of its stubs and moved aside from the others.
foreach channel [array names channel_nets] {
    foreach net $channel_nets($channel) {
        lappend net_channels($net) $channel
    }
}
foreach wire $wires {
    lappend net_channels([lindex $wire 0]) wire
}
set columns {}
foreach net [lsort [array names net_channels]] {
    if {[llength $net_channels($net)] < 2} continue
    set xs {}
    set ys {}
    foreach channel [array names terminals] {
        foreach stub $terminals($channel) {
            lassign $stub stub_net x
            if {$stub_net eq $net} {
                lappend xs $x
                lappend ys $track_y($channel,$net)
            }
        }
    }
    foreach wire $wires {
        lassign $wire wire_net x y
        if {$wire_net eq $net} {lappend ys $y}
    }
    set xs [lsort -real $xs]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set step 0
    while 1 {
        set x [expr {$middle + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * $column_pitch}]
        set free 1
        foreach column $columns {
            lassign $column other_net other_x other_low other_high
            if {abs($other_x - $x) < $column_pitch - 0.01 && $other_low < $high + 1.0 && $other_high > $low - 1.0} {
                set free 0
                break
            }
        }
        if {$free} break
        incr step
    }
    set x [snap_grid $x]
    lappend columns [list $net $x $low $high]
    set column_x($net) $x
    set half [expr {$column_width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {$low - 0.3}] [expr {$x + $half}] [expr {$high + 0.3}]
}

# ---------------- channel tracks and stubs ----------------
foreach channel [array names terminals] {
    foreach net $channel_nets($channel) {
        set y $track_y($channel,$net)
        set xs {}
        foreach stub $terminals($channel) {
            lassign $stub stub_net x y_from
            if {$stub_net ne $net} continue
            lappend xs $x
            set half [expr {$stub_width / 2.0}]
            if {$y_from > $y} {
                rect m1 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] $y_from
            } else {
                rect m1 [expr {$x - $half}] $y_from [expr {$x + $half}] [expr {$y + 0.2}]
            }
        }
        if {[info exists column_x($net)]} {
            lappend xs $column_x($net)
        }
        set half [expr {$track_width / 2.0}]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $half}]
        set track_span($channel,$net) [list [tcl::mathfunc::min {*}$xs] $y]
    }
}

# ---------------- capacitor wires ----------------
foreach wire $wires {
    lassign $wire net x y
    set half [expr {$track_width / 2.0}]
    rect m4 [expr {$column_x($net) - 0.3}] [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]
}

# ---------------- vias over the finished metal ----------------
foreach channel [array names terminals] {
    foreach stub $terminals($channel) {
        lassign $stub net x y_from
        square via1 $x $track_y($channel,$net) $via_size
    }
    foreach net $channel_nets($channel) {
        if {[info exists column_x($net)]} {
            square via2 $column_x($net) $track_y($channel,$net) $via_size
        }
    }
}
foreach wire $wires {
    lassign $wire net x y
    square via3 $column_x($net) $y $via_size
}

# ---------------- port labels ----------------
set index 1
foreach name $ports {
    if {[info exists column_x($name)]} {
        foreach column $columns {
            lassign $column net x low high
            if {$net eq $name} break
        }
        box values [um [expr {$x - 0.2}]] [um [expr {$high + 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$high + 0.3}]]
        label $name c m3
    } else {
        foreach key [array names track_span] {
            if {[lindex [split $key ,] 1] eq $name} break
        }
        lassign $track_span($key) x y
        box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.2}]]
        label $name c m2
    }
    port make $index
    incr index
}

# ---------------- write ----------------
select clear
writeall force
gds write ota.gds
cd $root
quit -noprompt
