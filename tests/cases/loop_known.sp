loop gain of known form, a low-pass path plus a resonant bump
.param gain=10 f_dominant=10meg f_second=300meg bump=2 f_bump=500meg q_bump=2 f_lag=600meg sign=1
.param pi=3.14159265358979

vin in 0 dc 0 ac 1

* low-pass path, gain / (1 + s/w1) / (1 + s/w2)
elow1 low1 0 in 0 {sign*gain}
rlow1 low1 low2 1k
clow1 low2 0 {1/(2*pi*f_dominant*1k)}
elow2 low3 0 low2 0 1
rlow2 low3 low4 1k
clow2 low4 0 {1/(2*pi*f_second*1k)}

* bump, bump * (s w0/q) / (s^2 + s w0/q + w0^2) / (1 + s/wl)^2
ebump1 bump1 0 in 0 {sign*bump}
lbump bump1 bump2 {1k*q_bump/(2*pi*f_bump)}
cbump bump2 bump3 {1/(2*pi*f_bump*1k*q_bump)}
rbump bump3 0 1k
ebump2 lag1 0 bump3 0 1
rlag1 lag1 lag2 1k
clag1 lag2 0 {1/(2*pi*f_lag*1k)}
ebump3 lag3 0 lag2 0 1
rlag2 lag3 lag4 1k
clag2 lag4 0 {1/(2*pi*f_lag*1k)}

* sum of both paths
esum out mid low4 0 1
emid mid 0 lag4 0 1

.control
ac dec 400 100k 30g
let t = v(out)/v(in)
.endc
.include LOOP_MARGIN
.control
echo "n_cross = $&n_cross"
echo "pm_worst = $&pm_worst"
echo "pm_first = $&pm_first"
echo "f_cross = $&f_cross"
echo "loop_dc_gain = $&loop_dc_gain"
.endc
.end
