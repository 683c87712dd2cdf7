# ------------------------------------------------------------------ #
# bias.tcl: constant-gm bias, start-up, mode switches and divider    #
# ------------------------------------------------------------------ #

set here [file dirname [file normalize [info script]]]
source [file join $here paint.tcl]

# Every net runs on a metal3 line of the channel at the left edge. Each row
# of devices has a band of metal2 tracks below its gate contacts and another
# above its diffusion, one track a net, and every track runs left into the
# channel.
namespace eval bias {
    namespace import ::paint::*

    variable nets {vss vdd vbn vbp vbn_b vbp_b vbs vcm mode modeb core source kick}
    variable ports {vbn vbp vbn_b vbp_b vbs vcm mode vdd vss}
    variable line_pitch  1.1
    variable line_width  0.6
    variable rail_width  0.8
    variable track_pitch 0.8
    variable res_pitch   0.83

    variable channel [dict create]
    variable track   [dict create]
    variable reach   [dict create]
}

# ------------------------------------------------------------------ tracks

proc bias::band {band y nets} {
    variable track
    variable track_pitch
    set i 0
    foreach net $nets {
        dict set track $band $net [expr {$y + $track_pitch / 2.0 + $i * $track_pitch}]
        incr i
    }
    return [expr {$y + [llength $nets] * $track_pitch}]
}

# metal1 from (x, y) to the net's track in a band, and a via onto it
proc bias::connect {net x y band} {
    variable track
    variable reach
    set yt [dict get $track $band $net]
    if {abs($yt - $y) > 0.01} {
        vwire m1 $x $y $yt 0.23
    }
    via $x $yt 1
    set key [list $band $net]
    if {![dict exists $reach $key] || [dict get $reach $key] < $x} {
        dict set reach $key $x
    }
}

# Draw every track that the row has used, from its channel line to its
# last via, and start the next row.
proc bias::close_row {} {
    variable track
    variable reach
    variable channel
    dict for {key xmax} $reach {
        lassign $key band net
        set yt [dict get $track $band $net]
        set xl [dict get $channel $net]
        hwire m2 [expr {$xl - 0.19}] [expr {$xmax + 0.16}] $yt 0.32
        via $xl $yt 2
    }
    set track [dict create]
    set reach [dict create]
}

# ------------------------------------------------------------------ devices

# MOS array with its diffusion centred on (x, y) and its gate contacts below
proc bias::mos {device parameters x y} {
    paint::mos $device [dict merge {topc 0 botc 1} $parameters] $x $y
}

