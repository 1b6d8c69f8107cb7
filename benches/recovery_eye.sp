whole-receiver eye 50 us after a step of steady light
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/prbs7_recovery.spice

vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness sel=0

* the pattern's mean from the start, 100 ua of steady light from 1 us, and the pattern
* itself from pattern_start
idark pix0 0 dc {photo_mean}
ilight pix0 0 pwl(0 0 1u 0 1.1u 100u)
xpattern pix0 0 prbs7_pattern

* breakpoints every 20 ps while the pattern runs, the eye bench's maximum step, so the
* 50 us before it can run at a coarse step
vtick tick 0 pwl(0 0 20p 1 40p 0) r=0 td={pattern_start}
rtick tick 0 1k

.csparam start={pattern_start}
.csparam stop={pattern_stop}

.include $ROOT/benches/well_diodes.control
.control
save v(outp) v(outn)
tran 10p $&stop 0 20n
let diff = v(outp) - v(outn)
let pattern_time = time - start
setscale pattern_time
wrdata eye.dat diff
.endc
.end
