# cap_bank: 3-bit band capacitor bank on one ring node (schematic analog/cap_bank.spice).
# Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/cap_bank.tcl
# Writes cap_bank.mag and its device subcells into the current folder.
#
# Floorplan (um, origin at the lower left, W = 9.26, H = 13.34):
#   y 0 .. 1.60     rails across the full width: vss (met1, over the substrate tap), b2, b1, b0 (met2)
#   y 1.295 .. 2.03 switches XS2 (under the left column) and XS1 (under the right column)
#   y 1.95 .. 12.87 MIM units (met3 plates): left column the four bit-2 units on one plate (bt2),
#                   mirrored so that their bottom-plate contacts face the bank's left edge; right
#                   column the two bit-1 units (bt1) at the bottom and the bit-0 unit (bt0) at the
#                   top, contacts at the right edge; XS0 between them, right under its plate,
#                   its gate and source wires (met1) down the gap between the columns
#   node            met4: the top-plate contacts of the two columns face each other across the
#                   1.14 um gap, joined by two short links; a stub up the left column to the top edge
# Eight banks abut side by side: the rails join, and the plates keep 0.2 um from the side edges.
# There the bottom-plate contacts of two banks face each other, so the MIM stays 2.06 um from
# the neighbour's met3 (capm.11 asks 1.34); the MIM keeps 0.67 um from the top edge.

