# ring_cell: the differential delay cell of the ring VCO (analog/ring_cell.spice), drawn.
# Run from the folder that receives the .mag files:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/ring_cell.tcl < /dev/null
#
# Outline: origin at the lower left, W = 23.0 um, H = 12.5 um. Two mirror halves: the left
# half drives dn (in_p in, out_n out), the right half dp (in_n in, out_p out); only the
# cross-coupled latch wiring at the centre line is not mirrored. Bottom to top:
#   vss   met1 rail  y 0.00 .. 0.50 over the substrate tap (the only substrate tie)
#   vi    met2 rail  y 0.70 .. 1.00      vp   met2 rail  y 1.20 .. 1.50
#   NMOS row, diffusion tops at y 5.30; a thin met2 dn line across it at y 4.62
#   gap y 5.30 .. 6.14: out_n met1 bus over the TGs, the input pair's shared gate bar
#   PMOS row in the n-well (from y 5.64), diffusion bottoms at y 6.14; met2 dn line at y 6.82
#   vi_b  met2 rail  y 10.85 .. 11.15    vp_b met2 rail  y 11.35 .. 11.65
#   vring met1 rail  y 11.90 .. 12.40 over the n-well tap
# Columns of a half, from the outer edge: small TG, large TG, input pair (NMOS under PMOS,
# one poly gate bar between them, drains on one vertical met1 line each), latch PMOS at the
# centre line. The TG out_n strips of both rows meet in the gap (the ring node stays short);
# the dn strips are joined across the devices by the two met2 lines. All rails run from
# x = 0 to x = W.
# Ring pins, met3 strips touching the bottom edge: out_n x 4.73 .. 5.06, in_p x 9.47 .. 9.80,
# in_n x 13.20 .. 13.53, out_p x 17.94 .. 18.27.

set W 23.0

