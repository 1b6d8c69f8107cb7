offset-cancellation loop, broken at the sense inputs
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn osp osn 0 vdd 0 harness sel=0

* the inductors keep the loop closed at dc and open it above a few hertz
lbreakp outp osp 1e9
lbreakn outn osn 1e9

* differential test signal into the sense inputs
vtestp testp 0 dc 0 ac 0.5
vtestn testn 0 dc 0 ac -0.5
cinjp testp osp 1
cinjn testn osn 1

.save v(outp) v(outn) v(osp) v(osn)

.control
* restore the kit's 900 ohm um2 well-diode series resistance, which ngspice divides by the unscaled area
foreach pixel 0 1 2 3
  altermod xh.xdut.xtia.xpw$pixel:diodeint rs=900
end
ac dec 50 1 1g
let t = -(v(outp) - v(outn))/(v(osp) - v(osn))

* every unity crossing, margin to -180 degrees
* phase is unwrapped from dc, so a crossing past -180 reads negative
let gain = db(t)
let phase = cph(t)*180/pi
let f = real(frequency)
let n = length(gain)
let k = 1
let crossings = 0
let worst = 1000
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
      let fcross = f[k-1]*(f[k]/f[k-1])^frac
    end
    let crossings = crossings + 1
    if margin < worst
      let worst = margin
    end
  end
  let k = k + 1
end

* loop gain at 10 Hz, far below the low-pass corner; a negative value means positive feedback
let loop_gain = real(t[50])
echo "loop_gain = $&loop_gain"
echo "n_cross = $&crossings"
if crossings > 0 & loop_gain > 0
  let f_hp_khz = fcross/1e3
  echo "pm_deg = $&worst"
  echo "f_hp_khz = $&f_hp_khz"
end
.endc
.end
