# ------------------------------------------------------------------ #
# transconductor_input.tcl: input transconductor, written as GDS     #
# ------------------------------------------------------------------ #
# Run by Magic in batch from build/layout, where transconductor_input.gds
# is written. The drawing is the unit cell's with the input cells' sizes.

set drawn_as_part 1
set here [file dirname [file normalize [info script]]]
source [file join $here transconductor.tcl]

# ------------------------------------------------------------------ cell

drc off
load transconductor_input -silent
set gm [transconductor::draw 0 0 {cmfb 0 lseg 2.0 wtail 10.25}]
paint::pins $gm {inp inn outp outn cmc vbn vbp vbn_b vbp_b vdd vss}

# ------------------------------------------------------------------ output
select top cell
gds write transconductor_input.gds
quit -noprompt
