# ------------------------------------------------------------------ #
# buffer.tcl: source-follower output buffer and its sinks            #
# ------------------------------------------------------------------ #

set here [file dirname [file normalize [info script]]]
source [file join $here paint.tcl]

namespace eval buffer {
    namespace import ::paint::*

    # finger pitch of the kit's nfet at each length used here (um)
    variable follower_pitch 0.54
    variable sink_pitch     2.29

    # Sink units of the two rows, left to right: a is outp, b is outn. Each
    # row is ABBA three times and the upper row is its complement, so the
    # 12 units of each side share the centre of the 24.
    variable sink_map {
        {a b b a a b b a a b b a}
        {b a a b b a a b b a a b}
    }
}

# ------------------------------------------------------------------ follower tub

# One follower centred on (x, y) in its own p-well and deep n-well. The
# p-well is ringed by a body tap on the source, the deep n-well by an
# n-well ring tapped to vdd.
proc buffer::follower {x y} {
    variable follower_pitch
    set nf    32

    # device, strips s d s ... s
    mos sky130_fd_pr__nfet_01v8_lvt {w 12 l 0.25 nf 32 topc 1 botc 1} $x $y
    set strip [strips $x $nf $follower_pitch]

    # At this pitch the kit contacts the gates above and below in turn, so
    # a bar on each side is joined round both ends of the array.
    foreach sign {-1 1} {
        rect m1 [expr {$x - 9.25}] [expr {$y + $sign * 6.16}] [expr {$x + 9.25}] [expr {$y + $sign * 6.7}]
        rect m1 [expr {$x + $sign * 8.95}] [expr {$y - 6.7}] [expr {$x + $sign * 9.25}] [expr {$y + 6.7}]
    }
    via $x [expr {$y + 6.45}] 1

    # source strap on metal2, drain strap on metal3
    rect m2 [expr {$x - 10.3}] [expr {$y - 5.8}] [expr {$x + 10.3}] [expr {$y - 1.0}]
    rect m3 [expr {$x - 9.0}] [expr {$y + 0.8}] [expr {$x + 9.0}] [expr {$y + 10.1}]
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [lindex $strip $j]
        foreach offset {1.4 2.4 3.4 4.4 5.4} {
            if {$j % 2} {
                stack $xs [expr {$y + $offset}] 1 3
            } else {
                via $xs [expr {$y - $offset}] 1
            }
        }
    }

    # body tap ring on the source
    foreach sign {-1 1} {
        set xt [expr {$x + $sign * 10.05}]
        tap psd [expr {$xt - 0.25}] [expr {$y - 7.4}] [expr {$xt + 0.25}] [expr {$y + 7.55}]
        foreach offset {1.4 2.4 3.4 4.4 5.4} {
            via $xt [expr {$y - $offset}] 1
        }
    }
    foreach yt {-7.15 7.3} {
        tap psd [expr {$x - 9.3}] [expr {$y + $yt - 0.25}] [expr {$x + 9.3}] [expr {$y + $yt + 0.25}]
        hwire m1 [expr {$x - 10.2}] [expr {$x + 10.2}] [expr {$y + $yt}] 0.3
    }

    # deep n-well with its n-well ring, tapped to vdd on metal1
    rect dnwell [expr {$x - 12.6}] [expr {$y - 9.8}] [expr {$x + 12.6}] [expr {$y + 9.9}]
    foreach sign {-1 1} {
        rect nwell [expr {$x + $sign * 11.0}] [expr {$y - 10.2}] [expr {$x + $sign * 13.0}] [expr {$y + 10.3}]
    }
    rect nwell [expr {$x - 13.0}] [expr {$y - 10.2}] [expr {$x + 13.0}] [expr {$y - 8.2}]
    rect nwell [expr {$x - 13.0}] [expr {$y + 8.3}] [expr {$x + 13.0}] [expr {$y + 10.3}]
    foreach sign {-1 1} {
        set xr [expr {$x + $sign * 12.0}]
        tap nsd [expr {$xr - 0.25}] [expr {$y - 9.45}] [expr {$xr + 0.25}] [expr {$y + 9.55}]
        vwire m1 $xr [expr {$y - 9.35}] [expr {$y + 9.45}] 0.3
    }
    foreach yr {-9.2 9.3} {
        tap nsd [expr {$x - 11.3}] [expr {$y + $yr - 0.25}] [expr {$x + 11.3}] [expr {$y + $yr + 0.25}]
        hwire m1 [expr {$x - 12.15}] [expr {$x + 12.15}] [expr {$y + $yr}] 0.3
    }

    # ring up to the vdd rail, clear of the gate lead
    foreach offset {-11.0 -8.0 -5.0 -2.0 2.0 5.0 8.0 11.0} {
        stack [expr {$x + $offset}] [expr {$y + 9.3}] 1 3
    }
}

# ------------------------------------------------------------------ sink row

