test-mode injected current, tdata high against tdata low
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

.param sel=0

vdd vdd 0 {vdd}
vtdata tdrive 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn tdrive vdd 0 harness sel={sel} test_en=1

* the test current is read in the inductor branch, where it enters the tia, because at dc the
* steady-light loop supplies it and rf carries almost none
.save i(v.xh.xl.vsense) i(v.xh.vimon) v(xh.xdut.itest)

.include $ROOT/benches/well_diodes.control
.control
op
set i_high = $&i(v.xh.xl.vsense)
set imon_high = $&i(v.xh.vimon)
set itail_high = $&v(xh.xdut.itest)
alter vtdata dc = 0
op
let i_test_ua = abs($i_high - i(v.xh.xl.vsense)) * 1e6
let imon_test_ua = abs($imon_high - i(v.xh.vimon)) * 1e6
let imon_high_ua = $imon_high * 1e6
let itail_step_mv = abs($itail_high - v(xh.xdut.itest)) * 1e3
let itail_min_v = min($itail_high, v(xh.xdut.itest))
echo "i_test_ua = $&i_test_ua"
echo "imon_test_ua = $&imon_test_ua"
echo "imon_high_ua = $&imon_high_ua"
echo "itail_step_mv = $&itail_step_mv"
echo "itail_min_v = $&itail_min_v"
.endc
.end
