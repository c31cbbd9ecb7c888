* out_follower block bench: DC level, gain, bandwidth into 0.5 pF, input capacitance, HD3
.include $ROOT/spice/out_follower.sp
* ladder CM at the gate: V_L of the corner, chosen by its supply (1.14 V slow_cold,
* 1.2 V typical, 1.26 V fast_hot)
.param vl={vdd<1.17 ? 0.89 : (vdd>1.23 ? 0.705 : 0.81)}
.param va=0.1 fsig=800e6
vdd vdd 0 {vdd}
* sink bias: one diode-connected unit fed 25 uA
ib vdd vbs dc 25u
xmb vbs vbs 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
* differential drive about V_L; AC 0.5 V per side (1 V differential)
vip inp 0 dc {vl} ac 0.5 sin({vl} {va} {fsig})
vin inn 0 dc {vl} ac -0.5 sin({vl} {-va} {fsig})
xdut inp inn outp outn vbs vdd 0 out_follower
* the ADC input, 0.5 pF per side
clp outp 0 0.5p
cln outn 0 0.5p
.control
set num_threads=1
op
let ocm = (v(outp)+v(outn))/2
* supply current less the 25 uA of the bias diode, per side
let isf = (-i(vdd)-25e-6)/2*1e3
let vl_v = v(inp)
echo "vl_v = $&vl_v"
echo "ocm_v = $&ocm"
echo "i_side_ma = $&isf"
ac dec 100 1e6 100e9
* single-ended gain per side (AC 0.5 V per side)
meas ac gain_se find vm(outp) at=10e6
let gain_lf = gain_se/0.5
let g3 = gain_se*0.7071
meas ac bw_hz when vm(outp)=g3 fall=1
let cin = -imag(i(vip))/(2*pi*frequency*0.5)
meas ac cin_700m_f find cin at=700e6
echo "gain_v_v = $&gain_lf"
* gate level that puts the output at 0.35 V (linear step from the operating point)
let vl_035 = op1.vl_v - (op1.ocm - 0.35)/gain_lf
echo "vl_for_ocm350_v = $&vl_035"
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
