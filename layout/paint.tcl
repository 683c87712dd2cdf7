# ------------------------------------------------------------------ #
# paint.tcl: paint helpers shared by every drawn block               #
# ------------------------------------------------------------------ #
# Coordinates are in um. Every edge is snapped to the 5 nm grid.

namespace eval paint {
    namespace export rect square via stack hwire vwire tap place mos strips gates tie pin pins moved centre grid

    # via cut and the metal pad on each side, by lower metal level (um)
    variable via_cut  {1 0.26 2 0.28 3 0.40}
    variable via_pad  {1 0.32 2 0.38 3 0.58}
}

# ------------------------------------------------------------------ shapes

proc paint::grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint::rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# square of the given side centred on (x, y)
proc paint::square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc paint::hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc paint::vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# ------------------------------------------------------------------ vias

# via from metal level lower to lower + 1, with pads for the enclosure rules
proc paint::via {x y lower} {
    variable via_cut
    variable via_pad
    set pad [dict get $via_pad $lower]
    square m$lower $x $y $pad
    square m[expr {$lower + 1}] $x $y $pad
    square via$lower $x $y [dict get $via_cut $lower]
}

proc paint::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $x $y $level
    }
}

# substrate (psd) or well (nsd) tap contacted up to metal1
proc paint::tap {type x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    rect $type $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        lassign [list [expr {$x1 + 0.15}] [expr {$ym - 0.085}] [expr {$x2 - 0.15}] [expr {$ym + 0.085}] 0.08 0] \
            cx1 cy1 cx2 cy2 gx gy
    } else {
        lassign [list [expr {$xm - 0.085}] [expr {$y1 + 0.15}] [expr {$xm + 0.085}] [expr {$y2 - 0.15}] 0 0.08] \
            cx1 cy1 cx2 cy2 gx gy
    }
    rect [dict get {psd psc nsd nsc} $type] $cx1 $cy1 $cx2 $cy2
    rect li   [expr {$cx1 - 0.08}] [expr {$cy1 - 0.08}] [expr {$cx2 + 0.08}] [expr {$cy2 + 0.08}]
    rect mcon [expr {$cx1 + $gx}] [expr {$cy1 + $gy}] [expr {$cx2 - $gx}] [expr {$cy2 - $gy}]
    rect m1   [expr {$cx1 + $gx - 0.06}] [expr {$cy1 + $gy - 0.06}] [expr {$cx2 - $gx + 0.06}] [expr {$cy2 - $gy + 0.06}]
}

# ------------------------------------------------------------------ devices

# The kit's generators always draw about the origin of the edit cell, so a
# device is drawn in a scratch cell and flattened with its centre on (x, y).
proc paint::place {device parameters x y} {
    set parent [cellname list self]
    if {[lsearch [cellname list allcells] paint_device] >= 0} {
        cellname delete paint_device
    }
    load paint_device -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    load $parent -silent
    box values 0 0 0 0
    flatten -doinplace [getcell paint_device child 0 0 parent [grid $x]um [grid $y]um]
    cellname delete paint_device
}

# MOS array with its diffusion centred on (x, y). A gate contact on one side
# only moves the generator's bounding box off the diffusion centre.
proc paint::mos {device parameters x y} {
    set polycont [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
    set top    [expr {[dict get $parameters topc] ? $polycont + 0.165 : 0.13}]
    set bottom [expr {[dict get $parameters botc] ? $polycont + 0.165 : 0.13}]
    set shift  [expr {round(($bottom - $top) / 0.01) * 0.005}]
    place $device [dict merge {guard 0} $parameters] $x [expr {$y - $shift}]
}

# source/drain strip centres (nf + 1) and gate centres (nf) of an array
proc paint::strips {x nf pitch} {
    for {set j 0} {$j <= $nf} {incr j} {
        lappend result [expr {$x + ($j - $nf / 2.0) * $pitch}]
    }
    return $result
}

proc paint::gates {x nf pitch} {
    for {set i 0} {$i < $nf} {incr i} {
        lappend result [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]
    }
    return $result
}

# Tie a gate contact to the strip on one side of it (sign -1 left, +1 right),
# with the contact on side n (above the diffusion edge y) or s (below). The
# metal keeps 0.145 um from the strip on the other side, whose end sits
# level with the contact.
proc paint::tie {gate pitch y side sign polycont} {
    set xa [expr {$gate + $sign * ($pitch / 2.0 + 0.115)}]
    set xb [expr {$gate - $sign * ($pitch / 2.0 - 0.26)}]
    if {$side eq "n"} {
        rect m1 $xa [expr {$y - 0.1}] $xb [expr {$y + $polycont + 0.115}]
    } else {
        rect m1 $xa [expr {$y - $polycont - 0.115}] $xb [expr {$y + 0.1}]
    }
}

# ------------------------------------------------------------------ pins

proc paint::centre {rectangle} {
    lassign $rectangle layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# port label on a rectangle {layer x1 y1 x2 y2} of the top cell
proc paint::pin {name rectangle} {
    lassign $rectangle layer x1 y1 x2 y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# Each port on the first rectangle of its net in a dict {net {rectangles}}
proc paint::pins {rectangles ports} {
    foreach net $ports {
        pin $net [lindex [dict get $rectangles $net] 0]
    }
}

# the rectangles of a dict {net {rectangles}} moved by (dx, dy)
proc paint::moved {rectangles dx dy} {
    set result {}
    dict for {net list} $rectangles {
        set shifted {}
        foreach r $list {
            lassign $r layer x1 y1 x2 y2
            lappend shifted [list $layer {*}[lmap v [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                [expr {$x2 + $dx}] [expr {$y2 + $dy}]] {format %.3f $v}]]
        }
        dict set result $net $shifted
    }
    return $result
}
