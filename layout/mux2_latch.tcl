# ------------------------------------------------------------------------------
# mux2_latch.tcl              2:1 latch mux drawn in Magic
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Devices, as in build/xschem/mux2_latch.spice
# ------------------------------------------------------------------------------

# name, kit device, W and L in um
set devices {
    MNAM    nfet_01v8      0.42  0.15
    MPAM    pfet_01v8      0.42  0.15
    MPYAD   pfet_01v8      3.00  0.15
    MPYAC   pfet_01v8      2.00  0.15
    MPYAS   pfet_01v8      3.00  0.15
    MNYAS   nfet_01v8_lvt  1.00  0.15
    MNYAC   nfet_01v8_lvt  1.00  0.15
    MNYAD   nfet_01v8      1.50  0.15
    MPBMD   pfet_01v8      1.00  0.15
    MPBMC   pfet_01v8      0.42  0.15
    MNBMC   nfet_01v8      0.42  0.15
    MNBMD   nfet_01v8      1.00  0.15
    MPBSD   pfet_01v8      0.42  0.15
    MPBSC   pfet_01v8      0.42  0.15
    MNBSC   nfet_01v8      0.42  0.15
    MNBSD   nfet_01v8      0.42  0.15
    MNBL    nfet_01v8      0.42  0.15
    MPBL    pfet_01v8      0.42  0.15
    MPYBD   pfet_01v8      1.50  0.15
    MPYBC   pfet_01v8      1.50  0.15
    MNYBC   nfet_01v8      0.65  0.15
    MNYBD   nfet_01v8      0.65  0.15
    MNY     nfet_01v8      2.50  0.15
    MPY     pfet_01v8      3.50  0.15
    MNAMI   nfet_01v8_lvt  0.42  0.15
    MPAMI   pfet_01v8      0.42  0.15
    MNAMK   nfet_01v8      0.42  0.15
    MNAMKC  nfet_01v8      0.42  0.15
    MNAMKW  nfet_01v8      0.42  1.00
    MPAMK   pfet_01v8      0.42  0.15
    MPAMKC  pfet_01v8      0.42  0.15
    MNBMI   nfet_01v8      0.42  0.15
    MPBMI   pfet_01v8      0.42  0.15
    MPBMK   pfet_01v8      0.42  0.15
    MPBMKC  pfet_01v8      0.42  0.15
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Every device is turned so that its gate runs along x, and each series stack
# is one column between the VSS rail (bottom) and the VDD rail (top). Rows:
#
#   VDD rail and tap
#   P1    data gates next to VDD
#   P2    CKCB track (m3)
#   P3    CKSB track (m3)
#         channel: m1 and m2 joins between columns
#   N3    CKS track (m3)
#   N2    CKC track (m3)
#   N1    data gates next to VSS
#   VSS rail and tap
#
# Columns from the left:
#
#   1 B master      MNBMD MNBMC | MPBMC MPBMD      B in, bm out
#   2 bm inverter   MNBMI | MPBMI                  bmb
#   3 bm keeper     MPBMK MPBMKC
#   4 B slave       MNBSD MNBSC | MPBSC MPBSD      bs out
#   5 B latch       MNBL | MPBL                    bl
#   6 B select      MNYBD MNYBC | MPYBC MPYBD      yb
#   7 output        MNY | MPY                      Y
#   8 A select      MNYAD MNYAC MNYAS | MPYAS MPYAC MPYAD   yb
#   9 am keeper     MNAMKW MNAMKC MNAMK | MPAMK MPAMKC
#  10 am inverter   MNAMI | MPAMI                  amb
#  11 A master      MNAM | MPAM                    A in, am out
#
# A gate on a clock row drops a via stack onto its own m3 track. The six gates
# whose clock runs on the other half (MNBMC, MPBMC, MNYBC, MPYBC, MNAM, MPAM)
# reach their track by an m2 jumper beside the column.

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

foreach {name model width length} $devices {
    set MODEL($name)  $model
    set W($name)      $width
    set L($name)      $length
}

file mkdir build/layout
cd build/layout
# load would read the last run's cell back
foreach old [glob -nocomplain mux2_latch.mag mux2_latch.gds] {
    file delete $old
}

drc off
load mux2_latch -silent
cellname delete "(UNNAMED)"
units internal
snap internal
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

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

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc name_net {name layer x y} {
    crect $layer $x $y 0.20 0.20
    label $name c $layer
}

proc pin {name layer x y index} {
    name_net $name $layer $x $y
    port make $index
}

# ------------------------------------------------------------------------------
# Turned device
# ------------------------------------------------------------------------------

# Place kit device NAME centred on (x, y) with its gate along x. Its source and
# drain strips lie at y +- (L/2 + 0.145), in m1 over the whole width. Gate
# contacts sit at x +- reach, on the sides listed (-1 left, 1 right), with the
# generator's own contact geometry. Top-cell poly starts 0.05 um beyond the
# diffusion, inside the generator's end cap, so that no gate forms here.
proc device {name x y reach sides} {
    global MODEL W L
    set w $W($name)
    set l $L($name)

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$MODEL($name) $name \
        w $w l $l nf 1 guard 0 topc 0 botc 0
    select cell $name
    clockwise 90
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[to_grid $x] - ($x2 - $x1) / 2}] [expr {[to_grid $y] - ($y2 - $y1) / 2}]
    select clear

    foreach side {-1 1} {
        rect m1 [expr {$x - $w / 2.0}] [expr {$y + $side * ($l / 2.0 + 0.03)}] \
                [expr {$x + $w / 2.0}] [expr {$y + $side * ($l / 2.0 + 0.26)}]
    }

    # The m1 pad is widened outwards to meet the m1 minimum area.
    foreach side $sides {
        set pad [expr {$x + $side * $reach}]
        rect poly [expr {$x + $side * ($w / 2.0 + 0.05)}] [expr {$y - $l / 2.0}] \
                  $pad [expr {$y + $l / 2.0}]
        crect poly     $pad $y 0.33 0.33
        crect polycont $pad $y 0.17 0.17
        crect li       $pad $y 0.17 0.33
        crect mcon     $pad $y 0.17 0.17
        rect m1 [expr {$pad - $side * 0.115}] [expr {$y - 0.145}] \
                [expr {$pad + $side * 0.245}] [expr {$y + 0.145}]
    }
}

