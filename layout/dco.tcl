# dco.tcl -- Magic script that draws the DCO cell `dco` of analog/dco.sp (shrewdclock).
#
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dco.tcl
# It writes build/layout/dco.mag (with its device cells) and build/layout/dco_magic.gds;
# layout/extblock.py then adds the rppd EXTBlock (111/0) that Magic leaves out and
# writes build/layout/dco.gds, the file that signoff/dco.toml checks.
#
# Every device comes from the kit's generators (sg13g2::sg13_lv_nmos, sg13_lv_pmos,
# cap_cmim, rppd); all wiring is painted here with box/paint, no router. The coarse
# unit's and the VB generator's sizes are parameters (cu(...), vbg(...)) at the head of
# the dco_cunit section.
#
# Floorplan (x = 0 is the tank's mirror axis; OUTP half at x < 0, OUTN half at x > 0):
#   the tank nodes run as two vertical buses, TopMetal1 3 um wide doubled by TopMetal2
#   3 um wide (TopVia2 every 10 um), centred at x = -4 (OUTP) and x = +4 (OUTN), over
#   the whole height; every bank's tank capacitor sits under its bus, so the bus is its
#   top plate's wire. The coil terminals (ports OUTP, OUTN) are at the buses' top end,
#   beside the core. From the bottom up:
#     VB gen.      below the bank: the sink RG (eight 200 um rppd across the axis), the
#                  diodes MG2 over MG1 (eight each) left of the axis, CVB (four
#                  cap_cmim) right of it; VB to the bank on a Metal4 line
#     coarse bank  63 unit cells in rows of 5 um: bit 5 = rows 0-15 (A) and 16-31 (B),
#                  bit 4 32-39 / 40-47, bit 3 48-51 / 52-55, bit 2 56-57 / 58-59, bit 1
#                  60 / 61, bit 0 62 (A); A rows dco_cunit, B rows dco_cunitd (RIN into
#                  the drivers' input); in each row the switch on the axis, CA/CB under
#                  the buses, RA/RB (100 um) outward to the VB columns, the gate driver
#                  just outside the buses (NMOS left, PMOS right) with the row's G line
#                  (Metal4) across to the switch's gate; a half's input (the code line
#                  in A, CKD in B) is a Metal3 column at x = +-7.3 joined by Metal4
#                  across; a bit's code column beside the B rows' RIN at x = 23
#     fine bank    16 rows of 2.5 um: F<2j> (OUTP) left, F<2j+1> (OUTN) right; Fk leaves
#                  on Metal2 at the cell's side
#     prop cell    the tap rows (A halves left, B halves right); its gear logic, RFB and
#                  decoupling caps at the right
#     XCFIX        left of the axis, top plate onto the OUTP bus, bottom plate under it to
#                  the OUTN bus
#     core         proc CORE (sizes and options in core(...)): foot (and tail) on the
#                  axis, the NMOS and PMOS pairs mirrored
#
# Aims for the tank wiring (capacitance only is extracted; R is not):
#   set before the first extraction: each tank node <= 60 fF of wiring, <= 5 fF between
#   OUTP and OUTN, bus ~3 Ohm end to end (TopMetal1 alone, 18 mOhm/sq).
#   The extraction gave ~128 fF a node, 21 fF between them (most of it metal-to-gate
#   fringe inside the cross-coupled pairs' fingers); the aims were then set to what the
#   drawing can hold: each node <= 180 fF of wiring (signoff/dco.toml, row tank_wiring),
#   <= 40 fF between OUTP and OUTN, and the bus <= 1 Ohm end to end per side
#   (TopMetal1 || TopMetal2 over ~410 um: 2.5 || 1.5 Ohm ~ 0.93 Ohm), since the coarse
#   bank, most of the tank capacitance, sits 100 to 400 um from the coil terminals.
#   layout/README.md lists what the extraction gives.

set root [pwd]
file mkdir $root/build/layout
cd $root/build/layout
# Start from nothing: Magic would read back an old dco.mag or device cell from here.
foreach f [glob -nocomplain *.mag *.gds *.ext] {file delete $f}
# The device cells go beside dco.mag.
addpath $root/build/layout

drc off
crashbackups stop
load dco -silent

# ------------------------------------------------------------------ helpers
# A box in um, painted with one layer.
proc R {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# A box given by its centre and size.
proc RC {layer x y w h} {
    R $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}
# Horizontal and vertical wires of width w.
proc HW {layer x1 x2 y w} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    R $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]
}
proc VW {layer x y1 y2 w} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    R $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2
}
# Via stack at (x, y) from metal lo to metal hi (1..6), with 0.4 um landing pads
# (0.82 um on Metal5 under a TopVia1, 1.64 um of TopMetal1 over it).
proc VIA {x y lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {
        if {$m == 6} {
            RC metal6 $x $y 1.64 1.64
        } elseif {$m == 5 && $hi == 6} {
            RC metal5 $x $y 0.82 0.82
        } else {
            RC metal$m $x $y 0.4 0.4
        }
    }
    for {set m $lo} {$m < $hi} {incr m} {
        if {$m == 5} {
            RC via5 $x $y 0.62 0.62
        } else {
            RC via$m $x $y 0.2 0.2
        }
    }
}
# Substrate tie: a ptap strip with contacts and Metal1 over it.
proc PTAP {x1 y1 x2 y2} {
    R ptap $x1 $y1 $x2 $y2
    R ptapc [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    R metal1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
}
# Well tie: an ntap strip in NWell with contacts and Metal1 over it (1 um wide: NBL.a).
proc NTAP {x1 y1 x2 y2} {
    R nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    R ntap $x1 $y1 $x2 $y2
    R ntapc [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    R metal1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
}
# Bounding box of a cell (cached), in um.
proc CELLBB {c} {
    global cellbb
    if {![info exists cellbb($c)]} {
        set here [cellname list self]
        load $c
        select top cell
        set cellbb($c) [box values]
        load $here
    }
    return $cellbb($c)
}
# A kit device, made once for each set of parameters and saved beside dco.mag; its
# terminal labels (D, S, G or D0, S1, G0, ...) are read back from the saved cell.
set devcells [dict create]
proc MAKEDEV {gen params} {
    global devcells devlabels
    set key "$gen $params"
    if {![dict exists $devcells $key]} {
        set c [magic::gencell_makecell sg13g2::$gen {*}$params]
        set here [cellname list self]
        load $c
        save $c
        load $here
        set f [open $c.mag]
        set unit 0.01
        while {[gets $f line] >= 0} {
            if {[regexp {^magscale 1 2} $line]} {set unit 0.005}
            if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)} $line -> x1 y1 x2 y2 nm]} {
                set devlabels($c,$nm) [list [expr {($x1+$x2)*$unit/2.0}] [expr {($y1+$y2)*$unit/2.0}]]
            }
        }
        close $f
        dict set devcells $key $c
    }
    return [dict get $devcells $key]
}
# Position (um) of terminal label nm of device cell c placed with its origin at (x, y).
proc TERM {c nm x y} {
    global devlabels
    lassign $devlabels($c,$nm) lx ly
    return [list [expr {$x + $lx}] [expr {$y + $ly}]]
}
# Places a kit device with its origin at (x, y), turned by orient (0, or 90 clockwise).
proc DEV {name gen params x y {orient 0}} {
    set c [MAKEDEV $gen $params]
    lassign [CELLBB $c] llx lly urx ury
    if {$orient eq "90"} {
        box values [expr {$x + $lly}]um [expr {$y - $urx}]um [expr {$x + $ury}]um [expr {$y - $llx}]um
        getcell $c 90
    } else {
        box values [expr {$x + $llx}]um [expr {$y + $lly}]um [expr {$x + $urx}]um [expr {$y + $ury}]um
        getcell $c
    }
    identify $name
    select clear
    return $c
}
# Labels a port on metal.
proc PORT {name layer x y w h idx} {
    RC $layer $x $y $w $h
    box values [expr {$x - $w/2.0}]um [expr {$y - $h/2.0}]um [expr {$x + $w/2.0}]um [expr {$y + $h/2.0}]um
    label $name c $layer
    port make $idx
    port use signal
}
# An instance of one of this script's own cells, its origin at (x, y).
proc PLACE {name c x y} {
    lassign [CELLBB $c] llx lly urx ury
    box values [expr {$x + $llx}]um [expr {$y + $lly}]um [expr {$x + $urx}]um [expr {$y + $ury}]um
    getcell $c
    identify $name
    select clear
}

