# ------------------------------------------------------------------ #
# capacitor_bank.tcl: MIM trim matrix, fixed plates and switches     #
# ------------------------------------------------------------------ #

set here [file dirname [file normalize [info script]]]
source [file join $here paint.tcl]

# Both sides must stay on the 0.01 um grid, because the kit draws each
# device about its centre.
set capacitor_bank_unit_side   4.19
set capacitor_bank_plate_side 19.94

namespace eval capacitor_bank {

    # matrix map

    # Inner 8 x 8 units, top row first, inside a ring of dummies. p units
    # sit on one colour of a checkerboard and n units on the other. Each
    # bit of each side is made of pairs placed point-symmetrically about
    # the centre, and the n map is the p map mirrored left to right, so
    # both sides of bits 4 to 1 centre exactly. p0 and n0 share the row
    # below the centre, and the mode units pm and nm the two places above
    # them, each on the colour of its side.
    variable map {
        {n3 p4 n1 p4 n4 p1 n4 p3}
        {p4 n2 p4 n3 p3 n4 p2 n4}
        {n2 p4 n3 p4 n4 p3 n4 p2}
        {p4 n3 p4 nm pm n4 p3 n4}
        {n4 p3 n4 p0 n0 p4 n3 p4}
        {p2 n4 p3 n4 p4 n3 p4 n2}
        {n4 p2 n4 p3 n3 p4 n2 p4}
        {p3 n4 p1 n4 p4 n1 p4 n3}
    }

    # geometry (um)

    # The column gap holds the switch and keeps the drain tab 1.34 um from
    # the next capm (Magic's capm.11). The band under each row of plates
    # holds, from the bottom, the vss rail, the gate buses and the gate
    # pads, with a met5 strap and the met4 lead pads above them.
    variable buses        {trim0 trim1 trim2 trim3 trim4 mode}
    variable gap          1.45
    variable plate_gap    1.45
    variable rail_margin  0.15
    variable rail_width   0.34
    variable bus_base     0.63
    variable bus_pitch    0.40
    variable bus_width    0.26
    variable bus_margin   0.25
    variable switch_rise  0.30
    variable drain_dx     0.05
    variable lead_dx      0.90
    variable lead_width   0.50
    variable pad_side     1.18
    variable strap_width  1.60
    variable riser_first  0.50
    variable riser_pitch  0.60
    variable riser_width  0.30
    variable vss_width    1.00
}

# ------------------------------------------------------------------ drawing helpers

namespace eval capacitor_bank {
    namespace import ::paint::rect ::paint::square ::paint::grid
}

proc capacitor_bank::port {layer x1 y1 x2 y2} {
    return [list $layer [grid $x1] [grid $y1] [grid $x2] [grid $y2]]
}

proc capacitor_bank::band {} {
    variable buses
    variable bus_base
    variable bus_pitch
    variable bus_width
    variable bus_margin
    return [expr {$bus_base + ([llength $buses] - 1) * $bus_pitch + $bus_width + $bus_margin}]
}

# gate bus of a unit, counted from the rail up
proc capacitor_bank::bus {cell} {
    variable buses
    set bit [string index $cell 1]
    return [lsearch $buses [expr {$bit eq "m" ? "mode" : "trim$bit"}]]
}

# The kit's generators always draw at the origin, so each device is drawn
# once into a scratch cell, placed, and flattened into the edit cell.
proc capacitor_bank::device {name kind parameters} {
    set target [cellname list self]
    if {[cellname list exists $name] ne "0"} {
        cellname delete $name
    }
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $parameters]
    load $target
}

# The MIM generator adds a met3/met4 contact strip beyond its fixed
# bounding box. It is erased, because every bottom plate is reached from
# below and the strip would add about 0.6 fF to ground on it.
proc capacitor_bank::mim {name side} {
    set target [cellname list self]
    device $name sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]
    load $name
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    box values $x2 $y1 [expr {$x2 + 1000}] $y2
    erase
    load $target
}

# A MIM is placed by the lower-left corner of its met3 plate, a switch by
# its centre.
proc capacitor_bank::place {name x y {corner ll}} {
    if {$corner eq "ll"} {
        set instance [getcell $name child ll parent [grid $x]um [grid $y]um]
    } else {
        set instance [getcell $name child 0 0 parent [grid $x]um [grid $y]um]
    }
    flatten -doinplace $instance
}

