# ------------------------------------------------------------------ #
# transconductor.tcl: unit transconductor, alone or with its cmfb    #
# ------------------------------------------------------------------ #

set here [file dirname [file normalize [info script]]]
source [file join $here paint.tcl]

namespace eval transconductor {
    namespace import ::paint::*

    # The unit cell's sizes, as in the schematic. cmfb 0 leaves out the cmfb
    # halves, the cmfb diode and the cmc_out and vcm tracks.
    variable defaults {lseg 2.5 wtail 10 cmfb 1}
}

# ------------------------------------------------------------------ cmfb half

# One sense half in a frame u measured inwards from the region edge xe.
# sign -1 draws the left half (outp), +1 the mirrored right half (outn).
proc transconductor::cmfb_half {xe sign ystrap yrail} {
    set nfet sky130_fd_pr__nfet_01v8
    set in   [expr {-$sign}]
    foreach {name u} {
        edge       0.85
        vddline    3.1
        sense      4.7
        tails      4.73
        reference  6.9
        resistor   9.5
        tails_b    10.53
    } {
        set x($name) [expr {$xe + $in * $u}]
    }
    set drain1  [expr {$x(sense)     - $in * 0.395}]
    set source1 [expr {$x(sense)     + $in * 0.395}]
    set source2 [expr {$x(reference) - $in * 0.395}]
    set drain2  [expr {$x(reference) + $in * 0.395}]

    # vss taps
    tap  psd [expr {$x(edge) - 0.25}] 8.7 [expr {$x(edge) + 0.25}] 27.6
    rect psd [expr {$x(edge) - 0.25}] 8.15 [expr {$x(edge) + 0.25}] 8.7
    vwire m1 $x(edge) $yrail 8.6 0.5
    set xfar [expr {$x(tails_b) + $in * 2.9}]
    tap  psd [expr {$x(edge) - $in * 0.25}] 8.15 $xfar 8.55
    rect m1 $x(edge) 8.1 $xfar 8.6

    # tails, four 5 um fingers on vbn and four on vbn_b, each group with
    # strips spo vss spr vss spo
    foreach unit {tails tails_b} bias {6.675 7.35} drop {-1.935 1.935} {
        mos $nfet {w 5 l 1 nf 4 topc 1 botc 0} $x($unit) 11.5
        foreach offset {-2.58 -1.29 0 1.29 2.58} y {12.6 vss 10.6 vss 12.6} {
            set xs [expr {$x($unit) + $in * $offset}]
            if {$y eq "vss"} {
                vwire m1 $xs 8.4 9.2 0.23
            } else {
                via $xs $y 1
            }
        }
        hwire m1 [expr {$x($unit) - 2.415}] [expr {$x($unit) + 2.415}] 14.275 0.23
        set xv [expr {$x($unit) + $in * $drop}]
        stack $xv 14.275 1 3
        vwire m3 $xv $bias 14.275 0.4
        via $xv $bias 2
    }
    hwire m2 [expr {$x(tails) - $in * 2.58}] [expr {$x(tails_b) + $in * 2.58}] 12.6 0.4
    hwire m2 $x(tails) $x(tails_b) 10.6 0.4

    # sense and reference devices
    mos $nfet {w 4 l 0.5 nf 1 topc 1 botc 0} $x(sense) 25.4
    mos $nfet {w 4 l 0.5 nf 1 topc 1 botc 0} $x(reference) 25.4

    # output from the load strap to the sense gate
    vwire m1 $x(sense) 27.6 28.4 0.3
    stack $x(sense) 28.3 1 3
    vwire m3 $x(sense) 28.3 41.2 0.4
    via $x(sense) $ystrap 2

    # sense drain to the vdd rail
    via $drain1 24.0 1
    hwire m2 $drain1 $x(vddline) 24.0 0.32
    via $x(vddline) 24.0 2
    vwire m3 $x(vddline) 24.0 43.9 0.4
    stack $x(vddline) 43.9 1 3

    # degeneration and source nodes
    place sky130_fd_pr__res_high_po_0p35 {l 8 guard 0} $x(resistor) 21.2
    stack $source1 25.0 1 3
    vwire m3 $source1 12.6 25.0 0.4
    via $source1 12.6 2
    via $source1 25.9 1
    via $x(resistor) 25.9 1
    hwire m2 $source1 $x(resistor) 25.9 0.32
    stack $source2 25.0 1 3
    vwire m3 $source2 10.6 25.0 0.4
    via $source2 10.6 2
    stack $x(resistor) 16.2 1 3
    vwire m3 $x(resistor) 10.6 16.2 0.4
    via $x(resistor) 10.6 2

    # reference gate to vcm, reference drain to cmc_out
    vwire m1 $x(reference) 27.6 29.9 0.3
    via $x(reference) 29.75 1
    via $drain2 26.6 1
    vwire m2 $drain2 26.6 29.3 0.3
}