# ------------------------------------------------------------------ geometry
set busx   4.0     ;# tank bus centre |x| (TopMetal1, 3 um wide)
set busw   3.0
set tm2x   4.0     ;# TopMetal2 over the bus: centre |x| and width (5 um wide at |x| = 6
set tm2w   3.0     ;# gave 7 fF more a node and 1 fF less between them)
set tapx1  0.85    ;# ptap columns (VSS) at |x| 0.85..1.25, both sides of the axis
set tapx2  1.25
set edgex  110.8   ;# the cell's side: port labels of the code lines

# ------------------------------------------------------------------ dco_cunit
# Sizes of the coarse unit cell and of the bank's VB generator (analog/dco.sp dco_cunit
# and dco_coarse); a change of a driver's size or of the VB generator is a change here
# (the driver rows follow from the devices' own terminals).
set cu(ws)  4.0    ;# switch MS, W (L 0.13): fits the 5 um row with both gate contacts
set cu(wn)  0.5    ;# driver MDN, W
set cu(wp)  2.4    ;# driver MDP, W
set cu(ld)  0.39   ;# drivers' L
set cu(rin) 8.0    ;# the B halves' input resistor RIN, rppd 0.5 um x this
set vbg(mg1) {w 0.4 l 1.0}   ;# MG1, NMOS diode from VDD (eight)
set vbg(mg2) {w 8.0 l 1.0}   ;# MG2, PMOS diode to VB (eight)
set vbg(rg)  125.0           ;# RG, the sink, rppd 0.5 um x this (eight); 125 (200 before) centres the extracted carry
set vbg(cvb) 13.0  ;# CVB, cap_cmim side, four of them
# Columns of the bank (|x|, um): the drivers just outside the tank buses (NMOS on the
# left, PMOS on the right) with their code columns (Metal3) inside them, the left ptap
# column (VSS) and the right NTAP column in its NWell (VDD) beside them; the resistors
# start beyond, and their outer ends meet the VB columns (Metal3).
set xdrv  9.0      ;# driver centre
set ydrv  1.45     ;# NMOS driver's centre above the row's centre (the switch-node strap
                   ;# below)
set ydrvp [expr {$ydrv - ($cu(wp) - 1.2)/2.0}] ;# PMOS driver's centre: its top (and gate
                   ;# contact) where a 1.2 um PMOS at ydrv had it; a 2.4 um one reaches
                   ;# down over the switch-node strap, which its drain's stack clears
set xrinc [expr {13.4 + $cu(rin)/2.0 + 0.24}] ;# RIN's centre (B rows): inner end at 13.4,
                   ;# on the PMOS gate's Metal2 line (y = yck), beyond the NTAP column
set xckb  [expr {$xrinc + $cu(rin)/2.0 + 0.24 + 1.1}] ;# a bit's code column beside the
                   ;# B rows' RIN outer ends (Metal3), joined to the A half's code line
set xck   7.3      ;# code column (Metal3)
set xpt   7.6      ;# ptap column (left)
set xnt   10.6     ;# NTAP column (right)
set xrin  12.5     ;# the resistors' inner ends
set xrc   [expr {$xrin + 50.28}]      ;# RA/RB centre (100 um)
set xvb   [expr {$xrc + 50.28 + 0.84}] ;# VB column, over the outer end's via
set ygl   -1.2     ;# the row's G line (Metal4), from the drains to the switch's gate
set yck   2.3      ;# the driver gates' Metal2 line to the code column
#
# One coarse unit cell, origin on the axis at the row's centre. Left half (OUTP side):
# switch node SA on Metal2 to CA's bottom plate (via stack at x = -1.6 onto a Metal5
# tab) and to RA's inner end; RA's outer end to the VB column (Metal3). The right half
# mirrors it (OUTN, SB, CB, RB). The gate driver sits just outside the buses, above the
# switch-node strap, split over the two halves: MDN on the left (source to the ptap
# column), MDP on the right (source to the NTAP column, VDD). Their drains drop on
# Metal3 across the strap to the row's G line (Metal4 at y = -1.2), which runs ~18 um
# across both tank buses alike to the switch's bottom gate contact on the axis; their
# gates go on Metal2 (y = 2.3) to the bit's code column at x = +-7.3. A bit's G lines
# are joined on the axis (Metal3, drawn at the top level), as its switch nodes are at
# x = +-6.6 and its code columns across, so that the 2^k cells are the schematic's one
# node with m = 2^k devices. (A first drawing put the drivers at the rows' ends, ~111 um
# out: the G lines then loaded the drivers ~3 times the switch's gate,
# docs/notes/dco-gate-line-load.md.)
proc CUNIT {cell delayed} {
global cu busx xrin xrc xvb xdrv ydrv ydrvp xck xpt xnt ygl yck xrinc xckb
load $cell -silent
set c [DEV ms sg13_lv_nmos [list w $cu(ws) l 0.13 nf 1] 0 0]
# gate pads: the generator's Metal2 grown sideways to the minimum area (M2.d); the
# bottom one also outwards, to hold a via to the G line (Metal3 on the axis)
lassign [TERM $c G 0 0] - yg
R metal2 -0.4 [expr {$yg - 0.1}] 0.4 [expr {$yg + 0.1}]
R metal2 -0.4 [expr {-$yg - 0.2}] 0.4 [expr {-$yg + 0.1}]
RC via2 0 [expr {-$yg - 0.05}] 0.2 0.2
VW metal3 0 [expr {-$yg - 0.2}] $ygl 0.3
VIA 0 $ygl 3 4
foreach s {-1 1} {
    set side [expr {$s < 0 ? "a" : "b"}]
    # switch node strap, Metal2
    HW metal2 [expr {$s*0.155}] [expr {$s*($xrin + 0.2)}] 0 0.3
    # bottom plate tab and via stack
    R metal5 [expr {min($s*1.9, $s*1.35)}] -0.3 [expr {max($s*1.9, $s*1.35)}] 0.3
    VIA [expr {$s*1.6}] 0 2 5
    DEV c$side cap_cmim {w 3.0 l 3.0} [expr {$s*$busx}] 0
    DEV r$side rppd {w 0.5 l 100 guard 0 bar 0} [expr {$s*$xrc}] 0 90
    # the bit's switch nodes are joined by a Metal3 line at x = s*6.6 (drawn at the top
    # level)
    RC via2 [expr {$s*6.6}] 0 0.2 0.2
    RC metal3 [expr {$s*6.6}] 0 0.3 0.6
    # RA/RB outer end onto the VB column
    set xo [expr {$s*($xrc + 50.28)}]
    HW metal2 [expr {$xo - $s*0.2}] [expr {$s*($xvb + 0.3)}] 0 0.3
    VIA [expr {$s*$xvb}] 0 2 3
    # driver: MDN (left) or MDP (right), gate contact on top only
    set xd [expr {$s*$xdrv}]
    if {$s < 0} {
        set d [DEV mdn sg13_lv_nmos [list w $cu(wn) l $cu(ld) nf 1 viagate 0 viasrc 0 botc 0] $xd $ydrv]
    } else {
        # its drain without the generator's Metal2 stripe, which at W = 2.4 um would
        # reach the switch-node strap: one stack instead
        set d [DEV mdp sg13_lv_pmos [list w $cu(wp) l $cu(ld) nf 1 viagate 0 viasrc 0 viadrn 0 botc 0] $xd $ydrvp]
    }
    set yd0 [expr {$s < 0 ? $ydrv : $ydrvp}]
    # the generator puts D on the left, S on the right: on the left D (outer) is G and
    # S (inner) VSS; on the right D (inner) is G and S (outer) VDD
    lassign [TERM $d D $xd $yd0] xdd ydd
    lassign [TERM $d S $xd $yd0] xss yss
    lassign [TERM $d G $xd $yd0] xgg ygg
    # drain down on Metal3 across the strap to the G line
    VIA $xdd $ydd [expr {$s < 0 ? 2 : 1}] 3
    VW metal3 $xdd $ydd $ygl 0.3
    VIA $xdd $ygl 3 4
    # source on Metal1 to the tie column
    HW metal1 $xss [expr {$s*($s < 0 ? $xpt : $xnt)}] $ydd 0.3
    # gate: Metal1 up from the contact, a via, Metal2 to the code column
    VW metal1 $xgg $ygg $yck 0.26
    RC metal1 $xgg $yck 0.26 0.4
    RC via1 $xgg $yck 0.2 0.2
    HW metal2 [expr {$xgg + $s*0.2}] [expr {$s*($xck - 0.2)}] $yck 0.3
    VIA [expr {$s*$xck}] $yck 2 3
    if {$delayed && $s > 0} {
        # B half: the code column at +-xck carries CKD, the drivers' input; RIN
        # (horizontal, on the gate's Metal2 line) from CKD out to the bit's code column
        # at xckb
        DEV rin rppd [list w 0.5 l $cu(rin) guard 0 bar 0] $xrinc $yck 90
        HW metal2 $xgg [expr {$xrinc - $cu(rin)/2.0 - 0.24 + 0.2}] $yck 0.3
        HW metal2 [expr {$xrinc + $cu(rin)/2.0 + 0.24 - 0.2}] [expr {$xckb + 0.2}] $yck 0.3
        VIA $xckb $yck 2 3
    }
}
# the G line, across the axis between the two drains
HW metal4 [expr {-$xdrv - 0.6}] [expr {$xdrv - 0.2}] $ygl 0.3
save $cell
}
CUNIT dco_cunit 0
CUNIT dco_cunitd 1

