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

.include $ROOT/benches/well_diodes.control
.control
ac dec 50 1 1g
let t = -(v(outp) - v(outn))/(v(osp) - v(osn))

.endc
.include $ROOT/benches/loop_margin.control
.control

* loop gain at 10 Hz, far below the low-pass corner; a negative value means positive feedback
let loop_gain = real(t[50])
echo "loop_gain = $&loop_gain"
echo "n_cross = $&n_cross"
if n_cross > 0 & loop_gain > 0
  let f_hp_khz = f_cross/1e3
  echo "pm_deg = $&pm_worst"
  echo "f_hp_khz = $&f_hp_khz"
end
.endc
.end
