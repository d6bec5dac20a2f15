# ----------------------------------------------------------------
# mdac_caps.tcl : MDAC capacitor array, common centroid
# ----------------------------------------------------------------

# ---------------- placement map ----------------
# North row first. A label XYj is unit of piece j of capacitor XY, whose
# switched plate is TXYj (Metal5 bottom plate) and summing-node plate BXYj
# (MIM top plate). DUM is a dummy with both plates on VSS.
set placement {
    DUM DUM DUM DUM DUM DUM DUM DUM DUM DUM
    DUM AN0 BP0 BN1 AP1 AN1 BP1 BN0 AP0 DUM
    DUM AN0 BP0 BN1 AP1 AN1 BP1 BN0 AP0 DUM
    DUM BN2 AP0 BN0 AP2 AN2 BP0 AN0 BP2 DUM
    DUM AN4 AP0 BN0 BP4 BN4 BP0 AN0 AP4 DUM
    DUM AP3 AN0 BP0 BN3 BP3 BN0 AP0 AN3 DUM
    DUM BP2 AN0 BP0 AN2 AP2 BN0 AP0 BN2 DUM
    DUM AP0 BN0 BP1 AN1 AP1 BN1 BP0 AN0 DUM
    DUM AP0 BN0 BP1 AN1 AP1 BN1 BP0 AN0 DUM
    DUM DUM DUM DUM DUM DUM DUM DUM DUM DUM
}

# runs of each column routed to the channel on its outer side, the rest inward
set outward {5 4 4 4 4 4 4 5}

# ---------------- dimensions (um) ----------------
set pitch_x      26.5
set pitch_y      10.0
set plate_m5     4.1
set plate_tm1    3.3
set track_width  1.9
set track_pitch  3.6
set track_inset  6.0
set stub_half    1.5
set t_pitch      1.0
set bus_b_pitch  4.0
set bus_t_pitch  1.2

set ports {
    TAP0 BAP0 TAN0 BAN0 TBP0 BBP0 TBN0 BBN0 TAP1 BAP1 TAN1 BAN1 TBP1 BBP1
    TBN1 BBN1 TAP2 BAP2 TAN2 BAN2 TBP2 BBP2 TBN2 BBN2 TAP3 BAP3 TAN3 BAN3
    TBP3 BBP3 TBN3 BBN3 TAP4 BAP4 TAN4 BAN4 TBP4 BBP4 TBN4 BBN4 VSS
}

# ---------------- helpers ----------------
proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc col_x {column} {
    return [expr {$column * $::pitch_x}]
}

proc row_y {row} {
    return [expr {$row * $::pitch_y}]
}

# ---------------- start a clean cell ----------------
set root [pwd]
file mkdir build/layout
cd build/layout
file delete -force mdac_caps.mag mdac_caps.gds
load mdac_caps
snap internal

# ---------------- read the map ----------------
# grid(row,column) with row 0 and column 0 the south-west active unit
set lines {}
foreach line [split [string trim $placement] "\n"] {
    if {[string trim $line] ne ""} {
        lappend lines [string trim $line]
    }
}
set size [llength $lines]
set active [expr {$size - 2}]
for {set i 0} {$i < $size} {incr i} {
    set labels [regexp -all -inline {\S+} [lindex $lines $i]]
    if {[llength $labels] != $size} {
        puts stderr "placement map line [expr {$i + 1}] has [llength $labels] labels, not $size"
        exit 1
    }
    for {set j 0} {$j < $size} {incr j} {
        set grid([expr {$active - $i}],[expr {$j - 1}]) [lindex $labels $j]
    }
}

# ---------------- units ----------------
for {set row -1} {$row <= $active} {incr row} {
    for {set column -1} {$column <= $active} {incr column} {
        set x [col_x $column]
        set y [row_y $row]
        box values [um [expr {$x - $plate_m5}]] [um [expr {$y - $plate_m5}]] \
            [um [expr {$x + $plate_m5}]] [um [expr {$y + $plate_m5}]]
        set label $grid($row,$column)
        if {$label eq "DUM"} {
            set name dummy_${row}_${column}
        } else {
            set name unit_${row}_${column}
        }
        magic::gencell sg13g2::cap_cmim $name w 7.0 l 7.0
    }
}