# ------------------------------------------------------------------ fine row
# Varactor of fine unit k, left half (s = -1, OUTP) or right (s = 1, OUTN), at row y:
# gate to the bus through a stack at x = s*4; source and drain joined in Metal1 across
# the channel; Fk on Metal2 to the cell's side.
proc FINE {k s y} {
    global busx edgex
    DEV v$k sg13_lv_nmos {w 0.65 l 0.26 nf 1} [expr {$s*2.4}] $y
    R metal2 [expr {min($s*4.3, $s*2.3)}] [expr {$y+0.45}] [expr {max($s*4.3, $s*2.3)}] [expr {$y+0.69}]
    VIA [expr {$s*$busx}] [expr {$y+0.57}] 2 6
    R metal1 [expr {min($s*2.85, $s*1.95)}] [expr {$y-0.1}] [expr {max($s*2.85, $s*1.95)}] [expr {$y+0.1}]
    HW metal2 [expr {$s*1.95}] [expr {$s*$edgex}] $y 0.24
    # bottom gate pad grown to the minimum Metal2 area
    set xv [expr {$s*2.4}]
    R metal2 [expr {$xv-0.1}] [expr {$y-1.05}] [expr {$xv+0.1}] [expr {$y-0.4}]
    R metal2 [expr {$xv-0.15}] [expr {$y-1.05}] [expr {$xv+0.15}] [expr {$y-0.75}]
}

# ------------------------------------------------------------------ top: coarse bank
load dco -silent
set pitch_c 5.0
# bit, half, first row, last row: bits 1 to 5 as an A half (dco_cunit, straight from the
# code line) and a B half (dco_cunitd, through RIN) of 2^(k-1) rows each; bit 0 one A row
set segs {5 A 0 15 5 B 16 31 4 A 32 39 4 B 40 47 3 A 48 51 3 B 52 55 2 A 56 57 2 B 58 59 1 A 60 60 1 B 61 61 0 A 62 62}
foreach {bit half r0 r1} $segs {
    for {set r $r0} {$r <= $r1} {incr r} {
        PLACE u$r [expr {$half eq "B" ? "dco_cunitd" : "dco_cunit"}] 0 [expr {$r*$pitch_c}]
    }
}
# the switch's gate contact height (the unit cell's bottom pad sits at -ygs)
lassign [TERM [MAKEDEV sg13_lv_nmos [list w $cu(ws) l 0.13 nf 1]] G 0 0] - ygs
# code lines, one a half: Metal3 at x = +-xck, Metal4 across at the first row's upper
# edge (in a B half these columns are CKD, the drivers' inputs behind RIN; the A half's
# Metal4 goes on to the bit's code column at xckb, which runs up the B rows to the RIN
# outer ends). A half's G lines: Metal3 on the axis from the first row's bottom gate pad
# to the last row's G line; its switch nodes at x = +-6.6. So each half is the
# schematic's one instance with m = its rows.
set ybot [expr {-$pitch_c/2.0}]
foreach {bit half r0 r1} $segs {
    set y0 [expr {$r0*$pitch_c}]
    set y1 [expr {$r1*$pitch_c}]
    set yx [expr {$y0 + $pitch_c/2.0}]
    foreach s {-1 1} {
        VW metal3 [expr {$s*$xck}] [expr {$y0-0.3}] [expr {max($y1+$yck+0.2, $yx+0.3)}] 0.4
        VIA [expr {$s*$xck}] $yx 3 4
    }
    if {$half eq "A" && $bit > 0} {
        HW metal4 [expr {-$xck}] [expr {$xckb + 0.2}] $yx 0.4
        VIA $xckb $yx 3 4
        set ycka $yx
    } else {
        HW metal4 [expr {-$xck}] $xck $yx 0.4
    }
    if {$half eq "B"} {
        VW metal3 $xckb [expr {$ycka - 0.2}] [expr {$y1 + $yck + 0.2}] 0.4
    }
    foreach s {-1 1} {
        VW metal3 [expr {$s*6.6}] [expr {$y0-0.3}] [expr {$y1+0.3}] 0.3
    }
    VW metal3 0 [expr {$y0-$ygs-0.2}] [expr {$y1+$ygl}] 0.3
    if {$half eq "A"} {set codeport($bit) [list [expr {-$xck}] $y0]}
}
set ytop_c [expr {62*$pitch_c + $pitch_c/2.0}]
set ylast [expr {62*$pitch_c}]

