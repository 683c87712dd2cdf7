maalowpass trim bank capacitance step between adjacent codes
* ------------------------------------------------------------------ *
* capacitor_bank.sp: bank capacitance at every code, one mode a run  *
* ------------------------------------------------------------------ *
* One bank a code, each driven differentially at its own outp and outn
* about vcm. The capacitance is read from the current at the cutoff of
* the mode, C = Im(I)/(2 pi f V), with V = 1 V differential.

.param mode = 0
.param freq = {50Meg/(1 + mode)}
.csparam freq = {freq}

vsupply vdd 0 {vdd}
vmode   mode 0 {mode*vdd}

* ------------------------------------------------------------------ banks, codes 0 to 31
vp0  outp0  0 dc {0.611*vdd} ac 0.5
vn0  outn0  0 dc {0.611*vdd} ac 0.5 180
xbank0  outp0  outn0  0   0   0   0   0   mode 0  capacitor_bank
vp1  outp1  0 dc {0.611*vdd} ac 0.5
vn1  outn1  0 dc {0.611*vdd} ac 0.5 180
xbank1  outp1  outn1  0   0   0   0   vdd mode 0  capacitor_bank
vp2  outp2  0 dc {0.611*vdd} ac 0.5
vn2  outn2  0 dc {0.611*vdd} ac 0.5 180
xbank2  outp2  outn2  0   0   0   vdd 0   mode 0  capacitor_bank
vp3  outp3  0 dc {0.611*vdd} ac 0.5
vn3  outn3  0 dc {0.611*vdd} ac 0.5 180
xbank3  outp3  outn3  0   0   0   vdd vdd mode 0  capacitor_bank
vp4  outp4  0 dc {0.611*vdd} ac 0.5
vn4  outn4  0 dc {0.611*vdd} ac 0.5 180
xbank4  outp4  outn4  0   0   vdd 0   0   mode 0  capacitor_bank
vp5  outp5  0 dc {0.611*vdd} ac 0.5
vn5  outn5  0 dc {0.611*vdd} ac 0.5 180
xbank5  outp5  outn5  0   0   vdd 0   vdd mode 0  capacitor_bank
vp6  outp6  0 dc {0.611*vdd} ac 0.5
vn6  outn6  0 dc {0.611*vdd} ac 0.5 180
xbank6  outp6  outn6  0   0   vdd vdd 0   mode 0  capacitor_bank
vp7  outp7  0 dc {0.611*vdd} ac 0.5
vn7  outn7  0 dc {0.611*vdd} ac 0.5 180
xbank7  outp7  outn7  0   0   vdd vdd vdd mode 0  capacitor_bank
vp8  outp8  0 dc {0.611*vdd} ac 0.5
vn8  outn8  0 dc {0.611*vdd} ac 0.5 180
xbank8  outp8  outn8  0   vdd 0   0   0   mode 0  capacitor_bank
vp9  outp9  0 dc {0.611*vdd} ac 0.5
vn9  outn9  0 dc {0.611*vdd} ac 0.5 180
xbank9  outp9  outn9  0   vdd 0   0   vdd mode 0  capacitor_bank
vp10 outp10 0 dc {0.611*vdd} ac 0.5
vn10 outn10 0 dc {0.611*vdd} ac 0.5 180
xbank10 outp10 outn10 0   vdd 0   vdd 0   mode 0  capacitor_bank
vp11 outp11 0 dc {0.611*vdd} ac 0.5
vn11 outn11 0 dc {0.611*vdd} ac 0.5 180
xbank11 outp11 outn11 0   vdd 0   vdd vdd mode 0  capacitor_bank
vp12 outp12 0 dc {0.611*vdd} ac 0.5
vn12 outn12 0 dc {0.611*vdd} ac 0.5 180
xbank12 outp12 outn12 0   vdd vdd 0   0   mode 0  capacitor_bank
vp13 outp13 0 dc {0.611*vdd} ac 0.5
vn13 outn13 0 dc {0.611*vdd} ac 0.5 180
xbank13 outp13 outn13 0   vdd vdd 0   vdd mode 0  capacitor_bank
vp14 outp14 0 dc {0.611*vdd} ac 0.5
vn14 outn14 0 dc {0.611*vdd} ac 0.5 180
xbank14 outp14 outn14 0   vdd vdd vdd 0   mode 0  capacitor_bank
vp15 outp15 0 dc {0.611*vdd} ac 0.5
vn15 outn15 0 dc {0.611*vdd} ac 0.5 180
xbank15 outp15 outn15 0   vdd vdd vdd vdd mode 0  capacitor_bank
vp16 outp16 0 dc {0.611*vdd} ac 0.5
vn16 outn16 0 dc {0.611*vdd} ac 0.5 180
xbank16 outp16 outn16 vdd 0   0   0   0   mode 0  capacitor_bank
vp17 outp17 0 dc {0.611*vdd} ac 0.5
vn17 outn17 0 dc {0.611*vdd} ac 0.5 180
xbank17 outp17 outn17 vdd 0   0   0   vdd mode 0  capacitor_bank
vp18 outp18 0 dc {0.611*vdd} ac 0.5
vn18 outn18 0 dc {0.611*vdd} ac 0.5 180
xbank18 outp18 outn18 vdd 0   0   vdd 0   mode 0  capacitor_bank
vp19 outp19 0 dc {0.611*vdd} ac 0.5
vn19 outn19 0 dc {0.611*vdd} ac 0.5 180
xbank19 outp19 outn19 vdd 0   0   vdd vdd mode 0  capacitor_bank
vp20 outp20 0 dc {0.611*vdd} ac 0.5
vn20 outn20 0 dc {0.611*vdd} ac 0.5 180
xbank20 outp20 outn20 vdd 0   vdd 0   0   mode 0  capacitor_bank
vp21 outp21 0 dc {0.611*vdd} ac 0.5
vn21 outn21 0 dc {0.611*vdd} ac 0.5 180
xbank21 outp21 outn21 vdd 0   vdd 0   vdd mode 0  capacitor_bank
vp22 outp22 0 dc {0.611*vdd} ac 0.5
vn22 outn22 0 dc {0.611*vdd} ac 0.5 180
xbank22 outp22 outn22 vdd 0   vdd vdd 0   mode 0  capacitor_bank
vp23 outp23 0 dc {0.611*vdd} ac 0.5
vn23 outn23 0 dc {0.611*vdd} ac 0.5 180
xbank23 outp23 outn23 vdd 0   vdd vdd vdd mode 0  capacitor_bank
vp24 outp24 0 dc {0.611*vdd} ac 0.5
vn24 outn24 0 dc {0.611*vdd} ac 0.5 180
xbank24 outp24 outn24 vdd vdd 0   0   0   mode 0  capacitor_bank
vp25 outp25 0 dc {0.611*vdd} ac 0.5
vn25 outn25 0 dc {0.611*vdd} ac 0.5 180
xbank25 outp25 outn25 vdd vdd 0   0   vdd mode 0  capacitor_bank
vp26 outp26 0 dc {0.611*vdd} ac 0.5
vn26 outn26 0 dc {0.611*vdd} ac 0.5 180
xbank26 outp26 outn26 vdd vdd 0   vdd 0   mode 0  capacitor_bank
vp27 outp27 0 dc {0.611*vdd} ac 0.5
vn27 outn27 0 dc {0.611*vdd} ac 0.5 180
xbank27 outp27 outn27 vdd vdd 0   vdd vdd mode 0  capacitor_bank
vp28 outp28 0 dc {0.611*vdd} ac 0.5
vn28 outn28 0 dc {0.611*vdd} ac 0.5 180
xbank28 outp28 outn28 vdd vdd vdd 0   0   mode 0  capacitor_bank
vp29 outp29 0 dc {0.611*vdd} ac 0.5
vn29 outn29 0 dc {0.611*vdd} ac 0.5 180
xbank29 outp29 outn29 vdd vdd vdd 0   vdd mode 0  capacitor_bank
vp30 outp30 0 dc {0.611*vdd} ac 0.5
vn30 outn30 0 dc {0.611*vdd} ac 0.5 180
xbank30 outp30 outn30 vdd vdd vdd vdd 0   mode 0  capacitor_bank
vp31 outp31 0 dc {0.611*vdd} ac 0.5
vn31 outn31 0 dc {0.611*vdd} ac 0.5 180
xbank31 outp31 outn31 vdd vdd vdd vdd vdd mode 0  capacitor_bank

