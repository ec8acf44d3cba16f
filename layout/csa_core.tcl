# ---------------------------------------------------------------------------
# csa_core.tcl  the drawn core: op-amp over its trim DAC
# ---------------------------------------------------------------------------
# The DAC sits at the origin and the op-amp above it, across a routing
# channel. The blocks' facing pins are met3 pads on the channel's edges;
# each net crossing the channel rises on met3 and runs along it on its own
# met2 track, the supplies on 2 um tracks. Every port of the core is a pad
# on the core's outer edge: the op-amp's north pins, the DAC's trim and en
# pins on its south edge, and ib_dac at the west end of its track. The DAC
# brings en up to its north edge for the op-amp.

set ::csa_core_build 1
source layout/csa_trimdac.tcl
source layout/csa_opamp.tcl

namespace eval core {
    # channel tracks, bottom up: net and width
    variable tracks {en 0.4 ib_dac 0.4 foldb 0.4 folda 0.4 vss 2.0 vdd 2.0}
    variable space  0.6
    variable pads   {}
}

# the op-amp script's grid snap and box painters serve here too
interp alias {} core::g {} opamp::g
interp alias {} core::r {} opamp::r
interp alias {} core::vr {} opamp::vr

# met2 to met3 hop of w x w: one cut at 0.4, an array at 2 um
proc core::via2 {x y w} {
    vr met2 $x $y $w $w
    vr met3 $x $y $w $w
    set c [expr {$w > 1.0 ? $w - 0.4 : 0.28}]
    vr via2 $x $y $c $c
}

# pin centres that the block scripts record as they label them, and the
# block's bounding box, in um
proc core::pins {cell names} {
    set out {}
    foreach n $names {
        if {![info exists ::pin_at($cell,$n)]} { error "core: $cell has no pin $n" }
        dict set out $n $::pin_at($cell,$n)
    }
    load $cell
    units microns
    select top cell
    dict set out bbox [box values]
    return $out
}

proc core::place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g $y]um
    select clear
}

# top-cell pad over a block's pin, labelled as a port of the core
proc core::pad {name x y {w 0.6} {h 0.6}} {
    variable pads
    set x1 [expr {$x - $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    r met3 $x1 $y1 $x2 $y2
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c met3
    port make
    lappend pads [list $name $x1 $y1 $x2 $y2]
}

# one net across the channel: met3 risers of width w from each pin to the
# track, met2 along it
proc core::cross {pins ytrack w} {
    set h [expr {$w / 2.0}]
    set xs {}
    foreach {x y} $pins {
        r met3 [expr {$x - $h}] $y [expr {$x + $h}] $ytrack
        via2 $x $ytrack [expr {max(0.4, $w)}]
        lappend xs $x
    }
    set xs [lsort -real $xs]
    r met2 [expr {[lindex $xs 0] - max(0.2, $h)}] [expr {$ytrack - $h}] \
           [expr {[lindex $xs end] + max(0.2, $h)}] [expr {$ytrack + $h}]
}

proc core::draw {} {
    variable tracks
    variable space

    csa_trimdac_draw
    csa_opamp_draw
    set dac [pins csa_trimdac {folda foldb ib vdd vss trim0 trim1 trim2 trim3 trim4 en en_north}]
    set amp [pins csa_opamp {folda foldb vdd vss inp inn out ib vdd_top vss_top en}]

    # channel tracks
    lassign [dict get $dac bbox] - - dright dtop
    set y [expr {$dtop + 1.0}]
    foreach {n w} $tracks {
        set yt($n) [expr {$y + $w / 2.0}]
        set wt($n) $w
        set y [expr {$y + $w + $space}]
    }

    # op-amp above the channel, its foldb pin as near over the DAC's as the
    # DAC's width allows
    lassign [dict get $amp bbox] abx aby abr
    set ox [expr {[lindex [dict get $dac foldb] 0] - [lindex [dict get $amp foldb] 0]}]
    set ox [expr {min(max($ox, -$abx), $dright - $abr)}]
    set oy [expr {$y - $space + 1.0 - $aby}]

    load csa_core
    place csa_trimdac 0 0
    place csa_opamp $ox $oy

    # ib_dac: its track runs west to a pad on the core's edge
    lassign [dict get $dac ib] x y
    cross [list $x $y] $yt(ib_dac) $wt(ib_dac)
    r met2 0.3 [expr {$yt(ib_dac) - 0.2}] $x [expr {$yt(ib_dac) + 0.2}]
    via2 0.3 $yt(ib_dac) 0.4
    pad ib_dac 0.3 $yt(ib_dac)

    # nets shared by both blocks; an op-amp riser must not meet a DAC riser
    foreach net {en folda foldb vss vdd} {
        lassign [dict get $dac [expr {$net eq "en" ? "en_north" : $net}]] xd yd
        lassign [dict get $amp $net] xa ya
        lappend risers [list $net $xd $yd $yt($net) $wt($net)] \
            [list $net [expr {$xa + $ox}] $yt($net) [expr {$ya + $oy}] $wt($net)]
        cross [list $xd $yd [expr {$xa + $ox}] [expr {$ya + $oy}]] $yt($net) $wt($net)
    }
    lappend risers [list ib_dac {*}[dict get $dac ib] $yt(ib_dac) 0.4]
    foreach a $risers {
        foreach b $risers {
            lassign $a na xa ya1 ya2 wa
            lassign $b nb xb yb1 yb2 wb
            if {$na eq $nb} continue
            if {abs($xa - $xb) < ($wa + $wb) / 2.0 + 0.3 && $ya1 < $yb2 + 0.3 && $yb1 < $ya2 + 0.3} {
                error "core: channel risers of $na and $nb meet"
            }
        }
    }

    # ports of the core on the op-amp's north pins and the DAC's trim and en pins
    foreach {net pin w h} {inp inp 0.4 0.8 inn inn 0.4 0.8 out out 0.4 0.8 ib_amp ib 0.4 0.8
                           vdd vdd_top 2.0 2.0 vss vss_top 2.0 2.0} {
        lassign [dict get $amp $pin] x y
        pad $net [expr {$x + $ox}] [expr {$y + $oy}] $w $h
    }
    foreach net {trim0 trim1 trim2 trim3 trim4 en} {
        lassign [dict get $dac $net] x y
        pad $net $x $y
    }
    select clear
}

# every port pad must touch the core's bounding box
proc core::edges {} {
    variable pads
    load csa_core
    units microns
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select clear
    foreach p $pads {
        lassign $p n x1 y1 x2 y2
        if {abs($x1 - $bx1) > 0.01 && abs($y1 - $by1) > 0.01 && abs($x2 - $bx2) > 0.01 && abs($y2 - $by2) > 0.01} {
            error "core: port $n at $x1 $y1 is not on the core's edge ($bx1 $by1 $bx2 $by2)"
        }
    }
    puts "core: [format %.2f [expr {$bx2 - $bx1}]] x [format %.2f [expr {$by2 - $by1}]] um, ports on the edge"
}

core::draw
core::edges
file mkdir build/layout
gds write build/layout/csa_core.gds
quit -noprompt