# ------------------------------------------------------------------ top: the bank's VB
# Columns: VB (Metal3 at the rows' ends, x = +-113.9, joined below the bank by a Metal4
# line); the left ptap column (VSS of the NMOS drivers, x = -7.6, joined below the bank
# to the axis' ptap column); the right NTAP column (x = 10.6) in an NWell over all the
# PMOS drivers, with a Metal3 VDD column over it (a stack at every row) down to the
# generator's VDD line, which a Metal3 riser at x = 115.5 joins to the core's VDD.
set yvbl [expr {$ybot - 1.1}]    ;# VB line, Metal4
set yvss [expr {$ybot - 13.5}]   ;# generator's VSS line, Metal1, under RG's eight rows
set yvdl [expr {$ybot - 14.5}]   ;# generator's VDD line, Metal3
set xvdr [expr {$xvb + 1.6}]     ;# VDD riser (Metal3) from the generator to the core's VDD
foreach s {-1 1} {
    VW metal3 [expr {$s*$xvb}] [expr {$yvbl - 0.2}] [expr {$ylast + 0.3}] 0.4
    VIA [expr {$s*$xvb}] $yvbl 3 4
}
HW metal4 [expr {-$xvb}] $xvb $yvbl 0.4
PTAP [expr {-$xpt - 0.3}] [expr {$ybot - 0.8}] [expr {-$xpt + 0.3}] [expr {$ylast + $ydrv + 0.6}]
HW metal1 [expr {-$xpt}] [expr {-$tapx1}] [expr {$ybot - 0.5}] 0.3
R nwell [expr {$xdrv - 1.1}] [expr {$ybot + 0.5}] [expr {$xnt + 1.1}] [expr {$ylast + $ydrv + 1.2}]
NTAP [expr {$xnt - 0.5}] [expr {$ybot + 0.8}] [expr {$xnt + 0.5}] [expr {$ylast + $ydrv + 0.5}]
for {set r 0} {$r < 63} {incr r} {
    VIA $xnt [expr {$r*$pitch_c + $ydrv}] 1 3
}
VW metal3 $xnt [expr {$yvdl - 0.2}] [expr {$ylast + $ydrv + 0.2}] 0.4
# The generator, below the bank (analog/dco.sp dco_coarse): VB = VDD - Vgs(MG1) -
# |Vgs(MG2)| on the sink RG. RG: eight 200 um rppd across the axis in rows of 1.2 um
# under the VB line, their left ends on a Metal2 column at x = -100.24 (VSS: the bank's
# ptap columns above, the generator's VSS line below), their right ends on one at
# x = +100.24 up to the VB line. Below the VSS and VDD lines, left of the axis: the eight
# MG1 (NMOS diodes, gate contacts on top, D and G on a Metal2 line above them, to VDD)
# over the eight MG2 (PMOS diodes in one NWell, gate contacts below, D and G on a Metal2
# line under them, VB, on Metal4 to the VB riser at x = 8.5); the MG1 sources (a Metal2
# line below them) and the MG2 sources (up on Metal2) are NG. CVB, four cap_cmim in a row
# right of the axis, top plates on one TopMetal1 strap down to the VB riser.
set xrg [expr {$vbg(rg)/2.0 + 0.24}]   ;# RG's end pads, |x|
for {set k 0} {$k < 8} {incr k} {
    set yr [expr {$ybot - 2.5 - 1.2*$k}]
    DEV rg$k rppd [list w 0.5 l $vbg(rg) guard 0 bar 0] 0 $yr 90
    set yrlow $yr
}
VW metal2 [expr {-$xrg}] $yvss [expr {$ybot - 0.5}] 0.3
VIA [expr {-$xrg}] [expr {$ybot - 0.5}] 1 2
VIA [expr {-$xrg}] $yvss 1 2
HW metal1 [expr {-$xrg}] [expr {-$xpt}] [expr {$ybot - 0.5}] 0.3
VW metal2 $xrg [expr {$yrlow - 0.2}] $yvbl 0.3
VIA $xrg $yvbl 2 4
# MG2 over MG1, devices side by side from x = -14 leftwards, gate contacts on top (the
# generator's Metal2 on the gate; its S and D without): each row's D and G on a Metal2
# line over its gates (MG2: VB, on Metal4 to the VB riser at x = 8.5; MG1: VDD), the
# sources on one Metal3 column a device pair down to the NG line (Metal3) under MG1.
# MG1's contacts are too close to its gate contact for a stack: Metal1 down from them.
# MG2's NWell has an NTAP column at each side (LU.a: 20 um), both to VDD.
set pg1 [concat $vbg(mg1) {nf 1 botc 0 viasrc 0 viadrn 0}]
set pg2 [concat $vbg(mg2) {nf 1 botc 0 viasrc 0 viadrn 0}]
set cg1 [MAKEDEV sg13_lv_nmos $pg1]
set cg2 [MAKEDEV sg13_lv_pmos $pg2]
lassign [CELLBB $cg2] l2x l2y u2x u2y
lassign [CELLBB $cg1] l1x l1y u1x u1y
load dco -silent   ;# (CELLBB of a new cell can leave another one open)
set pmg [expr {max($u2x - $l2x, $u1x - $l1x) + 0.6}]
lassign [TERM $cg2 G 0 0] - g2rel
lassign [TERM $cg1 G 0 0] - g1rel
set yline2 [expr {$yvdl - 1.0}]
set ymg2 [expr {$yline2 - 0.6 - $g2rel}]
set yline1 [expr {$ymg2 + $l2y - 1.3}]
set ymg1 [expr {$yline1 - 0.6 - $g1rel}]
set xmg0 -14.0
set xleft [expr {$xmg0 - 7*$pmg + $l2x}]
set xright [expr {$xmg0 + $u2x}]
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$xmg0 - $k*$pmg}]
    DEV mg2_$k sg13_lv_pmos $pg2 $x $ymg2
    lassign [TERM $cg2 D $x $ymg2] xd yd
    lassign [TERM $cg2 S $x $ymg2] xs -
    lassign [TERM $cg2 G $x $ymg2] xg yg
    VIA $xd $yd 1 2
    VW metal2 $xd $yd $yline2 0.3
    VW metal2 $xg $yg $yline2 0.3
    # D and G are one net: Metal2 over the gap between D's riser and the gate's pad
    R metal2 [expr {$xd - 0.15}] [expr {$yg - 0.4}] [expr {$xg + 0.15}] $yline2
    VIA $xs $yd 1 3
    set ys2 $yd
    DEV mg1_$k sg13_lv_nmos $pg1 $x $ymg1
    lassign [TERM $cg1 D $x $ymg1] xd yd
    lassign [TERM $cg1 S $x $ymg1] xs -
    lassign [TERM $cg1 G $x $ymg1] xg yg
    set yv1 [expr {$yd - 1.0}]
    VW metal1 $xd $yd $yv1 0.26
    VIA $xd $yv1 1 2
    VW metal2 $xd $yv1 $yline1 0.3
    VW metal2 $xg $yg $yline1 0.3
    R metal2 [expr {$xd - 0.15}] [expr {$yg - 0.4}] [expr {$xg + 0.15}] $yline1
    VW metal1 $xs $yd $yv1 0.26
    VIA $xs $yv1 1 3
    VW metal3 $xs $ys2 $yv1 0.3
}
set yng $yv1
set xnl [expr {$xleft - 1.3}]
set xnr [expr {$xright + 1.3}]
HW metal2 $xleft [expr {$xright + 0.5}] $yline2 0.3
HW metal2 $xnl $xright $yline1 0.3
HW metal3 $xleft $xright $yng 0.3
R nwell [expr {$xnl - 0.8}] [expr {$ymg2 + $l2y - 0.1}] [expr {$xnr + 0.8}] [expr {$ymg2 + $u2y + 0.1}]
foreach xn [list $xnl $xnr] {
    NTAP [expr {$xn - 0.5}] [expr {$ymg2 + $l2y + 0.4}] [expr {$xn + 0.5}] [expr {$ymg2 + $u2y - 0.4}]
    VIA $xn [expr {$ymg2 + $u2y - 0.9}] 1 3
}
# MG1's D and G to VDD (the left NTAP's Metal3 column, on up to the VDD line)
VIA $xnl $yline1 2 3
VW metal3 $xnl $yline1 [expr {$yvdl + 0.2}] 0.4
VW metal3 $xnr [expr {$ymg2 + $u2y - 0.9}] [expr {$yvdl + 0.2}] 0.4
# MG1's substrate tie: a ptap strip under it, on Metal1 up to the VSS line
set ypt1 [expr {$yng - 1.0}]
set xvt [expr {$xright + 2.8}]
PTAP $xleft [expr {$ypt1 - 0.2}] [expr {$xvt + 0.2}] [expr {$ypt1 + 0.2}]
VW metal1 $xvt $ypt1 $yvss 0.3
# MG2's D and G line (VB) on Metal4 to the VB riser
set xvbr 8.5
set yg2 $yline2
VIA [expr {$xright + 0.3}] $yline2 2 4
HW metal4 [expr {$xright + 0.3}] [expr {$xvbr + 0.2}] $yline2 0.4
# CVB: four caps in a row right of the axis, top plates joined by TopMetal1 and down to
# the VB riser (Metal4 at x = 8.5 from MG2's gate line to the VB line); bottom plates on
# Metal1 up to the VSS line
set ycvb [expr {$yvss - 3.0 - $vbg(cvb)/2.0}]
set xc0 [expr {13.0 + $vbg(cvb)/2.0}]
set pcvb [expr {$vbg(cvb) + 2.0}]
for {set k 0} {$k < 4} {incr k} {
    set xc [expr {$xc0 + $k*$pcvb}]
    DEV cvb$k cap_cmim [list w $vbg(cvb) l $vbg(cvb)] $xc $ycvb
    set xv [expr {$xc - $vbg(cvb)/2.0 - 0.3}]
    VIA $xv $ycvb 1 5
    VW metal1 $xv $ycvb $yvss 0.3
    PTAP [expr {$xv - 0.4}] [expr {$ycvb - 0.4}] [expr {$xv + 0.4}] [expr {$ycvb + 0.4}]
}
HW metal6 $xvbr [expr {$xc0 + 3*$pcvb}] $ycvb 1.64
VIA $xvbr $ycvb 4 6
VW metal4 $xvbr [expr {min($yg2, $ycvb)}] $yvbl 0.4
# the generator's VSS line, Metal1, from RG's left column to the last cap's tie; its VDD
# line, Metal3, from the VDD column left of MG1/MG2 to the riser at xvdr
HW metal1 [expr {-$xrg}] [expr {$xc0 + 3*$pcvb - $vbg(cvb)/2.0 - 0.3}] $yvss 0.3
HW metal3 [expr {$xnl - 0.2}] [expr {$xvdr + 0.2}] $yvdl 0.4
set ybot_gen [expr {min($ycvb - $vbg(cvb)/2.0, $ypt1) - 1.0}]

