# ------------------------------------------------------------------ #
# maalowpass.tcl: drawn top, leaves placed and routes painted        #
# ------------------------------------------------------------------ #
# Run by Magic in batch from build/layout, where the leaves' GDS is read
# and maalowpass.gds is written. The leaves stay subcells, kept as their
# own GDS.

# The integrator's script gives its joins of bank and transconductor, and
# the paint helpers, without drawing.
set here [file dirname [file normalize [info script]]]
set drawn_as_part 1
source [file join $here integrator.tcl]

namespace eval top {
    namespace import ::paint::*

    variable ports {
        transconductor        {inp inn outp outn cmc vbn vbp vbn_b vbp_b vdd vss}
        transconductor_input  {inp inn outp outn cmc vbn vbp vbn_b vbp_b vdd vss}
        capacitor_bank        {outp outn trim4 trim3 trim2 trim1 trim0 mode vss}
        integrator            {inp inn outp outn cmc_out cmc vcm vbn vbp vbn_b vbp_b
                               trim4 trim3 trim2 trim1 trim0 mode vdd vss}
        bias                  {vbn vbp vbn_b vbp_b vbs vcm mode vdd vss}
        buffer                {inp inn outp outn vbs vdd vss}
    }

    # floorplan (um)
    variable margin     4.0
    variable apart      3.0
    variable pitch    112.0
    variable rail       2.4
    variable track      0.9
    variable bus        0.8

    # lines in a column's left gap, straps in its right gap
    variable branch   {vbn 0.6 vbn_b 1.4 vbp 2.2 vbp_b 3.0 vcm 3.8 cmc 5.0}
    variable joint      8.6
    variable vdd_x     97.0
    variable vss_x    106.5

    variable size   [dict create]
    variable label  [dict create]
    variable placed [dict create]
}

# ------------------------------------------------------------------ leaves

proc top::microns {value} {
    return [expr {round($value * [cif scale out] * 1000.0) / 1000.0}]
}

# bounding box and port centres of a leaf, in its own frame
proc top::read {cell} {
    variable ports
    variable size
    variable label
    gds read $cell.gds
    load $cell -silent
    select top cell
    dict set size $cell [lmap value [box values] {microns $value}]
    foreach net [dict get $ports $cell] {
        findlabel $net
        lassign [box values] x1 y1 x2 y2
        dict set label $cell $net [list [microns [expr {($x1 + $x2) / 2.0}]] \
            [microns [expr {($y1 + $y2) / 2.0}]]]
    }
}

# An instance with its frame origin on (x, y). A flipped one is mirrored
# top to bottom within its own height.
proc top::put {name cell x y {flip 0}} {
    variable size
    variable placed
    box values 0 0 0 0
    if {$flip} {
        set height [lindex [dict get $size $cell] 3]
        getcell $cell v child 0 0 parent [grid $x]um [grid [expr {$y + $height}]]um
    } else {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    }
    dict set placed $name [list $cell $x $y $flip]
}

proc top::has {name net} {
    variable label
    variable placed
    return [dict exists $label [lindex [dict get $placed $name] 0] $net]
}

