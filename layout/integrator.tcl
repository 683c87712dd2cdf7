# ------------------------------------------------------------------ #
# integrator.tcl: drawn integrator, flat, written as GDS             #
# ------------------------------------------------------------------ #
# Run by Magic in batch from build/layout, where integrator.gds is written.

# The parts' scripts draw only their procedures when sourced from here.
set drawn_as_part 1
set here [file dirname [file normalize [info script]]]
source [file join $here transconductor.tcl]
source [file join $here capacitor_bank.tcl]

namespace eval integrator {
    variable gap    3.0
    variable strap  1.0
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
    lassign [paint::centre [lindex [dict get $bank $net] 0]] pad_x pad_y
    lassign [lindex [dict get $gm $net] 0] layer x1 y1 x2 y2
    set pin_x [expr {($x1 + $x2) / 2.0}]
    paint::rect m4 [expr {$pad_x - 1.0}] $pad_y [expr {$pad_x + 1.0}] [expr {$jog_y + 0.3}]
    paint::via $pad_x $jog_y 3
    paint::rect m3 $pad_x [expr {$jog_y - 0.2}] $pin_x [expr {$jog_y + 0.2}]
    paint::via $pin_x $jog_y 2
    paint::rect m2 $x1 $jog_y $x2 [expr {$y1 + 0.5}]
}

# ------------------------------------------------------------------ vss straps
# Outside straps on each side join the bank's bottom rail to the
# transconductor's vss rail.
lassign [lindex [dict get $gm vss] 0] layer vss_x1 vss_y1 vss_x2 vss_y2
set strap $integrator::strap
paint::rect m1 [expr {-$strap - 0.5}] $bank_y1 0 $bank_y2
paint::rect m1 [expr {-$strap - 0.5}] $bank_y1 -0.5 $vss_y2
paint::rect m1 [expr {-$strap - 0.5}] $vss_y1 $vss_x1 $vss_y2
paint::rect m1 $bank_width $bank_y1 [expr {$bank_width + $strap + 0.5}] $bank_y2
paint::rect m1 [expr {$bank_width + 0.5}] $bank_y1 [expr {$bank_width + $strap + 0.5}] $vss_y2
paint::rect m1 $vss_x2 $vss_y1 [expr {$bank_width + $strap + 0.5}] $vss_y2

# ------------------------------------------------------------------ ports
paint::pins $gm {inp inn outp outn cmc_out cmc vcm vbn vbp vbn_b vbp_b vdd}
paint::pins $bank {trim4 trim3 trim2 trim1 trim0 mode vss}

# ------------------------------------------------------------------ output
select top cell
gds write integrator.gds
quit -noprompt
