# sizes taken from cells/bq_core.spice
set sink_w 86
set sink_l 1
set sink_ng 8
set deg_w 2
set deg_l 9.4

set out build/layout
file mkdir $out

# helpers, all coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# cuts from metal $lower up to metal $upper inside the box, with the metals around them
proc via {lower upper x1 y1 x2 y2} {
    for {set m $lower} {$m <= $upper} {incr m} {
        set grow [expr {$m == 6 ? 0.45 : 0.06}]
        rect m$m [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set m $lower} {$m < $upper} {incr m} {
        rect via$m $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# inner nets keep their schematic names in the extracted netlist only where labelled
proc name {net layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $net c $layer
}

proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc place {cell x y {orient 0}} {
    box values $x $y $x $y
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# device cells
set sink [magic::gencell_makecell sg13g2::sg13_hv_nmos w [expr {double($sink_w) / $sink_ng}] \
    l $sink_l nf $sink_ng topc 1 botc 0 viasrc 100 viadrn 0 viagate 0]
set unit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 8 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 0.5 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set rdeg [magic::gencell_makecell sg13g2::rsil w $deg_w l $deg_l bar 0 guard 0 vias 0]
set rload [magic::gencell_makecell sg13g2::rsil w 2 l 31 bar 0 guard 0 vias 0]
set cbase [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26]
set cfilter [magic::gencell_makecell sg13g2::cap_cmim w 12.8 l 12.8]

# the kit's own npn13G2 cell, since the deck refuses the generator's
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

cellname create bq_core
load bq_core
box values 0 0 0 0

# floor plan, bottom up
set finger [expr {double($sink_w) / $sink_ng}]
set pitch [expr {$sink_l + 0.38}]
set half [expr {$sink_ng / 2 * $pitch}]
set sink_x [expr {$half + 1.02}]
set sink_y [expr {3.2 + $finger / 2}]
set gate [expr {$sink_y + $finger / 2}]
set inp_bar [expr {$gate + 1.0}]
set inn_bar [expr {$gate + 3.0}]
set deg_y [expr {$inn_bar + 2.43 + $deg_l / 2}]
set deg_top [expr {$deg_y + $deg_l / 2}]
set deg_bottom [expr {$deg_y - $deg_l / 2}]
set cb_low [expr {$deg_top + 4.85}]
set cb_high [expr {$cb_low + 7.5}]
set quadp_bar [expr {$cb_high + 2.0}]
set quadn_bar [expr {$cb_high + 4.0}]
set quad_low [expr {$cb_high + 8.0}]
set quad_high [expr {$quad_low + 9.0}]
set load_y [expr {$quad_high + 28.5}]
set top [expr {$load_y + 41.0}]
set left -48.0
set spine [expr {max(20.6, $sink_x + $half + 2.0)}]
set shift [expr {$spine - 20.6}]
set bias_x [expr {$sink_x + $half + 1.0}]

# bottom tap row and ground spines
tap $left 0.8 [expr {$spine + 1.4}] 2.2
rect m1 [expr {-$spine - 1.0}] 0.9 [expr {-$spine}] [expr {$load_y + 16.5}]
rect m1 $spine 0.9 [expr {$spine + 1.0}] [expr {$load_y + 16.5}]
pin gnd m1 -30.0 0.9 -28.0 2.1

# tail sinks
# the inner stripes are the drains, so the emitter node carries the smaller junction
foreach side {-1 1} {
    set centre [expr {$side * $sink_x}]
    place $sink $centre $sink_y
    for {set k 0} {$k <= $sink_ng} {incr k 2} {
        set x [expr {$centre + ($k - $sink_ng / 2) * $pitch}]
        rect m1 [expr {$x - 0.13}] 2.0 [expr {$x + 0.13}] [expr {$sink_y - $finger / 2}]
    }
    set reach [expr {($sink_ng / 2 - 1) * $pitch + 0.1}]
    rect m2 [expr {$centre - $reach}] [expr {$gate - 2.0}] [expr {$centre + $reach}] [expr {$gate - 0.5}]
    via 2 3 [expr {$centre - 0.9}] [expr {$gate - 1.9}] [expr {$centre + 0.9}] [expr {$gate - 0.6}]
}
rect m1 [expr {-$sink_x - $half + 0.21}] [expr {$gate + 0.045}] [expr {$bias_x + 0.7}] [expr {$gate + 0.5}]

# emitter nodes: sink risers from the bottom edge, bars under the degeneration
rect m2 [expr {-$sink_x - 1.2}] $inp_bar [expr {$sink_x + 1.2}] [expr {$inp_bar + 1.5}]
rect m2 [expr {-$sink_x - 1.2}] $inn_bar [expr {$sink_x + 1.2}] [expr {$inn_bar + 1.5}]
rect m3 [expr {-$sink_x - 1.0}] 0 [expr {-$sink_x + 1.0}] [expr {$inp_bar + 1.5}]
rect m3 [expr {$sink_x - 1.0}] 0 [expr {$sink_x + 1.0}] [expr {$inn_bar + 1.5}]
via 2 3 [expr {-$sink_x - 0.9}] [expr {$inp_bar + 0.15}] [expr {-$sink_x + 0.3}] [expr {$inp_bar + 1.35}]
via 2 3 [expr {$sink_x - 0.3}] [expr {$inn_bar + 0.15}] [expr {$sink_x + 0.9}] [expr {$inn_bar + 1.35}]
pin inp m3 [expr {-$sink_x - 1.0}] 0 [expr {-$sink_x + 1.0}] 0.6
pin inn m3 [expr {$sink_x - 1.0}] 0 [expr {$sink_x + 1.0}] 0.6

# degeneration p n n p, each strip under the input unit it serves
foreach x {-5.25 -1.75 1.75 5.25} level [list $inp_bar $inn_bar $inn_bar $inp_bar] {
    place $rdeg $x $deg_y
    rect m1 [expr {$x - 0.75}] $level [expr {$x + 0.75}] [expr {$deg_bottom - 0.12}]
    via 1 2 [expr {$x - 0.65}] [expr {$level + 0.15}] [expr {$x + 0.65}] [expr {$level + 1.35}]
    rect m1 [expr {$x - 0.98}] [expr {$deg_top + 0.12}] [expr {$x + 0.98}] [expr {$deg_top + 1.2}]
    via 1 3 [expr {$x - 0.6}] [expr {$deg_top + 0.3}] [expr {$x + 0.6}] [expr {$deg_top + 1.05}]
}

# common-base pair, cross-coupled: p1 n1 over n2 p2
foreach {x y riser emitter} [list -3.35 $cb_high -5.25 emitp1  3.35 $cb_high 1.75 emitn1 \
        -3.35 $cb_low -1.75 emitn2  3.35 $cb_low 5.25 emitp2] {
    place npn13G2 $x $y
    set x1 [expr {min($x - 0.5, $riser - 0.6)}]
    set x2 [expr {max($x + 0.5, $riser + 0.6)}]
    rect m2 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    via 2 3 [expr {$riser - 0.6}] [expr {$y - 0.4}] [expr {$riser + 0.6}] [expr {$y + 0.4}]
    rect m3 [expr {$riser - 0.6}] [expr {$deg_top + 0.3}] [expr {$riser + 0.6}] [expr {$y + 0.4}]
    name $emitter m3 [expr {$riser - 0.5}] [expr {$deg_top + 1.2}] [expr {$riser + 0.5}] [expr {$deg_top + 1.6}]
    set out_x [expr {$x < 0 ? -8.2 : 8.2}]
    rect m1 [expr {min($x, $out_x)}] [expr {$y - 1.26}] [expr {max($x, $out_x)}] [expr {$y - 1.02}]
}
rect m1 -8.2 [expr {$cb_low - 2.2}] -7.6 [expr {$cb_high - 1.02}]
rect m1 7.6 [expr {$cb_low - 2.2}] 8.2 [expr {$cb_high - 1.02}]
rect m1 -8.2 [expr {$cb_low - 2.2}] 8.2 [expr {$cb_low - 1.8}]

# collectors of the pair onto the quad's emitter bars
rect m2 -10.75 $quadp_bar 10.75 [expr {$quadp_bar + 1.5}]
rect m2 -10.75 $quadn_bar 10.75 [expr {$quadn_bar + 1.5}]
name quadp m2 -10.5 [expr {$quadp_bar + 0.5}] -9.5 [expr {$quadp_bar + 1.0}]
name quadn m2 -10.5 [expr {$quadn_bar + 0.5}] -9.5 [expr {$quadn_bar + 1.0}]
rect m1 -3.85 [expr {$cb_high + 1.0}] -2.85 [expr {$quadp_bar + 1.5}]
via 1 2 -3.75 [expr {$quadp_bar + 0.15}] -2.95 [expr {$quadp_bar + 1.35}]
rect m1 2.85 [expr {$cb_high + 1.0}] 3.85 [expr {$quadn_bar + 1.5}]
via 1 2 2.95 [expr {$quadn_bar + 0.15}] 3.75 [expr {$quadn_bar + 1.35}]
foreach x {-3.35 3.35} {
    rect m1 [expr {$x - 0.925}] [expr {$cb_low + 1.01}] [expr {$x + 0.925}] [expr {$cb_low + 2.0}]
    via 1 3 [expr {$x - 0.45}] [expr {$cb_low + 1.1}] [expr {$x + 0.45}] [expr {$cb_low + 1.9}]
}
rect m3 2.85 [expr {$cb_low + 1.1}] 3.85 [expr {$quadp_bar + 1.5}]
via 2 3 2.95 [expr {$quadp_bar + 0.15}] 3.75 [expr {$quadp_bar + 1.35}]

# cb base capacitor, top plate on the bases
set cap_x -34.4
set cap_y 16.6
place $cbase $cap_x $cap_y
via 1 2 -8.1 [expr {$cb_low + 3.3}] -7.7 [expr {$cb_low + 4.2}]
rect m2 -22.5 [expr {$cb_low + 3.25}] -7.6 [expr {$cb_low + 4.25}]
via 2 6 -23.5 [expr {$cb_low + 3.25}] -21.5 [expr {$cb_low + 4.25}]
rect m6 -23.5 [expr {$cap_y + 11.0}] -21.5 [expr {$cb_low + 4.7}]
pin cbb m2 -19.0 [expr {$cb_low + 3.25}] -17.0 [expr {$cb_low + 4.25}]
rect m5 -40.5 0.9 -35.5 [expr {$cap_y - 12.0}]
via 1 5 -40.0 1.0 -36.0 2.0

# switching quad, common centroid: PP NP NN PN over PN NN NP PP, dummies at the row ends
set quad_x {-16.75 -10.05 -3.35 3.35 10.05 16.75}
set top_row {dummy PP NP NN PN dummy}
set bottom_row {dummy PN NN NP PP dummy}
array set collector {PP loadp NP loadn NN loadp PN loadn}
array set base {PP lobp NP lobp NN lobn PN lobn}
set bar(loadp) [expr {$quad_high + 2.0}]
set bar(loadn) [expr {$quad_high + 4.6}]
set bar(lobn) [expr {$quad_low + 3.1}]
set bar(lobp) [expr {$quad_low + 4.9}]

foreach x $quad_x upper $top_row lower $bottom_row {
    place npn13G2 $x $quad_high
    place npn13G2 $x $quad_low v
    if {$upper eq "dummy"} {
        set edge [expr {$x < 0 ? -$spine - 0.4 : $spine + 0.4}]
        foreach y [list $quad_high $quad_low] {
            rect m1 [expr {min($x, $edge)}] [expr {$y + 1.01}] [expr {max($x, $edge)}] [expr {$y + 1.25}]
            rect m1 [expr {min($x, $edge)}] [expr {$y - 1.26}] [expr {max($x, $edge)}] [expr {$y - 1.01}]
            rect m2 [expr {min($x, $edge)}] [expr {$y - 0.4}] [expr {max($x, $edge)}] [expr {$y + 0.4}]
            via 1 2 [expr {$edge - 0.4}] [expr {$y - 0.3}] [expr {$edge + 0.4}] [expr {$y + 0.3}]
        }
        continue
    }

    # emitter column, two units of one quad node
    set node [expr {$upper in {PP PN} ? "quadp" : "quadn"}]
    set from [expr {$node eq "quadp" ? $quadp_bar : $quadn_bar}]
    if {$x != -3.35} {
        rect m3 [expr {$x - 0.5}] $from [expr {$x + 0.5}] [expr {$quad_high + 0.5}]
    } else {
        rect m3 -3.85 [expr {$cb_low + 1.1}] -2.85 [expr {$quad_high + 0.5}]
    }
    via 2 3 [expr {$x - 0.4}] [expr {$from + 0.15}] [expr {$x + 0.4}] [expr {$from + 1.35}]
    foreach y [list $quad_high $quad_low] {
        via 2 3 [expr {$x - 0.4}] [expr {$y - 0.45}] [expr {$x + 0.4}] [expr {$y + 0.45}]
    }

    # top unit: collector up, base down into the middle channel
    # every collector stub runs to the top of the upper bar so loadp and loadn see equal wiring
    set y $bar($collector($upper))
    rect m1 [expr {$x - 0.5}] [expr {$quad_high + 1.01}] [expr {$x + 0.5}] [expr {$bar(loadn) + 2.0}]
    via 1 2 [expr {$x - 0.4}] [expr {$y + 0.2}] [expr {$x + 0.4}] [expr {$y + 1.8}]
    set y $bar($base($upper))
    rect m1 [expr {$x - 0.95}] $y [expr {$x - 0.35}] [expr {$quad_high - 1.02}]
    via 1 2 [expr {$x - 0.9}] [expr {$y + 0.15}] [expr {$x - 0.4}] [expr {$y + 0.85}]

    # bottom unit, turned over: base up, collector riser beside the column
    set y $bar($base($lower))
    rect m1 [expr {$x + 0.35}] [expr {$quad_low + 1.02}] [expr {$x + 0.95}] [expr {$y + 1.0}]
    via 1 2 [expr {$x + 0.4}] [expr {$y + 0.15}] [expr {$x + 0.9}] [expr {$y + 0.85}]
    set y $bar($collector($lower))
    rect m1 [expr {$x + 0.5}] [expr {$quad_low - 1.25}] [expr {$x + 2.7}] [expr {$quad_low - 1.01}]
    via 1 3 [expr {$x + 1.6}] [expr {$quad_low - 1.9}] [expr {$x + 2.6}] [expr {$quad_low - 0.75}]
    rect m3 [expr {$x + 1.6}] [expr {$quad_low - 1.9}] [expr {$x + 2.6}] [expr {$bar(loadn) + 2.0}]
    via 2 3 [expr {$x + 1.7}] [expr {$y + 0.2}] [expr {$x + 2.5}] [expr {$y + 1.8}]
}
foreach x [list [expr {-$spine - 1.0}] $spine] {
    tap $x [expr {$quad_low - 3.0}] [expr {$x + 1.0}] [expr {$quad_high + 3.0}]
}

# lo bases enter from the left edge, load bars run right to the steering switches
foreach name {lobp lobn} {
    rect m2 $left $bar($name) 11.0 [expr {$bar($name) + 1.0}]
    pin $name m2 $left $bar($name) [expr {$left + 2.0}] [expr {$bar($name) + 1.0}]
}
foreach name {loadp loadn} {
    rect m2 -11.0 $bar($name) [expr {56.0 + $shift}] [expr {$bar($name) + 2.0}]
}

# loads, interdigitated with a dummy strip at each end
set strips {dummy p1 n1 p2 n2 p3 n3 p4 n4 dummy}
set bottom_links {{1 3 p loadp1} {5 7 p loadp3} {8 6 n loadn1} {4 2 n loadn3}}
set top_links {{3 5 p loadp2} {6 4 n loadn2}}
set link_y(bottom,p) [expr {$quad_high + 9.8}]
set link_y(bottom,n) [expr {$quad_high + 7.2}]
set link_y(top,p) [expr {$load_y + 16.6}]
set link_y(top,n) [expr {$load_y + 19.2}]
for {set i 0} {$i < 10} {incr i} {
    set x [expr {-15.75 + 3.5 * $i}]
    place $rload $x $load_y
    if {[lindex $strips $i] eq "dummy"} {
        set edge [expr {$x < 0 ? -18.1 : 18.1}]
        foreach y [list [expr {$load_y + 15.62}] [expr {$load_y - 15.78}]] {
            rect m1 [expr {min($x, $edge)}] $y [expr {max($x, $edge)}] [expr {$y + 0.16}]
        }
    }
}
# links between strip ends, from the link bar to the strip's bottom or top contact
foreach end {bottom top} links [list $bottom_links $top_links] {
    foreach link $links {
        lassign $link a b side net
        set y $link_y($end,$side)
        set first [expr {-15.75 + 3.5 * $a}]
        set second [expr {-15.75 + 3.5 * $b}]
        rect m2 [expr {min($first, $second) - 0.98}] $y [expr {max($first, $second) + 0.98}] [expr {$y + 2.0}]
        set middle [expr {($first + $second) / 2}]
        name $net m2 [expr {$middle - 0.5}] [expr {$y + 0.5}] [expr {$middle + 0.5}] [expr {$y + 1.5}]
        if {$end eq "bottom"} {
            set lower $y
            set upper [expr {$load_y - 15.62}]
        } else {
            set lower [expr {$load_y + 15.62}]
            set upper [expr {$y + 2.0}]
        }
        foreach x [list $first $second] {
            rect m1 [expr {$x - 0.98}] $lower [expr {$x + 0.98}] $upper
            via 1 2 [expr {$x - 0.8}] [expr {$y + 0.2}] [expr {$x + 0.8}] [expr {$y + 1.8}]
        }
    }
}
foreach x {-18.0 18.0} {
    tap [expr {$x - 0.5}] [expr {$load_y - 16.0}] [expr {$x + 0.5}] [expr {$load_y + 16.0}]
}
rect m1 [expr {-$spine - 1.0}] [expr {$load_y - 16.0}] -17.6 [expr {$load_y - 15.0}]
rect m1 17.6 [expr {$load_y - 16.0}] [expr {$spine + 1.0}] [expr {$load_y - 15.0}]

# supply across the top of the loads, filter capacitors above it
rect m3 -13.25 [expr {$load_y + 22.0}] 13.25 [expr {$load_y + 25.0}]
foreach x {-12.25 12.25} {
    rect m1 [expr {$x - 0.98}] [expr {$load_y + 15.62}] [expr {$x + 0.98}] [expr {$load_y + 24.8}]
    via 1 3 [expr {$x - 0.8}] [expr {$load_y + 22.3}] [expr {$x + 0.8}] [expr {$load_y + 24.7}]
}
via 3 6 -0.8 [expr {$load_y + 22.5}] 0.8 [expr {$load_y + 24.5}]
rect m6 -3.0 [expr {$load_y + 22.0}] 3.0 [expr {$load_y + 29.0}]
pin vdd m3 -13.25 [expr {$load_y + 22.0}] -11.25 [expr {$load_y + 25.0}]
foreach x {-8.75 8.75} name {loadn loadp} {
    place $cfilter $x [expr {$load_y + 33.0}]
    rect m4 [expr {$x - 1.5}] $bar(loadp) [expr {$x + 1.5}] $top
    via 2 4 [expr {$x - 1.25}] [expr {$bar($name) + 0.15}] [expr {$x + 1.25}] [expr {$bar($name) + 1.85}]
    rect m1 [expr {$x - 0.9}] [expr {$load_y + 15.62}] [expr {$x + 0.9}] [expr {$load_y + 17.6}]
    via 1 4 [expr {$x - 0.8}] [expr {$load_y + 16.0}] [expr {$x + 0.8}] [expr {$load_y + 17.5}]
    rect m5 [expr {$x - 1.5}] [expr {$load_y + 25.2}] [expr {$x + 1.5}] [expr {$load_y + 26.5}]
    via 4 5 [expr {$x - 1.25}] [expr {$load_y + 25.3}] [expr {$x + 1.25}] [expr {$load_y + 26.0}]
    pin $name m4 [expr {$x - 1.5}] [expr {$top - 1.0}] [expr {$x + 1.5}] $top
}

# steering switches under the load bars, a pair per bit sharing its source
set switch_y $quad_high
set dac_x [expr {62.0 + $shift}]
set dac_y [expr {$quad_high - 53.68}]
for {set k 0} {$k < 6} {incr k} {
    set x [expr {26.0 + $shift + 4.5 * $k}]
    place $switch $x $switch_y
    place $switch [expr {$x + 1.6}] $switch_y h
    rect m1 [expr {$x + 0.31}] [expr {$switch_y - 0.4}] [expr {$x + 1.29}] [expr {$switch_y + 0.4}]
    via 1 2 [expr {$x + 0.55}] [expr {$switch_y - 0.35}] [expr {$x + 1.05}] [expr {$switch_y + 0.35}]
    set track [expr {$dac_y + 45.1 + 0.9 * $k}]
    rect m2 [expr {$x + 0.6}] $track [expr {$x + 1.0}] [expr {$switch_y + 0.35}]
    via 2 3 [expr {$x + 0.6}] [expr {$track + 0.05}] [expr {$x + 1.0}] [expr {$track + 0.45}]
    rect m3 [expr {$x + 0.5}] $track [expr {$dac_x - 7.5 + $k}] [expr {$track + 0.5}]
    via 3 4 [expr {$dac_x - 7.95 + $k}] [expr {$track + 0.05}] [expr {$dac_x - 7.55 + $k}] [expr {$track + 0.45}]
    set span($k) [list $track [expr {$track + 0.5}]]
    foreach offset {0 1.6} name [list trim$k trimb$k] drain [list -0.44 2.04] load {loadp loadn} {
        set drain_x [expr {$x + $drain}]
        rect m1 [expr {$drain_x - 0.13}] [expr {$switch_y + 0.9}] [expr {$drain_x + 0.13}] [expr {$switch_y + 1.4}]
        rect m1 [expr {$drain_x - 0.3}] [expr {$switch_y + 1.3}] [expr {$drain_x + 0.3}] [expr {$bar(loadn) + 2.0}]
        via 1 2 [expr {$drain_x - 0.25}] [expr {$bar($load) + 0.2}] [expr {$drain_x + 0.25}] [expr {$bar($load) + 1.8}]
        set gate_x [expr {$x + $offset}]
        rect m1 [expr {$gate_x - 0.26}] [expr {$switch_y - 1.95}] [expr {$gate_x + 0.26}] [expr {$switch_y - 1.045}]
        via 1 2 [expr {$gate_x - 0.2}] [expr {$switch_y - 1.9}] [expr {$gate_x + 0.2}] [expr {$switch_y - 1.45}]
        pin $name m2 [expr {$gate_x - 0.2}] [expr {$switch_y - 3.4}] [expr {$gate_x + 0.2}] [expr {$switch_y - 1.45}]
    }
}
tap [expr {23.4 + $shift}] [expr {$switch_y - 1.5}] [expr {24.4 + $shift}] [expr {$switch_y + 1.5}]
tap [expr {51.7 + $shift}] [expr {$switch_y - 1.5}] [expr {52.7 + $shift}] [expr {$switch_y + 1.5}]
rect m1 [expr {$spine + 0.9}] [expr {$switch_y - 0.3}] [expr {23.6 + $shift}] [expr {$switch_y + 0.3}]
rect m1 [expr {52.5 + $shift}] [expr {$switch_y - 0.3}] [expr {$dac_x - 5.0}] [expr {$switch_y + 0.3}]

# dac units, 8 x 8 about the array's middle in a ring of dummies
# rows of the inner array, bottom up: a bit per row or the mixed middle rows
set pattern {
    {5 5 5 5 5 5 5 5}
    {4 4 4 4 4 4 4 4}
    {5 5 5 5 5 5 5 5}
    {3 3 2 1 0 2 3 3}
    {3 3 2 - 1 2 3 3}
    {5 5 5 5 5 5 5 5}
    {4 4 4 4 4 4 4 4}
    {5 5 5 5 5 5 5 5}
}
for {set r 0} {$r < 10} {incr r} {
    set y [expr {$dac_y + 7.0 * $r}]
    tap [expr {$dac_x - 5.5}] [expr {$y - 2.1}] [expr {$dac_x + 95.5}] [expr {$y - 1.5}]
    set row {}
    if {$r > 0 && $r < 9} {
        set row [lindex $pattern [expr {$r - 1}]]
        rect m1 [expr {$dac_x + 4.6}] [expr {$y + 1.1}] [expr {$dac_x + 84.8}] [expr {$y + 1.6}]
        via 1 2 [expr {$dac_x + 4.65}] [expr {$y + 1.15}] [expr {$dac_x + 5.0}] [expr {$y + 1.55}]
    }
    set bits [lsort -unique -decreasing [lsearch -all -inline -not $row -]]
    for {set c 0} {$c < 10} {incr c} {
        set x [expr {$dac_x + 10.0 * $c}]
        place $unit $x $y
        rect m1 [expr {$x + 4.06}] [expr {$y - 1.7}] [expr {$x + 4.32}] [expr {$y - 0.5}]
        set bit -
        if {$c > 0 && $c < 9 && $row ne {}} {
            set bit [lindex $row [expr {$c - 1}]]
        }
        if {$bit eq "-"} {
            rect m1 [expr {$x + 3.9}] [expr {$y + 0.3}] [expr {$x + 4.32}] [expr {$y + 0.705}]
            rect m1 [expr {$x - 4.32}] [expr {$y - 1.7}] [expr {$x - 4.06}] [expr {$y - 0.5}]
            continue
        }
        set track [expr {$y + 2.0 + 0.9 * [lsearch $bits $bit]}]
        rect m1 [expr {$x - 0.5}] [expr {$y + 0.545}] [expr {$x + 0.5}] [expr {$y + 1.15}]
        rect m1 [expr {$x - 4.32}] [expr {$y - 0.7}] [expr {$x - 4.06}] [expr {$y - 0.5}]
        via 1 2 [expr {$x - 4.45}] [expr {$y - 1.15}] [expr {$x - 3.95}] [expr {$y - 0.75}]
        rect m2 [expr {$x - 4.45}] [expr {$y - 1.15}] [expr {$x - 3.95}] [expr {$track + 0.5}]
        via 2 3 [expr {$x - 4.4}] [expr {$track + 0.05}] [expr {$x - 4.0}] [expr {$track + 0.45}]
        set last($bit,$r) [list $track [expr {$x - 3.95}]]
    }
    foreach bit $bits {
        lassign $last($bit,$r) track xend
        rect m3 [expr {$dac_x - 8.0 + $bit}] $track $xend [expr {$track + 0.5}]
        via 3 4 [expr {$dac_x - 7.95 + $bit}] [expr {$track + 0.05}] [expr {$dac_x - 7.55 + $bit}] [expr {$track + 0.45}]
        lappend span($bit) $track [expr {$track + 0.5}]
    }
}
for {set k 0} {$k < 6} {incr k} {
    set levels [lsort -real $span($k)]
    rect m4 [expr {$dac_x - 8.0 + $k}] [lindex $levels 0] [expr {$dac_x - 7.5 + $k}] [lindex $levels end]
    name dac$k m4 [expr {$dac_x - 7.95 + $k}] [lindex $levels 0] [expr {$dac_x - 7.55 + $k}] [expr {[lindex $levels 0] + 0.4}]
}
rect m1 [expr {$dac_x - 5.5}] 0.9 [expr {$dac_x - 5.0}] [expr {$dac_y + 61.0}]
rect m1 [expr {$dac_x + 95.0}] [expr {$dac_y - 2.0}] [expr {$dac_x + 95.5}] [expr {$dac_y + 61.0}]
rect m1 [expr {$spine + 1.2}] 0.9 [expr {$dac_x - 5.0}] 2.1

# bias of the dac units, carried over from the sink gates
via 1 2 [expr {$bias_x + 0.1}] [expr {$gate + 0.1}] [expr {$bias_x + 0.6}] [expr {$gate + 0.45}]
rect m2 $bias_x [expr {$gate + 0.0}] [expr {$dac_x + 5.06}] [expr {$gate + 0.5}]
rect m2 [expr {$dac_x + 4.59}] [expr {min($gate, $dac_y + 7.9)}] [expr {$dac_x + 5.06}] [expr {$dac_y + 57.6}]
pin nbias m2 [expr {30.0 + $shift}] [expr {$gate + 0.0}] [expr {32.0 + $shift}] [expr {$gate + 0.5}]

select top cell
puts "bq_core bbox [box values]"
gds write $out/bq_core.gds
quit -noprompt
