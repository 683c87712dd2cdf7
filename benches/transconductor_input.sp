maalowpass input transconductor Gm against the unit cell
* ------------------------------------------------------------------ *
* transconductor_input.sp: input cell Gm over unit cell Gm           *
* ------------------------------------------------------------------ *
* The drawn input cell, a schematic input cell and a schematic unit cell
* share one bias and one input difference, 50 MHz mode. Outputs are held
* at vcm as in transconductor_mode.sp. The unit cell's inputs sit on vcm and
* the input cells' on the source's 0.9 V, as in the filter.
.include cells/transconductor_input.spice
.include cells/bias.spice
.include cells/cmfb.spice

vsupply vdd 0 {vdd}
vdiff   diff 0 dc 0 ac 1

rmode     mode 0 1k
xbias     vbn vbp vbn_b vbp_b vbs vcm mode vdd 0  bias

* vcm copied, so the held nodes load no bias line
ecommon   cm 0 vcm 0 1
vinput_cm input_cm 0 0.9

xcmfb     cm cm vcm cmc vbn vbn_b vdd 0  cmfb

* ------------------------------------------------------------------ drawn input cell
einp_drawn   inp_drawn input_cm diff 0 0.5
einn_drawn   inn_drawn input_cm diff 0 -0.5
voutp_drawn  outp_drawn cm 0
voutn_drawn  outn_drawn cm 0
xdrawn       inp_drawn inn_drawn outp_drawn outn_drawn cmc vbn vbp vbn_b vbp_b vdd 0  transconductor_input

* ------------------------------------------------------------------ schematic input cell
einp_input   inp_input input_cm diff 0 0.5
einn_input   inn_input input_cm diff 0 -0.5
voutp_input  outp_input cm 0
voutn_input  outn_input cm 0
xinput       inp_input inn_input outp_input outn_input cmc vbn vbp vbn_b vbp_b vdd 0  transconductor lseg=2.0 wtail=10.25

* ------------------------------------------------------------------ schematic unit cell
einp_unit    inp_unit cm diff 0 0.5
einn_unit    inn_unit cm diff 0 -0.5
voutp_unit   outp_unit cm 0
voutn_unit   outn_unit cm 0
xunit        inp_unit inn_unit outp_unit outn_unit cmc vbn vbp vbn_b vbp_b vdd 0  transconductor

.control
set num_threads=1
save i(voutp_drawn) i(voutn_drawn) i(voutp_input) i(voutn_input) i(voutp_unit) i(voutn_unit)
ac lin 1 1k 1k
let gm_drawn_us = 1e6*real((i(voutp_drawn)-i(voutn_drawn))/2)
let gm_input_us = 1e6*real((i(voutp_input)-i(voutn_input))/2)
let gm_unit_us  = 1e6*real((i(voutp_unit)-i(voutn_unit))/2)
echo "gm_drawn_us = $&gm_drawn_us"
echo "gm_input_us = $&gm_input_us"
echo "gm_unit_us = $&gm_unit_us"

* A bias stuck at zero leaves every Gm near zero, so the ratios are
* printed only when the unit cell works.
if gm_unit_us > 100
  let drawn_ratio = gm_drawn_us/gm_unit_us
  let schematic_ratio = gm_input_us/gm_unit_us
  let ratio_error_pct = 100*(drawn_ratio/schematic_ratio - 1)
  echo "drawn_ratio = $&drawn_ratio"
  echo "schematic_ratio = $&schematic_ratio"
  echo "ratio_error_pct = $&ratio_error_pct"
else
  echo "the unit cell carries no Gm"
end
.endc
.end