# y of the strip of device NAME on side -1 (below) or 1 (above)
proc strip {name y side} {
    global L
    return [expr {$y + $side * ($L($name) / 2.0 + 0.145)}]
}

# m1 plate at x between y1 and y2, width w
proc plate {x y1 y2 w} {
    rect m1 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

set rail_half 0.60
set pitch     1.05      ;# stacked devices at L = 0.15 um
set n2        2.80
set n1        [expr {$n2 - $pitch}]
set n1_long   [expr {$n2 - 1.475}]  ;# MNAMKW, L = 1.0 um
set n3        [expr {$n2 + $pitch}]
set p3        [expr {$n3 + 1.70}]
set p2        [expr {$p3 + $pitch}]
set p1        [expr {$p2 + $pitch}]
set vdd       [expr {$p1 + 0.90}]
set channel   [expr {($n3 + $p3) / 2.0}]
set vss_edge  $rail_half
set vdd_edge  [expr {$vdd - $rail_half}]

set track(CKC)  $n2
set track(CKS)  $n3
set track(CKSB) $p3
set track(CKCB) $p2

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

# Gate contact reach of a column: the widest device's generator offset
proc reach {args} {
    global MODEL W
    set r 0.0
    foreach name $args {
        set offset [expr {[string match p* $MODEL($name)] ? 0.32 : 0.275}]
        set r [expr {max($r, $W($name) / 2.0 + $offset)}]
    }
    return $r
}

proc half_width {args} {
    global W
    set h 0.0
    foreach name $args {
        set h [expr {max($h, $W($name) / 2.0)}]
    }
    return $h
}

# column: devices, left and right m1 extent beyond the centre
set columns {
    bmaster   {MNBMD MNBMC MPBMC MPBMD}        line  pad
    bminv     {MNBMI MPBMI}                    line  none
    bmkeep    {MPBMK MPBMKC}                   pad   none
    bslave    {MNBSD MNBSC MPBSC MPBSD}        line  none
    blatch    {MNBL MPBL}                      none  pad
    bselect   {MNYBD MNYBC MPYBC MPYBD}        line  pad
    output    {MNY MPY}                        line  none
    aselect   {MNYAD MNYAC MNYAS MPYAS MPYAC MPYAD}  none  line
    amkeep    {MNAMKW MNAMKC MNAMK MPAMK MPAMKC}     pad   pad
    aminv     {MNAMI MPAMI}                    line  none
    amaster   {MNAM MPAM}                      aline jumpers
}

# m1 beyond the column centre on one side: a gate line lies 0.5 um beyond the
# contacts, the A line 0.4 um beyond the strips.
proc extent {kind names} {
    set r [reach {*}$names]
    switch $kind {
        line    {return [expr {$r + 0.615}]}
        pad     {return [expr {$r + 0.245}]}
        jumpers {return [expr {$r + 0.6 + 0.19}]}
        aline   {return [expr {[half_width {*}$names] + 0.515}]}
        default {return [half_width {*}$names]}
    }
}

set gap  0.60
set edge 0.40
set x    $edge
foreach {column names left right} $columns {
    set x [expr {$x + [extent $left $names]}]
    set col($column) $x
    set R($column) [reach {*}$names]
    set x [expr {$x + [extent $right $names] + $gap}]
}
set width [expr {$x - $gap + $edge}]

proc left {column} {
    global col R
    return [expr {$col($column) - $R($column)}]
}

proc right {column} {
    global col R
    return [expr {$col($column) + $R($column)}]
}

# gate line beside a column, and a gate contact joined to it
proc line_x {column side} {
    global col R
    return [expr {$col($column) + $side * ($R($column) + 0.5)}]
}

proc gate_to_line {column side y} {
    set pad  [expr {$side > 0 ? [right $column] : [left $column]}]
    set line [line_x $column $side]
    rect m1 $pad [expr {$y - 0.115}] $line [expr {$y + 0.115}]
}

proc gate_line {column side y1 y2} {
    set x [line_x $column $side]
    rect m1 [expr {$x - 0.115}] [expr {$y1 - 0.115}] [expr {$x + 0.115}] [expr {$y2 + 0.115}]
    gate_to_line $column $side $y1
    gate_to_line $column $side $y2
}

# gate contact onto its clock track, straight up the via stack
proc clock_stack {x y} {
    via1 $x $y
    via2 $x $y
}

# gate contact onto a clock track on the other half, by an m2 jumper
proc clock_jumper {x y clock} {
    global track
    via1 $x $y
    vwire m2 $x $y $track($clock) 0.32
    via2 $x $track($clock)
}

# supply plates from the outer strips to the rails
proc to_vss {column name y} {
    global col W vss_edge
    plate $col($column) [strip $name $y -1] $vss_edge $W($name)
}

proc to_vdd {column name y} {
    global col W vdd_edge
    plate $col($column) [strip $name $y 1] $vdd_edge $W($name)
}

# stack node between a lower and an upper device of one column
proc join_stack {column lower y_lower upper y_upper} {
    global col W
    plate $col($column) [expr {[strip $lower $y_lower 1] - 0.115}] \
          [expr {[strip $upper $y_upper -1] + 0.115}] [expr {min($W($lower), $W($upper))}]
}

proc node_label {name column y} {
    global col
    name_net $name m1 $col($column) $y
}

# ------------------------------------------------------------------------------
# 1 B master: clocked inverter from B to bm
# ------------------------------------------------------------------------------

set c bmaster
device MNBMD $col($c) $n1 $R($c) -1
device MNBMC $col($c) $n2 $R($c) -1
device MPBMC $col($c) $p2 $R($c)  1
device MPBMD $col($c) $p1 $R($c) -1
to_vss $c MNBMD $n1
to_vdd $c MPBMD $p1
join_stack $c MNBMD $n1 MNBMC $n2
join_stack $c MPBMC $p2 MPBMD $p1
join_stack $c MNBMC $n2 MPBMC $p2
node_label bm_n $c [expr {($n1 + $n2) / 2.0}]
node_label bm_p $c [expr {($p2 + $p1) / 2.0}]
node_label bm   $c $channel
gate_line $c -1 $n1 $p1
clock_jumper [left $c]  $n2 CKCB
clock_jumper [right $c] $p2 CKC

# bm to the inverter's gate line
hwire m1 $col($c) [line_x bminv -1] $channel 0.23

# ------------------------------------------------------------------------------
# 2 bm inverter
# ------------------------------------------------------------------------------

set c bminv
device MNBMI $col($c) $n1 $R($c) -1
device MPBMI $col($c) $p1 $R($c) -1
to_vss $c MNBMI $n1
to_vdd $c MPBMI $p1
join_stack $c MNBMI $n1 MPBMI $p1
node_label bmb $c $channel
gate_line $c -1 $n1 $p1

# bmb to the keeper's gate, bm on to the keeper in m2
hwire m1 $col($c) [left bmkeep] $p3 0.23
via1 [line_x $c -1] $channel
hwire m2 [line_x $c -1] $col(bmkeep) $channel 0.32

# ------------------------------------------------------------------------------
# 3 bm keeper: pull-up while CKC is high
# ------------------------------------------------------------------------------

set c bmkeep
device MPBMK  $col($c) $p3 $R($c) -1
device MPBMKC $col($c) $p2 $R($c) -1
join_stack $c MPBMK $p3 MPBMKC $p2
to_vdd $c MPBMKC $p2
node_label bmk_p1 $c [expr {($p3 + $p2) / 2.0}]
clock_stack [left $c] $p2
plate $col($c) [expr {$channel - 0.16}] [expr {[strip MPBMK $p3 -1] + 0.115}] $W(MPBMK)
via1 $col($c) $channel

# bm on to the slave's gate line
hwire m1 $col($c) [line_x bslave -1] $channel 0.23

# ------------------------------------------------------------------------------
# 4 B slave: clocked inverter from bm to bs
# ------------------------------------------------------------------------------

set c bslave
device MNBSD $col($c) $n1 $R($c) -1
device MNBSC $col($c) $n2 $R($c) -1
device MPBSC $col($c) $p2 $R($c) -1
device MPBSD $col($c) $p1 $R($c) -1
to_vss $c MNBSD $n1
to_vdd $c MPBSD $p1
join_stack $c MNBSD $n1 MNBSC $n2
join_stack $c MPBSC $p2 MPBSD $p1
join_stack $c MNBSC $n2 MPBSC $p2
node_label bs_n $c [expr {($n1 + $n2) / 2.0}]
node_label bs_p $c [expr {($p2 + $p1) / 2.0}]
node_label bs   $c $channel
gate_line $c -1 $n1 $p1
clock_stack [left $c] $n2
clock_stack [left $c] $p2

# bs to both strips of the B latch
foreach y [list [strip MNBL $n3 -1] [strip MPBL $p3 1]] {
    hwire m1 $col($c) $col(blatch) $y 0.23
}

# ------------------------------------------------------------------------------
# 5 B latch: transmission gate from bs to bl
# ------------------------------------------------------------------------------

set c blatch
device MNBL $col($c) $n3 $R($c) 1
device MPBL $col($c) $p3 $R($c) 1
join_stack $c MNBL $n3 MPBL $p3
node_label bl $c $channel
clock_stack [right $c] $n3
clock_stack [right $c] $p3

# bl to the select's gate line
hwire m1 $col($c) [line_x bselect -1] $channel 0.23

# ------------------------------------------------------------------------------
# 6 B select: clocked inverter from bl to yb
# ------------------------------------------------------------------------------

set c bselect
device MNYBD $col($c) $n1 $R($c) -1
device MNYBC $col($c) $n2 $R($c) -1
device MPYBC $col($c) $p2 $R($c)  1
device MPYBD $col($c) $p1 $R($c) -1
to_vss $c MNYBD $n1
to_vdd $c MPYBD $p1
join_stack $c MNYBD $n1 MNYBC $n2
join_stack $c MPYBC $p2 MPYBD $p1
join_stack $c MNYBC $n2 MPYBC $p2
node_label yb_n $c [expr {($n1 + $n2) / 2.0}]
node_label yb_p $c [expr {($p2 + $p1) / 2.0}]
node_label yb   $c $channel
gate_line $c -1 $n1 $p1
clock_jumper [left $c]  $n2 CKSB
clock_jumper [right $c] $p2 CKS

# yb to the output inverter's gate line
hwire m1 $col($c) [line_x output -1] $channel 0.23

# ------------------------------------------------------------------------------
# 7 Output inverter
# ------------------------------------------------------------------------------

set c output
device MNY $col($c) $n1 $R($c) -1
device MPY $col($c) $p1 $R($c) -1
to_vss $c MNY $n1
to_vdd $c MPY $p1
join_stack $c MNY $n1 MPY $p1
gate_line $c -1 $n1 $p1
pin Y m1 $col($c) $channel 7

# yb on to the A select in m2, over Y
via1 [line_x $c -1] $channel
hwire m2 [line_x $c -1] $col(aselect) $channel 0.32

# ------------------------------------------------------------------------------
# 8 A select: three in series on each side, gated by am, CKC and CKS
# ------------------------------------------------------------------------------

set c aselect
device MNYAD $col($c) $n1 $R($c) 1
device MNYAC $col($c) $n2 $R($c) 1
device MNYAS $col($c) $n3 $R($c) 1
device MPYAS $col($c) $p3 $R($c) 1
device MPYAC $col($c) $p2 $R($c) 1
device MPYAD $col($c) $p1 $R($c) 1
to_vss $c MNYAD $n1
to_vdd $c MPYAD $p1
join_stack $c MNYAD $n1 MNYAC $n2
join_stack $c MNYAC $n2 MNYAS $n3
join_stack $c MPYAS $p3 MPYAC $p2
join_stack $c MPYAC $p2 MPYAD $p1
join_stack $c MNYAS $n3 MPYAS $p3
node_label ya_n1 $c [expr {($n1 + $n2) / 2.0}]
node_label ya_n2 $c [expr {($n2 + $n3) / 2.0}]
node_label ya_p2 $c [expr {($p3 + $p2) / 2.0}]
node_label ya_p1 $c [expr {($p2 + $p1) / 2.0}]
via1 $col($c) $channel
gate_line $c 1 $n1 $p1
foreach y [list $n2 $n3 $p3 $p2] {
    clock_stack [right $c] $y
}

# am from the select's gate line across to the keeper and the inverter
hwire m1 [line_x $c 1] [line_x aminv -1] $channel 0.23

# ------------------------------------------------------------------------------
# 9 am keeper: pull-down and pull-up while CKC is high
# ------------------------------------------------------------------------------

set c amkeep
device MNAMKW $col($c) $n1_long $R($c) -1
device MNAMKC $col($c) $n2 $R($c) 1
device MNAMK  $col($c) $n3 $R($c) 1
device MPAMK  $col($c) $p3 $R($c) 1
device MPAMKC $col($c) $p2 $R($c) 1
to_vss $c MNAMKW $n1_long
to_vdd $c MPAMKC $p2
join_stack $c MNAMKW $n1_long MNAMKC $n2
join_stack $c MNAMKC $n2 MNAMK $n3
join_stack $c MPAMK $p3 MPAMKC $p2
join_stack $c MNAMK $n3 MPAMK $p3
node_label amk_n2 $c [expr {($n1_long + $n2) / 2.0}]
node_label amk_n1 $c [expr {($n2 + $n3) / 2.0}]
node_label amk_p1 $c [expr {($p3 + $p2) / 2.0}]
node_label am     $c $channel
clock_stack [right $c] $n2
clock_stack [right $c] $p2

# weak pull-down gate to VDD
via1 [left $c] $n1_long
vwire m2 [left $c] $n1_long [expr {$vdd - 0.2}] 0.32
via1 [left $c] [expr {$vdd - 0.2}]

# amb from the inverter to both keeper gates
foreach y [list $n3 $p3] {
    via1 [right $c] $y
    hwire m2 [right $c] $col(aminv) $y 0.32
    via1 $col(aminv) $y
}

# ------------------------------------------------------------------------------
# 10 am inverter
# ------------------------------------------------------------------------------

set c aminv
device MNAMI $col($c) $n1 $R($c) -1
device MPAMI $col($c) $p1 $R($c) -1
to_vss $c MNAMI $n1
to_vdd $c MPAMI $p1
join_stack $c MNAMI $n1 MPAMI $p1
node_label amb $c [expr {($n3 + $p3) / 2.0 + 0.5}]
gate_line $c -1 $n1 $p1

# am on to the A master in m2, over amb
via1 [line_x $c -1] $channel
hwire m2 [line_x $c -1] $col(amaster) $channel 0.32

# ------------------------------------------------------------------------------
# 11 A master: transmission gate from A to am
# ------------------------------------------------------------------------------

set c amaster
device MNAM $col($c) $n3 $R($c) 1
device MPAM $col($c) $p3 $R($c) 1
join_stack $c MNAM $n3 MPAM $p3
via1 $col($c) $channel

# MPAM's contact is carried 0.6 um out, so that the two jumpers pass each other.
set x_mnam [right $c]
set x_mpam [expr {[right $c] + 0.6}]
clock_jumper $x_mnam $n3 CKCB
rect m1 $x_mnam [expr {$p3 - 0.145}] $x_mpam [expr {$p3 + 0.145}]
clock_jumper $x_mpam $p3 CKC

# A on both outer strips, joined beside the column
set x_a [expr {$col($c) - [half_width MNAM MPAM] - 0.4}]
set y_an [strip MNAM $n3 -1]
set y_ap [strip MPAM $p3 1]
foreach y [list $y_an $y_ap] {
    hwire m1 $x_a $col($c) $y 0.23
}
vwire m1 $x_a [expr {$y_an - 0.115}] [expr {$y_ap + 0.115}] 0.23
pin A m1 $x_a $channel 1

# ------------------------------------------------------------------------------
# Clock tracks, rails and well
# ------------------------------------------------------------------------------

set index 3
foreach clock {CKC CKCB CKS CKSB} {
    hwire m3 0 $width $track($clock) 0.30
    pin $clock m3 0.3 $track($clock) $index
    incr index
}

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

tap VSS 0 $width 0
tap VDD 0 $width $vdd
rect nwell 0 [expr {$p3 - 0.545}] $width [expr {$vdd + $rail_half}]

# B on the master's gate line
pin B m1 [line_x bmaster -1] $channel 2
pin VDD m1 [expr {$width / 2.0}] $vdd 8
pin VSS m1 [expr {$width / 2.0}] 0 9

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
drc count total
puts [format "mux2_latch: %.2f um wide, %.2f um high" $width [expr {$vdd + 2 * $rail_half}]]

save mux2_latch
writeall force
gds write mux2_latch
quit -noprompt
