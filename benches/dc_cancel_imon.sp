steady-light canceller alone, monitor current against the source current at 50 ua

vdd vdd 0 {vdd}
vpwdn pwdn 0 0
* the bias block's 10 ua mirror unit
ibias ibias 0 10u
vref vref 0 0.72
rimon imon 0 20k

* tin held near its level in the receiver, the source's current read in vtin
vtin tin hold 0
vhold hold 0 0.72

* out is closed through a transimpedance of rf's size, so the integrator settles where the
* source carries the 50 ua drawn out of tin
bout out 0 v = 0.72 + 8.1k * (50u - i(vtin))

xdut out vref tin imon ibias pwdn vdd 0 dc_cancel

.save i(vtin) v(imon) v(out) v(vref)

.control
op
let source_ua = i(vtin)*1e6
let imon_ua = v(imon)/20e3*1e6
let signed_pct = 100*(10*imon_ua - source_ua)/source_ua
let imon_error_pct = abs(signed_pct)
let level_mv = 1000*(v(out) - v(vref))
echo "source_ua = $&source_ua"
echo "imon_ua = $&imon_ua"
echo "imon_signed_pct = $&signed_pct"
echo "imon_error_pct = $&imon_error_pct"
echo "level_mv = $&level_mv"
.endc
.end