# ---------------- runs of each column ----------------
# A run is a vertical stack of equal units, strapped on both plates and
# routed as one. runs(column) lists {label low high side} from south to north.
set half [expr {$active / 2}]
for {set column 0} {$column < $active} {incr column} {
    set runs($column) {}
    set row 0
    while {$row < $active} {
        set label $grid($row,$column)
        set high $row
        while {$high + 1 < $active && $grid([expr {$high + 1}],$column) eq $label} {
            incr high
        }
        lappend runs($column) [list $label $row $high]
        set row [expr {$high + 1}]
    }

    set outer [lindex $outward $column]
    set sided {}
    set index 0
    foreach run $runs($column) {
        if {$index < $outer} {
            set side [expr {$column < $half ? "west" : "east"}]
        } else {
            set side [expr {$column < $half ? "east" : "west"}]
        }
        lappend sided [concat $run $side]
        incr index
    }
    set runs($column) $sided
}

# ---------------- straps inside runs ----------------
for {set column 0} {$column < $active} {incr column} {
    set x [col_x $column]
    foreach run $runs($column) {
        lassign $run label low high side
        for {set row $low} {$row < $high} {incr row} {
            set y1 [row_y $row]
            set y2 [row_y [expr {$row + 1}]]
            rect m6 [expr {$x - $plate_tm1}] [expr {$y1 + 3.0}] \
                [expr {$x + $plate_tm1}] [expr {$y2 - 3.0}]
            rect m5 [expr {$x - $plate_m5}] [expr {$y1 + 4.0}] \
                [expr {$x + $plate_m5}] [expr {$y2 - 4.0}]
        }
    }
}

# ---------------- summing-node tracks (TopMetal1) ----------------
# Channel k lies east of column k-1. In each half of a channel the tracks
# step outward from the column with the row of their stub, so that no stub
# crosses a track.
for {set channel 0} {$channel <= $active} {incr channel} {
    set groups {}
    if {$channel > 0} {
        set column [expr {$channel - 1}]
        set list {}
        foreach run $runs($column) {
            if {[lindex $run 3] eq "east"} {lappend list $run}
        }
        lappend groups [list $column 1 $list]
    }
    if {$channel < $active} {
        set column $channel
        set list {}
        foreach run $runs($column) {
            if {[lindex $run 3] eq "west"} {lappend list $run}
        }
        lappend groups [list $column -1 $list]
    }
    foreach group $groups {
        lassign $group column direction list
        set x0 [col_x $column]
        set index 0
        foreach run [lsort -integer -index 1 $list] {
            lassign $run label low high side
            set x [expr {$x0 + $direction * ($track_inset + $index * $track_pitch)}]
            set y [row_y $low]
            set far [expr {$x + $direction * $track_width / 2.0}]
            rect m6 [expr {$x0 + $direction * 3.0}] [expr {$y - $stub_half}] \
                $far [expr {$y + $stub_half}]
            lappend b_tracks(B$label) [list $x [expr {$y + $stub_half}]]
            incr index
        }
    }
}

# ---------------- switched-plate tracks (Metal4) ----------------
# One Metal4 track per run under its own column, reached by a Via4 on a
# Metal5 tab south of the run. The via keeps 0.85 um from the MIM edge.
for {set column 0} {$column < $active} {incr column} {
    set x0 [col_x $column]
    set count [llength $runs($column)]
    set mirror [expr {$column < $half ? 1 : -1}]
    set index 0
    foreach run $runs($column) {
        lassign $run label low high side
        set x [expr {$x0 + $mirror * ($index - ($count - 1) / 2.0) * $t_pitch}]
        set y [expr {[row_y $low] - 4.5}]
        rect m5 [expr {$x - 0.3}] [expr {$y + 0.5}] [expr {$x + 0.3}] [expr {$y - 0.25}]
        lappend t_tracks(T$label) [list $x [expr {$y + 0.25}]]
        incr index
    }
}

