photocurrent monitor against the steady light on the selected pixel
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

.param steady=20u
.csparam steady_used={steady}

vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness sel=0
ilight pix0 0 dc {steady}

.save i(v.xh.vimon) v(xh.xdut.out) v(xh.xdut.vref)

.include $ROOT/benches/well_diodes.control
.control
op
let imon_ua = i(v.xh.vimon)*1e6
let steady_ua = steady_used*1e6
let imon_err_pct = 100*(10*imon_ua - steady_ua)/steady_ua
let level_mv = 1000*(v(xh.xdut.out) - v(xh.xdut.vref))
echo "steady_ua = $&steady_ua"
echo "imon_ua = $&imon_ua"
echo "imon_err_pct = $&imon_err_pct"
echo "level_mv = $&level_mv"

* the low end of the range, against 10 % plus 0.15 ua
alter ilight dc=5u
op
let imon_5u_error_ua = 10*i(v.xh.vimon)*1e6 - 5
let imon_5u_allowed_ua = 0.65
echo "imon_5u_error_ua = $&imon_5u_error_ua"
echo "imon_5u_allowed_ua = $&imon_5u_allowed_ua"
.endc
.end
