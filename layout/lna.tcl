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

# via1 from a gate stub at x onto a horizontal track
proc drop {x track} {
    lassign $track y1 y2
    via via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# diffusion contact of type ctype drawn only under the track it serves, so
# that neighbouring drain and source contacts do not face each other
proc contact {x track ctype} {
    lassign $track y1 y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.03}] [expr {$x + 0.085}] [expr {$y2 + 0.03}]
    rect $ctype [expr {$x - 0.085}] [expr {$y1 + 0.05}] [expr {$x + 0.085}] [expr {$y2 - 0.05}]
}

# diffusion strip at x, contacted up to a track
proc strip {x track} {
    lassign $track y1 y2
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# via2 from a horizontal track onto a vertical strap at x
proc tap {x track {half 0.15}} {
    lassign $track y1 y2
    via via2 [expr {$x - $half}] [expr {$y1 + 0.05}] [expr {$x + $half}] [expr {$y2 - 0.05}]
}

proc track {y1 y2 x1 x2} {
    rect m2 $x1 $y1 $x2 $y2
}

proc strap {x y1 y2 {half 0.2}} {
    rect m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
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

# Draw the devices
device in_n sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 82 guard 1 viasrc 0 viadrn 0 diffcov 1}
device in_p sky130_fd_pr__pfet_01v8_hvt {w 4 l 0.15 nf 102 guard 1 viasrc 0 viadrn 0 diffcov 1}
device out_n sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 25 guard 0 viasrc 0 viadrn 0 diffcov 1}
device out_dummy sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 2 guard 0}
device rep_n sky130_fd_pr__nfet_01v8_lvt {w 2 l 0.15 nf 4 guard 0 viasrc 0 viadrn 0 diffcov 1}
device rep_dummy sky130_fd_pr__nfet_01v8_lvt {w 2 l 0.15 nf 2 guard 0}
device tail_n sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 2 guard 0}
device bias_p sky130_fd_pr__pfet_01v8_hvt {w 4 l 0.15 nf 1 guard 1}
device bias_n sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 1 guard 1}
device gate_res sky130_fd_pr__res_high_po_0p35 {w 0.35 l 40 nx 2 guard 1}
device feedback_res sky130_fd_pr__res_high_po_1p41 {w 1.41 l 10.5 nx 4 guard 1}
device replica_res sky130_fd_pr__res_high_po_1p41 {w 1.41 l 13.7 nx 3 guard 1}
device source_res sky130_fd_pr__res_high_po_5p73 {w 5.73 l 2.8 nx 4 guard 1}
device coupling_cap sky130_fd_pr__cap_mim_m3_1 {w 32 l 32}

load lna -silent

