* PUFFIN-LADDER nodes bench: the effective differential capacitance and conductance at the
* ladder's nodes A, B and C in each band at the mid trim code, from the node voltages of the
* whole circuit at 600 MHz.  The coil currents follow from the specification's coil model
* (I = dV / (2 L (s + delta))); node A's drive is taken as the enabled slices' Gm times v_in,
* from the gm_slice block bench at tt: two plain slices (2.672 mS each) and 3 - band cascoded
* ones (gm_slice_sw, 2.522 mS each), so C_A also holds the slices' excess phase.  The
* figures are what model/design.py takes as each node's loading beyond the explicit banks.
* Also the single-pole equivalents, from their phase at 600 MHz, of the input (50 ohm source
* into the slices' gates) and of the output followers into the ADC's 0.5 pF.
.include $ROOT/spice/puffin_levels.sp
.param band=0 trim=4 vicm=0.8 rs_noisy=1
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/pins.sp
vdd vdd 0 {vdd}
xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 0 vdd 0 puffin_ladder
vcm cm 0 {vicm}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
* KLU (no .noise runs here); the operating point by dynamic gmin stepping in steps of 100
* (benches/trim_bench.py, OP_SETTING, has the measurements)
.options method=gear reltol=1e-4 klu gminfactor=100
.control
set num_threads=1
* the bands change by `alter` of the band pins' sources (no reset: one parse), at the supply
let vpin = @vdd[dc]
* band 0: 600 MHz (the deck's own band parameter)
ac lin 1 600meg 600meg
let w = 2*pi*600e6
let sd = j(w) + 7.3304e8
let vin = v(inp)-v(inn)
let va = v(xdut.xcore.ap)-v(xdut.xcore.an)
let vb = v(xdut.xcore.bp)-v(xdut.xcore.bn)
let vc = v(xdut.xcore.cp)-v(xdut.xcore.cn)
let i1 = (vb-vc)/(2*28.9e-9*sd)
let i2 = (va-vb)/(2*17.4e-9*sd)
let ya = (12.910e-3*vin - i2)/va
let yb = (i2-i1)/vb
let yc = i1/vc
let ca_600_ff = 1e15*imag(ya)/w
let ga_600_us = 1e6*real(ya)
let cb_600_ff = 1e15*imag(yb)/w
let gb_600_us = 1e6*real(yb)
let cc_600_ff = 1e15*imag(yc)/w
let gc_600_us = 1e6*real(yc)
print ca_600_ff
print ga_600_us
print cb_600_ff
print gb_600_us
print cc_600_ff
print gc_600_us
let in_pole_600_mhz = 600/tan(-ph(vin))
let out_pole_600_mhz = 600/tan(-ph((v(outp)-v(outn))/vc))
print in_pole_600_mhz
print out_pole_600_mhz
* band 1: 700 MHz
alter vb0 dc = vpin
ac lin 1 600meg 600meg
let w = 2*pi*600e6
let sd = j(w) + 7.3304e8
let vin = v(inp)-v(inn)
let va = v(xdut.xcore.ap)-v(xdut.xcore.an)
let vb = v(xdut.xcore.bp)-v(xdut.xcore.bn)
let vc = v(xdut.xcore.cp)-v(xdut.xcore.cn)
let i1 = (vb-vc)/(2*28.9e-9*sd)
let i2 = (va-vb)/(2*17.4e-9*sd)
let ya = (10.388e-3*vin - i2)/va
let yb = (i2-i1)/vb
let yc = i1/vc
let ca_700_ff = 1e15*imag(ya)/w
let ga_700_us = 1e6*real(ya)
let cb_700_ff = 1e15*imag(yb)/w
let gb_700_us = 1e6*real(yb)
let cc_700_ff = 1e15*imag(yc)/w
let gc_700_us = 1e6*real(yc)
print ca_700_ff
print ga_700_us
print cb_700_ff
print gb_700_us
print cc_700_ff
print gc_700_us
let in_pole_700_mhz = 600/tan(-ph(vin))
let out_pole_700_mhz = 600/tan(-ph((v(outp)-v(outn))/vc))
print in_pole_700_mhz
print out_pole_700_mhz
* band 2: 850 MHz
alter vb0 dc = 0
alter vb1 dc = vpin
ac lin 1 600meg 600meg
let w = 2*pi*600e6
let sd = j(w) + 7.3304e8
let vin = v(inp)-v(inn)
let va = v(xdut.xcore.ap)-v(xdut.xcore.an)
let vb = v(xdut.xcore.bp)-v(xdut.xcore.bn)
let vc = v(xdut.xcore.cp)-v(xdut.xcore.cn)
let i1 = (vb-vc)/(2*28.9e-9*sd)
let i2 = (va-vb)/(2*17.4e-9*sd)
let ya = (7.866e-3*vin - i2)/va
let yb = (i2-i1)/vb
let yc = i1/vc
let ca_850_ff = 1e15*imag(ya)/w
let ga_850_us = 1e6*real(ya)
let cb_850_ff = 1e15*imag(yb)/w
let gb_850_us = 1e6*real(yb)
let cc_850_ff = 1e15*imag(yc)/w
let gc_850_us = 1e6*real(yc)
print ca_850_ff
print ga_850_us
print cb_850_ff
print gb_850_us
print cc_850_ff
print gc_850_us
let in_pole_850_mhz = 600/tan(-ph(vin))
let out_pole_850_mhz = 600/tan(-ph((v(outp)-v(outn))/vc))
print in_pole_850_mhz
print out_pole_850_mhz
* band 3: 1000 MHz
alter vb0 dc = vpin
ac lin 1 600meg 600meg
let w = 2*pi*600e6
let sd = j(w) + 7.3304e8
let vin = v(inp)-v(inn)
let va = v(xdut.xcore.ap)-v(xdut.xcore.an)
let vb = v(xdut.xcore.bp)-v(xdut.xcore.bn)
let vc = v(xdut.xcore.cp)-v(xdut.xcore.cn)
let i1 = (vb-vc)/(2*28.9e-9*sd)
let i2 = (va-vb)/(2*17.4e-9*sd)
let ya = (5.344e-3*vin - i2)/va
let yb = (i2-i1)/vb
let yc = i1/vc
let ca_1000_ff = 1e15*imag(ya)/w
let ga_1000_us = 1e6*real(ya)
let cb_1000_ff = 1e15*imag(yb)/w
let gb_1000_us = 1e6*real(yb)
let cc_1000_ff = 1e15*imag(yc)/w
let gc_1000_us = 1e6*real(yc)
print ca_1000_ff
print ga_1000_us
print cb_1000_ff
print gb_1000_us
print cc_1000_ff
print gc_1000_us
let in_pole_1000_mhz = 600/tan(-ph(vin))
let out_pole_1000_mhz = 600/tan(-ph((v(outp)-v(outn))/vc))
print in_pole_1000_mhz
print out_pole_1000_mhz
.endc
.end