# a port's centre in the top's frame
proc top::at {name net} {
    variable size
    variable label
    variable placed
    lassign [dict get $placed $name] cell x y flip
    lassign [dict get $label $cell $net] px py
    if {$flip} {
        set py [expr {[lindex [dict get $size $cell] 3] - $py}]
    }
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc top::x {name net} {
    return [lindex [at $name $net] 0]
}

proc top::y {name net} {
    return [lindex [at $name $net] 1]
}

# ------------------------------------------------------------------ route patterns

# metal3 riser, 0.4 um like the leaves' own output and input lines
proc top::riser {x y1 y2} {
    vwire m3 $x $y1 $y2 0.4
}

# An input rises from its pin on the cell's own metal3 input line, which
# reaches the cell's top edge.
proc top::rise {name net y} {
    lassign [at $name $net] x yp
    riser $x [expr {$yp - 1.0}] $y
}

# channel line on metal2 from xa to xb, with a via onto each metal3 riser
proc top::line {y xa xb {risers {}}} {
    hwire m2 [expr {min($xa, $xb) - 0.2}] [expr {max($xa, $xb) + 0.2}] $y 0.4
    foreach x $risers {
        via $x $y 2
    }
}

# metal2 stub from a metal3 line into a pin on a cell's left edge
proc top::tap {xline pin} {
    lassign $pin x y
    via $xline $y 2
    hwire m2 [expr {$xline - 0.19}] $x $y 0.3
}

proc top::via4 {x y} {
    square via4 $x $y 1.18
    square m5 $x $y 1.6
}

# metal1, metal4 and metal5 rail with stacks along it
proc top::rail {x1 x2 y1 y2} {
    foreach layer {m1 m4 m5} {
        rect $layer $x1 $y1 $x2 $y2
    }
    set y [expr {($y1 + $y2) / 2.0}]
    for {set x [expr {$x1 + 3.0}]} {$x < $x2 - 2.0} {set x [expr {$x + 15.0}]} {
        stack $x $y 1 4
        via4 $x $y
    }
}

# a cell's rail out on metal1 to a column strap and up to metal4
proc top::tie {name net xstrap} {
    lassign [at $name $net] x y
    set far [expr {$xstrap + ($xstrap > $x ? 1.0 : -1.0)}]
    rect m1 $x [expr {$y - 0.5}] $far [expr {$y + 0.5}]
    stack $xstrap $y 1 4
}

# An integrator's cmc_out to cmc joint, a metal-1 resistor in the left
# gap. Returns the height of its lower end on the column's cmc line.
proc top::joint {name column} {
    variable joint
    variable branch
    set xr [expr {$column + $joint}]
    set xc [expr {$column + [dict get $branch cmc]}]
    lassign [at $name cmc_out] xo yo
    set yc [expr {$yo - 1.885}]
    place sky130_fd_pr__res_generic_m1 {w 0.5 l 2} $xr $yc
    rect m1 [expr {$xr - 0.25}] [expr {$yc + 1.2}] [expr {$xr + 0.25}] [expr {$yo + 0.16}]
    via $xr $yo 1
    hwire m2 [expr {$xr - 0.16}] $xo $yo 0.3
    set ylow [expr {$yc - 1.885}]
    rect m1 [expr {$xr - 0.25}] [expr {$ylow - 0.16}] [expr {$xr + 0.25}] [expr {$yc - 1.2}]
    via $xr $ylow 1
    hwire m2 [expr {$xc - 0.19}] [expr {$xr + 0.16}] $ylow 0.3
    via $xc $ylow 2
    return $ylow
}

# One metal3 line a net down a column's left gap, from its bus line (if
# any) to the pins of the cells named
proc top::branch {column names nets bus {low {}}} {
    variable branch
    foreach net $nets {
        set xline [expr {$column + [dict get $branch $net]}]
        set ys [list]
        if {[dict exists $bus $net]} {
            lappend ys [dict get $bus $net]
            via $xline [dict get $bus $net] 2
        }
        if {$net eq "cmc"} {
            lappend ys $low
        }
        foreach name $names {
            if {[has $name $net]} {
                tap $xline [at $name $net]
                lappend ys [y $name $net]
            }
        }
        vwire m3 $xline [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
    }
}

# A bank with a transconductor above it, joined and strapped as the
# integrator draws its own
proc top::banked {bank gm} {
    variable size
    variable placed
    foreach net {outp outn} {
        integrator::output_route [at $bank $net] [at $gm $net]
    }
    lassign [dict get $placed $bank] - x0 y0
    lassign [dict get $placed $gm] cell gx gy
    integrator::straps [list m1 $x0 $y0 [expr {$x0 + [lindex [dict get $size capacitor_bank] 2]}] [expr {$y0 + 0.34}]] \
        [list m1 $gx $gy [expr {$gx + [lindex [dict get $size $cell] 2]}] [expr {$gy + 1.0}]]
}

# ------------------------------------------------------------------ top

proc top::draw {} {
    variable size
    variable label
    variable margin
    variable apart
    variable pitch
    variable rail
    variable track
    variable bus
    variable branch
    variable vdd_x
    variable vss_x

    # ------------------------------------------------------------ floorplan
    # Bottom row: bias, integrators 1 and 2, bank 2 under feed32, integrator
    # 3 and the buffer. Channel A lies above it, then feed21 and feed23,
    # channel B, input2, channel C and input1, mirrored so that both input
    # cells face channel C.
    lassign [dict get $size bias]           - - bias_w bias_h
    lassign [dict get $size integrator]     int_x1 - int_x2 int_h
    lassign [dict get $size transconductor] - - gm_w gm_h
    lassign [dict get $size buffer]         - - buffer_w buffer_h
    lassign [dict get $label integrator outp]     ix iy
    lassign [dict get $label transconductor outp] tx ty
    set gm_dx [expr {$ix - $tx}]
    set gm_dy [expr {$iy - $ty}]

    set bus_nets {trim0 trim1 trim2 trim3 trim4 mode}
    set y0    [expr {$rail + 1.0 + [llength $bus_nets] * $bus + 1.2}]
    set xbias $margin
    set col1  [expr {$xbias + $bias_w + $apart - $int_x1}]
    set col2  [expr {$col1 + $pitch}]
    set col2b [expr {$col2 + $pitch}]
    set col3  [expr {$col2b + $pitch}]
    set xbuf  [expr {$col3 + $pitch}]
    set right [expr {$xbuf + $buffer_w + 4.0}]

    # channel A: node pairs between vss lines, then the bias bus
    set yA [expr {$y0 + $int_h}]
    set i 0
    foreach name {s0 t1 t2 s1 t3 t4 s2 t5 t6 s3} {
        dict set chan $name [expr {$yA + [incr i] * $track}]
    }
    set base [expr {max($yA + $i * $track, $y0 + $bias_h + 0.6)}]
    set i 0
    foreach net {mode vbn vbp vbn_b vbp_b vbs vcm} {
        dict set chan $net [expr {$base + [incr i] * $track}]
    }
    set yR2 [expr {[dict get $chan vcm] + 1.2}]
    set yB  [expr {$yR2 + $gm_h}]
    set yR3 [expr {$yB + 3.2}]
    set yC  [expr {$yR3 + $gm_h}]
    set yR4 [expr {$yC + 3.2}]
    set yD  [expr {$yR4 + $gm_h}]

    put bias    bias                  $xbias $y0
    put int1    integrator            $col1  $y0
    put int2    integrator            $col2  $y0
    put bank2   capacitor_bank        $col2b $y0
    put feed32  transconductor        [expr {$col2b + $gm_dx}] [expr {$y0 + $gm_dy}]
    put int3    integrator            $col3  $y0
    put buffer  buffer                $xbuf  [expr {$yA - $buffer_h}]
    put feed21  transconductor        [expr {$col1 + $gm_dx}] $yR2
    put feed23  transconductor        [expr {$col3 + $gm_dx}] $yR2
    put input2  transconductor_input  [expr {$col1 + $gm_dx}] $yR3
    put input1  transconductor_input  [expr {$col1 + $gm_dx}] $yR4 1

    # ------------------------------------------------------------ node 1
    # The trunk climbs through integrator 1, feed21, input2 and input1 over
    # each cell's own metal3 output lines, which run the cell's height at
    # the pin's x. A leaf that moves those lines off its pins breaks the
    # trunk. Both lines of a pair span the same length of channel.
    set top_out [expr {$yA - 4.0}]
    foreach net {outp outn} {
        riser [x int1 $net] $top_out [y input1 $net]
    }
    foreach net {inn inp} cross {inp inn} channel {t1 t2} {
        rise int1 $net [dict get $chan $channel]
        rise int2 $cross [dict get $chan $channel]
    }
    line [dict get $chan t1] [x int1 inp] [x int2 inn] [list [x int1 outp] [x int1 inn] [x int2 inp]]
    line [dict get $chan t2] [x int1 inp] [x int2 inn] [list [x int1 outn] [x int1 inp] [x int2 inn]]

    # ------------------------------------------------------------ node 2
    banked bank2 feed32
    foreach net {outp outn} channel {t3 t4} {
        riser [x feed32 $net] $top_out [dict get $chan $channel]
        line [dict get $chan $channel] [x int2 $net] [x feed32 $net] \
            [list [x int2 $net] [x feed32 $net]]
    }

    # up from integrator 2 to channel B, across to feed21 and feed23
    set yB1 [expr {$yB + 1.0}]
    set yB2 [expr {$yB + 1.9}]
    riser [x int2 outp] $top_out $yB1
    riser [x int2 outn] $top_out $yB2
    foreach net {inn inp} cross {inp inn} channel [list $yB1 $yB2] {
        rise feed21 $net $channel
        rise feed23 $cross $channel
    }
    line $yB1 [x feed21 inp] [x feed23 inn] [list [x int2 outp] [x feed21 inn] [x feed23 inp]]
    line $yB2 [x feed21 inp] [x feed23 inn] [list [x int2 outn] [x feed21 inp] [x feed23 inn]]

    # ------------------------------------------------------------ node 3
    foreach net {outp outn} {
        riser [x int3 $net] $top_out [y feed23 $net]
    }
    foreach net {inn inp} channel {t1 t2} {
        rise int3 $net [dict get $chan $channel]
    }
    line [dict get $chan t1] [x int3 inp] [x int3 inn] [list [x int3 outp] [x int3 inn]]
    line [dict get $chan t2] [x int3 inp] [x int3 inn] [list [x int3 outn] [x int3 inp]]

    # Out to feed32 and the buffer. The buffer's risers start on a via at its
    # top edge, clear of its wide vdd rail.
    foreach net {inn inp} channel {t5 t6} {
        rise feed32 $net [dict get $chan $channel]
    }
    foreach net {inp inn} channel {t5 t6} {
        set xp [x buffer $net]
        via $xp $yA 2
        riser $xp $yA [dict get $chan $channel]
    }
    line [dict get $chan t5] [x feed32 inp] [x buffer inn] \
        [list [x feed32 inn] [x int3 outp] [x buffer inp]]
    line [dict get $chan t6] [x feed32 inp] [x buffer inn] \
        [list [x feed32 inp] [x int3 outn] [x buffer inn]]

    # ------------------------------------------------------------ inputs
    # one metal3 joint a net between input2 and the mirrored input1
    foreach net {inp inn} channel [list [expr {$yC + 1.0}] [expr {$yC + 1.9}]] {
        riser [x input2 $net] [expr {[y input2 $net] - 1.0}] [expr {[y input1 $net] + 1.0}]
        line $channel 0.2 [x input2 $net] [list [x input2 $net]]
        pin $net [list m2 0 [expr {$channel - 0.2}] 1.0 [expr {$channel + 0.2}]]
    }

    # ------------------------------------------------------------ outputs
    foreach net {outp outn} drop {1.5 2.5} {
        lassign [at buffer $net] xp yp
        set yo [expr {$yp - 0.5 - $drop}]
        vwire m3 $xp $yo $yp 0.8
        via $xp $yo 2
        hwire m2 [expr {$xp - 0.2}] $right $yo 0.4
        pin $net [list m2 [expr {$right - 1.0}] [expr {$yo - 0.2}] $right [expr {$yo + 0.2}]]
    }

    # ------------------------------------------------------------ bias bus
    # Each line leaves the bias on its own metal3 line and runs right along
    # channel A, above the node pairs.
    set xvbs [expr {$xbuf - 2.5}]
    set last [dict create vbs $xvbs]
    foreach net {vbn vbp vbn_b vbp_b vcm} {
        dict set last $net [expr {$col3 + [dict get $branch $net]}]
    }
    dict for {net xend} $last {
        lassign [at bias $net] xp yp
        set yl [dict get $chan $net]
        vwire m3 $xp $yp $yl 0.6
        line $yl $xp $xend [list $xp]
    }

    # branches down each integrator's column, with its cmc joint
    set lines [dict filter $chan key vbn vbp vbn_b vbp_b vcm]
    foreach column [list $col1 $col2 $col3] int {int1 int2 int3} above {{feed21 input2 input1} {} feed23} {
        set low [joint $int $column]
        branch $column [list $int {*}$above] {vbn vbn_b vbp vbp_b vcm cmc} $lines $low
    }

    # feed32 takes its bias and cmc2 straight across from integrator 2
    foreach net {vbn vbn_b cmc vbp vbp_b} {
        lassign [at feed32 $net] xp yp
        hwire m2 [expr {[x int2 $net] + $gm_w - 1.0}] $xp $yp [expr {$net in {vbn vbn_b} ? 0.35 : 0.3}]
    }

    # vbs down beside the buffer
    set yl [dict get $chan vbs]
    vwire m3 $xvbs [y buffer vbs] $yl 0.4
    via $xvbs $yl 2
    tap $xvbs [at buffer vbs]

    # ------------------------------------------------------------ trim and mode bus
    set bus_end [expr {[x int3 trim0] + 0.5}]
    foreach net $bus_nets {
        set yl [expr {$rail + 1.0 + [lsearch $bus_nets $net] * $bus}]
        dict set trim $net $yl
        hwire m3 0 $bus_end $yl 0.3
        foreach bank {int1 int2 bank2 int3} {
            lassign [at $bank $net] xp yp
            via $xp $yl 2
            vwire m2 $xp [expr {$yl - 0.19}] $yp 0.3
        }
        pin $net [list m3 0 [expr {$yl - 0.15}] 1.0 [expr {$yl + 0.15}]]
    }

    # mode from the bias, round its left side down to the bus
    set xmode [expr {$margin / 2.0}]
    set ym [dict get $chan mode]
    lassign [at bias mode] xp yp
    vwire m3 $xp $yp $ym 0.6
    line $ym $xmode $xp [list $xmode $xp]
    vwire m3 $xmode [dict get $trim mode] $ym 0.4

    # ------------------------------------------------------------ supply
    # Column straps on metal4, vdd in the right gap above the bank and vss
    # between the columns, joined by metal5 straps across channel A and by
    # the rails at the top and bottom edges.
    set yvss5 [expr {max($yA + 7.0, $y0 + $bias_h + 1.5)}]
    set yvdd5 [expr {$yvss5 + 4.0}]
    set ytop  [expr {$yD + 1.0}]
    rail 0 $right 0 $rail
    rail 0 $right $ytop [expr {$ytop + $rail}]
    foreach y [list $yvss5 $yvdd5] {
        rect m5 $xbias [expr {$y - 1.0}] $right [expr {$y + 1.0}]
    }

    foreach column [list $col1 $col2 $col2b $col3] row1 {int1 int2 feed32 int3} above {{feed21 input2 input1} {} {} feed23} {
        set xv [expr {$column + $vdd_x}]
        set xs [expr {$column + $vss_x}]
        vwire m4 $xv [expr {[y $row1 vdd] - 0.5}] [expr {$ytop + 0.5}] 2.0
        vwire m4 $xs 0 $yD 2.0
        via4 $xv $yvdd5
        via4 $xs $yvss5
        tie $row1 vdd $xv
        foreach name $above {
            tie $name vdd $xv
            tie $name vss $xs
        }
        foreach channel {s0 s1 s2 s3} {
            stack $xs [dict get $chan $channel] 2 4
        }

        # the bottom row's vss straps, down to the rail and out to the strap
        set yg [expr {$y0 + $gm_dy + 0.5}]
        rect m1 [expr {$column + $int_x2 - 1.0}] [expr {$yg - 0.5}] [expr {$xs + 1.0}] [expr {$yg + 0.5}]
        stack $xs $yg 1 4
        foreach xm [list [expr {$column - 1.0}] [expr {$column + $int_x2 - 0.5}]] {
            vwire m1 $xm [expr {$rail - 0.5}] [expr {$y0 + 0.3}] 1.0
        }
    }

    # vss lines between the pairs of channel A
    foreach channel {s0 s1 s2 s3} {
        hwire m2 [expr {$col1 + 40.0}] [expr {$xbuf + $buffer_w}] [dict get $chan $channel] 0.4
    }

    # bias supply up to the metal5 straps
    foreach net {vss vdd} y [list $yvss5 $yvdd5] {
        lassign [at bias $net] xp yp
        vwire m3 $xp $yp $y 0.8
        via $xp $y 3
        via4 $xp $y
    }

    # buffer vdd up from its metal3 rail, vss out to the third column's strap
    lassign [at buffer vdd] xp yp
    foreach dx {-24.5 24.5} {
        via [expr {$xp + $dx}] $yp 3
        vwire m4 [expr {$xp + $dx}] $yp $yvdd5 1.2
        via4 [expr {$xp + $dx}] $yvdd5
    }
    tie buffer vss [expr {$col3 + $vss_x}]

    # ------------------------------------------------------------ supply pins
    pin vss [list m5 0 0 4.0 $rail]
    pin vdd [list m5 0 $ytop 4.0 [expr {$ytop + $rail}]]
}

# ------------------------------------------------------------------ cell
drc off
gds readonly true
foreach cell {transconductor transconductor_input capacitor_bank integrator bias buffer} {
    top::read $cell
}
load maalowpass -silent
top::draw

# ------------------------------------------------------------------ output
select top cell
gds write maalowpass.gds
quit -noprompt