.control
set num_threads=1
save vp0#branch vp1#branch vp2#branch vp3#branch vp4#branch vp5#branch vp6#branch vp7#branch vp8#branch vp9#branch vp10#branch vp11#branch vp12#branch vp13#branch vp14#branch vp15#branch vp16#branch vp17#branch vp18#branch vp19#branch vp20#branch vp21#branch vp22#branch vp23#branch vp24#branch vp25#branch vp26#branch vp27#branch vp28#branch vp29#branch vp30#branch vp31#branch
ac lin 1 $&freq $&freq

* differential capacitance of each code
let omega = 2*pi*real(frequency)
let cap = vector(32)
let cap[0] = imag(-vp0#branch)/omega
let cap[1] = imag(-vp1#branch)/omega
let cap[2] = imag(-vp2#branch)/omega
let cap[3] = imag(-vp3#branch)/omega
let cap[4] = imag(-vp4#branch)/omega
let cap[5] = imag(-vp5#branch)/omega
let cap[6] = imag(-vp6#branch)/omega
let cap[7] = imag(-vp7#branch)/omega
let cap[8] = imag(-vp8#branch)/omega
let cap[9] = imag(-vp9#branch)/omega
let cap[10] = imag(-vp10#branch)/omega
let cap[11] = imag(-vp11#branch)/omega
let cap[12] = imag(-vp12#branch)/omega
let cap[13] = imag(-vp13#branch)/omega
let cap[14] = imag(-vp14#branch)/omega
let cap[15] = imag(-vp15#branch)/omega
let cap[16] = imag(-vp16#branch)/omega
let cap[17] = imag(-vp17#branch)/omega
let cap[18] = imag(-vp18#branch)/omega
let cap[19] = imag(-vp19#branch)/omega
let cap[20] = imag(-vp20#branch)/omega
let cap[21] = imag(-vp21#branch)/omega
let cap[22] = imag(-vp22#branch)/omega
let cap[23] = imag(-vp23#branch)/omega
let cap[24] = imag(-vp24#branch)/omega
let cap[25] = imag(-vp25#branch)/omega
let cap[26] = imag(-vp26#branch)/omega
let cap[27] = imag(-vp27#branch)/omega
let cap[28] = imag(-vp28#branch)/omega
let cap[29] = imag(-vp29#branch)/omega
let cap[30] = imag(-vp30#branch)/omega
let cap[31] = imag(-vp31#branch)/omega

* step of each code to the next, relative to the upper code, as a cutoff
* step is relative to the lower code's cutoff and the cutoff goes as 1/C
let step = vector(31)
let step[0] = (cap[1] - cap[0])/cap[1]
let step[1] = (cap[2] - cap[1])/cap[2]
let step[2] = (cap[3] - cap[2])/cap[3]
let step[3] = (cap[4] - cap[3])/cap[4]
let step[4] = (cap[5] - cap[4])/cap[5]
let step[5] = (cap[6] - cap[5])/cap[6]
let step[6] = (cap[7] - cap[6])/cap[7]
let step[7] = (cap[8] - cap[7])/cap[8]
let step[8] = (cap[9] - cap[8])/cap[9]
let step[9] = (cap[10] - cap[9])/cap[10]
let step[10] = (cap[11] - cap[10])/cap[11]
let step[11] = (cap[12] - cap[11])/cap[12]
let step[12] = (cap[13] - cap[12])/cap[13]
let step[13] = (cap[14] - cap[13])/cap[14]
let step[14] = (cap[15] - cap[14])/cap[15]
let step[15] = (cap[16] - cap[15])/cap[16]
let step[16] = (cap[17] - cap[16])/cap[17]
let step[17] = (cap[18] - cap[17])/cap[18]
let step[18] = (cap[19] - cap[18])/cap[19]
let step[19] = (cap[20] - cap[19])/cap[20]
let step[20] = (cap[21] - cap[20])/cap[21]
let step[21] = (cap[22] - cap[21])/cap[22]
let step[22] = (cap[23] - cap[22])/cap[23]
let step[23] = (cap[24] - cap[23])/cap[24]
let step[24] = (cap[25] - cap[24])/cap[25]
let step[25] = (cap[26] - cap[25])/cap[26]
let step[26] = (cap[27] - cap[26])/cap[27]
let step[27] = (cap[28] - cap[27])/cap[28]
let step[28] = (cap[29] - cap[28])/cap[29]
let step[29] = (cap[30] - cap[29])/cap[30]
let step[30] = (cap[31] - cap[30])/cap[31]
let step_pct = 100*vecmax(step)
let step_min_pct = 100*vecmin(step)
let bank_code0_ff = 1e15*cap[0]
let bank_code31_ff = 1e15*cap[31]
echo "step_pct = $&step_pct"
echo "step_min_pct = $&step_min_pct"
echo "bank_code0_ff = $&bank_code0_ff"
echo "bank_code31_ff = $&bank_code31_ff"
.endc
.end
