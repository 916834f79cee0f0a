# ------------------------------------------------------------------------------
# ser4.tcl                    4:1 serialiser drawn in Magic
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes (total W in um, fingers), as in build/xschem/ser4.spice
# ------------------------------------------------------------------------------

# Slot devices carry no index here: slots 0 to 3 are drawn from the same rows.
set devices {
    MNI    nfet  0.60  1
    MPI    pfet  1.20  1
    MNX    nfet  0.42  1
    MPX    pfet  0.42  1
    MNY    nfet  0.42  1
    MPY    pfet  0.42  1
    MNCQ   nfet  1.00  1
    MNDQ   nfet  1.20  1
    MPCQ   pfet  2.00  1
    MPDQ   pfet  7.00  1
    MNCB   nfet  1.00  1
    MNDB   nfet  1.20  1
    MPCB   pfet  2.00  1
    MPDB   pfet  7.00  1
    MNQ    nfet  2.90  1
    MPQ    pfet  6.00  1
    MNQB   nfet  2.90  1
    MPQB   pfet  6.00  1
}
set length 0.15

# Keeper devices, drawn upright beside the output inverters (W, L in um)
set keepers {
    MNK    nfet  0.42  0.15
    MPK    pfet  0.42  0.15
    MNL    nfet  0.42  1.00
    MPL    pfet  0.42  1.00
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Every device is turned so that its gate runs across the cell and its source
# and drain are strips above and below it, so each stack is one column. A slot
# as drawn upwards from its VSS rail:
#
#   VDD rail and tap
#   row PA   MPI   MPX         MPDQ   MPDB         MPY
#   row PB                     MPCQ   MPCB
#            db -------------------------->                 m2
#   row NB                     MNCQ   MNCB
#   row NA   MNI         MNX   MNDQ   MNDB   MNY
#   VSS rail and tap
#
# MPX and MNX reach across to the xq stack nodes (sn_q, sp_q) in m2, and MPY
# and MNY to the xb stack nodes, as mirror images about the slot's centre.
#
# From the top, the cell holds S0, S1 flipped, the Q and QB inverters, S2 and
# S3 flipped, and is mirrored about the inverters' VSS rail. The four slots
# are drawn by one procedure, so they are alike device for device and wire for
# wire. xq and xb are vertical m4 spines over columns Q and B, each an H-tree
# along its spine: S0 and S1 join on m3 at their shared VSS rail, S2 and S3
# likewise, and the spine takes both joins to the centre rail. Every slot thus
# has the same wire length to the Q inverter and to the QB inverter. The spine
# runs on over S0 and S3 to the cell's edge, so every slot has the same spine
# over it. The xb tree is the xq tree moved by the Q-to-B column pitch, and
# the QB inverter is the Q inverter moved by that pitch and mirrored about the
# centre rail.

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

foreach {name type width fingers} $devices {
    set TYPE($name) $type
    set W($name)    $width
    set NF($name)   $fingers
}

open_cell ser4

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Fingers are drawn side by side along the gate, 0.34 um apart.
set finger_gap 0.34

proc span {name} {
    global W NF finger_gap
    return [expr {$W($name) + ($NF($name) - 1) * $finger_gap}]
}

# gate contact centre beyond the end of the diffusion, as the kit's generator
# places it
proc gate_offset {name} {
    global TYPE
    if {$TYPE($name) eq "pfet"} {
        return [expr {[span $name] / 2.0 + 0.32}]
    }
    return [expr {[span $name] / 2.0 + 0.275}]
}

# half width of a turned device, to the outer edge of its gate contact poly
proc half_width {name} {
    return [expr {[gate_offset $name] + 0.165}]
}

# Place kit device BASE as instance INST, turned so that the gate runs along x,
# centred on (x, y). Its strips are at y +- 0.22 (m1 from y +- 0.105 to
# y +- 0.335) over the whole span, its gate contacts at x +- gate_offset.
proc device {base inst x y} {
    global TYPE W NF length finger_gap
    set fingers $NF($base)
    set finger  [expr {$W($base) / $fingers}]
    set pitch   [expr {$finger + $finger_gap}]

    for {set f 0} {$f < $fingers} {incr f} {
        set name [expr {$fingers == 1 ? $inst : "${inst}_$f"}]
        set fx [expr {$x + ($f - ($fingers - 1) / 2.0) * $pitch}]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$TYPE($base)_01v8 $name \
            w $finger l $length nf 1 guard 0 topc 0 botc 0
        select cell $name
        clockwise 90
        select cell $name
        lassign [box values] x1 y1 x2 y2
        move to [expr {[to_grid $fx] - ($x2 - $x1) / 2}] [expr {[to_grid $y] - ($y2 - $y1) / 2}]
        select clear
    }

    # Gate poly is painted here only off the diffusion, so that no gate forms
    # in this cell. It joins the fingers and runs out to the contacts.
    set reach [gate_offset $base]
    set edges [list [expr {$x - $reach}]]
    for {set f 0} {$f < $fingers} {incr f} {
        set fx [expr {$x + ($f - ($fingers - 1) / 2.0) * $pitch}]
        lappend edges [expr {$fx - $finger / 2.0 - 0.05}] [expr {$fx + $finger / 2.0 + 0.05}]
    }
    lappend edges [expr {$x + $reach}]
    foreach {from to} $edges {
        rect poly $from [expr {$y - $length / 2.0}] $to [expr {$y + $length / 2.0}]
    }

    # strips joined across the fingers
    set half [expr {[span $base] / 2.0}]
    foreach side {-1 1} {
        rect m1 [expr {$x - $half}] [expr {$y + $side * 0.105}] \
                [expr {$x + $half}] [expr {$y + $side * 0.335}]
    }

    # Gate contacts as the generator draws them. The m1 is widened outwards,
    # also on the contact left open, because the bare pad is under the m1
    # minimum area.
    foreach side {-1 1} {
        set pad [expr {$x + $side * $reach}]
        crect poly     $pad $y 0.33 0.33
        crect polycont $pad $y 0.17 0.17
        crect li       $pad $y 0.17 0.33
        crect mcon     $pad $y 0.17 0.17
        rect m1 [expr {$pad - $side * 0.115}] [expr {$y - 0.145}] \
                [expr {$pad + $side * 0.245}] [expr {$y + 0.145}]
    }
}

# m1 from a strip of a device to y, over the narrower of the two widths given
proc strip_to {x y1 y2 width} {
    rect m1 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# m1 from the gate contact of a device to x
proc gate_to {name cx cy side x} {
    set pad [expr {$cx + $side * [gate_offset $name]}]
    rect m1 $pad [expr {$cy - 0.115}] $x [expr {$cy + 0.115}]
}

proc pin {name layer x y index} {
    crect $layer $x $y 0.20 0.20
    label $name c $layer
    port make $index
}

proc name_net {name layer x y} {
    crect $layer $x $y 0.20 0.20
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Rows and columns
# ------------------------------------------------------------------------------

# slot rows, up from the centre of its VSS rail
set rail_half 0.60
set row_na    0.90
set row_nb    [expr {$row_na + 1.05}]
set row_pb    [expr {$row_nb + 1.60}]
set row_pa    [expr {$row_pb + 1.05}]
set row_vdd   [expr {$row_pa + 0.90}]
set row_db    [expr {$row_pb - 0.55}]
set row_via1  [expr {$row_nb + 0.50}]

# inverter rows, up from the centre of the inverters' VSS rail
set row_in    0.90
set row_ip    [expr {$row_in + 1.60}]
set inv_vdd   [expr {$row_ip + 0.90}]

# slot VSS rails and directions: S0 and S1 share a rail, as do S2 and S3
set pair_rail [expr {$inv_vdd + $row_vdd}]
set slot_rail [list $pair_rail 1 $pair_rail -1 [expr {-$pair_rail}] 1 [expr {-$pair_rail}] -1]
set top       [expr {$pair_rail + $row_vdd + $rail_half}]

proc column_half {args} {
    set half 0.0
    foreach name $args {
        set half [expr {max($half, [half_width $name])}]
    }
    return $half
}

set edge     0.50
set half_i   [column_half MPI MNI]
set half_xp  [column_half MPX]
set half_xn  [column_half MNX]
set half_q   [column_half MPDQ MPCQ MNCQ MNDQ]
set half_b   [column_half MPDB MPCB MNCB MNDB]
set half_yn  [column_half MNY]
set half_yp  [column_half MPY]
set col_i    [expr {$edge + $half_i}]
set col_xp   [expr {$col_i + $half_i + 0.35 + $half_xp}]
set col_xn   [expr {$col_xp + 0.90}]
set col_d    [expr {$col_xn + $half_xn + 0.35}]
set col_q    [expr {$col_d + 0.35 + $half_q}]
set col_b    [expr {$col_q + $half_q + 1.00 + $half_b}]
set col_db   [expr {$col_b + $half_b + 0.35}]
set col_yn   [expr {$col_db + 0.35 + $half_yn}]
set col_yp   [expr {$col_yn + 0.90}]
set width    [expr {$col_yp + $half_yp + $edge}]

# inverter gate line to the centre of its devices
proc inverter_offset {n p} {
    return [expr {0.55 + max([gate_offset $n], [gate_offset $p])}]
}
foreach {col n p} [list $col_q MNQ MPQ $col_b MNQB MPQB] {
    set reach [expr {$col + [inverter_offset $n $p] + [column_half $n $p]}]
    set width [expr {max($width, $reach + $edge)}]
}

# ------------------------------------------------------------------------------
# One slot, rows counted from y0 in direction dir
# ------------------------------------------------------------------------------

proc draw_slot {k y0 dir} {
    global row_na row_nb row_pb row_pa row_vdd rail_half row_db row_via1
    global col_i col_xp col_xn col_d col_q col_b col_db col_yn col_yp

    foreach {name row} [list na $row_na nb $row_nb pb $row_pb pa $row_pa \
            db $row_db via1 $row_via1] {
        set y($name) [expr {$y0 + $dir * $row}]
    }
    set vss_edge [expr {$y0 + $dir * $rail_half}]
    set vdd_edge [expr {$y0 + $dir * ($row_vdd - $rail_half)}]
    # inner face of a row's strips
    set in  [expr {$dir * 0.105}]

    # devices
    device MPI  MPI$k  $col_i $y(pa)
    device MNI  MNI$k  $col_i $y(na)
    device MPDQ MPDQ$k $col_q $y(pa)
    device MPCQ MPCQ$k $col_q $y(pb)
    device MNCQ MNCQ$k $col_q $y(nb)
    device MNDQ MNDQ$k $col_q $y(na)
    device MPDB MPDB$k $col_b $y(pa)
    device MPCB MPCB$k $col_b $y(pb)
    device MNCB MNCB$k $col_b $y(nb)
    device MNDB MNDB$k $col_b $y(na)
    device MPX  MPX$k  $col_xp $y(pa)
    device MNX  MNX$k  $col_xn $y(na)
    device MPY  MPY$k  $col_yp $y(pa)
    device MNY  MNY$k  $col_yn $y(na)

    # rails
    foreach {col p n} [list $col_i MPI MNI $col_q MPDQ MNDQ $col_b MPDB MNDB] {
        strip_to $col [expr {$y(pa) + $in}] $vdd_edge [span $p]
        strip_to $col [expr {$y(na) - $in}] $vss_edge [span $n]
    }
    foreach {col p} [list $col_xp MPX $col_yp MPY] {
        strip_to $col [expr {$y(pa) + $in}] $vdd_edge [span $p]
    }
    foreach {col n} [list $col_xn MNX $col_yn MNY] {
        strip_to $col [expr {$y(na) - $in}] $vss_edge [span $n]
    }

    # stack nodes
    strip_to $col_q [expr {$y(pb) + $in}] [expr {$y(pa) - $in}] [expr {min([span MPCQ], [span MPDQ])}]
    strip_to $col_b [expr {$y(pb) + $in}] [expr {$y(pa) - $in}] [expr {min([span MPCB], [span MPDB])}]
    strip_to $col_q [expr {$y(na) + $in}] [expr {$y(nb) - $in}] [expr {min([span MNCQ], [span MNDQ])}]
    strip_to $col_b [expr {$y(na) + $in}] [expr {$y(nb) - $in}] [expr {min([span MNCB], [span MNDB])}]
    set y_sp [expr {($y(pa) + $y(pb)) / 2.0}]
    set y_sn [expr {($y(na) + $y(nb)) / 2.0}]
    name_net sp_q$k m1 $col_q $y_sp
    name_net sp_b$k m1 $col_b $y_sp
    name_net sn_q$k m1 $col_q $y_sn
    name_net sn_b$k m1 $col_b $y_sn

    # data: inverter, stack-node devices and data gates
    gate_to MPI  $col_i  $y(pa)  1 [expr {$col_xp - [gate_offset MPX]}]
    gate_to MPX  $col_xp $y(pa)  1 $col_d
    gate_to MPDQ $col_q  $y(pa) -1 $col_d
    gate_to MNI  $col_i  $y(na)  1 [expr {$col_xn - [gate_offset MNX]}]
    gate_to MNX  $col_xn $y(na)  1 $col_d
    gate_to MNDQ $col_q  $y(na) -1 $col_d
    rect m1 [expr {$col_d - 0.115}] [expr {$y(na) - 0.115 * $dir}] \
            [expr {$col_d + 0.115}] [expr {$y(pa) + 0.115 * $dir}]

    # db: inverter output, complement gates
    strip_to $col_i [expr {$y(na) + $in}] [expr {$y(pa) - $in}] [expr {min([span MPI], [span MNI])}]
    gate_to MPDB $col_b  $y(pa)  1 $col_db
    gate_to MPY  $col_yp $y(pa) -1 $col_db
    gate_to MNDB $col_b  $y(na)  1 $col_db
    gate_to MNY  $col_yn $y(na) -1 $col_db
    rect m1 [expr {$col_db - 0.115}] [expr {$y(na) - 0.115 * $dir}] \
            [expr {$col_db + 0.115}] [expr {$y(pa) + 0.115 * $dir}]
    via1 $col_i  $y(db)
    via1 $col_db $y(db)
    rect m2 $col_i [expr {$y(db) - 0.13}] $col_db [expr {$y(db) + 0.13}]
    name_net db$k m2 [expr {($col_i + $col_db) / 2.0}] $y(db)

    # stack-node devices: the PMOS reaches down to sn, the NMOS up to sp
    foreach {col_p col_n stack side} [list $col_xp $col_xn $col_q -1 $col_yp $col_yn $col_b 1] {
        strip_to $col_p [expr {$y(pa) - $in}] $y_sn 0.23
        strip_to $col_n [expr {$y(na) + $in}] $y_sp 0.23
        set land [expr {$stack + $side * 0.30}]
        foreach {col node} [list $col_p $y_sn $col_n $y_sp] {
            via1 $col $node
            via1 $land $node
            rect m2 $col [expr {$node - 0.13}] $land [expr {$node + 0.13}]
        }
    }

    # pulse gates
    gate_to MPCQ $col_q $y(pb) 1 [expr {$col_b - [gate_offset MPCB]}]
    gate_to MNCQ $col_q $y(nb) 1 [expr {$col_b - [gate_offset MNCB]}]

    # xq and xb: stack outputs, down to m3 at row NB
    foreach {col p n} [list $col_q MPCQ MNCQ $col_b MPCB MNCB] {
        strip_to $col [expr {$y(nb) + $in}] [expr {$y(pb) - $in}] [expr {min([span $p], [span $n])}]
        via1 $col $y(via1)
        rect m2 [expr {$col - 0.16}] $y(nb) [expr {$col + 0.16}] $y(via1)
        via2 $col $y(nb)
    }

    # ports
    set n [expr {$k + 1}]
    pin D$k  m1 $col_d [expr {($y(nb) + $y(pb)) / 2.0}] $n
    pin P$k  m1 [expr {($col_q + $col_b) / 2.0}] $y(nb) [expr {$n + 4}]
    pin PB$k m1 [expr {($col_q + $col_b) / 2.0}] $y(pb) [expr {$n + 8}]
}

# ------------------------------------------------------------------------------
# Output inverter: gate line at x, devices to its right, rows in direction dir
# ------------------------------------------------------------------------------

proc draw_inverter {n p out x dir index} {
    global row_in row_ip inv_vdd rail_half
    set cx  [expr {$x + [inverter_offset $n $p]}]
    set yn  [expr {$dir * $row_in}]
    set yp  [expr {$dir * $row_ip}]
    set in  [expr {$dir * 0.105}]

    device $n $n $cx $yn
    device $p $p $cx $yp
    strip_to $cx [expr {$yn - $in}] [expr {$dir * $rail_half}] [span $n]
    strip_to $cx [expr {$yp + $in}] [expr {$dir * ($inv_vdd - $rail_half)}] [span $p]
    strip_to $cx [expr {$yn + $in}] [expr {$yp - $in}] [expr {min([span $n], [span $p])}]

    gate_to $n $cx $yn -1 $x
    gate_to $p $cx $yp -1 $x
    rect m1 [expr {$x - 0.115}] [expr {$yn - 0.115 * $dir}] [expr {$x + 0.115}] [expr {$yp + 0.115 * $dir}]

    # gate line down to the spine at the rail centre
    via1 $x $yn
    rect m2 [expr {$x - 0.16}] [expr {$dir * 0.40}] [expr {$x + 0.16}] $yn
    via2 $x [expr {$dir * 0.40}]
    rect m3 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] [expr {$dir * 0.40}]
    via3 $x 0

    pin $out m1 $cx [expr {($yn + $yp) / 2.0}] $index
}

# ------------------------------------------------------------------------------
# Keepers: each stack output is held by a switch pair gated from the other
# output, with a long device to its rail, drawn upright left of the gate line
# ------------------------------------------------------------------------------

foreach {name type keeper_w keeper_l} $keepers {
    set KTYPE($name) $type
    set KW($name)    $keeper_w
    set KL($name)    $keeper_l
}

# Generator cell with its own gate contact, placed so that its diffusion is
# centred on (x, y). side 1 puts the contact above the diffusion and -1 below.
array set keeper_cell {}

proc upright {base inst x y side} {
    global KTYPE KW KL keeper_cell
    set type $KTYPE($base)
    if {$side > 0} {set top 1; set bottom 0} else {set top 0; set bottom 1}
    set key "$base $side"
    if {![info exists keeper_cell($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 SEED w $KW($base) l $KL($base) \
            nf 1 guard 0 topc $top botc $bottom
        set keeper_cell($key) [instance list celldef SEED]
        select cell SEED
        delete
    }
    # the generator centres the diffusion off the cell origin, away from the contact
    set shift [expr {$type eq "pfet" ? 0.18 : 0.155}]
    set oy [expr {$y + $side * $shift}]
    box values 0 0 0 0
    getcell $keeper_cell($key) child 0 0 parent [format %.3fum $x] [format %.3fum $oy]
    identify $inst
}

# source/drain strip of an upright device, off its centre
proc upright_strip {base} {
    global KL
    return [expr {$KL($base) / 2.0 + 0.145}]
}

# The switches share one gate poly at x_k. The long NMOS lies to its right and
# the long PMOS to its left, so that no two gate heads of different nets face
# each other across the gap between the rows. The gate comes in m3 from the
# other output's spine at x_tap, and the m3 runs on to x_stub, so that both
# outputs carry the same length of it.
proc draw_keeper {x_gate node_n node_p dir suffix x_tap x_stub} {
    global inv_vdd rail_half
    set y_n   [expr {$dir * 0.97}]
    set y_p   [expr {$dir * 2.43}]
    set x_k   [expr {$x_gate - 4.0}]
    set x_ln  [expr {$x_k + 1.5}]
    set x_lp  [expr {$x_k - 1.5}]
    set half  0.21

    upright MNK XMNK$suffix $x_k  $y_n $dir
    upright MNL XMNL$suffix $x_ln $y_n $dir
    upright MPK XMPK$suffix $x_k  $y_p [expr {-$dir}]
    upright MPL XMPL$suffix $x_lp $y_p [expr {-$dir}]

    set sl [upright_strip MNL]
    set sk [upright_strip MNK]

    # NMOS: output, switch, long device, rail
    rect m1 [expr {$x_k + $sk - 0.115}] [expr {$y_n - 0.115}] \
            [expr {$x_ln - $sl + 0.115}] [expr {$y_n + 0.115}]
    name_net $node_n m1 [expr {($x_k + $x_ln) / 2.0}] $y_n
    rect m1 [expr {$x_ln + $sl - 0.115}] [expr {$y_n - $dir * $half}] \
            [expr {$x_ln + $sl + 0.115}] [expr {$dir * ($rail_half - 0.1)}]

    # PMOS: output, switch, long device, rail
    rect m1 [expr {$x_lp + $sl - 0.115}] [expr {$y_p - 0.115}] \
            [expr {$x_k - $sk + 0.115}] [expr {$y_p + 0.115}]
    name_net $node_p m1 [expr {($x_k + $x_lp) / 2.0}] $y_p
    rect m1 [expr {$x_lp - $sl - 0.115}] [expr {$y_p + $dir * $half}] \
            [expr {$x_lp - $sl + 0.115}] [expr {$dir * ($inv_vdd - $rail_half + 0.1)}]

    # switch outputs to the gate line in m2; the NMOS run ends on the pad of
    # the gate line's own via down to the spine
    via1 [expr {$x_k - $sk}] $y_n
    rect m2 [expr {$x_k - $sk}] [expr {$y_n - 0.13}] $x_gate [expr {$y_n + 0.13}]
    via1 [expr {$x_k + $sk}] $y_p
    via1 $x_gate $y_p
    rect m2 [expr {$x_k + $sk}] [expr {$y_p - 0.13}] $x_gate [expr {$y_p + 0.13}]

    # switch gates: one poly, fed in m3 from the other spine
    set y_g [expr {$dir * 1.70}]
    rect poly [expr {$x_k - 0.165}] [expr {$y_n + $dir * 0.45}] \
              [expr {$x_k + 0.165}] [expr {$y_p - $dir * 0.45}]
    rect m1 [expr {$x_k - 0.115}] [expr {$y_n + $dir * 0.40}] \
            [expr {$x_k + 0.115}] [expr {$y_p - $dir * 0.44}]
    via1 $x_k $y_g
    via2 $x_k $y_g
    via3 $x_tap $y_g
    rect m3 [expr {min($x_k, $x_tap, $x_stub) - 0.19}] [expr {$y_g - 0.19}] \
            [expr {max($x_k, $x_tap, $x_stub) + 0.19}] [expr {$y_g + 0.19}]

    # long-device gates: the NMOS up to VDD, the PMOS down to VSS
    set x_tn [expr {$x_ln + 0.2}]
    rect m1 [expr {$x_tn - 0.115}] [expr {$y_n + $dir * 0.40}] \
            [expr {$x_tn + 0.115}] [expr {$dir * ($inv_vdd - $rail_half + 0.1)}]
    set x_tp [expr {$x_lp - 0.2}]
    rect m1 [expr {$x_tp - 0.115}] [expr {$y_p - $dir * 0.44}] \
            [expr {$x_tp + 0.115}] [expr {$dir * ($rail_half - 0.1)}]
}

# ------------------------------------------------------------------------------
# Slots, spines and inverters
# ------------------------------------------------------------------------------

set k 0
foreach {rail dir} $slot_rail {
    draw_slot $k $rail $dir
    incr k
}

draw_inverter MNQ  MPQ  Q  $col_q  1 13
draw_inverter MNQB MPQB QB $col_b -1 14
# The xq keeper's gate runs from col_b and the xb keeper's from col_q, which
# is nearer, so the latter's m3 runs on past col_q by the difference.
set tap_q [expr {$col_b - ($col_q - 4.0)}]
set tap_b [expr {($col_b - 4.0) - $col_q}]
draw_keeper $col_q kn_q kp_q  1 Q $col_b $col_b
draw_keeper $col_b kn_b kp_b -1 B $col_q [expr {$col_q - ($tap_q - $tap_b)}]

foreach {net col} [list xq $col_q xb $col_b] {
    # m3 joins of S0 with S1 and of S2 with S3, at their shared VSS rail
    foreach rail [list $pair_rail [expr {-$pair_rail}]] {
        set y_upper [expr {$rail + $row_nb}]
        set y_lower [expr {$rail - $row_nb}]
        rect m3 [expr {$col - 0.17}] $y_lower [expr {$col + 0.17}] $y_upper
        via3 $col $rail
    }
    # m4 spine, edge to edge
    rect m4 [expr {$col - 0.17}] [expr {-$top}] [expr {$col + 0.17}] $top
    name_net $net m4 $col [expr {$pair_rail / 2.0}]
}

# ------------------------------------------------------------------------------
# Rails, wells and straps
# ------------------------------------------------------------------------------

set left  -1.60
set right [expr {$width + 1.60}]

set vss_rails [list [expr {-$pair_rail}] 0.0 $pair_rail]
set vdd_rails [list [expr {-$top + $rail_half}] [expr {-$inv_vdd}] $inv_vdd [expr {$top - $rail_half}]]
foreach y $vss_rails {
    tap VSS $left $right $y
}
foreach y $vdd_rails {
    tap VDD $left $right $y
}

# nwell: S0, S1 with Q's PMOS, QB's PMOS with S2, S3
set well_s0 [expr {$pair_rail + $row_pb - 0.545}]
set well_s1 [expr {$row_ip - 0.545}]
rect nwell $left $well_s0 $right $top
rect nwell $left $well_s1 $right [expr {$pair_rail - $row_pb + 0.545}]
rect nwell $left [expr {-$well_s1}] $right [expr {-$pair_rail + $row_pb - 0.545}]
rect nwell $left [expr {-$well_s0}] $right [expr {-$top}]

# VDD strap in m2 on the left, VSS strap in m2 on the right
set vdd_x -1.00
set vss_x [expr {$width + 1.00}]
rect m2 [expr {$vdd_x - 0.30}] [expr {-$top + 0.10}] [expr {$vdd_x + 0.30}] [expr {$top - 0.10}]
rect m2 [expr {$vss_x - 0.30}] [expr {-$pair_rail - 0.30}] [expr {$vss_x + 0.30}] [expr {$pair_rail + 0.30}]
foreach y $vdd_rails {
    via1 $vdd_x [expr {$y - 0.20}]
    via1 $vdd_x [expr {$y + 0.20}]
}
foreach y $vss_rails {
    via1 $vss_x [expr {$y - 0.20}]
    via1 $vss_x [expr {$y + 0.20}]
}

pin VDD m1 [expr {$width / 2.0}] [expr {$top - $rail_half}] 15
pin VSS m1 [expr {$width / 2.0}] 0.0 16

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

write_cell ser4
puts [format "ser4: %.2f um wide, %.2f um high" $width [expr {2 * $top}]]
quit -noprompt
