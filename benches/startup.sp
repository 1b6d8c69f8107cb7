start-up after the supply ramp and after the release of pwdn
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

.param pwdn_at_ramp=0
.param t_release=2u
.csparam t_release_cs = {t_release}

vdd vdd 0 pwl(0 0 1u {vdd})
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness pwdn={pwdn_at_ramp} pwdn_until={t_release}

.save xh.xdut.ilim1 xh.xdut.ilim2 xh.xdut.ios xh.xdut.out xh.xdut.vref xh.xdut.xtia.vpb outp outn xh.xdut.xos.fp xh.xdut.xos.fn xh.xdut.idc xh.xdut.xdc.vint

.include $ROOT/benches/well_diodes.control
.control
* a node is settled within 5% of its value at the end of the run
set watched = ( xh.xdut.ilim1 xh.xdut.ilim2 xh.xdut.ios xh.xdut.out xh.xdut.vref xh.xdut.xtia.vpb outp outn xh.xdut.xos.fp xh.xdut.xos.fn xh.xdut.idc xh.xdut.xdc.vint )

* first event, supply ramp with pwdn low
tran 2n 6u 0 2n
let t_ramp = 0
foreach node $watched
  let wave = v($node)
  let final = wave[length(wave) - 1]
  let outside = abs(wave - final) gt 0.05 * abs(final)
  let t_ramp = max(t_ramp, vecmax(time * outside) - 1u)
end
let t_ramp_us = t_ramp * 1e6
echo "t_ramp_us = $&t_ramp_us"
set t_ramp_value = $&t_ramp

* ready once outp - outn stays within 5 mV of its final value
let diff = v(outp) - v(outn)
let off_final = abs(diff - diff[length(diff) - 1]) gt 5m
let t_ready_ramp = vecmax(time * off_final) - 1u
set t_ready_ramp_value = $&t_ready_ramp

* second event, pwdn held high through the ramp and released
alterparam pwdn_at_ramp=1
reset
.endc
.include $ROOT/benches/well_diodes.control
.control
tran 2n 6u 0 2n
let t_release_late = 0
foreach node $watched
  let wave = v($node)
  let final = wave[length(wave) - 1]
  let outside = abs(wave - final) gt 0.05 * abs(final)
  let t_release_late = max(t_release_late, vecmax(time * outside) - t_release_cs)
end
let t_release_us = t_release_late * 1e6
let t_settle_us = max($t_ramp_value, t_release_late) * 1e6
echo "t_release_us = $&t_release_us"
echo "t_settle_us = $&t_settle_us"

let diff = v(outp) - v(outn)
let off_final = abs(diff - diff[length(diff) - 1]) gt 5m
let t_ready_release = vecmax(time * off_final) - t_release_cs
let t_ready_us = max(0, max($t_ready_ramp_value, t_ready_release)) * 1e6
echo "t_ready_us = $&t_ready_us"
.endc
.end