# Array from x along the row with its diffusion's bottom edge at yb. strips
# and gates give the net of every strip and every finger ("-" leaves a strip
# unrouted). Each run of fingers on one gate net shares a bar over its
# contacts. Returns the right edge of the diffusion.
proc bias::device {device w l strips gates x yb} {
    set nf       [llength $gates]
    set pitch    [expr {$l + 0.29}]
    set polycont [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
    set width    [expr {$nf * $pitch + 0.29}]
    set xc       [grid [expr {$x + $width / 2.0}]]
    mos $device [list w $w l $l nf $nf] $xc [expr {$yb + $w / 2.0}]

    set ytop [expr {$yb + $w - 0.1}]
    foreach xs [strips $xc $nf $pitch] net $strips {
        if {$net ne "-"} {
            connect $net $xs $ytop upper
        }
    }

    set ypad [expr {$yb - $polycont}]
    set xg   [gates $xc $nf $pitch]
    set half [expr {$l / 2.0 - 0.02}]
    set start 0
    for {set i 1} {$i <= $nf} {incr i} {
        if {$i == $nf || [lindex $gates $i] ne [lindex $gates $start]} {
            set xa [lindex $xg $start]
            set xb [lindex $xg [expr {$i - 1}]]
            if {$i - 1 > $start} {
                hwire m1 [expr {$xa - $half}] [expr {$xb + $half}] $ypad 0.23
            }
            connect [lindex $gates $start] $xa $ypad lower
            set start $i
        }
    }
    return [expr {$x + $width}]
}

# Row of res_high_po_0p35 segments with their bottom heads at yb. Returns
# the centre of each segment and the outer end of each head.
proc bias::resistors {l count x yb} {
    variable res_pitch
    set xc [grid [expr {$x + 0.5 + ($count - 1) * $res_pitch / 2.0}]]
    set yc [grid [expr {$yb + $l / 2.0 + 2.05}]]
    place sky130_fd_pr__res_high_po_0p35 [list l $l nx $count guard 0] $xc $yc
    return [list [gates $xc $count $res_pitch] [expr {$yc - $l / 2.0 - 2.05}] [expr {$yc + $l / 2.0 + 2.05}]]
}

# join the heads of segments at xa and xb, at the end ye (sign +1 top, -1 bottom)
proc bias::jumper {xa xb ye sign} {
    rect m1 [expr {$xa - 0.125}] $ye [expr {$xb + 0.125}] [expr {$ye - $sign * 1.0}]
}

# A dummy segment is shorted end to end, so LVS drops it.
proc bias::short {xs ybottom ytop} {
    vwire m1 $xs $ybottom $ytop 0.25
}

# Substrate or well tap along a row, on local interconnect only so that the
# strips above may cross it on metal1; contacted to metal1 at its left end.
proc bias::tap_row {type x1 x2 y net} {
    set ym [expr {$y + 0.25}]
    tap $type $x1 $y [expr {$x1 + 1.2}] [expr {$y + 0.5}]
    rect $type $x1 $y $x2 [expr {$y + 0.5}]
    rect [dict get {psd psc nsd nsc} $type] [expr {$x1 + 0.15}] [expr {$ym - 0.085}] [expr {$x2 - 0.15}] [expr {$ym + 0.085}]
    rect li [expr {$x1 + 0.07}] [expr {$ym - 0.165}] [expr {$x2 - 0.07}] [expr {$ym + 0.165}]
    connect $net [expr {$x1 + 0.6}] $ym upper
}

# ------------------------------------------------------------------ rows

# Bands, contacts and tap of one MOS row from y. devices lists
# {device w l strips gates} in order along the row. Returns the top of the
# row's upper band, the bottom of its diffusion and its right end.
proc bias::mos_row {y x lower upper devices {gap 1.5}} {
    set type [lindex $devices 0 0]
    set pfet [string match *pfet* $type]
    set polycont [expr {$pfet ? 0.32 : 0.275}]
    set yb [expr {[band lower $y $lower] + 0.5 + $polycont}]
    set wmax [tcl::mathfunc::max {*}[lmap device $devices {lindex $device 1}]]
    set ytap [expr {$yb + $wmax + 0.6}]
    set top  [band upper [expr {$ytap + 0.9}] $upper]
    set xr $x
    foreach device $devices {
        lassign $device name w l strips gates
        set xr [expr {[device sky130_fd_pr__$name $w $l $strips $gates $xr $yb] + $gap}]
    }
    tap_row [expr {$pfet ? "nsd" : "psd"}] [expr {$x - 2.2}] [expr {$xr - $gap + 0.5}] $ytap [expr {$pfet ? "vdd" : "vss"}]
    return [list $top $yb [expr {$xr - $gap}]]
}

# list of items repeated n times
proc bias::repeat {n items} {
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result {*}$items
    }
    return $result
}

# ------------------------------------------------------------------ bias

proc bias_draw {x0 y0} {
    return [bias::draw $x0 $y0]
}

