# ------------------------------------------------------------------ #
# integrator.tcl: drawn integrator, flat, written as GDS             #
# ------------------------------------------------------------------ #
# Run by Magic in batch from build/layout, where integrator.gds is written.

set here [file dirname [file normalize [info script]]]
source [file join $here transconductor.tcl]
source [file join $here capacitor_bank.tcl]

namespace eval integrator {
    variable gap    3.0
    variable strap  1.0
}

# ------------------------------------------------------------------ helpers

# The transconductor's paint helpers serve the wiring between the parts.
interp alias {} integrator::rect {} transconductor::rect
interp alias {} integrator::square {} transconductor::square

# via from metal level lower to lower + 1, centred on (x, y)
proc integrator::via {x y lower} {
    set cut  [dict get {1 via1 2 via2 3 via3} $lower]
    set size [dict get {1 0.15 2 0.15 3 0.2} $lower]
    square m$lower $x $y [expr {$size + 0.09}]
    square m[expr {$lower + 1}] $x $y [expr {$size + 0.09}]
    square $cut $x $y $size
}

proc integrator::centre {rectangle} {
    lassign $rectangle layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc integrator::pin {name rectangle} {
    lassign $rectangle layer x1 y1 x2 y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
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

# ------------------------------------------------------------------ node routes
# Each output climbs from its met4 pad to met3, runs across above the matrix
# and rises on met2 into the transconductor's pin.
set jog_y [expr {$bank_top + 1.2}]
foreach net {outp outn} {
    lassign [integrator::centre [lindex [dict get $bank $net] 0]] pad_x pad_y
    lassign [lindex [dict get $gm $net] 0] layer x1 y1 x2 y2
    set pin_x [expr {($x1 + $x2) / 2.0}]
    integrator::rect m4 [expr {$pad_x - 1.0}] $pad_y [expr {$pad_x + 1.0}] [expr {$jog_y + 0.3}]
    integrator::via $pad_x $jog_y 3
    integrator::rect m3 $pad_x [expr {$jog_y - 0.2}] $pin_x [expr {$jog_y + 0.2}]
    integrator::via $pin_x $jog_y 2
    integrator::rect m2 $x1 $jog_y $x2 [expr {$y1 + 0.5}]
}

# ------------------------------------------------------------------ vss straps
# Outside straps on each side join the bank's bottom rail to the
# transconductor's vss rail.
lassign [lindex [dict get $gm vss] 0] layer vss_x1 vss_y1 vss_x2 vss_y2
set strap $integrator::strap
integrator::rect m1 [expr {-$strap - 0.5}] $bank_y1 0 $bank_y2
integrator::rect m1 [expr {-$strap - 0.5}] $bank_y1 -0.5 $vss_y2
integrator::rect m1 [expr {-$strap - 0.5}] $vss_y1 $vss_x1 $vss_y2
integrator::rect m1 $bank_width $bank_y1 [expr {$bank_width + $strap + 0.5}] $bank_y2
integrator::rect m1 [expr {$bank_width + 0.5}] $bank_y1 [expr {$bank_width + $strap + 0.5}] $vss_y2
integrator::rect m1 $vss_x2 $vss_y1 [expr {$bank_width + $strap + 0.5}] $vss_y2

# ------------------------------------------------------------------ ports
foreach net {inp inn outp outn cmc_out cmc vcm vbn vbp vbn_b vbp_b vdd} {
    integrator::pin $net [lindex [dict get $gm $net] 0]
}
foreach net {trim4 trim3 trim2 trim1 trim0 mode vss} {
    integrator::pin $net [lindex [dict get $bank $net] 0]
}

# ------------------------------------------------------------------ output
select top cell
gds write integrator.gds
quit -noprompt
