# ------------------------------------------------------------------------------
# pulse_gen.tcl               drawn slot pulse generator, four paths
# ------------------------------------------------------------------------------

# Symmetry: the four paths are one proc placed at a fixed pitch under a clock
# bus that runs the full width. Every clocked gate strap crosses all nine bus
# tracks and drops one via on its own clock, so each clock carries one gate of
# each kind and two local inverters, and crosses the same wires in every path.
# VSS shields lie between the clock tracks. The P and PB halves share one
# inverter chain drawing.

drc off
load pulse_gen -force

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

set rail_height   0.6
set y_ndiff       4.4       ;# top edge of every nfet diffusion
set y_bus         5.25      ;# centre of the lowest bus track
set track_pitch   0.6
set wire          0.32
set y_jog         10.67     ;# inverter inputs turn here, above the bus
set y_pdiff       11.5      ;# bottom edge of every pfet diffusion
set y_vdd         18.8      ;# bottom edge of the VDD rail
set y_well_top    19.55

set y_pout        [expr {$y_pdiff + 0.6}]
set y_nout        [expr {$y_ndiff - 0.5}]

set half_pitch    13.8
set margin        1.0
set cell_width    [expr {2 * $margin + 8 * $half_pitch}]

# Track order from the bottom: shield, CK0, shield, CK90, ... shield
set clocks {CK0 CK90 CK180 CK270}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Boxes are set with "box values" in internal units. "box" with distances
# echoes every box into the log, and "box values" reads back internal units but
# takes the current ones, which doubled the cell until the units were fixed.
units internal
box values 0 0 0 0
box size 1um 1um
set per_um [lindex [box values] 2]

