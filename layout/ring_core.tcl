# ring_core: four ring cells, eight band banks and eight dummy buffer inputs
# (analog/ring_core.spice), drawn. Run from the folder that holds ring_cell.mag and cap_bank.mag:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/ring_core.tcl < /dev/null
# Writes ring_core.mag and the dummies' device cells into the current folder.
#
# Floorplan (um, origin at the lower left of the bottom banks; cells x 0 .. 46):
#   y  0.00 .. 13.34  bottom banks, pins up:    XB0N  XB0P  XB1P  XB1N
#   y 13.34 .. 25.84  bottom row, pins up:      XR0 (x 0, flipped)   XR1 (x 23, turned 180)
#   y 25.84 .. 46.11  channel: every ring link, the taps and the dummies
#   y 46.11 .. 58.61  top row, pins down:       XR3 (x 0, mirrored)  XR2 (x 23, as drawn)
#   y 58.61 .. 71.95  top banks, pins down:     XB3P  XB3N  XB2N  XB2P
#   x -10.2 .. -3.5 and 49.5 .. 55.4: supply and control straps (met3, vertical)
# A cell's four ring pins sit at x 4.895 (outer), 9.635, 13.365 (inner), 18.105 (outer) from its
# left edge. The orientations put every cell's outputs on the outer pins and make each link join
# an outer pin to the inner pin on its own side: the two links 0 -> 1 and 2 -> 3 run along the
# channel, 1 -> 2 and 3 -> 0 cross it. The crossing of the ring (n3p into in_n, n3n into in_p of
# XR0) falls on the left link across the channel, whose two wires swap sides there.
# Every ring node is drawn alike:
#   link  met3 risers (0.33, the pins' own width) from the pins into the channel, a met4 run
#         (0.3) along it, one via3 at each end of the run; 28.74 um from pin to pin for all eight
#         (the runs of the long links sit 0.5 um into the channel and their partners 4.74 um
#         deeper, the channel is as tall as the crossing links need, and the straight link
#         across it gets a 3.73 um met4 stub). Risers and runs cross on different layers, so
#         no link has a via beyond its two; the runs are on met4, two levels above the cells'
#         vi and vp rails (met2) that line the channel: on met2 the two runs next to them took
#         1 fF more than the others;
#   bank  a via3 on the output pin's inner end and a met4 strap (0.3) straight over the cell into
#         the bank's node pin: every bank sits right behind its output pin;
#   tap   a met4 stub of 1.0 um off the run, labelled at its end; the dummies of n1p, n1n, n3p,
#         n3n hang at that end (the buffers of ring_vco take the ends of n0p, n0n, n2p, n2n).
# The supply and control straps keep more than 8 um (Magic's coupling halo) from the risers.

set W   23.0       ;# ring cell
set H   12.5
set BW  9.26       ;# band bank
set BH  13.34
set A   0.5        ;# depth of the long runs into the channel
set S   4.74       ;# outer-to-inner pin offset of the cell
set LT  1.0        ;# tap stub
set W4  0.30       ;# met4 run width
set CH  [expr {27.74 + 2*$A - 8.47}]       ;# channel height: the crossing link as long as the rest
set YB  $BH                                ;# bottom row
set Y0  [expr {$YB + $H}]                  ;# channel bottom (bottom row's pin edge)
set Y1  [expr {$Y0 + $CH}]                 ;# channel top (top row's pin edge)
set YTB [expr {$Y1 + $H}]                  ;# top banks
set TOP [expr {$YTB + $BH}]

# pin columns: outer-left, inner-left, inner-right, outer-right of the left cells; +23 right
set XO1 4.895
set XI1 9.635
set XI2 13.365
set XO2 18.105

# paint one rectangle (um)
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
# via3 centred at (x, y) with its pads; met3 reaches 0.09 beyond the cut along y (via3.5)
proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m3   [expr {$x-0.165}] [expr {$y-0.195}] [expr {$x+0.165}] [expr {$y+0.195}]
    rect m4   [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}
