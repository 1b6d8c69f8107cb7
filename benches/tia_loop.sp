tia loop gain, broken between fb and tin
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

.param sel=0
vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin fb outp outn outp outn 0 vdd 0 harness sel={sel}

* double injection at the break, the dc path stays closed
vprobe tin fb dc 0 ac 1
iprobe 0 tin dc 0 ac 0

.save v(tin) v(fb) i(vprobe)

.control
* restore the kit's 900 ohm um2 well-diode series resistance, which ngspice divides by the unscaled area
foreach pixel 0 1 2 3
  altermod xh.xdut.xtia.xpw$pixel:diodeint rs=900
end
ac dec 100 1meg 20g
let tv = -v(fb)/v(tin)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 100 1meg 20g
* middlebrook: tv from the voltage run, ti from the current run
let ti = i(vprobe)/(1-i(vprobe))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

* every unity crossing, margin to -180 degrees
* phase is unwrapped from dc, so a crossing past -180 reads negative
let gain = db(t)
let phase = cph(t)*180/pi
let f = real(frequency)
let n = length(gain)
let k = 1
let crossings = 0
let worst = 1000
let first = 1000
let fcross = 0
while k < n
  let a = gain[k-1]
  let b = gain[k]
  if a*b < 0
    let frac = a/(a-b)
    let pc = phase[k-1] + frac*(phase[k]-phase[k-1])
    let margin = pc + 180
    if margin > 180
      let margin = 360 - margin
    end
    if crossings = 0
      let first = margin
      let fcross = f[k-1]*(f[k]/f[k-1])^frac
    end
    let crossings = crossings + 1
    if margin < worst
      let worst = margin
    end
  end
  let k = k + 1
end
let lf = gain[0]
echo "n_cross = $&crossings"
echo "t0_db = $&lf"
if crossings > 0
  let fc = fcross/1e6
  echo "pm_deg = $&worst"
  echo "pm1_deg = $&first"
  echo "fc_mhz = $&fc"
end
.endc
.end
