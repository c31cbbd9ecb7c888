* out_follower: output buffer of PUFFIN-LADDER, one NMOS source follower per side
* inp/inn: ladder node C (gate, common mode V_L = vocm + VGS, about 0.70..0.89 V)
* outp/outn: to the ADC, 0.5 pF per side, common mode 0.35 V (held by the CM loop
*            through a one-unit replica of this follower)
* vbs: sink gate bias; one sg13_lv_nmos w=2u l=0.5u sinks 25 uA at vbs
* Body of both NMOS at vss (the lv NMOS has no separate well): gain is set by the
* body effect, gm/(gm+gmb+gds) ~ 0.77.
.subckt out_follower inp inn outp outn vbs vdd vss
* follower: 0.8 mA in 400 um = 2 uA/um (low VGS keeps the ladder CM down for the
* slices' PMOS loads); 64 fingers of 6.25 um; L minimum for the least gate capacitance
* at node C. The CM replica (w=12.5u ng=2) has the same density and L.
xmfp vdd inp outp vss sg13_lv_nmos w=400u l=0.13u ng=64
xmfn vdd inn outn vss sg13_lv_nmos w=400u l=0.13u ng=64
* sink: 32 bias units (2 um / 0.5 um at 25 uA each) = 0.8 mA; L = 0.5 um for output
* resistance and mirror accuracy; drain stays >= 0.25 V at 0.1 V peak swing.
xmsp outp vbs vss vss sg13_lv_nmos w=64u l=0.5u ng=32
xmsn outn vbs vss vss sg13_lv_nmos w=64u l=0.5u ng=32
.ends out_follower
