# ---------------------------------------------------------------------------
# csa_opamp.tcl  folded-cascode op-amp, devices in ringed rows
# ---------------------------------------------------------------------------

namespace eval opamp {
    variable dev   {p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt n sky130_fd_pr__nfet_01v8}
    variable trk   {}
    variable ring  {}
    variable tpitch 0.7
}

# snap to the 5 nm grid
proc opamp::g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc opamp::r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# square via centred on x y; vr a w x h one, which Magic cuts as an array
proc opamp::v {layer x y s} { vr $layer $x $y $s $s }

proc opamp::vr {layer x y w h} {
    set a [expr {$w / 2.0}]
    set b [expr {$h / 2.0}]
    r $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

# kit device, its origin put at x y. gencell places a cell by its corner,
# which moves with the device's options, so it is placed again by origin.
proc opamp::place {name type x y args} {
    variable dev
    box 0 0 0 0
    magic::gencell sky130::[dict get $dev $type] $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent [g $x]um [g $y]um
    identify $name
    select clear
}

# tap strip on its centre line: tap and li wider than the contact (licon.7, li.5)
proc opamp::tap {kind x1 y1 x2 y2} {
    set d [expr {$kind eq "n" ? "nsd" : "psd"}]
    set c [expr {$kind eq "n" ? "nsc" : "psc"}]
    foreach {t h} [list $d 0.205 li 0.165 $c 0.085] {
        r $t [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
}

proc opamp::tapring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 $y1
    tap $kind $x1 $y2 $x2 $y2
    tap $kind $x1 $y1 $x1 $y2
    tap $kind $x2 $y1 $x2 $y2
}

proc opamp::uniq {l} {
    set o {}
    foreach e $l { if {[lsearch -exact $o $e] < 0} { lappend o $e } }
    return $o
}

# A group: units in sub-rows (south first) inside one ring, its tracks
# led out to the bundle on side e or w.
# unit: name type w l nf {strip nets} {gate nets}
proc opamp::group {side rnet x0 yr0 subrows} {
    variable trk
    variable ring
    variable tpitch
    set kind [expr {[string index [lindex $subrows 0 0 1] 0] eq "p" ? "n" : "p"}]
    set cur $yr0
    set xmax $x0
    set mytrk {}
    set bars {}
    foreach units $subrows {
        if {$cur != $yr0} {
            # tap bar between sub-rows (LU.3)
            lappend bars [expr {$cur + 0.5}]
            set cur [expr {$cur + 1.0}]
        }
        # tracks under the row: ring net first
        set bn [list $rnet]
        set gn {}
        foreach u $units {
            lappend bn {*}[lindex $u 5]
            lappend gn {*}[lindex $u 6]
        }
        set bn [uniq $bn]
        set gn [uniq $gn]
        set i 0
        foreach n $bn {
            set ty($n) [expr {$cur + 0.8 + $i * $tpitch}]
            lappend mytrk [list $n $ty($n)]
            incr i
        }
        set yd0 [expr {$cur + 0.8 + ($i - 1) * $tpitch + 0.8}]
        # devices, diffusion bottoms aligned
        set x $x0
        set ptop 0
        set gl {}
        foreach u $units {
            lassign $u name type w l nf sn gnets
            set p [expr {$l + 0.29}]
            set dw [expr {$nf * $p + 0.29}]
            # Strip and gate-contact offsets are those the kit's generator
            # draws with gate contacts on top only; DRC and LVS show a change.
            if {[string index $type 0] eq "p"} {
                set s 0.18; set a 0.205
            } else {
                set s 0.155; set a 0.16
            }
            set ox [expr {$x + $dw / 2.0}]
            set oy [expr {$yd0 + $w / 2.0 + $s}]
            place $name $type $ox $oy w $w l $l nf $nf guard 0 topc 1 botc 0
            # strips down to their tracks
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [expr {$ox + ($k - $nf / 2.0) * $p}]
                set yt $ty([lindex $sn $k])
                r met1 [expr {$sx - 0.115}] [expr {$yt - 0.16}] [expr {$sx + 0.115}] [expr {$yd0 + 0.2}]
                v via1 $sx $yt 0.32
            }
            set pt [expr {$yd0 + $w + $a + 0.23}]
            if {$pt > $ptop} { set ptop $pt }
            for {set k 0} {$k < $nf} {incr k} {
                lappend gl [list [expr {$ox + ($k - $nf / 2.0 + 0.5) * $p}] [expr {$pt - 0.2}] [lindex $gnets $k]]
            }
            set x [expr {$x + $dw + 0.6}]
        }
        set x [expr {$x - 0.6}]
        if {$x > $xmax} { set xmax $x }
        # gates up to their tracks
        set i 0
        foreach n $gn {
            set gy($n) [expr {$ptop + 0.6 + $i * $tpitch}]
            lappend mytrk [list $n $gy($n)]
            incr i
        }
        foreach gg $gl {
            lassign $gg gx y0 n
            r met1 [expr {$gx - 0.15}] $y0 [expr {$gx + 0.15}] [expr {$gy($n) + 0.16}]
            v via1 $gx $gy($n) 0.32
        }
        set cur [expr {$ptop + 0.6 + ($i - 1) * $tpitch + 0.2}]
        array unset ty
        array unset gy
    }
    set yr1 [expr {$cur + 0.6}]
    set xl [expr {$x0 - 1.0}]
    set xr [expr {$xmax + 1.0}]
    tapring $kind $xl $yr0 $xr $yr1
    foreach yb $bars { tap $kind $xl $yb $xr $yb }
    if {$kind eq "n"} {
        r nwell [expr {$xl - 0.4}] [expr {$yr0 - 0.4}] [expr {$xr + 0.4}] [expr {$yr1 + 0.4}]
    }
    # tracks across the ring; ring tied where its net crosses
    foreach t $mytrk {
        lassign $t n y
        r met2 [expr {$xl - 0.3}] [expr {$y - 0.16}] [expr {$xr + 0.3}] [expr {$y + 0.16}]
        if {$n eq $rnet} {
            foreach xx [list $xl $xr] {
                v mcon $xx $y 0.32
                v via1 $xx $y 0.32
            }
        }
        lappend trk [list $n $y [expr {$xl - 0.3}] [expr {$xr + 0.3}] $side 0.32]
    }
    lappend ring [list $side $xl $yr0 $xr $yr1]
    return $yr1
}

# width of one sub-row of units, as group draws it
proc opamp::rowwidth {units} {
    set x 0.0
    foreach u $units {
        lassign $u - - - l nf
        set x [expr {$x + $nf * ($l + 0.29) + 0.29 + 0.6}]
    }
    return [expr {$x - 0.6}]
}

# MIM, bottom plate's lower-left at xb yg + 1.5, above the gap at yg; the
# plate nearer the bundle (side) steps down to the upper stub, the other to
# the lower one. Each hop is a two-by-two via array. The kit's generator
# stops at 30 um unless its limit is raised; neither the rules nor the
# model bound the plate.
proc opamp::cap {name s top bot xb yg side} {
    variable trk
    set cx [expr {$xb + $s / 2.0 + 0.93}]
    set yb [expr {$yg + 1.5}]
    place $name c $cx [expr {$yb + $s / 2.0 + 0.2}] w $s l $s wmax $s lmax $s
    set xe [expr {$cx + $s / 2.0 + 0.93}]
    set t0 [expr {$cx - $s / 2.0 - 0.535}]
    set t1 [expr {$cx + $s / 2.0 - 0.925}]
    set ytp [expr {$yb + 0.395}]
    if {$side eq "e"} {
        set xbt [expr {$xe - 1.0}]
        set xtt [expr {$t0 + 1.1}]
    } else {
        set xbt [expr {$xb + 1.0}]
        set xtt [expr {$t1 - 1.1}]
    }
    set yhi [expr {$yg + 0.6}]
    set ylo [expr {$yg - 0.6}]
    # bottom plate: met3 tab, via2 array
    r met3 [expr {$xbt - 0.6}] [expr {$yhi - 0.4}] [expr {$xbt + 0.6}] $yb
    v via2 $xbt $yhi 0.8
    # top plate: met4 tab, via3 and via2 arrays on a met3 pad
    r met4 [expr {$xtt - 0.6}] [expr {$ylo - 0.6}] [expr {$xtt + 0.6}] $ytp
    v via3 $xtt $ylo 0.8
    v met3 $xtt $ylo 1.2
    v via2 $xtt $ylo 0.8
    foreach {n x y} [list $bot $xbt $yhi $top $xtt $ylo] {
        r met2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        lappend trk [list $n $y [expr {$x - 0.4}] [expr {$x + 0.4}] $side 0.8]
    }
    return [expr {$yb + $s + 0.4}]
}

# gap centre between two rings stacked on one side
proc opamp::gap {ya yb} { return [expr {($ya + $yb) / 2.0}] }

proc opamp::draw {} {
    variable trk
    variable ring
    variable dev
    set trk {}
    set ring {}
    dict set dev c sky130_fd_pr__cap_mim_m3_1

    cellname create csa_opamp
    load csa_opamp

    # bundle columns: e takes the west (n-device) stack's tracks from the
    # west, w the east stack's from the east; a net on both sides has a
    # column in each, joined by a link under the bundle
    set half(e) {en enb vss vbn vb8 vcn ib out tail ya x folda foldb vdd}
    set half(w) {folda foldb ya x tail inp inn vdd}
    set links {ya x tail folda foldb}
    set supply {vdd vss}

    # rows start above the links and the south pins
    set y0 9.0
    set gp 2.5

    # west stack, east-aligned on the fold sinks
    # fold sinks: units ABBA, a dummy unit at each end
    set m3 {{xm3d1 n 9 18 1 {vss vss} {vss}}
            {xm3a1 n 9 18 1 {vss folda} {vbn}} {xm3b1 n 9 18 1 {vss foldb} {vbn}}
            {xm3b2 n 9 18 1 {foldb vss} {vbn}} {xm3a2 n 9 18 1 {folda vss} {vbn}}
            {xm3d2 n 9 18 1 {vss vss} {vss}}}
    set xw0 1.5
    set ys1 [group e vss $xw0 $y0 [list $m3]]
    set xe [expr {$xw0 + [rowwidth $m3]}]
    # cascodes, units ABBA with end dummies, beside the local n biases
    set a {folda ya folda ya folda}
    set b {foldb x foldb x foldb}
    set g4 {vcn vcn vcn vcn}
    # the en inverter's n half and the output pull-down at the west end
    set r2 [list {xeninvn n 0.42 0.15 1 {enb vss} {en}} \
        {xsdout n 2 0.5 1 {out vss} {enb}} \
        {xm4d1 n 8 1 1 {vss vss} {vss}} \
        [list xm4a1 n 8 1 4 $a $g4] [list xm4b1 n 8 1 4 $b $g4] \
        [list xm4b2 n 8 1 4 $b $g4] [list xm4a2 n 8 1 4 $a $g4] \
        {xm4d2 n 8 1 1 {vss vss} {vss}} \
        {xmnb  n 7   18 1 {vbn vss} {vbn}} \
        {xmnc  n 1.9 10 1 {vcn vss} {vcn}} \
        {xm8   n 3.5 1  4 {vss out vss out vss} {vb8 vb8 vb8 vb8}} \
        {xmn8d n 2   1  1 {vb8 vss} {vb8}}]
    set y2 [expr {$ys1 + $gp}]
    set ys2 [group e vss [expr {$xe - [rowwidth $r2]}] $y2 [list $r2]]
    # tail and local bias mirrors share ib, a dummy finger at each end; M7;
    # at the west end the en inverter's p half and the switches that lift
    # ib and x to vdd in shutdown
    set r3 {{xeninvp p 0.42 0.15 1 {enb vdd} {en}}
            {xsdib p 1 0.5 1 {ib vdd} {en}}
            {xsdx p 1 0.5 1 {x vdd} {en}}
            {xmb p 2 1 18 {vdd vdd tail vdd tail vdd ib vdd vbn vdd tail vdd tail vdd vb8 vdd vcn vdd vdd}
                          {vdd ib ib ib ib ib ib ib ib ib ib ib ib ib ib ib ib vdd}}
            {xm7 pl 17.6 1 10 {vdd out vdd out vdd out vdd out vdd out vdd} {x x x x x x x x x x}}}
    set y3 [expr {$ys2 + $gp}]
    set ys3 [group e vdd [expr {$xe - [rowwidth $r3]}] $y3 [list $r3]]
    # Cc west of the cascodes over the first gap, Cn west of M7 over the next
    cap xcc 33 foldb out [expr {$xw0 - 0.5}] [gap $ys1 $y2] e
    cap xcn 22 vcn vss [expr {$xw0 + 36.5}] [gap $ys2 $y3] e

    # bundle
    set x [expr {$xe + 1.0 + 0.3 + 1.0}]
    foreach s {e w} {
        foreach n $half($s) {
            set wc [expr {[lsearch $supply $n] >= 0 ? 2.0 : 0.4}]
            dict set cols $s $n [expr {$x + $wc / 2.0}]
            dict set cwid $s $n $wc
            set x [expr {$x + $wc + 0.4}]
        }
        set x [expr {$x + 1.2}]
    }
    set xe0 [expr {$x + 0.3 - 1.2 + 1.0}]

    # east stack, west-aligned: mirror load, units ABBA with a dummy finger
    # at each end; input pair ABBA over BAAB, a dummy finger at each end
    set yp1 [group w vdd [expr {$xe0 + 1.0}] $y0 {{
        {xm5 pl 16 8 10 {vdd vdd ya vdd x vdd x vdd ya vdd vdd}
                        {vdd ya ya ya ya ya ya ya ya vdd}}
    }}]
    set yp2 [expr {$yp1 + $gp}]
    group w tail [expr {$xe0 + 1.0}] $yp2 {
        {{xm1r1 p 15 1.5 10 {tail tail foldb tail folda tail folda tail foldb tail tail}
                            {tail inp inp inn inn inn inn inp inp tail}}}
        {{xm1r2 p 15 1.5 10 {tail tail folda tail foldb tail foldb tail folda tail tail}
                            {tail inn inn inp inp inp inp inn inn tail}}}
    }
    set xpr [lindex $ring end 3]
    # Cx east of the pair over the gap above the load
    cap xcx 10 x vdd [expr {$xpr + 2.5}] [gap $yp1 $yp2] w

    # tracks and stubs to their columns
    foreach n [concat $half(e) $half(w)] { set ylo($n) 1e9; set yhi($n) -1e9 }
    foreach s {e w} { foreach n $half($s) { set lo($s,$n) 1e9; set hi($s,$n) -1e9 } }
    foreach t $trk {
        lassign $t n y x1 x2 s w
        set c [dict get $cols $s $n]
        set wc [dict get $cwid $s $n]
        set h [expr {$w / 2.0}]
        if {$s eq "e"} {
            r met2 $x2 [expr {$y - $h}] [expr {$c + $wc / 2.0}] [expr {$y + $h}]
        } else {
            r met2 [expr {$c - $wc / 2.0}] [expr {$y - $h}] $x1 [expr {$y + $h}]
        }
        vr via1 $c $y [expr {max(0.32, $wc - 0.4)}] [expr {max(0.32, $w)}]
        set lo($s,$n) [expr {min($lo($s,$n), $y)}]
        set hi($s,$n) [expr {max($hi($s,$n), $y)}]
    }

    # links under the bundle, vdd last as a 2 um strap
    set yl 2.8
    foreach n [concat $links vdd] {
        set w [expr {$n eq "vdd" ? 2.0 : 0.32}]
        if {$n eq "vdd"} { set yl [expr {$yl - 0.16 + 0.4 + 1.0}] }
        set ce [dict get $cols e $n]
        set cw [dict get $cols w $n]
        r met2 [expr {$ce - [dict get $cwid e $n] / 2.0}] [expr {$yl - $w / 2.0}] \
               [expr {$cw + [dict get $cwid w $n] / 2.0}] [expr {$yl + $w / 2.0}]
        foreach s {e w} c [list $ce $cw] {
            vr via1 $c $yl [expr {max(0.32, [dict get $cwid $s $n] - 0.4)}] [expr {max(0.32, $w - 0.4)}]
            set lo($s,$n) [expr {min($lo($s,$n), $yl)}]
            set hi($s,$n) [expr {max($hi($s,$n), $yl)}]
        }
        set yl [expr {$yl + 0.7}]
    }

    # pins: south for the DAC's channel, north for the core's ports; pads
    # of the supplies 2 um square on via arrays
    set top -1e9
    foreach rg $ring { set top [expr {max($top, [lindex $rg 4])}] }
    set ytop [expr {$top + 1.6}]
    foreach {n s edge} {en e s folda e s foldb e s vss e s vdd e s inp w n inn w n out e n ib e n vss e n vdd w n} {
        set c [dict get $cols $s $n]
        set wc [dict get $cwid $s $n]
        set h [expr {$wc > 1.0 ? 2.0 : 0.8}]
        set y [expr {$edge eq "s" ? $h / 2.0 : $ytop - $h / 2.0}]
        set vw [expr {$wc > 1.0 ? 1.6 : 0.32}]
        vr via1 $c $y $vw [expr {$wc > 1.0 ? 1.6 : 0.32}]
        vr via2 $c $y [expr {max(0.4, $vw)}] [expr {max(0.4, $vw)}]
        r met3 [expr {$c - max(0.2, $wc / 2.0)}] [expr {$y - $h / 2.0}] [expr {$c + max(0.2, $wc / 2.0)}] [expr {$y + $h / 2.0}]
        set lo($s,$n) [expr {min($lo($s,$n), $y)}]
        set hi($s,$n) [expr {max($hi($s,$n), $y)}]
        set key [expr {$edge eq "n" && [lsearch $supply $n] >= 0 ? "${n}_top" : $n}]
        set ::pin_at(csa_opamp,$key) [list $c $y]
        if {$key eq $n} {
            box [g [expr {$c - max(0.2, $wc / 2.0)}]]um [g [expr {$y - $h / 2.0}]]um \
                [g [expr {$c + max(0.2, $wc / 2.0)}]]um [g [expr {$y + $h / 2.0}]]um
            label $n c met3
            port make
        }
    }

    # columns; folda and foldb of equal span on each side
    foreach s {e w} {
        foreach {a b} {folda foldb} {
            set lo($s,$a) [set lo($s,$b) [expr {min($lo($s,$a), $lo($s,$b))}]]
            set hi($s,$a) [set hi($s,$b) [expr {max($hi($s,$a), $hi($s,$b))}]]
        }
        foreach n $half($s) {
            set c [dict get $cols $s $n]
            set h [expr {[dict get $cwid $s $n] / 2.0}]
            r met1 [expr {$c - $h}] [expr {$lo($s,$n) - 0.2}] [expr {$c + $h}] [expr {$hi($s,$n) + 0.2}]
        }
    }
    # inner nets named for probes
    foreach n {tail vbn vb8 vcn ya x} {
        set s [expr {[lsearch $half(e) $n] >= 0 ? "e" : "w"}]
        set c [dict get $cols $s $n]
        set ym [expr {($lo($s,$n) + $hi($s,$n)) / 2.0}]
        box [g [expr {$c - 0.2}]]um [g $ym]um [g [expr {$c + 0.2}]]um [g [expr {$ym + 0.2}]]um
        label $n c met1
    }
    select clear
}

proc csa_opamp_draw {} { opamp::draw }

if {![info exists ::csa_core_build]} {
    csa_opamp_draw
    file mkdir build/layout
    gds write build/layout/csa_opamp.gds
    quit -noprompt
}