# ------------------------------------------------------------------ transconductor

proc transconductor_draw {x0 y0 args} {
    return [transconductor::draw $x0 $y0 {*}$args]
}

proc transconductor::draw {x0 y0 {options {}}} {
    variable defaults
    foreach key [dict keys $options] {
        if {![dict exists $defaults $key]} {
            error "transconductor::draw: unknown option $key"
        }
    }
    set settings [dict merge $defaults $options]
    dict with settings {}

    set width   82.0
    set height  49.6
    set bottom  -5.0
    set top     [expr {$bottom + $height}]
    set xc      [expr {$width / 2.0}]
    set tail_top 6.4
    set nfet    sky130_fd_pr__nfet_01v8
    set nlvt    sky130_fd_pr__nfet_01v8_lvt
    set pfet    sky130_fd_pr__pfet_01v8

    # vertical lines, offset from the centre line (p side left, n side right)
    set output  2.38
    set input   4.96
    set spine   8.65

    # source lines, half A from the upper row, half B from the lower row
    foreach net {spa sna spb snb} offset {-3.67 3.67 4.96 -4.96} {
        set line($net) [expr {$xc + $offset}]
    }

    # horizontal metal2 tracks
    set track(spa)      4.6
    set track(sna)      3.4
    set track(spb)      2.2
    set track(snb)      1.0
    set track(vbn)      6.675
    set track(vbn_b)    7.35
    set track(cmc_out)  29.15
    set track(vcm)      29.75
    set track(cmc)      30.35
    set track(vbp)      30.95
    set track(vbp_b)    31.55

    # degeneration straps over the upper ends of the segments
    set strap(spa)      14.08
    set strap(sna)      13.56
    set strap(spb)      13.04
    set strap(snb)      12.52

    # The region is drawn in a scratch cell with its corner at (0, bottom),
    # because the tails grow below the origin of the rest of the drawing.  The
    # cell is flattened into the edit cell with that corner at (x0, y0).
    set parent [cellname list self]
    if {[lsearch [cellname list allcells] transconductor_region] >= 0} {
        cellname delete transconductor_region
    }
    load transconductor_region -silent

    # ------------------------------------------------------------ rails
    rect m1 0 $bottom $width [expr {$bottom + 1.0}]
    tap psd 0.3 [expr {$bottom + 0.25}] [expr {$width - 0.3}] [expr {$bottom + 0.75}]
    rect nwell 1.4 31.3 [expr {$width - 1.4}] 44.5
    rect m1 0 43.4 $width 44.4
    tap nsd 1.8 43.65 [expr {$width - 1.8}] 44.15

    # ------------------------------------------------------------ tails
    # One array a half, A left on vbn and B right on vbn_b: dummy, 14
    # fingers of wtail, dummy. A wider finger grows downwards from tail_top,
    # so the gate bars and the source tracks keep their places. The drain
    # strips run p n p n ... with 1 2 2 2 fingers on p and 2 2 2 1 on n, so
    # each half is centred alone. A dummy lies between an end drain and the
    # outer strip. Its gate and the outer strip go to vss, so it is an off
    # device on that drain, which the schematic carries, and the outer
    # diffusion stays off the source node.
    hwire m2 0 $width $track(vbn) 0.35
    hwire m2 0 $width $track(vbn_b) 0.35
    foreach half {a b} side {-1 1} bias {vbn vbn_b} taps {{1 7 12} {3 8 14}} {
        set p sp$half
        set n sn$half
        set xt [expr {$xc + $side * 10.67}]
        mos $nfet [list w $wtail l 1 nf 16 topc 1 botc 0] $xt [expr {$tail_top - $wtail / 2.0}]
        set gate [gates $xt 16 1.29]
        set reach [dict create $p [list $line($p)] $n [list $line($n)]]
        foreach xs [strips $xt 16 1.29] net [list vss $p vss $n vss $p vss $n vss $p vss $n vss $p vss $n vss] {
            if {$net eq "vss"} {
                vwire m1 $xs [expr {$bottom + 0.5}] -3.4 0.23
            } else {
                via $xs $track($net) 1
                dict lappend reach $net $xs
            }
        }
        dict for {net xs} $reach {
            hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track($net) 0.4
        }
        tie [lindex $gate 0]  1.29 $tail_top n -1 0.275
        tie [lindex $gate 15] 1.29 $tail_top n  1 0.275
        hwire m1 [expr {[lindex $gate 1] - 0.48}] [expr {[lindex $gate 14] + 0.48}] $track(vbn) 0.23
        foreach i $taps {
            set xg [lindex $gate $i]
            vwire m1 $xg $track(vbn) $track($bias) 0.3
            via $xg $track($bias) 1
        }
    }

    # ------------------------------------------------------------ degeneration
    # dummy, strings of half A B B A, dummy; each string is a p segment and
    # an n segment joined at the bottom, sp-mid-sn
    place sky130_fd_pr__res_high_po_0p35 [list l $lseg nx 10 guard 0] $xc 10.93
    set segment [gates $xc 10 0.83]
    set reach [dict create]
    foreach net {spa sna spb snb} {
        dict set reach $net [list $line($net)]
    }
    foreach k {1 3 5 7} half {a b b a} {
        foreach net [list sp$half sn$half] xs [lrange $segment $k [expr {$k + 1}]] {
            via $xs $strap($net) 1
            dict lappend reach $net $xs
        }
    }
    dict for {net xs} $reach {
        hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $strap($net) 0.32
    }
    for {set k 1} {$k <= 8} {incr k 2} {
        hwire m1 [expr {[lindex $segment $k] - 0.125}] [expr {[lindex $segment [expr {$k + 1}]] + 0.125}] 8.4 0.4
    }
    foreach k {0 9} side {-1 1} {
        set xs [lindex $segment $k]
        set xv [expr {$xc + $side * $spine}]
        vwire m1 $xs 7.7 14.2 0.25
        via $xs 8.4 1
        hwire m2 $xs $xv 8.4 0.32
        via $xv 8.4 2
    }

    # ------------------------------------------------------------ input pair
    # cross-quad: half A upper row, half B lower row, inp devices upper left
    # and lower right, dummy at each end
    foreach yd {24.9 17.9} {
        foreach side {-1 1} {
            set xdummy [expr {$xc + $side * 7.14}]
            mos $nlvt {w 5 l 1 nf 4 topc 1 botc 0} [expr {$xc + $side * 3.025}] $yd
            mos $nlvt {w 5 l 1 nf 1 topc 1 botc 0} $xdummy $yd
            tie $xdummy 1.29 [expr {$yd + 2.5}] n $side 0.275
            rect m1 [expr {$xdummy - $side * 0.76}] [expr {$yd - 2.8}] [expr {$xc + $side * 8.9}] [expr {$yd - 2.3}]
        }
    }

    # vss taps beside and above the pair, spines down to the rail
    foreach side {-1 1} {
        set xv [expr {$xc + $side * $spine}]
        tap psd [expr {$xv - 0.25}] 15.1 [expr {$xv + 0.25}] 28.65
        vwire m3 $xv [expr {$bottom + 0.5}] 28.45 0.4
        foreach y [list [expr {$bottom + 0.5}] 16.0 22.0 28.45] {
            stack $xv $y 1 3
        }
    }
    tap psd [expr {$xc - 8.9}] 28.25 [expr {$xc + 8.9}] 28.65

    # drain and source straps, sources on the even strips, each device's own
    set left  [strips [expr {$xc - 3.025}] 4 1.29]
    set right [strips [expr {$xc + 3.025}] 4 1.29]
    foreach j {0 1 2 3 4} {
        set even [expr {$j % 2 == 0}]
        via [lindex $left $j]  [expr {$even ? 23.6 : 24.9}] 1
        via [lindex $right $j] [expr {$even ? 23.6 : 26.2}] 1
        via [lindex $left $j]  [expr {$even ? 16.6 : 19.2}] 1
        via [lindex $right $j] [expr {$even ? 16.6 : 19.2}] 1
    }
    hwire m2 [expr {$xc - 2.63}]  [expr {$xc + 4.515}] 26.2 0.4
    hwire m2 [expr {$xc - 4.515}] [expr {$xc + 2.63}]  24.9 0.4
    hwire m2 [expr {$xc - 4.515}] [expr {$xc - 1.535}] 19.2 0.4
    hwire m2 [expr {$xc + 1.535}] [expr {$xc + 4.515}] 19.2 0.4
    foreach y {23.6 16.6} {
        hwire m2 [expr {$xc - 5.8}] [expr {$xc - 0.25}] $y 0.4
        hwire m2 [expr {$xc + 0.25}] [expr {$xc + 5.8}] $y 0.4
    }

    # gate bars; the lower row's bars cross over on metal2 between the rows
    foreach y {27.675 20.675} {
        hwire m1 [expr {$xc - 5.44}] [expr {$xc - 0.61}] $y 0.23
        hwire m1 [expr {$xc + 0.61}] [expr {$xc + 5.44}] $y 0.23
    }
    foreach side {-1 1} ycross {21.25 21.85} {
        set xi [expr {$xc + $side * $input}]
        set xbar [expr {$xc - $side * 1.09}]
        vwire m1 $xbar 20.6 [expr {$ycross + 0.15}] 0.3
        via $xbar $ycross 1
        hwire m2 $xbar $xi $ycross 0.35
        via $xi $ycross 2
        vwire m3 $xi $ycross $top 0.4
        stack $xi 27.675 1 3
        via $xi 44.3 2
        rect m2 [expr {$xi - 0.25}] 43.9 [expr {$xi + 0.25}] $top
    }

    # source lines down through the degeneration to the tails
    foreach net {spa sna spb snb} ypair {23.6 23.6 16.6 16.6} {
        vwire m3 $line($net) $track($net) $ypair 0.4
        foreach y [list $ypair $strap($net) $track($net)] {
            via $line($net) $y 2
        }
    }

    # ------------------------------------------------------------ loads
    # each side of the centre: dummy, six units p n p n p n, dummy; half A
    # left on vbp, half B right on vbp_b
    foreach side {-1 1} bias {vbp vbp_b} {
        set xb [expr {$xc + $side * 20.79}]
        mos $pfet {w 11 l 2 nf 14 topc 0 botc 1} $xb 37.6
        set strip [strips $xb 14 2.29]
        set gate  [gates  $xb 14 2.29]
        for {set j 0} {$j <= 14} {incr j} {
            if {$j % 2 || $j == 0 || $j == 14} {
                vwire m1 [lindex $strip $j] 42.9 43.8 0.23
            } else {
                via [lindex $strip $j] [expr {$j % 4 ? 41.0 : 39.8}] 1
            }
        }
        tie [lindex $gate 0]  2.29 32.1 s -1 0.32
        tie [lindex $gate 13] 2.29 32.1 s  1 0.32
        hwire m1 [expr {[lindex $gate 1] - 0.98}] [expr {[lindex $gate 12] + 0.98}] 31.78 0.23
        set xv [lindex $gate [expr {$side < 0 ? 3 : 10}]]
        vwire m1 $xv $track($bias) 31.8 0.3
        via $xv $track($bias) 1
    }

    # cmc loads: dummy, p p, n n, dummy
    mos $pfet {w 6.25 l 1 nf 6 topc 0 botc 1} $xc 39.975
    set strip [strips $xc 6 1.29]
    set gate  [gates  $xc 6 1.29]
    foreach j {0 1 3 5 6} {
        vwire m1 [lindex $strip $j] 42.9 43.8 0.23
    }
    via [lindex $strip 2] 41.0 1
    via [lindex $strip 4] 39.8 1
    tie [lindex $gate 0] 1.29 36.85 s -1 0.32
    tie [lindex $gate 5] 1.29 36.85 s  1 0.32
    hwire m1 [expr {[lindex $gate 1] - 0.48}] [expr {[lindex $gate 4] + 0.48}] 36.53 0.23
    vwire m1 $xc $track(cmc) 36.6 0.3
    via $xc $track(cmc) 1

    # cmfb diode split into one finger at each end of the row
    if {$cmfb} {
        foreach side {-1 1} {
            set xd [expr {$xc + $side * 38.355}]
            mos $pfet {w 8.15 l 1 nf 1 topc 0 botc 1} $xd 39.075
            vwire m1 [expr {$xd + $side * 0.645}] 42.9 43.8 0.23
            tie $xd 1.29 35.0 s [expr {-$side}] 0.32
            vwire m1 $xd $track(cmc_out) 34.8 0.3
            via $xd $track(cmc_out) 1
        }
    }

    # output straps, out to the cmfb's sense gates or to the outer load
    # drains; output lines down to the bottom edge
    set reach [expr {$cmfb ? $xc - 4.2 : 20.79 + 5 * 2.29 + 0.2}]
    hwire m2 [expr {$xc - $reach}] [expr {$xc + $reach}] 41.0 0.4
    hwire m2 [expr {$xc - $reach}] [expr {$xc + $reach}] 39.8 0.4
    foreach side {-1 1} ystrap {41.0 39.8} yupper {26.2 24.9} {
        set xo [expr {$xc + $side * $output}]
        vwire m3 $xo [expr {$bottom + 0.45}] 41.2 0.4
        foreach y [list $ystrap $yupper 19.2 [expr {$bottom + 0.45}]] {
            via $xo $y 2
        }
        rect m2 [expr {$xo - 0.3}] $bottom [expr {$xo + 0.3}] [expr {$bottom + 0.9}]
    }

    # ------------------------------------------------------------ cmfb
    set tracks [expr {$cmfb ? {cmc_out vcm cmc vbp vbp_b} : {cmc vbp vbp_b}}]
    foreach net $tracks {
        hwire m2 0 $width $track($net) 0.3
    }
    if {$cmfb} {
        cmfb_half 0      -1 41.0 [expr {$bottom + 0.5}]
        cmfb_half $width  1 39.8 [expr {$bottom + 0.5}]
    }

    # ------------------------------------------------------------ placement
    load $parent -silent
    box values 0 0 0 0
    flatten -doinplace [getcell transconductor_region child 0 0 parent [format %.3fum $x0] [format %.3fum [expr {$y0 - $bottom}]]]
    cellname delete transconductor_region

    # ------------------------------------------------------------ pins
    foreach side {-1 1} net {outp outn} {
        set xo [expr {$xc + $side * $output}]
        dict set pins $net [list [list m2 [expr {$xo - 0.3}] $bottom [expr {$xo + 0.3}] [expr {$bottom + 0.9}]]]
    }
    foreach side {-1 1} net {inp inn} {
        set xi [expr {$xc + $side * $input}]
        dict set pins $net [list [list m2 [expr {$xi - 0.25}] 43.9 [expr {$xi + 0.25}] $top]]
    }
    foreach net [list {*}$tracks vbn vbn_b] {
        set half [expr {$net in {vbn vbn_b} ? 0.175 : 0.15}]
        set ya [expr {$track($net) - $half}]
        set yb [expr {$track($net) + $half}]
        dict set pins $net [list [list m2 0 $ya 1.0 $yb] [list m2 [expr {$width - 1.0}] $ya $width $yb]]
    }
    dict set pins vdd [list [list m1 0 43.4 $width 44.4]]
    dict set pins vss [list [list m1 0 $bottom $width [expr {$bottom + 1.0}]]]

    return [moved $pins $x0 [expr {$y0 - $bottom}]]
}

# ------------------------------------------------------------------ cell
# Drawn as its own cell, unless a parent block sources this file.
if {[info exists ::drawn_as_part]} {
    return
}

drc off
load transconductor -silent
set gm [transconductor::draw 0 0 {cmfb 0}]
paint::pins $gm {inp inn outp outn cmc vbn vbp vbn_b vbp_b vdd vss}
select top cell
gds write transconductor.gds
quit -noprompt