# Interdigitated input pair: two-finger units sharing a drain, in ABBA order,
# with a dummy finger at each end of the row tied to the guard ring.
proc input_row {cell yc units ctype pad_m1 pad_li ring offsets extent} {
    global pitch
    set nf [expr {2 * $units + 2}]
    dict for {name range} $offsets {
        lassign $range low high
        set t($name) [list [expr {$yc + $low}] [expr {$yc + $high}]]
    }
    set strips {}
    lassign $extent gate_x drain_x source_x
    lassign $pad_m1 pad_low pad_high
    lassign $pad_li li_low li_high
    lassign $ring ring_x ring_y

    # lay the horizontal tracks
    foreach name {top_near top_far bottom_near bottom_far} {
        track {*}$t($name) -$gate_x $gate_x
    }
    track {*}$t(a) -$drain_x $drain_x
    track {*}$t(b) -$drain_x $drain_x
    track {*}$t(source) -$source_x $source_x

    # connect the drains, sources and gates of each unit
    for {set unit 0} {$unit < $units} {incr unit} {
        set side [expr {($unit % 4 == 0 || $unit % 4 == 3) ? "a" : "b"}]
        set drain [expr {(2 * $unit + 2 - $nf / 2.0) * $pitch}]
        lappend strips $drain $side
        lappend strips [expr {$drain - $pitch}] source
        set top [expr {(2 * $unit + 1 - ($nf - 1) / 2.0) * $pitch}]
        set bottom [expr {$top + $pitch}]
        if {$side eq "a"} {
            set upper $t(top_far)
            set lower $t(bottom_near)
        } else {
            set upper $t(top_near)
            set lower $t(bottom_far)
        }
        rect m1 [expr {$top - 0.13}] [expr {$yc + $pad_low}] [expr {$top + 0.13}] [lindex $upper 1]
        drop $top $upper
        rect m1 [expr {$bottom - 0.13}] [lindex $lower 0] [expr {$bottom + 0.13}] [expr {$yc - $pad_low}]
        drop $bottom $lower
    }
    set last [expr {($nf / 2.0 - 1) * $pitch}]
    lappend strips $last source

    set edge [expr {$nf / 2.0 * $pitch}]
    lappend strips -$edge source $edge source

    # contact the diffusion in the device cell, then take each strip up here
    load lna_$cell -silent
    foreach {x name} $strips {
        contact $x [dict get $offsets $name] $ctype
    }
    load lna -silent
    foreach {x name} $strips {
        strip $x $t($name)
    }

    # tie the end strips and the dummy gates to the ring
    rect li -[expr {$ring_x + 0.05}] [expr {$yc - 1}] -$edge [expr {$yc + 1}]
    rect li $edge [expr {$yc - 1}] [expr {$ring_x + 0.05}] [expr {$yc + 1}]
    set dummy [expr {($nf - 1) / 2.0 * $pitch}]
    rect li [expr {-$dummy - 0.085}] [expr {$yc - $ring_y - 0.05}] [expr {-$dummy + 0.085}] [expr {$yc - $li_low}]
    rect li [expr {$dummy - 0.085}] [expr {$yc + $li_low}] [expr {$dummy + 0.085}] [expr {$yc + $ring_y + 0.05}]
    rect m1 [expr {-$dummy - 0.145}] [expr {$yc - $pad_high - 0.1}] [expr {-$dummy + 0.145}] [expr {$yc - $pad_low}]
    rect m1 [expr {$dummy - 0.145}] [expr {$yc + $pad_low}] [expr {$dummy + 0.145}] [expr {$yc + $pad_high + 0.1}]
}

# Place the input NMOS pair
place in_n 0 0
input_row in_n 0 40 ndc {2.66 2.89} {2.69 2.86} {20.165 3.2} {
    a {1.25 1.85} source {-0.6 0.6} b {-1.85 -1.25}
    top_near {3.7 4.1} top_far {4.5 4.9} bottom_near {-4.1 -3.7} bottom_far {-4.9 -4.5}
} {21.9 20.0 42.5}

# Place the input PMOS pair
set y_p 10.2
place in_p 0 $y_p
input_row in_p $y_p 50 pdc {2.205 2.435} {2.235 2.405} {24.965 2.745} {
    a {1.05 1.6} source {-0.55 0.55} b {-1.6 -1.05}
    top_near {3.5 3.9} top_far {4.5 4.9} bottom_near {-3.9 -3.5} bottom_far {-4.9 -4.5}
} {26.6 25.0 40.1}

# Join the input pair drains, PMOS to NMOS, with one wide strap a side
foreach x {-2.7 5.4} {
    tap $x {1.25 1.85}
}
foreach x {-5.4 2.7} {
    tap $x {-1.85 -1.25}
}
tap -2.7 {11.25 11.8} 0.45
strap -2.7 1.25 11.8 0.5
tap 2.7 {8.6 9.15} 0.45
strap 2.7 -1.85 9.15 0.5

# Source buses on fourth metal over each input row, fed every few microns so
# that no first or second metal carries more than a fraction of the 5 mA
proc source_bus {yc half track x_end riser} {
    rect m4 -$x_end [expr {$yc - $half}] $x_end [expr {$yc + $half}]
    lassign $track y1 y2
    foreach x {-22.5 -18.5 -11.5 -8.5 -4.05 -1.2 1.2 4.05 8.5 11.5 18.5 22.5} {
        tap $x $track
        rect m3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
        rect via3 [expr {$x - 0.18}] [expr {$yc - 0.4}] [expr {$x + 0.18}] [expr {$yc + 0.4}]
    }
    foreach x [list -$riser $riser] {
        rect via3 [expr {$x - 0.7}] [expr {$yc - 0.5}] [expr {$x + 0.7}] [expr {$yc + 0.5}]
    }
}

