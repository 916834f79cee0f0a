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
