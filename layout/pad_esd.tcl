# ------------------------------------------------------------------------------
# pad_esd.tcl                 bond pad and its two ESD diodes
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Sizes (um)
# ------------------------------------------------------------------------------

# diode stripes
set d1_stripes      8
set d2_stripes      8
set stripe_length   9.5
set diode_width     0.25
set tap_width       0.91
set junction_gap    0.27
set pitch           [expr {$tap_width + $junction_gap + $diode_width + $junction_gap}]

# m1 and m2 straps over every stripe, joined by a via1 row along it. The taps
# are wider than their contact row needs, so that the pitch leaves room for
# straps that carry a stripe's zap current within the short-pulse limit.
set strap_width     0.71

# via stack from a diode strap to the pad's metal4, 3 via1 and 2 via2 and via3
# cuts wide
set riser_width     1.00
set riser_m3_width  0.90
set riser_height    2.90

# bond pad: 60 x 70 um opening, metal5 2.0 um beyond it, and a contacted
# metal4 bar under the bottom rim across the diode blocks only
set opening_width   60.0
set opening_height  70.0
set rim             2.0

# buses
set bus_gap         1.10
set block_gap       1.50

# PAD to VDD comb beside D2: fingers in m1 and m2 at minimum width and space,
# the PAD fingers comb_length long
set comb_fingers    8
set comb_gap        0.14
set comb_finger     0.14
set comb_length     7.4

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
open_cell pad_esd

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Metal stack from m1 up to top over one box, with a via field on each level.
# Magic cuts each via field into an array.
proc stack {x1 y1 x2 y2 top} {
    set levels {m1 m2 m3 m4}
    set vias   {via1 via2 via3}
    set inset  {0.06 0.08 0.10}
    for {set i 0} {$i < [lsearch $levels $top] + 1} {incr i} {
        rect [lindex $levels $i] $x1 $y1 $x2 $y2
        if {$i > 0} {
            set margin [lindex $inset [expr {$i - 1}]]
            rect [lindex $vias [expr {$i - 1}]] [expr {$x1 + $margin}] [expr {$y1 + $margin}] \
                                                [expr {$x2 - $margin}] [expr {$y2 - $margin}]
        }
    }
}

