* cmfb_loop block bench: common-mode loop gain (Middlebrook double injection at pgate)
* Five slices on node A (0 and 1 gm_slice, always on; 2..4 the cascoded gm_slice_sw), N of
* them enabled, bias from a 10 uA reference, cmfb closing on the stand-in ladder's midpoint.
* Stand-in ladder (bench only): per side 1.0 pF at node A, a 110 ohm rppd half to mid, a coil
* model 46 nH + 34 ohm to node B with 0.6 pF; a copy of the output follower at node B reports
* the output CM.
* Loop broken between the cmfb output (po, with its 10 pF) and the slices' pgate (pg).
.include $ROOT/spice/bias.sp
.include $ROOT/spice/gm_slice.sp
.include $ROOT/spice/cmfb.sp
.param nsl=2 vicm=0.80 vinj=0 iinj=0
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd irefn 10u
riref vdd irefn 10meg
* the bias block with its servo loop closed: vbt on both vbo and vbt, as the core joins them
xb irefn vbt vbt vbs vdd vss vbp 0 vdd bias_core
* input common mode through 50 ohm per side
vcm cm 0 {vicm}
rsp cm inp 50 noisy=0
rsn cm inn 50 noisy=0
* slice enables (CMOS levels as from the decoder)
ven2 en2 0 {nsl > 2 ? vdd : 0}
ven3 en3 0 {nsl > 3 ? vdd : 0}
ven4 en4 0 {nsl > 4 ? vdd : 0}
venb2 enb2 0 {nsl > 2 ? 0 : vdd}
venb3 enb3 0 {nsl > 3 ? 0 : vdd}
venb4 enb4 0 {nsl > 4 ? 0 : vdd}
x0 inp inn ap an pg vbt vdd vss vdd vss gm_slice
x1 inp inn ap an pg vbt vdd vss vdd vss gm_slice
x2 inp inn ap an pg vbt en2 enb2 vdd vss gm_slice_sw
x3 inp inn ap an pg vbt en3 enb3 vdd vss gm_slice_sw
x4 inp inn ap an pg vbt en4 enb4 vdd vss gm_slice_sw
* stand-in ladder
xcap ap vss cap_cmim w=25.8u l=25.8u
xcan an vss cap_cmim w=25.8u l=25.8u
xrtp ap mid vss rppd w=4u l=1.55u
xrtn an mid vss rppd w=4u l=1.55u
lcp ap lp 46n
rcp lp bp 34
lcn an ln 46n
rcn ln bn 34
xcbp bp vss cap_cmim w=20u l=20u
xcbn bn vss cap_cmim w=20u l=20u
* output follower copy (bench only): 400u/0.13u at 96 vbs units per side
xsfp vdd bp outp vss sg13_lv_nmos w=400u l=0.13u ng=64
xskp outp vbs vss vss sg13_lv_nmos w=192u l=0.5u ng=96
xsfn vdd bn outn vss sg13_lv_nmos w=400u l=0.13u ng=64
xskn outn vbs vss vss sg13_lv_nmos w=192u l=0.5u ng=96
* common-mode feedback
vocm vocm 0 0.35
xcm mid vocm po vbs vdd vss vbp 0 vdd cmfb
* double injection at the break: v(pg) = v(po) + vinj; iinj into po
vinj pg po dc 0 ac {vinj}
iinj 0 po dc 0 ac {iinj}
.control
set num_threads=1
option method=gear reltol=1e-4
let pmw = 180
set sd = "_deg"
set smhz = "_mhz"
set sdb = "_db"
set smv = "_mv"
foreach n 2 3 4 5
 alterparam nsl=$n
 alterparam vinj=1
 alterparam iinj=0
 reset
 op
 let ocm = 1000*(v(outp)+v(outn))/2
 let vmid = v(mid)
 let vpg = v(pg)
 set ocms = "$&ocm"
 let vrep = v(xcm.vr)
 echo "n=$n mid_v = $&vmid pgate_v = $&vpg replica_v = $&vrep"
 ac dec 40 1k 10g
 let tv = -v(po)/v(pg)
 let hdb = db(v(mid)/v(pg))
 let hdb3 = hdb[0] - 3
 meas ac fcm when hdb=hdb3
 let fcmm = fcm/1e6
 set fcms = "$&fcmm"
 set acv = "$curplot"
 alterparam vinj=0
 alterparam iinj=1
 reset
 ac dec 40 1k 10g
 let ti = -(i(vinj)+1)/i(vinj)
 let tvv = {$acv}.tv
 let t = (tvv*ti - 1)/(tvv + ti + 2)
 let tdb = db(t)
 let tph = 180*cph(t)/pi
 meas ac ugf when tdb=0
 let lg0 = tdb[0]
 let pm = 180 + tph[0]
 let i0 = 0
 let nn = length(tdb)
 while i0 < nn
  if tdb[i0] < 0
   let pm = 180 + tph[i0]
   break
  end
  let i0 = i0 + 1
 end
 let ugfm = ugf/1e6
 echo "pm_n$n$sd = $&pm"
 echo "ugf_n$n$smhz = $&ugfm"
 echo "lg_n$n$sdb = $&lg0"
 echo "ocm_n$n$smv = $ocms"
 echo "fcm_n$n$smhz = $fcms"
 if pm < pmw
  let pmw = pm
 end
 if $n = 2
  set ugf2 = "$&ugfm"
  set ocm2 = "$ocms"
  set lg2 = "$&lg0"
 end
end
echo "pm_deg = $&pmw"
echo "ugf_mhz = $ugf2"
echo "lg_db = $lg2"
echo "ocm_mv = $ocm2"
.endc
.end