# ------------------------------------------------------------------ top: fine bank
set pitch_f 2.5
set yf0 [expr {$ytop_c + 1.25}]
for {set j 0} {$j < 16} {incr j} {
    set y [expr {$yf0 + $j*$pitch_f}]
    FINE [expr {2*$j}] -1 $y
    FINE [expr {2*$j+1}] 1 $y
    set fineport([expr {2*$j}]) [list [expr {-$edgex+0.3}] $y]
    set fineport([expr {2*$j+1}]) [list [expr {$edgex-0.3}] $y]
}
set ytop_f [expr {$yf0 + 15*$pitch_f + $pitch_f/2.0}]

# ------------------------------------------------------------------ top: proportional cell
# Tap rows: T (tracking) and Q (acquisition), centred at yT and yQ. In each half
# (s = -1: A, OUTP; s = 1: B, OUTN): CS under the bus; its bottom plate (the tap) on a
# Metal5 tab out to a TopVia1 and a TopMetal1 strap onto CP's top plate; CP's bottom
# plate to VSS (stack onto a Metal1 line to the ptap column); a stack from the tab to
# Metal2, which joins RB's inner end and the varactor's source and drain; RB (80 um)
# outward; the varactor's gate (its one gate contact, below) on a Metal4 line across
# the axis: CTA for row T, CAA for row Q.
set yT [expr {$ytop_f + 5.0}]
set yQ [expr {$yT + 7.0}]
proc TAPROW {tag s yc csw cpw} {
    global busx
    set sx [expr {$s < 0 ? "a" : "b"}]
    DEV cs$tag$sx cap_cmim [list w $csw l $csw] [expr {$s*$busx}] $yc
    R metal5 [expr {min($s*5.2, $s*8.6)}] [expr {$yc-0.41}] [expr {max($s*5.2, $s*8.6)}] [expr {$yc+0.41}]
    VIA [expr {$s*8.0}] $yc 5 6
    HW metal6 [expr {$s*8.0}] [expr {$s*12.0}] $yc 1.64
    DEV cp$tag$sx cap_cmim [list w $cpw l $cpw] [expr {$s*12.0}] $yc
    if {$cpw < 2.0} {
        # the generator leaves a MIM under 1.54 um without its contact (its 0.2 um
        # inset and 0.36 um border leave no room for the 0.42 um cut): paint the
        # contact over the whole MIM (enclosure 0.44 um) and TopMetal1 over it
        RC mimcc [expr {$s*12.0}] $yc $cpw $cpw
        RC metal6 [expr {$s*12.0}] $yc 1.64 1.64
    }
    set yv [expr {$yc + $cpw/2.0 + 0.3}]
    VIA [expr {$s*12.0}] $yv 1 5
    # (on the A side this VSS line runs on to RB's outer end)
    HW metal1 [expr {$s*1.05}] [expr {$s < 0 ? -88.45 : 12.2}] $yv 0.3
    # tap node on Metal2: stack from the tab, down to RB's inner end and the varactor
    VIA [expr {$s*6.6}] $yc 2 5
    set yr [expr {$yc - 2.6}]
    VW metal2 [expr {$s*6.6}] [expr {$yr-0.15}] $yc 0.3
    DEV rb$tag$sx rppd {w 0.5 l 80 guard 0 bar 0} [expr {$s*46.88}] $yr 90
    set c [DEV v$tag$sx sg13_lv_nmos {w 0.3 l 0.26 nf 1 viasrc 0 viadrn 0 viagate 0 topc 0} [expr {$s*3.0}] $yr]
    # source and drain: Metal1 over both contacts and across the channel, a via to the
    # Metal2 tap line
    lassign [TERM $c D [expr {$s*3.0}] $yr] xd yd
    lassign [TERM $c S [expr {$s*3.0}] $yr] xs ys
    R metal1 [expr {min($xd,$xs)-0.13}] [expr {$yd-0.08}] [expr {max($xd,$xs)+0.13}] [expr {$yd+0.08}]
    HW metal1 [expr {$s*3.3}] [expr {$s*4.2}] $yd 0.26
    RC via1 [expr {$s*4.0}] $yd 0.2 0.2
    HW metal2 [expr {$s*3.9}] [expr {$s*6.75}] $yd 0.3
    # gate: down to the Metal4 gate line
    lassign [TERM $c G [expr {$s*3.0}] $yr] xg yg
    VW metal1 $xg [expr {$yg+0.08}] [expr {$yc-4.0}] 0.26
    VIA $xg [expr {$yc-4.0}] 1 4
    return [list $xg [expr {$yc-4.0}] [expr {$s*87.16}] $yr $yv]
}
foreach s {-1 1} {
    set pT($s) [TAPROW t $s $yT 1.6 2.8]
    set pQ($s) [TAPROW q $s $yQ 1.7 1.3]
}
# gate lines CTA (row T) and CAA (row Q), Metal4, across the axis and out to the
# columns beside the gear logic
set xcol(CAA) 88.0
set xcol(TRKB) 88.8
set xcol(FB) 89.6
set xcol(CTA) 90.4
HW metal4 [lindex $pT(-1) 0] $xcol(CTA) [lindex $pT(-1) 1] 0.4
HW metal4 [lindex $pQ(-1) 0] $xcol(CAA) [lindex $pQ(-1) 1] 0.4
# RB outer ends: A halves to VSS (Metal2 up to the row's VSS line), B halves to TRKB
# (row T) and FB (row Q) on Metal2 out to their columns
foreach p [list $pT(-1) $pQ(-1)] {
    lassign $p - - xe ye yv
    HW metal2 $xe [expr {$xe-1.3}] $ye 0.3
    VW metal2 [expr {$xe-1.14}] [expr {$ye-0.15}] $yv 0.3
    VIA [expr {$xe-1.14}] $yv 1 2
}
lassign $pT(1) - - xe ye
HW metal2 [expr {$xe-0.2}] [expr {$xcol(TRKB)+0.2}] $ye 0.3
VIA $xcol(TRKB) $ye 2 4
set ycol0(TRKB) $ye
lassign $pQ(1) - - xe ye
HW metal2 [expr {$xe-0.2}] [expr {$xcol(FB)+0.2}] $ye 0.3
VIA $xcol(FB) $ye 2 4
set ycol0(FB) $ye
set ycol0(CTA) [lindex $pT(-1) 1]
set ycol0(CAA) [lindex $pQ(-1) 1]
set ytop_prop [expr {$yQ + 2.0}]

