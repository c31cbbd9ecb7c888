* slice_charge block bench: the charge that the switched slices' gate lines take from the tail
* line vbt and the load line pgate when the decoder switches them, with both lines held.
* gm_core (the drawn cell, extracted in sign-off) biased as spice/puffin_core.sp wires it: the
* bias block from a 10 uA reference (10 Mohm source) with its servo loop closed, and the
* common-mode loop from mid against vocm = 0.35 V with its output on pgate; inputs at 0.8 V
* through 50 ohm per side.  From the operating point in the 1000 MHz band at mid trim code 4
* (slices 2..4 off, segments s1..s3 off, base trim bit 2 on), vbt and pgate are held by 1 uF
* each (bench only: they move microvolts), so the charge through the ammeters vmt and vmp
* into the core's vbt and pgate pins is the lines' own, at the lines' operating levels:
*    10 ns  sl0..sl2 rise, slb0..slb2 fall: three slices on at once (the 1000 -> 600 MHz step)
*    60 ns  sl2 falls (600 -> 700), 110 ns sl1 falls (700 -> 850), 160 ns sl0 falls (850 -> 1000)
* Each edge 150 ps, about a decoder output's.  Each charge is the integral of the pin current
* over 40 ns from 1 ns before its edge (the lines settle within 3 ns; the 1 uF reservoirs and
* the loops' DC currents are outside the ammeters).  Prints vbt_v, pgate_v and vdd_v (the
* levels held), q_tg_on_fc and q_lg_on_fc (charge per slice out of vbt and into pgate when
* the three switch on: positive is what the lines take from vbt and give to pgate), q_tg_off_fc
* and q_lg_off_fc (the same sign convention, one slice switched off: sl2's step), and the
* cancelling capacitances that those on-charges ask for, c_tk_ff = q_tg_on/vdd (sl_k to vbt)
* and c_pk_ff = q_lg_on/vdd (slb_k to pgate).
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cmfb.sp
.param vicm=0.80 tr=150p
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd irefn 10u
riref vdd irefn 10meg
xb irefn vbt vbt vbs vdd vss vbp 0 vdd bias_core
vocm vocm 0 0.35
xcm mid vocm pgate vbs vdd vss vbp 0 vdd cmfb
vcm cm 0 {vicm}
rsp cm inp 50 noisy=0
rsn cm inn 50 noisy=0
* reservoirs and ammeters (bench only)
cbt vbt 0 1u
cpg pgate 0 1u
vmt vbt vbtc 0
vmp pgc pgate 0
* slice enables: all three on at 10 ns, then off one at a time
vsl0 sl0 0 pwl(0 0 10n 0 {10n+tr} {vdd} 160n {vdd} {160n+tr} 0)
vsl1 sl1 0 pwl(0 0 10n 0 {10n+tr} {vdd} 110n {vdd} {110n+tr} 0)
vsl2 sl2 0 pwl(0 0 10n 0 {10n+tr} {vdd} 60n {vdd} {60n+tr} 0)
vslb0 slb0 0 pwl(0 {vdd} 10n {vdd} {10n+tr} 0 160n 0 {160n+tr} {vdd})
vslb1 slb1 0 pwl(0 {vdd} 10n {vdd} {10n+tr} 0 110n 0 {110n+tr} {vdd})
vslb2 slb2 0 pwl(0 {vdd} 10n {vdd} {10n+tr} 0 60n 0 {60n+tr} {vdd})
* termination held in the 1000 MHz band at code 4 (segments off; only the base's bit 2 on)
vsgb sgb vss {vdd}
vtcb tcb vss {vdd}
vtcb2 tcb2 vss 0
xdut inp inn ap an mid pgc vbtc sl0 sl1 sl2 slb0 slb1 slb2 sgb sgb sgb tcb tcb tcb2
+ tcb tcb tcb tcb tcb tcb tcb tcb tcb vdd vss gm_core
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save vdd vbt pgate sl0 i(vmt) i(vmp)
op
let vbt_v = v(vbt)
let pgate_v = v(pgate)
let vdd_v = v(vdd)
echo "vbt_v = $&vbt_v"
echo "pgate_v = $&pgate_v"
echo "vdd_v = $&vdd_v"
tran 10p 200n 0 50p
* i(vmt) flows from vbt into the core's pin; i(vmp) from the core's pin into pgate
meas tran qt_on integ i(vmt) from=9n to=49n
meas tran qp_on integ i(vmp) from=9n to=49n
meas tran qt_off integ i(vmt) from=59n to=99n
meas tran qp_off integ i(vmp) from=59n to=99n
let q_tg_on_fc = 1e15*qt_on/3
let q_lg_on_fc = 1e15*qp_on/3
let q_tg_off_fc = 1e15*qt_off
let q_lg_off_fc = 1e15*qp_off
let c_tk_ff = q_tg_on_fc/op1.vdd_v
let c_pk_ff = q_lg_on_fc/op1.vdd_v
echo "q_tg_on_fc = $&q_tg_on_fc"
echo "q_lg_on_fc = $&q_lg_on_fc"
echo "q_tg_off_fc = $&q_tg_off_fc"
echo "q_lg_off_fc = $&q_lg_off_fc"
echo "c_tk_ff = $&c_tk_ff"
echo "c_pk_ff = $&c_pk_ff"
.endc
.end
