# LNA layout

set pitch 0.48

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# contact between two metals, both extended 0.05 around the cut area
proc via {type x1 y1 x2 y2} {
    set layers [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type]
    foreach layer $layers {
        rect $layer [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# side of a contact area that holds n cuts of its type, from the GDS cut rules
proc span {type n} {
    lassign [dict get {mcon {0 0.17 0.19} via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2}} $type] \
        border size gap
    return [expr {$n * ($size + $gap) - $gap + 2 * $border + 0.02}]
}

# array of nx by ny cuts centred on x y
proc array {type x y nx ny} {
    set hx [expr {[span $type $nx] / 2.0}]
    set hy [expr {[span $type $ny] / 2.0}]
    via $type [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# via2 and via3 arrays stacked from metal 2 to metal 4
proc stack {x y nx ny} {
    array via2 $x $y $nx $ny
    array via3 $x $y $nx $ny
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# via1 onto a track from a first-metal strip or gate riser at x
proc drop {x track} {
    lassign $track y1 y2
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

proc track {y1 y2 x1 x2} {
    rect m2 $x1 $y1 $x2 $y2
}

proc strap {x y1 y2 {half 0.2}} {
    rect m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc riser {x y1 y2 {half 0.85}} {
    rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# via2 from a horizontal track onto a vertical strap at x, with as many cuts as the track takes
proc tap {x track {half 0.2}} {
    lassign $track y1 y2
    via via2 [expr {$x - $half}] [expr {$y1 + 0.05}] [expr {$x + $half}] [expr {$y2 - 0.05}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# one kit device drawn into its own cell, centred on the cell origin
proc device {cell generator parameters} {
    load lna_$cell -silent
    set defaults [sky130::${generator}_defaults]
    sky130::${generator}_draw [dict merge $defaults $parameters]
}

proc place {cell x y {orient ""}} {
    load lna -silent
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell lna_$cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell lna_$cell $orient child 0 0 parent [um $x] [um $y]
    }
}

proc ptap_ring {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_guard_draw
}

# Gate contacts at both ends of every finger, drawn in the device cell. The kit's
# generator contacts a gate under 0.26 um at one end only, so its gate contacts are
# left off and each end gets a pad with two poly contacts, 0.19 clear of the
# diffusion so that the pad's local interconnect clears the diffusion strips.
# A single-gate device gets one bar a side, or on the listed sides only; the
# listed dummy fingers get no metal.
proc gate_pads {cell nf w l {bar 0} {dummies {}} {sides {1 -1}}} {
    global pitch
    load lna_$cell -silent
    set half [expr {$w / 2.0}]
    set first [expr {(0.5 - $nf / 2.0) * $pitch}]
    set last [expr {-$first}]
    foreach s $sides {
        set inner [expr {$s * ($half + 0.19)}]
        set outer [expr {$s * ($half + 0.86)}]
        for {set f 0} {$f < $nf} {incr f} {
            set x [expr {$first + $f * $pitch}]
            rect poly [expr {$x - $l / 2.0}] [expr {$s * $half}] [expr {$x + $l / 2.0}] $inner
            if {!$bar} {
                rect poly [expr {$x - 0.135}] $inner [expr {$x + 0.135}] $outer
                rect li [expr {$x - 0.085}] $inner [expr {$x + 0.085}] $outer
                rect pc [expr {$x - 0.085}] [expr {$s * ($half + 0.27)}] [expr {$x + 0.085}] [expr {$s * ($half + 0.78)}]
                if {$f ni $dummies} {
                    rect m1 [expr {$x - 0.13}] $inner [expr {$x + 0.13}] $outer
                    rect mcon [expr {$x - 0.085}] [expr {$s * ($half + 0.25)}] [expr {$x + 0.085}] [expr {$s * ($half + 0.8)}]
                }
            }
        }
        if {$bar} {
            rect poly [expr {$first - 0.135}] $inner [expr {$last + 0.135}] $outer
            rect li [expr {$first - 0.085}] $inner [expr {$last + 0.085}] $outer
            rect pc [expr {$first - 0.085}] [expr {$s * ($half + 0.27)}] [expr {$last + 0.085}] [expr {$s * ($half + 0.78)}]
            rect m1 [expr {$first - 0.145}] $inner [expr {$last + 0.145}] $outer
            rect mcon [expr {$first - 0.085}] [expr {$s * ($half + 0.25)}] [expr {$last + 0.085}] [expr {$s * ($half + 0.8)}]
        }
    }
}

# Draw the devices
# Diffusion is contacted along each finger and the gates are contacted by gate_pads.
set full {topc 0 botc 0 min_allc 0 diffcov 100 viasrc 100 viadrn 100}

# The input rows' first metal covers only the middle 40 % of each source strip and,
# drawn by input_row, the 40 % of each drain strip next to its track, so that drain
# and source metal face each other over little length. That takes about a third
# off the drain capacitance, and the local interconnect under it still runs the
# whole finger.
set split {viasrc 40 viadrn 0}
device in_n sky130_fd_pr__nfet_01v8 [dict merge $full $split {w 5 l 0.18 nf 98 guard 1 set_y_to_guard 1.05}]
device in_p sky130_fd_pr__pfet_01v8_hvt [dict merge $full $split {w 4 l 0.18 nf 182 guard 1 set_y_to_guard 1.05}]
device coupling_cap sky130_fd_pr__cap_mim_m3_1 {w 40 l 40}
device gate_res sky130_fd_pr__res_high_po_0p35 {w 0.35 l 8 nx 2 guard 1}
set w_m3 4.0
set w_m4 4.8
device bias_p sky130_fd_pr__pfet_01v8_hvt [dict merge $full [list w $w_m3 l 0.18 nf 4 guard 1 set_y_to_guard 1.05]]
device bias_n sky130_fd_pr__nfet_01v8 [list w $w_m4 l 0.5 nf 1 guard 1]
device out_n sky130_fd_pr__nfet_01v8 [dict merge $full {w 2 l 0.15 nf 25 guard 0}]
device out_dummy sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 2 guard 0}
device rep_n sky130_fd_pr__nfet_01v8_lvt [dict merge $full {w 2 l 0.15 nf 4 guard 0}]
device rep_dummy sky130_fd_pr__nfet_01v8_lvt {w 2 l 0.15 nf 2 guard 0}
device tail_n sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 2 guard 0}
device feedback_res sky130_fd_pr__res_high_po_1p41 {w 1.41 l 10.5 nx 4 guard 1}
device replica_res sky130_fd_pr__res_high_po_1p41 {w 1.41 l 10 nx 3 guard 1}
device high_res sky130_fd_pr__res_high_po_2p85 {w 2.82 l 1 nx 4 guard 1 wmin 2.82}
device source_res sky130_fd_pr__res_high_po_5p73 {w 5.73 l 2.1 nx 4 guard 1}
set l_rl 0.7
device low_res sky130_fd_pr__res_high_po_1p41 [list w 1.41 l $l_rl nx 4 guard 1]
device switch_b sky130_fd_pr__nfet_01v8 [dict merge $full {w 5 l 0.15 nf 4 guard 0}]
device switch_c sky130_fd_pr__nfet_01v8 [dict merge $full {w 6 l 0.15 nf 2 guard 0}]
gate_pads in_n 98 5 0.18 0 {0 97}
gate_pads in_p 182 4 0.18 0 {0 181}
gate_pads out_n 25 2 0.15 1 {} 1
gate_pads rep_n 4 2 0.15 1 {} 1
gate_pads bias_p 4 $w_m3 0.18 1
gate_pads switch_b 4 5 0.15 1
gate_pads switch_c 2 6 0.15 1

load lna -silent

# Interdigitated input pair: two-finger units sharing a drain, A and B in the
# order that the pattern gives, with a dummy finger at each end of the row tied
# to the guard ring. Every strip drops through a second-metal pad onto one of
# three third-metal tracks over the channel, a and b for the drains and one for
# the sources. Third metal keeps the drain tracks clear of the other side's strips.
proc input_row {cell yc w pattern tracks gates ring_x ring_y} {
    global pitch
    set units [llength $pattern]
    set nf [expr {2 * $units + 2}]
    set yd [expr {$yc + $w / 2.0}]
    dict for {name range} [dict merge $tracks $gates] {
        lassign $range low high
        set t($name) [list [expr {$yc + $low}] [expr {$yc + $high}]]
    }

    # assign the strips
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0 && $k > 0 && $k < $nf} {
            lappend strips $x [expr {[lindex $pattern [expr {$k / 2 - 1}]] eq "A" ? "a" : "b"}]
        } else {
            lappend strips $x source
        }
    }

    # cover each drain strip in first metal on the side of its track, and the
    # end strips, which the generator counts as drains, in the middle
    set yb [expr {2 * $yc - $yd}]
    set reach [expr {0.4 * $w}]
    set edge [expr {$nf / 2.0 * $pitch}]
    foreach {x name} $strips {
        if {$name eq "source" && abs(abs($x) - $edge) > 0.01} continue
        set lo [dict get [list a [expr {$yd - $reach}] b $yb source [expr {$yc - $reach / 2}]] $name]
        set hi [expr {$lo + $reach}]
        rect m1 [expr {$x - 0.115}] $lo [expr {$x + 0.115}] $hi
        rect mcon [expr {$x - 0.085}] [expr {$lo + 0.06}] [expr {$x + 0.085}] [expr {$hi - 0.06}]
    }

    # drop every strip onto a pad under the third-metal track of its net
    foreach {x name} $strips {
        lassign $t($name) y1 y2
        rect m1 [expr {$x - 0.13}] [expr {max($y1, $yb)}] [expr {$x + 0.13}] [expr {min($y2, $yd)}]
        rect via1 [expr {$x - 0.13}] [expr {max($y1 + 0.05, $yb + 0.03)}] [expr {$x + 0.13}] [expr {min($y2 - 0.05, $yd - 0.03)}]
        via via2 [expr {$x - 0.14}] [expr {$y1 + 0.05}] [expr {$x + 0.14}] [expr {$y2 - 0.05}]
    }

    # bridge each end strip's pad to its neighbour's, which is too close for a gap
    lassign $t(source) y1 y2
    rect m2 -[expr {$edge + 0.19}] $y1 -[expr {$edge - $pitch - 0.19}] $y2
    rect m2 [expr {$edge - $pitch - 0.19}] $y1 [expr {$edge + 0.19}] $y2

    # raise each gate pad to the track of its device, A on the far track above and the near one below
    for {set u 0} {$u < $units} {incr u} {
        set side [lindex $pattern $u]
        foreach f [list [expr {2 * $u + 1}] [expr {2 * $u + 2}]] {
            set x [expr {($f + 0.5 - $nf / 2.0) * $pitch}]
            set upper [expr {$side eq "A" ? $t(top_far) : $t(top_near)}]
            set lower [expr {$side eq "A" ? $t(bottom_near) : $t(bottom_far)}]
            rect m1 [expr {$x - 0.13}] [expr {$yd + 0.19}] [expr {$x + 0.13}] [lindex $upper 1]
            drop $x $upper
            rect m1 [expr {$x - 0.13}] [lindex $lower 0] [expr {$x + 0.13}] [expr {2 * $yc - $yd - 0.19}]
            drop $x $lower
        }
    }

    # tie the end strips and the dummy gates to the ring
    rect li -[expr {$ring_x + 0.05}] [expr {$yc - 1}] -$edge [expr {$yc + 1}]
    rect li $edge [expr {$yc - 1}] [expr {$ring_x + 0.05}] [expr {$yc + 1}]
    set dummy [expr {($nf - 1) / 2.0 * $pitch}]
    foreach x [list -$dummy $dummy] {
        rect li [expr {$x - 0.085}] [expr {$yd + 0.5}] [expr {$x + 0.085}] [expr {$yc + $ring_y + 0.05}]
        rect li [expr {$x - 0.085}] [expr {$yc - $ring_y - 0.05}] [expr {$x + 0.085}] [expr {2 * $yc - $yd - 0.5}]
    }
}

# Place the input NMOS pair
# Pattern ABBA with A as M1P (INP, drain XP) and B as M1N (INN, drain XN).
set n_tracks {a {1.75 2.35} source {-0.7 0.7} b {-2.35 -1.75}}
set n_gates {top_near {4.15 4.55} top_far {4.95 5.35} bottom_near {-4.55 -4.15} bottom_far {-5.35 -4.95}}
set n_pattern [lrepeat 12 A B B A]
set n_pattern [concat {*}$n_pattern]
place in_n 0 0
input_row in_n 0 5 $n_pattern $n_tracks $n_gates 24.09 3.68

# Place the input PMOS pair
# M2P (GP, drain XP) is A and M2N (GN, drain XN) is B; 45 units each, so one AB pair sits at the centre.
set y_p 10.6
set p_tracks {a {1.35 1.95} source {-0.6 0.6} b {-1.95 -1.35}}
set p_gates {top_near {3.65 4.05} top_far {4.45 4.85} bottom_near {-4.05 -3.65} bottom_far {-4.85 -4.45}}
set p_pattern [concat {*}[lrepeat 11 A B B A] A B {*}[lrepeat 11 A B B A]]
place in_p 0 $y_p
input_row in_p $y_p 4 $p_pattern $p_tracks $p_gates 44.25 3.18

# Lay the drain tracks and the source tracks
rect m3 -23.7 1.75 23.7 2.35
rect m3 -23.7 -2.35 23.7 -1.75
rect m3 -50.2 -0.7 50.2 0.7
rect m3 -43.9 [expr {$y_p + 1.35}] 43.9 [expr {$y_p + 1.95}]
rect m3 -43.9 [expr {$y_p - 1.95}] 43.9 [expr {$y_p - 1.35}]
rect m3 -47.9 [expr {$y_p - 0.6}] 47.9 [expr {$y_p + 0.6}]

# Lay the gate tracks, INP and INN out to the cell edges
track 4.95 5.35 -51.0 24.0
track 4.15 4.55 -24.0 51.0
track -4.55 -4.15 -25.5 24.0
track -5.35 -4.95 -24.0 25.5
foreach {y1 y2 x1 x2} {4.45 4.85 -45.6 44.0  3.65 4.05 -44.0 45.6  -4.05 -3.65 -45.6 44.0  -4.85 -4.45 -44.0 45.6} {
    track [expr {$y_p + $y1}] [expr {$y_p + $y2}] $x1 $x2
}

# Join the gate tracks of each input device at the row ends
riser -25.0 -4.55 20.0 0.3
riser 25.0 -5.35 20.0 0.3
foreach {x y} {-25.0 5.15  -25.0 -4.35  25.0 4.35  25.0 -5.15} {
    stack $x $y 1 1
}
riser -45.2 [expr {$y_p - 4.05}] [expr {$y_p + 4.85}] 0.3
riser 45.2 [expr {$y_p - 4.85}] [expr {$y_p + 4.05}] 0.3
foreach {x y} {-45.2 4.65  -45.2 -3.85  45.2 3.85  45.2 -4.65} {
    stack $x [expr {$y_p + $y}] 1 1
}

# Join the input pair drains, PMOS to NMOS, on fourth metal, with two straps a net placed mirror-wise
# Each drain track widens toward the source track where a strap lands, to hold eight via3 cuts.
foreach {x track} {-2.7 a 5.4 a -5.4 b 2.7 b} {
    set s [expr {$track eq "a" ? 1 : -1}]
    rect m3 [expr {$x - 0.85}] [expr {$s * 1.05}] [expr {$x + 0.85}] [expr {$s * 2.35}]
    array via3 $x [expr {$s * 1.7}] 4 2
    rect m3 [expr {$x - 0.85}] [expr {$y_p + $s * 0.95}] [expr {$x + 0.85}] [expr {$y_p + $s * 1.95}]
    array via3 $x [expr {$y_p + $s * 1.45}] 4 2
}

# Place the coupling capacitors, bottom plates on the PMOS gate tracks
set y_c 36.5
place coupling_cap -23.2 $y_c
place coupling_cap 23.2 $y_c h
rect m3 -20.5 [expr {$y_p + 4.45}] -19.5 16.5
tap -20.0 [list [expr {$y_p + 4.45}] [expr {$y_p + 4.85}]] 0.4
rect m3 19.5 [expr {$y_p + 3.65}] 20.5 16.5
tap 20.0 [list [expr {$y_p + 3.65}] [expr {$y_p + 4.05}]] 0.4

# Place the gate bias resistors between the capacitors, GP and GN on the bottom plates
set y_r 50.0
place gate_res 0 $y_r
foreach side {-1 1} {
    set x [expr {0.415 * $side}]
    via via1 [expr {$x - 0.13}] [expr {$y_r - 5.1}] [expr {$x + 0.13}] [expr {$y_r - 4.7}]
    rect m2 $x [expr {$y_r - 5.15}] [expr {3.2 * $side}] [expr {$y_r - 4.65}]
    via via2 [expr {3.0 * $side - 0.14}] [expr {$y_r - 5.05}] [expr {3.0 * $side + 0.14}] [expr {$y_r - 4.75}]
}
rect m1 -0.54 [expr {$y_r + 4.5}] 0.54 [expr {$y_r + 5.05}]
rect m1 -0.13 [expr {$y_r + 4.5}] 0.13 63.2
drop 0 {62.6 63.2}

# Place the bias diode and its sink on the BP track
# The diode's drains and its lower gate bar meet BP below it, and its sources rise to VDDA.
set y_m3 65.5
set y_m4 63.0
place bias_p -4.0 $y_m3
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {-4.0 + ($k - 2) * $pitch}]
    if {$k % 2} {
        drop $x [list [expr {$y_m3 - 1.5}] [expr {$y_m3 - 0.3}]]
    } else {
        drop $x [list [expr {$y_m3 + 0.3}] [expr {$y_m3 + 1.5}]]
    }
}
rect via1 -4.75 [expr {$y_m3 - $w_m3 / 2.0 - 0.805}] -3.25 [expr {$y_m3 - $w_m3 / 2.0 - 0.245}]
rect m2 -5.0 62.6 -3.0 [expr {$y_m3 - 0.3}]
rect m2 -5.2 [expr {$y_m3 + 0.3}] -2.8 71.6
rect li -5.65 [expr {$y_m3 - 0.5}] -4.96 [expr {$y_m3 + 0.5}]
place bias_n 3.5 $y_m4
track 62.6 63.2 -5.0 3.35
drop 3.105 {62.6 63.2}
drop 3.895 {63.35 63.85}
rect li 3.9 [expr {$y_m4 - 0.5}] 4.5 [expr {$y_m4 + 0.5}]
track 63.35 63.85 3.7 5.6
tap 5.3 {63.35 63.85} 0.35
strap 5.3 63.35 80.0 0.45
tap 5.3 {76.0 80.0} 0.35
rect m1 3.37 60.0 3.63 [expr {$y_m4 - $w_m4 / 2.0 - 0.16}]
drop 3.5 {60.0 60.4}
track 60.0 60.4 -51.0 3.8

# Draw the supply rails and risers
# Each riser alone carries its rail's whole current.
track 71.5 75.5 -51.0 51.0
track 76.0 80.0 -51.0 51.0
foreach x {-47.0 47.0} {
    strap $x [expr {$y_p - 0.6}] 75.5 0.9
    tap $x {71.5 75.5} 0.8
}

# Quad island: drain and source tracks over the channel, each strip dropped
# onto its track and each track tapped onto its strap, and the gate bar stacked
# up to its fourth-metal strap where it crosses it. The gate bar is
# at the top of the cell, and side -1 turns the island over to put it below.
proc island {cell x y flip side nf drain_parity span nets straps half} {
    global pitch
    set orient [dict get {1,1 "" -1,1 h 1,-1 v -1,-1 180} $flip,$side]
    place $cell $x $y $orient
    lassign $span x1 x2
    set drain [list [expr {$y + 0.3}] [expr {$y + 0.85}]]
    set source [list [expr {$y - 0.85}] [expr {$y - 0.3}]]
    foreach t [list $drain $source] {
        track {*}$t $x1 $x2
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set strip [expr {$x + $flip * ($j - $nf / 2.0) * $pitch}]
        set t [expr {$j % 2 == $drain_parity ? $drain : $source}]
        rect m1 [expr {$strip - 0.13}] [lindex $t 0] [expr {$strip + 0.13}] [lindex $t 1]
        drop $strip $t
    }
    set yc [expr {$y + $side * 1.525}]
    lassign $nets gate_net drain_net source_net
    set x_gate [dict get $straps $gate_net]
    set reach [expr {($nf - 1) / 2.0 * $pitch - 0.11}]
    set near [expr {min(max($x_gate, $x - $reach), $x + $reach)}]
    rect via1 [expr {$near - 0.2}] [expr {$yc - 0.28}] [expr {$near + 0.2}] [expr {$yc + 0.28}]
    rect m2 [expr {min($near, $x_gate) - 0.25}] [expr {$yc - 0.33}] [expr {max($near, $x_gate) + 0.25}] [expr {$yc + 0.33}]
    stack $x_gate $yc 1 1
    tap [dict get $straps $drain_net] $drain $half
    tap [dict get $straps $source_net] $source $half
}

# Dummy island with every terminal covered in local interconnect and tied to
# the ring at ring_x
proc dummy {cell x y ring_x} {
    place $cell $x $y
    set outer [expr {$ring_x > 0 ? $ring_x + 0.05 : $ring_x - 0.05}]
    rect li [expr {$x - 0.565}] [expr {$y - 1.36}] [expr {$x + 0.565}] [expr {$y + 1.36}]
    rect li $x [expr {$y - 0.3}] $outer [expr {$y + 0.3}]
    rect m1 [expr {$x - 0.625}] [expr {$y + 1.16}] [expr {$x + 0.625}] [expr {$y + 1.39}]
    rect m1 [expr {$x - 0.625}] [expr {$y - 1.39}] [expr {$x + 0.625}] [expr {$y - 1.16}]
}

# Place the output quad just below the NMOS pair, to keep XP and XN short
# Each island carries half of its side's current, so every drain and source tap has two via2 cuts.
# The gates of the two rows are contacted on their far sides, away from each other.
set y_oa -8.3
set y_ob -11.5
set output_straps {XN -5.4 XP -2.7 OUTP -6.6 OUTN -7.8 SOP -9.0 SON -10.2}
set output_right {XP 5.4 XN 2.7 OUTN 6.6 OUTP 7.8 SON 9.0 SOP 10.2}
island out_n -6.45 $y_oa 1 1 25 0 {-12.7 -0.2} {XP OUTP SOP} $output_straps 0.4
island out_n -6.45 $y_ob 1 -1 25 0 {-12.7 -0.2} {XN OUTN SON} $output_straps 0.4
island out_n 6.45 $y_oa -1 1 25 0 {0.2 12.7} {XN OUTN SON} $output_right 0.4
island out_n 6.45 $y_ob -1 -1 25 0 {0.2 12.7} {XP OUTP SOP} $output_right 0.4
foreach x {-13.82 13.82} {
    foreach y [list $y_oa $y_ob] {
        dummy out_dummy $x $y [expr {$x > 0 ? 15.315 : -15.315}]
    }
}
ptap_ring -15.4 -13.9 15.4 -5.9

# Place the replica quad and its tails
set y_ra -17.0
set y_rb -20.2
set replica_straps {XN -5.4 INN -4.5 INP -3.6 XP -2.7 SRN -1.8 SRP -0.9}
set replica_right {XP 5.4 INP 4.5 INN 3.6 XN 2.7 SRP 1.8 SRN 0.9}
island rep_n -3.15 $y_ra 1 1 4 1 {-5.65 -0.65} {XP INN SRP} $replica_straps 0.2
island rep_n -3.15 $y_rb 1 -1 4 1 {-5.65 -0.65} {XN INP SRN} $replica_straps 0.2
island rep_n 3.15 $y_ra -1 1 4 1 {0.65 5.65} {XN INP SRN} $replica_right 0.2
island rep_n 3.15 $y_rb -1 -1 4 1 {0.65 5.65} {XP INN SRP} $replica_right 0.2
foreach x {-5.6 5.6} {
    foreach y [list $y_ra $y_rb] {
        dummy rep_dummy $x $y [expr {$x > 0 ? 10.915 : -10.915}]
    }
}
ptap_ring -11.0 -28.6 11.0 -14.6

set y_t -26.0
foreach x {-9.5 9.5} {
    place tail_n $x $y_t
    rect m1 [expr {$x - 0.625}] -27.39 [expr {$x + 0.625}] -27.16
    rect m1 [expr {$x - 0.13}] -28.0 [expr {$x + 0.13}] -27.16
    drop $x {-28.0 -27.6}
}
track -28.0 -27.6 -51.0 9.8
track -25.8 -25.4 -9.7 2.0
track -26.6 -26.2 -2.0 9.7
drop -9.5 {-25.8 -25.4}
drop 9.5 {-26.6 -26.2}
track -26.6 -26.2 -50.2 -8.5
track -25.8 -25.4 8.5 50.2
foreach x {-10.29 -8.71} { drop $x {-26.6 -26.2} }
foreach x {8.71 10.29} { drop $x {-25.8 -25.4} }
tap -49.3 {-26.6 -26.2} 0.8
tap 49.3 {-25.8 -25.4} 0.8
rect li -10.95 -26.5 -10.29 -25.5
rect li 10.29 -26.5 10.95 -25.5
tap -0.9 {-25.8 -25.4}
tap 1.8 {-25.8 -25.4}
tap -1.8 {-26.6 -26.2}
tap 0.9 {-26.6 -26.2}

# Place the feedback resistors with a dummy on each side, XP and XN on top
set y_f -37.3
place feedback_res 0 $y_f
foreach side {-1 1} {
    set inner [expr {0.45 * $side}]
    set outer [expr {1.45 * $side}]
    via via1 $inner -31.25 $outer -30.85
    rect m2 [expr {0.3 * $side}] -31.3 [expr {2.95 * $side}] -30.8
    stack [expr {2.7 * $side}] -31.05 1 1
    via via1 $inner -43.75 $outer -43.35
    rect m2 [expr {0.3 * $side}] -43.8 [expr {3.85 * $side}] -43.3
    tap [expr {3.6 * $side}] {-43.8 -43.3}
    set dummy [expr {2.835 * $side}]
    rect li [expr {$dummy - 0.35}] -30.0 [expr {$dummy + 0.35}] -29.45
    rect li [expr {$dummy - 0.35}] -45.15 [expr {$dummy + 0.35}] -44.6
}

# Place the replica degeneration resistor between its dummies
set y_d -53.4
place replica_res 0 $y_d
via via1 -0.5 [expr {$y_d + 5.95}] 0.3 [expr {$y_d + 6.45}]
rect m2 -1.15 [expr {$y_d + 5.9}] 0.35 [expr {$y_d + 6.5}]
tap -0.9 [list [expr {$y_d + 5.9}] [expr {$y_d + 6.5}]]
via via1 -0.3 [expr {$y_d - 6.45}] 0.5 [expr {$y_d - 5.95}]
rect m2 -0.35 [expr {$y_d - 6.5}] 1.15 [expr {$y_d - 5.9}]
tap 0.9 [list [expr {$y_d - 6.5}] [expr {$y_d - 5.9}]]
foreach x {-1.89 1.89} {
    rect li [expr {$x - 0.3}] [expr {$y_d + 7.05}] [expr {$x + 0.3}] [expr {$y_d + 7.7}]
    rect li [expr {$x - 0.3}] [expr {$y_d - 7.7}] [expr {$x + 0.3}] [expr {$y_d - 7.05}]
}

# Join the outputs below the replica
# Both OUTP straps meet on one track and the left one runs on to the OUTP pin; OUTN mirrors it.
track -62.4 -61.6 -7.05 8.25
track -63.5 -62.7 -8.25 7.05
foreach x {-6.6 7.8} { tap $x {-62.4 -61.6} 0.4 }
foreach x {-7.8 6.6} { tap $x {-63.5 -62.7} 0.4 }

# Place the high-linearity resistors, SOP and SON on top and SHP and SHN below
# SOP and SON each have a track over both top heads and meet the straps of both quad halves.
set y_h -67.1
place high_res 0 $y_h
set sop_h [list [expr {$y_h + 1.6}] [expr {$y_h + 2.4}]]
set son_h [list [expr {$y_h + 0.55}] [expr {$y_h + 1.35}]]
set sh [list [expr {$y_h - 1.35}] [expr {$y_h - 0.55}]]
track {*}$sop_h -9.45 10.65
track {*}$son_h -10.65 9.45
track {*}$sh -11.85 -0.2
track {*}$sh 0.2 11.85
via via1 -2.9 [expr {[lindex $sop_h 0] + 0.05}] -0.4 [expr {[lindex $sop_h 1] - 0.05}]
via via1 0.4 [expr {[lindex $son_h 0] + 0.05}] 2.9 [expr {[lindex $son_h 1] - 0.05}]
via via1 -2.9 [expr {[lindex $sh 0] + 0.05}] -0.4 [expr {[lindex $sh 1] - 0.05}]
via via1 0.4 [expr {[lindex $sh 0] + 0.05}] 2.9 [expr {[lindex $sh 1] - 0.05}]
foreach x {-9.0 10.2} { tap $x $sop_h 0.4 }
foreach x {-10.2 9.0} { tap $x $son_h 0.4 }
foreach x {-11.4 11.4} { tap $x $sh 0.4 }
foreach x {-4.95 4.95} {
    rect li [expr {$x - 0.35}] [expr {$y_h + 2.5}] [expr {$x + 0.35}] [expr {$y_h + 3.2}]
    rect li [expr {$x - 0.35}] [expr {$y_h - 3.2}] [expr {$x + 0.35}] [expr {$y_h - 2.5}]
}

# Place the output degeneration resistors, SOP and SON on top and SBP and SBN below
set y_s -74.5
place source_res 0 $y_s
set sop_s [list [expr {$y_s + 2.15}] [expr {$y_s + 2.95}]]
set son_s [list [expr {$y_s + 1.1}] [expr {$y_s + 1.9}]]
set sb [list [expr {$y_s - 1.9}] [expr {$y_s - 1.1}]]
track {*}$sop_s -9.45 10.65
track {*}$son_s -10.65 9.45
track {*}$sb -13.05 -0.2
track {*}$sb 0.2 13.05
via via1 -5.0 [expr {[lindex $sop_s 0] + 0.05}] -1.2 [expr {[lindex $sop_s 1] - 0.05}]
via via1 1.2 [expr {[lindex $son_s 0] + 0.05}] 5.0 [expr {[lindex $son_s 1] - 0.05}]
via via1 -5.0 [expr {[lindex $sb 0] + 0.05}] -1.2 [expr {[lindex $sb 1] - 0.05}]
via via1 1.2 [expr {[lindex $sb 0] + 0.05}] 5.0 [expr {[lindex $sb 1] - 0.05}]
foreach x {-9.0 10.2} { tap $x $sop_s 0.4 }
foreach x {-10.2 9.0} { tap $x $son_s 0.4 }
foreach x {-12.6 12.6} { tap $x $sb 0.4 }
foreach x {-9.315 9.315} {
    rect li [expr {$x - 0.35}] [expr {$y_s + 3.05}] [expr {$x + 0.35}] [expr {$y_s + 3.75}]
    rect li [expr {$x - 0.35}] [expr {$y_s - 3.75}] [expr {$x + 0.35}] [expr {$y_s - 3.05}]
}

# Place the low-power resistors from SBP and SBN to VSS
set y_l -82.9
place low_res 0 $y_l
# the heads' tracks and the guard straps sit at fixed distances from the resistor's ends
set h_l [expr {$l_rl / 2.0}]
set sl [list [expr {$y_l + $h_l + 0.9}] [expr {$y_l + $h_l + 1.6}]]
set vl [list [expr {$y_l - $h_l - 1.6}] [expr {$y_l - $h_l - 0.9}]]
track {*}$sl -13.05 -0.25
track {*}$sl 0.25 13.05
track {*}$vl -1.75 1.75
foreach x {-0.945 0.945} {
    foreach t [list $sl $vl] {
        via via1 [expr {$x - 0.5}] [expr {[lindex $t 0] + 0.05}] [expr {$x + 0.5}] [expr {[lindex $t 1] - 0.05}]
    }
}
foreach x {-12.6 12.6} { tap $x $sl 0.4 }
tap 0 $vl
foreach x {-2.835 2.835} {
    rect li [expr {$x - 0.35}] [expr {$y_l + $h_l + 2.0}] [expr {$x + 0.35}] [expr {$y_l + $h_l + 2.7}]
    rect li [expr {$x - 0.35}] [expr {$y_l - $h_l - 2.7}] [expr {$x + 0.35}] [expr {$y_l - $h_l - 2.0}]
}

# Place the setting switches on the bottom VSS track
# Drain strips are widened to 0.4 um over their length, because a strip of the SEL_C
# switch alone carries its side's whole RH current. Each gate is contacted by a bar at
# both ends, the two bars joined by first metal at the device's sides.
set y_w -95.0
set vss_w [list [expr {$y_w - 2.6}] [expr {$y_w - 0.6}]]
set drain_w [list [expr {$y_w + 0.6}] [expr {$y_w + 2.0}]]
set sel_c {-90.3 -89.9}
set sel_b {-89.5 -89.1}
foreach {cell x nf w strap gate} {switch_b -13.0 4 5 -12.6 sel_b  switch_c -10.0 2 6 -11.4 sel_c
                                   switch_c 10.0 2 6 11.4 sel_c  switch_b 13.0 4 5 12.6 sel_b} {
    place $cell $x $y_w
    set half [expr {$w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2} {
            rect m1 [expr {$strip - 0.2}] [expr {$y_w - $half}] [expr {$strip + 0.2}] [expr {$y_w + $half}]
            drop $strip $drain_w
        } else {
            rect m1 [expr {$strip - 0.13}] [expr {max([lindex $vss_w 0], $y_w - $half)}] [expr {$strip + 0.13}] [lindex $vss_w 1]
            rect via1 [expr {$strip - 0.13}] [expr {max([lindex $vss_w 0] + 0.05, $y_w - $half + 0.03)}] \
                [expr {$strip + 0.13}] [expr {[lindex $vss_w 1] - 0.05}]
        }
    }
    set edge [expr {$nf / 2.0 * $pitch}]
    set lo [expr {$x - $edge - 0.54}]
    set hi [expr {$x + $edge + 0.54}]
    foreach s {1 -1} {
        rect m1 $lo [expr {$y_w + $s * ($half + 0.19)}] $hi [expr {$y_w + $s * ($half + 0.86)}]
    }
    foreach side [list $lo [expr {$hi - 0.26}]] {
        rect m1 $side [expr {$y_w - $half - 0.86}] [expr {$side + 0.26}] [expr {$y_w + $half + 0.86}]
    }
    set track [set $gate]
    rect m1 [expr {$x - 0.13}] [expr {$y_w + $half + 0.5}] [expr {$x + 0.13}] [lindex $track 1]
    drop $x $track
    set near [expr {$strap < $x ? $strap - 0.45 : $x - $edge}]
    set far [expr {$strap < $x ? $x + $edge : $strap + 0.45}]
    track {*}$drain_w [expr {min($near, $far)}] [expr {max($near, $far)}]
    tap $strap $drain_w 0.4
}
track {*}$vss_w -50.2 50.2
track {*}$sel_b -51.0 13.3
track {*}$sel_c -10.3 51.0
ptap_ring -15.0 -99.8 15.0 -90.8
foreach x {-15.0 15.0} {
    rect m1 [expr {$x - 0.15}] [expr {[lindex $vss_w 0] + 0.3}] [expr {$x + 0.15}] [expr {[lindex $vss_w 1] - 0.3}]
    rect mcon [expr {$x - 0.085}] [expr {[lindex $vss_w 0] + 0.4}] [expr {$x + 0.085}] [expr {[lindex $vss_w 1] - 0.4}]
    drop $x [list [expr {[lindex $vss_w 0] + 0.3}] [expr {[lindex $vss_w 1] - 0.3}]]
}

# Draw the straps below the input pair
# XP and XN run on fourth metal over the third-metal straps of the output stage.
# They are wide only between the input rows, where they carry the drain current,
# and wider still at each landing, to hold its via3 array.
riser -2.7 1.05 [expr {$y_p + 1.95}] 0.5
riser 5.4 1.05 [expr {$y_p + 1.95}] 0.5
riser -5.4 -2.35 [expr {$y_p - 0.95}] 0.5
riser 2.7 -2.35 [expr {$y_p - 0.95}] 0.5
riser -2.7 -31.3 1.05 0.25
riser 5.4 [expr {$y_rb - 1.9}] 1.05 0.25
riser -5.4 [expr {$y_rb - 1.9}] -2.35 0.25
riser 2.7 -31.3 -2.35 0.25
strap -3.6 -43.8 -4.15
tap -3.6 {-4.55 -4.15}
strap 4.5 [expr {$y_ra + 0.3}] -4.15
tap 4.5 {-4.55 -4.15}
strap -4.5 [expr {$y_ra + 0.3}] -4.95
tap -4.5 {-5.35 -4.95}
strap 3.6 -43.8 -4.95
tap 3.6 {-5.35 -4.95}
strap -0.9 [expr {$y_d + 5.9}] [expr {$y_ra - 0.3}]
strap 1.8 -25.8 [expr {$y_rb - 0.3}]
strap -1.8 -26.6 [expr {$y_rb - 0.3}]
strap 0.9 [expr {$y_d - 6.5}] [expr {$y_ra - 0.3}]
strap -6.6 -100.3 [expr {$y_oa + 0.85}] 0.45
strap 7.8 -62.4 [expr {$y_ob + 0.85}] 0.45
strap -7.8 -63.5 [expr {$y_ob + 0.85}] 0.45
strap 6.6 -100.3 [expr {$y_oa + 0.85}] 0.45
strap -9.0 [lindex $sop_s 0] [expr {$y_oa - 0.3}] 0.45
strap 10.2 [lindex $sop_s 0] [expr {$y_ob - 0.3}] 0.45
strap -10.2 [lindex $son_s 0] [expr {$y_ob - 0.3}] 0.45
strap 9.0 [lindex $son_s 0] [expr {$y_oa - 0.3}] 0.45
strap -11.4 [lindex $drain_w 0] [lindex $sh 1] 0.45
strap 11.4 [lindex $drain_w 0] [lindex $sh 1] 0.45
strap -12.6 [lindex $drain_w 0] [lindex $sb 1] 0.45
strap 12.6 [lindex $drain_w 0] [lindex $sb 1] 0.45
strap 0 [lindex $vss_w 1] [lindex $vl 1]
tap 0 $vss_w

# Draw the VSS risers from the bottom track to the top rail, with VBN outside them
foreach x {-49.3 49.3} {
    strap $x [lindex $vss_w 0] 80.0 0.9
    tap $x {76.0 80.0} 0.8
    tap $x $vss_w 0.8
}
strap -50.8 -28.0 60.4
tap -50.8 {-28.0 -27.6}
tap -50.8 {60.0 60.4}

# Label the ports at the cell edges
pin VDDA m2 -51.0 71.5 51.0 75.5
pin VSS m2 -51.0 76.0 51.0 80.0
pin VBN m3 -51.0 55.0 -50.6 60.4
pin INP m2 -51.0 4.95 -50.4 5.35
pin INN m2 50.4 4.15 51.0 4.55
pin OUTP m3 -7.05 -100.3 -6.15 -99.7
pin OUTN m3 6.15 -100.3 7.05 -99.7
pin SEL_B m2 -51.0 -89.5 -50.4 -89.1
pin SEL_C m2 50.4 -90.3 51.0 -89.9

# Write the layout
gds write lna
quit -noprompt
