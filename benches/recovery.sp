steady-light step and select move, no data
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

.param light0=100u
.param light1=0
.param sel_next=-1

vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness sel=0 sel_next={sel_next} sel_at=1u

* steady light on pix0 steps up at 1 us, pix1 carries its own
ilight0 pix0 0 pwl(0 0 1u 0 1.1u {light0})
ilight1 pix1 0 dc {light1}

.save v(xh.xdut.out) v(xh.xdut.vref) v(xh.xdut.xos.fp) v(xh.xdut.xos.fn)

.include $ROOT/benches/well_diodes.control
.control
* first event, 0 to 100 ua of steady light on the selected pixel
tran 20n 51u 0 20n
let level = v(xh.xdut.out) - v(xh.xdut.vref)
let state = v(xh.xdut.xos.fp) - v(xh.xdut.xos.fn)
* a failed measure keeps its old value, so each starts far out of range and is checked
let dark_level = 1e9
let dark_state = 1e9
let late_level = 1e9
let late_state = 1e9
meas tran dark_level avg level from=0.5u to=1u
meas tran dark_state avg state from=0.5u to=1u
meas tran late_level find level at=51u
meas tran late_state find state at=51u
if abs(dark_level) < 1e6 & abs(dark_state) < 1e6 & abs(late_level) < 1e6 & abs(late_state) < 1e6
  let recovery_mv = 1000*abs(late_level - dark_level)
  let offset_state_mv = 1000*(late_state - dark_state)
  let dark_level_mv = 1000*dark_level
  let late_level_mv = 1000*late_level
  echo "dark_level_mv = $&dark_level_mv"
  echo "late_level_mv = $&late_level_mv"
  echo "recovery_mv = $&recovery_mv"
  echo "offset_state_mv = $&offset_state_mv"
end

* second event, sel moves from the dark pix0 to pix1 with 20 ua
alterparam light0=0
alterparam light1=20u
alterparam sel_next=1
reset
.endc
.include $ROOT/benches/well_diodes.control
.control
tran 20n 41u 0 20n
let level = v(xh.xdut.out) - v(xh.xdut.vref)
let final = level[length(level) - 1]
let outside = abs(level - final) gt 5m
let t_select_us = (vecmax(time * outside) - 1u) * 1e6
echo "t_select_us = $&t_select_us"
.endc
.end
