* out_follower block bench: current, VGS and ladder common mode, gain, pole into 0.5 pF, input
* capacitance, HD3.  The sink line vbs comes from the bias block (10 uA reference) with the
* follower boost of the common-mode block (vocm = 0.35 V), as in the core.  The gate common mode
* is the level that puts the output common mode at vocm, as the common-mode loop does: a copy
* of one follower side with its own sink (bench only) sets it through a high-gain map.
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cmfb.sp
.include $ROOT/spice/out_follower.sp
.param va=0.1 fsig=800e6
vdd vdd 0 {vdd}
iref vdd irefn 10u
riref vdd irefn 10meg
* the bias block with its servo loop closed: vbt on both vbo and vbt, as the core joins them
xb irefn vbt vbt vbs vdd 0 vbp 0 vdd bias_core
vocm vocm 0 0.35
xbo vocm vbs vdd 0 vbp 0 vdd follower_boost
* the tail line of bias carries the slices' gate load in the core (about 1.4 pF with two slices)
cvbt vbt 0 1.4p
* gate common mode: a copy of one follower side pulled to 0.35 V at its source
xsf vdd vl vo 0 sg13_lv_nmos w=400u l=0.13u ng=64
xsk vo vbs 0 0 sg13_lv_nmos w=192u l=0.5u ng=96
bvl vl 0 v = 0.8 - 0.4*tanh(2500*(v(vo)-0.35))
* differential drive about the gate common mode; AC 0.5 V per side (1 V differential)
vip inp vl dc 0 ac 0.5 sin(0 {va} {fsig})
vin inn vl dc 0 ac -0.5 sin(0 {-va} {fsig})
xdut inp inn outp outn vbs vdd 0 vocm 0 out_follower
* the ADC input, 0.5 pF per side
clp outp 0 0.5p
cln outn 0 0.5p
.nodeset v(vl)=0.8 v(vo)=0.35
.control
set num_threads=1
option method=gear reltol=1e-4
op
let ocm = (v(outp)+v(outn))/2
let isf = 1000*@n.xdut.xmsp.nsg13_lv_nmos[ids]
let vl_v = v(vl)
let vgs = v(vl) - ocm
let iboost = 1e6*@n.xbo.xmo.nsg13_lv_pmos[ids]
let vdsat_sink = @n.xdut.xmsp.nsg13_lv_nmos[vdss]
echo "vl_v = $&vl_v"
echo "ocm_v = $&ocm"
echo "vgs_v = $&vgs"
echo "i_side_ma = $&isf"
echo "iboost_ua = $&iboost"
echo "vdsat_sink_v = $&vdsat_sink"
ac dec 100 1e6 100e9
* single-ended gain per side (AC 0.5 V per side)
meas ac gain_se find vm(outp) at=10e6
let gain_lf = gain_se/0.5
let g3 = gain_se*0.7071
meas ac bw_hz when vm(outp)=g3 fall=1
let cin = -imag(i(vip))/(2*pi*frequency*0.5)
meas ac cin_700m_f find cin at=700e6
echo "gain_v_v = $&gain_lf"
let bw_ghz = bw_hz/1e9
echo "bw_ghz = $&bw_ghz"
let cin_ff = cin_700m_f*1e15
echo "cin_ff = $&cin_ff"
tran 0.5p 12.5n 2.5n
linearize v(outp) v(outn)
let vd = v(outp)-v(outn)
let ph = 2*pi*800e6*time
let a1 = 2*sqrt(mean(vd*cos(ph))^2 + mean(vd*sin(ph))^2)
let a3 = 2*sqrt(mean(vd*cos(3*ph))^2 + mean(vd*sin(3*ph))^2)
let hd3 = 20*log10(a3/a1)
let a1_v = a1
let gain_tran = a1/(2*0.1)
echo "vout_diff_pk_v = $&a1_v"
echo "gain_tran = $&gain_tran"
echo "hd3_dbc = $&hd3"
.endc
.end
