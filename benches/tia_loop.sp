tia loop gain, broken between fb and tin
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

.param sel=0
.param lval=10n
.csparam lval_used={lval}
vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin fb outp outn outp outn 0 vdd 0 harness sel={sel} lval={lval}

* double injection at the break, the dc path stays closed
vprobe tin fb dc 0 ac 1
iprobe 0 tin dc 0 ac 0

.save v(tin) v(fb) i(vprobe)

.include $ROOT/benches/well_diodes.control
.control
ac dec 100 1meg 20g
let tv = -v(fb)/v(tin)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 100 1meg 20g
* middlebrook: tv from the voltage run, ti from the current run
let ti = i(vprobe)/(1-i(vprobe))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

.endc
.include $ROOT/benches/loop_margin.control
.control
let t0_db = loop_gain_db[0]
let lval_nh = lval_used*1e9
echo "lval_nh = $&lval_nh"
echo "n_cross = $&n_cross"
echo "t0_db = $&t0_db"
if n_cross > 0 & loop_dc_gain > 0
  let fc_mhz = f_cross/1e6
  echo "pm_deg = $&pm_worst"
  echo "pm1_deg = $&pm_first"
  echo "fc_mhz = $&fc_mhz"
end
.endc
.end
