test mode, tdata toggling with no light, selected pixel
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

.param sel=0

vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn tdrive vdd 0 harness sel={sel} test_en=1

* 25 mhz square wave, first half low, above the offset loop's corner as a tester runs it
vtdata tdrive 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)

.include $ROOT/benches/well_diodes.control
.control
save v(outp) v(outn)
tran 20p 100n 0 20p
let diff = v(outp) - v(outn)
meas tran high_v avg diff from=72n to=79n
meas tran low_v avg diff from=92n to=99n
let toggle_mv = (high_v - low_v) * 1e3
echo "toggle_mv = $&toggle_mv"
.endc
.end