if {[catch {

    # A left-over cap_bank.mag would be loaded and drawn over: start from an empty cell
    if {[file exists cap_bank.mag]} {file delete cap_bank.mag}
    load cap_bank
    catch {cellname delete (UNNAMED)}

    # paint LAYER over the rectangle x1 y1 x2 y2 (um)
    proc r {layer x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
    # place the kit's MIM unit (w = l = 2) with its met3 plate's lower left at x y; flip 1
    # mirrors it so that its bottom-plate contact is on the left
    proc mim {name x y {flip 0}} {
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 2 l 2
        if {$flip} {
            select cell $name
            sideways
            select cell $name
            move to ${x}um ${y}um
            select clear
        }
    }
    # place the kit's nfet_01v8 turned so that its gate runs along x: source at the bottom,
    # drain on top, one gate contact at the left (side l) or right (side r) end; x y is the
    # lower left of the device (poly end, bottom of the diffusion). viadrn 0 leaves the drain
    # (on top) with its li only, so that no met1 strip runs beside the source's and loads the
    # bottom plate; drain_stack lands on that li with one mcon.
    proc sw {name w side x y} {
        box ${x}um ${y}um ${x}um ${y}um
        if {$side eq "l"} {set tc 0; set bc 1} else {set tc 1; set bc 0}
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf 1 \
            guard 0 topc $tc botc $bc viadrn 0
        select cell $name
        rotate 90
        select cell $name
        move to ${x}um ${y}um
        select clear
    }
    # one via stack from a switch drain (li, centred at cx cy) up to its met3 plate
    proc drain_stack {cx cy} {
        r mcon   [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        r metal1 [expr {$cx - 0.16}] [expr {$cy - 0.13}] [expr {$cx + 0.16}] [expr {$cy + 0.13}]
        r via1   [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
        r metal2 [expr {$cx - 0.185}] [expr {$cy - 0.14}] [expr {$cx + 0.185}] [expr {$cy + 0.14}]
        r via2   [expr {$cx - 0.14}] [expr {$cy - 0.14}] [expr {$cx + 0.14}] [expr {$cy + 0.14}]
        r metal3 [expr {$cx - 0.165}] [expr {$cy - 0.165}] [expr {$cx + 0.165}] [expr {$cy + 0.165}]
    }
    # via1 from a vertical met1 stub (x1 .. x2) onto a met2 rail (y1 .. y2, 0.26 tall)
    proc rail_via {x1 x2 y1 y2} {
        set cx [expr {($x1 + $x2) / 2.0}]
        r metal1 [expr {$cx - 0.16}] $y1 [expr {$cx + 0.16}] $y2
        r via1   [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
    }

    set W  9.26
    set yp 1.95                          ;# bottom of the MIM plates
    set ys 1.295                         ;# bottom of the strip switches
    set H  [expr {$yp + 8.52 + 2.87}]    ;# top MIM's capm top + 0.67

    # ---- rails, full width so that abutting banks join them ----
    # vss: met1 over a substrate tap strip, which taps the switches' body (the substrate);
    # the tap keeps 0.14 um from the edges, so that its implant stays inside the bank and two
    # abutting taps keep difftap.3 (0.27 um)
    r metal1    0 0 $W 0.40
    r psubdiff  0.14 0.13 [expr {$W - 0.14}] 0.43
    r psc       0.30 0.195 [expr {$W - 0.30}] 0.365
    r locali    0.20 0.195 [expr {$W - 0.20}] 0.365
    r mcon      0.40 0.195 [expr {$W - 0.40}] 0.365
    # gate rails on met2, so that the met1 gate and source stubs pass under them
    r metal2    0 0.54 $W 0.80   ;# b2
    r metal2    0 0.94 $W 1.20   ;# b1
    r metal2    0 1.34 $W 1.60   ;# b0

    # ---- MIM units (kit generator, 2 x 2 um) ----
    # left column: the four bit-2 units at the same-plate pitch (2.84 = 2 + capm.2a 0.84) on
    # one met3 plate, so no plate-to-plate spacing is spent inside the bit
    foreach k {0 1 2 3} name {XC2a XC2b XC2c XC2d} {
        mim $name 0.20 [expr {$yp + 2.84 * $k}] 1
    }
    # right column, 1.14 um from the left plate (capm.11: 1.34 um from a MIM to other met3):
    # the two bit-1 units at the bottom, over their switch
    mim XC1a 5.20 $yp
    mim XC1b 5.20 [expr {$yp + 2.84}]
    # the bit-0 unit at the top, level with the top bit-2 unit so that one link joins them
    mim XC0  5.20 [expr {$yp + 8.52}]
    # join each bit's units into one plate (fill the 0.44 um between their met3)
    foreach k {0 1 2} {
        r metal3 0.20 [expr {$yp + 2.40 + 2.84 * $k}] 4.06 [expr {$yp + 2.84 * ($k + 1)}]
    }
    r metal3 5.20 [expr {$yp + 2.40}] 9.06 [expr {$yp + 2.84}]

    # ---- node: top plates joined on met4, 0.3 um wide (the least met4 width) ----
    # straps over the top-plate contacts of each bit's units (x = MIM centre)
    set yc [expr {$yp + 1.20}]           ;# centre of the bottom row of units
    r metal4 2.71 $yc 3.01 [expr {$yc + 3 * 2.84}]
    r metal4 6.25 $yc 6.55 [expr {$yc + 2.84}]
    # links across the gap, at the upper bit-1 row and at the bit-0 row (none over the
    # empty stretch of the right column)
    r metal4 3.50 [expr {$yc + 2.84 - 0.15}] 5.75 [expr {$yc + 2.84 + 0.15}]
    r metal4 3.50 [expr {$yc + 8.52 - 0.15}] 5.75 [expr {$yc + 8.52 + 0.15}]
    # pin stub from the top bit-2 unit's top plate straight up to the top edge
    r metal4 2.71 [expr {$yc + 8.52}] 3.01 $H

    # ---- switches (kit nfet_01v8, sizes as in the schematic) ----
    # XS2 (w 2): in the strip under its plate; its drain stack goes straight up into bt2
    sw XS2 2 l 0.80 $ys
    # XS1 (w 1): in the strip under the bit-1 plate, gate contact on the right, away from
    # the XS0 wires
    sw XS1 1 r 5.00 $ys
    # XS0 (w 0.5): right under the bit-0 plate, so that bt0 gets no long strap; its gate and
    # source wires (b0, vss) go down the gap between the columns on met1, under no plate and
    # 0.3 um from each (met1 couples less to the plates than met2)
    set y0 [expr {$yp + 8.52 - ($yp - $ys)}]
    sw XS0 0.5 l 4.75 $y0

    # drains up to the plates (via2 0.13 um under the MIM: Magic asks 0.1)
    drain_stack 2.24 [expr {$ys + 0.585}]
    drain_stack 5.63 [expr {$ys + 0.585}]
    drain_stack 5.44 [expr {$y0 + 0.585}]

    # sources of XS2 and XS1 down to the vss rail (met1 stubs under the met2 rails)
    r metal1 1.60 0.30 2.60 [expr {$ys + 0.20}]
    r metal1 5.30 0.30 5.90 [expr {$ys + 0.20}]

    # gates of XS2 and XS1: met1 stubs from their contacts down to via1 on their rails
    r metal1 0.85 0.54 1.08 [expr {$ys + 0.51}]
    rail_via 0.85 1.08 0.54 0.80                        ;# XS2 gate on b2
    r metal1 6.29 0.94 6.52 [expr {$ys + 0.51}]
    rail_via 6.29 6.52 0.94 1.20                        ;# XS1 gate on b1

    # XS0 gate: met1 from its contact over to the gap and down to via1 on the b0 rail
    r metal1 4.36 [expr {$y0 + 0.22}] 5.03 [expr {$y0 + 0.51}]
    r metal1 4.36 1.34 4.50 [expr {$y0 + 0.51}]
    r metal1 4.30 1.31 4.56 1.63
    r via1   4.30 1.34 4.56 1.60
    # XS0 source: met1 down from the source, over to the gap and down to the vss rail
    r metal1 5.25 [expr {$y0 - 0.35}] 5.55 [expr {$y0 + 0.20}]
    r metal1 4.76 [expr {$y0 - 0.35}] 5.55 [expr {$y0 - 0.11}]
    r metal1 4.76 0.30 4.90 [expr {$y0 - 0.11}]

    # ---- ports, in the subckt's order: node vss b0 b1 b2 ----
    set i 0
    foreach {name layer x1 y1 x2 y2} [list \
            node metal4 2.71 [expr {$H - 0.30}] 3.01 $H \
            vss  metal1 0 0 $W 0.40 \
            b0   metal2 0 1.34 $W 1.60 \
            b1   metal2 0 0.94 $W 1.20 \
            b2   metal2 0 0.54 $W 0.80] {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make [incr i]
    }

    select clear
    box 0 0 0 0
    writeall force
} err]} {
    puts stderr "cap_bank.tcl: $err"
    exit 1
}
puts "LAYOUT DONE cap_bank"
quit -noprompt