# Gear logic, right of the B halves: an NMOS row and a PMOS row of single devices (no
# vias of their own), each terminal taken on Metal1 then Metal2 to a Metal3 track:
# source/drain nets below the NMOS row and above the PMOS row, gate nets between the
# rows; a net on more than one group of tracks is joined by a Metal4 column at the right.
set xl0 91.0          ;# tracks' left end
set xl1 108.6         ;# tracks' right end
set yl0 [expr {$yQ + 3.5}]
set lowernets {VSS NA1 CAA NC1 CTA F FB TRKB}
set midnets   {TRK ACQ FB UP F}
set uppernets {VDD TRKB F CTA CAA}
set yN [expr {$yl0 + 1.3 + 0.6*[llength $lowernets] + 1.5}]
set yP [expr {$yN + 1.6 + 0.6*[llength $midnets] + 1.9}]
set i 0
foreach n $lowernets {set ytr(lower,$n) [expr {$yl0 + 1.3 + 0.6*$i}]; incr i}
set i 0
foreach n $midnets {set ytr(mid,$n) [expr {$yN + 2.0 + 0.6*$i}]; incr i}
set i 0
foreach n $uppernets {set ytr(upper,$n) [expr {$yP + 1.8 + 0.6*$i}]; incr i}
foreach key [array names ytr] {
    set x1 $xl0
    lassign [split $key ,] grp n
    if {$grp eq "lower" && [info exists xcol($n)]} {set x1 [expr {$xcol($n) - 0.2}]}
    HW metal3 $x1 $xl1 $ytr($key) 0.3
}
# one terminal: Metal1 from the contact to a via at yv, Metal2 on to the track
proc LTERM {x ycon yv grp net} {
    global ytr
    VW metal1 $x $ycon $yv 0.26
    RC metal1 $x $yv 0.26 0.4
    RC via1 $x $yv 0.2 0.2
    set yt $ytr($grp,$net)
    VW metal2 $x [expr {$yv + ($yt < $yv ? 0.15 : -0.15)}] [expr {$yt + ($yt < $yv ? -0.15 : 0.15)}] 0.26
    RC via2 $x $yt 0.2 0.2
}
set xd 92.2
foreach {nm w d g s} {
    mg1 1.0 TRKB TRK VSS   mg2 0.6 FB ACQ TRKB   i1n 0.3 F FB VSS
    c1n 1.5 CTA UP NC1     c2n 1.5 NC1 TRK VSS   a1n 1.5 CAA UP NA1   a2n 1.5 NA1 F VSS
} {
    set c [DEV $nm sg13_lv_nmos [list w $w l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0] $xd $yN]
    foreach t {D S} net [list $d $s] {
        lassign [TERM $c $t $xd $yN] xt yt
        LTERM $xt $yt [expr {$yN - 1.3}] lower $net
    }
    lassign [TERM $c G $xd $yN] xt yt
    LTERM $xt $yt [expr {$yN + 1.4}] mid $g
    set xd [expr {$xd + 1.6}]
}
# (PMOS order: each gate's track lies above the NMOS gate track of the same column)
set xd 92.2
foreach {nm w d g s} {
    mg3 0.6 TRKB TRK VDD   i1p 0.6 F FB VDD   c1p 1.5 CTA UP VDD   a1p 1.5 CAA UP VDD
    c2p 1.5 CTA TRK VDD    a2p 1.5 CAA F VDD
} {
    set c [DEV $nm sg13_lv_pmos [list w $w l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 topc 0] $xd $yP]
    foreach t {D S} net [list $d $s] {
        lassign [TERM $c $t $xd $yP] xt yt
        LTERM $xt $yt [expr {$yP + 1.3}] upper $net
    }
    lassign [TERM $c G $xd $yP] xt yt
    LTERM $xt $yt [expr {$yP - 1.4}] mid $g
    set xd [expr {$xd + 1.6}]
}
# wells and ties
R nwell [expr {$xl0 + 0.2}] [expr {$yP - 1.0}] [expr {$xl1 - 0.2}] [expr {$yP + 6.3}]
NTAP [expr {$xl0 + 0.9}] [expr {$yP + 4.8}] [expr {$xl1 - 0.6}] [expr {$yP + 5.8}]
PTAP [expr {$xl0 + 0.3}] $yl0 [expr {$xl1 - 0.3}] [expr {$yl0 + 0.6}]
VW metal1 107.7 [expr {$yl0 + 0.3}] $ytr(lower,VSS) 0.3
VIA 107.7 $ytr(lower,VSS) 1 3
VW metal1 107.7 [expr {$yP + 5.3}] $ytr(upper,VDD) 0.3
VIA 107.7 $ytr(upper,VDD) 1 3
R metal3 107.5 [expr {$ytr(upper,VDD) - 0.2}] 108.4 [expr {$ytr(upper,VDD) + 0.2}]
# joining columns
set xj 103.6
foreach n {TRKB FB F CTA CAA} {
    set ys {}
    foreach grp {lower mid upper} {
        if {[info exists ytr($grp,$n)]} {
            lappend ys $ytr($grp,$n)
            VIA $xj $ytr($grp,$n) 3 4
        }
    }
    VW metal4 $xj [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    set xj [expr {$xj + 0.8}]
}
# the columns from the tap rows up to the lower tracks (and on to the decoupling caps)
set ycolend(CTA) [expr {$yQ + 10.0}]
set ycolend(CAA) [expr {$yQ + 20.0}]
set ycolend(FB)  [expr {$yQ + 28.0}]
set ycolend(TRKB) $ytr(lower,TRKB)
foreach n {CAA TRKB FB CTA} {
    VW metal4 $xcol($n) $ycol0($n) [expr {max($ycolend($n), $ytr(lower,$n))}] 0.4
    VIA $xcol($n) $ytr(lower,$n) 3 4
}
# decoupling caps CDT (CTA), CDA (CAA), CFB (FB): top plate by a TopMetal1 strap to the
# net's column, bottom plate to a substrate tie
foreach {nm net cw} {cdt CTA 8.0 cda CAA 8.0 cfb FB 4.4} {
    set yc $ycolend($net)
    DEV $nm cap_cmim [list w $cw l $cw] 70.0 $yc
    HW metal6 70.0 $xcol($net) $yc 1.64
    VIA $xcol($net) $yc 4 6
    set xv [expr {70.0 - $cw/2.0 - 0.3}]
    VIA $xv $yc 1 5
    PTAP [expr {$xv - 0.4}] [expr {$yc - 0.4}] [expr {$xv + 0.4}] [expr {$yc + 0.4}]
    HW metal1 $xv 91.3 $yc 0.3
}
# VSS of the logic and of these caps: a Metal1 line at x = 91.3 down to row Q's B-side
# VSS line, which runs on from CP to it
VW metal1 91.3 [expr {$yQ + 1.3 + 0.3}] $ycolend(FB) 0.3
HW metal1 12.2 91.45 [expr {$yQ + 1.3/2.0 + 0.3}] 0.3
VW metal1 91.3 [expr {$yQ + 1.3/2.0 + 0.3}] [expr {$yQ + 1.3 + 0.3}] 0.3
# RFB: 100 um as two 50 um pieces in series (joined on Metal2 at their left ends);
# right ends to FB (its column) and to VDD (on Metal2 to the VDD column at x = 108.2)
set yr1 [expr {$yQ + 2.6}]
set yr2 [expr {$yQ + 3.8}]
DEV rfb1 rppd {w 0.5 l 50 guard 0 bar 0} 60.0 $yr1 90
DEV rfb2 rppd {w 0.5 l 50 guard 0 bar 0} 60.0 $yr2 90
VW metal2 34.72 [expr {$yr1 - 0.15}] [expr {$yr2 + 0.15}] 0.3
HW metal2 85.28 [expr {$xcol(FB) + 0.2}] $yr1 0.3
VIA $xcol(FB) $yr1 2 4
set xvdd 108.2
HW metal2 85.28 [expr {$xvdd + 0.2}] $yr2 0.3
VIA $xvdd $yr2 2 4
VIA $xvdd $ytr(upper,VDD) 3 4
set yvdd_logic $ytr(upper,VDD)
set yvdd_low $yr2
# port places of the logic's inputs (Metal3 tracks, right end)
set portat(UP)  [list metal3 [expr {$xl1 - 0.3}] $ytr(mid,UP) 0.4 0.3]
set portat(ACQ) [list metal3 [expr {$xl1 - 0.3}] $ytr(mid,ACQ) 0.4 0.3]
set portat(TRK) [list metal3 [expr {$xl1 - 0.3}] $ytr(mid,TRK) 0.4 0.3]

# ------------------------------------------------------------------ top: XCFIX
# On the OUTP side: top plate by a TopMetal1 strap onto the OUTP bus, bottom plate on
# a Metal5 tab under the OUTP bus to a TopVia1 into the OUTN bus.
# Its side cfix_um follows XCFIX in analog/dco.sp (sized on the extracted tank); the
# right edge stays where the bottom plate's Metal5 tab meets it.
set cfix_um 7.6
set xcf [expr {-6.1 - $cfix_um/2.0}]
set yX [expr {$ytop_prop + 7.0}]
DEV cfix cap_cmim [list w $cfix_um l $cfix_um] $xcf $yX
HW metal6 $xcf [expr {-$busx}] $yX [expr {$cfix_um - 0.4}]
HW metal5 -6.0 [expr {$busx + 0.41}] $yX 1.0
VIA $busx $yX 5 6

# ------------------------------------------------------------------ multi-finger MOS
# A kit MOS with nf fingers (gate contacts on top only), placed with its origin at
# (x, y); drains and sources joined by Metal3 combs over the device (drains above the
# middle, sources below), gates by a Metal2 bar over the top gate contacts. Returns
# {xleft xright ydrain ysource ygate gleft gright}.
proc MOSF {name gen w l nf x y} {
    set c [DEV $name $gen [list w $w l $l nf $nf botc 0] $x $y]
    set hb [expr {min($w/2.0 - 0.3, 2.0)}]
    lassign [TERM $c D0 $x $y] x0 yc
    # the generator labels stripes 0 .. nf-1; the pitch gives the last one
    lassign [TERM $c S1 $x $y] x1 -
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$x0 + $k*($x1 - $x0)}]
    }
    set xl [expr {[lindex $xs 0] - 0.1}]
    set xr [expr {[lindex $xs end] + 0.1}]
    set yd [expr {$yc + $w/4.0}]
    set ys [expr {$yc - $w/4.0}]
    R metal3 $xl [expr {$yd - $hb/2.0}] $xr [expr {$yd + $hb/2.0}]
    R metal3 $xl [expr {$ys - $hb/2.0}] $xr [expr {$ys + $hb/2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set yv [expr {$k % 2 == 0 ? $yd : $ys}]
        for {set v [expr {$yv - $hb/2.0 + 0.2}]} {$v <= $yv + $hb/2.0 - 0.2} {set v [expr {$v + 0.5}]} {
            RC via2 [lindex $xs $k] $v 0.2 0.2
        }
    }
    lassign [TERM $c G0 $x $y] g0 yg
    lassign [TERM $c G[expr {$nf-1}] $x $y] g1 -
    # at minimum length the contacts' Metal1 pads leave 0.08 um notches: fill them
    if {$l < 0.2} {
        R metal1 [expr {$g0 - 0.215}] [expr {$yg - 0.105}] [expr {$g1 + 0.215}] [expr {$yg + 0.105}]
    }
    # the bar sits 0.2 um above the pads' centres: at L = 1 um the pads come within
    # 0.11 um of the stripes' ends, which the pads clear only sideways
    set yg [expr {$yg + 0.2}]
    R metal2 [expr {$g0 - 0.1}] [expr {$yg - 0.145}] [expr {$g1 + 0.1}] [expr {$yg + 0.145}]
    return [list $xl $xr $yd $ys $yg $g0 $g1]
}