# One row of 12 sink units between two dummy fingers, diffusion centred on
# (x, y). Each unit is two fingers about its drain, sources shared between
# units. side is n for gate contacts above (sources down to the rail
# below), s for the mirror. Drains land on the outp or outn track.
proc buffer::sink_row {x y side units rail track_a track_b} {
    variable sink_pitch
    set nf   26
    set sign [expr {$side eq "n" ? 1 : -1}]
    set edge [expr {$y + $sign * 5.0}]
    set far  [expr {$y - $sign * 5.0}]
    set topc [expr {$side eq "n" ? 1 : 0}]
    mos sky130_fd_pr__nfet_01v8 [list w 10 l 2 nf $nf topc $topc botc [expr {1 - $topc}]] $x $y
    set strip [strips $x $nf $sink_pitch]
    set gate  [gates  $x $nf $sink_pitch]

    # sources and the outer strips to the rail, drains to their tracks
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [lindex $strip $j]
        if {$j % 2 || $j == 0 || $j == $nf} {
            vwire m1 $xs $far $rail 0.23
        } else {
            set unit [lindex $units [expr {$j / 2 - 1}]]
            via $xs [expr {$unit eq "a" ? $track_a : $track_b}] 1
        }
    }

    # dummy gates to the outer strips
    tie [lindex $gate 0]   $sink_pitch $edge $side -1 0.275
    tie [lindex $gate end] $sink_pitch $edge $side  1 0.275

    # drain tracks
    set x1 [expr {[lindex $strip 0] - 0.2}]
    set x2 [expr {[lindex $strip end] + 0.2}]
    hwire m2 $x1 $x2 $track_a 0.6
    hwire m2 $x1 $x2 $track_b 0.6
    return [list [expr {[lindex $gate 1] - 0.98}] [expr {[lindex $gate end-1] + 0.98}]]
}

# ------------------------------------------------------------------ buffer

# Draws the buffer with its lower-left corner on (x0, y0) and returns its
# pins as a dict of net to {layer x1 y1 x2 y2} lists.
proc buffer_draw {x0 y0} {
    return [buffer::draw $x0 $y0]
}

proc buffer::draw {x0 y0} {
    variable sink_map
    set width   65.0
    set height  48.1
    set xc      [expr {$width / 2.0}]
    set row1    7.0
    set row2    18.5
    set tub     37.2
    set spread  15.8
    set line    7.0

    set parent [cellname list self]
    if {[lsearch [cellname list allcells] buffer_region] >= 0} {
        cellname delete buffer_region
    }
    load buffer_region -silent

    # ------------------------------------------------------------ vss
    rect m1 0 0 $width 1.0
    tap psd 0.3 0.25 [expr {$width - 0.3}] 0.75
    rect m1 0 24.5 $width 25.5
    tap psd 0.3 24.75 [expr {$width - 0.3}] 25.25
    foreach xs [list 0 [expr {$width - 1.0}]] {
        rect m1 $xs 0 [expr {$xs + 1.0}] 25.5
    }

    # ------------------------------------------------------------ sinks
    # outp tracks below the drain centre of each row, outn tracks above
    set span [sink_row $xc $row1 n [lindex $sink_map 0] 1.0 \
        [expr {$row1 - 2.5}] [expr {$row1 + 2.5}]]
    sink_row $xc $row2 s [lindex $sink_map 1] 24.5 \
        [expr {$row2 - 2.5}] [expr {$row2 + 2.5}]

    # one vbs bar across the gate contacts of both rows, led out on metal2
    lassign $span xa xb
    rect m1 $xa [expr {$row1 + 5.16}] $xb [expr {$row2 - 5.16}]
    set ybar [expr {($row1 + $row2) / 2.0}]
    via [expr {$xa + 0.5}] $ybar 1
    hwire m2 0 [expr {$xa + 0.5}] $ybar 0.4

    # ------------------------------------------------------------ followers
    # outp follower left, outn follower right, drawn alike about the centre
    foreach sign {-1 1} track {-2.5 2.5} {
        set xf [expr {$xc + $sign * $spread}]
        follower $xf $tub
        set xl [expr {$xc + $sign * $line}]
        vwire m3 $xl 0 [expr {$tub - 1.2}] 0.8
        foreach offset {-5.0 -4.0 -3.0 -2.0} {
            via $xl [expr {$tub + $offset}] 2
        }
        foreach y [list [expr {$row1 + $track}] [expr {$row2 + $track}]] {
            via $xl $y 2
        }
        vwire m2 $xf [expr {$tub + 6.45}] $height 0.4
    }

    # vdd rail over both rings
    rect m3 [expr {$xc - $spread - 13.0}] [expr {$tub + 8.6}] \
        [expr {$xc + $spread + 13.0}] [expr {$tub + 10.1}]

    # ------------------------------------------------------------ placement
    load $parent -silent
    box values 0 0 0 0
    flatten -doinplace [getcell buffer_region child 0 0 parent [format %.3fum $x0] [format %.3fum $y0]]
    cellname delete buffer_region

    # ------------------------------------------------------------ pins
    set pins [dict create]
    dict set pins vss  [list [list m1 0 0 $width 1.0]]
    dict set pins vbs  [list [list m2 0 [expr {$ybar - 0.2}] 1.0 [expr {$ybar + 0.2}]]]
    dict set pins vdd  [list [list m3 [expr {$xc - $spread - 13.0}] [expr {$tub + 8.6}] \
        [expr {$xc + $spread + 13.0}] [expr {$tub + 10.1}]]]
    foreach sign {-1 1} output {outp outn} input {inp inn} {
        set xl [expr {$xc + $sign * $line}]
        set xf [expr {$xc + $sign * $spread}]
        dict set pins $output [list [list m3 [expr {$xl - 0.4}] 0 [expr {$xl + 0.4}] 1.0]]
        dict set pins $input  [list [list m2 [expr {$xf - 0.2}] [expr {$height - 0.5}] \
            [expr {$xf + 0.2}] $height]]
    }

    return [moved $pins $x0 $y0]
}

# ------------------------------------------------------------------ cell
# Drawn as its own cell, unless a parent block sources this file.
if {[info exists ::drawn_as_part]} {
    return
}

drc off
load buffer -silent
set buffer [buffer_draw 0 0]
paint::pins $buffer {inp inn outp outn vbs vdd vss}
select top cell
gds write buffer.gds
quit -noprompt
