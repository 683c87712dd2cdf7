# ------------------------------------------------------------------ #
# integrator.tcl: drawn integrator, flat, written as GDS             #
# ------------------------------------------------------------------ #
# Run by Magic in batch from build/layout, where integrator.gds is written.
# The top sources it for the joins below, which its own node-2 bank and
# transconductor take as this cell does.

# The parts' scripts draw only their procedures when sourced from here.
set integrator_as_part [info exists drawn_as_part]
set drawn_as_part 1
set here [file dirname [file normalize [info script]]]
source [file join $here transconductor.tcl]
source [file join $here capacitor_bank.tcl]

namespace eval integrator {
    variable gap    3.0
    variable strap  1.0
}

# ------------------------------------------------------------------ joins
# An output climbs from the centre of its bank's met4 pad to met3, runs
# across above the matrix and rises on met2 into the centre of the
# transconductor's 0.6 um by 0.9 um pin.
proc integrator::output_route {pad pin} {
    lassign $pad pad_x pad_y
    lassign $pin pin_x pin_y
    set jog_y [expr {$pad_y + 2.0}]
    paint::rect m4 [expr {$pad_x - 1.0}] $pad_y [expr {$pad_x + 1.0}] [expr {$jog_y + 0.3}]
    paint::via $pad_x $jog_y 3
    paint::rect m3 $pad_x [expr {$jog_y - 0.2}] $pin_x [expr {$jog_y + 0.2}]
    paint::via $pin_x $jog_y 2
    paint::rect m2 [expr {$pin_x - 0.3}] $jog_y [expr {$pin_x + 0.3}] [expr {$pin_y + 0.05}]
}

# Outside straps on each side join the bank's bottom vss rail to the
# transconductor's vss rail, each rail a rectangle {layer x1 y1 x2 y2}.
proc integrator::straps {bank_rail gm_rail} {
    variable strap
    lassign $bank_rail - x1 y1 x2 y2
    lassign $gm_rail - gm_x1 gm_y1 gm_x2 gm_y2
    set left [expr {$x1 - $strap - 0.5}]
    set right [expr {$x2 + $strap + 0.5}]
    paint::rect m1 $left $y1 $x1 $y2
    paint::rect m1 $left $y1 [expr {$x1 - 0.5}] $gm_y2
    paint::rect m1 $left $gm_y1 $gm_x1 $gm_y2
    paint::rect m1 $x2 $y1 $right $y2
    paint::rect m1 [expr {$x2 + 0.5}] $y1 $right $gm_y2
    paint::rect m1 $gm_x2 $gm_y1 $right $gm_y2
}

if {$integrator_as_part} {
    return
}

# ------------------------------------------------------------------ cell

drc off
load integrator -silent
set bank [capacitor_bank_draw 0 0]

# The transconductor sits above the matrix with both centre lines on one
# vertical, so outp and outn stay mirror images down to the top plates.
lassign [lindex [dict get $bank vss] 0] layer bank_x1 bank_y1 bank_width bank_y2
lassign [lindex [dict get $bank outp] 0] layer pad_x1 pad_y1 pad_x2 bank_top
set gm_x [expr {$bank_width / 2.0 - 41.0}]
set gm_y [expr {$bank_top + $integrator::gap}]
set gm [transconductor_draw $gm_x $gm_y]

# ------------------------------------------------------------------ joins
foreach net {outp outn} {
    integrator::output_route [paint::centre [lindex [dict get $bank $net] 0]] \
        [paint::centre [lindex [dict get $gm $net] 0]]
}
integrator::straps [lindex [dict get $bank vss] 0] [lindex [dict get $gm vss] 0]

# ------------------------------------------------------------------ ports
paint::pins $gm {inp inn outp outn cmc_out cmc vcm vbn vbp vbn_b vbp_b vdd}
paint::pins $bank {trim4 trim3 trim2 trim1 trim0 mode vss}

# ------------------------------------------------------------------ output
select top cell
gds write integrator.gds
quit -noprompt