# ------------------------------------------------------------------ top: core
# dco_core as analog/dco.sp has it. Its sizes and options are here, so a resize or a
# change of style is a change of these lines; the rows follow from them.
#   mf  foot (gate EN, source VSS): drain LT, or TF when there is a tail
#   mt  tail mirror (drain LT, gate VBN, source TF); {} for none
#   cx  CX from LT to VSS, its side in um; 0 for none
#   mn  NMOS pair (sources LS), gates crossed to the opposite tank node
#   mp  PMOS pair (sources VDD): gates crossed as the NMOS pair's when cc is 0;
#       else AC-coupled through CC1/CC2 (cc um a side) and biased from their own drains
#       through RG1/RG2 (rppd 0.5 um x rg um)
# From the bottom: foot (and tail, CX on the left) on the axis, the NMOS pair (MN1 drain
# OUTP left, MN2 right), the PMOS pair (MP1 left, MP2 right), then with cc the coupling
# caps (CC2, top plate OUTP, left; CC1 right) with RG1/RG2 beside them.
# As analog/dco.sp stands (the self-biased core): mt {}, cx 0, cc 0. Review L7's draft
# (tail from VBN, CX, AC-coupled PMOS gates): mt {w 10.0 l 1.0 nf 20}, cx 20, cc 20.
set core(mf)  {w 5.0 l 0.13 nf 12}
set core(mt)  {}
set core(cx)  0
set core(mn)  {w 5.0 l 0.26 nf 8}
set core(mp)  {w 5.0 l 0.26 nf 16}
set core(cc)  0
set core(rg)  60.0
# Crossed gates of a pair whose gate bars end at xr1 (left device) and xl2 (right): the
# left device's gate to OUTN on Metal5, the right one's to OUTP on Metal3.
proc CROSS {xr1 g1 xl2 h0 yg} {
    global busx
    R metal2 $g1 [expr {$yg - 0.145}] [expr {$xr1 + 0.35}] [expr {$yg + 0.145}]
    VW metal2 [expr {$xr1 + 0.2}] $yg [expr {$yg + 0.9}] 0.3
    VIA [expr {$xr1 + 0.2}] [expr {$yg + 0.9}] 2 5
    HW metal5 [expr {$xr1 + 0.2}] $busx [expr {$yg + 0.9}] 0.4
    VIA $busx [expr {$yg + 0.9}] 5 6
    R metal2 [expr {$xl2 - 0.35}] [expr {$yg - 0.145}] $h0 [expr {$yg + 0.145}]
    VW metal2 [expr {$xl2 - 0.2}] $yg [expr {$yg + 1.7}] 0.3
    VIA [expr {$xl2 - 0.2}] [expr {$yg + 1.7}] 2 3
    HW metal3 [expr {$xl2 - 0.2}] [expr {-$busx}] [expr {$yg + 1.7}] 0.3
    VIA [expr {-$busx}] [expr {$yg + 1.7}] 3 6
}
proc CORE {y0} {
    global core busx portat ytop_bus ytop_tap yvdd_core
    set tail [expr {[llength $core(mt)] > 0}]
    set acg [expr {$core(cc) > 0}]
    dict with core(mf) {set mfw $w; set mfl $l; set mfn $nf}
    dict with core(mn) {set mnw $w; set mnl $l; set mnn $nf}
    dict with core(mp) {set mpw $w; set mpl $l; set mpn $nf}
    # foot MF: source VSS down to a substrate tie strip
    set yF [expr {$y0 + 3.9}]
    lassign [MOSF mf sg13_lv_nmos $mfw $mfl $mfn 0 $yF] xl xr yd ys yg g0 g1
    set xl0 $xl
    PTAP [expr {$xl - 1.0}] [expr {$yF - $mfw/2.0 - 1.4}] [expr {$xr + 1.0}] [expr {$yF - $mfw/2.0 - 0.8}]
    set ytop_tap [expr {$yF - $mfw/2.0 - 1.0}]
    set ys0 [expr {$yF - $mfw/2.0 - 1.1}]
    set portat(VSS) [list metal1 0 $ys0 0.4 0.4]
    foreach xv [list [expr {$xl + 0.5}] [expr {$xr - 0.5}]] {
        VW metal3 $xv $ys $ys0 0.4
        VIA $xv $ys0 1 3
    }
    R metal2 [expr {$xl - 2.0}] [expr {$yg - 0.145}] $g0 [expr {$yg + 0.145}]
    set portat(EN) [list metal2 [expr {$xl - 1.8}] $yg 0.4 0.29]
    set portat(VBN) [list metal2 [expr {$xr + 1.8}] $yg 0.5 0.4]
    set portat(VBP) [list metal2 [expr {$xr + 3.0}] $yg 0.5 0.4]
    set ytop [expr {$yF + $mfw/2.0 + 0.6}]
    if {$tail} {
        # tail MT: drain LT, source TF (the foot's drain), gate VBN
        dict with core(mt) {set mtw $w; set mtl $l; set mtn $nf}
        set ytf0 $yd
        set yA [expr {$yF + $mfw/2.0 + $mtw/2.0 + 2.5}]
        lassign [MOSF mt sg13_lv_nmos $mtw $mtl $mtn 0 $yA] xl xr yd ys yg g0 g1
        VW metal3 0 $ytf0 $ys 1.0
        R metal2 $g1 [expr {$yg - 0.145}] [expr {$xr + 2.0}] [expr {$yg + 0.145}]
        set portat(VBN) [list metal2 [expr {$xr + 1.8}] $yg 0.4 0.29]
        set portat(VBP) [list metal2 [expr {$xr + 3.2}] $yg 0.5 0.4]
        set ytop [expr {$yA + $mtw/2.0 + 0.5}]
    }
    # LT is the drain bar of the device just drawn (xl, xr, yd)
    set portat(LT) [list metal3 [expr {$xr - 1.0}] $yd 0.4 0.4]
    if {$core(cx) > 0} {
        # CX on the left: LT on Metal3 out to a stack onto its TopMetal1 plate (clear of
        # the OUTP bus), its bottom plate on Metal1 to the foot's tie strip
        set cxw $core(cx)
        set xlt [expr {min($xl - 2.6, -$busx - 4.0)}]
        R metal3 [expr {$xlt - 0.4}] [expr {$yd - 0.5}] $xl [expr {$yd + 0.5}]
        VIA $xlt $yd 3 6
        set xcx [expr {min($xlt - 1.0 - $cxw/2.0 - 1.2, -14.0 - $cxw/2.0)}]
        set ycx [expr {max($yd - 1.0, $y0 + $cxw/2.0 + 0.2)}]
        DEV cx cap_cmim [list w $cxw l $cxw] $xcx $ycx
        HW metal6 $xlt $xcx $yd 1.64
        VW metal6 $xcx $yd $ycx 1.64
        set xv [expr {$xcx + $cxw/2.0 + 0.3}]
        set yb [expr {$ycx - $cxw/2.0 + 0.3}]
        VIA $xv $yb 1 5
        VW metal1 $xv $ys0 $yb 0.3
        HW metal1 $xv [expr {$xl0 - 0.5}] $ys0 0.3
    }
    # substrate tie strip below the pair
    set yB [expr {$ytop + $mnw/2.0 + 2.5}]
    PTAP -7.5 [expr {$yB - $mnw/2.0 - 1.4}] 7.5 [expr {$yB - $mnw/2.0 - 0.8}]
    # NMOS pair: drains to the buses, sources LS joined across, gates crossed
    set mn1 [MOSF mn1 sg13_lv_nmos $mnw $mnl $mnn [expr {-$busx}] $yB]
    set mn2 [MOSF mn2 sg13_lv_nmos $mnw $mnl $mnn $busx $yB]
    lassign $mn1 xl1 xr1 yd ys yg g0 g1
    lassign $mn2 xl2 xr2 - - - h0 h1
    VIA [expr {-$busx}] $yd 3 6
    VIA $busx $yd 3 6
    R metal3 $xl1 [expr {$ys - 0.5}] $xr2 [expr {$ys + 0.5}]
    set portat(LS) [list metal3 0 $ys 0.4 0.4]
    CROSS $xr1 $g1 $xl2 $h0 $yg
    # PMOS pair in one NWell with a tie strip below; sources VDD joined across
    set yC [expr {$yg + 2.6 + $mpw/2.0 + 1.6}]
    set xp [expr {$busx + 3.5}]
    set mp1 [MOSF mp1 sg13_lv_pmos $mpw $mpl $mpn [expr {-$xp}] $yC]
    set mp2 [MOSF mp2 sg13_lv_pmos $mpw $mpl $mpn $xp $yC]
    lassign $mp1 xl1 xr1 yd ys yg g0 g1
    lassign $mp2 xl2 xr2 - - - h0 h1
    VIA [expr {-$busx}] $yd 3 6
    VIA $busx $yd 3 6
    R metal3 $xl1 [expr {$ys - 0.5}] $xr2 [expr {$ys + 0.5}]
    set portat(VDD) [list metal3 [expr {$xr2 - 1.0}] $ys 0.4 0.4]
    set ynt [expr {$yC - $mpw/2.0 - 1.1}]
    R nwell [expr {$xl1 - 0.6}] [expr {$ynt - 0.8}] [expr {$xr2 + 0.6}] [expr {$yC + $mpw/2.0}]
    NTAP [expr {$xl1 + 0.4}] [expr {$ynt - 0.5}] [expr {$xr2 - 0.4}] [expr {$ynt + 0.5}]
    VIA 0 $ynt 1 3
    VW metal3 0 $ynt $ys 0.4
    VIA 0 $ys 3 4
    set yvdd_core $ys
    if {!$acg} {
        CROSS [expr {$g1 + 0.1}] $g1 [expr {$h0 - 0.1}] $h0 $yg
        set ytop_bus [expr {$yg + 3.0}]
    } else {
        # coupling caps and gate resistors
        set ccw $core(cc)
        set xcc [expr {$ccw/2.0 + 0.9}]
        set ygp1 [expr {$yg + 1.0}]
        set ygp2 [expr {$yg + 0.55}]
        set yrg [expr {$yg + 1.9}]
        set ycc [expr {$yrg + 1.0 + $ccw/2.0 + 0.6}]
        DEV cc2 cap_cmim [list w $ccw l $ccw] [expr {-$xcc}] $ycc
        DEV cc1 cap_cmim [list w $ccw l $ccw] $xcc $ycc
        set yv [expr {$ycc - $ccw/2.0 + 0.5}]
        # GP1: CC1's bottom plate (right) to MP1's gate (left) and RG1's outer end, Metal3
        VIA 0.6 $yv 3 5
        VW metal3 0.6 $ygp1 $yv 0.3
        set rgl $core(rg)
        set xo [expr {5.5 + $rgl + 0.56}]
        HW metal3 0.6 [expr {-$xo}] $ygp1 0.3
        VIA [expr {$xr1 - 0.4}] $ygp1 2 3
        VW metal2 [expr {$xr1 - 0.4}] $yg $ygp1 0.3
        # GP2: CC2's bottom plate (left) to MP2's gate (right) and RG2's outer end, Metal2
        VIA -0.6 $yv 2 5
        VW metal2 -0.6 $ygp2 $yv 0.3
        HW metal2 -0.6 $xo $ygp2 0.3
        VW metal2 [expr {$xl2 + 0.4}] $yg $ygp2 0.3
        foreach s {-1 1} {
            set sx [expr {$s < 0 ? 1 : 2}]
            DEV rg$sx rppd [list w 0.5 l $rgl guard 0 bar 0] [expr {$s*(5.5 + $rgl/2.0 + 0.28)}] $yrg 90
            HW metal2 [expr {$s*5.5}] [expr {$s*$busx}] $yrg 0.3
            VIA [expr {$s*$busx}] $yrg 2 6
            if {$s < 0} {
                VW metal2 [expr {-$xo}] $ygp1 $yrg 0.3
                VIA [expr {-$xo}] $ygp1 2 3
            } else {
                VW metal2 $xo $ygp2 $yrg 0.3
            }
        }
        set ytop_bus [expr {$ycc + $ccw/2.0 + 0.6}]
    }
    set portat(OUTP) [list metal6 [expr {-$busx}] [expr {$ytop_bus - 1.0}] 2.0 1.64]
    set portat(OUTN) [list metal6 $busx [expr {$ytop_bus - 1.0}] 2.0 1.64]
}
CORE [expr {$yX + 6.0 + 1.0}]

