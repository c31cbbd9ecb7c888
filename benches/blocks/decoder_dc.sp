PUFFIN-LADDER decoder: transistor-level static check of the band and trim decoder
* The synthesised netlist (make decoder) on the kit's standard-cell transistors.
* pd/band/trim step through eight codes, 20 ns each, 100 ps edges through 1 kohm:
*   (pd, band, trim) = (0,3,4) (0,0,0) (0,1,7) (0,3,3) (0,0,7) (1,0,7) (1,2,0) (0,2,0)
* which set every output to both levels (pd rises in band 0, with every slice
* enable on, and falls in band 2).  Loads: 0.5 pF on sl/slb (slice enable
* gates), 0.3 pF on the others.
* First the operating point at every one of the 64 codes (the sources' dc
* values: the full static check of the function, supply current at rest),
* then the transient through the eight codes (levels and settling).
* Prints:
*   errors       outputs (of 38, per step) not within 10% of vdd of their
*                expected rail in the last 1 ns of a transient step
*   dc_errors    outputs not within 10% of vdd of their expected rail at the
*                operating point, over all 64 codes
*   settle_ns    worst time from an input edge until an output stays within
*                10% of vdd of its rail (every output, every transient step)
*   idd_rest_na  worst supply current at rest: operating point, all 64 codes

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/decoder/decoder.sp

vsup vdd 0 {vdd}
vgnd vss 0 0

* inputs: ideal drivers through 1 kohm
vin_band0 drv_band0 vss dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n 0 120n 0 120.1n 0 140n 0 140.1n 0)
rin_band0 drv_band0 band0 1k
vin_band1 drv_band1 vss dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n {vdd})
rin_band1 drv_band1 band1 1k
vin_trim0 drv_trim0 vss dc 0 pwl(0 0 20n 0 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n {vdd} 80n {vdd} 80.1n {vdd} 100n {vdd} 100.1n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n 0)
rin_trim0 drv_trim0 trim0 1k
vin_trim1 drv_trim1 vss dc 0 pwl(0 0 20n 0 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n {vdd} 80n {vdd} 80.1n {vdd} 100n {vdd} 100.1n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n 0)
rin_trim1 drv_trim1 trim1 1k
vin_trim2 drv_trim2 vss dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n 0)
rin_trim2 drv_trim2 trim2 1k
vin_pd drv_pd vss dc 0 pwl(0 0 20n 0 20.1n 0 40n 0 40.1n 0 60n 0 60.1n 0 80n 0 80.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n {vdd} 140n {vdd} 140.1n 0)
rin_pd drv_pd pd 1k

xdec band0 band1 trim0 trim1 trim2 pd sl0 sl1 sl2 slb0 slb1 slb2 sg0 sg1 sg2 sgb0 sgb1 sgb2
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11
+ tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 tcb6 tcb7 tcb8 tcb9 tcb10 tcb11 pdo pdb vdd vss decoder

* loads
cl_sl0 sl0 vss 0.5p
cl_sl1 sl1 vss 0.5p
cl_sl2 sl2 vss 0.5p
cl_slb0 slb0 vss 0.5p
cl_slb1 slb1 vss 0.5p
cl_slb2 slb2 vss 0.5p
cl_sg0 sg0 vss 0.3p
cl_sg1 sg1 vss 0.3p
cl_sg2 sg2 vss 0.3p
cl_sgb0 sgb0 vss 0.3p
cl_sgb1 sgb1 vss 0.3p
cl_sgb2 sgb2 vss 0.3p
cl_tc0 tc0 vss 0.3p
cl_tc1 tc1 vss 0.3p
cl_tc2 tc2 vss 0.3p
cl_tc3 tc3 vss 0.3p
cl_tc4 tc4 vss 0.3p
cl_tc5 tc5 vss 0.3p
cl_tc6 tc6 vss 0.3p
cl_tc7 tc7 vss 0.3p
cl_tc8 tc8 vss 0.3p
cl_tc9 tc9 vss 0.3p
cl_tc10 tc10 vss 0.3p
cl_tc11 tc11 vss 0.3p
cl_tcb0 tcb0 vss 0.3p
cl_tcb1 tcb1 vss 0.3p
cl_tcb2 tcb2 vss 0.3p
cl_tcb3 tcb3 vss 0.3p
cl_tcb4 tcb4 vss 0.3p
cl_tcb5 tcb5 vss 0.3p
cl_tcb6 tcb6 vss 0.3p
cl_tcb7 tcb7 vss 0.3p
cl_tcb8 tcb8 vss 0.3p
cl_tcb9 tcb9 vss 0.3p
cl_tcb10 tcb10 vss 0.3p
cl_tcb11 tcb11 vss 0.3p
cl_pdo pdo vss 0.3p
cl_pdb pdb vss 0.3p

.options method=gear reltol=1e-4

