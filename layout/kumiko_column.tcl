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

# Set the side contacts and the stack tracks. The array's strap sits as far
# from BL as the slice edge allows, since its pads add to the BL load.
set left 0.28
set right 2.22
set track 0.26
set strap 0.15

# Set the metal2 tracks
set bl 0.67
set blb 1.92
set vss 1.295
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
# return the contact height of every c and the span of every g
proc strip {layer x0 x1 y0 items} {
    set y $y0
    set last [expr {[llength $items] - 1}]
    set marks {}
    set index 0
    foreach item $items {
        switch $item {
            g { set length 0.13 }
            n { set length 0.30 }
            c { set length [expr {$index == 0 || $index == $last ? 0.34 : 0.38}] }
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

# Contact a gate beside its strip
proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc $x $y
}

# Lift metal1 to a metal3 rail or pad
proc stack {y {rail 1} {shift 0}} {
    global track pitch
    rect metal1 [expr {$track - 0.105}] [expr {$y - 0.22}] [expr {$track + 0.105}] [expr {$y + 0.22}]
    rect metal2 [expr {$track - 0.10}] [expr {max(0.0, $y + $shift - 0.37)}] [expr {$track + 0.10}] [expr {$y + $shift + 0.39}]
    cut via1 $track $y
    cut via2 $track $y
    if {$rail} {
        rect metal3 0 [expr {$y - 0.15}] $pitch [expr {$y + 0.15}]
    } else {
        rect metal3 [expr {$track - 0.19}] [expr {$y - 0.19}] [expr {$track + 0.19}] [expr {$y + 0.19}]
    }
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

# Draw a latch pair as OUT d OUT A mid B OUTB B mid A OUT d OUT, with the
# dummies d shorted to OUT. OUT goes left, OUTB right, mid up on metal2.
proc latch {diff contact x0 x1 y0} {
    global left right inner
    set marks [strip $diff $x0 $x1 $y0 {c g c g c g c g c g c g c}]
    set count [expr {int(($x1 - $x0 + 0.04) / 0.34 + 1e-6)}]
    set first [expr {($x0 + $x1) / 2.0 - ($count - 1) * 0.17 - 0.13}]
    set last [expr {($x0 + $x1) / 2.0 + ($count - 1) * 0.17 + 0.13}]
    foreach index {0 2 4 6 8 10 12} {
        cut_row $contact $x0 $x1 [lindex $marks $index]
    }
    foreach index {0 2 10 12} {
        bar $left $last [lindex $marks $index]
    }
    foreach index {4 8} {
        bar [expr {min($first, $inner - 0.15)}] $last [lindex $marks $index]
        cut via1 $inner [lindex $marks $index]
    }
    bar $first 2.30 [lindex $marks 6]
    foreach index {1 5 7 11} {
        set span [lindex $marks $index]
        gate 0.13 [expr {$x1 + 0.18}] $span
        poly_contact $left [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    }
    foreach index {3 9} {
        set span [lindex $marks $index]
        gate [expr {$x0 - 0.18}] 2.37 $span
        poly_contact $right [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    }
    return $marks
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
stack 0.35
cut via3 2.05 0.35
tag VSS metal1 1.20 0.35

# Draw the sense amplifier tail
set marks [strip ndiff 0.75 1.75 0.80 {c g c g c}]
lassign $marks tail0 gate0 ground gate1 tail1
foreach y [list $tail0 $ground $tail1] { cut_row ndc 0.75 1.75 $y }
bar 0.78 1.72 $tail0
bar 0.78 1.72 $tail1
bar 0.78 2.30 $ground
rect metal1 2.14 0.20 2.30 $ground
cut via1 $inner $tail0
cut via1 $inner $tail1
gate 0.13 1.93 $gate0
gate 0.13 1.93 $gate1
rect poly 0.13 [lindex $gate0 0] 0.43 [lindex $gate1 1]
cut pc $left $ground
stack $ground
cut via3 $track $ground
tag SAE metal3 1.20 $ground

# Draw the latch nMOS pair
set marks [latch ndiff ndc 0.75 1.75 2.75]
set nlatch_bottom [lindex $marks 0]
set tail_top [lindex $marks 8]
rect metal2 [expr {$inner - 0.10}] [expr {$tail0 - 0.15}] [expr {$inner + 0.10}] [expr {$tail_top + 0.15}]

# Bring the outputs down
cut via1 $bl $nlatch_bottom
rect metal2 [expr {$bl - 0.10}] 0 [expr {$bl + 0.10}] [expr {$nlatch_bottom + 0.15}]
rect metal1 1.815 2.28 2.30 2.57
cut via1 $blb 2.425
rect metal2 [expr {$blb - 0.10}] 0 [expr {$blb + 0.10}] 2.57
tag OUT metal2 $bl 0.10
tag OUTB metal2 $blb 0.10

# Draw the VDDP n-well
rect nwell 0 6.45 $pitch 15.27

# Draw the latch pMOS pair
set marks [latch pdiff pdc 1.00 1.50 6.80]
set supply_bottom [lindex $marks 4]

# Draw the isolation gates
set marks [strip pdiff 0.75 1.75 10.40 {c g c}]
lassign $marks out_row isol_gate bl_row
set marks [strip pdiff 0.75 1.75 11.45 {c g c}]
lassign $marks outb_top isor_gate blb_row
foreach y [list $out_row $bl_row $outb_top $blb_row] { cut_row pdc 0.75 1.75 $y }
bar $left 1.72 $out_row
bar 0.565 1.72 $bl_row
bar 0.78 2.30 $outb_top
bar 0.78 2.025 $blb_row
cut via1 $bl $bl_row
cut via1 $blb $blb_row
gate 0.13 1.93 $isol_gate
gate 0.13 1.93 $isor_gate
rect poly 0.13 [lindex $isol_gate 0] 0.43 [lindex $isor_gate 1]
set y [expr {([lindex $isol_gate 1] + [lindex $isor_gate 0]) / 2.0}]
cut pc $left $y
stack $y 0
cut via3 $track $y
rect metal4 [expr {$track - 0.10}] [expr {$ground - 0.15}] [expr {$track + 0.10}] [expr {$y + 0.20}]

# Run the outputs up the sides
rect metal1 0.20 [expr {$nlatch_bottom - 0.15}] 0.36 [expr {$out_row + 0.15}]
rect metal1 2.14 2.28 2.30 [expr {$outb_top + 0.15}]

# Draw precharge and equalise
set marks [strip pdiff 0.85 1.65 12.50 {c g c g c g c}]
lassign $marks low g0 supply g1 pre_blb g2 high
foreach y [list $low $supply $pre_blb $high] { cut_row pdc 0.85 1.65 $y }
bar 0.565 1.55 $low
bar 0.565 1.55 $high
bar 0.93 1.55 $supply
bar 0.95 2.025 $pre_blb
cut via1 $bl $low
cut via1 $bl $high
cut via1 $inner $supply
cut via1 $blb $pre_blb
foreach span [list $g0 $g1 $g2] { gate 0.13 1.83 $span }
rect poly 0.13 [lindex $g0 0] 0.43 [lindex $g2 1]
set y [expr {([lindex $g0 0] + [lindex $g2 1]) / 2.0}]
cut pc $left $y
stack $y
tag PCHB metal3 1.20 $y

# Tie the VDDP n-well
rect nsd 0.24 14.73 2.16 15.03
rect metal1 0 14.73 $pitch 15.03
foreach x {0.60 1.00 1.40 1.80} { cut nsc $x 14.88 }
cut via1 $inner 14.88
stack 14.88 1 -0.2
rect metal2 [expr {$inner - 0.10}] [expr {$supply_bottom - 0.15}] [expr {$inner + 0.10}] 15.03
tag VDDP metal3 1.20 14.88

# Tie below the array, join VSS on metal4
tie_row 15.51
stack 15.66 1 0.1
cut via3 2.05 15.66
cut via1 $vss 15.66
rect metal4 1.90 0.20 2.20 15.81

# Place mirrored pairs, a tie row mid-array
set array_bottom 16.17
set middle [expr {$array_bottom + 8 * $cellh}]
set array_top [expr {$middle + $tieh + 8 * $cellh}]
for {set index 0} {$index < 16} {incr index} {
    set cellbase [expr {$array_bottom + $index * $cellh + ($index >= 8 ? $tieh : 0)}]
    bitcell $index $cellbase [expr {$index % 2}]
}
tie_row [expr {$middle + 0.36}]
cut via1 $vss [expr {$middle + 0.51}]
rect metal1 1.19 $middle 1.40 [expr {$middle + $tieh}]
rect metal1 1.19 15.81 1.40 $array_bottom
rect metal2 [expr {$bl - 0.10}] [expr {$bl_row - 0.15}] [expr {$bl + 0.10}] 63.70
rect metal2 [expr {$blb - 0.10}] [expr {$blb_row - 0.15}] [expr {$blb + 0.10}] 63.59
rect metal2 [expr {$vss - 0.10}] 15.51 [expr {$vss + 0.10}] 63.18
rect metal4 [expr {$strap - 0.15}] $array_bottom [expr {$strap + 0.15}] $array_top
tag BL metal2 $bl 30.0
tag BLB metal2 $blb 30.0
tag VDD metal4 $strap 30.0

# Tie above the array
set tie_top [expr {$array_top + 0.36}]
tie_row $tie_top
cut via1 $vss [expr {$tie_top + 0.15}]
rect metal1 1.19 $array_top 1.40 $tie_top

# Draw the write driver, moving VSS and BLB onto free tracks
rect metal2 [expr {$inner - 0.10}] 62.98 [expr {$vss + 0.10}] 63.18
rect metal2 [expr {$outer - 0.10}] 63.39 [expr {$blb + 0.10}] 63.59
set marks [strip ndiff 0.50 2.00 63.40 {c g n g c g n g c}]
lassign $marks wd_bl wd_dinb - wd_en0 wd_vss wd_en1 - wd_din wd_blb
foreach y [list $wd_bl $wd_vss $wd_blb] { cut_row ndc 0.50 2.00 $y }
bar 0.565 1.89 $wd_bl
bar 0.61 1.89 $wd_vss
bar 0.61 1.89 $wd_blb
cut via1 $bl $wd_bl
cut via1 $inner $wd_vss
cut via1 $outer $wd_blb
rect metal2 [expr {$inner - 0.10}] 62.98 [expr {$inner + 0.10}] [expr {$wd_vss + 0.15}]
rect metal2 [expr {$outer - 0.10}] 63.39 [expr {$outer + 0.10}] [expr {$wd_blb + 0.15}]
gate 0.32 2.37 $wd_dinb
gate 0.13 2.18 $wd_en0
gate 0.13 2.18 $wd_en1
gate 0.13 2.18 $wd_din
rect poly 0.13 [lindex $wd_en0 0] 0.43 [lindex $wd_en1 1]
cut pc $left $wd_vss
stack $wd_vss
tag WDE metal3 1.20 $wd_vss
set top [expr {$wd_blb + 0.47}]
set y [expr {([lindex $wd_dinb 0] + [lindex $wd_dinb 1]) / 2.0}]
poly_contact $right $y
rect metal1 2.14 [expr {$y - 0.13}] 2.30 $top
tag DINB metal1 $right [expr {$top - 0.10}]
set y [expr {([lindex $wd_din 0] + [lindex $wd_din 1]) / 2.0}]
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
