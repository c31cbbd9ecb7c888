* unit_kit: kit facts the bank units are sized on (cmim density, rppd sheet, switch R_on*W)
* cells: kit devices only; models, temperature and vdd come from the corner
.param vs1=0.705 vs2=0.81 vs3=0.93 vs4=0.68 vs5=0.89
vdd vdd 0 {vdd}

* cmim: two squares, area and perimeter terms solved from both (AC current at 1 MHz)
vc1 c1 0 dc 0 ac 1
xc1 c1 0 cap_cmim w=10u l=10u
vc2 c2 0 dc 0 ac 1
xc2 c2 0 cap_cmim w=40u l=40u

* rppd: two lengths at w = 2 um, sheet from the difference, contact term from the rest
vr1 r1 0 dc 1
xr1 r1 0 0 rppd w=2u l=10u
vr2 r2 0 dc 1
xr2 r2 0 0 rppd w=2u l=30u

* NMOS switch: VGS = vdd, VS = 0, 10 mV across, W = 10 um
vnd nd 0 dc 0.01
xmn nd vdd 0 0 sg13_lv_nmos w=10u l=0.13u ng=1

* PMOS switch: gate 0 V, body vdd, source at three ladder common modes, 10 mV across
vp1s p1s 0 dc {vs1}
vp1d p1d 0 dc {vs1-0.01}
xmp1 p1d 0 p1s vdd sg13_lv_pmos w=10u l=0.13u ng=1
vp2s p2s 0 dc {vs2}
vp2d p2d 0 dc {vs2-0.01}
xmp2 p2d 0 p2s vdd sg13_lv_pmos w=10u l=0.13u ng=1
vp3s p3s 0 dc {vs3}
vp3d p3d 0 dc {vs3-0.01}
xmp3 p3d 0 p3s vdd sg13_lv_pmos w=10u l=0.13u ng=1
vp4s p4s 0 dc {vs4}
vp4d p4d 0 dc {vs4-0.01}
xmp4 p4d 0 p4s vdd sg13_lv_pmos w=10u l=0.13u ng=1
vp5s p5s 0 dc {vs5}
vp5d p5d 0 dc {vs5-0.01}
xmp5 p5d 0 p5s vdd sg13_lv_pmos w=10u l=0.13u ng=1

* weak inner-plate pull-down of cap_unit: w = 0.15 um, l = 5 um, VGS = vdd, 10 mV
vqd qd 0 dc 0.01
xmq qd vdd 0 0 sg13_lv_nmos w=0.15u l=5u ng=1

.control
set num_threads=1
op
let rn = 0.01/(-i(vnd))
let nmos_ronw = rn*10
echo "nmos_ronw_ohm_um = $&nmos_ronw"
let p1 = 10*0.01/(-i(vp1s))
let p2 = 10*0.01/(-i(vp2s))
let p3 = 10*0.01/(-i(vp3s))
echo "pmos_ronw_0705_ohm_um = $&p1"
echo "pmos_ronw_0810_ohm_um = $&p2"
echo "pmos_ronw_0930_ohm_um = $&p3"
let p4 = 10*0.01/(-i(vp4s))
let p5 = 10*0.01/(-i(vp5s))
echo "pmos_ronw_0680_ohm_um = $&p4"
echo "pmos_ronw_0890_ohm_um = $&p5"
let rq = 0.01/(-i(vqd))/1e3
echo "pulldown_ron_kohm = $&rq"
let ra = 1/(-i(vr1))
let rb = 1/(-i(vr2))
* body width in the model is w + 0.012 um
let rsh = (rb-ra)/20*2.012
let rend = (ra - rsh*10/2.012)/2
echo "rppd_ohm_sq = $&rsh"
echo "rppd_end_w2u_ohm = $&rend"
ac lin 1 1e6 1e6
let ca = abs(imag(i(vc1)))/(2*pi*1e6)
let cb = abs(imag(i(vc2)))/(2*pi*1e6)
* C = a*A + p*P with A = 100, 1600 um^2 and P = 40, 160 um
let pp = (cb - 16*ca)/(160-16*40)
let aa = (ca - pp*40)/100
let cmim_ff_um2 = aa*1e15
let cmim_af_um = pp*1e18
echo "cmim_ff_um2 = $&cmim_ff_um2"
echo "cmim_perim_af_um = $&cmim_af_um"
.endc
.end
