# ---------------------------------------------------------------------------
# csa_core.tcl  the drawn core: op-amp over its trim DAC
# ---------------------------------------------------------------------------
# The DAC sits at the origin and the op-amp above it, across a routing
# channel. Pins of both blocks are met3 pads on the channel's edges; each net
# crossing the channel rises on met3 and runs along it on its own met2 track.

set ::csa_core_build 1
source layout/csa_trimdac.tcl
source layout/csa_opamp.tcl

namespace eval core {
    variable channel 12.0
    variable pitch   1.0
    variable wire    0.4
}

# the op-amp script's grid snap and box painter serve here too
interp alias {} core::g {} opamp::g
interp alias {} core::r {} opamp::r

proc core::via2 {x y} {
    r met2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r met3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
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
proc core::pad {name x y} {
    r met3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    box [g [expr {$x - 0.3}]]um [g [expr {$y - 0.3}]]um [g [expr {$x + 0.3}]]um [g [expr {$y + 0.3}]]um
    label $name c met3
    port make
}

# one net across the channel: met3 risers from each pin to the track, met2 along it
proc core::cross {xs ytop ybot ytrack} {
    variable wire
    set h [expr {$wire / 2.0}]
    foreach {x y} $xs {
        r met3 [expr {$x - $h}] $y [expr {$x + $h}] $ytrack
        via2 $x $ytrack
    }
    set x [lsort -real [lmap {x y} $xs {set x}]]
    set xl [lindex $x 0]
    set xr [lindex $x end]
    r met2 [expr {$xl - 0.2}] [expr {$ytrack - $h}] [expr {$xr + 0.2}] [expr {$ytrack + $h}]
}

proc core::draw {} {
    variable channel
    variable pitch

    csa_trimdac_draw
    csa_opamp_draw
    set dac [pins csa_trimdac {folda foldb ib vdd vss trim0 trim1 trim2 trim3 trim4}]
    set amp [pins csa_opamp {folda foldb vdd vss inp inn out ib}]

    # op-amp above the channel, its foldb pin over the DAC's
    lassign [dict get $dac bbox] - - - dtop
    lassign [dict get $amp bbox] abx aby
    set ox [expr {[lindex [dict get $dac foldb] 0] - [lindex [dict get $amp foldb] 0]}]
    set oy [expr {$dtop + $channel - $aby}]

    load csa_core
    place csa_trimdac 0 0
    place csa_opamp $ox $oy

    # channel tracks, bottom up: ib_dac, then the nets shared by both blocks
    set ybot [expr {$dtop - 0.3}]
    set ytop [expr {$oy + $aby + 0.3}]
    set ytrack [expr {$dtop + 2.0}]
    lassign [dict get $dac ib] x y
    cross [list $x $y] $ytop $ybot $ytrack
    set xwest [expr {min(0.0, $ox + $abx)}]
    r met2 [expr {$xwest + 0.3}] [expr {$ytrack - 0.2}] $x [expr {$ytrack + 0.2}]
    r met3 $xwest [expr {$ytrack - 0.3}] [expr {$xwest + 0.6}] [expr {$ytrack + 0.3}]
    via2 [expr {$xwest + 0.3}] $ytrack
    pad ib_dac [expr {$xwest + 0.3}] $ytrack

    foreach net {folda foldb vdd vss} {
        set ytrack [expr {$ytrack + $pitch}]
        lassign [dict get $dac $net] xd yd
        lassign [dict get $amp $net] xa ya
        cross [list $xd $yd [expr {$xa + $ox}] [expr {$ya + $oy}]] $ytop $ybot $ytrack
    }

    # ports of the core on the blocks' own pins
    foreach net {vdd vss} {
        lassign [dict get $amp $net] x y
        pad $net [expr {$x + $ox}] [expr {$y + $oy}]
    }
    foreach {net pin} {inp inp inn inn out out ib_amp ib} {
        lassign [dict get $amp $pin] x y
        pad $net [expr {$x + $ox}] [expr {$y + $oy}]
    }
    foreach net {trim0 trim1 trim2 trim3 trim4} {
        lassign [dict get $dac $net] x y
        pad $net $x $y
    }
    select clear
}

core::draw
file mkdir build/layout
gds write build/layout/csa_core.gds
quit -noprompt
