* PUFFIN-LADDER cmloop bench: common-mode loop gain by double injection (voltage, then
* current) at the loop's break between the OTA output pgo and the slices' load gates pgate:
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(pgo)/v(pgate) with the series source driven,
* Ti = i_y/i_x with the shunt current source driven (i_y into the OTA side, i_x = 1 - i_y
* into the slices).  Phase margin and unity-gain frequency in each band at the mid trim code.
.include $ROOT/spice/puffin_levels.sp
.param band=0 trim=4 vicm=0.8 rs_noisy=1 vac=1 iac=0
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/pins.sp
vdd vdd 0 {vdd}
xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 0 pgo pgate vdd 0 puffin_core
vsp sp 0 {vicm}
vsn sn 0 {vicm}
vinj pgate pgo dc 0 ac {vac}
iinj 0 pgate dc 0 ac {iac}
* KLU (no .noise runs here); the operating point by dynamic gmin stepping in steps of 100
* (benches/trim_bench.py, OP_SETTING, has the measurements)
.options method=gear reltol=1e-4 klu gminfactor=100
.control
set num_threads=1
* the bands and the injections change by `alter` of the sources (no reset: one parse); the
* band pins at the supply
let vpin = @vdd[dc]
* band 600 MHz: voltage injection (plot ac1), then current injection (plot ac2)
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 100k 5g
let tv = -v(pgo)/v(pgate)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 100k 5g
let iy = i(vinj)
let ti = iy/(1-iy)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_600 when tdb=0 fall=1
meas ac ph_600 find tph at=ugf_600
let dc_gain_600_db = tdb[0]
* a loop whose gain at the lowest frequency is not positive, or whose phase at crossover is
* above 0 deg (no margin can exceed 180 deg: positive feedback, or a
* wrong-signed measurement) gets -999 deg, which fails the row, never a margin
let ok_600 = (real(tl[0]) gt 0)*(ph_600 le 0)
let pm_600_deg = ok_600*(180 + ph_600) - (1 - ok_600)*999
let ugf_600_mhz = ugf_600/1e6
print dc_gain_600_db
print pm_600_deg
print ugf_600_mhz
* band 700 MHz: voltage injection (plot ac3), then current injection (plot ac4)
alter vb0 dc = vpin
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 100k 5g
let tv = -v(pgo)/v(pgate)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 100k 5g
let iy = i(vinj)
let ti = iy/(1-iy)
let tl = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_700 when tdb=0 fall=1
meas ac ph_700 find tph at=ugf_700
let dc_gain_700_db = tdb[0]
* a loop whose gain at the lowest frequency is not positive, or whose phase at crossover is
* above 0 deg (no margin can exceed 180 deg: positive feedback, or a
* wrong-signed measurement) gets -999 deg, which fails the row, never a margin
let ok_700 = (real(tl[0]) gt 0)*(ph_700 le 0)
let pm_700_deg = ok_700*(180 + ph_700) - (1 - ok_700)*999
let ugf_700_mhz = ugf_700/1e6
print dc_gain_700_db
print pm_700_deg
print ugf_700_mhz
* band 850 MHz: voltage injection (plot ac5), then current injection (plot ac6)
alter vb0 dc = 0
alter vb1 dc = vpin
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 100k 5g
let tv = -v(pgo)/v(pgate)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 100k 5g
let iy = i(vinj)
let ti = iy/(1-iy)
let tl = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_850 when tdb=0 fall=1
meas ac ph_850 find tph at=ugf_850
let dc_gain_850_db = tdb[0]
* a loop whose gain at the lowest frequency is not positive, or whose phase at crossover is
* above 0 deg (no margin can exceed 180 deg: positive feedback, or a
* wrong-signed measurement) gets -999 deg, which fails the row, never a margin
let ok_850 = (real(tl[0]) gt 0)*(ph_850 le 0)
let pm_850_deg = ok_850*(180 + ph_850) - (1 - ok_850)*999
let ugf_850_mhz = ugf_850/1e6
print dc_gain_850_db
print pm_850_deg
print ugf_850_mhz
* band 1000 MHz: voltage injection (plot ac7), then current injection (plot ac8)
alter vb0 dc = vpin
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 100k 5g
let tv = -v(pgo)/v(pgate)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 100k 5g
let iy = i(vinj)
let ti = iy/(1-iy)
let tl = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_1000 when tdb=0 fall=1
meas ac ph_1000 find tph at=ugf_1000
let dc_gain_1000_db = tdb[0]
* a loop whose gain at the lowest frequency is not positive, or whose phase at crossover is
* above 0 deg (no margin can exceed 180 deg: positive feedback, or a
* wrong-signed measurement) gets -999 deg, which fails the row, never a margin
let ok_1000 = (real(tl[0]) gt 0)*(ph_1000 le 0)
let pm_1000_deg = ok_1000*(180 + ph_1000) - (1 - ok_1000)*999
let ugf_1000_mhz = ugf_1000/1e6
print dc_gain_1000_db
print pm_1000_deg
print ugf_1000_mhz
.endc
.end
