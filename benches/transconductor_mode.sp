maalowpass unit transconductor Gm in the two modes
* ------------------------------------------------------------------ *
* transconductor_mode.sp: unit cell Gm, 25 MHz over 50 MHz mode      *
* ------------------------------------------------------------------ *
* One unit cell in each mode, each with its own bias. The outputs are held
* at vcm, so Gm is the short-circuit differential output current over the
* input difference. A cmfb sensing the held outputs sets the cmc load gates
* at the level that the node's own cmfb gives them in the filter.
.include cells/transconductor.spice
.include cells/bias.spice
.include cells/cmfb.spice

vsupply vdd 0 {vdd}
vdiff   diff 0 dc 0 ac 1

* ------------------------------------------------------------------ 50 MHz mode
rmode50   mode50 0 1k
xbias50   vbn50 vbp50 vbn_b50 vbp_b50 vbs50 vcm50 mode50 vdd 0  bias

* vcm copied, so the held nodes load no bias line
ecommon50 cm50 0 vcm50 0 1
einp50    inp50 cm50 diff 0 0.5
einn50    inn50 cm50 diff 0 -0.5
voutp50   outp50 cm50 0
voutn50   outn50 cm50 0

xcmfb50   cm50 cm50 vcm50 cmc50 vbn50 vbn_b50 vdd 0  cmfb
xgm50     inp50 inn50 outp50 outn50 cmc50 vbn50 vbp50 vbn_b50 vbp_b50 vdd 0  transconductor

* ------------------------------------------------------------------ 25 MHz mode
rmode25   mode25 vdd 1k
xbias25   vbn25 vbp25 vbn_b25 vbp_b25 vbs25 vcm25 mode25 vdd 0  bias

ecommon25 cm25 0 vcm25 0 1
einp25    inp25 cm25 diff 0 0.5
einn25    inn25 cm25 diff 0 -0.5
voutp25   outp25 cm25 0
voutn25   outn25 cm25 0

xcmfb25   cm25 cm25 vcm25 cmc25 vbn25 vbn_b25 vdd 0  cmfb
xgm25     inp25 inn25 outp25 outn25 cmc25 vbn25 vbp25 vbn_b25 vbp_b25 vdd 0  transconductor

.control
set num_threads=1
save i(voutp50) i(voutn50) i(voutp25) i(voutn25)
ac lin 1 1k 1k
let gm50 = real((i(voutp50)-i(voutn50))/2)
let gm25 = real((i(voutp25)-i(voutn25))/2)
let gm_50mhz_us = 1e6*gm50
let gm_25mhz_us = 1e6*gm25
echo "gm_50mhz_us = $&gm_50mhz_us"
echo "gm_25mhz_us = $&gm_25mhz_us"

* A bias stuck at zero leaves both Gm near zero, so the ratio is printed
* only when the 50 MHz mode has a working cell.
if gm_50mhz_us > 100
  let gm_ratio = gm_25mhz_us/gm_50mhz_us
  echo "gm_ratio = $&gm_ratio"
else
  echo "the 50 MHz mode cell carries no Gm"
end
.endc
.end