# Lay the source buses over both input rows
source_bus 0 0.9 {-0.6 0.6} 42.5 41.6
source_bus $y_p 0.7 {9.65 10.75} 40.1 39.2

# Join the input gates at the row ends and take them up to the capacitors
strap -21.5 -4.1 13.35 0.3
tap -21.5 {-4.1 -3.7}
tap -21.5 {4.5 4.9}
strap 21.5 -4.9 13.35 0.3
tap 21.5 {-4.9 -4.5}
tap 21.5 {3.7 4.1}
foreach x {-21.5 21.5} {
    via via3 [expr {$x - 0.2}] 12.9 [expr {$x + 0.2}] 13.3
    rect m4 [expr {$x - 0.25}] 12.85 [expr {$x + 0.25}] 16.6
}

# Join the PMOS gates at the row ends
strap -26.2 6.3 15.9 0.3
tap -26.2 {6.3 6.7}
tap -26.2 {14.7 15.1}
strap 26.2 5.3 15.9 0.3
tap 26.2 {5.3 5.7}
tap 26.2 {13.7 14.1}

# Place the coupling capacitors, bottom plates on the PMOS gates
place coupling_cap -19.93 32.0
place coupling_cap 19.93 32.0 h
rect m3 -20.5 14.65 -19.5 15.9
tap -20.0 {14.7 15.1} 0.35
rect m3 19.5 13.65 20.5 15.9
tap 20.0 {13.7 14.1} 0.35

# Place the gate bias resistors
place gate_res 0 37.3
foreach side {-1 1} {
    set x [expr {0.415 * $side}]
    via via1 [expr {$x - 0.13}] 16.1 [expr {$x + 0.13}] 16.5
    rect m2 $x 16.05 [expr {3.75 * $side}] 16.55
    via via2 [expr {3.65 * $side - 0.15}] 16.1 [expr {3.65 * $side + 0.15}] 16.5
}
rect m1 -0.54 58.8 0.54 59.35
rect m1 -0.13 58.8 0.13 63.6
drop 0 {63.0 63.6}

# Place the bias diode and its sink
place bias_p -3.5 64.5
place bias_n 3.5 63.8
track 63.0 63.6 -3.9 3.4
drop -3.72 {63.0 63.6}
drop 3.105 {63.0 63.6}
rect m1 -3.835 66.4 -3.605 66.935
rect m1 -3.645 61.965 -3.355 62.295
drop -3.28 {64.35 64.95}
rect li -3.3 64.0 -2.75 65.0
track 64.35 64.95 -3.46 -1.75
tap -2.05 {64.35 64.95}
strap -2.05 64.35 71.5
tap -2.05 {67.5 71.5}
drop 3.895 {63.85 64.55}
rect li 3.9 63.3 4.43 64.3
track 63.85 64.55 3.7 5.6
tap 5.3 {63.85 64.55}
strap 5.3 63.85 76.0
tap 5.3 {72.0 76.0}
rect m1 3.37 64.96 3.63 66.1
drop 3.5 {65.7 66.1}
track 65.7 66.1 -43.2 3.8
tap -43.0 {65.7 66.1}

# Draw the supply rails and risers, sized for the 5 mA of the input pair
track 67.5 71.5 -40.1 40.1
track 72.0 76.0 -42.5 42.5
track -75.65 -73.75 -42.5 42.5
foreach x {-39.2 39.2} {
    strap $x 9.6 71.5 0.9
    tap $x {9.65 10.75} 0.8
    tap $x {67.5 71.5} 0.8
}
foreach x {-41.6 41.6} {
    strap $x -75.65 76.0 0.9
    tap $x {-0.6 0.6} 0.8
    tap $x {72.0 76.0} 0.8
    tap $x {-75.65 -73.75} 0.8
}
strap -43.0 -28.0 66.1
tap -43.0 {-28.0 -27.6}