.control
set num_threads=1

* expected outputs for all 64 codes (code = 32 pd + 8 band + trim), 38 per
* code in port order, from the decoder's rules: segment s0 always on, s1
* band <= 2, s2 band <= 1, s3 band == 0 (slices 2..4 likewise, and off while
* pd = 1); tc = seg & trim bit, tcb = ~tc; pdo = pd, pdb = ~pd
* (vectors that outlive the analyses' plots are made here, before any analysis)
let exall = vector(2432)
let vd = 0
let dc_errors = 0
let idd_rest = 0
let seg = vector(4)
let tb = vector(3)
let code = 0
while code < 64
  let pdl = floor(code / 32)
  let bd = floor(code / 8) - 4 * pdl
  let tr = code - 8 * floor(code / 8)
  let seg[0] = 1
  let seg[1] = bd le 2
  let seg[2] = bd le 1
  let seg[3] = bd eq 0
  let tb[0] = tr - 2 * floor(tr / 2)
  let tb[1] = floor(tr / 2) - 2 * floor(tr / 4)
  let tb[2] = floor(tr / 4)
  let o = 38 * code
  let i = 0
  while i < 3
    let exall[o + i] = seg[i + 1] * (1 - pdl)
    let exall[o + i + 3] = 1 - seg[i + 1] * (1 - pdl)
    let exall[o + i + 6] = seg[i + 1]
    let exall[o + i + 9] = 1 - seg[i + 1]
    let i = i + 1
  end
  let s = 0
  while s < 4
    let b = 0
    while b < 3
      let j = 3 * s + b
      let exall[o + 12 + j] = seg[s] * tb[b]
      let exall[o + 24 + j] = 1 - seg[s] * tb[b]
      let b = b + 1
    end
    let s = s + 1
  end
  let exall[o + 36] = pdl
  let exall[o + 37] = 1 - pdl
  let code = code + 1
end

* operating point at every code: static levels and the supply current at rest
op
let vd = v(vdd)
let code = 0
while code < 64
  let pdl = floor(code / 32)
  let bd = floor(code / 8) - 4 * pdl
  let tr = code - 8 * floor(code / 8)
  let lv = vd * pdl
  alter vin_pd dc = $&lv
  let lv = vd * (bd - 2 * floor(bd / 2))
  alter vin_band0 dc = $&lv
  let lv = vd * floor(bd / 2)
  alter vin_band1 dc = $&lv
  let lv = vd * (tr - 2 * floor(tr / 2))
  alter vin_trim0 dc = $&lv
  let lv = vd * (floor(tr / 2) - 2 * floor(tr / 4))
  alter vin_trim1 dc = $&lv
  let lv = vd * floor(tr / 4)
  alter vin_trim2 dc = $&lv
  op
  let j = 38 * code
  foreach o sl0 sl1 sl2 slb0 slb1 slb2 sg0 sg1 sg2 sgb0 sgb1 sgb2 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 tcb6 tcb7 tcb8 tcb9 tcb10 tcb11 pdo pdb
    if abs(v($o) - exall[j] * vd) gt 0.1 * vd
      let dc_errors = dc_errors + 1
      echo "wrong: op code $&code output $o"
    end
    let j = j + 1
  end
  if abs(i(vsup)) > idd_rest
    let idd_rest = abs(i(vsup))
  end
  let code = code + 1
end

* transient through the eight codes (the same as the PWL sources)
tran 10p 160n 0 10p
compose pds values 0 0 0 0 0 1 1 0
compose bands values 3 0 1 3 0 0 2 2
compose trims values 4 0 7 3 7 7 0 0
let tstep = 20n
let errors = 0
let settle = 0
let k = 0
while k < 8
  let t0 = k * tstep
  let t1 = (k + 1) * tstep
  let win = (time ge t0) and (time le t1)
  let endwin = (time ge t1 - 1n) and (time le t1)
  let j = 38 * (32 * pds[k] + 8 * bands[k] + trims[k])
  foreach o sl0 sl1 sl2 slb0 slb1 slb2 sg0 sg1 sg2 sgb0 sgb1 sgb2 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 tcb6 tcb7 tcb8 tcb9 tcb10 tcb11 pdo pdb
    let bad = abs(v($o) - exall[j] * vd) gt 0.1 * vd
    let tlast = vecmax(bad * win * time)
    if tlast - t0 > settle
      let settle = tlast - t0
    end
    if vecmax(bad * endwin) > 0
      let errors = errors + 1
      echo "wrong: step $&k output $o"
    end
    let j = j + 1
  end
  let k = k + 1
end

let settle_ns = settle * 1e9
let idd_rest_na = idd_rest * 1e9
echo "errors = $&errors"
echo "dc_errors = $&dc_errors"
echo "settle_ns = $&settle_ns"
echo "idd_rest_na = $&idd_rest_na"
.endc
.end
