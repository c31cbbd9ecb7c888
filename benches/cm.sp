* PUFFIN-LADDER cm bench: output common mode and differential output offset (the DC error
* the ADC sees, v(outp) - v(outn) with the inputs at rest) in each band at the mid trim code
* (operating point; the sign-off tool runs it over 16 mismatch samples at every corner)
.include $ROOT/spice/puffin_levels.sp
.param band=0 trim=4 vicm=0.8 rs_noisy=1
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/pins.sp
vdd vdd 0 {vdd}
xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 0 vdd 0 puffin_ladder
vsp sp 0 {vicm}
vsn sn 0 {vicm}
* KLU (no .noise runs here); the operating point by dynamic gmin stepping in steps of 100
* (benches/trim_bench.py, OP_SETTING, has the measurements)
.options method=gear reltol=1e-4 klu gminfactor=100
.control
set num_threads=1
* the bands change by `alter` of the band pins' sources (no reset: one parse), at the supply
let vpin = @vdd[dc]
* band 0: 600 MHz (the deck's own band parameter)
op
let ocm_600_mv = 500*(v(outp)+v(outn))
print ocm_600_mv
let offset_600_mv = 1000*(v(outp)-v(outn))
print offset_600_mv
* band 1: 700 MHz
alter vb0 dc = vpin
op
let ocm_700_mv = 500*(v(outp)+v(outn))
print ocm_700_mv
let offset_700_mv = 1000*(v(outp)-v(outn))
print offset_700_mv
* band 2: 850 MHz
alter vb0 dc = 0
alter vb1 dc = vpin
op
let ocm_850_mv = 500*(v(outp)+v(outn))
print ocm_850_mv
let offset_850_mv = 1000*(v(outp)-v(outn))
print offset_850_mv
* band 3: 1000 MHz
alter vb0 dc = vpin
op
let ocm_1000_mv = 500*(v(outp)+v(outn))
print ocm_1000_mv
let offset_1000_mv = 1000*(v(outp)-v(outn))
print offset_1000_mv
* the ends of the headroom stack in the 1 GHz band (architecture section 6): ladder common mode,
* the PMOS loads' VSD, and pgate (the slices' inner nodes are read in the gm_slice block deck)
let vl_mv = 500*(v(xdut.xcore.cp)+v(xdut.xcore.cn))
let load_vsd_mv = 1000*(v(vdd)-v(xdut.xcore.ap))
let pgate_mv = 1000*v(xdut.pgate)
print vl_mv
print load_vsd_mv
print pgate_mv
.endc
.end
