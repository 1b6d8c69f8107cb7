supply power of the idle receiver
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

.param power_down=0

vdd vdd 0 {vdd}
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness sel=0 pwdn={power_down}

.save v(vdd) i(vdd) i(v.xh.vimon)

.include $ROOT/benches/well_diodes.control
.control
tran 0.1n 200n
let p = v(vdd) * i(vdd)
let energy = integ(p)
let p_mw = abs(energy[length(energy) - 1]) / 200n * 1e3
echo "p_mw = $&p_mw"

* a short run suffices for the static power-down current
alterparam power_down=1
reset
.endc
.include $ROOT/benches/well_diodes.control
.control
tran 1n 20n
let charge = integ(i(vdd))
let i_pwdn_ua = abs(charge[length(charge) - 1]) / 20n * 1e6
let imon = i(v.xh.vimon)
let imon_pwdn_ua = abs(imon[length(imon) - 1]) * 1e6
echo "i_pwdn_ua = $&i_pwdn_ua"
echo "imon_pwdn_ua = $&imon_pwdn_ua"
.endc
.end