proc set_box {x1 y1 x2 y2} {
    global per_um
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * $per_um)}}]
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc hwire {layer x1 x2 y} {
    global wire
    set h [expr {$wire / 2}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

# Metal1 between two stripes of the generator, flush with their outer edges
proc bridge {x1 x2 y} {
    global wire
    set h [expr {$wire / 2}]
    rect metal1 [expr {min($x1, $x2) - 0.115}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.115}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2} {
    global wire
    set h [expr {$wire / 2}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc track_y {index} {
    global y_bus track_pitch
    return [expr {$y_bus + $index * $track_pitch}]
}

# A single finger of 1 um or less has its stripes 0.22 um off its centre, not
# the 0.24 um that stripe_x gives, which leaves notches under a via.
set narrow 0.22

proc stripe_x {cx nf index} {
    return [expr {$cx + ($index - $nf / 2.0) * 0.48}]
}

# Extend a source/drain stripe of the generator (0.23 um of metal1) to a rail.
proc stripe_to {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

# The generator puts each gate contact 0.205 um (pfet) or 0.16 um (nfet) off the
# diffusion, and with one contact it shifts the diffusion off the cell origin.
# Fingers at L = 0.15 um get contacts on alternate ends, so a poly bar on the
# inner end ties every finger and a metal1 bar joins the inner contacts.
array set device_cell {}

proc device {name type w nf cx} {
    global device_cell y_pdiff y_ndiff
    set finger [expr {double($w) / $nf}]
    set key "$type $finger $nf"
    if {![info exists device_cell($key)]} {
        if {$type eq "pfet"} {set top 0; set bottom 1} else {set top 1; set bottom 0}
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 SEED w $finger l 0.15 nf $nf \
            guard 0 topc $top botc $bottom
        set device_cell($key) [instance list celldef SEED]
        select cell SEED
        delete
    }
    if {$type eq "pfet"} {
        set shift [expr {$nf == 1 ? 0.18 : 0.0}]
        set cy [expr {$y_pdiff + $finger / 2 - $shift}]
    } else {
        set shift [expr {$nf == 1 ? -0.155 : 0.0}]
        set cy [expr {$y_ndiff - $finger / 2 - $shift}]
    }
    box values 0 0 0 0
    getcell $device_cell($key) child 0 0 parent [format %.3fum $cx] [format %.3fum $cy]
    identify $name

    if {$nf > 1} {
        set span [expr {($nf - 1) * 0.24}]
        if {$type eq "pfet"} {
            rect poly   [expr {$cx - $span - 0.165}] [expr {$y_pdiff - 0.485}] \
                        [expr {$cx + $span + 0.165}] [expr {$y_pdiff - 0.13}]
            rect metal1 [expr {$cx - $span - 0.145}] [expr {$y_pdiff - 0.435}] \
                        [expr {$cx + $span + 0.145}] [expr {$y_pdiff - 0.205}]
        } else {
            rect poly   [expr {$cx - $span - 0.165}] [expr {$y_ndiff + 0.11}] \
                        [expr {$cx + $span + 0.165}] [expr {$y_ndiff + 0.44}]
            rect metal1 [expr {$cx - $span - 0.145}] [expr {$y_ndiff + 0.16}] \
                        [expr {$cx + $span + 0.145}] [expr {$y_ndiff + 0.39}]
        }

        # The outer contacts stay alone and are lengthened to the metal1 minimum area.
        for {set j 0} {$j < $nf} {incr j} {
            set x [expr {$cx + ($j - ($nf - 1) / 2.0) * 0.48}]
            if {$type eq "pfet" && $j % 2 == 1} {
                rect metal1 [expr {$x - 0.145}] [expr {$y_pdiff + $finger + 0.205}] \
                            [expr {$x + 0.145}] [expr {$y_pdiff + $finger + 0.525}]
            } elseif {$type eq "nfet" && $j % 2 == 0} {
                rect metal1 [expr {$x - 0.145}] [expr {$y_ndiff - $finger - 0.48}] \
                            [expr {$x + 0.145}] [expr {$y_ndiff - $finger - 0.16}]
            }
        }
    }
    return $finger
}

# Gate strap from the pfet contact row to the nfet contact row, across the bus
proc gate_strap {cx} {
    global y_pdiff y_ndiff
    vwire metal1 $cx [expr {$y_ndiff + 0.16}] [expr {$y_pdiff - 0.205}]
}

# Output column from the pfet output strap to the nfet output strap
proc output_column {x} {
    global y_pout y_nout
    vwire metal1 $x [expr {$y_nout - 0.16}] [expr {$y_pout + 0.16}]
}

# ------------------------------------------------------------------------------
# Inverter stages, alike in every half
# ------------------------------------------------------------------------------

proc inverter {prefix pw nw nf cx out} {
    global y_pdiff y_ndiff y_vdd rail_height y_pout y_nout
    set pfinger [device XMP$prefix pfet $pw $nf $cx]
    set nfinger [device XMN$prefix nfet $nw $nf $cx]
    gate_strap $cx

    if {$nf == 1} {
        set left  [stripe_x $cx 1 0]
        set right [stripe_x $cx 1 1]
        stripe_to $left [expr {$y_pdiff + $pfinger}] [expr {$y_vdd + 0.1}]
        stripe_to $left [expr {$y_ndiff - $nfinger}] [expr {$rail_height - 0.1}]
        bridge $right $out $y_pout
        bridge $right $out $y_nout
        return
    }

    # Supply on the even stripes, output on the odd ones
    set y_psupply [expr {$y_pdiff + $pfinger - 0.5}]
    set y_nsupply [expr {$y_ndiff - $nfinger + 0.5}]
    set first [stripe_x $cx $nf 0]
    set last  [stripe_x $cx $nf $nf]
    stripe_to $first [expr {$y_pdiff + $pfinger}] [expr {$y_vdd + 0.1}]
    stripe_to $last  [expr {$y_ndiff - $nfinger}] [expr {$rail_height - 0.1}]
    hwire metal2 $first $last $y_psupply
    hwire metal2 $first $last $y_nsupply
    for {set i 0} {$i <= $nf} {incr i 2} {
        via1 [stripe_x $cx $nf $i] $y_psupply
        via1 [stripe_x $cx $nf $i] $y_nsupply
    }
    set inner [stripe_x $cx $nf 1]
    hwire metal2 $inner $out $y_pout
    hwire metal2 $inner $out $y_nout
    for {set i 1} {$i < $nf} {incr i 2} {
        via1 [stripe_x $cx $nf $i] $y_pout
        via1 [stripe_x $cx $nf $i] $y_nout
    }
    via1 $out $y_pout
    via1 $out $y_nout
}

# Third first-stage device in parallel: one finger of 0.42 um at cs, one
# stripe to its rail, the other up or down to the output strap in m2.
proc third_parallel {cs y_edge y_rail y_out y_reach mid} {
    global narrow
    stripe_to [expr {$cs - $narrow}] $y_edge $y_rail
    stripe_to [expr {$cs + $narrow}] $y_edge $y_reach
    via1 [expr {$cs + $narrow}] $y_out
    hwire metal2 [expr {$cs + $narrow}] $mid $y_out
}

# Third first-stage device at the rail end of the series stack: two fingers at
# cs whose outer stripes go to the rail (one directly, both joined in m2) and
# whose middle stripe joins the stack's outer stripe l0 in m2.
proc third_series {cs rail_stripe y_edge y_rail y_supply y_node l0} {
    stripe_to [stripe_x $cs 2 $rail_stripe] $y_edge $y_rail
    hwire metal2 [stripe_x $cs 2 0] [stripe_x $cs 2 2] $y_supply
    via1 [stripe_x $cs 2 0] $y_supply
    via1 [stripe_x $cs 2 2] $y_supply
    via1 [stripe_x $cs 2 1] $y_node
    hwire metal2 [stripe_x $cs 2 1] $l0 $y_node
    via1 $l0 $y_node
}

# ------------------------------------------------------------------------------
# One half: first stage, then three inverters up to the output port
# ------------------------------------------------------------------------------

# kind P: NAND of a = CK_k, b = CK_k-1 and e = NOT CK_k+1.  kind PB: pfet stack
# and nfet trio on c = CK_k+1, d = CK_k+2 and e = NOT CK_k-1.  inputs gives the
# two bus tracks of the first stage, left first, and the track that the local
# inverter makes e from.
proc half {x0 kind k inputs inverted} {
    global y_pdiff y_ndiff y_vdd rail_height y_pout y_nout y_jog

    set ci [expr {$x0 + 0.7}]
    set oi [expr {$ci + 0.85}]
    set cs [expr {$oi + 1.1}]
    set c0 [expr {$cs + 1.45}]
    set c1 [expr {$c0 + 1.2}]
    set o1 [expr {$c1 + 0.85}]
    set c2 [expr {$o1 + 0.85}]
    set o2 [expr {$c2 + 0.85}]
    set c3 [expr {$o2 + 1.1}]
    set o3 [expr {$c3 + 1.05}]
    set c4 [expr {$o3 + 1.55}]
    set o4 [expr {$c4 + 1.55}]

    # Local inverter for the third input, on its own clock track
    if {$kind eq "P"} {set tag E$k} else {set tag QE$k}
    inverter $tag 0.84 0.42 1 $ci $oi
    via1 $ci [track_y $inverted]
    output_column $oi
    hwire metal1 $oi $cs $y_jog

    # First stage: the clocked pair and the third device, which sits at the
    # rail end of the series stack
    if {$kind eq "P"} {
        set pw 4;   set nw 1.8
        set names {XMPB XMPA XMNB XMNA}
    } else {
        set pw 5.8; set nw 2.2
        set names {XMQA XMQB XMRA XMRB}
    }
    lassign $names p0 p1 n0 n1
    device $p0$k pfet $pw 1 $c0
    device $p1$k pfet $pw 1 $c1
    device $n0$k nfet $nw 1 $c0
    device $n1$k nfet $nw 1 $c1
    foreach cx [list $c0 $c1] track $inputs {
        gate_strap $cx
        via1 $cx [track_y $track]
    }
    gate_strap $cs

    set l0 [stripe_x $c0 1 0]
    set r0 [stripe_x $c0 1 1]
    set l1 [stripe_x $c1 1 0]
    set r1 [stripe_x $c1 1 1]
    set mid [expr {($c0 + $c1) / 2}]
    bridge $r0 $l1 $y_pout
    bridge $r0 $l1 $y_nout
    if {$kind eq "P"} {
        # pfets in parallel, nfets in series with the output on the right
        stripe_to $l0 [expr {$y_pdiff + $pw}] [expr {$y_vdd + 0.1}]
        stripe_to $r1 [expr {$y_pdiff + $pw}] [expr {$y_vdd + 0.1}]
        via1 $mid $y_pout
        hwire metal2 $mid $o1 $y_pout
        via1 $o1 $y_pout
        bridge $r1 $o1 $y_nout

        # third pfet in parallel, third nfet below MNB at the VSS end
        set sw [device XMPC$k pfet 0.42 1 $cs]
        third_parallel $cs [expr {$y_pdiff + $sw}] [expr {$y_vdd + 0.1}] \
            $y_pout [expr {$y_pout + 0.16}] $mid
        set sw [device XMNC$k nfet 3.6 2 $cs]
        third_series $cs 2 [expr {$y_ndiff - $sw}] [expr {$rail_height - 0.1}] \
            [expr {$y_ndiff - $sw + 0.5}] $y_nout $l0
    } else {
        # pfets in series with the output on the right, nfets in parallel
        stripe_to $l0 [expr {$y_ndiff - $nw}] [expr {$rail_height - 0.1}]
        stripe_to $r1 [expr {$y_ndiff - $nw}] [expr {$rail_height - 0.1}]
        bridge $r1 $o1 $y_pout
        via1 $mid $y_nout
        hwire metal2 $mid $o1 $y_nout
        via1 $o1 $y_nout

        # third pfet above MQA at the VDD end, third nfet in parallel
        set sw [device XMQC$k pfet 13 2 $cs]
        third_series $cs 0 [expr {$y_pdiff + $sw}] [expr {$y_vdd + 0.1}] \
            [expr {$y_pdiff + $sw - 0.5}] $y_pout $l0
        set sw [device XMRC$k nfet 0.42 1 $cs]
        third_parallel $cs [expr {$y_ndiff - $sw}] [expr {$rail_height - 0.1}] \
            $y_nout [expr {$y_nout - 0.16}] $mid
    }
    output_column $o1

    # Inverter chain
    if {$kind eq "PB"} {set tag Q} else {set tag P}
    inverter ${tag}1_$k 2.4 1   1 $c2 $o2
    hwire metal1 $o1 $c2 $y_jog
    output_column $o2
    inverter ${tag}2_$k 8   3.6 2 $c3 $o3
    hwire metal1 $o2 $c3 $y_jog
    output_column $o3
    inverter ${tag}3_$k 26  11  4 $c4 $o4
    hwire metal1 $o3 $c4 $y_jog
    output_column $o4

    # Port on the output column, inside the nfet row
    set_box [expr {$o4 - 0.16}] [expr {$y_nout - 0.16}] [expr {$o4 + 0.16}] [expr {$y_nout + 0.16}]
    label $kind$k c metal1
    port make
}

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

# Clock n sits on track 2n+1.  Path k: a = CK_k, b = CK_k-1, c = CK_k+1,
# d = CK_k+2, and the P half inverts CK_k+1, the PB half CK_k-1.
proc clock_track {n} {
    return [expr {2 * (($n % 4 + 4) % 4) + 1}]
}

for {set k 0} {$k < 4} {incr k} {
    set x0 [expr {$margin + 2 * $k * $half_pitch}]
    half $x0 P $k [list [clock_track [expr {$k - 1}]] [clock_track $k]] \
        [clock_track [expr {$k + 1}]]
    half [expr {$x0 + $half_pitch}] PB $k [list [clock_track [expr {$k + 1}]] [clock_track [expr {$k + 2}]]] \
        [clock_track [expr {$k - 1}]]
}

# ------------------------------------------------------------------------------
# Bus, shields and rails
# ------------------------------------------------------------------------------

for {set t 0} {$t < 9} {incr t} {
    hwire metal2 [expr {$wire / 2}] [expr {$cell_width - $wire / 2}] [track_y $t]
}

# Shield ties at both ends, down to VSS
foreach x [list 0.46 [expr {$cell_width - 0.46}]] {
    vwire metal1 $x [expr {$rail_height - 0.1}] [expr {[track_y 8] + 0.16}]
    for {set t 0} {$t < 9} {incr t 2} {
        via1 $x [track_y $t]
    }
}

# VSS rail on a substrate tap row
rect metal1       0 0 $cell_width $rail_height
rect psubdiff     0.2 0.07 [expr {$cell_width - 0.2}] 0.53
rect psubdiffcont 0.35 0.215 [expr {$cell_width - 0.35}] 0.385
rect locali       0.27 0.135 [expr {$cell_width - 0.27}] 0.465
rect viali        0.35 0.215 [expr {$cell_width - 0.35}] 0.385

# VDD rail on a well tap row
set y_rail_top [expr {$y_vdd + $rail_height}]
rect nwell        0 [expr {$y_pdiff - 0.5}] $cell_width $y_well_top
rect metal1       0 $y_vdd $cell_width $y_rail_top
rect nsubdiff     0.2 [expr {$y_vdd + 0.07}] [expr {$cell_width - 0.2}] [expr {$y_vdd + 0.53}]
rect nsubdiffcont 0.35 [expr {$y_vdd + 0.215}] [expr {$cell_width - 0.35}] [expr {$y_vdd + 0.385}]
rect locali       0.27 [expr {$y_vdd + 0.135}] [expr {$cell_width - 0.27}] [expr {$y_vdd + 0.465}]
rect viali        0.35 [expr {$y_vdd + 0.215}] [expr {$cell_width - 0.35}] [expr {$y_vdd + 0.385}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach name $clocks n {0 1 2 3} {
    set y [track_y [clock_track $n]]
    set_box 0 [expr {$y - 0.16}] 0.3 [expr {$y + 0.16}]
    label $name c metal2
    port make
}
set_box 2 0 3 $rail_height
label VSS c metal1
port make
set_box 2 $y_vdd 3 $y_rail_top
label VDD c metal1
port make

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/pulse_gen.gds
foreach cell [concat pulse_gen [cellname list children pulse_gen]] {
    cellname filepath $cell build/layout
}
writeall force pulse_gen {*}[cellname list children pulse_gen]
quit -noprompt
