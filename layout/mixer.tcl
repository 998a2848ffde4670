# Mixer layout

# Paint a box in um
proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

# Place a cell by its origin
proc place {cell x y {orient ""}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell {*}$orient child 0 0
}

# Label a port on metal
proc pin {name layer index x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name center $layer
    port make $index
}

# Remove the last GDS
# Magic exits cleanly even when this script stops on an error, so a stale file would pass for a new one.
file delete -force mixer.gds

# Build the device cells
# gencell_makecell skips the generator's 30 um limit, which would clip the 39 um MIM. The rule decks accept the full size.
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 2 guard 0]
set loads [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w 5.73 l 7.4 nx 4 \
    guard 1 viagl 90 viagr 90 viagt 90 viagb 90]
set filter [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 39 l 39]

load mixer
snap internal

# Place the switch quad
# Each unit is two fingers around a shared source, so A holds M1 and M2 on INP and B holds
# M3 and M4 on INN. The lower row mirrors the upper one, which puts all four switches on one
# centroid and keeps LOP_G on every lower gate contact and LON_G on every upper one.
set pitch 1.6
set rows {
    {2.8 {} {A B A B A B} LOP_G LON_G}
    {-2.8 h {B A B A B A} LOP_G LON_G}
}
set stripes(A) {IFP_I INP IFN_I}
set stripes(B) {IFN_I INN IFP_I}
set bus(INP) 1.425
set bus(IFP_I) 0.475
set bus(IFN_I) -0.475
set bus(INN) -1.425
set lo_side(LOP_G) -1
set lo_side(LON_G) 1

foreach row $rows {
    lassign $row yc orient units lower upper

    # Place active units and end dummies
    for {set slot -1} {$slot <= 6} {incr slot} {
        place $switch [expr {($slot - 2.5) * $pitch}] $yc $orient
    }

    # Drop each stripe onto its bus
    for {set slot 0} {$slot < 6} {incr slot} {
        set xc [expr {($slot - 2.5) * $pitch}]
        set nets $stripes([lindex $units $slot])
        if {$orient eq "h"} {set nets [lreverse $nets]}
        foreach dx {-0.48 0 0.48} net $nets {
            set x [expr {$xc + $dx}]
            set y [expr {$yc + $bus($net)}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
        }
    }

    # Run buses out to the straps
    foreach {net x0 x1} {INP -12.6 4.65 IFP_I -10.8 4.65 IFN_I -4.65 10.8 INN -4.65 12.6} {
        set y $bus($net)
        rect metal2 $x0 [expr {$yc + $y - 0.375}] $x1 [expr {$yc + $y + 0.375}]
    }

    # Tie gate contacts into LO bars and run them out to their straps
    foreach net [list $lower $upper] inner {-2.16 2.16} outer {-2.5 2.5} {
        set s $lo_side($net)
        set y0 [expr {$yc + $inner}]
        set y1 [expr {$yc + $outer}]
        set y2 [expr {$yc + $outer * 1.04}]
        rect metal1 -4.55 $y0 4.55 $y1
        rect via1 [expr {$s * 4.2}] $y0 [expr {$s * 4.5}] $y1
        rect metal2 [expr {$s * 4.15}] $y0 [expr {$s * 9.1}] $y2
        rect via2 [expr {$s * 8.0}] $y0 [expr {$s * 8.8}] $y2
    }

    # Short dummies to the guard ring
    rect metal1 -7.1 [expr {$yc - 2.5}] -5.0 [expr {$yc + 2.5}]
    rect metal1 5.0 [expr {$yc - 2.5}] 7.1 [expr {$yc + 2.5}]

    # Land buses on the straps
    foreach {net x0 x1} {INP -12.3 -11.3 IFP_I -10.5 -9.5 IFN_I 9.5 10.5 INN 11.3 12.3} {
        set y [expr {$yc + $bus($net)}]
        rect via2 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    }
}

# Draw the substrate ring around the quad
box 0 0 0 0
sky130::guard_ring 14.0 12.6 [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc \
    sub_type psub full_metal 1 viagl 90 viagr 90 viagt 90 viagb 90}]

# Draw the quad straps
rect metal3 -8.9 -9.4 -7.9 5.6
rect metal3 7.9 -9.4 8.9 5.6
rect metal3 -12.4 -9.4 -11.2 4.8
rect metal3 11.2 -9.4 12.4 4.8
rect metal3 -10.6 -3.8 -9.4 9.8
rect metal3 9.4 -3.8 10.6 9.8

# Place the loads
# R1 and R2 sit between two dummies in one guard ring.
set yr 13.6
place $loads 0 $yr
rect metal1 -5.95 [expr {$yr + 3.675}] 5.95 [expr {$yr + 5.72}]
rect metal1 -12.75 [expr {$yr - 5.72}] -11.5 [expr {$yr + 5.72}]
rect metal1 11.5 [expr {$yr - 5.72}] 12.75 [expr {$yr + 5.72}]

# Bring the IF nodes to the load feet
foreach side {-1 1} {
    set x0 [expr {$side * 1.2}]
    set x1 [expr {$side * 5.0}]
    rect via1 $x0 8.1 $x1 9.7
    rect metal2 [expr {$side * 1.1}] 8.0 [expr {$side * 5.1}] 9.8
    rect via2 $x0 8.1 $x1 9.7
    rect metal3 [expr {$side * 1.1}] 8.0 [expr {$side * 23.7}] 9.8
    rect metal3 [expr {$side * 22.1}] 8.0 [expr {$side * 23.7}] 51.0
}

# Join the substrate rings
rect metal1 -3.5 6.2 -2.5 7.3
rect metal1 2.5 6.2 3.5 7.3

# Place the filter capacitors
# C1 is mirrored so the bottom-plate contacts of C1 and C2 face outward.
set yc 41.0
place $filter -45.8 $yc h
place $filter 0 $yc
place $filter 45.8 $yc

# Bridge C3 top to C1 top and C3 bottom to C2 top
rect metal4 -26.0 31.0 -19.8 51.0
rect metal4 20.0 31.0 26.0 51.0
rect via3 -23.5 32.0 -22.3 50.0
rect via3 22.3 32.0 23.5 50.0

# Tie C1 and C2 bottom plates and the quad ring to VSS
rect metal2 -31.0 -8.2 31.0 -7.4
rect metal3 -31.0 -8.2 -29.0 21.8
rect metal3 29.0 -8.2 31.0 21.8
rect via2 -30.9 -8.1 -29.1 -7.5
rect via2 29.1 -8.1 30.9 -7.5
rect metal1 -3.0 -8.2 -2.0 -6.2
rect metal1 2.0 -8.2 3.0 -6.2
rect via1 -2.9 -8.1 -2.1 -7.5
rect via1 2.1 -8.1 2.9 -7.5

# Label the ports
pin VDDA metal1 1 -1.0 17.5 1.0 19.0
pin VSS metal2 2 -1.0 -8.2 1.0 -7.4
pin INP metal3 3 -12.4 -9.4 -11.2 -8.8
pin INN metal3 4 11.2 -9.4 12.4 -8.8
pin LOP_G metal3 5 -8.9 -9.4 -7.9 -8.8
pin LON_G metal3 6 7.9 -9.4 8.9 -8.8
pin IFP_I metal3 7 -23.7 10.0 -22.1 11.0
pin IFN_I metal3 8 22.1 10.0 23.7 11.0

# Write the GDS
select top cell
units microns
puts "mixer: [join [box size] { x }] um"
gds write mixer
quit -noprompt
