* out_follower drawn-block bench: the followers' differential input admittance at ladder node C
* (the load the follower puts on C1) and their gain into the ADC's 0.5 pF, at 700 MHz.  Biased as
* in the core: vbs from the bias block (10 uA reference) with the follower boost (vocm = 0.35 V);
* the gate common mode is the level that puts the output common mode at vocm, as the
* common-mode loop does, set by a copy of one follower side with its own sink (bench-only
* devices) through a high-gain map.  The drive is 1 V differential about that level, each side
* through a 0 V ammeter, so Yd = i(inp)/v(inp,inn) and the differential capacitance is
* Im(Yd)/w (the model bench's "follower input", 107 fF: doc/datasheet.md).  No inner probes:
* the extracted cell has no device names, so the side current is read at its own supply.
* Prints cin_diff_700_ff (fF), gin_diff_700_us (uS), gain_700_vv and gain_10m_vv (V/V),
* i_side_ma (mA), vl_v and ocm_v (V).  One operating point and two AC points: about a second.
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cmfb.sp
.options klu
vdd vdd 0 {vdd}
* the block's own supply, for its current
vddf vddf 0 {vdd}
iref vdd irefn 10u
riref vdd irefn 10meg
xb irefn vbt vbt vbs vdd 0 vbp 0 vdd bias_core
vocm vocm 0 0.35
xbo vocm vbs vdd 0 vbp 0 vdd follower_boost
* the tail line of bias carries the slices' gate load in the core (about 1.4 pF with two slices)
cvbt vbt 0 1.4p
* gate common mode: a copy of one follower side pulled to 0.35 V at its source
xsf vdd vl vo 0 sg13_lv_nmos w=400u l=0.13u ng=64
xsk vo vbs 0 0 sg13_lv_nmos w=192u l=0.5u ng=96
bvl vl 0 v = 0.8 - 0.4*tanh(2500*(v(vo)-0.35))
* differential drive about the gate level, 1 V differential AC
vdm dm 0 dc 0 ac 1
eip inpx vl dm 0 0.5
ein innx vl dm 0 -0.5
vamp inpx inp 0
vamn innx inn 0
xdut inp inn outp outn vbs vddf 0 vocm 0 out_follower
* the ADC input, 0.5 pF per side
clp outp 0 0.5p
cln outn 0 0.5p
.nodeset v(vl)=0.8 v(vo)=0.35
.control
set num_threads=1
option method=gear reltol=1e-4
op
let ocm = (v(outp)+v(outn))/2
let vl_v = v(vl)
let isd = -1000*i(vddf)/2
echo "vl_v = $&vl_v"
echo "ocm_v = $&ocm"
echo "i_side_ma = $&isd"
ac lin 1 10e6 10e6
let g10 = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
let g10v = g10
echo "gain_10m_vv = $&g10v"
ac lin 1 700e6 700e6
let yd = i(vamp)/(v(inp)-v(inn))
let cd = 1e15*imag(yd)/(2*pi*700e6)
let gd = 1e6*real(yd)
let g7 = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
let cdv = cd
let gdv = gd
let g7v = g7
echo "cin_diff_700_ff = $&cdv"
echo "gin_diff_700_us = $&gdv"
echo "gain_700_vv = $&g7v"
.endc
.end
