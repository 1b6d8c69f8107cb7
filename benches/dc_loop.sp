steady-light loop gain, broken between the source's output and tin
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

.param steady=2u
.csparam steady_used={steady}
vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness sel=0
iph pix0 0 dc {steady} ac 0

.save v(tin) v(xh.source) i(v.xh.vdcprobe) v(xh.xdut.out) v(outp) v(outn)

.include $ROOT/benches/well_diodes.control
.control
* double injection at the harness's probe, which is a 0 v source at dc
alter @v.xh.vdcprobe[acmag]=1
ac dec 50 10 100meg
let tv = -v(xh.source)/v(tin)
alter @v.xh.vdcprobe[acmag]=0
alter @i.xh.idcprobe[acmag]=1
ac dec 50 10 100meg
let ti = i(v.xh.vdcprobe)/(1-i(v.xh.vdcprobe))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

.endc
.include $ROOT/benches/loop_margin.control
.control
let steady_ua = steady_used*1e6
echo "steady_ua = $&steady_ua"
* an integrating loop starts near -90 degrees, so its sign is read from the imaginary part
let loop_lag = -imag(t[0])
echo "n_cross = $&n_cross"
if n_cross > 0 & loop_lag > 0
  let fc_khz = f_cross/1e3
  echo "pm_deg = $&pm_worst"
  echo "fc_khz = $&fc_khz"
end

* high-pass corners that the data sees, the loop alone at out and both loops at the outputs
alter @i.xh.idcprobe[acmag]=0
alter @iph[acmag]=1
ac dec 50 100 100meg
let tia = db(v(xh.xdut.out))
let chain = db(v(outp) - v(outn))
let tia_ref = 0
let chain_ref = 0
let tia_hp = 0
let chain_hp = 0
meas ac tia_ref find tia at=10meg
meas ac chain_ref find chain at=10meg
let tia_rel = tia - tia_ref
let chain_rel = chain - chain_ref
meas ac tia_hp when tia_rel=-3 rise=1
meas ac chain_hp when chain_rel=-3 rise=1
if tia_hp > 0 & chain_hp > 0
  let tia_hp_khz = tia_hp/1e3
  let chain_hp_khz = chain_hp/1e3
  echo "tia_hp_khz = $&tia_hp_khz"
  echo "chain_hp_khz = $&chain_hp_khz"
end
.endc
.end