proc bias::draw {x0 y0} {
    variable nets
    variable ports
    variable channel
    variable line_pitch
    variable line_width
    variable rail_width

    set parent [cellname list self]
    if {[lsearch [cellname list allcells] bias_region] >= 0} {
        cellname delete bias_region
    }
    load bias_region -silent

    # channel lines
    set i 0
    foreach net $nets {
        dict set channel $net [expr {0.6 + $i * $line_pitch}]
        incr i
    }
    set x [expr {0.6 + $i * $line_pitch + 2.5}]

    # ------------------------------------------------------------ divider and core resistors
    # divider: dummy, 18 segments in series, dummy; vdd and vss on top
    # heads, vcm at the bottom joint between segments 7 and 8
    set y [band lower 0 {vcm vss}]
    set yb [expr {$y + 0.5}]
    lassign [resistors 9 20 $x $yb] segment ybottom ytop
    for {set k 1} {$k < 18} {incr k} {
        set xa [lindex $segment $k]
        set xb [lindex $segment [expr {$k + 1}]]
        if {$k % 2} {
            jumper $xa $xb $ybottom -1
        } else {
            jumper $xa $xb $ytop 1
        }
    }
    foreach k {0 19} {
        short [lindex $segment $k] $ybottom $ytop
    }
    set y [band upper [expr {$ytop + 0.8}] {vdd vss source}]
    foreach k {0 19} {
        connect vss [lindex $segment $k] [expr {$ytop - 0.1}] upper
    }
    connect vdd [lindex $segment 1] [expr {$ytop - 0.1}] upper
    connect vss [lindex $segment 18] [expr {$ytop - 0.1}] upper
    connect vcm [lindex $segment 7] [expr {$ybottom + 0.1}] lower

    # source resistors: dummy, four in parallel, dummy
    set xr [expr {[lindex $segment 19] + 3.0}]
    lassign [resistors 1.78 6 $xr $yb] segment ybottom ytop
    foreach k {0 5} {
        short [lindex $segment $k] $ybottom $ytop
        connect vss [lindex $segment $k] [expr {$ytop - 0.1}] upper
    }
    foreach k {1 2 3 4} {
        connect source [lindex $segment $k] [expr {$ytop - 0.1}] upper
        connect vss [lindex $segment $k] [expr {$ybottom + 0.1}] lower
    }
    close_row

    # ------------------------------------------------------------ core
    # Units of two fingers, four diode units (A) and sixteen 16-unit side
    # units (B) in the order A B8 A A B8 A. Each change of source between A
    # and B takes an off dummy, and an end dummy closes each end.
    set a   {vss core vss}
    set b   [concat source [repeat 8 {vbp source}]]
    set strips [concat vss $a $b $a [lrange $a 1 end] $b $a vss]
    set gates  [concat vss {core core} vss [repeat 16 core] vss [repeat 4 core] vss [repeat 16 core] vss {core core} vss]
    lassign [mos_row [expr {$y + 0.5}] $x {core vss} {vss source vbp core} \
        [list [list nfet_01v8 10 1 $strips $gates]]] y
    close_row

    # ------------------------------------------------------------ vbn and vbs diodes
    set strips [concat vss [repeat 11 {vss vbn}] vss vss]
    set gates  [concat vss [repeat 22 vbn] vss]
    lassign [mos_row [expr {$y + 0.5}] $x {vbn vbs vss} {vss vbn vbs} [list \
        [list nfet_01v8 10 1 $strips $gates] \
        [list nfet_01v8 10 2 {vss vss vbs vss vss} {vss vbs vbs vss}]] 3.0] y
    close_row

    # ------------------------------------------------------------ start-up and mode switches
    # nfet row: sense xn8, kick xn9, inverter, vbn_b pass and hold, vbp_b pass
    set devices {}
    lappend devices {nfet_01v8 4    1    {kick vss}    core}
    lappend devices {nfet_01v8 2    0.5  {vbp vss}     kick}
    lappend devices {nfet_01v8 1    0.15 {modeb vss}   mode}
    lappend devices {nfet_01v8 4    0.15 {vbn_b vbn}   modeb}
    lappend devices {nfet_01v8 2    0.15 {vbn_b vss}   mode}
    lappend devices {nfet_01v8 4    0.15 {vbp_b vbp}   modeb}
    lassign [mos_row [expr {$y + 0.5}] $x {core kick mode modeb} \
        {vss kick vbp modeb vbn_b vbn vbp_b} $devices] y
    close_row

    # pfet row: the two pull-ups in series on one diffusion, inverter,
    # vbn_b pass, vbp_b pass in two fingers, vbp_b hold
    set ywell [expr {$y + 0.5}]
    set devices {}
    lappend devices {pfet_01v8 0.42 20   {kick - vdd}  {vss vss}}
    lappend devices {pfet_01v8 2    0.15 {modeb vdd}   mode}
    lappend devices {pfet_01v8 4    0.15 {vbn_b vbn}   mode}
    lappend devices {pfet_01v8 4    0.15 {vbp_b vbp}   mode}
    lappend devices {pfet_01v8 4    0.15 {vbp vbp_b}   mode}
    lappend devices {pfet_01v8 4    0.15 {vbp_b vdd}   modeb}
    lassign [mos_row [expr {$y + 0.5}] $x {vss mode modeb} \
        {vdd kick modeb vbn_b vbn vbp_b vbp} $devices] y - xwell
    close_row

    # ------------------------------------------------------------ vbp mirrors
    # Drain strips of two fingers, centred: core C, vbp diode P and vbs S as
    # C P S P C C P S P C, then the fifth vbs finger on the last strip with
    # an off dummy beyond it.
    set strips vdd
    foreach drain {core vbp vbs vbp core core vbp vbs vbp core vbs} {
        lappend strips vdd $drain
    }
    lappend strips vdd
    set gates  [concat vdd [repeat 21 vbp] vdd]
    lassign [mos_row [expr {$y + 0.5}] $x {vbp vdd} {vdd core vbp vbs} \
        [list [list pfet_01v8 12 2 $strips $gates]]] y - xend
    set xwell [expr {max($xwell, $xend)}]
    close_row

    # ------------------------------------------------------------ tail reference feed
    # 24 fingers in one row, an off dummy at each end
    set strips [concat vdd vdd [repeat 12 {vbn vdd}] vdd]
    set gates  [concat vdd [repeat 24 vbp] vdd]
    lassign [mos_row [expr {$y + 0.5}] $x {vbp vdd} {vdd vbn} \
        [list [list pfet_01v8 11 2 $strips $gates]]] y - xend
    set xwell [expr {max($xwell, $xend)}]
    close_row
    set top [expr {$y + 0.5}]

    # ------------------------------------------------------------ well and channel
    rect nwell [expr {$x - 3.2}] [expr {$ywell + 2.0}] [expr {$xwell + 1.5}] [expr {$top - 0.5}]

    foreach net $nets {
        set width [expr {$net in {vss vdd} ? $rail_width : $line_width}]
        vwire m3 [dict get $channel $net] 0 $top $width
    }

    load $parent -silent
    box values 0 0 0 0
    flatten -doinplace [getcell bias_region child 0 0 parent [format %.3fum $x0] [format %.3fum $y0]]
    cellname delete bias_region

    set result {}
    foreach net $ports {
        set xl [expr {[dict get $channel $net] + $x0}]
        set half [expr {($net in {vss vdd} ? $rail_width : $line_width) / 2.0}]
        dict set result $net [list [list m3 [expr {$xl - $half}] [expr {$y0 + $top - 1.0}] \
            [expr {$xl + $half}] [expr {$y0 + $top}]]]
    }
    return $result
}

# ------------------------------------------------------------------ cell
# Drawn as its own cell, unless a parent block sources this file.
if {[info exists ::drawn_as_part]} {
    return
}

drc off
load bias -silent
set bias [bias_draw 0 0]
paint::pins $bias {vbn vbp vbn_b vbp_b vbs vcm mode vdd vss}
select top cell
gds write bias.gds
quit -noprompt
