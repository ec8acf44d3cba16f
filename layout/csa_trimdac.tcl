# ---------------------------------------------------------------------------
# csa_trimdac.tcl  layout of the 5-bit trim DAC
# ---------------------------------------------------------------------------
# Coordinates are in um from the array's lower-left corner; the offset ox, oy
# puts the block's lower-left corner at the origin.

namespace eval csa_trimdac {
    # unit cell: a stack of three 16 um fingers (xs its centre, xm its mid
    # diffusion) and the switch pair at xp
    variable wu 51.99
    variable hu 3.6
    variable xs 24.76
    variable xm 49.195
    variable xp 50.655
    variable yo 2.65
    variable lane {-0.98 -1.45 -1.92 -2.39}

    # array: 3 x 19 units in a ring of dummies; the east column is a narrow
    # edge dummy, one 16 um finger wide, since a full column would take the
    # block past the core's 250 um width budget
    variable ncol 5
    variable nrow 21
    variable we 17.0

    # bus x in an active column
    # The fold buses run in met3 over the switch pair's outer diffusions and
    # drop onto them by a via stack, so no select lane runs beside a fold;
    # those diffusions carry met1 only under the stack (viadrn 40).
    variable bus
    array set bus [list \
        vdd 0.325 enb 2 selb0 4 sela0 6 selb1 8 sela1 10 selb2 12 sela2 14 \
        selb3 16 sela3 18 selb4 20 sela4 22 ib 24 \
        folda [expr {$xp - 0.94}] foldb [expr {$xp + 0.94}]]

    # tracks
    variable north {ib 78.4 folda 78.9 foldb 79.4}
    variable south {enb -2.6 selb0 -3.1 sela0 -3.6 selb1 -4.1 sela1 -4.6
        selb2 -5.1 sela2 -5.6 selb3 -6.1 sela3 -6.6 selb4 -7.1 sela4 -7.6}

    # rings (centre lines); their east sides follow the edge column
    variable nring {-1.2 -1.2 226.16 76.8}
    variable pring {-3.5 -15.3 228.46 80.8}

    # logic row: p devices over n devices, a column of each gate's pair
    # 2.4 um apart; a bit's slice holds the NAND for selb, the inverter, the
    # trim pin's diode and the NAND for sela. Slices stand where no column
    # bus comes down, so bits 3 and 4 sit east of the first active column's.
    variable yp -9.8
    variable yn -13.0
    variable pitch 2.4
    variable xen 1.0
    variable slices {6.0 20.4 34.8 76.0 90.4}
    # en rises to the block's north edge in the west dummy column
    variable xenn 30.0

    # block offset
    variable ox 4.075
    variable oy 16.9

    # Active units, top row first: 4 3 2 1 0 bits, O offset unit (xu31),
    # R reference, D dummy. Bits 1 to 4 and 16 reference units are
    # point-symmetric about the centre unit, which is bit 0; the other three
    # reference units stand round it with their centroid on it.
    variable map {
        3D4 R4R 4R3 R24 14R 3R4 43R R42 ROD
        D0R
        DRD 24R R34 4R3 R41 42R 3R4 R4R 4D3
    }
}

# paint a box, um
proc csa_trimdac::rect {layer x1 y1 x2 y2} {
    variable ox
    variable oy
    set c {}
    foreach v [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]] {
        lappend c [format %.3fum [expr {round($v * 200) / 200.0}]]
    }
    box values {*}$c
    paint $layer
}

