* units block bench: cap_unit, cap_fixed, term_unit at the ladder common mode
.include $ROOT/spice/cap_unit.sp
.include $ROOT/spice/term_unit.sp
* ladder common mode of the corner, chosen by its supply (1.14 V slow_cold 0.89 V,
* 1.2 V typical 0.81 V, 1.26 V fast_hot 0.705 V)
.param vcm={vdd<1.17 ? 0.89 : (vdd>1.23 ? 0.705 : 0.81)}
vdd vdd 0 {vdd}
* Each unit is driven by its own pair of sources at vcm: differential (AC +-0.5 V)
* for its differential admittance, common (AC 1 V on both) for its capacitance to vss.
* On: en = vdd, enb = 0; off: en = 0, enb = vdd.
vd50fonp d50fonp 0 dc {vcm} ac 0.5
vd50fonn d50fonn 0 dc {vcm} ac -0.5
xd50fon d50fonp d50fonn vdd 0 vdd 0 cap_unit c=50f
vm50fonp m50fonp 0 dc {vcm} ac 1
vm50fonn m50fonn 0 dc {vcm} ac 1
xm50fon m50fonp m50fonn vdd 0 vdd 0 cap_unit c=50f
vd50foffp d50foffp 0 dc {vcm} ac 0.5
vd50foffn d50foffn 0 dc {vcm} ac -0.5
xd50foff d50foffp d50foffn 0 vdd vdd 0 cap_unit c=50f
vm50foffp m50foffp 0 dc {vcm} ac 1
vm50foffn m50foffn 0 dc {vcm} ac 1
xm50foff m50foffp m50foffn 0 vdd vdd 0 cap_unit c=50f
vd500fonp d500fonp 0 dc {vcm} ac 0.5
vd500fonn d500fonn 0 dc {vcm} ac -0.5
xd500fon d500fonp d500fonn vdd 0 vdd 0 cap_unit c=500f
vm500fonp m500fonp 0 dc {vcm} ac 1
vm500fonn m500fonn 0 dc {vcm} ac 1
xm500fon m500fonp m500fonn vdd 0 vdd 0 cap_unit c=500f
vd500foffp d500foffp 0 dc {vcm} ac 0.5
vd500foffn d500foffn 0 dc {vcm} ac -0.5
xd500foff d500foffp d500foffn 0 vdd vdd 0 cap_unit c=500f
vm500foffp m500foffp 0 dc {vcm} ac 1
vm500foffn m500foffn 0 dc {vcm} ac 1
xm500foff m500foffp m500foffn 0 vdd vdd 0 cap_unit c=500f
vd2ponp d2ponp 0 dc {vcm} ac 0.5
vd2ponn d2ponn 0 dc {vcm} ac -0.5
xd2pon d2ponp d2ponn vdd 0 vdd 0 cap_unit c=2p
vm2ponp m2ponp 0 dc {vcm} ac 1
vm2ponn m2ponn 0 dc {vcm} ac 1
xm2pon m2ponp m2ponn vdd 0 vdd 0 cap_unit c=2p
vd2poffp d2poffp 0 dc {vcm} ac 0.5
vd2poffn d2poffn 0 dc {vcm} ac -0.5
xd2poff d2poffp d2poffn 0 vdd vdd 0 cap_unit c=2p
vm2poffp m2poffp 0 dc {vcm} ac 1
vm2poffn m2poffn 0 dc {vcm} ac 1
xm2poff m2poffp m2poffn 0 vdd vdd 0 cap_unit c=2p
* unswitched unit, c = 500 fF
vdfixp dfixp 0 dc {vcm} ac 0.5
vdfixn dfixn 0 dc {vcm} ac -0.5
xdfix dfixp dfixn 0 cap_fixed c=500f
vmfixp mfixp 0 dc {vcm} ac 1
vmfixn mfixn 0 dc {vcm} ac 1
xmfix mfixp mfixn 0 cap_fixed c=500f
* termination units, g = 100 uS and 5 mS, on and off
vt100uonp t100uonp 0 dc {vcm} ac 0.5
vt100uonn t100uonn 0 dc {vcm} ac -0.5
xt100uon t100uonp t100uonn 0 vdd 0 term_unit g=100u
vt100uoffp t100uoffp 0 dc {vcm} ac 0.5
vt100uoffn t100uoffn 0 dc {vcm} ac -0.5
xt100uoff t100uoffp t100uoffn vdd vdd 0 term_unit g=100u
vt5monp t5monp 0 dc {vcm} ac 0.5
vt5monn t5monn 0 dc {vcm} ac -0.5
xt5mon t5monp t5monn 0 vdd 0 term_unit g=5m
vt5moffp t5moffp 0 dc {vcm} ac 0.5
vt5moffn t5moffn 0 dc {vcm} ac -0.5
xt5moff t5moffp t5moffn vdd vdd 0 term_unit g=5m
* fixed termination 5 mS
vtfixp tfixp 0 dc {vcm} ac 0.5
vtfixn tfixn 0 dc {vcm} ac -0.5
xtfix tfixp tfixn tfixm 0 term_fixed g=5m
* noise check: a lone rppd of 1 kohm (w = 1 um, l = (1000 - 70)*1.012/260 um) to vss
inz 0 nz dc 1u ac 1
xrnz nz 0 0 rppd w=1u l=3.62u
* reference: a plain 1 kohm resistor at the same temperature, sqrt(4kT*1k)
inzr 0 nzr dc 0 ac 1
rnzr nzr 0 1k
.control
set num_threads=1
op
let rnz = v(nz)/1e-6
* differential C, G, Q = w*C/G (ideal w/delta: 6.0 at 700 MHz, 8.57 at 1 GHz),
* G/C in 1e8 rad/s (ideal 7.33), capacitance to vss per side; 700m
ac lin 1 700e6 700e6
let w0 = 2*pi*frequency
let y = (i(vd50fonn) - i(vd50fonp))/2
let cdv = imag(y)/w0*1e15
let gdv = real(y)*1e6
let qv = imag(y)/real(y)
let gcv = real(y)/imag(y)*w0/1e8
echo "c50f_on_cdiff_700m_ff = $&cdv"
echo "c50f_on_gdiff_700m_us = $&gdv"
echo "c50f_on_q_700m = $&qv"
echo "c50f_on_g_over_c_700m_e8 = $&gcv"
let cpv = -imag(i(vm50fonp))/w0*1e15
let cnv = -imag(i(vm50fonn))/w0*1e15
echo "c50f_on_cp_vss_ff = $&cpv"
echo "c50f_on_cn_vss_ff = $&cnv"
let y = (i(vd50foffn) - i(vd50foffp))/2
let cdv = imag(y)/w0*1e15
let gdv = real(y)*1e6
let qv = imag(y)/real(y)
let gcv = real(y)/imag(y)*w0/1e8
echo "c50f_off_cdiff_700m_ff = $&cdv"
echo "c50f_off_gdiff_700m_us = $&gdv"
echo "c50f_off_q_700m = $&qv"
echo "c50f_off_g_over_c_700m_e8 = $&gcv"
let cpv = -imag(i(vm50foffp))/w0*1e15
let cnv = -imag(i(vm50foffn))/w0*1e15
echo "c50f_off_cp_vss_ff = $&cpv"
echo "c50f_off_cn_vss_ff = $&cnv"
let y = (i(vd500fonn) - i(vd500fonp))/2
let cdv = imag(y)/w0*1e15
let gdv = real(y)*1e6
let qv = imag(y)/real(y)
let gcv = real(y)/imag(y)*w0/1e8
echo "c500f_on_cdiff_700m_ff = $&cdv"
echo "c500f_on_gdiff_700m_us = $&gdv"
echo "c500f_on_q_700m = $&qv"
echo "c500f_on_g_over_c_700m_e8 = $&gcv"
let cpv = -imag(i(vm500fonp))/w0*1e15
let cnv = -imag(i(vm500fonn))/w0*1e15
echo "c500f_on_cp_vss_ff = $&cpv"
echo "c500f_on_cn_vss_ff = $&cnv"
let y = (i(vd500foffn) - i(vd500foffp))/2
let cdv = imag(y)/w0*1e15
let gdv = real(y)*1e6
let qv = imag(y)/real(y)
let gcv = real(y)/imag(y)*w0/1e8
echo "c500f_off_cdiff_700m_ff = $&cdv"
echo "c500f_off_gdiff_700m_us = $&gdv"
echo "c500f_off_q_700m = $&qv"
echo "c500f_off_g_over_c_700m_e8 = $&gcv"
let cpv = -imag(i(vm500foffp))/w0*1e15
let cnv = -imag(i(vm500foffn))/w0*1e15
echo "c500f_off_cp_vss_ff = $&cpv"
echo "c500f_off_cn_vss_ff = $&cnv"
let y = (i(vd2ponn) - i(vd2ponp))/2
let cdv = imag(y)/w0*1e15
let gdv = real(y)*1e6
let qv = imag(y)/real(y)
let gcv = real(y)/imag(y)*w0/1e8
echo "c2p_on_cdiff_700m_ff = $&cdv"
echo "c2p_on_gdiff_700m_us = $&gdv"
echo "c2p_on_q_700m = $&qv"
echo "c2p_on_g_over_c_700m_e8 = $&gcv"
let cpv = -imag(i(vm2ponp))/w0*1e15
let cnv = -imag(i(vm2ponn))/w0*1e15
echo "c2p_on_cp_vss_ff = $&cpv"
echo "c2p_on_cn_vss_ff = $&cnv"
let y = (i(vd2poffn) - i(vd2poffp))/2
let cdv = imag(y)/w0*1e15
let gdv = real(y)*1e6
let qv = imag(y)/real(y)
let gcv = real(y)/imag(y)*w0/1e8
echo "c2p_off_cdiff_700m_ff = $&cdv"
echo "c2p_off_gdiff_700m_us = $&gdv"
echo "c2p_off_q_700m = $&qv"
echo "c2p_off_g_over_c_700m_e8 = $&gcv"
let cpv = -imag(i(vm2poffp))/w0*1e15
let cnv = -imag(i(vm2poffn))/w0*1e15
echo "c2p_off_cp_vss_ff = $&cpv"
echo "c2p_off_cn_vss_ff = $&cnv"
let y = (i(vdfixn) - i(vdfixp))/2
let cdv = imag(y)/w0*1e15
let qv = imag(y)/real(y)
let gcv = real(y)/imag(y)*w0/1e8
echo "cfix500f_cdiff_700m_ff = $&cdv"
echo "cfix500f_q_700m = $&qv"
echo "cfix500f_g_over_c_700m_e8 = $&gcv"
let cpv = -imag(i(vmfixp))/w0*1e15
let cnv = -imag(i(vmfixn))/w0*1e15
echo "cfix500f_cp_vss_ff = $&cpv"
echo "cfix500f_cn_vss_ff = $&cnv"
* differential C, G, Q = w*C/G (ideal w/delta: 6.0 at 700 MHz, 8.57 at 1 GHz),
* G/C in 1e8 rad/s (ideal 7.33), capacitance to vss per side; 1g
ac lin 1 1e9 1e9
let w0 = 2*pi*frequency
let y = (i(vd50fonn) - i(vd50fonp))/2
let cdv = imag(y)/w0*1e15
let gdv = real(y)*1e6
let qv = imag(y)/real(y)
let gcv = real(y)/imag(y)*w0/1e8
echo "c50f_on_cdiff_1g_ff = $&cdv"
echo "c50f_on_gdiff_1g_us = $&gdv"
echo "c50f_on_q_1g = $&qv"
let y = (i(vd50foffn) - i(vd50foffp))/2
let cdv = imag(y)/w0*1e15
let gdv = real(y)*1e6
let qv = imag(y)/real(y)
let gcv = real(y)/imag(y)*w0/1e8
echo "c50f_off_cdiff_1g_ff = $&cdv"
echo "c50f_off_gdiff_1g_us = $&gdv"
echo "c50f_off_q_1g = $&qv"
let y = (i(vd500fonn) - i(vd500fonp))/2
let cdv = imag(y)/w0*1e15
let gdv = real(y)*1e6
let qv = imag(y)/real(y)
let gcv = real(y)/imag(y)*w0/1e8
echo "c500f_on_cdiff_1g_ff = $&cdv"
echo "c500f_on_gdiff_1g_us = $&gdv"
echo "c500f_on_q_1g = $&qv"
let y = (i(vd500foffn) - i(vd500foffp))/2
let cdv = imag(y)/w0*1e15
let gdv = real(y)*1e6
let qv = imag(y)/real(y)
let gcv = real(y)/imag(y)*w0/1e8
echo "c500f_off_cdiff_1g_ff = $&cdv"
echo "c500f_off_gdiff_1g_us = $&gdv"
echo "c500f_off_q_1g = $&qv"
let y = (i(vd2ponn) - i(vd2ponp))/2
let cdv = imag(y)/w0*1e15
let gdv = real(y)*1e6
let qv = imag(y)/real(y)
let gcv = real(y)/imag(y)*w0/1e8
echo "c2p_on_cdiff_1g_ff = $&cdv"
echo "c2p_on_gdiff_1g_us = $&gdv"
echo "c2p_on_q_1g = $&qv"
let y = (i(vd2poffn) - i(vd2poffp))/2
let cdv = imag(y)/w0*1e15
let gdv = real(y)*1e6
let qv = imag(y)/real(y)
let gcv = real(y)/imag(y)*w0/1e8
echo "c2p_off_cdiff_1g_ff = $&cdv"
echo "c2p_off_gdiff_1g_us = $&gdv"
echo "c2p_off_q_1g = $&qv"
let y = (i(vdfixn) - i(vdfixp))/2
let cdv = imag(y)/w0*1e15
let qv = imag(y)/real(y)
let gcv = real(y)/imag(y)*w0/1e8
echo "cfix500f_cdiff_1g_ff = $&cdv"
echo "cfix500f_q_1g = $&qv"
* common-mode capacitance of the on units at 50 MHz (the common-mode loop range)
ac lin 1 50e6 50e6
let w0 = 2*pi*frequency
let cpv = -imag(i(vm50fonp))/w0*1e15
echo "c50f_on_cp_vss_50m_ff = $&cpv"
let cpv = -imag(i(vm500fonp))/w0*1e15
echo "c500f_on_cp_vss_50m_ff = $&cpv"
let cpv = -imag(i(vm2ponp))/w0*1e15
echo "c2p_on_cp_vss_50m_ff = $&cpv"
* termination conductances at 1 MHz
ac lin 1 1e6 1e6
* share of the on branch across its PMOS switch (R_on / branch), 1 MHz
let fr = abs(v(xt100uon.a) - v(xt100uon.b))*100
echo "t100u_on_ron_pct = $&fr"
let fr = abs(v(xt5mon.a) - v(xt5mon.b))*100
echo "t5m_on_ron_pct = $&fr"
let fr = abs(v(xd50fon.a) - v(xd50fon.b))/abs(v(d50fonp) - v(d50fonn))*100
echo "c50f_on_shunt_ron_pct = $&fr"
let fr = abs(v(xd500fon.a) - v(xd500fon.b))/abs(v(d500fonp) - v(d500fonn))*100
echo "c500f_on_shunt_ron_pct = $&fr"
let fr = abs(v(xd2pon.a) - v(xd2pon.b))/abs(v(d2ponp) - v(d2ponn))*100
echo "c2p_on_shunt_ron_pct = $&fr"
let g = real((i(vt100uonn) - i(vt100uonp))/2)*1e6
echo "t100u_on_g_us = $&g"
let g = real((i(vt100uoffn) - i(vt100uoffp))/2)*1e6
echo "t100u_off_g_us = $&g"
let g = real((i(vt5monn) - i(vt5monp))/2)*1e6
echo "t5m_on_g_us = $&g"
let g = real((i(vt5moffn) - i(vt5moffp))/2)*1e6
echo "t5m_off_g_us = $&g"
let g = real((i(vtfixn) - i(vtfixp))/2)*1e6
echo "tfix5m_g_us = $&g"
* rppd thermal noise at 1 MHz against the plain resistor's sqrt(4kTR), scaled to its R
noise v(nz) inz lin 1 1e6 1e6
let vn = onoise_spectrum*1e9
let rr = op1.rnz
echo "rppd1k_r_ohm = $&rr"
echo "rppd1k_noise_nv = $&vn"
noise v(nzr) inzr lin 1 1e6 1e6
let vth = onoise_spectrum*1e9*sqrt(op1.rnz/1000)
echo "rppd1k_4ktr_nv = $&vth"
.endc
.end
