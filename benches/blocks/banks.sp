* banks block bench: the C2 and C1 banks alone, each band at mid trim code
* Each bank's differential admittance Y = i/v(p,n) at 600 MHz with p and n at the ladder common
* mode (0.81 V at the typical supply, 0.89 V at 1.14 V, 0.705 V at 1.26 V: the follower's gate
* level, benches/blocks/units.sp) and driven +-0.5 V AC: a floating capacitance C between p
* and n reads C, a capacitance C to vss on each side reads C/2.  C = Im(Y)/w, G = Re(Y): the
* capacitance and shunt conductance the bank adds to its node, everything of the bank in it
* (the units on, with their switches' R_on and shunt loss, the units off, and on the extracted
* bank its drawn wire).  Prints cb_B_ff, gb_B_us (c2_bank, node B) and cc_B_ff, gc_B_us
* (c1_bank, node C) for B = 600, 700, 850, 1000 at the mid code, and each bank's trim authority
* trim_cb_B_ff, trim_cc_B_ff: its capacitance at code 7 less that at code 0, which the trim
* sub-units (7, 14, 28% of each segment on) give, less what they leave when off.
.param band=0 trim=4
.param vcm={vdd<1.17 ? 0.89 : (vdd>1.23 ? 0.705 : 0.81)}
vdd vdd 0 {vdd}
vss vss 0 0
vbp bp 0 dc {vcm} ac 0.5
vbn bn 0 dc {vcm} ac 0.5 180
vcp cp 0 dc {vcm} ac 0.5
vcn cn 0 dc {vcm} ac 0.5 180
* decoder outputs at (band, trim), as rtl/decoder.sv sets them: segment s1 on for band <= 2,
* s2 for band <= 1, s3 for band = 0; tc[3s+k] = segment s on and trim[k], tcb its inverse
.param t0={trim - 2*floor(trim/2)} t1={floor(trim/2) - 2*floor(trim/4)} t2={floor(trim/4)}
.param s1={band <= 2 ? 1 : 0} s2={band <= 1 ? 1 : 0} s3={band < 0.5 ? 1 : 0}
vsg0 sg0 0 {vdd*s1}
vsg1 sg1 0 {vdd*s2}
vsg2 sg2 0 {vdd*s3}
vsgb0 sgb0 0 {vdd*(1 - s1)}
vsgb1 sgb1 0 {vdd*(1 - s2)}
vsgb2 sgb2 0 {vdd*(1 - s3)}
vtc0 tc0 0 {vdd*t0}
vtc1 tc1 0 {vdd*t1}
vtc2 tc2 0 {vdd*t2}
vtc3 tc3 0 {vdd*s1*t0}
vtc4 tc4 0 {vdd*s1*t1}
vtc5 tc5 0 {vdd*s1*t2}
vtc6 tc6 0 {vdd*s2*t0}
vtc7 tc7 0 {vdd*s2*t1}
vtc8 tc8 0 {vdd*s2*t2}
vtc9 tc9 0 {vdd*s3*t0}
vtc10 tc10 0 {vdd*s3*t1}
vtc11 tc11 0 {vdd*s3*t2}
vtcb0 tcb0 0 {vdd*(1 - t0)}
vtcb1 tcb1 0 {vdd*(1 - t1)}
vtcb2 tcb2 0 {vdd*(1 - t2)}
vtcb3 tcb3 0 {vdd*(1 - s1*t0)}
vtcb4 tcb4 0 {vdd*(1 - s1*t1)}
vtcb5 tcb5 0 {vdd*(1 - s1*t2)}
vtcb6 tcb6 0 {vdd*(1 - s2*t0)}
vtcb7 tcb7 0 {vdd*(1 - s2*t1)}
vtcb8 tcb8 0 {vdd*(1 - s2*t2)}
vtcb9 tcb9 0 {vdd*(1 - s3*t0)}
vtcb10 tcb10 0 {vdd*(1 - s3*t1)}
vtcb11 tcb11 0 {vdd*(1 - s3*t2)}
xc2 bp bn sg0 sg1 sg2 sgb0 sgb1 sgb2 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11
+ tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 tcb6 tcb7 tcb8 tcb9 tcb10 tcb11 vdd vss c2_bank
xc1 cp cn sg0 sg1 sg2 sgb0 sgb1 sgb2 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11
+ tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 tcb6 tcb7 tcb8 tcb9 tcb10 tcb11 vdd vss c1_bank
* KLU: no .noise runs here
.options klu
.control
set num_threads=1
option method=gear reltol=1e-4
* one pass per band and code (mid code 4, then the end codes 0 and 7): the pins by alterparam
foreach b 0 1 2 3
  foreach c 4 0 7
    alterparam band=$b
    alterparam trim=$c
    reset
    ac lin 1 600meg 600meg
    let w = 2*pi*600e6
    let yb = -i(vbp)
    let yc = -i(vcp)
    let cb = 1e15*imag(yb)/w
    let gb = 1e6*real(yb)
    let cc = 1e15*imag(yc)/w
    let gc = 1e6*real(yc)
    if $c = 4
      set cbv = "$&cb"
      set gbv = "$&gb"
      set ccv = "$&cc"
      set gcv = "$&gc"
    end
    if $c = 0
      set cb0v = "$&cb"
      set cc0v = "$&cc"
    end
    if $c = 7
      let tb = cb - $cb0v
      let tc = cc - $cc0v
      set tbv = "$&tb"
      set tcv = "$&tc"
    end
    destroy all
  end
  if $b = 0
    echo "cb_600_ff = $cbv"
    echo "gb_600_us = $gbv"
    echo "cc_600_ff = $ccv"
    echo "gc_600_us = $gcv"
    echo "trim_cb_600_ff = $tbv"
    echo "trim_cc_600_ff = $tcv"
  end
  if $b = 1
    echo "cb_700_ff = $cbv"
    echo "gb_700_us = $gbv"
    echo "cc_700_ff = $ccv"
    echo "gc_700_us = $gcv"
    echo "trim_cb_700_ff = $tbv"
    echo "trim_cc_700_ff = $tcv"
  end
  if $b = 2
    echo "cb_850_ff = $cbv"
    echo "gb_850_us = $gbv"
    echo "cc_850_ff = $ccv"
    echo "gc_850_us = $gcv"
    echo "trim_cb_850_ff = $tbv"
    echo "trim_cc_850_ff = $tcv"
  end
  if $b = 3
    echo "cb_1000_ff = $cbv"
    echo "gb_1000_us = $gbv"
    echo "cc_1000_ff = $ccv"
    echo "gc_1000_us = $gcv"
    echo "trim_cb_1000_ff = $tbv"
    echo "trim_cc_1000_ff = $tcv"
  end
end
.endc
.end
