supply rejection, vdd ripple against photocurrent at outp - outn
.include $ROOT/spice/borlume.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 dc {vdd} ac 0
xh pix0 pix1 pix2 pix3 sum tin tin outp outn outp outn 0 vdd 0 harness sel=0
* steady light on the selected pixel, where the steady-light source carries current
.param steady=0
iph pix0 0 dc {steady} ac 1

.save v(outp) v(outn) v(xh.xdut.out) v(xh.xdut.vref)

.include $ROOT/benches/well_diodes.control
.control
ac dec 50 1meg 1g
let signal = v(outp) - v(outn)

alter @iph[acmag]=0
alter @vdd[acmag]=1
ac dec 50 1meg 1g
let ripple = v(outp) - v(outn)

* photocurrent that 1 mv of ripple equals, in na/mv
let equivalent = 1e6 * abs(ripple) / abs(ac1.signal)
let ripple_gain = abs(ripple)
wrdata psrr.dat equivalent ripple_gain
let out_gain = abs(v(xh.xdut.out))
let vref_gain = abs(v(xh.xdut.vref))

let psr_na_per_mv = 0
let psr_1mhz = 0
let psr_10mhz = 0
let psr_300mhz = 0
let out_vdd_100mhz = 0
let vref_vdd_100mhz = 0
meas ac psr_na_per_mv find equivalent at=100meg
meas ac psr_1mhz find equivalent at=1meg
meas ac psr_10mhz find equivalent at=10meg
meas ac psr_300mhz find equivalent at=300meg
meas ac out_vdd_100mhz find out_gain at=100meg
meas ac vref_vdd_100mhz find vref_gain at=100meg
if psr_na_per_mv > 0 & psr_1mhz > 0 & out_vdd_100mhz > 0
  echo "psr_na_per_mv = $&psr_na_per_mv"
  echo "psr_1mhz_na_per_mv = $&psr_1mhz"
  echo "psr_10mhz_na_per_mv = $&psr_10mhz"
  echo "psr_300mhz_na_per_mv = $&psr_300mhz"
  echo "out_vdd_100mhz = $&out_vdd_100mhz"
  echo "vref_vdd_100mhz = $&vref_vdd_100mhz"
end
.endc
.end