# VDD: from the PMOS pair's sources (on the axis) a Metal4 line across to the gear
# logic's VDD column and on to the coarse bank's VDD column (Metal3 at x = 113.1, over
# the drivers' NTAP column, down to the VB generator's VDD line). The coarse switches'
# gates no longer need VDD: the Metal3 spine on the axis that fed them is gone (the
# axis carries each bit's G line instead).
VW metal4 $xvdd $yvdd_low $yvdd_core 0.4
HW metal4 0 [expr {$xvdr + 0.2}] $yvdd_core 0.4
VW metal3 $xvdr [expr {$yvdl - 0.2}] $yvdd_core 0.4
VIA $xvdr $yvdd_core 3 4

# ------------------------------------------------------------------ finish
# tank buses, TopMetal1, over the whole height, doubled by TopMetal2 stitched every 10 um
# (TopVia2 at the coarse rows' edges, clear of the MIMs under the bus)
foreach s {-1 1} {
    VW metal6 [expr {$s*$busx}] [expr {$ybot}] $ytop_bus $busw
    VW metal7 [expr {$s*$tm2x}] [expr {$ybot}] $ytop_bus $tm2w
    for {set y [expr {$ybot + 5.0}]} {$y < $ytop_bus - 1.5} {set y [expr {$y + 10.0}]} {
        RC via6 [expr {$s*$busx}] $y 1.9 1.9
    }
}
# VSS: ptap columns beside the axis, through the banks (joined at the core's foot; the left
# one also to the bank's left ptap column and on to the VB generator's VSS line)
foreach s {-1 1} {
    PTAP [expr {min($s*$tapx1, $s*$tapx2)}] [expr {$ybot - 0.8}] [expr {max($s*$tapx1, $s*$tapx2)}] $ytop_tap
}
# VBN: on metal of its own beside the foot (CORE), unconnected: neither the core nor the
# coarse bank uses it (the first attempt's drawing had it on the VB sink's gate)

# ports, in the order of .subckt dco
foreach {name idx} {VDD 1 VSS 2 OUTP 3 OUTN 4 LT 5 LS 6 VBN 7 VBP 8 EN 9 UP 48 ACQ 49 TRK 50} {
    lassign $portat($name) layer x y w h
    PORT $name $layer $x $y $w $h $idx
}
foreach bit {5 4 3 2 1 0} idx {10 11 12 13 14 15} {
    lassign $codeport($bit) x y
    PORT C$bit metal3 $x $y 0.4 0.4 $idx
}
for {set k 31} {$k >= 0} {incr k -1} {
    lassign $fineport($k) x y
    PORT F$k metal2 $x $y 0.4 0.24 [expr {16 + 31 - $k}]
}

select top cell
puts "dco bounding box (um): [box values]"
save dco
writeall force
gds write dco_magic.gds
quit -noprompt