# via2 centred at (x, y) with its pads (as in the cells)
proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2   [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rect m3   [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}
# via1 centred at (x, y) with its pads
proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m2   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# met3 riser of a ring node (the pins' width) at column x from y1 to y2
proc riser {x y1 y2} {
    rect m3 [expr {$x-0.165}] [expr {min($y1,$y2)}] [expr {$x+0.165}] [expr {max($y1,$y2)}]
}
# met4 run of a ring node at height y from x1 to x2 (ends under the via3 centres)
proc run {y x1 x2} {
    set h [expr {$::W4/2}]
    rect m4 [expr {min($x1,$x2)}] [expr {$y-$h}] [expr {max($x1,$x2)}] [expr {$y+$h}]
}
# place a subcell with the lower left of its outline at (x, y); o: N as drawn, H mirrored
# left-right, V flipped upside down, R turned by 180 degrees
proc place {cell name o x y} {
    box values 0 0 0 0
    getcell $cell
    identify $name
    switch $o { H {sideways} V {upsidedown} R {upsidedown; sideways} }
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
}
# a labelled port on the rectangle
proc port_at {name layer idx x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $idx
}

if {[catch {
    if {[file exists ring_core.mag]} {file delete ring_core.mag}
    # the cells on disk before this script: ring_cell, cap_bank and their devices are written by
    # their own scripts and must not be rewritten here
    set before [glob -nocomplain *.mag]
    load ring_core
    catch {cellname delete (UNNAMED)}

    # ---------------- ring cells ----------------
    # bottom row flipped so its pins face the channel; XR1 is XR0's mirror image, XR2 is XR3's,
    # so that each cell's outputs (outer pins) link to the next cell's inputs on the same side
    place ring_cell XR0 V 0    $YB
    place ring_cell XR1 R $W   $YB
    place ring_cell XR2 N $W   $Y1
    place ring_cell XR3 H 0    $Y1

    # ---------------- band banks ----------------
    # right behind each output pin: a bank as drawn has its node pin 2.86 um from its left edge,
    # a mirrored one 6.40 um; the outer-right outputs get mirrored banks, so that the banks of
    # a cell come in pairs 0.41 um apart (capm.11 holds across: their plate contacts face)
    foreach {name o px y} [list \
            XB0N N $XO1 0   XB0P H $XO2 0 \
            XB1P N [expr {$XO1+$W}] 0   XB1N H [expr {$XO2+$W}] 0 \
            XB3P V $XO1 $YTB   XB3N R $XO2 $YTB \
            XB2N V [expr {$XO1+$W}] $YTB   XB2P R [expr {$XO2+$W}] $YTB] {
        set off [expr {($o eq "N" || $o eq "V") ? 2.86 : 6.40}]
        place cap_bank $name $o [expr {$px - $off}] $y
    }

    # ---------------- ring links (met3 risers, met4 runs) ----------------
    set yA [expr {$Y0 + $A}]              ;# n0n run
    set yB [expr {$Y0 + $A + $S}]         ;# n0p run, deeper by the pin offset: same length
    set yC [expr {$Y1 - $A}]              ;# n2p run
    set yD [expr {$Y1 - $A - $S}]         ;# n2n run
    set yM [expr {($Y0 + $Y1)/2}]
    set yE [expr {$yM - 2.0}]             ;# n3p jog across the channel
    set yF [expr {$yM + 2.0}]             ;# n3n jog (under n3p's riser: the ring's crossing); 4 um
                                          ;# from n3p's, the two are in antiphase
    set yG $yM                            ;# n1p, n1n jogs
    set R  $W
    # n0p, n0n: XR0 outputs to XR1 inputs, along the bottom of the channel
    foreach {x1 x2 y} [list $XO1 [expr {$XI1+$R}] $yA   $XO2 [expr {$XI2+$R}] $yB] {
        riser $x1 $Y0 $y; riser $x2 $Y0 $y; run $y $x1 $x2; via3 $x1 $y; via3 $x2 $y
    }
    # n2p, n2n: XR2 outputs to XR3 inputs, along the top of the channel
    foreach {x1 x2 y} [list [expr {$XO2+$R}] $XI2 $yC   [expr {$XO1+$R}] $XI1 $yD] {
        riser $x1 $Y1 $y; riser $x2 $Y1 $y; run $y $x1 $x2; via3 $x1 $y; via3 $x2 $y
    }
    # n3p, n3n: XR3 outputs down to XR0 inputs, swapping sides (n3p -> in_n, n3n -> in_p)
    foreach {xt xb y} [list $XO1 $XI2 $yE   $XO2 $XI1 $yF] {
        riser $xt $Y1 $y; riser $xb $Y0 $y; run $y $xt $xb; via3 $xt $y; via3 $xb $y
    }
    # n1p, n1n: XR1 outputs up to XR2 inputs; each jog carries a 3.73 um met4 stub (pointing
    # away from the other) so the link is as long as the crossing one
    foreach {xb xt pad} [list [expr {$XO1+$R}] [expr {$XI1+$R}] [expr {$XO1+$R-3.73}] \
                              [expr {$XO2+$R}] [expr {$XI2+$R}] [expr {$XO2+$R+3.73}]] {
        riser $xb $Y0 $yG; riser $xt $Y1 $yG; run $yG $xb $xt; run $yG $xb $pad
        via3 $xb $yG; via3 $xt $yG
    }

    # ---------------- bank straps (via3 + met4 over the cell) ----------------
    # via3 on the output pin's met3 0.43 um below its via2 to the cell's output bus, then met4
    # straight out over the cell to the bank's node pin at the cell's outer edge
    foreach x [list $XO1 $XO2 [expr {$XO1+$R}] [expr {$XO2+$R}]] {
        # bottom row (pins up): pin's inner end at Y0 - 5.30
        set yv [expr {$Y0 - 5.30}]
        rect via3 [expr {$x-0.16}] [expr {$yv-0.16}] [expr {$x+0.16}] [expr {$yv+0.16}]
        rect m4   [expr {$x-0.165}] [expr {$yv-0.165}] [expr {$x+0.165}] [expr {$yv+0.165}]
        rect m4   [expr {$x-0.15}] $YB [expr {$x+0.15}] [expr {$yv+0.165}]
        # top row (pins down)
        set yv [expr {$Y1 + 5.30}]
        rect via3 [expr {$x-0.16}] [expr {$yv-0.16}] [expr {$x+0.16}] [expr {$yv+0.16}]
        rect m4   [expr {$x-0.165}] [expr {$yv-0.165}] [expr {$x+0.165}] [expr {$yv+0.165}]
        rect m4   [expr {$x-0.15}] [expr {$yv-0.165}] [expr {$x+0.15}] $YTB
    }

    # ---------------- taps and dummies ----------------
    # tap stubs (met4, LT long) off each node's run; the ends are the ports. n0p, n0n, n2p,
    # n2n in the free column at x = 23 between the two cell columns; n1p, n1n, n3p, n3n down
    # from the middle of their jogs, over their dummies
    set xm $W
    set taps [list \
        n0n $xm $yA [expr {$yA + $LT}] \
        n0p $xm $yB [expr {$yB + $LT}] \
        n2p $xm $yC [expr {$yC - $LT}] \
        n2n $xm $yD [expr {$yD - $LT}] \
        n3p [expr {($XO1+$XI1)/2}] $yE [expr {$yE - $LT}] \
        n3n [expr {($XI2+$XO2)/2}] $yF [expr {$yF - $LT}] \
        n1p [expr {($XO1+$XI1)/2+$R}] $yG [expr {$yG - $LT}] \
        n1n [expr {($XI2+$XO2)/2+$R}] $yG [expr {$yG - $LT}]]
    set h2 [expr {$W4/2}]
    foreach {n x ya yb} $taps {
        rect m4 [expr {$x-$h2}] [expr {min($ya,$yb)}] [expr {$x+$h2}] [expr {max($ya,$yb)}]
        set tapend($n) [list $x $yb]
    }
    # dummies: two nfet_01v8 1.5/0.15 per node (the buffer's input NMOS, as in the schematic),
    # 1.4 um apart, gate contacts on top joined by met1 under the tap end (via1), sources and
    # drains joined below and taken down to XR0/XR1's vss rail at the channel's bottom edge;
    # the tap end comes down to the gates through via3, via2 (met3 pad drawn up under the stub
    # to met3's least area) and via1
    foreach n {n1p n1n n3p n3n} {
        lassign $tapend($n) xt yt
        set yc [expr {$yt - 0.92}]       ;# device centre: gate pads 0.755 .. 0.985 above it
        foreach dx {-0.7 0.7} sfx {A B} {
            # the generator's outline is 0.73 x 2.07 around the device centre
            box values [format %.3fum [expr {$xt+$dx-0.365}]] [format %.3fum [expr {$yc-1.035}]] \
                [format %.3fum [expr {$xt+$dx-0.365}]] [format %.3fum [expr {$yc-1.035}]]
            magic::gencell sky130::sky130_fd_pr__nfet_01v8 XD[string index $n 1][string toupper [string index $n 2]]$sfx \
                w 1.5 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0
        }
        rect m1 [expr {$xt-0.845}] [expr {$yc+0.755}] [expr {$xt+0.845}] [expr {$yc+1.08}]
        via1 $xt [expr {$yc + 0.92}]
        via2 $xt [expr {$yc + 0.92}]
        via3 $xt [expr {$yc + 0.92}]
        rect m3 [expr {$xt-0.165}] [expr {$yc+0.725}] [expr {$xt+0.165}] [expr {$yc+1.55}]
        rect m1 [expr {$xt-1.035}] [expr {$yc-1.20}] [expr {$xt+1.035}] [expr {$yc-0.85}]
        rect m1 [expr {$xt-0.15}] [expr {$Y0-0.25}] [expr {$xt+0.15}] [expr {$yc-0.85}]
    }

    # ---------------- supply and control straps ----------------
    # Vertical met3 straps left and right of the block; the rails of the cells and banks are
    # carried out to them on their own layers. vss and vring carry the ring's current (about
    # 2 mA): 1.5 um straps on both sides, and via arrays across their width.
    # rail y ranges (global): cells: bottom row flipped (cell y -> Y0 - y), top row as drawn
    proc cy {row y} { expr {$row eq "b" ? $::Y0 - $y : $::Y1 + $y} }
    proc rail {row y1 y2} {
        set a [cy $row $y1]; set b [cy $row $y2]
        list [expr {min($a,$b)}] [expr {max($a,$b)}]
    }
    # bank rails: bottom banks as drawn (bank y), top banks flipped (TOP - y)
    proc brail {row y1 y2} {
        if {$row eq "b"} { return [list $y1 $y2] }
        list [expr {$::TOP - $y2}] [expr {$::TOP - $y1}]
    }
    # a met1 rail (ya .. yb) to a met3 strap (xa .. xb): met2 under the strap, via1 and via2
    # arrays across its width (Magic cuts them into arrays)
    proc m1_to_m3 {xa xb ya yb} {
        rect m2   [expr {$xa+0.05}] [expr {$ya+0.02}] [expr {$xb-0.05}] [expr {$yb-0.02}]
        rect via1 [expr {$xa+0.10}] [expr {$ya+0.07}] [expr {$xb-0.10}] [expr {$yb-0.07}]
        rect via2 [expr {$xa+0.10}] [expr {$ya+0.06}] [expr {$xb-0.10}] [expr {$yb-0.06}]
    }
    # a met2 rail (ya .. yb, 0.3 tall) to a met3 strap: one via2 (the strap is 0.4 wide)
    proc m2_to_m3 {xa xb ya yb} {
        set xc [expr {($xa+$xb)/2}]; set yc [expr {($ya+$yb)/2}]
        rect via2 [expr {$xc-0.14}] [expr {$yc-0.14}] [expr {$xc+0.14}] [expr {$yc+0.14}]
    }
    set XL 0.0; set XR [expr {2*$W}]
    set bl [expr {$XO1 - 2.86}]                 ;# left edge of the bank rows
    set br [expr {$XO2 + $R - 6.40 + $BW}]      ;# right edge
    # straps (x ranges)
    set sVSS_L  {-5.0 -3.5};   set sVRING_L {-7.0 -5.5}
    set sVI     {-7.8 -7.4};   set sVP      {-8.6 -8.2}
    set sVIB    {-9.4 -9.0};   set sVPB     {-10.2 -9.8}
    set sVSS_R  [list [expr {$XR+3.5}] [expr {$XR+5.0}]]
    set sVRING_R [list [expr {$XR+5.5}] [expr {$XR+7.0}]]
    set sB0     [list [expr {$XR+7.4}] [expr {$XR+7.8}]]
    set sB1     [list [expr {$XR+8.2}] [expr {$XR+8.6}]]
    set sB2     [list [expr {$XR+9.0}] [expr {$XR+9.4}]]

    # vss: cell rails (met1 y 0 .. 0.5), bank rails (met1 y 0 .. 0.4)
    set vssr [list [rail b 0 0.5] [rail t 0 0.5]]
    set vssb [list [brail b 0 0.40] [brail t 0 0.40]]
    foreach s [list $sVSS_L $sVSS_R] {
        lassign $s xa xb
        rect m3 $xa 0 $xb $TOP
        foreach r $vssr {
            lassign $r ya yb
            rect m1 [expr {min($xa,$XL)}] $ya [expr {max($xb,$XR)}] $yb
            m1_to_m3 $xa $xb $ya $yb
        }
        foreach r $vssb {
            lassign $r ya yb
            rect m1 [expr {min($xa,$bl)}] $ya [expr {max($xb,$br)}] $yb
            m1_to_m3 $xa $xb $ya $yb
        }
    }
    # vring: cell rails (met1 y 11.90 .. 12.40)
    set vrr [list [rail b 11.90 12.40] [rail t 11.90 12.40]]
    foreach s [list $sVRING_L $sVRING_R] {
        lassign $s xa xb
        set ys [lsort -real [concat {*}$vrr]]
        rect m3 $xa [lindex $ys 0] $xb [lindex $ys end]
        foreach r $vrr {
            lassign $r ya yb
            rect m1 [expr {min($xa,$XL)}] $ya [expr {max($xb,$XR)}] $yb
            m1_to_m3 $xa $xb $ya $yb
        }
    }
    # controls on the left: vi (cell met2 y 0.70 .. 1.00), vp (1.20 .. 1.50), vi_b (10.85 ..
    # 11.15), vp_b (11.35 .. 11.65); rails carried out to the strap's far edge
    foreach {s y1 y2} [list $sVI 0.70 1.00  $sVP 1.20 1.50  $sVIB 10.85 11.15  $sVPB 11.35 11.65] {
        lassign $s xa xb
        set rs [list [rail b $y1 $y2] [rail t $y1 $y2]]
        set ys [lsort -real [concat {*}$rs]]
        rect m3 $xa [expr {[lindex $ys 0]-0.1}] $xb [expr {[lindex $ys end]+0.1}]
        foreach r $rs {
            lassign $r ya yb
            rect m2 [expr {$xa-0.05}] $ya $XL $yb
            m2_to_m3 $xa $xb $ya $yb
        }
    }
    # bank codes on the right: b0 (bank met2 y 1.34 .. 1.60), b1 (0.94 .. 1.20), b2 (0.54 ..
    # 0.80), each carried across the gaps between the banks and out to its own strap. The
    # rails are 0.26 tall, under via2's 0.28: b0's strap is the nearest, so at each strap the
    # rails beyond the bank side (away from the remaining ones) are gone, and the via2 pad
    # grows 0.1 um that way
    foreach {s y1 y2} [list $sB0 1.34 1.60  $sB1 0.94 1.20  $sB2 0.54 0.80] {
        lassign $s xa xb
        set rs [list [brail b $y1 $y2] [brail t $y1 $y2]]
        set ys [lsort -real [concat {*}$rs]]
        rect m3 $xa [lindex $ys 0] $xb [lindex $ys end]
        foreach r $rs row {b t} {
            lassign $r ya yb
            rect m2 $bl $ya [expr {$xb+0.05}] $yb
            set xc [expr {($xa+$xb)/2}]
            if {$row eq "b"} {
                rect m2 $xa $ya $xb [expr {$yb+0.10}]
                rect via2 [expr {$xc-0.14}] [expr {$yb-0.22}] [expr {$xc+0.14}] [expr {$yb+0.06}]
            } else {
                rect m2 $xa [expr {$ya-0.10}] $xb $yb
                rect via2 [expr {$xc-0.14}] [expr {$ya-0.06}] [expr {$xc+0.14}] [expr {$ya+0.22}]
            }
        }
    }

    # ---------------- ports, in the subcircuit's order ----------------
    set i 0
    foreach {name s} [list vring $sVRING_L vss $sVSS_L vi $sVI vi_b $sVIB vp $sVP vp_b $sVPB \
                          b0 $sB0 b1 $sB1 b2 $sB2] {
        lassign $s xa xb
        # on the strap, level with the channel
        port_at $name metal3 [incr i] $xa [expr {$Y0 + 2.0}] $xb [expr {$Y0 + 2.3}]
    }
    foreach n {n0p n0n n1p n1n n2p n2n n3p n3n} {
        lassign $tapend($n) x y
        port_at $n metal4 [incr i] [expr {$x-$h2}] [expr {$y-0.15}] [expr {$x+$h2}] [expr {$y+0.15}]
    }

    # write the core and the dummies' device cells only
    select top cell
    foreach c [cellname list children ring_core] {
        if {"$c.mag" ni $before} { writeall force $c }
    }
    writeall force ring_core
} err]} {
    puts stderr "ring_core.tcl failed: $err"
    puts stderr $::errorInfo
    exit 1
}
puts "LAYOUT DONE ring_core"
quit -noprompt
