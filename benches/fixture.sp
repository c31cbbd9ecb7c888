* The bench fixture of PUFFIN-LADDER: the macro's surroundings, included by the decks (the
* deck adds the supply, the macro instance xdut, its input sources on sp/sn, the band and trim
* pins - benches/pins.sp for static pins - and its analyses).
* Parameters a deck sets: vicm (input common mode), rs_noisy (1, or 0 to make the source
* resistors noiseless).
* Reference: 10 uA sunk by the macro, from a current source with 10 Mohm in parallel.
* vocm: the ADC's 0.35 V reference through 1 kohm.  Input: 50 ohm per side from the driver.
* Output: the ADC's 0.5 pF per side.  The power-down pin pd is tied to 0 V on every deck's
* instance (benches/powerdown.sp drives it).
iiref vdd iref 10u
riref vdd iref 10meg
vvocm vocmx 0 0.35
rvocm vocmx vocm 1k
rsp sp inp 50 noisy={rs_noisy}
rsn sn inn 50 noisy={rs_noisy}
clp outp 0 0.5p
cln outn 0 0.5p
