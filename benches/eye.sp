whole-receiver eye, prbs-7 at 500 mb/s and 3 ua pp
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/prbs7_3u.spice

vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness sel=0

* the operating point sees only the pattern's mean and the steady light, so the offset loop
* and the steady-light loop start where the data will hold them
.param steady=0
idark pix0 0 dc {photo_mean + steady}
xpattern pix0 0 prbs7_pattern
.csparam stop={pattern_stop}

.include $ROOT/benches/well_diodes.control
.control
save v(outp) v(outn)
tran 10p $&stop 0 20p
let diff = v(outp) - v(outn)
wrdata eye.dat diff
.endc
.end
