* bias block bench: tail reference servo - operating point, loop gain (Middlebrook double
* injection between the servo OTA's output vbo and the tail gate line vbt) with N = 2..5 slices
* enabled, and a supply-ramp start-up.
* Five slices on the line (N enabled, as the band decoder does: 0 and 1 gm_slice, 2..4 the
* cascoded gm_slice_sw), inputs at vicm
* through 50 ohm per side, drains held at the ladder common mode (0.80 V) and load gates at
* 0.60 V by ideal sources (bench only: the tail gates are the line's load, the drains do not
* enter the loop), the tail-gate wire of the core (30 fF).
.include $ROOT/spice/bias.sp
.include $ROOT/spice/gm_slice.sp
.param nsl=2 vicm=0.80 vinj=0 iinj=0 tramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vss vss 0 0
iref vdd irefn dc 10u pwl(0 0 {tramp} 10u)
riref vdd irefn 10meg
xb irefn vbo vbt vbs vdd vss vbp 0 vdd bias_core
* double injection at the break: v(vbt) = v(vbo) + vinj; iinj into vbo
vinj vbt vbo dc 0 ac {vinj}
iinj 0 vbo dc 0 ac {iinj}
xwvbt vbt vss cparasitic c=30f
vcm cm 0 {vicm}
rsp cm inp 50 noisy=0
rsn cm inn 50 noisy=0
vl vl 0 0.80
vpg pg 0 0.60
ven2 en2 0 {nsl > 2 ? vdd : 0}
ven3 en3 0 {nsl > 3 ? vdd : 0}
ven4 en4 0 {nsl > 4 ? vdd : 0}
venb2 enb2 0 {nsl > 2 ? 0 : vdd}
venb3 enb3 0 {nsl > 3 ? 0 : vdd}
venb4 enb4 0 {nsl > 4 ? 0 : vdd}
x0 inp inn vl vl pg vbt vdd vss vdd vss gm_slice
x1 inp inn vl vl pg vbt vdd vss vdd vss gm_slice
x2 inp inn vl vl pg vbt en2 enb2 vdd vss gm_slice_sw
x3 inp inn vl vl pg vbt en3 enb3 vdd vss gm_slice_sw
x4 inp inn vl vl pg vbt en4 enb4 vdd vss gm_slice_sw
.control
set num_threads=1
option method=gear reltol=1e-4
let pmw = 180
set sd = "_deg"
set smhz = "_mhz"
set sdb = "_db"
foreach n 2 3 4 5
 alterparam nsl=$n
 alterparam vinj=1
 alterparam iinj=0
 reset
 op
 let itail = 2000*@n.x0.xm4a.nsg13_lv_nmos[ids]
 let vbt_v = v(vbt)
 let vx_v = v(xb.vx)
 let vxr_v = v(xb.vxr)
 if $n = 2
  echo "id_tail_ma = $&itail"
  echo "vbt_v = $&vbt_v"
  echo "vx_v = $&vx_v"
  echo "vxr_v = $&vxr_v"
 end
 ac dec 40 1k 10g
 let tv = -v(vbo)/v(vbt)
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
 let pm = -999
 let i0 = 0
 let nn = length(tdb)
 while i0 < nn
  if tdb[i0] < 0
   let pm = 180 + tph[i0]
   break
  end
  let i0 = i0 + 1
 end
* a loop gain that is not positive at the lowest frequency is no loop: no margin
 if real(t[0]) le 0
  let pm = -999
 end
 let ugfm = ugf/1e6
 echo "pm_n$n$sd = $&pm"
 echo "ugf_n$n$smhz = $&ugfm"
 echo "lg_n$n$sdb = $&lg0"
 if pm < pmw
  let pmw = pm
 end
end
echo "pm_deg = $&pmw"
* start-up: supply and reference ramp from 0 in tramp with N = 2, all nodes from 0 V
alterparam nsl=2
alterparam vinj=0
alterparam iinj=0
reset
tran 2n 3u 0 2n uic
meas tran vbt_end avg v(vbt) from=2.9u to=3u
meas tran vx_end avg v(xb.vx) from=2.9u to=3u
meas tran vbt_2u find v(vbt) at=2u
* vbt 1 us and 2 us after the ramp's end against the operating point's (N = 2)
let vbt_err_2us_mv = 1000*(vbt_2u - op1.vbt_v)
let vbt_err_3us_mv = 1000*(vbt_end - op1.vbt_v)
echo "startup_vbt_err_2us_mv = $&vbt_err_2us_mv"
echo "startup_vbt_err_3us_mv = $&vbt_err_3us_mv"
.endc
.end