# met1 to met3
proc capacitor_bank::via_stack {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] \
        [expr {$x + 0.145}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
    square m2 $x $y 0.37
    square via2 $x $y 0.28
}

proc capacitor_bank::via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] \
        [expr {$x + 0.145}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc capacitor_bank::tap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] \
        [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] \
        [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] \
        [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# met3 bump on a plate edge with a via3 up to the lead above it, clear of
# the capm. The sign is 1 on the top edge and -1 on the bottom edge.
proc capacitor_bank::bump {x y sign} {
    variable lead_width
    set half [expr {$lead_width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {$y - 0.1 * $sign}] \
        [expr {$x + $half}] [expr {$y + 0.45 * $sign}]
    rect via3 [expr {$x - 0.16}] [expr {$y + 0.07 * $sign}] \
        [expr {$x + 0.16}] [expr {$y + 0.39 * $sign}]
}

# ------------------------------------------------------------------ unit tile

# Every tile is the same: the MIM, its switch in the column gap to the
# right, a met3 tab from the bottom plate straight onto the drain stack,
# the source down to the rail below, and two met4 leads from the top
# plate to pads in the bands below and above. The caller puts a via4 on
# the pad under the strap of the unit's own side. Only the gate tap
# differs with the bit. A dummy ties its top plate to the bottom plate
# under the upper lead, shorts the switch and takes the gate to the rail.
proc capacitor_bank::tile {px py cell} {
    variable rail_margin
    variable rail_width
    variable bus_base
    variable bus_pitch
    variable bus_width
    variable switch_rise
    variable drain_dx
    variable lead_dx
    variable lead_width
    variable pad_side
    set side   [expr {$::capacitor_bank_unit_side + 0.4}]
    set band   [band]
    set centre [expr {$px + $side / 2.0}]
    set below  [expr {$py - $band / 2.0}]
    set above  [expr {$py + $side + $band / 2.0}]
    set half   [expr {$lead_width / 2.0}]

    place capacitor_bank_unit $px $py

    # switch, drain next to the plate
    set drain_x  [expr {$px + $side + $drain_dx}]
    set gate_x   [expr {$drain_x + 0.22}]
    set source_x [expr {$drain_x + 0.44}]
    set diff_y   [expr {$py + $switch_rise}]
    place capacitor_bank_switch $gate_x [expr {$diff_y + 0.845}] centre

    # drain tab
    set tab_y [expr {$diff_y + 1.84}]
    via_stack $drain_x $tab_y
    rect m3 [expr {$px + $side - 0.1}] [expr {$tab_y - 0.205}] \
        [expr {$drain_x + 0.205}] [expr {$tab_y + 0.205}]

    # source to the rail
    set rail_y [expr {$py - $band + $rail_margin + $rail_width / 2.0}]
    via1 $source_x [expr {$diff_y + 0.16}]
    via1 $source_x $rail_y
    rect m2 [expr {$source_x - 0.15}] [expr {$rail_y - 0.16}] \
        [expr {$source_x + 0.15}] [expr {$diff_y + 0.33}]

    # gate pad, widened to the met1 minimum area
    rect m1 [expr {$gate_x - 0.2}] [expr {$diff_y - 0.39}] \
        [expr {$gate_x + 0.2}] [expr {$diff_y - 0.16}]

    # A dummy keeps only a stub of its upper lead, which ties the top
    # plate down to a bump on the bottom plate. Lead pads of dummies would
    # sit under the straps of one side more than the other.
    set x [expr {$centre + $lead_dx}]
    if {$cell eq "d"} {
        rect m4 [expr {$x - $half}] [expr {$py + $side - 0.7}] \
            [expr {$x + $half}] [expr {$py + $side + 0.45}]
        bump $x [expr {$py + $side}] 1
        rect m1 [expr {$drain_x - 0.115}] [expr {$diff_y + 1.74}] \
            [expr {$source_x + 0.145}] [expr {$diff_y + 2.0}]
        square mcon $source_x [expr {$diff_y + 1.87}] 0.17
        rect li [expr {$gate_x - 0.085}] $rail_y [expr {$gate_x + 0.085}] [expr {$diff_y - 0.19}]
        return
    }

    # leads and pads
    rect m4 [expr {$x - $half}] [expr {$py + $side - 0.7}] [expr {$x + $half}] $above
    square m4 $x $above $pad_side
    set x [expr {$centre - $lead_dx}]
    rect m4 [expr {$x - $half}] $below [expr {$x + $half}] [expr {$py + 0.7}]
    square m4 $x $below $pad_side

    # gate onto its bus
    set bus_y [expr {$py - $band + $bus_base + [bus $cell] * $bus_pitch + $bus_width / 2.0}]
    rect li [expr {$gate_x - 0.085}] [expr {$bus_y - 0.085}] \
        [expr {$gate_x + 0.085}] [expr {$diff_y - 0.19}]
    square mcon $gate_x $bus_y 0.17
}

# side of the met5 strap in the band under a row
proc capacitor_bank::strap_side {row} {
    return [expr {$row % 2 ? "n" : "p"}]
}

# ------------------------------------------------------------------ capacitor bank

proc capacitor_bank_draw {x0 y0} {
    # Background DRC stays off while scratch cells exist, because Magic
    # crashes on a deleted cell that is still queued for checking.
    set checking [drc status]
    drc off

    set map         $capacitor_bank::map
    set gap         $capacitor_bank::gap
    set plate_gap   $capacitor_bank::plate_gap
    set rail_margin $capacitor_bank::rail_margin
    set rail_width  $capacitor_bank::rail_width
    set bus_base    $capacitor_bank::bus_base
    set bus_pitch   $capacitor_bank::bus_pitch
    set bus_width   $capacitor_bank::bus_width
    set lead_dx     $capacitor_bank::lead_dx
    set strap_width $capacitor_bank::strap_width
    set pad_side    $capacitor_bank::pad_side
    set riser_first $capacitor_bank::riser_first
    set riser_pitch $capacitor_bank::riser_pitch
    set riser_width $capacitor_bank::riser_width
    set vss_width   $capacitor_bank::vss_width
    set side        [expr {$::capacitor_bank_unit_side + 0.4}]
    set plate       [expr {$::capacitor_bank_plate_side + 0.4}]
    set band        [capacitor_bank::band]
    set half_strap  [expr {$strap_width / 2.0}]

    # The top band, 3.14 um deep, holds a rail, gate buses and their
    # risers up to 0.19 um under the top edge and the outp strap on met5
    # up to 0.77 um under it, and the nearest capm is 3.34 um down. The
    # transconductor above must keep its met1 and met2 0.14 um and its met5
    # 0.83 um clear of the edge, and its met4 0.3 um from the outp and outn
    # pads. Its met3 may come up to the edge.

    # frame
    set pitch_x [expr {$side + $gap}]
    set pitch_y [expr {$side + $band}]
    set left    [expr {$x0 + $plate + $plate_gap}]
    set right   [expr {$left + 9 * $pitch_x + $side}]
    set x1      [expr {$right + $plate_gap + $plate}]
    set bottom  [expr {$y0 + $band - $rail_margin}]
    set top     [expr {$bottom + 10 * $pitch_y}]

    # devices
    capacitor_bank::mim capacitor_bank_unit $::capacitor_bank_unit_side
    capacitor_bank::mim capacitor_bank_plate $::capacitor_bank_plate_side
    capacitor_bank::device capacitor_bank_switch sky130_fd_pr__nfet_01v8 \
        {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1 viasrc +15 viadrn -15}

    # tiles, and a via4 from each unit to its own strap
    for {set row 0} {$row < 10} {incr row} {
        set py [expr {$bottom + $row * $pitch_y}]
        for {set column 0} {$column < 10} {incr column} {
            set px [expr {$left + $column * $pitch_x}]
            set cell d
            if {$row > 0 && $row < 9 && $column > 0 && $column < 9} {
                set cell [lindex $map [expr {8 - $row}] [expr {$column - 1}]]
            }
            capacitor_bank::tile $px $py $cell
            if {$cell eq "d"} {
                continue
            }
            set centre [expr {$px + $side / 2.0}]
            if {[capacitor_bank::strap_side $row] eq [string index $cell 0]} {
                paint::square via4 [expr {$centre - $lead_dx}] \
                    [expr {$py - $band / 2.0}] $pad_side
            } else {
                paint::square via4 [expr {$centre + $lead_dx}] \
                    [expr {$py + $side + $band / 2.0}] $pad_side
            }
        }
    }

    # vss rails, taps and side straps
    for {set row 0} {$row <= 10} {incr row} {
        set y [expr {$bottom + $row * $pitch_y - $band + $rail_margin}]
        paint::rect m1 $x0 $y $x1 [expr {$y + $rail_width}]
        capacitor_bank::tap [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] \
            [expr {$y + $rail_width / 2.0}]
    }
    foreach x [list $x0 [expr {$x1 - $vss_width}]] {
        paint::rect m1 $x $y0 [expr {$x + $vss_width}] [expr {$y + $rail_width}]
    }
    set ports [dict create vss [list [capacitor_bank::port m1 $x0 $y0 \
        $x1 [expr {$y0 + $rail_width}]]]]

    # gate buses, fed from risers under the dummy columns
    set buses $capacitor_bank::buses
    foreach name $buses {
        set bus [lsearch $buses $name]
        set offset [expr {$riser_first + ([llength $buses] - 1 - $bus) * $riser_pitch}]
        set xs [list [expr {$left + $offset}] [expr {$right - $offset}]]
        for {set row 0} {$row <= 10} {incr row} {
            set y [expr {$bottom + $row * $pitch_y - $band + $bus_base + $bus * $bus_pitch}]
            paint::rect m1 [expr {[lindex $xs 0] - 0.16}] $y \
                [expr {[lindex $xs 1] + 0.16}] [expr {$y + $bus_width}]
            foreach x $xs {
                paint::square via1 $x [expr {$y + $bus_width / 2.0}] 0.26
            }
        }
        set half [expr {$riser_width / 2.0}]
        foreach x $xs {
            paint::rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] \
                [expr {$y + $bus_width + 0.06}]
            dict lappend ports $name [capacitor_bank::port m2 [expr {$x - $half}] $y0 \
                [expr {$x + $half}] [expr {$y0 + $rail_width}]]
        }
    }

    # fixed plates at the top corners, bottom plates tied to the side straps
    set plate_y [expr {$bottom + 9 * $pitch_y + $side - $plate}]
    capacitor_bank::place capacitor_bank_plate $x0 $plate_y
    capacitor_bank::place capacitor_bank_plate [expr {$x1 - $plate}] $plate_y
    foreach x [list [expr {$x0 + $vss_width / 2.0}] [expr {$x1 - $vss_width / 2.0}]] {
        set y [expr {$plate_y - 0.05}]
        capacitor_bank::via_stack $x $y
        paint::rect m3 [expr {$x - 0.205}] [expr {$y - 0.205}] \
            [expr {$x + 0.205}] [expr {$plate_y + 0.1}]
    }

    # outp and outn joiners over the inner edge of each fixed plate's top
    # plate, from the first band to the landing pads at the top edge
    set joiner_p [expr {$x0 + $plate - 0.395 - $half_strap}]
    set joiner_n [expr {$x1 - $plate + 0.395 + $half_strap}]
    set first [expr {$bottom - $band / 2.0 + $pitch_y - $half_strap}]
    foreach x [list $joiner_p $joiner_n] net {outp outn} {
        paint::rect m4 [expr {$x - $half_strap}] $first [expr {$x + $half_strap}] $top
        dict set ports $net [list [capacitor_bank::port m4 [expr {$x - $half_strap}] \
            [expr {$top - $strap_width}] [expr {$x + $half_strap}] $top]]
    }

    # m5 straps, outn in the odd bands and outp in the even ones
    for {set row 1} {$row <= 10} {incr row} {
        set y [expr {$bottom + $row * $pitch_y - $band / 2.0}]
        if {[capacitor_bank::strap_side $row] eq "p"} {
            set xa [expr {$joiner_p - $half_strap}]
            set xb $right
            set joiner $joiner_p
        } else {
            set xa $left
            set xb [expr {$joiner_n + $half_strap}]
            set joiner $joiner_n
        }
        paint::rect m5 $xa [expr {$y - $half_strap}] $xb [expr {$y + $half_strap}]
        paint::square via4 $joiner $y $pad_side
    }

    # scratch cells
    foreach name {capacitor_bank_unit capacitor_bank_plate capacitor_bank_switch} {
        cellname delete $name
    }
    if {$checking} {
        drc on
    }
    return $ports
}

# ------------------------------------------------------------------ cell
# Drawn as its own cell, unless a parent block sources this file.
if {[info exists ::drawn_as_part]} {
    return
}

drc off
load capacitor_bank -silent
set bank [capacitor_bank_draw 0 0]
paint::pins $bank {outp outn trim4 trim3 trim2 trim1 trim0 mode vss}
select top cell
gds write capacitor_bank.gds
quit -noprompt