# ---------------- dummy ring ----------------
set ring {}
for {set row -1} {$row <= $active} {incr row} {
    for {set column -1} {$column <= $active} {incr column} {
        if {$grid($row,$column) eq "DUM"} {lappend ring [list $row $column]}
    }
}
foreach cell $ring {
    lassign $cell row column
    set x [col_x $column]
    set y [row_y $row]

    # ties of the top plate to the bottom plate, pointing out of the array
    if {$row == -1} {
        set dx 0; set dy -1
    } elseif {$row == $active} {
        set dx 0; set dy 1
    } elseif {$column == -1} {
        set dx -1; set dy 0
    } else {
        set dx 1; set dy 0
    }
    set far_x [expr {$x + $dx * 6.6}]
    set far_y [expr {$y + $dy * 6.6}]
    if {$dx == 0} {
        rect m6 [expr {$x - 0.82}] [expr {$y + $dy * 3.0}] [expr {$x + 0.82}] $far_y
        rect m5 [expr {$x - 0.5}] [expr {$y + $dy * 4.0}] [expr {$x + 0.5}] [expr {$y + $dy * 6.4}]
        rect via5 [expr {$x - 0.31}] [expr {$y + $dy * 5.59}] [expr {$x + 0.31}] [expr {$y + $dy * 6.21}]
    } else {
        rect m6 [expr {$x + $dx * 3.0}] [expr {$y - 0.82}] $far_x [expr {$y + 0.82}]
        rect m5 [expr {$x + $dx * 4.0}] [expr {$y - 0.5}] [expr {$x + $dx * 6.4}] [expr {$y + 0.5}]
        rect via5 [expr {$x + $dx * 5.59}] [expr {$y - 0.31}] [expr {$x + $dx * 6.21}] [expr {$y + 0.31}]
    }

    # Metal5 straps to the next dummy east and north
    if {[info exists grid($row,[expr {$column + 1}])] && ($row == -1 || $row == $active)} {
        rect m5 [expr {$x + 4.0}] [expr {$y - 1.0}] [expr {[col_x [expr {$column + 1}]] - 4.0}] [expr {$y + 1.0}]
    }
    if {[info exists grid([expr {$row + 1}],$column)] && ($column == -1 || $column == $active)} {
        rect m5 [expr {$x - 1.0}] [expr {$y + 4.0}] [expr {$x + 1.0}] [expr {[row_y [expr {$row + 1}]] - 4.0}]
    }
}

# ---------------- bus fields south of the array ----------------
# Nets with more than one track get a bus: TopMetal2 for the summing nodes,
# Metal3 for the switched plates. The bus order reads the same from either
# end with P and N exchanged, and every track crosses its whole field, so
# that a P bus sees the mirror image of its N bus. An empty level parts
# the two sides, and a VSS guard closes each field at both ends.
set field_top [expr {[row_y -1] - 8.0}]
set positive {}
set negative {}
foreach piece {0 1 2} {
    foreach cap {A B} {
        lappend positive ${cap}P$piece
        set negative [linsert $negative 0 ${cap}N$piece]
    }
}
set bused [concat $positive - $negative]
set bus_top [expr {$field_top - $bus_b_pitch}]
set b_bottom [expr {$bus_top - ([llength $bused] + 1) * $bus_b_pitch}]
set t_top [expr {$b_bottom - 4.0 - $bus_t_pitch}]
set t_bottom [expr {$t_top - ([llength $bused] + 1) * $bus_t_pitch}]
set edge [expr {$t_bottom - 2.0}]

proc pin_track {net tracks} {
    set xs {}
    foreach track $tracks {lappend xs [lindex $track 0]}
    set xs [lsort -real $xs]
    if {[string index $net 2] eq "P"} {
        return [lindex $xs 0]
    }
    return [lindex $xs end]
}

set level 0
foreach name $bused {
    if {$name eq "-"} {
        incr level
        continue
    }
    set y [expr {$bus_top - ($level + 0.5) * $bus_b_pitch}]
    set xs {}
    foreach track $b_tracks(B$name) {lappend xs [lindex $track 0]}
    rect m7 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {$y - 1.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] [expr {$y + 1.0}]

    set y [expr {$t_top - ($level + 0.5) * $bus_t_pitch}]
    set xs {}
    foreach track $t_tracks(T$name) {lappend xs [lindex $track 0]}
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.25}]
    incr level
}

