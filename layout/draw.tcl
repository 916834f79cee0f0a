# ------------------------------------------------------------------------------
# draw.tcl                    set-up, boxes and write-out for drawn cells
# ------------------------------------------------------------------------------

# Open CELL empty in build/layout, in internal units. load reads back the last
# run's CELL.mag if it exists, so that view is deleted first.
proc open_cell {cell} {
    file mkdir build/layout
    cd build/layout
    foreach old [glob -nocomplain $cell.mag $cell.gds] {
        file delete $old
    }
    drc off
    load $cell -silent
    cellname delete "(UNNAMED)"
    units internal
    snap internal
    box values 0 0 0 0
}

# um to internal units (5 nm)
proc to_grid {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [to_grid [expr {min($x1, $x2)}]] [to_grid [expr {min($y1, $y2)}]] \
               [to_grid [expr {max($x1, $x2)}]] [to_grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc crect {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
                [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1 {x y} {
    crect via1 $x $y 0.26 0.26
    crect m1   $x $y 0.32 0.32
    crect m2   $x $y 0.32 0.32
}

proc via2 {x y} {
    crect via2 $x $y 0.28 0.28
    crect m2   $x $y 0.38 0.38
    crect m3   $x $y 0.38 0.38
}

proc via3 {x y} {
    crect via3 $x $y 0.32 0.32
    crect m3   $x $y 0.42 0.42
    crect m4   $x $y 0.42 0.42
}

# rail centred on y with its tap along the middle, rail_half set by the script
proc tap {net x1 x2 y} {
    global rail_half
    if {$net eq "VDD"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    rect m1    $x1 [expr {$y - $rail_half}] $x2 [expr {$y + $rail_half}]
    rect $diff [expr {$x1 + 0.25}] [expr {$y - 0.225}] [expr {$x2 - 0.25}] [expr {$y + 0.225}]
    rect li    [expr {$x1 + 0.30}] [expr {$y - 0.165}] [expr {$x2 - 0.30}] [expr {$y + 0.165}]
    rect $cont [expr {$x1 + 0.40}] [expr {$y - 0.085}] [expr {$x2 - 0.40}] [expr {$y + 0.085}]
    rect mcon  [expr {$x1 + 0.40}] [expr {$y - 0.085}] [expr {$x2 - 0.40}] [expr {$y + 0.085}]
}

# DRC count in the log, then CELL.mag with its children and CELL.gds
proc write_cell {cell} {
    select top cell
    drc on
    drc check
    drc catchup
    drc count total
    save $cell
    writeall force
    gds write $cell
}
