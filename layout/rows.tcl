# ----------------------------------------------------------------
# rows.tcl : drawing procedures shared by the row layouts
# ----------------------------------------------------------------

proc snap_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format "%.3fum" [snap_grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one generated device per size, then copies of it with their own names
proc place {name type w l x y} {
    global prototype
    set key $type/$w/$l
    if {![info exists prototype($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$type prototype_$name w $w l $l nf 1 \
            botc 0 viasrc 0 viadrn 0 viagate 0
        set prototype($key) [instance list celldef prototype_$name]
        select cell prototype_$name
        delete
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $prototype($key) child 0 0 parent [um $x] [um $y]
    identify $name
}

# a well tie: substrate diffusion under a column of contacts and Metal1
proc well_tie {type x bottom top width} {
    set half [expr {$width / 2.0}]
    if {$type eq "nmos"} {
        rect psubdiff [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        rect psubdiffcont [expr {$x - 0.08}] [expr {$bottom + 0.07}] [expr {$x + 0.08}] [expr {$top - 0.07}]
    } else {
        rect nsubdiff [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        rect nsubdiffcont [expr {$x - 0.08}] [expr {$bottom + 0.07}] [expr {$x + 0.08}] [expr {$top - 0.07}]
    }
    rect metal1 [expr {$x - 0.13}] [expr {$bottom + 0.07}] [expr {$x + 0.13}] [expr {$top - 0.07}]
}