# Vertical stripe of diffusion with one contact row, li and mcon along it.
# The row stops end_inset short of the stripe's ends (0.06 in a diode, 0.12 in
# a tap).
proc stripe {diff contact x y1 y2 width end_inset} {
    set half [expr {$width / 2.0}]
    rect $diff [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    set first [expr {$y1 + $end_inset}]
    set last  [expr {$y2 - $end_inset}]
    rect $contact [expr {$x - 0.085}] $first [expr {$x + 0.085}] $last
    rect li       [expr {$x - 0.085}] [expr {$first - 0.08}] [expr {$x + 0.085}] [expr {$last + 0.08}]
    rect mcon     [expr {$x - 0.085}] $first [expr {$x + 0.085}] $last
}

# m1 and m2 strap over a stripe, joined by a via1 row from via_low to via_high
proc strap {x y1 y2 via_low via_high} {
    global strap_width
    crect m1   $x [expr {($y1 + $y2) / 2.0}] $strap_width [expr {$y2 - $y1}]
    crect m2   $x [expr {($y1 + $y2) / 2.0}] $strap_width [expr {$y2 - $y1}]
    rect  via1 [expr {$x - 0.13}] $via_low [expr {$x + 0.13}] $via_high
}

# Via stack from a diode strap up to the pad's metal4, over its full height.
# A metal4 finger joins it to the bar.
proc riser {x y1 y2} {
    global riser_width riser_m3_width
    set half    [expr {$riser_width / 2.0}]
    set half_m3 [expr {$riser_m3_width / 2.0}]
    set low     [expr {$y1 + 0.03}]
    set high    [expr {$y2 - 0.03}]
    rect m1   [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect m2   [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect via1 [expr {$x - $half + 0.02}] $low [expr {$x + $half - 0.02}] $high
    rect m3   [expr {$x - $half_m3}] $y1 [expr {$x + $half_m3}] $y2
    rect m4   [expr {$x - $half_m3}] $y1 [expr {$x + $half_m3}] $y2
    rect via2 [expr {$x - $half_m3 + 0.02}] $low [expr {$x + $half_m3 - 0.02}] $high
    rect via3 [expr {$x - $half_m3 + 0.02}] $low [expr {$x + $half_m3 - 0.02}] $high
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Floorplan (y up from the bottom of the rail buses)
# ------------------------------------------------------------------------------

set tap_bar_low     1.05
set tap_bar_high    [expr {$tap_bar_low + $tap_width}]
set stripe_low      [expr {$tap_bar_high + $junction_gap}]
set stripe_high     [expr {$stripe_low + $stripe_length}]
set pad_low         [expr {$stripe_high + $bus_gap}]

set d1_width        [expr {$d1_stripes * $pitch + $tap_width}]
set d2_width        [expr {$d2_stripes * $pitch + $tap_width}]
set pad_width       [expr {$opening_width + 2 * $rim}]
set pad_height      [expr {$opening_height + 2 * $rim}]
set d1_left         [expr {($pad_width - $d1_width - $block_gap - $d2_width) / 2.0}]
set d2_left         [expr {$d1_left + $d1_width + $block_gap}]

# ------------------------------------------------------------------------------
# One diode: taps and diode stripes alternating, taps outermost
# ------------------------------------------------------------------------------

# D1 is n+ on the substrate with p+ taps to VSS, D2 is p+ in an n-well with n+
# taps to VDD. The diode straps rise into the pad's metal4 bar and the tap
# straps run down into the rail bus.
proc diode_block {left stripes diff diff_contact tap tap_contact} {
    global pitch tap_width diode_width junction_gap riser_height
    global tap_bar_low tap_bar_high stripe_low stripe_high

    set right [expr {$left + $stripes * $pitch + $tap_width}]

    # tap bar along the rail bus, contacted over its whole length
    rect $tap $left $tap_bar_low $right $tap_bar_high
    set mid [expr {($tap_bar_low + $tap_bar_high) / 2.0}]
    rect $tap_contact [expr {$left + 0.12}] [expr {$mid - 0.085}] [expr {$right - 0.12}] [expr {$mid + 0.085}]
    rect li           [expr {$left + 0.04}] [expr {$mid - 0.085}] [expr {$right - 0.04}] [expr {$mid + 0.085}]
    rect mcon         [expr {$left + 0.12}] [expr {$mid - 0.085}] [expr {$right - 0.12}] [expr {$mid + 0.085}]

    # Taps strap down into the rail bus. Each diode strap runs up into its
    # riser right at the top of the stripe, so that no narrow neck carries a
    # stripe's whole current.
    for {set i 0} {$i <= $stripes} {incr i} {
        set x [expr {$left + $i * $pitch + $tap_width / 2.0}]
        stripe $tap $tap_contact $x $tap_bar_low $stripe_high $tap_width 0.12
        strap $x 0.0 [expr {$stripe_high - 0.06}] 0.06 [expr {$stripe_high - 0.12}]
    }
    set riser_low [expr {$stripe_high + 0.08}]
    for {set i 0} {$i < $stripes} {incr i} {
        set x [expr {$left + $i * $pitch + $tap_width + $junction_gap + $diode_width / 2.0}]
        stripe $diff $diff_contact $x $stripe_low $stripe_high $diode_width 0.06
        strap $x $stripe_low [expr {$riser_low + 0.3}] [expr {$stripe_low + 0.06}] [expr {$stripe_high - 0.06}]
        riser $x $riser_low [expr {$riser_low + $riser_height}]
    }
    return $right
}

# ------------------------------------------------------------------------------
# Diodes
# ------------------------------------------------------------------------------

set d1_right [diode_block $d1_left $d1_stripes ndiode ndic psd psc]
set d2_right [diode_block $d2_left $d2_stripes pdiode pdic nsd nsc]

rect nwell [expr {$d2_left - 0.18}] [expr {$tap_bar_low - 0.18}] \
           [expr {$d2_right + 0.18}] [expr {$stripe_high + 0.18}]

# ------------------------------------------------------------------------------
# Rail buses: m1 to m3 under each tap bar
# ------------------------------------------------------------------------------

set comb_left   [expr {$d2_right + 0.43}]
set comb_right  [expr {$comb_left + $comb_fingers * $comb_finger + ($comb_fingers - 1) * $comb_gap}]

stack $d1_left 0.0 $d1_right $tap_bar_high m3
stack $d2_left 0.0 $comb_right $tap_bar_high m3

# ------------------------------------------------------------------------------
# Comb: PAD to VDD in m1 and m2
# ------------------------------------------------------------------------------

# Same-layer coupling at minimum space moves least between the capacitance
# corners, so the comb centres pad_cap without widening its spread. VDD
# fingers rise from the rail bus, PAD fingers hang from a header joined to the
# last D2 riser.
set riser_low     [expr {$stripe_high + 0.08}]
set header_high   [expr {$riser_low + 0.5}]
set last_riser    [expr {$d2_left + ($d2_stripes - 1) * $pitch + $tap_width + $junction_gap + $diode_width / 2.0}]
foreach layer {m1 m2} {
    rect $layer $last_riser $riser_low $comb_right $header_high
}
for {set i 0} {$i < $comb_fingers} {incr i} {
    set x1 [expr {$comb_left + $i * ($comb_finger + $comb_gap)}]
    set x2 [expr {$x1 + $comb_finger}]
    if {$i % 2 == 0} {
        set y1 0.0
        set y2 [expr {$stripe_high - 0.06}]
    } else {
        set y1 [expr {$riser_low - $comb_length}]
        set y2 $riser_low
    }
    foreach layer {m1 m2} {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# ------------------------------------------------------------------------------
# Pad: metal4 bar with via4 under the bottom rim, metal5 plate, opening
# ------------------------------------------------------------------------------

set pad_high    [expr {$pad_low + $pad_height}]
set inner_low   [expr {$pad_low + $rim}]
set inner_high  [expr {$pad_high - $rim}]

# The bar takes every riser and reaches no further than the diode blocks.
# Metal under the rest of the rim would add capacitance to the substrate,
# which moves most between the kit's capacitance corners.
set bar_left    [expr {$d1_left - 0.5}]
set bar_right   [expr {$d2_right + 0.5}]
rect m4   $bar_left $pad_low $bar_right $inner_low
rect via4 [expr {$bar_left + 0.3}] [expr {$pad_low + 0.3}] [expr {$bar_right - 0.3}] [expr {$inner_low - 0.3}]
rect m5 0.0 $pad_low $pad_width $pad_high

# The kit's technology locks glass, and paint on a locked layer is dropped
# without a message, so the layer is unlocked for the opening.
tech unlock glass
rect glass $rim $inner_low [expr {$pad_width - $rim}] $inner_high

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set pad_mid [expr {$pad_width / 2.0}]
pin PAD m5 [expr {$pad_mid - 1.0}] [expr {$pad_low + 1.0}] [expr {$pad_mid + 1.0}] [expr {$pad_low + 2.0}]
pin VSS m3 [expr {$d1_left + 0.5}] 0.2 [expr {$d1_left + 1.5}] 1.2
pin VDD m3 [expr {$d2_left + 0.5}] 0.2 [expr {$d2_left + 1.5}] 1.2

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

write_cell pad_esd
puts [format "pad_esd: %.2f um wide, %.2f um high" $pad_width $pad_high]
quit -noprompt
