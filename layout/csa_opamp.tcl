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

# square via centred on x y
proc opamp::v {layer x y s} {
    set h [expr {$s / 2.0}]
    r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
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

# A group: units in sub-rows (south first) inside one ring.
# unit: name type w l nf {strip nets} {gate nets}
proc opamp::group {gname rnet x0 yr0 subrows} {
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
        lappend trk [list $n $y [expr {$xl - 0.3}] [expr {$xr + 0.3}] $gname]
    }
    lappend ring [list $gname $xl $yr0 $xr $yr1]
    return $yr1
}

# MIM: plate bottom, top plate west and east
proc opamp::mim {name cx cy w l} {
    place $name c $cx $cy w $w l $l
    set yb [expr {$cy - $l / 2.0 - 0.2}]
    return [list $yb [expr {$cx - $w / 2.0 - 0.73}] [expr {$cx + $w / 2.0 - 0.925}]]
}

proc opamp::draw {} {
    variable trk
    variable ring
    variable dev
    set trk {}
    set ring {}
    dict set dev c sky130_fd_pr__cap_mim_m3_1

    cellname create csa_opamp
    load csa_opamp

    set west {tail vbn vb8 vcn ib inn inp vdd vss}
    set east {folda foldb ya x pa pb out}
    # rows, south to north, placed so that the pins sit on x = 0 and y = 0
    set x0 [expr {3.0 + 1.2 * [llength $west]}]
    set y [group nbias vss $x0 3.0 {{
        {xmnb  n 1.5  9  1 {vbn vss} {vbn}}
        {xmnc  n 1.25 10 1 {vcn vss} {vcn}}
        {xm8   n 3.5  1  4 {vss out vss out vss} {vb8 vb8 vb8 vb8}}
        {xmn8d n 2    1  1 {vb8 vss} {vb8}}
    }}]
    set y [group sink vss $x0 [expr {$y + 2.5}] {{
        {xm3   n 2.25 9  4 {folda vss foldb vss folda} {vbn vbn vbn vbn}}
    }}]
    set a {folda ya folda ya folda}
    set b {foldb x foldb x foldb}
    set g4 {vcn vcn vcn vcn}
    # cascodes: units ABBA, a dummy unit at each end
    set y [group casc vss $x0 [expr {$y + 2.5}] [list [list \
        {xm4d1 n 8 1 1 {vss vss} {vss}} \
        [list xm4a1 n 8 1 4 $a $g4] [list xm4b1 n 8 1 4 $b $g4] \
        [list xm4b2 n 8 1 4 $b $g4] [list xm4a2 n 8 1 4 $a $g4] \
        {xm4d2 n 8 1 1 {vss vss} {vss}}]]]
    # input pair: ABBA over BAAB, a dummy finger at each end
    set y [group pair tail $x0 [expr {$y + 2.5}] {
        {{xm1r1 p 10 1 10 {tail tail foldb tail folda tail folda tail foldb tail tail}
                          {tail inp inp inn inn inn inn inp inp tail}}}
        {{xm1r2 p 10 1 10 {tail tail folda tail foldb tail foldb tail folda tail tail}
                          {tail inn inn inp inp inp inp inn inn tail}}}
    }]
    # tail and local bias mirrors share ib; dummy finger at each end
    set y [group bias vdd $x0 [expr {$y + 2.5}] {{
        {xmb p 2 1 18 {vdd vdd tail vdd tail vdd ib vdd vbn vdd tail vdd tail vdd vb8 vdd vcn vdd vdd}
                      {vdd ib ib ib ib ib ib ib ib ib ib ib ib ib ib ib ib vdd}}
    }}]
    # load: M6 units ABBAABBA and M5 ABBA, each with end dummies; M7
    set a {ya pa ya pa ya}
    set b {x pb x pb x}
    set g6 {ya ya ya ya}
    set m6 [list {xm6d1 pl 14 0.5 1 {vdd vdd} {vdd}}]
    foreach {nm s} {a1 a b1 b b2 b a2 a a3 a b3 b b4 b a4 a} {
        lappend m6 [list xm6$nm pl 14 0.5 4 [set $s] $g6]
    }
    lappend m6 {xm6d2 pl 14 0.5 1 {vdd vdd} {vdd}}
    set y [group load vdd $x0 [expr {$y + 2.5}] [list $m6 {
        {xm5 pl 16 2 10 {vdd vdd pa vdd pb vdd pb vdd pa vdd vdd}
                        {vdd ya ya ya ya ya ya ya ya vdd}}
        {xm7 pl 16 1 10 {vdd out vdd out vdd out vdd out vdd out vdd}
                        {x x x x x x x x x x}}
    }]]

    # columns
    set xw 1e9
    set xe -1e9
    foreach rg $ring {
        lassign $rg - xl - xr -
        if {$xl < $xw} { set xw $xl }
        if {$xr > $xe} { set xe $xr }
    }
    set cx {}
    set i 0
    foreach n $west { dict set cx $n [expr {$xw - 1.5 - $i * 1.2}]; incr i }
    set i 0
    foreach n $east { dict set cx $n [expr {$xe + 1.5 + $i * 1.2}]; incr i }
    set xpin [expr {$xw - 1.5 - [llength $west] * 1.2 - 0.5}]
    set ypin 0.0

    # column spans
    foreach n [dict keys $cx] { set ylo($n) 1e9; set yhi($n) -1e9 }
    foreach t $trk {
        lassign $t n y x1 x2
        set c [dict get $cx $n]
        if {$y < $ylo($n)} { set ylo($n) $y }
        if {$y > $yhi($n)} { set yhi($n) $y }
        if {$c < $x1} {
            r met2 [expr {$c - 0.2}] [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
        } else {
            r met2 $x2 [expr {$y - 0.16}] [expr {$c + 0.2}] [expr {$y + 0.16}]
        }
        v via1 $c $y 0.32
    }

    # capacitors stacked east; each straddles a gap between rings, where
    # its two met2 stubs cross from the columns
    set gaps {}
    foreach rg [lrange $ring 0 end-1] { lappend gaps [expr {[lindex $rg 4] + 1.25}] }
    set xcap [expr {[dict get $cx [lindex $east end]] + 3.7}]
    set ycap 3.0
    foreach {nm w top bot} {xcn 22 vcn vss xcc 29 foldb out xcx 15.8 x vdd} {
        set h [expr {$w + 0.4}]
        foreach yg $gaps { if {$yg >= $ycap + 2.2} break }
        if {$yg > $ycap + $h - 2.2} { set ycap [expr {$yg + 2.2 - $h}] }
        set ccx [expr {$xcap + $w / 2.0 + 0.93}]
        lassign [mim $nm $ccx [expr {$ycap + $h / 2.0}] $w $w] yb m4l m4r
        set ycap [expr {$ycap + $h + 2.0}]
        foreach {net y} [list $top [expr {$yg + 0.6}] $bot [expr {$yg - 0.6}]] {
            if {$net eq $top} {
                # top plate on a met4 tab, down to a via pad clear of the bottom plate
                r met4 [expr {$xcap - 3.0}] [expr {$y - 0.4}] [expr {$m4l + 1.0}] [expr {$y + 0.4}]
                set tx [expr {$xcap - 2.6}]
                v via3 $tx $y 0.4
                v met3 $tx $y 0.8
            } else {
                # bottom plate tab on met3
                r met3 [expr {$xcap - 1.6}] [expr {$y - 0.4}] [expr {$xcap + 0.3}] [expr {$y + 0.4}]
                set tx [expr {$xcap - 1.2}]
            }
            v via2 $tx $y 0.4
            v met2 $tx $y 0.6
            set c [dict get $cx $net]
            r met2 $c [expr {$y - 0.16}] $tx [expr {$y + 0.16}]
            v via1 $c $y 0.32
            if {$y > $yhi($net)} { set yhi($net) $y }
            if {$y < $ylo($net)} { set ylo($net) $y }
        }
    }

    # south pins
    foreach n {vss vdd folda foldb} {
        set c [dict get $cx $n]
        set ylo($n) [expr {$ypin + 0.4}]
        v via1 $c $ylo($n) 0.32
        v via2 $c $ylo($n) 0.4
        r met3 [expr {$c - 0.4}] $ypin [expr {$c + 0.4}] [expr {$ypin + 0.8}]
        box [g [expr {$c - 0.4}]]um [g $ypin]um [g [expr {$c + 0.4}]]um [g [expr {$ypin + 0.8}]]um
        label $n c met3
        port make
        set ::pin_at(csa_opamp,$n) [list $c [expr {$ypin + 0.4}]]
    }
    dict for {n c} $cx {
        r met1 [expr {$c - 0.2}] [expr {$ylo($n) - 0.16}] [expr {$c + 0.2}] [expr {$yhi($n) + 0.16}]
        # inner nets named for probes
        if {[lsearch {inp inn out folda foldb ib vdd vss} $n] < 0} {
            set ym [expr {($ylo($n) + $yhi($n)) / 2.0}]
            box [g [expr {$c - 0.2}]]um [g $ym]um [g [expr {$c + 0.2}]]um [g [expr {$ym + 0.2}]]um
            label $n c met1
        }
    }

    # west pins on one track each
    foreach {n grp nth} {inp pair 1 inn pair 0 ib bias 0 out nbias 0} {
        set hits {}
        foreach t $trk {
            if {[lindex $t 0] eq $n && [lindex $t 4] eq $grp} { lappend hits $t }
        }
        lassign [lindex $hits $nth] - y x1
        r met2 $xpin [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
        v via2 [expr {$xpin + 0.4}] $y 0.4
        r met3 $xpin [expr {$y - 0.4}] [expr {$xpin + 0.8}] [expr {$y + 0.4}]
        box [g $xpin]um [g [expr {$y - 0.4}]]um [g [expr {$xpin + 0.8}]]um [g [expr {$y + 0.4}]]um
        label $n c met3
        port make
        set ::pin_at(csa_opamp,$n) [list [expr {$xpin + 0.4}] $y]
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
