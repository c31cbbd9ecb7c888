* The bench fixture of PUFFIN-LADDER: the macro's surroundings, included by the decks (the
* deck adds the supply, the macro instance xdut, its input sources on sp/sn and its analyses).
* Parameters a deck sets: band (0..3), trim (0..7), vicm (input common mode), rs_noisy (1, or
* 0 to make the source resistors noiseless).
* Reference: 10 uA sunk by the macro, from a current source with 10 Mohm in parallel.
* vocm: the ADC's 0.35 V reference through 1 kohm.  Input: 50 ohm per side from the driver.
* Band and trim pins: CMOS levels through 1 kohm (a driving gate's output resistance).
* Output: the ADC's 0.5 pF per side.
iiref vdd iref 10u
riref vdd iref 10meg
vvocm vocmx 0 0.35
rvocm vocmx vocm 1k
vb0 b0x 0 {vdd*(band - 2*floor(band/2))}
vb1 b1x 0 {vdd*floor(band/2)}
vt0 t0x 0 {vdd*(trim - 2*floor(trim/2))}
vt1 t1x 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vt2 t2x 0 {vdd*floor(trim/4)}
rb0 b0x band0 1k
rb1 b1x band1 1k
rt0 t0x trim0 1k
rt1 t1x trim1 1k
rt2 t2x trim2 1k
rsp sp inp 50 noisy={rs_noisy}
rsn sn inn 50 noisy={rs_noisy}
clp outp 0 0.5p
cln outn 0 0.5p