# ---------------- tracks down to the pins ----------------
foreach net [array names b_tracks] {
    set pin_x [pin_track $net $b_tracks($net)]
    foreach track $b_tracks($net) {
        lassign $track x top
        set bottom [expr {$x == $pin_x ? $edge : $b_bottom}]
        rect m6 [expr {$x - $track_width / 2.0}] $bottom [expr {$x + $track_width / 2.0}] $top
    }
}
foreach net [array names t_tracks] {
    set pin_x [pin_track $net $t_tracks($net)]
    foreach track $t_tracks($net) {
        lassign $track x top
        set bottom [expr {$x == $pin_x ? $edge : $t_bottom}]
        rect m4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    }
}

# vias, over the finished metal
foreach name $bused {
    if {$name eq "-"} continue
    set level [lsearch $bused $name]
    set y [expr {$bus_top - ($level + 0.5) * $bus_b_pitch}]
    foreach track $b_tracks(B$name) {
        set x [lindex $track 0]
        rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    }
    set y [expr {$t_top - ($level + 0.5) * $bus_t_pitch}]
    foreach track $t_tracks(T$name) {
        set x [lindex $track 0]
        rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}
foreach net [array names t_tracks] {
    foreach track $t_tracks($net) {
        lassign $track x top
        rect via4 [expr {$x - 0.15}] [expr {$top - 0.4}] [expr {$x + 0.15}] [expr {$top - 0.1}]
    }
}

# ---------------- VSS down to the pins ----------------
foreach column [list -1 $active] {
    set x [col_x $column]
    rect m5 [expr {$x - 1.0}] $edge [expr {$x + 1.0}] [expr {[row_y -1] - 4.0}]
}

# guards, reaching the VSS stubs through TopVia2 and TopVia1 side by side
set west [col_x -1]
set east [col_x $active]
foreach level [list -1 [llength $bused]] {
    set y [expr {$bus_top - ($level + 0.5) * $bus_b_pitch}]
    rect m7 [expr {$west - 1.0}] [expr {$y - 1.0}] [expr {$east + 1.0}] [expr {$y + 1.0}]
    foreach x [list $west $east] {
        rect m6 [expr {$x - 0.95}] [expr {$y - 2.6}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 2.11}] [expr {$x + 0.31}] [expr {$y - 1.49}]
    }
}
foreach level [list -1 [llength $bused]] {
    set y [expr {$t_top - ($level + 0.5) * $bus_t_pitch}]
    rect m3 [expr {$west - 0.5}] [expr {$y - 0.25}] [expr {$east + 0.5}] [expr {$y + 0.25}]
    foreach x [list $west $east] {
        rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.9}]
        rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect via4 [expr {$x - 0.15}] [expr {$y + 0.45}] [expr {$x + 0.15}] [expr {$y + 0.75}]
    }
}

# ---------------- pins on the south edge ----------------
set index 1
foreach name $ports {
    if {$name eq "VSS"} {
        set x [col_x -1]
        pin VSS $index m5 [expr {$x - 1.0}] $edge [expr {$x + 1.0}] [expr {$edge + 2.0}]
        set x [col_x $active]
        pin VSS $index m5 [expr {$x - 1.0}] $edge [expr {$x + 1.0}] [expr {$edge + 2.0}]
    } elseif {[string index $name 0] eq "B"} {
        set x [pin_track $name $b_tracks($name)]
        pin $name $index m6 [expr {$x - $track_width / 2.0}] $edge \
            [expr {$x + $track_width / 2.0}] [expr {$edge + 2.0}]
    } else {
        set x [pin_track $name $t_tracks($name)]
        pin $name $index m4 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] [expr {$edge + 2.0}]
    }
    incr index
}

# ---------------- write ----------------
select clear
writeall force
gds write mdac_caps.gds
cd $root
quit -noprompt