# Quad island: gate tracks above and below, drain and source tracks over the
# channel, every strip and gate pad dropped onto its track, and each track
# tapped onto the strap of its net
proc island {cell x y flip nf drain_parity span nets straps} {
    global pitch
    load lna_$cell -silent
    for {set j 0} {$j <= $nf} {incr j} {
        set band [expr {$j % 2 == $drain_parity ? {0.38 0.85} : {-0.85 -0.38}}]
        contact [expr {($j - $nf / 2.0) * $pitch}] $band ndc
    }
    if {$flip > 0} {
        place $cell $x $y
    } else {
        place $cell $x $y h
    }
    lassign $span x1 x2
    set top [list [expr {$y + 1.65}] [expr {$y + 2.05}]]
    set drain [list [expr {$y + 0.3}] [expr {$y + 0.85}]]
    set source [list [expr {$y - 0.85}] [expr {$y - 0.3}]]
    set bottom [list [expr {$y - 2.05}] [expr {$y - 1.65}]]
    foreach t [list $top $drain $source $bottom] {
        track {*}$t $x1 $x2
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set strip [expr {$x + $flip * ($j - $nf / 2.0) * $pitch}]
        strip $strip [expr {$j % 2 == $drain_parity ? $drain : $source}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set finger [expr {$x + $flip * ($k - ($nf - 1) / 2.0) * $pitch}]
        if {$k % 2} {
            rect m1 [expr {$finger - 0.13}] [expr {$y + 1.16}] [expr {$finger + 0.13}] [lindex $top 1]
            drop $finger $top
        } else {
            rect m1 [expr {$finger - 0.13}] [lindex $bottom 0] [expr {$finger + 0.13}] [expr {$y - 1.16}]
            drop $finger $bottom
        }
    }
    lassign $nets gate drain_net source_net
    tap [dict get $straps $gate] $top
    tap [dict get $straps $gate] $bottom
    tap [dict get $straps $drain_net] $drain
    tap [dict get $straps $source_net] $source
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
set y_oa -7.35
set y_ob -12.2
set output_straps {XN -5.4 XP -2.7 OUTP -7.0 OUTN -8.0 SOP -9.0 SON -10.0}
set output_right {XP 5.4 XN 2.7 OUTN 7.0 OUTP 8.0 SON 9.0 SOP 10.0}
island out_n -6.45 $y_oa 1 25 0 {-12.7 -0.2} {XP OUTP SOP} $output_straps
island out_n -6.45 $y_ob 1 25 0 {-12.7 -0.2} {XN OUTN SON} $output_straps
island out_n 6.45 $y_oa -1 25 0 {0.2 12.7} {XN OUTN SON} $output_right
island out_n 6.45 $y_ob -1 25 0 {0.2 12.7} {XP OUTP SOP} $output_right
foreach x {-13.82 13.82} {
    foreach y [list $y_oa $y_ob] {
        dummy out_dummy $x $y [expr {$x > 0 ? 15.115 : -15.115}]
    }
}
ptap_ring -15.2 -14.8 15.2 -4.75

# Place the replica quad and its tails
set y_ra -18.0
set y_rb -22.6
set replica_straps {XN -5.4 INN -4.5 INP -3.6 XP -2.7 SRN -1.8 SRP -0.9}
set replica_right {XP 5.4 INP 4.5 INN 3.6 XN 2.7 SRP 1.8 SRN 0.9}
island rep_n -3.15 $y_ra 1 4 1 {-5.65 -0.65} {XP INN SRP} $replica_straps
island rep_n -3.15 $y_rb 1 4 1 {-5.65 -0.65} {XN INP SRN} $replica_straps
island rep_n 3.15 $y_ra -1 4 1 {0.65 5.65} {XN INP SRN} $replica_right
island rep_n 3.15 $y_rb -1 4 1 {0.65 5.65} {XP INN SRP} $replica_right
foreach x {-5.6 5.6} {
    foreach y [list $y_ra $y_rb] {
        dummy rep_dummy $x $y [expr {$x > 0 ? 10.915 : -10.915}]
    }
}
ptap_ring -11.0 -28.6 11.0 -15.4

set y_t -26.0
foreach x {-9.5 9.5} {
    place tail_n $x $y_t
    rect m1 [expr {$x - 0.625}] -27.39 [expr {$x + 0.625}] -27.16
    rect m1 [expr {$x - 0.13}] -28.0 [expr {$x + 0.13}] -27.16
    drop $x {-28.0 -27.6}
}
track -28.0 -27.6 -43.2 9.8
track -25.8 -25.4 -9.7 2.0
track -26.6 -26.2 -2.0 9.7
drop -9.5 {-25.8 -25.4}
drop 9.5 {-26.6 -26.2}
track -26.6 -26.2 -42.5 -8.5
track -25.8 -25.4 8.5 42.5
foreach x {-10.29 -8.71} { drop $x {-26.6 -26.2} }
foreach x {8.71 10.29} { drop $x {-25.8 -25.4} }
tap -41.6 {-26.6 -26.2} 0.8
tap 41.6 {-25.8 -25.4} 0.8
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
    tap [expr {2.7 * $side}] {-31.3 -30.8}
    via via1 $inner -43.75 $outer -43.35
    rect m2 [expr {0.3 * $side}] -43.8 [expr {3.85 * $side}] -43.3
    tap [expr {3.6 * $side}] {-43.8 -43.3}
    set dummy [expr {2.835 * $side}]
    rect li [expr {$dummy - 0.35}] -30.0 [expr {$dummy + 0.35}] -29.45
    rect li [expr {$dummy - 0.35}] -45.15 [expr {$dummy + 0.35}] -44.6
}

# Place the replica degeneration resistor between its dummies
set y_d -55.8
place replica_res 0 $y_d
via via1 -0.5 -48.3 0.3 -47.8
rect m2 -1.15 -48.35 0.35 -47.75
tap -0.9 {-48.35 -47.75}
via via1 -0.3 -63.85 0.5 -63.35
rect m2 -0.35 -63.9 1.15 -63.3
tap 0.9 {-63.9 -63.3}
foreach x {-1.89 1.89} {
    rect li [expr {$x - 0.3}] -46.9 [expr {$x + 0.3}] -46.25
    rect li [expr {$x - 0.3}] -65.25 [expr {$x + 0.3}] -64.7
}

# Join the outputs below the quad
track -66.9 -66.1 -7.2 8.2
track -67.9 -67.1 -8.2 7.2
foreach x {-7.0 8.0} { tap $x {-66.9 -66.1} }
foreach x {-8.0 7.0} { tap $x {-67.9 -67.1} }

# Place the output degeneration resistors
set y_s -72.3
place source_res 0 $y_s
track -69.75 -68.95 -9.2 10.2
track -70.85 -70.05 -10.2 9.2
foreach x {-9.0 10.0} { tap $x {-69.75 -68.95} }
foreach x {-10.0 9.0} { tap $x {-70.85 -70.05} }
via via1 -5.0 -69.7 -1.2 -69.0
via via1 1.2 -70.8 5.0 -70.1
foreach x {-5.0 1.2 -11.2 7.4} {
    via via1 $x -75.5 [expr {$x + 3.8}] -73.9
}
foreach x {-9.315 9.315} {
    rect li [expr {$x - 0.3}] -68.9 [expr {$x + 0.3}] -68.2
}

# Draw the vertical straps below the input pair
strap -2.7 -31.3 1.85
strap 2.7 -31.3 -1.25
strap 5.4 -24.65 1.85
strap -5.4 -24.65 -1.25
strap -3.6 -43.8 -3.7
tap -3.6 {-4.1 -3.7}
strap 4.5 -17.85 -3.7
tap 4.5 {-4.1 -3.7}
strap -4.5 -17.85 -4.5
tap -4.5 {-4.9 -4.5}
strap 3.6 -43.8 -4.5
tap 3.6 {-4.9 -4.5}
strap -0.9 -48.35 -18.15
strap 1.8 -25.8 -22.75
strap -1.8 -26.6 -22.75
strap 0.9 -63.9 -18.15
strap -7.0 -66.9 -6.5
strap 8.0 -66.9 -11.35
strap -8.0 -67.9 -11.35
strap 7.0 -67.9 -6.5
strap -9.0 -69.75 -7.5
strap 10.0 -69.75 -12.35
strap -10.0 -70.85 -12.35
strap 9.0 -70.85 -7.5

# Label the ports
pin VDDA m2 -40.1 67.5 40.1 71.5
pin VSS m2 -42.5 72.0 42.5 76.0
pin VBN m3 -43.2 60.0 -42.8 66.1
pin INP m3 -21.8 -1.0 -21.2 1.0
pin INN m3 21.2 -1.0 21.8 1.0
pin OUTP m2 -7.2 -66.9 8.2 -66.1
pin OUTN m2 -8.2 -67.9 7.2 -67.1

# Write the layout
gds write lna
quit -noprompt