# paint one rectangle (um)
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
# paint a rectangle of the left half and its mirror image in the right half
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$::W - $x2}] $y1 [expr {$::W - $x1}] $y2
}
# contacts centred at (x, y) with their pads, in both halves (or one, with how = rect)
proc mcon {x y {how both}} {
    $how li   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    $how mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    $how m1   [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
}
proc via1 {x y {how both}} {
    $how via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    $how m1   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    $how m2   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc via2 {x y} {
    both via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    both m2   [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    both m3   [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}
# place a kit device with the lower left of its bounding box at (x, y), and its right-half
# twin (same parameters) at the mirrored place; bw is the bounding box width
proc dev {name twin type x y bw params} {
    foreach n [list $name $twin] xp [list $x [expr {$::W - $x - $bw}]] {
        box values [format %.3fum $xp] [format %.3fum $y] [format %.3fum $xp] [format %.3fum $y]
        magic::gencell sky130::$type $n {*}$params guard 0 viagate 0
    }
}
proc label_port {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

if {[catch {
    load ring_cell
    catch {cellname delete (UNNAMED)}

    # ---------------- devices (left half; the twin is the right half's) ----------------
    # Each L = 0.15 device with more than one finger gets its gate contacts alternately on
    # top and at the bottom from the kit generator; a poly bar joins all fingers on the side
    # that is used.
    # input pair NMOS, 8 fingers of 2.75: the 4 dn strips are each shared by two fingers (half
    # the drain junction of one 22 um finger); top aligned with the TG NMOS
    dev mn1 mn2 sky130_fd_pr__nfet_01v8_lvt 5.31 2.11 4.13 {w 2.75 l 0.15 nf 8}
    # input pair PMOS, 8 fingers of 3.5 on the NMOS pitch, 0.84 um above it (the least its
    # n-well allows): the two share one gate bar and each dn strip runs straight from the
    # NMOS to the PMOS (four 0.84 um lines)
    dev mp4 mp3 sky130_fd_pr__pfet_01v8 5.13 5.64 4.49 {w 3.5 l 0.15 nf 8}
    # latch PMOS, 2 fingers of 1.35 around one dn strip, at the centre line so the
    # cross-coupled gates reach the other half in about one micron
    dev mp1 mp2 sky130_fd_pr__pfet_01v8 9.53 5.64 1.61 {w 1.35 l 0.15 nf 2}
    # large TG NMOS, 4 fingers of 3: dn on the 2 inner strips, out_n on the 3 outer ones,
    # which go up into the gap; gate bar at the bottom, next to the vi rail
    dev tln1 tln2 sky130_fd_pr__nfet_01v8_lvt 2.83 1.86 2.21 {w 3 l 0.15 nf 4}
    # small TG NMOS, 2 fingers of 1.35 around one dn strip; top aligned at the gap so its
    # out_n strips are short
    dev tsn1 tsn2 sky130_fd_pr__nfet_01v8_lvt 1.31 3.51 1.25 {w 1.35 l 0.15 nf 2}
    # large TG PMOS (lvt, L 0.35), 4 fingers of 4 just above the large TG NMOS: dn inner
    # strips, out_n outer strips down into the gap; a gate contact on every finger, on top
    dev tlp1 tlp2 sky130_fd_pr__pfet_01v8_lvt 2.01 5.83 3.21 {w 4 l 0.35 nf 4 topc 1 botc 0}
    # small TG PMOS (lvt, L 0.35), 2 fingers of 1.7 around one dn strip, bottom aligned at
    # the gap so its out_n strips are short
    dev tsp1 tsp2 sky130_fd_pr__pfet_01v8_lvt 0.17 5.83 1.93 {w 1.7 l 0.35 nf 2 topc 1 botc 0}

    # ---------------- wells and taps ----------------
    rect nwell 0 5.64 $W 12.5
    # substrate tap under the vss rail, n-well tap under the vring rail
    rect psd  0 0.09 $W 0.41
    rect psc  0.3 0.165 [expr {$W-0.3}] 0.335
    rect li   0.2 0.09 [expr {$W-0.2}] 0.41
    rect mcon 0.3 0.165 [expr {$W-0.3}] 0.335
    rect nsd  0.2 11.99 [expr {$W-0.2}] 12.31
    rect nsc  0.4 12.065 [expr {$W-0.4}] 12.235
    rect li   0.3 11.99 [expr {$W-0.3}] 12.31
    rect mcon 0.4 12.065 [expr {$W-0.4}] 12.235

    # ---------------- rails ----------------
    rect m1 0 0 $W 0.5
    rect m1 0 11.90 $W 12.40
    rect m2 0 0.70 $W 1.00
    rect m2 0 1.20 $W 1.50
    rect m2 0 10.85 $W 11.15
    rect m2 0 11.35 $W 11.65

    # ---------------- input pair ----------------
    # one gate bar between NMOS and PMOS: poly over all finger ends, li over all contacts
    both poly 5.53 5.41 9.22 6.01
    both li   5.53 5.49 9.72 5.905
    # in_p: a thin met2 strap over the bar, tapped at two points (the gates see metal, not
    # 4 um of li; only two taps, as a tap pad sits beside the dn lines), the right one a via
    # stack to the met3 line that runs to the bottom edge
    foreach x {6.415 9.635} {
        mcon $x 5.70
        via1 $x 5.70
    }
    both m2 6.415 5.63 9.635 5.77
    via2 9.635 5.70
    both m3 9.47 0 9.80 5.865
    # sources: NMOS down to vss, PMOS up to vring; drains: one line from NMOS to PMOS
    foreach k {0 2 4 6 8} {
        set x [expr {5.455 + 0.48*$k}]
        both m1 [expr {$x-0.115}] 0.4 [expr {$x+0.115}] 2.55
        both m1 [expr {$x-0.115}] 9.64 [expr {$x+0.115}] 12.0
    }
    foreach k {1 3 5 7} {
        set x [expr {5.455 + 0.48*$k}]
        both m1 [expr {$x-0.115}] 5.3 [expr {$x+0.115}] 6.14
    }

    # ---------------- latch ----------------
    # sources up to vring; drain strip down to the landing of mp2's gate line; gate bar at
    # the bottom with its li strap
    foreach x {9.855 10.815} { both m1 [expr {$x-0.115}] 7.49 [expr {$x+0.115}] 12.0 }
    both m1 10.22 5.60 10.45 6.14
    both poly 9.93 5.655 10.74 6.01
    rect li 9.93 5.735 11.27 5.905
    rect li [expr {$W-10.74}] 5.735 [expr {$W-9.93}] 5.905
    # mp1 gate (dp): li down and across the centre line, under the dp line of mp2
    rect li 11.10 5.085 11.27 5.905
    rect li 11.10 5.085 [expr {$W-10.25}] 5.255
    rect mcon [expr {$W-10.42}] 5.085 [expr {$W-10.25}] 5.255
    rect m1 [expr {$W-10.45}] 5.025 [expr {$W-10.22}] 5.60
    # mp2 gate (dn): contact at the left end of its strap, met2 across to the dn line of mp1
    rect li [expr {$W-11.065}] 5.735 [expr {$W-10.74}] 5.905
    rect mcon [expr {$W-10.985}] 5.735 [expr {$W-10.815}] 5.905
    via1 [expr {$W-10.90}] 5.80 rect
    via1 10.335 5.80 rect
    rect m2 10.335 5.73 [expr {$W-10.90}] 5.87

    # ---------------- dn / dp ----------------
    # thin met2 lines across the rows, a via on every dn strip they cross: the NMOS line
    # joins the TG NMOS dn strips to the first input drain, the PMOS line the TG PMOS dn
    # strips, the input PMOS drains and the latch drain
    foreach x {1.935 3.455 4.415 5.935} { via1 $x 4.62 }
    both m2 1.935 4.55 5.935 4.69
    foreach x {1.135 2.975 4.255 5.935 6.895 7.855 8.815 10.335} { via1 $x 6.82 }
    both m2 1.135 6.75 10.335 6.89

    # ---------------- transmission gates ----------------
    # out_n: the TG out strips of both rows meet on a met1 bus in the gap; one met3 line
    # from there down to the bottom edge
    foreach x {1.455 2.415 2.975 3.935 4.895} {
        both m1 [expr {$x-0.115}] 5.3 [expr {$x+0.115}] 5.70
    }
    foreach x {0.495 1.775 2.335 3.615 4.895} {
        both m1 [expr {$x-0.115}] 5.76 [expr {$x+0.115}] 6.14
    }
    both m1 0.38 5.60 5.01 5.86
    via1 4.895 5.73
    via2 4.895 5.73
    both m3 4.73 0 5.06 5.895
    # NMOS TG gates: bars at the bottom, li down to the vi / vp rails
    both poly 3.05 1.86 4.82 2.19
    both li   3.05 1.94 4.82 2.11
    both li   3.05 0.765 3.22 2.11
    mcon 3.135 0.85
    via1 3.135 0.85
    both poly 1.53 3.51 2.34 3.84
    both li   1.53 3.59 2.34 3.76
    both li   1.53 1.265 1.70 3.76
    mcon 1.615 1.35
    via1 1.615 1.35
    # PMOS TG gates (a contact on every finger): li straps up to the vi_b / vp_b rails
    both li 2.48 10.375 4.75 10.545
    both li 2.48 10.375 2.65 11.085
    mcon 2.565 11.0
    via1 2.565 11.0
    both li 0.64 8.075 1.63 8.245
    both li 1.05 8.075 1.22 11.585
    mcon 1.135 11.5
    via1 1.135 11.5

    # ---------------- labels ----------------
    # internal latch nodes, named for the extraction
    box values 6.3um 6.75um 6.5um 6.89um
    label dn c metal2
    box values [format %.3fum [expr {$W-6.5}]] 6.75um [format %.3fum [expr {$W-6.3}]] 6.89um
    label dp c metal2
    # ports in the order of the subcircuit
    label_port vring metal1 0 11.90 $W 12.40
    label_port vss   metal1 0 0 $W 0.5
    label_port in_p  metal3 9.47 0 9.80 0.3
    label_port in_n  metal3 [expr {$W-9.80}] 0 [expr {$W-9.47}] 0.3
    label_port out_p metal3 [expr {$W-5.06}] 0 [expr {$W-4.73}] 0.3
    label_port out_n metal3 4.73 0 5.06 0.3
    label_port vi    metal2 0 0.70 $W 1.00
    label_port vi_b  metal2 0 10.85 $W 11.15
    label_port vp    metal2 0 1.20 $W 1.50
    label_port vp_b  metal2 0 11.35 $W 11.65

    select top cell
    writeall force
} err]} {
    puts stderr "ring_cell.tcl failed: $err"
    puts stderr $::errorInfo
    exit 1
}
puts "LAYOUT DONE ring_cell"
quit -noprompt
