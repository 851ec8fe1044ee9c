# kumiko_column layout

drc off
load kumiko_column
select top cell
erase

# Set the pitch, cell height and tie row height
set pitch 2.40
set cellh 2.83
set tieh 1.02
set core 0.52

# Set the side contacts and the stack tracks. The array's strap and the
# sense amplifier's stacks sit as far from BL as the slice edge allows, since
# their pads add to the BL load.
set left 0.28
set right 2.22
set track 0.26
set strap 0.15

# Set the metal2 tracks. OUT and OUTB share the BL and BLB tracks below the
# isolation gates, so the sense amplifier is drawn mirrored about the axis
# between them.
set bl 0.67
set blb 1.92
set vss 1.295
set axis [expr {($bl + $blb) / 2.0}]
set inner 1.08
set outer 1.50

proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc tag {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

# Paint cuts last, over the layers they join
set cuts {}
proc cut {layer x y} {
    global cuts
    set half [expr {$layer in {via1 via2 via3} ? 0.10 : 0.08}]
    lappend cuts [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc cut_row {layer x0 x1 y} {
    set count [expr {int(($x1 - $x0 + 0.04) / 0.34 + 1e-6)}]
    set first [expr {($x0 + $x1) / 2.0 - ($count - 1) * 0.17}]
    for {set i 0} {$i < $count} {incr i} {
        cut $layer [expr {$first + 0.34 * $i}] $y
    }
}

# Draw a vertical strip with horizontal gates (c contacted, n plain, g gate);
# return the contact height of every c and the span of every g. A strip too
# narrow for a contact gets pads of widen on each side at its contacts, kept
# 0.07 from the gates.
proc strip {layer x0 x1 y0 items {widen 0}} {
    set y $y0
    set last [expr {[llength $items] - 1}]
    set marks {}
    set index 0
    foreach item $items {
        set end [expr {$index == 0 || $index == $last}]
        switch $item {
            g { set length 0.13 }
            n { set length 0.30 }
            c { set length [expr {$widen > 0 ? ($end ? 0.37 : 0.44) : ($end ? 0.34 : 0.38)}] }
        }
        set top [expr {$y + $length}]
        switch $item {
            g { lappend marks [list $y $top] }
            n { lappend marks {} }
            c {
                if {$index == 0} {
                    set centre [expr {$y + 0.15}]
                } elseif {$index == $last} {
                    set centre [expr {$top - 0.15}]
                } else {
                    set centre [expr {($y + $top) / 2.0}]
                }
                lappend marks $centre
                if {$widen > 0} {
                    rect $layer [expr {$x0 - $widen}] [expr {$centre - 0.15}] [expr {$x1 + $widen}] [expr {$centre + 0.15}]
                }
            }
        }
        set y $top
        incr index
    }
    rect $layer $x0 $y0 $x1 $y
    return $marks
}

proc bar {x0 x1 y} {
    rect metal1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

proc gate {x0 x1 span} {
    rect poly $x0 [lindex $span 0] $x1 [lindex $span 1]
}

proc midpoint {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

# Mirror about the axis, and draw a shape with its mirror image
proc mirror {x} {
    global axis
    return [expr {2 * $axis - $x}]
}

proc both {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [mirror $x1] $y0 [mirror $x0] $y1
}

# Contact a gate beside its strip
proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc $x $y
}

# Lift metal1 to a metal3 rail
proc stack {x y} {
    global pitch
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.22}] [expr {$x + 0.105}] [expr {$y + 0.22}]
    rect metal2 [expr {$x - 0.10}] [expr {$y - 0.37}] [expr {$x + 0.10}] [expr {$y + 0.39}]
    rect metal3 0 [expr {$y - 0.15}] $pitch [expr {$y + 0.15}]
    cut via1 $x $y
    cut via2 $x $y
}

# Lift metal1 on the axis to a metal3 rail, the metal2 pad flat between
# the OUT and OUTB tracks
proc axis_rail {y} {
    global axis pitch
    rect metal2 [expr {$axis - 0.30}] [expr {$y - 0.12}] [expr {$axis + 0.30}] [expr {$y + 0.12}]
    rect metal3 0 [expr {$y - 0.15}] $pitch [expr {$y + 0.15}]
    cut via1 $axis $y
    cut via2 $axis $y
}

# Draw a substrate tie row and its VSS rail
proc tie_row {y0} {
    global pitch
    rect psd 0.24 $y0 2.16 [expr {$y0 + 0.30}]
    rect metal1 0 $y0 $pitch [expr {$y0 + 0.30}]
    foreach x {0.40 0.80 1.20 1.60 2.00} {
        cut psc $x [expr {$y0 + 0.15}]
    }
}

# Draw a latch pair on the axis as one strip, S d S A OUT A S B OUTB B S B
# OUTB B S A OUT A S d S, where A drives OUT and B drives OUTB. Sources face
# outward, so each output has two inner drains and the dummies short to the
# source. Keep shorted dummies off the outputs: Magic merges the two ends of
# such a device, and ext2spice then writes the whole net's metal1 area as its
# junction.
proc latch {diff contact x0 x1 y0 {widen 0}} {
    global bl blb axis
    set marks [strip $diff $x0 $x1 $y0 "[string repeat {c g } 10]c" $widen]
    set rows {}
    set spans {}
    foreach {row span} $marks {
        lappend rows $row
        if {$span ne ""} { lappend spans $span }
    }

    # wire the sources to the axis and the drains to their tracks
    foreach net {S S OUT S OUTB S OUTB S OUT S S} y $rows {
        cut_row $contact [expr {$x0 - $widen}] [expr {$x1 + $widen}] $y
        switch $net {
            S { bar [expr {$axis - 0.15}] [expr {$axis + 0.15}] $y; cut via1 $axis $y }
            OUT { bar [expr {$bl - 0.105}] [expr {$axis + 0.15}] $y; cut via1 $bl $y }
            OUTB { bar [expr {$axis - 0.15}] [expr {$blb + 0.105}] $y; cut via1 $blb $y }
        }
    }

    # cross-couple the gates on the far track
    set gates {}
    foreach net {d A A B B B B A A d} span $spans {
        set y [midpoint $span]
        lappend gates $y
        switch $net {
            A { gate [expr {$x0 - 0.18}] [expr {$blb + 0.15}] $span; poly_contact $blb $y; cut via1 $blb $y }
            B { gate [expr {$bl - 0.15}] [expr {$x1 + 0.18}] $span; poly_contact $bl $y; cut via1 $bl $y }
        }
    }
    lassign $gates - a0 a1 b0 - - b1 a2 a3 -
    rect metal1 [expr {$blb - 0.15}] [expr {$a0 - 0.15}] [expr {$blb + 0.15}] [expr {$a1 + 0.15}]
    rect metal1 [expr {$blb - 0.15}] [expr {$a2 - 0.15}] [expr {$blb + 0.15}] [expr {$a3 + 0.15}]
    rect metal1 [expr {$bl - 0.15}] [expr {$b0 - 0.15}] [expr {$bl + 0.15}] [expr {$b1 + 0.15}]

    # tie the dummies to the end sources, one on each side
    set x [expr {$x0 - $widen - 0.33}]
    set y [lindex $rows 0]
    set span [lindex $spans 0]
    gate [expr {$x - 0.15}] [expr {$x1 + 0.18}] $span
    rect poly [expr {$x - 0.15}] $y [expr {$x + 0.15}] [lindex $span 1]
    poly_contact $x $y
    bar [expr {$x - 0.15}] [expr {$axis + 0.15}] $y
    set x [mirror $x]
    set y [lindex $rows end]
    set span [lindex $spans end]
    gate [expr {$x0 - 0.18}] [expr {$x + 0.15}] $span
    rect poly [expr {$x - 0.15}] [lindex $span 0] [expr {$x + 0.15}] $y
    poly_contact $x $y
    bar [expr {$axis - 0.15}] [expr {$x + 0.15}] $y
    return $rows
}

# Draw one bitcell, in x from the core edge and in y from its bitline edge
proc crect {layer x0 y0 x1 y1} {
    global base flip cellh core
    if {$flip} {
        rect $layer [expr {$core + $x0}] [expr {$base + $cellh - $y1}] [expr {$core + $x1}] [expr {$base + $cellh - $y0}]
    } else {
        rect $layer [expr {$core + $x0}] [expr {$base + $y0}] [expr {$core + $x1}] [expr {$base + $y1}]
    }
}

proc ccut {layer x y} {
    global base flip cellh core
    cut $layer [expr {$core + $x}] [expr {$flip ? $base + $cellh - $y : $base + $y}]
}

proc bitcell {index cellbase cellflip} {
    global base flip cellh core pitch strap
    set base $cellbase
    set flip $cellflip
    set edge [expr {-$core}]
    set far [expr {$pitch - $core}]
    set stack [expr {$strap - $core}]

    # draw access and pull-down diffusion
    crect ndiff 0 -0.15 0.30 0.68
    crect ndiff 1.25 -0.15 1.55 0.68
    crect ndiff 0 0.68 1.55 1.28

    # draw pull-up diffusion
    crect pdiff 0 2.13 1.55 2.34
    crect pdiff 0 2.13 0.30 2.43
    crect pdiff 0.625 2.13 0.925 2.43
    crect pdiff 1.25 2.13 1.55 2.43
    crect nwell $edge 1.70 $far $cellh

    # tie the n-well under VDD
    crect nsd [expr {0.24 - $core}] [expr {$cellh - 0.15}] [expr {2.16 - $core}] $cellh
    crect metal1 $edge [expr {$cellh - 0.15}] $far $cellh

    # draw word line and gates
    crect poly $edge 0.19 $far 0.32
    crect poly 0.425 0.50 0.555 2.52
    crect poly 0.995 0.50 1.125 2.52
    crect poly 0.34 1.74 0.64 2.04
    crect poly 0.91 1.35 1.21 1.65

    # share bitline and ground contacts
    crect metal1 0.045 -0.145 0.255 0.30
    crect metal1 1.295 -0.145 1.505 0.30
    crect metal1 0.67 -0.145 0.88 0.30
    crect metal1 0.695 0.30 0.855 1.11
    ccut ndc 0.15 0
    ccut ndc 1.40 0
    ccut via1 0.15 0
    ccut via1 1.40 0
    ccut via1 0.775 0
    ccut ndc 0.775 0.98

    # cross-couple the storage nodes
    crect metal1 0.07 0.85 0.23 2.41
    crect metal1 1.32 0.85 1.48 2.41
    crect metal1 0.07 1.42 1.14 1.58
    crect metal1 0.98 1.37 1.14 1.63
    crect metal1 0.41 1.81 1.48 1.97
    crect metal1 0.41 1.76 0.57 2.02
    ccut ndc 0.15 0.98
    ccut ndc 1.40 0.98
    ccut pdc 0.15 2.28
    ccut pdc 1.40 2.28
    ccut pc 1.06 1.50
    ccut pc 0.49 1.89

    # join pull-ups to VDD
    crect metal1 0.645 2.20 0.905 $cellh
    ccut pdc 0.775 2.28
    foreach x {0.60 1.00 1.40 1.80} {
        ccut nsc [expr {$x - $core}] $cellh
    }

    # lift the word line
    crect poly [expr {$stack - 0.15}] 0.105 [expr {$stack + 0.15}] 0.405
    crect metal1 [expr {$stack - 0.105}] 0.11 [expr {$stack + 0.105}] 0.56
    crect metal2 [expr {$stack - 0.10}] 0.255 [expr {$stack + 0.10}] 0.995
    crect metal3 $edge 0.70 $far 0.99
    ccut pc $stack 0.255
    ccut via1 $stack 0.405
    ccut via2 $stack 0.845
    set y [expr {$flip ? $base + $cellh - 0.845 : $base + 0.845}]
    tag WL$index metal3 1.20 $y

    # strap VDD once per pair
    if {!$flip} {
        set y [expr {$base + $cellh}]
        rect metal2 [expr {$strap - 0.10}] [expr {$y - 0.37}] [expr {$strap + 0.10}] [expr {$y + 0.37}]
        rect metal3 [expr {$strap - 0.15}] [expr {$y - 0.25}] [expr {$strap + 0.15}] [expr {$y + 0.25}]
        cut via1 $strap $y
        cut via2 $strap $y
        cut via3 $strap $y
    }
}

# Tie the bottom edge to VSS
tie_row 0.20
axis_rail 0.35
cut via3 $axis 0.35
tag VSS metal1 1.20 0.35

# Draw the sense amplifier tail across the axis, VSS at both ends, so that
# its SAE contact sits on the axis below it and SAE couples to OUT and OUTB
# alike
rect ndiff [expr {$axis - 0.66}] 1.18 [expr {$axis + 0.66}] 2.18
foreach x [list [expr {$axis - 0.51}] $axis [expr {$axis + 0.51}]] {
    foreach y {1.34 1.68 2.02} { cut ndc $x $y }
}
rect metal1 [expr {$axis - 0.66}] 0.50 [expr {$axis - 0.36}] 2.15
rect metal1 [expr {$axis + 0.36}] 0.50 [expr {$axis + 0.66}] 2.15
rect metal1 [expr {$axis - 0.15}] 1.21 [expr {$axis + 0.15}] 2.15
cut via1 $axis 2.02

# Join the tail gates and lift them to SAE
set sae 0.86
rect poly [expr {$axis - 0.32}] $sae [expr {$axis - 0.19}] 2.36
rect poly [expr {$axis + 0.19}] $sae [expr {$axis + 0.32}] 2.36
rect poly [expr {$axis - 0.32}] [expr {$sae - 0.15}] [expr {$axis + 0.32}] [expr {$sae + 0.15}]
poly_contact $axis $sae
bar [expr {$axis - 0.15}] [expr {$axis + 0.15}] $sae
axis_rail $sae
tag SAE metal3 1.20 $sae

# Draw the latch nMOS pair in half-width fingers, its tail on the axis
set rows [latch ndiff ndc [expr {$axis - 0.25}] [expr {$axis + 0.25}] 2.52]
set nlatch_top [expr {[lindex $rows end] + 0.15}]
rect metal2 [expr {$axis - 0.10}] 1.87 [expr {$axis + 0.10}] $nlatch_top

# Draw the latch pMOS pair in quarter-width fingers, padded at the contacts
set well_bottom [expr {$nlatch_top + 0.34}]
set rows [latch pdiff pdc [expr {$axis - 0.125}] [expr {$axis + 0.125}] [expr {$well_bottom + 0.35}] 0.025]
set supply_bottom [lindex $rows 0]
set platch_top [expr {[lindex $rows end] + 0.15}]

# Draw the isolation gates as two strips mirrored about the axis, BL SAE OUT
# SAE BL on the left, so that OUT and OUTB end at one height. A loop outside
# each strip joins its bitline rows.
set x0 [expr {$axis - 0.745}]
set x1 [expr {$axis - 0.245}]
set x [expr {($x0 + $x1) / 2.0}]
set loop [expr {$axis - 1.07}]
set marks [strip pdiff $x0 $x1 [expr {$platch_top + 0.24}] {c g c g c}]
strip pdiff [mirror $x1] [mirror $x0] [expr {$platch_top + 0.24}] {c g c g c}
lassign $marks iso_low iso_gate0 iso_out iso_gate1 iso_high
foreach y [list $iso_low $iso_out $iso_high] { cut pdc $x $y; cut pdc [mirror $x] $y }
both metal1 [expr {$bl - 0.105}] [expr {$iso_out - 0.15}] [expr {$x + 0.15}] [expr {$iso_out + 0.15}]
foreach y [list $iso_low $iso_high] {
    both metal1 $loop [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
both metal1 $loop [expr {$iso_low - 0.15}] [expr {$loop + 0.16}] [expr {$iso_high + 0.15}]
foreach y [list $iso_out $iso_high] { cut via1 $bl $y; cut via1 $blb $y }

# Lift both gates on the axis above the strips, then to SAE at the side.
# The metal1 runs on under BLB, so that both bitlines see it.
set lift [expr {$iso_high + 0.60}]
gate [expr {$x0 - 0.18}] [mirror [expr {$x0 - 0.18}]] $iso_gate0
gate [expr {$x0 - 0.18}] [mirror [expr {$x0 - 0.18}]] $iso_gate1
rect poly [expr {$axis - 0.15}] [lindex $iso_gate0 0] [expr {$axis + 0.15}] $lift
poly_contact $axis $lift
bar [expr {$strap - 0.105}] [expr {$blb + 0.15}] $lift
stack $strap $lift

# Run SAE up the axis, between the outputs
rect metal3 [expr {$axis - 0.10}] $sae [expr {$axis + 0.10}] $lift

# Run the outputs up their tracks from the ports
rect metal2 [expr {$bl - 0.10}] 0 [expr {$bl + 0.10}] [expr {$iso_out + 0.15}]
rect metal2 [expr {$blb - 0.10}] 0 [expr {$blb + 0.10}] [expr {$iso_out + 0.15}]
tag OUT metal2 $bl 0.10
tag OUTB metal2 $blb 0.10

# Draw precharge and equalise, BL and BLB on the inner rows. The gates run
# on under BLB, so that both bitlines see them.
set marks [strip pdiff [expr {$axis - 0.40}] [expr {$axis + 0.40}] [expr {$lift + 0.35}] {c g c g c g c}]
lassign $marks low g0 pre_bl g1 pre_blb g2 high
foreach y [list $low $pre_bl $pre_blb $high] {
    cut_row pdc [expr {$axis - 0.40}] [expr {$axis + 0.40}] $y
}
bar [expr {$axis - 0.30}] [expr {$axis + 0.30}] $low
bar [expr {$axis - 0.30}] [expr {$axis + 0.30}] $high
bar [expr {$bl - 0.105}] [expr {$axis + 0.30}] $pre_bl
bar [expr {$axis - 0.30}] [expr {$blb + 0.105}] $pre_blb
cut via1 $axis $low
cut via1 $axis $high
cut via1 $bl $pre_bl
cut via1 $blb $pre_blb
foreach span [list $g0 $g1 $g2] { gate 0 [expr {$blb + 0.15}] $span }
rect poly 0 [lindex $g0 0] 0.30 [lindex $g2 1]
set y [midpoint $g1]
cut pc $strap $y
stack $strap $y
tag PCHB metal3 1.20 $y

# Tie the VDDP n-well and feed the pMOS from it on the axis
set y [expr {$high + 0.70}]
rect nsd 0.24 [expr {$y - 0.15}] 2.16 [expr {$y + 0.15}]
rect metal1 0 [expr {$y - 0.15}] $pitch [expr {$y + 0.15}]
foreach x {0.60 1.00 1.40 1.80} { cut nsc $x $y }
cut via1 $axis $y
cut via2 $axis $y
rect metal3 0 [expr {$y - 0.15}] $pitch [expr {$y + 0.15}]
rect metal2 [expr {$axis - 0.10}] [expr {$supply_bottom - 0.15}] [expr {$axis + 0.10}] [expr {$y + 0.15}]
tag VDDP metal3 1.20 $y
set well_top [expr {$y + 0.39}]
rect nwell 0 $well_bottom $pitch $well_top

# Tie below the array, join VSS on metal4 over the axis
set low_tie [expr {$well_top + 0.24}]
tie_row $low_tie
set y [expr {$low_tie + 0.15}]
cut via1 $vss $y
cut via2 $axis $y
cut via3 $axis $y
rect metal3 0 [expr {$y - 0.15}] $pitch [expr {$y + 0.15}]
rect metal4 [expr {$axis - 0.15}] 0.20 [expr {$axis + 0.15}] [expr {$y + 0.15}]

# Set the array, its tie rows and the write driver above it
set array_bottom [expr {$low_tie + 0.66}]
set middle [expr {$array_bottom + 8 * $cellh}]
set array_top [expr {$middle + $tieh + 8 * $cellh}]
set tie_top [expr {$array_top + 0.36}]
set driver [expr {$tie_top + 0.57}]

# Place mirrored pairs, a tie row mid-array
for {set index 0} {$index < 16} {incr index} {
    set cellbase [expr {$array_bottom + $index * $cellh + ($index >= 8 ? $tieh : 0)}]
    bitcell $index $cellbase [expr {$index % 2}]
}
tie_row [expr {$middle + 0.36}]
cut via1 $vss [expr {$middle + 0.51}]
rect metal1 1.19 $middle 1.40 [expr {$middle + $tieh}]
rect metal1 1.19 [expr {$low_tie + 0.30}] 1.40 $array_bottom
rect metal2 [expr {$bl - 0.10}] [expr {$iso_high - 0.15}] [expr {$bl + 0.10}] [expr {$driver + 0.30}]
rect metal2 [expr {$blb - 0.10}] [expr {$iso_high - 0.15}] [expr {$blb + 0.10}] [expr {$driver + 0.19}]
rect metal2 [expr {$vss - 0.10}] $low_tie [expr {$vss + 0.10}] [expr {$driver - 0.22}]
rect metal4 [expr {$strap - 0.15}] $array_bottom [expr {$strap + 0.15}] $array_top
tag BL metal2 $bl 30.0
tag BLB metal2 $blb 30.0
tag VDD metal4 $strap 30.0

# Tie above the array
tie_row $tie_top
cut via1 $vss [expr {$tie_top + 0.15}]
rect metal1 1.19 $array_top 1.40 $tie_top

# Draw the write driver, moving VSS and BLB onto free tracks
rect metal2 [expr {$inner - 0.10}] [expr {$driver - 0.42}] [expr {$vss + 0.10}] [expr {$driver - 0.22}]
rect metal2 [expr {$outer - 0.10}] [expr {$driver - 0.01}] [expr {$blb + 0.10}] [expr {$driver + 0.19}]
set marks [strip ndiff 0.50 2.00 $driver {c g n g c g n g c}]
lassign $marks wd_bl wd_dinb - wd_en0 wd_vss wd_en1 - wd_din wd_blb
foreach y [list $wd_bl $wd_vss $wd_blb] { cut_row ndc 0.50 2.00 $y }
bar 0.565 1.89 $wd_bl
bar 0.61 1.89 $wd_vss
bar 0.61 1.89 $wd_blb
cut via1 $bl $wd_bl
cut via1 $inner $wd_vss
cut via1 $outer $wd_blb
rect metal2 [expr {$inner - 0.10}] [expr {$driver - 0.42}] [expr {$inner + 0.10}] [expr {$wd_vss + 0.15}]
rect metal2 [expr {$outer - 0.10}] [expr {$driver - 0.01}] [expr {$outer + 0.10}] [expr {$wd_blb + 0.15}]
gate 0.32 2.37 $wd_dinb
gate 0.13 2.18 $wd_en0
gate 0.13 2.18 $wd_en1
gate 0.13 2.18 $wd_din
rect poly 0.13 [lindex $wd_en0 0] 0.43 [lindex $wd_en1 1]
cut pc $left $wd_vss
stack $track $wd_vss
tag WDE metal3 1.20 $wd_vss
set top [expr {$wd_blb + 0.47}]
set y [midpoint $wd_dinb]
poly_contact $right $y
rect metal1 2.14 [expr {$y - 0.13}] 2.30 $top
tag DINB metal1 $right [expr {$top - 0.10}]
set y [midpoint $wd_din]
poly_contact $left $y
rect metal1 0.20 [expr {$y - 0.13}] 0.36 $top
tag DIN metal1 $left [expr {$top - 0.10}]

# Paint the cuts
foreach item $cuts {
    lassign $item layer x0 y0 x1 y1
    rect $layer $x0 $y0 $x1 $y1
}

select top cell
puts "kumiko_column: [box values]"
gds write kumiko_column
quit -noprompt