# square centred on x y
proc csa_trimdac::sq {layer x y a} {
    set h [expr {$a / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias with their pads
proc csa_trimdac::mcon {x y} {
    sq m1 $x $y 0.35
    sq mcon $x $y 0.17
}
proc csa_trimdac::via1 {x y} {
    sq m1 $x $y 0.32
    sq m2 $x $y 0.32
    sq via1 $x $y 0.26
}
proc csa_trimdac::via2 {x y} {
    sq m2 $x $y 0.38
    sq m3 $x $y 0.34
    sq via2 $x $y 0.28
}
proc csa_trimdac::via3 {x y} {
    sq m3 $x $y 0.38
    sq m4 $x $y 0.34
    sq via3 $x $y 0.32
}

# via on a minimum-length device's contact, narrow across the gate
proc csa_trimdac::vsd {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    sq via1 $x $y 0.26
}

# met1 to met3
proc csa_trimdac::stack {x y} {
    via1 $x $y
    via2 $x $y
}

# kit device with its origin at x y
proc csa_trimdac::dev {name gen x y args} {
    variable ox
    variable oy
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [expr {$x + $ox}]um [expr {$y + $oy}]um
    identify $name
    select clear
}

# logic column: p device at yp over n device at yn on one gate; d = 1
# puts the drains west, -1 east; the p source is tied to its ring, the n
# source when tien is 1; each ring is tied, the p ring by a stub to the
# row's bar, the n ring down to the substrate ring
proc csa_trimdac::col {np nn x d tien} {
    variable yp
    variable yn
    variable pring
    set ys [expr {[lindex $pring 1] + 0.135}]
    dev $np sky130_fd_pr__pfet_01v8 $x $yp w 0.42 l 0.15 nf 1
    dev $nn sky130_fd_pr__nfet_01v8 $x $yn w 0.42 l 0.15 nf 1
    set s1 [expr {$x + 0.135 * $d}]
    set s2 [expr {$x + 0.875 * $d}]
    rect li $s1 [expr {$yp - 0.085}] $s2 [expr {$yp + 0.085}]
    if {$tien} { rect li $s1 [expr {$yn - 0.085}] $s2 [expr {$yn + 0.085}] }
    # spare gate pads to minimum area
    rect m1 [expr {$x - 0.145}] [expr {$yp + 0.415}] [expr {$x + 0.145}] [expr {$yp + 0.75}]
    rect m1 [expr {$x - 0.145}] [expr {$yn - 0.7}] [expr {$x + 0.145}] [expr {$yn - 0.37}]
    # ring ties
    set xt [expr {$x + 0.5 * $d}]
    mcon $xt [expr {$yp + 1.04}]
    rect m1 [expr {$xt - 0.175}] [expr {$yp + 1.04}] [expr {$xt + 0.175}] [expr {$yp + 1.44}]
    mcon $xt [expr {$yn - 0.995}]
    rect m1 [expr {$xt - 0.16}] $ys [expr {$xt + 0.16}] [expr {$yn - 0.995}]
    # gate strip between the two
    rect m1 [expr {$x - 0.145}] [expr {$yn + 0.5}] [expr {$x + 0.145}] [expr {$yp - 0.5}]
}

# tap ring on a centre-line rectangle
proc csa_trimdac::ring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        set v [expr {$a == $c}]
        foreach {layer lo hi} {
            $diff -0.45 0.45  li -0.3 0.3  $cont -0.3 -0.13  mcon 0.05 0.22  m1 -0.04 0.31
        } {
            set layer [subst $layer]
            set e [expr {$layer eq "m1" || $layer eq "li" ? 0.3 : ($layer eq $diff ? 0.45 : 0.2)}]
            if {$v} {
                rect $layer [expr {$a + $lo}] [expr {$b - $e}] [expr {$a + $hi}] [expr {$d + $e}]
            } else {
                rect $layer [expr {$a - $e}] [expr {$b + $lo}] [expr {$c + $e}] [expr {$b + $hi}]
            }
        }
    }
}

# pin: met3 pad on a met2 riser
proc csa_trimdac::pin {name x y} {
    variable ox
    variable oy
    via2 $x $y
    sq m3 $x $y 0.6
    box values [expr {$x + $ox - 0.3}]um [expr {$y + $oy - 0.3}]um [expr {$x + $ox + 0.3}]um [expr {$y + $oy + 0.3}]um
    label $name c m3
    port make
    set ::pin_at(csa_trimdac,$name) [list [expr {$x + $ox}] [expr {$y + $oy}]]
}

# draw a subcell in its own coordinates: body runs in the caller's scope
# with the block offset set aside
proc csa_trimdac::subcell {name body} {
    variable ox
    variable oy
    lassign [list $ox $oy] sox soy
    set ox 0
    set oy 0
    load $name
    uplevel 1 $body
    set ox $sox
    set oy $soy
}

# ---------------------------------------------------------------------------
# unit cell: source stack, switch pair, mid node, drops to the lanes
# ---------------------------------------------------------------------------
proc csa_trimdac::unit {} {
    variable wu
    variable hu
    variable xs
    variable xm
    variable xp
    variable yo
    variable lane
    subcell csa_trimdac_unit {
        # the source: three series fingers, vdd | t1 | t2 | mid
        dev src sky130_fd_pr__pfet_01v8 $xs $yo w 1 l 16 nf 3 guard 0 botc 0
        dev sw sky130_fd_pr__pfet_01v8 $xp $yo w 1 l 0.5 nf 2 guard 0 botc 0 viadrn 40
        rect nwell 0 0 $wu $hu

        # gate bridges over the two inner diffusions
        foreach dx {-8.145 8.145} {
            rect m1 [expr {$xs + $dx - 0.2}] [expr {$yo + 0.525}] [expr {$xs + $dx + 0.2}] [expr {$yo + 0.755}]
        }

        # mid: li loop under the a contact
        set l0 [expr {$yo - 1.06}]
        set l1 [expr {$yo - 0.89}]
        rect li [expr {$xm - 0.085}] $l0 [expr {$xm + 0.085}] [expr {$yo - 0.6}]
        rect li [expr {$xp - 0.085}] $l0 [expr {$xp + 0.085}] [expr {$yo - 0.6}]
        rect li [expr {$xm - 0.085}] $l0 [expr {$xp + 0.085}] $l1

        # well tap under the lanes, tied by li to the source
        # The ring alone leaves the middle rows beyond the 15 um latch-up reach (LU.3).
        set xt [expr {$xm - 3.105}]
        rect nsd 1.0 [expr {$yo - 1.75}] [expr {$xt + 0.2}] [expr {$yo - 1.25}]
        rect nsc 1.2 [expr {$yo - 1.585}] $xt [expr {$yo - 1.415}]
        rect li 0.24 [expr {$yo - 1.6}] $xt [expr {$yo - 1.4}]
        rect li 0.24 [expr {$yo - 1.6}] 0.41 [expr {$yo - 0.6}]

        # gate drops to the sela and selb lanes; the array draws the a and b
        # drops where a unit needs them
        foreach {x1 k} [list [expr {$xp - 0.48}] 1 [expr {$xp + 0.31}] 2] {
            rect m1 $x1 [expr {$yo + [lindex $lane $k] - 0.13}] [expr {$x1 + 0.17}] [expr {$yo + 0.6}]
        }
    }
}

# ---------------------------------------------------------------------------
# edge dummy: the first 16 um finger of a unit's source, which is what the
# east units' switches face in a full column; every terminal on vdd
# ---------------------------------------------------------------------------
proc csa_trimdac::edge {} {
    variable we
    variable hu
    variable yo
    variable lane
    subcell csa_trimdac_edge {
        dev stub sky130_fd_pr__pfet_01v8 8.47 $yo w 1 l 16 nf 1 guard 0 botc 0
        rect nwell 0 0 $we $hu
        # gate on the vdd diffusion
        rect m1 0.165 [expr {$yo - 0.34}] 0.6 [expr {$yo + 0.755}]
        # far diffusion to the vdd diffusion along the first lane
        set yl [expr {$yo + [lindex $lane 0]}]
        rect m1 0.21 [expr {$yl - 0.13}] 16.73 [expr {$yl + 0.13}]
        rect m1 0.21 $yl 0.44 [expr {$yo - 0.6}]
        rect m1 16.5 $yl 16.73 [expr {$yo - 0.6}]
    }
}

# ---------------------------------------------------------------------------
# centroids of the map, printed into the log
# ---------------------------------------------------------------------------
proc csa_trimdac::centroids {} {
    variable map
    variable wu
    variable hu
    set n [llength $map]
    set m [string length [lindex $map 0]]
    foreach t {4 3 2 1 0 R O} {
        lassign {0 0 0} k sx sy
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $m} {incr j} {
                if {[string index [lindex $map $i] $j] ne $t} continue
                incr k
                set sx [expr {$sx + ($j - ($m - 1) / 2.0) * $wu}]
                set sy [expr {$sy + (($n - 1) / 2.0 - $i) * $hu}]
            }
        }
        set name [expr {$t eq "R" ? "reference" : ($t eq "O" ? "offset unit" : "bit $t")}]
        puts [format "csa_trimdac: centroid of %-11s x %+8.3f um, y %+8.3f um from the array centre (%2d units)" \
                  $name [expr {$sx / $k}] [expr {$sy / $k}] $k]
    }
}

