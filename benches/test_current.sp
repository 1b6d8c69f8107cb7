test-mode injected current, tdata high against tdata low
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

.param sel=0

vdd vdd 0 {vdd}
vtdata tdrive 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn tdrive vdd 0 harness sel={sel} test_en=1

* the current is read in the inductor, where it enters the tia input. At dc the steady-light
* canceller supplies it, so rf carries almost none.
.save @l.xh.xl.lext[i] v(xh.xdut.itest) v(xh.imon)

.include $ROOT/benches/well_diodes.control
.control
op
set i_high = $&@l.xh.xl.lext[i]
set itail_high = $&v(xh.xdut.itest)
set imon_high = $&v(xh.imon)
alter vtdata dc = 0
op
let i_test_ua = abs($i_high - @l.xh.xl.lext[i]) * 1e6
let itail_step_mv = abs($itail_high - v(xh.xdut.itest)) * 1e3
let itail_min_v = min($itail_high, v(xh.xdut.itest))
* imon reads one tenth of the test current, through the harness's 20 kohm
let imon_test_ua = abs($imon_high - v(xh.imon)) / 20e3 * 10 * 1e6
echo "i_test_ua = $&i_test_ua"
echo "imon_test_ua = $&imon_test_ua"
echo "itail_step_mv = $&itail_step_mv"
echo "itail_min_v = $&itail_min_v"
.endc
.end