# ---------------------------------------------------------------------------
# the DAC
# ---------------------------------------------------------------------------
proc csa_trimdac_draw {} {
    namespace eval csa_trimdac {
        unit
        edge
        centroids
        load csa_trimdac

        # --- unit array
        set rows [lreverse $map]
        for {set r 0} {$r < $nrow} {incr r} {
            for {set c 0} {$c < $ncol} {incr c} {
                set x [expr {$c * $wu}]
                set y [expr {$r * $hu}]
                if {$r == 0 || $c == 0 || $r == $nrow - 1 || $c == $ncol - 1} {
                    set t D
                } else {
                    set t [string index [lindex $rows [expr {$r - 1}]] [expr {$c - 1}]]
                }
                if {$c == $ncol - 1} {
                    # the narrow edge column, tied to vdd through its bus
                    getcell csa_trimdac_edge child 0 0 parent [expr {$x + $ox}]um [expr {$y + $oy}]um
                    select clear
                    via1 [expr {$x + $bus(vdd)}] [expr {$y + $yo - 0.18}]
                    continue
                }
                getcell csa_trimdac_unit child 0 0 parent [expr {$x + $ox}]um [expr {$y + $oy}]um
                select clear

                # lane nets: a sela selb b
                switch -- $t {
                    D {set nets {vdd vdd vdd vdd}}
                    R {set nets {ib enb vdd ib}}
                    O {set nets {folda vdd enb foldb}}
                    default {set nets [list folda sela$t selb$t foldb]}
                }
                # a fold bus drops straight onto its diffusion; other nets
                # reach a and b through a drop and a lane
                set ends [list [expr {$xp - 0.675}] [expr {$xp - 0.31}] [expr {$xp + 0.48}] [expr {$xp + 0.905}]]
                foreach net $nets yl $lane xe $ends k {0 1 2 3} {
                    set bx [expr {$x + $bus($net)}]
                    set yy [expr {$y + $yo + $yl}]
                    if {$net eq "folda" || $net eq "foldb"} {
                        via1 $bx [expr {$y + $yo - 0.18}]
                        via2 $bx [expr {$y + $yo - 0.18}]
                        continue
                    }
                    if {$k == 0 || $k == 3} {
                        rect m1 [expr {$x + $xe - 0.23}] [expr {$yy - 0.13}] [expr {$x + $xe}] [expr {$y + $yo}]
                    }
                    rect m1 [expr {$bx - 0.16}] [expr {$yy - 0.13}] [expr {$x + $xe}] [expr {$yy + 0.13}]
                    via1 $bx $yy
                }
                # source to vdd
                via1 [expr {$x + $bus(vdd)}] [expr {$y + $yo - 0.18}]
                if {$t eq "D"} {
                    # gate, top and mid tied to vdd too
                    rect m1 [expr {$x + 0.165}] [expr {$y + $yo - 0.34}] [expr {$x + 0.6}] [expr {$y + $yo + 0.755}]
                    set yl [expr {$y + $yo + [lindex $lane 0]}]
                    foreach xd [list [expr {$xs - 8.145}] [expr {$xs + 8.145}] $xm] {
                        rect m1 [expr {$x + $xd - 0.115}] $yl [expr {$x + $xd + 0.115}] [expr {$y + $yo - 0.6}]
                    }
                } else {
                    via1 [expr {$x + $bus(ib)}] [expr {$y + $yo + 0.64}]
                }
            }
        }

        # --- n-well and its tap ring
        lassign $nring nx1 ny1 nx2 ny2
        rect nwell [expr {$nx1 - 0.75}] [expr {$ny1 - 0.75}] [expr {$nx2 + 0.75}] [expr {$ny2 + 0.75}]
        ring nsd nsc {*}$nring
        set vn [expr {$ny2 + 0.135}]
        set vs [expr {$ny1 + 0.135}]

        # --- column buses
        set top [expr {$nrow * $hu}]
        for {set c 0} {$c < $ncol} {incr c} {
            set x0 [expr {$c * $wu}]
            set bx [expr {$x0 + $bus(vdd)}]
            rect m2 [expr {$bx - 0.13}] $vs [expr {$bx + 0.13}] $vn
            via1 $bx $vs
            via1 $bx $vn
            if {$c == 0 || $c == $ncol - 1} continue
            foreach {net y} $north {
                set bx [expr {$x0 + $bus($net)}]
                if {$net eq "ib"} {
                    rect m2 [expr {$bx - 0.13}] 0 [expr {$bx + 0.13}] $y
                } else {
                    rect m3 [expr {$bx - 0.15}] 0 [expr {$bx + 0.15}] $y
                    via2 $bx $y
                }
                via1 $bx $y
            }
            foreach {net y} $south {
                set bx [expr {$x0 + $bus($net)}]
                rect m2 [expr {$bx - 0.13}] $y [expr {$bx + 0.13}] $top
                via1 $bx $y
            }
        }

        # --- north tracks
        # folda runs 1.5 um short in its three buses and 0.5 um long in its
        # riser; its track is 1 um longer so both nets have the same length.
        set c1 $wu
        set c3 [expr {($ncol - 2) * $wu}]
        array set north_at $north
        set ya $north_at(folda)
        set yb $north_at(foldb)
        set yi $north_at(ib)
        rect m1 [expr {$c1 + $bus(folda) - 0.66}] [expr {$ya - 0.13}] [expr {$c3 + $bus(folda) + 0.66}] [expr {$ya + 0.13}]
        rect m1 [expr {$c1 + $bus(foldb) - 0.16}] [expr {$yb - 0.13}] [expr {$c3 + $bus(foldb) + 0.16}] [expr {$yb + 0.13}]
        rect m1 [expr {$c1 + $bus(ib) - 0.16}] [expr {$yi - 0.13}] [expr {($ncol - 1) * $wu + $we / 2.0 + 3.1}] [expr {$yi + 0.13}]

        # --- p-substrate tap ring
        lassign $pring px1 py1 px2 py2
        ring psd psc {*}$pring

        # --- north pins
        set yt 81.9
        foreach {net x y0} [list vss 12 [expr {$py2 + 0.135}] vdd 20 $vn \
                ib [expr {2 * $wu + 29.2}] $yi folda [expr {2 * $wu + 30.8}] $ya foldb [expr {2 * $wu + 31.8}] $yb] {
            if {$net in {vdd vss}} {
                # supply straps 2 um wide, a row of vias at each end
                foreach dx {-0.75 -0.25 0.25 0.75} { via1 [expr {$x + $dx}] $y0 }
                rect m2 [expr {$x - 1.0}] [expr {$y0 - 0.16}] [expr {$x + 1.0}] [expr {$yt + 0.3}]
                foreach dx {-0.75 -0.25 0.25 0.75} { via2 [expr {$x + $dx}] $yt }
                rect m3 [expr {$x - 1.0}] [expr {$yt - 0.3}] [expr {$x + 1.0}] [expr {$yt + 0.3}]
            } else {
                via1 $x $y0
                rect m2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $yt
            }
            pin $net $x $yt
        }

        # --- gate line capacitor over the east edge column
        # 1.5 um east of the column's centre, clear of the fold buses' met3 (capm.11)
        set cx [expr {($ncol - 1) * $wu + $we / 2.0 + 1.5}]
        dev cgate sky130_fd_pr__cap_mim_m3_1 $cx 68.5 w 16 l 16
        # top plate: met4 out, landing 1.4 um clear of the capacitor
        rect m4 [expr {$cx - 0.4}] 76.0 [expr {$cx + 0.4}] 78.45
        via3 $cx 78.25
        rect m3 [expr {$cx - 0.25}] 77.95 [expr {$cx + 1.05}] 78.7
        via2 [expr {$cx + 0.75}] 78.4
        rect m2 [expr {$cx + 0.56}] 78.2 [expr {$cx + 1.5}] 78.6
        via1 [expr {$cx + 1.25}] $yi
        # bottom plate to the ring
        via2 [expr {$cx + 8.0}] 76.2
        rect m2 [expr {$cx + 7.87}] 76.2 [expr {$cx + 8.13}] $vn
        via1 [expr {$cx + 8.0}] $vn

        # --- logic row
        array set south_at $south
        set ys [expr {$py1 + 0.135}]
        set yg [expr {($yp + $yn) / 2.0 - 0.1}]
        set last [expr {[lindex $slices end] + 5 * $pitch}]

        # en: pin, diode, inverter to the enb track, line along the row and
        # up to the north pin
        set x $xen
        col eninvp eninvn $x 1 1
        vsd [expr {$x - 0.22}] $yp
        vsd [expr {$x - 0.22}] $yn
        set yt $south_at(enb)
        rect m2 [expr {$x - 0.35}] [expr {$yn - 0.16}] [expr {$x - 0.09}] $yt
        via1 [expr {$x - 0.22}] $yt
        rect m1 [expr {$x - 0.38}] [expr {$yt - 0.13}] [expr {$c3 + $bus(enb) + 0.16}] [expr {$yt + 0.13}]
        via1 [expr {$x + 0.5}] [expr {$yp + 1.44}]
        rect m2 [expr {$x + 0.37}] [expr {$yp + 1.44}] [expr {$x + 0.63}] $vs
        via1 [expr {$x + 0.5}] $vs
        rect m1 [expr {$x - 0.145}] [expr {$yg - 0.13}] [expr {$x + 1.46}] [expr {$yg + 0.13}]
        set xg [expr {$x + 1.3}]
        stack $xg $yg
        pin en $xg -16.6
        rect m3 [expr {$xg - 0.2}] -16.6 [expr {$xg + 0.2}] $yg
        set xd [expr {$x + 2.7}]
        dev danten sky130_fd_pr__diode_pw2nd_05v5 $xd $yn w 0.45 l 0.45
        stack $xd $yn
        rect m3 [expr {$xg - 0.2}] [expr {$yn - 0.2}] [expr {$xd + 0.17}] [expr {$yn + 0.2}]
        rect m3 [expr {$xg - 0.2}] [expr {$yg - 0.2}] [expr {$last + 1.5}] [expr {$yg + 0.2}]
        rect m3 [expr {$xenn - 0.2}] $yg [expr {$xenn + 0.2}] 81.9
        via2 $xenn 81.9
        sq m3 $xenn 81.9 0.6
        set ::pin_at(csa_trimdac,en_north) [list [expr {$xenn + $ox}] [expr {81.9 + $oy}]]

        # bits
        for {set k 0} {$k < 5} {incr k} {
            set xa [lindex $slices $k]
            set xb [expr {$xa + $pitch}]
            set xc [expr {$xa + 2 * $pitch}]
            set xe [expr {$xa + 4 * $pitch}]
            set xf [expr {$xa + 5 * $pitch}]
            set xd [expr {$xc + 2.7}]
            # nets: selb on the west pair, sela on the east pair, each NAND's
            # series node beside its output's drains
            col nbp${k}b nbn${k}b $xa -1 1
            col nbp${k}a nbn${k}a $xb -1 0
            col invp$k invn$k $xc 1 1
            col nap${k}a nan${k}a $xe 1 0
            col nap${k}b nan${k}b $xf 1 1
            # selb: drains, series node nb, riser to its track
            foreach xx [list $xa $xb] { vsd [expr {$xx + 0.22}] $yp }
            vsd [expr {$xa + 0.22}] $yn
            vsd [expr {$xb + 0.22}] $yn
            vsd [expr {$xb - 0.22}] $yn
            rect m2 [expr {$xa + 0.09}] [expr {$yp - 0.13}] [expr {$xb + 0.35}] [expr {$yp + 0.13}]
            rect m2 [expr {$xa + 0.09}] [expr {$yn - 0.13}] [expr {$xb - 0.09}] [expr {$yn + 0.13}]
            set yt $south_at(selb$k)
            rect m2 [expr {$xb + 0.09}] [expr {$yn - 0.16}] [expr {$xb + 0.35}] $yt
            via1 [expr {$xb + 0.22}] $yt
            rect m1 [expr {min($xb + 0.06, $c1 + $bus(selb$k) - 0.16)}] [expr {$yt - 0.13}] \
                   [expr {$c3 + $bus(selb$k) + 0.16}] [expr {$yt + 0.13}]
            # sela: drains, series node na, riser to its track
            foreach xx [list $xe $xf] { vsd [expr {$xx - 0.22}] $yp }
            vsd [expr {$xe - 0.22}] $yn
            vsd [expr {$xe + 0.22}] $yn
            vsd [expr {$xf - 0.22}] $yn
            rect m2 [expr {$xe - 0.35}] [expr {$yp - 0.13}] [expr {$xf - 0.09}] [expr {$yp + 0.13}]
            rect m2 [expr {$xe + 0.09}] [expr {$yn - 0.13}] [expr {$xf - 0.09}] [expr {$yn + 0.13}]
            set yt $south_at(sela$k)
            rect m2 [expr {$xe - 0.35}] [expr {$yn - 0.16}] [expr {$xe - 0.09}] $yt
            via1 [expr {$xe - 0.22}] $yt
            rect m1 [expr {min($xe - 0.38, $c1 + $bus(sela$k) - 0.16)}] [expr {$yt - 0.13}] \
                   [expr {$c3 + $bus(sela$k) + 0.16}] [expr {$yt + 0.13}]
            # trimb: inverter drains to the selb NAND's gate
            vsd [expr {$xc - 0.22}] $yp
            vsd [expr {$xc - 0.22}] $yn
            rect m2 [expr {$xc - 0.35}] [expr {$yn - 0.16}] [expr {$xc - 0.09}] [expr {$yp + 0.16}]
            rect m1 [expr {$xb - 0.145}] [expr {$yg - 0.13}] [expr {$xb + 1.46}] [expr {$yg + 0.13}]
            via1 [expr {$xb + 1.3}] $yg
            rect m2 [expr {$xb + 1.14}] [expr {$yg - 0.13}] [expr {$xc - 0.09}] [expr {$yg + 0.13}]
            # trim: pin, diode, gates of the inverter and the sela NAND
            rect m1 [expr {$xc - 0.145}] [expr {$yg - 0.13}] [expr {$xe + 0.145}] [expr {$yg + 0.13}]
            set xg [expr {$xc + 1.3}]
            via1 $xg $yg
            rect m2 [expr {$xg - 0.13}] -16.6 [expr {$xg + 0.13}] $yg
            pin trim$k $xg -16.6
            dev dant$k sky130_fd_pr__diode_pw2nd_05v5 $xd $yn w 0.45 l 0.45
            via1 $xd $yn
            rect m2 [expr {$xg - 0.13}] [expr {$yn - 0.13}] [expr {$xd + 0.13}] [expr {$yn + 0.13}]
            # en: gates of both NANDs' lower devices up to the line
            foreach xx [list $xa $xf] {
                rect m1 [expr {$xx - 0.145}] [expr {$yg - 0.13}] [expr {$xx + 1.46}] [expr {$yg + 0.13}]
                stack [expr {$xx + 1.3}] $yg
            }
            # p rings joined over the row, one riser to the n-ring
            rect m1 [expr {$xa - 0.66}] [expr {$yp + 1.31}] [expr {$xf + 0.66}] [expr {$yp + 1.57}]
            via1 $xd [expr {$yp + 1.44}]
            rect m2 [expr {$xd - 0.13}] [expr {$yp + 1.44}] [expr {$xd + 0.13}] $vs
            via1 $xd $vs
        }
        # one n-well under each run of p devices
        rect nwell [expr {$xen - 1.055}] [expr {$yp - 1.305}] [expr {[lindex $slices 2] + 5 * $pitch + 1.055}] [expr {$yp + 1.305}]
        rect nwell [expr {[lindex $slices 3] - 1.055}] [expr {$yp - 1.305}] [expr {$last + 1.055}] [expr {$yp + 1.305}]
    }
}

if {![info exists ::csa_core_build]} {
    csa_trimdac_draw
    file mkdir build/layout
    gds write build/layout/csa_trimdac.gds
    quit -noprompt
}
